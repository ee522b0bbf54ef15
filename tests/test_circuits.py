import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
CASES = Path(__file__).resolve().parent / "cases"

KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$", re.I)
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_", re.I)
JUNCTION_PARAMETERS = {"ad", "as", "pd", "ps"}


def statements(text):
    """Logical lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].split("\t$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def defined_subcircuits(paths):
    names = set()
    for path in paths:
        for line in statements(path.read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                names.add(words[1].lower())
    return names


def violations(text, local_subcircuits):
    """What a leaf holds that is not a kit device, a local subcircuit or a cw_ wire load."""
    found = []
    for line in statements(text):
        words = line.split()
        name = words[0].lower()
        if name.startswith("."):
            if name not in (".subckt", ".ends", ".param"):
                found.append(f"control line: {line}")
            continue
        if name.startswith("cw_"):
            continue
        if not name.startswith("x"):
            found.append(f"element other than a subcircuit or cw_ load: {line}")
            continue
        positional = [w for w in words[1:] if "=" not in w]
        if not positional:
            found.append(f"instance without a subcircuit: {line}")
            continue
        model = positional[-1]
        if not (KIT_DEVICE.match(model) or model.lower() in local_subcircuits):
            found.append(f"instance of an unknown subcircuit {model}: {line}")
            continue
        if MOSFET.match(model):
            parameters = {w.split("=")[0].lower() for w in words if "=" in w}
            if not JUNCTION_PARAMETERS <= parameters:
                found.append(f"MOSFET without junction areas and perimeters: {line}")
    return found


LEAVES = sorted(CIRCUITS.glob("*.sp"))


def test_circuit_files_exist():
    names = {p.stem for p in LEAVES}
    expected = {"rx_pad", "rx_term", "rx_ctle", "rx_la", "rx_edge", "rx_ring", "rx_replica",
                "rx_tring", "rx_dac", "rx_osc", "rx_sampler", "rx_demux", "rx_bias", "rx_lane"}
    assert expected <= names, f"missing: {sorted(expected - names)}"


@pytest.mark.parametrize("path", LEAVES, ids=[p.name for p in LEAVES])
def test_leaf_is_transistors(path):
    local = defined_subcircuits(LEAVES)
    assert violations(path.read_text(), local) == []


# PLANTED CASES
GOOD = """.subckt inv_ok a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ least width
cw_y y vss 2f $ wire to the next stage
.ends
"""


def test_good_leaf_passes():
    assert violations(GOOD, set()) == []


@pytest.mark.parametrize("case", sorted(CASES.glob("leaf_bad_*.sp")), ids=lambda p: p.name)
def test_planted_leaf_fails(case):
    assert violations(case.read_text(), set()) != []


def test_planted_cases_present():
    assert len(list(CASES.glob("leaf_bad_*.sp"))) >= 8


def test_dangling_continuation_fails():
    with pytest.raises(ValueError):
        statements("+ w=1\n")
