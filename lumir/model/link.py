"""Bit-by-bit link: waveforms in periodic steady state, the gated ring's sampling edges, eye and phase."""

import bisect
import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from lumir import channel, measure, transmitter

UI = 1.6e-9
SAMPLES = 64                      # per UI
SOURCE_LEVEL = 0.8                # V, differential open-circuit level of a bit behind 100 ohm
CHANNELS = {"long": "ch_long", "short": "ch_short"}


class LinkError(ValueError):
    pass


@dataclass
class LinkParameters:
    """Everything the link model takes from the block runs at one corner."""
    corner: str
    channel: str
    coupling_gain: float          # pad over open-circuit source, mid band
    coupling_hz: float            # board capacitors against the source and termination
    pad_pole_hz: float
    ctle: list                    # per code: gain, zeros (Hz), poles (Hz)
    ctle_dc_gain: list            # per code, at the bottom of the sweep
    loop_shelf: float             # LA gain at DC over its mid-band gain, with the offset loop closed
    loop_hz: float                # pole of the offset loop's shelf
    la1_gain: float
    la1_pole_hz: float
    la1_level: float              # V, differential saturation of the mid tap
    la23_gain: float
    la23_poles_hz: list
    la3_level: float              # V, differential saturation at the sampler input
    t_data: float                 # s, mid tap to sampler input, measured
    t_slicer_rise: float          # s, mid tap to d, for a rising mid tap
    t_slicer_fall: float
    t_gate_rise: float            # s, d to gate_n falling, for a rising mid tap
    t_gate_fall: float
    pulse: float                  # s, gate_n low time
    release_since: list           # s, how long x1 had been low when a pulse found it low
    release_delay: list           # s, gate_n falling to x1 falling for each of those
    t_hold: float                 # s, gate_n rising to x1 falling when gate_n holds the release
    low_fraction: float           # x1 low time over the ring period, free running
    t_ck: float                   # s, x1 falling to ck rising
    least_gap: float              # s, least release to next gate_n falling that still decides a bit
    ring_hz: float                # ring at the code of the gating run
    free_period: float            # s, the same ring free-running in the gating run, loaded as in the lane
    sampler_noise_v: float
    sampler_offset_v: float
    frontend_noise_v: float       # at the LA output, small signal
    notes: dict = field(default_factory=dict)
    slip_gap: float = None        # s, least release gap that keeps the demux's count, least_gap where None

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        return cls(**json.loads(Path(path).read_text()))


# WAVEFORMS

def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.all(np.isin(bits, (0, 1))):
        raise LinkError("a pattern is a list of two or more bits, each 0 or 1")
    if bits.min() == bits.max():
        raise LinkError("a pattern of one level has no crossings")
    return bits.astype(int)


def _rational(entry, f):
    s = 1j * f
    value = np.full(f.shape, entry["gain"], dtype=complex)
    for zero in entry["zeros"]:
        value *= 1 + s / zero
    for pole in entry["poles"]:
        value /= 1 + s / pole
    return value


def _filter(wave, response):
    return np.fft.irfft(np.fft.rfft(wave) * response, wave.size)


def waveforms(p, bits, ctle_code, offset_v=0.0):
    """One period of time, mid tap and sampler input for a repeated pattern, in volts."""
    bits = _bits(bits)
    if not 0 <= ctle_code < len(p.ctle):
        raise LinkError(f"CTLE code {ctle_code} is outside 0..{len(p.ctle) - 1}")
    count = bits.size * SAMPLES
    dt = UI / SAMPLES
    f = np.fft.rfftfreq(count, dt)

    # transmitter: Fourier series of NRZ with linear edges
    levels = np.where(bits == 1, SOURCE_LEVEL, -SOURCE_LEVEL)
    spectrum = np.fft.fft(levels)[np.arange(f.size) % bits.size]
    pulse = UI * np.sinc(f * UI) * np.exp(-1j * np.pi * f * UI)
    edge = np.sinc(f * transmitter.EDGE) * np.exp(-1j * np.pi * f * transmitter.EDGE)
    source = spectrum * pulse * edge / (bits.size * UI)

    # channel, board, pads, CTLE, offset loop and the first stage's pole
    length = channel.length_for(channel.LOSS_DB[CHANNELS[p.channel]])
    s21 = channel.s_params(np.maximum(f, 1.0), length)[:, 1, 0]
    s = 1j * f
    board = p.coupling_gain * s / (s + p.coupling_hz) / (1 + s / p.pad_pole_hz)
    loop = (s + p.loop_shelf * p.loop_hz) / (s + p.loop_hz)
    first = _rational(p.ctle[ctle_code], f) * loop / (1 + s / p.la1_pole_hz)
    x = np.fft.irfft(source * s21 * board * first * count, count)
    x = x + offset_v * p.ctle_dc_gain[ctle_code]
    mid = p.la1_level * np.tanh(p.la1_gain * x / p.la1_level)

    # stages 2 and 3
    rest = np.ones(f.size, dtype=complex)
    for pole in p.la23_poles_hz:
        rest /= 1 + s / pole
    out = p.la3_level * np.tanh(p.la23_gain * _filter(mid, rest) / p.la3_level)

    # The poles and limiters do not give the transistors' data delay, so the output is moved
    # to the measured mid-tap-to-sampler delay.
    time = np.arange(count) * dt
    shift = p.t_data - _delay(time, mid, out)
    smp = _filter(out, np.exp(-2j * np.pi * f * shift))
    return time, mid, smp


def _periodic_crossings(time, wave):
    """Crossings of zero over one period, each with its direction, with the wrap included."""
    period = time[-1] + (time[1] - time[0])
    extended_t = np.concatenate((time, [period]))
    extended_v = np.concatenate((wave, wave[:1]))
    rising = measure.crossings(extended_t, extended_v, 0.0, +1)
    falling = measure.crossings(extended_t, extended_v, 0.0, -1)
    times = np.concatenate((rising, falling)) % period
    directions = np.concatenate((np.ones(rising.size), -np.ones(falling.size)))
    order = np.argsort(times)
    return times[order], directions[order], period


def _follow(first, first_dir, second, second_dir, period):
    """For each crossing of the first wave, the next crossing of the second in the same direction."""
    lag = (second[None, :] - first[:, None]) % period
    lag = np.where(second_dir[None, :] == first_dir[:, None], lag, np.inf)
    index = np.argmin(lag, axis=1)
    if np.any(~np.isfinite(lag[np.arange(first.size), index])):
        raise LinkError("an edge has no edge of the same direction after it")
    if np.unique(index).size != index.size:
        raise LinkError("two edges of the first wave map to one of the second")
    return first + lag[np.arange(first.size), index]


def _delay(time, mid, out):
    mid_t, _, out_t, _ = edge_crossings(time, mid, out, "LA output")
    return float(np.median(out_t - mid_t))


# SAMPLING EDGES

@dataclass
class Run:
    """One run of equal bits at the sampler input, its crossings and its sampling edges."""
    start: float                  # left crossing at the sampler input
    stop: float                   # right crossing
    bits: int
    sign: int                     # +1 for ones
    samples: list                 # ck rising edges inside the run
    lost: bool                    # a release too close to the next pulse, so no clock
    gap: float                    # last release to the next gate_n falling


def edge_crossings(time, mid, later, name="sampler input"):
    """Crossings of the mid tap with their directions, the crossing of a later wave that follows
    each, and the period, as sampling_edges takes them for the sampler input."""
    mid_t, mid_dir, period = _periodic_crossings(time, mid)
    later_t, later_dir, _ = _periodic_crossings(time, later)
    if mid_t.size != later_t.size or mid_t.size < 2:
        raise LinkError(f"the mid tap and the {name} cross a different number of times")
    return mid_t, mid_dir, _follow(mid_t, mid_dir, later_t, later_dir, period), period


def _interp(x, xp, fp):
    """np.interp of one number inside a rising table, as numpy computes it, on Python floats."""
    if math.isnan(x):
        return x
    j = bisect.bisect_right(xp, x) - 1
    if j < 0:
        return fp[0]
    if j >= len(xp) - 1 or xp[j] == x:
        return fp[min(j, len(xp) - 1)]
    slope = (fp[j + 1] - fp[j]) / (xp[j + 1] - xp[j])
    value = slope * (x - xp[j]) + fp[j]
    if math.isnan(value):
        value = slope * (x - xp[j + 1]) + fp[j + 1]
        if math.isnan(value) and fp[j] == fp[j + 1]:
            value = fp[j]
    return value


def sampling_edges(p, time, mid, smp, ring_period, phase_shift=0.0, crossings=None):
    """Runs of the pattern with the gated ring's ck edges, over the second of three periods.

    crossings can carry edge_crossings(time, mid, smp), which many ring periods share.
    """
    mid_t, mid_dir, smp_t, period = crossings or edge_crossings(time, mid, smp)

    # three periods of gate pulses
    repeats = 3
    count = mid_t.size
    edges = np.concatenate([mid_t + k * period for k in range(repeats)])
    crossings = np.concatenate([smp_t + k * period for k in range(repeats)])
    directions = np.tile(mid_dir, repeats)
    slicer = np.where(directions > 0, p.t_slicer_rise + p.t_gate_rise, p.t_slicer_fall + p.t_gate_fall)
    gate_fall = edges + slicer
    gate_rise = gate_fall + p.pulse
    since_table = np.asarray(p.release_since, dtype=float)
    if since_table.size == 0 or since_table.size != len(p.release_delay) or np.any(np.diff(since_table) <= 0):
        raise LinkError("the release table needs one delay for each time, in rising order of time")
    if not 0 < p.low_fraction < 1:
        raise LinkError(f"a low fraction of {p.low_fraction} is outside 0..1")
    if not 0.9 < p.free_period * p.ring_hz < 1.1:
        raise LinkError(f"a free-running period of {p.free_period * 1e12:.1f} ps does not belong to "
                        f"a {p.ring_hz / 1e6:.1f} MHz ring")

    # The ring as loaded in the lane runs about 0.35% slower than rx_osc alone, whose runs
    # give ring_hz and the trained code, so every period keeps its ratio to the loaded one.
    scale = ring_period * p.ring_hz
    ring_period = scale * p.free_period
    low = p.low_fraction * ring_period

    # The loop runs on Python floats, with the same arithmetic as on numpy's.
    since_table = [float(v) for v in p.release_since]
    delay_table = [float(v) for v in p.release_delay]

    def forced(fall, since):
        return fall + scale * _interp(since / scale, since_table, delay_table)

    gate_fall, gate_rise = gate_fall.tolist(), gate_rise.tolist()
    crossings, directions = crossings.tolist(), directions.tolist()
    scale, ring_period, low = float(scale), float(ring_period), float(low)
    runs = []
    release = None
    for index in range(len(gate_fall)):
        falls = []
        held = gate_rise[index] + p.t_hold
        if release is None:
            new = max(forced(gate_fall[index], low), held)
        else:
            # the ring's own falls before the gate
            cycles = math.floor((gate_fall[index] - release) / ring_period)
            falls = [release + k * ring_period for k in range(max(cycles, 0) + 1)]
            last = falls[-1]
            since = gate_fall[index] - last
            if since < low:
                new = max(forced(gate_fall[index], since), held)
            else:
                new = max(last + ring_period, held)
            lost = since < p.least_gap
            if count <= index <= 2 * count:
                previous = index - 1
                runs.append(Run(start=crossings[previous], stop=crossings[index],
                                bits=int(round((crossings[index] - crossings[previous]) / UI)),
                                sign=int(directions[previous]),
                                samples=[fall + p.t_ck + phase_shift for fall in falls], lost=lost,
                                gap=since))
        release = new
    return runs[:count]


def phases(p, bits, ctle_code, ring_hz=None, offset_v=0.0):
    """Sampling phase of the first bit after every edge, in UI from its crossing at the sampler input."""
    time, mid, smp = waveforms(p, bits, ctle_code, offset_v)
    runs = sampling_edges(p, time, mid, smp, 1 / (ring_hz or p.ring_hz))
    return [(run.samples[0] - run.start) / UI for run in runs if run.samples]


def eye(p, bits, ctle_code, offset_v=0.0):
    """Eye width (UI) and height (V) at the sampler input, no noise, folded as the lane folds its own."""
    time, _, smp = waveforms(p, bits, ctle_code, offset_v)
    period = time[-1] + (time[1] - time[0])
    tiled_t = np.concatenate([time + k * period for k in range(3)])
    tiled_v = np.tile(smp, 3)
    found = measure.eye(tiled_t, tiled_v, UI, period, 2 * period)
    return found.width_ui, found.height
