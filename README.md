# LUMIR

LUMIR is the receive slice of a 0.625 GBd NRZ port in the style of SGMII, on
SKY130 at 1.8 V ±5% from -40 to 105 °C. It takes a differential line at two
pads, terminates and equalizes it, recovers the clock with a gated
current-controlled ring oscillator that runs at the bit rate, samples each bit
with a StrongARM latch and delivers 4-bit words on clk4 with a 62.5 MHz word
clock clk10. Every data edge releases the ring in a fixed phase, so the slice
has no phase loop.

```
padp/padn -> rx_pad -> rx_term -> rx_ctle -> rx_la stage 1 -> stages 2, 3 -----------> rx_sampler -> rx_demux -> q0..q3, clk4, clk10
                                                   | mid                                ^ ck
                                                   +-> rx_edge --gate_n--> rx_osc ------+
                                                        d --> rx_replica --> dly   rx_ring, rx_dac, rx_tring -> trk
```

Each block is a hand-written SPICE subcircuit under `circuits/`, and
`circuits/rx_lane.sp` connects them. The lane is transistors from the pads to
the demux. Only the bench transmitter and the channel models are not.

## Results

The figures below are from `signoff run signoff/rx_osc.toml` and `signoff
run signoff/lumir.toml` as `.ci/run` ran them on a clean clone of 58dc97e.
rx_osc is drawn (`layout/rx_osc.py`), and every bench that uses it simulates
its extracted layout. The other blocks are schematic simulations of the
transistor circuits on the kit's models, so lane, short, pulse, offset, idle,
ctle and rl figures are marked "schematic, rx_osc extracted" where the
oscillator takes part. Model figures come from the link model, fed by block
runs made in the same bench at the same corner, and the logic figures from
the RTL in Icarus around the model's tt table and from the logic's OpenROAD
flow. The lane trains its codes first (block runs, link model, the logic's
training in cocotb), then runs PRBS7 over the long channel after a 24-bit
preamble with the trained DAC and CTLE codes and reads each word where the
gearbox captures it, at clk4's rise less the gearbox flop's setup.
ngspice's devices are silent in transient, so a bit count proves no low error
rate, and the BER is the model's estimate.

| Figure | Source | Specification | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| rx_osc DRC errors, LVS | extracted | 0, match | 0, match (196 devices, 17 ports) | | | | |
| rx_osc at the code nearest 625 MHz (%) | extracted | ±0.5 | +0.064 | +0.061 | -0.107 | +0.212 | -0.252 |
| rx_osc f(0), f(127) (MHz) | extracted | ≤ 375, ≥ 875 (pending) | 433.6, 830.9 | | | | |
| Tracking ring against gated ring, spread of trk/ring over codes 16 to 119 (%) | extracted | ≤ 0.25 (project) | 0.167 | 0.044 | 0.192 | 0.205 | 0.153 |
| Trained DAC code, CTLE code (long channel) | model | | 50, 4 | 114, 4 | 109, 4 | 25, 4 | 37, 4 |
| Bit errors, long channel | schematic, rx_osc extracted | 0 | 0 in 256 | 0 in 256 | 0 in 256 | 0 in 256 | 0 in 256 |
| Eye height at the sampler input, long (mV) | schematic, rx_osc extracted | ≥ 150 at ss | 1417 | 1626 | 1071 | 1272 | 1949 |
| Eye width at the sampler input, long (UI) | schematic, rx_osc extracted | ≥ 0.55 at ss | 0.943 | 0.915 | 0.915 | 0.905 | 0.907 |
| Eye width, model against lane (%) | model, lane | ≤ 20 | 1.0 | 1.5 | 2.6 | 0.5 | 1.3 |
| Eye width, model less lane, in magnitude (UI) | model, lane | ≤ 0.04 (project) | 0.009 | 0.014 | 0.024 | 0.004 | 0.012 |
| First-bit sampling phase (UI) | schematic, rx_osc extracted | 0.35 to 0.55 (project) | 0.456 to 0.474 | 0.507 to 0.519 | 0.529 to 0.543 | 0.403 to 0.443 | 0.403 to 0.455 |
| First-bit sampling phase (UI) | model | | 0.453 to 0.471 | 0.511 to 0.517 | 0.534 to 0.538 | 0.389 to 0.441 | 0.389 to 0.452 |
| First-bit phase, model against lane (UI) | model, lane | ≤ 0.025 (project) | 0.003 | 0.004 | 0.006 | 0.014 | 0.014 |
| Ring period in the lane (UI) | schematic, rx_osc extracted | | 1.0000 | 1.0045 | 1.0060 | 0.9990 | 1.0065 |
| Gate pulse (UI) | schematic, rx_osc extracted | 0.39 to 0.50 (project) | 0.445 to 0.451 | 0.475 to 0.478 | 0.480 to 0.486 | 0.396 to 0.416 | 0.396 to 0.419 |
| Words: largest skew of q's change from clk4's nearest fall (ns) | schematic, rx_osc extracted | ≤ 0.5 (project) | 0.263 | 0.339 | 0.344 | 0.207 | 0.217 |
| Isolated bits of 0.65 UI decided wrong | schematic, rx_osc extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| Eye height over the short channel (mV), trained CTLE code 3 | schematic | ≥ 150 | 1478 | 1659 | 1067 | 1297 | 2029 |
| Ring at the trained code against 625 MHz (%) | schematic, rx_osc extracted | ±0.5 | +0.064 | +0.061 | -0.107 | +0.212 | -0.252 |
| Gated ring's worst error while TRACK follows -40 to 105 °C (%) | model | ≤ 0.5 (project) | 0.389 | 0.200 | 0.180 | 0.456 | 0.478 |
| DAC steps under mismatch, 10 samples: least current step, largest frequency step over codes 16 to 119 (%) | schematic DAC, rx_osc extracted | > 0, ≤ 0.9 (project) | 0.634, 0.780 | | | | |
| Estimated log10 BER, long channel, lost clocks included | model | ≤ -12 | -34.3 | -11.945 (pending) | -13.2 | -40 | -37.7 |
| Estimated log10 slips per bit | model | ≤ -12 (project) | -34.9 | -12.5 | -13.8 | -40 | -38.3 |
| Worst per-bit timing margin (UI), run length | model | | 0.368, 7 | 0.259, 7 | 0.249, 7 | 0.392, 1 | 0.376, 2 |
| Least release-gap margin (UI), run length | model | | 0.270, 7 | 0.151, 7 | 0.160, 7 | 0.327, 1 | 0.276, 2 |
| Least release gap that keeps a decided bit and the demux's count, bracket below (ps) | schematic, rx_osc extracted (gating run) | | 71.1, 62.0 | 88.9, 83.0 | 99.0, 91.5 | 40.5, 36.2 | 92.0, 81.9 |
| Graded isolated ones lost as stale bits, as slips | schematic, rx_osc extracted (gating run) | | 0, 9 | 0, 11 | 0, 13 | 0, 7 | 0, 10 |
| Wake with kept codes (word clocks) | model | ≤ 64 | 10.1 | 13.1 | 31.1 | 7.1 | 9.1 |
| Offset the loop leaves from 4σ of the raw chain offset, 24.5 mV (mV) | schematic (wake run) | ≤ 10 (project) | 3.39 | 3.64 | 3.66 | 3.19 | 3.71 |
| Chain offset under mismatch, 10 samples at tt: largest magnitude, mean ± 3σ (mV) | schematic | ≤ 10; within ±10 (project) | 1.75; -2.51 to +2.19 | | | | |
| Slicer's larger threshold at the mid tap, own mismatch sample (mV) | schematic | ≤ 108 (project) | 29.0 | 39.7 | 50.7 | 11.5 | 14.4 |
| Offset loop time constant, offset_fast high and low (ns) | schematic (wake run) | | 43, 402 | 51, 475 | 53, 493 | 34, 331 | 38, 369 |
| Cold training (µs) | model | ≤ 200 (stretch) | 118.6 | 118.6 | 118.7 | 135.1 | 118.8 |
| Energy, block by block with clock buffers (pJ/bit) | schematic, rx_osc extracted | ≤ 50 at tt (stretch) | 22.8 | 20.3 | 15.6 | 25.5 | 34.7 |
| Supply current in IDLE of the blocks it powers down, nstv included (µA) | schematic, rx_osc extracted; gated ring and replica schematic | ≤ 50 (project) | 0.049 | 0.27 | 0.0008 | 0.012 | 13.1 |
| Power in IDLE: rx_bias, rx_osc with the DAC and tracking ring (µW) | schematic, rx_osc extracted | | 377, 904 | 332, 656 | 246, 631 | 426, 1231 | 584, 1271 |
| CTLE peaking at the top code (dB) | schematic | ≥ 12 at ss | | 17.6 | 18.1 | | |
| CTLE peaking at the lowest code (dB) | schematic | ≤ 2 at ss | | -0.37 | -0.31 | | |
| Differential return loss to 469 MHz (dB) | schematic | ≥ 10 | 33.5 | 21.9 | 25.1 | 21.1 | 24.0 |

The osc bench and the model's block runs share one ring deck, with ck
loaded by rx_sampler and the demux's clock buffer as transistors. The lane
and the gating run step at most 25 ps, which runs the ring about 0.26%
slower than the ring runs' 7 ps (doc/osc.rst, Loads). The DAC span falls
short of the specification's 0.6 to 1.4 times 625 MHz at tt, and its rows
stand in `signoff/pending` as out of reach after three recorded attempts
(doc/span/).

The BER estimate assumes DJ 0.1 UIpp on both edges, RJ 0.015 UIrms an edge,
ring RJ 0.003 UIrms over 7 bits, SJ 0.2 UIpp at fB/200, ±200 ppm data offset,
the sampler and front-end noise from .noise runs, the ring at its trained
error and at ±0.5%, and offsets of 0 and ±10 mV at the CTLE input. Every run
of equal bits also carries the tail of its release gap, with the same jitter
terms. A gate pulse that comes too soon after the ring's last release leaves
ck a runt. If the sampler does not decide on it, the demux delivers a stale
bit, one error. If the demux's divider does not count it, the demux slips,
and the rest of the word (four bits) is charged. The gating run judges
isolated bits by the words that the demux delivers for them at the gearbox's
capture edge, grades them 0.003 UI apart through both thresholds, and fails
when a bracket is wider than 15 ps (doc/model.rst, Lost clock). At every
corner the two thresholds came out equal and no graded bit was stale, so the
losses are slips, whose rate the project row `slip_rate` holds on its own.
The estimate is the worst of those cases over one PRBS7 period, and -40 is
the floor of its arithmetic. At ss_hot it misses the specification's 1e-12
by 0.05 decade (-11.945). The clocks are lost on runs of 7, whose last
release is the ring's own, and the next graded one is lost on a ck pulse
that peaks near 1 V, whose height rx_osc's ck buffer sets. Four recorded
attempts (doc/failures.rst, Runt ck lost by the demux's clock buffer) took
ss_hot from -9.07 to -11.945 and ss_cold from -10.93 to -13.24: the demux's
clock buffer was skewed and its divider's slave made to flip on a runt, and
rx_edge's XNOR pull-up was split into two mirrored stacks, so gate_n falls
as soon after a rising edge as after a falling one and runs of ones got
back 30 ps of gap. A sampler trial did not move the threshold and was not
kept. The row stands in `signoff/pending`.

The chain offset is cut at its source (rx_ctle's tails drawn as single
devices and its loads four times as wide) and the LA's offset loop has about
twice the gain and range, so the raw chain offset's σ is 6.1 mV at the CTLE
input, the loop nulls 4σ (24.5 mV) to 3.2 to 3.7 mV at every corner, and the
ten mismatch samples at tt lie within 1.75 mV (doc/frontend.rst, Offset
loop). rx_edge's slicer keepers draw their strength from a replica of the
restoring inverters' trip point, so its thresholds at the mid tap stay
within 51 mV at every corner with the offset bench's own mismatch sample,
and within 68.3 mV over ten seeds at ss_cold on the earlier offset loop
(`make offset-seeds`, doc/la_edge.rst), against half the mid tap's least swing at the sensitivity
budget's least input of 62 mVppd (216.8 mVppd at ff_cold). The layout fault
(a via2 drawn at the foot of each n-row riser) is caught by LVS. doc/osc.rst
sets the oscillator's figures beside the schematic ones from before the
layout. Under mismatch on rx_osc, rx_dac and rx_bias, the ring at code 127
at ss_hot reaches 619.5 MHz with one seed of ten, 0.88% short of 625 MHz
(`make osc-headroom`, doc/osc.rst, listed in `signoff/pending`).

In IDLE (pd high, pdr low, the tracking ring running) the blocks that IDLE
powers down draw 13.1 µA at most, at ff_hot, all of it leakage (bench
`idle`, doc/idle.rst). rx_dac cuts its nstv output at the diode's drain with
pd, so the stopped gated ring gets no DAC current (less than 1 nA, against
30.4 µA at ss_cold and 40.7 µA at ff_hot in a copy with the switch held on),
and nstv settles within 1 mV 192 to 271 ns after the
wake. During WAKE, offset_fast shorts most of each loop resistor in rx_la,
and the offset loop settles about nine times faster.

The logic bench runs 16 cases with no failed check on the slice table
regenerated from the present circuits, and the reset test reads 427 output
bits with none unknown. The logic's OpenROAD flow on sky130hd (`flow/`,
bench `flow`) routes it with no violation left, in 5057 cells and 50330 µm²,
with +0.589 ns of setup slack at the slow corner (ss, 100 °C, 1.60 V) and
+0.081 ns of hold slack at the fast one (ff, -40 °C, 1.95 V), both with a 5%
derate. doc/logic.rst gives the paths. The lane reads q 0.21 to 0.34 ns
ahead of clk4's fall, inside the 0.5 ns that the flow's input delay on q
assumes.

lumir ends SIGNOFF OPEN: every row of signoff/lumir.toml, the locked limits
and the project's own, is met at every corner except ber_long at ss_hot,
which is listed in `signoff/pending`. rx_osc ends SIGNOFF OPEN: its DRC,
LVS, extraction, layout fault, tuning row and tracking-ring row pass, and
the DAC span's two rows are unmet and listed in `signoff/pending` as out of
reach with three recorded attempts. `signoff/pending` also lists the parts
not built yet and the findings that no row holds, which CI prints.
`.ci/run` took 12 min 55 s on 8 cores and 86.9 CPU minutes (the user and
system time of its children) on 58dc97e, within the project's aims of 40
minutes on 8 cores and 200 CPU minutes, which keep a 2-core machine inside
CI's 120 minutes. The CPU time of a run grows with the load: a ring run took
16 CPU seconds alone and 21 with eight at once. The cost was cut by KLU in
ngspice, a ring code search that starts from a fit of f(code), lane and
gating runs at a 25 ps step ceiling, ring runs with three counted cycles
and a wait that shortens with the DAC current, ring and offset runs that
stop once their figures are found, faster link-model fits, one block run at
a time within a bench, a lane that saves only the vectors it reads and
stops 20 bits after its last word, and lane and short benches that take the
gating run's coarse graded ones alone (doc/failures.rst, doc/recovery.rst,
doc/model.rst).

## Not built yet

The three planted faults other than the layout's and the datasheet are not
built yet. Every one of them, and every finding still open, is listed with
its reason in `signoff/pending`, which CI prints.

## Set-up

The project needs ngspice, GNU make, Python 3 with venv, the SKY130 PDK under
`$PDK_ROOT` (sky130A) and `signoff`, the sign-off command. The Python
packages (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb, klayout) go into `build/venv`.
The logic needs Icarus Verilog and yosys with read_slang, and its flow needs
OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`.

```
make lane      # the transistor lane at tt over the long channel (CORNER=, CH=, DAC_STEP=)
make pulse     # isolated bits of 0.65 UI through the clock recovery at tt (CORNER=)
make check     # pytest, the oscillator's extraction, then signoff run on signoff/rx_osc.toml and signoff/lumir.toml
make layout    # draws rx_osc, extracts it, signs it off (signoff/rx_osc.toml) and runs the lane at tt on it
make synth     # yosys on sky130hd, cell count, fails on any latch
make flow      # the logic through ORFS on sky130hd to routing, slack at both corners, route violations (NUM_CORES=)
make logic     # the logic's cocotb bench around the slice model (SLICE=)
make reset     # the Icarus reset test of the logic's outputs
make train     # cold training, idle and wake at tt around the slice model
make model     # link model at a corner: eye, bathtub, jitter tolerance and their plots (CORNER=, CH=)
make slice-tt  # regenerates tests/cases/slice_tt.json, the logic bench's tt table, from block runs
```

By hand (`make lane`, `make pulse` and the other targets) the benches take
rx_osc's extracted netlist, which `make layout-pex` makes first, and every
other block's schematic, as signoff does. `LUMIR_OSC=schematic` gives them the
oscillator's schematic, whose ring runs about a quarter fast without its
wiring (doc/osc.rst, Layout).

`signoff run` judges every row of the specification at the five corners and
ends with its verdict. signoff/lumir.toml holds the slice's rows, and
signoff/rx_osc.toml the drawn oscillator's DRC, LVS, extraction and tuning. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every miss is on the pending list, and CI (`.ci/run`) accepts it while
the slice is being built.

## Recorded runs

`make stretch`, `make -j2 pulse-sweep`, `make -j2 preamble` and `make
crossed` were last run on 3765cdb with rx_osc extracted and the other blocks
schematic (doc/recovery.rst, doc/corners.rst), before the repairs of the
offset loop, the slicer's keepers, rx_dac's nstv cut, the demux's clock and
rx_edge's gate path, and have not been repeated on them. `make osc-sweep` was
last run on the extraction of f001263 (doc/osc.rst). `make -j2 short-codes`
and `make lane DAC_STEP=3` were run on the schematic before the oscillator
was drawn, and have not been repeated (doc/frontend.rst, doc/recovery.rst).
`make offset-seeds CORNER=ss_cold` ran on the repaired slicer with the
earlier offset loop (doc/la_edge.rst), and `make osc-headroom` on the
present rx_osc (doc/osc.rst).

| Target | What it runs | Recorded in |
|---|---|---|
| `make osc-sweep` | rx_osc at the five corners: f(0), f(127), the code nearest 625 MHz, codes to spare, largest step | doc/osc.rst |
| `make stretch` | rx_la, rx_edge and rx_osc on "1 0 1111111 000000" at tt, ss_hot and ss_cold | doc/recovery.rst |
| `make -j2 pulse-sweep` | isolated bits from 0.75 to 0.40 UI at ss_hot and ss_cold | doc/recovery.rst |
| `make -j2 preamble` | the lane at tt with 48 and 400-bit preambles | doc/recovery.rst |
| `make lane DAC_STEP=3` | the lane at tt with the DAC three codes above the trained one | doc/recovery.rst |
| `make crossed` | each block's shortest bench at six crossed corners of process, supply, temperature and R and C | doc/corners.rst |
| `make offset SEED=N`, `make -j2 short-codes` | one mismatch sample of the offset bench, and the short-channel front end at every CTLE code | doc/frontend.rst |
| `make offset-seeds CORNER=ss_cold` | the offset bench over seeds 1 to 10, every seed's sampler, slicer and mid-tap thresholds | doc/la_edge.rst |
| `make osc-headroom` | the ring at code 127 at ss_hot over ten mismatch seeds, the least headroom above 625 MHz | doc/osc.rst |

## Documents

- doc/architecture.rst: the plan of the slice, its conventions and corners
- doc/design_review.rst: the review's findings, fixes and covering runs
- doc/channel.rst, doc/frontend.rst, doc/la_edge.rst, doc/osc.rst,
  doc/sampler_demux.rst, doc/recovery.rst: the blocks and their runs
- doc/logic.rst: the training and tracking logic, its registers, clocks and bench
- doc/model.rst: the link model, its equations and what each parameter is taken from
- doc/corners.rst: the blocks at the crossed corners
- doc/failures.rst: each design failure met, with its cause and fix
