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
run signoff/lumir.toml` as `.ci/run` ran them on a clean clone of 032df13.
rx_osc is drawn (`layout/rx_osc.py`), and every bench that uses it simulates
its extracted layout. The other blocks are schematic simulations of the
transistor circuits on the kit's models, so lane, short, pulse, offset, ctle
and rl figures are marked "schematic, rx_osc extracted" where the oscillator
takes part. Model figures come from the link model, fed by block runs made in
the same bench at the same corner, and the logic figures from the RTL in
Icarus around the model's tt table and from the logic's OpenROAD flow. The
lane trains its codes first (block runs, link model, the logic's training in
cocotb), then runs PRBS7 over the long channel after a 24-bit preamble with
the trained DAC and CTLE codes and reads each word where the gearbox captures
it, at clk4's rise less the gearbox flop's setup.
ngspice's devices are silent in transient, so a bit count proves no low error
rate, and the BER is the model's estimate.

| Figure | Source | Specification | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| rx_osc DRC errors, LVS | extracted | 0, match | 0, match (188 devices, 17 ports) | | | | |
| rx_osc at the code nearest 625 MHz (%), code | extracted | ±0.5 | -0.028, 50 | +0.080, 115 | +0.101, 112 | +0.160, 25 | -0.313, 37 |
| rx_osc f(0), f(127) (MHz) | extracted | ≤ 375, ≥ 875 (project, pending) | 433.3, 829.3 | | | | |
| Tracking ring against gated ring, spread of trk/ring over codes 16 to 119 (%) | extracted | ≤ 0.25 (project) | 0.148 | 0.106 | 0.195 | 0.188 | 0.158 |
| Trained DAC code, CTLE code (long channel) | model | | 50, 4 | 115, 4 | 112, 4 | 25, 4 | 37, 4 |
| Bit errors, long channel | schematic, rx_osc extracted | 0 | 0 in 260 | 0 in 260 | 0 in 256 | 0 in 256 | 0 in 260 |
| Eye height at the sampler input, long (mV) | schematic, rx_osc extracted | ≥ 150 at ss | 1419 | 1622 | 1069 | 1274 | 1951 |
| Eye width at the sampler input, long (UI) | schematic, rx_osc extracted | ≥ 0.55 at ss | 0.944 | 0.915 | 0.914 | 0.905 | 0.908 |
| Eye width, model against lane (%) | model, lane | ≤ 20 | 1.0 | 1.5 | 2.6 | 0.4 | 1.3 |
| Eye width, model less lane, in magnitude (UI) | model, lane | ≤ 0.04 (project) | 0.009 | 0.013 | 0.024 | 0.004 | 0.012 |
| First-bit sampling phase (UI) | schematic, rx_osc extracted | 0.35 to 0.55 (project) | 0.452 to 0.472 | 0.496 to 0.523 | 0.524 to 0.544 | 0.404 to 0.429 | 0.406 to 0.452 |
| First-bit sampling phase (UI) | model | | 0.449 to 0.471 | 0.500 to 0.525 | 0.530 to 0.543 | 0.385 to 0.435 | 0.387 to 0.450 |
| First-bit phase, model against lane (UI) | model, lane | ≤ 0.025 (project) | 0.003 | 0.004 | 0.006 | 0.019 | 0.019 |
| Ring period in the lane (UI) | schematic, rx_osc extracted | | 1.0019 | 1.0042 | 1.0032 | 0.9971 | 1.0073 |
| Gate pulse (UI) | schematic, rx_osc extracted | 0.39 to 0.50 (project) | 0.445 to 0.451 | 0.474 to 0.479 | 0.477 to 0.482 | 0.395 to 0.415 | 0.396 to 0.418 |
| Isolated bits of 0.65 UI decided wrong | schematic, rx_osc extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| Eye height over the short channel (mV), trained CTLE code 3 | schematic | ≥ 150 | 1478 | 1659 | 1067 | 1297 | 2029 |
| Ring at the trained code against 625 MHz (%) | schematic, rx_osc extracted | ±0.5 | -0.028 | +0.080 | +0.101 | +0.160 | -0.313 |
| Gated ring's worst error while TRACK follows -40 to 105 °C (%) | model | ≤ 0.5 (project) | 0.427 | 0.200 | 0.164 | 0.470 | 0.462 |
| DAC steps under mismatch, 10 samples: least current step, largest frequency step over codes 16 to 119 (%) | schematic DAC, rx_osc extracted | > 0, ≤ 0.9 (project) | 0.634, 0.779 | | | | |
| Estimated log10 BER, long channel, lost clocks included | model | ≤ -12 | -33.0 | -11.1 (pending) | -14.2 | -40 | -40 |
| Lost clocks' share of the estimate, no offset (log10) | model | | -36.4 | -12.7 | -15.9 | -48.9 | -47.4 |
| Worst per-bit timing margin (UI), run length | model | | 0.353, 7 | 0.250, 7 | 0.242, 7 | 0.387, 4 | 0.375, 2 |
| Least release-gap margin (UI), run length | model | | 0.266, 7 | 0.145, 7 | 0.166, 7 | 0.309, 1 | 0.304, 2 |
| Least release gap that keeps a clock, sampler clock-to-q (ps) | schematic, rx_osc extracted (gating run) | | 43.4, 160.4 | 68.5, 207.4 | 74.0, 207.4 | 69.2, 120.3 | 31.0, 126.1 |
| Wake with kept codes (word clocks) | model | ≤ 64 | 8.1 | 11.1 | 29.1 | 7.1 | 12.1 |
| Wake from the un-nulled offset: start, left by the loop (mV) | schematic (wake run) | | 45.9, 22.7 | 42.8, 17.7 | 45.7, 26.8 | 48.8, 26.5 | 41.0, 11.8 |
| Offset loop time constant, offset_fast high and low (ns) | schematic (wake run) | | 41, 385 | 53, 479 | 42, 387 | 33, 312 | 45, 422 |
| Cold training (µs) | model | ≤ 200 (stretch) | 118.7 | 118.6 | 135.1 | 135.1 | 118.8 |
| Energy, block by block with clock buffers (pJ/bit) | schematic, rx_osc extracted | ≤ 50 at tt (stretch) | 22.5 | 20.0 | 15.3 | 25.2 | 34.3 |
| Supply current in IDLE of the blocks it powers down (µA) | schematic, rx_osc extracted; gated ring and replica schematic | ≤ 50 (project) | 0.049 | 0.27 | 0.0008 | 0.012 | 12.9 |
| Power in IDLE: rx_bias, rx_osc with the DAC and tracking ring (µW) | schematic, rx_osc extracted | | 377, 958 | 332, 700 | 246, 675 | 426, 1298 | 584, 1354 |
| CTLE peaking at the top code (dB) | schematic | ≥ 12 at ss | | 17.7 | 18.1 | | |
| CTLE peaking at the lowest code (dB) | schematic | ≤ 2 at ss | | -0.32 | -0.28 | | |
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
terms: a gate pulse that comes sooner after the ring's last release than the
least gap ends ck before the sampler has decided, and the lost clock counts
as the four bits of its word, because the demux slips. The least gap is the
sampler's clock-to-q time less the least time that ck outlasts the gap, read
in the gating run and checked against isolated bits of 0.50 to 0.95 UI. The
estimate is the worst of those cases over one PRBS7 period, and -40 is the
floor of its arithmetic. At ss_hot it misses the specification's 1e-12
(-11.1): the clocks are lost on runs of 7, whose last release is the ring's
own, with a least gap of 68.5 ps where about 60 ps would meet the row. Two
redesigns of the sampler's output stage (doc/failures.rst, Lost clocks with
the gap's tail) took the estimate from 1e-10.7 to 1e-33 at tt and from a
failed training to 1e-14.2 at ss_cold, and the row stands in
`signoff/pending`. The chain offset under mismatch (10 fixed-seed samples at
tt) is 6.0 mV at most against the specification's 10 mV. The layout fault (a
via2 drawn at the foot of each n-row riser) is caught by LVS. doc/osc.rst
sets these figures beside the schematic ones from before the layout.

In IDLE (pd high, pdr low, the tracking ring running) the blocks that IDLE
powers down draw 12.9 µA at most, at ff_hot, all of it leakage, after the
holds of rx_edge were moved to one rail and its keepers footed by pd
(bench `idle`, doc/idle.rst). During WAKE, offset_fast shorts most of each
loop resistor in rx_la, and the offset loop settles about nine times
faster. The wake run starts from the specification's 10 mV over the loop's
residual ratio (41 to 49 mV), and the loop's limited range leaves 12 to
27 mV of it (listed in `signoff/pending`).

The logic bench runs 16 cases with no failed check, and the reset test reads
427 output bits with none unknown. The logic's OpenROAD flow on sky130hd
(`flow/`, bench `flow`) routes it with no violation left, in 5057 cells and
50330 µm², with +0.589 ns of setup slack at the slow corner (ss, 100 °C,
1.60 V) and +0.081 ns of hold slack at the fast one (ff, -40 °C, 1.95 V),
both with a 5% derate. doc/logic.rst gives the paths.

lumir ends SIGNOFF OPEN: every row of signoff/lumir.toml, the locked limits
and the project's own, is met at every corner except ber_long at ss_hot,
which is listed in `signoff/pending`. rx_osc ends SIGNOFF OPEN: its DRC,
LVS, extraction, layout fault, tuning row and tracking-ring row pass, and
the DAC span's two rows are unmet and listed in `signoff/pending` as out of
reach with three recorded attempts. `signoff/pending` also lists the parts
not built yet and the findings that no row holds, which CI prints.
`.ci/run` took 25 min 36 s on 8 cores and 170.0 CPU minutes (the user and
system time of its children) on 032df13, within the project's aims of 40
minutes on 8 cores and 200 CPU minutes, which keep a 2-core machine inside
CI's 120 minutes. The CPU time of a run grows with the load: a ring run took
16 CPU seconds alone and 21 with eight at once. The cost was cut by KLU in
ngspice, a ring code search that starts from a fit of f(code), lane and
gating runs at a 25 ps step ceiling, ring runs with three counted cycles
and a wait that shortens with the DAC current, ring and offset runs that
stop once their figures are found, faster link-model fits, and one block run
at a time within a bench (doc/failures.rst).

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
