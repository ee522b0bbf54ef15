"""Isolated bits of 0.65 UI after runs of four, through rx_la, the clock recovery, the sampler and the demux."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lumir import measure, osc, recovery, spice

ROOT = spice.ROOT
UI = recovery.UI
TARGET_HZ = recovery.TARGET_HZ
SOURCE_OHMS = 100  # a side, the bench source stands for the CTLE output
WIDTH_UI = 0.65  # between the 50% points of the source, so at the LA input
PREAMBLE = [1, 0] * 12
RUN = 4
START = 4e-9
CELLS = recovery.CELLS

PROBES = dict(recovery.PROBES, inp="v(inp,inn)")


class PulseError(RuntimeError):
    pass


def pattern():
    """Levels in ±1 with their start times, and the start and sign of each isolated bit."""
    levels, times, isolated = [], [], []
    t = START
    for bit in PREAMBLE:
        levels.append(1 if bit else -1)
        times.append(t)
        t += UI
    for sign in (1, -1):
        for _ in range(RUN):
            levels.append(-sign)
            times.append(t)
            t += UI
        isolated.append((t, sign))
        levels.append(sign)
        times.append(t)
        levels.append(-sign)
        times.append(t + WIDTH_UI * UI)
        t += (RUN + 1) * UI
    return levels, times, isolated, t


def deck(header, netlist, vdd, dac_code, points, tstop):
    common_mode = vdd - recovery.COMMON_MODE_DROP
    lines = [
        "isolated bits of 0.65 UI at the LA input",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        "xbias 0 nbias_ctle nbias_la iref vcm vdd 0 rx_bias",
        "",
        "* SOURCE FOR THE CTLE OUTPUT",
        f"vinp sp 0 {recovery.pwl(points, common_mode, 1)}",
        f"vinn sn 0 {recovery.pwl(points, common_mode, -1)}",
        f"rsp sp inp {SOURCE_OHMS}",
        f"rsn sn inn {SOURCE_OHMS}",
        "",
        "* AMPLIFIER, CLOCK RECOVERY, SAMPLER AND DEMUX",
        "xla inp inn lap lan midp midn nbias_la 0 0 vdd 0 rx_la",
        "xedge midp midn dly en d gate_n 0 vdd 0 rx_edge",
        "xosc gate_n d dly ck trk " + " ".join(f"c{i}" for i in range(7)) + " iref 0 0 vdd 0 rx_osc",
        "xsmp lap lan ck qs 0 vdd 0 rx_sampler",
        "xdmx qs ck rst q0 q1 q2 q3 clk4 clk10 vdd 0 rx_demux",
        f"ven en 0 {vdd}",
        f"vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)",
    ]
    lines += [f"vc{i} c{i} 0 {vdd if dac_code >> i & 1 else 0}" for i in range(7)]
    lines += [f"cl_{net} {net} 0 5f" for net in ("q0", "q1", "q2", "q3", "clk4", "clk10", "trk")]
    lines += [
        "",
        ".control",
        # A 15 ps ceiling moves the latency and the least ck high time by 6 ps at most over the five
        # corners against 10 ps, with a third fewer time points. At 20 ps they moved by up to 20 ps.
        f"tran 10p {tstop:.4g} 0 15p",
        "wrdata pulse.dat " + " ".join(PROBES.values()),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def decide(time, waves, vdd, start, sign):
    """Errors of one isolated bit: no ck edge inside it at the sampler input, or the sampler deciding it wrong."""
    found = measure.crossings(time, waves["inp"])
    found = found[found > start - UI / 4]
    smp = measure.crossings(time, waves["smp"])
    if found.size < 2 or smp[smp > found[0]].size < 2:
        raise PulseError(f"the isolated bit at {start * 1e9:.2f} ns is missing")
    leading, trailing = smp[smp > found[0]][:2]

    rising = measure.crossings(time, waves["ck"], vdd / 2, +1)
    inside = rising[(rising > leading) & (rising < trailing)]
    if not inside.size:
        return 1
    later = rising[rising > inside[0]]
    if not later.size:
        raise PulseError("the run ends before the sampler's next decision")
    decided = 1 if np.interp(later[0] - 50e-12, time, waves["q"]) > vdd / 2 else -1
    return int(decided != sign)


def searched_code(folder, header, netlist):
    """Code nearest 625 MHz on rx_osc runs in folder, and its frequency."""
    def ring_runs(codes):
        return [osc.frequency(code, Path(folder) / f"osc_{code}", header=header, netlist=netlist)
                for code in codes]

    code, found = osc.search(ring_runs, target_hz=TARGET_HZ)
    return code, found[code]


def run(folder, header, netlist, vdd, dac_code=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}

    # DAC CODE FROM THE TRANSISTOR RING
    if dac_code is None:
        dac_code, ring_hz = searched_code(folder, header, netlist)
        figures["dac_freq_mhz"] = ring_hz / 1e6
    figures["dac_code"] = dac_code

    # RUN
    levels, times, isolated, end = pattern()
    points = recovery.edges(levels, times=times)
    tstop = end + 2 * UI
    spice.run(deck(header, netlist, vdd, dac_code, points, tstop), folder, "pulse")
    time, waves = spice.read_wrdata(folder / "pulse.dat", list(PROBES))

    # ISOLATED BITS
    widths = []
    errors = 0
    for start, sign in isolated:
        found = measure.crossings(time, waves["inp"])
        found = found[found > start - UI / 4][:2]
        if found.size < 2:
            raise PulseError(f"the isolated bit at {start * 1e9:.2f} ns is missing at the LA input")
        widths.append((found[1] - found[0]) / UI)
        errors += decide(time, waves, vdd, start, sign)
    figures["isolated_errors"] = errors
    figures["input_width_min_ui"] = min(widths)

    # TIMING AFTER THE PREAMBLE SETTLES
    window = (START + 8 * UI, end)
    high = measure.pulse_widths(time, waves["ck"], vdd / 2, +1, *window)
    figures["ck_high_min_ps"] = 1e12 * float(np.min(high))
    gate = measure.pulse_widths(time, waves["gate_n"], vdd / 2, -1, *window) / UI
    figures["gate_pulse_min_ui"] = float(np.min(gate))
    figures["gate_pulse_max_ui"] = float(np.max(gate))
    data, latency = measure.first_bit_timing(time, waves["mid"], waves["smp"], waves["ck"], vdd / 2, UI, *window)
    slicer = measure.following_delay(time, waves["mid"], 0.0, time, waves["d"], vdd / 2, *window)
    figures["data_delay_ps"] = 1e12 * float(np.mean(data))
    figures["latency_min_ps"] = 1e12 * float(np.min(latency))
    figures["latency_max_ps"] = 1e12 * float(np.max(latency))
    figures["slicer_delay_ps"] = 1e12 * float(np.mean(slicer))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="isolated bits through the clock recovery")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--dac-code", type=int)
    args = parser.parse_args(argv)

    folder = Path(args.dir or ROOT / "build" / "pulse" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd = spice.bench_files(args.corner, folder, cells=CELLS)

    try:
        figures = run(folder, header, netlist, vdd, args.dac_code)
    except (spice.SimulationError, ValueError, IndexError, PulseError) as error:
        print(f"pulse failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.finish("pulse", main()))
