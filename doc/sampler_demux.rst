Sampler and demux
=================

The sampler decides each bit on the rising edge of ``ck`` and the demux
collects four decisions into a word on ``clk4``. Both run from the same
``ck`` net, which comes from the gated ring and so has irregular periods and,
after an isolated bit, a short high time. The figures below are schematic
simulations on the kit models.

rx_sampler
----------

The sampler is a StrongARM latch followed by an output driver and a hold
latch on ``q``.

- The clocked tail (8.4 µm) and the input pair (8 µm each) set the
  integration current. They are as large as the 15 fF limits on ``ck`` and on
  each input allow, because the least ck high time falls with the tail
  current.
- Four small reset devices precharge the outputs (``lp``, ``ln``) and the
  drains of the pair while ``ck`` is low, so no part of a decision is carried
  into the next one.
- ``lp`` and ``ln`` each drive one isolation inverter, which trips near
  0.8 V, below the dip of the losing output. The load on ``lp`` and ``ln`` is
  then the same in every state.
- ``lpb`` drives a second inverter, and its output ``sb`` turns on the PMOS
  that sets ``q``. ``lnb`` turns on the NMOS that clears ``q``. So ``q``
  rises three gates after ``lp`` falls and falls two gates after ``ln``
  falls. The pull-down is narrow (0.6 µm against 3 µm for the pull-up), so
  that both edges take about the same time. The later edge sets the
  clock-to-q time and the earlier one the demux's hold margin.
- A hold latch keeps ``q`` between decisions. An inverter senses ``q``. The
  feedback's pull-up has a series PMOS on ``lnb`` and its pull-down a series
  NMOS on ``sb``, so the feedback lets go of the side that the driver is
  pulling and never fights it.
- With ``pd`` high a series switch opens the tail and two pull-ups hold
  ``lp`` and ``ln`` high. ``lpb`` and ``lnb`` stay low, both drivers are
  off, and the hold latch keeps ``q`` whatever ``ck`` does.

We first drove a NAND latch straight from ``lp`` and ``ln``. The gate
capacitance that a NAND input presents depends on the state of the latch,
so every decision favoured the previous one, and a 10 mV input could not
change ``q``. The isolation inverters make the load on ``lp`` and ``ln`` the
same in every state.

The second version set and reset a NAND SR latch through two inverters on
each side and took ``q`` from the latch through one more inverter, with a
dummy on the other latch node. ``q`` rose five gates after ``lp`` fell, and
the clock-to-q time reached 427 ps at ss_cold (10 mV). The gated ring must
hold ``ck`` high for that time after a release to keep a clock, so the
release gap that the link model needs grew with it, and bench model missed
the BER row once the gap's tail was in the estimate (Link model, Lost
clock). The driver and the hold latch took the place of the SR latch, its
output inverter and dummy, and the second inverter on the ``ln`` side. The
devices on ``ck`` are unchanged, because the tracking ring carries copies of
them as its ``ck`` load.

.. list-table:: rx_sampler ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - in
     - CML from LA stage 3, common mode VDD - 0.55 V to VDD - 0.2 V
   * - ck
     - in
     - evaluates while high, resets while low
   * - q
     - out
     - CMOS, high when inp > inn, changes a clock-to-q after the rising edge
   * - pd
     - in
     - high for power-down, ``q`` held
   * - vdd, vss
     - supply
     -

rx_demux
--------

The demux uses static master-slave flops built from pass gates, with
clocked keepers in both latches. The flops on ``ck`` are the divide-by-2
stage, the three-bit shift register and the four-bit word register. A
three-inverter buffer is the only load on the ``ck`` pin. It gives ``ckp``
and ``ckn``, with ``ckn`` one stage later.

The buffer's first stage is the only load on ``ck``, and the tracking ring
in rx_osc carries a copy of it, so its sizes are fixed. The copy also holds
the second stage at 8 µm over 4 µm. The skewed second stage keeps the same
12 µm of gate on ``cka``, and in the ring runs of bench model at ss_hot
(rx_osc extracted, e9077e4 against 18f3d0b) the ring moved by 2 kHz at
code 114, 0 at code 64 and 1 kHz at code 127, while the tracking ring did
not move at codes 64 and 127. The second and third stages are skewed. ``ckp`` rises on a wide PMOS (10 µm against 2 µm
of NMOS) and ``ckn`` falls on a wide NMOS (7 µm against 3 µm of PMOS), so a
``ck`` pulse that is short and low still gives both flop clocks a full
swing, and every flop moves on it. The falling edges come later, which
shortens the low time that the masters see. The least low time of a gated
``ck`` is 0.3 UI, and ``demux_words`` covers it.

- ``c2`` is ``ck`` divided by 2. ``c4`` (``clk4``) divides ``c2`` by 2 and a
  three-flop counter with NOR feedback divides ``c2`` by 5 into ``clk10``,
  which is high for 4 UI of 10. All five divider flops are cleared by
  ``rst``, so the phase of ``clk4`` and ``clk10`` is fixed after reset.
- The shift register takes ``d`` on every rising edge of ``ck``. At edge
  *k* it takes the bit the sampler decided at edge *k* - 1.
- The word register is also clocked by ``ck``. A pass-gate multiplexer
  before each flop either holds the word or loads ``d`` and the shift
  register. The load is enabled while ``c2`` is low and ``c4`` high, so the
  word changes on the ``ck`` edge that takes ``clk4`` low. The word is then
  stable for a whole ``clk4`` period centred on the rising edge of ``clk4``,
  with about 2 UI of setup and hold for logic that takes it there.
- In the slave of the reset flops a pull-up on the storage node stands in
  for a NOR, so the slave that sets the least ck high time is a plain
  inverter.
- The divide-by-2 flop's slave has an NMOS pass gate twice as wide as in
  the other flops (1.68 µm) and a 2.4 µm pull-up in its inverter, which
  raises the trip point. After a short release ``ckp`` can be a low, short
  pulse, and the PMOS of the pass gate alone cannot pull the slave node
  below about 0.75 V. A miss there moves every later word.

.. list-table:: Word loaded on edge *k* (the ck edge that takes clk4 low)
   :header-rows: 1

   * - Output
     - Bit, by the ck edge on which the sampler decided it
   * - q0
     - *k* - 4 (earliest)
   * - q1
     - *k* - 3
   * - q2
     - *k* - 2
   * - q3
     - *k* - 1

.. list-table:: rx_demux ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - d
     - in
     - sampler ``q``
   * - ck
     - in
     - gated clock, rising edge active
   * - rst
     - in
     - asynchronous, high clears both dividers
   * - q0, q1, q2, q3
     - out
     - word, q0 earliest
   * - clk4, clk10
     - out
     - ``ck`` divided by 4 and by 10
   * - vdd, vss
     - supply
     -

Benches
-------

Every bench drives ``ck`` from an ideal pulse through a kit inverter and
100 Ω, so its edges follow the corner, and takes the high time at the
``ck`` pin at VDD/2. The sampler input comes through 250 Ω a side with
20 fF, which stands for the LA output. Outputs carry 5 fF each besides the
``cw_`` routes inside the cells.

- ``sampler_decide`` checks eight alternating decisions at ±10 mV and
  ±200 mV at both ends of the common-mode range, steps the high time down
  (10 ps, then 2 ps) until a decision is lost, bisects the threshold after a
  0 and after a 1, and checks that ``q`` holds for six cycles with ``pd``
  high.
- ``sampler_noise`` adds the channel noise of the input pair (4kTγgm with
  γ = 1 and the largest gm of the integration) as white current noise
  across each input device, and fits the decision statistics at ±1 mV.
- ``demux_words`` feeds 48 PRBS7 bits on a gated clock whose periods run
  from 0.55 to 1.2 UI, with high times down to 0.25 UI and low times down to
  0.3 UI. It checks the word and both divided clocks after every edge, then
  moves ``d`` closer to ``ck`` in 50 ps steps, and in 5 ps steps from the
  last pass, to find the hold need.
- ``demux_chain`` connects both cells on one ``ck`` with a 1 UI period,
  PRBS7 at the sampler and 26 edges. At ±10 mV and at ±200 mV, where ``q``
  comes soonest, it counts the wrong word bits and divided-clock states at a
  high time of 140 ps, then steps the high time of every pulse down (20 ps,
  then 4 ps) until a word bit or a divided clock is wrong.

Results
-------

All figures are schematic. Each comes from
``build/venv/bin/python -m lumir.spice benches/design/DECK.sp --corner CORNER
--dir build/work/sampler/after/DECK_CORNER --cells CELLS`` run from the work
tree, with CELLS ``rx_sampler`` for the sampler decks, ``rx_demux`` for
``demux_words`` and ``rx_sampler,rx_demux`` for ``demux_chain``. The figures
marked before come from the same runs in ``build/work/sampler/before`` on
the second version of rx_sampler, with the NAND SR latch (commit 079f109).

.. list-table:: Sampler (``sampler_decide``), before and after the output driver
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Wrong decisions of 16 at ±10 mV and of 16 at ±200 mV, after
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Clock-to-q, 10 mV (ps), before and after
     - 319, 204
     - 428, 285
     - 427, 280
     - 244, 154
     - 260, 166
   * - Clock-to-q, 200 mV (ps), before and after
     - 278, 164
     - 373, 229
     - 366, 219
     - 212, 122
     - 230, 136
   * - Least ck high time, 10 mV (ps), before and after
     - 63, 67
     - 92, 99
     - 82, 82
     - 43, 48
     - 59, 61
   * - Least ck high time, 200 mV (ps), before and after
     - 51, 51
     - 70, 75
     - 66, 69
     - 36, 36
     - 42, 47
   * - Systematic offset (µV), before and after
     - below 1, 2
     - below 1, -5
     - below 1, 9
     - below 1, -10
     - below 1, -38
   * - Threshold after a 1 less threshold after a 0 (µV), after
     - -108
     - -1920
     - -2065
     - -3
     - -5
   * - ck input (fF), after
     - 13.6
     - 13.4
     - 12.8
     - 14.0
     - 14.4
   * - Input capacitance a side, 312.5 MHz (fF), after
     - 12.0
     - 11.8
     - 11.9
     - 12.3
     - 12.2
   * - Power at 625 MHz, alternating data (µW), before and after
     - 128, 111
     - 120, 104
     - 112, 97
     - 136, 118
     - 148, 127
   * - Changes of q with pd high, after
     - 0
     - 0
     - 0
     - 0
     - 0

Both versions decided all 32 inputs right and held ``q`` with ``pd`` high at
every corner. The threshold difference, the ck input and the input
capacitance came out the same before and after within 2 µV and 0.1 fF,
because the StrongARM and the isolation inverters did not change. The
driver cut the clock-to-q time by 33 to 43% at every corner. The least ck
high time of the sampler alone rose by up to 6 ps (ss_hot, 10 mV), as ``q``
itself must now pass the hold latch's trip point before ``sb`` or ``lnb``
lets go.

``lpb`` carries the second inverter (1.8 µm of gate) and ``lnb`` the
pull-down and one hold device (1.2 µm), so the two sides of the StrongARM
are no longer loaded exactly alike. That gives a systematic offset of up to
38 µV (ff_hot), against an input-referred noise of 1.17 mVrms.

.. list-table:: Demux (``demux_words``, 160 word bits, 42 states of each divided clock)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Wrong word bits, clk4 states, clk10 states
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - ck edges a period of clk4, of clk10
     - 4, 10
     - 4, 10
     - 4, 10
     - 4, 10
     - 4, 10
   * - Least passing delay from ck to d (ps)
     - 85
     - 96
     - 112
     - 75
     - 77
   * - ck input (fF)
     - 9.4
     - 9.4
     - 8.7
     - 9.4
     - 10.0
   * - Power at 625 MHz (µW)
     - 344
     - 317
     - 301
     - 373
     - 406

The hold figure is the last passing step of 5 ps, so the demux needs at
most that delay from the ``ck`` pin to a change of ``d``. In the gating
runs of bench model (Link model, Lost clock) the sampler's ``q`` changes
at the earliest 100 ps after ``ck`` at ff_cold, 117 ps at
ff_hot, 145 ps at tt, 186 ps at ss_cold and 199 ps at ss_hot. That leaves
25 ps of hold margin at ff_cold, 40 ps at ff_hot and 60 to 103 ps at the
other corners. The second version's ``q`` came 143 ps after ``ck`` at the
earliest at ff_cold, a margin of 69 ps.

The table above is for the demux before its clock buffer was skewed and
its divider's slave widened. With both (commit 24c82b8) we reran
``demux_words`` at ss_hot and ff_cold, into
``build/work/clock/a2/demux_words_CORNER`` with the same command. The hold
need fell by 16 to 25 ps, and the hold margin at ff_cold is now 41 ps
against the sampler's earliest ``q`` at 100 ps. The other corners were not rerun.

.. list-table:: Demux with the skewed clock buffer and the wider divider slave (``demux_words``, schematic)
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
   * - Wrong word bits, clk4 states, clk10 states
     - 0, 0, 0
     - 0, 0, 0
   * - Least passing delay from ck to d (ps), before and after
     - 96, 71.0
     - 75, 58.8
   * - ck input (fF), after
     - 9.39
     - 9.43
   * - Power at 625 MHz (µW), before and after
     - 317, 327
     - 373, 384
   * - CPU seconds of the run, after
     - 241
     - 349

.. list-table:: Sampler and demux together (``demux_chain``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Wrong word bits and divided-clock states at a high time of 140 ps, ±10 mV and ±200 mV
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Least ck high time with every bit, clk4 and clk10 state right, ±10 mV and ±200 mV (ps)
     - 83, 83
     - 105, 105
     - 101, 101
     - 67, 67
     - 76, 76
   * - Least ck high time at ±10 mV before (ps)
     - 83
     - 105
     - 101
     - not run
     - not run

The figures before come from the earlier runs of the deck at ±10 mV alone,
in ``build/work/sampler/final``.

``sampler_noise`` at tt gives an input-referred noise of 1.17 mVrms, from
78 ones of 100 decisions at +1 mV and 17 of 100 at -1 mV with an input-pair
gm of 3.65 mS. The second version gave 1.18 mVrms (79 and 18 ones) in the
run before. With 100 decisions a side the figure is good to about 15%.

Open points
-----------

- At ss_hot and ss_cold the threshold after a 1 is about 2 mV lower than
  after a 0 (0.1 mV at tt and less at the fast corners), so the sampler adds
  about ±1 mV of history-dependent offset at the slow corners. We suspect
  that near balance the losing output dips to the trip point of the first
  isolation inverter at 1.71 V. A lower trip point cost 15 to 20 ps of least
  ck high time at ss_hot while the sizes were tuned, and it has not been
  made. Doubling both isolation inverters, which keeps their trip point,
  cut the clock-to-q time of the gating run at ss_hot by another 20 ps but
  took this difference to 7.1 mV at ss_hot and 8.0 mV at ss_cold
  (``sampler_decide`` on a trial netlist), so it was not kept.
- The clock-to-q time and the demux's hold pull the driver's sizes in
  opposite directions. A stronger driver shortens the least release gap of
  the link model, which decides the BER row at ss_hot, and eats into the
  25 ps of hold margin at ff_cold.
- ``lpb`` and ``lnb`` carry different loads. A matching load on ``lnb``
  would remove the systematic offset of up to 38 µV at the cost of
  clock-to-q time.
- After a short release ``ck`` is a runt. In the gating run of bench
  model at ss_hot the divider counts a pulse that peaks at 1.17 V and
  stays 100 ps above VDD/2, and loses one of 0.99 V (50 ps). On a pulse of
  1.03 V, in the run before the merge of the slicer, the first stage's
  output dipped only to 0.97 V, the sampler's ``lp`` fell to 0.62 V and
  ``lpb`` reached 0.5 V, so neither cell moved. The height of ``ck`` is
  set by rx_osc.
- In the chain the least ck high time is set by the demux flops at every
  corner, 7 to 19 ps above the sampler's own. The clock buffer of the demux
  shortens a narrow pulse further.
- The noise figure counts only the channel noise of the input pair, at its
  largest gm, and ignores the noise of the regeneration devices.
