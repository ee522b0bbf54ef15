import numpy as np
import pytest

from lumir.model import blocks

UI = blocks.UI
VDD = 1.8
T_DATA, T_RISE, T_FALL, T_GATE = 180e-12, 340e-12, 360e-12, 10e-12
PULSE, T_NAND, T_CK, CLOCK_TO_Q = 0.45 * UI, 60e-12, 100e-12, 200e-12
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


def synthetic_run(period=UI):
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
    gate_fall = [t + T_GATE for t in slicer]
    gate_rise = [t + PULSE for t in gate_fall]
    gate = square(time, gate_rise, gate_fall, start_high=True)

    x1_rise, x1_fall = [], []
    for index, (fall, rise) in enumerate(zip(gate_fall, gate_rise)):
        x1_rise.append(fall + T_NAND)
        release = max(fall + period / 2, rise) + T_NAND
        following = gate_fall[index + 1] + T_NAND if index + 1 < len(gate_fall) else time[-1]
        while release < following:
            x1_fall.append(release)
            if release + period / 2 < following:
                x1_rise.append(release + period / 2)
            release += period
    x1 = square(time, x1_rise, x1_fall, start_high=True)
    ck_rise = [t + T_CK for t in x1_fall]
    ck_fall = [t + T_CK for t in x1_rise]
    ck = square(time, ck_rise, ck_fall)

    # q follows the sample one clock-to-q time after each ck rise
    q_rise, q_fall, state = [], [], 0
    for when in ck_rise:
        value = 1 if np.interp(when, time, smp) > 0 else 0
        if value != state:
            (q_rise if value else q_fall).append(when + CLOCK_TO_Q)
            state = value
    q = square(time, q_rise, q_fall)
    waves = {"mid": mid, "smp": smp, "d": d, "gate_n": gate, "ck": ck, "q": q, "x1": x1}
    return time, waves, times[len(blocks.PREAMBLE) // 2], isolated


@pytest.fixture(scope="module")
def found():
    time, waves, start, isolated = synthetic_run()
    return blocks.gating_figures(time, waves, VDD, start, isolated, UI)


def test_delays_of_the_data_path(found):
    assert found["t_data"] == pytest.approx(T_DATA, abs=2e-12)
    assert found["t_slicer_rise"] == pytest.approx(T_RISE, abs=2e-12)
    assert found["t_slicer_fall"] == pytest.approx(T_FALL, abs=2e-12)


def test_delays_of_the_gating_path(found):
    assert found["pulse"] == pytest.approx(PULSE, abs=2e-12)
    assert found["t_nand"] == pytest.approx(T_NAND, abs=2e-12)
    assert found["t_ck"] == pytest.approx(T_CK, abs=2e-12)
    assert found["t_slicer"] + found["t_gate"] == pytest.approx(0.5 * (T_RISE + T_FALL) + T_GATE, abs=12e-12)


def test_least_release_gap(found):
    # 0.80 and 0.65 UI bits are clocked, and the 0.50 UI bit's release comes after its second pulse
    assert found["clock_to_q"] == pytest.approx(CLOCK_TO_Q, abs=2e-12)
    expected = 0.65 * UI + T_RISE - T_FALL - UI / 2 - T_NAND  # an isolated zero, falling first
    assert found["least_gap"] == pytest.approx(expected, abs=3e-12)
    assert found["failed_gap"] <= 0.0


def test_swing_of_the_runs(found):
    assert found["mid_swing"] == pytest.approx(0.4, abs=1e-3)
    assert found["out_swing"] == pytest.approx(0.4, abs=1e-3)


def test_a_run_without_isolated_bits_raises():
    time, waves, start, isolated = synthetic_run()
    with pytest.raises(blocks.BlockError):
        blocks.gating_figures(time, waves, VDD, time[-1] - 3 * UI, isolated, UI)
