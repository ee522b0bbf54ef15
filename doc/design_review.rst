Design review
=============

The plan was reviewed twice before design work by reviewers who had no part
in it, working concrete cases by reading and arithmetic. Each finding below
keeps its failing case, its severity, the fix (or the reason for none) and the
test or run that covers it. A finding whose part is not built yet points to
its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The replica inverts, so a gate that is low "while d and dly differ"
       stayed low through runs of equal bits, and 15 bits of PRBS7 got 4 clock
       edges.
     - Breaks PRBS on every corner.
     - gate_n = NAND(en, d XNOR dly): low for UI/2 after each edge, high
       through runs.
     - ``make stretch`` (doc/recovery.rst): one gate pulse of 0.50 to
       0.56 UI per edge and one ck edge per bit at tt, ss_hot and ss_cold.
       The lane counts every bit.
   * - 2
     - An isolated bit of 0.65 UI at ss got its second gate pulse 240 ps after
       the release, inside the NAND's 267 ps, so it got no clock and the demux
       slipped.
     - Breaks PRBS at ss and the BER estimate.
     - A fast unstarved NAND, a short least clock-high time in the sampler,
       and at least 0.86 UI of isolated-pulse width at the slicer at every
       corner.
     - The bench ``pulse`` (isolated bits of 0.65 UI at the LA input, row
       ``isolated_bits``) and ``make -j2 pulse-sweep`` at ss_hot and
       ss_cold, both in doc/recovery.rst. The lane's
       ``slicer_pulse_min_ui`` is 0.94 UI or more at every corner.
   * - 3
     - After a late edge x1 had already risen on its own phase, so a tap
       before the release timed the first bit from the previous edge, 0.03 UI
       short at ±0.5% over a 7-bit run.
     - Breaks PRBS at ss and the BER estimate.
     - ck is x1 inverted, after every release, and the slicer takes the LA's
       first stage so stages 2 and 3 delay the sampler's data by about the
       gating latency.
     - The lane's ``sampling_phase_min_ui`` and ``_max_ui`` at every corner
       (rows ``sampling_phase_min`` and ``sampling_phase_max``, 0.408 to
       0.541 UI over the five corners on the extracted oscillator, no bit
       error) and its gate pulse
       (rows ``gate_pulse_min_ui`` and ``gate_pulse_max_ui``), in
       doc/recovery.rst.
   * - 4
     - DJ was counted on one edge only and the margin was taken from the
       wrong point, so the right-side sum of 0.355 UI exceeded the half eye
       and the BER estimate fell to between 4e-11 and 5e-8.
     - Breaks the BER row.
     - A per-bit budget from each bit's own crossings for every run length,
       with DJ on both edges.
     - Bench ``model`` (row ``ber_long``) at the five corners in the signoff
       run on the extracted oscillator: the worst per-bit margin is 0.260 UI
       (ss_cold, last bit of a run of 7) to 0.379 UI, and the estimate is
       below 1e-12 at every corner, with a bathtub at ss_cold in
       doc/model.rst.
   * - 5
     - A 7-step binary search keeps the floor code, so it ended at -0.54% and a
       range ending at 620 MHz reported trained at -0.8%.
     - Breaks the frequency row and the time-out.
     - Keep every trial's count, end on the nearer of c and c + 1, and require
       a final window within ±0.45% or time out in FAIL.
     - The lane's own code search ends on the nearer code
       (``tests/test_osc.py``). ``make logic`` (model, tt table) runs the
       positions, range_top, range_bottom and wrong_step3 cases, and all pass
       (doc/logic.rst).
   * - 6
     - A constant-gm current falls to about 0.6x at ss and -40 °C, so f(127)
       reached only 553 to 643 MHz, while three corners hid it.
     - Breaks the frequency row and PRBS on a slow cold part.
     - Five corners, and rx_dac fed from a VDD/R reference in res_high_po.
     - ``make osc-sweep`` (doc/osc.rst): the 625 MHz code lies between 48
       (ff_cold) and 101 (ss_hot), at least 26 codes from either end of the
       range, with steps of at most 0.79%. The lane finds its code at all five
       corners.
   * - 7
     - With no data the slicer chatters and an early/late flag read "slow" on
       most pulses, walking the code to 127.
     - Breaks wake and the frequency after any loss of data.
     - No early flag. A tracking ring with its gate tied high is counted
       against ref_clk, and a clk4 count off by more than 1% only sets lost.
     - The tracking ring is built (rx_tring). ``make logic`` (model, tt
       table): slicer_noise keeps the code through 200 µs of noise and wakes
       in 4.1 word clocks after a loss that ran into idle, and lost_flag sets
       lost with the code unchanged (doc/logic.rst).
   * - 8
     - The ring moves 0.18 to 0.27%/K at a fixed code, so 15 K of drift in a
       long idle woke the ring 4 to 6 steps off.
     - Breaks wake.
     - rx_bias, rx_dac and the tracking ring stay on in idle and tracking
       goes on.
     - ``make logic`` (model, tt table), case idle_drift: the code follows
       six steps in idle and the wake takes 4.1 word clocks (doc/logic.rst).
   * - 9
     - A source that held its first bit before t = 0 stored the half swing in
       the coupling capacitors and the LA loop, and 0.70 to 0.93 of it was
       left after 48 bits.
     - Breaks PRBS at tt, or the CI time.
     - The transmitter holds differential zero before the first bit, the LA
       loop's time constant is at least 0.22 µs, and the model has both
       high-pass corners.
     - The lane fails when the mean differential input over the preamble is
       more than 2 mV from zero (0.9 mV or less at every corner with the
       lane's 24-bit preamble), ``make -j2 preamble`` at tt agrees within
       0.1% between 48 and 400-bit preambles, and the lane with 24 bits
       agrees with 48 bits within 0.0017 UI and 0.4 mV at tt, ss_hot,
       ss_cold and ff_cold
       (doc/recovery.rst).
   * - 10
     - The offset moves the threshold, so the least input is
       2(Qσ + \|Vos\|)/((1 - A)(1 - B)), 98 mV at the 10 mV limit, and an
       800 mVppd source read as open-circuit launches only 400 mVppd.
     - Costs about 4 dB, and breaks the BER row at ss under the loose
       reading.
     - The formula with the offset on both sides, a 5 mV offset design, and
       the bench defined as 800 mVppd launched into 100 Ω.
     - The lane prints ``launched_swing_mvpp`` and ``nyquist_pad_mvpp``. The
       model's BER at ±10 mV offset at the CTLE input is part of ``ber_long``
       at every corner (bench ``model``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - With DJ and RJ an isolated bit at the 0.86 UI limit leaves ck high for
       0.11 UI (176 ps), and the model's least gap came from a run without the
       demux, whose flip-flops need more.
     - A missed clock drops a bit and shifts every later word.
     - The least release gap comes from a run that includes the demux and
       its dividers.
     - The combined sampler and demux bench in doc/sampler_demux.rst. The
       model takes its least release gap from a gating run of rx_la, rx_edge,
       rx_osc, rx_sampler and rx_demux at the corner (doc/model.rst).
   * - 12
     - Tracking limited to ±4 codes corrects 2.5%, while the ring can move by
       more than that from -40 to 105 °C, and the lost flag stays clear.
     - Bits fail after the chip warms.
     - Track over the whole DAC range one code at a time, and flag either
       end.
     - ``make logic`` (model, tt table), case temperature: over -40 to
       105 °C the code stays within one step of the nearest until the range
       runs out, and range_high is set there (doc/logic.rst).
   * - 13
     - The tracking target keeps the acquisition error, so a further drift of
       less than half a step leaves the ring up to 0.9% off.
     - Breaks the ±0.5% frequency requirement after drift.
     - Scale the stored trk count to 625 MHz by the ideal over the measured
       clk4 count.
     - ``make logic`` (model, tt table), case cold: the target is 5124
       against 5120 trk / ring = 5123.9 (doc/logic.rst).
   * - 14
     - A self-synchronising checker predicts zeros from zeros, so a silent
       line passes every CTLE code and trains.
     - Trains on a silent line, and the wake count can take zeros from an
       unpowered front end.
     - Count a word as an error when it and the seven bits before it are
       all zero, and add a silent-line case that must time out.
     - ``make logic`` (model, tt table): silent_line ends in FAIL with
       EQUALISE recorded and no code passed, and wake_silent ends in FAIL with
       WAKE recorded (doc/logic.rst).
   * - 15
     - Idle powers the LA down and its offset loop loses the correction. With
       a 224 ns time constant, nulling 30 mV to 3 mV takes 515 ns, so wake
       needs about 66 word clocks against 64.
     - Breaks the wake row in silicon while the model passes.
     - Speed the loop up during WAKE, and start the model's wake case from
       the un-nulled offset measured with mismatch.
     - ``offset_fast`` shorts most of each loop strip in rx_la, and la_ac
       gives a loop 9.3 to 9.6 times faster at every corner (schematic).
       Row ``wake`` on bench ``model`` releases rx_ctle, rx_la, rx_edge and
       the sampler from pd in transistors with ``offset_fast`` high and
       starts from the un-nulled offset, the specification's 10 mV over the
       loop's residual ratio (45.9 mV at tt). ``signoff sim`` gave 8.1 word
       clocks at tt and 29.1 at ss_cold, where the bias settles in 425 ns.
       The other corners were not run on the row.
   * - 16
     - The offset loop nulls the output, not the mid tap or the slicer, so a
       10 mV offset there narrows isolated bits of one polarity by 0.032 UI.
     - Jitter then removes clocks on such a chip while every row passes.
     - Put the mid-tap and slicer offsets in the pulse-width budget, measure
       them in the mismatch run, and apply the worst to the model's gate
       timing.
     - Bench ``offset`` prints the slicer and mid-tap offsets of each
       mismatch sample (slicer up to 10.2 mV, mid tap up to 7.6 mV, in
       doc/frontend.rst). The model's ±10 mV cases move the mid-tap crossings
       that time the gate, but the slicer's own offset is not yet applied to
       the gate timing on its own (``slicer_threshold`` in
       ``signoff/pending``).

Review of the sampling phase
----------------------------

The first lane sampled the first bit after each edge 0.73 to 0.76 UI after
its crossing at tt and up to 0.87 to 0.88 UI at ss, and PRBS7 failed at both
ss corners. The repaired plan was read again with the lane's measured
figures, and five faults were found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pulse trimmed to UI/2 with added logic delay keeps the gate's own
       excess (140 to 200 ps at tt, 40% more at ss) in the path from d to the
       release, so φ came to 0.59 to 0.63 UI at tt and 0.675 UI at ss_cold
       even with the latency and the data delay matched.
     - Breaks the φ rows at ss and the BER estimate.
     - Gate pulse P between 0.42 and 0.48 UI at every corner and above
       1 - W = 0.39 UI, so a ring on frequency or slow releases T/2 + t_nand
       after gate_n falls and the excess drops out. The replica is trimmed in
       logic delay, and both gate inputs go through matched logic.
     - Rows ``gate_pulse_min_ui`` (≥ 0.39 UI) and ``gate_pulse_max_ui``
       (≤ 0.50 UI) on the lane at every corner. The signoff run on the
       extracted oscillator (c621b63) gives 0.403 to 0.478 UI with the
       trained codes, and both rows are met. The 0.42 UI target is missed at
       both fast corners (0.403 UI at ff_hot) and stays in
       ``signoff/pending`` as ``gate_pulse_target``.
   * - R2
     - A phase row of 0.40 to 0.60 UI accepts φ = 0.60, where a 0.86 UI bit
       keeps 5σ, and the spread of 0.03 to 0.06 UI within a corner was in
       neither the row nor the budget.
     - Breaks the BER row while the lane's own row passes.
     - Every first bit at every corner between 0.35 and 0.55 UI, which closes
       the one-bit budget (0.55 + 0.306 = 0.856 UI).
     - Rows ``sampling_phase_min`` (≥ 0.35 UI) and ``sampling_phase_max``
       (≤ 0.55 UI) on the lane at every corner. The signoff run on the
       extracted oscillator (c621b63) gives 0.408 to 0.541 UI over the five
       corners with no bit error.
   * - R3
     - The model built t_data from linear poles and a limiter (40 to 85 ps
       slower than limiting CML stages) and released the ring on gate_n
       rising, so a lane bit at 0.578 UI would sit at 0.553 UI in the model
       and pass the BER row.
     - Breaks the BER row, which only the model decides.
     - t_data from a transient crossing-to-crossing run of rx_la with its
       delay stage at the corner, and the release as the later of gate_n
       falling plus T/2 and gate_n rising.
     - Row ``phase_agreement``: the lane prints the model's least and
       greatest φ beside its own, and the larger difference must stay within
       0.025 UI at every corner. The signoff run on the extracted oscillator
       (c621b63) gives 0.002 to 0.022 UI,
       with the lane at a 20 ps largest step and the model's ring period
       taken from the gating run, where the ring carries the lane's loads
       (doc/model.rst).
   * - R4
     - An isolated-pulse bench of edge, oscillator, sampler and demux driven
       from one source has t_data = 0, so φ = 0.5 + L/UI and a correct design
       decides every 0.65 UI isolated bit wrong.
     - The pulse row fails by construction and the cover of finding 2 is
       lost.
     - rx_bias and rx_la with its delay stage are in the bench, driven at the
       LA input through 100 Ω with real edges, and the 0.65 UI width is
       defined there.
     - Bench ``pulse`` and row ``isolated_bits`` (0 errors) at every corner.
       The hand runs give 0 errors at all five corners, and ``make
       pulse-sweep`` decides 0.65 UI right at ss_hot and ss_cold
       (doc/recovery.rst).
   * - R5
     - Extra resistively loaded stages grow 7 to 17% at ss against about 40%
       for the gating latency L, so a slicer tap taken ahead of more such
       stages moves the corner mean to 0.54 to 0.56 UI before any spread.
     - Breaks the φ rows and the BER row at ss.
     - The option is dropped. A pfet-loaded delay stage inside rx_la between
       stages 1 and 2, inside the offset loop, adds t_data that follows MOS
       speed.
     - doc/recovery.rst tabulates L and t_data at the five corners from the
       lane. t_data/L is 1.00 to 1.25, not within the planned 10% at tt and
       the fast corners, because the delay stage grows only 12 to 18% at ss
       against 31 to 37% for L. φ still holds its rows, and the miss is
       listed as ``data_delay_tracking`` in ``signoff/pending``.

Review of the landed logic
--------------------------

After the oscillator was drawn, the logic and its cocotb bench were read
again with the slice model's tables, working cases by reading and arithmetic.
Five faults were found that the bench could not show. Each is repaired, and
each covering case fails on the logic before the repair and passes after it
(``make logic``, 16 cases).

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Tracking took half a step once, from two 1024-cycle counts that each
       carry a count of capture error, and used it at every code. With
       625 MHz midway between two codes, half could read 15 while each code
       sat 15.5 from the target, so the code stepped up and down every
       2048-cycle window at constant temperature.
     - Adds a step of ring error and a DAC transient every window.
     - The tracking band is half a step plus the capture error. It is set
       from the two long counts of the search plus 3 counts, and taken
       again after every tracking step from the windows either side of it,
       because the step narrows from the bottom of the table to the top.
     - Cases ``mid_step`` (625 MHz midway between codes 70 and 71, 20
       windows, at most one code change, within ±0.5%) and ``low_end``
       (the widest steps, at code 2, then cooled to code 0 with
       ``range_low`` set). Before the repair both codes alternated every
       window.
   * - L2
     - A tracking window that began before an idle of 5 µs ended after the
       wake with a clk4 count taken across the demux reset, and ``lost`` was
       set and held.
     - A false loss flag after every short idle.
     - ``lost`` is judged only on a window that TRACK held from its start.
     - Case ``short_idle`` (5 µs of idle in TRACK, then a wake, ``lost``
       low). Case ``lost_flag`` (clk4 2% off while gated) still sets it.
   * - L3
     - Under ``dac_override`` at the trained code + 3 the tracking ring read
       1.9% fast every window, the unapplied tracked code walked to 0 and set
       ``range_low``, and the ring landed 16 to 18% slow on release.
     - Loses the link when the override is released.
     - Tracking holds while the override is set, and a window counts only if
       the override stayed clear through it.
     - Case ``dac_override`` (1 ms at the trained code + 3, then release,
       code back within one step, no range flag). Before the repair the code
       came back 27 codes low.
   * - L4
     - ``word_rst_n`` and ``trk_rst_n`` were decodes of ``demux_rst`` and
       ``pdr``, so the word and tracking domains left reset on the ref_clk
       edge that also starts the dividers and the tracking ring, a recovery
       that timing analysis cannot see.
     - A missed recovery shifts the gearbox's writes onto the edge that
       reads them.
     - Both are ref_clk flops that assert with ``demux_rst`` and ``pdr`` and
       release one ref_clk cycle ahead of them, while the clocks are still
       stopped, so their release is a true false path.
     - Case ``reset_order`` (every release one cycle ahead, no late
       assertion), the reset test (``make reset``) and every other case. The
       flow's constraints take the release of ``word_rst_n`` and
       ``trk_rst_n`` into the clk4, clk10 and trk domains as a false path, and
       rows ``slack_setup`` and ``slack_hold`` time the rest
       (doc/logic.rst, Constraints).
   * - L5
     - The CTLE sweep raised ``none`` and ``done`` on the same clk10 edge and
       they crossed as one two-flop bus, so on a silent line ``done`` could be
       taken without ``none`` and the slice trained on code 0. ``sweep`` was
       a decode of the state when it crossed, and ``ctle_code`` showed the
       old kept code for one cycle at the entry to TRACK.
     - A silent line can pass as trained.
     - ``done`` rises two clk10 cycles after ``none`` and ``best`` settle,
       each crosses on its own synchroniser, ``sweep`` is registered in
       ref_clk before it crosses, and the port takes ``best`` in the cycle
       that loads it.
     - Cases ``cold`` and ``silent_line`` (``none`` and ``best`` steady two
       cycles before ``done``, no glitch of ``ctle_code``), and ``make
       synth``, which fails when a synchroniser's first flop is fed by
       logic. The skew of a two-flop bus cannot be shown in a zero-delay
       simulation, so the flow's constraints bound each path into the
       ``done`` and ``none`` synchronisers to 12 ns, inside the 24 ns by which
       ``done`` trails ``none`` at the fastest timed ring.

Review of the landed slice
--------------------------

With the oscillator drawn, the circuits and the link model were read again
with the figures of a clean-clone CI run and the rings' frequencies in the
model's block runs on the extraction. The logic's findings of the same
reading are L1 to L5 above. C1 to C6, M2 and M3 are repaired or recorded
here. M1 is open, with its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - rx_edge holds xp high and xn low in power-down, but the two nodes are
       joined through the input pair and the loads, and both restoring
       inverters fight the keepers (237 to 514 µA with pd high).
     - Power in IDLE.
     - Both nodes are held low, and each keeper's pull-down stands on a
       foot that pd opens. edge_modes gives 0.04 nA to 2.4 µA with pd high
       (schematic).
     - Command bench ``idle``, row off_current_ua (at most 50 µA): 0.049 µA
       at tt, 0.27 µA at ss_hot and 12.98 µA at ff_hot, and 356.95 µA at tt
       with the old rx_edge (doc/idle.rst).
   * - C2
     - The logic asserts ``offset_fast`` through WAKE, but rx_la has no such
       input and the lane does not route it.
     - The wake runs at the loop's normal time constant.
     - A pfet across 410 µm of each 450 µm loop strip, gated through an
       inverter inside rx_la, and the lane routes ``offset_fast``.
     - la_ac with ``offset_fast`` low and high at every corner (time
       constant 0.26 to 0.40 µs against 27 to 43 ns, schematic), and the
       model's wake run, which raises ``offset_fast`` at the release.
   * - C3
     - The ring runs loaded ck with 35 fF and dly with 4 fF, and the gating
       run, with the sampler, the demux and rx_edge on the ring, gave
       free-running periods 0.29 to 0.52% longer, so the frequency rows
       seemed to describe a lighter ring.
     - Up to 0.5% of ring error unaccounted near the ff_cold code.
     - Every ring run loads ck with rx_sampler and the demux's clock buffer
       (``rx_demux_clock``, a subcircuit of rx_demux's schematic) as
       transistors. The loads were not the cause of the 0.3%: as
       transistors they move the ring by +0.008 to +0.10% against the 35 fF,
       and the gating run's 25 ps ceiling slows the ring by 0.26% against
       the ring run's 7 ps (1626.1 against 1621.9 ps at code 40, tt, drawing
       of 2ae7157, and 1626.1 ps in the gating run). The demux's flops (0.001%) and rx_edge
       on the static dly (0.003%) are left out of the ring runs, at 2 and
       1.3 times their run time (doc/failures.rst, Loaded ring 0.3% slow in
       the gating run).
     - Rows ``osc_tuned`` (rx_osc) and ``freq_acquired`` (lumir) on the
       loaded ring, every corner.
   * - C4
     - The drawn ring spans 458.8 to 840.9 MHz at tt (0.73 to 1.35 of
       625 MHz) against the specification's 0.6 to 1.4. A fit of
       f = 1/(2(t0 + a/I)) gives a fixed delay of about 415 ps of the half
       period, where about 295 ps would reach 375 to 875 MHz.
     - The DAC cannot pull a ring 40% off back to 625 MHz.
     - Three attempts to cut the ring's fixed delay, each recorded in
       doc/failures.rst with its figures.
     - Rows ``dac_span_low`` and ``dac_span_high`` (rx_osc, tt), with f(0)
       and f(127) printed at every corner.
   * - C5
     - The DAC's carries at 31 to 32 and 63 to 64 switch many units at once
       and had never seen mismatch.
     - A carry step beyond 0.9%, or a falling step, at a corner's code.
     - Every DAC device carries ``mult`` beside ``m``, so a group of units
       draws its own units' mismatch, and the nfet gain units and the
       reference take L = 8 µm (doc/failures.rst, DAC carries under
       mismatch).
     - Command bench ``dac_mismatch`` over 10 seeds at tt, rows
       ``dac_least_step`` and ``dac_largest_step``.
   * - C6
     - On the extraction the tracking ring ran 0.937 of the gated ring at
       code 0 and 0.998 at code 127 at tt. TRACK holds trk at its target, so
       the slope of the ratio turns the codes that the temperature moves
       into frequency error, about 1% at tt after a training at 105 °C.
     - The gated ring leaves the ±0.5% that the BER budget assumes.
     - The tracking ring's band is drawn as a copy of the gated ring's,
       track for track, with ck loaded by copies of the sampler's and the
       demux's clock inputs (doc/failures.rst, Tracking ring up to 6% slow
       against the gated ring). The model's TRACK follows both extracted
       rings across -40 to 105 °C.
     - Row ``ratio_spread`` (rx_osc, trk/ring over codes 16 to 119, every
       corner), row ``tracking_error`` (lumir, every corner) and the layout
       test that compares the two bands shape for shape.
   * - M1
     - The model decides a lost clock on the jitter-free release gap, so
       DJ, RJ and SJ never remove one, and the estimate prints 1e-40 where
       the gap's tail is about 1e-10 to 1e-14.
     - An optimistic BER estimate.
     - The gap's tail is in every run's margin with the right margin's
       jitter terms, and a lost clock counts as the four bits of its word.
       The gating run takes the least gap as the clock-to-q time less the
       least ck high time beyond the gap, within the bracket of isolated
       bits of 0.60, 0.55, 0.64 and 0.635 UI, and rx_sampler's faster
       output stage lowers it (Link model, Lost clock). Open: bench model
       meets the row at tt, ss_cold, ff_cold and ff_hot and misses it at
       ss_hot (10^-11.13 by hand on 28d140b).
     - Row ``ber_long``, in ``signoff/pending`` as
       ``lumir:spec:ber_long``.
   * - M2
     - The wake run starts from the nulled offset (10 mV) rather than the
       un-nulled one (about 46 mV).
     - The wake row misses the loop's settling.
     - The wake run starts from the specification's 10 mV over the loop's
       residual ratio at the corner, with rx_ctle in the run and each
       powered-down block on its own supply. The slice's offset decays to
       what the loop leaves, 22.7 mV at tt, since the offset pair's range
       stops the correction at about 23 mV (``offset_loop_range`` in
       ``signoff/pending``). The BER table runs to 120 mV.
     - Row ``wake`` (8.1 word clocks at tt, 29.1 at ss_cold). With the start
       at 2000 mV and the normal time constant in a copy of the tt table,
       the training gave 81.1 word clocks.
   * - M3
     - The eye-width comparison allows 20%, so a model eye of 1.0 UI against
       the lane's 0.905 to 0.944 UI passes at every corner.
     - An optimistic model passes.
     - A project row on the difference in UI beside the specification's
       row in percent. tests/test_lane.py shows a model eye of 1.0 UI
       against a lane eye of 0.92 UI passing the 20% and failing the
       0.04 UI.
     - Row ``eye_width_difference`` (lumir, lane bench, every corner, at
       most 0.04 UI).

Review of the landed repairs
----------------------------

The repairs above were read again with the figures of a clean-clone CI run
of 3745d3c, lane runs with edges moved early and offset bench runs at
ss_cold with mismatch. The one binding row then missed (``ber_long`` at
ss_hot) rested on the model's rule for a lost clock, the lane read its words
where they change, and four circuit faults had no row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The gating run counted an isolated bit as clocked only when its ck
       pulse lasted the full bits' clock-to-q time, and counted a stale bit
       and a slipped demux alike. The threshold sat in a 75 ps bracket
       between the isolated bits of 0.635 and 0.64 UI at ss_hot.
     - The estimate rests on an unmeasured threshold.
     - Each isolated bit is judged by the words that the demux delivers for
       it, at the gearbox's capture edge, and by whether clk4 and clk10 kept
       count. A stale bit costs one error and a slip its word. A second run
       grades isolated bits 0.003 UI apart through both thresholds, and the
       run fails when a bracket is wider than 15 ps (doc/model.rst, Lost
       clock). Judged so, the threshold rose (95.2 ps at ss_hot), because
       the demux lost runts that the sampler decided. The demux's clock
       buffer and divider now count them, and rx_edge's gate path falls as
       soon after a rising edge as after a falling one, which gave runs of
       ones back 30 ps of gap (doc/failures.rst, Runt ck lost by the demux's
       clock buffer). Open: ``ber_long`` misses at ss_hot by 0.05 decade.
     - Rows ``ber_long`` (in ``signoff/pending`` at ss_hot) and
       ``slip_rate`` at every corner, and bench ``model``'s thresholds,
       brackets, stale and slip counts.
   * - F2
     - The offset loop's range stopped at 18.8 to 29.2 mV against a raw
       chain offset of σ ≈ 17.5 mV, so 2.5 to 9.9% of parts kept more than
       10 mV, and the ten tt samples gave \|mean\| + 3σ of 11.3 mV.
     - Breaks the specification's offset budget on a share of parts.
     - The raw offset is cut at its source (rx_ctle's tails as one device
       of 12 fingers each, loads four times as wide at the same
       resistance), and the loop gets twice the gain and range (the offset
       pair twice as wide on five tail units of its own). The raw σ falls
       to 6.1 mV, and 4σ is nulled to 3.2 to 3.7 mV (doc/frontend.rst,
       Offset loop).
     - Rows ``chain_offset_3sigma`` (ten samples at tt) and
       ``offset_left_mv`` (the wake run from 4σ, every corner).
   * - F3
     - rx_dac ran on pdr, so in IDLE its nstv output fed 29 to 50 µA into
       the diode of the gated ring that IDLE had stopped, and the idle bench
       left it out.
     - Breaks the IDLE current budget unseen.
     - A switch at the nstv diode's drain, driven from the slice's pd,
       leaves the output no sink in IDLE, and the nstt diode carries the
       same switch on the tracking ring's own enable, so the two outputs
       stay matched. nstv settles within 1 mV in 192 ns at tt and 271 ns at
       ss_cold after the wake (doc/osc.rst, doc/idle.rst).
     - Row ``off_current_ua`` counts the current into nstv at every corner
       (bench ``idle``), and row ``ratio_spread`` (rx_osc).
   * - F4
     - The extracted ring reached 641.4 MHz at code 127 at ss_hot, 2.6%
       above 625 MHz, and no run had put mismatch on it.
     - A slow part may not train.
     - None yet. ``make osc-headroom`` runs the ring at code 127 at ss_hot
       over ten fixed seeds: seed 6 gives 619.5 MHz, 0.88% short of
       625 MHz (doc/osc.rst). The span's fourth attempt is the repair.
     - ``make osc-headroom``, and ``osc_headroom`` in ``signoff/pending``.
   * - F5
     - rx_edge's slicer thresholds lay about 160 mV apart at the mid tap at
       ss_cold under mismatch, and with seed 10 d never fell on the ramp. A
       missed edge loses a clock.
     - The clock path sets the slice's sensitivity at ss_cold.
     - The keepers draw their strength from a replica of the restoring
       inverters' trip point, so they follow the inverters over the
       corners, and the offset bench runs a mismatch sample of its own at
       every corner (doc/la_edge.rst).
     - Row ``slicer_threshold_mv`` at every corner, at most half the least
       mid-tap swing at the sensitivity budget's least input, and
       ``make offset-seeds CORNER=ss_cold``.
   * - B1
     - The lane read each word midway between clk4's rising edges, which
       is clk4's fall, where q changes. With the edge that ends each run of
       7 moved 0.31 UI early at ss_hot it counted one error that the
       gearbox would not see.
     - A false error, and the gearbox's timing was never measured.
     - Words are read at clk4's rise less the gearbox flop's setup from the
       flow's slow Liberty (0.2675 ns), and the lane prints the skew of q's
       changes about clk4's nearest fall (doc/recovery.rst, Words at the
       gearbox).
     - Row ``word_skew_ns`` at every corner, at most the 0.5 ns that the
       flow's input delay on q assumes.
