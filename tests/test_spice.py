import pytest

from lumir import spice


def test_header_without_seed_has_mismatch_off():
    text = spice.header("tt")
    assert ".param MC_MM_SWITCH=0" in text
    assert ".option seed=1" in text


def test_header_with_seed_switches_mismatch_on():
    text = spice.header("tt", seed=7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=7" in text
    assert ".param MC_PR_SWITCH=0" in text


@pytest.mark.parametrize("name, process, res, vdd, temp", [
    ("ss_lowrc_hot", "ss", "low", 1.71, 105),
    ("ff_highrc_cold", "ff", "high", 1.89, -40),
    ("ff_lowv_hot", "ff", "nom", 1.71, 105),
])
def test_crossed_corner_headers(name, process, res, vdd, temp):
    text = spice.header(name)
    assert f"parameters_fet_{process}.spice" in text
    assert f"parameters_res_{res}.spice" in text
    assert f".param vdd={vdd}" in text
    assert f".temp {temp}" in text


def test_crossed_corners_are_six_and_new():
    crossed = spice.crossed_corners()
    assert len(crossed) == 6
    assert not set(crossed) & set(spice.corners())


def test_unknown_corner_raises():
    with pytest.raises(KeyError):
        spice.header("nokit_tt")


# OSCILLATOR VIEW BY HAND

def test_extracted_oscillator_is_included_by_default(tmp_path, monkeypatch):
    netlist = tmp_path / "rx_osc_pex.spice"
    netlist.write_text(".subckt rx_osc a\n.ends rx_osc\n")
    monkeypatch.setattr(spice, "EXTRACTED", {"rx_osc": netlist})
    monkeypatch.delenv("LUMIR_OSC", raising=False)
    text = spice.circuit_includes(["rx_osc", "rx_bias"])
    assert text.splitlines() == [f".include {netlist}", f".include {spice.CIRCUITS / 'rx_bias.sp'}"]
    schematic = spice.circuit_includes(["rx_osc"], view="schematic")
    assert "rx_ring.sp" in schematic and str(netlist) not in schematic


def test_missing_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "EXTRACTED", {"rx_osc": tmp_path / "none.spice"})
    monkeypatch.delenv("LUMIR_OSC", raising=False)
    with pytest.raises(spice.SimulationError, match="make layout-pex"):
        spice.circuit_includes(["rx_osc"])


def test_unknown_oscillator_view_fails(monkeypatch):
    monkeypatch.setenv("LUMIR_OSC", "drawn")
    with pytest.raises(spice.SimulationError, match="LUMIR_OSC"):
        spice.circuit_includes(["rx_bias"])


def test_cpu_seconds_counts_waited_children():
    import subprocess
    import sys
    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    assert spice.cpu_seconds() - before > 0.05


def test_finish_passes_the_status_and_prints_no_figure(capsys):
    assert spice.finish("lane", 3) == 3
    line = capsys.readouterr().out.strip()
    assert line.startswith("# lane took ") and line.endswith(" CPU seconds")
    assert spice.FIGURE.match(line) is None
