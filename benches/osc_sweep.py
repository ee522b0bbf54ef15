"""DAC range of rx_osc at the five corners: end frequencies, the code nearest 625 MHz and its steps."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lumir import osc, spice  # noqa: E402

TARGET_HZ = 625e6
WINDOW = (16, 119)
NEIGHBOURS = 8
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
WORKERS = 2


def sweep(corner, folder, frequency=osc.frequency):
    measured = {}

    def run(code):
        return frequency(code, Path(folder) / f"code{code}", corner=corner)

    def fetch(codes):
        # independent codes go to two ngspice runs at a time
        missing = sorted(set(codes) - set(measured))
        with ThreadPoolExecutor(WORKERS) as pool:
            for code, value in zip(missing, pool.map(run, missing)):
                measured[code] = value

    def frequency_of_code(code):
        fetch([code])
        return measured[code]

    fetch([0, osc.TOP_CODE])
    code = osc.nearest_code(TARGET_HZ, frequency_of_code)
    low, high = max(code - NEIGHBOURS, 0), min(code + NEIGHBOURS, osc.TOP_CODE)
    fetch(range(low, high + 1))
    steps = [100 * (measured[c + 1] - measured[c]) / measured[c] for c in range(low, high)]
    return {
        "f0_mhz": measured[0] / 1e6,
        "f127_mhz": measured[osc.TOP_CODE] / 1e6,
        "code": code,
        "f_code_mhz": measured[code] / 1e6,
        "spare_low": code - WINDOW[0],
        "spare_high": WINDOW[1] - code,
        "max_step_pct": max(steps),
        "min_step_pct": min(steps),
        "runs": len(measured),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--dir", default=str(ROOT / "build" / "osc_sweep"))
    args = parser.parse_args(argv)
    failed = False
    print(f"{'corner':8} {'f0 MHz':>8} {'f127 MHz':>9} {'code':>5} {'f MHz':>8} "
          f"{'spare lo':>8} {'spare hi':>8} {'max step %':>10} {'min step %':>10}")
    for corner in args.corners.split(","):
        try:
            row = sweep(corner, Path(args.dir) / corner)
        except (spice.SimulationError, ValueError) as error:
            print(f"{corner:8} failed: {error}")
            failed = True
            continue
        print(f"{corner:8} {row['f0_mhz']:8.1f} {row['f127_mhz']:9.1f} {row['code']:5d} "
              f"{row['f_code_mhz']:8.2f} {row['spare_low']:8d} {row['spare_high']:8d} "
              f"{row['max_step_pct']:10.3f} {row['min_step_pct']:10.3f}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
