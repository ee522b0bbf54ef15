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
