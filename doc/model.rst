Link model
==========

The link model follows one PRBS7 period bit by bit, from the bench
transmitter to the sampling edge of the gated ring, and estimates the bit
error rate from each bit's own crossings and its own sampling edge. Every
parameter comes from block runs made at the same corner and in the same bench
(``lumir/model/blocks.py``), so the model moves with the circuits. The code is
under ``lumir/model`` and has one module for each step.

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - ``blocks.py``
     - the block runs at one corner and the figures read from them
   * - ``fit.py``
     - poles, zeros, corners and limiter levels fitted to those figures
   * - ``link.py``
     - waveforms in periodic steady state, the gated ring's sampling edges, eye and phase
   * - ``ber.py``
     - per-bit margins, the BER estimate, bathtub and jitter tolerance
   * - ``parameters.py``
     - the logic's view of the slice (``SliceParameters``) and its BER table
   * - ``bench.py``
     - bench ``model``: block runs, link model, training and the ring at the trained code
   * - ``figures.py``
     - ``make model``: eye, bathtub and jitter tolerance with their plots

Data path
---------

The pattern is repeated, so every filter acts on a Fourier series and the
waveform is exact in periodic steady state. The transmitter is NRZ of
±0.8 V open circuit behind 100 Ω with linear edges of 267 ps (160 ps 20–80%).
The linear part up to the first LA stage is

  X(f) = V_tx(f) · S21(f) · H_board(f) · H_ctle,c(f) · H_loop(f) / (1 + jf/p1)

- S21 is the RLGC line of the channel note, evaluated at each harmonic.
- H_board = g · jf / (jf + f_c) / (1 + jf/f_pad), with g, the board
  capacitors' corner f_c and the pad pole f_pad read from the front-end AC
  run (source, 100 nF capacitors, rx_pad, rx_term).
- H_ctle,c has two real zeros and four real poles, fitted per code on log
  magnitude and phase from 1 MHz to 5 GHz to the AC run of rx_ctle over its
  own input, loaded by rx_la, rx_edge and rx_sampler as in the lane.
- H_loop = (jf + r·f_l) / (jf + f_l) is the LA offset loop. The loop leaves a
  fraction r of a DC input, and f_l follows from the 3 dB corner of the mid
  tap's AC response.

The LA has three poles and two tanh limiters. The mid tap is
``m = L1 · tanh(A1 · x / L1)`` with x the inverse transform of X, and the
sampler input is ``L3 · tanh(A23 · y / L3)`` with y the mid tap through the
poles p2 and p3. A1 and p1 are fitted to the mid tap's AC response, A23, p2
and p3 to the output over the mid tap. L1 and L3 are the levels at which the
limiters give the mid-tap and output swings of the gating run at its known
input amplitude. The poles and limiters do not give the delay of limiting CML
stages, so the sampler input is moved in time until its median delay from
the mid tap equals t_data, measured crossing to crossing in the gating run.
An offset at the CTLE input enters x as V_os times the CTLE's DC gain, after
the loop, since it stands for what the loop leaves.

Gated ring
----------

Each mid-tap crossing c gives a gate pulse from g_f = c + t_slicer + t_gate to
g_r = g_f + P. Both delays are taken separately for rising and falling edges,
because the slicer's offset moves d and gate_n falls through the dt or the dc
branch of the XNOR. At tt the rising edges reach g_f about 20 ps later than
the falling ones.

Between pulses the ring runs at period T, its free period in the gating run,
where it clocks the sampler and the demux and feeds rx_edge's replica as in
the lane. That period is 0.3 to 0.4% longer than the one of the rx_osc ring
run at the same code, which gives ring_hz and the trained code. x1 is low for a fraction λ of the
period (the third stage's ramp) and high for the rest (the second stage's
ramp), and it falls (the release) once a period. With F the last release
before g_f and s = g_f − F:

- If x1 is still low (s < λT), the pulse forces it high and restarts the
  second stage's ramp. x1 falls at g_f + D(s), read from the gating run's
  table of D against s, with both axes scaled by T/T_0 (T_0 is the ring
  run's period at the gating run's code). D is at least the free high half,
  and longer the shorter x1 had been low before the pulse.
- If x1 has already risen on the ring's own phase (s ≥ λT), the pulse
  changes nothing and x1 falls at F + T.
- Either release waits for gate_n. When x3 is high before g_r, x1 falls at
  g_r + t_hold.
- A release less than the least release gap before the next g_f gives no
  clock, and every bit of that run counts as an error. This is the case
  without jitter. Jitter can bring any release that close, which the
  margins take as the gap's tail (below).

ck rises t_ck after every release. For the first bit after an edge on a
forced release, the phase from its crossing at the sampler input is

  φ = (t_slicer + t_gate + D(s) + t_ck − t_data)/UI

On a ring on frequency the next pulse comes back at s ≈ UI − D(s), near
the end of x1's low half, where D is close to the free high half. At tt
(block runs of ``build/venv/bin/python -m lumir.lane --corner tt``) the
model's pulses find x1 from 131 ps before to 64 ps after the end of its low
half, so the first bits of the PRBS7 period at CTLE code 4 take all three
branches (44 forced, 18 on the ring's own phase, 2 held). A ring error e
against the trained one e₀ keeps its ratio to the loaded period, so the
period is T·(1 ± 200 ppm)·(1 + e₀)/(1 + e).

Margins and BER
---------------

Each bit j of a run of n bits is sampled at s_j, and its margins are taken
from the run's own crossings at the sampler input, c_L and c_R:

- left: (s_j − c_L)/UI. The left crossing times its own release, so its DJ,
  RJ and SJ move the sample with it, and only the ring's RJ is left,
  σ = 0.003/√7 · √(j + 1) UI.
- right: (c_R − s_j)/UI − DJ − SJ_pp·|sin(π·n·f_SJ/f_B)|, with
  σ = √(2·0.015² + σ_ring²) UI for the RJ of both edges and the ring.
- voltage: the sampled signal on the bit's side of the threshold less the
  sampler offset, with σ the sampler noise and the front-end noise at the LA
  output added in quadrature. The front-end noise is not compressed by the
  limiter, which overstates it away from the crossings.

Each run also has a gap margin, taken once for its last bit. With g the time
from the release that clocks that bit to the next g_f, and g_min the least
release gap of the gating run that keeps a decided bit, it is

  (g − g_min)/UI − DJ − SJ_pp·|sin(π·n·f_SJ/f_B)|, with σ = √(2·0.015² + σ_ring²) UI

and σ_ring = 0.003/√7 · √n. The release is timed from the run's left
crossing and the pulse from its right one, so the gap carries the same terms
as the right margin, with the ring's RJ over the whole run. The slip margin
is the same with g_slip, the least gap that keeps the demux's count, in
place of g_min.

The ring's own RJ is the budget's allocation of 0.003 UIrms over a run of
seven bits, since ngspice's devices are silent in transient and no run
measures it.

A bit's error probability is the sum of the three Gaussian tails. A release
closer to the next gate pulse than g_min gives a ck pulse too short to
decide, and the demux delivers the bit before in its place. Closer than
g_slip, the pulse is lost to the demux's divider or never reaches VDD/2,
and the demux slips. The slip reads the rest of its word from the wrong bits
and moves every later word until the logic above the slice realigns them.
We count a stale bit as one error and a slip as four, the whole word, which
bounds the word's loss wherever the bit falls in it. Since g_slip ≤ g_min,
the lost clock of a run costs P(gap margin) + 3·P(slip margin). A run that
already loses its clock without jitter keeps its count of one half for each
bit and adds no tail, and counts as a sure slip when its gap is short of
g_slip or its bits and ck edges differ in number. The estimate is the sum of
the bits' errors and the lost clocks' errors over the bits of the period, the
worse of +200 and −200 ppm, and never above one half. DJ and SJ are taken at
their worst, not convolved. The rate is always an estimate and is printed
with what it assumes. The bench reports the worst of the cases at 0, +10 mV
and −10 mV input-referred offset (the specification's limit), each at the
trained code's ring error and at ±0.5% (the tracking band).

The slip rate (``log10_slip_rate``, row ``slip_rate``) is the sum of the
slip tails over the bits of one PRBS7 period, with the same jitter, the same
cases and the same floor of −40, and the worst of all those cases.

Beside the worst per-bit margin, the bench and ``make model`` print for the
case without offset the least gap margin and its run (``gap_margin_ui``,
``gap_margin_run_bits``) and the lost clocks' part of the estimate
(``log10_ber_lost_clock``). Bench model also prints the gating run's figures
below, on a training time-out too.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``least_gap_ps``, ``least_gap_low_ps``
     - g_min, and the largest gap of an isolated bit that did not decide below it
   * - ``slip_gap_ps``, ``slip_gap_low_ps``
     - g_slip, and the largest gap of an isolated bit that slipped below it
   * - ``stale_bits``, ``slip_bits``
     - isolated bits of both gating runs that were stale, and that slipped
   * - ``clock_to_q_ps``
     - the sampler's clock-to-q time on the full bits of the gating run

``kept_gap_ps`` and ``failed_gap_ps`` are no longer printed, as the
brackets take their place.

Tracking over temperature
-------------------------

TRACK steps the shared DAC code to hold the tracking ring at its target, so
the gated ring follows the temperature only as far as r(k) = trk/ring stays
the same from code to code. We model the logic's TRACK state on the slice
parameters (``lumir/model/tracking.py``) as the temperature crosses −40 to
105 °C. Both rings move with the drift per kelvin α of the drift run:

    f(k, T) = f_corner(k) · (1 + α·(T − T_corner))

Training at one end of the range takes the code k₀ nearest 625 MHz. The
final 1024-cycle window gives the target 5120·trk/clk4, rounded as the
divider rounds it, and the long counts of the codes either side of 625 MHz
give the first band. The temperature then moves to the other end in 2900
windows of 2048 ref_clk cycles (0.05 K each), and every window is judged as
the logic judges it, with the band taken again after each step. A count is
the nearest integer to f/4 over the window.

The loop holds trk, not clk4, so after the code has moved from k₀ to k the
gated ring sits at 625 MHz · r(k₀)/r(k), within the band. With a flat ratio
the error stays within the band (half a step and up to 3 counts) and the
target's rounding from two 1024-cycle counts (up to about 2 counts).
The bench prints ``tracking_error_pct``, the largest error magnitude over
the sweep trained at −40 °C and the one trained at 105 °C, with the signed
worst of each and both trained codes. A slice without a drift figure, or a
training whose final window misses 2560 by more than 12 counts, fails the
bench.

The figures below come from ``build/venv/bin/python -m lumir.model.tracking
SLICE`` on the slice.json of one model bench run at each corner by hand
(``SIGNOFF_CORNER=CORNER build/venv/bin/python -m lumir.model.bench --dir
DIR``), whose own figures agree. The first drawing of the tracking ring is
kept for comparison. ss_hot and ss_cold were not run by hand. Their steps
are 0.2 to 0.3%, against 0.7 to 0.9% at the fast corners.

.. list-table::
   :header-rows: 1

   * - Slice parameters
     - Drift (1/K)
     - Trained codes (−40 °C, 105 °C)
     - Worst from −40 °C
     - Worst from 105 °C
   * - tt, first drawing of the tracking ring
     - −4.50e-4
     - 39, 52
     - −0.988% (code 49)
     - +1.117% (code 42)
   * - tt, tracking ring drawn as a copy
     - −4.86e-4
     - 37, 50
     - −0.401%
     - +0.382%
   * - ff_cold, copy
     - −6.16e-4
     - 18, 31
     - −0.495% (code 18, −35.5 °C)
     - +0.473% (code 19)
   * - ff_hot, copy
     - −5.10e-4
     - 21, 30
     - −0.451% (code 21)
     - +0.412% (code 23)

The clean-clone CI run of 637d257, with the DAC's reference at 50 units,
gives 0.421, 0.208, 0.160, 0.455 and 0.462% at tt, ss_hot, ss_cold, ff_cold
and ff_hot (row ``tracking_error``). The table above was run on the drawing
with 48 reference units.

On the first drawing trk/ring rose from 0.937 at code 0 through 0.951 at 45
to 0.998 at 127, and over the eleven codes that the drift moves the loop at
tt, r changed by 0.59% (39 to 49) and 0.75% (52 to 42). On the copy the
error is the band's. At ff_cold the first band is the long counts' step at
code 18 plus 3 counts (25 counts, 0.49%), and the ring drifts to the band's
edge before the first step, which leaves 0.005% to the row.

Wake
----

IDLE powers down the CTLE, the LA, rx_edge, the gated ring, the sampler and
the demux, and the LA's offset loop loses its correction there. WAKE raises
``offset_fast`` with the release of pd, which shorts most of the loop's
strips (Limiting amplifier and edge slicer, section rx_la), and lowers it
once the words are clean. The logic's testbench gives the slice an
input-referred offset at the CTLE input of

    V_os(t) = V_n + (V_u − V_n) · exp(−(t − t_b)/τ)

after the bias settling t_b, and V_u before it. τ is the fast time constant
while ``offset_fast`` is high and the normal one after it, with the loop's
progress kept as an equivalent time (Training and tracking logic, section
Testbench). An offset beyond the BER table's last column (120 mV) reads as an
error rate of 0.5.

The un-nulled offset V_u is four standard deviations of the raw chain
offset at the CTLE input, 4 × 6.12 mV = 24.5 mV, from ten mismatch samples
with the loop opened (Front end: pads, termination and CTLE, section Offset loop). The wake run applies
V_u at the CTLE input and reads the offset as the mid tap over the CTLE's DC
gain and the mid tap's gain at 30 MHz:

- t_b is the latest time after the release from which each of the supply
  currents of rx_ctle, rx_la and rx_edge stays within 1%. rx_edge's current
  follows the mid tap, so its settling holds part of the offset's decay. It
  is the latest at every corner but ss_cold, where rx_la's is.
- V_n is the offset at 1 µs, with ``offset_fast`` still high.
- The fast and the normal time constant are read from 80% to 20% of the
  decay after the offset steps from zero back to V_u at 1.3 µs and at
  1.9 µs, each from zero correction as at a wake. After the release the
  bias ramp at the slow corners is slower than the fast loop and hides its
  decay.

The gated ring and its replica are static CMOS starved from nstv, and the
demux is static CMOS held in reset, so none of them has a bias to settle and
they are left out. rx_dac cuts nstv in IDLE, and nstv settles within 1 mV
192 ns after the wake at tt and 271 ns at ss_cold (Gated oscillator and
bias, section Outputs in IDLE), inside the bias window. The sampler is in the run
as the LA's load. Its tail is ck, held low, so it draws leakage only and is
not settled.

The loop nulls V_u to 3.2 to 3.7 mV at every corner, and bench model
prints what it leaves as ``offset_left_mv`` (row ``offset_left_mv``, at most
10 mV). Front end: pads, termination and CTLE, section Offset loop, gives the loop's gain and range and
the wake at every corner on the present circuits.

Bench model prints the wake run's figures beside ``wake_word_clocks``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``offset_unnulled_mv``
     - V_u, at the CTLE input
   * - ``offset_nulled_mv``
     - V_n, what the loop leaves of V_u
   * - ``bias_settle_ns``
     - t_b after the release
   * - ``offset_tau_wake_us``
     - time constant with ``offset_fast`` high
   * - ``offset_tau_us``
     - time constant with ``offset_fast`` low

We ran the wake at every corner by hand (``blocks.frontend_run`` and then
``blocks.wake_run`` on the header and cells that ``parameters.corner_files``
writes, schematic blocks), and bench model at tt and ss_cold with ``signoff
sim signoff/lumir.toml model --corner CORNER``. The bench's wake figures at
tt and ss_cold are the same as those by hand. The other corners were not run
on the bench. The table below is of the earlier circuits (3745d3c), whose
loop stopped its correction at 18.8 to 29.2 mV, with V_u at the
specification's 10 mV over the residual ratio r.

.. list-table:: Wake run (schematic) and row ``wake`` (model)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Residual ratio r
     - 0.218
     - 0.234
     - 0.219
     - 0.205
     - 0.244
   * - V_u (mV)
     - 45.9
     - 42.8
     - 45.7
     - 48.8
     - 41.0
   * - V_n (mV)
     - 22.7
     - 17.7
     - 26.8
     - 26.5
     - 11.8
   * - t_b (ns)
     - 95
     - 130
     - 425
     - 79
     - 161
   * - Time constant, ``offset_fast`` high (ns)
     - 41.0
     - 52.5
     - 42.2
     - 32.8
     - 44.9
   * - Time constant, ``offset_fast`` low (µs)
     - 0.385
     - 0.479
     - 0.389
     - 0.312
     - 0.422
   * - Wake (word clocks), at most 64
     - 8.1
     - not run
     - 29.1
     - not run
     - not run

The two time constants are 9.1 to 9.5 times apart, as in la_ac, and each is
11 to 26% longer than la_ac's small-signal figure, since a step of this size
limits the output. The correction that the loop reaches is V_u − V_n,
18.8 mV at ss_cold to 29.2 mV at ff_hot. At ss_cold the wake is the
register write and the bias settling (425 ns), and the offset adds nothing.

Two runs show the row and the run failing. With the start at 2000 mV and the
normal time constant in place of the fast one, in a copy of the tt table run
through ``lumir.train``, the wake took 81.1 word clocks. At 1000 mV it took
64.1 with the normal time constant and 14.1 with the fast one. With
``offset_fast`` held low in a copy of the tt wake deck, the decay after
1.3 µs runs past its 300 ns window and the wake run stops with an error, so
bench model fails.

Parameters and runs
-------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run (``blocks.py``)
   * - g, f_c, f_pad, H_ctle per code, A1, p1, r, f_l, A23, p2, p3
     - ``frontend``: AC from 1 kHz to 10 GHz of the source, board capacitors,
       pads, termination, rx_bias, rx_ctle at all eight codes, rx_la,
       rx_edge and rx_sampler
   * - front-end noise
     - ``frontend_noise``: .noise at the LA output, CTLE code 7
   * - sampler noise
     - ``sampler_noise``: .noise of rx_sampler, ck stepped through the levels
       that keep its input pair in saturation, least input-referred noise
       integrated to 3.1 GHz
   * - sampler offset
     - ``sampler_offset``: rx_sampler on a ±10 mV ramp over 80 clock cycles
   * - t_data, t_slicer, t_gate, P, D(s), t_hold, λ, t_ck, L1, L3
     - ``gating``: rx_bias, rx_la, rx_edge, rx_osc, rx_sampler and rx_demux
       driven at the LA input through 500 Ω with real edges, at the DAC code
       nearest 625 MHz, a 1010 preamble and isolated bits of 0.80, 0.65,
       0.50, 0.875 and 0.95 UI after runs of four. 0.875 and 0.95 bring the
       next pulse late in x1's low half, where the lane's first bits fall.
       Every delay is read ahead of the graded ones (section Lost clock).
       D(s) is the delay from g_f to x1 falling over every pulse that finds
       x1 low and is not held, as a table against s (releases within 10 ps
       of s are merged into their median). t_hold is the median of x1
       falling less g_r over the releases whose x3 rose before g_r (in a run
       with none, the NAND's least delay from x3 rising to x1 falling), and
       λ is the median low fraction of x1 over ring cycles with no pulse
       near them. x1 and x3 are read inside rx_osc (``xosc.xring.x1``,
       ``xosc.xring.x3``), so a drawn rx_osc must keep those nets. When
       gate_n holds every forced release (P longer than the high half), the
       table holds one entry, the delay from g_f to x1 rising plus the free
       high half.
   * - g_min, g_slip
     - ``gating`` goes on with graded isolated ones, and a second run
       (``graded``) of the same deck grades them finely (section Lost clock)
   * - f(code), tracking ring f(code)
     - ``ring``: rx_osc and rx_bias at codes 0, 64 and 127, then the code
       search of the oscillator notes (Gated oscillator and bias, Code
       search), which ends with the code nearest 625 MHz and its neighbour
       across it run. The tracking ring is read on its own clock ahead of
       the divider (``xosc.xtrack.ckt``), over the same four cycles as ck.
   * - drift per kelvin
     - ``ring`` at the nearest code, 10 K above the corner (bench model only)
   * - bias settling, un-nulled and nulled offset, offset loop time constants
     - ``wake``: rx_bias, the pads and rx_term on a quiet line, rx_ctle
       (code 0), rx_la, rx_edge and rx_sampler, each block on its own
       supply. pd falls and ``offset_fast`` rises 20 ns in, with rx_bias on.
       A source in series with each CTLE input holds the un-nulled offset
       until 1 µs, then steps it to zero, back at 1.3 µs, to zero at 1.6 µs
       and back at 1.9 µs, where ``offset_fast`` falls. The run ends at
       4.4 µs (section Wake).

The ring curve is log f against log I(code), with I(code) = (88 + c mod 16)
(13/11)^(c div 16) from the DAC's design, through the runs, and corrected to
pass through every run. Outside bench short, the code nearest 625 MHz and its
neighbour are always transistor runs.

Each bench makes the block runs that it uses, in its own run folder:

- Bench model makes them all. It takes the ring at the trained code from the
  block run at that code, and runs the same deck only when the trained code
  was not run.
- Bench lane makes no drift run, because the training holds the
  temperature. Its slice parameters carry no drift figure
  (``drift_per_kelvin`` is null), and the bench prints that.
- Bench short uses only the CTLE code that the logic trains. It makes no
  drift run and no ring search. The ring runs at codes 0, 64 and 127 only,
  and the gating run takes the search's predicted code with the ring
  table's frequency there.

The short bench's reduced runs rest on the BER table being indexed by the
ring's error against 625 MHz. The logic trains the DAC on the same ring
table, so the CTLE sweep sees a ring within half a step of the table's
625 MHz whichever codes the table rests on, and the gating run needs a code
near 625 MHz, not the nearest one. The front-end, noise, sampler, wake and
gating runs all feed the BER table or the offset during the sweep, so they
stay. In the short bench's runs at the five corners, the estimate stayed at
or below 10^-18 at every CTLE code for ring errors within ±1% and offsets
up to 10 mV, and the trained DAC code's table error was −0.28 to +0.01%.
Every code passed the sweep, and the logic picked code 3, the centre of the
run 0 to 7, as with the full block runs.

The slice parameters for the logic's bench at tt are generated by
``build/venv/bin/python -m lumir.model.parameters --corner tt --out
tests/cases/slice_tt.json`` (``make slice-tt``). Their BER table covers the
eight CTLE codes, ring errors from −3 to +3% and offsets from 0 to 120 mV, the
worse of either sign.

Results
-------

The present figures come from benches ``model`` and ``lane`` in ``signoff
run signoff/lumir.toml`` as ``.ci/run`` ran it on a clean clone, with the
redesigned gating, the release rule of the last section and the ring period
of the gating run. The model is fed by schematic block runs at each corner,
and the codes are the ones that the logic trained on it.

.. list-table:: Bench model and the lane's comparison, long channel (model)
   :header-rows: 1

   * - Corner
     - Codes (DAC, CTLE)
     - log10 BER estimate
     - Worst margin (UI), run
     - First-bit phase (UI)
     - Eye width (UI)
     - Wake (word clocks)
   * - tt
     - 73, 4
     - −40
     - 0.348, 2
     - 0.419 to 0.474
     - 0.912
     - 6.1
   * - ss_hot
     - 108, 4
     - −39.1
     - 0.290, 7
     - 0.467 to 0.497
     - 0.929
     - 8.1
   * - ss_cold
     - 101, 4
     - −39.3
     - 0.290, 7
     - 0.490 to 0.516
     - 0.917
     - 29.1
   * - ff_cold
     - 50, 4
     - −40
     - 0.360, 1
     - 0.380 to 0.465
     - 0.902
     - 4.1
   * - ff_hot
     - 61, 4
     - −40
     - 0.349, 2
     - 0.390 to 0.472
     - 0.917
     - 4.1

−40 is the floor of the estimate's arithmetic. At ss_hot and ss_cold the
worst case is the −10 mV offset, on the last bit of a run of 7. That table
was run before the gap's tail entered the estimate (see Lost clock). The
bathtub and jitter tolerance plots at tt and ss_cold (``make model CORNER=tt
CH=long`` and ``CORNER=ss_cold``) were made on the same circuits. The tables that follow
in this section were run on the circuits before the sampling-phase redesign
and with the first release rule, and are kept as the record of that design.

The figures below come from the model, fed by schematic block runs, and are
printed by ``make model CORNER=tt CH=long`` and ``make model CORNER=ss_cold
CH=long``. The wake figures are not printed there, and come from the same
pipeline's wake run (at tt, the values in ``tests/cases/slice_tt.json``). The
DAC code is the ring run nearest 625 MHz, and the CTLE code is the one with
the lowest estimate. Bench model prints the same link figures at the code that
the logic trains. The lane's figures at CTLE code 7 are those of the README
(schematic, bench lane).

.. list-table:: Block figures (schematic runs of bench model's pipeline)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - DAC code nearest 625 MHz (MHz)
     - 70 (626.49)
     - 95 (624.76)
   * - f(0) and f(127) (MHz)
     - 377.2, 868.8
     - 344.1, 726.9
   * - Drift at a fixed code (%/K)
     - −0.049
     - −0.008
   * - Gate pulse P (UI)
     - 0.506
     - 0.554
   * - t_slicer rising, falling (ps)
     - 352, 361
     - 460, 437
   * - t_gate, t_nand, t_ck (ps)
     - 0, 60, 105
     - −20, 74, 140
   * - t_data (ps)
     - 174
     - 190
   * - Least release gap (ps)
     - 169
     - 290
   * - Sampler noise (mVrms), offset (mV)
     - 0.83, 0.27
     - 2.37, 1.27
   * - Front-end noise at the LA output (mVrms)
     - 37.9
     - 29.1
   * - Bias settling (ns), offset loop τ on wake and in operation (µs)
     - 43, 0.30 and 0.31
     - 367, 0.34 and 0.35

.. list-table:: Link figures (model, long channel, PRBS7)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - CTLE code with the lowest estimate
     - 4
     - 3
   * - Eye width (UI), height (mV)
     - 0.920, 1431
     - 0.938, 1053
   * - First-bit phase, least to greatest (UI)
     - 0.718 to 0.730
     - 0.829 to 0.846
   * - log10 BER at 0, +10 and −10 mV (each the worst of the code's ring
       error and ±0.5%)
     - −8.43, −7.22, −7.41
     - −1.53, −1.61, −1.34
   * - Worst per-bit margin (UI, run length)
     - 0.106, last bit of a run of 4
     - −0.003, last bit of a run of 7
   * - At CTLE code 7: eye width (UI), phase (UI)
     - 0.920, 0.719 to 0.728
     - 0.891, 0.829 to 0.846
   * - Lane at CTLE code 7: eye width (UI), phase (UI)
     - 0.898, 0.725 to 0.759
     - 0.837, 0.76 to 0.88
   * - Bathtub: phases within 1e-12
     - 0.05 to 0.70
     - 0.05 to 0.70

The other three corners were run the same way (``make model CORNER=...
CH=long``):

.. list-table:: Link figures at the other corners (model, long channel, PRBS7)
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - ff_hot
   * - DAC code nearest 625 MHz (MHz)
     - 101 (623.93)
     - 48 (626.42)
     - 58 (624.89)
   * - Gate pulse P (UI), t_slicer rising and falling (ps), t_data (ps)
     - 0.539, 426 and 438, 203
     - 0.480, 283 and 293, 148
     - 0.478, 287 and 323, 163
   * - CTLE code with the lowest estimate
     - 3
     - 6
     - 5
   * - Eye width (UI), height (mV)
     - 0.931, 1561
     - 0.944, 1279
     - 0.939, 2041
   * - First-bit phase (UI)
     - 0.817 to 0.831
     - 0.634 to 0.663
     - 0.639 to 0.690
   * - log10 BER, worst of 0 and ±10 mV
     - −1.75
     - −15.86
     - −13.79
   * - At CTLE code 7: eye width (UI), phase (UI), log10 BER
     - 0.863, 0.818 to 0.830, −1.17
     - 0.937, 0.634 to 0.663, −16.47
     - 0.938, 0.639 to 0.689, −11.47
   * - Lane at CTLE code 7: eye width (UI), phase (UI)
     - 0.841, 0.75 to 0.87
     - 0.941, 0.649 to 0.681
     - 0.934, 0.670 to 0.704

The estimate misses 1e-12 at tt and at both slow corners, and meets it at
both fast corners. At tt and the slow corners every first bit is sampled
0.72 to 0.85 UI after its crossing, while the bathtub keeps 1e-12 only up to
about 0.70 UI, because the data's DJ, RJ and SJ all sit on the right of the
bit. At the fast corners the phase is 0.63 to 0.69 UI. At both slow corners
the gate pulse is longer than T/2, so every release waits for gate_n to
rise, and at ss_cold the slicer is 2.4 times slower than t_data. The left
wall of the bathtub lies near 0.05 UI, because the left crossing times its
own release and only the ring's jitter is left there.

Each run writes its plots as ``doc/model_eye_CORNER_CHANNEL.png``,
``doc/model_bathtub_CORNER_CHANNEL.png`` and
``doc/model_jtol_CORNER_CHANNEL.png``. The jitter tolerance is zero at the
model's phase at tt and the slow corners. With the first bits moved to the
bathtub's centre it is 0.35 UIpp at high SJ frequencies and rises as 1/f below
about 30 MHz.

At CTLE code 7 the model's eye is within 7% of the lane's at every corner
(2.5% wider at tt, 6.4% at ss_cold). The first-bit phase against the lane
is covered in the next section.

Over the short channel at tt (``make model CORNER=tt CH=short``) the
lowest estimate is at CTLE code 3, with an eye 0.990 UI wide and 1431 mV
high, first-bit phases of 0.720 to 0.726 UI and an estimate of 10^-10.25,
the worst of the three offsets.

The bias settling and the offset loop's time constants in the block table
above came from a wake run that released rx_la alone from 10 mV at its input,
before rx_la had its ``offset_fast`` switch. The present wake run is in
section Wake.

Lost clock
----------

A release too close to the next gate pulse leaves ck a short pulse, and the
pulse shrinks in height as well as in width as the gap closes, because the
gate pulse forces x1 high again before its fall is complete. Two losses
follow, and the gating run tells them apart by what the demux delivers.

- A stale bit. ck crossed VDD/2 and the divided clocks kept count, but the
  sampler did not decide, so the demux delivers the bit before in its
  place. That is one bit error.
- A slip. ck never reached VDD/2, or a period of clk4 or clk10 around the
  bit held other than 4 or 10 ck pulses, so the demux did not count the
  pulse that the sampler saw. Every later word moves.

The run reads q0 to q3 100 ps ahead of each rising crossing of clk4, where
the gearbox captures them, aligns the word bits to the ck pulses on the
preamble, and follows that alignment through every miscount of clk4. A
bit is decided when the three delivered bits about its own pulse hold its
level once, and stale when they hold it nowhere. A pulse that sampled the
sampler input outside the bit (the synthetic tests make one) is left out of
g_min, as the phase margins price it.

Graded ones
~~~~~~~~~~~

The width of an isolated bit does not grade its gap at all corners,
because the release after its first gate pulse depends on what the ring
did before. Between the isolated bits of 0.635 and 0.64 UI, which follow
different runs and are of different signs, the gap jumped from 51.8 to
126.8 ps at ss_hot. The gating run therefore goes on, after its five
isolated bits, with isolated ones of 0.71 down to 0.44 UI in steps of
0.03 UI. Each starts 5 UI after the edge that ended the one before, so the
ring meets its first edge in the phase that a run of zeros leaves in data,
and a period of clk4 that slipped holds one of them at most. They run
widest first, because a bit that loses its clock upsets the ring for the
next one. Ones are graded as q rises through the sampler's longer set
path.

The first version ended each graded one on the bit grid 4 UI after the one
before, so its first edge met the ring up to half a period away from the
phase that data leave. At ff_cold on the repaired rx_edge, rx_la and rx_ctle
(454ca46) the release then jumped between neighbouring widths from a forced
one to one held until gate_n rose, the second run placed no gap between
-22.8 and 53.7 ps, and bench model failed on its bracket. With the ones set
a whole spacing after the last edge, bench model on c1cd864 closes the
bracket at ff_cold (96.6 to 103.1 ps) and ss_hot (77.3 to 83.2 ps).

Only bench model judges the thresholds (rows ``ber_long`` and
``slip_rate``). Bench lane and bench short train their codes on the first
run alone, each threshold then the least coarse gap that kept, the top of a
bracket of about 50 ps, and make no second run. Their training
sees the same or a higher threshold than bench model's, and the figures
they hold (eye, phase, pulse, words) do not depend on it.

A second run of the same deck (``graded``) repeats them 0.003 UI apart,
from one step above the narrowest coarse one that decided, with every
wider one decided, down to the widest coarse one below it that slipped.
Near the thresholds a step of 0.003 UI moves the gap by 5 to 11 ps. Each
threshold is the least gap of a bit that kept (decided, or kept the count)
above every gap of a bit that lost, and the run fails when the largest gap
that lost lies more than 15 ps below it. A bit kept below a loss is left
out, so the threshold lies above every loss.

The gap is read where x1 falls through 80% of VDD and moved to its VDD/2
crossing by the median lag of the full falls, because the next gate pulse
cuts a short release off before VDD/2. The release is the last such fall
between the two gate pulses, as the ring's own fall can start just after
the first one and be held. Where the ring did not let go before the next
gate pulse, a graded one takes the release delay of the wider one before
it. In the first version's pattern, the graded ones at ff_cold went from
gaps of about 50 to 60 ps straight to no release before the next gate
pulse.

Results
~~~~~~~

The table comes from ``signoff sim --out build/signoff/model_CORNER
signoff/lumir.toml model --corner CORNER`` on commit 3eb7a17, with the first
version's graded ones and the circuits of 3745d3c, the model on
schematic blocks with rx_osc extracted, long channel. The CPU time of the
gating runs is that of both runs together, and the bench's is the whole
bench, both as the bench logs them.

.. list-table:: Stale bits and slips (bench model, model on schematic blocks with rx_osc extracted, long channel)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Codes (DAC, CTLE)
     - 50, 4
     - 115, 4
     - 112, 4
     - 25, 4
     - 37, 4
   * - g_min, bracket below (ps)
     - 69.0, 62.5
     - 95.2, 89.3
     - 111.3, 104.4
     - 54.1, 49.5
     - 65.1, 59.5
   * - g_slip, bracket below (ps)
     - 69.0, 62.5
     - 95.2, 89.3
     - 111.3, 104.4
     - 54.1, 49.5
     - 65.1, 59.5
   * - Stale bits, slips (of 27 isolated bits)
     - 0, 10
     - 0, 17
     - 0, 17
     - 0, 13
     - 0, 10
   * - log10 BER estimate at 0, +10 and −10 mV
     - −32.14, −35.45, −29.00
     - −10.45, −11.94, −9.07
     - −12.43, −14.04, −10.93
     - −40, −40, −40
     - −40, −40, −38.44
   * - log10 slip rate, worst case
     - −29.61
     - −9.67
     - −11.53
     - −40
     - −39.04
   * - Worst per-bit margin (UI), run
     - 0.352, 7
     - 0.250, 7
     - 0.242, 7
     - 0.387, 4
     - 0.374, 2
   * - Least gap margin at 0 mV (UI), run
     - 0.248, 7
     - 0.128, 7
     - 0.143, 7
     - 0.318, 1
     - 0.282, 2
   * - Sampler clock-to-q on full bits (ps)
     - 160.3
     - 207.4
     - 207.3
     - 120.3
     - 126.1
   * - Gating runs, bench model (CPU seconds)
     - 85, 136
     - 84, 135
     - 88, 152
     - 101, 155
     - 90, 146

No corner showed a stale bit. At every corner the bit just above g_slip
decided and kept the count, and the one below it slipped, so both
thresholds are the same. Rows ``ber_long`` and ``slip_rate`` are met at tt,
ff_cold and ff_hot and missed at ss_hot and ss_cold. The thresholds are
higher than those of the ck-high criterion below (68.5 ps at ss_hot), not
lower, because the short pulse is a runt. At ff_hot a graded one of
58.7 ps decided below one of 59.5 ps that slipped, and the threshold stays
above the loss.

The slow corners' losses, read on the graded run of the same benches:

- ss_hot: the one of 0.647 UI (gap 95.2 ps) gave ck a peak of 1.50 V and
  179 ps above VDD/2, and kept its clock. At 0.644 and 0.641 UI (89.3 and
  83.5 ps) ck peaked at 1.36 and 1.20 V for 153 and 121 ps, the sampler
  decided the one, and the period of clk4 around it held five ck pulses.
  At 0.638 UI (77.4 ps, 1.01 V for 81 ps) the sampler did not decide, and
  from 0.635 UI (70.7 ps, 0.82 V) on ck stayed below VDD/2.
- ss_cold: at 0.644 UI (104.4 ps) ck peaked at 1.29 V for 154 ps, the
  sampler decided and the divider missed the pulse. At 0.641 UI (97.5 ps,
  1.01 V for 96 ps) the sampler did not decide.

So the divider is the first to lose a runt, and the sampler follows one or
two steps later. We set the thresholds by hand in the ss_hot run's link
parameters (``bench.link_figures`` at CTLE code 4 and the trained ring
error):

.. list-table:: ss_hot with the thresholds set by hand (model)
   :header-rows: 1

   * - g_min, g_slip (ps)
     - log10 BER estimate
     - log10 slip rate
   * - 95.2, 95.2 (as run)
     - −9.07
     - −9.67
   * - 83.5, 77.4
     - −10.22
     - −10.99
   * - 70, 70
     - −10.98
     - −11.58
   * - 60, 60
     - −11.79
     - −12.40
   * - 57, 57
     - −12.05
     - −12.65

The second row is the best that a demux counting every pulse that crosses
VDD/2 could give, with the sampler's own limit for g_min. ``ber_long``
needs both thresholds near 57 ps, where ck peaks below 0.64 V (the graded
one of 0.632 UI, 63.9 ps) and never reaches VDD/2. The sampler and the
demux cannot decide or count on such a pulse, so the repair lies in the
height of ck after a short release, in rx_osc.

Record of the ck-high criterion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until the graded ones, the gating run counted an isolated bit as clocked
when its ck pulse stayed high for the clock-to-q time of the full bits.
With the gap's tail in the estimate, bench model first missed the BER row at
tt (10^-10.74), and at ss_cold the logic's training timed out in FAIL. The
least gap was the least kept gap of the gating run,
243 ps at tt and 380 ps at ss_cold, and the threshold behind it was high,
because the ring must leave ck high for the sampler's clock-to-q time after
a release (266 ps at tt and 347 ps at ss_cold). The gating run now resolves
the threshold (Parameters and runs), isolated bits of 0.64 and 0.635 UI
joined those of 0.60 and 0.55 UI, and rx_sampler's output stage was redrawn (Sampler and demux,
rx_sampler).

The table comes from ``signoff sim signoff/lumir.toml model --corner
CORNER`` at each corner, the model on schematic blocks with rx_osc
extracted, long channel. A failed gap of none means that no isolated bit
with a release before its second pulse lost its clock. The CPU time is that
of the gating run alone.

.. list-table:: Lost clock (bench model, model on schematic blocks with rx_osc extracted, long channel)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Codes (DAC, CTLE)
     - 50, 4
     - 115, 4
     - 112, 4
     - 25, 4
     - 37, 4
   * - log10 BER estimate at 0, +10 and −10 mV
     - −37.77, −39.98, −34.40
     - −12.95, −14.62, −11.38
     - −16.61, −18.49, −14.83
     - −40, −40, −40
     - −40, −40, −40
   * - Lost clocks' part at 0 mV
     - −37.77
     - −12.95
     - −16.61
     - −49.03
     - −51.15
   * - Worst per-bit margin (UI), run
     - 0.352, 2
     - 0.251, 7
     - 0.245, 7
     - 0.389, 1
     - 0.389, 2
   * - Least gap margin at 0 mV (UI), run
     - 0.271, 7
     - 0.147, 7
     - 0.171, 7
     - 0.309, 1
     - 0.317, 2
   * - Clock-to-q time (ps)
     - 160.7
     - 207.4
     - 207.4
     - 112.9
     - 126.1
   * - Least gap, kept gap, failed gap (ps)
     - 45.7, 186.5, none
     - 67.5, 129.3, 54.4
     - 73.1, 126.7, 62.2
     - 60.0, 286.7, 47.8
     - 28.2, 266.1, none
   * - Gating run (CPU seconds)
     - 116
     - 105
     - 118
     - 158
     - 95

The row is met at four corners and missed at ss_hot by 0.62 decades. The
lost clocks decide the estimate at tt and at both slow corners. At ss_hot
the worst case is −10 mV, with the least gap margin on a run of 7, whose
last release is the ring's own. With the same link parameters and the least
gap set by hand, ss_hot gives −12.00 at 60 ps, −12.69 at 52 ps and −13.31 at
45 ps. A pulse lasts the least gap plus 140 ps there, so the row needs a
clock-to-q time of about 200 ps at ss_hot against the 207 ps of the run.

At both slow corners the 0.635 UI bit got no ck pulse and the 0.64 UI bit
kept its clock, so the least gap lies between 54.4 and 129.3 ps at ss_hot
and between 62.2 and 126.7 ps at ss_cold. At ff_cold the 0.50 UI bit lost
its clock with a gap of 47.8 ps. The least gap takes the least ck high time
beyond the gap over the bits up to the kept gap, which is 134 to 140 ps at
the slow corners. That time falls for the shortest gaps, as x1 has not
settled low: 53 ps for the 0.50 UI bit at ff_cold against 89 to 95 ps for
the others. So within the bracket the threshold may lie above the least
gap. ss_cold gives −12.39 at 100 ps and −10.21 at its kept gap of 126.7 ps,
so its row holds for a least gap up to about 104 ps. At tt and ff_hot no
bit with a release lost its clock, and the estimate meets the row even with
the least gap at the kept gap (−16.40 at 186.5 ps at tt, −14.40 at 266.1 ps
at ff_hot), as it does at ff_cold (−13.38 at 286.7 ps).

With the isolated bits of 0.60 and 0.55 UI alone, the faster sampler gave
a least gap of 59.6 ps at ss_hot, below every measured gap there, and an
estimate of −12.04. The bits of 0.64 and 0.635 UI closed that bracket from
below and raised the least gap to 67.5 ps. The figures above come from
those seven bits. With all nine, as the bench now runs them, ss_hot gives a
least gap of 68.5 ps between 51.8 and 126.8 ps, and −11.13 (``signoff sim
signoff/lumir.toml model --corner ss_hot`` on 28d140b), and tt gives
−33.01. The CI run's figures are in the README.

First-bit phase against the lane
--------------------------------

The lane at tt (``build/venv/bin/python -m lumir.lane --corner tt``,
schematic, DAC code 73, CTLE code 4) samples its first bits 0.442 to
0.504 UI after their crossing at the sampler input. The model of the same
run, with the release rule of the first version, gave 0.345 to 0.414 UI, an
error of 0.097 UI. We took the lane's pieces edge by edge from its own
waveforms (``lane.dat``) and set them beside the gating run's.

.. list-table:: Pieces of the first-bit phase at tt, DAC code 73 (schematic)
   :header-rows: 1

   * - Piece (ps)
     - Gating run, 20 ps step
     - Gating run, 50 ps step
     - Lane, 50 ps step
   * - Mid tap to d, rising and falling
     - 166, 197
     - 169, 199
     - 178, 207
   * - Mid tap to gate_n falling, rising and falling
     - 209, 189
     - 208, 189
     - 218, 198
   * - Gate pulse P
     - 677
     - 689
     - 685
   * - Free ring period
     - 1604
     - 1614
     - 1619
   * - Forced release D at s of 730 to 810
     - 799 to 843
     - 824 to 846
     - 822 to 853
   * - Mid tap to sampler input
     - 352
     - 352
     - 354

The lane has no probe on x1, so its D is ck rising less g_f less the gating
run's t_ck (56 ps), and s is g_f less the previous ck rise plus t_ck. The
lane's D is read from a straight-line fit over its 138 first bits.

Three causes came out of the comparison.

- The first release rule took t_nand as the median of x1 falling less
  max(g_f + T/2, g_r) over the preamble of the gating run. In that run x1
  had already risen on its own 11 to 25 ps before two of the four pulses, so
  t_nand came out at −6 ps from a mixture of both branches. With it, every
  pulse of the PRBS7 period found x1 already high in the model, and the
  ring's own release came up to T/2 − P early. The transistor ring releases
  a forced pulse 800 to 860 ps after g_f, at or above its free high half
  (795 ps), and 136 of the lane's 138 pulses find x1 still low. The rule
  now reads D against s and t_hold from x3, as described under "Gated
  ring".
- gate_n falls 44 ps after d on rising edges and 8 ps before d on falling
  ones, since each direction opens its own branch of the XNOR. One t_gate
  for both moved the rising edges 25 ps early and the falling ones 25 ps
  late. The gate delay is now taken for each direction.
- The lane ran with a 50 ps maximum time step. The ring run at code 73
  gives 625.5 MHz at a 7 ps step, 624.7 MHz at 20 ps and 617.1 MHz at
  50 ps, and the gating run at 50 ps lengthens D by about 25 ps. The lane's
  ring and releases were therefore slow by its time step, which is not a
  property of the circuit. The model keeps its block runs at 7 and 20 ps,
  and the lane now steps at most 20 ps.

A smaller part remains in the slicer, which is about 9 ps slower in the lane
than in the gating run at the same step. The lane's mid tap crosses at
3.6 to 4.0 V/ns against 4.8 V/ns in the gating run, and the slicer delay is
still taken at the gating run's one amplitude.

.. list-table:: Model first-bit phase at tt, CTLE code 4, against the lane's 0.442 to 0.504 UI
   :header-rows: 1

   * - Model
     - Phase (UI)
     - Error (UI)
   * - First release rule, the lane's own block runs
     - 0.345 to 0.414
     - 0.097
   * - Release table and gate delay per direction, gating run at 20 ps
     - 0.398 to 0.466
     - 0.044
   * - The same, block runs of ``build/venv/bin/python -m
       lumir.model.figures --corner tt --channel long``
     - 0.398 to 0.466
     - 0.044
   * - The same, with the gating run at 50 ps and the ring at 617.1 MHz
       (its 50 ps run), three isolated bits
     - 0.433 to 0.491
     - 0.013

The second and fourth rows take every other parameter from the lane's own
``link.json``, and the third is the model alone from its own block runs,
read at CTLE code 4. The fourth row only shows that the lane's time step
accounts for much of the gap, and it is not how the model is fed.

The lane now runs with a 20 ps largest step. After the replica's stage 2
trim it samples its first bits at tt 0.437 to 0.474 UI after their
crossing, and the model of the same run gave 0.407 to 0.470 UI (error
0.030 UI). A lane run with probes added on x1 and x3 fed the model's
release rule the lane's own gate falls and s. The rule then gives 117 forced releases within 3 ps of the lane's,
and the 21 on the ring's own phase or held by gate_n 7 to 15 ps early. The
gap lay in s. Between pulses the lane's ring ran at 1604.8 ps (131 quiet
cycles), against the 1598.6 ps of the rx_osc ring run that the model took
as T, so the lane's pulses found x1 low more often. The gating run carries
the same loads as the lane, and its quiet cycles give 1604.9 ps at tt. The
model now takes T from there (see "Gated ring").

.. list-table:: Model first-bit phase at tt, CTLE code 4, lane at a 20 ps step (schematic lane, block runs of the same command)
   :header-rows: 1

   * - Model
     - Model phase (UI)
     - Lane phase (UI)
     - Error (UI)
   * - T from the rx_osc ring run
     - 0.407 to 0.470
     - 0.437 to 0.474
     - 0.030
   * - T from the gating run's quiet cycles
     - 0.419 to 0.474
     - 0.437 to 0.474
     - 0.017

Both rows come from ``build/venv/bin/python -m lumir.lane --corner tt``
with the committed circuits. The same change, with T read from the gating
runs of the lane's runs at ff_cold and ss_cold, gave errors of 0.016 and
0.008 UI against 0.022 and 0.005 UI before. The signoff run
prints the figure at every corner (README).

At ss_cold the lane's timing run (bench lane, CTLE code 7) sampled its first
bits 0.470 to 0.530 UI after their crossing. The model from its own block
runs (``build/venv/bin/python -m lumir.model.figures --corner ss_cold
--channel long``, DAC code 101) now gives 0.477 to 0.521 UI at CTLE code 7,
an error of 0.009 UI, and 0.477 to 0.510 UI at CTLE code 4, against 0.438 to
0.504 UI with the first release rule. There P + t_hold (824 ps) is about
as long as the forced release, so every release at CTLE code 4 is either
forced (52 of 64) or waits for gate_n (12), and none comes on the ring's own
phase.

Cost
----

The block runs of one corner take about 5 CPU minutes: five ring runs of 15
to 25 s, the drift run, the gating run, the front-end, noise, sampler and
wake runs (about 30 s together, the wake run 4 to 6 s) and, in bench model,
the ring at the trained code. The ring runs need 12 ns of settling each for
the DAC's decoupling. The BER table of the slice parameters is Python, with
its offsets to 120 mV and the gap's tail in every case.
The two tracking sweeps add less than 0.1 s.

The gating run at tt (DAC code 50, rx_osc extracted) took 78 CPU s with five
isolated bits and 104 s with seven. It runs in benches model, lane and short
at every corner. Bench model took 309 CPU s at tt.

With the graded ones the gating run is two runs. We ran the run before them
(commit 3745d3c) and the present one by hand at each corner's trained code,
one after the other on the shared machine (``blocks.gating_run`` on the
files of ``parameters.corner_files``):

.. list-table:: Gating run by hand (CPU seconds, rx_osc extracted)
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Nine isolated bits, one run
     - 64.4
     - 37.9
     - 44.0
     - 45.2
     - 39.8
   * - Five isolated bits and the graded ones, two runs
     - 77.9
     - 71.0
     - 92.5
     - 99.7
     - 72.6

Bench model itself, run with ``signoff sim --out`` at every corner on
commit 3745d3c and on 3eb7a17, one corner after the other, logged these:

.. list-table:: Bench model (CPU seconds, gating runs and whole bench)
   :header-rows: 1

   * - Commit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - 3745d3c, nine isolated bits
     - 50, 105
     - 51, 103
     - 60, 118
     - 62, 121
     - 45, 103
   * - 3eb7a17, with the graded ones
     - 85, 136
     - 84, 135
     - 88, 152
     - 101, 155
     - 90, 146

The graded ones add 28 to 45 CPU s to every bench that makes the gating
run (model, lane and short) at every corner.
