Clock recovery in the lane
==========================

The gated ring is released one gate pulse after every edge of ``d``, and ck
rises one NAND and the ck buffer later. LA stages 2 and 3 delay the
sampler's data over the same time, so the first bit after every edge is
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

PHASE_TABLE

The phase is late of the 0.5 UI target by 0.11 UI at ff_cold and 0.27 UI at
ss_hot. The slicer (254 ps at tt, 313 to 340 ps at ss_hot, 460 ps at ss_cold)
and the ck buffer (169 ps at tt, 230 ps at ss_hot) grow at the slow corners
faster than the data delay of stages 2 and 3 (193 ps at tt, 226 ps at
ss_hot). Every corner carries PRBS7 without error, but the right-hand margin
at ss_hot is about 0.06 UI to the edge of the eye, and narrow isolated bits
fail there (see the pulse sweep below).

Run lengths (make stretch)
--------------------------

``make stretch`` drives rx_la (with rx_bias), rx_edge, rx_osc, rx_sampler and
rx_demux at the LA input with 200 mVppd through 500 Ω, with 24 bits of 1010,
the PRBS7 stretch "1 0 1111111 000000" and eight more bits of 1010. It counts
gate pulses and ck edges between the mid-tap crossings that bound the
stretch, at each corner's DAC code nearest 625 MHz.

STRETCH_TABLE

Every edge gets one gate pulse of UI/2 and every bit one ck edge, through
the runs of seven and six equal bits.

Isolated bits (make pulse-sweep)
--------------------------------

``make pulse-sweep`` drives the same blocks with an isolated one and an
isolated zero after runs of four, at widths from 0.75 to 0.40 UI, at ss_hot
and ss_cold. For each bit it prints the ck edges that fall within it, the ck
high time and whether the sampler decided the bit.

PULSE_TABLE

The sweep fails. At ss_hot every isolated bit of 0.75 UI and below gets its
ck edge and the sampler decides it wrong, because the sampling edge lands
about 0.77 UI after the leading crossing and the bit has already ended. From
0.60 UI down the bit gets no ck edge in its own window. The lane's narrowest
pulse at the slicer is 0.96 UI at ss_hot with no jitter on the source, so the
lane itself is error-free, but the design has no margin for the narrowing
that jitter brings. The sampling phase must move towards 0.5 UI at the slow
corners before the BER estimate can be met, and this stays open.

DAC code above the nearest (make lane DAC_STEP=3)
-------------------------------------------------

``make lane DAC_STEP=3`` runs the lane at tt with the DAC three codes above
the one nearest 625 MHz (code 73, 638.7 MHz, 2.2% fast). Every first bit
after an edge is sampled 0.651 to 0.674 UI after its crossing, against
0.656 to 0.686 UI at the nearest code, and the run has no error in 260 bits
(eye 1499 mV, 0.897 UI). The fast ring is held by every gate pulse and
released on time, and no sampling edge comes from a tap before the release.

Preamble length (make -j2 preamble)
-----------------------------------

``make -j2 preamble`` runs the lane at tt over the long channel with a
48-bit and a 400-bit preamble of 1010 before the same PRBS7. The two runs
agree within 2% on every figure below, so a 48-bit preamble leaves no
start-up transient in what the lane measures. The runs were made with the
lane's ``gmin`` option alone, before ``rshunt`` was added next to it (both
are simulator options of the bench, and neither changes the circuit).

.. list-table::
   :header-rows: 1

   * - Figure
     - 48 bits
     - 400 bits
     - Difference
   * - Mean differential pad voltage over the preamble (mV)
     - 0.283
     - -0.008
     - both within the 2 mV limit
   * - Eye height at the sampler input (mV)
     - 1499.6
     - 1500.0
     - 0.02%
   * - Eye width (UI)
     - 0.898
     - 0.897
     - 0.1%
   * - Sampling phase, mean (UI)
     - 0.670
     - 0.671
     - 0.1%
   * - Narrowest pulse at the slicer (UI)
     - 0.976
     - 0.977
     - 0.2%
   * - Energy (pJ/bit)
     - 20.34
     - 20.33
     - 0.01%
   * - Bit errors in 256 bits
     - 0
     - 0
     - none
