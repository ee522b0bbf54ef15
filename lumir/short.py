"""Eye at the sampler input over the short channel, front end in transistors at the trained CTLE code."""

import argparse
import os
import sys
from pathlib import Path

from lumir import lane, measure, prbs, spice, transmitter

ROOT = spice.ROOT
UI = 1.6e-9
PRBS_SEED = 0x5A
PREAMBLE = 48
# One PRBS7 period and a word in the eye. Over the first period, the eyes of the 241-bit runs of
# the signoff run of 70fde0d had the same height within 4.1 mV (ss_cold, 0.4%) and the same
# width within 0.0003 UI at all five corners, at two thirds of the time points.
BITS = 144
SETTLE_BITS = 8                   # after the preamble reaches the pads, before the eye opens

PROBES = {
    "tx": "v(txp,txn)",
    "pad": "v(padp,padn)",
    "smp": "v(lap,lan)",
}


class ShortError(RuntimeError):
    pass


def deck(header, netlist, vdd, ctle_code, bits, tstop, solver="klu"):
    code = [(ctle_code >> i) & 1 for i in range(3)]
    positive, negative = transmitter.pwl(bits, t0=lane.LEAD_IN)
    lines = [
        "lumir front end, short channel",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'channels' / 'ch_short.sp'}",
        "",
        "* SUPPLIES AND CONTROLS",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vpd pd_src 0 0",
        "rpd pd_src pd 1k",
        f"ven en_src 0 {vdd}",
        "ren en_src en 1k",
        "vdly dly_src 0 0",
        "rdly dly_src dly 1k",
    ]
    for i, bit in enumerate(code):
        lines += [f"vctle{i} ctle{i}_src 0 {vdd if bit else 0}", f"rctle{i} ctle{i}_src ctle{i} 1k"]
    lines += [
        "",
        "* TRANSMITTER AND BOARD",
        f"vtxp txop 0 {positive}",
        f"vtxn txon 0 {negative}",
        "rtxp txop txp 50",
        "rtxn txon txn 50",
        "xch txp txn chp chn ch_short",
        "cacp chp padp 100n",
        "cacn chn padn 100n",
        "",
        "* FRONT END",
        "xpadp padp vdd vss rx_pad",
        "xpadn padn vdd vss rx_pad",
        "xterm padp padn vcm vdd vss rx_term",
        "xbias pd nbias_ctle nbias_la iref vcm vdd vss rx_bias",
        "xiref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xctle padp padn ctlep ctlen ctle0 ctle1 ctle2 nbias_ctle pd vdd vss rx_ctle",
        "cw_ctlep ctlep vss 10f",
        "cw_ctlen ctlen vss 10f",
        "xla ctlep ctlen lap lan midp midn nbias_la pd 0 vdd vss rx_la",
        "",
        "* SLICER ON THE MID TAP",
        "xedge midp midn dly en d gate_n pd vdd vss rx_edge",
        "cd d vss 10f",
        "cg gate_n vss 5f",
        "",
        "* SAMPLER ON ITS OWN CLOCK",
        # The sampler is here as the load of the amplifier, so its clock runs free of the data.
        f"vck ckr 0 pulse({vdd} 0 0.5n 30p 30p {UI / 2 - 30e-12:.4g} {UI:.4g})",
        "xdrvp ckd ckr vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        "xdrvn ckd ckr vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
        "rck ckd ck 100",
        "cw_ck ck vss 5f",
        "xsmp lap lan ck q pd vdd vss rx_sampler",
        "xldp ql q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xldn ql q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "cw_q q vss 5f",
        "",
        "* the lane's time-step remedy at the cold corners, for the same channel output",
        ".option rshunt=1e12 gmin=1e-10",
        *lane.SOLVER_LINES[solver],
        "",
        ".control",
        f"tran 50p {tstop:.4g}",
        "wrdata short.dat " + " ".join(PROBES.values()),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(ctle_code, folder, header, netlist, vdd, preamble=PREAMBLE, bits=BITS):
    """Eye height and width at the sampler input with the front end at one CTLE code."""
    if not 0 <= ctle_code <= 7:
        raise ShortError(f"CTLE code {ctle_code} is outside 0..7")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    reference = prbs.prbs7(PRBS_SEED)
    pattern = lane.preamble_bits(preamble) + [reference[i % 127] for i in range(bits)]
    tstop = lane.LEAD_IN + len(pattern) * UI
    # As in the lane, KLU stopped on a pad's ESD diode in the first bit at tt, ss_hot and ss_cold
    # with the default abstol, so the deck runs on KLU with the lane's abstol, then on Sparse.
    lane.run_on_solvers(lambda solver: deck(header, netlist, vdd, ctle_code, pattern, tstop, solver), folder, "short")
    time, waves = spice.read_wrdata(folder / "short.dat", list(PROBES))

    start = lane.LEAD_IN + lane.pad_delay(time, waves) + (preamble + SETTLE_BITS) * UI
    eye = measure.eye(time, waves["smp"], UI, start, tstop)
    return {
        "ctle_code": ctle_code,
        "eye_height_mv": 1e3 * eye.height,
        "eye_width_ui": eye.width_ui,
        "bits_in_eye": int((tstop - start) / UI),
    }


def trained_code(corner, header, netlist, vdd, folder):
    """The CTLE code that the logic trains on the link model over the short channel at this corner.

    The ring runs at the search's start codes only, and the gating run takes the predicted code
    nearest 625 MHz. The BER table is indexed by the ring's error against 625 MHz, and the
    logic trains the DAC on the same ring table, so the CTLE sweep sees a ring within half a
    step of the table's 625 MHz whichever codes the table rests on.
    """
    try:
        from lumir.model import bench
        trained_link = bench.trained_link
    except (ImportError, AttributeError) as error:
        raise ShortError(f"the link model cannot train a code: {error}") from error
    codes, _, _ = trained_link("short", corner, header, netlist, vdd, folder, search=False, drift=False,
                               graded=False)
    if not isinstance(codes, dict) or codes.get("timeout"):
        raise ShortError(f"the training on the model did not end with codes: {codes!r}")
    code = codes.get("ctle_code")
    if not isinstance(code, int) or not 0 <= code <= 7:
        raise ShortError(f"the link model returned no CTLE code in 0..7: {codes!r}")
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(description="front-end eye over the short channel")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--ctle-code", type=int, help="code set by hand, in place of the trained one")
    parser.add_argument("--bits", type=int, default=BITS)
    args = parser.parse_args(argv)

    name = f"{args.corner}_code{args.ctle_code}" if args.ctle_code is not None else args.corner
    folder = Path(args.dir or ROOT / "build" / "short" / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd = spice.bench_files(args.corner, folder)

    try:
        code = args.ctle_code
        if code is None:
            code = trained_code(args.corner, header, netlist, vdd, folder / "model")
        figures = run(code, folder / "front_end", header, netlist, vdd, bits=args.bits)
    except (spice.SimulationError, ValueError, RuntimeError, lane.LaneError, ShortError) as error:
        print(f"short failed: {error}", file=sys.stderr)
        return 1
    if args.ctle_code is None:
        print(f"# {lane.NO_DRIFT}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.finish("short", main()))
