Front end: pads, termination and CTLE
=====================================

The front end takes the AC-coupled line at the two pads, terminates it in
100 Ω differential with a centre tap at vcm, and equalizes it in a two-stage
CTLE whose peaking is set by a 3-bit code. Every figure in this note is a
schematic simulation.

Pads
----

Each pad (rx_pad) has an N+/P-well diode to vss (a 30 x 2 µm stripe, 56 fF
at tt), the drain junction of a 60/0.5 µm PMOS with its gate tied to vdd as
the clamp to vdd (24 fF), and a 120 fF estimate for the pad metal, 200 fF in
all. The kit's P+/N-well diode was the first choice for the upper clamp, but
its ngspice model leaks at reverse bias (see doc/failures.rst).

Termination
-----------

The res_high_po heads add about 346 Ω·µm divided by the strip width whatever
the strip length, so a 5.73 µm strip carries 59 Ω of heads on its own. Each
leg of rx_term is therefore four 5.73 x 2.24 µm strips in parallel, 59 Ω of
heads and 141 Ω of body each, which gives 49.9 Ω at tt. The legs are not
trimmed and move from 42.1 Ω (ff_cold) to 58.4 Ω (ss_hot). A 3.6 pF MIM
capacitor holds the centre tap, which carries no DC current.

The return loss is set by the leg resistance, because the pads, the CTLE
gates and the resistor parasitics together stay near 100 fF differential. It
is worst at 469 MHz at every corner and worst overall at ff_cold (21.1 dB).

CTLE
----

rx_ctle is two identical source-degenerated CML stages. Each side of a stage
has its own tail on nbias, one device of 12 unit fingers (W = 4 µm,
L = 0.5 µm each), so no DC current flows in the 800 Ω degeneration resistor
between the sources. The input pairs are 90/0.15 µm low-Vt devices, which
keeps the stage 1 tail in saturation with vcm at 0.62·VDD on a slow cold
part. The loads are res_high_po strips 5.64 µm wide (11.7 µm long in
stage 1, 8.26 µm in stage 2), because the loads and the tails set most of
the chain's offset (section Offset loop).

The code switches a binary bank of MIM capacitors (1, 2 and 4 units of
12 x 12 µm, about 0.3 pF a unit) across the degeneration resistor of both
stages. Each capacitor is connected at both plates through low-Vt NMOS
switches scaled with it (8 µm a unit), so the bank is symmetric and code 000
leaves only the switch junctions on the source nodes.

- Stage 1 has a 750 Ω load and stage 2 a 550 Ω load. The larger first load
  raises the first gain by about 3 dB against the noise of stage 2 and its
  loads, and the lower mid common mode costs stage 2 nothing because its tail
  has 0.3 V or more of headroom.
- The output common mode is VDD - 0.33 V at tt.
- pd high opens the pass device from nbias and grounds the tail gates.
- The top-code response keeps rising above Nyquist to a maximum of 18 to 20 dB
  over DC between 0.5 and 1 GHz. The LA bandwidth limits it further along the
  chain.

.. list-table:: Peaking at 312.5 MHz over 100 kHz against code, in dB
   :header-rows: 1

   * - Corner
     - 000
     - 001
     - 010
     - 011
     - 100
     - 101
     - 110
     - 111
   * - tt
     - -0.26
     - 2.35
     - 5.73
     - 8.81
     - 11.34
     - 13.37
     - 15.00
     - 16.31
   * - ss_hot
     - -0.37
     - 3.57
     - 7.66
     - 10.89
     - 13.31
     - 15.14
     - 16.55
     - 17.64
   * - ss_cold
     - -0.31
     - 3.29
     - 7.45
     - 10.86
     - 13.46
     - 15.43
     - 16.94
     - 18.12
   * - ff_cold
     - -0.17
     - 1.34
     - 3.73
     - 6.25
     - 8.55
     - 10.53
     - 12.22
     - 13.64
   * - ff_hot
     - -0.20
     - 1.53
     - 4.03
     - 6.55
     - 8.79
     - 10.70
     - 12.29
     - 13.63

The steps are between 1.3 and 4 dB. The short channel (4 dB) lands near code
010 and the long channel (14 dB) between 101 and 111, depending on the corner.
The spread between the slow and fast corners comes from the R·C of the
degeneration, which is 25 to 30% high at ss and low at ff.

Benches
-------

The benches instantiate rx_bias for nbias_ctle, nbias_la and vcm, with iref
sunk by a diode-connected nfet_01v8 (4/1 µm). Each CTLE output drives rx_la
through a 10 fF wire estimate, and the LA taps carry 10 fF (slicer) and
15 fF (sampler) stand-ins.

- ``benches/ctle.sp`` runs CTLEs at 000 and 111 side by side, each driven
  through 50 Ω a side from a source floating on vcm.
- ``benches/rl.sp`` puts a 100 Ω differential port across the two pads with
  rx_pad, rx_term and the CTLE (code 000, 0.1 dB worse than 111) in place, and
  takes the least return loss over a 1 MHz grid from 10 to 469 MHz.
- The design decks under ``benches/design/`` with the ``frontend_`` prefix
  cover the code sweep with bias margins, the input-referred noise, the
  supply current, the pad capacitance with the leg resistance, and the edges
  of the unit current range.

Every run was made from the project root as::

  build/venv/bin/python -m lumir.spice DECK --corner CORNER --dir build/work/frontend/RUN

with all cells included, and RUN is ``final_`` followed by the deck name
without its prefix and the corner (for example ``final_ctle_ss_cold``).
The CTLE rows were run again with the loads and tails of 001e1e5
(``ctle`` and ``rl`` through ``signoff sim signoff/lumir.toml BENCH --corner
CORNER``, noise and power in ``build/design/DECK_CORNER``). The pad deck
holds no CTLE, and its figures stand from the earlier runs.

.. list-table:: Figures (schematic)
   :header-rows: 1

   * - Figure
     - Deck
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - peaking_top_db
     - ctle
     - 16.31
     - 17.64
     - 18.12
     - 13.64
     - 13.63
   * - peaking_low_db
     - ctle
     - -0.26
     - -0.37
     - -0.31
     - -0.17
     - -0.20
   * - return_loss_db
     - rl
     - 33.49
     - 21.89
     - 25.12
     - 21.11
     - 24.01
   * - DC gain (dB)
     - frontend_ctle_codes
     - 1.77
     - 2.34
     - 1.88
     - 0.79
     - 0.97
   * - VDD - output common mode (V)
     - frontend_ctle_codes
     - 0.327
     - 0.369
     - 0.238
     - 0.284
     - 0.446
   * - Stage 1 tail Vds - Vdsat (V)
     - frontend_ctle_codes
     - 0.269
     - 0.149
     - 0.216
     - 0.411
     - 0.297
   * - Unit tail current (µA)
     - frontend_ctle_codes
     - 48.2
     - 46.1
     - 31.3
     - 49.8
     - 74.8
   * - Input noise, 1 MHz to 1 GHz, 000 (mVrms)
     - frontend_ctle_noise
     - 0.43
     - 0.50
     - 0.39
     - 0.37
     - 0.47
   * - Input noise, 1 MHz to 1 GHz, 111 (mVrms)
     - frontend_ctle_noise
     - 0.18
     - 0.19
     - 0.16
     - 0.18
     - 0.21
   * - CTLE supply (mA)
     - frontend_ctle_power
     - 2.35
     - 2.24
     - 1.54
     - 2.43
     - 3.62
   * - CTLE supply, pd high (µA)
     - frontend_ctle_power
     - 0.0004
     - 0.0063
     - 0.0001
     - 0.0001
     - 0.095
   * - Pad capacitance (fF)
     - frontend_pad_term
     - 196
     - 211
     - 204
     - 180
     - 185
   * - Termination leg (Ω)
     - frontend_pad_term
     - 49.9
     - 58.4
     - 55.4
     - 42.1
     - 44.4

The CTLE takes 4.22 mW at tt. The noise figures leave out the 50 Ω source
resistors.

Bias range
----------

The unit current from rx_bias falls outside the 40 to 65 µA design range at
ss_cold (31 µA) and ff_hot (75 µA). The CTLE still holds its output common
mode range at both, as the table above shows. The range edges are checked by
``frontend_ctle_range``, which replaces rx_bias with a bench current of 40 µA
or 65 µA into a diode-connected unit device on each tail line and a resistive
divider for vcm (runs ``final_ctle_range_CORNER``).

.. list-table:: Range edges (schematic)
   :header-rows: 1

   * - Figure
     - Unit current
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - VDD - output common mode (V)
     - 40 µA
     - 0.263
     - 0.309
     - 0.288
     - 0.220
     - 0.237
   * - VDD - output common mode (V)
     - 65 µA
     - 0.415
     - 0.476
     - 0.448
     - 0.350
     - 0.377
   * - Least tail Vds - Vdsat (V)
     - 65 µA
     - 0.232
     - 0.098
     - 0.141
     - 0.383
     - 0.337
   * - peaking_top_db
     - 40 µA
     - 15.6
     - 16.9
     - 18.8
     - 13.2
     - 12.2
   * - peaking_low_db
     - 65 µA
     - -0.26
     - -0.39
     - -0.34
     - -0.17
     - -0.19

Offset at the decision
----------------------

The offset bench (``lumir/offset.py``, bench ``offset`` in
signoff/lumir.toml) finds the input-referred offset of the front end at the
sampler's decision, at the slicer and at the mid tap, for one mismatch
sample a run. signoff switches mismatch on in the header it gives the
command (``MC_MM_SWITCH=1`` and one ``.option seed`` a sample), and
``--seed`` does the same outside signoff.

The bench holds both pads, rx_term, rx_bias, rx_ctle at code 000 and rx_la,
with rx_edge on the mid tap and rx_sampler on the output. The sampler is
clocked at 625 MHz from a kit inverter through 100 Ω and drives a
demux-sized inverter. The source is 50 Ω a side behind 100 nF, as in the
lane.

The offset loop of rx_la nulls a DC input, so the threshold is taken with
the loop's correction held where a zero-mean line leaves it:

- The operating point is solved at zero input, which is that state.
- A 1 ns step takes the input to one end of a ramp that crosses the
  threshold after about 20 ns. The closed loop's time constant is 0.27 to
  0.41 µs (la_ac, doc/la_edge.rst), so its correction hardly moves in that
  time. A ramp slow against the loop would see the offset before
  correction, because the loop would follow the ramp.
- Each threshold is the mean of a rising and a falling ramp. The loop's
  drift, the chain delay and the sampler's memory of its last decision
  change sign with the direction of the ramp and drop out of the mean.
- A coarse pair of ramps (±40 mV at the pads, 2 mV/ns) gives all three
  thresholds. A fine pair (±4 mV, 0.2 mV/ns) around the coarse sampler
  threshold gives ``offset_mv``. Two ck edges are 0.32 mV of input apart
  there, so the resolution is ±0.16 mV.
- The CTLE runs at code 000 because a peaking code adds the ramp's slope
  times its zero's time constant to the output. The DC path is the same at
  every code.

.. list-table:: Figures of the offset bench, input-referred at the pads
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``offset_mv``, ``offset_signed_mv``
     - sampler threshold from the fine ramps, magnitude and sign
   * - ``offset_coarse_mv``
     - sampler threshold from the coarse ramps
   * - ``offset_resolution_mv``
     - half the input step between the two ck edges around the decision
   * - ``offset_hysteresis_mv``
     - rising less falling threshold of the fine ramps
   * - ``slicer_offset_mv``, ``slicer_offset_signed_mv``
     - input at which ``d`` crosses VDD/2
   * - ``mid_offset_mv``, ``mid_offset_signed_mv``
     - input at which the mid tap crosses zero
   * - ``solver_retries``
     - ramps that needed another integration setting (doc/failures.rst)

The ten samples below come from ``signoff sim signoff/lumir.toml offset
--samples 10 -j 2`` at tt on 5b51575 (schematic, signoff's seeds 1 to 10).
Outside signoff, ``make offset SEED=3`` builds the same header for one
sample, and ``make offset`` over seeds 1 to 10 gave the same figures.

.. list-table:: Signed input-referred offsets at tt with mismatch, in mV (schematic)
   :header-rows: 1

   * - Seed
     - Sampler
     - Sampler, coarse
     - Slicer
     - Mid tap
   * - 1
     - -1.11
     - -1.60
     - -3.87
     - -3.95
   * - 2
     - -0.16
     - 0.00
     - -0.08
     - 1.49
   * - 3
     - 0.79
     - 1.60
     - 0.77
     - 0.53
   * - 4
     - 0.00
     - 0.00
     - 0.00
     - 0.45
   * - 5
     - 1.10
     - 1.59
     - -0.61
     - 0.84
   * - 6
     - -0.16
     - 0.00
     - -1.69
     - 2.10
   * - 7
     - -0.32
     - 0.00
     - -5.28
     - -4.62
   * - 8
     - -0.16
     - 0.00
     - -0.95
     - 1.71
   * - 9
     - 0.16
     - 0.00
     - -4.56
     - -1.80
   * - 10
     - -0.64
     - 0.00
     - -3.62
     - -2.19

The largest sampler offset is 1.11 mV (seed 1). The signed values have a
mean of -0.05 mV and a standard deviation of 0.64 mV, so the mean plus and
minus three standard deviations spans -1.96 to 1.87 mV (row
``chain_offset_3sigma``, at most 10 mV either way). Several samples sit at
0 or ±0.16 mV, the bench's resolution. The coarse thresholds take 0 or
±1.6 mV, half the coarse step.

The slicer thresholds have a standard deviation of 2.16 mV and a largest
magnitude of 5.28 mV (seed 7), and the mid-tap thresholds 2.42 mV and
4.62 mV (seed 7). The slicer threshold is the mean of a rising and a
falling ramp, so the slicer's hysteresis (about 44 mV at the mid tap at tt,
doc/la_edge.rst) drops out of it. The hysteresis of the fine ramps is below
0.02 mV in seven samples and 0.30 mV in seeds 4, 7 and 10. Seeds 2 and 10
needed four integration retries each (doc/failures.rst, "Time step collapse
under mismatch").

Offset loop
-----------

The LA's offset loop nulls what the chain gives it, so its yield is set by
the raw offset of the CTLE and the LA and by the loop's gain and range. We
measured the raw offset with the loop opened and rebuilt the CTLE's loads
and tails and the loop's offset pair against it.

Raw offset
^^^^^^^^^^

``benches/design/frontend_offset_open.sp`` holds rx_bias, rx_ctle at code
000 and rx_la with rx_edge and rx_sampler as loads. A 0 V source between
the loop's two filter nodes (``xla.fp`` and ``xla.fn``) keeps the offset
pair balanced, so the loop is open and rx_la is unchanged. A DC sweep of the
CTLE input gives the input at which each node is zero, and the last of them
(``open_raw_mv``, at the LA output) is the raw chain offset at the CTLE
input. The deck ran at tt over seeds 1 to 10, each with the header of
``lumir.spice.bench_files(corner, folder, seed=N)`` and every cell included,
in ``build/design/frontend_offset_open_tt_seedN``. The circuits before the
change ran from a scratch copy of the project under build/ with rx_ctle.sp
and rx_la.sp of 3745d3c, and the circuits after it on 001e1e5.

.. list-table:: Raw offset at the CTLE input, standard deviation over seeds 1 to 10 at tt, in mV (schematic)
   :header-rows: 1

   * - Part of the chain
     - Before (3745d3c)
     - After (001e1e5)
   * - CTLE stage 1
     - 13.99
     - 4.32
   * - CTLE stage 2
     - 15.79
     - 3.51
   * - rx_la
     - 2.72
     - 2.72
   * - Chain
     - 21.50
     - 6.12
   * - Mean of the chain
     - 6.18
     - 1.09

The CTLE gave almost all of it, from two causes:

- Each tail was a unit device with m=12. The kit draws one mismatch sample
  for an instance and m repeats it in every unit, so each tail matched like
  a single 4/0.5 µm device. One device of 12 fingers is drawn over its whole
  area. With this alone the chain's spread fell to 13.9 mV (the same sweep
  on a scratch copy of rx_ctle).
- The loads were 1.41 µm wide. The res_high_po head's mismatch goes as one
  over the root of the width and the body's as one over the root of the
  area, so a 750 Ω strip of 1.41 x 2.04 µm mismatched by about 1.8%. At
  5.64 µm wide it is about 0.3%, for 3 to 4 fF more on each output node.

The raw spread is now 6.12 mV, so 4σ is 24.5 mV at the CTLE input. The
wake run starts from that figure (``blocks.WAKE_START``). Before the change
the raw spread was 21.5 mV and 4σ was 86.0 mV. The estimate from the
sampler offsets over the residual ratio (3.82 mV over 0.218) gave 17.5 mV.
The offset bench holds more devices than this deck, so a seed does not give
the same part in both, and ten samples fix a standard deviation only to
about a quarter.

Loop gain and range
^^^^^^^^^^^^^^^^^^^

The offset pair went from 4/0.5 µm on 3 tail units taken from stage 1 to
8/0.5 µm on 5 units of its own, and the filter capacitors from four to seven
of 10 x 10 µm on each side, which holds the closed-loop time constant at
0.27 µs or more (la_ac in doc/la_edge.rst).

- The residual ratio r is the mid tap's gain at DC over its gain at 30 MHz
  in the model's front-end run, and the loop gain is 1/r - 1.
- The range is the correction that the loop reaches once the output limits
  and the offset pair is steered fully, V_u - V_n of a wake run from a start
  beyond it. The figures before come from the wake runs recorded in Link
  model, section Wake, which started at 41 to 49 mV and which bench model
  on the scratch copy repeated at tt and ss_cold to 0.1 mV. The figures
  after come from a start of 100 mV.
- The wake run from 4σ (24.5 mV) is ``blocks.wake_run``, by hand at every
  corner (``blocks.frontend_run`` and the wake deck, schematic blocks) and
  in bench model at tt and ss_cold (``signoff sim signoff/lumir.toml model
  --corner CORNER`` on 5b51575, rx_osc extracted). Both gave the same
  figures at tt and ss_cold.

.. list-table:: Offset loop before (3745d3c) and after (001e1e5), schematic blocks
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Residual ratio r, before
     - 0.218
     - 0.234
     - 0.219
     - 0.205
     - 0.244
   * - Residual ratio r, after
     - 0.132
     - 0.143
     - 0.134
     - 0.124
     - 0.149
   * - Loop gain, before
     - 3.6
     - 3.3
     - 3.6
     - 3.9
     - 3.1
   * - Loop gain, after
     - 6.6
     - 6.0
     - 6.5
     - 7.1
     - 5.7
   * - Range at the CTLE input (mV), before
     - 23.2
     - 25.1
     - 18.9
     - 22.3
     - 29.2
   * - Range at the CTLE input (mV), after
     - 48.0
     - 49.4
     - 46.5
     - 47.2
     - 59.6
   * - Left of 24.5 mV after the wake (mV), at most 10
     - 3.39
     - 3.64
     - 3.66
     - 3.19
     - 3.71
   * - Bias settling (ns)
     - 125
     - 163
     - 458
     - 78
     - 122
   * - Time constant, ``offset_fast`` high (ns)
     - 42.5
     - 51.2
     - 53.0
     - 34.4
     - 38.5
   * - Time constant, ``offset_fast`` low (µs)
     - 0.403
     - 0.475
     - 0.493
     - 0.331
     - 0.369
   * - Wake (word clocks), at most 64
     - 10.1
     - not run
     - 31.1
     - not run
     - not run

The loop now nulls the 4σ start to 3.2 to 3.7 mV at every corner (row
``offset_left_mv``), and a start of -24.5 mV left the same figures within
0.01 mV. From 100 mV, about 16σ, it still corrects 46.5 to
59.6 mV. The wake took 10.1 word clocks at tt and 31.1 at ss_cold, against
8.1 and 29.1 from the earlier start of 45.9 and 45.7 mV on the earlier
circuits. The fast time constant grew by
4 to 11 ns with the larger capacitors, and at ss_cold the wake is still set
by the bias settling. The pair's two extra tail units add about 0.1 mA to
rx_la at tt and lower the mid tap's common mode by 37 mV (la_ac).

Both rows fail on the circuits of 3745d3c. On the scratch copy with those
two circuits, ``signoff sim signoff/lumir.toml offset --samples 10`` gave
a mean of 0.55 mV and a standard deviation of 3.59 mV, so
``chain_offset_3sigma`` read -10.21 and 11.32 mV. With the wake started
from that chain's own 4σ (``RAW_OFFSET_SIGMA`` set to 21.50 mV in the
copy), bench model at tt left 57.0 mV of 86.0 mV and ``offset_left_mv``
failed.

Timing with the new loop
^^^^^^^^^^^^^^^^^^^^^^^^

The mid tap's lower common mode makes the slicer faster by about 1 to 7 ps,
which moves the first-bit phase a little earlier. We ran the pulse bench
and the lane at ss_cold with ``signoff sim signoff/lumir.toml BENCH
--corner CORNER`` (schematic blocks, rx_osc extracted), after the change on
5b51575 and before it on the scratch copy with the circuits of 3745d3c.

.. list-table:: Pulse bench and lane before and after (schematic, rx_osc extracted)
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - pulse tt, gate pulse (UI)
     - 0.4396 to 0.4545
     - 0.4398 to 0.4547
   * - pulse tt, latency (ps)
     - 267.7 to 337.4
     - 265.7 to 335.6
   * - pulse tt, slicer delay (ps)
     - 189.0
     - 187.3
   * - pulse ss_cold, gate pulse (UI)
     - 0.4772 to 0.4944
     - 0.4778 to 0.4932
   * - pulse ss_cold, latency (ps)
     - 427.3 to 457.8
     - 420.3 to 449.5
   * - pulse ss_cold, slicer delay (ps)
     - 263.9
     - 258.0
   * - pulse ff_cold, gate pulse (UI)
     - 0.3930 to 0.4132
     - 0.3935 to 0.4136
   * - pulse ff_hot, gate pulse (UI)
     - 0.3969 to 0.4161
     - 0.3956 to 0.4162
   * - pulse, isolated-bit errors at all four corners
     - 0
     - 0
   * - lane ss_cold, first-bit phase (UI), 0.35 to 0.55
     - 0.5235 to 0.5444
     - 0.5199 to 0.5408
   * - lane ss_cold, model against lane (UI), at most 0.025
     - 0.0064
     - 0.0047
   * - lane ss_cold, gate pulse (UI)
     - 0.4772 to 0.4819
     - 0.4778 to 0.4817
   * - lane ss_cold, eye height (mV) and width (UI)
     - 1068.5, 0.914
     - 1065.5, 0.915
   * - lane ss_cold, bit errors
     - 0 in 256
     - 0 in 260

The phase at ss_cold, the corner nearest the 0.55 UI limit, moved 0.004 UI
earlier. The lane was not run at the other corners. At ff_cold and ff_hot
the pulse bench's shortest gate pulse moved by at most 0.0013 UI and stays
within the lane's 0.39 to 0.50 UI.

Short channel
-------------

The short-channel bench (``lumir/short.py``, bench ``short`` in
signoff/lumir.toml) measures the eye at the sampler input over the short
channel with the front end in transistors at the CTLE code that the link
model trains. The bench transmitter launches 800 mVppd into 100 Ω with
160 ps edges and holds differential zero before the first bit. It drives
``channels/ch_short.sp`` and 100 nF a side into the pads, rx_term, rx_bias,
rx_ctle and rx_la. The amplifier is loaded as in the lane, with rx_edge on
the mid tap and rx_sampler on the output, and the sampler runs on a
free-running 625 MHz bench clock from a kit inverter through 100 Ω.

The pattern is a 48-bit alternating preamble and 144 bits of PRBS7. The eye
is folded on its own crossings from 8 bits after the preamble has reached
the pads to the end of the run (about 131 bits, one PRBS7 period and a
word), and the bench prints ``eye_height_mv``, ``eye_width_ui`` and
``bits_in_eye``. The bench ran 254 bits (241 in the eye) until the signoff
run of 70fde0d. Read over the first period alone, the eyes of that run had
the same height within 4.1 mV (1067.2 against 1063.1 mV at ss_cold, 0.0 mV
at the other corners) and the same width within 0.0003 UI, so the second
period adds a slight drift at ss_cold and no new pattern.

The code comes from one call to the link model,
``lumir.model.bench.train_codes(channel="short", ...)``, and the bench fails
when the model cannot give one. ``--ctle-code`` sets the code by hand, and
``make -j2 short-codes CORNER=...`` runs every code at one corner, each in
its own folder under ``build/short``.

Until the model's training is merged, the bench is run by hand at every
code (``make -j2 short-codes CORNER=tt`` and ``CORNER=ss_cold``, schematic,
241 bits in each eye).

.. list-table:: Eye at the sampler input over the short channel against the CTLE code (schematic)
   :header-rows: 1

   * - Code
     - Height at tt (mV)
     - Width at tt (UI)
     - Height at ss_cold (mV)
     - Width at ss_cold (UI)
   * - 000
     - 1487
     - 0.952
     - 1064
     - 0.949
   * - 001
     - 1483
     - 0.982
     - 1064
     - 0.980
   * - 010
     - 1483
     - 0.989
     - 1066
     - 0.984
   * - 011
     - 1479
     - 0.993
     - 1065
     - 0.968
   * - 100
     - 1476
     - 0.979
     - 1064
     - 0.945
   * - 101
     - 1476
     - 0.964
     - 1063
     - 0.926
   * - 110
     - 1475
     - 0.949
     - 1062
     - 0.905
   * - 111
     - 1474
     - 0.933
     - 1061
     - 0.887

Every code gives far more than the specification's 150 mVppd at both
corners, so at these two corners the row holds whatever code the training
picks. The other three corners were run at code 010 only
(``make short-code-2 CORNER=...``): 1668 mV and 0.992 UI at ss_hot,
1297 mV and 0.988 UI at ff_cold, 2028 mV and 0.987 UI at ff_hot. The amplifier
limits the height at its output swing, and the code moves only the width.
The widest eye is at 011 at tt and at 010 at ss_cold, which agrees with the
peaking table above, where the 4 dB channel lands near 010.
