import argparse
import os
import sys
import time
from pathlib import Path

from lumir.logic.run import ROOT, SimulationError, build, run_case, slice_table

CASES = ["cold", "positions", "range_top", "range_bottom", "wrong_step3", "silent_line", "slicer_noise",
         "idle_drift", "wake_silent", "temperature", "lost_flag"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench around the slice model")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic"))
    parser.add_argument("--slice", help="slice parameters, default tests/cases/slice_tt.json")
    parser.add_argument("--case", action="append", choices=CASES, help="run only these cases")
    args = parser.parse_args(argv)

    folder = Path(args.dir).resolve()
    started = time.process_time()
    try:
        table = slice_table(args.slice)
        runner = build(folder)
        records = []
        for case in args.case or CASES:
            begun = time.monotonic()
            record = run_case(runner, folder / case, "lumir.logic.cases", case, table)
            record["seconds"] = time.monotonic() - begun
            records.append(record)
    except SimulationError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print(f"slice parameters: {table}")
    for record in records:
        misses = [check["name"] for check in record["checks"] if not check["passed"]]
        verdict = "pass" if not misses else "MISS " + "; ".join(misses)
        print(f"  {record['case']:<14} {len(record['checks']):>3} checks  {record['seconds']:6.1f} s  {verdict}")
    print(f"failures = {sum(record['failures'] for record in records)}")
    print(f"cases = {len(records)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
