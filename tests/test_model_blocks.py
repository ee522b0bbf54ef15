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


def test_decay_time_constant_needs_a_decay():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(blocks.BlockError):
        blocks.decay_time_constant(time, np.full(time.size, 0.1), 0.0, 1e-6)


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
    made = {"ring": [], "gating": []}

    def ring_run(corner, code, folder, kelvin=0.0):
        made["ring"].append((code, kelvin))
        return ring_law(code, kelvin)

    def gating_run(corner, code, ring_hz, folder):
        made["gating"].append((code, ring_hz))
        return {"pulse": 0.7e-9, "cpu_seconds": 90.0}

    monkeypatch.setattr(blocks, "ring_run", ring_run)
    monkeypatch.setattr(blocks, "gating_run", gating_run)
    monkeypatch.setattr(blocks, "frontend_run", lambda corner, folder: {"ac_frequency": [1.0]})
    monkeypatch.setattr(blocks, "_run", lambda *args: "frontend_noise_vrms = 1e-4\n")
    monkeypatch.setattr(blocks, "sampler_runs", lambda corner, folder: (1e-3, 2e-4))
    monkeypatch.setattr(blocks, "wake_run", lambda corner, folder: {"bias_settle_s": 3e-8})
    corner = blocks.Corner("tt", tmp_path / "header", tmp_path / "cells", 1.8, 27.0)

    def run(**options):
        made["ring"].clear()
        made["gating"].clear()
        return blocks.characterise(corner, tmp_path, log=lambda text: None, **options), made
    return run


def test_characterise_searches_and_drifts_at_the_nearest_code(planned):
    figures, made = planned()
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


def test_characterise_refuses_drift_without_search(planned):
    with pytest.raises(blocks.BlockError):
        planned(search=False, drift=True)
