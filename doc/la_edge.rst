Limiting amplifier and edge slicer
==================================

rx_la amplifies the CTLE output to a limited swing for the sampler and gives
the slicer in rx_edge a copy of the data after its first stage. rx_edge turns
that copy into the full-swing data ``d`` and the gating pulse ``gate_n`` for
the ring. Every figure in this note is a schematic simulation.

rx_la
-----

The amplifier is three resistively loaded CML gain stages with a delay stage
between stages 1 and 2. Every gain-stage load is a 2.85 x 5.3 µm res_high_po
strip of about 750 Ω, and every gain-stage tail is 20 unit devices on nbias.
The pairs are nfet_01v8 at L = 0.18 µm, because at L = 0.15 µm the output
resistance cost 5 dB of chain gain at ff_hot.

- Stage 1 (32 µm pairs) drives the mid tap, that is the delay stage and the
  slicer. It lends 3 of its 20 tail units to the offset pair.
- The delay stage has an 8 µm pair on 10 tail units, and each load is a
  pfet_01v8 (8/0.15 µm) with its gate at vss, in parallel with three
  4 x 4 µm MOS capacitors. The load conducts like the pull-up of a logic gate,
  so the stage's RC follows MOS speed over the corners, as the gating latency
  does, where a res_high_po load would follow the resistors. It swings about
  0.23 V a side, adds delay and little gain, and sits inside the offset loop,
  which nulls its offset.
- Stage 2 has 16 µm pairs to keep the delay stage light, and stage 3 has
  32 µm pairs. A 4 x 4 µm MOS capacitor on each stage 2 and stage 3 output
  adds about 90 ps between the mid tap and the output.
- The offset loop senses outp/outn through 0.35 µm res_high_po strips of
  about 420 kΩ into 3.3 pF MOS capacitors on each side, and feeds a 4/0.5 µm
  pair whose drains are the mid tap. A short 20 µm head strip sits next to
  the output, so the body's parasitic capacitance is not on the output node.
  The DC loop gain is about 4, so the loop leaves about a fifth of a held
  input offset.
- pd high disconnects the tail gates from nbias and grounds them.

The benches bias the amplifier from rx_bias. Its constant-gm current tracks
the res_high_po loads, so the gain stays within 1.6 dB over the corners
although the unit current runs from about 32 µA (ss_cold) to 74 µA (ff_hot),
as the la_ac power shows (3.2 to 8.4 mW).

rx_edge
-------

The slicer is an nfet_01v8 pair (8/0.25 µm) on the mid tap with res_high_po
loads of about 1.7 kΩ and a tail of about 0.7 mA at tt, so ``xp`` and ``xn``
swing about 1.1 V below VDD. The tail is 80 units of a local reference, a
res_high_po strip into a diode, because rx_edge has no bias input. An
inverter skewed towards the middle of that swing (pfet 3.2 µm, nfet 1 µm)
reads each node and gives ``dt`` and ``dc``, and a weak cross-coupled pair
between them makes both edges of ``d`` come from the same pair of node
transitions. ``d`` is ``dc`` inverted, and a dummy inverter on ``dt`` matches
its load. A pfet in series with the loads opens them in power-down.

The gate is a single complex gate, gate_n = NOT(en·(dt·dlt + dc·dlb)).
``dly`` is split into ``dlb`` (an inverter) and ``dlt`` (a transmission gate).
A falling gate_n is pulled down by the data branch that has just become true,
and the release is pulled up when ``dly`` arrives. The release after a rising
``d`` goes through ``dlt``, which carries a 1.5/1 µm MOS capacitor, so both
polarities give the same pulse within 0.01 UI at tt. en and pd are combined
into one enable, and pd also opens the reference and the loads and parks
``xp`` high and ``xn`` low, so ``d`` is low and gate_n is high.

The slicer's current went from about 0.1 mA to 0.7 mA. The earlier slicer,
a current comparator with PMOS mirrors, took 355 ps from the mid tap to ``d``
at tt, and at four times its current the PMOS diodes ran out of headroom at
ss_cold (doc/failures.rst). With resistor loads the node delay is an RC of
the loads, and most of the slicer's time is now in the two inverters.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Direction
     - Notes
   * - rx_la
     - inp, inn
     - in
     - CML from rx_ctle, common mode VDD - 0.55 V to VDD - 0.2 V
   * - rx_la
     - outp, outn
     - out
     - stage 3, to rx_sampler and the offset loop
   * - rx_la
     - midp, midn
     - out
     - stage 1, to stage 2 and rx_edge
   * - rx_la
     - nbias
     - in
     - unit-device gate from rx_bias
   * - rx_la, rx_edge
     - pd
     - in
     - CMOS, high for power-down
   * - rx_edge
     - midp, midn
     - in
     - the mid tap
   * - rx_edge
     - dly
     - in
     - replica output, the complement of d delayed by UI/2
   * - rx_edge
     - en
     - in
     - CMOS, low holds gate_n high
   * - rx_edge
     - d
     - out
     - full-swing data, to the replica
   * - rx_edge
     - gate_n
     - out
     - to the ring NAND

Benches
-------

All decks are run from the project root with the command below at tt, ss_hot,
ss_cold, ff_cold and ff_hot, each in its own folder under
build/work/la_edge/<deck>/<corner>::

  build/venv/bin/python -m lumir.spice benches/design/<deck>.sp --corner <corner> \
      --dir build/work/la_edge/<deck>/<corner> --cells <cells>

.. list-table::
   :header-rows: 1

   * - Deck
     - Cells
     - What it runs
   * - la_ac
     - rx_la, rx_bias, rx_sampler, rx_edge
     - operating point, AC gain and bandwidth, noise, a held 10 mV input
       offset, power-down current
   * - la_tran
     - rx_la, rx_bias, rx_sampler, rx_edge
     - PRBS7 at 100 and 300 mVppd, mid-tap to output delay, output swing
   * - la_delay
     - rx_la, rx_bias, rx_sampler, rx_edge
     - 1010 and short runs at 200 mVppd through 100 Ω a side, mean delay
       from the mid tap to the delay stage, to ``d`` and to the output over
       eight edges, delay-stage swing and common mode
   * - edge_tran
     - rx_la, rx_bias, rx_sampler, rx_edge
     - PRBS7 at 100 and 300 mVppd through rx_la, slicer and gate timing,
       rx_edge power
   * - edge_dc
     - rx_edge
     - DC sweep of the mid tap in both directions at three common modes, and
       the slicer operating point at zero input
   * - edge_modes
     - rx_edge
     - en low and pd high with data on the mid tap

The PRBS7 generator has 320 ps edges and drives each input through 300 Ω
into 0.3 pF.
The output carries rx_sampler clocked at 625 MHz, the mid tap carries
rx_edge, and ``d`` and gate_n carry the stand-in loads of 10 fF and 5 fF. The
transient decks make ``dly`` with a bench-only element, ``d`` inverted through
a 32-section LC ladder of about 800 ps and 500 Ω. In edge_tran a tanh squarer
sharpens the ladder output to the edge speed of a logic gate.

rx_la figures
-------------

The la_ac and la_tran tables below were run before the delay stage was added
and have not been repeated on the present amplifier. The delay from the mid
tap through the delay stage and to the output is measured by la_delay and by
the lane (doc/recovery.rst).

.. list-table:: la_delay, mean over eight edges after 24 ns
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Mid tap to the delay-stage output (ps)
     - 132
     - 156
     - 148
     - 110
     - 128
   * - Mid tap to the output, t_data (ps)
     - 349
     - 408
     - 390
     - 292
     - 318
   * - Mid tap to ``d`` (ps)
     - 165
     - 202
     - 237
     - 130
     - 132
   * - Delay-stage swing, differential (mVpp)
     - 461
     - 529
     - 356
     - 398
     - 657
   * - VDD minus delay-stage common mode (V)
     - 0.120
     - 0.137
     - 0.092
     - 0.104
     - 0.172
   * - Output swing, differential (mVpp)
     - 1493
     - 1681
     - 1105
     - 1307
     - 2037

Against tt the delay stage moves by +18% (ss_hot), +12% (ss_cold), -17%
(ff_cold) and -3% (ff_hot), and t_data by +17%, +12%, -16% and -9%. The
gating latency moves more (doc/recovery.rst), so the stage follows MOS speed
only in part.

.. list-table:: la_ac, gain from the LA pins, noise integrated from 1 MHz to 10 GHz
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Gain (dB), at least 24
     - 32.4
     - 31.8
     - 30.9
     - 32.4
     - 32.3
   * - Stage 1 gain to the mid tap (dB)
     - 11.2
     - 11.0
     - 10.5
     - 11.2
     - 11.4
   * - -3 dB bandwidth (MHz), at least 600
     - 715
     - 618
     - 654
     - 856
     - 809
   * - Loop time constant (µs), at least 0.22
     - 0.305
     - 0.377
     - 0.338
     - 0.251
     - 0.313
   * - Droop over 11.2 ns (%)
     - 3.6
     - 2.9
     - 3.3
     - 4.4
     - 3.5
   * - Input-referred noise (mVrms)
     - 0.136
     - 0.154
     - 0.128
     - 0.125
     - 0.147
   * - VDD minus mid-tap common mode (V)
     - 0.364
     - 0.408
     - 0.260
     - 0.319
     - 0.504
   * - VDD minus output common mode (V)
     - 0.364
     - 0.406
     - 0.262
     - 0.320
     - 0.497
   * - Held 10 mV input offset left at the output (%)
     - 20.9
     - 22.5
     - 21.6
     - 20.0
     - 23.1
   * - Power (mW), budget 5.4 at tt
     - 5.25
     - 4.72
     - 3.24
     - 5.78
     - 8.44
   * - Power-down current (µA)
     - 0.0005
     - 0.005
     - 0.0001
     - 0.0002
     - 0.093

The time constant is that of the closed loop, 1/(2π f) at the lower -3 dB
corner, and the droop is 1 - exp(-11.2 ns/τ).

.. list-table:: la_tran, mean delay from the mid-tap crossing to the output crossing over 60 edges, and output swing
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Delay at 100 mVppd (ps)
     - 193
     - 226
     - 207
     - 162
     - 179
   * - Delay at 300 mVppd (ps)
     - 173
     - 202
     - 190
     - 146
     - 160
   * - Output swing at 100 mVppd (mVppd), at least 400
     - 1537
     - 1726
     - 1136
     - 1339
     - 2079
   * - Eye at the bit centres, 100 mVppd (mVpp)
     - 1493
     - 1659
     - 1067
     - 1316
     - 2064

The delay spreads by about 1 ps over the 60 edges of a run.

rx_edge figures
---------------

The edge decks (edge_tran, edge_dc and edge_modes) have not been rerun on
the resistor-loaded slicer, so this note gives no table for it. Its timing
in the lane and in the pulse bench is in doc/recovery.rst.

Offset and mismatch
-------------------

The slicer's systematic offset stayed within 4 mV at the corners in the
edge_dc runs made before the faster slicer was tried. From the model's
mismatch coefficients its random offset is about 10 mV (σ) at the mid tap
for each switching point, most of it from the mirror and the sink, and the
8/0.25 µm pair gives 4.3 mV of it. The mismatch run will give the real
figure.

The offset loop nulls the output, not the mid tap. The mid tap keeps the
input-referred offset of stage 2 (σ about 3.8 mV for the 16/0.18 µm pair),
plus the fifth of the CTLE and stage 1 offset that the loop leaves.

Timing against the gating latency
---------------------------------

The gate pulse is held below UI/2, so a ring that is on frequency or slow is
released a half period after gate_n falls, and ck rises one NAND and the ck
inverter later. The sampling edge of the first bit after an edge then lands
after that bit's crossing at the sampler input by

  φ = 0.5 + (t_slicer + t_gate + t_nand + t_ck - t_data)/UI,

where t_slicer is the mid tap to ``d``, t_gate is ``d`` to gate_n falling,
t_nand and t_ck take gate_n to ck rising, and t_data is the mid tap to the
sampler input. The gate's own delay on the release edge lengthens the pulse
but does not enter φ. doc/recovery.rst tabulates the latency
L = t_slicer + t_gate + t_nand + t_ck, t_data and φ at the five corners.
