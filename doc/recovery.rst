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
greatest gate pulse over the compared data, and the ring period as the
median spacing of rising ck crossings that lie between the same two
crossings at the sampler input, in UI. The table comes from the bench
``lane`` of ``signoff run signoff/lumir.toml`` as ``.ci/run`` ran it on a
clean clone, with the long channel, PRBS7 after a 48-bit preamble, a 20 ps
largest time step (now 25 ps, see "Time step") and the DAC and CTLE codes
that the logic trains on the model (CTLE code 4 at every corner). By hand
the same run is::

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

Words at the gearbox
--------------------

The demux loads q on the ck edge that takes clk4 low, and the gearbox takes
each word into gearbox.buffer on clk4's next rise, half a word later.
Synthesis maps every bit of gearbox.buffer, which has an asynchronous clear,
to sky130_fd_sc_hd__dfrtp_1. The lane reads each word at clk4's rising edge
less that flop's setup time to CLK, which it reads at run time from the
flow's slow Liberty (ss, 100 °C, 1.60 V). It takes the larger of the rise
and fall constraints at the table's least transitions (10 ps on CLK and on
D), which is 0.268 ns. The least clock transition gives the largest setup,
and a data edge of 0.1 ns would add about 40 ps. The lane fails when the
kit, the file, the cell or its setup arc is missing.

Earlier the lane read q at the midpoint between clk4's rising edges. That
point is clk4's fall, and q changes within a few hundred picoseconds of it,
so a ck cycle shortened by a forced release could move the midpoint across
the change and count an error that the gearbox would not see. The
comparison now takes the first 64 words after the preamble and the demux
latency, which is the least whole number of words for the 254 bits that the
rows ask, so bits_compared is 256 wherever the run holds 64 capture edges.

The lane also prints word_skew_ns, the largest magnitude of any change of q0
to q3 less the nearest clk4 fall, taken over the compared words from half a
word ahead of the first one's fall to the last capture edge. The flow's
constraints give q an input delay of 0.5 ns either way about clk4's fall
(Training and tracking logic, Constraints), and the row word_skew_ns holds
the lane to that budget at every corner. q changes ahead of clk4's fall at
every corner, which is why the figure is taken against the nearest fall and
not the one before the change. Measured against the fall before it, every
change would read about 6.1 ns.

.. list-table:: Words at the gearbox, long channel, trained codes, bench lane (schematic blocks, rx_osc extracted)
   :header-rows: 1

   * - Corner
     - Commit
     - DAC, CTLE code
     - Bit errors
     - q's change less the nearest clk4 fall (ns)
     - word_skew_ns
     - φ (UI)
   * - tt
     - 4557b85
     - 50, 4
     - 0 in 256
     - -0.276 to -0.245
     - 0.276
     - 0.4515 to 0.4724
   * - ss_hot
     - 4557b85
     - 115, 4
     - 0 in 256
     - -0.356 to -0.323
     - 0.356
     - 0.4962 to 0.5226
   * - ss_cold
     - c35b2ef
     - 112, 4
     - 0 in 256
     - -0.362 to -0.323
     - 0.362
     - 0.5227 to 0.5444
   * - ff_cold
     - f9b2f00
     - 25, 4
     - 0 in 256
     - -0.220 to -0.193
     - 0.220
     - 0.4049 to 0.4307
   * - ff_hot
     - 388cebb
     - 37, 4
     - 0 in 256
     - -0.228 to -0.200
     - 0.228
     - 0.4062 to 0.4515

The runs were made one corner at a time with ``signoff sim
signoff/lumir.toml lane --corner CORNER``, and the lane's code differs only
in its comments between the four commits. Every lane row was met at every corner. At tt and ss_hot,
3f25f2c with its 48-bit preamble gave the same skew within 0.001 ns.

We ran the lane at ss_hot with codes 115 and 4 set by hand and the bench
transmitter's edge that ends each run of 7 moved 0.31 UI early, from a
scratch script around ``lumir.lane`` on 3f25f2c. The shortest ck period in
the compared words fell to 0.635 UI, and the midpoint came up to 0.375 ns
ahead of clk4's fall, where q changes 0.324 to 0.363 ns ahead of it. Read
from the same ``lane.dat``, the midpoints give one error in 256 bits, and
the capture edges less the setup give none.

The row was checked once against a q that is late but still read right. A
scratch copy of 3f25f2c with 1 pF in place of each 4 fF route on q0 to q3
in rx_demux gives, under ``signoff sim`` at tt, q's change 1.33 to 2.43 ns
after clk4's fall, so word_skew_ns reads 2.43 ns and misses its row while
the lane still counts no error in 256 bits.

Lane length, preamble and saved vectors
---------------------------------------

The lane's transient runs at its 25 ps ceiling for nearly every step, so its
cost follows the simulated time. Three changes shorten it or lighten it:

- The pattern used to carry 40 bits after the 254 and compared every word
  in a window of 262 UI (65 words). It now ends 20 bits after the 64
  compared words, which covers the long channel's delay of 15.2 UI and up
  to a word of clk4 phase ahead of the first capture edge. The eye, φ, P,
  L, t_data and energy are read up to the last capture edge.
- The preamble is 24 bits in place of 48. The source holds differential
  zero before the first bit, so the preamble stores no swing, and the lane
  still fails when its mean at the pad leaves 2 mV.
- The deck saves only the 23 vectors behind the probes, where ngspice kept
  every vector of the slice before. The output of a scratch copy of the
  deck over 120 ns at tt was the same to the last digit either way.

.. list-table:: Lane before (3745d3c), with the shorter tail (3f25f2c) and with the 24-bit preamble (4557b85), ``signoff sim signoff/lumir.toml lane`` (schematic blocks, rx_osc extracted)
   :header-rows: 1

   * - Figure
     - tt, 3745d3c
     - tt, 3f25f2c
     - tt, 4557b85
     - ss_hot, 3745d3c
     - ss_hot, 3f25f2c
     - ss_hot, 4557b85
   * - Simulated time (ns)
     - 551.2
     - 541.6
     - 503.2
     - 551.2
     - 541.6
     - 503.2
   * - Time points
     - 23504
     - 23079
     - 21374
     - 23413
     - 22993
     - 21286
   * - Largest resident memory (MB)
     - 955
     - 582
     - 582
     - 953
     - 581
     - 581
   * - CPU printed by the lane (s)
     - 282
     - 294
     - 245
     - 357
     - 276
     - 240
   * - Bits compared, errors
     - 260, 0
     - 256, 0
     - 256, 0
     - 260, 0
     - 256, 0
     - 256, 0
   * - Eye height (mV), width (UI)
     - 1418.84, 0.94352
     - 1418.78, 0.94352
     - 1418.53, 0.94351
     - 1622.34, 0.91513
     - 1622.04, 0.91513
     - 1622.13, 0.91513
   * - φ, least, mean, greatest (UI)
     - 0.45153, 0.46159, 0.47241
     - 0.45153, 0.46157, 0.47241
     - 0.45153, 0.46156, 0.47241
     - 0.49618, 0.50888, 0.52262
     - 0.49618, 0.50882, 0.52262
     - 0.49617, 0.50881, 0.52261
   * - P (UI)
     - 0.44453 to 0.45120
     - 0.44453 to 0.45120
     - 0.44452 to 0.45120
     - 0.47399 to 0.47854
     - 0.47399 to 0.47854
     - 0.47398 to 0.47855
   * - Ring period (UI)
     - 1.00194
     - 1.00195
     - 1.00208
     - 1.00416
     - 1.00413
     - 1.00414
   * - L, t_data, mean (ps)
     - 291.28, 352.74
     - 291.36, 352.74
     - 291.34, 352.74
     - 423.89, 409.68
     - 423.78, 409.68
     - 423.77, 409.67
   * - Energy (pJ/bit)
     - 22.454
     - 22.452
     - 22.453
     - 19.991
     - 19.991
     - 19.991
   * - Model against lane: phase (UI), eye width (UI)
     - 0.00298, 0.00898
     - 0.00298, 0.00898
     - 0.00298, 0.00897
     - 0.00401, 0.01329
     - 0.00401, 0.01329
     - 0.00402, 0.01330
   * - Mean at the pad over the preamble (mV)
     - 0.35
     - 0.35
     - 0.73
     - 0.45
     - 0.45
     - 0.88

.. list-table:: Lane before (3745d3c) and after (c35b2ef at ss_cold, f9b2f00 at ff_cold), and ff_cold with the shorter tail and a 48-bit preamble (scratch copy of f9b2f00)
   :header-rows: 1

   * - Figure
     - ss_cold, before
     - ss_cold, after
     - ff_cold, before
     - ff_cold, 48 bits
     - ff_cold, after
   * - Time points
     - 23468
     - 21351
     - 24323
     - 23883
     - 22085
   * - CPU printed by the lane (s)
     - 394
     - 293
     - 450
     - 436
     - 349
   * - Eye height (mV), width (UI)
     - 1068.48, 0.91387
     - 1068.88, 0.91375
     - 1273.74, 0.90548
     - 1273.82, 0.90548
     - 1273.68, 0.90555
   * - φ, least, mean, greatest (UI)
     - 0.52353, 0.53383, 0.54444
     - 0.52267, 0.53354, 0.54442
     - 0.40441, 0.40975, 0.42902
     - 0.40441, 0.40977, 0.42902
     - 0.40489, 0.40992, 0.43070
   * - P (UI)
     - 0.47717 to 0.48186
     - 0.47720 to 0.48189
     - 0.39532 to 0.41455
     - 0.39532 to 0.41455
     - 0.39518 to 0.41457
   * - Ring period (UI)
     - 1.00318
     - 1.00323
     - 0.99711
     - 0.99720
     - 0.99773
   * - L, t_data, mean (ps)
     - 447.79, 393.67
     - 447.26, 393.60
     - 155.97, 300.39
     - 156.07, 300.40
     - 156.30, 300.39
   * - Model against lane: phase (UI), eye width (UI)
     - 0.00636, 0.02411
     - 0.00722, 0.02423
     - 0.01928, 0.00389
     - 0.01928, 0.00389
     - 0.01976, 0.00396
   * - Bit errors in 256, word_skew_ns
     - 0, (not printed)
     - 0, 0.362
     - 0, (not printed)
     - 0, 0.219
     - 0, 0.220

The time points fall by 9.0 to 9.2% at the four corners, 1.8% of it from
the tail and the rest from the preamble. The tail changes no figure at
ff_cold beyond the fourth digit. The shorter preamble moves the first-bit
phase by up to 0.0002 UI at tt and ss_hot, 0.0009 UI at ss_cold and
0.0017 UI at ff_cold, and the ring period by 0.0005 UI at ff_cold. That is
within the 0.003 UI that we hold the phase to for a change of the step
ceiling, and the rows that read φ keep 0.005 UI or more of margin at both
of those corners. The CPU times moved by -33% to +4% with the load
that other runs put on the shared machine, so the time points are the
firmer figure. The mean over the preamble is taken over 16 bits now, after
the 8 that carry the long channel's own start, and rises to 0.73 and
0.88 mV against the lane's 2 mV.

We also looked for work that the lane does not use and found little:

- Every block run and fit before the training feeds it (the ring table,
  the BER table with the noise, offset and gating runs) or the model's
  agreement rows, and the drift run is already left out.
- Every probe is read.
- reltol of 2e-3 took 4% off the Newton iterations over the first 120 ns
  at tt (23751 against 24823 for a scratch copy of the deck), too little to
  trade for the ring's accuracy.

Time step
---------

The gated ring runs slow by roughly the square of the largest time step,
and its forced releases lengthen with it, so the step ceiling sets the ring
period and the first-bit phase of every run that holds the ring. ngspice's
truncation control does not bound this error (Design failures, Simulator
settings), so each run has a ceiling of its own, as large as the figures
below allow. The lane and the gating run of the model keep the same ceiling,
because the model takes the ring period, the release delays and t_data from
the gating run and is held to the lane's first-bit phase.

.. list-table:: Largest time step of each run, and its cost at tt against the earlier step
   :header-rows: 1

   * - Run
     - Earlier
     - Now
     - Time points
     - Newton iterations
     - CPU
   * - Lane (``lumir.lane``)
     - 20 ps
     - 25 ps
     - -17%
     - -10%
     - -10%
   * - Gating run (``blocks.gating_run``)
     - 20 ps
     - 25 ps
     - -17%
     - -13%
     - -13%
   * - Isolated bits (``lumir.pulse``)
     - 10 ps
     - 15 ps
     - -32%
     - -25%
     - -34%
   * - Ring frequency (``osc.frequency``, ``blocks.ring_run``)
     - 7 ps
     - 7 ps
     -
     -
     -

The CPU times were taken on a shared machine and move by 10 to 20% from
run to run, so the time points and Newton iterations are the firmer
figures. The short bench is left at its 50 ps ceiling. It takes about
2 CPU minutes at tt, its steps are set by the truncation control (20612
points over 487 ns), and a 200 ps ceiling saved only 7% of the iterations.

Lane
~~~~

We compared the lane at tt at both ceilings with the trained codes set by
hand, in the run below with the deck's ceiling set to each value and
ngspice's ``rusage all`` added for the counts::

  build/venv/bin/python -m lumir.lane --corner tt --dac-code 45 --ctle-code 4 --dir build/lane_c25

.. list-table:: Lane at tt, long channel, DAC code 45, CTLE code 4, 254 bits (schematic, rx_osc extracted)
   :header-rows: 1

   * - Figure
     - 20 ps
     - 25 ps
     - Change
   * - Ring period (UI)
     - 1.0005
     - 1.0017
     - +0.0012
   * - φ, least and greatest (UI)
     - 0.4482, 0.4774
     - 0.4503, 0.4800
     - +0.0021, +0.0027
   * - P (UI)
     - 0.4416 to 0.4517
     - 0.4419 to 0.4525
     - +0.0003, +0.0008
   * - L, mean (ps)
     - 295.6
     - 299.1
     - +3.5
   * - t_data, mean (ps)
     - 352.4
     - 352.7
     - +0.3
   * - Eye height (mV), width (UI)
     - 1416, 0.944
     - 1420, 0.944
     - +4, 0
   * - Bit errors
     - 0 in 260
     - 0 in 260
     -
   * - Time points, Newton iterations
     - 29235, 140128
     - 24392, 125774
     - -17%, -10%
   * - CPU (min)
     - 22.5
     - 20.3
     - -10%

The 20 ps column repeats the tt figures of the results table (LUMIR,
Results). The ceiling was chosen on 60-bit runs, read from their
``lane.dat`` against a 20 ps run of the same length.

.. list-table:: Lane at tt, 60 bits, change against a 20 ps run of the same length
   :header-rows: 1

   * - Ceiling
     - Ring period (UI)
     - φ least (UI)
     - φ greatest (UI)
     - P greatest (UI)
     - Time points
   * - 25 ps
     - +0.0014
     - +0.0015
     - +0.0026
     - +0.0008
     - -17%
   * - 28 ps
     - +0.0001
     - +0.0021
     - +0.0043
     - +0.0009
     - -26%
   * - 30 ps
     - +0.0024
     - +0.0017
     - +0.0053
     - +0.0016
     - -29%
   * - 35 ps
     - +0.0021
     - +0.0060
     - +0.0090
     - +0.0021
     - -39%

We hold the ring period and both phases within 0.005 UI of the 20 ps run,
which 30 ps misses and 28 ps meets with little margin.

The same pair at ff_cold (DAC code 18, CTLE code 4, 254 bits) gives a
ring period of 1.0042 and 1.0060 UI, φ of 0.4153 to 0.4708 and 0.4179 to
0.4755 UI, P of 0.4056 to 0.4134 and 0.4052 to 0.4142 UI, and an eye of
1272 and 1255 mV by 0.905 UI, with no bit error in 260 at either ceiling.
The latest φ moves by 0.0047 UI there, close to the 0.005 UI that we hold,
and the eye height by 17 mV. The 25 ps run has 14% fewer time points.

Gating run
~~~~~~~~~~

.. list-table:: Gating run at tt, code 45, ring run at 626.267 MHz
   :header-rows: 1

   * - Figure
     - 20 ps
     - 25 ps
   * - Free period (ps)
     - 1601.7
     - 1603.9
   * - t_data (ps)
     - 351.6
     - 351.8
   * - Forced release D over the release table (ps)
     - 816.7 to 891.4
     - 814.3 to 894.8
   * - t_hold, t_ck (ps)
     - 82.1, 56.5
     - 82.2, 57.1
   * - Gate pulse, median (ps)
     - 715.5
     - 715.8
   * - Time points, Newton iterations
     - 4373, 19106
     - 3643, 16628
   * - CPU (s)
     - 161
     - 140

At 28 and 30 ps the free period came out at 1600.8 and 1606.0 ps, so its
median over the quiet cycles moves by a few picoseconds with no trend. The
25 ps run finds one more group of forced releases (at s of 769 and 791 ps
where the 20 ps run has one at 780 ps), because the groups are split 10 ps
apart.

At every corner
~~~~~~~~~~~~~~~

Every run finished at all five corners with the new ceilings, with no
"Timestep too small" and no failed operating point. The lane ran in full at
tt and ff_cold with the codes that the logic trains on the model, as under
signoff, and over 120 bits with the codes set by hand at the other corners
(read from ``lane.dat``, 124 bits compared). The model's phase agreement is
printed by the trained runs only.

.. list-table:: Lane, long channel, 25 ps ceiling (schematic, rx_osc extracted)
   :header-rows: 1

   * - Corner
     - DAC, CTLE code
     - Bit errors
     - Ring period (UI)
     - φ (UI)
     - P (UI)
     - Eye (mV, UI)
     - Model φ, error (UI)
   * - tt
     - 45, 4
     - 0 in 260
     - 1.0017
     - 0.450 to 0.480
     - 0.442 to 0.453
     - 1420, 0.944
     - 0.445 to 0.483, 0.005
   * - ss_hot
     - 109, 4
     - 0 in 124
     - 1.0052
     - 0.492 to 0.522
     - 0.475 to 0.479
     - 1621, 0.915
     -
   * - ss_cold
     - 107, 4
     - 0 in 124
     - 1.0036
     - 0.518 to 0.541
     - 0.475 to 0.479
     - 1074, 0.914
     -
   * - ff_cold
     - 18, 4
     - 0 in 260
     - 1.0060
     - 0.418 to 0.475
     - 0.405 to 0.414
     - 1255, 0.905
     - 0.397 to 0.470, 0.021
   * - ff_hot
     - 31, 4
     - 0 in 124
     - 1.0052
     - 0.415 to 0.465
     - 0.403 to 0.417
     - 1946, 0.908
     -

The trained runs chose the same codes as before (45 and 18). The model's
first-bit phase agrees with the lane's within 0.005 UI at tt and 0.021 UI
at ff_cold, against 0.002 and 0.022 UI in the results table at 20 ps. At tt
the lane's earliest bit moved later by 0.002 UI while the model's moved
earlier by 0.001 UI. The ring runs at the trained codes (7 ps, unchanged)
gave 626.267, 625.117, 625.553, 623.727 and 624.630 MHz from tt to ff_hot,
as in the results table.

Isolated bits
~~~~~~~~~~~~~

.. list-table:: ``lumir.pulse`` at tt, DAC code 45
   :header-rows: 1

   * - Figure
     - 10 ps
     - 15 ps
     - 20 ps
     - 25 ps
   * - Isolated errors
     - 0
     - 0
     - 0
     - 0
   * - Least ck high (ps)
     - 305.7
     - 303.6
     - 299.9
     - 296.4
   * - P (UI)
     - 0.4415 to 0.4546
     - 0.4421 to 0.4551
     - 0.4422 to 0.4559
     - 0.4433 to 0.4564
   * - L (ps)
     - 264.8 to 359.6
     - 267.6 to 362.4
     - 269.5 to 365.8
     - 273.3 to 371.1
   * - Time points, Newton iterations
     - 7628, 28208
     - 5159, 21122
     - 3934, 17207
     - 3277, 15038
   * - CPU (s)
     - 255
     - 168
     - 162
     - 141

At tt a 20 ps ceiling moved the latency and the least ck high time by 6 ps
(0.004 UI). At the other corners it moved them by up to 20 ps, because one
bit's release changed sides at ff_cold, where the 5, 10 and 15 ps runs agree
within 7 ps. The bench therefore takes 15 ps.

.. list-table:: ``lumir.pulse`` with the DAC code set by hand, 10 ps against 15 ps
   :header-rows: 1

   * - Corner, code
     - Isolated errors
     - Least ck high (ps)
     - L (ps)
     - P (UI)
   * - tt, 45
     - 0, 0
     - 305.7, 303.6
     - 264.8 to 359.6, 267.6 to 362.4
     - 0.442 to 0.455, 0.442 to 0.455
   * - ss_hot, 109
     - 0, 0
     - 210.9, 208.6
     - 384.1 to 426.2, 385.2 to 427.8
     - 0.474 to 0.488, 0.475 to 0.489
   * - ss_cold, 107
     - 0, 0
     - 240.1, 238.9
     - 416.4 to 448.7, 417.4 to 450.0
     - 0.476 to 0.490, 0.476 to 0.490
   * - ff_cold, 18
     - 0, 0
     - 313.2, 309.6
     - 127.4 to 327.1, 128.3 to 331.8
     - 0.405 to 0.418, 0.406 to 0.418
   * - ff_hot, 31
     - 0, 0
     - 338.3, 332.2
     - 147.2 to 302.4, 148.8 to 307.7
     - 0.408 to 0.419, 0.408 to 0.419

At ff_cold the 5 ps run gave 315.6 ps and 126.4 to 324.7 ps, and the 20 ps
run 333.4 ps and 132.1 to 313.9 ps.

Ring frequency
~~~~~~~~~~~~~~

.. list-table:: Ring runs (``blocks.ring_run``) against a 2 ps run, codes 0, 64 and 127 at tt and ff_cold
   :header-rows: 1

   * - Settings
     - Frequency error (%)
     - Newton iterations against 7 ps
   * - 7 ps (kept)
     - -0.058 to +0.005
     - 1
   * - 6 ps (ff_cold, codes 64 and 127)
     - -0.045 to -0.024
     - 1.14
   * - 10 ps ceiling (ff_cold, codes 64 and 127)
     - -0.144 to -0.071
     - 0.75
   * - 20 ps ceiling
     - -0.559 to +0.065
     - 0.41 to 0.45
   * - trtol 1, 10 ps ceiling (tt, codes 64 and 127)
     - -0.094 to -0.052
     - 0.75 to 0.76
   * - trtol 1, 50 ps ceiling
     - -0.366 to +0.227
     - 0.43 to 0.76
   * - trtol 1, 100 ps ceiling
     - -0.303 to +0.172
     - 0.45 to 0.76
   * - trtol 2, 50 or 100 ps ceiling
     - -0.727 to +0.482
     - 0.34 to 0.59
   * - Gear, 20 ps ceiling (tt, codes 64 and 127)
     - -0.784 to -0.341
     - 0.44 to 0.46

The tracking ring of the same runs is off by -0.056 to +0.004% at 7 ps. No
setting that saves work holds the ring within 0.05% of the 2 ps run, and
7 ps itself misses by 0.008% at ff_cold, code 127 (1042.80 against
1043.40 MHz), where 6 ps would cost 14% more iterations. At the codes
nearest 625 MHz, which the freq rows hold to ±0.5%, 7 ps is within 0.015%
of the 2 ps run (626.267 against 626.358 MHz at tt, code 45, and 623.728
against 623.756 MHz at ff_cold, code 18). The step stays at 7 ps.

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

.. list-table:: ss_hot, code 115
   :header-rows: 1

   * - Width at the source (UI)
     - Isolated one
     - Isolated zero
   * - 0.75
     - ck high 0.27 UI, decided right
     - ck high 0.31 UI, decided right
   * - 0.70
     - ck high 0.21 UI, decided right
     - ck high 0.25 UI, decided right
   * - 0.65
     - ck high 0.13 UI, decided right
     - ck high 0.19 UI, decided right
   * - 0.60
     - no ck edge in the bit
     - no ck edge in the bit
   * - 0.55
     - no ck edge in the bit
     - no ck edge in the bit
   * - 0.50
     - ck high 0.54 UI, decided wrong
     - no ck edge in the bit
   * - 0.45
     - ck high 0.54 UI, decided wrong
     - ck high 0.54 UI, decided wrong
   * - 0.40
     - ck high 0.54 UI, decided wrong
     - ck high 0.54 UI, decided wrong

.. list-table:: ss_cold, code 112
   :header-rows: 1

   * - Width at the source (UI)
     - Isolated one
     - Isolated zero
   * - 0.75
     - ck high 0.28 UI, decided right
     - ck high 0.30 UI, decided right
   * - 0.70
     - ck high 0.23 UI, decided right
     - ck high 0.25 UI, decided right
   * - 0.65
     - ck high 0.15 UI, decided right
     - ck high 0.18 UI, decided right
   * - 0.60
     - no ck edge in the bit
     - no ck edge in the bit
   * - 0.55
     - no ck edge in the bit
     - no ck edge in the bit
   * - 0.50
     - no ck edge in the bit
     - no ck edge in the bit
   * - 0.45
     - ck high 0.54 UI, decided wrong
     - ck high 0.54 UI, decided wrong
   * - 0.40
     - ck high 0.54 UI, decided wrong
     - ck high 0.54 UI, decided wrong

Isolated bits of 0.65 UI and wider are decided right at both corners. At
0.60 and 0.55 UI no ck edge falls in either bit. From 0.50 UI down the edge
that the bench counts comes after the bit has ended, and the bit is decided
wrong, or no edge comes at all. The narrowest isolated bit in the timing
budget is 0.61 UI, with the gate pulse above 1 - W = 0.39 UI.

Against the run on the schematic oscillator before the layout, the isolated
zero of 0.60 UI has lost its ck pulse (0.11 UI then, decided right) at both
corners, and the ck pulses of the wider bits are within 0.02 UI of their
earlier lengths. The codes are those of the extracted ring (115 and 112, against 108
and 101).

Both tables come from ``make -j2 pulse-sweep`` on 3765cdb, with rx_osc
extracted and the other blocks schematic, after the power-down repair of
rx_edge, the offset_fast switch of rx_la and the faster output of
rx_sampler. Each corner took about 17 CPU minutes.

Stretch, preamble and a fast ring
---------------------------------

- ``make stretch`` (tt, ss_hot, ss_cold, on 3765cdb, rx_osc extracted) gives
  one gate pulse to every edge and one ck edge to every bit through the PRBS7
  stretch "1 0 1111111 000000", with the gate pulse at 0.443 to 0.449 UI at
  tt (code 50), 0.474 to 0.477 UI at ss_hot (code 115) and 0.477 to 0.480 UI
  at ss_cold (code 112). Before the layout, on the earlier slicer, delay
  stage and ck inverter, the pulse was 0.501 to 0.561 UI.
- ``make -j2 preamble`` at tt (on 3765cdb, rx_osc extracted) gives the same
  figures with a 48-bit and a 400-bit preamble: code 50 and CTLE code 4, no
  error in 260 bits, eye 1418.8 against 1419.4 mV and 0.9435 UI both,
  first-bit phase 0.4515 to 0.4724 against 0.4516 to 0.4724 UI, gate pulse
  0.4445 to 0.4512 UI both and 22.45 pJ/bit both. The mean input over the
  preamble is 0.35 and 0.03 mV. So a 48-bit preamble leaves no start-up
  transient in what the lane measures. The two runs took 16 and 25 CPU
  minutes. The lane now runs 24 bits, which agree with 48 within 0.0017 UI at four
  corners (Lane length, preamble and saved vectors).
- ``make lane DAC_STEP=3`` at tt was run before the slicer, the LA delay
  stage, the replica trim and the ck inverter changed, and has not been
  repeated: the ring three codes fast (code 73, 638.7 MHz) sampled every
  first bit 0.718 to 0.749 UI after its crossing with no error in 256 bits.
