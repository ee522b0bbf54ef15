"""Each block's shortest bench at the crossed corners, with its figures against their limits."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import osc_sweep  # noqa: E402
from lumir import spice  # noqa: E402

FRONT_END = ["rx_pad", "rx_term", "rx_ctle", "rx_la", "rx_bias"]
AMPLIFIER = ["rx_la", "rx_bias", "rx_sampler", "rx_edge"]
EDGE_TRAN_EDGES = 63  # full-swing edges of the deck's PRBS7 between 10 and 208 ns

# BLOCKS
# Each check is (figure, least, greatest, what the limit is). Limits from the specification
# and from the plan's block budgets are applied at every crossed corner.
BLOCKS = {
    "rx_term": {
        "deck": "benches/rl.sp",
        "cells": FRONT_END,
        "checks": [("return_loss_db", 10, None, "specification")],
    },
    "rx_ctle": {
        "deck": "benches/ctle.sp",
        "cells": ["rx_ctle", "rx_la", "rx_bias"],
        "checks": [("peaking_top_db", 12, None, "specification"),
                   ("peaking_low_db", None, 2, "specification")],
    },
    "rx_bias": {
        "deck": "benches/design/bias_startup.sp",
        "cells": ["rx_bias"],
        "checks": [("unit_ctle_ua", 20, None, "started"),
                   ("restart_unit_ua", 20, None, "restarted"),
                   ("iref_ua", 5, None, "started")],
    },
    "rx_la": {
        "deck": "benches/design/la_ac.sp",
        "cells": AMPLIFIER,
        "checks": [("gain_db", 24, None, "block budget"),
                   ("bw_mhz", 600, None, "block budget")],
    },
    "rx_edge": {
        "deck": "benches/design/edge_tran.sp",
        "cells": AMPLIFIER + ["rx_osc"],
        "checks": [("d_edges_100", EDGE_TRAN_EDGES, EDGE_TRAN_EDGES + 1, "every data edge"),
                   ("gate_falls_100", EDGE_TRAN_EDGES, EDGE_TRAN_EDGES + 1, "every data edge"),
                   ("d_edges_300", EDGE_TRAN_EDGES, EDGE_TRAN_EDGES + 1, "every data edge"),
                   ("gate_falls_300", EDGE_TRAN_EDGES, EDGE_TRAN_EDGES + 1, "every data edge")],
    },
    "rx_osc": {
        "checks": [("f0_mhz", None, 625, "range"),
                   ("f127_mhz", 625, None, "range"),
                   ("code", 16, 119, "architecture"),
                   ("max_step_pct", None, 0.9, "architecture")],
    },
    "rx_sampler": {
        "deck": "benches/design/sampler_decide.sp",
        "cells": ["rx_sampler"],
        "checks": [("decision_errors_10mv", None, 0, "every decision"),
                   ("decision_errors_200mv", None, 0, "every decision"),
                   ("pd_hold_errors", None, 0, "q held")],
    },
    "rx_demux": {
        "deck": "benches/design/demux_words.sp",
        "cells": ["rx_demux"],
        "checks": [("word_bit_errors", None, 0, "every word bit"),
                   ("clk4_state_errors", None, 0, "every clk4 state"),
                   ("clk10_state_errors", None, 0, "every clk10 state")],
    },
}


def run_block(block, corner, folder):
    """Figures of one block's bench at one corner, in its own run folder."""
    folder = Path(folder)
    if block == "rx_osc":
        return osc_sweep.sweep(corner, folder)
    spec = BLOCKS[block]
    deck = ROOT / spec["deck"]
    text = spice.assemble(deck, corner_name=corner, cells=spec["cells"])
    return spice.figures(spice.run(text, folder, deck.stem))


def judge(block, figures):
    """Rows of (figure, value, limit text, verdict) for one run."""
    rows = []
    for name, least, greatest, source in BLOCKS[block]["checks"]:
        value = figures.get(name)
        if least is not None and greatest is not None:
            limit = f"{least} to {greatest}" if least != greatest else f"{least}"
        elif least is not None:
            limit = f">= {least}"
        else:
            limit = f"<= {greatest}"
        if value is None:
            rows.append((name, None, f"{limit} ({source})", "not printed"))
            continue
        passed = (least is None or value >= least) and (greatest is None or value <= greatest)
        rows.append((name, value, f"{limit} ({source})", "pass" if passed else "miss"))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(c["name"] for c in spice.CROSSED))
    parser.add_argument("--blocks", default=",".join(BLOCKS))
    parser.add_argument("--workers", type=int, default=2, choices=[1, 2])
    parser.add_argument("--dir", default=str(ROOT / "build" / "crossed"))
    args = parser.parse_args(argv)

    corners = [c for c in args.corners.split(",") if c]
    blocks = [b for b in args.blocks.split(",") if b]
    known = {**spice.corners(), **spice.crossed_corners()}
    if set(corners) - set(known):
        parser.error(f"unknown corners: {', '.join(sorted(set(corners) - set(known)))}")
    unknown = set(blocks) - set(BLOCKS)
    if unknown:
        parser.error(f"unknown blocks: {', '.join(sorted(unknown))}")

    # The oscillator sweep starts its own runs, one at a time here so that two jobs never make
    # more than two ngspice runs.
    osc_sweep.WORKERS = 1

    jobs = [(block, corner) for block in blocks for corner in corners]

    def job(item):
        block, corner = item
        try:
            return item, run_block(block, corner, Path(args.dir) / block / corner), None
        except (spice.SimulationError, ValueError) as error:
            return item, None, str(error)

    failed = False
    print(f"{'block':11} {'corner':15} {'figure':22} {'value':>10}  {'limit':34} verdict", flush=True)
    with ThreadPoolExecutor(args.workers) as pool:
        for (block, corner), figures, error in pool.map(job, jobs):
            if error:
                failed = True
                print(f"{block:11} {corner:15} run failed: {error}", flush=True)
                continue
            for name, value, limit, verdict in judge(block, figures):
                failed |= verdict != "pass"
                shown = "" if value is None else f"{value:.4g}"
                print(f"{block:11} {corner:15} {name:22} {shown:>10}  {limit:34} {verdict}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
