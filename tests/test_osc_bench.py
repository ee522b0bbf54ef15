import math

import pytest

from lumir import osc, spice
from lumir.osc import TOP_CODE, ratio_figures, tuning_figures, tune

TARGET = 625e6


def table(**middle):
    found = {0: 400e6, TOP_CODE: 900e6}
    found.update({int(code[1:]): value for code, value in middle.items()})
    return found


# ERROR AND STEP ARITHMETIC

def test_known_figures_larger_step_below():
    found = table(c72=620e6, c73=626.25e6, c74=630e6)
    figures = tuning_figures(found, 73, TARGET)
    assert figures["freq_error_pct"] == pytest.approx(0.2)
    assert figures["dac_code"] == 73
    assert figures["f0_mhz"] == pytest.approx(400)
    assert figures["f127_mhz"] == pytest.approx(900)
    assert figures["step_pct"] == pytest.approx(100 * 6.25 / 620)


def test_known_figures_larger_step_above():
    found = table(c40=621e6, c41=623.75e6, c42=631e6)
    figures = tuning_figures(found, 41, TARGET)
    assert figures["freq_error_pct"] == pytest.approx(-0.2)
    assert figures["step_pct"] == pytest.approx(100 * 7.25 / 623.75)


def test_step_is_in_percent_of_the_lower_code():
    found = table(c9=600e6, c10=624e6, c11=630e6)
    assert tuning_figures(found, 10, TARGET)["step_pct"] == pytest.approx(4.0)


def test_error_at_the_limit():
    assert tuning_figures(table(c60=620e6, c61=628.125e6, c62=640e6), 61, TARGET)["freq_error_pct"] == pytest.approx(0.5)
    assert tuning_figures(table(c60=610e6, c61=621.875e6, c62=630e6), 61, TARGET)["freq_error_pct"] == pytest.approx(-0.5)


def test_bottom_code_has_one_step():
    found = {0: 624e6, 1: 630e6, TOP_CODE: 900e6}
    figures = tuning_figures(found, 0, TARGET)
    assert figures["step_pct"] == pytest.approx(100 * 6 / 624)
    assert figures["f0_mhz"] == pytest.approx(624)


def test_top_code_has_one_step():
    found = {0: 400e6, TOP_CODE - 1: 620e6, TOP_CODE: 626e6}
    assert tuning_figures(found, TOP_CODE, TARGET)["step_pct"] == pytest.approx(100 * 6 / 620)


# GARBLED OR MISSING INPUT

@pytest.mark.parametrize("absent", [72, 73, 74])
def test_missing_code_raises(absent):
    found = table(c72=620e6, c73=626.25e6, c74=630e6)
    del found[absent]
    with pytest.raises(ValueError):
        tuning_figures(found, 73, TARGET)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -626e6, "626e6", None])
def test_garbled_frequency_raises(value):
    found = table(c72=620e6, c73=value, c74=630e6)
    with pytest.raises(ValueError):
        tuning_figures(found, 73, TARGET)


@pytest.mark.parametrize("absent", [0, TOP_CODE])
def test_an_end_not_run_is_left_out(absent):
    found = table(c72=620e6, c73=626.25e6, c74=630e6)
    del found[absent]
    figures = tuning_figures(found, 73, TARGET)
    assert ("f0_mhz" in figures) == (absent != 0) and ("f127_mhz" in figures) == (absent != TOP_CODE)
    assert figures["dac_code"] == 73


@pytest.mark.parametrize("end", [0, TOP_CODE])
def test_garbled_end_raises(end):
    found = table(c72=620e6, c73=626.25e6, c74=630e6)
    found[end] = math.nan
    with pytest.raises(ValueError):
        tuning_figures(found, 73, TARGET)


@pytest.mark.parametrize("code", [-1, TOP_CODE + 1])
def test_code_outside_range_raises(code):
    with pytest.raises(ValueError):
        tuning_figures(table(), code, TARGET)


@pytest.mark.parametrize("chosen", [72, 74])
def test_code_that_is_not_nearest_raises(chosen):
    found = table(c71=610e6, c72=620e6, c73=626.25e6, c74=630e6, c75=640e6)
    with pytest.raises(ValueError):
        tuning_figures(found, chosen, TARGET)


# SEARCH

def curve(code):
    return 400e6 * (900 / 400) ** (code / TOP_CODE)


def test_tune_finds_the_code_and_runs_its_neighbours():
    runs = []

    def frequency(code):
        runs.append(code)
        return curve(code)

    figures = tune(frequency, TARGET)
    code = min(range(TOP_CODE + 1), key=lambda c: abs(curve(c) - TARGET))
    assert figures["dac_code"] == code
    assert {code - 1, code, code + 1} <= set(runs)
    assert len(runs) == len(set(runs))
    expected = max(curve(code) / curve(code - 1), curve(code + 1) / curve(code))
    assert figures["step_pct"] == pytest.approx(100 * (expected - 1))


@pytest.mark.parametrize("target", [390e6, 910e6])
def test_tune_raises_out_of_range(target):
    with pytest.raises(ValueError):
        tune(curve, target)


# TRACKING RING RATIO

def test_ratio_spread_known_answer():
    runs = {16: (500e6, 495e6), 64: (600e6, 597e6), 119: (800e6, 792e6)}
    figures = ratio_figures(runs)
    assert figures["ratio_spread_pct"] == pytest.approx(0.5)
    assert figures["ratio_min"] == pytest.approx(0.99)
    assert figures["ratio_max"] == pytest.approx(0.995)
    assert figures["ratio_codes"] == 3


@pytest.mark.parametrize("low, high", [(0.98, 0.99), (0.99, 0.98)])
def test_ratio_spread_either_end_high(low, high):
    runs = {16: (500e6, low * 500e6), 70: (600e6, 0.985 * 600e6), 119: (800e6, high * 800e6)}
    assert ratio_figures(runs)["ratio_spread_pct"] == pytest.approx(1.0)


def test_ratio_spread_leaves_out_codes_outside_the_window():
    runs = {0: (400e6, 300e6), 16: (500e6, 495e6), 119: (800e6, 792e6), 127: (900e6, 990e6)}
    figures = ratio_figures(runs)
    assert figures["ratio_spread_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ratio_codes"] == 2


@pytest.mark.parametrize("runs", [
    {16: (500e6, 495e6), 64: (600e6, 597e6)},                       # no run at 119
    {64: (600e6, 597e6), 119: (800e6, 792e6)},                      # no run at 16
    {16: (500e6, -495e6), 119: (800e6, 792e6)},                     # negative
    {16: (500e6, float("nan")), 119: (800e6, 792e6)},               # not a number
    {16: (500e6,), 119: (800e6, 792e6)},                            # one frequency
])
def test_ratio_spread_refuses_bad_runs(runs):
    with pytest.raises(ValueError):
        ratio_figures(runs)


# COMMAND

@pytest.fixture
def bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt rx_osc\n.ends\n")
    monkeypatch.setattr(spice, "bench_files", lambda corner, folder, cells=None: (header, netlist, 1.8))
    return tmp_path


def pair(code):
    return curve(code), 0.99 * curve(code) * (1 + 1e-5 * code)


@pytest.fixture
def runs(monkeypatch):
    """Codes that the bench runs, in order, each answered from the curve."""
    codes = []

    def frequencies(code, folder, **given):
        codes.append(code)
        return pair(code)

    monkeypatch.setattr(osc, "frequencies", frequencies)
    return codes


def test_command_prints_figures(bench, runs, capsys):
    assert osc.main(["--corner", "tt", "--dir", str(bench / "run")]) == 0
    printed = spice.figures(capsys.readouterr().out)
    assert set(printed) == {"freq_error_pct", "dac_code", "f0_mhz", "f127_mhz", "step_pct",
                            "ratio_spread_pct", "ratio_min", "ratio_max", "ratio_codes"}
    assert printed["f0_mhz"] == pytest.approx(400)
    inside = [code for code in runs if 16 <= code <= 119]
    assert printed["ratio_spread_pct"] == pytest.approx(99e-5 * (max(inside) - min(inside)), rel=1e-3)
    assert runs[:4] == [0, 16, 119, TOP_CODE] and 64 not in runs and len(runs) == len(set(runs))


def test_command_runs_the_ends_only_at_tt(bench, runs, capsys):
    assert osc.main(["--corner", "ss_hot", "--dir", str(bench / "run")]) == 0
    printed = spice.figures(capsys.readouterr().out)
    assert runs[:2] == [16, 119] and 0 not in runs and TOP_CODE not in runs
    assert "f0_mhz" not in printed and "f127_mhz" not in printed and "ratio_spread_pct" in printed


def test_command_fails_outside_the_window(bench, monkeypatch):
    # 625 MHz below code 16 at a corner without the ends
    monkeypatch.setattr(osc, "frequencies", lambda code, folder, **given: (1.6 * curve(code), 1.6 * curve(code)))
    assert osc.main(["--corner", "ff_cold", "--dir", str(bench / "run")]) == 1
    combined = (bench / "run" / "osc_cells.spice").read_text()
    assert str(bench / "cells.spice") in combined
    for cell in ("rx_bias", "rx_sampler", "rx_demux"):
        assert f"circuits/{cell}.sp" in combined


def test_command_fails_when_a_simulation_fails(bench, monkeypatch):
    # every search must run the nearest code, so that is the run that fails
    nearest = min(range(TOP_CODE + 1), key=lambda c: abs(curve(c) - TARGET))

    def frequency(code, folder, **given):
        if code == nearest:
            raise spice.SimulationError("no ck frequency")
        return pair(code)

    monkeypatch.setattr(osc, "frequencies", frequency)
    assert osc.main(["--corner", "tt", "--dir", str(bench / "run")]) == 1


def test_command_fails_out_of_range(bench, monkeypatch):
    monkeypatch.setattr(osc, "frequencies", lambda code, folder, **given: (0.5 * curve(code), 0.5 * curve(code)))
    assert osc.main(["--corner", "tt", "--dir", str(bench / "run")]) == 1


def test_command_fails_without_netlist(bench, monkeypatch):
    (bench / "cells.spice").unlink()
    monkeypatch.setattr(osc, "frequencies", lambda code, folder, **given: pair(code))
    assert osc.main(["--corner", "tt", "--dir", str(bench / "run")]) == 1
