Gated oscillator and bias
=========================

rx_bias
-------

A constant-gm core (K = 4, res_high_po source resistor) sets 25 µA in half-size
devices and copies 50 µA into two unit diodes (``nfet_01v8`` W = 4 µm,
L = 0.5 µm) whose gates are ``nbias_ctle`` and ``nbias_la``. A weak start-up
pull-up turns the mirror on while the core is off, and an lvt device releases it
once the core runs. The PMOS mirrors are ``pfet_01v8_lvt``, because the standard
pfet at L ≥ 0.35 µm has a threshold near 1 V and leaves no headroom.

``iref`` is VDD/2 across one 45 kΩ res_high_po, forced by a small amplifier.
A PMOS mirror copies half of the resistor current out, so ``iref`` is about
10 µA at tt and follows VDD/R. ``vcm`` is the 5/8 tap of an eight-unit
res_high_po ladder (about 360 kΩ) with 3.2 pF of MIM decoupling. ``pd`` high
opens the ladder, holds every mirror off and pulls both tail gates low.

Ring
----

The ring is x1 = NAND(gate_n, x3) and two stages, x1 -> x2 -> x3. Each stage
is an unstarved pfet that resets its ramp node high and an nfet leg (switch,
enable and four starving units) that discharges it with the DAC current. A
low-Vt inverter reads the ramp and a second inverter squares the edge, so every
stage inverts and x2 and x3 are sharp logic edges.

Only the falling ramp is starved. In one half period stage 2 ramps while
stage 3 resets, and in the other half the roles swap, so each half holds one
ramp and one reset and the two halves match. Because every ramp starts from a
full reset, a pulse shorter than a ramp dies in the stage that receives it.
With both edges starved, as in the first design, a ring with larger readers
settled at ff_hot and 15 µA in a third-harmonic mode (646 MHz, ramps swinging
only 0.6 to 1.3 V). The reset also removes any memory of where a gated ramp was
interrupted.

The reader is a low-Vt pair (pfet L = 0.35 µm). With standard devices the read
of a slow ramp took 200 ps at ss_cold, because the inverter has almost no
overdrive at its trip point at 1.71 V and -40 °C, and that alone put the
ss_cold 625 MHz code near the top of the range. The reader gates are about half
of the ramp capacitance, and the rest is three nfet units in inversion over the
whole ramp (VDD down to VDD/2).

ck is x1 through one inverter (pfet 8 µm, nfet 3 µm), so ck rises one gate
after the release. Three inverters skewed for the rising edge took 169 ps
from gate_n to ck at tt, most of the gating latency after the slicer. The
inverter loads x1 more, which lowers the frequency at a given code by a few
codes. On the schematic the codes nearest 625 MHz were 73 (tt), 108 (ss_hot),
101 (ss_cold), 50 (ff_cold) and 61 (ff_hot), from the lane's own rx_osc runs,
against 70, 101, 95, 48 and 58 before, and f(0) and f(127) were 373.6 and
842.0 MHz at tt (``lumir.pulse`` at tt). The drawn ring's figures are under
DAC range of the drawn oscillator.

The NAND has two inputs, and power-down breaks the loop in the stages
instead. ``en`` opens the ramp leg of stage 2 and a pfet holds r2 high, while an
nfet holds r3 low, so x1 settles high and ck low with no static current. r3
needs its own hold because the DAC pulls ``nstv`` low when ``pdr`` is high, and a
floating ramp left a reader conducting. Each stage carries the other stage's
devices tied off, so the two ramps see the same load.

The fixed part of the half period (NAND, the slow read, the reset and the fast
read) was about 300 ps at tt and 400 ps at the slow corners on the schematic,
so f rises as I^0.5 to I^0.7. The DAC makes up for it. On the extraction it
is 410 ps at tt, of which the wiring of x1, x2, x3, y2, y3 and s1 holds
126 ps, and the span falls short (doc/failures.rst, Span of 457.8 to 845.6 MHz
at tt).

The replica is the ring's two stages without the NAND. Its ramps have six
starving units against the ring's four, and one timing unit in stage 2 and
0.8 in stage 3 against one in each ring stage, on top of the same drawn
wiring (Layout, below). ``d`` drives the
reset and switch of stage 2 directly, and stage 3 ends at its reader, so
``dly`` is ``d`` inverted and delayed. The gate pulse is what must lie
between 0.42 and 0.48 UI, not the replica. gate_n falls from the slicer's
inverters, ahead of ``d``, and rises from ``dly`` through the phase splitter
and the PMOS stack of the gate, so the pulse is longer than ``d`` to ``dly``
by the gate's own delay. That delay grows at the slow corners. The NAND and
the squaring inverter that the replica leaves out are a trim in logic delay
that grows with it, where a trim in timing capacitance alone is a share of
the ramp and shrinks at the slow corners. A pulse below UI/2 releases a ring
that is on frequency or slow a half period after gate_n falls, so the gate's
delay on the release edge stays out of the sampling phase.

The tracking ring instantiates rx_ring with its gate tied high, loads ck with
MOS gates standing for the sampler and demux, and divides by 4 with two TSPC
toggles. It has its own starving line (``nstt``). In power-down its ck stops low,
which leaves the TSPC outputs floating, so both are held low. Before these holds
and the one on r3, rx_osc drew 189 µW at ff_hot with ``pd`` and ``pdr`` high. It
settles to 0.1 µW at tt and 24 µW at ff_hot (DC operating point), the
leakage of the low-Vt readers.

DAC
---

The DAC sets I(c) = u (88 + c mod 16) (13/11)^(c div 16), so the current grows
by the same ratio per code on average and the frequency steps come out nearly
the same in percent at every code. A linear DAC put the fast corners' 625 MHz
code at 17, where steps reached 1.66%.

- ``iref`` feeds 50 nfet units (W = 1 µm, L = 4 µm), which set u (0.2 µA at
  tt).
- The mantissa is 88 always-on units plus 1, 2, 4 and 8 units on code0 to
  code3. It sums into a pfet diode of 11 units.
- Three mirror stages then multiply by 13/11 (11 units plus 2 on code4),
  67/48 (48 units plus 19 on code5) and 39/20 (20 units plus 19 on code6). The
  last two ratios stand for (13/11)^2 and (13/11)^4 within 0.06%.
- The last stage has two outputs, one into ``nstv`` for the ring and replica
  and one into ``nstt`` for the tracking ring. Each output diode is four
  starving units with 1.7 pF of MOS decoupling, behind a switch of eight
  nfet units on its drain side.

With 88 always-on units the step at a carry, for example from 15 to 16, is one
LSB of the lower segment, so the DAC is monotonic with steps that only change by
13/11 from one segment to the next. The carries need the stage gains to better
than 0.15%. Every unit therefore has its own switch and its own cascode (nfet
W = 2 µm, L = 2 µm, pfet W = 4 µm, L = 2 µm) from two bias lines, so on and off
units always see the same drain voltage. Without the cascodes the carry into
code6 came out at 6.1% against 1.1% for its neighbours, because the diode
voltages move by up to 100 mV across a carry.

.. list-table:: DAC current into ``nstv`` (``benches/design/osc_dac.sp``, DC, all 128 codes)
   :header-rows: 1

   * - Corner
     - I(0), µA
     - I(127), µA
     - Ratio
     - Steps, %
     - Carry 63 to 64, %
   * - tt
     - 18.0
     - 67.7
     - 3.76
     - 0.90 to 1.14
     - 0.97
   * - ss_hot
     - 14.7
     - 55.1
     - 3.76
     - 0.91 to 1.14
     - 0.97
   * - ss_cold
     - 15.6
     - 58.8
     - 3.76
     - 0.93 to 1.13
     - 1.08
   * - ff_cold
     - 22.3
     - 84.0
     - 3.77
     - 0.90 to 1.14
     - 0.96
   * - ff_hot
     - 21.0
     - 78.8
     - 3.74
     - 0.82 to 1.14
     - 0.82

Steps are in percent of the lower current. Within a segment they fall from
1/88 to 1/102, and each carry lands near the last step of the segment below.
At ff_hot the carry into code6 is 0.82%, a shorter step that keeps the DAC
monotonic.

.. list-table:: Internal ports
   :header-rows: 1

   * - Cell
     - Ports
   * - rx_dac
     - code0 .. code6 iref nstv nstt pd pdt pdr vdd vss
   * - rx_ring
     - gate_n ck nstv pd vdd vss
   * - rx_replica
     - d dly nstv pd vdd vss
   * - rx_tring
     - trk nstt pd pdt vdd vss

rx_osc ties the ring's, the replica's and the DAC's ``pd`` to ``pd``, and the
DAC's ``pdr`` and the tracking ring's ``pd`` to ``pdr``. The tracking ring's
``pdt``, its own enable buffered from ``pdr``, drives the DAC's ``pdt``.

Outputs in IDLE
---------------

IDLE holds ``pd`` high and ``pdr`` low, so rx_dac and the tracking ring run on
while the gated ring and its replica are off. The ``nstv`` output serves only
those two. Before the cut it kept feeding its diode through IDLE, 30.4 µA at
ss_cold and 40.7 µA at ff_hot at code 64 (the idle bench on a copy whose
``nstv`` switch is tied on, doc/idle.rst).

Each output diode now sits behind a switch of eight nfet units on its drain
side (``xndw`` and ``xtdw``), each driven by an inverter beside it. ``pd``
opens the ``nstv`` switch and the tracking ring's ``pdt`` opens the ``nstt``
switch. With its diode open the ``nstv`` output has no sink, so its pfets pull
``nstv`` up to vdd and carry no current. A hold on each diode's drain keeps
that node low while its output is pulled low. The starving units of the gated
ring and the replica are then fully on, but every ramp leg is open at its
enable or its switch, and every ramp node is held at a rail (Ring, above).

.. list-table:: rx_dac outputs in the states that the logic makes
   :header-rows: 1

   * - pd
     - pdr
     - State
     - nstv
     - nstt
   * - low
     - low
     - BIAS to TRACK, and WAKE
     - DAC current into its diode
     - DAC current into its diode
   * - high
     - low
     - IDLE
     - no sink, at vdd with no current
     - DAC current into its diode
   * - high
     - high
     - RESET and FAIL
     - held low by ``xoffn``
     - held low by ``xofft``
   * - low
     - high
     - one ref_clk cycle after RESET and FAIL, while ``trk_rst_n`` releases
     - held low by ``xoffn``, the DAC's mirrors off
     - held low by ``xofft``

A DC operating point of the extraction at code 64 at tt gives rx_osc a
supply current of 0.059 µA with ``pd`` and ``pdr`` high, and 607.4 µA in IDLE
against 642.3 µA on 3745d3c. With ``pd`` low and ``pdr`` high it draws
11.8 µA, the same as on 3745d3c. The gated ring is then enabled on a starved
line while its r3 hold, which follows ``pd``, is off, so r3 floats and a
reader conducts for that one cycle.

Both switches drop a few millivolts, so both diodes need a little more gate
voltage for the same current. ``nstv`` and ``nstt`` rise alike (by 2.4 mV at
code 119 at ss_cold), and both rings run faster at the slow corners, which
moved the ss_cold code from 112 to 109. With the switch on ``nstv`` alone,
trk/ring fell by 0.5% at ss_cold (doc/failures.rst). With both switches the
two lines agree within 0.1 mV at codes 16 and 119 at ss_cold (frequency bench
runs on the extraction of 834ee82).

The osc bench of signoff/rx_osc.toml gives the figures below before the cut
(3745d3c) and with it (834ee82), each corner run alone with ``signoff sim
signoff/rx_osc.toml osc --corner CORNER`` on the extraction. The CPU time is
that of the whole ``signoff sim``.

.. list-table:: osc bench before and after the cut (extracted)
   :header-rows: 1

   * - Corner
     - Code nearest 625 MHz
     - Frequency at the code, MHz
     - trk/ring spread over codes 16 to 119, %
     - CPU time, s
   * - tt
     - 50, 50
     - 624.83, 625.40
     - 0.148, 0.168
     - 55.6, 56.4
   * - ss_hot
     - 115, 114
     - 625.50, 625.38
     - 0.106, 0.044
     - 37.0, 37.2
   * - ss_cold
     - 112, 109
     - 625.63, 624.33
     - 0.195, 0.192
     - 44.1, 37.7
   * - ff_cold
     - 25, 25
     - 626.00, 626.34
     - 0.188, 0.228
     - 58.8, 56.5
   * - ff_hot
     - 37, 37
     - 623.04, 623.42
     - 0.158, 0.154
     - 66.7, 65.8

f(0) and f(127) at tt moved from 433.3 and 829.3 MHz to 433.6 and 830.9 MHz.
The spread holds the 0.25% row at every corner, with ff_cold closest at
0.228%.

The lane at ss_cold on 834ee82 (``signoff sim signoff/lumir.toml lane
--corner ss_cold``, schematic blocks with rx_osc extracted) trained code 109
and compared 256 bits with none wrong. Its first bits sat at 0.526 to
0.548 UI against the 0.55 UI row, and its ring period at 1.0052 UI, where the
CI run of 032df13 gave 0.524 to 0.544 UI and 1.0032 UI at code 112.
Code 109 lies 0.107% below 625 MHz, and code 112 lay 0.101% above it.

At the wake ``pd`` falls and ``nstv`` comes down from vdd through its diode.
``benches/design/osc_wake.sp`` releases ``pd`` through 1 kΩ with ``pdr`` low,
the ring running free, ck loaded as in the ring runs and the trained code set,
and runs 1 µs on the extraction of 834ee82 (50 ps step ceiling). The ring's
frequency is read over twenty periods from 0.25 µs and 0.5 µs after the
release, against twenty periods from 0.94 µs.

.. list-table:: nstv after the release of pd (``benches/design/osc_wake.sp``, extracted)
   :header-rows: 1

   * - Corner, code
     - nstv in IDLE, V
     - Settled nstv, mV
     - Within 1 mV after, ns
     - nstv at 0.25 and 0.5 µs, mV from settled
     - Ring at 0.25 and 0.5 µs, % from settled
   * - tt, 50
     - 1.800
     - 805.75
     - 192
     - +0.31, -0.12
     - +0.03, -0.14
   * - ss_cold, 109
     - 1.710
     - 903.81
     - 271
     - +0.63, -0.03
     - +0.03, -0.005

The bias window of the wake is 0.5 µs, and ``nstv`` is within 1 mV of its
settled value inside it at both corners. At 0.5 µs the ring reads within 0.14% of its settled frequency. The step ceiling runs the ring slow (622.3 MHz at tt against 625.4 MHz in the osc bench), so only the differences within a run are read. The deck runs by
hand with the code set on its ``.param`` line::

  sed 's/^.param code=50 /.param code=109 /' benches/design/osc_wake.sp > build/wake/ss_cold/osc_wake_ss_cold.sp
  build/venv/bin/python -m lumir.spice build/wake/ss_cold/osc_wake_ss_cold.sp --corner ss_cold \
      --dir build/wake/ss_cold/run --cells rx_osc,rx_bias,rx_sampler,rx_demux

It took 112 CPU seconds at tt and 90 at ss_cold.

Loads
-----

In the lane ck clocks rx_sampler and rx_demux, and dly feeds rx_edge. Every
ring run carries rx_sampler and the demux's clock buffer on ck as
transistors, from their schematics (``rx_demux_clock`` is the first three
inverters of rx_demux, a subcircuit of its own), with the sampler's inputs
held apart. The rest of the demux hangs two buffers behind its ck pin, and
with it the ring moved by 0.001% at code 64 at tt while the run took twice
as long. dly does not move while ``d`` is held, and rx_edge on it moved the
ring by 0.003% for a third more run time, so the ring runs leave both out.
The loads as transistors moved the ring by +0.008% at code 45 and +0.10% at
code 64 against the 35 fF on ck and 4 fF on dly of the earlier benches (tt,
first drawing).

The gating run and the lane step at most 25 ps, and the ring slows with the
square of the step. At code 40 at tt (drawing of 2ae7157) the ring runs free
at 1621.9 ps in a ring run (7 ps) and 1626.1 ps in the same run at a 25 ps ceiling, and the
model's gating run, with the sampler, the demux and rx_edge on the ring,
gives 1626.1 ps. The 0.3% by which the gating run was slower than the ring
runs (``osc_bench_load`` before) was this ceiling and not the load. The lane's
ring therefore runs about 0.26% slower than its code's figure, and the
model, which takes its period from the gating run, follows the lane.

The replica's trim assumes the ``d`` driver and the gate of rx_edge (pfet
1.68 µm, nfet 0.7 µm, 6 fF of route), and ``benches/design/osc_gate.sp`` drives
``d`` and ``gate_n`` through inverters of that strength. A change to that
driver moves the replica delay by about 0.4 ps per ps of ``d`` rise time.

Frequency bench
---------------

``lumir.osc.frequencies`` holds gate_n high and counts three ck periods of
the gated ring and three of the tracking ring (on its ck, ahead of the
divider) after a wait. ``nstv`` moves by about half a millivolt once the
ring runs and settles through its decoupling in about 8 ns at code 16, and
faster at higher currents. The wait is 12 ns up to code 16 and falls to
7 ns at code 127. The ring then reads 0.1% fast at code 16 against a run
of 40 ns, and within 0.03% from code 64 up against a 24 ns wait (tt and
ss_cold, loaded, both rings alike). The run uses a 7 ps step and stops 4.5 periods of a floor
frequency after the wait (280 MHz at code 0 rising to 650 MHz at code 127). A
ring below the floor gets one run three times as long. Against a 2 ps run with
12 counted periods after 25 ns the frequency is 0.03% low and the steps agree
within 0.005% (tt, codes 66 to 72). Three counted periods read within
0.007% of four at codes 16, 64 and 119 at tt. A run takes 20 to 30 s with
the loads.

Code search
-----------

Every bench that needs the code nearest 625 MHz searches it with
``lumir.osc.search``: the osc and pulse benches on the frequency bench above,
and the model's block runs on their own ring deck. The search runs codes 0, 64
and 127 and fits the period as a quadratic in 1/I, with I(c) = (88 + c mod
16) (13/11)^(c div 16) from the DAC's design. The fit is scaled to pass
through every run, the ratio of run to fit being interpolated in code. The
search then runs the predicted nearest code, and after it the neighbour on
the side of 625 MHz that this run shows, so a prediction one code off costs
no third run. When no two adjacent runs enclose 625 MHz, the fit is redone through
all runs and the next guess is taken between the runs that do enclose it. The
search ends when two adjacent runs enclose 625 MHz, so the chosen code and its
neighbour on the far side are always runs. The search fails on a run that
gives no frequency, on runs that do not rise with the code, and when 625 MHz
lies outside f(0) to f(127).

We chose the law on ring runs of the extracted block at codes 0, 64 and 127
at every corner, against the codes that bisection had found. The table gives
the predicted code less the right one.

.. list-table:: Nearest code predicted from codes 0, 64 and 127 (extracted rx_osc)
   :header-rows: 1

   * - Law
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - f = 1 / (2 (t0 + a/I)), least squares, scaled through the runs
     - +3
     - 0
     - −1
     - +3
     - +3
   * - log f against log I, parabola
     - +1
     - −4
     - −3
     - +1
     - +1
   * - 1/f quadratic in 1/I
     - +1
     - −1
     - −2
     - +1
     - +1

The quadratic is never more than two codes out, and the search uses it.
At the slow corners a step near the top of the range is only 0.22 to 0.25%,
so no law through three runs lands on the code there, and one or two more
rounds are normal.

Tuning bench
------------

Once drawn, rx_osc is signed off in its own configuration,
``signoff/rx_osc.toml``. The specification's row holds the frequency error
at the code nearest 625 MHz to ±0.5% (``osc_tuned``). Our own rows hold
trk/ring within 0.25% over codes 16 to 119 at every corner
(``ratio_spread``), and f(0) at most 375 MHz and f(127) at least 875 MHz at
tt (``dac_span_low`` and ``dac_span_high``, the specification's span of 0.6
to 1.4 times 625 MHz). Its ``osc`` bench is ``lumir.osc`` run without a code.
It runs codes 16 and 119 first, and 0 and 127 as well at tt, where the
span's rows hold. It searches the code as above from them, so 625 MHz
outside codes 16 to 119 fails the bench, then runs the chosen code's other
neighbour, so the steps on either side of the chosen code are runs. rx_osc comes from the netlist that signoff
gives, which is the extracted layout. The configuration lists rx_osc alone,
so the bench includes the schematics of rx_bias, which feeds ``iref`` as in
the lane, and of the loads given under Loads.

.. list-table:: Figures of the osc bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - freq_error_pct
     - f(code) against 625 MHz, %
   * - dac_code
     - code nearest 625 MHz
   * - f0_mhz, f127_mhz
     - f(0) and f(127), MHz, at tt
   * - step_pct
     - larger of the steps from code - 1 to code and from code to code + 1, in % of the lower frequency
   * - ratio_spread_pct
     - largest less least trk/ring over the runs at codes 16 to 119, in %
   * - ratio_min, ratio_max
     - least and largest trk/ring over those runs
   * - ratio_codes
     - runs inside codes 16 to 119

The bench exits non-zero when a run gives no frequency, when 625 MHz lies
outside f(0) to f(127), or when a neighbour lies nearer 625 MHz than the
chosen code. On the extraction of 834ee82 it took 8 runs at tt (with codes
0 and 127), 5 at ss_hot and ss_cold, 6 at ff_cold and 7 at ff_hot, 37 to 66
CPU seconds a corner (``signoff sim signoff/rx_osc.toml osc --corner
CORNER``). The bisection
before it took 10 runs and 6.8 CPU minutes at tt. By hand the bench runs as
``build/venv/bin/python -m lumir.osc --corner tt --dir build/osc/tt`` on the
extracted block, or on the schematic with ``LUMIR_OSC=schematic``.

.. list-table:: osc bench on the schematic (``signoff sim signoff/rx_osc.toml osc --corner CORNER --schematic``)
   :header-rows: 1

   * - Corner
     - Code
     - Error, %
     - f(0), MHz
     - f(127), MHz
     - Step, %
   * - tt
     - 73
     - 0.086
     - 373.5
     - 842.0
     - 0.62
   * - ss_hot
     - 108
     - 0.111
     - 327.8
     - 678.5
     - 0.44
   * - ss_cold
     - 101
     - 0.128
     - 339.6
     - 702.3
     - 0.50
   * - ff_cold
     - 50
     - 0.235
     - 427.0
     - 1014.8
     - 0.77
   * - ff_hot
     - 61
     - 0.276
     - 395.0
     - 937.3
     - 0.66

The by-hand run at tt gives the same figures. The extracted netlist is flat,
with the schematic's net names joined by "_" (xring/x1 becomes xring_x1). The
model's probes into ``xosc`` (x1 and x3 of the ring, ``ckt`` of the tracking
ring) are therefore taken from the netlist that a run includes, in the
hierarchical form for the schematic and in the flat form for the extracted
block.

DAC under mismatch
------------------

The ``dac_mismatch`` bench (``lumir/dac_mismatch.py``) puts one mismatch
sample on the DAC's carries, where many units switch at once. signoff runs it
once a sample with mismatch on in its header, and ``--seed N`` builds the
same header by hand (signoff's samples 1 to 10 are seeds 1 to 10).

- The DC deck is ``benches/design/osc_dac.sp`` with the sample's header.
  rx_dac and rx_bias come from their schematics, a ring starving unit loads
  ``nstv``, and a ``.control`` loop sets every code by ``alter`` and runs one
  op. The current of the output diode is printed at each code.
- Two nominal ring runs of the frequency bench, at codes 16 and 119, with a
  7 ns wait and two counted cycles, take rx_osc from the netlist that signoff
  gives, with the schematics of rx_bias and the loads added where that
  netlist lacks them. The extracted DAC draws its own mismatch, which put
  f(16) at 491 to 590 MHz over the ten samples against 522 MHz nominal, so
  these runs are nominal.
- f = 1 / (2 (t0 + a/I)) is solved through the two runs at the design's
  currents. The sample's currents, scaled to the design's over the window,
  give each code's frequency through the law, so the law sets only the
  slope, 1 - 2 t0 f, that turns a current step into a frequency step.

Steps are in percent of the lower code. The bench exits non-zero when an
ngspice run fails, when a code's current is missing or unreadable, or when
the law gives a ring that does not speed up with current.

.. list-table:: Figures of the dac_mismatch bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - dac_least_step_pct, dac_least_step_code
     - least current step over codes 0 to 127 and its lower code (row ``dac_monotonic_mismatch``)
   * - dac_largest_step_pct, dac_largest_step_code
     - largest frequency step over codes 16 to 119 and its lower code (row ``dac_step_mismatch``)
   * - dac_carry31_pct, dac_carry63_pct, dac_carry95_pct
     - frequency steps at the carries into code5, code6 and code5 again
   * - ring_t0_ps
     - t0 of the law
   * - ring_f16_mhz, ring_f119_mhz, dac_i0_ua, dac_i127_ua
     - the two ring runs and the end currents

The kit draws one mismatch sample for each device instance and divides it by
the root of ``l·w·mult``. ngspice's ``m`` copies an instance without a draw of
its own, so a group of N units written with ``m=N`` alone carried the
mismatch of one unit. The first runs of the bench did so, and seven of the
ten samples failed a row, the worst a step of 2.17% and a fall of 1.63% at
the carry into code6 (doc/failures.rst, DAC carries under mismatch). Every
device of rx_dac now carries ``mult`` beside ``m``, and the extraction's
merged devices do too (``layout/pex.py``). Nominal runs are unchanged
(616.560 MHz at code 40 at tt with and without it), and LVS still matches.

.. list-table:: dac_mismatch at tt (clean-clone CI run of 637d257, rx_osc extracted, t0 = 412 ps)
   :header-rows: 1

   * - Seed
     - Least current step, % (code)
     - Largest frequency step, % (code)
     - Carries 31, 63, 95, %
   * - 1
     - 0.939 (78)
     - 0.753 (63)
     - 0.560, 0.753, 0.391
   * - 2
     - 0.686 (63)
     - 0.674 (16)
     - 0.427, 0.322, 0.300
   * - 3
     - 0.867 (119)
     - 0.733 (17)
     - 0.535, 0.648, 0.374
   * - 4
     - 0.959 (126)
     - 0.710 (63)
     - 0.627, 0.710, 0.438
   * - 5
     - 0.931 (119)
     - 0.672 (17)
     - 0.620, 0.569, 0.434
   * - 6
     - 0.747 (111)
     - 0.779 (31)
     - 0.779, 0.579, 0.546
   * - 7
     - 0.634 (95)
     - 0.737 (47)
     - 0.350, 0.352, 0.246
   * - 8
     - 0.852 (95)
     - 0.719 (63)
     - 0.470, 0.719, 0.329
   * - 9
     - 0.934 (95)
     - 0.677 (19)
     - 0.517, 0.606, 0.361
   * - 10
     - 0.936 (63)
     - 0.713 (31)
     - 0.713, 0.438, 0.500

Every sample meets both rows. The largest step is 0.779% at the carry into
code5 (seed 6), and the least is 0.634% (seed 7). With the output diodes'
switches (834ee82) every sample gave both steps within 0.002 of this table
and t0 = 411 ps (``signoff sim -j 1 signoff/lumir.toml dac_mismatch --corner
tt``, rx_osc extracted, 186 CPU seconds for the ten samples against 169 on
3745d3c). With the nfet gain units
at L = 4 µm and 48 reference units the ten samples gave 0.655 to 0.896%, and
with 50 reference units 0.939% in seed 1 (doc/failures.rst, DAC carries under
mismatch). Each row fails on a carry
sized wrong in a copy of the tree: ``tests/cases/faults/dac_carry6_short.patch``
(17 units where 19 are due) gives a current that falls by 4.48% from code
63 to 64, and ``dac_carry6_long.patch`` (21 units) a step of 2.54% there
(``--seed 7`` by hand, where the product gives 0.692 and 0.705%). They are
not faults of the configuration, because each would rerun the bench's ten
samples. A sample takes about
50 CPU seconds with ten at once on eight cores, a third of it in the DC
deck, whose op at every code needs gmin stepping.

Layout
------

rx_osc is drawn by ``layout/rx_osc.py``, a klayout.db script that writes
``build/layout/rx_osc.gds`` (``make layout-gds``). It reads the five schematic
files and flattens them, so every device of the layout is a schematic device
and the script checks that each one is placed with all its fingers. A device
is a row of fingers on one diffusion. Sources fall to a metal1 strap on the
outer side, and the gates join in a poly bar and the drains in a metal1 strap
on the side that faces the wiring. Each band of the block holds a row of nfets,
a channel of metal3 tracks and a mirrored row of pfets above it. The nfets rise
to their tracks in metal2, the pfets drop in metal4, and nets that reach more
than one band run on metal4 spines along the left edge. Every row sits in its
own guard ring (substrate taps around the nfets, well taps around the pfets),
which also ties the sources, drains and gates that sit on the body net.

.. figure:: rx_osc_layout.png
   :width: 60%

   rx_osc as drawn (``make layout-png`` writes this picture from the GDS).
   Green is diffusion, red poly, blue metal1, violet metal2, cyan metal3,
   orange metal4 and pale blue the n-well.

The bands from the top are:

- The gated ring and the replica side by side, in the same order of groups
  (stage 2 reset and switch, timing capacitor, reader and squarer, then
  stage 3), so each replica stage has the neighbours of the ring stage it
  copies. The DAC's ``nstv`` diode stands between them, with its switch,
  its hold and the inverter that drives the switch from ``pd``.
- The DAC, with the iref mirrors over four rows, nb over three and pc over
  three, each row split into segments placed mirror-symmetric about its
  middle (``xref*6 xm*11 xm3*1 ... xm*11 xref*6``), so the units of every
  weight are interleaved. The cascodes, the switches and the logic follow in
  rows of their own, and the decoupling in the last.
- The tracking ring at the bottom, kept apart from the gated ring by the
  whole DAC, in a band drawn as a copy of the gated ring's: the ring first,
  then its own output diode with the same switch, hold and inverter, then its
  ck load and divider where the gated ring has the replica.

The tracking ring's band is a copy track for track. Its gate and enable come
from two inverters of its own (in the DAC's logic band), so every net of the
tracking ring has a twin in the gated ring, and ``COPIES`` in the script
pairs the two bands. Each pair of twin nets gets one track in both bands.
The rings' own nets run over the span of both, so a net that ends short in
one band carries an open stub to the other's length. The nets that reach the
rings from outside (``gate_n``, ``pd``, ``ck``, the starving bias and the
rails) keep the shared track but run their own lengths, because stubs the
length of the tracking ring's route put 17.5 fF on ``gate_n`` against
4.2 fF and moved the first bit at ss_cold 0.06 UI later (doc/failures.rst,
Gating path late with stubs on gate_n and ck). ck is the exception: it
runs the tracking ring's route to its load in both bands (15.5 fF), which
stands for the gated ring's route towards the sampler and the demux, and
the ck buffer grew from 6 to 8 pfet units and 5 to 6 nfet units to drive
it.
The tap contacts of every guard
ring start from its left end, so rows of different lengths share their
grid. tests/test_layout.py draws the block and compares the two rings' groups
shape for shape on every layer. The tracking ring's ck carries copies of
what ck drives in the lane: the sampler's clocked tail (8.4 µm) and reset
devices (4 x 0.42 µm) as MOS capacitors, and the demux's two clock buffers
(5 and 8 µm pfets), whose second stage clocks the divider.

The block is 399.0 x 310.5 µm. It has no DRC error in the kit's KLayout deck or
in Magic's rules, and its LVS matches 196 devices and 17 ports (``signoff run
signoff/rx_osc.toml --only drc,lvs``). Every port is labelled on its metal3
track or metal4 spine.

Extraction
~~~~~~~~~~

``make layout-pex`` runs ``signoff extract`` and merges the fingers of Magic's
netlist with ``layout/pex.py``, which keeps every capacitor. Magic writes
every finger as a transistor of its own (1559 on the present drawing), and
ngspice took 397 s for one frequency run of such a netlist against 20 s for
the schematic (tt, code 73, first drawing). The merged netlist (196 devices)
takes 17 s without the loads. Both configurations simulate it through their
``extracted`` key, and signoff checks that it matches the schematic and
keeps Magic's capacitance (7771 fF of wiring).

The wiring that matters is on the ring's nodes. Neighbours on one net are
joined in metal1 or in poly and rise to the tracks once, and the groups of a
band's two rows start at the same x, so most ring nets have two risers and a
track of about a micron. x3, which closes the ring from stage 3 back to the
NAND, is the one long net.

.. list-table:: Wiring on the rings' nodes (fF, Magic's extraction of the present layout, every capacitor on the node summed)
   :header-rows: 1

   * - Node
     - Ring
     - Tracking ring
     - Replica
   * - x1
     - 10.6
     - 10.6
     -
   * - r2
     - 7.9
     - 7.8
     - 7.7
   * - y2
     - 5.0
     - 4.9
     - 4.7
   * - x2
     - 5.0
     - 4.9
     - 4.7
   * - r3
     - 7.8
     - 7.7
     - 7.3
   * - y3
     - 5.2
     - 5.1
     -
   * - x3
     - 13.5
     - 13.5
     -
   * - w3
     - 10.1
     - 10.1
     - 5.8
   * - ck (ckt)
     - 15.5
     - 21.1
     -
   * - dly
     -
     -
     - 3.5

The two rings' nodes agree within 0.26 fF (w2), and their enable nets, which
do not move while the rings run, within 2.1 fF. ck carries the tracking
ring's route to its load, and the tracking ring's ck the copies' wiring as
well. Both ck routes pass the output diode's group, whose switch, hold and
inverter added 2.5 fF to ck and 2.3 fF to ckt.

The first placement, with one riser for every terminal and tracks across the
band, put 12 to 19 fF on these nodes and ran the ring at 60% of its schematic
frequency (doc/failures.rst). With the neighbours joined it still ran 18%
slow at code 73 at tt (511.7 against 625.5 MHz), nearly all of it from the
ramp nodes r2 and r3. We gave the ramps back their capacitance by trimming
the timing capacitors, not by widening the DAC:

- The ring's timing capacitors went from three units to one, since each ramp
  node carries about two units of wiring.
- The replica carries the same wiring on smaller timing capacitors, so it
  got six starving units against the ring's four, one timing unit in stage 2
  and 0.8 in stage 3. The pulse bench put the gate pulse at 0.47 to 0.55 UI
  after the ring's trim alone, 0.36 to 0.48 UI with stage 2 at 0.42 unit, and
  0.40 to 0.49 UI now.
- The DAC reference went from 50 to 47 units, which moves the 625 MHz codes
  down by about eight and leaves codes to spare at ss_hot.
- The NAND's pull-down went from four units to six. The release runs from
  gate_n through x1, whose drawn wiring (11.4 fF) slowed it, and the lane put
  the first bit at ss_cold at 0.553 UI against the 0.55 UI row with four
  units and at 0.518 to 0.541 UI with six (``signoff sim signoff/lumir.toml
  lane --corner ss_cold``, extracted).

The schematic of the drawn circuit, without its wiring, now runs 26% fast
(786.6 MHz at code 47 at tt against 625.6 MHz extracted, f(0) 587.1 against
452.5 MHz and f(127) 1126.9 against 837.8 MHz). Only the extracted view is
signed off for rx_osc, and every bench of both configurations simulates it.

Margins with the extracted oscillator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table sets the schematic as it was signed off before the layout (three
timing units, four NAND and replica starving units, 50 reference units) beside
the drawn circuit as extracted. Schematic figures come from the signoff run of
0389382 and from ``signoff sim signoff/rx_osc.toml osc --corner CORNER
--schematic`` on the same circuit. Extracted figures come from the signoff run
of c621b63 on a clean clone: f(0), f(127), the code, its error and the step
from the ``osc`` bench of signoff/rx_osc.toml, the gate pulse, the first-bit
phase and the energy from the lane, and the isolated bits from the pulse
bench. Every other block is its schematic in both columns.

.. list-table:: Schematic before the layout against the extracted oscillator
   :header-rows: 1

   * - Figure
     - View
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - f(0), MHz
     - schematic
     - 373.5
     - 327.8
     - 339.6
     - 427.0
     - 395.0
   * -
     - extracted
     - 458.8
     - 391.5
     - 407.3
     - 537.2
     - 490.5
   * - f(127), MHz
     - schematic
     - 842.0
     - 678.5
     - 702.3
     - 1014.8
     - 937.3
   * -
     - extracted
     - 840.9
     - 649.7
     - 655.9
     - 1042.8
     - 969.4
   * - Code nearest 625 MHz
     - schematic
     - 73
     - 108
     - 101
     - 50
     - 61
   * -
     - extracted
     - 45
     - 109
     - 107
     - 18
     - 31
   * - Its error, %
     - schematic
     - +0.086
     - +0.111
     - +0.128
     - +0.235
     - +0.276
   * -
     - extracted
     - +0.203
     - +0.019
     - +0.088
     - -0.204
     - -0.059
   * - Largest step beside it, %
     - schematic
     - 0.62
     - 0.44
     - 0.50
     - 0.77
     - 0.66
   * -
     - extracted
     - 0.50
     - 0.22
     - 0.25
     - 0.87
     - 0.65
   * - Gate pulse in the lane, UI
     - schematic
     - 0.428 to 0.438
     - 0.460 to 0.469
     - 0.456 to 0.469
     - 0.405 to 0.410
     - 0.410 to 0.423
   * -
     - extracted
     - 0.442 to 0.452
     - 0.474 to 0.478
     - 0.475 to 0.478
     - 0.406 to 0.413
     - 0.403 to 0.417
   * - First-bit phase in the lane, UI
     - schematic
     - 0.437 to 0.474
     - 0.461 to 0.500
     - 0.482 to 0.517
     - 0.396 to 0.475
     - 0.404 to 0.471
   * -
     - extracted
     - 0.448 to 0.477
     - 0.491 to 0.521
     - 0.518 to 0.541
     - 0.415 to 0.471
     - 0.408 to 0.460
   * - Isolated 0.65 UI bits wrong (pulse)
     - schematic
     - 0
     - 0
     - 0
     - 0
     - 0
   * -
     - extracted
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Energy, pJ/bit
     - schematic
     - 21.8
     - 19.4
     - 14.7
     - 24.5
     - 33.6
   * -
     - extracted
     - 22.2
     - 19.8
     - 15.2
     - 24.9
     - 34.0

The drawn ring's codes spread wider over the corners, from 18 at ff_cold to
109 at ss_hot against 50 to 108, because its wiring lengthens the fixed part
of the period, which grows at the slow corners. ff_cold keeps two codes above
16 and ss_hot 18 below 127. The largest step beside the code is 0.87% at
ff_cold, so the code nearest 625 MHz is always within 0.44%. The gate pulse
moved up by up to 0.02 UI at tt and the slow corners and stayed within
0.01 UI at the fast ones. The first bit at the slow corners comes 0.02 to
0.04 UI later, which leaves 0.009 UI to the 0.55 UI row at ss_cold. The
oscillator takes 2.13 pJ/bit of the slice's 22.2 at tt. Every lane compared
its bits with none wrong (256 at ss_cold, 260 elsewhere), and the model's
worst per-bit margin at the slow corners fell from 0.290 to 0.260 UI
(ss_cold) with the later sampling, its BER estimate staying at -32.6 or
below.

DAC range of the drawn oscillator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make osc-sweep`` on the extraction of commit f001263 (tracking ring as a
copy, 50 reference units, ck buffer of 8 and 6 units), before the DAC's nfet
gain units went from L = 4 to 8 µm, which moved f(0) and f(127) at tt by
-0.25% and -0.08% and left the five corners' codes where they were or one
code up (osc bench of the CI run below), with the ring
runs' loads, three counted cycles and the waits of the frequency bench, each
corner on its own (``benches/osc_sweep.py --corners CORNER``, two ngspice at
a time):

.. list-table:: DAC range of the extracted oscillator (``make osc-sweep``)
   :header-rows: 1

   * - Corner
     - f(0), MHz
     - f(127), MHz
     - Code at 625 MHz
     - Spare above 16, below 119
     - Steps within ±8 codes, %
   * - tt
     - 434.4
     - 830.0
     - 50
     - 34, 69
     - 0.48 to 0.60
   * - ss_hot
     - 371.9
     - 641.8
     - 114
     - 98, 5
     - 0.21 to 0.25
   * - ss_cold
     - 388.5
     - 648.4
     - 111
     - 95, 8
     - 0.23 to 0.27
   * - ff_cold
     - 507.8
     - 1028.3
     - 25
     - 9, 94
     - 0.65 to 0.88
   * - ff_hot
     - 463.6
     - 952.8
     - 37
     - 21, 82
     - 0.63 to 0.81

Its output::

  corner     f0 MHz  f127 MHz  code    f MHz spare lo spare hi max step % min step %
  tt          434.4     830.0    50   625.81       34       69      0.600      0.483
  ss_hot      371.9     641.8   114   624.50       98        5      0.245      0.206
  ss_cold     388.5     648.4   111   624.67       95        8      0.267      0.228
  ff_cold     507.8    1028.3    25   627.33        9       94      0.878      0.645
  ff_hot      463.6     952.8    37   624.51       21       82      0.812      0.631

The drawn ring spans 0.70 to 1.33 times 625 MHz at tt against the
specification's 0.6 to 1.4, ff_cold trains nine codes above the window's
floor and ss_hot five below its top. The widest step within eight codes of
a trained code is 0.878% at ff_cold, from code 17 to 18, just above the
carry into the second group of 16 codes. The span's rows
(``dac_span_low``, ``dac_span_high``) are not met (doc/failures.rst, Span
of 457.8 to 845.6 MHz at tt, and the three attempts after it).

Headroom at the top code under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ss_hot trains near the top of the DAC, so a slow part there can run out of
codes. ``make osc-headroom`` runs the gated ring at code 127 at ss_hot with
each of the seeds 1 to 10 (``benches/osc_headroom.py``), with the frequency
bench's deck and loads, and prints the headroom of each run above 625 MHz and
the least of them. Every run takes rx_osc from its extraction, rx_bias and
the ring's loads from their schematics, and the seed's header puts the kit's
mismatch on every device, the DAC's included. The merged devices of the
extraction are the kit's subcircuits with ``mult`` equal to their finger
count (Extraction, above), so each takes one draw scaled by the root of
``l·w·mult`` as a schematic device does. The ten runs spread from 619.5 to
656.1 MHz about the nominal 642.9 MHz. The target runs two ngspice at a time, and the
table comes from ``benches/osc_headroom.py --workers 1`` on 834ee82
(extracted), in 59 CPU seconds.

.. list-table:: Gated ring at code 127 at ss_hot (``make osc-headroom``, rx_osc extracted)
   :header-rows: 1

   * - Seed
     - f(127), MHz
     - Headroom above 625 MHz, %
   * - nominal
     - 642.93
     - 2.87
   * - 1
     - 656.07
     - 4.97
   * - 2
     - 632.23
     - 1.16
   * - 3
     - 655.89
     - 4.94
   * - 4
     - 644.50
     - 3.12
   * - 5
     - 649.74
     - 3.96
   * - 6
     - 619.47
     - -0.88
   * - 7
     - 649.02
     - 3.84
   * - 8
     - 643.41
     - 2.95
   * - 9
     - 650.44
     - 4.07
   * - 10
     - 634.59
     - 1.53

The least headroom is -0.88% (seed 6), so one of the ten samples cannot reach
625 MHz at ss_hot and would end its training in a time-out. Two more keep
less than 1.6%. The nominal ring gives 642.9 MHz, against 641.4 MHz
in the same run on 3745d3c, before the output diodes had their switches,
whose drop raises both starving lines a little at the slow corners (Outputs
in IDLE, above).

Results
-------

All figures are schematic simulations. The DAC range, osc_gate and ck-high
tables below were run with the earlier replica and the three-inverter ck
buffer. The DAC range sweep was repeated on the present ring at tt,
ss_hot, ss_cold and ff_cold (after the table), and osc_gate and ck-high
have not been repeated. The
pulse bench and the lane measure the present gating (doc/recovery.rst).

.. list-table:: DAC range (``make osc-sweep``)
   :header-rows: 1

   * - Corner
     - f(0), MHz
     - f(127), MHz
     - Code at 625 MHz
     - Spare above 16, below 119
     - Steps within ±8 codes, %
   * - tt
     - 377.3
     - 868.8
     - 70
     - 54, 49
     - 0.59 to 0.71
   * - ss_hot
     - 331.6
     - 702.7
     - 101
     - 85, 18
     - 0.44 to 0.56
   * - ss_cold
     - 344.1
     - 726.9
     - 95
     - 79, 24
     - 0.46 to 0.56
   * - ff_cold
     - 431.1
     - 1045.0
     - 48
     - 32, 71
     - 0.68 to 0.79
   * - ff_hot
     - 399.0
     - 965.3
     - 58
     - 42, 61
     - 0.55 to 0.78

Steps are in percent of the lower frequency. The sweep runs two ngspice at a
time and took 22 minutes for the five corners. Its output::

  corner     f0 MHz  f127 MHz  code    f MHz spare lo spare hi max step % min step %
  tt          377.3     868.8    70   626.47       54       49      0.713      0.591
  ss_hot      331.6     702.7   101   623.93       85       18      0.557      0.443
  ss_cold     344.1     726.9    95   624.76       79       24      0.558      0.458
  ff_cold     431.1    1045.0    48   626.42       32       71      0.793      0.678
  ff_hot      399.0     965.3    58   624.89       42       61      0.775      0.547

On the present ring, with one ck inverter, the sweep gives the output below
at tt, ss_hot, ss_cold and ff_cold. Each corner was run alone with one
ngspice run at a time,
``benches/osc_sweep.py --corners <corner>`` with its ``WORKERS`` set to 1::

  corner     f0 MHz  f127 MHz  code    f MHz spare lo spare hi max step % min step %
  tt          373.5     842.0    73   625.54       57       46      0.685      0.558
  ss_hot      327.8     678.5   108   625.69       92       11      0.495      0.409
  ss_cold     339.6     702.3   101   625.80       85       18      0.533      0.441
  ff_cold     427.0    1014.8    50   626.47       34       69      0.785      0.654

The codes nearest 625 MHz agree with the lane's own rx_osc runs, and the
steps within eight codes of them stay at or below 0.79% (ff_cold). ss_hot
keeps 11 codes below 119. ff_hot was not repeated.

.. list-table:: Gating at the 625 MHz code (``benches/design/osc_gate.sp``)
   :header-rows: 1

   * - Corner
     - Code
     - Free run, MHz
     - Half period, ps
     - Replica, ps
     - gate_n to ck rise, ps
     - NAND, ps
     - rx_osc power, µW
   * - tt
     - 70
     - 625.7
     - 799.1
     - 674.7 (-15.6%)
     - 169
     - 59
     - 1163
   * - ss_hot
     - 101
     - 622.6
     - 803.1
     - 698.2 (-13.1%)
     - 230
     - 87
     - 1012
   * - ss_cold
     - 95
     - 623.3
     - 802.2
     - 692.3 (-13.7%)
     - 228
     - 79
     - 949
   * - ff_cold
     - 48
     - 626.1
     - 798.6
     - 665.0 (-16.7%)
     - 128
     - 40
     - 1428
   * - ff_hot
     - 58
     - 624.7
     - 800.4
     - 676.9 (-15.4%)
     - 136
     - 49
     - 1654

The half period is measured from 18 to 28 ns, before the first gating event at
30 ns. The replica delay is the mean of both ``d`` edges, and it is short of
the half period by design (see the replica above). The NAND is at most 10.9%
of the half period (ss_hot). Power is the rx_osc supply over the same window,
with the tracking ring, DAC and ck buffer.

.. list-table:: Least ck high time against the gap from a release to the next gate pulse, ps
   :header-rows: 1

   * - Gap (tt)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - 0.10 UI
     - 297
     - 321
     - 45 (884 mV)
     - 267
     - 289
   * - 0.15 UI
     - 385
     - 434
     - 394
     - 352
     - 372
   * - 0.20 UI
     - 466
     - 519
     - 480
     - 432
     - 453
   * - 0.25 UI
     - 546
     - 600
     - 561
     - 513
     - 533
   * - 0.30 UI
     - 626
     - 681
     - 641
     - 593
     - 613
   * - 0.35 UI
     - 706
     - 760
     - 720
     - 673
     - 694
   * - 0.40 UI
     - 786
     - 839
     - 799
     - 753
     - 774

The gap is measured at gate_n, and it differs from the tt column by up to
35 ps at the other corners because the stand-in gate driver changes speed. The
ck buffer is skewed for the rising edge, so ck stays high for the gap plus
110 to 190 ps. At ss_cold a gap of 0.10 UI (129 ps) is shorter than the x1
pulse the buffer passes, and ck peaks at 0.88 V only. The front end keeps the
gap above 0.36 UI, and at 0.35 UI ck is high for at least 673 ps at every
corner.

The first design's ss_cold runs used code 41 at every corner. At ss_cold that
code runs at 436 MHz, so the half period (1147 ps) outlasted the UI/2 gate
pulse and the release waited for the ring's own x3 edge (1.4 ns after gate_n).
With a 320 ps gap the second pulse came before that late release and ck never
rose (0.014 V). The bench was at fault, not the circuit, and the bench now
takes each corner's 625 MHz code.

Commands, from the project root (the code is each corner's 625 MHz code)::

  make osc-sweep
  sed 's/^.param code=69 /.param code=101 /' benches/design/osc_gate.sp > build/work/osc2/osc_gate_ss_hot.sp
  build/venv/bin/python -m lumir.spice build/work/osc2/osc_gate_ss_hot.sp --corner ss_hot \
      --dir build/work/osc2/gate_ss_hot --cells rx_osc,rx_bias
  build/venv/bin/python -m lumir.spice benches/design/osc_dac.sp --corner ss_hot \
      --dir build/work/osc2/dac_ss_hot --cells rx_osc,rx_bias

.. list-table:: rx_bias (``benches/design/bias_startup.sp``, 10 µs supply ramp)
   :header-rows: 1

   * - Corner
     - Tail unit, µA
     - iref, µA
     - vcm, V
     - Power, µW
     - Power with pd high, µW
   * - tt
     - 48.5
     - 10.1
     - 1.114
     - 377
     - 0.002
   * - ss_hot
     - 46.7
     - 8.2
     - 1.058
     - 331
     - 0.016
   * - ss_cold
     - 31.6
     - 8.8
     - 1.057
     - 246
     - 0.000
   * - ff_cold
     - 50.1
     - 12.6
     - 1.169
     - 426
     - 0.000
   * - ff_hot
     - 74.6
     - 11.7
     - 1.170
     - 584
     - 0.59

The tail unit is measured on a copy at 0.5 V drain, so it reads 48.5 µA where
the diode itself carries 50 µA. The bias restarts after 10 µs of power-down at
every corner, and it also starts from a 100 ns ramp and from a step. The bench
loads ``iref`` with a stand-in diode in place of rx_dac. Command::

  build/venv/bin/python -m lumir.spice benches/design/bias_startup.sp --corner tt \
      --dir build/work/osc2/bias_tt --cells rx_bias

Open points
-----------

- The carries depend on the ratio of a few tens of units in each gain stage,
  like the MSB of any binary DAC. The dac_mismatch bench (DAC under mismatch)
  meets both rows at tt over ten samples, the widest step 0.877% at the carry
  into code6.
- The DAC holds about 400 unit devices and as many cascodes, roughly
  4100 µm² of gate and 400 µm² of decoupling. Shorter units would do for the
  gain, since the cascodes fix the drain voltage, but matching wants the area.
- ff_cold has the largest steps, 0.80% near code 47. The spread of ``iref``
  over the corners (0.82 to 1.24 of tt) moves the 625 MHz code from 47 to 101,
  and the smaller fixed delay at the fast corners makes their curve steeper in
  percent.
