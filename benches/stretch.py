"""Gating over the PRBS7 stretch 1 0 1111111 000000: one UI/2 pulse per edge and one ck edge per bit."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lumir import measure, recovery, spice  # noqa: E402

UI = recovery.UI
CORNERS = ["tt", "ss_hot", "ss_cold"]
PREAMBLE = [1, 0] * 12
STRETCH = [1, 0, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0]
TRAILER = [1, 0] * 4


def stretch_figures(time, waves, vdd, first, last):
    """Pulses and ck edges over the stretch, between the mid-tap crossings that bound it."""
    crossings = measure.crossings(time, waves["mid"])
    inside = crossings[(crossings >= first - UI / 4) & (crossings <= last + UI / 4)]
    start, stop = inside[0], inside[-1]
    bits = int(round((stop - start) / UI))

    falls = measure.crossings(time, waves["gate_n"], vdd / 2, -1)
    rises = measure.crossings(time, waves["gate_n"], vdd / 2, +1)
    falls = falls[(falls >= start) & (falls < stop)]
    widths = np.array([rises[rises > fall][0] - fall for fall in falls]) / UI

    ck = measure.crossings(time, waves["ck"], vdd / 2, +1)
    per_bit = [int(np.sum((ck >= start + (k + 0.25) * UI) & (ck < start + (k + 1.25) * UI)))
               for k in range(bits)]
    return {
        "bits": bits,
        "data_edges": len(inside) - 1,
        "gate_pulses": len(falls),
        "gate_pulse_min_ui": float(widths.min()),
        "gate_pulse_max_ui": float(widths.max()),
        "ck_edges": int(sum(per_bit)),
        "ck_edges_per_bit_min": min(per_bit),
        "ck_edges_per_bit_max": max(per_bit),
    }


def main():
    root = Path(__file__).resolve().parent.parent
    levels = [1 if bit else -1 for bit in PREAMBLE + STRETCH + TRAILER]
    points = recovery.edges(levels)
    t0 = points[1][0]
    first = t0 + len(PREAMBLE) * UI
    last = first + len(STRETCH) * UI
    tstop = t0 + len(levels) * UI + 4 * UI
    failed = False
    for corner in CORNERS:
        folder = root / "build" / "stretch" / corner
        try:
            code = recovery.nearest_code(corner, folder)
            time, waves = recovery.run(corner, folder, points, tstop, code, f"stretch at {corner}")
            # the LA delays the pattern; shift the bounds by the first crossing seen at the mid tap
            delay = measure.crossings(time, waves["mid"], -0.05, -1)[0] - (t0 + UI)
            figures = stretch_figures(time, waves, spice.corners()[corner]["vdd"],
                                      first + delay, last + delay)
        except (spice.SimulationError, ValueError, IndexError) as error:
            print(f"{corner}: failed: {error}")
            failed = True
            continue
        text = ", ".join(f"{name} = {value:.4g}" for name, value in figures.items())
        print(f"{corner}: dac_code = {code}, {text}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
