Clock recovery in the lane
==========================

Every edge of ``d`` pulls gate_n low for a pulse P, and the replica is
trimmed so that P lies near 0.45 UI, within 0.39 and 0.50 UI at every corner. While gate_n is low, x1 is held high. A ring that is
on frequency or slow therefore releases (x1 falls) a half period and one NAND
delay after gate_n falls, and ck rises one inverter later. The delay that the
gate adds to its own rising edge lengthens P but does not move the release,
as long as P stays below UI/2. A fast ring whose x1 rose up to T/2 - P before
gate_n fell is not held and releases up to T/2 - P early, which moves the
sample towards the left of the bit.

The delay stage and stages 2 and 3 of rx_la delay the sampler's data behind
the mid tap, so the first bit after every edge is sampled a fixed time after
its own crossing at the sampler input:

  φ = 0.5 + (t_slicer + t_gate + t_nand + t_ck - t_data)/UI

t_slicer is the mid tap to ``d``, t_gate is ``d`` to gate_n falling, t_nand and
t_ck take gate_n to ck rising, and t_data is the mid tap to the sampler input.
We call L = t_slicer + t_gate + t_nand + t_ck the gating latency. Later bits of
a run are sampled one ring period apart.

The lane table below comes from the signoff run with rx_osc extracted and
every other block schematic. The other tables are schematic simulations made
before the oscillator was drawn, and none of them has been repeated on the
extracted block. No figure in this note comes from the model.

Sampling phase
--------------

The lane prints, for the first bit after every edge, the delay from its
crossing at the sampler input to the next rising ck (φ), and from the mid-tap
crossing to the sampler-input crossing (t_data). L is the delay from the
mid-tap crossing to that rising ck less UI/2. It also prints the least and
greatest gate pulse over the compared data. The table comes from the bench
``lane`` of ``signoff run signoff/lumir.toml`` as ``.ci/run`` ran it on a
clean clone, with the long channel, PRBS7 after a 48-bit preamble, a 20 ps
largest time step and the DAC and CTLE codes that the logic trains on the
model (CTLE code 4 at every corner). By hand the same run is::

  build/venv/bin/python -m lumir.lane --corner <corner> --channel long

.. list-table:: Lane, long channel, first bit after each edge (schematic blocks, rx_osc extracted)
   :header-rows: 1

   * - Corner
     - DAC code
     - L, mean (ps)
     - t_data, mean (ps)
     - P (UI)
     - φ (UI)
     - Bit errors
     - Eye height (mV)
     - Eye width (UI)
     - Energy (pJ/bit)
   * - tt
     - 45
     - 296
     - 352
     - 0.442 to 0.452
     - 0.448 to 0.477
     - 0 in 260
     - 1416
     - 0.944
     - 22.2
   * - ss_hot
     - 109
     - 419
     - 409
     - 0.474 to 0.478
     - 0.491 to 0.521
     - 0 in 260
     - 1617
     - 0.915
     - 19.8
   * - ss_cold
     - 107
     - 439
     - 393
     - 0.475 to 0.478
     - 0.518 to 0.541
     - 0 in 256
     - 1067
     - 0.914
     - 15.2
   * - ff_cold
     - 18
     - 202
     - 300
     - 0.406 to 0.413
     - 0.415 to 0.471
     - 0 in 260
     - 1272
     - 0.905
     - 24.9
   * - ff_hot
     - 31
     - 215
     - 330
     - 0.403 to 0.417
     - 0.408 to 0.460
     - 0 in 260
     - 1961
     - 0.908
     - 34.0

The rows hold φ between 0.35 and 0.55 UI and P between 0.39 and 0.50 UI at
every corner, and every corner meets them with no bit error. P stays within
the target of 0.42 to 0.48 UI at tt and at both slow corners. At the fast
corners it runs up to 0.017 UI short of it (0.403 UI at ff_hot). The table
is from the signoff run of c621b63, the first with the drawn oscillator, and
doc/osc.rst sets it beside the schematic run from before the layout, where
P was 0.405 to 0.469 UI and φ 0.396 to 0.517 UI.

The architecture (Gated oscillator, Sampling phase) asks for t_data within
10% of L at every corner. The lane gives t_data/L of 1.19 (tt), 0.98
(ss_hot), 0.90 (ss_cold), 1.48 (ff_cold) and 1.53 (ff_hot), so tt and the
fast corners miss it. Against tt, L moves by +42% (ss_hot), +49%
(ss_cold), -32% (ff_cold) and -27% (ff_hot), and t_data by +16%, +12%,
-15% and -6%. The delay stage follows MOS speed only in part, and the
stage 2 and 3 capacitors, which follow the resistors, still carry about
90 ps. t_data was set long enough that the slow corners stay inside the
window, so φ sits below 0.5 UI at tt and at the fast corners. Every first
bit still lies between 0.408 and 0.541 UI.

The signoff run before the lane's step was cut from 50 to 20 ps gave L 14
to 51 ps longer at the same codes (318 against 280 ps at tt, 247 against
196 ps at ff_cold), because the coarser step slowed the ring and lengthened
every forced release.

rx_edge draws 2.0 pJ/bit at tt (1.3 mW, against 0.5 mW in the power budget)
and rx_la 10.0 pJ/bit (6.2 mW with the delay stage, against 5.4 mW), both
from the same tt run.

Within a corner φ spreads by 0.035 to 0.039 UI at tt and the slow corners
and by 0.067 to 0.079 UI at the fast corners. A ring that is fast by its
code's rounding releases early by up to T/2 - P, which moves bits to the
left, and the fast corners have both the shortest P and the largest
rounding (+0.23 and +0.28%). We have not split the rest of the spread into
its causes.

Isolated bits (lumir.pulse)
---------------------------

``lumir.pulse`` drives rx_bias, rx_la, rx_edge, rx_osc, rx_sampler and
rx_demux at the LA input through 100 Ω a side with 160 ps (20 to 80%) edges
and 200 mVppd, standing for the CTLE output. After 24 bits of 1010 it sends
an isolated one after a run of four zeros and an isolated zero after a run
of four ones, each 0.65 UI wide between the source's 50% points. It finds its
DAC code from its own rx_osc runs with the code search of the oscillator
notes (Gated oscillator and bias, Code search), six runs at tt against nine
with the bisection before it. A bit counts as an error when no rising ck
falls between its two crossings at the sampler input, or when the sampler's
output before the next rising ck is wrong. The bench also prints the least ck
high time over the run. It runs under signoff as the bench ``pulse`` and by
hand with::

  build/venv/bin/python -m lumir.pulse --corner <corner> --dir build/pulse/<corner>

In the signoff run of c621b63, with rx_osc extracted, the bench decides every
isolated bit right at every corner, with a gate pulse of 0.405 to 0.490 UI.
The table is the schematic run from before the layout.

.. list-table:: Isolated bits of 0.65 UI at the LA input (schematic, before the layout)
   :header-rows: 1

   * - Corner
     - DAC code
     - Isolated errors
     - Least ck high (ps)
     - P (UI)
   * - tt
     - 73
     - 0 of 2
     - 280
     - 0.426 to 0.440
   * - ss_hot
     - 108
     - 0 of 2
     - 224
     - 0.460 to 0.470
   * - ss_cold
     - 101
     - 0 of 2
     - 250
     - 0.460 to 0.470
   * - ff_cold
     - 50
     - 0 of 2
     - 329
     - 0.404 to 0.417
   * - ff_hot
     - 61
     - 0 of 2
     - 312
     - 0.416 to 0.423

The table comes from the bench ``pulse`` of the same signoff run as the lane
table above. Every isolated bit is decided right at every corner. The least
ck high time is that of the ck pulse cut short by the second gate pulse of
an isolated bit.

Isolated bits (make pulse-sweep)
--------------------------------

``make -j2 pulse-sweep`` drives the blocks of ``lumir.recovery`` (rx_la with
its delay stage, rx_edge, rx_osc, rx_sampler and rx_demux, with rx_bias)
through 500 Ω a side with an isolated one and an isolated zero after runs of
four, at widths from 0.75 to 0.40 UI at the source, at ss_hot and ss_cold.
For each bit it prints the rising ck edges from 0.25 to 1.25 UI after its
crossing at the mid tap, the ck high time and whether the sampler decided
the bit.

.. list-table:: ss_hot, code 108
   :header-rows: 1

   * - Width at the source (UI)
     - Isolated one
     - Isolated zero
   * - 0.75
     - ck high 0.25 UI, decided right
     - ck high 0.29 UI, decided right
   * - 0.70
     - ck high 0.20 UI, decided right
     - ck high 0.24 UI, decided right
   * - 0.65
     - ck high 0.14 UI, decided right
     - ck high 0.18 UI, decided right
   * - 0.60
     - no ck edge in the bit
     - ck high 0.11 UI, decided right
   * - 0.55
     - no ck edge in the bit
     - no ck edge in the bit
   * - 0.50
     - ck high 0.53 UI, decided wrong
     - ck high 0.53 UI, decided wrong
   * - 0.45
     - ck high 0.53 UI, decided wrong
     - ck high 0.53 UI, decided wrong
   * - 0.40
     - ck high 0.53 UI, decided wrong
     - ck high 0.53 UI, decided wrong

.. list-table:: ss_cold, code 101
   :header-rows: 1

   * - Width at the source (UI)
     - Isolated one
     - Isolated zero
   * - 0.75
     - ck high 0.26 UI, decided right
     - ck high 0.28 UI, decided right
   * - 0.70
     - ck high 0.21 UI, decided right
     - ck high 0.23 UI, decided right
   * - 0.65
     - ck high 0.16 UI, decided right
     - ck high 0.18 UI, decided right
   * - 0.60
     - no ck edge in the bit
     - ck high 0.11 UI, decided right
   * - 0.55
     - no ck edge in the bit
     - no ck edge in the bit
   * - 0.50
     - ck high 0.52 UI, decided wrong
     - no ck edge in the bit
   * - 0.45
     - ck high 0.52 UI, decided wrong
     - ck high 0.52 UI, decided wrong
   * - 0.40
     - ck high 0.52 UI, decided wrong
     - ck high 0.52 UI, decided wrong

Isolated bits of 0.65 UI and wider are decided right at both corners. At
0.60 UI the isolated zero is decided right at both, while the isolated one
gets no ck edge between its crossings. Before the replica's stage 2 trim
(0.01 UI longer gate pulse at ss) the same one got a ck pulse of 0.03 UI at
ss_hot and was decided right at ss_cold. At 0.55 UI no ck edge falls in
either bit. From 0.50 UI down the edge that the bench counts comes after the
bit has ended, and the bit is decided wrong (the isolated zero of 0.50 UI at
ss_cold gets no edge at all). The narrowest isolated bit in
the timing budget is 0.61 UI, with the gate pulse above 1 - W = 0.39 UI.

Both tables come from ``make -j2 pulse-sweep`` on the committed circuits
(schematic).

Runs made on the earlier design
-------------------------------

The runs below were made before the slicer, the LA delay stage, the replica
trim and the ck inverter were changed, and have not been repeated. They are
kept for the behaviour they show.

- ``make stretch`` (tt, ss_hot, ss_cold) gave one gate pulse to every edge and
  one ck edge to every bit through the PRBS7 stretch "1 0 1111111 000000",
  with the gate pulse at 0.501 to 0.561 UI.
- ``make lane DAC_STEP=3`` at tt (code 73, 638.7 MHz) sampled every first bit
  0.718 to 0.749 UI after its crossing with no error in 256 bits, so a ring
  three codes fast was held by every gate pulse.
- ``make -j2 preamble`` at tt gave the same eye, phase, energy and errors
  within 0.1% with a 48-bit and a 400-bit preamble, so a 48-bit preamble
  leaves no start-up transient in what the lane measures.
