import sys
import types

import pytest

from lumir import short


def model_with(result):
    bench = types.ModuleType("lumir.model.bench")
    bench.trained_link = lambda *args: (result, None)
    return bench


@pytest.fixture
def fake_model(monkeypatch):
    def install(result):
        monkeypatch.setitem(sys.modules, "lumir.model.bench", model_with(result))
        import lumir.model
        monkeypatch.setattr(lumir.model, "bench", sys.modules["lumir.model.bench"], raising=False)
    return install


def test_trained_code_comes_from_the_model(fake_model, tmp_path):
    fake_model({"ctle_code": 3, "dac_code": 70})
    assert short.trained_code("tt", "h", "n", 1.8, tmp_path) == 3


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
