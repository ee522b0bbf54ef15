"""Transistor lane: PRBS7 from the bench transmitter through a channel to the demux."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from lumir import flow, measure, prbs, spice, transmitter
from lumir.model import bench as model_bench
from lumir.model import link

ROOT = spice.ROOT
UI = 1.6e-9
BIT_RATE = 1 / UI
PRBS_SEED = 0x5A
LEAD_IN = 4e-9  # differential zero before the first bit
DEMUX_LATENCY_BITS = 12  # sampler, shift register and word load, counted generously
TAIL_BITS = 20  # after the compared words: the long channel's 15.2 UI and a word of clk4 phase
BLOCKS = ["bias", "ctle", "la", "edge", "osc", "smp", "dmx"]
PREAMBLE_MEAN_LIMIT = 2e-3
# The ring's period and forced release lengthen with the largest step. Against 20 ps, 25 ps moves
# the first-bit phase by 0.003 UI at tt with 17% fewer time points, and 30 ps moved it by 0.005 UI.
# The model's gating run steps alike. Only the ceiling is set, because "tran 20p" also shrinks the
# first step, and it failed at 1.8 ps at ff_cold.
MAX_STEP_PS = 25
MEAN_SKIP_BITS = 8
# Against 48 bits, 24 moved the first-bit phase by at most 0.0017 UI (ff_cold, 0.0002 UI at tt and
# ss_hot) and the eye by at most 0.4 mV, with 7% fewer time points. The source holds differential
# zero before it, so the preamble stores no swing.
PREAMBLE_BITS = 24
# KLU takes half the CPU time of Sparse here. With the deck's rshunt and gmin alone it stopped on
# a pad's ESD diode at 2 to 19 ns at tt, as it did with gear, pivrel 1e-2, reltol 5e-4 or trtol 3
# added. An abstol of 100 pA, against currents of tens of uA in the slice, lets it through. A
# lane that still fails runs again on Sparse with the default abstol, and says so.
SOLVER_LINES = {
    "klu": [".option abstol=1e-10"],
    "sparse": [".options sparse"],
}
NO_DRIFT = "no drift run: the trained slice parameters carry no drift figure (drift_per_kelvin null)"

# GEARBOX CAPTURE
# Synthesis maps every bit of gearbox.buffer, which has an asynchronous clear, to dfrtp_1. Its setup
# is read at the table's least transitions, where the clock's edge gives the largest figure. A data
# edge of 0.1 ns would add about 40 ps at the slow corner.
GEARBOX_FLOP = "sky130_fd_sc_hd__dfrtp_1"
GEARBOX_PIN = "D"
GEARBOX_CLOCK = "CLK"
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}

PROBES = {
    "tx": "v(txp,txn)",
    "pad": "v(padp,padn)",
    "mid": "v(xlane.midp,xlane.midn)",
    "smp": "v(xlane.lap,xlane.lan)",
    "d": "v(xlane.d)",
    "gate_n": "v(xlane.gate_n)",
    "ck": "v(xlane.ck)",
    "q0": "v(q0)",
    "q1": "v(q1)",
    "q2": "v(q2)",
    "q3": "v(q3)",
    "clk4": "v(clk4)",
}
PROBES.update({f"i_{block}": f"i(v{block})" for block in BLOCKS})


class LaneError(RuntimeError):
    pass


def _group(text, kind, name=None, start=0, stop=None):
    """Body of the first Liberty group kind(name) { ... } in text[start:stop], with its end. No name takes any."""
    stop = len(text) if stop is None else stop
    label = r"[^)]*" if name is None else rf'\s*"?{re.escape(name)}"?\s*'
    match = re.compile(rf"\b{kind}\s*\({label}\)\s*\{{").search(text, start, stop)
    if match is None:
        return None, stop
    depth = 1
    for brace in re.compile(r"[{}]").finditer(text, match.end(), stop):
        depth += 1 if brace.group() == "{" else -1
        if depth == 0:
            return text[match.end():brace.start()], brace.end()
    raise LaneError(f"the Liberty group {kind}({name}) is not closed")


def _attribute(body, name):
    match = re.search(rf'\b{name}\s*:\s*"?([^";\s]+)"?\s*;', body)
    return None if match is None else match.group(1)


def _numbers(body, name):
    match = re.search(rf"\b{name}\s*\(((?:\s*\"[^\"]*\"\s*,?\s*\\?\s*)+)\)\s*;", body)
    if match is None:
        raise LaneError(f"the setup table has no {name}")
    rows = []
    for row in re.findall(r'"([^"]*)"', match.group(1)):
        try:
            rows.append([float(value) for value in row.split(",")])
        except ValueError:
            raise LaneError(f"the setup table's {name} is not numeric: {row!r}") from None
    if not rows or not all(math.isfinite(value) for row in rows for value in row):
        raise LaneError(f"the setup table's {name} is empty or not finite")
    return rows


def liberty_setup(path, cell, pin, clock):
    """Setup time of pin to the rising edge of clock in seconds, the larger of rise and fall at the least transitions."""
    path = Path(path)
    if not path.is_file():
        raise LaneError(f"no Liberty at {path}")
    text = path.read_text(errors="replace")
    unit = _attribute(text[:20000], "time_unit")
    if unit not in TIME_UNITS:
        raise LaneError(f"{path.name} has no time unit that the lane reads ({unit})")

    body, _ = _group(text, "cell", cell)
    if body is None:
        raise LaneError(f"{path.name} has no cell {cell}")
    pin_body, _ = _group(body, "pin", pin)
    if pin_body is None:
        raise LaneError(f"{cell} in {path.name} has no pin {pin}")

    setups = []
    position = 0
    while True:
        timing, position = _group(pin_body, "timing", start=position)
        if timing is None:
            break
        if _attribute(timing, "timing_type") != "setup_rising" or _attribute(timing, "related_pin") != clock:
            continue
        for kind in ("rise_constraint", "fall_constraint"):
            table, _ = _group(timing, kind)
            if table is None:
                raise LaneError(f"the setup of {cell}/{pin} has no {kind}")
            first = _numbers(table, "index_1")[0]
            second = _numbers(table, "index_2")[0]
            values = _numbers(table, "values")
            if len(values) != len(first) or any(len(row) != len(second) for row in values):
                raise LaneError(f"the {kind} of {cell}/{pin} is not {len(first)} by {len(second)}")
            setups.append(values[first.index(min(first))][second.index(min(second))])
    if len(setups) != 2:
        raise LaneError(f"{cell}/{pin} in {path.name} has {len(setups) // 2} setup_rising arcs to {clock}, not one")
    return max(setups) * TIME_UNITS[unit]


def gearbox_setup(environ=None):
    """Setup of the gearbox's input flop from the flow's slow Liberty."""
    environ = os.environ if environ is None else environ
    pdk = environ.get("PDK_ROOT")
    if not pdk:
        raise LaneError("PDK_ROOT is not set")
    return liberty_setup(Path(pdk) / flow.LIBRARY / flow.LIBERTY[0], GEARBOX_FLOP, GEARBOX_PIN, GEARBOX_CLOCK)


def run_on_solvers(make_deck, folder, name):
    """Run make_deck(solver) on each solver of SOLVER_LINES in turn until one finishes; the retries it took."""
    solvers = list(SOLVER_LINES)
    for retries, solver in enumerate(solvers):
        try:
            spice.run(make_deck(solver), folder, name)
            return retries
        except spice.SimulationError:
            if retries == len(solvers) - 1:
                raise
            print(f"# {name}: ngspice failed with {solver}, running again with the next solver", file=sys.stderr)


def preamble_bits(count):
    """Alternating bits: zero mean, and the pad shows the Nyquist amplitude."""
    return [1 - (i % 2) for i in range(count)]


def level(bit, vdd):
    return f"{vdd}" if bit else "0"


def deck(channel, header, netlist, vdd, dac_code, ctle_code, bits, tstop, solver="klu"):
    codes = [(dac_code >> i) & 1 for i in range(7)]
    ctle = [(ctle_code >> i) & 1 for i in range(3)]
    positive, negative = transmitter.pwl(bits, t0=LEAD_IN)
    lines = [
        f"lumir lane, {channel} channel",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'rx_lane.sp'}",
        f".include {ROOT / 'channels' / f'ch_{channel}.sp'}",
        "",
        "* SUPPLIES",
    ]
    lines += [f"v{block} vdd_{block} 0 {vdd}" for block in BLOCKS]
    lines += [
        "",
        "* CONTROLS",
        f"ven en 0 {vdd}",
        "vpd pd 0 0",
        "vpdr pdr 0 0",
        f"vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)",
    ]
    lines += [f"vctle{i} ctle{i} 0 {level(b, vdd)}" for i, b in enumerate(ctle)]
    lines += [f"vdac{i} dac{i} 0 {level(b, vdd)}" for i, b in enumerate(codes)]
    lines += [
        "",
        "* TRANSMITTER AND BOARD",
        f"vtxp txop 0 {positive}",
        f"vtxn txon 0 {negative}",
        "rtxp txop txp 50",
        "rtxn txon txn 50",
        f"xch txp txn chp chn ch_{channel}",
        "cacp chp padp 100n",
        "cacn chn padn 100n",
        "",
        "* LANE AND LOGIC LOADS",
        "xlane padp padn en rst pd pdr 0 ctle0 ctle1 ctle2 dac0 dac1 dac2 dac3 dac4 dac5 dac6",
        "+ q0 q1 q2 q3 clk4 clk10 trk vdd_bias vdd_ctle vdd_la vdd_edge vdd_osc vdd_smp vdd_dmx 0 rx_lane",
    ]
    lines += [f"cl_{net} {net} 0 5f" for net in ("q0", "q1", "q2", "q3", "clk4", "clk10", "trk")]
    lines += [
        "",
        "* The time step collapsed at the channel output at 112 to 114 ns at ff_cold and ss_cold, with",
        "* gear integration, reltol 5e-4, a 40 ps step, minbreak 1 ps, rshunt or gmin alone. 1 Tohm",
        "* from every node to ground and a gmin of 100 pS together clear it at both corners.",
        ".option rshunt=1e12 gmin=1e-10",
    ]
    lines += SOLVER_LINES[solver]
    lines += [
        "",
        ".control",
        "save " + " ".join(saved_vectors()),
        f"tran 50p {tstop:.4g} 0 {MAX_STEP_PS}p",
        "wrdata lane.dat " + " ".join(PROBES.values()),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def saved_vectors():
    """Nodes and source currents behind PROBES. ngspice would otherwise keep every vector, about 1 GB at tt."""
    vectors = []
    for expression in PROBES.values():
        kind, names = re.fullmatch(r"([vi])\(([^)]*)\)", expression).groups()
        for name in names.split(","):
            vectors.append(f"{name.strip()}#branch" if kind == "i" else name.strip())
    return list(dict.fromkeys(vectors))


def preamble_start(time, wave):
    """Start of the first preamble bit: one UI before the first falling zero crossing after +20 mV."""
    high = np.nonzero(wave > 0.02)[0]
    if not len(high):
        raise LaneError("the preamble never reached +20 mV")
    falls = measure.crossings(time[high[0]:], wave[high[0]:], 0.0, -1)
    if not len(falls):
        raise LaneError("the preamble has no falling edge")
    return falls[0] - UI


def pad_delay(time, waves):
    """Delay from launch to pad, timed on the first preamble bit at each node."""
    return preamble_start(time, waves["pad"]) - preamble_start(time, waves["tx"])


def measure_lane(time, waves, vdd, preamble, stop):
    """Every figure of the lane from its waveforms but the words."""
    figures = {}

    # the pad and the launch point see the preamble one channel delay apart
    # the first bits carry the long channel's own start from zero and are left out of the mean
    pad_start = preamble_start(time, waves["pad"])
    pad_stop = pad_start + preamble * UI
    figures["preamble_mean_mv"] = 1e3 * measure.mean_value(time, waves["pad"], pad_start + MEAN_SKIP_BITS * UI,
                                                           pad_stop)
    # bits 2 to 6, before the line's input reflection returns to the launch point
    figures["launched_swing_mvpp"] = 1e3 * measure.peak_to_peak(time, waves["tx"], LEAD_IN + 2 * UI,
                                                                LEAD_IN + 6 * UI)
    figures["nyquist_pad_mvpp"] = 1e3 * measure.peak_to_peak(time, waves["pad"], pad_stop - 8 * UI, pad_stop)

    data_start = pad_stop + DEMUX_LATENCY_BITS * UI / 2
    eye = measure.eye(time, waves["smp"], UI, data_start, stop)
    figures["eye_height_mv"] = 1e3 * eye.height
    figures["eye_width_ui"] = eye.width_ui

    phases = measure.sampling_phase(time, waves["smp"], time, waves["ck"], UI, data_start, stop, vdd / 2)
    figures["sampling_phase_min_ui"] = float(np.min(phases))
    figures["sampling_phase_mean_ui"] = float(np.mean(phases))
    figures["sampling_phase_max_ui"] = float(np.max(phases))
    figures["ring_period_ui"] = measure.ring_period(time, waves["smp"], time, waves["ck"], UI, data_start, stop,
                                                    vdd / 2)
    gate = measure.pulse_widths(time, waves["gate_n"], vdd / 2, -1, data_start, stop) / UI
    figures["gate_pulse_min_ui"] = float(np.min(gate))
    figures["gate_pulse_max_ui"] = float(np.max(gate))
    data, latency = measure.first_bit_timing(time, waves["mid"], waves["smp"], waves["ck"], vdd / 2, UI,
                                             data_start, stop - UI)
    figures["data_delay_ps"] = 1e12 * float(np.mean(data))
    figures["latency_ps"] = 1e12 * float(np.mean(latency))
    figures["slicer_pulse_min_ui"] = measure.narrowest_pulse(time, waves["d"], vdd / 2, UI, data_start, stop)[0]

    currents = {block: -waves[f"i_{block}"] for block in BLOCKS}
    energy = measure.energy_per_bit(time, currents, vdd, BIT_RATE, data_start, stop)
    for block in BLOCKS:
        figures[f"energy_{block}_pj_per_bit"] = energy[block]
    figures["energy_pj_per_bit"] = energy["total"]

    return figures


def measure_words(time, waves, vdd, compared_from, words, setup, reference):
    """Words read where the gearbox captures them, and q's change against the clk4 fall that launches it.

    Returns the figures and the last capture edge.
    """
    figures = {}
    q_list = [waves[f"q{i}"] for i in range(4)]
    captures = measure.word_capture_times(time, waves["clk4"], vdd / 2, compared_from, time[-1], setup)[:words]
    received = measure.sample_bits(time, q_list, captures, vdd / 2)
    errors, compared, _ = measure.compare_bits(received, reference)
    figures["bit_errors"] = errors
    figures["bits_compared"] = compared

    # q leads or trails its clk4 fall, so the changes are timed from half a word ahead of the
    # first compared word's fall up to its last capture edge
    last_edge = captures[-1] + setup
    falling = measure.crossings(time, waves["clk4"], vdd / 2, -1)
    ahead = falling[falling < captures[0]]
    if not ahead.size:
        raise LaneError("the first compared word has no clk4 fall before its capture")
    window = (time, q_list, waves["clk4"], vdd / 2, ahead[-1] - 2 * UI, last_edge)
    changes = measure.word_changes(*window)
    figures["word_skew_ns"] = 1e9 * measure.word_skew(*window)
    figures["word_change_min_ns"] = 1e9 * float(np.min(changes))
    figures["word_change_max_ns"] = 1e9 * float(np.max(changes))
    figures["gearbox_setup_ns"] = 1e9 * setup
    return figures, last_edge


def run(channel, corner, folder, header, netlist, vdd, preamble=PREAMBLE_BITS, bits=254, ctle_code=None,
        dac_code=None, dac_step=0):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}

    # CODES FROM THE LOGIC ON THE MODEL
    link_parameters = None
    if dac_code is None and ctle_code is None:
        # Only bench model judges the lost-clock thresholds, so the training here takes the
        # coarse run's, each the top of its bracket, and saves the graded run.
        trained, link_parameters, _ = model_bench.trained_link(channel, corner, header, netlist, vdd,
                                                               folder / "model", graded=False)
        if trained["timeout"]:
            raise LaneError(f"training on the model timed out in state {trained['state']}")
        dac_code = int(trained["dac_code"]) + dac_step
        ctle_code = int(trained["ctle_code"])
        if not 0 <= dac_code <= 127:
            raise LaneError(f"DAC code {dac_code} is outside the range")
        figures["trained_dac_code"] = int(trained["dac_code"])
    elif dac_code is None or ctle_code is None:
        raise LaneError("give both codes by hand, or neither and let the logic train them on the model")
    figures["dac_code"] = dac_code
    figures["ctle_code"] = ctle_code

    # GEARBOX SETUP
    setup = gearbox_setup()

    # PATTERN
    words = math.ceil(bits / 4)
    reference = prbs.prbs7(PRBS_SEED)
    payload = [reference[i % 127] for i in range(DEMUX_LATENCY_BITS + 4 * words + TAIL_BITS)]
    pattern = preamble_bits(preamble) + payload
    tstop = LEAD_IN + len(pattern) * UI

    figures["solver_retries"] = run_on_solvers(
        lambda solver: deck(channel, header, netlist, vdd, dac_code, ctle_code, pattern, tstop, solver), folder, "lane")
    time, waves = spice.read_wrdata(folder / "lane.dat", list(PROBES))

    # the first compared word starts well after the preamble has passed the demux
    compared_from = LEAD_IN + pad_delay(time, waves) + (preamble + DEMUX_LATENCY_BITS) * UI
    word_figures, compared_to = measure_words(time, waves, vdd, compared_from, words, setup, reference)
    figures.update(measure_lane(time, waves, vdd, preamble, compared_to))
    figures.update(word_figures)
    if link_parameters is not None:
        figures.update(model_agreement(link_parameters, ctle_code, figures))
    return figures


def model_agreement(p, ctle_code, lane_figures):
    """The model's eye width and first-bit phases over one PRBS7 period with no noise, beside the lane's."""
    bits = prbs.prbs7(PRBS_SEED)[:127]
    width, _ = link.eye(p, bits, ctle_code)
    phases = link.phases(p, bits, ctle_code)
    figures = {
        "model_eye_width_ui": width,
        "model_phase_min_ui": min(phases),
        "model_phase_max_ui": max(phases),
    }
    figures["eye_width_error_pct"] = 100 * abs(width - lane_figures["eye_width_ui"]) / lane_figures["eye_width_ui"]
    figures["eye_width_difference_ui"] = abs(width - lane_figures["eye_width_ui"])
    figures["phase_error_ui"] = max(abs(figures["model_phase_min_ui"] - lane_figures["sampling_phase_min_ui"]),
                                    abs(figures["model_phase_max_ui"] - lane_figures["sampling_phase_max_ui"]))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor lane over a channel")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--channel", default="long", choices=["long", "short"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--preamble", type=int, default=PREAMBLE_BITS)
    parser.add_argument("--bits", type=int, default=254)
    parser.add_argument("--ctle-code", type=int, help="CTLE code by hand, with --dac-code")
    parser.add_argument("--dac-code", type=int, help="DAC code by hand, with --ctle-code")
    parser.add_argument("--dac-step", type=int, default=0, help="codes added to the trained DAC code")
    args = parser.parse_args(argv)

    folder = Path(args.dir or ROOT / "build" / "lane" / f"{args.corner}_{args.channel}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd = spice.bench_files(args.corner, folder)

    try:
        figures = run(args.channel, args.corner, folder, header, netlist, vdd, args.preamble, args.bits,
                      args.ctle_code, args.dac_code, args.dac_step)
    except (spice.SimulationError, ValueError, LaneError, ImportError, RuntimeError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    if "trained_dac_code" in figures:
        print(f"# {NO_DRIFT}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if abs(figures["preamble_mean_mv"]) > PREAMBLE_MEAN_LIMIT * 1e3:
        print(f"lane failed: mean differential input over the preamble is "
              f"{figures['preamble_mean_mv']:.2f} mV, more than 2 mV from zero", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(spice.finish("lane", main()))
