"""Headroom of rx_osc above 625 MHz at its top code, over fixed mismatch seeds."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lumir import osc, spice  # noqa: E402

CORNER = "ss_hot"
SEEDS = range(1, 11)
WORKERS = 2


def headroom_pct(hz, target_hz=osc.TARGET_HZ):
    """Frequency above the target, in percent of the target."""
    if not isinstance(hz, (int, float)) or not math.isfinite(hz) or hz <= 0:
        raise ValueError(f"frequency {hz!r} is not a positive number")
    return 100 * (hz - target_hz) / target_hz


def least_headroom(runs, target_hz=osc.TARGET_HZ):
    """Least headroom over the seeds' runs (seed to Hz), as (percent, seed)."""
    if not runs:
        raise ValueError("no seed was run")
    found = {seed: headroom_pct(hz, target_hz) for seed, hz in runs.items()}
    seed = min(found, key=found.get)
    return found[seed], seed


def cells(folder):
    """rx_osc as the bench takes it by hand (extracted unless LUMIR_OSC says otherwise), with the
    schematics of rx_bias and the ring's loads."""
    netlist = Path(folder) / "cells.spice"
    netlist.write_text(spice.circuit_includes(["rx_osc", "rx_bias"] + osc.LOAD_CELLS))
    return netlist


def top_code(seed, folder, corner, netlist):
    """Gated ring at code 127 with the seed's mismatch on every device, or nominal for None."""
    run_folder = Path(folder) / ("nominal" if seed is None else f"seed{seed}")
    run_folder.mkdir(parents=True, exist_ok=True)
    header = run_folder / "header.spice"
    header.write_text(spice.header(corner, seed=seed))
    return osc.frequency(osc.TOP_CODE, run_folder, header=header, netlist=netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="seeds 1 to N")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=(1, 2))
    parser.add_argument("--dir", default=str(ROOT / "build" / "osc_headroom"))
    args = parser.parse_args(argv)
    folder = Path(args.dir).resolve() / args.corner
    folder.mkdir(parents=True, exist_ok=True)

    try:
        netlist = cells(folder)
        view = osc.view(netlist)
        seeds = [None] + list(range(1, args.seeds + 1))
        with ThreadPoolExecutor(args.workers) as pool:
            values = list(pool.map(lambda seed: top_code(seed, folder, args.corner, netlist), seeds))
        nominal, runs = values[0], dict(zip(seeds[1:], values[1:]))
        least, worst = least_headroom(runs)
    except (spice.SimulationError, ValueError) as error:
        print(f"osc_headroom failed: {error}", file=sys.stderr)
        return 1

    print(f"# rx_osc {view} at code {osc.TOP_CODE}, {args.corner}, mismatch on every device of the seed's run")
    print(f"{'seed':>8} {'f MHz':>9} {'headroom %':>11}")
    print(f"{'nominal':>8} {nominal / 1e6:9.2f} {headroom_pct(nominal):11.2f}")
    for seed, hz in runs.items():
        print(f"{seed:8d} {hz / 1e6:9.2f} {headroom_pct(hz):11.2f}")
    print(f"least_headroom_pct = {least:.4g}")
    print(f"least_headroom_seed = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.finish("osc_headroom", main()))
