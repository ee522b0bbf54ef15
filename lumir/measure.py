from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Eye:
    width_ui: float
    height: float
    centre: float


# INPUT CHECKS

def _number(value, name, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number") from error
    if not np.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{name} must be a finite{' positive' if positive else ''} number, not {value}")
    return value


def _array(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return values


def _trace(t, v):
    t = _array(t, "time")
    v = _array(v, "waveform")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples and the waveform {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    return t, v


def _window(t, start, stop):
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside the data ({t[0]:g} to {t[-1]:g} s)")
    return start, stop


def _bits(values, name):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty list of bits")
    if values.dtype.kind not in "biuf" or not np.all(np.isin(values, (0, 1))):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return values.astype(int)


def _clipped(t, v, start, stop):
    """Samples inside the window with the waveform interpolated at both ends."""
    t, v = _trace(t, v)
    start, stop = _window(t, start, stop)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return times, np.interp(times, t, v)


def _crossings_in(t, v, level, direction, start, stop, need):
    t, v = _trace(t, v)
    start, stop = _window(t, start, stop)
    found = crossings(t, v, level, direction)
    found = found[(found >= start) & (found <= stop)]
    if found.size < need:
        raise ValueError(f"{found.size} crossings of {level:g} V in the window, at least {need} needed")
    return found


# CROSSINGS

def crossings(t, v, level=0.0, direction=0):
    """Times where v crosses level, linearly interpolated, +1 rising, -1 falling, 0 both."""
    t, v = _trace(t, v)
    level = _number(level, "level")
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction must be -1, 0 or 1, not {direction}")

    # samples lying exactly on the level are skipped, so a touch is not a crossing
    offset = v - level
    side = np.flatnonzero(offset)
    before, after = side[:-1], side[1:]
    change = np.sign(offset[after]) - np.sign(offset[before])
    keep = change != 0 if direction == 0 else change == 2 * direction
    before, after = before[keep], after[keep]

    # a run of samples on the level crosses at its middle
    adjacent = after == before + 1
    fraction = offset[before] / (offset[before] - offset[after])
    interpolated = t[before] + fraction * (t[after] - t[before])
    on_level = 0.5 * (t[before + 1] + t[after - 1])
    return np.where(adjacent, interpolated, on_level)


# EYE AND TIMING

def eye(t, v, ui, start, stop):
    """Eye of a differential waveform folded on its own crossings."""
    ui = _number(ui, "ui", positive=True)
    found = _crossings_in(t, v, 0.0, 0, start, stop, need=1)
    t, v = _trace(t, v)
    start, stop = _window(t, start, stop)

    angle = 2 * np.pi * np.mod(found, ui) / ui
    phase = np.mod(np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * ui, ui)
    spread = np.mod(found - phase + ui / 2, ui) - ui / 2
    width_ui = 1.0 - (spread.max() - spread.min()) / ui

    centre = np.mod(phase + ui / 2, ui)
    first = np.ceil((start - centre) / ui)
    last = np.floor((stop - centre) / ui)
    samples = np.interp(centre + ui * np.arange(first, last + 1), t, v)
    high, low = samples[samples > 0], samples[samples < 0]
    if high.size == 0 or low.size == 0:
        raise ValueError("the eye centre has samples on one side of zero only")
    return Eye(width_ui=width_ui, height=high.min() - low.max(), centre=centre)


def sampling_phase(t_data, v_data, t_ck, v_ck, ui, start, stop, ck_level):
    """Delay from each data crossing to the next rising ck crossing, in UI."""
    ui = _number(ui, "ui", positive=True)
    data = _crossings_in(t_data, v_data, 0.0, 0, start, stop, need=1)
    rising = crossings(t_ck, v_ck, ck_level, +1)

    following = np.searchsorted(rising, data, side="right")
    if np.any(following == rising.size):
        raise ValueError("a data crossing in the window has no rising ck crossing after it")
    return (rising[following] - data) / ui


def ring_period(t_data, v_data, t_ck, v_ck, ui, start, stop, ck_level):
    """Median spacing of rising ck crossings that lie between the same two data crossings, in UI.

    The first rise after a data crossing samples the first bit of its run, and each later rise
    before the next crossing follows one free cycle of the ring. Spacings across a data crossing
    carry the release and are left out.
    """
    ui = _number(ui, "ui", positive=True)
    data = _crossings_in(t_data, v_data, 0.0, 0, start, stop, need=2)
    rising = crossings(t_ck, v_ck, ck_level, +1)

    # run k lies between data crossings k-1 and k
    run = np.searchsorted(data, rising, side="right")
    closed = (run > 0) & (run < data.size)
    rising, run = rising[closed], run[closed]
    same = run[1:] == run[:-1]
    if not np.any(same):
        raise ValueError("no run of equal bits in the window holds two rising ck crossings")
    return float(np.median(np.diff(rising)[same]) / ui)


def following_delay(t_from, v_from, level_from, t_to, v_to, level_to, start, stop, direction=0):
    """Delay from each crossing of the first waveform in the window to the next crossing of the second."""
    found = _crossings_in(t_from, v_from, level_from, 0, start, stop, need=1)
    later = crossings(t_to, v_to, level_to, direction)
    following = np.searchsorted(later, found, side="right")
    if np.any(following == later.size):
        raise ValueError("a crossing in the window has no crossing of the second waveform after it")
    return later[following] - found


def first_bit_timing(t, mid, smp, ck, ck_level, ui, start, stop):
    """Data delay and gating latency of the first bit after each mid-tap crossing in the window.

    Each mid-tap crossing is followed to the next sampler-input crossing and from there to the next
    rising ck. The data delay is mid tap to sampler input, and the latency is mid tap to ck less UI/2.
    """
    ui = _number(ui, "ui", positive=True)
    data = following_delay(t, mid, 0.0, t, smp, 0.0, start, stop)
    found = _crossings_in(t, mid, 0.0, 0, start, stop, need=1)
    rising = crossings(t, ck, ck_level, +1)
    following = np.searchsorted(rising, found + data, side="right")
    if np.any(following == rising.size):
        raise ValueError("a sampler-input crossing in the window has no rising ck after it")
    return data, rising[following] - found - ui / 2


def pulse_widths(t, v, level, polarity, start, stop):
    """Widths of the pulses that start in the window, high pulses for polarity +1 and low ones for -1."""
    if polarity not in (-1, 1):
        raise ValueError(f"polarity must be -1 or 1, not {polarity}")
    leading = _crossings_in(t, v, level, polarity, start, stop, need=1)
    trailing = crossings(t, v, level, -polarity)
    following = np.searchsorted(trailing, leading, side="right")

    # a pulse still open at the end of the data has no width
    closed = following < trailing.size
    if not np.any(closed):
        raise ValueError("no pulse in the window ends within the data")
    return trailing[following[closed]] - leading[closed]


def narrowest_pulse(t, v, level, ui, start, stop):
    """Shortest time between successive crossings, in UI, and the crossing that starts it."""
    ui = _number(ui, "ui", positive=True)
    found = _crossings_in(t, v, level, 0, start, stop, need=2)
    widths = np.diff(found)
    index = int(np.argmin(widths))
    return widths[index] / ui, found[index]


# WORDS AND BITS

def word_capture_times(t, clk, level, start, stop, setup):
    """Each rising clk crossing in the window less the setup time of the flop that captures the word."""
    setup = _number(setup, "setup time")
    if setup < 0:
        raise ValueError(f"setup time must not be negative, not {setup:g} s")
    rising = _crossings_in(t, clk, level, +1, start, stop, need=1)
    return rising - setup


def word_changes(t, q_list, clk, level, start, stop):
    """Every change of every q in the window less the nearest clk fall, signed, in time order."""
    if q_list is None or len(q_list) == 0:
        raise ValueError("no outputs to time")
    falling = crossings(t, clk, level, -1)
    if falling.size == 0:
        raise ValueError("the clock never falls")

    offsets = []
    for q in q_list:
        changes = _crossings_in(t, q, level, 0, start, stop, need=1)
        index = np.searchsorted(falling, changes)
        before = falling[np.clip(index - 1, 0, falling.size - 1)]
        after = falling[np.clip(index, 0, falling.size - 1)]
        nearest = np.where(np.abs(changes - before) <= np.abs(after - changes), before, after)
        offsets.append(np.column_stack((changes, changes - nearest)))
    ordered = np.concatenate(offsets)
    return ordered[np.argsort(ordered[:, 0]), 1]


def word_skew(t, q_list, clk, level, start, stop):
    """Largest magnitude of a change of any q in the window against the nearest clk fall."""
    return float(np.max(np.abs(word_changes(t, q_list, clk, level, start, stop))))


def sample_bits(t, q_list, times, level):
    """Bits of q_list at each time, q0 first, as one flat list."""
    times = _array(times, "sample times")
    level = _number(level, "level")
    if q_list is None or len(q_list) == 0:
        raise ValueError("no outputs to sample")

    columns = []
    for q in q_list:
        t_q, v_q = _trace(t, q)
        if times.min() < t_q[0] or times.max() > t_q[-1]:
            raise ValueError("sample times fall outside the data")
        columns.append(np.interp(times, t_q, v_q) > level)
    return [int(bit) for bit in np.column_stack(columns).ravel()]


def compare_bits(received, reference):
    """Errors against the best cyclic offset of one reference period."""
    received = _bits(received, "received bits")
    reference = _bits(reference, "reference bits")
    period = reference.size
    if received.size < period:
        raise ValueError(f"{received.size} received bits cannot be aligned to a {period}-bit period")

    # received bit i is compared with reference bit (i + offset) mod period
    index = (np.arange(period)[:, None] + np.arange(received.size)[None, :]) % period
    errors = np.count_nonzero(reference[index] != received[None, :], axis=1)
    offset = int(np.argmin(errors))
    return int(errors[offset]), int(received.size), offset


# LEVELS AND ENERGY

def mean_value(t, v, start, stop):
    """Time-weighted mean over the window."""
    times, values = _clipped(t, v, start, stop)
    area = np.sum(np.diff(times) * 0.5 * (values[1:] + values[:-1]))
    return float(area / (times[-1] - times[0]))


def peak_to_peak(t, v, start, stop):
    """Greatest minus least value over the window."""
    _, values = _clipped(t, v, start, stop)
    return float(values.max() - values.min())


def energy_per_bit(t, currents, vdd, bit_rate, start, stop):
    """Energy per bit in pJ for each block's supply current, with the total."""
    vdd = _number(vdd, "vdd", positive=True)
    bit_rate = _number(bit_rate, "bit rate", positive=True)
    if not isinstance(currents, dict) or not currents:
        raise ValueError("currents must be a non-empty dict of block name to current")
    if "total" in currents:
        raise ValueError("'total' is reserved for the sum")

    energy = {name: vdd * mean_value(t, current, start, stop) / bit_rate * 1e12
              for name, current in currents.items()}
    energy["total"] = sum(energy.values())
    return energy
