import math
import sys
import types

import pytest

from lumir.model import bench
from test_model_link import parameters

BITS = [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 0, 0, 1, 1, 1, 1, 0]


def fake_training(result):
    module = types.ModuleType("lumir.train")
    module.train = lambda parameters_path, folder: dict(result)
    return module


def test_train_codes_passes_the_logic_result(monkeypatch, tmp_path):
    result = {"dac_code": 70, "ctle_code": 5, "cold_train_us": 130.0, "wake_word_clocks": 40,
              "timeout": False, "state": "TRACK"}
    monkeypatch.setitem(sys.modules, "lumir.train", fake_training(result))
    assert bench.train_codes(tmp_path / "slice.json", tmp_path) == result


def test_train_codes_rejects_a_short_result(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "lumir.train", fake_training({"dac_code": 70, "ctle_code": 5}))
    with pytest.raises(bench.BenchError):
        bench.train_codes(tmp_path / "slice.json", tmp_path)


def test_link_figures_report_the_worst_case():
    figures = bench.link_figures(parameters(), 7, 0.1, BITS)
    cases = [figures[f"log10_ber_{name}"] for name in ("nominal", "plus10mv", "minus10mv")]
    assert figures["log10_ber_long"] == max(cases)
    assert figures["model_phase_min_ui"] <= figures["model_phase_max_ui"]
    assert 0 < figures["model_eye_width_ui"] <= 1
    assert figures["worst_margin_run_bits"] >= 1


def test_link_figures_fail_on_a_lost_clock():
    figures = bench.link_figures(parameters(least_gap=3.2e-9), 7, 0.0, BITS)
    assert figures["log10_ber_long"] == pytest.approx(math.log10(0.5))
    assert figures["worst_margin_ui"] == -math.inf


def test_figures_report_prints_and_plots(tmp_path):
    from lumir.model import figures

    lines = []
    code = figures.report(parameters(), 70, tmp_path, out=lines.append)
    assert 0 <= code < 8
    assert any(line.startswith("model_eye_width_ui = ") for line in lines)
    assert any(line.startswith("bathtub_centre_ui = ") for line in lines)
    for name in ("eye", "bathtub", "jtol"):
        assert (tmp_path / f"model_{name}_tt_short.png").stat().st_size > 1000


def test_trained_ring_takes_the_block_run_at_the_trained_code(monkeypatch, tmp_path):
    from lumir.model import blocks

    figures = blocks.BlockFigures(corner="tt", ring_codes=[0, 44, 45, 64, 127],
                                  ring_hz=[458.8e6, 623.2e6, 626.3e6, 683.7e6, 840.9e6])
    monkeypatch.setattr(blocks, "ring_run", lambda *args: pytest.fail("the trained code was run already"))
    assert bench.trained_ring(figures, 45, None, tmp_path) == 626.3e6
    assert bench.trained_ring(figures, 44, None, tmp_path) == 623.2e6


def test_trained_ring_runs_a_code_that_was_not_run(monkeypatch, tmp_path):
    from lumir.model import blocks

    runs = []

    def ring_run(corner, code, folder, kelvin=0.0):
        runs.append((code, folder))
        return 629.3e6, 598.9e6

    figures = blocks.BlockFigures(corner="tt", ring_codes=[0, 44, 45, 64, 127],
                                  ring_hz=[458.8e6, 623.2e6, 626.3e6, 683.7e6, 840.9e6])
    monkeypatch.setattr(blocks, "ring_run", ring_run)
    assert bench.trained_ring(figures, 46, "corner", tmp_path) == 629.3e6
    assert runs == [(46, tmp_path / "trained_ring")]
