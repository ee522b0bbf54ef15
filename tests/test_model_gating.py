import numpy as np
import pytest

from lumir import measure
from lumir.model import blocks

UI = blocks.UI
VDD = 1.8
T_DATA, T_RISE, T_FALL = 180e-12, 340e-12, 360e-12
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


def synthetic_run(period=UI, clock_to_q=CLOCK_TO_Q, low=LOW):
    """Waveforms of the gating run from known delays, releases by the NAND's rules."""
    levels, times, isolated, stop = blocks.gating_pattern()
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
    return time, waves, times[len(blocks.PREAMBLE) // 2], isolated, gate_fall, releases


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


@pytest.fixture(scope="module")
def found():
    time, waves, start, isolated, _, _ = synthetic_run()
    return blocks.gating_figures(time, waves, VDD, start, isolated, UI)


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


def isolated_gap(isolated, releases, width):
    """Release gap of the isolated bit of this width, from the synthetic ring's own record."""
    begin = isolated[blocks.ISOLATED_WIDTHS.index(width)][0]
    return [entry for entry in releases if begin + 0.4 * UI < entry[0] < begin + 1.5 * UI][0][1]


def test_least_release_gap_is_resolved(found):
    # The ck pulse of an isolated bit lasts its gap plus T_SET, so the threshold is 180 ps. The
    # 0.635 UI bit keeps its clock with a gap of 202 ps, the 0.60 UI bit loses it with 178 ps, and
    # the 0.50 UI bit releases after its second pulse.
    time, waves, start, isolated, _, releases = synthetic_run()
    gap = lambda width: isolated_gap(isolated, releases, width)

    assert found["clock_to_q"] == pytest.approx(CLOCK_TO_Q, abs=2e-12)
    assert CLOCK_TO_Q <= gap(0.635) + T_SET < gap(0.64) + T_SET
    assert found["kept_gap"] == pytest.approx(gap(0.635), abs=3e-12)
    assert gap(0.50) is None
    assert found["failed_gap"] == pytest.approx(gap(0.60), abs=3e-12)
    assert gap(0.55) < gap(0.60) < found["least_gap"] < gap(0.635)
    assert found["ck_high_less_gap"] == pytest.approx(T_SET, abs=2e-12)
    assert found["least_gap"] == pytest.approx(CLOCK_TO_Q - T_SET, abs=2e-12)


def test_least_release_gap_follows_the_clock_to_q_time():
    # 256 ps puts the threshold at 236 ps, between the lost 0.635 UI bit (202 ps) and the kept
    # 0.64 UI bit (242 ps).
    time, waves, start, isolated, _, releases = synthetic_run(clock_to_q=256e-12)
    found = blocks.gating_figures(time, waves, VDD, start, isolated, UI)
    assert found["clock_to_q"] == pytest.approx(256e-12, abs=2e-12)
    assert found["least_gap"] == pytest.approx(256e-12 - T_SET, abs=2e-12)
    assert found["kept_gap"] == pytest.approx(isolated_gap(isolated, releases, 0.64), abs=3e-12)
    assert found["failed_gap"] == pytest.approx(isolated_gap(isolated, releases, 0.635), abs=3e-12)


def test_a_pulse_that_races_the_ring_is_left_out():
    # With a low half of 0.40 UI, x1 rises by itself 90 ps before the 0.95 UI bit's second pulse,
    # so that bit's ck pulse is shorter than its gap. Taken in, it would put the threshold at
    # 290 ps, above the least kept gap (the 0.60 UI bit's 190 ps).
    time, waves, start, isolated, _, releases = synthetic_run(low=0.40 * UI)
    assert isolated_gap(isolated, releases, 0.95) is None
    found = blocks.gating_figures(time, waves, VDD, start, isolated, UI)
    assert found["kept_gap"] == pytest.approx(isolated_gap(isolated, releases, 0.60), abs=3e-12)
    assert found["kept_gap"] == pytest.approx(190e-12, abs=3e-12)
    assert found["failed_gap"] == pytest.approx(isolated_gap(isolated, releases, 0.55), abs=3e-12)
    assert found["least_gap"] == pytest.approx(CLOCK_TO_Q - T_SET, abs=2e-12)


def test_gap_threshold_takes_the_least_ck_time_beyond_the_gap():
    for beyond in ([120e-12, 117e-12], [117e-12, 120e-12]):
        threshold = blocks.gap_threshold(265.9e-12, beyond, 242.9e-12, 148.7e-12)
        assert threshold == pytest.approx(148.9e-12, abs=0.1e-12)
    assert blocks.gap_threshold(200e-12, [90e-12], 150e-12) == pytest.approx(110e-12, abs=0.1e-12)


@pytest.mark.parametrize("beyond, kept, failed", [
    ([117e-12], 140e-12, 100e-12),          # above the least kept gap
    ([117e-12], 242.9e-12, 150e-12),        # below the largest failed gap
    ([], 242.9e-12, 148.7e-12),             # no pulse ended by a gate pulse
    ([117e-12, float("nan")], 242.9e-12, 148.7e-12),
    ([300e-12], 242.9e-12, None),           # no gap at all
])
def test_gap_threshold_outside_its_bracket_raises(beyond, kept, failed):
    with pytest.raises(blocks.BlockError):
        blocks.gap_threshold(265.9e-12, beyond, kept, failed)


def test_isolated_bits_follow_runs_of_four():
    levels, times, isolated, stop = blocks.gating_pattern()
    assert len(isolated) == len(blocks.ISOLATED_WIDTHS)
    assert {0.64, 0.635} <= set(blocks.ISOLATED_WIDTHS)
    for (begin, sign), width in zip(isolated, blocks.ISOLATED_WIDTHS):
        at = times.index(begin)
        assert levels[at] == sign and levels[at + 1] == -sign
        assert times[at + 1] - begin == pytest.approx(width * UI)
        assert levels[at - blocks.RUN:at] == [-sign] * blocks.RUN
        assert begin - times[at - blocks.RUN] == pytest.approx(blocks.RUN * UI)
    assert stop == pytest.approx(isolated[-1][0] + blocks.RUN * UI)


def test_swing_of_the_runs(found):
    assert found["mid_swing"] == pytest.approx(0.4, abs=1e-3)
    assert found["out_swing"] == pytest.approx(0.4, abs=1e-3)


def test_a_run_without_isolated_bits_raises():
    time, waves, start, isolated, _, _ = synthetic_run()
    with pytest.raises(blocks.BlockError):
        blocks.gating_figures(time, waves, VDD, time[-1] - 3 * UI, isolated, UI)


def test_a_run_without_x3_raises():
    time, waves, start, isolated, _, _ = synthetic_run()
    with pytest.raises(KeyError):
        blocks.gating_figures(time, {k: v for k, v in waves.items() if k != "x3"}, VDD, start, isolated, UI)
    waves["x3"] = np.zeros(time.size)
    with pytest.raises(blocks.BlockError):
        blocks.gating_figures(time, waves, VDD, start, isolated, UI)


def test_a_run_with_no_held_release_takes_the_nand_delay():
    time, waves, start, isolated, _, _ = synthetic_run()
    # x3 rises just ahead of every x1 fall, so no release waits for gate_n
    falls = measure.crossings(time, waves["x1"], VDD / 2, -1)
    waves["x3"] = square(time, falls - 5e-12, falls + 0.2 * UI)
    found = blocks.gating_figures(time, waves, VDD, start, isolated, UI)
    assert found["held_count"] == 0
    assert found["t_hold"] == pytest.approx(5e-12, abs=2e-12)


def test_free_period_of_a_slow_ring():
    time, waves, start, isolated, _, _ = synthetic_run(period=1.004 * UI)
    found = blocks.gating_figures(time, waves, VDD, start, isolated, 1.004 * UI)
    assert found["free_period"] == pytest.approx(1.004 * UI, abs=1e-12)


def test_gating_run_steps_like_the_lane():
    from lumir import lane
    words = blocks.GATING_STEP.format(stop=84e-9).split()
    assert words[0] == "tran" and len(words) == 5
    assert words[4] == f"{lane.MAX_STEP_PS}p"
