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
