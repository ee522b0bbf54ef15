from pathlib import Path

import numpy as np
import pytest

from lumir import offset

UI = 1.6e-9
VDD = 1.8


# SIGNAL BUILDERS

def ramp(start_mv, stop_mv, duration=40e-9, points=8001):
    t = np.linspace(0.0, duration, points)
    return t, 1e-3 * (start_mv + (stop_mv - start_mv) * t / duration)


def clocked(t, v_in, threshold, clock_to_q=0.3e-9, period=UI):
    """Square ck and a q that takes the sign of v_in - threshold at each rising edge."""
    phase = np.mod(t, period) / period
    ck = np.where(phase < 0.5, VDD, 0.0)
    edges = np.arange(0.0, t[-1], period)
    decisions = np.interp(edges, t, v_in) > threshold
    q = np.zeros_like(t)
    for edge, decision in zip(edges, decisions):
        q[t >= edge + clock_to_q] = VDD if decision else 0.0
    return ck, q


# CONTINUOUS THRESHOLD

@pytest.mark.parametrize("threshold_mv", [3.0, -7.0])
def test_continuous_threshold_finds_the_input_at_the_crossing(threshold_mv):
    t, v_in = ramp(-20, 20)
    v_out = 50 * (v_in - 1e-3 * threshold_mv)
    found = offset.continuous_threshold(t, v_in, v_out, 0.0, 1e-9)
    assert found == pytest.approx(1e-3 * threshold_mv, abs=2e-6)


def test_continuous_threshold_on_a_falling_ramp():
    t, v_in = ramp(20, -20)
    v_out = 0.9 + 10 * (v_in + 5e-3)
    assert offset.continuous_threshold(t, v_in, v_out, 0.9, 1e-9) == pytest.approx(-5e-3, abs=2e-6)


def test_continuous_threshold_ignores_crossings_before_the_start():
    t, v_in = ramp(-20, 20)
    v_out = 50 * (v_in - 4e-3)
    v_out[t < 2e-9] = 1.0
    # the step down at 2 ns is a crossing before the start and must not count
    assert offset.continuous_threshold(t, v_in, v_out, 0.0, 3e-9) == pytest.approx(4e-3, abs=2e-6)


def test_continuous_threshold_without_a_crossing_raises():
    t, v_in = ramp(-20, 20)
    with pytest.raises(ValueError):
        offset.continuous_threshold(t, v_in, 50 * (v_in - 30e-3), 0.0, 1e-9)


def test_continuous_threshold_rejects_garbled_input():
    t, v_in = ramp(-20, 20)
    v_out = 50 * v_in
    v_out[100] = np.nan
    with pytest.raises(ValueError):
        offset.continuous_threshold(t, v_in, v_out, 0.0, 1e-9)
    with pytest.raises(ValueError):
        offset.continuous_threshold(t, v_in, v_out[:-5], 0.0, 1e-9)


# CLOCKED THRESHOLD

@pytest.mark.parametrize("threshold_mv", [2.5, -6.0])
def test_clocked_threshold_lies_within_its_resolution(threshold_mv):
    t, v_in = ramp(-20, 20)
    ck, q = clocked(t, v_in, 1e-3 * threshold_mv)
    found, resolution = offset.clocked_threshold(t, v_in, ck, q, VDD / 2, VDD / 2, 3e-9)
    # 40 mV in 40 ns and a 1.6 ns clock give 1.6 mV between decisions
    assert resolution == pytest.approx(0.8e-3, rel=0.01)
    assert abs(found - 1e-3 * threshold_mv) <= resolution + 10e-6


def test_clocked_threshold_on_a_falling_ramp():
    t, v_in = ramp(20, -20)
    ck, q = clocked(t, v_in, 4e-3)
    found, resolution = offset.clocked_threshold(t, v_in, ck, q, VDD / 2, VDD / 2, 3e-9)
    assert abs(found - 4e-3) <= resolution + 10e-6


def test_clocked_threshold_uses_the_edge_before_q_changes_not_after():
    # a clock-to-q close to a whole period must still be taken back to its own edge
    t, v_in = ramp(-20, 20)
    ck, q = clocked(t, v_in, 0.0, clock_to_q=1.2e-9)
    found, resolution = offset.clocked_threshold(t, v_in, ck, q, VDD / 2, VDD / 2, 3e-9)
    assert abs(found) <= resolution + 10e-6


def test_clocked_threshold_without_a_change_raises():
    t, v_in = ramp(-20, 20)
    ck, q = clocked(t, v_in, 50e-3)
    with pytest.raises(ValueError):
        offset.clocked_threshold(t, v_in, ck, q, VDD / 2, VDD / 2, 3e-9)


def test_clocked_threshold_without_a_clock_raises():
    t, v_in = ramp(-20, 20)
    _, q = clocked(t, v_in, 0.0)
    with pytest.raises(ValueError):
        offset.clocked_threshold(t, v_in, np.zeros_like(t), q, VDD / 2, VDD / 2, 3e-9)


# MEAN AND RAMP

def test_mean_threshold_in_both_orders():
    assert offset.mean_threshold(2e-3, 4e-3) == pytest.approx(3e-3)
    assert offset.mean_threshold(4e-3, 2e-3) == pytest.approx(3e-3)
    assert offset.mean_threshold(-1e-3, -5e-3) == pytest.approx(-3e-3)


def test_mean_threshold_rejects_a_missing_value():
    with pytest.raises(ValueError):
        offset.mean_threshold(None, 1e-3)
    with pytest.raises(ValueError):
        offset.mean_threshold(float("nan"), 1e-3)


@pytest.mark.parametrize("direction", [1, -1])
def test_ramp_points_cross_the_centre_in_the_given_direction(direction):
    points, end = offset.ramp_points(3.0, 4.0, 0.2, direction)
    assert points[0] == (0.0, 0.0)
    (_, first), (last_time, last) = points[2], points[3]
    assert first == pytest.approx(1e-3 * (3.0 - 4.0 * direction))
    assert last == pytest.approx(1e-3 * (3.0 + 4.0 * direction))
    assert last_time == end
    assert end - points[2][0] == pytest.approx(40e-9)


def test_ramp_points_reject_a_bad_direction():
    with pytest.raises(ValueError):
        offset.ramp_points(0.0, 4.0, 0.2, 0)


def test_a_coarse_ramp_stops_after_q_d_and_the_mid_tap_have_crossed():
    lines = offset.stop_lines(6e-9, 1.8, sampler_only=False)
    assert lines == [".meas tran cross_q when v(q)=0.9 cross=1 td=6e-09",
                     ".meas tran cross_d when v(d)=0.9 cross=1 td=6e-09",
                     ".meas tran cross_mid when v(midp)=v(midn) cross=1 td=6e-09",
                     ".option autostop"]


def test_a_fine_ramp_stops_after_q_alone():
    lines = offset.stop_lines(6e-9, 1.8, sampler_only=True)
    assert lines == [".meas tran cross_q when v(q)=0.9 cross=1 td=6e-09", ".option autostop"]


def test_the_stop_lines_come_before_the_control_block():
    points, end = offset.ramp_points(0.0, 4.0, 0.2, 1)
    text = offset.deck("h", "n", points, end, 1.8, stop=offset.stop_lines(6e-9, 1.8, True))
    assert text.index(".option autostop") < text.index(".control")
    assert "autostop" not in offset.deck("h", "n", points, end, 1.8)


# DIRECTION OF A SWITCHING EDGE

def test_a_rising_threshold_is_the_rise_and_the_swapped_edge_raises():
    t, v_in = ramp(-20, 20)
    v_out = np.where((v_in > 6e-3) & (v_in < 12e-3), VDD, 0.0)
    assert offset.continuous_threshold(t, v_in, v_out, VDD / 2, 1e-9, direction=1) == pytest.approx(6e-3, abs=20e-6)
    with pytest.raises(ValueError):
        offset.continuous_threshold(t, v_in, v_out, VDD / 2, 1e-9, direction=-1)


@pytest.mark.parametrize("direction, threshold_mv", [(1, 9.0), (-1, -13.0)])
def test_switching_time_in_either_direction(direction, threshold_mv):
    t, v_in = ramp(-30 * direction, 30 * direction)
    v_out = np.where(v_in > 1e-3 * threshold_mv, VDD, 0.0)
    found = offset.switching_time(t, v_out, VDD / 2, 1e-9, direction)
    assert np.interp(found, t, v_in) == pytest.approx(1e-3 * threshold_mv, abs=20e-6)


def test_an_output_already_switched_at_the_start_raises():
    # a step that did not set the output leaves the threshold beyond the ramp
    t, v_in = ramp(-20, 20)
    with pytest.raises(ValueError, match="did not reach"):
        offset.switching_time(t, np.full_like(t, VDD), VDD / 2, 1e-9, +1)


def test_a_threshold_beyond_the_ramp_raises():
    t, v_in = ramp(20, -20)
    v_out = np.where(v_in > -30e-3, VDD, 0.0)
    with pytest.raises(ValueError, match="beyond the ramp"):
        offset.switching_time(t, v_out, VDD / 2, 1e-9, -1)


def test_switching_time_rejects_a_bad_direction():
    t, v_in = ramp(-20, 20)
    with pytest.raises(ValueError):
        offset.switching_time(t, 50 * v_in, 0.0, 1e-9, 2)


# LARGER THRESHOLD

def test_larger_threshold_in_both_orders():
    assert offset.larger_threshold(0.03, -0.08) == pytest.approx(0.08)
    assert offset.larger_threshold(-0.08, 0.03) == pytest.approx(0.08)
    assert offset.larger_threshold(0.09, -0.02) == pytest.approx(0.09)
    assert offset.larger_threshold(-0.02, 0.09) == pytest.approx(0.09)


def test_larger_threshold_rejects_a_missing_value():
    with pytest.raises(ValueError):
        offset.larger_threshold(None, 0.01)
    with pytest.raises(ValueError):
        offset.larger_threshold(0.01, float("inf"))


# MID-TAP GAIN

@pytest.mark.parametrize("direction", [1, -1])
def test_half_gain_finds_the_slope_on_the_side_the_ramp_comes_from(direction):
    t, v_in = ramp(-40 * direction, 40 * direction)
    centre = -6e-3
    # gain 4 below the centre and 3 above it, so each side is read on its own
    v_out = np.where(v_in < centre, 4.0, 3.0) * (v_in - centre)
    gain = offset.half_gain(t, v_in, v_out, centre, 15e-3, direction)
    assert gain == pytest.approx(4.0 if direction > 0 else 3.0, rel=1e-3)


def test_half_gain_is_blind_to_a_delay():
    t, v_in = ramp(-40, 40)
    delayed = np.interp(t - 0.5e-9, t, v_in)
    assert offset.half_gain(t, v_in, 3.8 * delayed, 0.0, 15e-3, 1) == pytest.approx(3.8, rel=1e-3)


def test_half_gain_outside_the_ramp_raises():
    t, v_in = ramp(-10, 40)
    with pytest.raises(ValueError, match="does not cover"):
        offset.half_gain(t, v_in, 4 * v_in, 0.0, 15e-3, 1)


def test_half_gain_rejects_garbled_input():
    t, v_in = ramp(-40, 40)
    v_out = 4 * v_in
    v_out[50] = np.nan
    with pytest.raises(ValueError):
        offset.half_gain(t, v_in, v_out, 0.0, 15e-3, 1)
    with pytest.raises(ValueError):
        offset.half_gain(t, v_in, 4 * v_in, 0.0, 15e-3, 0)


# WIDE RAMP

@pytest.mark.parametrize("direction", [1, -1])
def test_wide_ramp_steps_out_and_crosses_slowly(direction):
    points, end = offset.wide_ramp_points(40.0, 2.0, 80.0, 8.0, direction)
    levels = [level for _, level in points]
    assert levels == pytest.approx([0.0, 0.0, -0.08 * direction, -0.04 * direction, 0.04 * direction,
                                    0.08 * direction])
    times = [time for time, _ in points]
    assert times[4] - times[3] == pytest.approx(40e-9)
    assert times[3] - times[2] == pytest.approx(5e-9)
    assert end == times[-1]


def test_wide_ramp_rejects_a_slow_part_wider_than_the_whole():
    with pytest.raises(ValueError):
        offset.wide_ramp_points(80.0, 2.0, 40.0, 8.0, 1)


# RUN STATUS

COMPLETE = """Initial Transient Solution
No. of Data Rows : 4930
Error: measure  cross_d  when(WHEN) : out of interval
 .meas tran cross_d when v(d)=0.855 cross=1 td=6e-09 failed!
cross_q             =   2.32028e-08
"""


def test_a_ramp_whose_only_error_is_a_failed_measure_has_finished():
    assert offset.finished(COMPLETE)


def test_a_collapsed_time_step_has_not_finished():
    text = COMPLETE.replace("Initial", 'doAnalyses: TRAN:  Timestep too small; time = 1.35e-09: trouble with node "linen"\n'
                            "tran simulation(s) aborted\nInitial")
    assert not offset.finished(text)


def test_another_error_has_not_finished():
    assert not offset.finished(COMPLETE + "Error: unknown subckt: xedge\n")
    assert not offset.finished("Circuit: lumir front-end offset ramp\n")


# MISMATCH HEADER

NOMINAL = """.lib ss
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include continuous/parameters_fet_ss.spice
.option seed=1 reltol=1e-4
.temp -40
.param vdd=1.71
"""


def test_mismatch_header_turns_the_switch_on_with_the_seed():
    text = offset.mismatch_header(NOMINAL, 11)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=11 reltol=1e-4\n" in text
    assert offset.has_mismatch(text) and not offset.has_mismatch(NOMINAL)


def test_mismatch_header_is_never_applied_twice():
    with pytest.raises(ValueError, match="already"):
        offset.mismatch_header(offset.mismatch_header(NOMINAL, 11), 12)


def test_mismatch_header_rejects_a_garbled_header():
    with pytest.raises(ValueError):
        offset.mismatch_header(NOMINAL.replace(".param MC_MM_SWITCH=0\n", ""), 11)
    with pytest.raises(ValueError):
        offset.mismatch_header(NOMINAL.replace(".option seed=1", ".option"), 11)
    with pytest.raises(ValueError):
        offset.mismatch_header(NOMINAL, 0)
    with pytest.raises(ValueError):
        offset.has_mismatch("* no models\n")


def test_a_signoff_sample_keeps_its_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(NOMINAL.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1").replace("seed=1", "seed=4"))
    assert offset.signoff_sample(header, tmp_path, "4") == (header, 4)


def test_a_signoff_nominal_point_takes_the_bench_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(NOMINAL)
    own, seed = offset.signoff_sample(header, tmp_path, "")
    assert seed == offset.OWN_SEED and own != header
    assert f".option seed={offset.OWN_SEED} " in own.read_text()
    assert offset.has_mismatch(own.read_text())


def test_a_signoff_seed_without_mismatch_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(NOMINAL)
    with pytest.raises(ValueError):
        offset.signoff_sample(header, tmp_path, "3")
    with pytest.raises(OSError):
        offset.signoff_sample(tmp_path / "missing.spice", tmp_path, "")


# SEED TABLE

FIGURES = {"offset_signed_mv": -3.52, "slicer_rise_mid_mv": 56.05, "slicer_fall_mid_mv": -46.1,
           "slicer_threshold_mv": 56.05, "slicer_rise_pad_mv": 9.8, "slicer_fall_pad_mv": -18.9,
           "mid_offset_signed_mv": -6.54, "mid_swing_mvppd": 235.1}


def write_run(path, seed, **changed):
    figures = {**FIGURES, "mismatch_seed": seed, **changed}
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()) + "# offset took 27 CPU seconds\n")
    return path


def test_seed_table_keeps_each_seed_and_picks_the_largest_threshold(tmp_path, capsys):
    first = write_run(tmp_path / "a.txt", 1)
    second = write_run(tmp_path / "b.txt", 7, slicer_threshold_mv=76.88, slicer_rise_mid_mv=76.88)
    rows, missing = offset.seed_table([first, second])
    assert not missing
    assert [row[0] for row in rows] == ["1", "7"]
    assert rows[1][2] == "+76.9" and rows[0][3] == "-46.1"
    assert offset.print_table([second, first]) == 0
    assert "largest slicer_threshold_mv 76.9 at seed 7" in capsys.readouterr().out


def test_seed_table_fails_for_a_seed_without_figures(tmp_path):
    good = write_run(tmp_path / "a.txt", 1)
    failed = tmp_path / "b.txt"
    failed.write_text("# offset took 12 CPU seconds\n")
    rows, missing = offset.seed_table([good, failed, tmp_path / "absent.txt"])
    assert len(rows) == 1 and len(missing) == 2
    assert offset.print_table([good, failed]) == 1


def test_seed_table_fails_for_a_garbled_figure(tmp_path):
    garbled = write_run(tmp_path / "a.txt", 1)
    garbled.write_text(garbled.read_text().replace("slicer_threshold_mv = 56.05", "slicer_threshold_mv = nan"))
    assert offset.print_table([garbled]) == 1


def test_the_deck_takes_the_solver_setting():
    points, end = offset.ramp_points(0.0, 4.0, 0.2, 1)
    assert ".option rshunt=1e12 gmin=1e-10 method=trap" in offset.deck("h", "n", points, end, 1.8)
    text = offset.deck("h", "n", points, end, 1.8, "gear", 20e-12, gmin=1e-12)
    assert ".option rshunt=1e12 gmin=1e-12 method=gear" in text
    assert "tran 10p" in text and " 2e-11\n" in text
    assert "abstol" not in text and "sparse" not in text
    assert ".options sparse\n" in offset.deck("h", "n", points, end, 1.8, solver=".options sparse")


def test_the_last_settings_leave_klu_defaults_for_the_lanes_abstol_then_sparse():
    assert [solver for *_, solver in offset.SOLVERS[-2:]] == [".option abstol=1e-10", ".options sparse"]
    assert all(solver == "" for *_, solver in offset.SOLVERS[:-2])


# UNDER SIGNOFF

@pytest.mark.parametrize("signoff_seed, fine_ramps", [("", False), ("3", True)])
def test_main_under_signoff_takes_its_header_once(tmp_path, monkeypatch, capsys, signoff_seed, fine_ramps):
    header = tmp_path / "header.spice"
    text = NOMINAL if not signoff_seed else NOMINAL.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1").replace("seed=1", "seed=3")
    header.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_SEED", signoff_seed)
    monkeypatch.setattr(offset.spice, "bench_files", lambda corner, folder, seed=None: (header, tmp_path / "cells", 1.71))
    seen = {}

    def fake_run(folder, used, netlist, vdd, fine):
        seen.update(header=Path(used).read_text(), fine=fine)
        return {"slicer_threshold_mv": 52.5}

    monkeypatch.setattr(offset, "run", fake_run)
    assert offset.main(["--corner", "ss_cold", "--dir", str(tmp_path)]) == 0
    assert seen["fine"] is fine_ramps
    assert offset.has_mismatch(seen["header"])
    expected = 3 if signoff_seed else offset.OWN_SEED
    assert f".option seed={expected} " in seen["header"]
    assert f"mismatch_seed = {expected}" in capsys.readouterr().out


def test_main_by_hand_without_mismatch_prints_no_seed(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    asked = {}

    def fake_files(corner, folder, seed=None):
        asked["seed"] = seed
        return tmp_path / "header.spice", tmp_path / "cells", 1.8

    monkeypatch.setattr(offset.spice, "bench_files", fake_files)
    monkeypatch.setattr(offset, "run", lambda folder, header, netlist, vdd, fine: {"slicer_threshold_mv": 20.0})
    assert offset.main(["--corner", "tt", "--nominal", "--dir", str(tmp_path)]) == 0
    assert asked["seed"] is None
    assert "mismatch_seed" not in capsys.readouterr().out
    assert offset.main(["--corner", "tt", "--dir", str(tmp_path)]) == 0
    assert asked["seed"] == offset.OWN_SEED


def test_main_fails_when_a_ramp_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(offset.spice, "bench_files", lambda corner, folder, seed=None: ("h", "n", 1.8))

    def failing(*args):
        raise ValueError("the output never rises through 0.9 V after 6e-09 s, so its threshold lies beyond the ramp")

    monkeypatch.setattr(offset, "run", failing)
    assert offset.main(["--corner", "ss_cold", "--seed", "7", "--dir", str(tmp_path)]) == 1
