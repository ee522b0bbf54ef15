import importlib.util
from pathlib import Path

import pytest

from lumir import spice

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("osc_headroom", ROOT / "benches" / "osc_headroom.py")
osc_headroom = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(osc_headroom)


# HEADROOM

def test_headroom_known_answer():
    assert osc_headroom.headroom_pct(641.4e6) == pytest.approx(2.624)
    assert osc_headroom.headroom_pct(612.5e6) == pytest.approx(-2.0)


@pytest.mark.parametrize("runs", [{1: 650e6, 2: 630e6}, {1: 630e6, 2: 650e6}])
def test_least_headroom_takes_the_slowest_seed_in_either_order(runs):
    least, seed = osc_headroom.least_headroom(runs)
    assert least == pytest.approx(0.8)
    assert runs[seed] == 630e6


@pytest.mark.parametrize("value", [float("nan"), 0.0, -641e6, None, "641e6"])
def test_garbled_frequency_raises(value):
    with pytest.raises(ValueError):
        osc_headroom.least_headroom({1: 640e6, 2: value})


def test_no_seed_raises():
    with pytest.raises(ValueError):
        osc_headroom.least_headroom({})


# COMMAND

@pytest.fixture
def bench(monkeypatch, tmp_path):
    monkeypatch.setattr(osc_headroom, "cells", lambda folder: tmp_path / "cells.spice")
    monkeypatch.setattr(osc_headroom.osc, "view", lambda netlist: "extracted")
    return tmp_path


def test_command_prints_the_least_headroom(bench, monkeypatch, capsys):
    by_seed = {None: 641.4e6, 1: 640e6, 2: 631.25e6, 3: 645e6}
    monkeypatch.setattr(osc_headroom, "top_code", lambda seed, folder, corner, netlist: by_seed[seed])
    assert osc_headroom.main(["--seeds", "3", "--workers", "1", "--dir", str(bench)]) == 0
    out = capsys.readouterr().out
    assert "least_headroom_pct = 1" in out
    assert "least_headroom_seed = 2" in out


def test_command_fails_when_a_simulation_fails(bench, monkeypatch, capsys):
    def failing(seed, folder, corner, netlist):
        if seed == 2:
            raise spice.SimulationError("no ck frequency for code 127")
        return 641e6

    monkeypatch.setattr(osc_headroom, "top_code", failing)
    assert osc_headroom.main(["--seeds", "3", "--workers", "1", "--dir", str(bench)]) == 1
    assert "osc_headroom failed" in capsys.readouterr().err


def test_top_code_writes_a_seeded_header(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(osc_headroom.osc, "frequency",
                        lambda code, folder, header=None, netlist=None: calls.append((code, header)) or 640e6)
    osc_headroom.top_code(7, tmp_path, "ss_hot", tmp_path / "cells.spice")
    osc_headroom.top_code(None, tmp_path, "ss_hot", tmp_path / "cells.spice")
    seeded, nominal = (Path(header).read_text() for _, header in calls)
    assert [code for code, _ in calls] == [127, 127]
    assert ".param MC_MM_SWITCH=1" in seeded and ".option seed=7" in seeded
    assert ".param MC_MM_SWITCH=0" in nominal
