from pathlib import Path

import numpy as np
import pytest

from lumir import idle, spice

VDD = 1.8
PERIOD = 6e-9


# SIGNAL BUILDERS

def square(t, period=PERIOD, delay=0.0):
    """Square wave between 0 and VDD that rises at delay and every period after."""
    phase = np.mod(t - delay, period) / period
    return np.where(phase < 0.5, VDD, 0.0)


def times(stop=60e-9, points=60001):
    return np.linspace(0.0, stop, points)


def currents(**microamps):
    return {name: 1e-6 * value for name, value in microamps.items()}


SLICE = currents(bias=210.0, ctle=0.5, la=0.25, edge=3.0, osc=530.0, smp=1.0, dmx=0.75)
RING = currents(ring=0.02, replica=0.0125, nstv_units=0.004, nstv_code6=0.001)


# WHOLE CYCLES

def test_whole_cycles_spans_the_first_cycles_after_settle():
    t = times()
    start, stop = idle.whole_cycles(t, square(t, delay=1e-9), VDD / 2, 10e-9, cycles=4)
    assert start == pytest.approx(13e-9, abs=2e-12)
    assert stop == pytest.approx(37e-9, abs=2e-12)


def test_whole_cycles_takes_rising_edges_only():
    t = times()
    rising, _ = idle.whole_cycles(t, square(t, delay=2e-9), VDD / 2, 10e-9, cycles=2)
    falling, _ = idle.whole_cycles(t, VDD - square(t, delay=2e-9), VDD / 2, 10e-9, cycles=2)
    assert rising == pytest.approx(14e-9, abs=2e-12)
    assert falling == pytest.approx(11e-9, abs=2e-12)


def test_whole_cycles_fails_on_a_ring_that_stops():
    t = times()
    trk = square(t)
    trk[t > 20e-9] = 0.0
    with pytest.raises(idle.IdleError):
        idle.whole_cycles(t, trk, VDD / 2, 10e-9, cycles=4)


def test_whole_cycles_fails_on_a_flat_trk():
    t = times()
    with pytest.raises(idle.IdleError):
        idle.whole_cycles(t, np.full_like(t, VDD), VDD / 2, 10e-9)


def test_whole_cycles_fails_while_the_period_still_moves():
    t = times(stop=80e-9, points=80001)
    # the period shortens by 3% a cycle
    rising = 1e-9 + np.cumsum(PERIOD * 0.97 ** np.arange(14))
    since = t - rising[np.maximum(np.searchsorted(rising, t, side="right") - 1, 0)]
    trk = np.where((t >= rising[0]) & (since < 2.5e-9), VDD, 0.0)
    with pytest.raises(idle.IdleError):
        idle.whole_cycles(t, trk, VDD / 2, 10e-9, cycles=4)


def test_whole_cycles_start_once_the_periods_agree():
    t = times(stop=60e-9, points=60001)
    # rising edges, the first period after settle 2% long and the rest equal
    rising = np.concatenate(([5e-9, 11e-9], 17.12e-9 + 6e-9 * np.arange(7)))
    since = t - rising[np.maximum(np.searchsorted(rising, t, side="right") - 1, 0)]
    trk = np.where((t >= rising[0]) & (since < 2.5e-9), VDD, 0.0)
    start, stop = idle.whole_cycles(t, trk, VDD / 2, 10e-9, cycles=3)
    assert start == pytest.approx(17.12e-9, abs=2e-12)
    assert stop == pytest.approx(35.12e-9, abs=2e-12)


def test_whole_cycles_rejects_garbled_samples():
    t = times()
    trk = square(t)
    trk[100] = np.nan
    with pytest.raises(ValueError):
        idle.whole_cycles(t, trk, VDD / 2, 10e-9)
    with pytest.raises(ValueError):
        idle.whole_cycles(t, square(t)[:-3], VDD / 2, 10e-9)


# DRAWN CURRENTS

def test_drawn_current_is_the_mean_over_whole_cycles_with_the_sign_turned():
    t = times()
    # 1 mA for a quarter of each cycle on top of 100 uA, as ngspice signs a supply's current
    busy = np.mod(t, PERIOD) < PERIOD / 4
    waves = {"osc": -(100e-6 + np.where(busy, 1e-3, 0.0)), "edge": np.full_like(t, -2e-6)}
    found = idle.drawn_currents(t, waves, ["osc", "edge"], 12e-9, 36e-9)
    assert found["osc"] == pytest.approx(350e-6, rel=2e-3)
    assert found["edge"] == pytest.approx(2e-6, rel=1e-9)


def test_drawn_current_of_a_returning_supply_is_negative():
    t = times()
    found = idle.drawn_currents(t, {"la": np.full_like(t, 5e-9)}, ["la"], 12e-9, 36e-9)
    assert found["la"] == pytest.approx(-5e-9)


def test_delivered_current_keeps_the_sign_of_the_drain_current():
    t = times()
    waves = {"nstv_units": np.full_like(t, 19.2e-6), "nstv_code6": np.full_like(t, -3e-9)}
    found = idle.delivered_currents(t, waves, ["nstv_units", "nstv_code6"], 12e-9, 36e-9)
    assert found["nstv_units"] == pytest.approx(19.2e-6)
    assert found["nstv_code6"] == pytest.approx(-3e-9)


def test_drawn_current_fails_on_a_missing_supply_or_window():
    t = times()
    with pytest.raises(KeyError):
        idle.drawn_currents(t, {"la": np.zeros_like(t)}, ["la", "edge"], 12e-9, 36e-9)
    with pytest.raises(ValueError):
        idle.drawn_currents(t, {"la": np.zeros_like(t)}, ["la"], 50e-9, 70e-9)


# FIGURES

def test_figures_sum_the_off_blocks_and_price_the_on_ones():
    found = idle.figures(SLICE, RING, VDD, PERIOD)
    assert found["edge_off_ua"] == pytest.approx(3.0)
    assert found["ring_off_ua"] == pytest.approx(0.02)
    assert found["nstv_off_ua"] == pytest.approx(0.005)
    assert found["off_current_ua"] == pytest.approx(0.5 + 0.25 + 3.0 + 1.0 + 0.75 + 0.02 + 0.0125 + 0.005)
    assert found["bias_power_uw"] == pytest.approx(378.0)
    assert found["osc_power_uw"] == pytest.approx(954.0)
    assert found["trk_mhz"] == pytest.approx(1e3 / 6)
    assert "bias_off_ua" not in found and "osc_off_ua" not in found


def test_a_returning_supply_adds_to_the_sum():
    slice_currents = dict(SLICE, la=-0.25e-6)
    found = idle.figures(slice_currents, RING, VDD, PERIOD)
    assert found["la_off_ua"] == pytest.approx(-0.25)
    assert found["off_current_ua"] == pytest.approx(idle.figures(SLICE, RING, VDD, PERIOD)["off_current_ua"])


@pytest.mark.parametrize("block", ["ctle", "la", "edge", "smp", "dmx", "bias", "osc"])
def test_figures_fail_without_a_block(block):
    slice_currents = {name: value for name, value in SLICE.items() if name != block}
    with pytest.raises(ValueError):
        idle.figures(slice_currents, RING, VDD, PERIOD)


def test_figures_fail_without_the_ring_run():
    with pytest.raises(ValueError):
        idle.figures(SLICE, {"ring": 1e-8}, VDD, PERIOD)


def test_a_dac_that_feeds_the_stopped_ring_counts_in_full():
    # both nstv drivers on, 19.2 and 11.2 uA at a code6 code, as the uncut output delivers them
    fed = dict(RING, nstv_units=19.2e-6, nstv_code6=11.2e-6)
    found = idle.figures(SLICE, fed, VDD, PERIOD)
    assert found["nstv_off_ua"] == pytest.approx(30.4)
    assert found["off_current_ua"] == pytest.approx(idle.figures(SLICE, RING, VDD, PERIOD)["off_current_ua"]
                                                    - 0.005 + 30.4)


@pytest.mark.parametrize("driver", sorted(idle.NSTV_DRIVERS))
def test_figures_fail_without_an_nstv_driver(driver):
    ring_currents = {name: value for name, value in RING.items() if name != driver}
    with pytest.raises(ValueError):
        idle.figures(SLICE, ring_currents, VDD, PERIOD)


def test_figures_fail_on_a_garbled_nstv_current():
    with pytest.raises(ValueError):
        idle.figures(SLICE, dict(RING, nstv_code6=float("nan")), VDD, PERIOD)


@pytest.mark.parametrize("bad", [float("nan"), None, "0.5u"])
def test_figures_fail_on_a_garbled_current(bad):
    with pytest.raises(ValueError):
        idle.figures(dict(SLICE, edge=bad), RING, VDD, PERIOD)


# DECKS

def test_slice_deck_sets_idle():
    deck = idle.slice_deck("h.spice", "n.spice", VDD, 60e-9)
    lines = deck.splitlines()
    assert f"vpd pd 0 {VDD}" in lines
    assert "vpdr pdr 0 0" in lines
    assert "ven en 0 0" in lines
    assert f"vrst rst 0 {VDD}" in lines
    # DAC code 64
    assert [line for line in lines if line.startswith("vdac")] == [f"vdac{i} dac{i} 0 0" for i in range(6)] \
        + [f"vdac6 dac6 0 {VDD}"]
    # offset_fast, after pdr, is tied low
    assert "xlane padp padn en rst pd pdr 0 ctle0" in deck
    for block in idle.BLOCKS:
        assert f"v{block} vdd_{block} 0 {VDD}" in lines


def test_ring_deck_puts_ring_and_replica_on_their_own_supplies():
    deck = idle.ring_deck("h.spice", "n.spice", VDD)
    assert "xring gate_n ck nstv pd vdd_ring 0 rx_ring" in deck
    assert "xreplica d dly nstv pd vdd_replica 0 rx_replica" in deck
    assert "iref nstv nstt pd pdr pdr vdd_dac 0 rx_dac" in deck
    assert f"vpd pd 0 {VDD}" in deck and "vpdr pdr 0 0" in deck


def test_ring_deck_saves_and_writes_the_nstv_drivers():
    lines = idle.ring_deck("h.spice", "n.spice", VDD).splitlines()
    save = next(line for line in lines if line.startswith(".save"))
    write = next(line for line in lines if line.startswith("wrdata"))
    for probe in idle.NSTV_DRIVERS.values():
        assert probe in save.split() and probe in write.split()
    assert "i(vring)" in write.split() and "i(vreplica)" in write.split()


# NETLIST FOR THE RING RUN

def write(path, text):
    path.write_text(text)
    return path


def test_ring_netlist_adds_the_schematics_that_a_flat_rx_osc_hides(tmp_path):
    netlist = write(tmp_path / "cells.spice",
                    ".subckt rx_osc gate_n d dly ck trk pd pdr vdd vss\n"
                    "x0 xring_x1 gate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                    ".ends rx_osc\n"
                    ".subckt rx_bias pd vdd vss\n.ends rx_bias\n")
    combined = idle.ring_netlist(netlist, tmp_path)
    text = combined.read_text()
    for cell in ("rx_dac", "rx_ring", "rx_replica"):
        assert f"circuits/{cell}.sp" in text
    assert str(netlist.resolve()) in text


def test_ring_netlist_keeps_a_netlist_with_the_schematics(tmp_path):
    netlist = write(tmp_path / "cells.spice",
                    "".join(f".subckt {cell} a b\n.ends {cell}\n"
                            for cell in ("rx_bias", "rx_dac", "rx_ring", "rx_replica")))
    assert idle.ring_netlist(netlist, tmp_path) == netlist


def test_ring_netlist_fails_without_rx_bias(tmp_path):
    netlist = write(tmp_path / "cells.spice", ".subckt rx_osc a b\n.ends rx_osc\n")
    with pytest.raises(spice.SimulationError):
        idle.ring_netlist(netlist, tmp_path)


def test_ring_netlist_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(spice.SimulationError):
        idle.ring_netlist(tmp_path / "none.spice", tmp_path)


# WHOLE BENCH ON STAND-IN SIMULATOR OUTPUT

def wrdata(path, t, columns):
    """Columns as ngspice's wrdata writes them, time and value for each vector."""
    np.savetxt(path, np.column_stack([part for column in columns for part in (t, column)]))


def stand_in(slice_ok=True, ring_ok=True):
    """A simulator that writes the waveforms that the bench reads, or garbled ones."""
    def run(deck_text, folder, name):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if name == "idle":
            t = np.linspace(0.0, 40e-9, 4001)
            columns = [square(t, delay=1e-9)] + [np.full_like(t, -SLICE[block]) for block in idle.BLOCKS]
            if slice_ok:
                wrdata(folder / "idle.dat", t, columns)
            else:
                (folder / "idle.dat").write_text("0 1.8 0\n1e-9 garbled\n")
        else:
            t = np.linspace(0.0, idle.RING_STOP, 501)
            # supplies as ngspice signs them, and the nstv drivers positive out of the drain
            columns = [np.full_like(t, RING[name] if name in idle.NSTV_DRIVERS else -RING[name])
                       for name in idle.RING_PROBES]
            if ring_ok:
                wrdata(folder / "ring.dat", t, columns)
        return ""
    return run


@pytest.fixture
def netlist(tmp_path):
    return write(tmp_path / "cells.spice",
                 "".join(f".subckt {cell} a b\n.ends {cell}\n"
                         for cell in ("rx_bias", "rx_dac", "rx_ring", "rx_replica")))


def test_run_reads_the_known_currents(monkeypatch, tmp_path, netlist):
    monkeypatch.setattr(spice, "run", stand_in())
    found = idle.run(tmp_path / "run", "h.spice", netlist, VDD)
    assert found["edge_off_ua"] == pytest.approx(3.0, rel=1e-6)
    assert found["nstv_off_ua"] == pytest.approx(0.005, rel=1e-6)
    assert found["off_current_ua"] == pytest.approx(5.5375, rel=1e-6)
    assert found["osc_power_uw"] == pytest.approx(954.0, rel=1e-6)
    assert found["trk_mhz"] == pytest.approx(1e3 / 6, rel=1e-3)


@pytest.mark.parametrize("slice_ok, ring_ok", [(False, True), (True, False)])
def test_run_fails_on_garbled_or_missing_output(monkeypatch, tmp_path, netlist, slice_ok, ring_ok):
    monkeypatch.setattr(spice, "run", stand_in(slice_ok, ring_ok))
    with pytest.raises(spice.SimulationError):
        idle.run(tmp_path / "run", "h.spice", netlist, VDD)


def test_main_exits_non_zero_when_a_simulation_fails(monkeypatch, tmp_path, capsys):
    def failing(deck_text, folder, name):
        raise spice.SimulationError("ngspice failed")

    monkeypatch.setattr(spice, "bench_files", lambda corner, folder: ("h.spice", "n.spice", VDD))
    monkeypatch.setattr(idle.osc, "view", lambda netlist: "schematic")
    monkeypatch.setattr(spice, "run", failing)
    assert idle.main(["--corner", "tt", "--dir", str(tmp_path)]) == 1
    assert "idle failed" in capsys.readouterr().err
