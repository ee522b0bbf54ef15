import numpy as np
import pytest

from lumir import lane, prbs, spice
from lumir.model import bench as model_bench


def test_lane_trains_without_a_drift_run_or_graded_ones(monkeypatch, tmp_path):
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
    assert asked == [("long", {"graded": False})]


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


# GEARBOX SETUP FROM LIBERTY

def liberty(rise="0.13, 0.76", fall="0.27, 1.31", unit="1ns", cell="sky130_fd_sc_hd__dfrtp_1", arc="setup_rising",
            index_1="0.01, 2.5", arcs=1):
    timing = f"""
            timing () {{
                fall_constraint ("vio_2_2_1") {{
                    index_1("{index_1}");
                    index_2("0.01, 2.5");
                    values("{fall}", \\
                        "-0.39, 0.60");
                }}
                related_pin : "CLK";
                rise_constraint ("vio_2_2_1") {{
                    index_1("{index_1}");
                    index_2("0.01, 2.5");
                    values("{rise}", \\
                        "-0.30, 0.26");
                }}
                timing_type : "{arc}";
            }}"""
    hold = timing.replace(f'"{arc}"', '"hold_rising"')
    return f"""library ("test") {{
    time_unit : "{unit}";
    cell ("{cell}") {{
        pg_pin ("VPWR") {{
            pg_type : "primary_power";
        }}
        pin ("D") {{
            direction : "input";{timing * arcs}{hold}
        }}
    }}
}}
"""


def write(tmp_path, text):
    path = tmp_path / "slow.lib"
    path.write_text(text)
    return path


@pytest.mark.parametrize("rise, fall, setup", [("0.13, 0.76", "0.27, 1.31", 0.27e-9),
                                               ("0.27, 1.31", "0.13, 0.76", 0.27e-9)])
def test_setup_is_the_larger_of_rise_and_fall_at_the_least_transitions(tmp_path, rise, fall, setup):
    path = write(tmp_path, liberty(rise, fall))
    assert lane.liberty_setup(path, lane.GEARBOX_FLOP, "D", "CLK") == pytest.approx(setup, rel=1e-12)


def test_setup_reads_the_least_transition_where_it_is_listed_last(tmp_path):
    text = liberty(rise="0.76, 1.08", fall="1.31, 1.99", index_1="2.5, 0.01")
    text = text.replace('"-0.39, 0.60"', '"0.27, 0.60"').replace('"-0.30, 0.26"', '"0.13, 0.26"')
    assert lane.liberty_setup(write(tmp_path, text), lane.GEARBOX_FLOP, "D", "CLK") == pytest.approx(0.27e-9)


def test_setup_follows_the_time_unit(tmp_path):
    path = write(tmp_path, liberty(unit="1ps"))
    assert lane.liberty_setup(path, lane.GEARBOX_FLOP, "D", "CLK") == pytest.approx(0.27e-12)


def test_gearbox_setup_from_the_flows_slow_liberty():
    assert lane.gearbox_setup() == pytest.approx(0.2675029e-9, rel=1e-6)


BAD_LIBERTY = {
    "no cell": lambda tmp_path: write(tmp_path, liberty(cell="nokit_dfrtp_1")),
    "no pin": lambda tmp_path: write(tmp_path, liberty().replace('pin ("D")', 'pin ("Q")')),
    "no setup arc": lambda tmp_path: write(tmp_path, liberty(arc="recovery_rising")),
    "two setup arcs": lambda tmp_path: write(tmp_path, liberty(arcs=2)),
    "garbled values": lambda tmp_path: write(tmp_path, liberty(rise="0.13, x")),
    "short row": lambda tmp_path: write(tmp_path, liberty(rise="0.13")),
    "unknown unit": lambda tmp_path: write(tmp_path, liberty(unit="1fortnight")),
    "unclosed cell": lambda tmp_path: write(tmp_path, liberty()[:-8]),
    "no file": lambda tmp_path: tmp_path / "missing.lib",
}


@pytest.mark.parametrize("case", BAD_LIBERTY)
def test_a_bad_liberty_fails(tmp_path, case):
    path = BAD_LIBERTY[case](tmp_path)
    with pytest.raises(lane.LaneError):
        lane.liberty_setup(path, lane.GEARBOX_FLOP, "D", "CLK")


def test_gearbox_setup_fails_without_the_kit(tmp_path):
    with pytest.raises(lane.LaneError, match="PDK_ROOT"):
        lane.gearbox_setup({})
    with pytest.raises(lane.LaneError, match="no Liberty"):
        lane.gearbox_setup({"PDK_ROOT": str(tmp_path / "nokit")})


# WORDS AT THE GEARBOX

UI = lane.UI
SETUP = 0.27e-9
WORDS = 40
REFERENCE = prbs.prbs7(lane.PRBS_SEED)


def gearbox_waves(lead=0.25e-9, shortened=None, late=None):
    """clk4 from a ring at one UI with q leading each fall, optionally a shortened ck cycle or one late word.

    A shortened cycle takes shortened seconds off the ck period that ends the low half of word 20, so every
    later edge comes that much sooner. late = (word, seconds after its fall) moves one word's change.
    """
    rising = (np.arange(WORDS + 2) * 4 + 2) * UI
    if shortened is not None:
        rising[21:] -= shortened
    falls = rising[:-1] + 2 * UI
    changes = falls - lead
    if late is not None:
        changes[late[0]] = falls[late[0]] + late[1]

    t = np.linspace(0, rising[-1] + UI, 400001)
    clk = np.zeros(t.size)
    for edge, fall in zip(rising, np.append(falls, rising[-1] + 2 * UI)):
        clk += 1.8 * (np.clip((t - edge) / 50e-12 + 0.5, 0, 1) - np.clip((t - fall) / 50e-12 + 0.5, 0, 1))
    waves = {"clk4": clk}
    bits = np.array([REFERENCE[i % 127] for i in range(4 * (WORDS + 1))]).reshape(-1, 4)
    for index in range(4):
        level = np.zeros(t.size)
        for word, change in enumerate(changes):
            level = np.where(t >= change, 1.8 * bits[word, index], level)
        waves[f"q{index}"] = np.convolve(level, np.ones(9) / 9, mode="same")
    return t, waves, rising, falls


def read_words(t, waves, rising):
    return lane.measure_words(t, waves, 1.8, rising[1] - UI, 34, SETUP, REFERENCE)


def test_words_are_read_at_the_rising_edge_less_the_setup():
    t, waves, rising, _ = gearbox_waves()
    figures, last = read_words(t, waves, rising)
    assert (figures["bit_errors"], figures["bits_compared"]) == (0, 136)
    assert last == pytest.approx(rising[34], abs=1e-12)
    assert figures["word_skew_ns"] == pytest.approx(0.25, abs=2e-3)
    assert figures["word_change_min_ns"] == pytest.approx(-0.25, abs=2e-3)
    assert figures["gearbox_setup_ns"] == pytest.approx(0.27)


def test_a_shortened_ck_cycle_reads_right():
    # the midpoint of the shortened word lies 0.45 ns ahead of its fall and 0.2 ns ahead of q's change
    t, waves, rising, falls = gearbox_waves(shortened=0.9e-9)
    assert 0.5 * (rising[20] + rising[21]) < falls[20] - 0.25e-9
    figures, _ = read_words(t, waves, rising)
    assert figures["bit_errors"] == 0


def test_a_late_word_that_changes_before_the_setup_window_reads_right():
    t, waves, rising, falls = gearbox_waves(late=(20, 2 * UI - SETUP - 0.05e-9))
    figures, _ = read_words(t, waves, rising)
    assert figures["bit_errors"] == 0
    assert figures["word_skew_ns"] == pytest.approx(1e9 * (2 * UI - SETUP - 0.05e-9), abs=2e-3)


@pytest.mark.parametrize("late", [2 * UI - SETUP / 2, 2 * UI + 0.1e-9])
def test_a_word_that_changes_in_the_setup_window_or_after_the_edge_reads_wrong(late):
    t, waves, rising, _ = gearbox_waves(late=(20, late))
    figures, _ = read_words(t, waves, rising)
    word, previous = REFERENCE[80:84], REFERENCE[76:80]
    assert figures["bit_errors"] == sum(a != b for a, b in zip(word, previous)) > 0


@pytest.mark.parametrize("spoil", ["flat q2", "flat clk4", "NaN in q0"])
def test_words_from_a_garbled_run_fail(spoil):
    t, waves, rising, _ = gearbox_waves()
    if spoil == "flat q2":
        waves["q2"] = np.full(t.size, 1.8)
    elif spoil == "flat clk4":
        waves["clk4"] = np.zeros(t.size)
    else:
        waves["q0"][1000] = np.nan
    with pytest.raises((ValueError, lane.LaneError)):
        read_words(t, waves, rising)


def test_run_on_solvers_falls_back_once_and_fails_when_all_do(monkeypatch, tmp_path):
    decks = []

    def run(text, folder, name="run"):
        decks.append(text)
        if text == "klu":
            raise spice.SimulationError("time step too small")

    monkeypatch.setattr(spice, "run", run)
    assert lane.run_on_solvers(lambda solver: solver, tmp_path, "x") == 1
    assert decks == ["klu", "sparse"]

    def fail(text, folder, name="run"):
        raise spice.SimulationError("time step too small")

    monkeypatch.setattr(spice, "run", fail)
    with pytest.raises(spice.SimulationError):
        lane.run_on_solvers(lambda solver: solver, tmp_path, "x")
