"""Isolated bits narrowed from 0.75 to 0.40 UI: ck edges per bit, ck high time and the sampler's decision."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lumir import measure, recovery, spice  # noqa: E402

UI = recovery.UI
CORNERS = ["ss_hot", "ss_cold"]
WIDTHS = [0.75, 0.70, 0.65, 0.60, 0.55, 0.50, 0.45, 0.40]
PREAMBLE = [1, 0] * 12
RUN = 4


def pattern(t0):
    """Levels, their start times, and where each isolated bit starts."""
    levels, times, isolated = [], [], []
    t = t0
    for bit in PREAMBLE:
        levels.append(1 if bit else -1)
        times.append(t)
        t += UI
    for width in WIDTHS:
        for sign in (1, -1):
            for _ in range(RUN):
                levels.append(-sign)
                times.append(t)
                t += UI
            isolated.append((width, sign, t))
            levels.append(sign)
            times.append(t)
            # the trailing edge comes early, as jitter and ISI would bring it
            levels.append(-sign)
            times.append(t + width * UI)
            t += RUN * UI
    return levels, times, isolated, t


def isolated_figures(time, waves, vdd, start, sign):
    mid = measure.crossings(time, waves["mid"])
    begins = mid[(mid > start - UI / 2)]
    if len(begins) < 2:
        raise ValueError("isolated bit not seen at the mid tap")
    slicer_width = (begins[1] - begins[0]) / UI

    ck_rise = measure.crossings(time, waves["ck"], vdd / 2, +1)
    ck_fall = measure.crossings(time, waves["ck"], vdd / 2, -1)
    in_bit = ck_rise[(ck_rise >= begins[0] + 0.25 * UI) & (ck_rise < begins[0] + 1.25 * UI)]
    figures = {"slicer_width_ui": slicer_width, "ck_edges": len(in_bit)}
    if len(in_bit):
        rise = in_bit[0]
        figures["ck_high_ui"] = (ck_fall[ck_fall > rise][0] - rise) / UI
        later = ck_rise[ck_rise > rise]
        probe = (later[0] if len(later) else rise + UI) - 0.05e-9
        decided = 1 if np.interp(probe, time, waves["q"]) > vdd / 2 else -1
        figures["decided_right"] = int(decided == sign)
    return figures


def main(argv=None):
    corners = (sys.argv[1:] if argv is None else argv) or CORNERS
    unknown = set(corners) - set(spice.corners())
    if unknown:
        print(f"unknown corners: {', '.join(sorted(unknown))}")
        return 1
    root = Path(__file__).resolve().parent.parent
    t0 = 4e-9
    levels, times, isolated, end = pattern(t0)
    points = recovery.edges(levels, times=times)
    tstop = end + 4 * UI
    failed = False
    for corner in corners:
        folder = root / "build" / "pulse_sweep" / corner
        vdd = spice.corners()[corner]["vdd"]
        try:
            code = recovery.nearest_code(corner, folder)
            time, waves = recovery.run(corner, folder, points, tstop, code, f"isolated pulses at {corner}")
            delay = measure.crossings(time, waves["mid"], -0.05, -1)[0] - (t0 + UI)
            for width, sign, start in isolated:
                figures = isolated_figures(time, waves, vdd, start + delay, sign)
                text = ", ".join(f"{name} = {value:.3g}" for name, value in figures.items())
                polarity = "one" if sign > 0 else "zero"
                print(f"{corner}: dac_code = {code}, width_ui = {width:.2f}, isolated {polarity}: {text}")
        except (spice.SimulationError, ValueError, IndexError) as error:
            print(f"{corner}: failed: {error}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
