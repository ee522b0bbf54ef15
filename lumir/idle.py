"""Supply currents of the slice in IDLE, block by block."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lumir import measure, osc, spice

ROOT = spice.ROOT
DAC_CODE = 64
CTLE_CODE = 4
BLOCKS = ["bias", "ctle", "la", "edge", "osc", "smp", "dmx"]
OFF_BLOCKS = ["ctle", "la", "edge", "smp", "dmx"]
RING_BLOCKS = ["ring", "replica"]

# The DAC's nstv output serves only the gated ring, so what it delivers counts with the blocks that
# IDLE powers down. It is read at the output's cascodes, the always-on units and the code6 units,
# whose pfet drain current ngspice gives as positive out of the drain.
NSTV_DRIVERS = {
    "nstv_units": "@m.xdac.xcoc.msky130_fd_pr__pfet_01v8_lvt[id]",
    "nstv_code6": "@m.xdac.xcxc.msky130_fd_pr__pfet_01v8_lvt[id]",
}

# RUN TIMING
# The tracking ring starts from the operating point. Its period was steady within 0.2% from the
# first cycle after 10 ns at tt and ss_hot, but moved by 1.8% over the first cycles at ff_hot,
# so the window is the first run of whole trk cycles after 10 ns whose periods agree within 1%,
# with two cycles to spare. The stop time covers them at the osc bench's floor for the code (trk is
# the ring divided by 4), and the run stops once the last edge is found. With a 50 ps ceiling the
# CI run of 73b2808 gave trk periods of 5.497 to 5.556 ns at ff_hot in no order, so no three agreed
# within 1%. 25 ps is used.
SETTLE = 10e-9
CYCLES = 3
SPARE = 2                         # cycles after the window, so it can start two cycles later
STEADY = 0.01                     # largest spread of the trk periods read, of their mean
MAX_STEP_PS = 25
RING_STOP = 10e-9
RING_FROM = 5e-9

SLICE_PROBES = {"trk": "v(trk)"}
SLICE_PROBES.update({block: f"i(v{block})" for block in BLOCKS})
RING_PROBES = {block: f"i(v{block})" for block in RING_BLOCKS}
RING_PROBES.update(NSTV_DRIVERS)


class IdleError(RuntimeError):
    pass


# MEASUREMENT

def whole_cycles(time, trk, level, settle, cycles=CYCLES, steady=STEADY):
    """Start and end of the first run of whole trk cycles after settle whose periods agree.

    Cycles go from rising edge to rising edge, and the periods agree when their spread is at most
    steady of their mean.
    """
    if cycles < 1:
        raise ValueError("at least one cycle is needed")
    rising = measure.crossings(time, trk, level, +1)
    rising = rising[rising > settle]
    if rising.size < cycles + 1:
        raise IdleError(f"trk rises {rising.size} times after {settle * 1e9:g} ns, "
                        f"{cycles + 1} are needed, so the tracking ring is not running")
    spreads = []
    for first in range(rising.size - cycles):
        periods = np.diff(rising[first:first + cycles + 1])
        spreads.append((periods.max() - periods.min()) / periods.mean())
        if spreads[-1] <= steady:
            return float(rising[first]), float(rising[first + cycles])
    raise IdleError(f"trk periods spread by {100 * min(spreads):.2f}% at least over {cycles} cycles, "
                    f"so the tracking ring is not yet steady")


def drawn_currents(time, waves, names, start, stop):
    """Mean current drawn from each named supply over the window, in A.

    ngspice gives a source that delivers current a negative current, so the sign is turned.
    """
    return {name: -measure.mean_value(time, waves[name], start, stop) for name in names}


def delivered_currents(time, waves, names, start, stop):
    """Mean drain current that each named pfet delivers over the window, in A."""
    return {name: measure.mean_value(time, waves[name], start, stop) for name in names}


def figures(slice_currents, ring_currents, vdd, trk_period):
    """Printed figures from the mean currents in A, the supply in V and the trk period in s.

    ring_currents holds the gated ring's and the replica's supplies and the current that each
    nstv driver delivers. A supply that returns current counts at its magnitude in the sum, so no
    block offsets another.
    """
    vdd = measure._number(vdd, "vdd", positive=True)
    trk_period = measure._number(trk_period, "trk period", positive=True)
    missing = [name for name in BLOCKS if name not in slice_currents]
    missing += [name for name in RING_BLOCKS + list(NSTV_DRIVERS) if name not in ring_currents]
    if missing:
        raise ValueError("no current for " + ", ".join(missing))
    found = {}
    for name in OFF_BLOCKS:
        found[f"{name}_off_ua"] = 1e6 * measure._number(slice_currents[name], name)
    for name in RING_BLOCKS:
        found[f"{name}_off_ua"] = 1e6 * measure._number(ring_currents[name], name)
    found["nstv_off_ua"] = 1e6 * sum(measure._number(ring_currents[name], name) for name in NSTV_DRIVERS)
    found["off_current_ua"] = sum(abs(value) for value in found.values())
    found["bias_power_uw"] = 1e6 * vdd * measure._number(slice_currents["bias"], "bias")
    found["osc_power_uw"] = 1e6 * vdd * measure._number(slice_currents["osc"], "osc")
    found["trk_mhz"] = 1e-6 / trk_period
    return found


# DECKS

def levels(code, bits, vdd):
    return [vdd if code >> bit & 1 else 0 for bit in range(bits)]


def slice_deck(header, netlist, vdd, tstop):
    lines = [
        "lumir slice in idle",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'rx_lane.sp'}",
        "",
        "* SUPPLIES",
    ]
    lines += [f"v{block} vdd_{block} 0 {vdd}" for block in BLOCKS]
    lines += [
        "",
        "* CONTROLS AS THE LOGIC SETS THEM IN IDLE",
        f"vpd pd 0 {vdd}",
        "vpdr pdr 0 0",
        "ven en 0 0",
        f"vrst rst 0 {vdd}",
    ]
    lines += [f"vctle{i} ctle{i} 0 {level}" for i, level in enumerate(levels(CTLE_CODE, 3, vdd))]
    lines += [f"vdac{i} dac{i} 0 {level}" for i, level in enumerate(levels(DAC_CODE, 7, vdd))]
    lines += [
        "",
        "* SILENT LINE",
        "vline line 0 0",
        "rlinep line linep 50",
        "rlinen line linen 50",
        "cacp linep padp 100n",
        "cacn linen padn 100n",
        "",
        "* SLICE AND LOGIC LOADS",
        "xlane padp padn en rst pd pdr 0 ctle0 ctle1 ctle2 dac0 dac1 dac2 dac3 dac4 dac5 dac6",
        "+ q0 q1 q2 q3 clk4 clk10 trk vdd_bias vdd_ctle vdd_la vdd_edge vdd_osc vdd_smp vdd_dmx 0 rx_lane",
    ]
    lines += [f"cl_{net} {net} 0 5f" for net in ("q0", "q1", "q2", "q3", "clk4", "clk10", "trk")]
    lines += [
        "",
        f".meas tran last_edge when v(trk)={vdd / 2:g} rise={CYCLES + SPARE + 1} td={SETTLE:g}",
        ".option autostop",
        "",
        ".control",
        f"tran 20p {tstop:.4g} 0 {MAX_STEP_PS}p",
        "wrdata idle.dat " + " ".join(SLICE_PROBES.values()),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_deck(header, netlist, vdd):
    lines = [
        "gated ring and replica in power-down",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLIES",
        f"vbias vdd_bias 0 {vdd}",
        f"vdac vdd_dac 0 {vdd}",
        f"vring vdd_ring 0 {vdd}",
        f"vreplica vdd_replica 0 {vdd}",
        f"vpd pd 0 {vdd}",
        "vpdr pdr 0 0",
        "",
        "* GATE_N HIGH AND D LOW, AS RX_EDGE HOLDS THEM IN POWER-DOWN",
        f"vgate gate_src 0 {vdd}",
        "rgate gate_src gate_n 1k",
        "vd d_src 0 0",
        "rd d_src d 1k",
    ]
    lines += [f"vc{i} c{i} 0 {level}" for i, level in enumerate(levels(DAC_CODE, 7, vdd))]
    lines += [
        "",
        "xbias pdr nbias_ctle nbias_la iref vcm vdd_bias 0 rx_bias",
        "xdac c0 c1 c2 c3 c4 c5 c6 iref nstv nstt pd pdr pdr vdd_dac 0 rx_dac",
        "xring gate_n ck nstv pd vdd_ring 0 rx_ring",
        "xreplica d dly nstv pd vdd_replica 0 rx_replica",
        "",
        "* NEXT STAGES, STATIC IN IDLE",
        "cl_ck ck 0 50f",
        "cl_dly dly 0 10f",
        "",
        ".save all " + " ".join(NSTV_DRIVERS.values()),
        ".control",
        f"tran 20p {RING_STOP:.4g} 0 {MAX_STEP_PS}p",
        "wrdata ring.dat " + " ".join(RING_PROBES.values()),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_netlist(netlist, folder):
    """The bench netlist with the schematics of rx_dac, rx_ring and rx_replica where it lacks them.

    A drawn rx_osc is one flat cell, so its ring shares a supply with the DAC and the tracking ring.
    """
    return osc.with_schematics(netlist, folder, ["rx_bias"], ["rx_dac", "rx_ring", "rx_replica"],
                               "ring_cells.spice")


# RUNS

def run(folder, header, netlist, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # SLICE
    tstop = SETTLE + (CYCLES + SPARE + 1.5) * 4 / osc.floor_hz(DAC_CODE)
    spice.run(slice_deck(header, netlist, vdd, tstop), folder / "slice", "idle")
    time, waves = spice.read_wrdata(folder / "slice" / "idle.dat", list(SLICE_PROBES))
    start, stop = whole_cycles(time, waves["trk"], vdd / 2, SETTLE)
    slice_currents = drawn_currents(time, waves, BLOCKS, start, stop)

    # GATED RING AND REPLICA
    ring_folder = folder / "ring"
    ring_folder.mkdir(parents=True, exist_ok=True)
    spice.run(ring_deck(header, ring_netlist(netlist, ring_folder), vdd), ring_folder, "ring")
    time, waves = spice.read_wrdata(ring_folder / "ring.dat", list(RING_PROBES))
    ring_currents = drawn_currents(time, waves, RING_BLOCKS, RING_FROM, RING_STOP)
    ring_currents.update(delivered_currents(time, waves, list(NSTV_DRIVERS), RING_FROM, RING_STOP))

    return figures(slice_currents, ring_currents, vdd, (stop - start) / CYCLES)


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply currents of the slice in IDLE")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    folder = Path(args.dir or ROOT / "build" / "idle" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd = spice.bench_files(args.corner, folder)

    try:
        view = osc.view(netlist)
        found = run(folder, header, netlist, vdd)
    except (spice.SimulationError, ValueError, IdleError) as error:
        print(f"idle failed: {error}", file=sys.stderr)
        return 1
    print(f"# rx_lane in IDLE with rx_osc {view} and the other blocks as the netlist gives them: "
          "the _off_ua figures of ctle, la, edge, smp and dmx, bias_power_uw, osc_power_uw and trk_mhz")
    print("# rx_dac, rx_ring and rx_replica schematics on supplies of their own: ring_off_ua, replica_off_ua "
          "and nstv_off_ua, the current that rx_dac delivers into nstv")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.finish("idle", main()))
