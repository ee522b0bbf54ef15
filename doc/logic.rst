Training and tracking logic
===========================

The logic sets the gated ring's DAC code and the CTLE code, tracks the ring
against the reference while the slice runs and while it idles, and keeps both
codes through idle. It is synthesisable SystemVerilog under ``rtl/``, one
module a file, and runs mostly on ref_clk.

.. list-table::
   :header-rows: 1

   * - Module
     - Clock
     - Contents
   * - lumir_top
     - all
     - ports, resets, counters, crossings, output registers
   * - lumir_seq
     - ref_clk
     - sequencer with a time-out on every waiting state
   * - lumir_acq
     - ref_clk
     - window meter, binary search, nearest-code choice, tracking target and tracking
   * - lumir_ctle_sel
     - clk10
     - CTLE sweep and choice
   * - lumir_prbs7
     - clk10
     - PRBS7 generator, self-synchronising checker, error count, clean-run flag
   * - lumir_gearbox
     - clk4, clk10
     - 4-bit words to 10-bit words
   * - lumir_regs
     - ref_clk
     - register block
   * - lumir_sync
     - any
     - two-flop synchroniser
   * - lumir_snapshot
     - ref_clk and one other
     - count capture by request and acknowledge

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - Slice
     - Leaves when
   * - RESET
     - 0
     - pd, pdr and the demux reset asserted
     - enable and start are written
   * - BIAS
     - 1
     - pd and pdr released, demux held in reset for 321 cycles (5.1 µs) after pd
     - a 64-cycle window counts clk4, else FAIL at the BIAS limit
   * - ACQUIRE
     - 2
     - gate_en low, the ring runs free
     - the search ends in range (FAIL when the final window is more than 12 counts, 0.47%, off or at the ACQUIRE limit)
   * - EQUALISE
     - 3
     - gate_en high, the sweep drives the CTLE code
     - the sweep ends with a passing code (FAIL when none passed or at the EQUALISE limit)
   * - TRACK
     - 4
     - gate_en high, tracking on
     - idle is set
   * - IDLE
     - 5
     - pd and the demux reset asserted, bias, DAC and tracking ring on, tracking on
     - idle is cleared
   * - WAKE
     - 6
     - pd released, offset_fast asserted, tracking on
     - eight error-free words in a row, else FAIL at the WAKE limit
   * - FAIL
     - 7
     - pd, pdr and the demux reset asserted
     - start is written, or enable is cleared

Writing start restarts a cold training from any state, and clearing enable
returns to RESET. A failure sets ``timeout`` and records the state that failed
in ``failed_state``. The codes are never cleared outside reset, so they stay
through IDLE, FAIL and RESET. The probe of BIAS ends any tracking window still
running from an earlier training, because BIAS would otherwise wait for it.

Acquisition
-----------

Acquisition is a 7-step binary search on the free-running ring. Each trial
counts clk4 against ref_clk, steps 1 to 5 over 256 cycles and steps 6 and 7
over 1024 cycles, and keeps the trial code when the count is at or below the
count of 625 MHz (640 or 2560). The search ends on the floor code c, and the
choice is whichever of c and c + 1 is nearer to 2560 in a 1024-cycle window.
The two long trials are kept, and c or c + 1 is measured again over 1024
cycles when its only count is from a short window, so the choice never rests
on a short count. The plan's budget of one such extra window holds, because
at most one of the pair lacks a long count.

A final 1024-cycle window at the chosen code counts clk4 and trk together.
It must lie within 12 counts of 2560 (0.47%), or the sequencer stops in FAIL.
A ring midway across a step of 0.9%, the widest that the DAC may have near
the code it trains at, is 11.5 counts off and reads 11 or 12 by the window's
phase, so a limit of 11 counts failed it half the time. The DAC's widest
steps on the extracted ring lie below the window of codes 16 to 119 (0.94,
0.92 and 0.91% from codes 0, 1 and 2 in the final tt table), and the logic
bench's ``low_end`` case, with 625 MHz midway between codes 1 and 2,
stopped in FAIL on an extracted tt table with 11 counts. With 12 it passes.
The tracking target for 2048-cycle windows is the trk count times 5120 over
the clk4 count of that window, divided and rounded in 29 cycles, so the
acquisition error does not stay in the target. The first tracking band is the
difference of the long counts of c + 1 and c plus 3 counts, or 16 counts when
c is the top code.

Tracking
--------

Tracking counts trk in 2048-cycle windows in TRACK, IDLE and WAKE. A count
more than the band above the target steps the DAC down one code, and one more
than the band below it steps the DAC up. A step asked for beyond code 0 or
127 sets ``range_low`` or ``range_high`` instead, and the flag clears at the
next window that asks for no such step. The words never enter tracking. The
window's band is registered on the cycle its count arrives and the window is
judged on the next one, so the band's arithmetic and the compare do not share
one ref_clk cycle at the slow corner.

The band is half a step plus the capture error. Each count of the handshake
is within one count of the true one, so the counts of two codes either side of
625 MHz can read up to two counts further apart than their step. With a band
of exactly half a step, a ring near mid-step finds both codes outside it and
steps up and down every window. We therefore keep the band at least half a
step and one count:

- The search gives the first band, the step from two 1024-cycle counts plus 3
  counts. That step is half a step of a 2048-cycle window and carries up to
  two counts of error.
- After every tracking step the band is taken again from the window before and
  the window after the step, as half their difference, rounded up, plus 2
  counts. The step narrows along the table (0.86% from code 0 to 1 and 0.46%
  from 126 to 127 in the tt table), so a band from one code does not serve at
  another. A step asked for beyond the range moves no code and takes no band.

A code can therefore rest up to the band from the target, half a step and at
most 3 counts (0.06%) beyond it.

A window counts only if ``dac_override`` stayed clear through it. Under the
override the port does not carry the tracked code, so the tracked code, the
band and the range flags hold, and FREQ_COUNT still shows the counts. In TRACK
the same window also counts clk4, and a count more than 51 from 5120 (1%) sets
``lost``, which stays set until the next start and changes nothing else.
``lost`` is judged only on a window that TRACK held from its start, because an
idle inside a window resets the clk4 counter and leaves a count of no meaning.

Equalisation
------------

The sweep runs on clk10. Each CTLE code settles for 64 words and is then
checked for 256 words, and a code passes when the checker flags none of them.
The choice is the centre of the longest run of passing codes, the lower middle
for a run of even length and the lower run when two are equally long. The
choice and ``none`` (no code passed) are set two clk10 cycles before ``done``
rises, and the CTLE port takes the chosen code in the first cycle of TRACK,
so it moves from the last sweep code to the chosen one in a single step. The
checker counts a word as an error when it breaks the recurrence of
x^7 + x^6 + 1 or when it and the seven bits before it are all zero, so a
silent line never passes.

Clocks and crossings
--------------------

.. list-table::
   :header-rows: 1

   * - Clock
     - Source
     - Logic on it
     - Reset
   * - ref_clk
     - chip reference, 62.5 MHz
     - sequencer, search, tracking, registers
     - rst_n, asserted at once and released through two flops
   * - clk4
     - ring / 4
     - gearbox write, clk4 counter
     - word_rst_n
   * - clk10
     - ring / 10
     - gearbox read, checker, sweep
     - word_rst_n
   * - trk
     - tracking ring / 4
     - trk counter
     - trk_rst_n

word_rst_n and trk_rst_n are ref_clk flops. They assert on the edge that
asserts demux_rst and pdr and release one ref_clk cycle before demux_rst and
pdr fall. The word and tracking domains leave reset while clk4, clk10 and trk
are still stopped, so the release of both resets can be timed as a false path.

clk4 and clk10 come from the demux's shared divide by 2 and rise together
every 20 bits, so the gearbox is a synchronous transfer. Its 40-bit buffer is
read two halves behind the writer, which leaves 8 ck periods after the last
bit of a half is written and 22 before it is overwritten.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Scheme
   * - clk4 and trk counts to ref_clk
     - Request and acknowledge toggles with two-flop synchronisers. A capture is
       read only after its own acknowledge, and an acknowledge that takes more
       than 32 cycles marks the clock dead for that window.
   * - PRBS error count to ref_clk
     - the same handshake, repeated without pause
   * - sweep start to clk10
     - registered in ref_clk (sweep_ref), because it is a decode of the state,
       then a two-flop synchroniser
   * - sweep done, no passing code, clean run to ref_clk
     - A two-flop synchroniser each. done rises two clk10 cycles after none and
       the chosen code settle, because one clk10 period can be shorter than a
       ref_clk period. done therefore never crosses ahead of none. The chosen
       code and the pass map are taken once done has crossed.
   * - sweep code to ref_clk (CTLE port in EQUALISE)
     - two-flop bus, which changes once in 320 words
   * - error-count clear to clk10
     - toggle through a two-flop synchroniser

Every output to the slice is a ref_clk flop, so no control or reset glitches.

.. list-table::
   :header-rows: 1

   * - First stage
     - Launched by
     - Capturing clock
   * - reset_sync.meta
     - constant 1 (rst_n as reset)
     - ref_clk
   * - sweep_sync.meta
     - sweep_ref
     - clk10
   * - clear_meta.meta
     - clear_toggle
     - clk10
   * - done_sync.meta, none_sync.meta, clean_sync.meta
     - ctle_sel.done, ctle_sel.none, prbs.clean_run
     - ref_clk
   * - code_sync.meta[2:0]
     - ctle_sel.code
     - ref_clk
   * - clk4_snapshot.req_meta, trk_snapshot.req_meta, error_snapshot.req_meta
     - req_toggle of the same instance
     - clk4, trk, clk10
   * - clk4_snapshot.ack_meta, trk_snapshot.ack_meta, error_snapshot.ack_meta
     - ack_toggle of the same instance
     - ref_clk

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Function
   * - ref_clk, rst_n
     - 1
     - in
     - reference clock, chip reset (low)
   * - q
     - 4
     - in
     - demux word on clk4, q[0] first
   * - clk4, clk10, trk
     - 1
     - in
     - recovered clocks and the divided tracking ring
   * - dac_code, ctle_code
     - 7, 3
     - out
     - codes to rx_dac and rx_ctle
   * - pd, pdr
     - 1
     - out
     - front-end power-down, bias, DAC and tracking-ring power-down
   * - gate_en, demux_rst, offset_fast
     - 1
     - out
     - gating enable, demux reset, fast LA offset loop during WAKE
   * - rx_word, pattern
     - 10
     - out
     - received word and PRBS7 pattern on clk10, bit 0 first
   * - reg_addr, reg_wdata, reg_we, reg_rdata
     - 3, 48, 1, 48
     - in, out
     - register port on ref_clk, read data combinational
   * - state, trained, timeout, lost, range_low, range_high
     - 3, 1, 1, 1, 1, 1
     - out
     - status

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
   * - 0x0
     - CTRL
     - 0 enable, 1 start (reads 0), 2 idle, 3 dac_override (tracking holds),
       4 ctle_override, 5 gate_en_override (holds gate_en low, so the ring runs
       free)
   * - 0x1
     - STATUS
     - 2:0 state, 3 trained, 4 timeout, 5 lost, 8:6 failed_state, 9 range_low,
       10 range_high (read only)
   * - 0x2
     - DAC
     - 6:0 code (read only), 14:8 override value
   * - 0x3
     - CTLE
     - 2:0 code (read only), 6:4 override value, 15:8 pass map of the last
       sweep (read only)
   * - 0x4
     - PRBS_ERRORS
     - 15:0 errored words, saturating, cleared by a write. The demux reset also
       clears it, so the count starts again at each training and each wake.
   * - 0x5
     - TRAIN_TIME
     - 23:0 ref_clk cycles from start to TRACK
   * - 0x6
     - FREQ_COUNT
     - 15:0 last clk4 count of a window that TRACK held, 31:16 last trk count,
       47:32 tracking target
   * - 0x7
     - TIMEOUTS
     - limits of BIAS 11:0, ACQUIRE 23:12, EQUALISE 35:24 and WAKE 47:36, in
       units of 16 ref_clk cycles, with reset values 64, 512, 384 and 16 (16.4,
       131, 98 and 4.1 µs)

Synthesis
---------

``make synth`` runs yosys (``read_slang``, ``synth``, then ``dfflibmap`` and
``abc`` on the kit's sky130_fd_sc_hd tt library) and fails on any latch,
before or after mapping. It also fails when the first flop of a synchroniser
(a net named ``*.meta``, ``*.req_meta`` or ``*.ack_meta``) takes its D from
anything other than a flop or a constant in the flat generic netlist, and it
prints the number of such flops.

With yosys 0.69 the logic maps to 4030 cells (39659 µm², 771 flip-flops, no
latch) with 15 synchroniser flops, each fed by a flop or a constant. The flow
below places, routes and times it.

Flow
----

``make flow`` (``python -m lumir.flow``, the bench ``flow`` in signoff) takes
``rtl/`` through the stock OpenROAD-flow-scripts on sky130hd with
``flow/run.sh``, from synthesis with ``read_slang`` to the routed database,
and stops there. ``flow/timing.tcl`` then extracts that database in OpenROAD
with OpenRCX and the platform's rules, as the flow's final stage does, and
times it with the constraints of ``flow/constraints.sdc``. Fill, the GDS, its
merge and the final stage's reports are not made. Every run starts from an
empty folder. The flow runs in two parts, up to the clock tree and then
routing, and each takes ``NUM_CORES`` threads when it is set, else the cores
that other jobs leave idle, read from ``/proc/stat`` over one second before
the part starts: at least one, and at least half the cores for routing.
Under signoff the flow is among the last jobs to start, and in a clean-clone
CI run of df086ca its routing found no idle core, ran on one thread and
ended 11 minutes after the other jobs. Idle threads wait passively
(``OMP_WAIT_POLICY=PASSIVE``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - setup_slack_ns, hold_slack_ns
     - worst slack over the slow and fast corners at 833 MHz and the fast
       corner again at 1043 MHz, with the 5% derate, recovery and removal
       included
   * - route_violations
     - violations after the detailed router's last iteration, which its DRC report must list as well
   * - cell_count, area_um2
     - placed cells and their area, fill and well taps left out

The bench stops with an error when a pattern in the constraints matches no
cell or pin, when the extraction leaves a driver with a load without
parasitics, or when a line of the reports it reads can't be parsed.

The settings that differ from the platform's are these:

- The slow corner is ss_100C_1v60 and the fast one ff_n40C_1v95. The flow
  repairs both, setup to 0.2 ns and hold to 0.1 ns.
- Timing is repaired once the clock trees are built, with the constraints
  read again (``flow/post_cts.tcl``), so the trees' latency is in every
  budget.
- abc aims at 4.8 ns, and the kit's adder cells are not used. With them the
  16-bit clk4 and trk counters were ripple chains of half adders, 5.9 ns long
  at the slow corner.
- The core is placed at 25% utilisation with a placement density of 0.4, and
  lies 4 µm inside the die. At 35% and 0.5 the flow took 876 CPU seconds
  on 4 threads on a8e5c0a, and at 25% and 0.4 it took 735, with 1192
  violations after the router's first pass against 1445 and +0.617 ns of
  setup slack against +0.512. With the default 1 µm a port on met3 reached the
  via stack under the met4 stripe at the core's edge, and the router ended
  on two spacing faults that it could not move.
- The global router keeps 10% of met1 (the platform keeps 80% of every
  layer), so horizontal wiring goes to met3 and met1 is left to the pins
  (``flow/fastroute.tcl``).
- Pin access runs once, in the detailed router, with one access point a pin.
  The global route step's own pass is skipped (``flow/pre_global_route.tcl``).
- Antenna faults are repaired on the global routes with a 30% margin
  (``flow/post_global_route.tcl``), so the detailed router needs no second
  pass after its antenna check.
- The stages' metric reports are skipped.

Constraints
~~~~~~~~~~~

All four clocks enter on ports. A ck period of 1.2 ns (833 MHz) lies 1% above
the fastest ring that the search or tracking can visit, which is code 64 at
ff_cold (824 MHz), the search's first trial. The search goes above code 64
only where code 64 runs below 625 MHz, and there code 127 gives at most
650 MHz (ss_hot). Tracking keeps the ring near 625 MHz.

A dac_override code above 64 can run the ring faster, up to 1043 MHz at code
127 at ff_cold (Gated oscillator and bias, Margins with the extracted
oscillator). The bench therefore times the fast corner a second time with a ck
period of 0.959 ns. The ss rings stay below 660 MHz at any code. The typical
corner, whose code 127 gives 841 MHz, is not timed.

.. list-table::
   :header-rows: 1

   * - Clock
     - Period (ns)
     - Reason
   * - ref_clk
     - 16
     - chip reference
   * - clk4
     - 4.8
     - four ck periods
   * - clk10
     - 12.0, high for 4.8
     - ten ck periods from the same divider as clk4, rising with it every 20 ck
   * - trk
     - 4.8
     - the tracking ring runs on the same DAC code as the gated ring, the search's trials included

q is launched on clk4's falling edge with 0.5 ns of skew either way. The
register port, the status and the slice controls have a quarter of ref_clk
outside, and rx_word and pattern a quarter of clk10. Every clock has 0.2 ns of
setup and 0.05 ns of hold uncertainty, and cells and nets are derated by 5%,
early and late.

.. list-table::
   :header-rows: 1

   * - Exception
     - Paths
     - Reason
   * - false path
     - from rst_n
     - asynchronous, reaches only the reset synchroniser's clear pins
   * - false path
     - into the first flop of reset_sync, sweep_sync, clear_meta, clean_sync
       and code_sync, and of the request and acknowledge of the three
       snapshots
     - a level from another clock, resolved by the second flop (reset_sync.meta
       has a constant D)
   * - max delay 12 ns without clock latency, no hold check
     - ctle_sel.done and ctle_sel.none into done_sync.meta and none_sync.meta
     - done rises two clk10 cycles after none, and the bound on each path
       keeps their skew well inside those cycles, so done never crosses
       ahead of none
   * - max delay 9.6 ns (8 ck) with clock latency
     - gearbox.buffer into gearbox.word
     - a half is read 8 ck after its last bit is written and 22 ck before it
       is written again, where STA alone would allow 2 ck. Hold keeps its
       default check.
   * - max delay 16 ns without clock latency, no hold check
     - the snapshots' held counts into ref_clk
     - read two flops after the acknowledge toggles
   * - max delay 16 ns without clock latency, no hold check
     - best and the pass map of the sweep into ref_clk
     - settled two clk10 cycles before done rises and read two (the map) or
       three (best) ref_clk edges after done_sync.meta takes done, so at
       least 56 ns after they settle
   * - false path
     - from word_rst_n into clk4 and clk10, from trk_rst_n into trk
     - released one ref_clk cycle before demux_rst and pdr start the clocks,
       so every register leaves reset with its clock stopped

The exceptions find their registers and pins by name patterns, and the
constraints stop with an error when a pattern matches nothing in the flat
netlist, whether at synthesis, after the clock trees or in the bench. The
held counts (``hold`` in lumir_snapshot) are named ``value`` after
synthesis.

Figures
~~~~~~~

The bench ``flow`` in the clean-clone CI run of df086ca (signoff, ORFS and
OpenROAD 26Q2 as installed, yosys 0.69, routing on one thread) gave the
figures below, and the paths are read from its ``timing.rpt``. The CI run
of 61af4b8 (routing on 4 threads) and the same settings on 4 threads by hand
(``flow/run.sh``) gave the same five figures. On a8e5c0a, at 35%
utilisation, the CI run of 70fde0d had given 5113 cells, +0.512 ns of setup
slack at slow (q[0] to gearbox.buffer[8], clk4) and +0.101 ns of hold slack
at fast.

On 637d257, whose acquisition takes 12 counts in its final window, the
clean-clone CI run gave 5057 cells and 50330 µm², +0.589 ns of setup slack
at slow, +0.081 ns of hold slack at fast and no route violation. Its paths
were not read again, and the tables below are those of df086ca.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells, area
     - 5168 cells, 51158 µm²
   * - Worst setup slack
     - +0.617 ns at slow, clk4_cycles[0] to clk4_cycles[15] (clk4)
   * - Worst hold slack
     - +0.113 ns at fast, removal of pdr from reset_sync.q (ref_clk)
   * - Route violations
     - 0

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow, 833 MHz
     - +0.617
     - +0.505
   * - fast, 833 MHz
     - +1.519
     - +0.113
   * - fast, 1043 MHz
     - +1.037 (q[0] to gearbox.buffer[28], clk4)
     - +0.113

The worst setup path is now the 16-bit clk4 cycle counter, and the worst trk
path is the same counter on trk (+0.682 ns). The tracking step's decision,
the worst path before a8e5c0a, is judged a cycle after its count and is no
longer among the worst of its group. The worst bounded path, from the clk4
snapshot to its ref_clk count, has +5.26 ns of slack under its 16 ns bound
at slow, and the path from ``none`` to its synchroniser +11.66 ns under its
12 ns bound at fast. The report was read for these paths only.

CPU time
~~~~~~~~

Under signoff in clean-clone CI runs the bench took 14.0 CPU minutes (the
steps' own CPU time) on 70fde0d at 35% utilisation, on one thread, routing
alone after the other jobs; 15.2 on df086ca at 25%, on one thread while
other jobs ran; and 14.8 on 61af4b8 at 25%, routing on 4 threads. By hand on
4 threads at 25% it took 12.3. On 0efef5b it had taken 18.0 CPU minutes
(user and system time of its children) on 3 cores and 16.8 on 2, in 9.3 and
9.9 minutes. With the settings of 81db07d it
had taken 35 to 41. The table gives the runs that led to the present
settings, all on 3 cores while other simulations loaded the machine to a load
average of 2 to 16, which alone moved the time of a step by up to 40%.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU (min)
     - Result
   * - settings of 81db07d, present constraints
     - above 41, stopped
     - 13.2 up to the end of global routing, of which 6.8 in pin access,
       then 7.6 in pin access again and 20.1 in five routing iterations,
       which left two spacing faults between reg_wdata[25] and the PDN that
       stubborn-tile iterations could not clear
   * - routed database timed directly, 4 µm margin, met1 kept for pins, one
       pin access pass with one access point
     - 21.0
     - +0.016 ns (the gearbox at 2 ck), a stubborn-tile iteration (3.4) and an
       antenna repair with a second pin access and routing pass (3.4)
   * - the same with antenna margin on the global routes and the gearbox bound
     - 18.4
     - +0.257 ns, five routing iterations, no second pass
   * - the same at 50% utilisation and density 0.6
     - 19.4
     - +0.137 ns, no faster routing
   * - present settings with a one-site pad in both placements
     - 14.9
     - -0.050 ns in lumir_acq, rejected
   * - present settings with a one-site pad in detailed placement
     - 19.6
     - +0.002 ns, a stubborn-tile iteration and an antenna pass, rejected

Runs of single steps on the same databases showed where the time goes:

- Pin access alone took 7.1 CPU minutes with the router's default of three
  access points a pin and 1.7 with one.
- The first routing iteration on the same placement took 4.9 CPU minutes
  with 2495 violations at the platform's met1 adjustment of 0.2, 3.9 with
  1870 at 0.5, 3.6 with 1386 at 0.8 and 3.2 with 1207 at 0.9.
- The stages after routing (fill, the final report with OpenRCX, the images
  and the GDS merge) took 0.9 CPU minutes. Their SPEF was the same, line for
  line, as the one ``flow/timing.tcl`` writes, and both gave the same
  timing.
- Pin access and three routing iterations gave the same violation counts on
  2 and 3 threads and took 6.6 CPU minutes on 3 and 8.2 on 2, the latter
  under a heavier load, so the thread count was not seen to change the CPU
  time.

Of the present 17 to 18 CPU minutes, detailed routing takes about 10 (2.5 of
pin access, four iterations of 1.5 to 2), global routing with its repair 2.8,
placement 2.5, the clock trees 0.8, synthesis and floorplan 1 and the timing
of the routed database 0.7.

Testbench
---------

The testbench closes the logic around the slice model (``lumir.model.slice``)
in cocotb on Icarus. A Verilog top (``lumir/logic/slice_bench.sv``) makes
ref_clk, the gated ring's clk4 and clk10 (rising together every 20 bits from
the demux reset) and trk, and sends PRBS7 on q. Python sets the periods from
``Slice.ring_hz`` and ``Slice.track_hz`` at the DAC code on the port and the
bench's temperature, and the flip probability of every bit from
``Slice.bit_error_probability`` at the CTLE code on the port, the ring
frequency and the time since pd fell. The flips are drawn from a fixed-seed
xorshift generator. The words are zero and the clocks stop while pd or the
demux reset is asserted, as the powered-down ring and demux give none.

In noise mode every bit flips with probability 0.5. Random slicer edges would
also hold the gated ring at random phases, so the testbench slows clk4 by a
factor drawn from 0 to 8% every microsecond (fixed seed). This is a stimulus
and not a figure of the slice. It lets a tracking loop that listened to the
gated ring show itself.

The model has one offset time constant for each mode, while the LA's loop runs
fast during WAKE and slow after it. The testbench therefore keeps the loop's
progress as an equivalent time on the fast constant and passes that to the
model.

The wake time runs from the ref_clk edge that takes the wake request to the
start of the first of eight words in a row with no flipped or silent bit, in
periods of clk10 at the code on the port. The cold training time runs from
the end of reset to the state TRACK.

Some checks read signals inside lumir_top: done, none and best of the sweep
on every clk10 edge, word_rst_n and trk_rst_n on every ref_clk edge, and the
synchronised clean run during a wake.

Every case runs in its own Icarus process and folder, limited by counts of
windows, steps and words. ``make logic`` (``python -m lumir.logic_bench``)
runs them all and prints ``failures`` (failed checks) and ``cases``, and it
exits non-zero only when a simulation can't run. ``make train`` runs the
training entry that the link model calls at each corner.

Results
~~~~~~~

Every figure below is from ``make logic`` on ``tests/cases/slice_tt.json``,
the link model's table at tt (schematic block runs and the model). The bench
has no corner of its own. It ran 16 cases with 125 checks and no failure, in
285 CPU seconds on Icarus 13.

.. list-table::
   :header-rows: 1

   * - Case
     - What it does
     - Result
   * - cold
     - cold training, then two windows in TRACK, registers and overrides
     - trained in 118.7 µs from the end of reset (TRAIN_TIME 7407 cycles), DAC
       code 50 at -0.027%, CTLE code 4 (pass map 11111100), target 5134 against
       5134.1, no errored word, gate_en low through ACQUIRE, done two clk10
       cycles after the result, ctle_code from 7 to 4 in one step
   * - positions
     - 625 MHz at k/16 of the step above code 50, k = 0 to 15
     - the nearer code at all 16, and at k = 8, where both are equally near,
       code 50; final errors from -0.285% to +0.249%
   * - range_top
     - f(127) = 620 MHz
     - FAIL with timeout and ACQUIRE recorded
   * - range_bottom
     - f(0) = 630 MHz
     - FAIL with timeout and ACQUIRE recorded
   * - wrong_step3
     - the ring counts 8% slow in step 3, then 8% fast
     - slow: the decision holds, code 50 at -0.027%. Fast: the decision flips
       and the final window at code 48 (-1.30%) ends in FAIL with ACQUIRE
       recorded
   * - silent_line
     - all-zero words from reset
     - no code passes the sweep, FAIL with timeout and EQUALISE recorded, done
       two clk10 cycles after none
   * - slicer_noise
     - 200 µs of random words and a disturbed clk4 in TRACK, then data, then
       noise into idle and a wake
     - 12006 errored words, the code stays at 50, and the wake takes 8.1 word clocks
   * - idle_drift
     - 2 ms of IDLE while f(code) rises 4%, then a wake
     - the code follows from 50 to 44 in idle, the wake takes 8.1 word clocks,
       and the CTLE code is kept
   * - wake_silent
     - the line falls silent during idle
     - the checker finds no clean run, FAIL with timeout and WAKE recorded, DAC
       code kept
   * - temperature
     - -40 to 105 °C while tracking, starting near the top of the range
     - trained at code 120 at -40 °C, within one code of the nearest while in
       range, no end flag until the range runs out, then code 127 with
       range_high set and the ring counted 1.78% slow there
   * - lost_flag
     - clk4 runs 2% fast in TRACK, then a start mid-window
     - lost set, code unchanged, and the start trains again to code 50
   * - mid_step
     - 625 MHz midway between codes 70 and 71, 20 windows at constant
       temperature
     - code 70 throughout, -0.242%, band 15 counts against trk counts 12 and
       13 from the target
   * - low_end
     - 625 MHz midway between codes 1 and 2 (step 0.92%) at 105 °C, 10 windows,
       then cooling to 27 °C
     - code 1 throughout the 10 windows (-0.460%, band 27 counts), within one
       code of the nearest while cooling, then code 0 with range_low set and
       the ring counted 2.60% fast there
   * - short_idle
     - 5 µs of idle inside a tracking window, then a wake
     - the window across the idle ends in TRACK and lost stays clear
   * - dac_override
     - 1 ms of dac_override at the trained code + 3, then release
     - the tracked code holds at 50, no range flag, lost clear
   * - reset_order
     - word_rst_n and trk_rst_n against demux_rst and pdr through a training,
       an idle and a restart
     - every release one cycle ahead (three of demux_rst, two of pdr), no late
       assertion

The wake is short because the table's bias settles in 95 ns, and at the
trained codes the estimate stays below 10^-38 for offsets up to 60 mV, so the
un-nulled 45.9 mV, which decays to 22.7 mV, leaves the words error-free. The
8.1 word clocks are the two ref_clk cycles from the register write to pd, the
95 ns of bias settling and the start of the next word. The demux starts one
ref_clk cycle after pd, inside the bias settling, so the wake is the same as
with the demux released on the edge of pd.

``make train`` gives DAC code 50, CTLE code 4, a cold training of 118.7 µs and
a wake of 8.1 word clocks on the same table. Its one check fails unless the
training reaches TRACK and the wake returns to it.

Checks shown to fail
~~~~~~~~~~~~~~~~~~~~

Each check below was run once on a patched copy of the RTL or a changed
scenario under ``build/``, and failed there. The first five rows used the RTL
of c334e22, before the band, the window rules, the reset flops and the
crossings were changed.

.. list-table::
   :header-rows: 1

   * - Check
     - Run that fails it
     - Failing line
   * - mid_step, at most one code change
     - RTL of c334e22
     - five code changes in 20 windows between 70 and 71, band 16 against
       counts 16 and 17 from the target
   * - low_end, at most one code change
     - RTL of c334e22
     - codes 2 2 2 1 2 1 2 1 2 1 2
   * - short_idle, lost still clear
     - RTL of c334e22
     - lost set by the window across the idle
   * - dac_override, code back within one step
     - RTL of c334e22
     - the tracked code walked from 73 to 43 under the override and sat at 46
       (-16.1%) three windows after release, lost set
   * - reset_order, releases a cycle ahead
     - RTL of c334e22
     - advances of 0 cycles for both resets
   * - cold and silent_line, done after none and best; cold, ctle_code at the entry to TRACK
     - RTL of c334e22
     - steady for 0 cycles; ctle_code 7 7 0 4 4
   * - make synth, synchroniser inputs
     - RTL of c334e22
     - sweep_sync.meta fed by the decode seq.sweep
   * - wake_silent, the checker found no clean run
     - checker without the all-zero rule
     - a clean run and a return to TRACK, while the testbench's own count saw none
   * - temperature, range runs out at 105 °C
     - tracking that stops at code 126
     - code 126, while the table alone gives -3.54% at code 127
   * - slicer_noise, code within one step through the noise
     - TRACK stepping on the clk4 count
     - worst step 6, which passes with a clk4 that the noise leaves alone
   * - train, trained and back in TRACK after the wake
     - table with f(127) = 620 MHz
     - FAIL, no wake

A two-flop bus that captures done without none cannot be shown in zero-delay
simulation. The cases show the order in which the word domain raises them,
and the crossing rests on the separate synchronisers named above.

Reset test
----------

``make reset`` (``python -m lumir.reset_test``) holds rst_n low for 8 cycles
with every clock running and every input low, releases it, and after 16
cycles reads every output bit of lumir_top and the read data at all eight
addresses.

``make reset`` reads 427 output bits and finds none unknown.
