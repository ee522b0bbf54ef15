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

Every figure below is a schematic simulation of the transistor circuits on
the kit's models. No block is drawn yet, so none is extracted, and none comes
from the model. The ctle and rl figures are from `signoff run
signoff/lumir.toml` as `.ci/run` ran it on a clean clone. The lane figures
are from `build/venv/bin/python -m lumir.lane --corner <corner> --channel long`
at each corner on the present circuits, and the isolated-bit figures from
`build/venv/bin/python -m lumir.pulse --corner <corner>`. The lane runs PRBS7
over the long channel after a 48-bit preamble, with the CTLE top code and the
DAC code nearest 625 MHz from its own rx_osc runs, and compares 256 to 260
bits at the demux output.

| Figure | Specification | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Bit errors, long channel | 0 | 0 in 256 | 0 in 256 | 0 in 260 | 0 in 260 | 0 in 260 |
| Eye height at the sampler input (mV) | ≥ 150 at ss | 1417 | 1602 | 1020 | 1243 | 1948 |
| Eye width at the sampler input (UI) | ≥ 0.55 at ss | 0.895 | 0.841 | 0.837 | 0.940 | 0.933 |
| Sampling phase of the first bit after an edge (UI) | | 0.417 to 0.498 | 0.452 to 0.509 | 0.470 to 0.530 | 0.428 to 0.492 | 0.429 to 0.488 |
| Gate pulse (UI) | | 0.421 to 0.443 | 0.456 to 0.469 | 0.450 to 0.477 | 0.393 to 0.417 | 0.402 to 0.435 |
| Isolated bits of 0.65 UI decided wrong | | 0 | 0 | 0 | 0 | 0 |
| Narrowest pulse at the slicer (UI) | | 0.972 | 0.961 | 0.948 | 0.968 | 0.968 |
| Energy, block by block with clock buffers (pJ/bit) | ≤ 50 at tt (stretch) | 21.8 | 19.4 | 14.7 | 24.5 | 33.6 |
| DAC code nearest 625 MHz | | 73 | 108 | 101 | 50 | 61 |
| CTLE peaking at the top code (dB) | ≥ 12 at ss | | 17.7 | 18.1 | | |
| CTLE peaking at the lowest code (dB) | ≤ 2 at ss | | -0.32 | -0.29 | | |
| Differential return loss to 469 MHz (dB) | ≥ 10 | 33.5 | 21.9 | 25.1 | 21.1 | 24.0 |

At every corner the launched swing is 800 mVppd and the mean differential
input over the preamble is within 0.5 mV of zero. PRBS7 is error-free at all
five corners, and every first bit after an edge is sampled 0.42 to 0.53 UI
after its crossing at the sampler input. doc/recovery.rst records the timing
runs, and `signoff/pending` lists what is still open in them.

## Not built yet

The logic's OpenROAD flow, the oscillator layout and the four planted faults
are not built yet. Every one of them, and every row of the
specification that is not met, is listed with its reason in `signoff/pending`,
which CI prints. The lane's codes come from its own rx_osc runs (the DAC code
nearest 625 MHz) and the CTLE top code until the logic finds them on the
model.

## Set-up

The project needs ngspice, GNU make, Python 3 with venv, the SKY130 PDK under
`$PDK_ROOT` (sky130A) and `signoff`, the sign-off command. The Python
packages (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb) go into `build/venv`.
The logic needs Icarus Verilog and yosys with read_slang.

```
make lane      # the transistor lane at tt over the long channel (CORNER=, CH=, DAC_STEP=)
make pulse     # isolated bits of 0.65 UI through the clock recovery at tt (CORNER=)
make check     # pytest, then signoff run signoff/lumir.toml
make synth     # yosys on sky130hd, cell count, fails on any latch
make logic     # the logic's cocotb bench around the slice model (SLICE=)
make reset     # the Icarus reset test of the logic's outputs
make train     # cold training, idle and wake at tt around the slice model
```

`signoff run` judges every row of the specification at the five corners and
ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every miss is on the pending list, and CI (`.ci/run`) accepts it while
the slice is being built.

## Recorded runs

| Target | What it runs | Recorded in |
|---|---|---|
| `make osc-sweep` | rx_osc at the five corners: f(0), f(127), the code nearest 625 MHz, codes to spare, largest step | doc/osc.rst |
| `make stretch` | rx_la, rx_edge and rx_osc on "1 0 1111111 000000" at tt, ss_hot and ss_cold | doc/recovery.rst |
| `make -j2 pulse-sweep` | isolated bits from 0.75 to 0.40 UI at ss_hot and ss_cold | doc/recovery.rst |
| `make -j2 preamble` | the lane at tt with 48 and 400-bit preambles | doc/recovery.rst |
| `make lane DAC_STEP=3` | the lane at tt with the DAC three codes above the nearest | doc/recovery.rst |

## Documents

- doc/architecture.rst: the plan of the slice, its conventions and corners
- doc/design_review.rst: the review's findings, fixes and covering runs
- doc/channel.rst, doc/frontend.rst, doc/la_edge.rst, doc/osc.rst,
  doc/sampler_demux.rst, doc/recovery.rst: the blocks and their runs
- doc/logic.rst: the training and tracking logic, its registers, clocks and bench
- doc/failures.rst: each design failure met, with its cause and fix
