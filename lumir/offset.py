"""Input-referred offset of the front end at the sampler, the slicer and the mid tap."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from lumir import measure, spice

ROOT = spice.ROOT
UI = 1.6e-9
CTLE_CODE = 0  # flat, so the ramp's slope adds no peaking term to the threshold

# RAMP TIMING
# The operating point solves the offset loop at zero input, which is the state that a zero-mean
# line leaves it in. Each ramp then starts from there with a 1 ns step and crosses the decision
# within 25 ns, against a closed-loop time constant of 0.25 to 0.38 us, so the loop holds its
# correction while the threshold is found. A ramp slow against the loop would instead measure the
# offset before the loop's correction, because the loop would follow the ramp. The drift that is
# left has the opposite sign in the rising and falling ramps, and so do the chain delay and the
# sampler's memory of its last decision, so each threshold is the mean of the two.
STEP_AT = 2e-9
STEP_EDGE = 1e-9
SETTLE = 3e-9                     # after the step, before a decision counts
COARSE_MV = 40.0                  # half span of the slow part at the pads
COARSE_MV_PER_NS = 2.0
OUTER_MV = 80.0                   # half span of the whole coarse ramp
OUTER_MV_PER_NS = 8.0
FINE_MV = 4.0
FINE_MV_PER_NS = 0.2

# MISMATCH
# signoff draws its own samples at tt only, and hands every other point a nominal header. Those
# points take this bench's own sample instead, one outside signoff's seeds 1 to 10.
OWN_SEED = 11

# MID-TAP SWING
LEAST_INPUT_MVPPD = 62.0          # least input of the sensitivity budget at the 5 mV design offset
GAIN_WINDOW_MV = 15.0             # pad span on each side of the mid tap's zero for its gain

# A 20 ps largest step agrees with 10 ps within one step of the fine ramp and takes about half the
# CPU time, so it is tried first. It collapses at the first ck edge at ff_cold, where 10 ps runs.
# Seed 4 at ss_cold collapses in the first step at linep with gmin=1e-10 under every method and
# step, and runs with the default gmin. Seed 9 at tt collapsed on a pad's ESD diode under every
# one of those on KLU, and ran on KLU with an abstol of 100 pA, as the lane does, and on Sparse.
SOLVERS = [("trap", 20e-12, 1e-10, ""), ("trap", 10e-12, 1e-10, ""), ("gear", 10e-12, 1e-10, ""),
           ("trap", 2e-12, 1e-10, ""), ("trap", 20e-12, 1e-12, ""),
           ("trap", 20e-12, 1e-10, ".option abstol=1e-10"), ("trap", 20e-12, 1e-10, ".options sparse")]

PROBES = {
    "pad": "v(padp,padn)",
    "mid": "v(midp,midn)",
    "d": "v(d)",
    "q": "v(q)",
    "ck": "v(ck)",
}


class OffsetError(RuntimeError):
    pass


# MEASUREMENT

def switching_time(t, v_out, level, start, direction=0):
    """Time of the first crossing of level by the output after start, in the given direction.

    With a direction the output must stand on the far side of level at start, because a ramp
    whose step has not set it there never finds that threshold.
    """
    t, v_out = measure._trace(t, v_out)
    if direction not in (-1, 0, 1):
        raise ValueError("direction must be -1, 0 or +1")
    if direction and direction * (np.interp(start, t, v_out) - level) >= 0:
        raise ValueError(f"the output already stands {'above' if direction > 0 else 'below'} {level:g} V "
                         f"at {start:g} s, so the step before the ramp did not reach its threshold")
    found = measure.crossings(t, v_out, level, direction)
    found = found[found > start]
    if not found.size:
        raise ValueError(f"the output never {'rises through' if direction > 0 else 'falls through' if direction else 'crosses'} "
                         f"{level:g} V after {start:g} s, so its threshold lies beyond the ramp")
    return float(found[0])


def continuous_threshold(t, v_in, v_out, level, start, direction=0):
    """Input at the first crossing of level by the output after start."""
    t, v_in = measure._trace(t, v_in)
    return float(np.interp(switching_time(t, v_out, level, start, direction), t, v_in))


def clocked_threshold(t, v_in, ck, q, ck_level, q_level, start):
    """Input at the clock edge that first changes q after start, centred on the step from the edge before.

    The decision changes somewhere between the last rising ck edge that kept the old q and the
    one that gave the new q, so the input half way between them is taken, with half the step
    between them as the resolution.
    """
    t, v_in = measure._trace(t, v_in)
    _, ck = measure._trace(t, ck)
    _, q = measure._trace(t, q)
    rising = measure.crossings(t, ck, ck_level, +1)
    changes = measure.crossings(t, q, q_level, 0)
    changes = changes[changes > start]
    if not changes.size:
        raise ValueError("q never changes after the start")
    before = rising[rising < changes[0]]
    if before.size < 2:
        raise ValueError("fewer than two ck edges before q changes")
    low, high = np.interp(before[-2:], t, v_in)
    return float(0.5 * (low + high)), float(0.5 * abs(high - low))


def mean_threshold(rising, falling):
    """Mean of the thresholds found with a rising and a falling ramp."""
    rising = measure._number(rising, "rising threshold")
    falling = measure._number(falling, "falling threshold")
    return 0.5 * (rising + falling)


def larger_threshold(rising, falling):
    """Larger magnitude of a rising and a falling threshold."""
    rising = measure._number(rising, "rising threshold")
    falling = measure._number(falling, "falling threshold")
    return max(abs(rising), abs(falling))


def half_gain(t, v_in, v_out, centre, width, direction):
    """Slope of the output against the input over width on the side of centre that a ramp comes from.

    A rising ramp gives the slope below centre and a falling one the slope above it, so the mean
    of the two spans centre +- width, and a constant delay between input and output drops out.
    """
    t, v_in = measure._trace(t, v_in)
    _, v_out = measure._trace(t, v_out)
    centre = measure._number(centre, "centre")
    width = measure._number(width, "width", positive=True)
    if direction not in (-1, 1):
        raise ValueError("direction must be +1 or -1")
    low, high = sorted((centre, centre - direction * width))
    inside = (v_in >= low) & (v_in <= high)
    if np.count_nonzero(inside) < 10 or np.ptp(v_in[inside]) < 0.8 * width:
        raise ValueError(f"the ramp does not cover {1e3 * low:.1f} to {1e3 * high:.1f} mV at the input")
    return float(np.polyfit(v_in[inside], v_out[inside], 1)[0])


def mismatch_header(text, seed):
    """A nominal corner header turned into one mismatch sample of the given seed.

    The kit's _mm sections differ from the plain ones only in MC_MM_SWITCH, so the switch and the
    seed are all that change. A header that already has mismatch on is an error, because a second
    seed would replace signoff's own sample.
    """
    seed = int(seed)
    if seed < 1:
        raise ValueError("a mismatch seed is 1 or more")
    switches = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", text)
    seeds = re.findall(r"(?im)^\.option\s+seed\s*=\s*\d+", text)
    if len(switches) != 1 or len(seeds) != 1:
        raise ValueError(f"the header has {len(switches)} MC_MM_SWITCH lines and {len(seeds)} seed options, not one each")
    if switches[0] != "0":
        raise ValueError(f"the header already sets MC_MM_SWITCH={switches[0]}")
    text = re.sub(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    return re.sub(r"(?im)^\.option\s+seed\s*=\s*\d+", f".option seed={seed}", text)


def has_mismatch(text):
    """Whether a corner header draws a mismatch sample."""
    switches = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", text)
    if len(switches) != 1 or switches[0] not in ("0", "1"):
        raise ValueError(f"the header has no single MC_MM_SWITCH of 0 or 1 ({switches})")
    return switches[0] == "1"


# DECK

def ramp_points(centre_mv, half_mv, mv_per_ns, direction):
    """Source corners (time, differential volts at the pads) for one ramp from zero."""
    if direction not in (-1, 1):
        raise ValueError("direction must be +1 or -1")
    start = (centre_mv - direction * half_mv) * 1e-3
    stop = (centre_mv + direction * half_mv) * 1e-3
    ramp_end = STEP_AT + STEP_EDGE + 2 * half_mv / mv_per_ns * 1e-9
    return [(0.0, 0.0), (STEP_AT, 0.0), (STEP_AT + STEP_EDGE, start), (ramp_end, stop)], ramp_end


def wide_ramp_points(half_mv, mv_per_ns, outer_mv, outer_mv_per_ns, direction):
    """Source corners of a ramp about zero that is slow over +-half_mv and fast out to +-outer_mv."""
    if direction not in (-1, 1):
        raise ValueError("direction must be +1 or -1")
    if not 0 < half_mv < outer_mv or mv_per_ns <= 0 or outer_mv_per_ns <= 0:
        raise ValueError("the ramp needs 0 < half_mv < outer_mv and positive rates")
    levels = [-outer_mv, -half_mv, half_mv, outer_mv]
    times = [STEP_AT + STEP_EDGE]
    times.append(times[-1] + (outer_mv - half_mv) / outer_mv_per_ns * 1e-9)
    times.append(times[-1] + 2 * half_mv / mv_per_ns * 1e-9)
    times.append(times[-1] + (outer_mv - half_mv) / outer_mv_per_ns * 1e-9)
    points = [(0.0, 0.0), (STEP_AT, 0.0)] + [(time, direction * level * 1e-3) for time, level in zip(times, levels)]
    return points, times[-1]


def stop_lines(start, vdd, sampler_only):
    """Measures of the crossings that a ramp is read for, and autostop once they are all found.

    The ramp is read only up to its first change of q after start, and of d and the mid tap
    when those are wanted, so the rest of it need not be run. A crossing that never comes
    leaves the run to its stop time, and the reading fails as before.
    """
    lines = [f".meas tran cross_q when v(q)={vdd / 2:g} cross=1 td={start:.6g}"]
    if not sampler_only:
        lines += [f".meas tran cross_d when v(d)={vdd / 2:g} cross=1 td={start:.6g}",
                  f".meas tran cross_mid when v(midp)=v(midn) cross=1 td={start:.6g}"]
    return lines + [".option autostop"]


def finished(log_text):
    """Whether ngspice ran a ramp to its end, where the only errors are measures that found nothing.

    A crossing that never comes fails its measure, and ngspice prints that as an error. Such a
    run is complete, and the reading then fails with the threshold that lies beyond the ramp.
    """
    if re.search(r"Timestep too small|simulation\(s\) aborted|fatal error", log_text, re.I):
        return False
    if "No. of Data Rows" not in log_text:
        return False
    errors = [line for line in log_text.splitlines() if re.match(r"\s*error\b", line, re.I)]
    return all(re.match(r"\s*Error: measure\s+\w+\s+when", line) for line in errors)


def deck(header, netlist, points, tstop, vdd, method="trap", max_step=10e-12, stop=None, gmin=1e-10, solver=""):
    # Each 50 ohm side swings the level into a 50 ohm leg, so the pads see it differentially.
    positive = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
    negative = " ".join(f"{time:.6g} {-level:.6g}" for time, level in points)
    lines = [
        "lumir front-end offset ramp",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLIES AND CONTROLS",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vpd pd_src 0 0",
        "rpd pd_src pd 1k",
        "ven en_src 0 {vdd}",
        "ren en_src en 1k",
        "vdly dly_src 0 0",
        "rdly dly_src dly 1k",
    ]
    code = [(CTLE_CODE >> i) & 1 for i in range(3)]
    for i, bit in enumerate(code):
        lines += [f"vctle{i} ctle{i}_src 0 {'{vdd}' if bit else '0'}", f"rctle{i} ctle{i}_src ctle{i} 1k"]
    lines += [
        "",
        "* SOURCE AND BOARD",
        f"vsp srcp 0 pwl({positive})",
        f"vsn srcn 0 pwl({negative})",
        "rsp srcp linep 50",
        "rsn srcn linen 50",
        "cacp linep padp 100n",
        "cacn linen padn 100n",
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
        "* SAMPLER AND ITS CLOCK",
        f"vck ckr 0 pulse({{vdd}} 0 0.5n 30p 30p {UI / 2 - 30e-12:.4g} {UI:.4g})",
        "xdrvp ckd ckr vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        "xdrvn ckd ckr vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
        "rck ckd ck 100",
        "cw_ck ck vss 5f",
        "xsmp lap lan ck q pd vdd vss rx_sampler",
        "xldp ql q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xldn ql q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "cw_q q vss 5f",
        "",
        "* The operating point can leave the output latch half way, so it is set to a state",
        f".nodeset v(q)=0 v(xsmp.qk)={vdd}",
        f".option rshunt=1e12 gmin={gmin:g} method={method}",
    ]
    lines += [solver] if solver else []
    lines += stop or []
    lines += [
        "",
        ".control",
        f"tran 10p {tstop:.4g} 0 {max_step:.3g}",
        "wrdata ramp.dat " + " ".join(PROBES.values()),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS

def ramp(folder, header, netlist, vdd, centre_mv, half_mv, mv_per_ns, direction, sampler_only=False):
    if sampler_only:
        points, ramp_end = ramp_points(centre_mv, half_mv, mv_per_ns, direction)
    else:
        points, ramp_end = wide_ramp_points(half_mv, mv_per_ns, OUTER_MV, OUTER_MV_PER_NS, direction)
    tstop = ramp_end + UI
    start = STEP_AT + STEP_EDGE + SETTLE
    stop = stop_lines(start, vdd, sampler_only)

    # Some mismatch samples collapse the time step at a clock edge, or in the first step, with one
    # integration setting and run with another. Each setting gets its own folder, and a ramp fails
    # only when all of them fail.
    for attempt, (method, max_step, gmin, solver) in enumerate(SOLVERS):
        suffix = {"": "", ".option abstol=1e-10": "_abstol", ".options sparse": "_sparse"}[solver]
        run_folder = Path(folder) / f"{method}_{max_step * 1e12:.0f}ps_gmin{gmin:g}{suffix}"
        try:
            spice.run(deck(header, netlist, points, tstop, vdd, method, max_step, stop, gmin, solver), run_folder,
                      "ramp")
            break
        except spice.SimulationError:
            log = run_folder / "ramp.log"
            if log.exists() and finished(log.read_text()):
                break
            if attempt == len(SOLVERS) - 1:
                raise
    time, waves = spice.read_wrdata(run_folder / "ramp.dat", list(PROBES))
    sampler, resolution = clocked_threshold(time, waves["pad"], waves["ck"], waves["q"], vdd / 2, vdd / 2,
                                            start)
    if sampler_only:
        return {"sampler": sampler, "resolution": resolution, "retries": attempt}
    switched = switching_time(time, waves["d"], vdd / 2, start, direction)
    mid = continuous_threshold(time, waves["pad"], waves["mid"], 0.0, start, direction)
    return {
        "sampler": sampler,
        "resolution": resolution,
        "retries": attempt,
        "slicer": float(np.interp(switched, time, waves["pad"])),
        "slicer_mid": float(np.interp(switched, time, waves["mid"])),
        "mid": mid,
        "gain": half_gain(time, waves["pad"], waves["mid"], mid, GAIN_WINDOW_MV * 1e-3, direction),
    }


def run(folder, header, netlist, vdd, fine_ramps=True):
    folder = Path(folder)
    coarse = {direction: ramp(folder / f"coarse_{name}", header, netlist, vdd, 0.0, COARSE_MV,
                              COARSE_MV_PER_NS, direction)
              for direction, name in ((1, "rise"), (-1, "fall"))}
    centre = mean_threshold(coarse[1]["sampler"], coarse[-1]["sampler"])
    slicer = mean_threshold(coarse[1]["slicer"], coarse[-1]["slicer"])
    mid = mean_threshold(coarse[1]["mid"], coarse[-1]["mid"])
    gain = mean_threshold(coarse[1]["gain"], coarse[-1]["gain"])
    figures = {
        "offset_coarse_mv": 1e3 * centre,
        "slicer_offset_mv": 1e3 * abs(slicer),
        "slicer_offset_signed_mv": 1e3 * slicer,
        "mid_offset_mv": 1e3 * abs(mid),
        "mid_offset_signed_mv": 1e3 * mid,
        "slicer_threshold_mv": 1e3 * larger_threshold(coarse[1]["slicer_mid"], coarse[-1]["slicer_mid"]),
        "slicer_rise_mid_mv": 1e3 * coarse[1]["slicer_mid"],
        "slicer_fall_mid_mv": 1e3 * coarse[-1]["slicer_mid"],
        "slicer_rise_pad_mv": 1e3 * coarse[1]["slicer"],
        "slicer_fall_pad_mv": 1e3 * coarse[-1]["slicer"],
        "mid_gain": gain,
        "mid_swing_mvppd": gain * LEAST_INPUT_MVPPD,
    }
    retries = sum(r["retries"] for r in coarse.values())
    if not fine_ramps:
        return {**figures, "solver_retries": retries}

    fine = {direction: ramp(folder / f"fine_{name}", header, netlist, vdd, 1e3 * centre, FINE_MV,
                            FINE_MV_PER_NS, direction, sampler_only=True)
            for direction, name in ((1, "rise"), (-1, "fall"))}
    sampler = mean_threshold(fine[1]["sampler"], fine[-1]["sampler"])
    return {
        "offset_mv": 1e3 * abs(sampler),
        "offset_signed_mv": 1e3 * sampler,
        **figures,
        "offset_resolution_mv": 1e3 * max(fine[1]["resolution"], fine[-1]["resolution"]),
        "offset_hysteresis_mv": 1e3 * (fine[1]["sampler"] - fine[-1]["sampler"]),
        "solver_retries": retries + sum(r["retries"] for r in fine.values()),
    }


# SEED TABLE
TABLE = [
    ("seed", "mismatch_seed", "{:.0f}"),
    ("sampler at pads (mV)", "offset_signed_mv", "{:+.2f}"),
    ("slicer rising at mid tap (mV)", "slicer_rise_mid_mv", "{:+.1f}"),
    ("slicer falling at mid tap (mV)", "slicer_fall_mid_mv", "{:+.1f}"),
    ("slicer_threshold_mv", "slicer_threshold_mv", "{:.1f}"),
    ("slicer rising at pads (mV)", "slicer_rise_pad_mv", "{:+.1f}"),
    ("slicer falling at pads (mV)", "slicer_fall_pad_mv", "{:+.1f}"),
    ("mid tap zero at pads (mV)", "mid_offset_signed_mv", "{:+.2f}"),
    ("mid-tap swing at 62 mVppd (mVppd)", "mid_swing_mvppd", "{:.0f}"),
]


def seed_table(logs):
    """Rows of the seed table from the printed figures of one run each, and the runs that lack one."""
    rows, missing = [], []
    for path in logs:
        path = Path(path)
        found = spice.figures(path.read_text()) if path.exists() else {}
        lacking = [name for _, name, _ in TABLE if name not in found]
        if lacking:
            missing.append(f"{path}: no {', '.join(lacking)}")
            continue
        rows.append([form.format(found[name]) for _, name, form in TABLE])
    return rows, missing


def print_table(logs):
    rows, missing = seed_table(logs)
    print("| " + " | ".join(title for title, _, _ in TABLE) + " |")
    print("|" + "---|" * len(TABLE))
    for row in rows:
        print("| " + " | ".join(row) + " |")
    if rows:
        worst = max(rows, key=lambda row: float(row[4]))
        print(f"largest slicer_threshold_mv {worst[4]} at seed {worst[0]}")
    for line in missing:
        print(f"missing: {line}", file=sys.stderr)
    return 1 if missing or not rows else 0


def signoff_sample(header, folder, signoff_seed):
    """The header and seed of a run under signoff, which is one of its samples or a nominal point."""
    text = Path(header).read_text()
    if signoff_seed.strip():
        if not has_mismatch(text):
            raise ValueError(f"signoff gave seed {signoff_seed} with a header that has no mismatch")
        return Path(header), int(signoff_seed)
    if has_mismatch(text):
        raise ValueError("signoff gave no seed with a header that has mismatch on")
    own = Path(folder) / "mismatch_header.spice"
    own.write_text(mismatch_header(text, OWN_SEED))
    return own, OWN_SEED


def main(argv=None):
    parser = argparse.ArgumentParser(description="input-referred offset of the front end")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, help=f"mismatch sample outside signoff, {OWN_SEED} by default")
    parser.add_argument("--nominal", action="store_true", help="no mismatch, outside signoff")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--slicer-only", action="store_true", help="coarse ramps alone, as at signoff's nominal points")
    parser.add_argument("--table", nargs="+", metavar="LOG", help="print the seed table of these runs' output")
    args = parser.parse_args(argv)
    if args.table:
        return print_table(args.table)
    if args.nominal and args.seed is not None:
        parser.error("--nominal and --seed exclude each other")

    try:
        seed = None if args.nominal else OWN_SEED if args.seed is None else args.seed
        name = "nominal" if seed is None else f"seed{seed}"
        folder = Path(args.dir or ROOT / "build" / "offset" / f"{args.corner}_{name}").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist, vdd = spice.bench_files(args.corner, folder, seed=seed)
        fine_ramps = not args.slicer_only
        if os.environ.get("SIGNOFF_HEADER"):
            signoff_seed = os.environ.get("SIGNOFF_SEED", "")
            header, seed = signoff_sample(header, folder, signoff_seed)
            # Only the slicer row reads signoff's nominal points, so the sampler's fine ramps, half
            # the CPU time of a run, are left to its samples.
            fine_ramps = fine_ramps and bool(signoff_seed.strip())
        figures = run(folder, header, netlist, vdd, fine_ramps)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"offset failed: {error}", file=sys.stderr)
        return 1
    if seed is not None:
        figures["mismatch_seed"] = seed
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.finish("offset", main()))
