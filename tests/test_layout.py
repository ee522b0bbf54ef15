import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(f"layout_{name}", ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pex = load("pex")
rx_osc = load("rx_osc")

MAGIC = """* rx_osc, extracted by Magic
.subckt top a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=1 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.6 ps=6 w=2 l=0.15
X3 vdd a b vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
Cw0 a vss 1.5e-15
Cw1 a b 2e-16
.ends top
"""


# FINGER MERGE

def test_parallel_fingers_merge_with_drain_and_source_in_either_order():
    text, fingers, devices = pex.merge(MAGIC)
    assert (fingers, devices) == (4, 3)
    merged = [line for line in text.splitlines() if line.startswith("X") and "w=1 l=0.15" in line and "nfet" in line]
    assert len(merged) == 1
    values = dict(word.split("=") for word in merged[0].split()[6:])
    assert values["m"] == "2"
    # X0 has drain a (0.1) and X1 has drain b, so its source a (0.4) is a's junction
    assert float(values["ad"]) == pytest.approx((0.1 + 0.4) / 2)
    assert float(values["as"]) == pytest.approx((0.3 + 0.2) / 2)
    assert float(values["pd"]) == pytest.approx((1 + 4) / 2)


def test_other_widths_and_kinds_stay_apart_and_capacitors_stay():
    text, _, _ = pex.merge(MAGIC)
    assert sum("nfet_01v8 w=2" in line for line in text.splitlines()) == 1
    assert sum("pfet_01v8" in line for line in text.splitlines()) == 1
    assert "Cw0 a vss 1.5e-15" in text and "Cw1 a b 2e-16" in text
    assert text.splitlines()[1].startswith(".subckt top") and text.rstrip().endswith(".ends top")


def test_unread_device_value_fails():
    with pytest.raises(ValueError, match="unread"):
        pex.merge(MAGIC.replace("w=2 l=0.15", "w=2 l=0.15 nf=2"))


def test_netlist_without_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        pex.merge("X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


# SCHEMATIC AND PLACEMENT

def test_every_finger_of_the_schematic_is_placed_once():
    devices = rx_osc.flatten(rx_osc.subcircuits())
    placed = {}
    for n_text, p_text in rx_osc.ROWS:
        for group in rx_osc.parse_row(n_text, devices) + rx_osc.parse_row(p_text, devices):
            for name, fingers in group:
                placed[name] = placed.get(name, 0) + fingers
    assert placed == {name: device["m"] for name, device in devices.items()}


def test_flatten_names_inner_nets_by_path():
    devices = rx_osc.flatten(rx_osc.subcircuits())
    assert devices["xtrack/xring/xnw2"]["g"] == "xtrack/xring/x1"
    assert devices["xring/xbn"]["d"] == "ck"
    assert devices["xdac/xoffg"]["g"] == "pdr"


def test_pack_shares_a_track_only_between_disjoint_spans():
    tracks, count = rx_osc.pack({"a": (0, 1000), "b": (500, 3000), "c": (2500, 4000), "d": (4500, 5000)})
    assert count == 2
    assert tracks["a"] != tracks["b"] and tracks["b"] != tracks["c"]
    assert tracks["c"] == tracks["a"]


def test_colliding_risers_fail():
    with pytest.raises(ValueError, match="collide"):
        rx_osc.check_risers([(1000, 0, 5000), (1300, 2000, 8000)], 480)
    rx_osc.check_risers([(1000, 0, 5000), (1300, 6000, 8000), (1500, 0, 900)], 480)


def test_pack_keeps_fixed_tracks_and_fits_the_rest_around_them():
    spans = {"a": (0, 1000), "b": (500, 3000), "c": (5000, 6000)}
    tracks, count = rx_osc.pack(spans, fixed={"b": 0})
    assert tracks["b"] == 0 and tracks["a"] == 1 and tracks["c"] == 0
    assert count == 2
    assert rx_osc.pack(spans, fixed={"b": 0}, count=4)[1] == 4


def test_match_refuses_a_copy_whose_nets_do_not_answer_one_for_one():
    devices = {
        "xring/a": {"d": "x1", "g": "gate_n", "s": "vss", "b": "vss"},
        "xcopy/a": {"d": "xcopy/x1", "g": "vdd", "s": "vss", "b": "vss"},
        "xring/b": {"d": "vdd", "g": "x1", "s": "vdd", "b": "vdd"},
        "xcopy/b": {"d": "vdd", "g": "xcopy/x1", "s": "vdd", "b": "vdd"},
    }
    band = {"intervals": {}, "fixed": {}, "count": 0}
    with pytest.raises(ValueError, match="more than one"):
        rx_osc.match(dict(band), dict(band), devices, ("xring/", "xcopy/"))


# DRAWING

@pytest.fixture(scope="module")
def drawn():
    cells = rx_osc.subcircuits()
    devices = rx_osc.flatten(cells)
    return rx_osc.build(rx_osc.ROWS, rx_osc.spines(devices), set(cells[rx_osc.TOP][0]), devices)


def test_tracking_ring_is_drawn_as_a_copy_of_the_gated_ring(drawn):
    # the ring's groups on every layer, with each band moved to the origin; the tracks of the nets
    # that reach the rings from outside (gate, enable, ck) run their own lengths and are left out
    original, copy = drawn.plans[-1], drawn.plans[0]
    assert set(original["ports"].values()) == set(copy["ports"].values())
    right = original["starts"][rx_osc.RING_GROUPS] - 1000
    left = len(rx_osc.spines(rx_osc.flatten(rx_osc.subcircuits()))) * rx_osc.SPINE_PITCH + 1500
    db = rx_osc.db
    top = drawn.top_cell()
    for name, number in rx_osc.LAYERS.items():
        shapes = db.Region(top.begin_shapes_rec(drawn.layer(*number)))
        pieces = []
        for band in (original, copy):
            piece = shapes & db.Region(db.Box(left, band["y"] - 500, right, band["top"] + 500))
            if name == "m3":
                for track in band["ports"].values():
                    low = band["track_base"] + track * rx_osc.TRACK_PITCH
                    piece -= db.Region(db.Box(left, low, right, low + rx_osc.TRACK_PITCH))
            pieces.append(piece.moved(0, -band["y"]))
        assert (pieces[0] ^ pieces[1]).is_empty(), f"{name} differs between the two rings"
