import argparse
import os
import resource
import sys
import time
from pathlib import Path

from lumir.logic.run import ROOT, SimulationError, build, run_case, slice_table

CASES = ["cold", "positions", "range_top", "range_bottom", "wrong_step3", "silent_line", "slicer_noise",
         "idle_drift", "wake_silent", "temperature", "lost_flag", "mid_step", "low_end", "short_idle",
         "dac_override", "reset_order"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench around the slice model")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic"))
    parser.add_argument("--slice", help="slice parameters, default tests/cases/slice_tt.json")
    parser.add_argument("--case", action="append", choices=CASES, help="run only these cases")
    args = parser.parse_args(argv)

    folder = Path(args.dir).resolve()
    try:
        table = slice_table(args.slice)
        runner = build(folder)
    except SimulationError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    # a case that can't run is counted as a failure, and the others still run
    records, broken = [], []
    for case in args.case or CASES:
        begun = time.monotonic()
        try:
            record = run_case(runner, folder / case, "lumir.logic.cases", case, table)
        except SimulationError as error:
            print(f"logic bench: {error}", file=sys.stderr)
            broken.append(case)
            record = {"case": case, "failures": 1, "checks": [{"name": "the case ran", "passed": False}]}
        record["seconds"] = time.monotonic() - begun
        records.append(record)

    print(f"slice parameters: {table}")
    for record in records:
        misses = [check["name"] for check in record["checks"] if not check["passed"]]
        verdict = "pass" if not misses else "MISS " + "; ".join(misses)
        print(f"  {record['case']:<14} {len(record['checks']):>3} checks  {record['seconds']:6.1f} s  {verdict}")
    print(f"failures = {sum(record['failures'] for record in records)}")
    print(f"cases = {len(records) - len(broken)}")
    print(f"the bench took {time.process_time() + children_seconds():.0f} CPU seconds")
    if broken:
        print(f"logic bench failed: {', '.join(broken)} did not run", file=sys.stderr)
        return 1
    return 0


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime

if __name__ == "__main__":
    sys.exit(main())
