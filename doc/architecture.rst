LUMIR architecture
==================

LUMIR takes a 0.625 GBd NRZ stream from a differential pad pair and delivers
4-bit words on clk4 and a 62.5 MHz word clock clk10 for the 4:10 gearbox. It
is built on SKY130 at 1.8 V ±5% from -40 to 105 °C.

Clock recovery is a gated current-controlled oscillator running at the full
bit rate. Every data edge releases the ring in a fixed phase, so the slice has
no phase loop. The logic sets the free-running frequency with a 7-bit DAC code
and picks the CTLE code.

Data path
---------

::

  padp/padn -> rx_pad -> rx_term -> rx_ctle -> rx_la (stage 1 | stages 2, 3) ---------> rx_sampler -> rx_demux -> q0..q3, clk4, clk10
                                                    | mid                                 ^ ck
                                                    +-> rx_edge --gate_n--> rx_osc -------+
                                                          d --> replica --> dly    tracking ring -> trk

Each leaf is one hand-written SPICE subcircuit under ``circuits/``.
``rx_lane.sp`` connects them and is never listed to signoff. ``rx_osc`` is
one listed cell whose schematic is ``rx_osc.sp``, ``rx_dac.sp``,
``rx_ring.sp``, ``rx_replica.sp`` and ``rx_tring.sp``.

A leaf holds kit devices only (MOSFETs with junction areas and perimeters,
``res_high_po`` resistors, MIM or MOS capacitors, kit diodes), all written as
``X`` instances, and estimated wire loads as ideal capacitors named ``cw_*``.
Nothing else ideal stands in a leaf, and ``tests/test_circuits.py`` enforces
it.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Ports
     - Budget (tt)
   * - rx_pad
     - pad vdd vss
     - 200 fF a pad with ESD
   * - rx_term
     - inp inn vcm vdd vss
     - 2 x 50 Ω res_high_po, untrimmed
   * - rx_ctle
     - inp inn outp outn code0 code1 code2 nbias pd vdd vss
     - 2 x 1.2 mA
   * - rx_la
     - inp inn outp outn midp midn nbias pd vdd vss
     - 3 x 1.0 mA, ≥ 24 dB, ≥ 600 MHz
   * - rx_edge
     - midp midn dly en d gate_n pd vdd vss
     - 0.5 mW
   * - rx_osc
     - gate_n d dly ck trk code0 code1 code2 code3 code4 code5 code6 iref pd pdr vdd vss
     - 1.8 mW with the ck buffer
   * - rx_sampler
     - inp inn ck q pd vdd vss
     - 0.5 mW
   * - rx_demux
     - d ck rst q0 q1 q2 q3 clk4 clk10 vdd vss
     - 0.8 mW
   * - rx_bias
     - pd nbias_ctle nbias_la iref vcm vdd vss
     - 0.5 mW, on in idle

Conventions
-----------

Every ``pd`` is a CMOS input, high for power-down. Codes are CMOS levels,
``code0`` being the least significant bit.

- Tail currents. ``nbias_ctle`` and ``nbias_la`` are the gates of a
  diode-connected ``nfet_01v8`` (W = 4 µm, L = 0.5 µm) in rx_bias that carries
  50 µA at tt from a constant-gm reference. A tail is m of these unit devices
  at the same W and L, so 1.2 mA is m = 24. The current moves over the corners
  (31.6 µA a unit at ss_cold, 74.6 µA at ff_hot) while gm stays nearly
  constant, and the CML loads are res_high_po, so gains hold.
- DAC reference. rx_bias sources ``iref`` into a diode-connected NMOS in
  rx_dac. It is proportional to VDD/R of a res_high_po, so the timed stages'
  delay C·V/I follows R·C and not the MOS corner.
- Input common mode. ``vcm`` is about 0.62·VDD (1.1 V at 1.8 V) from a
  high-impedance divider with a decoupling capacitor. rx_term's centre tap
  carries no DC current because the line is AC-coupled on the board.
- CML levels. CTLE and LA outputs (out and mid) sit with their common mode
  between VDD - 0.55 V and VDD - 0.2 V at every corner, and every CML input
  works anywhere in that range.
- Loads. Each block is designed and simulated with its next stage as the load:
  the CTLE drives the LA input, LA stage 1 drives stage 2 and the slicer in
  rx_edge, LA stage 3 drives the sampler and the offset loop, ck drives the
  sampler and the demux, and ``d`` of rx_edge drives the replica.

Gated oscillator
----------------

- The ring is x1 = NAND(gate_n, x3), then two stages timed by rx_dac,
  x1 -> x2 -> x3. Each stage resets its ramp node high through an unstarved
  PMOS and discharges it with the DAC current, and a low-Vt inverter and a
  second inverter read the ramp. The NAND is unstarved and takes at most 15%
  of the half period, so the release edge is quick.
- The replica is the ring's two timed stages without the NAND, on the same
  DAC current, with fewer timing units. It inverts, so ``dly`` is the
  complement of ``d`` delayed by a little less than UI/2 (doc/osc.rst).
- rx_edge makes gate_n = NAND(en, d XNOR dly). gate_n is low for a pulse P of
  0.42 to 0.48 UI after every edge of ``d`` and high through runs of equal
  bits, and ``en`` low stops all gating so the ring runs free.
- While gate_n is low, x1 is held high. A ring that is on frequency or slow
  is released a half period and one NAND delay after gate_n falls, so the
  gate's own delay on its rising edge stays out of the release. A fast ring
  whose x1 rose up to T/2 - P before gate_n fell is not held and releases up
  to T/2 - P early, on the left of the bit. We call the falling edge of x1
  the release.
- ck is x1 through one inverter, so every sampling edge comes at or after a
  release. No tap before the release is used.
- The slicer takes the LA's first stage and the sampler takes the third. A
  delay stage with PMOS loads between stages 1 and 2 and LA stages 2 and 3
  delay the sampler's data by about the gating latency (slicer, XNOR, NAND
  and ck inverter). The sampling edge then lands near 0.5 UI after the
  crossing of the first bit after each edge (doc/recovery.rst).
- An isolated bit of width W at the slicer gets a second pulse W - UI/2 after
  its release. The NAND delay and the sampler's least clock-high time together
  stay near 0.1 UI, and the front end gives an isolated-pulse width of at
  least 0.86 UI at the slicer at every corner with no noise.
- The tracking ring is a copy of the ring with its gate tied high and the same
  loads, divided by 4 into ``trk``. It runs from its own output of rx_dac, a
  copy of the ring's current, so the two rings cannot pull each other. It runs in idle with
  rx_dac and rx_bias, and ``pdr`` powers all three down only when the slice is
  off.

rx_dac sets I = u·(88 + c mod 16)·(13/11)^(c div 16) from ``iref``: a 4-bit
mantissa and a 3-bit exponent, so each step is about the same fraction of the
frequency over the whole range. A current linear in the code gave a concave
frequency curve, because the NAND and the readers add a delay that does not
scale with current. At tt f(0) is 375 MHz and f(127) is 875 MHz. At all five corners the code that gives 625 MHz lies
between 16 and 119, and no step near it exceeds 0.9%.

Sampler and demux
-----------------

The StrongARM evaluates while ck is high, a driver sets or clears ``q`` from
its outputs, and a hold latch keeps ``q`` through ck low. The demux shifts ``q`` on the rising edge of ck, which takes
the bit decided on the previous edge, and loads four bits into q0..q3 on
clk4, q0 being the earliest. clk4 is ck divided by 4 and clk10 ck divided by
10, and both share the first divide-by-2 stage and ``rst``.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - R and C
   * - tt
     - tt
     - 1.80 V
     - 27 °C
     - typical
   * - ss_hot
     - ss
     - 1.71 V
     - 105 °C
     - high
   * - ss_cold
     - ss
     - 1.71 V
     - -40 °C
     - high
   * - ff_cold
     - ff
     - 1.89 V
     - -40 °C
     - low
   * - ff_hot
     - ff
     - 1.89 V
     - 105 °C
     - low

Logic
-----

The logic is synthesisable SystemVerilog on ref_clk (62.5 MHz) with the
recovered clocks clk4 and clk10. doc/logic.rst describes it, and the rules
below bind it.

- Acquisition counts clk4 against ref_clk on the free-running ring in a 7-step
  binary search, keeps every trial's count, and ends on whichever of c and
  c + 1 is nearer to 625 MHz. A final 1024-cycle window at that code must lie
  within ±0.45%, read as 12 counts of 2560 because a ring 0.45% off reads 11
  or 12 by the window's phase, or the sequencer stops in FAIL with timeout
  set. A DAC range that misses 625 MHz must end this way.
- The tracking target is the trk count at the chosen code scaled to 625 MHz:
  the trk count times the ideal clk4 count over the clk4 count measured at
  that code. Otherwise the acquisition error (up to half a step) stays in the
  target and drift adds to it.
- Tracking steps the DAC one code at a time over the whole range, not a
  window around the acquired code, and sets a status flag when it reaches
  either end. Over -40 to 105 °C the ring can move by more than four steps.
- The PRBS7 checker counts a word as an error when it and the seven bits
  before it are all zero, so a silent line (a sampler resting on its offset)
  never trains. The logic bench has a silent-line case that must end in
  timeout.
- IDLE keeps rx_bias, rx_dac and the tracking ring on and keeps tracking.
  WAKE must wait for the LA's offset loop as well as the bias, because the
  loop loses its correction while the LA is powered down, and WAKE raises
  ``offset_fast``, which makes the loop about nine times faster. The model's
  wake starts from the un-nulled offset, the specification's 10 mV over the
  loop's residual ratio at the corner (Link model, section Wake).

Model
-----

The link model is bit by bit and takes every parameter from block runs at
the same corner. It is not built yet, and the rules below bind it when it is.

- The least release gap (the shortest ck high time that still clocks a bit)
  comes from a transistor run that includes rx_demux and its dividers, not
  the sampler alone, because a divider or shift flip-flop that misses a short
  clock drops a bit and shifts every later word.
- The offsets of the mid tap and the slicer are in the isolated-pulse budget,
  measured in the mismatch run, and the worst of them is applied to the gate
  timing for the BER estimate.
