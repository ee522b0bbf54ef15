import numpy as np
import pytest

from lumir import measure

UI = 1.6e-9


# SIGNAL BUILDERS

def nrz(levels, phase=0.0, shift=None, ramp=0.3):
    """Corners of a piecewise-linear NRZ wave holding one level a bit.

    Boundary k (between bits k-1 and k) lies at phase + (k + shift[k]) UI, and
    where the level changes sign the ramp crosses zero exactly there.
    """
    levels = np.asarray(levels, dtype=float)
    shift = np.zeros(levels.size) if shift is None else shift
    times, values = [phase], [levels[0]]
    for k in range(1, levels.size):
        edge = phase + (k + shift[k]) * UI
        before, after = levels[k - 1], levels[k]
        if before * after < 0:
            ahead = ramp * UI * abs(before) / (abs(before) + abs(after))
        else:
            ahead = ramp * UI / 2
        times += [edge - ahead, edge - ahead + ramp * UI]
        values += [before, after]
    times.append(phase + levels.size * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def sampled(corners, points=3000, seed=1, uniform=False):
    """The corner wave on a grid, either uniform or random with the corners added."""
    times, values = corners
    if uniform:
        grid = np.linspace(times[0], times[-1], points)
    else:
        rng = np.random.default_rng(seed)
        grid = np.union1d(rng.uniform(times[0], times[-1], points), times)
    return grid, np.interp(grid, times, values)


def prbs7():
    state, bits = 0x7F, []
    for _ in range(127):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def transitions(bits):
    return [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]


BITS = list(np.random.default_rng(3).integers(0, 2, 80))
CHANGES = transitions(BITS)


# CROSSINGS

def test_crossings_by_direction():
    t, v = sampled(([0, 1e-9, 2e-9, 3e-9, 4e-9], [-1, 1, -1, 1, -1]))
    assert np.allclose(measure.crossings(t, v, 0, +1), [0.5e-9, 2.5e-9], rtol=0, atol=1e-18)
    assert np.allclose(measure.crossings(t, v, 0, -1), [1.5e-9, 3.5e-9], rtol=0, atol=1e-18)
    assert np.allclose(measure.crossings(t, v), [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], rtol=0, atol=1e-18)


def test_crossings_at_a_level():
    t, v = sampled(([0, 1e-9, 2e-9], [0, 1.8, 0]), uniform=True)
    assert np.allclose(measure.crossings(t, v, 1.35, +1), [0.75e-9], rtol=1e-9)
    assert np.allclose(measure.crossings(t, v, 1.35, -1), [1.25e-9], rtol=1e-9)


def test_crossings_with_samples_on_the_level():
    assert list(measure.crossings([0, 1, 2], [-1, 0, 1])) == [1.0]
    assert list(measure.crossings([0, 1, 2, 3], [-1, 0, 0, 1], 0, +1)) == [1.5]
    assert list(measure.crossings([0, 1, 2, 3], [1, 0, 0, 1])) == []
    assert list(measure.crossings([0, 1, 2], [-1, 0, -1])) == []


# EYE

def eye_wave(early_first, phase=0.4e-9, seed=1):
    levels = np.where(np.array(BITS) == 1, 0.4, -0.4)
    ones = [k for k in range(20, 60) if BITS[k] == 1]
    zeros = [k for k in range(20, 60) if BITS[k] == 0]
    levels[ones[3]] = 0.25
    levels[zeros[5]] = -0.3
    shift = np.zeros(len(BITS))
    early, late = (CHANGES[3], CHANGES[-4]) if early_first else (CHANGES[-4], CHANGES[3])
    shift[early] = -0.10
    shift[late] = +0.04
    return sampled(nrz(levels, phase, shift), points=6000, seed=seed)


@pytest.mark.parametrize("early_first", [True, False])
def test_eye_width_height_and_centre(early_first):
    t, v = eye_wave(early_first)
    found = measure.eye(t, v, UI, t[0] + 2 * UI, t[-1] - 2 * UI)
    assert found.width_ui == pytest.approx(0.86, abs=1e-6)
    assert found.height == pytest.approx(0.55, rel=1e-6)
    assert found.centre == pytest.approx(0.4e-9 + UI / 2, abs=0.01 * UI)


def test_eye_folded_across_the_unit_interval():
    t, v = eye_wave(True, phase=0.03 * UI, seed=2)
    found = measure.eye(t, v, UI, t[0] + 2 * UI, t[-1] - 2 * UI)
    assert found.width_ui == pytest.approx(0.86, abs=1e-6)
    assert found.centre == pytest.approx(0.53 * UI, abs=0.01 * UI)


def test_eye_height_uses_the_centre_only():
    levels = np.where(np.array(BITS) == 1, 0.4, -0.4)
    t, v = sampled(nrz(levels, 0.0, ramp=0.9), points=5000, uniform=True)
    found = measure.eye(t, v, UI, 2 * UI, 78 * UI)
    assert found.height == pytest.approx(0.8, rel=1e-3)
    assert found.centre == pytest.approx(UI / 2, abs=1e-3 * UI)


# SAMPLING PHASE

def clock(edges, high=1.8, ramp=0.1 * UI):
    """A clock rising at each edge and falling half a period later."""
    times, values = [edges[0] - UI / 2], [0.0]
    for edge in edges:
        for centre, before, after in ((edge, 0.0, high), (edge + UI / 2, high, 0.0)):
            times += [centre - ramp / 2, centre + ramp / 2]
            values += [before, after]
    return np.array(times), np.array(values)


@pytest.mark.parametrize("early_first", [True, False])
def test_sampling_phase(early_first):
    phase = 0.2e-9
    shift = np.zeros(len(BITS))
    early, late = (CHANGES[2], CHANGES[-3]) if early_first else (CHANGES[-3], CHANGES[2])
    shift[early] = -0.10
    shift[late] = +0.05
    levels = np.where(np.array(BITS) == 1, 0.3, -0.3)
    t_data, v_data = sampled(nrz(levels, phase, shift), seed=4)
    t_ck, v_ck = sampled(clock(phase + (np.arange(len(BITS)) + 0.3) * UI), points=8000, seed=5)

    start, stop = phase + 1.5 * UI, phase + (len(BITS) - 1.5) * UI
    delays = measure.sampling_phase(t_data, v_data, t_ck, v_ck, UI, start, stop, 0.9)
    inside = [k for k in CHANGES if 1.5 < k < len(BITS) - 1.5]
    assert delays.size == len(inside)
    assert delays.min() == pytest.approx(0.25, abs=1e-6)
    assert delays.max() == pytest.approx(0.40, abs=1e-6)
    assert np.median(delays) == pytest.approx(0.30, abs=1e-6)
    assert delays[inside.index(early)] == pytest.approx(0.40, abs=1e-6)
    assert delays[inside.index(late)] == pytest.approx(0.25, abs=1e-6)


def test_sampling_phase_needs_a_clock_after_every_crossing():
    levels = np.where(np.array(BITS) == 1, 0.3, -0.3)
    t_data, v_data = sampled(nrz(levels))
    t_ck, v_ck = sampled(clock((np.arange(20) + 0.3) * UI))
    with pytest.raises(ValueError):
        measure.sampling_phase(t_data, v_data, t_ck, v_ck, UI, UI, 70 * UI, 0.9)


# RING PERIOD

RUNS_OF_TWO = [0, 0, 1, 1] * 10
MIXED_RUNS = [0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 0, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 1, 0, 0]


def ring_clock(bits, period, first=0.45 * UI, first_high=0.3, ramp=0.05 * UI):
    """A ring released first after each data edge and free within the run, its first pulse cut short.

    The first pulse of a run is high for first_high of a period and the others for half of one.
    """
    edges = [0] + transitions(bits) + [len(bits)]
    times, values = [0.0], [0.0]
    for begin, end in zip(edges[:-1], edges[1:]):
        rise = begin * UI + first
        high = first_high
        while rise + high * period + ramp < end * UI:
            for centre, before, after in ((rise, 0.0, 1.8), (rise + high * period, 1.8, 0.0)):
                times += [centre - ramp / 2, centre + ramp / 2]
                values += [before, after]
            rise += period
            high = 0.5
    times.append(len(bits) * UI)
    values.append(0.0)
    return np.array(times), np.array(values)


@pytest.mark.parametrize("bits", [RUNS_OF_TWO, MIXED_RUNS], ids=["runs of two", "mixed runs"])
def test_ring_period(bits):
    levels = np.where(np.array(bits) == 1, 0.3, -0.3)
    t_data, v_data = sampled(nrz(levels), seed=6)
    t_ck, v_ck = sampled(ring_clock(bits, 0.9 * UI), points=8000, seed=7)
    period = measure.ring_period(t_data, v_data, t_ck, v_ck, UI, 0.5 * UI, (len(bits) - 0.5) * UI, 0.9)
    assert period == pytest.approx(0.9, abs=1e-6)


def test_ring_period_leaves_out_single_bits():
    bits = [0, 0, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1, 0, 0, 0]
    levels = np.where(np.array(bits) == 1, 0.3, -0.3)
    t_data, v_data = sampled(nrz(levels), seed=8)
    t_ck, v_ck = sampled(ring_clock(bits, 1.05 * UI, first=0.2 * UI), points=8000, seed=9)
    period = measure.ring_period(t_data, v_data, t_ck, v_ck, UI, 0.5 * UI, 14.5 * UI, 0.9)
    assert period == pytest.approx(1.05, abs=1e-6)


# NARROWEST PULSE

PULSE_BITS = [0, 0, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 0, 0]


@pytest.mark.parametrize("first, last", [(0.7, 0.8), (0.8, 0.7)])
def test_narrowest_pulse(first, last):
    shift = np.zeros(len(PULSE_BITS))
    shift[4] = first - 1
    shift[24] = last - 1
    levels = np.where(np.array(PULSE_BITS) == 1, 1.8, 0.0)
    t, v = sampled(nrz(levels - 0.9, shift=shift), seed=6)
    width, where = measure.narrowest_pulse(t, v + 0.9, 0.9, UI, UI, 26 * UI)
    assert width == pytest.approx(0.7, abs=1e-6)
    assert where == pytest.approx((3 if first < last else 23) * UI, abs=1e-15)


# GATE PULSES AND DELAYS

def pulses(starts, widths, end, low=False):
    """Logic wave between 0 and 1.8 V with a pulse at each start, 20 ps ramps centred on the edges."""
    rest, active = (1.8, 0.0) if low else (0.0, 1.8)
    times, values = [0.0], [rest]
    for start, width in zip(starts, widths):
        for edge, before, after in ((start, rest, active), (start + width, active, rest)):
            times += [edge - 10e-12, edge + 10e-12]
            values += [before, after]
    times.append(end)
    values.append(rest)
    return np.array(times), np.array(values)


@pytest.mark.parametrize("low", [True, False])
def test_pulse_widths(low):
    starts = np.array([2, 5, 9, 13]) * UI
    widths = np.array([0.45, 0.40, 0.48, 0.30]) * UI
    t, v = sampled(pulses(starts, widths, 16 * UI, low), seed=10)
    found = measure.pulse_widths(t, v, 0.9, -1 if low else 1, UI, 12 * UI)
    assert np.allclose(found / UI, [0.45, 0.40, 0.48], rtol=0, atol=1e-6)

    # the other polarity gives the gaps between the pulses
    gaps = measure.pulse_widths(t, v, 0.9, 1 if low else -1, UI, 12 * UI)
    assert np.allclose(gaps / UI, [2.55, 3.60, 3.52], rtol=0, atol=1e-6)


def test_pulse_widths_leave_an_open_pulse_out():
    times, values = pulses([2 * UI], [0.4 * UI], 6 * UI)
    t, v = sampled((np.append(times, [6.5 * UI, 8 * UI]), np.append(values, [1.8, 1.8])), seed=11)
    assert np.allclose(measure.pulse_widths(t, v, 0.9, 1, UI, 7 * UI) / UI, [0.4], rtol=0, atol=1e-6)


@pytest.mark.parametrize("late_first", [True, False])
def test_following_delay(late_first):
    edges = np.array([2, 4, 7, 9]) * UI
    delays = np.array([0.20, 0.30, 0.20, 0.20]) * UI
    if not late_first:
        delays = delays[::-1]
    t_from, v_from = sampled(pulses(edges[::2], edges[1::2] - edges[::2], 11 * UI), seed=12)
    t_to, v_to = sampled(pulses((edges + delays)[::2], (edges + delays)[1::2] - (edges + delays)[::2],
                                11 * UI, low=True), seed=13)

    found = measure.following_delay(t_from, v_from, 0.9, t_to, v_to, 0.9, UI, 10 * UI)
    assert np.allclose(found, delays, rtol=0, atol=1e-15)
    assert np.argmax(found) == (1 if late_first else 2)

    # falling edges only, so the second crossing waits for the third edge
    falling = measure.following_delay(t_from, v_from, 0.9, t_to, v_to, 0.9, UI, 8 * UI, direction=-1)
    expected = [delays[0], edges[2] + delays[2] - edges[1], delays[2]]
    assert np.allclose(falling, expected, rtol=0, atol=1e-15)


@pytest.mark.parametrize("late_first", [True, False])
def test_first_bit_timing(late_first):
    levels = np.where(np.array(BITS) == 1, 0.3, -0.3)
    inside = [k for k in CHANGES if 2 < k < len(BITS) - 2]
    data = np.full(len(BITS), 0.20)
    phase = np.full(len(BITS), 0.45)
    late, early = (inside[1], inside[-2]) if late_first else (inside[-2], inside[1])
    data[late], phase[late] = 0.25, 0.55
    data[early], phase[early] = 0.15, 0.38

    shift = np.zeros(len(BITS))
    shift[CHANGES] = data[CHANGES]
    rises = np.array([k + data[k] + phase[k] for k in CHANGES]) * UI
    mid, smp, ck = nrz(levels), nrz(levels, shift=shift), clock(rises)

    # one time base holding every corner, so each wave is exact on it
    rng = np.random.default_rng(14)
    t = np.union1d(np.concatenate((mid[0], smp[0], ck[0])), rng.uniform(0, len(BITS) * UI, 4000))
    t = t[(t >= 0) & (t <= len(BITS) * UI)]
    found_data, latency = measure.first_bit_timing(t, np.interp(t, *mid), np.interp(t, *smp),
                                                   np.interp(t, *ck), 0.9, UI, 2.5 * UI,
                                                   (len(BITS) - 2.5) * UI)
    assert found_data.size == len(inside)
    assert np.allclose(found_data / UI, data[inside], rtol=0, atol=1e-6)
    assert np.allclose(latency / UI, data[inside] + phase[inside] - 0.5, rtol=0, atol=1e-6)
    assert np.argmax(latency) == inside.index(late)
    assert np.argmin(latency) == inside.index(early)


# WORDS AND BITS

def word_clock(rising, high, end):
    """Square wave with a 0.1 UI ramp centred on each edge, high for high after each rising edge."""
    times, values = [0.0], [0.0]
    for edge in rising:
        times += [edge - 0.05 * UI, edge + 0.05 * UI, edge + high - 0.05 * UI, edge + high + 0.05 * UI]
        values += [0.0, 1.8, 1.8, 0.0]
    times.append(end)
    values.append(0.0)
    return np.array(times), np.array(values)


def test_word_capture_times_lead_the_rising_edges_by_the_setup():
    rising = (np.arange(6) * 4 + 1) * UI
    t, clk = sampled(word_clock(rising, 2 * UI, 24 * UI), seed=7)
    found = measure.word_capture_times(t, clk, 0.9, 0.5 * UI, 18 * UI, 0.3e-9)
    assert np.allclose(found, rising[:5] - 0.3e-9, rtol=0, atol=1e-15)


def step_outputs(t, changes):
    """One output for each list of change times, starting low and toggling at each."""
    outputs = []
    for times in changes:
        level = np.zeros(t.size)
        for change in times:
            level = np.where(t >= change, 1.8 - level, level)
        outputs.append(np.convolve(level, np.ones(5) / 5, mode="same"))
    return outputs


def test_word_changes_are_signed_against_the_nearest_fall():
    rising = (np.arange(8) * 4 + 1) * UI
    falls = rising + 2 * UI
    t = np.linspace(0, 34 * UI, 68001)
    clk = np.interp(t, *word_clock(rising, 2 * UI, 34 * UI))
    early = falls[1:6] - 0.25e-9
    late = falls[2:4] + 0.4e-9
    q_list = step_outputs(t, [early, late])

    changes = measure.word_changes(t, q_list, clk, 0.9, falls[1] - UI, falls[6] - UI)
    assert changes.size == 7
    assert np.sort(changes) == pytest.approx([-0.25e-9] * 5 + [0.4e-9] * 2, abs=2e-12)
    assert measure.word_skew(t, q_list, clk, 0.9, falls[1] - UI, falls[6] - UI) == pytest.approx(0.4e-9, abs=2e-12)
    assert measure.word_skew(t, q_list[::-1], clk, 0.9, falls[1] - UI, falls[6] - UI) == pytest.approx(0.4e-9,
                                                                                                       abs=2e-12)


def test_word_skew_takes_a_leading_change_in_magnitude():
    rising = (np.arange(8) * 4 + 1) * UI
    falls = rising + 2 * UI
    t = np.linspace(0, 34 * UI, 68001)
    clk = np.interp(t, *word_clock(rising, 2 * UI, 34 * UI))
    q_list = step_outputs(t, [falls[1:6] - 0.6e-9, falls[1:6] + 0.2e-9])
    for order in (q_list, q_list[::-1]):
        assert measure.word_skew(t, order, clk, 0.9, falls[1] - UI, falls[6] - UI) == pytest.approx(0.6e-9,
                                                                                                    abs=2e-12)


def test_sample_bits_in_output_order():
    words = [[1, 0, 0, 0], [1, 1, 0, 0], [0, 0, 1, 1], [0, 1, 0, 1]]
    q_list = []
    for column in np.array(words).T:
        t, q = sampled(nrz(1.8 * column - 0.9, ramp=0.2), points=500, seed=8)
        q_list.append(np.interp(np.linspace(0, 4 * UI, 701), t, q) + 0.9)
    t = np.linspace(0, 4 * UI, 701)

    bits = measure.sample_bits(t, q_list, (np.arange(4) + 0.5) * UI, 0.9)
    assert bits == [bit for word in words for bit in word]


PATTERN = prbs7()


def test_prbs7_reference():
    assert sum(PATTERN) == 64
    assert PATTERN != PATTERN[1:] + PATTERN[:1]


@pytest.mark.parametrize("flips", [[], [0], [380], [0, 380], [0, 1, 2, 380]])
def test_compare_bits(flips):
    received = np.roll(np.tile(PATTERN, 3), -37)
    received[flips] ^= 1
    errors, compared, offset = measure.compare_bits(list(received), PATTERN)
    assert (errors, compared, offset) == (len(flips), 381, 37)


def test_compare_bits_on_exactly_one_period():
    received = PATTERN[100:] + PATTERN[:100]
    assert measure.compare_bits(received, PATTERN) == (0, 127, 100)


# LEVELS AND ENERGY

def step_wave(high, change, end, ramp):
    """High up to change (a symmetric ramp around it), then zero until end."""
    corners = (np.array([0.0, change - ramp / 2, change + ramp / 2, end]),
               np.array([high, high, 0.0, 0.0]))
    grid = np.union1d(np.linspace(0, change, 1000), np.append(corners[0], end * 0.7))
    return grid, np.interp(grid, *corners)


def test_mean_value_weights_by_time():
    t, v = step_wave(1.0, 1.0, 4.0, 0.02)
    assert measure.mean_value(t, v, 0.0, 4.0) == pytest.approx(0.25, rel=1e-9)
    assert measure.mean_value(t, v, 0.5, 2.5) == pytest.approx(0.25, rel=1e-9)


def test_peak_to_peak_in_the_window():
    rng = np.random.default_rng(9)
    t = np.sort(np.concatenate(([0.0, 10e-9], rng.uniform(0, 10e-9, 4000))))
    v = 0.1 + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    v[t > 8e-9] += 2.0
    assert measure.peak_to_peak(t, v, 1e-9, 7e-9) == pytest.approx(0.6, rel=1e-3)
    assert measure.peak_to_peak(t, v, 1e-9, 9e-9) > 2.0


def test_energy_per_bit():
    t, pulse = step_wave(2e-3, 25e-9, 100e-9, 1e-9)
    currents = {"rx_la": np.full(t.size, 1e-3), "rx_osc": pulse}
    energy = measure.energy_per_bit(t, currents, 1.8, 625e6, 0.0, 100e-9)
    assert energy["rx_la"] == pytest.approx(2.88, rel=1e-9)
    assert energy["rx_osc"] == pytest.approx(1.44, rel=1e-9)
    assert energy["total"] == pytest.approx(4.32, rel=1e-9)


# GARBLED INPUT

T = np.linspace(0, 10 * UI, 101)
V = np.sin(2 * np.pi * T / (2 * UI))
NAN = np.where(np.arange(T.size) == 50, np.nan, V)
BACKWARDS = np.concatenate((T[:50], T[50:][::-1]))
FLAT = np.full(T.size, 0.2)

GARBLED = {
    "crossings empty": lambda: measure.crossings([], []),
    "crossings lengths": lambda: measure.crossings(T, V[:-1]),
    "crossings NaN": lambda: measure.crossings(T, NAN),
    "crossings backwards": lambda: measure.crossings(BACKWARDS, V),
    "crossings direction": lambda: measure.crossings(T, V, 0, 2),
    "crossings text": lambda: measure.crossings(["a", "b"], [1, 2]),
    "eye no crossings": lambda: measure.eye(T, FLAT, UI, 0, 10 * UI),
    "eye NaN": lambda: measure.eye(T, NAN, UI, 0, 10 * UI),
    "eye window outside": lambda: measure.eye(T, V, UI, 0, 20 * UI),
    "eye zero UI": lambda: measure.eye(T, V, 0, 0, 10 * UI),
    "sampling no data crossings": lambda: measure.sampling_phase(T, FLAT, T, V, UI, 0, 10 * UI, 0),
    "sampling clock lengths": lambda: measure.sampling_phase(T, V, T, V[:-1], UI, 0, 10 * UI, 0),
    "sampling backwards": lambda: measure.sampling_phase(BACKWARDS, V, T, V, UI, 0, 10 * UI, 0),
    "period single bits": lambda: measure.ring_period(T, V, T, V, UI, 0, 10 * UI, 0),
    "period one crossing": lambda: measure.ring_period(T, V, T, V, UI, 0.5 * UI, 1.5 * UI, 0),
    "period clock lengths": lambda: measure.ring_period(T, V, T, V[:-1], UI, 0, 10 * UI, 0),
    "period NaN clock": lambda: measure.ring_period(T, V, T, NAN, UI, 0, 10 * UI, 0),
    "period window outside": lambda: measure.ring_period(T, V, T, V, UI, 0, 20 * UI, 0),
    "period zero UI": lambda: measure.ring_period(T, V, T, V, 0, 0, 10 * UI, 0),
    "pulse one crossing": lambda: measure.narrowest_pulse(T, V, 0, UI, 0.5 * UI, 1.5 * UI),
    "pulse window reversed": lambda: measure.narrowest_pulse(T, V, 0, UI, 5 * UI, 1 * UI),
    "gate pulse polarity": lambda: measure.pulse_widths(T, V, 0, 0, 0, 10 * UI),
    "gate pulse flat": lambda: measure.pulse_widths(T, FLAT, 0, -1, 0, 10 * UI),
    "gate pulse none closed": lambda: measure.pulse_widths(T, V, 0, 1, 9.5 * UI, 10 * UI),
    "gate pulse NaN": lambda: measure.pulse_widths(T, NAN, 0, 1, 0, 10 * UI),
    "delay nothing after": lambda: measure.following_delay(T, V, 0, T, FLAT, 0, 0, 10 * UI),
    "delay lengths": lambda: measure.following_delay(T, V, 0, T, V[:-1], 0, 0, 10 * UI),
    "delay backwards": lambda: measure.following_delay(BACKWARDS, V, 0, T, V, 0, 0, 10 * UI),
    "timing no ck after": lambda: measure.first_bit_timing(T, V, V, FLAT, 0.9, UI, 0, 10 * UI),
    "timing zero UI": lambda: measure.first_bit_timing(T, V, V, V, 0, 0, 0, 10 * UI),
    "timing lengths": lambda: measure.first_bit_timing(T, V, V[:-1], V, 0, UI, 0, 10 * UI),
    "words no edge": lambda: measure.word_capture_times(T, V, 0, 0, 0.4 * UI, 0.3e-9),
    "words NaN": lambda: measure.word_capture_times(T, NAN, 0, 0, 10 * UI, 0.3e-9),
    "words negative setup": lambda: measure.word_capture_times(T, V, 0, 0, 10 * UI, -0.3e-9),
    "words NaN setup": lambda: measure.word_capture_times(T, V, 0, 0, 10 * UI, np.nan),
    "changes no outputs": lambda: measure.word_changes(T, [], V, 0, 0, 10 * UI),
    "changes missing outputs": lambda: measure.word_changes(T, None, V, 0, 0, 10 * UI),
    "changes flat output": lambda: measure.word_changes(T, [V, FLAT], V, 0, 0, 10 * UI),
    "changes clock never falls": lambda: measure.word_changes(T, [V], FLAT, 0, 0, 10 * UI),
    "changes NaN clock": lambda: measure.word_changes(T, [V], NAN, 0, 0, 10 * UI),
    "changes lengths": lambda: measure.word_changes(T, [V[:-1]], V, 0, 0, 10 * UI),
    "changes window outside": lambda: measure.word_changes(T, [V], V, 0, 0, 20 * UI),
    "skew NaN output": lambda: measure.word_skew(T, [NAN], V, 0, 0, 10 * UI),
    "bits no outputs": lambda: measure.sample_bits(T, [], [UI], 0),
    "bits missing outputs": lambda: measure.sample_bits(T, None, [UI], 0),
    "bits no times": lambda: measure.sample_bits(T, [V], [], 0),
    "bits time outside": lambda: measure.sample_bits(T, [V], [11 * UI], 0),
    "bits lengths": lambda: measure.sample_bits(T, [V, V[:-1]], [UI], 0),
    "bits NaN time": lambda: measure.sample_bits(T, [V], [np.nan], 0),
    "compare short": lambda: measure.compare_bits(PATTERN[:126], PATTERN),
    "compare not bits": lambda: measure.compare_bits([2] + PATTERN, PATTERN),
    "compare NaN": lambda: measure.compare_bits([np.nan] + PATTERN, PATTERN),
    "compare reference not bits": lambda: measure.compare_bits(PATTERN, [0, 1, 0.5]),
    "compare empty": lambda: measure.compare_bits([], []),
    "compare missing": lambda: measure.compare_bits(None, PATTERN),
    "energy empty": lambda: measure.energy_per_bit(T, {}, 1.8, 625e6, 0, 10 * UI),
    "energy not a dict": lambda: measure.energy_per_bit(T, [V], 1.8, 625e6, 0, 10 * UI),
    "energy NaN": lambda: measure.energy_per_bit(T, {"rx_la": NAN}, 1.8, 625e6, 0, 10 * UI),
    "energy zero rate": lambda: measure.energy_per_bit(T, {"rx_la": V}, 1.8, 0, 0, 10 * UI),
    "energy total name": lambda: measure.energy_per_bit(T, {"total": V}, 1.8, 625e6, 0, 10 * UI),
    "mean window outside": lambda: measure.mean_value(T, V, -UI, 5 * UI),
    "mean empty window": lambda: measure.mean_value(T, V, 5 * UI, 5 * UI),
    "mean backwards": lambda: measure.mean_value(BACKWARDS, V, 0, 5 * UI),
    "peak NaN": lambda: measure.peak_to_peak(T, NAN, 0, 10 * UI),
    "peak one sample": lambda: measure.peak_to_peak([0.0], [1.0], 0, 1),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_fails(case):
    with pytest.raises(ValueError):
        GARBLED[case]()
