import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "lumir_top"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
FIRST_STAGES = (".meta", ".req_meta", ".ack_meta")    # first flops of lumir_sync and lumir_snapshot


class SynthError(RuntimeError):
    pass


def script(sources, liberty, netlist):
    files = " ".join(str(source) for source in sources)
    return "\n".join([
        f"read_slang {files} --top {TOP}",
        f"synth -top {TOP} -flatten",
        "write_json generic.json",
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


def is_flop(cell_type):
    return cell_type.startswith(("$_DFF", "$_SDFF", "$_DFFSR", "$_ALDFF"))


def _bit_name(netnames, bit):
    for name, net in sorted(netnames.items(), key=lambda item: ("$" in item[0], item[0])):
        if bit in net.get("bits", []):
            index = net["bits"].index(bit)
            return name if len(net["bits"]) == 1 else f"{name}[{index}]"
    return str(bit)


def synchronisers(path, top=TOP):
    """Every synchroniser's first flop in a flat generic netlist, with what drives its D.

    Returns (first stage, source, launched by a flop or a constant) for every bit, first stages
    being the bits of nets whose names end in FIRST_STAGES.
    """
    try:
        module = json.loads(Path(path).read_text())["modules"][top]
        cells, netnames = module["cells"], module["netnames"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SynthError(f"no netlist of {top} in {path} ({error})") from error

    drivers, flops = {}, {}
    for cell in cells.values():
        directions = cell.get("port_directions", {})
        for port, bits in cell.get("connections", {}).items():
            if directions.get(port) == "output":
                for bit in bits:
                    drivers[bit] = cell
        if is_flop(cell["type"]):
            for bit in cell["connections"].get("Q", []):
                flops[bit] = cell

    stages = []
    for name, net in sorted(netnames.items()):
        if not name.endswith(FIRST_STAGES):
            continue
        for index, bit in enumerate(net["bits"]):
            if bit not in flops:
                continue
            label = name if len(net["bits"]) == 1 else f"{name}[{index}]"
            source = flops[bit]["connections"]["D"][0]
            if isinstance(source, str):
                stages.append((label, f"constant {source}", True))
            else:
                driver = drivers.get(source)
                stages.append((label, _bit_name(netnames, source), driver is not None and is_flop(driver["type"])))
    if not stages:
        raise SynthError(f"no synchroniser flops in {path}")
    return stages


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
    stages = synchronisers(folder / "generic.json")
    return {
        "cells": cell_count(folder / "stat.txt"),
        "area_um2": area(folder / "stat.txt"),
        "latches": selected(folder / "latches.txt") + selected(folder / "latches_mapped.txt"),
        "synchroniser_flops": len(stages),
        "fed_by_logic": [f"{stage} <- {source}" for stage, source, registered in stages if not registered],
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
    unregistered = figures.pop("fed_by_logic")
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print(f"synchronisers_fed_by_logic = {len(unregistered)}")
    for line in unregistered:
        print(f"  {line}")
    status = 0
    if figures["latches"]:
        print(f"synth failed: {figures['latches']} latches inferred", file=sys.stderr)
        status = 1
    if unregistered:
        print(f"synth failed: {len(unregistered)} synchroniser inputs come from logic, not a flop", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
