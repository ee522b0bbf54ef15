import json
import os
import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

TOP_SOURCE = Path(__file__).resolve().parent.parent.parent / "rtl" / "lumir_top.sv"
PORT = re.compile(r"^\s*(input|output)\s+logic\s*(\[(\d+):(\d+)\])?\s*(\w+)", re.M)


def ports(text):
    """(direction, name, width) of every port in a module's header."""
    header = text[:text.index(");")]
    found = [(m.group(1), m.group(5), abs(int(m.group(3)) - int(m.group(4))) + 1 if m.group(2) else 1)
             for m in PORT.finditer(header)]
    if not found:
        raise ValueError("no ports found")
    return found


def unknown_bits(value):
    return sum(1 for bit in str(value) if bit not in "01")


@cocotb.test()
async def reset_outputs(dut):
    """Every output bit after reset, with every clock running and every input low."""
    declared = ports(TOP_SOURCE.read_text())
    for direction, name, _ in declared:
        if direction == "input" and name not in ("ref_clk", "clk4", "clk10", "trk"):
            getattr(dut, name).value = 0
    dut.rst_n.value = 0
    for name, period in (("ref_clk", 16.0), ("clk4", 6.4), ("clk10", 16.0), ("trk", 6.6)):
        cocotb.start_soon(Clock(getattr(dut, name), period, unit="ns").start())
    for _ in range(8):
        await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    for _ in range(16):
        await RisingEdge(dut.ref_clk)

    checked, unknown, names = 0, 0, []
    for direction, name, width in declared:
        if direction != "output" or name == "reg_rdata":
            continue
        value = getattr(dut, name).value
        checked += width
        bad = unknown_bits(value)
        unknown += bad
        if bad:
            names.append(f"{name}={value}")
    for address in range(8):
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        await Timer(2, "ns")
        value = dut.reg_rdata.value
        checked += len(value)
        bad = unknown_bits(value)
        unknown += bad
        if bad:
            names.append(f"reg_rdata[{address}]={value}")

    Path(os.environ.get("LUMIR_RECORD", "record.json")).write_text(json.dumps(
        {"case": "reset", "unknown_outputs": unknown, "outputs_checked": checked, "unknown": names}, indent=1) + "\n")
