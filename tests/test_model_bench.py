import math
import sys
import types
from pathlib import Path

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


def test_wake_figures_in_the_units_printed():
    from lumir.model import blocks

    found = bench.wake_figures(blocks.BlockFigures(corner="tt", bias_settle_s=95e-9, offset_unnulled_v=45.9e-3,
                                                   offset_nulled_v=22.7e-3, offset_tau_wake_s=41e-9,
                                                   offset_tau_s=0.385e-6))
    assert found == pytest.approx({"offset_unnulled_mv": 45.9, "offset_nulled_mv": 22.7, "offset_left_mv": 22.7,
                                   "bias_settle_ns": 95.0, "offset_tau_wake_us": 0.041, "offset_tau_us": 0.385})


def test_offset_left_is_the_magnitude_of_what_the_loop_leaves():
    from lumir.model import blocks

    found = [bench.wake_figures(blocks.BlockFigures(corner="tt", offset_unnulled_v=24.5e-3, offset_nulled_v=left))
             for left in (-3.2e-3, 2.1e-3)]
    assert [f["offset_left_mv"] for f in found] == pytest.approx([3.2, 2.1])
    assert found[0]["offset_nulled_mv"] == pytest.approx(-3.2)


def test_link_figures_report_the_worst_case():
    figures = bench.link_figures(parameters(), 7, 0.1, BITS)
    cases = [figures[f"log10_ber_{name}"] for name in ("nominal", "plus10mv", "minus10mv")]
    assert figures["log10_ber_long"] == max(cases)
    assert figures["model_phase_min_ui"] <= figures["model_phase_max_ui"]
    assert 0 < figures["model_eye_width_ui"] <= 1
    assert figures["worst_margin_run_bits"] >= 1
    assert 0 < figures["gap_margin_ui"] < 1
    assert figures["gap_margin_run_bits"] >= 1
    assert figures["log10_ber_lost_clock"] <= figures["log10_ber_nominal"]


def test_link_figures_fail_on_a_lost_clock():
    figures = bench.link_figures(parameters(least_gap=3.2e-9), 7, 0.0, BITS)
    assert figures["log10_ber_long"] == pytest.approx(math.log10(0.5))
    assert figures["worst_margin_ui"] == -math.inf
    assert figures["gap_margin_ui"] == -math.inf


GATING = {"least_gap": 83.9e-12, "least_gap_low": 75.9e-12, "slip_gap": 75.9e-12, "slip_gap_low": 67.7e-12,
          "clock_to_q": 207.4e-12, "stale_bits": 1, "slip_bits": 14}


def test_gap_figures_of_the_gating_run():
    found = bench.gap_figures(GATING)
    assert found == {"least_gap_ps": pytest.approx(83.9), "least_gap_low_ps": pytest.approx(75.9),
                     "slip_gap_ps": pytest.approx(75.9), "slip_gap_low_ps": pytest.approx(67.7),
                     "clock_to_q_ps": pytest.approx(207.4), "stale_bits": 1, "slip_bits": 14}
    for name in GATING:
        with pytest.raises(bench.BenchError):
            bench.gap_figures({key: value for key, value in GATING.items() if key != name})
    with pytest.raises(bench.BenchError):
        bench.gap_figures({})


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


# TRACKING ACROSS TEMPERATURE
def bench_without_runs(monkeypatch, sliced, timeout=False):
    """The bench with its block runs, training and link figures replaced, on the slice parameters given."""
    from lumir.model import blocks

    result = {"dac_code": 64, "ctle_code": 4, "cold_train_us": 130.0, "wake_word_clocks": 6,
              "timeout": timeout, "state": "FAIL" if timeout else "TRACK"}

    def trained_link(channel, corner, header, netlist, vdd, folder, search=True, drift=False):
        assert drift
        sliced.save(Path(folder) / "slice.json")
        return result, parameters(), blocks.BlockFigures(corner=corner, gating=dict(GATING))

    # no netlist is read, so a clone without the extraction runs it too
    monkeypatch.setattr(bench.spice, "bench_files",
                        lambda corner, folder, cells=None, seed=None: (Path(folder) / "header.spice",
                                                                         Path(folder) / "cells.spice", 1.8))
    monkeypatch.setattr(bench, "trained_link", trained_link)
    monkeypatch.setattr(bench, "trained_ring", lambda *args: 625.5e6)
    monkeypatch.setattr(bench, "link_figures", lambda *args: {"log10_ber_long": -20.0})


def test_bench_prints_the_tracking_error(monkeypatch, tmp_path, capsys):
    from test_model_tracking import slice_of

    bench_without_runs(monkeypatch, slice_of(step=0.001, slope=1e-4))
    assert bench.main(["--corner", "tt", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert 0.7 < float(printed["tracking_error_pct"]) < 0.9
    assert float(printed["tracking_from_cold_pct"]) < -0.7
    assert float(printed["tracking_from_hot_pct"]) > 0.6
    assert int(printed["tracking_cold_code"]) < 64 < int(printed["tracking_hot_code"])


def test_bench_fails_on_a_slice_without_drift(monkeypatch, tmp_path, capsys):
    from test_model_tracking import changed, slice_of

    bench_without_runs(monkeypatch, changed(slice_of(), drift_per_kelvin=None))
    assert bench.main(["--corner", "tt", "--dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert "tracking_error_pct" not in out
    assert "no drift" in err


def test_bench_prints_the_gap_figures_when_training_times_out(monkeypatch, tmp_path, capsys):
    from test_model_tracking import slice_of

    bench_without_runs(monkeypatch, slice_of(), timeout=True)
    assert bench.main(["--corner", "tt", "--dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(printed["least_gap_ps"]) == pytest.approx(83.9)
    assert float(printed["slip_gap_low_ps"]) == pytest.approx(67.7)
    assert int(printed["slip_bits"]) == 14
    assert "log10_ber_long" not in printed
    assert "timed out in state FAIL" in err
