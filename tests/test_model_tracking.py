import math

import pytest

from lumir.model import tracking
from lumir.model.slice import SliceError, SliceParameters

CORNER_C = 27.0


def slice_of(step=0.001, slope=0.0, drift=-5e-4, ratio=0.95, centre=64, centre_hz=625e6):
    """Rings with a constant step per code, 625 MHz at code centre at the corner, and trk/ring
    equal to ratio there and changing by slope per code."""
    ring = [centre_hz * (1 + step) ** (code - centre) for code in range(128)]
    track = [hz * ratio * (1 + slope * (code - centre)) for code, hz in enumerate(ring)]
    return SliceParameters(
        corner="tt", source="made by the test", ring_hz=ring, track_hz=track, drift_per_kelvin=drift,
        bias_settle_s=30e-9, offset_unnulled_mv=46.0, offset_nulled_mv=23.0, offset_tau_wake_s=40e-9,
        offset_tau_s=0.38e-6,
        ber_ring_error_pct=[-3.0, 3.0], ber_offset_mv=[0.0, 40.0],
        log10_ber=[[[-20.0, -20.0], [-20.0, -20.0]] for _ in range(8)])


def changed(found, **values):
    fields = dict(vars(found))
    fields.update(values)
    return SliceParameters(**fields)


def scale(drift, celsius):
    return 1 + drift * (celsius - CORNER_C)


def codes_moved(step, drift, start, end):
    """Codes of the gated ring that the drift from start to end is worth, as a real number."""
    return -math.log(scale(drift, end) / scale(drift, start)) / math.log(1 + step)


def held_code(step, slope, drift, trained, celsius):
    """Code, as a real number, where the tracking ring at celsius is back at 625 MHz x trk/ring of the
    trained code, found by bisection."""
    ratio = lambda code: 1 + slope * (code - 64)
    track = lambda code: (1 + step) ** (code - 64) * scale(drift, celsius) * ratio(code)
    low, high = 0.0, 127.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if track(middle) < ratio(trained) else (low, middle)
    return low


# COUNTS AND TRAINING
def test_counts_of_625_mhz():
    assert tracking.count(625e6, 2048) == 5120
    assert tracking.count(625e6, 1024) == 2560
    assert tracking.count(625e6 * 5121.5 / 5120, 2048) == 5122
    assert tracking.count(625e6 * 5121.49 / 5120, 2048) == 5121
    assert tracking.count(625e6 * 0.95, 1024) == 2432


def test_training_on_a_code_at_625_mhz():
    rings = tracking.Rings(slice_of(step=0.005), CORNER_C)
    found = tracking.train(rings, CORNER_C)
    assert found.code == 64
    assert found.target == 4864                     # 5120 x 0.95
    assert found.half == 2573 - 2560 + 3            # long counts of codes 65 and 64, plus the margin


def test_training_above_625_mhz_takes_the_band_from_below():
    rings = tracking.Rings(slice_of(step=0.005, centre_hz=626.5e6), CORNER_C)
    found = tracking.train(rings, CORNER_C)
    assert found.code == 64
    assert found.half == 2566 - 2553 + 3
    assert found.target == (2438 * 5120 + 1283) // 2566 == 4865


def test_training_picks_the_nearer_code_by_temperature():
    rings = tracking.Rings(slice_of(step=0.005), CORNER_C)
    cold = tracking.train(rings, -40.0)
    hot = tracking.train(rings, 105.0)
    assert cold.code == 64 + round(codes_moved(0.005, -5e-4, CORNER_C, -40.0))
    assert hot.code == 64 + round(codes_moved(0.005, -5e-4, CORNER_C, 105.0))
    assert cold.code < 64 < hot.code


# SWEEPS
@pytest.mark.parametrize("start, end, sign", [(-40.0, 105.0, -1), (105.0, -40.0, 1)])
def test_flat_ratio_stays_within_the_band(start, end, sign):
    rings = tracking.Rings(slice_of(step=0.005), CORNER_C)
    result = tracking.sweep(rings, start, end)
    moved = codes_moved(0.005, -5e-4, start, end)
    steps = result.codes[-1] - result.codes[0]
    assert abs(steps - moved) < 1
    assert len(result.codes) - 1 == abs(steps)      # one way, no step back
    assert math.copysign(1, result.worst_pct) == sign
    # the ring runs at least half a step off before the code moves, and never past the band
    # the first step comes at one count past the first band, the widest band of the sweep here
    training = result.training
    assert training.half > (tracking.count(4864 * 1.005, 2048) - 4864 + 1) // 2 + 2
    expected = 100 * ((training.target + sign * (training.half + 1)) / 4864 - 1)
    assert result.worst_pct == pytest.approx(expected, abs=0.012)
    assert 0.25 < abs(result.worst_pct) < 0.4


@pytest.mark.parametrize("drift", [-5e-4, 5e-4])
@pytest.mark.parametrize("start, end", [(-40.0, 105.0), (105.0, -40.0)])
def test_sloped_ratio_gives_the_error_of_the_codes_moved(drift, start, end):
    slope = 1e-4
    rings = tracking.Rings(slice_of(step=0.001, slope=slope, drift=drift), CORNER_C)
    result = tracking.sweep(rings, start, end)
    first = round(64 + codes_moved(0.001, drift, CORNER_C, start))
    last = held_code(0.001, slope, drift, first, end)
    assert result.codes[0] == first
    assert result.codes[-1] == pytest.approx(last, abs=1.5)

    # The loop holds trk, so the gated ring ends off by the ratio's change over the codes moved.
    # The code lags the drift by up to a band of 5 or 6 counts (0.1%), which adds to it.
    ratio = lambda code: 1 + slope * (code - 64)
    expected = 100 * (ratio(first) / ratio(last) - 1)
    assert abs(expected) > 0.6
    assert result.worst_pct == pytest.approx(expected + math.copysign(0.11, expected), abs=0.05)
    assert result.worst_code == pytest.approx(last, abs=2)


def test_no_drift_holds_the_code():
    rings = tracking.Rings(slice_of(step=0.005, centre_hz=626.0e6, drift=0.0), CORNER_C)
    result = tracking.sweep(rings, -40.0, 105.0)
    assert result.codes == [64]
    assert result.worst_pct == pytest.approx(100 * (626.0 / 625.0 - 1))


def test_both_ends_trains_at_either_end():
    cold, hot = tracking.both_ends(slice_of(step=0.001, slope=1e-4), CORNER_C, windows=600)
    assert (cold.training.celsius, cold.end_celsius) == (-40.0, 105.0)
    assert (hot.training.celsius, hot.end_celsius) == (105.0, -40.0)
    assert cold.worst_pct < -0.6 and hot.worst_pct > 0.6
    figures = tracking.figures(cold, hot)
    assert figures["tracking_error_pct"] == max(abs(cold.worst_pct), abs(hot.worst_pct))
    assert figures["tracking_cold_code"] == cold.training.code
    assert figures["tracking_hot_code"] == hot.training.code


def made_sweep(worst_pct):
    return tracking.Sweep(tracking.Training(-40.0, 30, 4864, 16), 105.0, worst_pct, 0.0, 40, [30, 40])


@pytest.mark.parametrize("larger, smaller", [(-0.7, 0.4), (0.7, -0.4), (-0.7, -0.4), (0.41, 0.4)])
def test_worst_of_either_order(larger, smaller):
    assert tracking.worst_of([made_sweep(larger), made_sweep(smaller)]).worst_pct == larger
    assert tracking.worst_of([made_sweep(smaller), made_sweep(larger)]).worst_pct == larger
    figures = tracking.figures(made_sweep(smaller), made_sweep(larger))
    assert figures["tracking_error_pct"] == abs(larger)
    figures = tracking.figures(made_sweep(larger), made_sweep(smaller))
    assert figures["tracking_error_pct"] == abs(larger)


# MISSING OR GARBLED INPUT
def test_no_drift_figure_fails():
    with pytest.raises(tracking.TrackingError, match="no drift"):
        tracking.both_ends(changed(slice_of(), drift_per_kelvin=None), CORNER_C)


@pytest.mark.parametrize("values", [
    {"ring_hz": [625e6] * 127},
    {"track_hz": [600e6] * 129},
    {"ring_hz": [0.0] + [625e6] * 127},
    {"track_hz": [-600e6] + [600e6] * 127},
    {"ring_hz": [float("nan")] * 128},
    {"drift_per_kelvin": "-5e-4"},
])
def test_garbled_tables_fail(values):
    with pytest.raises(SliceError):
        tracking.both_ends(changed(slice_of(), **values), CORNER_C)


def test_drift_that_stops_the_rings_fails():
    with pytest.raises(tracking.TrackingError, match="stops the rings"):
        tracking.Rings(slice_of(drift=-0.02), CORNER_C)


def test_a_range_without_625_mhz_fails():
    with pytest.raises(tracking.TrackingError, match="final window"):
        tracking.both_ends(slice_of(centre_hz=700e6, step=0.0005), CORNER_C)


def test_no_windows_fails():
    rings = tracking.Rings(slice_of(), CORNER_C)
    with pytest.raises(tracking.TrackingError):
        tracking.sweep(rings, -40.0, 105.0, windows=0)
    with pytest.raises(tracking.TrackingError):
        tracking.worst_of([])


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert tracking.main([str(tmp_path / "slice.json")]) == 1
    assert "tracking failed" in capsys.readouterr().err


def test_main_prints_the_figures(tmp_path, capsys):
    slice_of(step=0.001, slope=1e-4).save(tmp_path / "slice.json")
    assert tracking.main([str(tmp_path / "slice.json")]) == 0
    lines = capsys.readouterr().out.splitlines()
    value = [float(line.split("=")[1]) for line in lines if line.startswith("tracking_error_pct = ")]
    assert len(value) == 1 and value[0] > 0.6
