"""Poles, zeros and corners fitted to the block runs' AC responses."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares


class FitError(ValueError):
    pass


@dataclass
class Rational:
    """H(s) = gain (1 + s/z1)...(1 + s/zm) / ((1 + s/p1)...(1 + s/pn)), real zeros and poles in Hz."""
    gain: float
    zeros: list
    poles: list
    rms_db: float = 0.0           # fit error over the fitted band

    def __call__(self, f):
        s = 1j * np.asarray(f, dtype=float)
        value = np.full(s.shape, self.gain, dtype=complex)
        for zero in self.zeros:
            value = value * (1 + s / zero)
        for pole in self.poles:
            value = value / (1 + s / pole)
        return value


def _response(f, response):
    f = np.asarray(f, dtype=float)
    h = np.asarray(response)
    if h.ndim == 2 and h.shape[1] == 2:
        h = h[:, 0] + 1j * h[:, 1]
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.size != h.size or f.size < 4:
        raise FitError("a response needs one complex value at each of four frequencies or more")
    if not np.all(np.isfinite(h)) or np.any(h == 0) or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise FitError("a response holds zero, NaN or a frequency at or below zero")
    return f, h


def _unwrap(phase):
    """np.unwrap of each row of phases in radians, with its default discontinuity and period."""
    step = phase[:, 1:] - phase[:, :-1]
    wrapped = np.mod(step + np.pi, 2 * np.pi) - np.pi
    wrapped[(wrapped == -np.pi) & (step > 0)] = np.pi
    correction = wrapped - step
    correction[np.abs(step) < np.pi] = 0
    out = phase.copy()
    out[:, 1:] = phase[:, 1:] + correction.cumsum(axis=1)
    return out


def rational(f, response, zeros, poles, band=(1e6, 5e9), starts=None):
    """Least-squares fit of gain, zeros and poles to a measured response, on log magnitude and phase."""
    f, h = _response(f, response)
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < zeros + poles + 2:
        raise FitError("too few points in the fitted band")
    f, h = f[inside], h[inside]
    target = np.log(h)
    target_phase = np.unwrap(np.angle(h))

    def model(x):
        return Rational(float(np.exp(x[0])), list(np.exp(x[1:1 + zeros])), list(np.exp(x[1 + zeros:])))

    # The residual is Rational.__call__ and np.unwrap written out, with the same arithmetic in the
    # same order, for several parameter vectors at once. The fits take some 200,000 residuals at a
    # corner, most of them for the forward differences of the Jacobian, which are taken here all
    # in one pass. The link parameters at tt came out the same, bit for bit, as with least_squares'
    # own differences.
    s = 1j * f

    def residuals(rows):
        rows = np.atleast_2d(rows)
        out = np.full((rows.shape[0], 2 * f.size), 1e3)
        with np.errstate(all="ignore"):
            gains = np.array([float(np.exp(row[0])) for row in rows])
            corners = np.array([np.exp(row[1:]) for row in rows]).reshape(rows.shape[0], zeros + poles)
            value = np.repeat(gains.astype(complex)[:, None], f.size, axis=1)
            for k in range(zeros):
                value = value * (1 + s[None, :] / corners[:, k, None])
            for k in range(zeros, zeros + poles):
                value = value / (1 + s[None, :] / corners[:, k, None])
        good = ~np.any(np.abs(rows) > 50, axis=1) & np.isfinite(value).all(axis=1) & ~(value == 0).any(axis=1)
        if good.any():
            value = value[good]
            phase = _unwrap(np.angle(value))
            phase += 2 * np.pi * np.round((target_phase[0] - phase[:, :1]) / (2 * np.pi))
            out[good] = np.concatenate((np.log(np.abs(value)) - target.real, phase - target_phase), axis=1)
        return out

    def residual(x):
        return residuals(x)[0]

    def jacobian(x):
        # least_squares' own forward differences: a step of the square root of the machine
        # epsilon times |x|, or that root where |x| is below 1, with the sign of x
        sign = (x >= 0).astype(float) * 2 - 1
        step = (np.sqrt(np.finfo(float).eps) * sign * np.maximum(1.0, np.abs(x))).astype(float)
        shifted = np.repeat(x[None, :], x.size + 1, axis=0)
        shifted[np.arange(1, x.size + 1), np.arange(x.size)] = x + step
        values = residuals(shifted)
        dx = (x + step) - x
        return ((values[1:] - values[0][None, :]) / dx[:, None]).T

    # starts spread over the band, zeros below poles
    if starts is None:
        low, high = np.log(band[0] * 10), np.log(band[1])
        starts = []
        for shift in (-1.0, 0.0, 1.0):
            z = np.linspace(low, 0.5 * (low + high), zeros) + shift if zeros else np.array([])
            p = np.linspace(0.5 * (low + high), high, poles) + shift
            starts.append(np.concatenate(([np.log(np.abs(h[0]))], z, p)))
    best = None
    for start in starts:
        result = least_squares(residual, start, jac=jacobian, method="lm", max_nfev=4000)
        if best is None or result.cost < best.cost:
            best = result
    fitted = model(best.x)
    error = 20 / np.log(10) * (np.log(np.abs(fitted(f))) - target.real)
    fitted.rms_db = float(np.sqrt(np.mean(error ** 2)))
    return fitted


def high_pass_corner(f, response, reference_hz):
    """Frequency where |H| falls 3 dB below its value at reference_hz, searching downwards."""
    f, h = _response(f, response)
    magnitude = np.abs(h)
    reference = np.interp(np.log(reference_hz), np.log(f), magnitude)
    below = f < reference_hz
    if not np.any(magnitude[below] < reference / np.sqrt(2)):
        raise FitError("the response does not fall 3 dB below the reference inside the sweep")
    ratio = np.log(magnitude / reference * np.sqrt(2))
    last = np.flatnonzero(below & (ratio < 0))[-1]
    return float(np.exp(brentq(lambda x: np.interp(x, np.log(f), ratio), np.log(f[last]),
                               np.log(f[last + 1]))))


def limiter_level(gain, amplitude_in, amplitude_out):
    """Saturation level L of L tanh(gain x / L) that turns amplitude_in into amplitude_out."""
    for name, value in (("gain", gain), ("input amplitude", amplitude_in), ("output amplitude", amplitude_out)):
        if not np.isfinite(value) or value <= 0:
            raise FitError(f"{name} must be positive, not {value}")
    linear = gain * amplitude_in
    if amplitude_out >= linear:
        raise FitError(f"output amplitude {amplitude_out:g} V is not below the linear {linear:g} V")
    def excess(level):
        return level * np.tanh(linear / level) - amplitude_out

    # a stage driven far into limiting saturates at its output within rounding
    low = amplitude_out * (1 + 1e-9)
    if excess(low) >= 0:
        return float(amplitude_out)
    return float(brentq(excess, low, amplitude_out * 1e6))


def shelf(f, response, reference_hz):
    """DC over mid-band gain and the pole of a first-order shelf, (s + r wp) / (s + wp)."""
    f, h = _response(f, response)
    magnitude = np.abs(h)
    reference = np.interp(np.log(reference_hz), np.log(f), magnitude)
    ratio = magnitude[0] / reference
    if not 0 < ratio < 1 / np.sqrt(2):
        raise FitError(f"the response at {f[0]:g} Hz is {ratio:.3f} of mid band, not a shelf below 3 dB")
    corner = high_pass_corner(f, h, reference_hz)
    return float(ratio), float(corner / np.sqrt(1 - 2 * ratio ** 2))


def top_pole(f, response, reference_hz):
    """Single pole that gives the fall from reference_hz to the top of the sweep."""
    f, h = _response(f, response)
    fall = np.abs(h[-1]) / np.interp(np.log(reference_hz), np.log(f), np.abs(h))
    if not 0 < fall < 1:
        raise FitError("the response does not fall towards the top of the sweep")
    return float(f[-1] / np.sqrt(1 / fall ** 2 - 1))


def link_parameters(figures, channel_name):
    """Link model parameters from the block figures of one corner."""
    from lumir.model.link import LinkParameters

    f = np.asarray(figures.ac_frequency)
    coupling = _response(f, figures.coupling_response)[1]
    mid = _response(f, figures.la_mid_response)[1]
    out = _response(f, figures.la_out_response)[1]
    band = (20e6, 5e9)

    ctle, dc_gain = [], []
    for response in figures.ctle_response:
        fitted = rational(f, response, 2, 4)
        ctle.append({"gain": fitted.gain, "zeros": fitted.zeros, "poles": fitted.poles, "rms_db": fitted.rms_db})
        dc_gain.append(float(np.abs(_response(f, response)[1][0])))

    shelf_ratio, loop_hz = shelf(f, mid, 30e6)
    first = rational(f, mid, 0, 1, band=band)
    rest = rational(f, out / mid, 0, 2, band=band)
    gating = figures.gating
    amplitude_in = 2 * gating["input_amplitude"]
    la1_level = limiter_level(first.gain, amplitude_in, gating["mid_swing"])
    la3_level = limiter_level(rest.gain, gating["mid_swing"], gating["out_swing"])

    return LinkParameters(
        corner=figures.corner,
        channel=channel_name,
        coupling_gain=float(np.interp(np.log(1e6), np.log(f), np.abs(coupling))),
        coupling_hz=high_pass_corner(f, coupling, 1e6),
        pad_pole_hz=top_pole(f, coupling, 1e6),
        ctle=ctle,
        ctle_dc_gain=dc_gain,
        loop_shelf=shelf_ratio,
        loop_hz=loop_hz,
        la1_gain=first.gain,
        la1_pole_hz=first.poles[0],
        la1_level=la1_level,
        la23_gain=rest.gain,
        la23_poles_hz=list(rest.poles),
        la3_level=la3_level,
        t_data=gating["t_data"],
        t_slicer_rise=gating["t_slicer_rise"],
        t_slicer_fall=gating["t_slicer_fall"],
        t_gate_rise=gating["t_gate_rise"],
        t_gate_fall=gating["t_gate_fall"],
        pulse=gating["pulse"],
        release_since=gating["release_since"],
        release_delay=gating["release_delay"],
        t_hold=gating["t_hold"],
        low_fraction=gating["low_fraction"],
        t_ck=gating["t_ck"],
        least_gap=gating["least_gap"],
        ring_hz=gating["ring_hz"],
        free_period=gating["free_period"],
        sampler_noise_v=figures.sampler_noise_vrms,
        sampler_offset_v=figures.sampler_offset_v,
        frontend_noise_v=figures.frontend_noise_vrms,
        notes={"la1_fit_db": first.rms_db, "la23_fit_db": rest.rms_db},
    )
