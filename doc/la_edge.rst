Limiting amplifier and edge slicer
==================================

rx_la amplifies the CTLE output to a limited swing for the sampler and gives
the slicer in rx_edge a copy of the data after its first stage. rx_edge turns
that copy into the full-swing data ``d`` and the gating pulse ``gate_n`` for
the ring. Every figure in this note is a schematic simulation, except those
of the pulse bench, which runs rx_osc extracted.

rx_la
-----

The amplifier is three resistively loaded CML gain stages with a delay stage
between stages 1 and 2. Every gain-stage load is a 2.85 x 5.3 µm res_high_po
strip of about 750 Ω, and every gain-stage tail is 20 unit devices on nbias,
except that of stage 1, which has 17.
The pairs are nfet_01v8 at L = 0.18 µm, because at L = 0.15 µm the output
resistance cost 5 dB of chain gain at ff_hot.

- Stage 1 (32 µm pairs) drives the mid tap, that is the delay stage and the
  slicer. Its loads also carry the offset pair's 5 tail units, 22 units in
  all, so the mid tap sits at VDD - 0.40 V at tt, while its swing is set by
  the 17 units of the stage.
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
  about 420 kΩ into 5.8 pF MOS capacitors (seven of 10 x 10 µm) on each
  side, and feeds an 8/0.5 µm pair whose drains are the mid tap. A short
  20 µm head strip sits next to the output, so the body's parasitic
  capacitance is not on the output node. The DC loop gain is 5.7 to 7.1
  over the corners, so the loop leaves 12 to 15% of a held input offset
  that keeps the output linear. A larger offset limits the output and
  steers the offset pair fully, and the correction stops at 46 to 60 mV at
  the CTLE input (Front end, section Offset loop).
- While ``offset_fast`` is high (WAKE), a pfet (1/0.15 µm) shorts 410 µm of
  each strip, and the 20 µm head and the 20 µm left set a time constant
  about nine times shorter. The strip sits at the output common mode, near
  1.4 V, so the switch is a pfet, driven through an inverter inside rx_la.
  Off, its gate sits 0.4 V above its channel.
- pd high disconnects the tail gates from nbias and grounds them.

The benches bias the amplifier from rx_bias. Its constant-gm current tracks
the res_high_po loads, so the gain stays within 1.5 dB over the corners
although the unit current runs from about 32 µA (ss_cold) to 74 µA (ff_hot),
as the la_ac power shows (3.8 to 9.9 mW).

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

Each keeper stands on a pfet head (38 µm) and an nfet foot (3 µm) whose gates
sit at ``vt``, the output of a self-biased inverter in the restoring
inverters' ratio (1.28 and 0.42 µm). ``vt`` is the inverters' trip point, so
the keeper's current follows theirs near the trip point over the corners. A
keeper driven from rail to rail outgrew the inverters at ss_cold, where they
conduct little at their trip point, and the thresholds there lay 127 mV
apart at the mid tap at VDD - 0.35 V without mismatch (doc/failures.rst). The head sets the
keeper's strength at tt and the fast corners, where the load nodes sit above
the trip point and the keeper holds the two thresholds together.

The gate is a single complex gate, gate_n = NOT(en·(dt·dlt + dc·dlb)).
``dly`` is split into ``dlb`` (an inverter) and ``dlt`` (a transmission gate).
A falling gate_n is pulled down by the data branch that has just become true,
and the release is pulled up when ``dly`` arrives. The release after a rising
``d`` goes through ``dlt``, which carries a 1.5/1 µm MOS capacitor, so both
polarities give the same pulse within 0.01 UI at tt. en and pd are combined
into one enable.

pd also opens the reference, the loads and the replica and holds both
``xp`` and ``xn`` low, so ``dt`` and ``dc`` rest high, ``d`` is low and
gate_n is high. The pair and the loads join the two nodes, so they must be
held at the same rail. With both inverter outputs high, each keeper's
pull-down would fight its inverter, so its foot opens when pd pulls ``vt``
low.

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
ss_cold, ff_cold and ff_hot, each in its own folder::

  build/venv/bin/python -m lumir.spice benches/design/<deck>.sp --corner <corner> \
      --dir build/design/<deck>_<corner>

Without ``--cells`` the command includes every cell under circuits/.

.. list-table::
   :header-rows: 1

   * - Deck
     - Cells
     - What it runs
   * - la_ac
     - rx_la, rx_bias, rx_sampler, rx_edge
     - operating point, AC gain and bandwidth, noise, a held 10 mV input
       offset, power-down current, and the loop's corner and held offset
       again with ``offset_fast`` high
   * - la_tran
     - rx_la, rx_bias, rx_sampler, rx_edge
     - PRBS7 at 100 and 300 mVppd, mid-tap to output delay, output swing
   * - la_delay
     - rx_la, rx_bias, rx_sampler, rx_edge
     - 1010 and short runs at 200 mVppd through 100 Ω a side, mean delay
       from the mid tap to the delay stage, to ``d`` and to the output over
       eight edges, delay-stage swing and common mode
   * - edge_tran
     - rx_la, rx_bias, rx_sampler, rx_edge, rx_osc
     - PRBS7 at 100 and 300 mVppd through rx_la, slicer and gate timing with
       the ring and the replica, rx_edge power
   * - edge_dc
     - rx_edge
     - slow ramps of the mid tap in both directions at three common modes,
       and the slicer operating point at zero input
   * - edge_modes
     - rx_edge
     - en low and pd high with data on the mid tap

The PRBS7 generator has 320 ps edges and drives each input through 300 Ω
into 0.3 pF. The output carries rx_sampler, and the mid tap carries rx_edge.

In edge_tran, rx_osc closes the gate as in the lane. ``d`` drives the
replica, ``dly`` comes back from it, gate_n drives the ring's NAND and the
ring's ck clocks the sampler, with 20 fF standing for the demux clock input.
The DAC code is set by ``.param code`` in the deck, 73 (tt's 625 MHz code)
as committed. The other corners are run with their own code from the lane
(108 at ss_hot, 101 at ss_cold, 50 at ff_cold, 61 at ff_hot), put in with
``sed 's/^.param code=73$/.param code=101/'`` into a copy of the deck under
build/design/decks, because the replica delay follows the ring at the same
code.

la_ac and la_tran hold ``dly`` low and measure the amplifier only, so gate_n
follows the data there, and ``d`` and gate_n carry stand-in loads of 10 fF
and 5 fF. la_tran clocks the sampler at 625 MHz from a bench source through
100 Ω.

The restoring inverters and the keeper of rx_edge form a latch, so a DC
sweep of the mid tap jumps between solutions near the switching point.
edge_dc ramps the mid tap at 1 mV/ns from -150 to +150 mV and back through
750 Ω a side, and takes each threshold where ``d`` crosses VDD/2.

rx_la figures
-------------

Every figure in this section and the next is a schematic simulation of the
present circuits, the amplifier with its delay stage and the
resistor-loaded slicer, made with the command under Benches at each corner.

.. list-table:: la_delay, mean over eight edges after 24 ns
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Mid tap to the delay-stage output (ps)
     - 131
     - 156
     - 147
     - 110
     - 127
   * - Mid tap to the output, t_data (ps)
     - 349
     - 408
     - 390
     - 292
     - 317
   * - Mid tap to ``d`` (ps)
     - 163
     - 199
     - 230
     - 129
     - 131
   * - Delay-stage swing, differential (mVpp)
     - 459
     - 525
     - 354
     - 397
     - 651
   * - VDD minus delay-stage common mode (V)
     - 0.120
     - 0.136
     - 0.092
     - 0.104
     - 0.170
   * - Output swing, differential (mVpp)
     - 1493
     - 1681
     - 1103
     - 1307
     - 2037

Against tt the delay stage moves by +19% (ss_hot), +12% (ss_cold), -16%
(ff_cold) and -3% (ff_hot), and t_data by +17%, +12%, -16% and -9%. The
gating latency moves more (doc/recovery.rst), so the stage follows MOS speed
only in part.

.. list-table:: la_ac, gain from the LA pins, noise integrated from 1 MHz to 10 GHz (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Gain (dB), at least 24
     - 31.8
     - 31.2
     - 30.5
     - 32.0
     - 31.4
   * - Stage 1 gain to the mid tap (dB)
     - 11.2
     - 11.0
     - 10.5
     - 11.1
     - 11.3
   * - -3 dB bandwidth (MHz), at least 600
     - 512
     - 438
     - 457
     - 614
     - 572
   * - Loop time constant (µs), at least 0.22
     - 0.332
     - 0.410
     - 0.361
     - 0.268
     - 0.348
   * - Droop over 11.2 ns (%)
     - 3.3
     - 2.7
     - 3.1
     - 4.1
     - 3.2
   * - Loop time constant with ``offset_fast`` high (ns)
     - 35.0
     - 43.9
     - 38.7
     - 28.0
     - 36.5
   * - Normal over fast time constant
     - 9.47
     - 9.33
     - 9.33
     - 9.58
     - 9.55
   * - Droop over 11.2 ns with ``offset_fast`` high (%)
     - 27.4
     - 22.5
     - 25.1
     - 33.0
     - 26.4
   * - Input-referred noise (mVrms)
     - 0.138
     - 0.155
     - 0.132
     - 0.129
     - 0.150
   * - VDD minus mid-tap common mode (V)
     - 0.401
     - 0.448
     - 0.286
     - 0.351
     - 0.553
   * - VDD minus output common mode (V)
     - 0.364
     - 0.405
     - 0.262
     - 0.320
     - 0.495
   * - Held 10 mV input offset left at the output (%)
     - 13.2
     - 14.3
     - 13.5
     - 12.4
     - 15.1
   * - Power (mW), budget 5.4 at tt
     - 6.34
     - 5.71
     - 3.91
     - 6.97
     - 10.21
   * - Power-down current (µA)
     - 0.0005
     - 0.0050
     - 0.0001
     - 0.0002
     - 0.0942

The gain is 30.5 to 32.0 dB, and the bandwidth misses the 600 MHz budget at
four corners (438 MHz at ss_hot, 457 MHz at ss_cold, 512 MHz at tt and
572 MHz at ff_hot). Only ff_cold meets it, with 614 MHz. The delay stage
adds its delay through a pole at its output, so the bandwidth fell with the
t_data that the sampling phase needs, from 618 to 856 MHz before the stage
was added. Restoring it would shorten t_data and move φ, so it is kept as a
listed miss (doc/failures.rst). The lane on the long channel has no error at
any corner with this amplifier (doc/recovery.rst).

The power at tt is 6.34 mW against the 5.4 mW budget, because the delay
stage draws 0.5 mA and the offset pair 0.24 mA beside stage 1. The closed offset loop's
time constant is 0.27 to 0.41 µs and it leaves 12 to 15% of a held input
offset.

The time constant is that of the closed loop, 1/(2π f) at the lower -3 dB
corner, and the droop is 1 - exp(-11.2 ns/τ).

With ``offset_fast`` high the time constant is 28 to 44 ns, 9.3 to 9.6 times
shorter than in operation at every corner, and the held offset is the same
to four digits, since the switch is outside the DC path. Against the same
deck on rx_la without the switch, the figures with ``offset_fast`` low moved
by at most 0.2%: the time constant by +0.17 to +0.19%, the bandwidth by -0.13
to -0.17% (the switch's junctions load the output through the head), the
gain by less than 0.005 dB, the held offset by about -0.01 points and the
power-down current by at most 26 pA (ff_hot). The power and the common modes
did not move. The fast loop's droop of 23
to 34% holds only during WAKE. The model's BER table is built on the normal
loop and does not carry it.

.. list-table:: la_tran, mean delay from the mid-tap crossing to the output crossing over 60 edges, and output swing (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Delay at 100 mVppd (ps)
     - 370
     - 435
     - 408
     - 308
     - 342
   * - Delay at 300 mVppd (ps)
     - 350
     - 409
     - 393
     - 294
     - 318
   * - Output swing at 100 mVppd (mVppd), at least 400
     - 1517
     - 1699
     - 1108
     - 1328
     - 2062
   * - Eye at the bit centres, 100 mVppd (mVpp)
     - 1496
     - 1657
     - 1067
     - 1316
     - 2040


The delay from the mid tap to the output now includes the delay stage. It is
308 to 435 ps at 100 mVppd, against 162 to 226 ps from stages 2 and 3 alone
before the stage was added, and spreads by at most 3 ps over the 60 edges
of a run.

rx_edge figures
---------------

edge_tran runs rx_la, rx_edge, rx_osc and the sampler together, so the
slicer and gate timing below are those of the gate closed through the real
replica and ring.

.. list-table:: edge_tran, means over 60 edges after 10 ns, each corner at its own 625 MHz code (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Mid tap to rising ``d``, 100 mVppd (ps)
     - 208
     - 272
     - 344
     - 146
     - 153
   * - Mid tap to falling ``d``, 100 mVppd (ps)
     - 251
     - 301
     - 377
     - 202
     - 211
   * - Mid tap to rising ``d``, 300 mVppd (ps)
     - 163
     - 206
     - 235
     - 125
     - 129
   * - Mid tap to falling ``d``, 300 mVppd (ps)
     - 192
     - 229
     - 265
     - 158
     - 160
   * - Mid tap to gate_n falling, after a rising ``d``, 100 mVppd (ps)
     - 264
     - 320
     - 379
     - 211
     - 231
   * - Mid tap to gate_n falling, after a falling ``d``, 100 mVppd (ps)
     - 242
     - 288
     - 360
     - 191
     - 205
   * - Gate pulse, 100 mVppd (UI)
     - 0.425 to 0.430
     - 0.461 to 0.463
     - 0.463 to 0.465
     - 0.395 to 0.410
     - 0.398 to 0.420
   * - Gate pulse, 300 mVppd (UI)
     - 0.428 to 0.437
     - 0.460 to 0.466
     - 0.460 to 0.466
     - 0.407 to 0.414
     - 0.418 to 0.420
   * - Shortest one and zero of ``d``, 100 mVppd (UI)
     - 1.028, 0.970
     - 1.018, 0.980
     - 1.020, 0.977
     - 1.035, 0.963
     - 1.036, 0.961
   * - ``d`` edges and gate pulses, 100 mVppd
     - 63, 63
     - 63, 63
     - 63, 63
     - 63, 63
     - 63, 63
   * - ``d`` edges and gate pulses, 300 mVppd
     - 63, 63
     - 63, 63
     - 63, 63
     - 63, 63
     - 63, 63
   * - rx_edge power, 100 mVppd (mW)
     - 1.30
     - 1.04
     - 1.23
     - 1.56
     - 1.43


Every data edge gives one edge of ``d`` and one gate pulse at every corner
and at both levels. The gate pulse rows come from runs made after the
replica's stage 2 was trimmed to 1.75 timing units (``--dir
build/design/edge_tran_trim_<corner>``), and the rest of the table from the
runs before it, which the trim does not reach (the delays up to gate_n
falling agree within 1 ps). The gate pulse lies within the 0.39 to 0.50 UI
of the lane's rows at every corner and at both levels. It is shortest at
100 mVppd at ff_cold (0.395 UI, 632 ps), because gate_n falls later against
``d`` there (65 ps after a rising ``d`` against 41 ps at 300 mVppd), while
its release comes from ``dly`` and keeps its time. Before the trim the pulse
after a rising ``d`` was the shorter one, and 100 mVppd gave 0.377 UI at
ff_cold and 0.382 UI at ff_hot.

The slicer delay grows at the smaller level more than the data delay does,
because the slicer takes each edge where the mid tap passes its threshold
(see edge_dc below). From 300 to 100 mVppd the mid tap to gate_n falling
grows by about 59 ps at tt, 45 ps at ff_cold and 109 ps at ss_cold, and the
mid tap to the output (la_tran) by 14 to 25 ps. By the relation under
Timing against the gating latency, φ is therefore about 0.025 UI later at tt
and 0.06 UI later at ss_cold with a 100 mVppd input than with 300 mVppd.

The falling edge of ``d`` comes 29 to 57 ps after the rising one at every
corner at 100 mVppd, and the shortest one and zero of ``d`` differ from 1 UI
by up to 0.039 UI (ff_hot). rx_edge draws 1.04 to 1.56 mW against the
0.5 mW of the power budget.

.. list-table:: edge_dc, thresholds at the mid tap from ramps at 1 mV/ns (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Rising and falling threshold at VDD - 0.20 V (mV)
     - +21.3, -21.6
     - +37.1, -36.8
     - +20.6, -20.4
     - -22.3, -23.5
     - +9.1, -11.4
   * - Rising and falling threshold at VDD - 0.35 V (mV)
     - +17.2, -17.7
     - +30.0, -29.9
     - +10.0, -10.7
     - -28.2, -29.4
     - +3.3, -8.3
   * - Rising and falling threshold at VDD - 0.55 V (mV)
     - +1.2, -9.6
     - +14.7, -18.1
     - -34.7, -45.3
     - -41.9, -43.1
     - -12.7, -13.7
   * - Mean threshold at VDD - 0.35 V (mV)
     - -0.3
     - +0.0
     - -0.4
     - -28.8
     - -2.5
   * - Edges of ``d`` and of gate_n on the ramps, every common mode
     - 2, 2
     - 2, 2
     - 2, 2
     - 2, 2
     - 2, 2
   * - Tail current (mA)
     - 0.69
     - 0.59
     - 0.68
     - 0.78
     - 0.71
   * - Pair gm/I (1/V)
     - 5.9
     - 5.4
     - 6.7
     - 6.7
     - 5.2
   * - Load node at zero input (V)
     - 0.987
     - 0.893
     - 0.825
     - 1.105
     - 1.135

The table is from the present cell with the command under Benches and
``--cells rx_edge``. The slicer keeps some hysteresis at the mid tap,
because the keeper holds the last decision. At the nominal common mode
(VDD - 0.35 V) the thresholds lie 35 mV apart at tt, 60 mV at ss_hot and
21 mV at ss_cold, where the keeper driven from rail to rail gave 45 mV and
127 mV at tt and ss_cold (runs on a copy of 3745d3c's cell) and 74 mV at
ss_hot (before the power-down repair). At the fast corners the load nodes sit higher (1.105 V at
ff_cold against 0.825 V at ss_cold) and the slicer switches where one node
crosses the inverters' trip point rather than where the pair balances, so
at ff_cold both thresholds lie at -22 to -43 mV with about 1 mV between
them and follow the common mode. The ramps at 1 mV/ns give one rise and one
fall of ``d`` and one gate pulse (``d_edges_ramp`` and ``gate_edges_ramp``)
at every corner and common mode, so the slow edges make no double pulse.

With 100 mVppd at the LA input the mid tap swings about ±170 mV, so every
edge still switches the slicer, but each edge is taken where the mid tap
passes the threshold, not at its crossing. The threshold therefore adds a
delay that depends on the slope at the mid tap, and at ff_cold it makes the
rising and falling edges of ``d`` unequal.

We ran edge_tran at tt and ss_cold with the keeper driven from rail to rail
(as of 3745d3c, on a copy of that cell) and with the trip-level keeper, with
rx_osc extracted and the lane's DAC codes (45 at tt, 107 at ss_cold) put in
by sed as under Benches. The gate pulse is the gate_n low time over UI.

.. list-table:: edge_tran before and after the trip-level keeper (schematic blocks, rx_osc extracted)
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
   * - Mid tap to rising and falling ``d``, 100 mVppd (ps)
     - 217.6, 260.7
     - 215.6, 259.8
     - 357.1, 386.9
     - 349.1, 375.3
   * - Mid tap to rising and falling ``d``, 300 mVppd (ps)
     - 172.8, 201.3
     - 172.3, 200.7
     - 248.5, 275.7
     - 246.7, 272.0
   * - Mid tap to gate_n falling after a rising and a falling ``d``, 100 mVppd (ps)
     - 272.1, 251.1
     - 271.2, 250.0
     - 387.2, 370.6
     - 375.8, 358.0
   * - Gate pulse, 100 mVppd (UI)
     - 0.445 to 0.458
     - 0.445 to 0.458
     - 0.482 to 0.487
     - 0.484 to 0.489
   * - Gate pulse, 300 mVppd (UI)
     - 0.456 to 0.457
     - 0.456 to 0.457
     - 0.482 to 0.484
     - 0.484 to 0.485
   * - ``d`` edges and gate pulses, 100 and 300 mVppd
     - 63, 63 and 63, 63
     - 63, 63 and 63, 63
     - 63, 63 and 63, 63
     - 63, 63 and 63, 63
   * - rx_edge power, 100 mVppd (mW)
     - 1.305
     - 1.324
     - 1.236
     - 1.236

At tt the slicer and the gate move by at most 2 ps, and the replica adds
about 20 µW. At ss_cold the smaller hysteresis brings gate_n 11 to 13 ps
earlier, which moves φ about 0.008 UI earlier, and the gate pulse grows by
at most 3.6 ps. edge_modes with the trip-level keeper gives the figures of
the repaired cell in the table below to the digits shown at every corner,
so pd still leaves no static path.

The pulse bench ran by hand at tt, ss_hot and ss_cold on both cells with
``build/venv/bin/python -m lumir.pulse --corner <corner> --dir
build/pulse/<corner>``, rx_osc extracted and the other cells schematic. It
found the same DAC code on both (50, 115 and 112). The lane was not rerun
on this cell.

.. list-table:: Pulse bench before and after the trip-level keeper (schematic blocks, rx_osc extracted)
   :header-rows: 1

   * - Figure
     - tt before, after
     - ss_hot before, after
     - ss_cold before, after
   * - Isolated errors
     - 0, 0
     - 0, 0
     - 0, 0
   * - Gate pulse (UI)
     - 0.4396 to 0.4545, 0.4397 to 0.4545
     - 0.4745 to 0.4902, 0.4748 to 0.4906
     - 0.4772 to 0.4944, 0.4784 to 0.4976
   * - Latency (ps)
     - 267.7 to 337.4, 267.2 to 337.0
     - 392.2 to 431.2, 391.2 to 430.9
     - 427.2 to 457.8, 422.1 to 462.1
   * - Slicer delay (ps)
     - 189.0, 188.5
     - 231.6, 231.1
     - 263.9, 261.2
   * - Least ck high time (ps)
     - 318.9, 318.7
     - 212.1, 209.0
     - 237.3, 213.2

At tt and ss_hot the bench moves by at most 3 ps. At ss_cold the least ck
high time falls by 24 ps to 213.2 ps and the longest gate pulse grows to
0.4976 UI, 3.8 ps short of the lane's 0.50 UI row. The least ck high time
stays above that of ss_hot, the corner that sets the BER row's miss
(signoff/pending).

We ran edge_modes, edge_dc, edge_tran and the pulse bench with the rx_edge
before the power-down repair (as of 5c8129f) and again with the repaired
one (0bb9cdf). The edge_modes runs were made at every corner with the
command under Benches and ``--cells rx_edge``, the runs before the repair on
a copy of the old cell.

.. list-table:: edge_modes, 400 mVppd clock pattern on the mid tap (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Least gate_n, enabled (V)
     - -0.03
     - -0.02
     - -0.03
     - -0.03
     - -0.01
   * - Least gate_n, en low (V)
     - 1.76
     - 1.67
     - 1.68
     - 1.84
     - 1.85
   * - Least gate_n, pd high (V)
     - 1.80
     - 1.71
     - 1.71
     - 1.89
     - 1.89
   * - Highest ``d``, pd high, before the repair (mV)
     - 0.028
     - 0.088
     - 0.014
     - 0.014
     - 2.97
   * - Highest ``d``, pd high (mV)
     - 0.005
     - 0.014
     - 0.004
     - 0.002
     - 0.19
   * - Supply current, pd high, before the repair (µA)
     - 356
     - 237
     - 258
     - 514
     - 472
   * - Supply current, pd high (µA)
     - 0.0049
     - 0.032
     - 0.00004
     - 0.0010
     - 2.4

The three gate_n rows are the same before and after the repair to the
digits shown. en low holds gate_n high, and pd high holds gate_n high and
``d`` low, at every corner.

Before the repair rx_edge drew 237 µA (ss_hot) to 514 µA (ff_cold) in
power-down, 0.64 mW at tt against about 1 mW for everything that stays on in
idle. A hold pulled ``xp`` high and another pulled ``xn`` low, but the two
nodes are joined through the input pair, whose gates sit on the mid tap (at
VDD - 0.35 V in the deck, and at VDD when rx_la is powered down), and through
the two loads in series once the load switch opens. At tt the operating point
had ``xp`` at 0.23 V and ``xn`` at 0.19 V, so both restoring inverters drove
high against the keepers. With both nodes held low and the keepers' feet
open, what is left is leakage, at most 2.4 µA (ff_hot). The idle bench holds
this current, with that of every other block that IDLE powers down, to
50 µA (doc/idle.rst).

The repair must leave normal operation as it was. The table compares the
runs at tt. edge_dc and edge_tran are schematic simulations of every cell,
with ``LUMIR_OSC=schematic`` for edge_tran. The pulse bench ran under
``signoff sim signoff/lumir.toml pulse --corner tt`` with rx_osc extracted
and the other cells schematic, and searched its own DAC code (50, 624.8 MHz)
both times.

.. list-table:: Normal operation at tt before and after the power-down repair
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - edge_dc, rising and falling threshold at VDD - 0.20 V (mV)
     - +27.8, -27.9
     - +26.9, -27.0
   * - edge_dc, rising and falling threshold at VDD - 0.35 V (mV)
     - +22.9, -23.2
     - +22.4, -22.7
   * - edge_dc, rising and falling threshold at VDD - 0.55 V (mV)
     - +9.1, -13.8
     - +9.0, -13.8
   * - edge_dc, mean threshold at VDD - 0.55 V (mV)
     - -2.38
     - -2.41
   * - edge_tran, mid tap to rising and falling ``d``, 100 mVppd (ps)
     - 207.6, 251.4
     - 207.3, 250.7
   * - edge_tran, mid tap to rising and falling ``d``, 300 mVppd (ps)
     - 162.9, 192.3
     - 162.7, 191.7
   * - edge_tran, mid tap to gate_n falling after a rising and a falling
       ``d``, 100 mVppd (ps)
     - 261.9, 240.0
     - 261.1, 239.2
   * - edge_tran, gate_n low time, 100 mVppd (ps)
     - 484.7 to 546.9
     - 485.2 to 547.1
   * - edge_tran, gate_n low time, 300 mVppd (ps)
     - 500.6 to 546.1
     - 501.1 to 546.2
   * - edge_tran, ``d`` edges and gate pulses at 100 and 300 mVppd
     - 63, 63 and 63, 63
     - 63, 63 and 63, 63
   * - edge_tran, rx_edge power, 100 mVppd (mW)
     - 1.296
     - 1.296
   * - pulse, gate pulse (UI)
     - 0.4392 to 0.4541
     - 0.4396 to 0.4545
   * - pulse, latency (ps)
     - 268.3 to 338.0
     - 267.7 to 337.4
   * - pulse, slicer delay (ps)
     - 189.4
     - 189.0
   * - pulse, least ck high time (ps)
     - 319.4
     - 318.9
   * - pulse, isolated-bit errors
     - 0
     - 0

The feet make each keeper slightly weaker, so the hysteresis narrows by
about 1 mV and the slicer and the gate move by less than 1 ps. The
threshold means are unchanged within 0.03 mV.

Note that edge_tran ran as committed, at DAC code 73. Since the DAC's
reference changed that is no longer tt's 625 MHz code (the pulse bench finds
50 on the drawn ring), so its gate pulse is shorter than in the edge_tran
table above, which came from earlier runs. Both runs here use the same code.

Offset and mismatch
-------------------

The offset bench gives the slicer's threshold under mismatch, input-referred
at the pads, as the mean of a rising and a falling ramp, so the hysteresis
drops out of it. Over its ten samples at tt (doc/frontend.rst) the slicer
threshold has a standard deviation of 2.16 mV and reaches 5.28 mV (seed 7),
and the mid tap 2.42 mV and 4.62 mV (seed 7).

The offset loop nulls the output, not the mid tap. The mid tap keeps the
offsets of the delay stage and stage 2, referred back to it, plus the 12 to
15% of the CTLE and stage 1 offset that the loop leaves.

Slicer thresholds at the mid tap
--------------------------------

A missed edge of ``d`` loses a clock, so the slicer sets the clock path's
sensitivity. The offset bench also reads the mid tap where ``d`` switches on
each coarse ramp, which gives the rising and the falling threshold at the
mid tap, hysteresis included. ``slicer_threshold_mv`` is the larger
magnitude of the two. The coarse ramps step to ±80 mV at the pads, cross
±40 mV at 2 mV/ns and run out to the other end at 8 mV/ns. Each threshold is
taken on the edge of its own direction, and a threshold that ``d`` never
reaches fails the bench. Each ramp runs first with a 20 ps largest step,
which agrees with 10 ps within one step of the fine ramp, and then with the
earlier settings if the time step collapses.

The bench also prints the pads-to-mid-tap gain (``mid_gain``), the mean of
the slopes over 15 mV on either side of the mid tap's zero, and
``mid_swing_mvppd``, that gain times the sensitivity budget's least input of
62 mVppd at the 5 mV design offset.

signoff runs the bench's ten mismatch samples at tt only. At its nominal
points, one for each corner, the bench turns the kit's mismatch switch on in
signoff's header and runs seed 11, outside signoff's seeds 1 to 10, so every
corner is judged under mismatch. A header that already has mismatch on is
used as it is. By hand, ``--seed N`` runs sample N, no seed runs seed 11 and
``--nominal`` runs without mismatch::

  build/venv/bin/python -m lumir.offset --corner <corner> --seed 11 --dir build/offset/<corner>

The project row ``slicer_threshold_mv`` holds the figure to 108 mV at every
corner, half of the least mid-tap swing at 62 mVppd over the five corners on
the repaired offset loop and gate path (216.8 mVppd at ff_cold in the CI
run of 58dc97e, 218.5 mVppd in the second table below). The
first table was made on 3745d3c's rx_ctle and rx_la, where the least swing
was 221.1 mVppd at ss_cold. The table comes from the command
above with seed 11 (schematic). The rows before the repair are 3745d3c's
rx_edge with this bench, and the rows after it the present cell. At its
nominal points signoff runs the coarse ramps alone, because only this row
reads them, and ``signoff sim signoff/lumir.toml offset --corner <corner>
--samples 0`` gave the same slicer figures at every corner (``--slicer-only``
by hand).

.. list-table:: Offset bench, seed 11, CTLE code 000 (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Slicer rising, falling threshold at the mid tap, before (mV)
     - +24.2, -51.9
     - +34.1, -60.5
     - +108.3, -141.8
     - +3.0, -31.8
     - +5.5, -37.0
   * - Slicer rising, falling threshold at the mid tap, after (mV)
     - +30.1, -28.3
     - +41.5, -38.8
     - +52.5, -48.1
     - +0.1, -11.5
     - +12.6, -15.7
   * - ``slicer_threshold_mv`` before, after
     - 51.9, 30.1
     - 60.5, 41.5
     - 141.8, 52.5
     - 31.8, 11.5
     - 37.0, 15.7
   * - Sampler offset at the pads, before, after (mV)
     - -0.80, -1.43
     - -1.03, -1.85
     - -0.34, -1.18
     - -0.60, -1.48
     - -1.86, -2.61
   * - Mid-tap swing at 62 mVppd, after (mVppd)
     - 241.9
     - 242.6
     - 221.1
     - 223.7
     - 237.3

.. list-table:: ``signoff sim signoff/lumir.toml offset --corner <corner> --samples 0`` on 454ca46, the repaired rx_edge with the repaired rx_ctle and rx_la (schematic, seed 11)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - ``slicer_threshold_mv`` (at most 108)
     - 29.2
     - 40.0
     - 50.9
     - 11.7
     - 14.5
   * - Mid-tap swing at 62 mVppd (mVppd)
     - 245.7
     - 255.5
     - 226.1
     - 218.5
     - 231.8

Before the repair the row failed at ss_cold, where the sampler decided
within 0.4 mV of zero and the slicer needed 141.8 mV at the mid tap
(``signoff sim`` printed "missed on the schematic: 141.841 mV (at most 110)
at ss_cold"). The sampler offset moves by 0.6 to 0.8 mV with the cell,
because the coarse ramp's sampler decision moved by one 1.6 mV step and the
fine ramps' result follows their window by about 0.4 mV for each mV. rx_edge
has no DC path into the chain, and in the tt run the fine ramps never
switch ``d``.

``make offset-seeds CORNER=ss_cold`` runs seeds 1 to 10 two at a time and
prints the table below, and it exits non-zero when a seed gives no figure.
It ran on the present cell (schematic), and every seed gave all its
thresholds. Seed 4 ran only on the last solver setting, with the default
gmin (doc/failures.rst). The column before the repair is the same target on
3745d3c's rx_edge with this bench.

.. list-table:: make offset-seeds CORNER=ss_cold (schematic, thresholds in mV)
   :header-rows: 1

   * - Seed
     - Sampler at the pads
     - Slicer rising, falling at the mid tap
     - Slicer rising, falling at the mid tap, before
     - Slicer rising, falling at the pads
     - Mid-tap zero at the pads
     - Mid-tap swing at 62 mVppd (mVppd)
   * - 1
     - -2.35
     - +36.0, -45.1
     - +83.8, -76.5
     - +2.8, -18.3
     - -6.54
     - 237
   * - 2
     - -0.50
     - +45.3, -7.3
     - +76.5, -89.5
     - +13.0, -0.7
     - +1.01
     - 225
   * - 3
     - +3.35
     - -14.7, -68.3
     - +139.1, -114.6
     - +0.3, -11.3
     - +3.39
     - 288
   * - 4
     - +2.69
     - +12.7, -25.5
     - +119.1, -120.4
     - +6.2, -3.3
     - +3.05
     - 239
   * - 5
     - +2.66
     - +42.9, -28.1
     - +75.8, -83.6
     - +14.4, -3.2
     - +3.77
     - 244
   * - 6
     - +1.77
     - +18.8, -26.5
     - +54.6, -74.0
     - +8.6, -1.9
     - +4.28
     - 252
   * - 7
     - -2.10
     - +46.7, -22.1
     - +156.5, -174.2
     - +10.0, -17.6
     - -8.81
     - 157
   * - 8
     - +1.01
     - +49.1, -32.1
     - +73.2, -94.4
     - +13.1, -3.1
     - +3.24
     - 296
   * - 9
     - +1.83
     - +46.4, -31.5
     - +56.9, -65.9
     - +11.0, -7.3
     - +0.06
     - 254
   * - 10
     - -4.35
     - +31.6, -34.0
     - +128.0, -149.4
     - +2.3, -17.6
     - -7.28
     - 204

The largest threshold at the mid tap over the ten seeds falls from
174.2 mV (seed 7) to 68.3 mV (seed 3). Seed 3's thresholds both lie below
zero (-14.7 and -68.3 mV), so mismatch now moves the slicer more than it
widens its hysteresis. ``make offset-seeds CORNER=tt`` gives at most
38.9 mV (seed 2) at the mid tap and at most 5.24 mV at the sampler
(seed 10), against 6.03 mV before the repair.

Note that the mid-tap swing moves with mismatch, from 157 to 296 mVppd at
ss_cold, so the gain from the pads to the mid tap varies by almost a factor
of 2 between samples. With seed 7's 157 mVppd half the swing is 78 mV,
above its 46.7 mV.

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
