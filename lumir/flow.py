import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LIBERTY = ("sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib")
CORNERS = ("slow", "fast", "fast_override")    # the last at the ring rate that dac_override allows
RESULTS = Path("results/sky130hd/lumir/base")
LOGS = Path("logs/sky130hd/lumir/base")
REPORTS = Path("reports/sky130hd/lumir/base")


class FlowError(RuntimeError):
    pass


def check_kit(environ):
    flow_home = environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile under FLOW_HOME ({flow_home})")
    pdk = environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    for name in LIBERTY:
        path = Path(pdk) / LIBRARY / name
        if not path.is_file():
            raise FlowError(f"no Liberty at {path}")


# REPORTS
def route_violations(log, drc_report):
    if "Complete detail routing" not in log:
        raise FlowError("the detailed router's log does not reach the end of routing")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    final = int(counts[-1])
    listed = drc_report.count("violation type:")
    if listed != final:
        raise FlowError(f"the router's log ends with {final} violations but its DRC report lists {listed}")
    return final


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what} has no constrained path ({text})")
    return value


def check_annotation(words):
    if len(words) != 7 or words[1::2] != ["unannotated", "loaded", "partial"]:
        raise FlowError(f"unreadable annotation line: {' '.join(words)!r}")
    counts = []
    for word in words[2::2]:
        if not word.isdigit():
            raise FlowError(f"unreadable annotation line: {' '.join(words)!r}")
        counts.append(int(word))
    _, loaded, partial = counts
    if loaded or partial:
        raise FlowError(f"the extraction left {loaded} loaded drivers without parasitics and {partial} in part")


def timing_figures(report):
    slacks = {}
    figures = {}
    annotations = 0
    for line in report.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "annotation":
            check_annotation(words)
            annotations += 1
        elif words[0] == "corner":
            if len(words) != 4 or words[1] not in CORNERS or words[2] not in ("setup_slack_ns", "hold_slack_ns"):
                raise FlowError(f"unreadable slack line: {line!r}")
            slacks[(words[1], words[2])] = number(words[3], f"{words[2]} at {words[1]}")
        elif words[0] in ("cell_count", "area_um2"):
            if len(words) != 2:
                raise FlowError(f"unreadable line: {line!r}")
            figures[words[0]] = number(words[1], words[0])

    if annotations != 1:
        raise FlowError(f"{annotations} parasitic annotation lines in the timing report, where one is expected")
    for kind in ("setup_slack_ns", "hold_slack_ns"):
        missing = [corner for corner in CORNERS if (corner, kind) not in slacks]
        if missing:
            raise FlowError(f"no {kind} for corner {', '.join(missing)} in the timing report")
        figures[kind] = min(slacks[(corner, kind)] for corner in CORNERS)
    for name in ("cell_count", "area_um2"):
        if name not in figures:
            raise FlowError(f"no {name} in the timing report")
    figures["cell_count"] = int(figures["cell_count"])
    return figures


def read(path):
    if not path.is_file():
        raise FlowError(f"no report at {path}")
    return path.read_text(errors="replace")


# RUN
def run(folder, environ=None):
    environ = dict(os.environ if environ is None else environ)
    check_kit(environ)
    folder.mkdir(parents=True, exist_ok=True)

    with open(folder / "flow.log", "w") as log:
        result = subprocess.run(["bash", str(FLOW / "run.sh"), str(folder)], stdout=log, stderr=subprocess.STDOUT, env=environ)
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {result.returncode}, see {folder / 'flow.log'}")

    environ["LUMIR_RESULTS"] = str(folder / RESULTS)
    environ["LUMIR_SDC"] = str(FLOW / "constraints.sdc")
    environ["LUMIR_SPEF"] = str(folder / "lumir.spef")
    with open(folder / "timing.rpt", "w") as log:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW / "timing.tcl")], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, env=environ)
    if result.returncode != 0:
        raise FlowError(f"openroad exited with {result.returncode} on the routed design, see {folder / 'timing.rpt'}")

    figures = timing_figures(read(folder / "timing.rpt"))
    figures["route_violations"] = route_violations(read(folder / LOGS / "5_2_route.log"),
                                                   read(folder / REPORTS / "5_route_drc.rpt"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic through the stock OpenROAD flow on sky130hd")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    args = parser.parse_args(argv)
    try:
        figures = run(Path(args.dir).resolve())
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"cell_count = {figures['cell_count']}")
    print(f"area_um2 = {figures['area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
