Design failures
===============

Each failure met while designing the slice, with the run that showed it, its
cause and its fix. All runs are schematic simulations or the model, as noted.

Channels (model)
----------------

Fit of a constant-tan δ line
  The fitted 1-UI pulse missed the IFFT of the RLGC S21 by 26% (short) and
  22% (long) of its peak. A constant tan δ with a constant C is not causal,
  so the response starts before the lossless delay that the fit takes out.
  Fixed by a wideband Debye dielectric that gives εr 4.2 and tan δ 0.02 at
  312.5 MHz. The error is now 0.22% and 0.04%.

Fitted channel not passive near DC
  σmax reached 1.0012 from DC to about 750 kHz, and scikit-rf's passivity
  enforcement samples linearly to the top of the fit, so it missed the band
  and returned a non-passive model. The line has unit gain at DC for equal
  end voltages, so the fit grazes it. Fixed by scaling the whole model by
  1/σmax (2.9e-5 short, 2.0e-4 long).

Output reflection 2τ late
  With the fitted network ahead of the delay line, the realised S22 was
  delayed by 2τ and off by up to 0.38 below 50 MHz on the long channel.
  Fixed by putting the lossless line on the input side, where the matched
  source absorbs the late reflection. S22 now matches to 0.009.

CTLE (schematic)
----------------

Top-code peaking low at ff
  ``frontend_ctle_codes`` gave 10.4 dB at ff_hot and 10.5 dB at ff_cold with
  a 50 µA stand-in bias, because R·C of the degeneration is about 25% low at
  ff. Fixed by a 12 x 12 µm unit capacitor in place of 10 x 10 µm. The top
  code now gives 13.7 dB at ff and 16.4 dB at tt.

Input noise high
  ``frontend_ctle_noise`` gave 0.49 mVrms at code 000 at tt. Both stages had
  a DC gain near 0 dB, so stage 2 and the load resistors counted in full at
  the input. Fixed by raising the stage 1 load from 550 to 750 Ω
  (0.42 mVrms).

Tail margin thin at high bias current
  With 65 µA a unit at ss_hot the tail had 0.07 V over Vdsat, because the
  800 Ω stage 1 load lowered the stage 2 input common mode and Vdsat grows
  when hot. Fixed by 90 µm input devices in place of 60 µm and a 750 Ω
  stage 1 load (0.10 V).

Pads (schematic)
----------------

vcm pulled to 0.26 V by the pad diodes
  The first whole front-end run at tt (long channel) gave 27 mVpp at the
  CTLE output, because vcm sat at 0.26 V and the CTLE inputs were off. The
  kit's ``diode_pd2nw_05v5`` model returned tens of microamps at reverse bias
  in ngspice, in steps of exact powers of two that grow with area, which is a
  cancellation error in the evaluation. The upper clamp is now the drain
  junction of an off PMOS, and vcm is 1.114 V at tt.

Bias and oscillator (schematic, rx_osc extracted)
-------------------------------------------------

Bias did not start at ss_cold and ff_cold
  The start-up device tied the PMOS gate to the NMOS gate, and the release
  device stayed off at 0.6 V. The start-up now pulls the PMOS gate to vss and
  an lvt device releases it.

Bias mirrors carried almost no current
  ``pfet_01v8`` at L ≥ 0.35 µm has a threshold near 1 V at tt. The analog PMOS
  devices are ``pfet_01v8_lvt``.

Small-swing mode of bare starved inverters
  With two starved inverters and the fast NAND the ring settled at 0.3 to
  1.1 GHz with x2 and x3 swinging a few hundred millivolts, and the frequency
  fell as the current rose. Later, with both edges starved and larger
  readers, it ran in a third-harmonic mode at ff_hot. Each stage now starves
  only its falling ramp, resets the ramp fully, and reads it with two
  inverters.

DAC steps too large at the fast corners
  ``make osc-sweep`` gave 1.65% steps at ff_cold and ff_hot and 0.911% at tt,
  where the limit is 0.9%. A current linear in the code gives a concave
  frequency curve, because the NAND and the readers add delay that does not
  scale, and the fast corners tune near code 17. The DAC now has a 4-bit
  mantissa and a 3-bit exponent (steps 0.44 to 0.80% over the corners).

DAC carries wrong without cascodes
  The carry into code6 was 6.1% against about 1.1% for its neighbours. Each
  unit now has its own switch and cascode, and the cascode bias diode is
  longer so the PMOS units stay saturated.

Rings pulling each other
  The gated ring and the tracking ring shared the DAC's bias line, and steps
  alternated 0.53% and 0.79% at tt. The tracking ring now has its own DAC
  output.

Replica 3% slow with a real ``d`` driver
  The replica now takes ``d`` on the top of the NAND stack, has no ck buffer,
  and one timing unit is trimmed (W = 0.76 µm).

Floating nodes in power-down
  r3 and the divider outputs of the tracking ring floated and rx_osc drew
  189 µW at ff_hot. Both are now held.

Frequency and gating benches
  A 10 ps step and a 6 ns wait read the frequency up to 0.16% off, which is a
  quarter of a DAC step. The gating bench used one code at every corner, so
  at ss_cold the ring ran at 436 MHz and the release waited for the ring's
  own edge. Both are fixed.

Span of 457.8 to 845.6 MHz at tt
  The specification's DAC span is 375 to 875 MHz at tt. The extracted ring
  runs at 457.8, 692.7 and 845.6 MHz at codes 0, 64 and 127 (``python -m
  lumir.osc CODE --dir DIR --corner tt`` after ``make layout-pex``). With the
  half period taken as t0 + a/I and I from ``dac_current``, codes 0 and 127
  give t0 = 410 ps and a/I(0) = 682 ps. With the DAC's ratio of 3.77 the span
  needs t0 of 296 ps or less, with a/I(0) at 1037 ps. A least-squares fit
  through all three codes gives t0 = 391 ps, because code 64 runs 24 ps
  short of the line. The t0 figures below come from codes 0 and 127.

  Transients of the same runs with a 1 ps ceiling at codes 0, 64 and 127
  split t0 by edge. Each edge's delay is taken as c + b/I between codes 0
  and 127, and each row holds one edge of each half period.

  .. list-table:: t0 of the drawn ring by edge (tt, extracted)
     :header-rows: 1

     * - Edges
       - Delays at code 64, ps
       - Share of t0, ps
     * - NAND, x3 rising to x1 falling and x3 falling to x1 rising
       - 70.8, 106.0
       - 87
     * - Reset, x1 falling to r2 rising and x2 falling to r3 rising
       - 49.6, 62.4
       - 74
     * - Reader after the reset, r rising to y falling
       - 48.5, 51.4
       - 51
     * - Squarer after the reset, y falling to x rising
       - 41.8, 51.0
       - 46
     * - Reader on the ramp, r falling through 0.9 V to y rising
       - 108.9, 122.2
       - 69
     * - Squarer after the ramp, y rising to x falling
       - 63.1, 77.4
       - 52
     * - Ramp, x rising to r at 0.9 V
       - 288.2, 301.9
       - 31

  The readers trip at 0.78 to 0.79 V of the ramp at code 64. The reset grows
  with the code (x1 falling to r2 rising takes 38 ps at code 0 and 66 ps at
  code 127), because the ramp runs on while the loop answers and r2 reaches
  0.27 V before the reset at code 127. At code 0, w3 starts stage 3's ramp
  at 0.27 V against 0.05 V on w2, as its 10.4 fF of wiring is not discharged
  within the half period, and the fixed part of stage 3's ramp comes out at
  -27 ps against 89 ps for stage 2's. Removing the capacitors of x1, x2, x3,
  y2, y3 and s1 (45 fF) from the extracted netlist gave 540.3 and 1099.5 MHz
  at codes 0 and 127 and t0 = 285 ps, so their wiring holds 126 ps of t0.
  Removing those of w2, w3, s2 and s3 (27 fF) gave 353.4 and 737.9 MHz, t0 =
  411 ps and a/I(0) = 1003 ps. None of the three attempts below was kept. On the
  final drawing, whose ck buffer grew to 8 and 6 units and whose DAC reference
  has 50 units, the ring runs 434.4 and 830.0 MHz at codes 0 and 127 at tt
  (``make osc-sweep``), t0 = 404 ps.
  The tracking ring's copy test passed on each of their drawings, and DRC
  and LVS were not run on them.

NAND beside stage 3's squarer
  The ring's groups (RING_N and RING_P in ``layout/rx_osc.py``) were placed
  as starving units, stage 2 reader, stage 3 ramp, stage 3 reader, NAND and
  ck buffer, stage 2 ramp, so that x3 runs between neighbours. x3 came down
  from 13.6 to 5.5 fF and x1 from 11.6 to 11.0 fF, but r2 rose from 8.0 to
  13.6 fF and w2 from 7.5 to 12.7 fF, and w3 fell from 10.4 to 6.1 fF. The
  ring ran at 441.6, 637.7 and 807.1 MHz at codes 0, 64 and 127 (tt,
  extracted, as above), with t0 = 434 ps and a/I(0) = 698 ps. Transients at
  the three codes show the NAND and stage 3's squarer giving 20 ps less to
  t0 and stage 3's ramp 34 ps more. That ramp ran 45 ps longer at code 127
  (229.6 against 184.7 ps to r3 at 0.9 V) and 19 ps shorter at code 0, where
  w3 now starts at 0.12 V. The same order with each stage's starving units
  beside its switch, on the doubled path of the third attempt, gave t0 = 387
  ps against 327 ps (229.4 and 579.7 MHz), with r2 at 24.1 fF and w2 and w3
  below 4.5 fF.

ck from a NAND of its own
  x1 carried the ck buffer's gates (pfet 6 µm, nfet 2.5 µm) beside stage 2's
  reset and switch. A second NAND of gate_n and x3 (pull-ups of one and two
  units, four units in each leg of the stack) was given the ck buffer. The
  ring's NAND kept stage 2 alone, with a gate_n pull-up of one unit, an x3
  pull-up of three units and four units in each leg of the stack, so gate_n
  kept its 6 µm of gate. The squarers' nfets went from three to four units
  in stage 2 and from four to six in stage 3. The ring ran at 447.5, 676.7
  and 838.0 MHz at codes 0, 64 and 127 (tt, extracted), with t0 = 409 ps and
  a/I(0) = 709 ps. At code 64, x1 rose in 77.5 ps against 106.0 ps, but fell
  in 77.7 ps against 70.8 ps on four pull-down units instead of six, and x3
  rose in 65.2 ps against 51.0 ps under the second NAND's gates and 18.8 fF
  of wiring against 13.6 fF. The edges outside the ramps and their reads
  took 13.6 ps less over a period, and t0 moved by 2 ps.

Fixed path at twice the drive
  The NAND (x3 pull-up of six units, twelve in each leg of the stack), both
  resets (six units), both readers (pfet eight units, nfet six) and the
  squarers (six and six units in stage 2, eight and eight in stage 3) were
  doubled. The switches, the starving units and the ck buffer were not
  changed. The ring ran at 299.8, 510.6 and 732.3 MHz at codes 0, 64 and 127
  (tt, extracted), with t0 = 327 ps and a/I(0) = 1340 ps. With five starving
  units and no timing capacitor it ran at 432.2, 699.9 and 916.4 MHz, with
  t0 = 325 ps and a/I(0) = 832 ps. f(127) meets the span there and f(0) does
  not, and a ramp that puts f(0) at 375 MHz puts f(127) at 844 MHz by the
  same fit. Three times the drive, with six starving units and no timing
  capacitor, gave 352.6 and 812.3 MHz at codes 0 and 127 and t0 = 326 ps.

  Transients of the first doubled ring at the three codes put the NAND at 64
  ps of t0 (87 ps in the drawn ring), the resets at 47 ps (74), the reader
  and squarer after the reset at 83 ps (97), the reader and squarer after
  the ramp at 127 ps (121) and the ramps at 6 ps (31). The fixed part of
  stage 3's ramp comes out at -68 ps, because w3 starts at 0.37 V at code 0.
  The wiring grows with the devices (x3 17.8 fF and x1 14.4 fF, and 22.8 and
  17.4 fF at three times the drive). Removing the capacitors of x1, x2, x3,
  y2, y3 and s1 (61 fF) from the trimmed ring gave 498.2 and 1104.2 MHz and
  t0 = 254 ps, so the wiring still holds 71 ps. On these runs 296 ps needs
  the doubled path with about 35 fF on those nodes, with x1 and x3 both
  short, and the banded layout gives a short x3 only by lengthening r2. The
  doubled NAND puts 9 µm of gate on gate_n against 6 µm, and the release and
  the lane were not run.

nstv cut at the DAC's switches tilted trk/ring
  The first cut of nstv in IDLE gated the switches of its twenty gain units
  and nineteen code6 units with pd and pulled nstv low. pd then reached the
  DAC's bands, so it became a spine, and its track in the gated ring's band
  ran from the left edge across the ring. The two rings' enables came out
  alike within 0.01 fF, but w2 of the gated ring took 0.86 fF to pd, and the
  ring is sensitive there. In ring runs of the frequency bench's deck at tt on
  copies of that extraction, 0.47 fF added to the tracking ring's w2 made it
  0.57% faster at code 16 and 0.37% at code 119, and the gated ring's 0.86 fF
  to pd taken out left trk/ring at 1.0110 at both codes. The osc bench on
  cc6d972 spread trk/ring over 0.36% at tt, 0.30% at ss_hot and 0.44% at
  ss_cold against 0.25%. The cut now opens the nstv diode from a switch and
  inverter beside it in the ring's band, so pd keeps its old span.

A switch on the nstv diode alone moved nstv above nstt
  With the diode switch on nstv only (5c96c68), nstv sat 0.55 mV above nstt
  at code 16 and 2.45 mV at code 119 at ss_cold, where the starving units run
  near their threshold, and trk/ring fell by 0.5% at every code (osc bench
  spread 0.226%). A trial copy tied on at the nstt diode needed vdd through
  the tracking ring's band, and ring runs at tt put trk/ring at 1.0102 at
  code 16 and 1.0071 at code 119. The nstt diode now has the same
  switch, driven from the tracking ring's own enable through an inverter
  beside it, and nstv and nstt agree within 0.1 mV at codes 16 and 119 at
  ss_cold. Exporting that enable from rx_tring under a new name first
  reordered the spines and moved every band's tracks, so the net keeps the
  name the layout gave it before (xtrack_pdt).

LA and slicer (schematic)
-------------------------

LA gain at ff_hot
  With L = 0.15 µm pairs and a fixed 40 µA bench bias the gain fell to 18 dB
  at ff_hot. The pairs are now L = 0.18 µm and the tails come from rx_bias,
  whose current tracks the res_high_po loads (30.9 to 32.4 dB).

Slicer edge skew
  Without a restorer the rise and fall of ``d`` differed by 78 ps at ff_hot.
  A weak cross-coupled pair between the two comparator outputs brings it to
  37 ps.

Slicer input pair in triode
  2/0.25 µm PMOS diodes put the pair's drains at 0.65 V, giving 450 to
  515 ps. Wider, shorter diodes fixed it.

Gating latency longer than the data delay
  The first transistor lane at tt sampled 0.90 UI after the data crossing
  and made 2 errors in 260 bits, and a second run with the exponential DAC
  made 22. A clock-recovery run at tt (rx_la, rx_edge, rx_osc, rx_sampler
  and rx_demux, code 69) split the excess as 355 ps from the mid tap to
  ``d``, a gate pulse 120 ps longer than UI/2, 211 ps from gate_n to ck, and
  only 93 ps of data delay in LA stages 2 and 3. Three changes brought the tt
  lane to 0.73 to 0.76 UI with no errors: the replica trimmed so the pulse is
  UI/2, a ck buffer skewed for its rising edge (169 ps), and 4 x 4 µm
  capacitors on the stage 2 and 3 outputs (193 ps). The slow corners stayed
  late. The gate pulse was then brought below UI/2, the slicer got resistor
  loads and 0.7 mA, the ck buffer became one inverter and rx_la got a delay
  stage with PMOS loads. The lane now samples every first bit 0.42 to
  0.53 UI after its crossing with no error at all five corners
  (doc/recovery.rst).

Current-mirror slicer out of headroom at ss_cold
  With four times the tail current, wider mirrors and a bleeder of a fifth of
  the tail on each diode, the comparator node reached only 1.02 V at ss_cold
  and the slicer took 480 to 590 ps to ``d``, against 365 ps without the
  bleeders (a dump of the ``la_delay`` deck). The PMOS diodes needed 1.1 to
  1.3 V at that current, so the mirror outputs left saturation and the pair
  sat in triode. The mirror was replaced by resistor loads with a swing of
  about 1.1 V read directly by the restoring inverters, 181 ps from the mid
  tap to ``d`` at tt in the pulse bench.

Data output taken ahead of the keeper
  With ``d`` driven from ``xp`` by its own inverter, one gate earlier than
  ``dc``, the gate pulse after a rising ``d`` was 0.044 UI longer than after
  a falling one at tt and 0.060 UI at ss_cold (pulse bench). The inverter
  trips low on a node that swings from about 0.45 to 1.6 V, so a falling node
  reaches it late. ``d`` comes from ``dc`` again, after the keeper has lined
  up both edges.

Gate pulse spread by a capacitance trim
  Trimming the replica by removing ramp capacitance alone put the gate pulse
  at 0.37 to 0.41 UI at ff_cold and 0.45 to 0.48 UI at ss_cold (pulse bench).
  A capacitance trim is a share of the ramp, which is a smaller part of the
  half period at the slow corners, while the gate's own logic delay grows
  there. The replica now leaves out the NAND and the last squaring inverter,
  a trim in logic delay that grows with the gate's.

Faster slicer withdrawn
  A slicer with a resistive-feedback inverter on each comparator node took
  254 ps at tt against 355 ps, and the ss_hot lane made one error against
  16 with the present slicer. At ss_cold its DC operating point did not
  converge (gmin and source stepping failed), a 25 ns clock-recovery run
  took more than twice as long, and the lane and stretch runs had not
  finished after 30 and 48 minutes. It was withdrawn. The six entries below
  are the failures met while designing it.

Lane time step collapsed at the cold corners
  The lane stopped with "Timestep too small" at the channel output at 112 to
  114 ns at ff_cold and ss_cold. Gear integration, reltol 5e-4, a 40 ps step,
  minbreak 1 ps, rshunt or gmin alone did not clear it. The lane deck now sets
  rshunt=1e12 and gmin=1e-10 together, found by trial, and all five corners
  finish. The root cause was not found.

Slicer feedback inverter sized like logic
  The first inverter with a feedback resistor on each comparator node could
  not carry the 150 µA comparator current, so ``xp`` still swung 0.8 V and
  ``d`` took about 300 ps. The feedback inverter was then sized for the current
  (4/3 µm), with a restoring inverter after it.

Shared common-mode reference in the slicer
  A self-biased replica inverter that set the level of both comparator nodes
  conducted only 12 µA at its trip point at tt and 1 µA at ss_cold, and the
  comparator currents pulled it 0.1 to 0.3 V low, giving up to 380 ps of
  skew. Each node was then centred on its own feedback inverter.

Small swing into plain inverters at ss_cold
  An inverter fed ±0.3 to 0.4 V barely conducts at ss_cold, so a slicer of
  about 250 ps at tt took about 500 ps there. A wider feedback NMOS and a
  6 kΩ resistor recover part of it (460 ps). Larger resistors split the rise
  and fall by 30 to 105 ps.

Rail-to-rail comparator with short sinks
  At ss_cold the diode needed more than 1.2 V at full current, the pair and
  tail left saturation, and the falling edge came up to 1 ns late. The
  topology was dropped.

Latch between the feedback inverters
  A half-strength latch between the two feedback-inverter outputs added
  hysteresis and about 150 ps. Only the weak keeper on ``dt`` and ``dc``
  was kept.

Slow falling edge of the slicer
  With a 1.7 µm feedback NMOS near threshold at the trip point, the falling
  edge was 30 ps behind the rising one. A 3.0 µm NMOS left 27 ps at ss_hot.

Slicer hysteresis and threshold off the crossing
  edge_dc with slow ramps gave rising and falling thresholds 46 mV apart at
  the mid tap at tt and 130 mV apart at ss_cold, at the nominal common mode.
  At ff_cold both thresholds lay at -12 to -33 mV, moving with the common
  mode, with about 1 mV between them. The restoring inverters read the load
  nodes near their trip point and the keeper latches them, and at the fast
  corners the nodes sit above the trip point (1.105 V at ff_cold against
  0.825 V at ss_cold), so one node's crossing of the trip point decides.
  edge_tran shows the cost. From 300 to 100 mVppd at the LA input the mid
  tap to gate_n grows by 109 ps at ss_cold, and the gate pulse falls to
  0.377 UI at ff_cold. Not fixed, because the inverters and the keeper set
  the slicer delay and with it the sampling phase.

Slicer current in power-down
  edge_modes gave 356 µA at tt and 514 µA at ff_cold with pd high. The hold
  that pulled ``xp`` high and the one that pulled ``xn`` low were joined
  through the input pair, whose gates sit on the mid tap (at VDD when rx_la
  is off), and through the two loads in series once the load switch opened,
  so both nodes ended near 0.2 V and both restoring inverters drove high
  against the keepers. A load switch for each side in place of the shared
  one left the current unchanged at every corner, because the pair still
  joined the nodes, and was withdrawn. Both nodes are now held low, so the
  inverters rest high, and each keeper's pull-down stands on a foot that pd
  opens. edge_modes gives 0.04 nA (ss_cold) to 2.4 µA (ff_hot), and the idle
  bench's off_current_ua, which gave 357 µA at tt with the old cell, holds
  every block that IDLE powers down to 50 µA.

Slicer thresholds beyond the least input at ss_cold
  The offset bench at ss_cold with mismatch (CTLE code 000) put the slicer's
  rising and falling thresholds at +83.7 and -76.5 mV at the mid tap for
  seed 1 and at +108.3 and -141.8 mV for seed 11, where the mid tap swings
  221 mVppd at the 62 mVppd least input of the sensitivity budget, and
  seeds 7 and 10 had a threshold beyond the ±40 mV ramp. At 1.71 V and
  -40 °C the restoring inverters conduct little at their trip point, while
  the keepers were driven from rail to rail, so the inverters overcame them
  only far from the trip point, and mismatch moved that point a long way.
  Three repairs on copies of the cell failed. edge_dc ran at each corner's
  own mid-tap common mode from la_ac, and edge_tran at DAC code 45 (tt) and
  107 (ss_cold) with rx_osc extracted:

  - Keepers of 0.5 µm channel length. The ss_cold thresholds fell to
    ±35 mV (edge_dc), but both thresholds moved to -73 mV at ff_cold and
    -68 mV at ff_hot, because the load nodes sit above the trip point there
    and the crossing of one node decides once the keeper is weak.
  - The same keepers, loads 15% longer to bring the nodes down, and pull-ups
    of 6.4 µm to raise the trip point. The largest threshold was 37 mV at
    ss_cold (edge_dc) and 26.5 to 76.9 mV over seeds 1, 7, 10 and 11 at
    ss_cold (offset bench). In edge_tran at ss_cold the rising ``d`` came
    127 ps after gate_n fell and the gate pulse reached 0.585 UI, and at tt
    ``d`` made one edge too many at 100 mVppd.
  - The same keepers and loads, and both inverter devices doubled (6.4 and
    2 µm). The largest threshold was 23 mV at ss_cold and 49 mV at ff_cold
    (edge_dc), and 74.8 mV for seed 7 at ss_cold. The rising ``d`` still
    came 50 ps after gate_n fell at ss_cold, and the gate pulse reached
    0.534 UI against 0.487 UI.

  Lower load nodes centre the fast corners but leave the ss_cold nodes below
  the trip point, so a rising node reaches it late and the rising ``d`` lags
  the gate. Taking the gate's rising branch from ``d`` in place of ``dt``
  made the pulse follow ``d``, but gate_n then fell 117 ps after a rising
  ``d`` at tt. The fix leaves the inverters and loads as they were and
  biases a pfet head and an nfet foot of each keeper at the output of a
  self-biased inverter in the inverters' ratio, so the keeper's current
  follows the inverters' near their trip point. A 1.6 µm head gave +1.9
  and -8.3 mV at ss_cold but -85 mV at ff_cold (edge_dc at each corner's
  own common mode), and the 38 µm head gives 21 mV of hysteresis at
  ss_cold and -28 mV at ff_cold (edge_dc at VDD - 0.35 V). The
  ten seeds at ss_cold now reach at most 68.3 mV at the mid tap, and
  edge_tran moves by at most 13 ps (doc/la_edge.rst).

Logic (RTL against the model)
-----------------------------

Restart from TRACK stopped in FAIL
  The ``lost_flag`` case of ``make logic`` writes start halfway through a
  tracking window, and the logic ended in FAIL with BIAS recorded. The
  acquisition block took the probe of BIAS only when idle, so the probe was
  lost while the tracking window ran on, and BIAS waited out its limit. A
  probe now ends any search or tracking window, like a start.

Offset and short-channel benches (schematic)
--------------------------------------------

Peaking term on the offset ramp
  The first offset ramps ran the CTLE at its top code. At tt the mid tap
  crossed zero about 10 mV away from its operating-point offset on the
  rising ramp, because the top code's zero adds the ramp's slope times its
  time constant to the output. The bench now runs the CTLE at code 000,
  which has no peaking and the same DC path.

Time step collapse under mismatch
  With mismatch on, samples 2 and 4 at tt stopped with "Timestep too
  small", in the first step and at the first falling edge of ck. The
  operating point had left the sampler's NAND latch at 1.23 V. A nodeset on
  the latch, the lane's rshunt=1e12 and gmin=1e-10 and a 10 ps largest step
  cleared sample 4, but samples 2, 7 and 10 still stopped on every ramp and
  ran with gear integration. The bench therefore tries trapezoidal
  integration at 10 ps, then gear at 10 ps, then trapezoidal at 2 ps, each
  in its own folder, and prints the number of retries. A trapezoidal run of
  sample 2 that finished before the nodeset was added gave 0.63 mV, against
  0.47 mV with gear, which is one step of the fine ramp. The root cause was
  not found.

A missing slicer threshold reported as a time-step collapse
  Seed 7 at ss_cold stopped with "Timestep too small" on node linen under
  gear and on a pad diode under trapezoidal integration at 2 ps. The first
  run, trapezoidal at 10 ps, had finished, but ``d`` never rose on its ramp,
  so the measure that stops the ramp after ``d`` crosses failed. ngspice
  prints a failed measure as an error, and the bench took it for a failed
  run and retried under the other two settings, whose own collapses in the
  first nanosecond were then reported. A run whose only errors are failed
  measures is now read as finished, and a threshold that ``d`` never reaches
  fails the bench with that reason. The coarse ramp also reaches ±80 mV at
  the pads, where it reached ±40 mV. Seed 4 at ss_cold then collapsed in
  its first step at linep under every method and step, with the
  rshunt=1e12 and gmin=1e-10 that the bench had taken from the lane. It runs
  with the default gmin, which is now the bench's last setting.

Crossed corners (schematic)
---------------------------

LA bandwidth at fast transistors with high R and C
  ``make crossed`` gave 599 MHz for rx_la at ff_highrc_hot (fast
  transistors, 1.89 V, 105 °C, high R and C) against the 600 MHz budget. No
  locked corner combines slow loads with fast transistors, so the runs at
  the locked corners (618 MHz at least) did not show it.

LA bandwidth with the delay stage
  With the delay stage between stages 1 and 2, la_ac gives 439 to 615 MHz
  at the locked corners, so only ff_cold meets the 600 MHz budget, and 489
  to 527 MHz at the six crossed corners. The stage makes its delay with the
  pole at its output, so the bandwidth fell with the t_data that the
  sampling phase needs. Not fixed, because a wider amplifier would shorten
  t_data and move φ. The lane has no error at any locked corner with it.

Slicer DC sweep between latch solutions
  The DC sweep of edge_dc put ``d`` high from -20 to +10 mV, low at +20 mV
  and high again at +25 mV at tt (1 mV steps), because the keeper makes the
  restoring inverters a latch with more than one solution near the
  switching point. The deck also read devices of the earlier mirror slicer.
  It now ramps the mid tap at 1 mV/ns in both directions and reads the
  present pair and tail.

la_ac printed no noise
  Since every run takes ``option klu``, la_ac's noise analysis stopped at
  tt with "Noise simulation is not (yet) supported with 'option KLU'", the
  deck went on without ``noise_in_mv``, and ``lumir.spice`` reported the
  run as failed. The deck now sets ``.options sparse``.

frontend_ctle_noise printed no noise
  The same stop met frontend_ctle_noise at every corner once the CTLE was
  rerun, and ``lumir.spice`` reported each run as failed. The deck now sets
  ``.options sparse`` too.

The offset loop leaves half of a large offset
  The model's wake run (by hand at every corner, and in bench model at tt
  and ss_cold, schematic) left 22.7 mV of a 45.9 mV offset at the CTLE
  input at tt, and 11.8 to 26.8 mV of 41.0 to 48.8 mV over the corners,
  where the small-signal residual of 0.21 to 0.24 gives 10 mV. Past about
  12 mV at the CTLE input the output limits, and the offset pair, on 3 of
  stage 1's 20 tail units, is steered fully (148 µA against 1 nA at tt, an
  operating point of la_ac's circuit with 46 mV at the CTLE input), so the
  correction stops at 18.8 mV (ss_cold) to 29.2 mV (ff_hot). Not fixed. A wider range needs more current in the offset
  pair, which moves stage 1's gain and common mode and with them t_data and
  the sampling phase. The model starts the wake from 45.9 mV and settles to
  the run's own nulled offset (``offset_loop_range`` in
  ``signoff/pending``).

The raw offset came from the CTLE
  With the loop opened (frontend_offset_open at tt, seeds 1 to 10, on
  3745d3c) the chain's offset at the CTLE input had a standard deviation
  of 21.5 mV, of which CTLE stage 1 gave 14.0 mV and stage 2 15.8 mV, and
  rx_la 2.7 mV. The CTLE's split tails were unit devices with m=12, which
  the kit's mismatch treats as one device, and its loads were 1.41 µm wide
  strips whose heads mismatch by about 5% each. The tails are now single
  devices of 12 fingers and the loads 5.64 µm wide, and the spread is
  6.12 mV. The loop's offset pair has 5 tail units of its own and twice the
  width, so what the wake run leaves of 4σ is 3.2 to 3.7 mV over the
  corners (doc/frontend.rst, section Offset loop).

Tail units taken from stage 1 slowed the slicer
  The first wider offset pair took its 5 tail units from stage 1's 20, so
  stage 1 kept 15. la_ac at tt gave 0.65 dB less gain to the mid tap, and
  la_delay at ss_cold (scratch copies of rx_la under build/) gave 12.4 ps
  more from the mid tap to ``d`` with 2.7 ps more t_data, which moves the
  first-bit phase about 0.006 UI later where ss_cold already stood at
  0.544 UI against 0.55 UI. With 16 and 4 units the shift was 4.8 ps.
  Stage 1 keeps its 17 units and the pair's 5 come on top, so the mid tap
  sits 37 mV lower and keeps its swing, and at ss_cold the mid tap to
  ``d`` is 6.0 ps shorter with t_data 0.1 ps shorter.

Link model (model)
------------------

Sampler noise from a DC operating point
  The first .noise run of rx_sampler, with ck held at VDD, gave 44 mVrms
  input-referred at tt. With ck high at DC the input pair sits in triode
  (drains at 10 to 30 mV) under a metastable latch, and the gain to the
  latch nodes collapses. The run now steps ck from 0.5 to 1.2 V and keeps
  the least input-referred noise among the levels that hold the pair's
  drains 0.35 V off either rail. That gives 0.83 mVrms at tt, against
  1.28 mVrms from the decision statistics of ``sampler_noise``.

Isolated bits decided wrong at ss_cold
  The gating run of bench model at ss_cold (code 95) decided none of its
  isolated bits of 0.80, 0.65 and 0.50 UI right. The gate pulse is 0.55 UI
  there, longer than T/2, so every release waits for gate_n to rise, and the
  slicer takes 437 to 460 ps against 190 ps of data delay. The model puts
  the first bit after an edge at 0.83 to 0.85 UI and the estimate at
  10^-1.3. The first version of the run also took a wrong decision as a
  missing clock and stopped, so a bit now counts as clocked when its ck
  pulse lasts the clock-to-q time of the full bits. The phase itself stays
  open with the slicer and the replica.

Gating run operating point at ff_cold
  The gating run of the model's pipeline at ff_cold (code 48) failed gmin
  and source stepping, and its transient operating point had not finished
  after 5 CPU minutes. The lane's 1 TΩ shunts and 100 pS gmin (see "Lane
  time step collapsed at the cold corners") clear it, and the run takes
  under 2 CPU minutes.

First-bit phase 0.097 UI early against the lane
  The lane at tt (DAC code 73, CTLE code 4) sampled its first bits 0.442 to
  0.504 UI after their crossing, and the model of the same run 0.345 to
  0.414 UI. The release rule took t_nand from the gating run's preamble,
  where x1 had risen on its own just before two of the four pulses, so
  t_nand came out at −6 ps and every pulse of the model's PRBS7 period
  found x1 already high. The ring's own release then came up to T/2 − P
  early, while the transistor ring releases a forced pulse 800 to 860 ps
  after gate_n falls, and 136 of the lane's 138 pulses found x1 low. One gate
  delay for both edge directions also moved each direction by 25 ps. Fixed
  by reading the forced release as a table against the time x1 had been
  low, the hold after gate_n rises from x3, the ring's low fraction, and a
  gate delay for each direction, with two more isolated bits in the gating
  run. The model now gives 0.398 to 0.466 UI (error 0.044 UI). The rest
  comes from the lane's 50 ps time step, which slows the ring at code 73
  from 625.5 to 617.1 MHz and lengthens each release by about 25 ps. With
  its gating and ring runs at 50 ps the model gives 0.433 to 0.491 UI. With
  the lane at a 20 ps ceiling (and the replica trim below) the lane gave
  0.437 to 0.474 UI at tt and the model 0.407 to 0.470 UI, still 0.030 UI
  apart. A lane run with probes on x1 and x3 showed that the release rule
  gives each of the lane's releases within 3 ps when it is fed the lane's
  own gate falls, but the lane's ring ran free at 1604.8 ps against the
  1598.6 ps of the rx_osc ring run that the model took as T. The sampler,
  the demux and rx_edge load the ring in the lane and not in rx_osc's own
  run. The gating run has the same loads, and its quiet cycles give
  1604.9 ps, so the model now takes T from there and keeps the ring run
  only for ring_hz and the trained code.

Short bench without the oscillator
  Once the short bench took its CTLE code from the logic's training on the
  model, ``signoff sim signoff/lumir.toml short --corner tt`` stopped with
  no ring frequency at code 0. The bench listed only the front-end cells,
  so the model's ring and gating runs had no rx_osc or rx_demux to
  simulate. The bench now lists every cell, as the lane and the model do.

Gate pulse short at ff_cold with the trained CTLE code
  The lane ran with CTLE code 7 while the sampling phase was designed, and
  gave a shortest gate pulse of 0.393 UI at ff_cold. With the code that the
  logic trains on the model (4), the signoff run gave 0.386 UI at ff_cold
  against the 0.39 UI row. A trim of a quarter unit in replica stage 3 moved
  only the longer pulses (pulse bench at ff_cold, 0.393 to 0.406 UI before,
  0.397 to 0.439 UI after). The two edge directions are timed by different
  stages. After a rising ``d`` stage 2 ramps while stage 3 resets, and after
  a falling one the other way round. The short pulses all followed a rising
  ``d``, 0.395 to 0.409 UI against 0.405 to 0.420 UI after a falling one at
  the fast corners (pulse bench of the signoff run). Fixed by a stage 2
  capacitance of 1.75 units instead of 1.5. The pulse bench now gives 0.404
  to 0.417 UI at ff_cold and 0.460 to 0.470 UI at ss_cold, and the lane (at
  its 20 ps step) 0.405 to 0.410 UI at ff_cold and 0.456 to 0.469 UI at
  ss_cold, all schematic. Part of the earlier spread was the lane's 50 ps
  step, which gave 0.419 to 0.446 UI at tt where a 20 ps ceiling gives
  0.419 to 0.430 UI. The longer pulse at ss costs the isolated one of
  0.60 UI its clock at ss_hot and ss_cold (``make -j2 pulse-sweep``), below
  the 0.61 UI of the timing budget.

Lane stopped at the start with a 20 ps step
  With ``tran 20p`` the lane at ff_cold stopped with "Timestep too small" at
  1.8 ps, on the DAC code sources. ngspice takes its first step as a tenth of
  the print step, so ``tran 20p`` also starts with smaller steps. The deck now keeps 50 ps as the print step
  and sets 20 ps only as the largest step (``tran 50p <stop> 0 20p``), and
  ff_cold finishes.

Extracted ring at 60% of its schematic frequency
  The first layout gave every device terminal its own riser and ran each
  net's track across the band from its first to its last terminal. Magic put
  12 to 19 fF of wiring on the ring's nodes (r2 12.4 fF, x1 17.0 fF), and
  the ring ran at 372.4 MHz at code 73 at tt against 625.5 MHz on the
  schematic. Removing the capacitors of the ramp nodes alone from the
  extracted netlist brought it to 563.9 MHz, and removing those of every ring
  node to 629.5 MHz, so the wiring and not the devices made the loss. Fixed
  in two steps. Neighbours on one net are now joined in metal1 or poly and
  rise once, and the two rows of a band start their groups at the same x
  (511.7 MHz, r2 8.7 fF). The timing capacitors then gave back what the
  wiring added: one unit in the ring instead of three, six starving units and
  new trims in the replica, and 47 reference units in the DAC instead of 50
  (doc/osc.rst, Layout).

Extracted block twenty times slower to simulate
  Magic writes every finger as a transistor of its own, 1470 of them, and one
  frequency run took 397 s and 1 GB against 20 s on the schematic.
  ``layout/pex.py`` merges the fingers that share all four nets into one
  device with m and keeps every capacitor. The run takes 27 s.

Gate pulse of 0.47 to 0.55 UI after the ring's trim
  With the ring at one timing unit and the replica at five starving units and
  1.5 and 0.65 units, the pulse bench gave 0.47 to 0.55 UI and one isolated
  bit wrong at tt, ss_hot and ss_cold (extracted). The replica's ramp nodes
  carry as much wiring as the ring's on a smaller timing capacitance, so a
  trim that restores the ring leaves the replica slow. Six starving units
  with 0.42 unit in stage 2 gave 0.36 to 0.48 UI, short at the fast corners
  after a rising ``d``. One unit in stage 2 and 0.8 in stage 3 give 0.40 to
  0.49 UI with no isolated bit wrong (pulse bench, extracted, all five
  corners).

Layout script shorts
  Two early forms of the neighbour joins shorted nets. A metal1 link between
  two left-hand gate pads crossed the first device's drain stubs and joined
  ``iref`` to ``pdr``. A gate tied to the body net rose to the guard ring
  through a drain strap that had been extended to the next device, and joined
  r2 to vss. Gates on one net now continue in poly, body gates fall to the
  guard ring on the source side, and a link that would pass near another
  net's pad is not drawn (the terminals rise apart). LVS found both.

Tap contacts at a strip's end
  The tap strips' contacts were moved to start from each strip's left end,
  so that rows of different lengths share their grid. With the first mcon
  125 nm in, the last one of a strip could end 20 nm short of the metal1's
  end, and after the ck buffer grew, the gated band's guard ring had two
  (KLayout 791_m1.4 and Magic met1.4, in the clean-clone CI run of ec8ddb7).
  The first mcon now sits 115 nm in, which leaves 30 nm at either end.

Sampling phase of 0.553 UI at ss_cold with the extracted oscillator
  The first signoff run on the drawn oscillator met every row with a bench
  but one: the latest first bit at ss_cold came 0.553 UI after its crossing,
  against the 0.55 UI row (0.530 to 0.553 UI, 256 bits, no error). The
  release from gate_n through the NAND and x1 to ck carries the drawn wiring
  of x1, and the model's release time t_hold at ss_cold grew from 93 to 130
  ps against the schematic signoff run of an earlier commit (8c0965d). Fixed
  by six pull-down units in the NAND instead of four. The lane at ss_cold
  gives 0.518 to 0.541 UI (``signoff sim signoff/lumir.toml lane --corner
  ss_cold``, extracted oscillator).

Tracking ring up to 6% slow against the gated ring
  On the first drawing the tracking ring ran 0.937 of the gated ring at
  code 0, 0.951 at code 45 and 0.998 at code 127 at tt (the model's block
  runs on the extraction), and 0.966 at code 64 in a ring run of our own
  (660.7 against 683.6 MHz, sampler and demux clock buffer on ck). The two
  rings' transistors and junctions matched, but the tracking ring sat in a
  band of its own after its divider, so its tracks were packed in another
  order. Its ck track ran the length of the band and coupled 1.9 fF each
  to w3 and x1, while its load (two MOS capacitors and the divider) stood
  for the sampler and demux. The ratio moved with the code, which TRACK
  turns into frequency error as the temperature moves the code: the model
  of TRACK gave the gated ring up to 1.12% off 625 MHz at tt. Fixed by
  drawing the tracking ring's band as a copy of the gated ring's. The ring
  comes first in both bands with the DAC's output diode beside it, the
  tracking ring's gate and enable come from inverters of their own so every
  net has a twin, and the layout script gives each pair of twins one track
  (``COPIES`` in ``layout/rx_osc.py``). The rings' own nets and ck run over
  the span of both twins. ck carries copies of the sampler's clocked devices
  and the demux's two-stage clock buffer, which also clocks the divider. The
  rings' nodes now carry the same wiring within 0.26 fF.

Gating path late with stubs on gate_n and ck
  The first copy drew every pair of twin nets over the span of both, so the
  gated ring's gate_n carried a stub to the tracking ring's gate spine and
  its ck one the length of the tracking ring's route to its load: 17.5 fF
  on gate_n and 13.5 fF on ck against 4.2 and 4.5 fF before. The model's
  gating run at ss_cold (code 104) gave a gate pulse 35 ps longer (799
  against 764 ps), gate delays 27 and 31 ps longer, a hold 23 ps longer and
  t_ck 13 ps longer, and its first bits came 0.587 to 0.601 UI after their
  crossings against 0.521 to 0.540 UI (model bench at ss_cold by hand, the
  lane's row is 0.55 UI). The nets that reach the rings from outside now keep
  the shared track at their own lengths (4.2 fF on gate_n). Without a stub
  on ck as well, the tracking ring ran 0.54 to 0.80% fast and trk/ring
  spread 0.255% at ss_hot, against the 0.25% row, so ck keeps the tracking
  ring's route (13.0 fF), which stands for the route to the sampler, and the
  ck buffer grew from 6 to 8 pfet units and 5 to 6 nfet units. With the
  route and the old buffer the first bits at ss_cold came at 0.537 to 0.552
  UI in the model, and with the new buffer at 0.531 to 0.546 UI (model
  bench at ss_cold by hand).

Gated ring 2% faster after the redraw
  The copied tracks changed the gated ring's own packing, and its wiring
  fell, so the ring ran 2.2% faster at code 64 at tt (698.5 against
  683.6 MHz) and ff_cold trained at code 16, the lowest of the window of
  codes 16 to 119. The DAC's reference went from 47 to 48 units, which
  lowers every code's current by 2.1%. ff_cold then trained at code 18 and
  ss_hot at 106 (osc bench, extracted). With the larger ck buffer they
  trained at 21 and 111, and the reference now has 50 units (see Tracking
  error of 0.53% at ff_cold).

Tracking error of 0.53% at ff_cold
  The clean-clone CI run of ec8ddb7 met every row of the slice but one: the
  model's TRACK left the gated ring 0.529% off 625 MHz at ff_cold, trained
  at -40 °C on code 21 and swept to 105 °C. The step from code 20 to 21,
  which brackets 625 MHz, is 0.84%, so the first tracking band (the long
  counts' step plus 3 counts) is 25 counts, 0.49%, and the target's rounding
  from two 1024-cycle counts added 0.04%.
  The ring drifts to the band's edge before the first step. The rest of the
  sweep, with the band taken again after each step, stays within 0.45%.
  Fixed by 50 reference units in the DAC instead of 48, which lowers every
  code's current by 4% and moves the 625 MHz codes up: ff_cold trains at
  code 25, where the bracketing step is 0.79%, and its worst error is 0.479%
  (model bench at ff_cold by hand, band 23 counts). ss_hot trains at code 114, five
  below the window's top.

Acquisition failed at the widest DAC step
  With tests/cases/slice_tt.json made from the extracted oscillator, the
  logic bench's ``low_end`` case (625 MHz midway between codes 1 and 2 at
  105 °C) stopped in FAIL at code 1. The extracted ring's steps were 0.91%
  from codes 0 and 1 and 0.89% from code 2 at tt (ring runs at codes 0, 1
  and 2, with 48 reference units), where the schematic table had 0.8%, and
  the final tt table has 0.94, 0.92 and 0.91%. Midway across a 0.9% step the ring is
  0.45% off, 11.5 counts of a 1024-cycle window, and the final window's
  limit of 11 counts failed it when the count read 12. The same holds at
  ff_cold's own code, whose step is 0.87%. The limit is now 12 counts
  (0.47%), one count above half of the widest step that the DAC may have
  near the trained code.

DAC carries under mismatch
  The first runs of the ``dac_mismatch`` bench at tt failed a row in seven
  of ten samples: the current fell by 0.17 and 1.63% at the carry into code6
  in two, and the frequency step reached 1.72 to 2.17% there in four. The
  kit divides each instance's mismatch by the root of ``l·w·mult``, and
  ngspice's ``m`` copies an instance without drawing again, so a group
  written ``m=N`` carried one unit's mismatch. Twenty groups of 16 units gave
  a current spread of 3.6% as ``m=16``, 0.96% as 16 instances and 1.05% with
  ``mult=16`` beside it (DC runs of rx_dac's unit). The bench also paired
  the deck's currents with ring runs on the extracted DAC, which draws its
  own mismatch, so the law's slope came out 0.37 to 0.54 from sample to
  sample. Every device of rx_dac now carries ``mult``, the extraction's
  merged devices too, and the ring runs that set the slope are nominal.
  All ten samples then met both rows (largest step 0.877%, least 0.602%).
  Once the reference grew to 50 units (Tracking error of 0.53% at ff_cold),
  each code's current fell by 4%, the ring's slope at code 63 rose, and the
  CI run of f9f9e45 gave 0.939% at the carry into code6 in sample 1. The
  nfet gain units and the reference went from L = 4 to 8 µm, as the DC
  runs of rx_dac under mismatch had suggested (the current step's spread
  0.36% against 0.46%). Their units run in weak inversion, so the longer
  gate costs no headroom, and the ten samples give 0.67 to 0.78% (``signoff
  sim signoff/lumir.toml dac_mismatch --corner tt --samples 10``).
  The other cells still write ``m`` alone, so the chain offset under
  mismatch is read on single-unit draws of their grouped devices.

Loaded ring 0.3% slow in the gating run
  The model's gating run, with the sampler, the demux and rx_edge on the
  ring, gave free-running periods 0.29 to 0.52% longer than the ring runs
  with 35 fF on ck and 4 fF on dly. The loads were not the cause. The
  sampler and the demux as transistors, with rx_edge on dly, moved the ring
  by +0.008% at code 45 and +0.10% at code 64 against the 35 fF, rx_edge
  driving gate_n and d moved it by -0.027% at code 45, and the demux's flops
  by 0.001% at code 64 (tt, first drawing). The gating run steps at most
  25 ps where the ring runs step at 7 ps, and the ring slows with the
  square of the step. At code 40 at tt on the drawing of 2ae7157 the ring
  run gave 1621.9 ps at 7 ps and 1626.1 ps at 25 ps, and the gating run
  1626.1 ps. The ring runs now carry the sampler and the demux's clock
  buffer as transistors, and the lane and the gating run keep their
  25 ps ceiling, which the lane's CPU time needs (see Simulator
  settings). So the lane's ring runs about 0.26% slower than the trained
  code's figure, and the model, which takes its period from the gating
  run, follows the lane.

Wake run held up before the release
  With rx_ctle in the wake run and the offset applied by two sources tied
  to rx_bias's ``vcm``, every time step of the 20 ns before the release
  took about 30 Newton iterations, and the run took 19 CPU seconds at tt
  against 7 s for the run without the CTLE. With the same sources on a
  fixed 1.2 V the steps took two iterations. The offset is now a source in
  series with each CTLE input, with the pads and rx_term on ``vcm`` as in
  the lane, and the run takes 4 to 6 CPU seconds at the five corners.

rx_edge's supply current rang on trap
  At ss_cold the wake run's current into rx_edge alternated by 1% from one
  2 ns step to the next long after the release, so its 1% settling never
  ended. The run now integrates with gear, which was also about 10%
  cheaper there.

The wake's decay read on the wrong side
  After the release the mid tap rises from zero through its nulled value
  to a peak before it decays, and the decay measurement took the distance
  at the release, on the other side, for the step. The fast time constant
  read 2.4 ns at tt, and a sample just ahead of the input step did the same
  to the normal one (0.26 ns). The step is now taken on the side where the
  wave holds most of its area, and both crossings are interpolated.

The bias ramp hid the fast decay
  At ss_cold the bias settles 425 ns after the release, against a fast
  time constant of about 40 ns, so the offset rose with the bias and never
  overshot, and the decay was read on a 0.8 mV wiggle (21.5 ns). The input
  offset now steps to zero and back after the bias has settled, and each
  time constant is read on a step from zero correction.

Lost clocks with the gap's tail
  With the release gap's tail in the estimate, bench model gave 10^-10.74
  at tt against the BER row's 10^-12, and at ss_cold the logic's training
  timed out in FAIL. The clocks were lost on runs of 7 and 2, whose last
  release is the ring's own and came 0.40 to 0.41 UI before the next gate
  pulse at tt. Two things set the threshold. The gating run took the least
  gap as the least kept gap of its isolated bits, 243 ps at tt and 380 ps at
  ss_cold, with 0.05 to 0.15 UI of width between a kept and a lost clock.
  And a clock counts as kept only when ck stays high for the sampler's
  clock-to-q time, which was 266 ps at tt and 347 ps at ss_cold, as ``q``
  rose five gates after the StrongARM's output fell. The gating run now
  takes the clock-to-q time less the least ck high time beyond the gap,
  checked against the bracket of its isolated bits, which now holds
  0.64 and 0.635 UI beside 0.60 and 0.55 UI. rx_sampler sets ``q`` from ``sb`` and clears it
  from ``lnb``, with a hold latch in place of the SR latch, which cut the
  clock-to-q time to 161 ps at tt and 207 ps at ss_cold. The row is now met
  at tt (10^-34.40), ss_cold (10^-14.83), ff_cold and ff_hot (both at the
  floor of 10^-40) with 0.64 and 0.635 UI alone, and missed at ss_hot
  (10^-11.38), where the least gap would have to fall from 67.5 to about
  60 ps. With all nine isolated bits ss_hot gives 10^-11.13 (least gap
  68.5 ps). A trial with the first isolation inverters at twice their
  width cut another 20 ps at ss_hot, but took the history-dependent
  threshold difference to 7 to 8 mV at the slow corners (from about 2 mV),
  and was dropped. Not fixed: ``lumir:spec:ber_long`` stands in
  signoff/pending.

DAC step over 0.9% at a crossed corner
  ``make crossed`` on the extracted ring gave a largest step of 0.902%
  within 8 codes of 625 MHz at ff_highrc_cold (code 52), against 0.9% in
  the architecture and 0.77% on the schematic ring before the layout at
  code 77. The codes at the crossed corners moved from 69 to 88 to 48 to
  88 with the layout and the DAC's later changes, and a step at a low code
  is a larger share of the current. The cause of this step was not traced.
  Not fixed: ``osc_step_crossed`` stands in
  signoff/pending, and the locked corners stay below 0.9%.

Lost clocks judged at the demux
  With each isolated bit judged by the words that the demux delivers
  (Link model, Lost clock), bench model gave a least gap of 95.2 ps at
  ss_hot and 111.3 ps at ss_cold, above the 68.5 and 74.0 ps of the
  ck-high criterion, and ``ber_long`` fell to 10^-9.07 and 10^-10.93, with
  ``slip_rate`` at 10^-9.67 and 10^-11.53 (commit 3eb7a17). A short
  release leaves ck a runt. At ss_cold the divider missed a pulse that
  peaked at 1.29 V and stayed 154 ps above VDD/2, which the sampler still
  decided, and at 1.01 V the sampler did not decide either. The rows need
  about 57 ps at ss_hot, where ck no longer reaches VDD/2, so neither
  rx_sampler nor rx_demux can meet them. Not fixed: the height of ck after
  a short release is rx_osc's, and ``lumir:spec:ber_long`` and
  ``lumir:spec:slip_rate`` are missed at ss_hot and ss_cold.

Runt ck lost by the demux's clock buffer
  In the gating runs of bench model on 18f3d0b the divider missed a ck
  pulse that peaked at 1.21 V and stayed 100 ps above VDD/2 at ss_hot,
  which the sampler decided. The buffer's first stage took ``cka`` down to
  0.25 V, but ``ckp`` reached only 1.35 V and ``ckn`` fell only to 0.55 V,
  as every stage shortened the pulse, and the divider's slave was pulled
  halfway and restored by its keeper. At 1.03 V (75 ps above VDD/2)
  ``cka`` dipped only to 0.97 V, and the sampler's ``lp`` fell to 0.62 V
  without a decision. Each attempt below was read on the gating run of
  the model (graded ones), as the least gap that keeps a decided bit and
  the least gap that keeps the count, which came out equal every time.

  - Attempt 1. The buffer's second stage was skewed to rise on a wide PMOS
    (10 µm against 2 µm of NMOS, the same gate width as before) and the
    third to fall on a wide NMOS (7 µm against 3 µm), leaving the first
    stage on ``ck`` as it was. Bench model on e9077e4 gave 84.6 ps at
    ss_hot (95.7 on 18f3d0b), ``ber_long`` 10^-9.82 and ``slip_rate``
    10^-10.42 (10^-9.12 and 10^-9.72), and 110.4 ps at ss_cold (110.7),
    10^-11.51 and 10^-12.11 (10^-11.40 and 10^-12.00). The ring at code
    114 moved from 625.382 to 625.384 MHz at ss_hot. Wider skews (12 µm
    over 2 µm, 12 µm over 1.5 µm with the third stage at 2 µm over 9 µm,
    and 11 µm over 1 µm) gave 90.2 ps at ss_hot in the gating run alone,
    for a cause not traced. With rx_edge from the merge of the slicer
    (fe37a9f) the same runt peaked at 1.17 V, and ss_hot went back to
    94.6 ps (10^-9.12 and 10^-9.72), against 94.7 ps for the demux of
    18f3d0b in the gating run alone. ``ckn`` now fell to 0 V on it, but
    ``ckp`` reached 1.28 V, and the slave node of the divider, pulled down
    through the PMOS of its pass gate, stopped at 0.75 V and was restored.
    The skew was kept.
  - Attempt 2. The sampler's set path was made stronger (``sb`` pull-down
    2 µm, ``q`` pull-up 4 µm), and in two other trials its isolation
    inverters were taken to minimum size or given 1.2 µm pull-ups, all on
    top of the first attempt. The gating run alone at ss_hot (before the
    merge) gave 84.6, 84.6 and 90.3 ps, so the estimate could not move,
    and bench model was not rerun. None was kept.
  - Attempt 3. The divider's slave pass gate got twice the NMOS of the
    other flops (1.68 µm), and its slave inverter a 2.4 µm pull-up for a
    higher trip point, so that a slave pulled halfway by a short, low
    ``ckp`` still flips. Bench model on 24c82b8 gave 89.2 ps at ss_hot,
    ``ber_long`` 10^-9.48 and ``slip_rate`` 10^-10.08, and 109.7 ps at
    ss_cold, 10^-11.73 and 10^-12.33, against 94.6 ps, 10^-9.12 and
    10^-9.72, and 109.6 ps, 10^-11.43 and 10^-12.03 with the first attempt
    alone after the merge. The divider now counts the runt of 1.17 V at
    ss_hot, and loses the next one, which peaks at 0.99 V and stays 50 ps
    above VDD/2. At ss_cold it counts a runt of 1.37 V and loses the next
    one at 1.12 V, but the bit of 1.37 V is judged a slip as well, because
    the period of clk4 that holds the loss starts within 1 UI after it.
    This was kept.

  - Attempt 4. The worst runs are runs of 7, whose last release is the
    ring's own, so their gap is the closing edge's path from the mid tap to
    gate_n falling less the opening edge's. That path was 267.3 ps after a
    rising edge and 236.7 ps after a falling one at ss_hot, so runs of ones
    lost 30 ps of gap. In rx_edge's XNOR the pull-up pair of the true side
    sat next to vdd, and after a rising edge gate_n also had to empty the
    middle node, which the complement side's edge never did. The pull-up is
    now two stacks of half width with their pairs in opposite order, and
    the paths are 252.9 and 251.8 ps at ss_hot and 267.5 and 265.4 ps at
    ss_cold. On the graded ones of c1cd864 with the demux of attempt 3,
    bench model gave at ss_hot 88.9 ps, ``ber_long`` 10^-11.95 and
    ``slip_rate`` 10^-12.55, against 83.1 ps, 10^-9.92 and 10^-10.52
    before it, and at ss_cold 99.0 ps, 10^-13.24 and 10^-13.85 against
    104.7 ps, 10^-12.15 and 10^-12.76 (``signoff sim signoff/lumir.toml
    model --corner CORNER`` on the two trees). The lane at ss_cold kept its
    latest first bit at 0.543 UI, and the pulse bench at ss_cold decided
    every isolated bit. This was kept.

  Not fixed: ``ber_long`` at ss_hot misses by 0.05 decade, 10^-11.95. The
  next graded one is lost on a ck pulse that peaks near 1 V. Neither the
  buffer's first stage nor the sampler moves far enough on such a pulse,
  and both sit on ck, whose height after a short release is set by rx_osc.

Bench model stops at ff_cold after the merge of the slicer
  On 24c82b8, with rx_edge from the merge of the slicer, bench model
  stopped at ff_cold (DAC code 25) because the least gap that keeps a
  decided bit lay between -23.4 and 54.0 ps, a bracket wider than 15 ps.
  The gating run alone with the sampler and demux of 18f3d0b stops the
  same way (-22.8 and 53.7 ps), so the demux changes are not its cause.
  The coarse graded one of 0.50 UI decided at a gap of 53.7 ps and the one
  of 0.47 UI slipped at -22.8 ps. Every fine one from 0.503 UI down
  slipped with a gap near -700 ps, as its ring did not release before the
  next gate pulse and no wider fine one had released in time to lend its
  delay. The cause was the pattern: each graded one ended on the bit grid,
  so its first edge met the ring up to half a period from the phase that
  data leave, and whether the release was forced or held until gate_n rose
  depended on the graded one before. The graded ones now start 5 UI after
  the edge that ended the one before (c1cd864), and bench model at ff_cold
  brackets the threshold between 96.6 and 103.1 ps.

Ring's own pulse taken for an isolated bit's at ff_cold
  The first judging run at ff_cold stopped because the pulse found for the
  graded one of 0.504 UI had a one beside it. The first ck rise after the
  bit's first gate pulse was the ring's own pulse of the zeros ahead, whose
  ck rose after the fast gate pulse. The bit's pulse is now the first ck
  rise after its release.

No release within 55 ps of the next gate pulse at ff_cold
  At ff_cold the graded ones went from a gap of 54 to 61 ps straight to no
  release before the next gate pulse, so the largest gap that lost was
  -701 ps and the bracket could not close. A graded one whose ring did not
  let go in time now takes the release delay of the wider one before it,
  which gives 49.5 ps for the one of 0.50 UI and a bracket of 4.6 ps.

A held fall of the ring taken for a release at ff_hot
  The graded one of 0.524 UI at ff_hot came out with a gap of 770 ps
  between two of 78 and 65 ps. The ring's own fall had started just after
  the bit's first gate pulse and was held, and its crossing of 80% of VDD
  was taken for the release. The release is now the last such crossing
  before the next gate pulse, which gives 72.3 ps.

Last graded one past the last word
  The graded one at the end of the run was delivered after the run had
  stopped, and the judge found no word for it. The graded runs now end
  with 8 UI of zeros.

Simulator settings (schematic, rx_osc extracted)
------------------------------------------------

Ring frequency with a loose ceiling and a tight trtol
  Ring runs (``blocks.ring_run``) with trtol 1 and a 100 ps ceiling took
  45 to 76% of the Newton iterations of the 7 ps runs, but at codes 0, 64
  and 127 at tt and ff_cold they were -0.30 to +0.17% off a 2 ps run, and
  with a 50 ps ceiling -0.37 to +0.23%, against -0.058 to +0.005% at 7 ps.
  At trtol 1 the truncation estimate let the step average 14 to 16 ps at
  tt, and the ring was as far off as with a plain 20 ps ceiling. With trtol
  1 and a 10 ps ceiling every step sat at the ceiling and the ring was
  0.05 to 0.09% slow. The error follows the step and not the tolerance,
  so the ring runs keep their 7 ps step.

Gear integration and device bypass
  Gear at a 20 ps ceiling ran the ring 0.34 to 0.78% slow at codes 64 and
  127 at tt, twice the error of the trapezoidal rule at the same ceiling,
  and a maximum order of 3 to 6 changed nothing. ``.option bypass=1`` ran
  the ring at 993 MHz against 684 MHz at code 64. Neither is used.

Tolerances did not cut the Newton iterations
  The lane takes about five Newton iterations a time point and the gating
  run four and a half. abstol 1e-10, vntol 1e-5 and reltol 2e-3, alone or
  together, cut the gating run's iterations by at most 4% at a 25 ps
  ceiling and the ring run's by 3%. They are not used.

Lane phase at a 30 ps ceiling
  In 60-bit lanes at tt (DAC code 45, CTLE code 4) the latest first-bit
  phase moved by 0.0026 UI at a 25 ps ceiling, 0.0043 UI at 28 ps, 0.0053
  UI at 30 ps and 0.0090 UI at 35 ps against a 20 ps run, because the ring
  slows and its forced releases lengthen with the step. The lane and the
  gating run now step at most 25 ps. The full lane at ff_cold (DAC code
  18) moves by 0.0047 UI at 25 ps, so there is no room for more.

Isolated bits at a 20 ps ceiling
  ``lumir.pulse`` at a 20 ps ceiling moved the least ck high time and the
  latency by 6 ps at tt against 10 ps, but by +20 and -13 ps at ff_cold
  (DAC code 18), where runs at 5, 10 and 15 ps agree within 7 ps. One
  bit's release changed sides. The bench steps at most 15 ps, which moves
  them by 6 ps at most over the five corners.

Model bench tests needed the extraction
  The first clean-clone CI run after the model bench printed its tracking
  figure stopped in pytest: two of its tests ran the bench's main, which
  writes the run's netlist from ``build/layout/rx_osc_pex.spice``, and a
  fresh clone has no extraction before ``make check`` makes one. The tests
  now replace the bench files as well as the block runs, and pytest passes
  in a clone with nothing built.

Out-of-reach records given as text
  The span rows' ``out_of_reach`` first held three sentences, and signoff
  reads each entry as a file, so rx_osc failed its spec check (CI run of
  ec8ddb7). Each attempt's record is now a file in doc/span/.

Shortened lane stops at the bit comparison
  ``python -m lumir.lane --bits 60`` simulates to the end and then stops
  with "64 received bits cannot be aligned to a 127-bit period", because
  the comparison aligns the received bits on a whole PRBS7 period. With
  ``--bits 120`` it stops the same way with 124 bits, so a run needs 123
  bits or more to finish. The shortened runs in "Clock recovery in the
  lane" (Time step) were read from their ``lane.dat``, with the same
  comparison over the bits they hold.

KLU stopped the lane on a pad's ESD diode
  With ``option klu`` in every run, the full lane at tt (DAC code 45, CTLE
  code 4) stopped with "Timestep too small" on the ESD diode of a pad at
  2.1 to 7.2 ns with the lane's rshunt and gmin, with rshunt 10 Gohm and
  with gmin alone, and at 0.9 to 18.7 ns with gear, pivrel 1e-2, reltol
  5e-4 or trtol 3 added. Runs of the first 40 ns had passed with each of
  these, so only full-length runs decide. An abstol of 100 pA, against
  currents of tens of uA in the slice, let the full lane through at all
  five corners at the DAC codes of the signoff run of c621b63 (45, 109,
  107, 18 and 31, CTLE code 4), in 640 to 970 CPU seconds, where Sparse
  had taken 1040 s on one core at tt. At tt it moved the
  first-bit phases by 0.0001 UI, the ring period by 0.0001 UI and the eye
  height by 0.5 mV against Sparse, and compared 256 bits against 260,
  because one clk4 edge fell on the other side of the window's end. The
  lane takes KLU with that abstol and runs once more on Sparse, with
  ``solver_retries`` printed, if KLU still fails.

Fitting the link model took a minute a corner
  ``fit.link_parameters`` took 53 to 74 CPU seconds at tt, once in each of
  the lane, model and short benches at every corner. Four of its 30
  least-squares fits ran to their limit of 4000 evaluations and two more
  to 3320 and 3609, all of them CTLE fits from one of the three starts,
  and seven in eight residuals were the forward differences of the
  Jacobian, one parameter at a time. The
  residual now takes all of them in one pass, with the same arithmetic,
  and the fit takes 20 to 25 CPU seconds. The link parameters at tt came
  out the same, bit for bit, and a test holds the fit to least_squares'
  own differences.

CI's CPU time grew with its own load
  Clean-clone CI runs of 70fde0d and df086ca took 200.0 and 206.7 CPU
  minutes, although df086ca had cut work from the short bench, the flow
  and the code search, and its lane bench took 5311 CPU seconds against
  5030 for the same simulations. The ring run at code 64 at tt took 15.5
  to 16.3 CPU seconds alone, 20.6 with eight copies on the eight cores and
  24.6 with sixteen, so a run's CPU time depends on how many share the
  machine. signoff starts as many jobs as there are cores, and the block
  runs inside the lane, model and short benches ran two at a time, so the
  first quarter hour of both runs held up to sixteen ngspice runs. Block
  runs now go one at a time within a bench, and the CI run of 61af4b8 took
  195.1 CPU minutes with the same figures as that of df086ca.

The flow routed on one thread after every other job had ended
  In the CI run of df086ca the flow started among the last jobs, found no
  idle core before routing, and routed on one thread for 11 minutes after
  the other jobs had ended, so CI took 40 min 19 s. Routing now takes at
  least half the cores, with OpenMP's idle threads waiting passively. In
  the CI run of 61af4b8 it routed on 4 threads, ended 2 minutes after the
  last other job, and CI took 29 min 28 s.

Netlist includes read in lower case
  A clean clone under a temporary folder with capitals in its name
  (/tmp/lumirci.3nJa) failed test_project_schematic with "no netlist
  .../lumirci.3nja/.../rx_osc.sp": the reader that finds rx_osc's probe
  names lowered whole lines, include paths with them. It now lowers every
  line but the path of an include, and a test includes a file from a
  folder of mixed case.

Idle window before the tracking ring settled
  The first idle runs read four ``trk`` cycles from 10 ns on, and at
  ff_hot the bench stopped with a period spread of 1.79%, because the
  period there still moved from 5.59 to 5.49 ns over the first cycles,
  where tt and ss_hot were steady within 0.2% from the first. The bench now
  reads the first three cycles after 10 ns whose periods agree within 1%,
  with one cycle to spare, in the same run time.

Words read on clk4's fall
  The lane read each word at the midpoint between clk4's rising edges,
  which is clk4's fall, while the gearbox captures it on clk4's rise. q
  changes 0.25 to 0.36 ns ahead of that fall at tt and ss_hot, so a ck
  cycle shortened by a forced release could move the midpoint across the
  change. A lane at ss_hot with the edge that ends each run of 7 moved
  0.31 UI early shortened a ck period to 0.635 UI, and the midpoints read
  one error in 256 bits where the gearbox's capture edges read none. The
  lane now reads each word at clk4's rise less the setup of dfrtp_1 from the
  flow's slow Liberty, and prints the skew of q against clk4's fall, which
  the row word_skew_ns holds to the flow's 0.5 ns.

Short and offset benches stopped on a pad's ESD diode
  The clean-clone CI run of 73b2808 failed. Bench short stopped at tt,
  ss_hot and ss_cold with "Timestep too small" on ``xpadp.xesdn`` in the
  first bit (4.28 ns at tt), and the offset bench's mismatch sample 9 at tt
  stopped the same way at 1.77 ns under every one of its five solver
  settings. Both decks ran on KLU with the default abstol, which the lane
  had already left for the same diode (KLU stopped the lane on a pad's ESD
  diode). Run by
  hand on copies of the failed decks, each finished on KLU with an abstol of
  100 pA and on Sparse. Bench short now runs on the lane's solvers in turn
  (``lane.run_on_solvers``), and the offset bench adds KLU with that abstol
  and then Sparse after its own settings. Sample 9 then gave 0.48 mV, on
  the abstol setting, in 101 CPU seconds against about 22 for a sample that
  runs first time.

Idle bench found no steady tracking ring at ff_hot
  In the same CI run the idle bench at ff_hot read trk periods of 5.512,
  5.497, 5.556 and 5.549 ns after its 10 ns settle, so neither window of
  three agreed within its 1% (1.07%). The order shows no settling, and at a
  50 ps step ceiling the ring's edges move by about a step from cycle to
  cycle. The bench now steps at 25 ps and keeps two spare cycles, and gave
  13.1 µA at ff_hot and 0.049 µA at tt by hand and in the next CI run.
