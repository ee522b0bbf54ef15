import math

import numpy as np
import pytest

from lumir import osc, spice
from lumir.osc import TOP_CODE, nearest_code, search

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


def test_search_runs_no_more_than_bisection():
    function, calls = counted(linear)
    nearest_code(625e6, function)
    assert len(calls) <= 2 + 7
    assert len(calls) == len(set(calls))


# SEARCH ON A RING LAW

def ring(code, t0=0.416e-9, a=59.3e-9):
    """f = 1 / (2 (t0 + a / I)), about 460 to 840 MHz over the codes."""
    return 1 / (2 * (t0 + a / osc.dac_current(code)))


def bent(code):
    """A ring off the law by up to 1.5%, still rising with the code."""
    return ring(code) * (1 + 0.015 * math.sin(code / 20))


def batch(function, calls):
    def measure(codes):
        calls.append(list(codes))
        return [function(code) for code in codes]
    return measure


def truly_nearest(function, target):
    return min(range(TOP_CODE + 1), key=lambda c: (abs(function(c) - target), c))


def test_dac_current_known_values():
    assert osc.dac_current(0) == pytest.approx(88)
    assert osc.dac_current(15) == pytest.approx(103)
    assert osc.dac_current(16) == pytest.approx(104)
    assert osc.dac_current(TOP_CODE) == pytest.approx(103 * (13 / 11) ** 7)


def test_prediction_follows_the_law_from_three_runs():
    law = 1 / (0.9e-9 + 150e-9 / osc.dac_current(np.arange(128)) + 2e-6 / osc.dac_current(np.arange(128)) ** 2)
    found = {c: law[c] for c in osc.START_CODES}
    assert osc.predicted(found) == pytest.approx(law, rel=1e-9)


def test_prediction_passes_through_every_run():
    found = {c: bent(c) for c in (0, 40, 41, 64, TOP_CODE)}
    table = osc.predicted(found)
    for code, value in found.items():
        assert table[code] == value
    assert table[20] == pytest.approx(bent(20), rel=0.02)


def test_prediction_needs_two_runs():
    with pytest.raises(osc.SearchError):
        osc.predicted({64: 700e6})


def test_law_in_the_fit_needs_one_round():
    calls = []
    code, found = search(batch(ring, calls), target_hz=625e6)
    assert code == truly_nearest(ring, 625e6)
    across = code - 1 if ring(code) > 625e6 else code + 1
    assert sorted(found) == sorted({*osc.START_CODES, code, across})
    assert calls == [list(osc.START_CODES), [code], [across]]


def test_a_prediction_on_the_wrong_side_costs_no_third_run():
    # the start runs follow the law, and every other code runs 0.6% off it, so that the predicted
    # code lands on the other side of the target than the table puts it
    before = {c: ring(c) for c in osc.START_CODES}
    table = osc.predicted(before)
    guess = int(np.argmin(np.abs(table - 625e6)))
    factor = 0.994 if table[guess] > 625e6 else 1.006
    across = guess + 1 if table[guess] > 625e6 else guess - 1
    assert (factor * ring(guess) - 625e6) * (table[guess] - 625e6) < 0
    calls = []
    code, found = search(batch(lambda c: factor * ring(c), calls), dict(before), target_hz=625e6)
    assert calls == [[guess], [across]]
    assert code in (guess, across) and len(found) == 5


@pytest.mark.parametrize("target", np.linspace(470e6, 830e6, 25))
def test_contradicted_prediction_still_ends_on_the_nearest_code(target):
    calls = []
    code, found = search(batch(bent, calls), target_hz=target)
    assert code == truly_nearest(bent, target)
    other = code - 1 if bent(code) > target else code + 1
    assert {code, other} <= set(found)
    assert len(found) <= 9


@pytest.mark.parametrize("side", [-1, 1])
def test_target_near_mid_step_picks_the_nearer_code(side):
    middle = (ring(50) + ring(51)) / 2
    code, found = search(batch(ring, []), target_hz=middle + side * 1e3)
    assert code == (50 if side < 0 else 51)
    assert {50, 51} <= set(found)


def test_tie_goes_to_the_lower_code():
    middle = (ring(50) + ring(51)) / 2
    assert search(batch(ring, []), target_hz=middle)[0] == 50


@pytest.mark.parametrize("code", [0, TOP_CODE])
def test_target_at_the_ends(code):
    assert search(batch(ring, []), target_hz=ring(code))[0] == code
    inside = ring(code) + (1e3 if code == 0 else -1e3)
    found = search(batch(ring, []), target_hz=inside)
    assert found[0] == code
    assert {0, 1} <= set(found[1]) if code == 0 else {TOP_CODE - 1, TOP_CODE} <= set(found[1])


@pytest.mark.parametrize("target", [ring(0) - 1e6, ring(TOP_CODE) + 1e6])
def test_target_outside_the_range_fails(target):
    with pytest.raises(osc.SearchError):
        search(batch(ring, []), target_hz=target)


def test_both_neighbours_are_run():
    code, found = search(batch(ring, []), target_hz=625e6, both=True)
    assert {code - 1, code, code + 1} <= set(found)
    code, found = search(batch(ring, []), target_hz=ring(0) + 1e3, both=True)
    assert code == 0 and 1 in found and -1 not in found


def test_runs_made_before_are_not_repeated():
    calls = []
    before = {c: ring(c) for c in osc.START_CODES}
    search(batch(ring, calls), dict(before), target_hz=625e6)
    assert not set(osc.START_CODES) & {c for batch_ in calls for c in batch_}


def test_falling_pair_at_the_target_fails():
    nearest = truly_nearest(ring, 625e6)
    swapped = {nearest - 1: ring(nearest + 1), nearest + 1: ring(nearest - 1)}

    def function(code):
        return swapped.get(code, ring(code))

    with pytest.raises(osc.SearchError, match="falls"):
        search(batch(function, []), target_hz=625e6, both=True)


def test_falling_start_runs_fail():
    with pytest.raises(osc.SearchError, match="falls"):
        search(batch(lambda code: ring(TOP_CODE - code), []), target_hz=625e6)


def test_failing_run_fails_the_search():
    def function(code):
        if code == truly_nearest(ring, 625e6):
            raise spice.SimulationError("no ck frequency")
        return ring(code)

    with pytest.raises(spice.SimulationError):
        search(batch(function, []), target_hz=625e6)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -625e6, "625e6", None])
def test_garbled_run_fails_the_search(value):
    nearest = truly_nearest(ring, 625e6)
    with pytest.raises(osc.SearchError):
        search(batch(lambda code: value if code == nearest else ring(code), []), target_hz=625e6)


def test_short_answer_from_measure_fails():
    with pytest.raises(osc.SearchError):
        search(lambda codes: [ring(c) for c in codes][:-1], target_hz=625e6)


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
    assert osc.stop_ns(code) - osc.settle_ns(code) > counted


def test_floor_below_slow_corner():
    # the slow corners run at about 0.8 of tt, and f(0) = 375 MHz, f(127) = 875 MHz at tt
    assert osc.floor_hz(0) < 0.8 * F0
    assert osc.floor_hz(TOP_CODE) < 0.8 * F127
    assert all(osc.floor_hz(c) < osc.floor_hz(c + 1) for c in range(TOP_CODE))


def test_deck_counts_after_settling():
    text = osc.deck(50)
    measure = next(line for line in text.splitlines() if line.startswith(".meas tran span"))
    assert f"td={osc.settle_ns(50)}n" in measure
    assert f"rise={osc.CYCLES + 1}" in measure



def test_deck_reads_the_tracking_ring_at_its_probe():
    text = osc.deck(50, track="v(xosc.xtrack_ckt)")
    measure = next(line for line in text.splitlines() if line.startswith(".meas tran tspan"))
    assert measure.count("v(xosc.xtrack_ckt)") == 2


def test_deck_loads_ck_with_the_sampler_and_the_demux_clock_buffer():
    lines = [line for line in osc.deck(50).splitlines() if line.strip()]
    instances = {line.split()[0]: line.split() for line in lines if line.startswith("x")}
    assert instances["xsmp"][3] == "ck" and instances["xsmp"][-1] == "rx_sampler"
    assert instances["xdck"][1] == "ck" and instances["xdck"][-1] == "rx_demux_clock"
    assert not [line for line in lines if line.split()[0].lower().startswith("c") and line.split()[1] in ("ck", "dly")]


def test_wait_falls_from_12_ns_at_code_16_to_7_ns_at_the_top():
    assert osc.settle_ns(0) == osc.settle_ns(16) == 12
    assert osc.settle_ns(TOP_CODE) == 7
    assert all(osc.settle_ns(c) >= osc.settle_ns(c + 1) for c in range(TOP_CODE))
