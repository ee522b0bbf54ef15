import argparse
import os
import sys
from pathlib import Path

from lumir.logic.run import ROOT, SimulationError, build, run_case

TOP = "lumir_top"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus reset test of the logic's outputs")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "reset"))
    args = parser.parse_args(argv)

    folder = Path(args.dir).resolve()
    try:
        runner = build(folder, top=TOP)
        record = run_case(runner, folder / "reset", "lumir.logic.reset", "reset_outputs", top=TOP)
    except SimulationError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    for name in record["unknown"]:
        print(f"unknown: {name}")
    print(f"unknown_outputs = {record['unknown_outputs']}")
    print(f"outputs_checked = {record['outputs_checked']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
