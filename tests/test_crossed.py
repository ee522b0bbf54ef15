import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossed", ROOT / "benches" / "crossed.py")
crossed = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossed)


def verdicts(block, figures):
    return {name: verdict for name, _, _, verdict in crossed.judge(block, figures)}


def test_judge_passes_and_misses_on_both_sides_of_a_least():
    assert verdicts("rx_term", {"return_loss_db": 10.5}) == {"return_loss_db": "pass"}
    assert verdicts("rx_term", {"return_loss_db": 9.5}) == {"return_loss_db": "miss"}


def test_judge_holds_a_greatest_and_a_least_together():
    found = verdicts("rx_ctle", {"peaking_top_db": 11.9, "peaking_low_db": 2.1})
    assert found == {"peaking_top_db": "miss", "peaking_low_db": "miss"}
    found = verdicts("rx_ctle", {"peaking_top_db": 12.1, "peaking_low_db": -0.2})
    assert found == {"peaking_top_db": "pass", "peaking_low_db": "pass"}


@pytest.mark.parametrize("code, verdict", [(15, "miss"), (16, "pass"), (119, "pass"), (120, "miss")])
def test_judge_holds_a_window(code, verdict):
    figures = {"f0_mhz": 400, "f127_mhz": 900, "code": code, "max_step_pct": 0.7}
    assert verdicts("rx_osc", figures)["code"] == verdict


def test_judge_marks_a_missing_figure():
    assert verdicts("rx_la", {"gain_db": 30}) == {"gain_db": "pass", "bw_mhz": "not printed"}
