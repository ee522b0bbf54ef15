import pytest

from lumir import osc
from lumir.osc import TOP_CODE, nearest_code

F0, F127 = 375e6, 875e6


def linear(code):
    return F0 + code * (F127 - F0) / TOP_CODE


def concave(code):
    return F0 * (1 + 1.8 * code / TOP_CODE) ** 0.75


def counted(function):
    calls = []

    def wrapped(code):
        assert 0 <= code <= TOP_CODE
        calls.append(code)
        return function(code)

    return wrapped, calls


def test_known_code():
    assert nearest_code(linear(50), linear) == 50
    assert nearest_code(concave(93), concave) == 93


@pytest.mark.parametrize("code", [0, 1, 63, 126, TOP_CODE])
def test_every_region(code):
    assert nearest_code(linear(code), linear) == code


def test_just_below_midpoint_rounds_down():
    midpoint = (linear(60) + linear(61)) / 2
    assert nearest_code(midpoint - 1e3, linear) == 60


def test_just_above_midpoint_rounds_up():
    midpoint = (linear(60) + linear(61)) / 2
    assert nearest_code(midpoint + 1e3, linear) == 61


def test_midpoint_on_concave_curve():
    midpoint = (concave(20) + concave(21)) / 2
    assert nearest_code(midpoint - 1e3, concave) == 20
    assert nearest_code(midpoint + 1e3, concave) == 21


@pytest.mark.parametrize("target", [F0 - 1e6, F127 + 1e6])
def test_unreachable_target_raises(target):
    with pytest.raises(ValueError):
        nearest_code(target, linear)


def test_search_is_binary():
    function, calls = counted(linear)
    nearest_code(625e6, function)
    assert len(calls) <= 2 + 7


# BENCH DECK

def source_levels(text):
    return {line.split()[0]: line.split()[3] for line in text.splitlines()
            if line.startswith("vc")}


@pytest.mark.parametrize("code", [0, 1, 69, 100, TOP_CODE])
def test_deck_sets_each_bit(code):
    levels = source_levels(osc.deck(code))
    for bit in range(osc.BITS):
        assert levels[f"vc{bit}"] == ("{vdd}" if code >> bit & 1 else "0")


@pytest.mark.parametrize("code", [-1, TOP_CODE + 1])
def test_deck_rejects_codes_outside_range(code):
    with pytest.raises(ValueError):
        osc.deck(code)


@pytest.mark.parametrize("code", range(0, TOP_CODE + 1, 9))
def test_window_holds_counted_cycles_at_floor(code):
    counted = (osc.CYCLES + 1) / osc.floor_hz(code) * 1e9
    assert osc.stop_ns(code) - osc.SETTLE_NS > counted


def test_floor_below_slow_corner():
    # the slow corners run at about 0.8 of tt, and f(0) = 375 MHz, f(127) = 875 MHz at tt
    assert osc.floor_hz(0) < 0.8 * F0
    assert osc.floor_hz(TOP_CODE) < 0.8 * F127
    assert all(osc.floor_hz(c) < osc.floor_hz(c + 1) for c in range(TOP_CODE))


def test_deck_counts_after_settling():
    text = osc.deck(50)
    measure = next(line for line in text.splitlines() if line.startswith(".meas tran span"))
    assert f"td={osc.SETTLE_NS}n" in measure
    assert f"rise={osc.CYCLES + 1}" in measure
