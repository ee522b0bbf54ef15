from pathlib import Path

import numpy as np
import pytest

from lumir import dac_mismatch, osc
from lumir.dac_mismatch import DacError

CODES = dac_mismatch.CODES
UNIT = 0.2e-6


def log_of(currents):
    return "\n".join(f"dac_current[{code}] = {value:.10e}" for code, value in enumerate(currents))


def nominal():
    return UNIT * osc.dac_current(np.arange(CODES))


# READING THE DECK

def test_currents_are_read_by_code():
    currents = nominal()
    lines = log_of(currents).splitlines()
    text = "Note: op done\n" + "\n".join(reversed(lines)) + "\ndone"
    found = dac_mismatch.read_currents(text)
    assert found == pytest.approx(currents, rel=1e-9)
    assert found[16] == pytest.approx(104 * UNIT, rel=1e-9)


def test_missing_code_fails():
    lines = log_of(nominal()).splitlines()
    del lines[64]
    with pytest.raises(DacError, match="64"):
        dac_mismatch.read_currents("\n".join(lines))


def test_empty_log_fails():
    with pytest.raises(DacError):
        dac_mismatch.read_currents("ngspice stopped\n")


def test_code_printed_twice_fails():
    text = log_of(nominal()) + "\ndac_current[5] = 1e-05"
    with pytest.raises(DacError, match="twice"):
        dac_mismatch.read_currents(text)


@pytest.mark.parametrize("line", ["dac_current[7] = nan", "dac_current[7] = 1.2e-05x", "dac_current[7] =",
                                  "dac_current[7] = -1.2e-05", "dac_current[7] = 0"])
def test_garbled_current_fails(line):
    lines = log_of(nominal()).splitlines()
    lines[7] = line
    with pytest.raises(DacError):
        dac_mismatch.read_currents("\n".join(lines))


def test_code_beyond_the_top_fails():
    with pytest.raises(DacError, match="outside"):
        dac_mismatch.read_currents(log_of(nominal()) + "\ndac_current[128] = 1e-05")


# STEPS

def test_steps_are_percent_of_the_lower_code():
    assert dac_mismatch.steps_pct([100.0, 101.0, 99.99]) == pytest.approx([1.0, -1.0], rel=1e-9)


def test_least_step_of_the_nominal_dac_is_at_a_carry():
    step, code = dac_mismatch.least_step(nominal())
    # a carry adds one LSB of the lower segment to 103 of them
    assert step == pytest.approx(100 / 103, rel=1e-9)
    assert code % 16 == 15


@pytest.mark.parametrize("low, high", [(31, 95), (95, 31)])
def test_least_step_picks_the_smaller_of_two_short_steps(low, high):
    currents = 1e-6 * 1.01 ** np.arange(CODES)
    currents[low + 1:] *= 1.004 / 1.01
    currents[high + 1:] *= 1.007 / 1.01
    step, code = dac_mismatch.least_step(currents)
    assert code == low
    assert step == pytest.approx(0.4, rel=1e-6)


def test_falling_current_gives_a_negative_least_step():
    currents = 1e-6 * 1.01 ** np.arange(CODES)
    currents[64:] *= 0.99 / 1.01
    step, code = dac_mismatch.least_step(currents)
    assert (step, code) == (pytest.approx(-1.0, rel=1e-6), 63)


@pytest.mark.parametrize("low, high", [(40, 90), (90, 40)])
def test_largest_step_picks_the_larger_of_two_long_steps(low, high):
    values = 1.005 ** np.arange(CODES)
    values[low + 1:] *= 1.012 / 1.005
    values[high + 1:] *= 1.009 / 1.005
    step, code = dac_mismatch.largest_step(values)
    assert code == low
    assert step == pytest.approx(1.2, rel=1e-6)


def test_largest_step_ignores_steps_outside_the_window():
    values = 1.005 ** np.arange(CODES)
    values[11:] *= 1.05     # from 10 to 11
    values[121:] *= 1.05    # from 120 to 121
    values[119:] *= 1.008   # from 118 to 119, the last inside
    step, code = dac_mismatch.largest_step(values)
    assert code == 118
    assert step == pytest.approx(100 * (1.005 * 1.008 - 1), rel=1e-6)


def test_largest_step_rejects_a_window_outside_the_codes():
    with pytest.raises(DacError):
        dac_mismatch.largest_step(np.ones(100) + np.arange(100), window=(16, 119))


@pytest.mark.parametrize("values", [[1.0], [1.0, np.nan, 2.0], [1.0, -1.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_steps_reject_garbled_values(values):
    with pytest.raises(DacError):
        dac_mismatch.steps_pct(values)


# RING LAW

T0, A = 400e-12, 12000e-18   # 400 ps and 12000 ps uA


def law(current):
    return 1 / (2 * (T0 + A / current))


@pytest.mark.parametrize("first, second", [(20e-6, 70e-6), (70e-6, 20e-6)])
def test_ring_law_through_two_runs(first, second):
    t0, a = dac_mismatch.ring_law((first, law(first)), (second, law(second)))
    assert t0 == pytest.approx(T0, rel=1e-9)
    assert a == pytest.approx(A, rel=1e-9)


def test_ring_law_known_numbers():
    # half periods of 1000 and 500 ps at 10 and 40 uA
    t0, a = dac_mismatch.ring_law((10e-6, 0.5e9), (40e-6, 1e9))
    assert a == pytest.approx(500e-12 / (1 / 10e-6 - 1 / 40e-6), rel=1e-12)
    assert t0 == pytest.approx(1000e-12 - a / 10e-6, rel=1e-9)
    assert t0 == pytest.approx(1e-9 / 3, rel=1e-9)


def test_ring_that_slows_with_current_fails():
    with pytest.raises(DacError, match="speed up"):
        dac_mismatch.ring_law((20e-6, law(70e-6)), (70e-6, law(20e-6)))


@pytest.mark.parametrize("first, second", [
    ((20e-6, 500e6), (20e-6, 700e6)),
    ((20e-6, 0.0), (70e-6, 700e6)),
    ((20e-6, np.nan), (70e-6, 700e6)),
    ((-20e-6, 500e6), (70e-6, 700e6)),
])
def test_ring_law_rejects_bad_runs(first, second):
    with pytest.raises(DacError):
        dac_mismatch.ring_law(first, second)


def test_law_frequencies_known_answer():
    currents = np.array([20e-6, 40e-6, 80e-6])
    assert dac_mismatch.law_frequencies(currents, T0, A) == pytest.approx(law(currents), rel=1e-12)
    # 400 ps + 300 ps at 40 uA
    assert dac_mismatch.law_frequencies(currents, T0, A)[1] == pytest.approx(1 / 1.4e-9, rel=1e-12)


def test_law_without_a_positive_period_fails():
    with pytest.raises(DacError):
        dac_mismatch.law_frequencies(np.array([20e-6, 40e-6]), -700e-12, A)


# FIGURES

def test_figures_of_the_nominal_dac():
    currents = nominal()
    ring = {code: law(currents[code]) for code in osc.WINDOW}
    found = dac_mismatch.figures(currents, ring)
    assert found["ring_t0_ps"] == pytest.approx(400, rel=1e-9)
    assert found["dac_least_step_pct"] == pytest.approx(100 / 103, rel=1e-9)
    frequency = law(currents)
    steps = 100 * (frequency[17:120] / frequency[16:119] - 1)
    assert found["dac_largest_step_pct"] == pytest.approx(steps.max(), rel=1e-9)
    assert found["dac_largest_step_code"] == 16 + int(np.argmax(steps))
    assert found["dac_carry63_pct"] == pytest.approx(100 * (frequency[64] / frequency[63] - 1), rel=1e-9)
    assert found["ring_f119_mhz"] == pytest.approx(law(currents[119]) / 1e6, rel=1e-12)


def test_a_long_carry_shows_in_the_frequency_step():
    # the ring runs keep the design's currents, the deck's sample carries 2% more from code 64
    design = nominal()
    ring = {code: law(design[code]) for code in osc.WINDOW}
    currents = design.copy()
    currents[64:] *= 1.02
    found = dac_mismatch.figures(currents, ring)
    assert found["ring_t0_ps"] == pytest.approx(400, rel=1e-9)
    assert found["dac_largest_step_code"] == 63
    share = (120 - 64) / (120 - 16)
    scale = 1.02 ** -share
    expected = 100 * (law(currents[64] * scale) / law(currents[63] * scale) - 1)
    assert found["dac_largest_step_pct"] == pytest.approx(expected, rel=1e-9)
    # about 0.4 of the 2.97% current step at this code, nowhere near the whole of it
    assert 0.8 < found["dac_largest_step_pct"] < 1.8
    assert found["dac_least_step_code"] != 63


def test_slope_comes_from_the_design_ratio_not_the_sample():
    design = nominal()
    ring = {code: law(design[code]) for code in osc.WINDOW}
    one = dac_mismatch.figures(design, ring)
    skewed = design.copy()
    skewed[119] *= 1.05
    two = dac_mismatch.figures(skewed, ring)
    assert one["ring_t0_ps"] == pytest.approx(two["ring_t0_ps"], rel=1e-12)


def test_figures_need_both_ring_runs_and_every_code():
    currents = nominal()
    with pytest.raises(DacError):
        dac_mismatch.figures(currents, {16: law(currents[16])})
    with pytest.raises(DacError):
        dac_mismatch.figures(currents[:-1], {code: law(currents[code]) for code in osc.WINDOW})


# DECK AND NETLIST

def test_deck_sets_and_prints_every_code():
    text = dac_mismatch.dac_deck()
    assert "while k < 128" in text
    assert "alter $src dc = $&bit" in text
    assert "foreach src vb0 vb1 vb2 vb3 vb4 vb5 vb6" in text
    assert "print dac_current[$&k]" in text
    assert "xdac c0 c1 c2 c3 c4 c5 c6 iref nstv nstt pd pd pd vdd 0 rx_dac" in text


def test_bench_netlist_adds_only_the_missing_schematics(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rx_osc a b\nm1 a b 0 0 nmos\n.ends\n"
                       ".subckt rx_bias a b\nr1 a b 1k\n.ends\n")
    combined = osc.bench_netlist(netlist, tmp_path)
    includes = combined.read_text().split()
    assert str(netlist.resolve()) in includes
    assert not any(path.endswith("rx_bias.sp") for path in includes)
    for cell in osc.LOAD_CELLS:
        assert any(path.endswith(f"circuits/{cell}.sp") for path in includes)


def test_bench_netlist_without_rx_osc_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rx_bias a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(dac_mismatch.spice.SimulationError, match="rx_osc"):
        osc.bench_netlist(netlist, tmp_path)


def test_failed_run_exits_non_zero(monkeypatch, tmp_path, capsys):
    def fail(*args, **kwargs):
        raise dac_mismatch.spice.SimulationError("ngspice failed")

    monkeypatch.setattr(dac_mismatch.spice, "bench_files", lambda *args, **kwargs: ("h", "n", 1.8))
    monkeypatch.setattr(dac_mismatch, "run", fail)
    assert dac_mismatch.main(["--dir", str(tmp_path)]) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_ring_runs_are_nominal_while_the_deck_takes_the_sample(tmp_path, monkeypatch):
    headers = {}
    monkeypatch.setattr(dac_mismatch, "dac_currents", lambda folder, header: headers.setdefault("dac", header) and nominal())
    monkeypatch.setattr(osc, "bench_netlist", lambda netlist, folder: netlist)

    def frequencies(code, folder, header=None, netlist=None, **given):
        headers.setdefault("ring", header)
        return law(nominal()[code]), law(nominal()[code])

    monkeypatch.setattr(osc, "frequencies", frequencies)
    sample = tmp_path / "sample.spice"
    sample.write_text(".param MC_MM_SWITCH=1\n")
    found = dac_mismatch.run(tmp_path, sample, tmp_path / "cells.spice", "tt")
    assert headers["dac"] == sample
    assert ".param MC_MM_SWITCH=0" in Path(headers["ring"]).read_text()
    assert found["ring_t0_ps"] == pytest.approx(400, rel=1e-9)
