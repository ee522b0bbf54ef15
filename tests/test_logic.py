import math

import pytest

from lumir.logic.reset import ports, unknown_bits
from lumir.logic.words import THRESHOLD_TOP, flip_threshold, nearer_codes, word_clocks
from lumir.synth import SynthError, cell_count, selected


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
