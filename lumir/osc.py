"""Free-running frequency of the gated oscillator and the search for a DAC code."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from lumir import spice

ROOT = Path(__file__).resolve().parent.parent
BITS = 7
TOP_CODE = 2 ** BITS - 1
TARGET_HZ = 625e6

# TIMING OF THE RUN
# nstv moves by about half a millivolt once the ring runs and settles with its decoupling in
# about 8 ns at code 16, faster at higher currents. The count waits 12 ns up to code 16 and 7 ns
# at code 127, linear between, which leaves the ring 0.1% fast at code 16 and within 0.03% from
# code 64 up against a wait of 24 ns or more (tt and ss_cold, loaded, both rings alike). The ring
# runs slow by roughly the square of the largest step, and 7 ps keeps it within 0.06% of a 2 ps
# run at codes 0, 64 and 127 at tt and ff_cold. Larger ceilings, with trtol down to 1 or with gear,
# missed 0.05% at some code. Three cycles read within 0.007% of four at codes 16, 64 and 119 at
# tt, loaded, and save a tenth of the run.
SETTLE_NS = 12
SETTLE_TOP_NS = 7
SETTLE_FROM = 16
CYCLES = 3
STEP_PS = 7
# The stop time covers the count at a floor below every corner's ring, and autostop ends the run
# once the count is taken, which cut a quarter of the points at tt with the same frequency.
FLOOR_AT_0_HZ = 280e6
FLOOR_AT_TOP_HZ = 650e6

# NEXT STAGES
# ck drives the sampler and the demux's clock buffer from their own schematics, as in the lane,
# with the sampler's inputs held. The demux's flops hang two buffers behind its ck pin and moved
# the ring by 0.001% at code 64 (tt) while doubling the run, so only its clock buffer is here. dly
# feeds the edge detector, but it does not move while d is held, and rx_edge on it moved the ring
# by 0.003% at the same code for a third more run time, so it is left out.
LOAD_CELLS = ["rx_sampler", "rx_demux"]
LOADS = """xsmp lap lan ck qs pd vdd 0 rx_sampler
xdck ck ckp ckn vdd 0 rx_demux_clock
vlap lap 0 {vdd-0.3}
vlan lan 0 {vdd-0.45}
""" + "".join(f"cl_{net} {net} 0 5f\n" for net in ("qs", "trk"))

# The tracking ring is read on its own ck ahead of its divider, over the same cycles as the gated ring.
PROBES = {
    "x1": "xring.x1",             # release node of the gated ring
    "x3": "xring.x3",             # ring input of the release NAND
    "track": "xtrack.ckt",        # tracking ring ahead of its divider
}

DECK = """oscillator frequency at code {code}
vdd vdd 0 {{vdd}}
vpd pd 0 0
vpdr pdr 0 0
xbias pdr nbias_ctle nbias_la iref vcm vdd 0 rx_bias

* static inputs through the drivers' output resistance
vgate gate_src 0 {{vdd}}
rgate gate_src gate_n 1k
vd d_src 0 0
rd d_src d 1k
{code_sources}
xosc gate_n d dly ck trk {code_nodes} iref pd pdr vdd 0 rx_osc

* SAMPLER, DEMUX AND EDGE DETECTOR
{loads}
{temp}
.tran {step}p {stop:.1f}n
.meas tran span trig v(ck) val={{vdd/2}} td={settle}n rise=1 targ v(ck) val={{vdd/2}} td={settle}n rise={last}
.meas tran freq param='{cycles}/span'
.meas tran tspan trig {track} val={{vdd/2}} td={settle}n rise=1 targ {track} val={{vdd/2}} td={settle}n rise={last}
.meas tran tfreq param='{cycles}/tspan'
.option autostop
.end
"""


def floor_hz(code):
    """A frequency below the ring's at this code at every corner, geometric between the ends."""
    return FLOOR_AT_0_HZ * (FLOOR_AT_TOP_HZ / FLOOR_AT_0_HZ) ** (code / TOP_CODE)


def settle_ns(code):
    """Wait before the count, shorter at the codes whose current settles nstv faster."""
    above = max(0, code - SETTLE_FROM) / (TOP_CODE - SETTLE_FROM)
    return round(SETTLE_NS - (SETTLE_NS - SETTLE_TOP_NS) * above, 1)


def stop_ns(code, stretch=1, settle=None, cycles=CYCLES):
    return (settle_ns(code) if settle is None else settle) + stretch * (cycles + 1.5) / floor_hz(code) * 1e9


def deck(code, stretch=1, track="v(xosc.xtrack.ckt)", temp=None, settle=None, cycles=CYCLES):
    if not 0 <= code <= TOP_CODE:
        raise ValueError(f"code {code} is outside 0..{TOP_CODE}")
    sources = []
    for bit in range(BITS):
        level = "{vdd}" if code >> bit & 1 else "0"
        sources.append(f"vc{bit} c{bit}_src 0 {level}")
        sources.append(f"rc{bit} c{bit}_src code{bit} 1k")
    return DECK.format(code=code, code_sources="\n".join(sources),
                       code_nodes=" ".join(f"code{bit}" for bit in range(BITS)),
                       loads=LOADS, temp="" if temp is None else f".temp {temp:g}", track=track,
                       step=STEP_PS, stop=stop_ns(code, stretch, settle, cycles),
                       settle=settle_ns(code) if settle is None else settle, cycles=cycles, last=cycles + 1)


# PROBES

def netlist_lines(path, seen=None):
    """Lines of a netlist and of the files it includes, continuations joined, in lower case.

    Include paths are followed as written, in their own case.
    """
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise spice.SimulationError(f"no netlist {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            # the path keeps its case, because the file system does
            found += netlist_lines(path.parent / words[1].strip("'\""), seen)
        else:
            found.append(line.lower())
    return found


def subcircuits(lines):
    """Node names and instances of each subcircuit, the first definition of a name."""
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = {"nodes": set(words[2:]), "instances": {}}
            found.setdefault(words[1], current)
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] in "xmrcdq":
            plain = [word for word in words[1:] if "=" not in word]
            if words[0][0] == "x" and len(plain) > 1:
                current["nodes"].update(plain[:-1])
                current["instances"][words[0]] = plain[-1]
            else:
                current["nodes"].update(plain[:{"m": 4, "q": 3}.get(words[0][0], 2)])
    return found


def probes(netlist):
    """Voltage probes into xosc as the netlist names them.

    The schematic keeps rx_osc's hierarchy (xosc.xring.x1). An extracted rx_osc is flat, with the
    schematic's names joined by "_" (xosc.xring_x1).
    """
    cells = subcircuits(netlist_lines(netlist))
    if "rx_osc" not in cells:
        raise spice.SimulationError(f"{netlist} defines no rx_osc")

    def hierarchical(path):
        cell = cells["rx_osc"]
        *instances, net = path.split(".")
        for instance in instances:
            child = cell["instances"].get(instance)
            if child not in cells:
                return False
            cell = cells[child]
        return net in cell["nodes"]

    nets = PROBES.values()
    if all(hierarchical(path) for path in nets):
        names = dict(PROBES)
    elif all(path.replace(".", "_") in cells["rx_osc"]["nodes"] for path in nets):
        names = {key: path.replace(".", "_") for key, path in PROBES.items()}
    else:
        raise spice.SimulationError(f"rx_osc in {netlist} has neither the schematic's nor the flat names of "
                                    + ", ".join(nets))
    return {key: f"v(xosc.{name})" for key, name in names.items()}


def view(netlist):
    """Whether the netlist holds rx_osc as its schematic or as its flat extraction."""
    return "extracted" if "xring_x1" in probes(netlist)["x1"] else "schematic"


# RUNS

def frequencies(code, folder, corner=None, header=None, netlist=None, temp=None, settle=None, cycles=CYCLES):
    """ck frequency of the gated ring and of the tracking ring in Hz, gate_n held high, d held and
    the code on static inputs. settle and cycles shorten the run where 0.3% will do."""
    if header is None and corner is None:
        raise ValueError("give a corner, or the signoff header and netlist")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        netlist = folder / "cells.spice"
        netlist.write_text(spice.circuit_includes(["rx_osc", "rx_bias"] + LOAD_CELLS))
    track = probes(netlist)["track"]

    # A ring slower than the floor misses the window, so it gets one run three times as long.
    for stretch in (1, 3):
        source = folder / f"osc_code{code}.sp"
        source.write_text(deck(code, stretch, track, temp, settle, cycles))
        text = spice.assemble(source, corner_name=corner, header_path=header, netlist_path=netlist)
        try:
            log = spice.run(text, folder, f"osc_code{code}_run")
        except spice.SimulationError:
            continue
        found = spice.figures(log)
        ring, tracking = found.get("freq"), found.get("tfreq")
        if ring and tracking and ring > 0 and tracking > 0:
            return ring, tracking
    raise spice.SimulationError(f"no ck frequency for code {code} in {folder}")


def frequency(code, folder, corner=None, header=None, netlist=None):
    """ck frequency of the gated ring in Hz."""
    return frequencies(code, folder, corner, header, netlist)[0]


# CODE SEARCH
# The prediction is the period as a quadratic in 1/I(code), corrected to pass through every run.
# Against f = 1 / (2 (t0 + a / I)) and log f against log I, it came nearest the code at 625 MHz
# from codes 0, 64 and 127 at all five corners of the extracted ring (1 or 2 codes out).

START_CODES = (0, 64, TOP_CODE)
SEARCH_ROUNDS = 16


class SearchError(ValueError):
    pass


def dac_current(code):
    """Relative DAC current, (88 + code mod 16) (13/11)^(code div 16)."""
    code = np.asarray(code)
    return (88 + code % 16) * (13 / 11) ** (code // 16)


def predicted(found):
    """Frequency at every code from the runs in found (code to Hz)."""
    codes = np.array(sorted(found))
    if codes.size < 2:
        raise SearchError("the prediction needs runs at two codes or more")
    values = np.array([found[c] for c in codes], dtype=float)
    inverse = 1 / dac_current(codes)
    law = np.polyfit(inverse, 1 / values, min(2, codes.size - 1))
    everything = np.arange(TOP_CODE + 1)
    curve = 1 / np.polyval(law, 1 / dac_current(everything))
    if not np.all(np.isfinite(curve)) or np.any(curve <= 0):
        raise SearchError("the ring law through the runs gives no positive frequency at every code")
    ratio = values / curve[codes]
    table = curve * np.interp(everything, codes, ratio)
    table[codes] = values
    return table


def _checked(found, target_hz):
    """Run codes in order, after checking that each run is a positive frequency rising with the code."""
    codes = sorted(found)
    for code in codes:
        value = found[code]
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value <= 0:
            raise SearchError(f"frequency {value!r} at code {code} is not a positive number")
    for low, high in zip(codes, codes[1:]):
        if not found[low] < found[high]:
            raise SearchError(f"the ring falls from {found[low] / 1e6:.3f} MHz at code {low} to "
                              f"{found[high] / 1e6:.3f} MHz at code {high}")
    low, high = codes[0], codes[-1]
    if not found[low] <= target_hz <= found[high]:
        raise SearchError(f"{target_hz / 1e6:.3f} MHz is outside {found[low] / 1e6:.3f} to "
                          f"{found[high] / 1e6:.3f} MHz, codes {low} to {high}")
    return codes


def search(measure, found=None, target_hz=TARGET_HZ, both=False, starts=START_CODES):
    """Code nearest the target, and every run made, as (code, {code: Hz}).

    measure(codes) runs a list of codes and returns their frequencies in the same order. found
    holds runs made before, and the start codes are run first where missing. Each round runs the
    predicted nearest code, then its neighbour on the side of the target that this run shows,
    so a prediction on the wrong side of the target costs no third run. The search ends when
    two adjacent runs enclose the target, so the chosen code and the neighbour on the far side
    are runs. With both set, the chosen code's other neighbour is then run as well.
    """
    found = dict(found or {})

    def run(codes):
        codes = [c for c in dict.fromkeys(codes) if 0 <= c <= TOP_CODE and c not in found]
        if codes:
            values = list(measure(codes))
            if len(values) != len(codes):
                raise SearchError(f"{len(values)} frequencies for {len(codes)} codes")
            found.update(zip(codes, values))

    run(starts)
    for _ in range(SEARCH_ROUNDS):
        codes = _checked(found, target_hz)
        below = max(c for c in codes if found[c] <= target_hz)
        above = min(c for c in codes if found[c] >= target_hz)

        # target enclosed by adjacent runs (or met by one)
        if above - below <= 1:
            code = below if target_hz - found[below] <= found[above] - target_hz else above
            if both:
                run([code - 1, code + 1])
                _checked(found, target_hz)
            return code, found

        # next guess lies between the runs that enclose the target
        table = predicted(found)
        inside = np.arange(below, above + 1)
        guess = int(inside[np.argmin(np.abs(table[inside] - target_hz))])
        run([guess])
        _checked(found, target_hz)
        if found[guess] != target_hz:
            run([guess - 1 if found[guess] > target_hz else guess + 1])
    raise SearchError(f"no code nearest {target_hz / 1e6:.3f} MHz after {SEARCH_ROUNDS} rounds")


def nearest_code(target_hz, frequency_of_code):
    """Code whose frequency is nearest the target, one run at a time."""
    code, _ = search(lambda codes: [frequency_of_code(c) for c in codes], target_hz=target_hz)
    return code


# TUNING BENCH

def tuning_figures(found, code, target_hz=TARGET_HZ):
    """Error at the chosen code, the larger step next to the code, and f(0) and f(127) where run.

    found maps codes to Hz and holds the code and its neighbours. A step is in percent of the
    lower code's frequency.
    """
    if not 0 <= code <= TOP_CODE:
        raise ValueError(f"code {code} is outside 0..{TOP_CODE}")
    neighbours = [c for c in (code - 1, code + 1) if 0 <= c <= TOP_CODE]
    needed = sorted({code, *neighbours})
    missing = [c for c in needed if c not in found]
    if missing:
        raise ValueError(f"no frequency for code {', '.join(map(str, missing))}")
    ends = [c for c in (0, TOP_CODE) if c in found]
    for c in needed + ends:
        value = found[c]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"frequency {value!r} at code {c} is not a positive number")
    nearer = [c for c in neighbours if abs(found[c] - target_hz) < abs(found[code] - target_hz)]
    if nearer:
        raise ValueError(f"code {nearer[0]} lies nearer {target_hz / 1e6:g} MHz than code {code}")
    pairs = [(low, low + 1) for low in (code - 1, code) if 0 <= low < TOP_CODE]
    steps = [100 * (found[high] - found[low]) / found[low] for low, high in pairs]
    figures = {"freq_error_pct": 100 * (found[code] - target_hz) / target_hz, "dac_code": code}
    if 0 in found:
        figures["f0_mhz"] = found[0] / 1e6
    if TOP_CODE in found:
        figures["f127_mhz"] = found[TOP_CODE] / 1e6
    figures["step_pct"] = max(steps)
    return figures


def tune(frequency_of_code, target_hz=TARGET_HZ, starts=START_CODES):
    """Search the code nearest the target with both its neighbours run, for the steps."""
    code, found = search(lambda codes: [frequency_of_code(c) for c in codes], target_hz=target_hz, both=True,
                         starts=starts)
    return tuning_figures(found, code, target_hz)


# TRACKING RING AND SPAN
# The window of codes that the five corners train in, with room for temperature either way. The
# bench starts from its ends, so 625 MHz outside it fails the search. The span's rows hold at tt,
# and only there does the bench run codes 0 and 127 as well.
WINDOW = (16, 119)
SPAN_CORNERS = ("tt",)


def ratio_figures(runs, window=WINDOW):
    """Spread of trk/ring over the runs inside the window, from runs of code to (ring Hz, trk Hz).

    The spread is the largest ratio less the least, in percent, and needs both ends of the
    window among the runs.
    """
    low, high = window
    inside = sorted(code for code in runs if low <= code <= high)
    missing = [code for code in window if code not in runs]
    if missing:
        raise ValueError(f"no run at code {', '.join(map(str, missing))} at the window's ends")
    ratios = []
    for code in inside:
        pair = runs[code]
        if len(pair) != 2 or not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in pair):
            raise ValueError(f"frequencies {pair!r} at code {code} are not two positive numbers")
        ratios.append(pair[1] / pair[0])
    return {
        "ratio_spread_pct": 100 * (max(ratios) - min(ratios)),
        "ratio_min": min(ratios),
        "ratio_max": max(ratios),
        "ratio_codes": len(ratios),
    }


def with_schematics(netlist, folder, needed, wanted, name):
    """The netlist, with the schematic of each wanted cell that it lacks, written to folder/name.

    Every cell in needed must be defined in the netlist itself.
    """
    defined = subcircuits(netlist_lines(netlist))
    for cell in needed:
        if cell not in defined:
            raise spice.SimulationError(f"{netlist} defines no {cell}")
    missing = [cell for cell in wanted if cell not in defined]
    if not missing:
        return Path(netlist)
    others = [ROOT / "circuits" / f"{cell}.sp" for cell in missing]
    for path in others:
        if not path.is_file():
            raise spice.SimulationError(f"no schematic {path}")
    combined = Path(folder) / name
    combined.write_text("".join(f".include {Path(path).resolve()}\n" for path in [netlist] + others))
    return combined


def bench_netlist(netlist, folder):
    """The given netlist, with the schematic of each cell that the ring runs need and it lacks:
    rx_bias, which sets iref, and the ring's loads."""
    return with_schematics(netlist, folder, ["rx_osc"], ["rx_bias"] + LOAD_CELLS, "osc_cells.spice")


def main(argv=None):
    parser = argparse.ArgumentParser(description="ck frequency of rx_osc at one code, or the code nearest 625 MHz")
    parser.add_argument("code", type=int, nargs="?", help="one code; without it the bench searches the code")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("give --dir, or run under signoff")

    if args.code is not None:
        try:
            ring, track = frequencies(args.code, args.dir, corner=args.corner)
        except (spice.SimulationError, ValueError) as error:
            print(error, file=sys.stderr)
            return 1
        print(f"freq_mhz = {ring / 1e6:.4f}")
        print(f"track_mhz = {track / 1e6:.4f}")
        return 0

    # rx_osc alone comes from signoff or from the schematic, and the other cells are always schematics
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runs = {}

    def ring(code):
        if code not in runs:
            runs[code] = frequencies(code, folder / f"code{code}", header=header, netlist=cells)
        return runs[code][0]

    try:
        header, netlist, _ = spice.bench_files(args.corner, folder, cells=["rx_osc"])
        cells = bench_netlist(netlist, folder)
        starts = (0, *WINDOW, TOP_CODE) if args.corner in SPAN_CORNERS else WINDOW
        figures = tune(ring, starts=starts)
        figures.update(ratio_figures(runs))
    except (spice.SimulationError, ValueError) as error:
        print(f"osc failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.finish("osc", main()))
