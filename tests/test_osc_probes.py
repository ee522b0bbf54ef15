import pytest

from lumir import spice
from lumir.model import blocks

RING = """.subckt rx_ring gate_n ck nstv pd vdd vss
xp1g x1 gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=3
xn1x s1 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xpb3 x3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ drives the NAND
.ends rx_ring
"""

TRING = """.subckt rx_tring trk nstt pd vdd vss
xring vdd ckt nstt pd vdd vss rx_ring
xop trk q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends rx_tring
"""

SCHEMATIC = """* The cells of bench osc
.subckt rx_osc gate_n d dly ck trk code0 code1 code2 code3 code4 code5 code6 iref pd pdr vdd vss
xring gate_n ck nstv pd vdd
+ vss rx_ring
xtrack trk nstt pdr vdd vss rx_tring
.ends rx_osc
""" + RING + TRING

FLAT = """* rx_osc, extracted
.subckt rx_osc gate_n d dly ck trk code0 code1 code2 code3 code4 code5 code6 iref pd pdr vdd vss
X0 xring_x1 gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 xring_s1 xring_x3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X2 trk xtrack_q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
C0 xtrack_ckt vss 3.1f
C1 xtrack_xring_x1 vss 1.2f
.ends
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_schematic_names(tmp_path):
    probes = blocks.osc_probes(write(tmp_path, "cells.spice", SCHEMATIC))
    assert probes == {"x1": "v(xosc.xring.x1)", "x3": "v(xosc.xring.x3)", "track": "v(xosc.xtrack.ckt)"}


def test_flat_names(tmp_path):
    probes = blocks.osc_probes(write(tmp_path, "cells.spice", FLAT))
    assert probes == {"x1": "v(xosc.xring_x1)", "x3": "v(xosc.xring_x3)", "track": "v(xosc.xtrack_ckt)"}


def test_included_schematic(tmp_path):
    write(tmp_path, "ring.sp", RING)
    top = SCHEMATIC.replace(RING, ".include ring.sp\n")
    probes = blocks.osc_probes(write(tmp_path, "cells.spice", top))
    assert probes["x1"] == "v(xosc.xring.x1)"


def test_included_flat_in_upper_case(tmp_path):
    write(tmp_path, "rx_osc.spice", FLAT.upper())
    probes = blocks.osc_probes(write(tmp_path, "cells.spice", f'.include "{tmp_path}/rx_osc.spice"\n'))
    assert probes["track"] == "v(xosc.xtrack_ckt)"


def test_include_in_a_folder_of_mixed_case(tmp_path):
    folder = tmp_path / "Run.A1b"
    folder.mkdir()
    write(folder, "Ring.sp", RING)
    top = SCHEMATIC.replace(RING, f".INCLUDE '{folder}/Ring.sp'\n")
    probes = blocks.osc_probes(write(tmp_path, "cells.spice", top))
    assert probes["x1"] == "v(xosc.xring.x1)"


def test_project_schematic(tmp_path):
    netlist = write(tmp_path, "cells.spice", spice.circuit_includes(["rx_osc"], view="schematic"))
    assert blocks.osc_probes(netlist)["x3"] == "v(xosc.xring.x3)"


@pytest.mark.parametrize("text", [
    SCHEMATIC.replace(" x3 ", " x4 "),            # a net gone from the ring
    SCHEMATIC.replace(TRING, ""),                # a child not defined
    FLAT.replace("xtrack_ckt", "xtrack_ck"),     # a flat name gone
    SCHEMATIC.replace("rx_osc", "rx_ocs"),       # no rx_osc
    "",
])
def test_neither_form_raises(tmp_path, text):
    with pytest.raises(blocks.BlockError):
        blocks.osc_probes(write(tmp_path, "cells.spice", text))


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.osc_probes(tmp_path / "cells.spice")


def test_missing_include_raises(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.osc_probes(write(tmp_path, "cells.spice", ".include absent.sp\n"))


def test_view_names_the_schematic_and_the_extraction(tmp_path):
    from lumir import osc
    assert osc.view(write(tmp_path, "schematic.spice", SCHEMATIC)) == "schematic"
    assert osc.view(write(tmp_path, "flat.spice", FLAT)) == "extracted"
    with pytest.raises(spice.SimulationError):
        osc.view(write(tmp_path, "none.spice", ""))
