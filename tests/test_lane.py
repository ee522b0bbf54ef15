import pytest

from lumir import lane, spice
from lumir.model import bench as model_bench


def test_lane_trains_without_a_drift_run(monkeypatch, tmp_path):
    asked = []

    def trained_link(channel, corner, header, netlist, vdd, folder, **options):
        asked.append((channel, options))
        return {"dac_code": 45, "ctle_code": 4, "timeout": False, "state": "TRACK"}, None, None

    def stop(text, folder, name="run"):
        raise spice.SimulationError("stopped after the training")

    monkeypatch.setattr(model_bench, "trained_link", trained_link)
    monkeypatch.setattr(spice, "run", stop)
    with pytest.raises(spice.SimulationError, match="stopped"):
        lane.run("long", "tt", tmp_path, "header.spice", "cells.spice", 1.8)
    assert asked == [("long", {})]


def test_lane_says_it_carries_no_drift_figure(monkeypatch, tmp_path, capsys):
    figures = {"trained_dac_code": 45, "dac_code": 45, "ctle_code": 4, "preamble_mean_mv": 0.1}
    monkeypatch.setattr(spice, "bench_files", lambda corner, folder, cells=None: ("h", "n", 1.8))
    monkeypatch.setattr(lane, "run", lambda *args: dict(figures))
    assert lane.main(["--corner", "tt", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == f"# {lane.NO_DRIFT}"
    assert "dac_code = 45" in printed


def test_lane_with_codes_by_hand_says_nothing_of_drift(monkeypatch, tmp_path, capsys):
    figures = {"dac_code": 45, "ctle_code": 4, "preamble_mean_mv": 0.1}
    monkeypatch.setattr(spice, "bench_files", lambda corner, folder, cells=None: ("h", "n", 1.8))
    monkeypatch.setattr(lane, "run", lambda *args: dict(figures))
    assert lane.main(["--corner", "tt", "--dir", str(tmp_path), "--dac-code", "45", "--ctle-code", "4"]) == 0
    assert "drift" not in capsys.readouterr().out


def test_a_lane_that_fails_on_klu_runs_again_on_sparse_and_then_fails(monkeypatch, tmp_path):
    decks = []

    def fail(text, folder, name="run"):
        decks.append(text)
        raise spice.SimulationError("timestep too small")

    monkeypatch.setattr(spice, "run", fail)
    with pytest.raises(spice.SimulationError, match="timestep"):
        lane.run("long", "tt", tmp_path, "header.spice", "cells.spice", 1.8, dac_code=45, ctle_code=4)
    assert len(decks) == 2
    assert ".option abstol=1e-10" in decks[0] and ".options sparse" not in decks[0]
    assert ".options sparse" in decks[1] and "abstol" not in decks[1]


def _agreement(monkeypatch, model_width):
    monkeypatch.setattr(lane.link, "eye", lambda p, bits, code: (model_width, 0.3))
    monkeypatch.setattr(lane.link, "phases", lambda p, bits, code: [0.45, 0.50])
    found = {"eye_width_ui": 0.92, "sampling_phase_min_ui": 0.44, "sampling_phase_max_ui": 0.52}
    return lane.model_agreement(None, 4, found)


@pytest.mark.parametrize("model_width, difference", [(0.95, 0.03), (0.86, 0.06), (1.0, 0.08)])
def test_eye_width_difference_is_the_magnitude_in_ui(monkeypatch, model_width, difference):
    figures = _agreement(monkeypatch, model_width)
    assert figures["eye_width_difference_ui"] == pytest.approx(difference, abs=1e-12)
    assert figures["phase_error_ui"] == pytest.approx(0.02, abs=1e-12)


def test_an_eye_without_isi_passes_the_percentage_but_not_the_difference(monkeypatch):
    figures = _agreement(monkeypatch, 1.0)
    assert figures["eye_width_error_pct"] < 20
    assert figures["eye_width_difference_ui"] > 0.04
