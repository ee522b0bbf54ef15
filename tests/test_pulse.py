import numpy as np
import pytest

from lumir import pulse

UI = pulse.UI
VDD = 1.8


def isolated_waves(sign=1, ck_phase=0.45, decided=None, data_delay=0.2, width=0.65):
    """One isolated bit of the given sign after a run, at the LA input and the sampler input."""
    t = np.linspace(0, 10 * UI, 20001)
    start = 4 * UI

    def nrz(delay):
        inside = (t >= start + delay * UI) & (t < start + (delay + width) * UI)
        return np.where(inside, sign, -sign) * 0.3

    ck = np.zeros_like(t)
    for edge in (start + (data_delay + ck_phase) * UI, start + (data_delay + ck_phase + 1.1) * UI):
        ck[(t >= edge) & (t < edge + 0.5 * UI)] = VDD
    decided = sign if decided is None else decided
    q_after = VDD if decided > 0 else 0.0
    q_before = 0.0 if sign > 0 else VDD
    q = np.where(t >= start + (data_delay + ck_phase + 0.2) * UI, q_after, q_before)
    return t, {"inp": nrz(0.0), "smp": nrz(data_delay), "ck": ck, "q": q}, start


@pytest.mark.parametrize("sign", [1, -1])
def test_isolated_bit_decided_right(sign):
    t, waves, start = isolated_waves(sign)
    assert pulse.decide(t, waves, VDD, start, sign) == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_isolated_bit_decided_wrong(sign):
    t, waves, start = isolated_waves(sign, decided=-sign)
    assert pulse.decide(t, waves, VDD, start, sign) == 1


def test_isolated_bit_without_a_clock_inside():
    # the sampling edge lands after the bit has ended at the sampler input
    t, waves, start = isolated_waves(1, ck_phase=0.7)
    assert pulse.decide(t, waves, VDD, start, 1) == 1


def test_missing_isolated_bit_fails():
    t, waves, start = isolated_waves(1)
    waves["inp"] = np.full_like(t, -0.3)
    with pytest.raises(pulse.PulseError):
        pulse.decide(t, waves, VDD, start, 1)


def test_pattern_widths_and_runs():
    levels, times, isolated, end = pulse.pattern()
    assert [sign for _, sign in isolated] == [1, -1]
    for start, sign in isolated:
        index = times.index(start)
        assert levels[index] == sign
        assert times[index + 1] - start == pytest.approx(pulse.WIDTH_UI * UI)
        assert levels[index - pulse.RUN:index] == [-sign] * pulse.RUN
    assert end > times[-1]


def test_searched_code_runs_the_ring_in_its_folder(monkeypatch, tmp_path):
    from lumir import osc

    def law(code):
        return 1 / (2 * (0.416e-9 + 59.3e-9 / osc.dac_current(code)))

    runs = []

    def frequency(code, folder, header=None, netlist=None):
        runs.append((code, folder, header, netlist))
        return law(code)

    monkeypatch.setattr(osc, "frequency", frequency)
    code, ring_hz = pulse.searched_code(tmp_path, "header.spice", "cells.spice")
    assert code == min(range(128), key=lambda c: abs(law(c) - 625e6))
    assert ring_hz == law(code)
    assert {c for c, *_ in runs} == {0, 64, 127, code, code - 1 if law(code) > 625e6 else code + 1}
    assert all(folder == tmp_path / f"osc_{c}" and (header, netlist) == ("header.spice", "cells.spice")
               for c, folder, header, netlist in runs)
