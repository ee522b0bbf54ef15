import dataclasses
import math

import numpy as np
import pytest
from scipy.stats import norm

from lumir.model import ber, link

UI = link.UI
DT = UI / link.SAMPLES


def parameters(**changes):
    values = dict(
        corner="tt", channel="short", coupling_gain=0.5, coupling_hz=16e3, pad_pole_hz=18e9,
        ctle=[{"gain": 1.2, "zeros": [], "poles": []}] * 8, ctle_dc_gain=[1.2] * 8,
        loop_shelf=0.2, loop_hz=0.5e6, la1_gain=3.6, la1_pole_hz=3e9, la1_level=0.6,
        la23_gain=11.0, la23_poles_hz=[1e9, 2e9], la3_level=0.7,
        t_data=200e-12, t_slicer_rise=300e-12, t_slicer_fall=300e-12, t_gate_rise=20e-12, t_gate_fall=20e-12,
        pulse=0.45 * UI, release_since=[0.0], release_delay=[0.5 * UI + 60e-12], t_hold=60e-12, low_fraction=0.5,
        t_ck=100e-12, least_gap=100e-12, ring_hz=625e6, free_period=1 / 625e6,
        sampler_noise_v=1e-3, sampler_offset_v=0.0, frontend_noise_v=30e-3)
    values.update(changes)
    return link.LinkParameters(**values)


def nrz(bits, delay, level=0.5, edge=0.1 * UI):
    """One period of a periodic NRZ wave with linear edges, starting each bit at k UI + delay."""
    time = np.arange(len(bits) * link.SAMPLES) * DT
    period = len(bits) * UI
    wave = np.zeros(time.size)
    levels = np.where(np.asarray(bits) == 1, level, -level)
    local = (time - delay) % period
    index = (local // UI).astype(int)
    into = local - index * UI
    previous = levels[index - 1]
    ramp = np.clip(into / edge, 0, 1)
    wave = previous + (levels[index] - previous) * ramp
    return time, wave


BITS = [1, 0, 1, 1, 0, 0, 0, 1, 1, 1, 1, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 1, 1, 1, 1, 1, 1, 1, 0, 0]


def edges(p, ring_period, bits=BITS):
    time, mid = nrz(bits, 0.0)
    _, smp = nrz(bits, p.t_data)
    return time, smp, link.sampling_edges(p, time, mid, smp, ring_period)


def first_phases(runs):
    return np.array([(run.samples[0] - run.start) / UI for run in runs])


# SAMPLING PHASE

def test_phase_of_an_on_frequency_ring():
    p = parameters()
    _, _, runs = edges(p, UI)
    expected = 0.5 + (300 + 20 + 60 + 100 - 200) / 1600
    assert first_phases(runs) == pytest.approx(expected, abs=1e-6)
    assert [len(run.samples) for run in runs] == [run.bits for run in runs]


def test_phase_of_a_pulse_longer_than_half_a_period():
    p = parameters(pulse=0.6 * UI)
    _, _, runs = edges(p, UI)
    expected = (300 + 20 + 0.6 * 1600 + 60 + 100 - 200) / 1600
    assert first_phases(runs) == pytest.approx(expected, abs=1e-6)


def test_phase_follows_the_slicer_on_each_edge():
    # a ring slow by more than the slicer's difference a bit, so every edge finds x1 low
    p = parameters(t_slicer_rise=250e-12, t_slicer_fall=350e-12)
    _, _, runs = edges(p, UI * 1.08)
    rising = np.array([run.sign > 0 for run in runs])
    phases = first_phases(runs)
    release = 860 * 1.08
    assert phases[rising] == pytest.approx((270 + release - 100) / 1600, abs=1e-6)
    assert phases[~rising] == pytest.approx((370 + release - 100) / 1600, abs=1e-6)


def test_a_late_gate_on_an_on_frequency_ring_is_held_until_gate_n_rises():
    # the falling edges' gate comes 100 ps after the ring's own phase, so x1 is already high
    p = parameters(t_slicer_rise=250e-12, t_slicer_fall=350e-12)
    _, _, runs = edges(p, UI)
    rising = np.array([run.sign > 0 for run in runs])
    phases = first_phases(runs)
    assert phases[rising] == pytest.approx(0.5 + 230 / 1600, abs=1e-6)
    assert phases[~rising] == pytest.approx((370 + 0.45 * 1600 + 60 + 100 - 200) / 1600, abs=1e-6)


def test_a_slow_ring_is_advanced_at_every_edge():
    p = parameters()
    _, _, runs = edges(p, UI * 1.02)
    assert first_phases(runs) == pytest.approx((320 + 860 * 1.02 - 100) / 1600, abs=1e-6)


def test_release_grows_the_shorter_x1_was_low():
    # on frequency, every gate finds x1 low for s = UI - (base + slope s), so s = 700 / 0.9 ps
    p = parameters(release_since=[0.0, 1e-9], release_delay=[900e-12, 800e-12])
    _, _, runs = edges(p, UI)
    low = 700 / 0.9
    assert first_phases(runs) == pytest.approx((320 + 900 - 0.1 * low - 100) / 1600, abs=1e-6)


def test_a_gate_just_after_the_ring_rose_is_not_early():
    # x1 rose on its own a little before every gate, so the release is the ring's own
    p = parameters(low_fraction=0.45)
    _, _, runs = edges(p, UI)
    phases = first_phases(runs)
    assert phases.min() >= (320 + 0.45 * 1600 + 60 + 100 - 200) / 1600 - 1e-6
    assert phases.max() <= (320 + 860 + 100 - 200) / 1600 + 1e-6


def test_a_fast_ring_keeps_its_phase_until_held():
    p = parameters(pulse=0.3 * UI)
    _, _, runs = edges(p, UI / 1.02)
    phases = first_phases(runs)
    held = (300 + 20 + 0.3 * 1600 + 60 + 100 - 200) / 1600
    assert phases.min() < 0.675 - 0.02
    assert phases.min() >= held - 1e-6


def test_later_bits_follow_the_loaded_ring():
    # the loaded ring is 1% slower than its rx_osc run, and a ring error keeps that ratio
    p = parameters(free_period=1.01 / 625e6)
    for ring_period in (UI, UI / 1.02):
        _, _, runs = edges(p, ring_period)
        steps = np.concatenate([np.diff(run.samples) for run in runs if len(run.samples) > 1])
        assert steps.size > 5
        assert steps == pytest.approx(ring_period * 1.01, abs=1e-15)


def test_a_free_period_of_another_ring_raises():
    for period in (0.0, 2 / 625e6, 0.5 / 625e6):
        with pytest.raises(link.LinkError):
            edges(parameters(free_period=period), UI)


def test_a_garbled_release_table_raises():
    for changes in ({"release_since": [], "release_delay": []},
                    {"release_since": [2e-10, 1e-10], "release_delay": [9e-10, 8e-10]},
                    {"release_since": [1e-10], "release_delay": [9e-10, 8e-10]},
                    {"low_fraction": 1.2}):
        with pytest.raises(link.LinkError):
            edges(parameters(**changes), UI)


def test_a_short_gap_loses_the_clock():
    _, _, runs = edges(parameters(least_gap=2 * UI), UI)
    assert all(run.lost for run in runs)
    _, _, runs = edges(parameters(), UI)
    assert not any(run.lost for run in runs)


def test_mismatched_crossings_raise():
    p = parameters()
    time, mid = nrz(BITS, 0.0)
    _, smp = nrz([1] * 4 + BITS[4:], p.t_data)
    with pytest.raises(link.LinkError):
        link.sampling_edges(p, time, mid, smp, UI)


def test_crossings_given_once_give_the_same_runs():
    p = parameters(release_since=[0.2 * UI, 0.4 * UI, 0.6 * UI], release_delay=[0.7 * UI, 0.6 * UI, 0.55 * UI])
    time, mid = nrz(BITS, 0.0)
    _, smp = nrz(BITS, p.t_data)
    shared = link.edge_crossings(time, mid, smp)
    for period in (0.99 * UI, UI, 1.01 * UI):
        assert link.sampling_edges(p, time, mid, smp, period, crossings=shared) == \
            link.sampling_edges(p, time, mid, smp, period)


def test_mismatched_crossings_raise_before_any_run():
    time, mid = nrz(BITS, 0.0)
    _, smp = nrz([1] * 4 + BITS[4:], 200e-12)
    with pytest.raises(link.LinkError):
        link.edge_crossings(time, mid, smp)


@pytest.mark.parametrize("x", [-1.0, 0.0, 0.5, 1.0, 1.25, 2.0, 3.0, 4.0, 7.5, float("nan")])
def test_release_table_lookup_is_numpys(x):
    xp, fp = [0.0, 1.0, 2.0, 4.0], [3.0, 1.0, 1.0, -2.0]
    found = link._interp(x, xp, fp)
    expected = float(np.interp(x, xp, fp))
    assert found == expected or (math.isnan(found) and math.isnan(expected))


def test_release_table_lookup_known_values():
    xp, fp = [0.0, 1.0, 2.0, 4.0], [3.0, 1.0, 1.0, -2.0]
    assert link._interp(0.5, xp, fp) == 2.0
    assert link._interp(3.0, xp, fp) == -0.5
    assert link._interp(-5.0, xp, fp) == 3.0 and link._interp(9.0, xp, fp) == -2.0


# MARGINS AND BER

def test_margins_of_an_on_frequency_ring():
    p = parameters()
    time, smp, runs = edges(p, UI)
    found = ber.margins(p, time, smp, runs)
    first = found.position == 0
    assert found.left_ui[first] == pytest.approx(0.675, abs=1e-6)
    last = found.position == found.run - 1
    expected = 1 - 0.675 - 0.1 - 0.2 * np.sin(np.pi * found.run[last] / 200)
    assert found.right_ui[last] == pytest.approx(expected, abs=1e-6)
    assert found.volts == pytest.approx(0.5, abs=1e-9)


def test_offset_lowers_one_side_only():
    p = parameters(sampler_offset_v=0.1)
    time, smp, runs = edges(p, UI)
    found = ber.margins(p, time, smp, runs)
    ones = np.repeat([run.sign > 0 for run in runs], [run.bits for run in runs])
    assert found.volts[ones] == pytest.approx(0.4, abs=1e-9)
    assert found.volts[~ones] == pytest.approx(0.6, abs=1e-9)


def test_bit_error_of_a_known_case():
    p = parameters(sampler_noise_v=0.2, frontend_noise_v=0.0)
    bits = [1, 1, 0, 0] * 4
    time, smp, runs = edges(p, UI, bits)
    found = ber.margins(p, time, smp, runs)
    jitter = ber.SPECIFICATION
    ring_first = jitter.ring_rj_ui / math.sqrt(7)
    ring_second = ring_first * math.sqrt(2)
    sigma = math.sqrt(2 * jitter.rj_ui ** 2 + ring_second ** 2)
    right = 2 - (0.675 + 1) - 0.1 - 0.2 * math.sin(math.pi * 2 / 200)
    expected_second = norm.sf(1.675 / ring_second) + norm.sf(right / sigma) + norm.sf(0.5 / 0.2)
    assert 10 ** found.log10_error[found.position == 1] == pytest.approx(expected_second, rel=1e-6)


def margins_of(left, right, runs, gaps=None, positions=None):
    n = len(left)
    gaps = np.ones(n) if gaps is None else np.array(gaps, dtype=float)
    positions = np.zeros(n, int) if positions is None else np.array(positions)
    return ber.Margins(np.array(runs, dtype=int), positions, np.array(left, dtype=float),
                       np.array(right, dtype=float), np.ones(n), np.ones(n), np.ones(n), 1.0, np.zeros(n),
                       gaps, np.ones(n), np.full(n, -np.inf))


def test_worst_margin_in_both_orders():
    margins = margins_of
    assert ber.worst_margin(margins([0.5, 0.3], [0.4, 0.2], [3, 7]))[:2] == (0.2, 7)
    assert ber.worst_margin(margins([0.3, 0.5], [0.2, 0.4], [7, 3]))[:2] == (0.2, 7)
    assert ber.worst_margin(margins([0.1, 0.5], [0.4, 0.4], [2, 5]))[:2] == (0.1, 2)
    with pytest.raises(ValueError):
        ber.worst_margin(margins([], [], []))


# LOST CLOCK

def with_gap(runs, index, gap):
    return [dataclasses.replace(run, gap=gap) if k == index else run for k, run in enumerate(runs)]


def gap_sigma(bits):
    jitter = ber.SPECIFICATION
    return math.sqrt(2 * jitter.rj_ui ** 2 + jitter.ring_rj_ui ** 2 * bits / 7)


@pytest.mark.parametrize("k", [2.0, 3.0, 5.0])
def test_gap_tail_of_a_known_case(k):
    p = parameters()
    time, smp, runs = edges(p, UI)
    jitter = ber.SPECIFICATION
    for index in (0, 3):
        bits = runs[index].bits
        excess = jitter.dj_ui + ber.sinusoidal_ui(jitter, bits) + k * gap_sigma(bits)
        found = ber.margins(p, time, smp, with_gap(runs, index, p.least_gap + excess * UI))
        last = int(sum(run.bits for run in runs[:index + 1])) - 1
        assert found.run[last] == bits and found.position[last] == bits - 1
        assert found.gap_ui[last] == pytest.approx(k * gap_sigma(bits), abs=1e-9)
        assert 10 ** found.log10_lost[last] == pytest.approx(4 * norm.sf(k), rel=1e-6)


def test_gap_tail_grows_as_the_gap_shrinks():
    p = parameters()
    time, smp, runs = edges(p, UI)
    tails = [ber.margins(p, time, smp, with_gap(runs, 0, p.least_gap + shift * UI)).log10_lost.max()
             for shift in (0.20, 0.15, 0.12)]
    assert tails[0] < tails[1] < tails[2]


def test_a_lost_clock_counts_as_a_word():
    p = parameters()
    time, smp, runs = edges(p, UI)
    found = ber.margins(p, time, smp, with_gap(runs, 0, p.least_gap - 0.5 * UI))
    # the gap is short of least_gap by far more than the jitter, so the clock is surely lost
    assert (ber.STALE_BITS, ber.SLIP_BITS) == (1, 4)
    assert 10 ** found.log10_lost.max() == pytest.approx(4.0, rel=1e-9)
    assert np.isfinite(found.log10_lost).sum() == len(runs)
    assert np.all(np.isneginf(found.log10_lost[found.position != found.run - 1]))
    rate = ber.log10_rate(found)
    errors = np.sum(10 ** found.log10_error) + np.sum(10 ** found.log10_lost)
    assert rate == pytest.approx(math.log10(errors / found.run.size), abs=1e-9)
    assert 10 ** rate * found.run.size == pytest.approx(4.0, rel=1e-3)


def test_a_hard_lost_run_keeps_its_half_and_adds_no_tail():
    p = parameters()
    time, smp, runs = edges(p, UI)
    runs = [dataclasses.replace(run, lost=True) if k == 0 else run for k, run in enumerate(runs)]
    found = ber.margins(p, time, smp, runs)
    first = slice(0, runs[0].bits)
    assert 10 ** found.log10_error[first] == pytest.approx(0.5)
    assert np.all(np.isneginf(found.log10_lost[first])) and np.all(np.isneginf(found.gap_ui[first]))


def test_worst_gap_in_both_orders():
    # a run of two and a run of three, each with its gap margin on every bit
    runs, positions = [2, 2, 3, 3, 3], [0, 1, 0, 1, 2]
    half = [0.5] * 5
    found = ber.worst_gap(margins_of(half, half, runs, [0.30, 0.30, 0.12, 0.12, 0.12], positions))
    assert found == (pytest.approx(0.12), 3)
    found = ber.worst_gap(margins_of(half, half, runs, [0.12, 0.12, 0.30, 0.30, 0.30], positions))
    assert found == (pytest.approx(0.12), 2)
    with pytest.raises(ValueError):
        ber.worst_gap(margins_of([], [], []))


def test_missing_or_garbled_gaps_raise():
    p = parameters()
    time, smp, runs = edges(p, UI)
    for gap in (math.nan, math.inf, -math.inf):
        with pytest.raises(link.LinkError):
            ber.margins(p, time, smp, with_gap(runs, 2, gap))
    for least in (0.0, -100e-12, math.nan, math.inf):
        with pytest.raises(link.LinkError):
            ber.margins(parameters(least_gap=least), time, smp, runs)
    with pytest.raises(TypeError):
        link.Run(start=0.0, stop=UI, bits=1, sign=1, samples=[0.5 * UI], lost=False)
    with pytest.raises(ValueError):
        ber.log10_rate(margins_of([], [], []))
    with pytest.raises(ValueError):
        ber.log10_lost_rate(margins_of([], [], []))


def test_the_tail_alone_can_fail_the_estimate():
    # least_gap moved up by hand to 0.15 UI short of the least gap in the pattern, so no clock is
    # lost without jitter and the bits alone stay below 1e-12
    bits = [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 0, 0, 1, 1, 1, 1, 0]
    p = parameters()
    time, mid, smp = link.waveforms(p, bits, 7)
    gaps = [run.gap for run in link.sampling_edges(p, time, mid, smp, UI)]
    moved = parameters(least_gap=min(gaps) - 0.15 * UI)
    rate, found = ber.estimate(moved, bits, 7)
    assert not found.run[np.isneginf(found.gap_ui)].size
    assert ber.log10_rate(dataclasses.replace(found, log10_lost=np.full(found.run.size, -np.inf))) < -12
    assert rate > -12
    assert ber.estimate(p, bits, 7)[0] < -12


def test_sinusoidal_jitter_over_a_run():
    assert ber.sinusoidal_ui(ber.SPECIFICATION, 7) == pytest.approx(0.2 * math.sin(math.pi * 7 / 200))
    assert ber.sinusoidal_ui(ber.SPECIFICATION, 7) > ber.sinusoidal_ui(ber.SPECIFICATION, 1)


# WAVEFORMS

def test_data_delay_is_the_measured_one():
    p = parameters()
    bits = [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0] * 3
    time, mid, smp = link.waveforms(p, bits, 7)
    assert link._delay(time, mid, smp) == pytest.approx(p.t_data, abs=2e-12)


def test_limited_eye_height_and_channel_order():
    bits = [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 0, 0, 1, 1, 1, 1, 0] * 2
    short_width, short_height = link.eye(parameters(), bits, 7)
    assert short_height == pytest.approx(2 * 0.7, rel=0.05)
    long_width, _ = link.eye(parameters(channel="long"), bits, 7)
    assert 0.5 < long_width < short_width <= 1.0


def test_waveforms_reject_bad_patterns():
    with pytest.raises(link.LinkError):
        link.waveforms(parameters(), [1, 1, 1, 1], 7)
    with pytest.raises(link.LinkError):
        link.waveforms(parameters(), [1, 2, 0], 7)
    with pytest.raises(link.LinkError):
        link.waveforms(parameters(), [1, 0, 1, 0], 8)


def test_estimate_rises_with_offset_and_ring_error():
    p = parameters()
    bits = [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 0, 0, 1, 1, 1, 1, 0]
    base = ber.estimate(p, bits, 7)[0]
    assert ber.estimate(p, bits, 7, ring_error_pct=-2.0)[0] > base
    assert ber.LOG10_FLOOR <= base < -12
    assert ber.estimate(parameters(least_gap=2 * UI), bits, 7)[0] == pytest.approx(math.log10(0.5))


def test_bathtub_has_its_floor_inside():
    p = parameters()
    bits = [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0]
    shifts = np.linspace(-0.8, 0.3, 12)
    phases, rates = ber.bathtub(p, bits, 7, shifts)
    assert phases == pytest.approx(shifts + np.mean(link.phases(p, bits, 7)))
    best = int(np.argmin(rates))
    assert 0 < best < len(shifts) - 1
    assert rates[0] > rates[best] and rates[-1] > rates[best]


def test_bathtub_centre():
    phases = np.array([0.1, 0.2, 0.3, 0.4, 0.5, 0.6])
    assert ber.bathtub_centre(phases, [-5, -13, -20, -14, -12, -3]) == pytest.approx(0.35)
    assert ber.bathtub_centre(phases, [-5, -6, -7, -8, -9, -3]) is None


def test_jitter_tolerance_falls_with_frequency():
    p = parameters()
    bits = [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0]
    tolerated = ber.jitter_tolerance(p, bits, 7, [2000, 200, 20])
    assert tolerated[0] > tolerated[1] > tolerated[2] > 0
    # the right margin of a run of three is spent on SJ at about its sine at fB/200
    assert tolerated[1] * math.sin(math.pi * 3 / 200) < 0.5


# STALE BITS AND SLIPS

@pytest.mark.parametrize("k, j", [(3.0, 5.0), (4.0, 2.0)])
def test_stale_and_slip_tails_of_a_known_case(k, j):
    # the run's gap lies k sigma beyond least_gap and j sigma beyond slip_gap
    jitter = ber.SPECIFICATION
    time, smp, runs = edges(parameters(), UI)
    bits = runs[0].bits
    sigma = gap_sigma(bits)
    gap = 100e-12 + (jitter.dj_ui + ber.sinusoidal_ui(jitter, bits) + k * sigma) * UI
    p = parameters(least_gap=100e-12, slip_gap=gap - (jitter.dj_ui + ber.sinusoidal_ui(jitter, bits) + j * sigma) * UI)
    if p.slip_gap > p.least_gap:
        with pytest.raises(link.LinkError):
            ber.margins(p, time, smp, with_gap(runs, 0, gap))
        return
    found = ber.margins(p, time, smp, with_gap(runs, 0, gap))
    last = bits - 1
    assert 10 ** found.log10_lost[last] == pytest.approx(norm.sf(k) + 3 * norm.sf(j), rel=1e-6)
    assert 10 ** found.log10_slip[last] == pytest.approx(norm.sf(j), rel=1e-6)


def test_slip_rate_of_a_known_case():
    p = parameters(slip_gap=40e-12)
    time, smp, runs = edges(p, UI)
    found = ber.margins(p, time, smp, with_gap(runs, 0, p.least_gap - 0.5 * UI))
    # that run surely slips, and each of the other runs adds its own tail
    others = 10 ** found.log10_slip[found.position == found.run - 1][1:]
    assert 10 ** ber.log10_slip_rate(found) * found.run.size == pytest.approx(1.0 + others.sum(), rel=1e-9)
    assert ber.log10_slip_rate(found) == pytest.approx(math.log10((1.0 + others.sum()) / found.run.size))
    # a gap short of least_gap but clear of slip_gap is a stale bit and seldom a slip
    p = parameters(least_gap=0.4 * UI, slip_gap=0.1 * UI)
    between = ber.margins(p, time, smp, with_gap(runs, 0, 0.35 * UI))
    last = runs[0].bits - 1
    assert 10 ** between.log10_lost[last] == pytest.approx(1.0, rel=0.01)
    assert between.log10_slip[last] < -9


def test_slip_rate_fails_on_a_slip_gap_moved_up():
    # The input made to fail: slip_gap raised to least_gap, so every lost clock is a slip of
    # the demux, against the same run with slip_gap 0.15 UI lower.
    bits = [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 0, 0, 1, 1, 1, 1, 0]
    p = parameters()
    time, mid, smp = link.waveforms(p, bits, 7)
    gaps = [run.gap for run in link.sampling_edges(p, time, mid, smp, UI)]
    least = min(gaps) - 0.12 * UI
    low = ber.estimate(parameters(least_gap=least, slip_gap=least - 0.15 * UI), bits, 7)[1]
    high = ber.estimate(parameters(least_gap=least, slip_gap=least), bits, 7)[1]
    assert ber.log10_slip_rate(low) < -12 < ber.log10_slip_rate(high)
    assert ber.log10_rate(low) < ber.log10_rate(high)


def test_slip_rate_without_tails_raises():
    found = margins_of([0.5], [0.5], [1])
    with pytest.raises(ValueError):
        ber.log10_slip_rate(found)
    with pytest.raises(ValueError):
        ber.log10_slip_rate(margins_of([], [], []))
    for slip in (math.nan, 200e-12):
        with pytest.raises(link.LinkError):
            time, smp, runs = edges(parameters(), UI)
            ber.margins(parameters(slip_gap=slip), time, smp, runs)


def test_link_parameters_without_a_slip_gap_slip_at_least_gap(tmp_path):
    p = parameters()
    assert p.slip_gap is None
    time, smp, runs = edges(p, UI)
    same = ber.margins(parameters(slip_gap=p.least_gap), time, smp, runs)
    found = ber.margins(p, time, smp, runs)
    assert np.array_equal(found.log10_slip, same.log10_slip)
    p.save(tmp_path / "link.json")
    assert link.LinkParameters.load(tmp_path / "link.json").slip_gap is None
