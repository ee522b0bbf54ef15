"""Steps of the ring's DAC under mismatch, from its current at every code and two ring runs."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from lumir import osc, spice

ROOT = spice.ROOT
CODES = osc.TOP_CODE + 1
CARRIES = (31, 63, 95)
RING_SETTLE_NS = 7
RING_CYCLES = 2
DAC_FILES = ["rx_dac", "rx_bias"]

CURRENT = re.compile(r"^\s*dac_current\[(\d+)\]\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

DECK = """rx_dac output current at every code, DC, one mismatch sample
vdd vdd 0 {{vdd}}
vpd pd 0 0
xbias pd nbias_ctle nbias_la iref vcm vdd 0 rx_bias

* CODE
{code_sources}
xdac c0 c1 c2 c3 c4 c5 c6 iref nstv nstt pd pd pd vdd 0 rx_dac

* LOADS
vring dring 0 0.9
xring dring nstv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xtrk nstt nstt 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4

* Newton from the start values never converges on this DAC, at any code, so each op goes
* straight to gmin stepping. That saves a sixth of the run and gives the same currents.
.option noopiter
.save {probe}
.control
let dac_current = vector({codes})
let k = 0
while k < {codes}
  let rest = k
  foreach src {bits}
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alter $src dc = $&bit
  end
  op
  let dac_current[k] = {probe}
  let k = k + 1
end
let k = 0
while k < {codes}
  print dac_current[$&k]
  let k = k + 1
end
.endc
.end
"""

# output diode into nstv, whose drain current is the DAC's
PROBE = "@m.xdac.xnd.msky130_fd_pr__nfet_01v8[id]"


class DacError(ValueError):
    pass


# DECK

def dac_deck():
    bits = [f"vb{bit}" for bit in range(osc.BITS)]
    sources = [f"{name} b{bit} 0 0" for bit, name in enumerate(bits)]
    sources += [f"ec{bit} c{bit} 0 b{bit} 0 {{vdd}}" for bit in range(osc.BITS)]
    return DECK.format(code_sources="\n".join(sources), bits=" ".join(bits), probe=PROBE, codes=CODES)


# MEASUREMENT

def read_currents(log_text):
    """DAC current at every code from the deck's log, in amperes, indexed by code."""
    found = {}
    for line in log_text.splitlines():
        if not line.strip().startswith("dac_current"):
            continue
        match = CURRENT.match(line)
        if not match:
            raise DacError(f"unreadable current line {line.strip()!r}")
        code, value = int(match.group(1)), float(match.group(2))
        if code in found:
            raise DacError(f"code {code} is printed twice")
        if code >= CODES:
            raise DacError(f"code {code} is outside 0..{CODES - 1}")
        if not math.isfinite(value) or value <= 0:
            raise DacError(f"current {value!r} at code {code} is not a positive number")
        found[code] = value
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise DacError(f"no current for {len(missing)} codes, the first {missing[0]}")
    return np.array([found[code] for code in range(CODES)])


def _positive(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise DacError(f"{what} needs two values or more")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise DacError(f"{what} holds a value that is not a positive number")
    return values


def steps_pct(values):
    """Step from each code to the next, in percent of the lower code."""
    values = _positive(values, "a step")
    return 100 * (values[1:] - values[:-1]) / values[:-1]


def least_step(currents):
    """Least step over every code and the lower code of that step."""
    steps = steps_pct(currents)
    code = int(np.argmin(steps))
    return float(steps[code]), code


def largest_step(frequencies, window=osc.WINDOW):
    """Largest step between codes inside the window and the lower code of that step."""
    low, high = window
    frequencies = _positive(frequencies, "a step")
    if not 0 <= low < high < frequencies.size:
        raise DacError(f"window {low}..{high} lies outside codes 0..{frequencies.size - 1}")
    steps = steps_pct(frequencies[low:high + 1])
    offset = int(np.argmax(steps))
    return float(steps[offset]), low + offset


def ring_law(first, second):
    """t0 and a of f = 1 / (2 (t0 + a / I)) through two runs given as (current, frequency)."""
    (current_1, freq_1), (current_2, freq_2) = first, second
    _positive([current_1, current_2], "the ring law's currents")
    _positive([freq_1, freq_2], "the ring law's frequencies")
    if current_1 == current_2:
        raise DacError("the ring law needs runs at two different currents")
    a = (1 / (2 * freq_1) - 1 / (2 * freq_2)) / (1 / current_1 - 1 / current_2)
    if not a > 0:
        raise DacError(f"the ring runs {freq_1 / 1e6:.3f} MHz at {current_1 * 1e6:.3f} uA and "
                       f"{freq_2 / 1e6:.3f} MHz at {current_2 * 1e6:.3f} uA, so it does not speed up with current")
    return 1 / (2 * freq_1) - a / current_1, a


def law_frequencies(currents, t0, a):
    """Frequency at each current from the ring law."""
    currents = _positive(currents, "the frequency table")
    half = t0 + a / currents
    if np.any(half <= 0):
        raise DacError(f"t0 = {t0 * 1e12:.1f} ps and a give no positive period at every code")
    return 1 / (2 * half)


def slope_law(ring):
    """t0 and a of the ring law through two nominal runs (code to Hz), at the DAC's design currents.

    Only the law's slope, 1 - 2 t0 f, is used. The ring's own mismatch moves it little, while the
    extracted DAC's mismatch, which the deck's sample does not share, put f(16) anywhere from -6 to
    +13% of nominal, so the runs are nominal.
    """
    if len(ring) != 2:
        raise DacError(f"{len(ring)} ring runs, not two")
    low, high = sorted(ring)
    design = osc.dac_current([low, high])
    return ring_law((design[0], ring[low]), (design[1], ring[high]))


def figures(currents, ring):
    """Bench figures from the current at every code and the ring runs (code to Hz)."""
    currents = _positive(currents, "the DAC table")
    if currents.size != CODES:
        raise DacError(f"{currents.size} currents for {CODES} codes")
    t0, a = slope_law(ring)
    low, high = sorted(ring)

    # the sample's currents in the design's units over the window, so the law sets each code's slope
    design = osc.dac_current(np.arange(CODES))
    window = slice(osc.WINDOW[0], osc.WINDOW[1] + 1)
    scale = np.exp(np.mean(np.log(design[window])) - np.mean(np.log(currents[window])))
    frequency = law_frequencies(currents * scale, t0, a)

    least, least_code = least_step(currents)
    largest, largest_code = largest_step(frequency)
    steps = steps_pct(frequency)
    found = {
        "dac_least_step_pct": least,
        "dac_least_step_code": least_code,
        "dac_largest_step_pct": largest,
        "dac_largest_step_code": largest_code,
    }
    found.update({f"dac_carry{code}_pct": float(steps[code]) for code in CARRIES})
    found.update({
        "ring_t0_ps": t0 * 1e12,
        f"ring_f{low}_mhz": ring[low] / 1e6,
        f"ring_f{high}_mhz": ring[high] / 1e6,
        "dac_i0_ua": currents[0] * 1e6,
        f"dac_i{CODES - 1}_ua": currents[-1] * 1e6,
    })
    return found


# RUNS

def dac_cells(folder):
    files = [ROOT / "circuits" / f"{name}.sp" for name in DAC_FILES]
    for path in files:
        if not path.is_file():
            raise spice.SimulationError(f"no schematic {path}")
    cells = Path(folder) / "dac_cells.spice"
    cells.write_text("".join(f".include {path}\n" for path in files))
    return cells


def dac_currents(folder, header):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "dac.sp"
    source.write_text(dac_deck())
    text = spice.assemble(source, header_path=header, netlist_path=dac_cells(folder))
    return read_currents(spice.run(text, folder, "dac_run"))


def run(folder, header, netlist, corner):
    folder = Path(folder)
    currents = dac_currents(folder / "dac", header)
    cells = osc.bench_netlist(netlist, folder)

    # nominal ring runs for the slope, to about 0.3%, which a short wait and two cycles give
    nominal = folder / "ring_header.spice"
    nominal.write_text(spice.header(corner))
    ring = {code: osc.frequencies(code, folder / f"code{code}", header=nominal, netlist=cells,
                                  settle=RING_SETTLE_NS, cycles=RING_CYCLES)[0]
            for code in osc.WINDOW}
    return figures(currents, ring)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DAC steps of rx_osc for one mismatch sample")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, help="mismatch sample outside signoff")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    folder = Path(args.dir or ROOT / "build" / "dac_mismatch" / f"{args.corner}_seed{args.seed}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header, netlist, _ = spice.bench_files(args.corner, folder, cells=["rx_osc"], seed=args.seed)
        found = run(folder, header, netlist, args.corner)
    except (spice.SimulationError, ValueError) as error:
        print(f"dac_mismatch failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.finish("dac_mismatch", main()))
