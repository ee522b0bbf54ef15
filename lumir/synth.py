import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "lumir_top"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


class SynthError(RuntimeError):
    pass


def script(sources, liberty, netlist):
    files = " ".join(str(source) for source in sources)
    return "\n".join([
        f"read_slang {files} --top {TOP}",
        f"synth -top {TOP} -flatten",
        "tee -o latches.txt select -count t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean -purge",
        "tee -o latches_mapped.txt select -count t:*latch* t:*dlx* t:*dlr* t:*dlc*",
        f"tee -o stat.txt stat -liberty {liberty}",
        f"write_verilog -noattr {netlist}",
    ]) + "\n"


def selected(path):
    text = Path(path).read_text()
    match = re.search(r"(\d+)\s+objects", text)
    if not match:
        raise SynthError(f"no object count in {path}")
    return int(match.group(1))


def cell_count(path):
    text = Path(path).read_text()
    match = re.search(r"^\s*(\d+)\s+[\d.E+-]*\s*cells\s*$", text, re.M) or re.search(r"Number of cells:\s+(\d+)", text)
    if not match:
        raise SynthError(f"no cell count in {path}")
    return int(match.group(1))


def area(path):
    match = re.search(r"Chip area for (?:top )?module '\\?lumir_top':\s+([\d.]+)", Path(path).read_text())
    return float(match.group(1)) if match else float("nan")


def run(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SynthError("PDK_ROOT is not set")
    liberty = Path(pdk) / LIBERTY
    if not liberty.exists():
        raise SynthError(f"no liberty at {liberty}")
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise SynthError(f"no RTL under {RTL}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "synth.ys").write_text(script(sources, liberty, folder / f"{TOP}.v"))
    with open(folder / "yosys.log", "w") as log:
        result = subprocess.run(["yosys", "-q", "-s", "synth.ys"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SynthError(f"yosys exited with {result.returncode}, see {folder / 'yosys.log'}")
    return {
        "cells": cell_count(folder / "stat.txt"),
        "area_um2": area(folder / "stat.txt"),
        "latches": selected(folder / "latches.txt") + selected(folder / "latches_mapped.txt"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="synthesis of the logic for sky130hd")
    parser.add_argument("--dir", default=str(ROOT / "build" / "synth"))
    args = parser.parse_args(argv)
    try:
        figures = run(Path(args.dir).resolve())
    except SynthError as error:
        print(f"synth failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    if figures["latches"]:
        print(f"synth failed: {figures['latches']} latches inferred", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
