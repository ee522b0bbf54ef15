Limiting amplifier and edge slicer
==================================

rx_la amplifies the CTLE output to a limited swing for the sampler and gives
the slicer in rx_edge a copy of the data after its first stage. rx_edge turns
that copy into the full-swing data ``d`` and the gating pulse ``gate_n`` for
the ring. Every figure in this note is a schematic simulation.

rx_la
-----

The amplifier is three resistively loaded CML stages. Every load is a
2.85 x 5.3 µm res_high_po strip of about 750 Ω, and every tail is 20 unit
devices on nbias. The pairs are nfet_01v8 at L = 0.18 µm, because at
L = 0.15 µm the output resistance cost 5 dB of chain gain at ff_hot.

- Stage 1 (32 µm pairs) drives the mid tap, that is stage 2 and the slicer.
  It lends 3 of its 20 tail units to the offset pair, so the three stages
  together draw 60 units.
- Stage 2 has 16 µm pairs to keep the mid tap light, and stage 3 has 32 µm
  pairs. A 4 x 4 µm MOS capacitor on each stage 2 and stage 3 output delays
  the data between the mid tap and the output by about 90 ps more, so that
  stages 2 and 3 take up a larger share of the gating latency. The chain
  bandwidth comes down to 618 MHz at ss_hot. A single pole there settles to
  0.2% within a bit, and la_tran shows the eye at the bit centres within
  10 mV of its value with the smaller capacitors.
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

The slicer is an nfet_01v8 pair (8/0.25 µm) on the mid tap, loaded by PMOS
diodes. Each diode current is mirrored with a gain of two into a node that a
constant NMOS sink pulls down with half the mirrored tail, so each of the
nodes ``xp`` and ``xn`` trips where its pair current crosses half the tail.
The tail and the sinks are copies of a local reference, a res_high_po strip
into a diode, because rx_edge has no bias input. One inverter after each node
gives ``dt`` and ``dc``, and a weak cross-coupled pair between them makes
both edges of ``d`` come from the same pair of node transitions. ``d`` is
``dc`` inverted.

The gate is a single complex gate, gate_n = NOT(en·(dt·dlt + dc·dlb)).
``dly`` is split into ``dlb`` (an inverter) and ``dlt`` (a transmission gate
of matched delay). A falling gate_n is pulled down by the data branch that
has just become true, and the release is pulled up when ``dly`` arrives. en
and pd are combined into one enable, and pd also opens the reference and
parks ``xp`` high and ``xn`` low, so ``d`` is low and gate_n is high.

The slicer is slow. A clock-recovery run at tt (``lumir.recovery`` with
rx_la, rx_edge, rx_osc, rx_sampler and rx_demux, code 69) measured 351 to
367 ps from the mid-tap crossing to ``d``, and an edge_tran run at ss_cold
485 to 510 ps. A faster slicer with resistive feedback around an inverter on
each comparator node reached 254 ps at tt and 460 ps at ss_cold, but its DC
operating point did not converge at ss_cold, a 25 ns run there took more
than twice as long as with this slicer, and the ss_cold lane and stretch runs
had not finished after 30 and 48 minutes (doc/failures.rst). It is kept out of the design until that is
solved.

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
this slicer since the faster one was withdrawn, so this note gives no table
for it. Its timing in the lane is in doc/recovery.rst.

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

The ring releases when gate_n rises, one gate pulse after the edge of ``d``,
and ck rises one ring NAND and the ck buffer later. So the sampling edge for
the first bit after an edge lands after the data crossing at the sampler by

  (mid tap to d) + (d to gate_n falling) + (gate pulse) + (gate_n to ck)
  - (mid tap to output).

The replica in rx_osc is trimmed so the gate pulse lasts UI/2 (the stretch
run measures 0.501 to 0.507 UI at tt). At tt the other terms are about
355 ps (a clock-recovery timing run at code 69), -14 ps (edge_tran), 169 ps
(osc_gate) and 193 ps (la_tran at 100 mVppd), so the edge lands about
0.70 UI after the crossing. The lane measures 0.725 to 0.759 UI on every
first bit after an edge at tt (doc/recovery.rst has the five corners).

The slicer is the largest term and grows most at the slow corners. A slicer
cannot come much below 250 ps at tt with the ``d`` driver and its 16 fF load,
which alone take 62 to 66 ps, and in this kit Vtn + |Vtp| comes close to VDD
at ss_cold. The data delay of stages 2 and 3 was raised by the capacitors on
their outputs, from 106 to 193 ps at tt, and the slow corners are still late.
