import re

import numpy as np
import pytest

from lumir import prbs, transmitter
from lumir.transmitter import UI, pwl

T0 = 4e-9
VCM = 0.9


def waveform(text):
    assert text.startswith("pwl(") and text.endswith(")")
    numbers = [float(x) for x in re.sub(r"\n\+", " ", text[4:-1]).split()]
    time, volts = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(time) > 0)
    return time, volts


def differential(bits, t0=T0, vcm=VCM):
    plus, minus = pwl(bits, t0, vcm)
    tp, vp = waveform(plus)
    tn, vn = waveform(minus)
    assert np.array_equal(tp, tn)
    return tp, vp, vn


def test_levels():
    time, plus, minus = differential([1, 0, 0, 1, 1, 0])
    assert plus.max() == pytest.approx(VCM + 0.4)
    assert plus.min() == pytest.approx(VCM - 0.4)
    assert np.allclose(plus + minus, 2 * VCM)
    assert (plus - minus).max() - (plus - minus).min() == pytest.approx(1.6)


def test_rise_20_80():
    time, plus, minus = differential([0, 0, 1, 1])
    fine = np.linspace(T0 + 2 * UI - 50e-12, T0 + 2 * UI + 400e-12, 45001)
    diff = np.interp(fine, time, plus - minus)
    low = fine[np.argmax(diff > -0.8 + 0.2 * 1.6)]
    high = fine[np.argmax(diff > -0.8 + 0.8 * 1.6)]
    assert high - low == pytest.approx(160e-12, abs=0.1e-12)


def test_zero_before_first_bit():
    time, plus, minus = differential([1, 0, 1])
    early = np.linspace(0.0, T0, 200)
    assert np.allclose(np.interp(early, time, plus), VCM)
    assert np.allclose(np.interp(early, time, minus), VCM)
    assert np.interp(T0 + 1e-12, time, plus) > VCM


def test_known_edge():
    # the fall of bit 3 starts at T0 + 3 UI and crosses zero half a ramp later
    time, plus, minus = differential([1, 1, 1, 0, 0])
    fine = np.linspace(T0 + 3 * UI, T0 + 4 * UI, 160001)
    diff = np.interp(fine, time, plus - minus)
    crossing = fine[np.argmax(diff < 0)]
    assert crossing == pytest.approx(T0 + 3 * UI + transmitter.EDGE / 2, abs=0.02e-12)
    assert np.interp(T0 + 3 * UI, time, plus - minus) == pytest.approx(0.8)


def test_prbs_is_sent_bit_for_bit():
    bits = [1, 0] * 8 + prbs.prbs7(0x5A)
    time, plus, minus = differential(bits, t0=0.0)
    late = (np.arange(len(bits)) + 0.75) * UI
    assert list((np.interp(late, time, plus - minus) > 0).astype(int)) == bits


@pytest.mark.parametrize("bits", [[], [0, 2], [1, -1], [0, 1.0], [1, "0"], [None], "0101"])
def test_garbled_bits_fail(bits):
    with pytest.raises((ValueError, TypeError)):
        pwl(bits, T0)


@pytest.mark.parametrize("t0", [-1e-9, float("nan"), None])
def test_bad_start_fails(t0):
    with pytest.raises(ValueError):
        pwl([0, 1], t0)
