DAC span, attempt 3: the fixed path at twice the drive
======================================================

Rows ``dac_span_low`` and ``dac_span_high`` of signoff/rx_osc.toml, which ask
for f(0) at most 375 MHz and f(127) at least 875 MHz at tt.

- Change: the NAND, both resets, both readers and the squarers doubled, then
  the ramps retrimmed (five starving units, no timing capacitor). A variant at
  three times the drive with six starving units was run at codes 0 and 127.
- Run: ``make layout-pex`` on each changed drawing, then ``python -m lumir.osc
  CODE --dir DIR --corner tt`` at codes 0, 64 and 127 on the extraction.
- Figures: 299.8, 510.6 and 732.3 MHz doubled (t0 = 327 ps), 432.2, 699.9 and
  916.4 MHz retrimmed (t0 = 325 ps), 352.6 and 812.3 MHz at three times the
  drive (t0 = 326 ps). A ramp that puts f(0) at 375 MHz puts f(127) at
  844 MHz on the retrimmed ring. The wiring grows with the devices, and that
  of x1, x2, x3, y2, y3 and s1 still holds 71 ps of t0.
- Result: both rows unmet, the best t0 325 ps against the 296 ps that the
  span needs. The drawings were not kept.
