import math

import numpy as np
import pytest

from lumir import measure
from lumir.model import blocks

UI = blocks.UI
VDD = 1.8
T_DATA, T_RISE, T_FALL = 215e-12, 340e-12, 360e-12
T_GATE_RISE, T_GATE_FALL = 30e-12, -10e-12
PULSE, T_CK, CLOCK_TO_Q = 0.45 * UI, 100e-12, 200e-12
LOW, T_SET, T_X3, T_HOLD = 0.52 * UI, 20e-12, 30e-12, 70e-12
BASE, SLOPE = 0.60 * UI, -0.2
EDGE = 40e-12


def square(time, rises, falls, high=VDD, start_high=False):
    """A logic wave from its rising and falling times, each edge a linear ramp of EDGE."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    wave = np.full(time.size, high if start_high else 0.0)
    level = high if start_high else 0.0
    for when, up in events:
        target = high if up else 0.0
        ramp = np.clip((time - when) / EDGE + 0.5, 0, 1)
        wave = np.where(time >= when - EDGE / 2, level + (target - level) * ramp, wave)
        level = target
    return wave


def synthetic_run(period=UI, clock_to_q=CLOCK_TO_Q, low=LOW, stale=(), uncounted=()):
    """Waveforms of the gating run from known delays, releases by the NAND's rules.

    The graded ones of the widths in stale deliver the bit before them, and the divider does
    not count the ck pulses of those in uncounted.
    """
    levels, times, isolated, graded_start, stop = blocks.gating_pattern()
    time = np.arange(0, stop + 2 * UI, 1e-12)
    changes = [(t, level) for t, level, before in zip(times, levels, [0] + levels[:-1]) if level != before]
    mid = np.zeros(time.size)
    for when, level in changes:
        ramp = np.clip((time - when) / EDGE + 0.5, 0, 1)
        before = mid[np.searchsorted(time, when - EDGE)] if when > EDGE else 0.0
        mid = np.where(time >= when - EDGE / 2, before + (0.4 * level - before) * ramp, mid)
    smp = np.interp(time - T_DATA, time, mid, left=0.0)

    crossings = [(when, level) for when, level in changes[1:]]
    slicer = [when + (T_RISE if level > 0 else T_FALL) for when, level in crossings]
    d = square(time, [t for t, (_, lv) in zip(slicer, crossings) if lv > 0],
               [t for t, (_, lv) in zip(slicer, crossings) if lv < 0])
    gate_fall = [t + (T_GATE_RISE if lv > 0 else T_GATE_FALL) for t, (_, lv) in zip(slicer, crossings)]
    gate_rise = [t + PULSE for t in gate_fall]
    gate = square(time, gate_rise, gate_fall, start_high=True)
    x1_rise, x1_fall, x3_rise, releases = ring(gate_fall, gate_rise, period, time[-1], low)
    x1 = square(time, x1_rise, x1_fall, start_high=True)
    x3 = square(time, x3_rise, [t + 0.3 * UI for t in x3_rise])
    ck_rise = [t + T_CK for t in x1_fall]
    ck_fall = [t + T_CK for t in x1_rise]
    ck = square(time, ck_rise, ck_fall)

    # q follows the sample one clock-to-q time after each ck rise
    q_rise, q_fall, state = [], [], 0
    for when in ck_rise:
        value = 1 if np.interp(when, time, smp) > 0 else 0
        if value != state:
            (q_rise if value else q_fall).append(when + clock_to_q)
            state = value
    q = square(time, q_rise, q_fall)
    waves = {"mid": mid, "smp": smp, "d": d, "gate_n": gate, "ck": ck, "q": q, "x1": x1, "x3": x3}
    waves.update(demux(time, smp, ck_rise, isolated, graded_start, stale, uncounted))
    return time, waves, times[len(blocks.PREAMBLE) // 2], isolated, gate_fall, releases


def demux(time, smp, ck_rise, isolated, graded_start, stale, uncounted):
    """q0..q3, clk4 and clk10 of a demux that shifts in the sampler's decision at every counted pulse."""
    ck_rise = np.asarray(ck_rise)
    decisions = (np.interp(ck_rise, time, smp) > 0).astype(int)
    counted = np.ones(ck_rise.size, dtype=bool)
    for begin, _, width in isolated:
        if begin < graded_start:
            continue
        inside = np.flatnonzero((ck_rise > begin) & (ck_rise < begin + 1.5 * UI))
        if width in stale:
            decisions[inside[0]] = decisions[inside[0] - 1]
        if width in uncounted:
            counted[inside[0]] = False
    pulses, bits = ck_rise[counted], decisions[counted]
    clk4_rise = pulses[::4] + 100e-12
    clk10_rise = pulses[::10] + 100e-12
    waves = {"clk4": square(time, clk4_rise, clk4_rise + 2 * UI),
             "clk10": square(time, clk10_rise, clk10_rise + 5 * UI)}
    # the word read at clk4's n-th rise holds the four decisions before the (n - 1)-th
    word = np.clip(np.searchsorted(clk4_rise - 1.5 * UI, time) - 2, 0, None)
    for i in range(4):
        index = np.minimum(4 * word + i, bits.size - 1)
        waves[f"q{i}"] = VDD * bits[index].astype(float)
    return waves


def ring(gate_fall, gate_rise, period, stop, low=LOW):
    """x1 and x3 edges of the gated ring by the rules that gating_figures reads back."""
    x1_rise, x1_fall, x3_rise, releases = [], [], [], []
    release = candidate = None
    for index, (fall, rise) in enumerate(zip(gate_fall, gate_rise)):
        low_at_gate, since, last = True, low, None
        if release is not None and release > fall:
            # a pulse before the last release keeps x1 high, and the ramp goes on
            low_at_gate = False
        elif release is not None:
            count = int(np.floor((fall - release) / period))
            owns = [release + k * period for k in range(count + 1)]
            for k, own in enumerate(owns):
                x1_fall.append(own)
                if k:
                    x3_rise.append(own - T_X3)
                if own + low < fall:
                    x1_rise.append(own + low)
            last = owns[-1]
            since = fall - last
            low_at_gate = since < low
            candidate = last + period
        if low_at_gate:
            x1_rise.append(fall + T_SET)
            candidate = fall + BASE + SLOPE * since
        x3_rise.append(candidate - T_X3)
        release = candidate if candidate - T_X3 >= rise else rise + T_HOLD
        releases.append((fall, since if low_at_gate else None, release))
    while release < stop:
        x1_fall.append(release)
        if release + low < stop:
            x1_rise.append(release + low)
        release += period
        x3_rise.append(release - T_X3)
    return x1_rise, x1_fall, x3_rise, releases


def graded_start():
    return blocks.gating_pattern()[3]


@pytest.fixture(scope="module")
def found():
    time, waves, start, isolated, _, _ = synthetic_run()
    return blocks.gating_figures(time, waves, VDD, start, isolated, UI, graded_start())


def test_delays_of_the_data_path(found):
    assert found["t_data"] == pytest.approx(T_DATA, abs=2e-12)
    assert found["t_slicer_rise"] == pytest.approx(T_RISE, abs=2e-12)
    assert found["t_slicer_fall"] == pytest.approx(T_FALL, abs=2e-12)


def test_delays_of_the_gating_path(found):
    assert found["pulse"] == pytest.approx(PULSE, abs=2e-12)
    assert found["t_ck"] == pytest.approx(T_CK, abs=2e-12)
    assert found["t_gate_rise"] == pytest.approx(T_GATE_RISE, abs=2e-12)
    assert found["t_gate_fall"] == pytest.approx(T_GATE_FALL, abs=2e-12)


def test_release_of_the_ring(found):
    since = np.array(found["release_since"])
    assert since.size >= 4 and np.all(np.diff(since) > 0)
    assert found["release_delay"] == pytest.approx(BASE + SLOPE * since, abs=2e-12)
    assert found["t_set"] == pytest.approx(T_SET, abs=2e-12)
    assert found["t_hold"] == pytest.approx(T_HOLD, abs=2e-12)
    assert found["held_count"] > 0
    assert found["low_fraction"] == pytest.approx(LOW / UI, abs=0.005)
    assert found["free_period"] == pytest.approx(UI, abs=1e-12)


def recorded_gap(isolated, releases, width, graded=True):
    """Release gap of the isolated bit of this width, from the synthetic ring's own record."""
    begin = [bit[0] for bit in isolated if bit[2] == width and (bit[0] >= graded_start()) == graded][0]
    entry = [entry for entry in releases if begin + 0.2 * UI < entry[0] < begin + 1.5 * UI]
    if len(entry) < 2:
        return None
    return entry[1][0] - entry[0][2]


def outcomes(judged):
    return {(bit["width"], bit["gap"] is None): bit["outcome"] for bit in judged}


def graded(judged):
    return [bit for bit in judged if bit is not None][-len(blocks.COARSE_WIDTHS):]


def test_every_isolated_bit_is_judged_by_its_delivered_bit():
    time, waves, start, isolated, _, releases = synthetic_run()
    judged = blocks.judge_bits(time, waves, VDD, start, isolated)
    assert [bit["width"] for bit in judged] == [bit[2] for bit in isolated]
    for bit, (begin, sign, width) in zip(judged, isolated):
        expected = recorded_gap(isolated, releases, width, begin >= graded_start())
        if bit["gap"] is None:
            assert bit["outcome"] == blocks.SLIP
        elif expected > 0:
            assert bit["gap"] == pytest.approx(expected, abs=2e-12)
    # The synthetic sampler never misses a pulse, but it samples about 0.66 UI into a one, so the
    # ones of 0.65 UI and less are sampled outside themselves. A zero's gate pulse comes 20 ps
    # sooner, which moves its sample earlier.
    found = {(bit["width"], bit["sign"]): bit["outcome"] for bit in judged}
    assert found[(0.8, 1)] == found[(0.875, -1)] == found[(0.71, 1)] == found[(0.68, 1)] == blocks.DECIDED
    assert found[(0.65, -1)] == blocks.DECIDED
    assert found[(0.65, 1)] == found[(0.53, 1)] == blocks.MISSED


def test_a_stale_bit_and_a_slip_are_told_apart():
    for stale, slip in ((0.68, 0.71), (0.71, 0.68)):
        time, waves, start, isolated, _, _ = synthetic_run(stale=(stale,), uncounted=(slip,))
        found = {bit["width"]: bit["outcome"] for bit in graded(blocks.judge_bits(time, waves, VDD, start,
                                                                                  isolated))}
        # the words after the slip are read one bit later
        assert (found[stale], found[slip]) == (blocks.STALE, blocks.SLIP)
        assert found[0.65] == blocks.MISSED


def test_a_bit_delivered_twice_raises():
    time, waves, start, isolated, _, _ = synthetic_run()
    begin = [bit[0] for bit in isolated if bit[0] >= graded_start()][0]
    for i in range(4):
        waves[f"q{i}"] = np.where((time > begin) & (time < begin + 12 * UI), VDD, waves[f"q{i}"])
    with pytest.raises(blocks.BlockError):
        blocks.judge_bits(time, waves, VDD, start, isolated)


def test_words_without_clk4_raise():
    time, waves, start, isolated, _, _ = synthetic_run()
    with pytest.raises(KeyError):
        blocks.judge_bits(time, {k: v for k, v in waves.items() if k != "q3"}, VDD, start, isolated)
    waves["clk4"] = np.zeros(time.size)
    with pytest.raises(blocks.BlockError):
        blocks.judge_bits(time, waves, VDD, start, isolated)


def test_count_errors_of_a_divided_clock():
    ck = np.arange(20) * UI
    assert blocks.count_errors(ck, ck[[0, 4, 8, 12]] + 0.1 * UI, 4).tolist() == [0, 0, 0]
    assert blocks.count_errors(ck, ck[[0, 5, 9, 12]] + 0.1 * UI, 4).tolist() == [1, 0, -1]


def test_word_offset_finds_the_one_alignment():
    intended = np.array([1, 0, 1, 0, 0, 0, 1, 1, 0, 1])
    delivered = np.concatenate(([1, 1, 1, 1, 0, 0, 0], intended, [0, 0]))
    assert blocks.word_offset(intended, delivered, np.arange(10)) == 7
    with pytest.raises(blocks.BlockError):
        blocks.word_offset(np.zeros(10, dtype=int), np.zeros(20, dtype=int), np.arange(10))
    with pytest.raises(blocks.BlockError):
        blocks.word_offset(intended, 1 - delivered, np.arange(10))


def test_release_offset_of_a_ramp():
    time = np.arange(0, 20 * UI, 1e-12)
    falls = np.arange(1, 19) * UI
    x1 = square(time, falls + 0.5 * UI, falls, start_high=True)
    assert blocks.release_offset(time, x1, VDD) == pytest.approx(0.3 * EDGE, abs=0.5e-12)
    with pytest.raises(blocks.BlockError):
        blocks.release_offset(time, np.full(time.size, VDD), VDD)


def test_loss_threshold_takes_the_least_kept_gap_above_every_loss():
    gaps = [40e-12, 52e-12, 61e-12, 70e-12, 95e-12]
    kept = [False, False, True, True, True]
    for order in (slice(None), slice(None, None, -1)):
        threshold, low = blocks.loss_threshold(np.array(gaps)[order], np.array(kept)[order], "a bit")
        assert threshold == pytest.approx(61e-12) and low == pytest.approx(52e-12)
    # a bit kept below a loss is left out, so the threshold stays above the loss
    threshold, low = blocks.loss_threshold([30e-12, 52e-12, 61e-12], [True, False, True], "a bit")
    assert (threshold, low) == (pytest.approx(61e-12), pytest.approx(52e-12))


@pytest.mark.parametrize("gaps, kept", [
    ([50e-12, 70e-12], [False, True]),                 # a bracket of 20 ps
    ([50e-12, 60e-12], [True, True]),                  # nothing lost
    ([50e-12, 60e-12], [False, False]),                # nothing kept
    ([60e-12, 50e-12], [False, True]),                 # kept only below the loss
    ([50e-12, float("nan")], [False, True]),
    ([], []),
])
def test_loss_threshold_outside_a_bracket_of_15_ps_raises(gaps, kept):
    with pytest.raises(blocks.BlockError):
        blocks.loss_threshold(gaps, kept, "a bit")


def test_coarse_run_alone_takes_the_top_of_a_wide_bracket():
    gaps, kept = [50e-12, 95e-12, 140e-12], [False, True, True]
    for order in (slice(None), slice(None, None, -1)):
        threshold, low = blocks.loss_threshold(np.array(gaps)[order], np.array(kept)[order], "a bit", None)
        assert (threshold, low) == (pytest.approx(95e-12), pytest.approx(50e-12))
    with pytest.raises(blocks.BlockError):
        blocks.loss_threshold(gaps, kept, "a bit")
    with pytest.raises(blocks.BlockError):
        blocks.loss_threshold(gaps, [True, True, True], "a bit", None)


def bits(*pairs):
    return [{"width": width, "outcome": outcome, "gap": None} for width, outcome in pairs]


def test_fine_widths_span_the_coarse_bracket():
    D, S, T = blocks.DECIDED, blocks.SLIP, blocks.STALE
    for coarse in (bits((0.71, D), (0.68, D), (0.65, D), (0.62, S), (0.59, S)),
                   bits((0.59, S), (0.62, S), (0.71, D), (0.65, D), (0.68, D))):
        assert blocks.fine_widths(coarse) == pytest.approx(
            [0.653, 0.65, 0.647, 0.644, 0.641, 0.638, 0.635, 0.632, 0.629, 0.626, 0.623, 0.62])
    assert blocks.fine_widths(bits((0.68, D), (0.65, T), (0.62, S)))[0] == pytest.approx(0.683)
    assert blocks.fine_widths(bits((0.68, D), (0.65, T), (0.62, S)))[-1] == pytest.approx(0.62)


@pytest.mark.parametrize("coarse", [
    bits((0.71, blocks.SLIP), (0.68, blocks.DECIDED)),
    bits((0.71, blocks.DECIDED), (0.68, blocks.STALE)),
    [],
])
def test_fine_widths_without_a_coarse_bracket_raise(coarse):
    with pytest.raises(blocks.BlockError):
        blocks.fine_widths(coarse)


def test_loss_figures_split_stale_bits_from_slips():
    judged = [{"width": 0.0, "gap": None if gap is None else gap * 1e-12, "outcome": outcome} for gap, outcome in
              ((100, "decided"), (90, "decided"), (82, "stale"), (75, "stale"), (68, "slip"), (None, "slip"))]
    found = blocks.loss_figures(judged)
    assert found["least_gap"] == pytest.approx(90e-12) and found["least_gap_low"] == pytest.approx(82e-12)
    assert found["slip_gap"] == pytest.approx(75e-12) and found["slip_gap_low"] == pytest.approx(68e-12)
    assert (found["stale_bits"], found["slip_bits"]) == (2, 2)
    with pytest.raises(blocks.BlockError):
        blocks.loss_figures(judged[:-1] + [{"width": 0.0, "gap": 60e-12, "outcome": "lost"}])


def test_isolated_bits_follow_runs_of_four():
    levels, times, isolated, graded_start, stop = blocks.gating_pattern()
    assert len(isolated) == len(blocks.ISOLATED_WIDTHS) + len(blocks.COARSE_WIDTHS)
    for (begin, sign, width), expected in zip(isolated, blocks.ISOLATED_WIDTHS):
        assert width == expected
        at = times.index(begin)
        assert levels[at] == sign and levels[at + 1] == -sign
        assert times[at + 1] - begin == pytest.approx(width * UI)
        assert levels[at - blocks.RUN:at] == [-sign] * blocks.RUN
        assert begin - times[at - blocks.RUN] == pytest.approx(blocks.RUN * UI)


def test_graded_ones_start_a_whole_spacing_after_the_last_edge_widest_first():
    levels, times, isolated, graded_start, stop = blocks.gating_pattern()
    ones = [bit for bit in isolated if bit[0] >= graded_start]
    assert [bit[2] for bit in ones] == sorted(blocks.COARSE_WIDTHS, reverse=True)
    edge = graded_start
    for begin, sign, width in ones:
        assert sign == 1 and begin == pytest.approx(edge + blocks.SPACING * UI)
        index = times.index(begin)
        assert levels[index] == 1 and levels[index + 1] == -1
        assert times[index + 1] == pytest.approx(begin + width * UI)
        edge = times[index + 1]
    total = len(ones) * blocks.SPACING + sum(blocks.COARSE_WIDTHS) + blocks.TAIL
    assert stop == pytest.approx(graded_start + total * UI)
    _, _, isolated, graded_start, _ = blocks.gating_pattern(widths=[], graded=[0.6])
    assert [bit[2] for bit in isolated] == [0.6]


def test_swing_of_the_runs(found):
    assert found["mid_swing"] == pytest.approx(0.4, abs=1e-3)
    assert found["out_swing"] == pytest.approx(0.4, abs=1e-3)


def test_a_run_without_isolated_bits_raises():
    time, waves, start, isolated, _, _ = synthetic_run()
    with pytest.raises(blocks.BlockError):
        blocks.gating_figures(time, waves, VDD, graded_start() - 3 * UI, isolated, UI, graded_start())


def test_a_run_without_x3_raises():
    time, waves, start, isolated, _, _ = synthetic_run()
    with pytest.raises(KeyError):
        blocks.gating_figures(time, {k: v for k, v in waves.items() if k != "x3"}, VDD, start, isolated, UI,
                              graded_start())
    waves["x3"] = np.zeros(time.size)
    with pytest.raises(blocks.BlockError):
        blocks.gating_figures(time, waves, VDD, start, isolated, UI, graded_start())


def test_a_run_with_no_held_release_takes_the_nand_delay():
    time, waves, start, isolated, _, _ = synthetic_run()
    # x3 rises just ahead of every x1 fall, so no release waits for gate_n
    falls = measure.crossings(time, waves["x1"], VDD / 2, -1)
    waves["x3"] = square(time, falls - 5e-12, falls + 0.2 * UI)
    found = blocks.gating_figures(time, waves, VDD, start, isolated, UI, graded_start())
    assert found["held_count"] == 0
    assert found["t_hold"] == pytest.approx(5e-12, abs=2e-12)


def test_free_period_of_a_slow_ring():
    time, waves, start, isolated, _, _ = synthetic_run(period=1.004 * UI)
    found = blocks.gating_figures(time, waves, VDD, start, isolated, 1.004 * UI, graded_start())
    assert found["free_period"] == pytest.approx(1.004 * UI, abs=1e-12)


def test_gating_run_steps_like_the_lane():
    from lumir import lane
    words = blocks.GATING_STEP.format(stop=84e-9).split()
    assert words[0] == "tran" and len(words) == 5
    assert words[4] == f"{lane.MAX_STEP_PS}p"


def test_release_time_takes_the_last_fall_before_the_next_gate_pulse():
    gates = np.array([1.0e-9, 1.9e-9])
    assert blocks.release_time(np.array([1.05e-9, 1.80e-9, 2.5e-9]), gates) == (pytest.approx(1.80e-9), True)
    assert blocks.release_time(np.array([1.80e-9, 1.05e-9][::-1]), gates) == (pytest.approx(1.80e-9), True)
    assert blocks.release_time(np.array([0.5e-9, 2.5e-9]), gates) == (pytest.approx(2.5e-9), False)
    assert blocks.release_time(np.array([1.5e-9]), gates[:1]) == (pytest.approx(1.5e-9), False)
    assert blocks.release_time(np.array([0.5e-9]), gates) == (math.inf, False)
