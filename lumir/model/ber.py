"""Per-bit timing and voltage margins, and the estimated bit error rate that they give."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.special import log_ndtr

from lumir.model import link

UI = link.UI
Q_TARGET = 7.03                   # 1e-12
LOG10_FLOOR = -40.0
# A ck pulse too short to decide leaves the previous bit in its place, one error. A slip of the
# 1:4 demux reads the rest of its word from the wrong bits, counted as the whole word wherever the
# lost bit falls in it, and moves every later word until the logic above the slice realigns them.
STALE_BITS = 1
SLIP_BITS = 4


@dataclass(frozen=True)
class Jitter:
    """What the estimate assumes on the data and the ring."""
    dj_ui: float = 0.10           # peak to peak, on both edges of a bit
    rj_ui: float = 0.015          # rms, each edge
    ring_rj_ui: float = 0.003     # rms of the ring over a run of seven bits
    sj_ui: float = 0.20           # peak to peak
    sj_ratio: float = 200.0       # bit rate over SJ frequency
    data_ppm: float = 200.0       # data rate offset, either way

    def describe(self):
        return (f"DJ {self.dj_ui:g} UIpp on both edges, RJ {self.rj_ui:g} UIrms an edge, ring RJ "
                f"{self.ring_rj_ui:g} UIrms over 7 bits, SJ {self.sj_ui:g} UIpp at fB/{self.sj_ratio:g}, "
                f"data offset +/-{self.data_ppm:g} ppm")


SPECIFICATION = Jitter()


@dataclass
class Margins:
    """Every bit of the pattern: where it sits in its run, its margins and its error probability."""
    run: np.ndarray               # bits in the bit's run
    position: np.ndarray          # 0 for the first bit after the edge
    left_ui: np.ndarray           # from the left crossing, after deterministic terms
    right_ui: np.ndarray          # to the right crossing, after deterministic terms
    left_sigma_ui: np.ndarray
    right_sigma_ui: np.ndarray
    volts: np.ndarray             # sampled signal on the bit's own side of the threshold
    volts_sigma: float
    log10_error: np.ndarray
    gap_ui: np.ndarray            # the run's release gap beyond least_gap, after deterministic terms
    gap_sigma_ui: np.ndarray
    log10_lost: np.ndarray        # log10 of the bit errors of the run's lost clock, on its last bit
    log10_slip: np.ndarray = None  # log10 of the probability that the run's last clock slips the demux

    @property
    def timing_ui(self):
        return np.minimum(self.left_ui, self.right_ui)


def _log10_tail(q):
    return log_ndtr(-np.asarray(q, dtype=float)) / np.log(10)


def _log10_sum(values, axis=None):
    values = np.asarray(values, dtype=float)
    top = np.max(values, axis=axis, keepdims=True)
    total = top + np.log10(np.sum(10 ** (values - top), axis=axis, keepdims=True))
    return np.squeeze(total, axis=axis) if axis is not None else float(total.ravel()[0])


def sinusoidal_ui(jitter, span_bits):
    """Largest movement of SJ between two edges span_bits apart, in UI."""
    return jitter.sj_ui * np.abs(np.sin(np.pi * np.asarray(span_bits) / jitter.sj_ratio))


def margins(p, time, smp, runs, jitter=SPECIFICATION):
    """Margins of every bit of the pattern from its own crossings and its sampling edge."""
    noise = float(np.hypot(p.sampler_noise_v, p.frontend_noise_v))
    cycle = jitter.ring_rj_ui / np.sqrt(7)
    period = time[-1] + (time[1] - time[0])

    if not (math.isfinite(p.least_gap) and p.least_gap > 0):
        raise link.LinkError(f"a least release gap of {p.least_gap} s is not a gap")
    slip_gap = p.least_gap if p.slip_gap is None else p.slip_gap
    if not (math.isfinite(slip_gap) and slip_gap <= p.least_gap):
        raise link.LinkError(f"a slip gap of {slip_gap} s must be a number no larger than the least gap")

    run, position, start, stop, sign, sample, broken, gap, moved = [], [], [], [], [], [], [], [], []
    for item in runs:
        if not math.isfinite(item.gap):
            raise link.LinkError(f"the run at {item.start * 1e9:.3f} ns has no release gap")
        failed = item.lost or len(item.samples) != item.bits
        for k in range(item.bits):
            run.append(item.bits)
            position.append(k)
            start.append(item.start)
            stop.append(item.stop)
            sign.append(item.sign)
            sample.append(np.nan if failed else item.samples[k])
            broken.append(failed)
            gap.append(item.gap)
            moved.append(len(item.samples) != item.bits or item.gap < slip_gap)
    run, position, sign = np.array(run), np.array(position), np.array(sign)
    start, stop, sample, broken = np.array(start), np.array(stop), np.array(sample), np.array(broken)
    gap, moved = np.array(gap), np.array(moved)

    ring = cycle * np.sqrt(position + 1)
    left = (sample - start) / UI
    right = (stop - sample) / UI - jitter.dj_ui - sinusoidal_ui(jitter, run)
    right_sigma = np.sqrt(2 * jitter.rj_ui ** 2 + ring ** 2)
    volts = sign * (np.interp(np.nan_to_num(sample) % period, time, smp, period=period) - p.sampler_offset_v)
    terms = np.stack((_log10_tail(left / ring), _log10_tail(right / right_sigma), _log10_tail(volts / noise)))
    error = np.minimum(_log10_sum(np.nan_to_num(terms, nan=0.0), axis=0), np.log10(0.5))
    error = np.where(broken, np.log10(0.5), error)
    left = np.where(broken, -np.inf, left)
    right = np.where(broken, -np.inf, right)
    volts = np.where(broken, -np.inf, volts)

    # The release that clocks a run's last bit is timed from the run's left crossing and the
    # next gate pulse from its right one, so the gap takes the right margin's jitter over the
    # whole run. A run already broken counts every bit at one half and adds no tail. A gap short
    # of least_gap costs a stale bit, and short of slip_gap the demux's word as well.
    terms = jitter.dj_ui + sinusoidal_ui(jitter, run)
    gap_ui = (gap - p.least_gap) / UI - terms
    slip_ui = (gap - slip_gap) / UI - terms
    gap_sigma = np.sqrt(2 * jitter.rj_ui ** 2 + (cycle * np.sqrt(run)) ** 2)
    end = position == run - 1
    last = end & ~broken
    stale = np.where(last, _log10_tail(gap_ui / gap_sigma), -np.inf)
    slip = np.where(last, _log10_tail(slip_ui / gap_sigma), -np.inf)
    # every slip is also short of least_gap, so its stale bit is already counted once
    lost = np.full(run.size, -np.inf)
    lost[last] = _log10_sum(np.stack((np.log10(STALE_BITS) + stale[last],
                                      np.log10(SLIP_BITS - STALE_BITS) + slip[last])), axis=0)
    # a run that slips without jitter slips for sure, and its bits already count at one half
    slip = np.where(end & broken & moved, 0.0, slip)
    gap_ui = np.where(broken, -np.inf, gap_ui)
    return Margins(run, position, left, right, ring, right_sigma, volts, noise, error, gap_ui, gap_sigma, lost,
                   slip)


def _ring_period(ring_error_pct, data_ppm):
    """Ring period in seconds against a data stream whose rate is off by data_ppm."""
    return UI * (1 + data_ppm * 1e-6) / (1 + ring_error_pct / 100)


def offsets(p, bits, ctle_code, ring_error_pct=0.0, offset_v=0.0, jitter=SPECIFICATION, phase_shift=0.0,
            waves=None, crossings=None):
    """(log10 BER, margins) of the pattern at each data offset, -data_ppm first."""
    time, mid, smp = waves or link.waveforms(p, bits, ctle_code, offset_v)
    crossings = crossings or link.edge_crossings(time, mid, smp)
    found = []
    for ppm in (-jitter.data_ppm, jitter.data_ppm):
        runs = link.sampling_edges(p, time, mid, smp, _ring_period(ring_error_pct, ppm), phase_shift,
                                   crossings)
        each = margins(p, time, smp, runs, jitter)
        found.append((log10_rate(each), each))
    return found


def estimate(p, bits, ctle_code, ring_error_pct=0.0, offset_v=0.0, jitter=SPECIFICATION, phase_shift=0.0,
             waves=None, crossings=None):
    """log10 BER of the pattern, the worst of both data offsets, with the per-bit margins of that case.

    waves can carry the link's waveforms for this pattern, code and offset, and crossings their
    link.edge_crossings, to save computing them again.
    """
    worst = None
    for rate, found in offsets(p, bits, ctle_code, ring_error_pct, offset_v, jitter, phase_shift, waves, crossings):
        if worst is None or rate > worst[0]:
            worst = (rate, found)
    return worst


def log10_rate(found):
    """Bit errors over the bits of the pattern, lost clocks included, within the floor and one half."""
    if found.run.size == 0:
        raise ValueError("no bits to take a rate from")
    errors = _log10_sum(np.concatenate((found.log10_error, found.log10_lost)))
    return float(min(max(errors - np.log10(found.run.size), LOG10_FLOOR), np.log10(0.5)))


def log10_lost_rate(found):
    """The lost clocks' part of the rate alone, no floor."""
    if found.run.size == 0:
        raise ValueError("no bits to take a rate from")
    if not np.isfinite(found.log10_lost).any():
        return -math.inf
    return float(_log10_sum(found.log10_lost) - np.log10(found.run.size))


def log10_slip_rate(found):
    """Slips of the demux over the bits of the pattern, within the floor and one half."""
    if found.run.size == 0:
        raise ValueError("no bits to take a rate from")
    if found.log10_slip is None:
        raise ValueError("the margins carry no slip tails")
    if not np.isfinite(found.log10_slip).any():
        return LOG10_FLOOR
    slips = _log10_sum(found.log10_slip) - np.log10(found.run.size)
    return float(min(max(slips, LOG10_FLOOR), np.log10(0.5)))


def worst_margin(found):
    """The bit with the least timing margin, as (margin in UI, run length, position)."""
    if found.run.size == 0:
        raise ValueError("no bits to take a margin from")
    index = int(np.argmin(found.timing_ui))
    return float(found.timing_ui[index]), int(found.run[index]), int(found.position[index])


def worst_gap(found):
    """The run with the least release gap beyond least_gap, as (margin in UI, run length)."""
    ends = np.flatnonzero(found.position == found.run - 1)
    if ends.size == 0:
        raise ValueError("no runs to take a gap margin from")
    index = ends[int(np.argmin(found.gap_ui[ends]))]
    return float(found.gap_ui[index]), int(found.run[index])


def bathtub(p, bits, ctle_code, shifts_ui, ring_error_pct=0.0, offset_v=0.0, jitter=SPECIFICATION):
    """log10 BER against a shift of every sampling edge, with the mean first-bit phase it gives."""
    base = np.mean(link.phases(p, bits, ctle_code, offset_v=offset_v))
    rates = [estimate(p, bits, ctle_code, ring_error_pct, offset_v, jitter, shift * UI)[0]
             for shift in shifts_ui]
    return base + np.asarray(shifts_ui), np.asarray(rates)


def bathtub_centre(phases, rates, target=-12.0):
    """Middle of the phases whose estimate is at or below target, or None where none is."""
    inside = np.asarray(phases)[np.asarray(rates) <= target]
    return None if inside.size == 0 else float(0.5 * (inside.min() + inside.max()))


def jitter_tolerance(p, bits, ctle_code, ratios, ring_error_pct=0.0, target=-12.0, top_ui=20.0,
                     phase_shift=0.0):
    """Largest SJ (UIpp) at each bit rate over SJ frequency that keeps the estimate at or below target."""
    tolerated = []
    for ratio in ratios:
        def rate(amplitude):
            trial = Jitter(sj_ui=amplitude, sj_ratio=ratio)
            return estimate(p, bits, ctle_code, ring_error_pct, 0.0, trial, phase_shift)[0]
        if rate(0.0) > target:
            tolerated.append(0.0)
            continue
        low, high = 0.0, top_ui
        if rate(high) <= target:
            tolerated.append(high)
            continue
        for _ in range(16):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if rate(middle) <= target else (low, middle)
        tolerated.append(low)
    return np.asarray(tolerated)
