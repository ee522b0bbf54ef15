import json
import math

import pytest

from lumir.logic.reset import ports, unknown_bits
from lumir.logic.traces import changes, release_advances, steady_before
from lumir.logic.words import THRESHOLD_TOP, flip_threshold, nearer_codes, word_clocks
from lumir.synth import SynthError, cell_count, selected, synchronisers


def test_flip_threshold():
    assert flip_threshold(0.0) == 0
    assert flip_threshold(0.5) == 2**31
    assert flip_threshold(0.25) == 2**30
    assert flip_threshold(1.0) == THRESHOLD_TOP
    assert flip_threshold(1e-12) == 0


@pytest.mark.parametrize("bad", [-0.1, 1.5, math.nan, None, "0.1"])
def test_flip_threshold_refuses(bad):
    with pytest.raises(ValueError):
        flip_threshold(bad)


def test_word_clocks():
    # 1 us at 625 MHz is 62.5 word clocks
    assert word_clocks(2e-6, 3e-6, 625e6) == pytest.approx(62.5)
    assert word_clocks(0.0, 160e-9, 625e6) == pytest.approx(10.0)


@pytest.mark.parametrize("args", [(3e-6, 2e-6, 625e6), (0.0, 1e-6, 0.0), (0.0, math.inf, 625e6), (None, 1e-6, 625e6)])
def test_word_clocks_refuses(args):
    with pytest.raises(ValueError):
        word_clocks(*args)


def test_nearer_codes():
    assert nearer_codes([620e6, 624e6, 627e6], 625e6) == {1}
    assert nearer_codes([627e6, 624e6, 620e6], 625e6) == {1}
    assert nearer_codes([623e6, 627e6], 625e6) == {0, 1}
    assert nearer_codes([626e6, 623e6], 625e6) == {0}
    assert nearer_codes([623e6, 626e6], 625e6) == {1}
    with pytest.raises(ValueError):
        nearer_codes([], 625e6)


def test_ports():
    text = """module m (
  input  logic        clk,
  input  logic [3:0]  q,   // word
  output logic [47:0] rdata,
  output logic        done
);
  logic [7:0] inside;
endmodule"""
    assert ports(text) == [("input", "clk", 1), ("input", "q", 4), ("output", "rdata", 48), ("output", "done", 1)]
    with pytest.raises(ValueError):
        ports("module m;\nendmodule")


def test_unknown_bits():
    assert unknown_bits("0101") == 0
    assert unknown_bits("01x1") == 1
    assert unknown_bits("zzXx") == 4


def test_synth_reports(tmp_path):
    stat = tmp_path / "stat.txt"
    stat.write_text("   Number of cells:               3826\n")
    assert cell_count(stat) == 3826
    stat.write_text("     3826 3.8E+04 cells\n")
    assert cell_count(stat) == 3826
    latches = tmp_path / "latches.txt"
    latches.write_text("2 objects.\n")
    assert selected(latches) == 2
    latches.write_text("garbled\n")
    with pytest.raises(SynthError):
        selected(latches)
    stat.write_text("nothing\n")
    with pytest.raises(SynthError):
        cell_count(stat)


def test_train_refuses_bad_parameters(tmp_path):
    from lumir.train import TrainError, train
    with pytest.raises(TrainError):
        train(tmp_path / "missing.json", tmp_path / "run")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ring_hz: [")
    with pytest.raises(TrainError):
        train(garbled, tmp_path / "run")


def test_changes():
    assert changes([70, 70, 71, 70, 71]) == 3
    assert changes([73] * 21) == 0
    assert changes([7, 7, 0, 4, 4]) == 2
    assert changes([]) == 0


def test_release_advances():
    # internal reset released a cycle ahead, asserted on the same cycle
    internal = [0, 0, 1, 1, 1, 0, 1, 1, 1]
    output = [1, 1, 1, 0, 0, 1, 1, 1, 0]
    assert release_advances(internal, output) == ([1, 2], 0)
    # released together, and asserted a cycle late
    assert release_advances([0, 1, 1, 0], [1, 0, 1, 1]) == ([0], 1)
    # released a cycle after the output, and never
    assert release_advances([0, 0, 0, 1], [1, 1, 0, 0]) == ([-1], 0)
    assert release_advances([0, 0, 0], [1, 0, 0]) == ([None], 0)


@pytest.mark.parametrize("args", [([0, 1], [1]), ([], []), ([0, 2], [1, 0]), ([0, "1"], [1, 0])])
def test_release_advances_refuses(args):
    with pytest.raises(ValueError):
        release_advances(*args)


def test_steady_before():
    # (done, none, best): none and best settle two samples before done
    samples = [(0, 0, 0), (0, 1, 5), (0, 1, 5), (1, 1, 5), (1, 1, 5)]
    assert steady_before(samples) == [2]
    # everything on the same edge, then a second rise after one steady sample
    samples = [(0, 0, 0), (1, 1, 5), (0, 1, 5), (0, 0, 3), (1, 0, 3)]
    assert steady_before(samples) == [0, 1]
    # the flag in another field
    assert steady_before([(4, 0), (5, 0), (5, 1)], flag=1) == [1]
    assert steady_before([(0, 0)]) == []
    with pytest.raises(ValueError):
        steady_before([(0, 0), (1,)])


def netlist(source_type, source_bits=(2,)):
    """meta's flop takes D from bit 2, driven by a cell of source_type; bit 9 is a constant-fed stage."""
    cells = {
        "launch": {"type": source_type, "port_directions": {"A": "input", "Y": "output", "C": "input", "D": "input",
                                                            "Q": "output"},
                   "connections": {"Q" if source_type.startswith("$_DFF") else "Y": [2],
                                   "D" if source_type.startswith("$_DFF") else "A": [5]}},
        "stage": {"type": "$_DFF_PN0_", "port_directions": {"C": "input", "D": "input", "R": "input", "Q": "output"},
                  "connections": {"C": [7], "D": list(source_bits), "R": [8], "Q": [3]}},
        "reset": {"type": "$_DFF_PN0_", "port_directions": {"C": "input", "D": "input", "R": "input", "Q": "output"},
                  "connections": {"C": [7], "D": ["1"], "R": [8], "Q": [9]}},
    }
    netnames = {"sweep_ref": {"bits": [2]}, "sweep_sync.meta": {"bits": [3]}, "$auto$1": {"bits": [2]},
                "reset_sync.meta": {"bits": [9]}, "state": {"bits": [5]}}
    return {"modules": {"lumir_top": {"cells": cells, "netnames": netnames}}}


def test_synchronisers(tmp_path):
    path = tmp_path / "generic.json"
    path.write_text(json.dumps(netlist("$_DFF_PN0_")))
    assert synchronisers(path) == [("reset_sync.meta", "constant 1", True), ("sweep_sync.meta", "sweep_ref", True)]
    path.write_text(json.dumps(netlist("$_AND_")))
    assert synchronisers(path) == [("reset_sync.meta", "constant 1", True), ("sweep_sync.meta", "sweep_ref", False)]


def test_synchronisers_refuses(tmp_path):
    path = tmp_path / "generic.json"
    with pytest.raises(SynthError):
        synchronisers(path)
    path.write_text("{modules: ")
    with pytest.raises(SynthError):
        synchronisers(path)
    path.write_text(json.dumps({"modules": {"other": {}}}))
    with pytest.raises(SynthError):
        synchronisers(path)
    empty = netlist("$_DFF_PN0_")
    empty["modules"]["lumir_top"]["netnames"] = {"state": {"bits": [5]}}
    path.write_text(json.dumps(empty))
    with pytest.raises(SynthError):
        synchronisers(path)
