Sampler and demux
=================

The sampler decides each bit on the rising edge of ``ck`` and the demux
collects four decisions into a word on ``clk4``. Both run from the same
``ck`` net, which comes from the gated ring and so has irregular periods and,
after an isolated bit, a short high time. The figures below are schematic
simulations on the kit models.

rx_sampler
----------

The sampler is a StrongARM latch followed by a NAND SR latch.

- The clocked tail (8.4 µm) and the input pair (8 µm each) set the
  integration current. They are as large as the 15 fF limits on ``ck`` and on
  each input allow, because the least ck high time falls with the tail
  current.
- Four small reset devices precharge the outputs (``lp``, ``ln``) and the
  drains of the pair while ``ck`` is low, so no part of a decision is carried
  into the next one.
- ``lp`` and ``ln`` reach the NAND latch through two inverters each. The
  first inverter trips near 0.8 V, below the dip of the losing output.
- ``q`` is taken from the latch through one inverter, and an identical
  dummy inverter loads the other latch node.
- With ``pd`` high a series switch opens the tail and two pull-ups hold
  ``lp`` and ``ln`` high, so both latch inputs are inactive and ``q`` keeps
  its state whatever ``ck`` does.

We first drove the NAND latch straight from ``lp`` and ``ln``. The gate
capacitance that a NAND input presents depends on the state of the latch,
so every decision favoured the previous one, and a 10 mV input could not
change ``q``. The inverters make the load on ``lp`` and ``ln`` the same in
every state.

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
  moves ``d`` closer to ``ck`` in 50 ps steps to find the hold need.
- ``demux_chain`` connects both cells on one ``ck`` with a 1 UI period,
  ±10 mV PRBS7 at the sampler and 26 edges, and steps the high time of
  every pulse down (20 ps, then 4 ps) until a word bit or a divided clock is
  wrong.

Results
-------

All figures are schematic. Each comes from
``build/venv/bin/python -m lumir.spice benches/design/DECK.sp --corner CORNER
--dir build/work/sampler/final/DECK_CORNER --cells CELLS`` run from the work
tree, with CELLS ``rx_sampler`` for the sampler decks, ``rx_demux`` for
``demux_words`` and ``rx_sampler,rx_demux`` for ``demux_chain``.

.. list-table:: Sampler (``sampler_decide``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Wrong decisions of 16 at ±10 mV and of 16 at ±200 mV
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Least ck high time, 10 mV (ps)
     - 63
     - 92
     - 82
     - 43
     - 59
   * - Least ck high time, 200 mV (ps)
     - 48
     - 70
     - 64
     - 36
     - 42
   * - Clock-to-q, 10 mV (ps)
     - 319
     - 428
     - 427
     - 244
     - 260
   * - Clock-to-q, 200 mV (ps)
     - 278
     - 373
     - 366
     - 212
     - 230
   * - Systematic offset (µV)
     - below 1
     - below 1
     - below 1
     - below 1
     - below 1
   * - Threshold after a 1 less threshold after a 0 (µV)
     - -108
     - -1920
     - -2066
     - -4
     - -5
   * - ck input (fF)
     - 13.6
     - 13.4
     - 12.8
     - 14.0
     - 14.4
   * - Input capacitance a side, 312.5 MHz (fF)
     - 12.0
     - 11.8
     - 11.9
     - 12.3
     - 12.2
   * - Power at 625 MHz, alternating data (µW)
     - 128
     - 120
     - 112
     - 136
     - 148
   * - Changes of q with pd high
     - 0
     - 0
     - 0
     - 0
     - 0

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
     - 94
     - 138
     - 137
     - 94
     - 95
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

The hold figure is the last passing step of 50 ps, so the demux needs at
most that delay from the ``ck`` pin to a change of ``d``. The sampler's
fastest clock-to-q is 212 ps (ff_cold, 200 mV), which leaves at least
117 ps of hold margin.

.. list-table:: Sampler and demux together (``demux_chain``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Least ck high time with every bit, clk4 and clk10 state right (ps)
     - 83
     - 105
     - 101
     - not run
     - not run

``sampler_noise`` at tt gives an input-referred noise of 1.28 mVrms, from
77 ones of 100 decisions at +1 mV and 20 of 100 at -1 mV with an input-pair
gm of 3.65 mS. With 100 decisions a side the figure is good to about 15%.

Open points
-----------

- At ss_hot and ss_cold the threshold after a 1 is about 2 mV lower than
  after a 0 (0.1 mV at tt and less at the fast corners), so the sampler adds
  about ±1 mV of history-dependent offset at the slow corners. We suspect
  that near balance the losing output dips to the trip point of the first
  isolation inverter at 1.71 V. A lower trip point cost 15 to 20 ps of least
  ck high time at ss_hot while the sizes were tuned, and it has not been
  made.
- Clock-to-q reaches 428 ps at the slow corners because of the two
  isolation inverters and the slower regeneration at 1.71 V. The demux
  takes ``q`` one edge later, so this costs only hold margin, which the
  demux has.
- In the chain the least ck high time at ss_hot and ss_cold is set by the
  demux flops (105 ps and 101 ps against 92 ps and 82 ps for the sampler
  alone). The clock buffer of the demux shortens a narrow pulse further.
- ``demux_chain`` has not been run at ff_cold and ff_hot. Both the sampler
  (43 ps and 59 ps) and the demux are faster there than at the slow corners.
- The noise figure counts only the channel noise of the input pair, at its
  largest gm, and ignores the noise of the regeneration devices.
