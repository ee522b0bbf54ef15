DAC span, attempt 2: ck from a NAND of its own
==============================================

Rows ``dac_span_low`` and ``dac_span_high`` of signoff/rx_osc.toml, which ask
for f(0) at most 375 MHz and f(127) at least 875 MHz at tt.

- Change: a second NAND of gate_n and x3 drives the ck buffer, so x1 carries
  stage 2 alone, with gate_n's gate area kept. The squarers' nfets went from
  three to four units in stage 2 and from four to six in stage 3.
- Run: ``make layout-pex`` on the changed drawing, then ``python -m lumir.osc
  CODE --dir DIR --corner tt`` at codes 0, 64 and 127 on the extraction.
- Figures: 447.5, 676.7 and 838.0 MHz, t0 = 409 ps against 410 ps before. x1
  rose 28 ps sooner but fell 7 ps later on fewer pull-down units, and x3 rose
  14 ps later under the second NAND's gates and its longer wiring.
- Result: both rows unmet. The drawing was not kept.
