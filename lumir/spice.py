"""ngspice runs at the project's corners, outside and inside signoff."""

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lumir.limits.toml"
CIRCUITS = ROOT / "circuits"
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# ngspice takes Sparse 1.3 unless told otherwise. KLU cut the gating run's CPU by a quarter at
# tt, and its ck edges agree with Sparse's within 0.2 ps once the ring is running. A deck that
# sets .options sparse (the noise runs, and a lane that failed on KLU) keeps Sparse, because its
# own options come later.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
option klu
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


# CROSSED CORNERS
# Process, supply, temperature and R and C crossed within the specification's ranges, for the
# recorded runs of make crossed. They are never part of a signoff configuration.
CROSSED = [
    {"name": "ff_lowv_hot", "process": "ff", "vdd": 1.71, "temp": 105},
    {"name": "ss_highv_cold", "process": "ss", "vdd": 1.89, "temp": -40},
    {"name": "ss_lowrc_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ss_lowrc_hot", "process": "ss", "vdd": 1.71, "temp": 105, "res": "low", "cap": "low"},
    {"name": "ff_highrc_cold", "process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ff_highrc_hot", "process": "ff", "vdd": 1.89, "temp": 105, "res": "high", "cap": "high"},
]


def crossed_corners():
    return {corner["name"]: corner for corner in CROSSED}


def any_corner(corner_name):
    """A locked corner or a crossed one, by name."""
    found = {**corners(), **crossed_corners()}
    if corner_name not in found:
        raise KeyError(f"no corner named {corner_name}")
    return found[corner_name]


def bench_files(corner_name, folder, cells=None, seed=None):
    """Header, cell netlist and supply of a bench run.

    Under signoff they are the ones it wrote for the run; by hand they are written into folder.
    """
    if os.environ.get("SIGNOFF_HEADER"):
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                float(os.environ["SIGNOFF_VDD"]))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(header(corner_name, seed=seed))
    netlist = folder / "cells.spice"
    netlist.write_text(circuit_includes(cells))
    return header_path, netlist, any_corner(corner_name)["vdd"]


def header(corner_name, seed=None):
    """Model and corner lines, in the form that signoff gives a command bench.

    With a seed, mismatch is on as in one of signoff's samples.
    """
    corner = any_corner(corner_name)
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap_res = {"nom": "typical"}.get(res, res)
    rescap_cap = {"nom": "typical"}.get(cap, cap)
    continuous = COMBINED / "continuous"
    lines = [
        f"* {corner_name}" + ("" if seed is None else f" sample {seed}"),
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{res}.spice",
        f".include {continuous}/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{rescap_res}__cap_{rescap_cap}.spice",
        f".include {COMBINED}/rescap/res_{rescap_res}__cap_{rescap_cap}__lin.spice",
        f".option seed={1 if seed is None else seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


# listed cells and the files of their schematics
CELL_FILES = {
    "rx_pad": ["rx_pad"],
    "rx_term": ["rx_term"],
    "rx_ctle": ["rx_ctle"],
    "rx_la": ["rx_la"],
    "rx_edge": ["rx_edge"],
    "rx_osc": ["rx_osc", "rx_dac", "rx_ring", "rx_replica", "rx_tring"],
    "rx_sampler": ["rx_sampler"],
    "rx_demux": ["rx_demux"],
    "rx_bias": ["rx_bias"],
}


# The drawn oscillator. By hand, benches take its extracted netlist (make layout-pex), as
# signoff does, unless LUMIR_OSC=schematic asks for the schematic.
EXTRACTED = {"rx_osc": ROOT / "build" / "layout" / "rx_osc_pex.spice"}


def osc_view(view=None):
    view = view or os.environ.get("LUMIR_OSC", "extracted")
    if view not in ("extracted", "schematic"):
        raise SimulationError(f"LUMIR_OSC is {view!r}, not extracted or schematic")
    return view


def circuit_includes(cells=None, view=None):
    """Subcircuits for runs made outside signoff, all cells by default."""
    view = osc_view(view)
    files = []
    for cell in CELL_FILES if cells is None else cells:
        if cell in EXTRACTED and view == "extracted":
            if not EXTRACTED[cell].exists():
                raise SimulationError(f"no extracted {cell} at {EXTRACTED[cell]}: run make layout-pex, "
                                      "or set LUMIR_OSC=schematic")
            files.append(EXTRACTED[cell])
            continue
        files += [CIRCUITS / f"{name}.sp" for name in CELL_FILES.get(cell, [cell])]
    missing = [str(f) for f in files if not f.exists()]
    if cells is not None and missing:
        raise SimulationError("missing circuit files: " + ", ".join(missing))
    return "".join(f".include {f}\n" for f in files if f.exists())


def assemble(deck_path, corner_name=None, header_path=None, netlist_path=None, cells=None):
    """Put the corner header and the cells after a deck's title line."""
    text = Path(deck_path).read_text()
    title, _, body = text.partition("\n")
    if header_path:
        head = f".include {header_path}\n"
    else:
        head = header(corner_name)
    if netlist_path:
        included = f".include {netlist_path}\n"
    else:
        included = circuit_includes(cells)
    return f"{title}\n{head}{included}{body}"


def run(deck_text, folder, name="run"):
    """Run one deck in batch mode in its own folder and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", text, re.M) \
            or "simulation(s) aborted" in text or "Timestep too small" in text:
        raise SimulationError(f"ngspice failed on {deck}, see {log}")
    return text


def figures(log_text):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as time and one array a name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"unreadable waveform file {path}: {error}") from error
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise SimulationError(f"{path} has {data.shape[1]} columns for {len(names)} vectors")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path} has time running backwards")
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def cpu_seconds():
    """CPU time of this process and of every child it has waited for, ngspice included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def finish(name, status):
    """Print the bench's CPU time as a comment line, which no figure reader takes, and pass its status on."""
    print(f"# {name} took {cpu_seconds():.0f} CPU seconds")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True, help="run folder, one for each worker")
    parser.add_argument("--cells", help="comma-separated cells to include, default all")
    args = parser.parse_args(argv)
    cells = None if args.cells is None else [c for c in args.cells.split(",") if c]
    text = assemble(args.deck, corner_name=args.corner, cells=cells)
    try:
        log = run(text, args.dir, Path(args.deck).stem)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for key, value in figures(log).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
