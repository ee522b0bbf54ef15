"""Block runs at one corner, and the figures that the link model takes from them."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lumir import measure, osc, recovery, spice
from lumir.model import fit

UI = 1.6e-9
TARGET_HZ = 625e6
TOP_CODE = osc.TOP_CODE
# Block runs at a time within a bench. signoff starts as many benches as there are cores, and a
# second ngspice beside each of them cost CPU time: the ring run at code 64 at tt took 15.5 to
# 16.3 CPU seconds alone, 20.6 with eight at once and 24.6 with sixteen on the eight cores.
WORKERS = 1
DRIFT_KELVIN = 10.0
SAMPLER_RAMP = 20e-3              # V, full span of the slow offset ramp
SAMPLER_BAND = 1 / (2 * 0.1 * 1.6e-9)   # noise bandwidth of an integration over 0.1 UI
SAMPLER_HEADROOM = 0.35           # V, least drain voltage from either rail for a pair in saturation


class BlockError(RuntimeError):
    pass


@dataclass
class Corner:
    """Where a run gets its models and cells."""
    name: str
    header: Path
    netlist: Path
    vdd: float
    temp: float


@dataclass
class BlockFigures:
    corner: str
    ring_codes: list = field(default_factory=list)       # codes run on the transistor ring
    ring_hz: list = field(default_factory=list)           # gated ring, free-running, at ring_codes
    track_hz: list = field(default_factory=list)          # tracking ring before its divide by 4
    drift_per_kelvin: float = None                        # None without a drift run
    ac_frequency: list = field(default_factory=list)      # Hz
    ctle_response: list = field(default_factory=list)     # [code] of (re, im), CTLE out over CTLE in
    la_mid_response: list = field(default_factory=list)   # (re, im), mid tap over LA in, code 7
    la_out_response: list = field(default_factory=list)   # (re, im), LA out over LA in, code 7
    coupling_response: list = field(default_factory=list)  # (re, im), CTLE in over source
    frontend_noise_vrms: float = 0.0                      # at the LA output, small signal, code 7
    gating: dict = field(default_factory=dict)            # pulse, slicer, gate, release and data delays (s)
    sampler_offset_v: float = 0.0
    sampler_noise_vrms: float = 0.0
    bias_settle_s: float = 0.0
    offset_unnulled_v: float = 0.0                        # at the CTLE input, before the loop
    offset_nulled_v: float = 0.0                          # what the loop leaves of it
    offset_tau_wake_s: float = 0.0
    offset_tau_s: float = 0.0
    runs: dict = field(default_factory=dict)              # run name to folder


# RUNNING

def osc_probes(netlist):
    """Voltage probes into xosc as the netlist names them (osc.probes)."""
    try:
        return osc.probes(netlist)
    except spice.SimulationError as error:
        raise BlockError(str(error)) from error


def _deck(corner, title, body):
    return f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{body}"


def _run(corner, folder, name, title, body):
    folder = Path(folder)
    return spice.run(_deck(corner, title, body), folder, name)


def _level(bit):
    return "{vdd}" if bit else "0"


def _code_lines(code, prefix="c"):
    lines = []
    for bit in range(osc.BITS):
        lines.append(f"v{prefix}{bit} {prefix}{bit}_src 0 {_level(code >> bit & 1)}")
        lines.append(f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 1k")
    return lines


# RING FREQUENCY

def ring_run(corner, code, folder, kelvin=0.0):
    """Free-running frequency of the gated ring and of the tracking ring at one code, loaded as in the lane."""
    if not 0 <= code <= TOP_CODE:
        raise BlockError(f"DAC code {code} is outside 0..{TOP_CODE}")
    try:
        return osc.frequencies(code, folder, header=corner.header, netlist=corner.netlist,
                               temp=corner.temp + kelvin if kelvin else None)
    except spice.SimulationError as error:
        raise BlockError(f"no ring frequency at code {code} in {folder}: {error}") from error


dac_current = osc.dac_current


def ring_curve(codes, values):
    """log f against log I(code), a straight line through two runs or a parabola through more."""
    x = np.log(dac_current(np.asarray(codes)))
    y = np.log(np.asarray(values, dtype=float))
    order = min(2, len(codes) - 1)
    if order < 1:
        raise BlockError("the ring curve needs at least two codes")
    return np.polyfit(x, y, order)


def ring_estimate(curve, codes):
    return np.exp(np.polyval(curve, np.log(dac_current(np.asarray(codes)))))


def ring_table(codes, values):
    """Frequency at all 128 codes: the curve through the runs, corrected to pass through each run.

    The correction is the ratio of run to curve, interpolated in code between the runs and
    held beyond them, so every code that was run keeps its transistor figure.
    """
    codes = np.asarray(codes)
    order = np.argsort(codes)
    codes, values = codes[order], np.asarray(values, dtype=float)[order]
    curve = ring_curve(codes, values)
    ratio = values / ring_estimate(curve, codes)
    everything = np.arange(TOP_CODE + 1)
    table = ring_estimate(curve, everything) * np.interp(everything, codes, ratio)
    table[codes] = values
    return table


def ring_codes(measure_code, found=None, target_hz=TARGET_HZ):
    """osc.search on runs of (ring, track), as (nearest code, runs by code)."""
    found = dict(found or {})

    # the search asks for one code at a time once the start codes are run
    def ring_runs(codes):
        for code in codes:
            found[code] = measure_code(code)
        return [found[code][0] for code in codes]

    try:
        code, _ = osc.search(ring_runs, {c: pair[0] for c, pair in found.items()}, target_hz)
    except osc.SearchError as error:
        raise BlockError(f"ring search: {error}") from error
    return code, found


def predicted_code(found, target_hz=TARGET_HZ):
    """The search's predicted code nearest the target from (ring, track) runs, and the ring table there.

    The frequency is the slice table's, not a run, so a gating run at this code sees its ring as
    the logic's training does.
    """
    codes = sorted(found)
    rings = [found[c][0] for c in codes]
    try:
        code = int(np.argmin(np.abs(osc.predicted(dict(zip(codes, rings))) - target_hz)))
    except osc.SearchError as error:
        raise BlockError(f"ring prediction: {error}") from error
    return code, float(ring_table(codes, rings)[code])


# FRONT END, SMALL SIGNAL

FRONTEND_DECK = """vdd vdd 0 {{vdd}}
vpd pd 0 0
xbias pd nbias_ctle nbias_la iref vcm vdd 0 rx_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SOURCE, BOARD CAPACITORS AND PADS
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp ap 50
rsn sn an 50
cacp ap padp 100n
cacn an padn 100n
xpadp padp vdd 0 rx_pad
xpadn padn vdd 0 rx_pad
xterm padp padn vcm vdd 0 rx_term

* CTLE, LA AND THEIR LOADS
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
xctle padp padn ctlep ctlen k0 k1 k2 nbias_ctle pd vdd 0 rx_ctle
xla ctlep ctlen lap lan midp midn nbias_la pd 0 vdd 0 rx_la
ven en 0 {{vdd}}
vdl dly 0 0
xedge midp midn dly en d gate_n pd vdd 0 rx_edge
vck ck 0 0
xsmp lap lan ck qs pd vdd 0 rx_sampler
cd d 0 5f
cg gate_n 0 5f

{control}
.endc
.end
"""


def _frontend_control(vdd):
    lines = [".control"]
    for code in range(8):
        lines += [f"alter vk{bit} dc = {vdd if code >> bit & 1 else 0:g}" for bit in range(3)]
        lines += [
            "ac dec 12 1k 10g",
            "let hc = v(ctlep,ctlen) / v(padp,padn)",
            "let hc_re = real(hc)",
            "let hc_im = imag(hc)",
            f"wrdata ctle{code}.dat hc_re hc_im",
        ]
    lines += [
        "let hp = v(padp,padn) / (v(sp) - v(sn))",
        "let hm = v(midp,midn) / v(ctlep,ctlen)",
        "let ho = v(lap,lan) / v(ctlep,ctlen)",
        "let hp_re = real(hp)",
        "let hp_im = imag(hp)",
        "let hm_re = real(hm)",
        "let hm_im = imag(hm)",
        "let ho_re = real(ho)",
        "let ho_im = imag(ho)",
        "wrdata la.dat hp_re hp_im hm_re hm_im ho_re ho_im",
    ]
    return "\n".join(lines)


def frontend_run(corner, folder):
    """CTLE at every code over its input, LA over its input and the board's coupling, small signal."""
    folder = Path(folder)
    body = FRONTEND_DECK.format(control=_frontend_control(corner.vdd))
    _run(corner, folder, "frontend", "front end small-signal response at every CTLE code", body)
    responses = []
    frequency = None
    for code in range(8):
        f, waves = spice.read_wrdata(folder / f"ctle{code}.dat", ["re", "im"])
        frequency = f if frequency is None else frequency
        if len(f) != len(frequency):
            raise BlockError(f"CTLE code {code} has {len(f)} frequencies, code 0 has {len(frequency)}")
        responses.append(np.column_stack((waves["re"], waves["im"])).tolist())
    f, waves = spice.read_wrdata(folder / "la.dat", ["pr", "pi", "mr", "mi", "or", "oi"])
    return {
        "ac_frequency": frequency.tolist(),
        "ctle_response": responses,
        "coupling_response": np.column_stack((waves["pr"], waves["pi"])).tolist(),
        "la_mid_response": np.column_stack((waves["mr"], waves["mi"])).tolist(),
        "la_out_response": np.column_stack((waves["or"], waves["oi"])).tolist(),
    }


NOISE_DECK = """vdd vdd 0 {{vdd}}
vpd pd 0 0
xbias pd nbias_ctle nbias_la iref vcm vdd 0 rx_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsp sp 0 dc 0 ac 1
esn sn 0 sp 0 -1
rsp sp ap 50
rsn sn an 50
cacp ap padp 100n
cacn an padn 100n
xpadp padp vdd 0 rx_pad
xpadn padn vdd 0 rx_pad
xterm padp padn vcm vdd 0 rx_term
xctle padp padn ctlep ctlen vdd vdd vdd nbias_ctle pd vdd 0 rx_ctle
xla ctlep ctlen lap lan midp midn nbias_la pd 0 vdd 0 rx_la
ven en 0 {{vdd}}
vdl dly 0 0
xedge midp midn dly en d gate_n pd vdd 0 rx_edge
vck ck 0 0
xsmp lap lan ck qs pd vdd 0 rx_sampler
cd d 0 5f
cg gate_n 0 5f
* KLU gives wrong noise spectra, so this run uses the sparse solver.
.options sparse
.noise v(lap,lan) vsp dec 10 100k 10g 1
.control
run
setplot noise2
let vrms = sqrt(onoise_total^2)
echo "frontend_noise_vrms = $&vrms"
.endc
.end
"""

SAMPLER_NOISE_DECK = """vdd vdd 0 {{vdd}}
vpd pd 0 0
vck ck 0 0
vcm cm 0 {{vdd-0.375}}
vsp sp cm dc 0 ac 1
esn sn cm sp cm -1
rsp sp inp 250
rsn sn inn 250
xsmp inp inn ck q pd vdd 0 rx_sampler
cq q 0 5f
* KLU gives wrong noise spectra, so this run uses the sparse solver.
.options sparse
{control}
.end
"""

# A DC operating point with ck high leaves the pair in triode under a metastable latch, where
# the gain to lp and ln collapses and the input-referred noise is meaningless. The run steps ck
# instead and keeps the level with the least input-referred noise among those that hold the
# pair's drains off the rails, which is where the stage has the gain of its integration phase.
SAMPLER_CK_LEVELS = np.arange(0.50, 1.2125, 0.025)


def _sampler_noise_control(band):
    lines = [".control"]
    for index, level in enumerate(SAMPLER_CK_LEVELS):
        lines += [
            f"alter vck dc = {level:.3f}",
            "op",
            "let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2",
            f"echo \"drain_{index} = $&dmid\"",
            f"noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg {band:.4g} 1",
            "let vin = 2 * inoise_total",
            f"echo \"noise_{index} = $&vin\"",
            "setplot const",
        ]
    lines.append(".endc")
    return "\n".join(lines)


SAMPLER_OFFSET_DECK = """vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
vpd pd 0 0
vck ckr 0 pulse({{vdd}} 0 100p 30p 30p 770p {ui})
xdrvp ckd ckr vddb vddb sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrvn ckd ckr 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
rck ckd ck 100
vcm cm 0 {{vdd-0.375}}
vramp ramp 0 pwl(0 {low} {stop} {high})
esp sp cm ramp 0 0.5
esn sn cm ramp 0 -0.5
rsp sp inp 250
rsn sn inn 250
xsmp inp inn ck q pd vdd 0 rx_sampler
cq q 0 5f
.tran 10p {stop}
.control
run
wrdata sampler.dat v(q) v(ramp) v(ck)
.endc
.end
"""


def sampler_runs(corner, folder):
    folder = Path(folder)
    body = SAMPLER_NOISE_DECK.format(control=_sampler_noise_control(SAMPLER_BAND))
    log = _run(corner, folder / "noise", "sampler_noise", "sampler input-referred noise", body)
    sigma = sampler_noise(spice.figures(log), corner.vdd)

    cycles = 80
    stop = cycles * UI
    body = SAMPLER_OFFSET_DECK.format(ui=UI, low=-SAMPLER_RAMP / 2, high=SAMPLER_RAMP / 2, stop=stop)
    _run(corner, folder / "offset", "sampler_offset", "sampler offset on a slow ramp", body)
    time, waves = spice.read_wrdata(folder / "offset" / "sampler.dat", ["q", "ramp", "ck"])
    return sigma, sampler_offset(time, waves["q"], waves["ramp"], waves["ck"], corner.vdd)


def sampler_noise(found, vdd):
    """Least input-referred noise over the ck levels that hold the pair's drains away from the rails."""
    values = []
    for index in range(len(SAMPLER_CK_LEVELS)):
        if f"drain_{index}" not in found or f"noise_{index}" not in found:
            raise BlockError(f"the sampler noise run printed nothing at ck level {index}")
        if SAMPLER_HEADROOM <= found[f"drain_{index}"] <= vdd - SAMPLER_HEADROOM:
            values.append(found[f"noise_{index}"])
    if not values:
        raise BlockError("no ck level kept the sampler's input pair in saturation")
    return float(min(values))


def sampler_offset(time, q, ramp, ck, vdd):
    """Input at the first decision of a rising ramp after which q stays high, halfway to the one before."""
    falls = measure.crossings(time, ck, vdd / 2, -1)
    if falls.size < 4:
        raise BlockError("the offset ramp has fewer than four clock cycles")
    decided = np.interp(falls, time, q) > vdd / 2
    inputs = np.interp(falls, time, ramp)
    if decided.all() or not decided.any():
        raise BlockError("the sampler decided one way over the whole ramp")
    last_low = np.flatnonzero(~decided)[-1]
    if last_low + 1 >= decided.size:
        raise BlockError("the sampler still decided low at the top of the ramp")
    return float(0.5 * (inputs[last_low] + inputs[last_low + 1]))


# GATING AND DATA DELAY

PREAMBLE = [1, 0] * 4
# 0.875 and 0.95 put the next pulse late in x1's low half, where the lane's first bits fall.
ISOLATED_WIDTHS = [0.80, 0.65, 0.50, 0.875, 0.95]
# The lane's ceiling (lane.MAX_STEP_PS), because the model takes the ring period and the release
# delays from this run and is held to the lane's first-bit phase.
GATING_STEP = "tran 5p {stop:.4g} 0 25p"
RUN = 4

# GRADED ONES
# Each graded one starts SPACING UI after the edge that ended the one before, so the ring meets
# its first edge in the phase that a run of zeros leaves, as in data. Ones that ended on the bit
# grid met it up to half a period off, and at ff_cold the release then jumped from a forced one
# to a held one between neighbouring widths. They run widest first, so a bit that loses its
# clock, which upsets the ring for the next one, comes after every wider bit. Ones are graded
# because q rises through the sampler's longer set path.
COARSE_WIDTHS = [0.71, 0.68, 0.65, 0.62, 0.59, 0.56, 0.53, 0.50, 0.47, 0.44]
FINE_STEP = 0.003                 # UI, about 6 to 11 ps of release gap near the thresholds
SPACING = 5                       # UI of zeros ahead of each graded one, so a period of clk4 that slipped holds one at most
TAIL = 8                          # UI of zeros after the last graded one, which the words deliver later
BRACKET = 15e-12                  # widest bracket that a threshold may sit in
# x1's fall is read at 80% of VDD and moved to its VDD/2 crossing, because the next gate pulse
# cuts a short release off before it reaches VDD/2.
RELEASE_LEVEL = 0.8
GEARBOX_SETUP = 100e-12           # words are read this long before clk4's rising crossing
DECIDED, STALE, SLIP, MISSED = "decided", "stale", "slip", "missed"


def gating_pattern(t0=4e-9, widths=ISOLATED_WIDTHS, graded=COARSE_WIDTHS):
    """Levels and start times, the (start, sign, width) of every isolated bit, the start of the graded ones and the end."""
    levels, times, isolated = [], [], []
    t = t0
    for bit in PREAMBLE:
        levels.append(1 if bit else -1)
        times.append(t)
        t += UI
    for index, width in enumerate(widths):
        sign = 1 if index % 2 == 0 else -1
        for _ in range(RUN):
            levels.append(-sign)
            times.append(t)
            t += UI
        isolated.append((t, sign, width))
        levels.append(sign)
        times.append(t)
        levels.append(-sign)
        times.append(t + width * UI)
        t += RUN * UI

    graded_start = t
    if levels[-1] != -1:
        levels.append(-1)
        times.append(t)
    for width in graded:
        t += SPACING * UI
        isolated.append((t, 1, width))
        levels += [1, -1]
        times += [t, t + width * UI]
        t += width * UI
    if graded:
        t += TAIL * UI
    return levels, times, isolated, graded_start, t


def _gating_deck(corner, code, folder, name, title, levels, times, stop, probes):
    points = recovery.edges(levels, times=times)
    body = recovery.deck(points, corner.vdd, code, stop + 2 * UI)
    old = "wrdata recovery.dat " + " ".join(recovery.PROBES.values())
    if old not in body:
        raise BlockError("the recovery deck has no wrdata line to replace")
    body = body.replace(old, f"wrdata {name}.dat " + " ".join(probes.values()))

    # Edges are found by crossings between adaptive steps, so the 5 ps ceiling of the
    # recovery bench is not needed here, and it costs five times the CPU.
    tran = [line for line in body.splitlines() if line.startswith("tran ")]
    if len(tran) != 1:
        raise BlockError("the recovery deck has no single tran line")
    body = body.replace(tran[0], GATING_STEP.format(stop=stop + 2 * UI))

    # The operating point failed gmin and source stepping at ff_cold, and the transient
    # operating point had not finished after 5 CPU minutes. The lane's shunt and gmin
    # clear it, as they clear the lane's time step at the cold corners.
    body = body.replace(".control", ".option rshunt=1e12 gmin=1e-10\n.control", 1)
    _run(corner, folder, name, title, body)
    return spice.read_wrdata(Path(folder) / f"{name}.dat", list(probes))


def gating_run(corner, code, ring_hz, folder, graded=True):
    """rx_la, rx_edge, rx_osc, rx_sampler and rx_demux from rx_bias, as in the lane, at one code.

    The first run gives the delays and the coarse graded ones. A second run grades ones
    FINE_STEP apart through the widths where the coarse ones stopped deciding or slipped.
    Without graded the second run is left out, and each threshold is the least coarse gap
    that kept, the top of a bracket that is not held to BRACKET.
    """
    folder = Path(folder)
    inside = osc_probes(corner.netlist)
    probes = dict(recovery.PROBES, x1=inside["x1"], x3=inside["x3"], **recovery.DEMUX_PROBES)
    # with one worker no other run overlaps this one, so the process's CPU time is the run's
    before = spice.cpu_seconds()

    levels, times, isolated, graded_start, stop = gating_pattern()
    time, waves = _gating_deck(corner, code, folder, "gating", f"gating and data delay at code {code}",
                               levels, times, stop, probes)
    start = times[len(PREAMBLE) // 2]
    figures = gating_figures(time, waves, corner.vdd, start, isolated, 1 / ring_hz, graded_start)
    judged = judge_bits(time, waves, corner.vdd, start, isolated, graded_start)
    coarse = [bit for bit, (begin, _, _) in zip(judged, isolated) if begin >= graded_start]

    widths = fine_widths(coarse)
    if graded:
        levels, times, isolated, _, stop = gating_pattern(widths=[], graded=widths)
        time, waves = _gating_deck(corner, code, folder, "graded", f"graded isolated ones at code {code}",
                                   levels, times, stop, probes)
        judged += judge_bits(time, waves, corner.vdd, times[len(PREAMBLE) // 2], isolated, 0.0)
    else:
        widths = []

    figures.update(loss_figures(judged, BRACKET if graded else None))
    figures["graded_widths"] = widths
    figures["judged"] = judged
    figures["input_amplitude"] = recovery.AMPLITUDE
    figures["cpu_seconds"] = spice.cpu_seconds() - before
    return figures


def _pairs(earlier, later):
    """Each earlier event that has a later one, with the first later event after it."""
    index = np.searchsorted(later, earlier, side="right")
    keep = index < later.size
    return earlier[keep], later[index[keep]]


def gating_figures(time, waves, vdd, start, isolated, period, stop=None):
    """Delays of the gating path and the data path from one run, every edge from start to stop."""
    stop = time[-1] if stop is None else stop
    mid = measure.crossings(time, waves["mid"])
    mid = mid[(mid > start) & (mid < stop)]
    smp = measure.crossings(time, waves["smp"])
    d = measure.crossings(time, waves["d"], vdd / 2)
    gate_fall = measure.crossings(time, waves["gate_n"], vdd / 2, -1)
    gate_rise = measure.crossings(time, waves["gate_n"], vdd / 2, +1)
    x1_fall = measure.crossings(time, waves["x1"], vdd / 2, -1)
    ck_rise = measure.crossings(time, waves["ck"], vdd / 2, +1)
    ck_fall = measure.crossings(time, waves["ck"], vdd / 2, -1)
    if mid.size < 8:
        raise BlockError(f"only {mid.size} mid-tap crossings after the preamble's first half")
    isolated_starts = np.array([bit[0] for bit in isolated])
    full = mid[mid < isolated_starts[0]]

    # data path and slicer
    mid_s, at_smp = _pairs(mid, smp)
    t_data = at_smp - mid_s
    mid_d, at_d = _pairs(full, d)
    t_slicer = at_d - mid_d
    # gate_n falls from the slicer's inner nodes, which can be ahead of d
    mid_g, falls = _pairs(full, gate_fall)

    # gate pulse, release and clock after full bits
    fall, rise = _pairs(falls, gate_rise)
    pulse = rise - fall
    x1_ck, ck = _pairs(x1_fall[(x1_fall > start) & (x1_fall < stop)], ck_rise)
    t_ck = ck - x1_ck
    ck_up, ck_down = _pairs(ck, ck_fall)
    ck_high = ck_down - ck_up
    release = release_figures(time, waves, vdd, start, gate_fall, gate_rise, stop)

    # clock to q on full bits, where q changes
    q_edges = measure.crossings(time, waves["q"], vdd / 2)
    ck_full = ck_rise[(ck_rise > start) & (ck_rise < isolated_starts[0])]
    ck_q, q_after = _pairs(ck_full, q_edges)
    changed = q_after - ck_q < 0.75 * UI
    if not changed.any():
        raise BlockError("q never changes within a bit of a ck edge on the full bits")

    # Each edge direction on its own. The slicer's offset moves d, and gate_n falls through
    # the dt or the dc branch of the XNOR, so the two directions differ by some 50 ps at tt.
    rising = set(measure.crossings(time, waves["mid"], 0.0, +1).tolist())
    up = np.array([t in rising for t in mid_d])
    if up.all() or not up.any():
        raise BlockError("the mid tap has edges of one direction only")
    up_g = np.array([t in rising for t in mid_g])
    if up_g.all() or not up_g.any():
        raise BlockError("gate_n falls after edges of one direction only")
    t_slicer_rise = float(np.median(t_slicer[up]))
    t_slicer_fall = float(np.median(t_slicer[~up]))

    figures = {
        "t_slicer_rise": t_slicer_rise,
        "t_slicer_fall": t_slicer_fall,
        "t_gate_rise": float(np.median((falls - mid_g)[up_g])) - t_slicer_rise,
        "t_gate_fall": float(np.median((falls - mid_g)[~up_g])) - t_slicer_fall,
        "t_data": float(np.median(t_data)),
        "t_data_min": float(np.min(t_data)),
        "t_data_max": float(np.max(t_data)),
        "t_slicer": float(np.median(t_slicer)),
        "t_slicer_max": float(np.max(t_slicer)),
        "pulse": float(np.median(pulse)),
        "pulse_min": float(np.min(pulse)),
        "pulse_max": float(np.max(pulse)),
        "t_ck": float(np.median(t_ck)),
        "ck_high_min": float(np.min(ck_high)),
        "clock_to_q": float(np.max(q_after[changed] - ck_q[changed])),
        "mid_swing": float(_plateau(time, waves["mid"], mid)),
        "out_swing": float(_plateau(time, waves["smp"], smp[(smp > start) & (smp < stop)])),
    }
    figures.update(release)
    return figures


# DELIVERED BITS

def delivered_bits(time, waves, vdd):
    """Word bits as the gearbox captures them, q0 first, with clk4's rising crossings."""
    clk4 = measure.crossings(time, waves["clk4"], vdd / 2, +1)
    clk4 = clk4[clk4 - GEARBOX_SETUP > time[0]]
    if clk4.size < 2:
        raise BlockError("clk4 rose fewer than twice")
    at = clk4 - GEARBOX_SETUP
    words = np.column_stack([np.interp(at, time, waves[f"q{i}"]) > vdd / 2 for i in range(4)])
    return words.ravel().astype(int), clk4


def count_errors(ck_rise, divided, per):
    """ck rises in each period of a divided clock, less the count the divider should hold."""
    held = np.searchsorted(ck_rise, divided, side="right")
    return np.diff(held) - per


def word_offset(intended, delivered, pulses):
    """The one offset that maps each of the given ck pulses onto its delivered bit.

    The first word is skipped, as it holds the demux's reset.
    """
    pulses = np.asarray(pulses, dtype=int)
    if pulses.size < 6:
        raise BlockError(f"only {pulses.size} ck pulses to align the words on")
    found = []
    for offset in range(4 - int(pulses.min()), delivered.size - int(pulses.max())):
        if np.array_equal(delivered[pulses + offset], intended[pulses]):
            found.append(offset)
    if len(found) != 1:
        raise BlockError(f"{len(found)} word alignments fit the bits ahead of the isolated ones")
    return found[0]


def release_offset(time, x1, vdd):
    """Median time from x1's fall through RELEASE_LEVEL to its fall through VDD/2, over full falls."""
    half = measure.crossings(time, x1, vdd / 2, -1)
    high = measure.crossings(time, x1, RELEASE_LEVEL * vdd, -1)
    index = np.searchsorted(high, half) - 1
    lag = half[index >= 0] - high[index[index >= 0]]
    lag = lag[lag < 0.25 * UI]
    if lag.size < 4:
        raise BlockError("x1 has fewer than four full falls")
    return float(np.median(lag))


def release_time(falls, gate_falls):
    """The release after an isolated bit's first gate pulse, and whether it came before the next one.

    It is the last fall of x1 through RELEASE_LEVEL between the two gate pulses, as the ring's own
    fall can start just after the first one and be held, or else the first fall after the first
    pulse, or infinity.
    """
    if gate_falls.size > 1:
        between = falls[(falls > gate_falls[0]) & (falls < gate_falls[1])]
        if between.size:
            return float(between[-1]), True
    after = falls[falls > gate_falls[0]]
    return (float(after[0]) if after.size else math.inf), False


def judge_bits(time, waves, vdd, start, isolated, graded_start=None):
    """The release gap of every isolated bit and what became of it at the demux outputs.

    A bit is a slip when no ck pulse crossed VDD/2 for it or a period of clk4 or clk10 around it
    did not hold its count of ck pulses. Otherwise it is decided when the delivered bits about
    it hold its own level once, and stale when they hold it nowhere. A pulse that sampled the
    sampler input outside the bit is missed, and says nothing of the clock. The gap runs from
    the release after the bit's first gate pulse to the next one, None where the gate pulses
    merged. Where the ring did not release between them, a graded one (from graded_start on)
    takes the release delay of the graded one before it, if that one released in time, and the
    others get None.
    """
    mid = measure.crossings(time, waves["mid"])
    gate_fall = measure.crossings(time, waves["gate_n"], vdd / 2, -1)
    x1_high = measure.crossings(time, waves["x1"], RELEASE_LEVEL * vdd, -1)
    ck_rise = measure.crossings(time, waves["ck"], vdd / 2, +1)
    ck_rise = ck_rise[ck_rise > start]
    shift = release_offset(time, waves["x1"], vdd)
    delivered, clk4 = delivered_bits(time, waves, vdd)
    # only periods that the counted ck pulses cover in full
    counted4 = clk4[clk4 > ck_rise[0]]
    counted10 = measure.crossings(time, waves["clk10"], vdd / 2, +1)
    counted10 = counted10[counted10 > ck_rise[0]]
    errors4 = count_errors(ck_rise, counted4, 4)
    errors10 = count_errors(ck_rise, counted10, 10)
    intended = (np.interp(ck_rise, time, waves["smp"]) > 0).astype(int)
    offset = word_offset(intended, delivered, np.flatnonzero(ck_rise < isolated[0][0]))

    judged = []
    graded_start = time[-1] if graded_start is None else graded_start
    delay = None
    for begin, sign, width in isolated:
        bit_mid = mid[(mid > begin - 0.5 * UI) & (mid < begin + 2.5 * UI)]
        if bit_mid.size < 2 and begin >= graded_start:
            # the LA did not pass a graded one this narrow, so the clock never saw it
            judged.append({"width": width, "sign": sign, "gap": None, "outcome": MISSED, "window": (begin, begin)})
            delay = None
            continue
        if bit_mid.size < 2:
            raise BlockError(f"the isolated bit of {width:g} UI is missing at the mid tap")
        first = gate_fall[(gate_fall > bit_mid[0]) & (gate_fall < bit_mid[1] + UI)]
        if first.size == 0:
            raise BlockError(f"the isolated bit of {width:g} UI has no gate pulse")
        # the bit's pulse is the first ck rise after its release, as the ring's own pulse ahead of
        # it can rise after the gate pulse at the fast corners
        gap = None
        release, in_time = release_time(x1_high, first)
        window = (release, first[-1] + 0.25 * UI)
        if in_time:
            gap = float(first[1] - release - shift)
        elif first.size > 1 and begin >= graded_start and delay is not None:
            # The next gate pulse came before the ring let go, so the gap is the one that the
            # release of the graded one before would have left. At ff_cold no release comes
            # closer than about 55 ps to the next gate pulse.
            gap = float(first[1] - first[0] - delay)
        elif first.size > 1 and release < time[-1]:
            gap = float(first[1] - release - shift)
        delay = float(release + shift - first[0]) if in_time and begin >= graded_start else None

        pulse = np.flatnonzero((ck_rise > window[0]) & (ck_rise < window[1]))
        periods = np.flatnonzero((counted4[1:] > window[0]) & (counted4[:-1] < window[1] + UI))
        if pulse.size == 0 or np.any(errors4[periods]):
            judged.append({"width": width, "sign": sign, "gap": gap, "outcome": SLIP, "window": window})
            continue

        k = int(pulse[0])
        own = int(sign > 0)
        # every earlier slip of the divider drops a bit from the delivered stream
        moved = offset - int(np.sum(errors4[:max(np.searchsorted(counted4, ck_rise[k]) - 1, 0)]))
        if k < 2 or k + 2 >= intended.size or k + moved + 2 > delivered.size or k + moved < 1:
            raise BlockError(f"the isolated bit of {width:g} UI lies outside the delivered words")
        if np.any(intended[[k - 2, k - 1, k + 1, k + 2]] == own):
            raise BlockError(f"the isolated bit of {width:g} UI is not set between runs of the other level")
        if intended[k] != own:
            # the pulse came but sampled outside the bit, which the model's phase margins price
            judged.append({"width": width, "sign": sign, "gap": gap, "outcome": MISSED, "window": window})
            continue
        # one position either side covers a slip of the shift register that the divider did not make
        near = delivered[k + moved - 1:k + moved + 2]
        count = int(np.sum(near == own))
        if count > 1:
            raise BlockError(f"the words hold the isolated bit of {width:g} UI {count} times")
        judged.append({"width": width, "sign": sign, "gap": gap, "outcome": DECIDED if count else STALE,
                       "window": window})

    # A period of clk10 spans ten pulses. One that lost count with no slip of clk4 or of a pulse
    # inside it counts as a slip of every isolated bit in it.
    for index in np.flatnonzero(errors10):
        inside = [bit for bit in judged
                  if bit["window"][1] > counted10[index] and bit["window"][0] < counted10[index + 1]]
        if not any(bit["outcome"] == SLIP for bit in inside):
            for bit in inside:
                bit["outcome"] = SLIP
    for bit in judged:
        del bit["window"]
    return judged


def fine_widths(coarse):
    """Widths of the second run, FINE_STEP apart, from the coarse ones that bracket both losses.

    They run from a step above the narrowest coarse width that decided, with every wider one
    decided, down to the widest one below it that slipped.
    """
    ordered = sorted(coarse, key=lambda bit: -bit["width"])
    if not ordered or ordered[0]["outcome"] != DECIDED:
        raise BlockError("the widest graded one did not decide")
    top = ordered[0]["width"]
    for bit in ordered:
        if bit["outcome"] != DECIDED:
            break
        top = bit["width"]
    slipped = [bit["width"] for bit in ordered if bit["outcome"] == SLIP and bit["width"] < top]
    if not slipped:
        raise BlockError(f"no graded one narrower than {top:g} UI slipped")
    count = int(np.floor((top - max(slipped)) / FINE_STEP + 1e-6)) + 2
    return [round(top + FINE_STEP - k * FINE_STEP, 4) for k in range(count)]


def loss_threshold(gaps, kept, what, bracket=BRACKET):
    """Least gap that kept, above every gap that lost, and the largest gap that lost, in s.

    A bit that kept below a loss is left out, so the threshold lies above every loss. A bracket
    wider than bracket fails, and None allows any.
    """
    gaps = np.asarray(gaps, dtype=float)
    kept = np.asarray(kept, dtype=bool)
    if gaps.size == 0 or gaps.size != kept.size:
        raise BlockError(f"no gaps to find the least gap that keeps {what}")
    if not np.all(np.isfinite(gaps)):
        raise BlockError(f"a gap judged for {what} is not a number")
    if kept.all():
        raise BlockError(f"no isolated bit lost {what}, so the threshold lies below every gap")
    low = float(np.max(gaps[~kept]))
    above = gaps[kept & (gaps > low)]
    if above.size == 0:
        raise BlockError(f"no isolated bit kept {what} above the largest gap that lost it, {low * 1e12:.1f} ps")
    threshold = float(np.min(above))
    if bracket is not None and threshold - low > bracket:
        raise BlockError(f"the least gap that keeps {what} lies between {low * 1e12:.1f} and "
                         f"{threshold * 1e12:.1f} ps, a bracket wider than {bracket * 1e12:.0f} ps")
    return threshold, low


def loss_figures(judged, bracket=BRACKET):
    """Both thresholds with their brackets, and the counts of stale and slipped bits.

    bracket is the widest bracket allowed, None for the coarse run alone.
    """
    known = {DECIDED, STALE, SLIP, MISSED}
    outcomes = {bit["outcome"] for bit in judged}
    if not outcomes <= known:
        raise BlockError(f"unknown outcomes {sorted(outcomes - known)}")
    timed = [bit for bit in judged if bit["gap"] is not None]
    sampled = [bit for bit in timed if bit["outcome"] != MISSED]
    least, least_low = loss_threshold([bit["gap"] for bit in sampled],
                                      [bit["outcome"] == DECIDED for bit in sampled], "a decided bit", bracket)
    slip, slip_low = loss_threshold([bit["gap"] for bit in timed],
                                    [bit["outcome"] != SLIP for bit in timed], "the count", bracket)
    return {
        "least_gap": least,
        "least_gap_low": least_low,
        "slip_gap": slip,
        "slip_gap_low": slip_low,
        "stale_bits": sum(bit["outcome"] == STALE for bit in judged),
        "slip_bits": sum(bit["outcome"] == SLIP for bit in judged),
        "isolated_right": sum(bit["outcome"] == DECIDED for bit in judged),
    }


def release_figures(time, waves, vdd, start, gate_fall, gate_rise, stop=None):
    """How x1 falls after each gate pulse, read on x1 and x3 inside the ring.

    A pulse that finds x1 low forces it high, and x1 falls again when the ring's second stage
    has ramped, later the shorter x1 had been low. That delay from gate_n falling is kept
    against the time x1 had been low. A release whose x3 is already high when gate_n rises is
    held, and falls t_hold after gate_n rises. Only pulses and cycles between start and stop count.
    """
    stop = time[-1] if stop is None else stop
    x1_rise = measure.crossings(time, waves["x1"], vdd / 2, +1)
    x1_fall = measure.crossings(time, waves["x1"], vdd / 2, -1)
    x3_rise = measure.crossings(time, waves["x3"], vdd / 2, +1)
    every_fall = gate_fall
    gate_fall = gate_fall[(gate_fall > start) & (gate_fall < stop)]
    if gate_fall.size < 4 or x1_fall.size < 4 or x3_rise.size < 2:
        raise BlockError("too few gate pulses or ring edges to read the release from")

    lows, delays, sets, holds, nand = [], [], [], [], []
    for index, fall in enumerate(gate_fall):
        following = gate_fall[index + 1] if index + 1 < gate_fall.size else time[-1]
        rise = gate_rise[gate_rise > fall]
        released = x1_fall[(x1_fall > fall) & (x1_fall < following)]
        before_fall = x1_fall[x1_fall < fall]
        before_rise = x1_rise[x1_rise < fall]
        if rise.size == 0 or released.size == 0 or before_fall.size == 0 or before_rise.size == 0:
            continue
        ring_up = x3_rise[x3_rise < released[0]]
        if ring_up.size:
            nand.append(released[0] - ring_up[-1])
        if ring_up.size and ring_up[-1] < rise[0]:
            holds.append(released[0] - rise[0])
        elif before_fall[-1] > before_rise[-1]:
            lows.append(fall - before_fall[-1])
            delays.append(released[0] - fall)
        if before_fall[-1] > before_rise[-1]:
            sets.append(x1_rise[x1_rise > fall][0] - fall)
    if not nand:
        raise BlockError("x3 never rose ahead of a release")
    # With no held release in the run, the NAND's delay from its other input stands in.
    held_count = len(holds)
    if not holds:
        holds = [min(nand)]
    if not sets:
        raise BlockError("no gate pulse found x1 low")

    # free-running halves, from ring cycles with no gate pulse near them
    fractions, highs, periods = [], [], []
    for first, second in zip(x1_fall[:-1], x1_fall[1:]):
        up = x1_rise[(x1_rise > first) & (x1_rise < second)]
        quiet = not np.any((every_fall > first - 0.2 * UI) & (every_fall < second))
        if first > start and second < stop and quiet and up.size == 1:
            fractions.append((up[0] - first) / (second - first))
            highs.append(second - up[0])
            periods.append(second - first)
    if not fractions:
        raise BlockError("the ring never ran a full cycle between gate pulses")
    low_fraction = float(np.median(fractions))

    # The delay is kept as a table against s, medians of forced releases within 10 ps of each
    # other. A run where gate_n held every one (a pulse longer than the high half) shows only
    # the set delay and the free high half.
    order = np.argsort(lows)
    lows, delays = np.array(lows)[order], np.array(delays)[order]
    since, delay = [], []
    for low, value in zip(lows, delays):
        if since and low - since[-1][-1] < 10e-12:
            since[-1].append(low)
            delay[-1].append(value)
        else:
            since.append([low])
            delay.append([value])
    if not since:
        since, delay = [[0.0]], [[float(np.median(sets) + np.median(highs))]]
    return {
        "release_since": [float(np.median(group)) for group in since],
        "release_delay": [float(np.median(group)) for group in delay],
        "release_count": int(lows.size),
        "t_set": float(np.median(sets)),
        "t_hold": float(np.median(holds)),
        "held_count": held_count,
        "low_fraction": low_fraction,
        "free_period": float(np.median(periods)),
    }


def _plateau(time, wave, crossings):
    """Mean magnitude of the wave just before each crossing that ends a run of two bits or more."""
    spans = np.diff(crossings)
    ends = crossings[1:][spans > 1.8 * UI]
    if ends.size == 0:
        raise BlockError("no run of two bits to read a swing from")
    return np.mean(np.abs(np.interp(ends - 0.1 * UI, time, wave)))


# WAKE

# Every block that IDLE powers down and that holds a bias is in the deck, each on its own supply.
# The gated ring and its replica are static CMOS whose ramps are starved from nstv, which rx_dac
# cuts in IDLE and restores within the bias window (benches/design/osc_wake.sp), and the demux is
# static CMOS held in reset by demux_rst, so neither has a current to settle and both are left out. The sampler is a StrongARM whose tail is ck,
# held low here, so it draws leakage only and is not settled either.
WAKE_DECK = """vdd vdd 0 {{vdd}}
vctle vdd_ctle 0 {{vdd}}
vla vdd_la 0 {{vdd}}
vedge vdd_edge 0 {{vdd}}
vsmp vdd_smp 0 {{vdd}}
vbias pd_bias 0 0
vpd pd 0 pwl(0 {{vdd}} {release} {{vdd}} {edge} 0)
vfast offset_fast 0 pwl(0 0 {release} 0 {edge} {{vdd}} {slow} {{vdd}} {slow_edge} 0)
xbias pd_bias nbias_ctle nbias_la iref vcm vdd 0 rx_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* QUIET LINE AND THE OFFSET AT THE CTLE INPUT
* The offset is a source in series with each CTLE input, so vcm carries the pads and the
* termination as in the lane. Sources tied to vcm alone made every step before the release
* take about 30 iterations.
xpadp padp vdd 0 rx_pad
xpadn padn vdd 0 rx_pad
xterm padp padn vcm vdd 0 rx_term
voffp ctle_inp padp pwl({offset})
voffn padn ctle_inn pwl({offset})

* CTLE, LA AND THEIR LOADS
vk k 0 0
xctle ctle_inp ctle_inn ctlep ctlen k k k nbias_ctle pd vdd_ctle 0 rx_ctle
xla ctlep ctlen lap lan midp midn nbias_la pd offset_fast vdd_la 0 rx_la
ven en 0 {{vdd}}
vdl dly 0 0
xedge midp midn dly en d gate_n pd vdd_edge 0 rx_edge
vck ck 0 0
xsmp lap lan ck qs pd vdd_smp 0 rx_sampler
cd d 0 5f
cg gate_n 0 5f
* On trap, rx_edge's supply current rang from sample to sample by 1% at ss_cold.
.options method=gear
.control
tran 0.5n {stop} 0 2n
wrdata wake.dat {supplies} v(midp,midn)
.endc
.end
"""

# Standard deviation of the chain offset at the CTLE input with the loop opened, over seeds 1 to 10
# of frontend_offset_open at tt. The wake starts from four of them, the largest raw offset that
# the loop must null to within the specification's 10 mV.
RAW_OFFSET_SIGMA = 6.12e-3
WAKE_START = 4 * RAW_OFFSET_SIGMA
LOOP_REFERENCE_HZ = 30e6          # mid band, above the offset loop and below the LA's poles
WAKE_SUPPLIES = {"ctle": "vctle", "la": "vla", "edge": "vedge"}
WAKE_RELEASE = 20e-9              # pd falls and offset_fast rises together, as the logic enters WAKE
WAKE_EDGE = 1e-9
WAKE_STOP = 4.4e-6

# OFFSET STEPS
# The input offset steps to zero and back twice, so each time constant is read from zero
# correction, as at a wake. offset_fast falls at WAKE_SLOW.
WAKE_CLEAR = 1.0e-6
WAKE_FAST = 1.3e-6
WAKE_CLEAR_AGAIN = 1.6e-6
WAKE_SLOW = 1.9e-6


def wake_offset_steps(start):
    """Times and levels of the offset at the CTLE input: start, then zero and start twice."""
    points = [(0.0, start)]
    for time, level in ((WAKE_CLEAR, 0.0), (WAKE_FAST, start), (WAKE_CLEAR_AGAIN, 0.0), (WAKE_SLOW, start)):
        points += [(time, points[-1][1]), (time + WAKE_EDGE, level)]
    return points


def offset_scale(frontend):
    """The loop's residual ratio and the gain from the CTLE input to the mid tap, from the front-end run.

    The residual is the mid tap's gain at DC over its gain at LOOP_REFERENCE_HZ, which is the part
    of a held offset that the loop leaves. The gain is the CTLE's DC gain at code 0, the deck's
    code, times the mid tap's gain at LOOP_REFERENCE_HZ, so the mid tap over it is the offset
    that the loop leaves, referred to the CTLE input as the BER table takes it.
    """
    try:
        f = np.asarray(frontend["ac_frequency"], dtype=float)
        mid = np.asarray(frontend["la_mid_response"], dtype=float)
        ctle = np.asarray(frontend["ctle_response"][0], dtype=float)
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise BlockError(f"the front-end run gave no mid-tap or CTLE response: {error}") from error
    if mid.shape != (f.size, 2) or ctle.shape != (f.size, 2):
        raise BlockError("the front-end responses do not match its frequencies")
    try:
        residual, _ = fit.shelf(f, mid, LOOP_REFERENCE_HZ)
    except fit.FitError as error:
        raise BlockError(f"no offset-loop shelf at the mid tap: {error}") from error
    mid_gain = np.interp(np.log(LOOP_REFERENCE_HZ), np.log(f), np.hypot(mid[:, 0], mid[:, 1]))
    ctle_gain = float(np.hypot(*ctle[0]))
    if not ctle_gain > 0:
        raise BlockError("the CTLE has no DC gain in the front-end run")
    return residual, float(mid_gain * ctle_gain)


def wake_run(corner, folder, frontend):
    """Slice released from pd with rx_bias on, as after IDLE, from the un-nulled offset.

    The offset at the CTLE input is WAKE_START, four standard deviations of the raw chain offset.
    offset_fast is high from the release to WAKE_SLOW. The bias settles and the loop nulls what
    it can by WAKE_CLEAR. The time constants are read on steps of the same offset from zero
    correction, the fast one while offset_fast is still high and the normal one after it falls,
    because the bias ramp at the slow corners hides the fast decay after the release.
    """
    folder = Path(folder)
    _, gain = offset_scale(frontend)
    start = WAKE_START
    offset = " ".join(f"{time:.6g} {level / 2:.6g}" for time, level in wake_offset_steps(start))
    body = WAKE_DECK.format(release=WAKE_RELEASE, edge=WAKE_RELEASE + WAKE_EDGE, slow=WAKE_SLOW,
                            slow_edge=WAKE_SLOW + WAKE_EDGE, offset=offset, stop=WAKE_STOP,
                            supplies=" ".join(f"i({source})" for source in WAKE_SUPPLIES.values()))
    _run(corner, folder, "wake", "slice released from power-down with the offset loop's correction lost", body)
    time, waves = spice.read_wrdata(folder / "wake.dat", [*WAKE_SUPPLIES, "mid"])
    return wake_figures(time, waves, start, gain)


def settling_time(time, wave, start, stop, tolerance):
    """Time after start from which the wave stays within tolerance of its value at stop.

    The wave must hold that over the last fifth of the window at least.
    """
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], wave[inside]
    if t.size < 3:
        raise BlockError("too few samples to settle over")
    final = v[-1]
    outside = np.flatnonzero(np.abs(v - final) > tolerance * max(abs(final), 1e-12))
    if outside.size == 0:
        return 0.0
    settled = t[outside[-1] + 1]
    if settled > start + 0.8 * (stop - start):
        raise BlockError("the wave is not settled over the last fifth of the window")
    return float(settled - start)


def latest_settling(time, supplies, start, stop, tolerance):
    """The latest settling time over several supply currents, and the supply that sets it."""
    if not supplies:
        raise BlockError("no supply current to settle")
    found = {}
    for name, wave in supplies.items():
        try:
            found[name] = settling_time(time, wave, start, stop, tolerance)
        except BlockError as error:
            raise BlockError(f"supply {name}: {error}") from error
    latest = max(found, key=found.get)
    return found[latest], latest


def decay_time_constant(time, wave, start, stop):
    """Time constant of an exponential approach to the value at stop, from 80% to 20% of the step.

    The step is the wave's greatest distance from that value on the side where the wave holds
    most of its area, so a wave that starts on the other side (the mid tap rising from zero
    after the release) or a sample ahead of a step is not taken for it. Both crossings are
    interpolated between samples, so a coarse time step does not round them. The window must run
    on for two time constants after the 20% crossing, as the value at stop stands for the end.
    """
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], wave[inside]
    if t.size < 5:
        raise BlockError("too few samples for a decay")
    excess = v - v[-1]
    side = np.sign(np.sum(0.5 * (excess[1:] + excess[:-1]) * np.diff(t)))
    if side == 0:
        raise BlockError("the wave shows no decay")
    excess = side * excess
    peak = int(np.argmax(excess))
    excess, t = excess[peak:], t[peak:]
    top = excess[0]
    if not top > 0:
        raise BlockError("the wave shows no decay")
    crossings = []
    for level in (0.8 * top, 0.2 * top):
        below = np.flatnonzero(excess <= level)
        if below.size == 0:
            raise BlockError("the decay does not reach 20% of its step within the window")
        k = below[0]
        crossings.append(t[k - 1] + (excess[k - 1] - level) / (excess[k - 1] - excess[k]) * (t[k] - t[k - 1]))
    tau = (crossings[1] - crossings[0]) / np.log(4.0)
    if t[-1] - crossings[1] < 2 * tau:
        raise BlockError("the window ends within two time constants of the decay's 20% crossing")
    return float(tau)


def wake_figures(time, waves, start, gain):
    """Bias settling, the offset that the loop leaves and both loop time constants, from the wake run.

    waves holds each supply current of WAKE_SUPPLIES and the mid tap. start is the offset at the
    CTLE input and gain the mid tap's over it, both in the deck's terms (offset_scale).
    """
    missing = [name for name in (*WAKE_SUPPLIES, "mid") if name not in waves]
    if missing:
        raise BlockError(f"the wake run gave no {', '.join(missing)}")
    if not start > 0 or not gain > 0:
        raise BlockError("the wake run needs a positive offset and gain")
    supplies = {name: waves[name] for name in WAKE_SUPPLIES}
    bias, _ = latest_settling(time, supplies, WAKE_RELEASE, WAKE_CLEAR - 50e-9, 0.01)
    offset = waves["mid"] / gain
    return {
        "bias_settle_s": max(bias, 1e-9),
        "offset_unnulled_v": float(start),
        "offset_nulled_v": float(np.interp(WAKE_CLEAR - WAKE_EDGE, time, offset)),
        "offset_tau_wake_s": decay_time_constant(time, offset, WAKE_FAST, WAKE_CLEAR_AGAIN),
        "offset_tau_s": decay_time_constant(time, offset, WAKE_SLOW, WAKE_STOP),
    }


# ALL RUNS AT ONE CORNER

def characterise(corner, folder, log=print, search=True, drift=True, graded=True):
    """Every block run at the corner, WORKERS at a time.

    Without search the ring runs at osc.START_CODES alone, and the gating run takes the
    predicted code nearest 625 MHz with the ring table's frequency there. Without drift the
    figures carry no drift_per_kelvin (None). Without graded the gating run makes no second
    run of graded ones (gating_run).
    """
    if drift and not search:
        raise BlockError("the drift run is made at the searched code, so it needs the search")
    folder = Path(folder)
    figures = BlockFigures(corner=corner.name)

    def ring(code, kelvin=0.0):
        name = f"ring_{code}" if not kelvin else f"ring_{code}_drift"
        figures.runs[name] = str(folder / name)
        return ring_run(corner, code, folder / name, kelvin)

    with ThreadPoolExecutor(WORKERS) as pool:
        starts = {code: pool.submit(ring, code) for code in osc.START_CODES}
        front = pool.submit(frontend_run, corner, folder / "frontend")
        noise = pool.submit(lambda: spice.figures(_run(corner, folder / "noise", "frontend_noise",
                                                        "front-end output noise at CTLE code 7",
                                                        NOISE_DECK.format(vdd=corner.vdd))))
        sampler = pool.submit(sampler_runs, corner, folder / "sampler")
        # submitted after the front end, so that run is made or under way when the wake asks for it
        wake = pool.submit(lambda: wake_run(corner, folder / "wake", front.result()))
        results = [job.result() for job in (front, noise, sampler, wake)]
        found = {code: job.result() for code, job in starts.items()}
    for key, value in results[0].items():
        setattr(figures, key, value)
    figures.frontend_noise_vrms = results[1].get("frontend_noise_vrms", 0.0)
    if not figures.frontend_noise_vrms > 0:
        raise BlockError("the front-end noise run printed no noise")
    figures.sampler_noise_vrms, figures.sampler_offset_v = results[2]
    for key, value in results[3].items():
        setattr(figures, key, value)
    log(f"{corner.name}: front end, sampler, wake and the ring at {osc.START_CODES} done")

    # RING CODES
    if search:
        nearest, found = ring_codes(ring, found)
        ring_hz = found[nearest][0]
    else:
        nearest, ring_hz = predicted_code(found)
    codes = sorted(found)
    figures.ring_codes = codes
    figures.ring_hz = [found[c][0] for c in codes]
    figures.track_hz = [found[c][1] for c in codes]
    if search:
        log(f"{corner.name}: ring codes {codes}, nearest {nearest}")
    else:
        log(f"{corner.name}: ring codes {codes}, predicted nearest {nearest} at {ring_hz / 1e6:.3f} MHz "
            "from the ring table, not run")

    with ThreadPoolExecutor(WORKERS) as pool:
        drifted = pool.submit(ring, nearest, DRIFT_KELVIN) if drift else None
        gating = pool.submit(gating_run, corner, nearest, ring_hz, folder / "gating", graded)
        if drifted is not None:
            figures.drift_per_kelvin = (drifted.result()[0] / found[nearest][0] - 1) / DRIFT_KELVIN
        figures.gating = gating.result()
        figures.gating["code"] = nearest
        figures.gating["ring_hz"] = ring_hz
    log(f"{corner.name}: gating done in {figures.gating['cpu_seconds']:.0f} CPU seconds"
        + ("" if drift else ", no drift run"))
    return figures
