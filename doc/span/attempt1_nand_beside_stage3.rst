DAC span, attempt 1: the NAND beside stage 3's squarer
======================================================

Rows ``dac_span_low`` and ``dac_span_high`` of signoff/rx_osc.toml, which ask
for f(0) at most 375 MHz and f(127) at least 875 MHz at tt.

- Change: the ring's groups (RING_N and RING_P in ``layout/rx_osc.py``) placed
  as starving units, stage 2 reader, stage 3 ramp, stage 3 reader, NAND and
  ck buffer, stage 2 ramp, so that x3 runs between neighbours.
- Run: ``make layout-pex`` on the changed drawing, then ``python -m lumir.osc
  CODE --dir DIR --corner tt`` at codes 0, 64 and 127 on the extraction.
- Figures: 441.6, 637.7 and 807.1 MHz, t0 = 434 ps against 410 ps before.
  x3 fell from 13.6 to 5.5 fF, r2 rose from 8.0 to 13.6 fF and w2 from 7.5 to
  12.7 fF, and stage 3's ramp added 34 ps to t0.
- Result: both rows unmet. The drawing was not kept.
