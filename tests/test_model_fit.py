import numpy as np
import pytest

from lumir.model import fit


def response(f, gain, zeros, poles):
    return fit.Rational(gain, zeros, poles)(f)


F = np.geomspace(1e3, 10e9, 120)


def test_rational_recovers_zeros_and_poles():
    h = response(F, 1.2, [60e6, 300e6], [40e6, 900e6, 1.5e9, 4e9])
    fitted = fit.rational(F, h, 2, 4)
    assert fitted.gain == pytest.approx(1.2, rel=0.01)
    assert sorted(fitted.zeros) == pytest.approx([60e6, 300e6], rel=0.03)
    assert sorted(fitted.poles) == pytest.approx([40e6, 900e6, 1.5e9, 4e9], rel=0.05)
    assert fitted.rms_db < 0.01


def test_rational_takes_real_imaginary_columns():
    h = response(F, 3.0, [], [2e9])
    columns = np.column_stack((h.real, h.imag))
    fitted = fit.rational(F, columns, 0, 1)
    assert fitted.poles[0] == pytest.approx(2e9, rel=0.01)
    assert fitted.gain == pytest.approx(3.0, rel=0.01)


def test_rational_rejects_garbled_input():
    with pytest.raises(fit.FitError):
        fit.rational(F[:3], np.ones(3), 0, 1)
    h = response(F, 1.0, [], [1e9])
    h[5] = np.nan
    with pytest.raises(fit.FitError):
        fit.rational(F, h, 0, 1)
    with pytest.raises(fit.FitError):
        fit.rational(F, np.ones(F.size + 1), 0, 1)


def test_high_pass_corner():
    s = 1j * F
    h = 0.5 * s / (s + 16e3)
    assert fit.high_pass_corner(F, h, 1e6) == pytest.approx(16e3, rel=0.01)


def test_high_pass_corner_needs_the_fall():
    h = np.full(F.size, 0.5 + 0j)
    with pytest.raises(fit.FitError):
        fit.high_pass_corner(F, h, 1e6)


def test_shelf_of_a_closed_offset_loop():
    s = 1j * F
    ratio, pole = 0.2, 550e3
    h = 3.6 * (s + ratio * pole) / (s + pole)
    found_ratio, found_pole = fit.shelf(F, h, 30e6)
    assert found_ratio == pytest.approx(ratio, rel=0.01)
    assert found_pole == pytest.approx(pole, rel=0.02)


def test_shelf_rejects_a_flat_response():
    with pytest.raises(fit.FitError):
        fit.shelf(F, np.full(F.size, 2.0 + 0j), 30e6)


def test_top_pole():
    h = 0.5 / (1 + 1j * F / 18e9)
    assert fit.top_pole(F, h, 1e6) == pytest.approx(18e9, rel=0.02)


def test_limiter_level():
    level = fit.limiter_level(4.0, 0.2, 0.6)
    assert level * np.tanh(4.0 * 0.2 / level) == pytest.approx(0.6, rel=1e-9)
    assert 0.6 < level < 2.0
    # a heavily limited stage saturates at about its output
    assert fit.limiter_level(100.0, 0.2, 0.6) == pytest.approx(0.6, rel=1e-6)


def test_limiter_level_needs_compression():
    with pytest.raises(fit.FitError):
        fit.limiter_level(2.0, 0.2, 0.5)
    with pytest.raises(fit.FitError):
        fit.limiter_level(-2.0, 0.2, 0.1)


def plain_fit(f, h, zeros, poles, band, start):
    """The fit as least_squares takes it by default: Rational, np.unwrap and its own differences."""
    from scipy.optimize import least_squares
    inside = (f >= band[0]) & (f <= band[1])
    f, h = f[inside], h[inside]
    target = np.log(h)
    target_phase = np.unwrap(np.angle(h))

    def residual(x):
        if np.any(np.abs(x) > 50):
            return np.full(2 * f.size, 1e3)
        with np.errstate(all="ignore"):
            value = fit.Rational(float(np.exp(x[0])), list(np.exp(x[1:1 + zeros])), list(np.exp(x[1 + zeros:])))(f)
        if not np.all(np.isfinite(value)) or np.any(value == 0):
            return np.full(2 * f.size, 1e3)
        phase = np.unwrap(np.angle(value))
        phase += 2 * np.pi * np.round((target_phase[0] - phase[0]) / (2 * np.pi))
        return np.concatenate((np.log(np.abs(value)) - target.real, phase - target_phase))

    return least_squares(residual, start, method="lm", max_nfev=4000)


@pytest.mark.parametrize("zeros, poles", [(2, 4), (0, 2)])
def test_rational_takes_the_same_steps_as_least_squares_by_default(zeros, poles):
    # a delay and a ripple that no rational of this order fits, so the fit iterates
    h = response(F, 1.2, [60e6, 300e6], [40e6, 900e6, 1.5e9, 4e9]) * np.exp(-2j * np.pi * F * 50e-12)
    h = h * (1 + 0.05 * np.sin(F / 3e8))
    band = (1e6, 5e9)
    low, high = np.log(band[0] * 10), np.log(band[1])
    z = np.linspace(low, 0.5 * (low + high), zeros) - 1.0 if zeros else np.array([])
    p = np.linspace(0.5 * (low + high), high, poles) - 1.0
    start = np.concatenate(([np.log(np.abs(h[0]))], z, p))
    reference = plain_fit(F, h, zeros, poles, band, start)
    assert reference.nfev > 20
    fitted = fit.rational(F, h, zeros, poles, band, starts=[start])
    assert fitted.gain == float(np.exp(reference.x[0]))
    assert list(fitted.zeros) == list(np.exp(reference.x[1:1 + zeros]))
    assert list(fitted.poles) == list(np.exp(reference.x[1 + zeros:]))
