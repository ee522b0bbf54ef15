import os
import subprocess

import pytest

from lumir import flow
from lumir.flow import FlowError, route_violations, timing_figures

ROUTE_LOG = """[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 2058 violations.
[INFO DRT-0199]   Number of violations = 2058.
[INFO DRT-0195] Start 3rd optimization iteration.
    Completing 100% with 51 violations.
[INFO DRT-0199]   Number of violations = 51.
[INFO DRT-0195] Start 4th optimization iteration.
[INFO DRT-0199]   Number of violations = {final}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_ENTRY = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""


def timing_report(slow_setup, fast_setup, slow_hold, fast_hold, annotation="unannotated 86 loaded 0 partial 0",
                  override_setup=0.9, override_hold=0.3):
    return f"""OpenROAD 26Q2
annotation {annotation}
corner slow setup_slack_ns {slow_setup}
corner slow hold_slack_ns {slow_hold}
corner fast setup_slack_ns {fast_setup}
corner fast hold_slack_ns {fast_hold}
cell_count 4265
area_um2 46930.5
Startpoint: gearbox.buffer[37]$_DFFE_PP0P_
corner fast_override setup_slack_ns {override_setup}
corner fast_override hold_slack_ns {override_hold}
"""


# ROUTE VIOLATIONS
def test_route_violations_takes_the_last_iteration():
    assert route_violations(ROUTE_LOG.format(final=0), "") == 0
    assert route_violations(ROUTE_LOG.format(final=2), DRC_ENTRY * 2) == 2


@pytest.mark.parametrize("log, report", [
    ("", ""),
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    (ROUTE_LOG.format(final="many"), ""),
    (ROUTE_LOG.format(final=3).replace("Complete detail routing", "Start detail routing"), DRC_ENTRY * 3),
    (ROUTE_LOG.format(final=0), DRC_ENTRY),
    (ROUTE_LOG.format(final=2), DRC_ENTRY),
])
def test_route_violations_refuses(log, report):
    with pytest.raises(FlowError):
        route_violations(log, report)


# SLACK AND CELLS
def test_timing_figures_known_answer():
    figures = timing_figures(timing_report(0.512, 1.234, 0.321, 0.045))
    assert figures == {"setup_slack_ns": 0.512, "hold_slack_ns": 0.045, "cell_count": 4265, "area_um2": 46930.5}


def test_timing_figures_worst_in_both_orders():
    slow_worse = timing_figures(timing_report(-0.25, 0.40, 0.08, 0.30))
    fast_worse = timing_figures(timing_report(0.40, -0.25, 0.30, 0.08))
    assert slow_worse["setup_slack_ns"] == fast_worse["setup_slack_ns"] == -0.25
    assert slow_worse["hold_slack_ns"] == fast_worse["hold_slack_ns"] == 0.08


def test_timing_figures_take_the_override_rate():
    figures = timing_figures(timing_report(0.40, 0.90, 0.30, 0.20, override_setup=-0.12, override_hold=0.05))
    assert figures["setup_slack_ns"] == -0.12
    assert figures["hold_slack_ns"] == 0.05


@pytest.mark.parametrize("report", [
    "",
    timing_report(0.5, 1.2, 0.3, 0.04).replace("corner fast hold_slack_ns 0.04\n", ""),
    timing_report(0.5, 1.2, 0.3, 0.04).replace("cell_count 4265\n", ""),
    timing_report(0.5, 1.2, 0.3, 0.04).replace("corner fast_override setup_slack_ns 0.9\n", ""),
    timing_report(0.5, 1.2, 0.3, 0.04).replace("area_um2 46930.5\n", ""),
    timing_report("abc", 1.2, 0.3, 0.04),
    timing_report("1e+30", 1.2, 0.3, 0.04),
    timing_report("nan", 1.2, 0.3, 0.04),
    timing_report(0.5, 1.2, 0.3, 0.04) + "corner typical setup_slack_ns 0.7\n",
    timing_report(0.5, 1.2, 0.3, 0.04) + "corner slow setup_slack_ns\n",
    timing_report(0.5, 1.2, 0.3, 0.04).replace("annotation unannotated 86 loaded 0 partial 0\n", ""),
    timing_report(0.5, 1.2, 0.3, 0.04) + "annotation unannotated 86 loaded 0 partial 0\n",
    timing_report(0.5, 1.2, 0.3, 0.04, annotation="unannotated 87 loaded 1 partial 0"),
    timing_report(0.5, 1.2, 0.3, 0.04, annotation="unannotated 86 loaded 0 partial 2"),
    timing_report(0.5, 1.2, 0.3, 0.04, annotation="unannotated 86 loaded none partial 0"),
    timing_report(0.5, 1.2, 0.3, 0.04, annotation="unannotated 86 partial 0 loaded 0"),
    timing_report(0.5, 1.2, 0.3, 0.04, annotation="unannotated 86 loaded 0"),
])
def test_timing_figures_refuses(report):
    with pytest.raises(FlowError):
        timing_figures(report)


# KIT AND STEPS
def fake_kit(tmp_path, makefile="cts:\n\t@exit 0\nroute:\n\t@exit 0\n"):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(makefile)
    library = tmp_path / "pdk" / flow.LIBRARY
    library.mkdir(parents=True)
    for name in flow.LIBERTY:
        (library / name).write_text("library (empty) {}\n")
    return {"PATH": "/usr/bin:/bin", "FLOW_HOME": str(flow_home), "PDK_ROOT": str(tmp_path / "pdk")}


def test_missing_flow_home_fails(tmp_path, monkeypatch, capsys):
    environ = fake_kit(tmp_path)
    del environ["FLOW_HOME"]
    with pytest.raises(FlowError, match="FLOW_HOME"):
        flow.run(tmp_path / "run", environ)

    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--dir", str(tmp_path / "run")]) != 0
    assert "FLOW_HOME" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_wrong_flow_home_fails(tmp_path):
    environ = fake_kit(tmp_path)
    environ["FLOW_HOME"] = str(tmp_path / "nokit")
    with pytest.raises(FlowError, match="ORFS Makefile"):
        flow.run(tmp_path / "run", environ)


def test_missing_liberty_fails(tmp_path):
    environ = fake_kit(tmp_path)
    (tmp_path / "pdk" / flow.LIBRARY / flow.LIBERTY[1]).unlink()
    with pytest.raises(FlowError, match="Liberty"):
        flow.run(tmp_path / "run", environ)


def test_failed_step_fails(tmp_path):
    environ = fake_kit(tmp_path, makefile="cts:\n\t@exit 0\nroute:\n\t@echo step failed; exit 2\n")
    with pytest.raises(FlowError, match="run.sh exited"):
        flow.run(tmp_path / "run", environ)
    assert "step failed" in (tmp_path / "run" / "flow.log").read_text()


def test_failed_clock_tree_stops_before_routing(tmp_path):
    environ = fake_kit(tmp_path, makefile="cts:\n\t@echo cts failed; exit 2\nroute:\n\t@echo routed\n")
    with pytest.raises(FlowError, match="run.sh exited"):
        flow.run(tmp_path / "run", environ)
    log = (tmp_path / "run" / "flow.log").read_text()
    assert "cts failed" in log and "routed" not in log


@pytest.mark.parametrize("given", [None, "3"])
def test_each_part_runs_on_the_given_or_idle_threads(tmp_path, given):
    makefile = "cts:\n\t@echo cts threads $(NUM_CORES)\nroute:\n\t@echo route threads $(NUM_CORES); exit 2\n"
    environ = fake_kit(tmp_path, makefile=makefile)
    if given:
        environ["NUM_CORES"] = given
    with pytest.raises(FlowError):
        flow.run(tmp_path / "run", environ)
    threads = dict(line.split(" threads ") for line in (tmp_path / "run" / "flow.log").read_text().splitlines()
                   if " threads " in line and not line.startswith("run.sh"))
    assert set(threads) == {"cts", "route"}
    for count in threads.values():
        assert int(count) >= 1
        if given:
            assert count == given
    if not given:
        assert int(threads["route"]) >= max(1, os.cpu_count() // 2)


# CONSTRAINTS
PORTS = """module lumir_top (
  input ref_clk, input rst_n, input [3:0] q, input clk4, input clk10, input trk,
  output [6:0] dac_code, output [2:0] ctle_code, output pd, output pdr, output gate_en,
  output demux_rst, output offset_fast, output [9:0] rx_word, output [9:0] pattern,
  input [2:0] reg_addr, input [47:0] reg_wdata, input reg_we, output [47:0] reg_rdata,
  output [2:0] state, output trained, output timeout, output lost, output range_low,
  output range_high);
endmodule
"""

READ = """read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_verilog ports.v
link_design lumir_top
read_sdc $::env(LUMIR_SDC)
puts "constraints read"
"""


def test_constraints_refuse_a_netlist_without_their_registers(tmp_path):
    (tmp_path / "ports.v").write_text(PORTS)
    (tmp_path / "read.tcl").write_text(READ)
    environ = dict(os.environ, LUMIR_SDC=str(flow.FLOW / "constraints.sdc"))
    result = subprocess.run(["openroad", "-no_init", "-exit", "read.tcl"], cwd=tmp_path, env=environ,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "no pin matches reset_sync.meta*/D" in result.stdout + result.stderr
    assert "constraints read" not in result.stdout
