import numpy as np
import pytest

from lumir.model import blocks

UI = blocks.UI


def clocked_ramp(offset, cycles=80, span=20e-3, vdd=1.8):
    """A rising input ramp, a clock falling once a cycle, and q high where the input beats the offset."""
    time = np.linspace(0, cycles * UI, cycles * 200 + 1)
    ramp = -span / 2 + span * time / time[-1]
    ck = np.where((time % UI) < UI / 2, vdd, 0.0)
    q = np.where(ramp > offset, vdd, 0.0)
    return time, q, ramp, ck


@pytest.mark.parametrize("offset", [-4e-3, 1.5e-3, 6e-3])
def test_sampler_offset_finds_the_switch(offset):
    time, q, ramp, ck = clocked_ramp(offset)
    step = 20e-3 / 80
    assert blocks.sampler_offset(time, q, ramp, ck, 1.8) == pytest.approx(offset, abs=step)


def test_sampler_offset_sign():
    found = [blocks.sampler_offset(*clocked_ramp(value), 1.8) for value in (-3e-3, 3e-3)]
    assert found[0] < 0 < found[1]


def test_sampler_offset_needs_both_decisions():
    time, q, ramp, ck = clocked_ramp(0.0)
    with pytest.raises(blocks.BlockError):
        blocks.sampler_offset(time, np.full(time.size, 1.8), ramp, ck, 1.8)
    with pytest.raises(blocks.BlockError):
        blocks.sampler_offset(time, np.zeros(time.size), ramp, ck, 1.8)


def test_sampler_noise_keeps_the_least_in_saturation():
    found = {"drain_0": 1.79, "noise_0": 6.0, "drain_1": 1.05, "noise_1": 1.3e-3,
             "drain_2": 0.78, "noise_2": 0.8e-3, "drain_3": 0.1, "noise_3": 0.1}
    levels = blocks.SAMPLER_CK_LEVELS
    found.update({f"drain_{i}": 0.0 for i in range(4, len(levels))})
    found.update({f"noise_{i}": 0.2 for i in range(4, len(levels))})
    assert blocks.sampler_noise(found, 1.8) == pytest.approx(0.8e-3)
    found["drain_2"] = 0.2
    assert blocks.sampler_noise(found, 1.8) == pytest.approx(1.3e-3)


def test_sampler_noise_needs_every_level():
    with pytest.raises(blocks.BlockError):
        blocks.sampler_noise({"drain_0": 1.0, "noise_0": 1e-3}, 1.8)


def test_settling_time_of_a_known_exponential():
    time = np.linspace(0, 2e-6, 20001)
    tau = 50e-9
    wave = 0.8 * (1 - np.exp(-np.maximum(time - 100e-9, 0) / tau))
    assert blocks.settling_time(time, wave, 100e-9, 2e-6, 0.01) == pytest.approx(tau * np.log(100), rel=0.01)


def test_settling_time_needs_a_settled_end():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(blocks.BlockError):
        blocks.settling_time(time, time.copy(), 0.0, 1e-6, 0.01)


@pytest.mark.parametrize("tau", [0.1e-6, 0.3e-6])
def test_decay_time_constant(tau):
    time = np.linspace(0, 3e-6, 30001)
    wave = 0.02 + 0.08 * np.exp(-time / tau)
    assert blocks.decay_time_constant(time, wave, 0.0, 3e-6) == pytest.approx(tau, rel=0.01)


def test_decay_time_constant_of_a_negative_step():
    time = np.linspace(0, 3e-6, 30001)
    wave = -0.02 - 0.1 * np.exp(-time / 0.2e-6)
    assert blocks.decay_time_constant(time, wave, 0.0, 3e-6) == pytest.approx(0.2e-6, rel=0.01)


def test_decay_time_constant_interpolates_a_coarse_step():
    time = np.arange(0, 1e-6, 2e-9) + 0.7e-9
    tau = 36e-9
    assert blocks.decay_time_constant(time, 0.02 + 0.03 * np.exp(-time / tau), 0.0, 1e-6) == \
        pytest.approx(tau, rel=0.01)


def test_decay_time_constant_skips_a_rise_from_the_other_side():
    # the mid tap after the release, from zero through its final value to a peak and back
    time = np.linspace(0, 1e-6, 10001)
    tau = 40e-9
    wave = 0.023 + 0.02 * np.exp(-time / tau) - 0.043 * np.exp(-time / 5e-9)
    found = blocks.decay_time_constant(time, wave, 0.0, 1e-6)
    assert 0.8 * tau < found < 1.3 * tau


def test_decay_time_constant_skips_a_sample_ahead_of_the_step():
    time = np.linspace(0, 3e-6, 3001)
    tau = 0.38e-6
    wave = np.where(time < 1e-9, 0.023, -0.022 * np.exp(-(time - 1e-9) / tau))
    assert blocks.decay_time_constant(time, wave, 0.0, 3e-6) == pytest.approx(tau, rel=0.01)


def test_decay_time_constant_needs_a_decay():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(blocks.BlockError):
        blocks.decay_time_constant(time, np.full(time.size, 0.1), 0.0, 1e-6)


def test_decay_time_constant_needs_the_decay_inside_the_window():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(blocks.BlockError):
        blocks.decay_time_constant(time, np.exp(-time / 1e-6), 0.0, 1e-6 / 2)
    with pytest.raises(blocks.BlockError):
        blocks.decay_time_constant(time, np.exp(-time / 1e-9), 2e-6, 3e-6)


# WAKE

def settling(time, start, tau, final):
    return final * (1 - np.exp(-np.maximum(time - start, 0) / tau))


@pytest.mark.parametrize("order", [("ctle", "la", "edge"), ("edge", "la", "ctle")])
def test_latest_settling_takes_the_slowest_supply(order):
    time = np.linspace(0, 1e-6, 10001)
    taus = {"ctle": 10e-9, "la": 40e-9, "edge": 20e-9}
    supplies = {name: settling(time, 20e-9, taus[name], -1e-3) for name in order}
    found, name = blocks.latest_settling(time, supplies, 20e-9, 1e-6, 0.01)
    assert name == "la"
    assert found == pytest.approx(40e-9 * np.log(100), rel=0.01)


def test_latest_settling_fails_on_no_supply_or_an_unsettled_one():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(blocks.BlockError):
        blocks.latest_settling(time, {}, 0.0, 1e-6, 0.01)
    with pytest.raises(blocks.BlockError, match="edge"):
        blocks.latest_settling(time, {"la": np.ones(time.size), "edge": time.copy()}, 0.0, 1e-6, 0.01)


def frontend_of(residual=0.25, loop_hz=0.5e6, mid_gain=4.0, ctle_gain=1.2):
    f = np.logspace(3, 10, 85)
    s = 1j * f
    mid = mid_gain * (s + residual * loop_hz) / (s + loop_hz) / (1 + s / 4e9)
    ctle = np.full(f.size, ctle_gain, dtype=complex)
    pairs = lambda h: np.column_stack((h.real, h.imag)).tolist()
    return {"ac_frequency": f.tolist(), "la_mid_response": pairs(mid), "ctle_response": [pairs(ctle)] * 8}


def test_offset_scale_reads_the_residual_and_the_gain():
    residual, gain = blocks.offset_scale(frontend_of())
    assert residual == pytest.approx(0.25, rel=0.01)
    assert gain == pytest.approx(4.8, rel=0.01)
    residual, gain = blocks.offset_scale(frontend_of(residual=0.2, ctle_gain=0.6))
    assert residual == pytest.approx(0.2, rel=0.01)
    assert gain == pytest.approx(2.4, rel=0.01)


@pytest.mark.parametrize("broken", ["no mid", "short ctle", "no shelf"])
def test_offset_scale_fails_on_a_broken_front_end(broken):
    frontend = frontend_of(residual=1.0) if broken == "no shelf" else frontend_of()
    if broken == "no mid":
        del frontend["la_mid_response"]
    if broken == "short ctle":
        frontend["ctle_response"] = [frontend["ctle_response"][0][:10]]
    with pytest.raises(blocks.BlockError):
        blocks.offset_scale(frontend)


def test_wake_offset_steps():
    points = blocks.wake_offset_steps(0.046)
    times, levels = zip(*points)
    assert list(times) == sorted(times)
    assert levels[0] == 0.046
    assert np.interp(blocks.WAKE_CLEAR - 1e-9, times, levels) == pytest.approx(0.046)
    assert np.interp(blocks.WAKE_FAST - 1e-9, times, levels) == 0.0
    assert np.interp(blocks.WAKE_CLEAR_AGAIN - 1e-9, times, levels) == pytest.approx(0.046)
    assert np.interp(blocks.WAKE_SLOW - 1e-9, times, levels) == 0.0
    assert np.interp(blocks.WAKE_STOP, times, levels) == pytest.approx(0.046)


def wake_waves(start=0.046, nulled=0.023, gain=4.5, tau_fast=40e-9, tau=0.38e-6):
    """The wake run as a single-pole loop on each offset step, with the LA's supply last to settle."""
    time = np.arange(0, blocks.WAKE_STOP, 1e-9)
    offset = np.zeros(time.size)
    after = lambda at: np.maximum(time - at, 0)
    rise = time >= blocks.WAKE_RELEASE
    offset[rise] = nulled + (start - nulled) * np.exp(-after(blocks.WAKE_RELEASE)[rise] / tau_fast)
    for at, level, left, constant in ((blocks.WAKE_CLEAR, 0.0, nulled - start, tau_fast),
                                      (blocks.WAKE_FAST, start, 0.0, tau_fast),
                                      (blocks.WAKE_CLEAR_AGAIN, 0.0, nulled - start, tau_fast),
                                      (blocks.WAKE_SLOW, start, 0.0, tau)):
        later = time >= at
        target = nulled if level else 0.0
        step = (start if level else left)
        offset[later] = target + (step - target) * np.exp(-after(at)[later] / constant)
    waves = {"ctle": settling(time, blocks.WAKE_RELEASE, 10e-9, -2.3e-3),
             "la": settling(time, blocks.WAKE_RELEASE, 30e-9, -3.4e-3),
             "edge": settling(time, blocks.WAKE_RELEASE, 15e-9, -0.7e-3),
             "mid": gain * offset}
    return time, waves


def test_wake_figures_known_answer():
    time, waves = wake_waves()
    found = blocks.wake_figures(time, waves, 0.046, 4.5)
    assert found["offset_unnulled_v"] == 0.046
    assert found["offset_nulled_v"] == pytest.approx(0.023, rel=0.01)
    assert found["offset_tau_wake_s"] == pytest.approx(40e-9, rel=0.03)
    assert found["offset_tau_s"] == pytest.approx(0.38e-6, rel=0.03)
    assert found["bias_settle_s"] == pytest.approx(30e-9 * np.log(100), rel=0.03)


def test_wake_figures_keep_the_two_time_constants_apart():
    time, waves = wake_waves(tau_fast=25e-9, tau=0.25e-6)
    found = blocks.wake_figures(time, waves, 0.046, 4.5)
    assert found["offset_tau_wake_s"] == pytest.approx(25e-9, rel=0.03)
    assert found["offset_tau_s"] == pytest.approx(0.25e-6, rel=0.03)


def test_wake_figures_refer_the_mid_tap_to_the_input():
    time, waves = wake_waves(gain=9.0)
    assert blocks.wake_figures(time, waves, 0.046, 4.5)["offset_nulled_v"] == pytest.approx(0.046, rel=0.01)


def test_wake_figures_fail_on_missing_or_garbled_input():
    time, waves = wake_waves()
    del waves["edge"]
    with pytest.raises(blocks.BlockError, match="edge"):
        blocks.wake_figures(time, waves, 0.046, 4.5)
    time, waves = wake_waves()
    with pytest.raises(blocks.BlockError):
        blocks.wake_figures(time, waves, 0.046, 0.0)
    flat = dict(waves, mid=np.zeros(time.size))
    with pytest.raises(blocks.BlockError):
        blocks.wake_figures(time, flat, 0.046, 4.5)


def test_wake_run_starts_from_four_sigma_of_the_raw_offset(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(blocks, "offset_scale", lambda frontend: (frontend["residual"], 4.5))
    monkeypatch.setattr(blocks, "_run", lambda corner, folder, name, title, body: decks.append(body))
    monkeypatch.setattr(blocks.spice, "read_wrdata",
                        lambda path, names: wake_waves(start=blocks.WAKE_START, nulled=4e-3))
    corner = blocks.Corner("tt", tmp_path / "header", tmp_path / "cells", 1.8, 27.0)
    found = [blocks.wake_run(corner, tmp_path, {"residual": residual}) for residual in (0.13, 0.22)]
    assert blocks.WAKE_START == pytest.approx(4 * blocks.RAW_OFFSET_SIGMA)
    assert [f["offset_unnulled_v"] for f in found] == [blocks.WAKE_START] * 2
    assert found[0]["offset_nulled_v"] == pytest.approx(4e-3, rel=0.01)
    offset = decks[0].split("voffp ctle_inp padp pwl(")[1].split(")")[0].split()
    assert float(offset[1]) == pytest.approx(blocks.WAKE_START / 2)
    assert decks[0] == decks[1]


def test_dac_current_carries():
    assert blocks.dac_current(16) / blocks.dac_current(15) == pytest.approx(104 / 103)
    assert blocks.dac_current(127) / blocks.dac_current(0) == pytest.approx(103 / 88 * (13 / 11) ** 7)


def test_ring_table_passes_through_every_run():
    codes = [0, 70, 71, 127]
    law = 300e6 * (blocks.dac_current(np.arange(128)) / blocks.dac_current(0)) ** 0.6
    values = law[codes] * np.array([1.0, 1.002, 0.999, 1.0])
    table = blocks.ring_table(codes, values)
    assert table[codes] == pytest.approx(values)
    assert table[40] == pytest.approx(law[40], rel=0.003)
    assert np.all(np.diff(table) > 0)


def test_ring_table_in_any_order():
    law = 300e6 * (blocks.dac_current(np.arange(128)) / blocks.dac_current(0)) ** 0.6
    forward = blocks.ring_table([0, 64, 127], law[[0, 64, 127]])
    backward = blocks.ring_table([127, 0, 64], law[[127, 0, 64]])
    assert forward == pytest.approx(backward)


def test_ring_codes_ends_on_the_pair_across_the_target():
    law = 300e6 * (blocks.dac_current(np.arange(128)) / blocks.dac_current(0)) ** 0.65
    calls = []

    def measure(code):
        calls.append(code)
        return law[code] * 1.01, law[code]

    code, found = blocks.ring_codes(measure, {0: measure(0), 127: measure(127)})
    nearest = min(found, key=lambda c: abs(found[c][0] - 625e6))
    assert code == nearest == int(np.argmin(np.abs(law * 1.01 - 625e6)))
    assert found[code] == (law[code] * 1.01, law[code])
    across = nearest - 1 if found[nearest][0] > 625e6 else nearest + 1
    assert across in found
    assert len(calls) <= 6


def test_ring_codes_fail_on_a_ring_that_does_not_rise():
    with pytest.raises(blocks.BlockError):
        blocks.ring_codes(lambda code: (1.0, 1.0), {})


def test_plateau_reads_runs_only():
    time = np.linspace(0, 10 * UI, 10001)
    bits = np.array([1, 0, 0, 0, 1, 1, 0, 1, 0, 0])
    wave = 0.5 * (2 * bits[np.minimum((time / UI).astype(int), 9)] - 1)
    crossings = UI * np.array([1, 4, 6, 7, 8])
    assert blocks._plateau(time, wave, crossings) == pytest.approx(0.5)
    with pytest.raises(blocks.BlockError):
        blocks._plateau(time, wave, UI * np.array([1, 2, 3]))


# RUN PLAN OF characterise

def ring_law(code, kelvin=0.0):
    """The extracted ring at tt near its ends and middle, 0.1% slower a kelvin."""
    hz = 1 / (2 * (0.416e-9 + 59.3e-9 / blocks.dac_current(code)))
    return hz * (1 - 1e-3 * kelvin), hz * 0.95


@pytest.fixture
def planned(monkeypatch, tmp_path):
    """characterise with every simulation replaced, returning the ring runs and the gating run made."""
    made = {"ring": [], "gating": [], "graded": []}

    def ring_run(corner, code, folder, kelvin=0.0):
        made["ring"].append((code, kelvin))
        return ring_law(code, kelvin)

    def gating_run(corner, code, ring_hz, folder, graded=True):
        made["gating"].append((code, ring_hz))
        made["graded"].append(graded)
        return {"pulse": 0.7e-9, "cpu_seconds": 90.0}

    monkeypatch.setattr(blocks, "ring_run", ring_run)
    monkeypatch.setattr(blocks, "gating_run", gating_run)
    monkeypatch.setattr(blocks, "frontend_run", lambda corner, folder: {"ac_frequency": [1.0]})
    monkeypatch.setattr(blocks, "_run", lambda *args: "frontend_noise_vrms = 1e-4\n")
    monkeypatch.setattr(blocks, "sampler_runs", lambda corner, folder: (1e-3, 2e-4))
    def wake_run(corner, folder, frontend):
        made["wake"] = frontend
        return {"bias_settle_s": 3e-8}

    monkeypatch.setattr(blocks, "wake_run", wake_run)
    corner = blocks.Corner("tt", tmp_path / "header", tmp_path / "cells", 1.8, 27.0)

    def run(**options):
        made["ring"].clear()
        made["gating"].clear()
        made["graded"].clear()
        return blocks.characterise(corner, tmp_path, log=lambda text: None, **options), made
    return run


def test_characterise_searches_and_drifts_at_the_nearest_code(planned):
    figures, made = planned()
    assert made["wake"] == {"ac_frequency": [1.0]}
    nearest = min(range(128), key=lambda c: abs(ring_law(c)[0] - 625e6))
    assert figures.gating["code"] == nearest
    assert figures.gating["ring_hz"] == ring_law(nearest)[0]
    assert (nearest, 0.0) in made["ring"] and (nearest, blocks.DRIFT_KELVIN) in made["ring"]
    assert figures.drift_per_kelvin == pytest.approx(-1e-3)
    assert len(made["ring"]) == 6


def test_characterise_without_drift_carries_none(planned):
    figures, made = planned(drift=False)
    assert figures.drift_per_kelvin is None
    assert all(kelvin == 0.0 for _, kelvin in made["ring"])
    assert len(made["ring"]) == 5


def test_characterise_without_search_runs_the_start_codes_only(planned):
    figures, made = planned(search=False, drift=False)
    assert sorted(code for code, _ in made["ring"]) == [0, 64, 127]
    assert figures.ring_codes == [0, 64, 127]
    code, ring_hz = made["gating"][0]
    table = blocks.ring_table([0, 64, 127], [ring_law(c)[0] for c in (0, 64, 127)])
    assert code == min(range(128), key=lambda c: abs(ring_law(c)[0] - 625e6))
    assert ring_hz == pytest.approx(table[code])
    assert figures.drift_per_kelvin is None


def test_characterise_grades_the_ones_unless_told_not_to(planned):
    _, made = planned()
    assert made["graded"] == [True]
    _, made = planned(search=False, drift=False, graded=False)
    assert made["graded"] == [False]


def test_characterise_refuses_drift_without_search(planned):
    with pytest.raises(blocks.BlockError):
        planned(search=False, drift=True)
