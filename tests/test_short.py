import sys
import types

import pytest

from lumir import lane, short


def model_with(result, asked=None):
    bench = types.ModuleType("lumir.model.bench")

    def trained_link(*args, **options):
        if asked is not None:
            asked.update(options)
        return result, None, None

    bench.trained_link = trained_link
    return bench


@pytest.fixture
def fake_model(monkeypatch):
    def install(result, asked=None):
        monkeypatch.setitem(sys.modules, "lumir.model.bench", model_with(result, asked))
        import lumir.model
        monkeypatch.setattr(lumir.model, "bench", sys.modules["lumir.model.bench"], raising=False)
    return install


def test_trained_code_comes_from_the_model(fake_model, tmp_path):
    fake_model({"ctle_code": 3, "dac_code": 70})
    assert short.trained_code("tt", "h", "n", 1.8, tmp_path) == 3


def test_trained_code_asks_for_no_search_no_drift_and_no_graded_ones(fake_model, tmp_path):
    asked = {}
    fake_model({"ctle_code": 3, "dac_code": 70}, asked)
    short.trained_code("tt", "h", "n", 1.8, tmp_path)
    assert asked == {"search": False, "drift": False, "graded": False}


@pytest.mark.parametrize("result", [{"dac_code": 70}, {"ctle_code": 9, "dac_code": 1},
                                    {"ctle_code": "2"}, None, {"ctle_code": 3, "timeout": True}])
def test_trained_code_rejects_a_missing_or_bad_code(fake_model, result, tmp_path):
    fake_model(result)
    with pytest.raises(short.ShortError):
        short.trained_code("tt", "h", "n", 1.8, tmp_path)


def test_trained_code_fails_without_the_model(monkeypatch, tmp_path):
    import lumir.model
    monkeypatch.setitem(sys.modules, "lumir.model.bench", None)
    monkeypatch.delattr(lumir.model, "bench", raising=False)
    with pytest.raises(short.ShortError):
        short.trained_code("tt", "h", "n", 1.8, tmp_path)


def test_run_rejects_a_code_out_of_range(tmp_path):
    with pytest.raises(short.ShortError):
        short.run(8, tmp_path, "h", "n", 1.8)


def test_trained_run_says_it_carries_no_drift_figure(monkeypatch, tmp_path, capsys):
    from lumir import lane, spice

    monkeypatch.setattr(spice, "bench_files", lambda corner, folder, cells=None: ("h", "n", 1.8))
    monkeypatch.setattr(short, "trained_code", lambda *args: 3)
    monkeypatch.setattr(short, "run", lambda code, *args, **options: {"ctle_code": code, "eye_height_mv": 1478.3})
    assert short.main(["--corner", "tt", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == [f"# {lane.NO_DRIFT}", "ctle_code = 3", "eye_height_mv = 1478.3"]


def test_the_deck_runs_on_klu_with_the_lanes_abstol_then_on_sparse():
    bits = [1, 0, 1, 1]
    first = short.deck("h", "n", 1.8, 3, bits, 10e-9)
    second = short.deck("h", "n", 1.8, 3, bits, 10e-9, "sparse")
    assert ".option abstol=1e-10" in first and ".options sparse" not in first
    assert ".options sparse" in second and "abstol" not in second
    assert list(lane.SOLVER_LINES) == ["klu", "sparse"]
