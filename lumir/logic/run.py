import json
import os
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
RTL = ROOT / "rtl"
BENCH_TOP = "slice_bench"
SLICE_TT = ROOT / "tests" / "cases" / "slice_tt.json"


class SimulationError(RuntimeError):
    pass


def sources(top=BENCH_TOP):
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise SimulationError(f"no RTL under {RTL}")
    if top == BENCH_TOP:
        files.append(Path(__file__).with_name("slice_bench.sv"))
    return files


def _runner():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SimulationError("Icarus Verilog (iverilog, vvp) is not on the path")
    from cocotb_tools.runner import get_runner
    return get_runner("icarus")


def build(folder, top=BENCH_TOP):
    """Compile the RTL with its testbench top into folder; returns the runner that holds the build."""
    folder = Path(folder).resolve()
    build_dir = folder / "sim_build"
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = _runner()
    try:
        runner.build(sources=sources(top), hdl_toplevel=top, build_dir=build_dir, always=True,
                     timescale=("1ns", "1fs"), log_file=build_dir / "build.log")
    except (Exception, SystemExit) as error:
        raise SimulationError(f"the build failed ({error}), see {build_dir / 'build.log'}") from error
    return runner


def run_case(runner, folder, module, case, slice_path=None, top=BENCH_TOP):
    """Run one cocotb test in its own folder and return its record."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "record.json"
    record.unlink(missing_ok=True)
    env = {
        "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])),
        "LUMIR_RECORD": str(record),
        "COCOTB_LOG_LEVEL": "INFO",
    }
    if slice_path is not None:
        env["LUMIR_SLICE"] = str(Path(slice_path).resolve())
    try:
        runner.test(test_module=module, hdl_toplevel=top, testcase=case,
                    test_dir=folder, extra_env=env, results_xml=str(folder / "results.xml"),
                    seed=1, log_file=folder / "sim.log")
    except (Exception, SystemExit) as error:
        raise SimulationError(f"{case} did not run ({error}), see {folder / 'sim.log'}") from error
    if not record.exists():
        raise SimulationError(f"{case} left no record, see {folder / 'sim.log'}")
    return json.loads(record.read_text())


def slice_table(path=None):
    """The slice parameters to use: the given file, else the tt table."""
    path = Path(path) if path else SLICE_TT
    if not path.exists():
        raise SimulationError(f"no slice parameters at {path}")
    return path
