Clock recovery in the lane
==========================

The gated ring is released one gate pulse after every edge of ``d``, and ck
rises one NAND and the ck buffer later. LA stages 2 and 3 delay the
sampler's data by part of that time, so the first bit after every edge is
sampled a fixed time after its crossing. Later bits of a run are sampled
one ring period apart. This note records the runs that check the timing at
the corners. All figures are schematic simulations of the committed circuits
with the kit's models. None comes from an extracted layout or from the
model.

Sampling phase
--------------

The lane prints the phase of the sampling edge of each first bit after an
edge, measured from that bit's crossing at the sampler input, and its least,
mean and greatest value over the run. The run is ``signoff run
signoff/lumir.toml`` (bench lane, long channel, PRBS7 after a 48-bit
preamble, CTLE code 7 and the DAC code nearest 625 MHz from the lane's own
rx_osc runs).

.. list-table:: Lane, long channel, sampling phase of the first bit after each edge
   :header-rows: 1

   * - Corner
     - DAC code
     - Least (UI)
     - Mean (UI)
     - Greatest (UI)
     - Eye width (UI)
     - Bit errors in 260
   * - tt
     - 70
     - 0.725
     - 0.741
     - 0.759
     - 0.898
     - 0
   * - ss_hot
     - 101
     - 0.001
     - 0.748
     - 0.867
     - 0.841
     - 18
   * - ss_cold
     - 95
     - 0.003
     - 0.762
     - 0.877
     - 0.837
     - 10
   * - ff_cold
     - 48
     - 0.649
     - 0.668
     - 0.681
     - 0.941
     - 0
   * - ff_hot
     - 58
     - 0.670
     - 0.691
     - 0.704
     - 0.934
     - 0

A least phase near zero means that a sampling edge came after the next
crossing, that is more than 1 UI late. The phase is late of the 0.5 UI target
at every corner. The slicer takes about 355 ps from the mid tap to ``d`` at
tt and 485 to 510 ps at ss_cold, and the ck buffer 169 ps at tt and 230 ps at
the slow corners, while stages 2 and 3 delay the data by 193 ps at tt and 207
to 226 ps at the slow corners. At tt and the fast corners the eye still
leaves room, and PRBS7 is error-free there. At the slow corners the spread of
the phase reaches the edge of the eye and bits fail. The slicer must become
faster at the slow corners, and this stays open in ``signoff/pending``.

Run lengths (make stretch)
--------------------------

``make stretch`` drives rx_la (with rx_bias), rx_edge, rx_osc, rx_sampler and
rx_demux at the LA input with 200 mVppd through 500 Ω, with 24 bits of 1010,
the PRBS7 stretch "1 0 1111111 000000" and eight more bits of 1010. It counts
gate pulses and ck edges between the mid-tap crossings that bound the
stretch, at each corner's DAC code nearest 625 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - DAC code
     - Bits
     - Data edges
     - Gate pulses
     - Gate pulse (UI)
     - ck edges
     - ck edges a bit
   * - tt
     - 70
     - 15
     - 4
     - 4
     - 0.501 to 0.507
     - 15
     - 1
   * - ss_hot
     - 101
     - 15
     - 4
     - 4
     - 0.537 to 0.540
     - 15
     - 1
   * - ss_cold
     - 95
     - 15
     - 4
     - 4
     - 0.547 to 0.561
     - 15
     - 1

Every edge gets one gate pulse and every bit one ck edge, through the runs of
seven and six equal bits. The pulse is UI/2 at tt and 0.04 to 0.06 UI longer
at the slow corners, where the gate's own delay grows more than the
replica's trim.

Isolated bits (make pulse-sweep)
--------------------------------

``make pulse-sweep`` drives the same blocks with an isolated one and an
isolated zero after runs of four, at widths from 0.75 to 0.40 UI, at ss_hot
and ss_cold. For each bit it prints the ck edges that fall within it, the ck
high time and whether the sampler decided the bit.

.. list-table:: ss_hot, code 101
   :header-rows: 1

   * - Width at the slicer (UI)
     - Isolated one
     - Isolated zero
   * - 0.75
     - ck high 0.29 UI, decided wrong
     - ck high 0.33 UI, decided wrong
   * - 0.70
     - ck high 0.22 UI, decided wrong
     - ck high 0.28 UI, decided wrong
   * - 0.65 to 0.40
     - no ck edge in the bit
     - no ck edge in the bit

The sweep fails. At ss_hot the isolated bits of 0.75 and 0.70 UI get their
ck edge, but it lands after the bit has ended, because the sampling edge
comes 0.75 to 0.87 UI after the leading crossing at that corner, and the
sampler decides them wrong. From 0.65 UI down the bit gets no ck edge in its
own window. The lane's narrowest pulse at the slicer is 0.968 UI at ss_hot
with no jitter on the source, but the design has no margin for the
narrowing that jitter brings. The slow-corner sampling phase must move
towards 0.5 UI, and this stays open (``isolated_pulse`` in
``signoff/pending``). At ss_cold the sweep fails in the same way (code 95):
the isolated bits of 0.75 and 0.70 UI get a ck edge (high for 0.10 to
0.32 UI) and are decided wrong, and from 0.65 UI down no bit gets a ck edge
in its own window.

DAC code above the nearest (make lane DAC_STEP=3)
-------------------------------------------------

``make lane DAC_STEP=3`` runs the lane at tt with the DAC three codes above
the one nearest 625 MHz (code 73, 638.7 MHz, 2.2% fast). Every first bit
after an edge is sampled 0.718 to 0.749 UI after its crossing, against
0.725 to 0.759 UI at the nearest code, and the run has no error in 256 bits
(eye 1493 mV, 0.896 UI). The fast ring is held by every gate pulse and
released on time.

Preamble length (make -j2 preamble)
-----------------------------------

``make -j2 preamble`` runs the lane at tt over the long channel with a
48-bit and a 400-bit preamble of 1010 before the same PRBS7. The two runs
agree within 0.1% on every figure below, so a 48-bit preamble leaves no
start-up transient in what the lane measures.

.. list-table::
   :header-rows: 1

   * - Figure
     - 48 bits
     - 400 bits
     - Difference
   * - Mean differential pad voltage over the preamble (mV)
     - 0.437
     - 0.074
     - both within the 2 mV limit
   * - Eye height at the sampler input (mV)
     - 1489.9
     - 1489.4
     - 0.03%
   * - Eye width (UI)
     - 0.8982
     - 0.8982
     - 0.01%
   * - Sampling phase, mean (UI)
     - 0.7406
     - 0.7400
     - 0.08%
   * - Narrowest pulse at the slicer (UI)
     - 0.978
     - 0.977
     - 0.1%
   * - Energy (pJ/bit)
     - 19.283
     - 19.282
     - 0.01%
   * - Bit errors in 260 bits
     - 0
     - 0
     - none
