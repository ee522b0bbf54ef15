"""Clock-recovery bench: rx_la, rx_edge, rx_osc, rx_sampler and rx_demux driven at the LA input."""

from pathlib import Path

from lumir import osc, spice

UI = 1.6e-9
TARGET_HZ = 625e6
EDGE = 160e-12 / 0.6  # 0-100% of a linear ramp with 160 ps from 20 to 80%
AMPLITUDE = 0.1  # V each side, 200 mVppd at the LA input
SOURCE_OHMS = 500  # about the CTLE's output resistance
COMMON_MODE_DROP = 0.33  # the CTLE's output common mode below VDD
CELLS = ["rx_bias", "rx_la", "rx_edge", "rx_osc", "rx_sampler", "rx_demux"]

PROBES = {
    "mid": "v(midp,midn)",
    "smp": "v(lap,lan)",
    "d": "v(d)",
    "gate_n": "v(gate_n)",
    "ck": "v(ck)",
    "q": "v(qs)",
}
DEMUX_PROBES = {**{f"q{i}": f"v(q{i})" for i in range(4)}, "clk4": "v(clk4)", "clk10": "v(clk10)"}


def edges(levels, t0=4e-9, times=None):
    """Corner points (time, level in ±1) of a differential pattern, zero before t0.

    levels holds one level a bit, or with times the level that starts at each time.
    """
    if times is None:
        times = [t0 + k * UI for k in range(len(levels))]
    if len(times) != len(levels) or not levels:
        raise ValueError("one start time is needed for every level")
    points = [(0.0, 0.0), (times[0], 0.0)]
    level = 0.0
    for start, target in zip(times, levels):
        if target == level:
            continue
        if start > points[-1][0]:
            points.append((start, level))
        points.append((start + EDGE, target))
        level = target
    return points


def pwl(points, common_mode, sign):
    pairs = " ".join(f"{time:.12g} {common_mode + sign * AMPLITUDE * level:.6g}" for time, level in points)
    return f"pwl({pairs})"


def deck(points, vdd, dac_code, tstop):
    common_mode = vdd - COMMON_MODE_DROP
    lines = [
        "vdd vdd 0 {vdd}",
        "xbias 0 nbias_ctle nbias_la iref vcm vdd 0 rx_bias",
        "",
        "* LA INPUT THROUGH THE CTLE'S OUTPUT RESISTANCE",
        f"vinp sp 0 {pwl(points, common_mode, 1)}",
        f"vinn sn 0 {pwl(points, common_mode, -1)}",
        f"rsp sp inp {SOURCE_OHMS}",
        f"rsn sn inn {SOURCE_OHMS}",
        "",
        "* CLOCK RECOVERY, SAMPLER AND DEMUX",
        "xla inp inn lap lan midp midn nbias_la 0 0 vdd 0 rx_la",
        "xedge midp midn dly en d gate_n 0 vdd 0 rx_edge",
        "xosc gate_n d dly ck trk " + " ".join(f"c{i}" for i in range(7)) + " iref 0 0 vdd 0 rx_osc",
        "xsmp lap lan ck qs 0 vdd 0 rx_sampler",
        "xdmx qs ck rst q0 q1 q2 q3 clk4 clk10 vdd 0 rx_demux",
        "ven en 0 {vdd}",
        "vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)",
    ]
    lines += [f"vc{i} c{i} 0 {'{vdd}' if dac_code >> i & 1 else '0'}" for i in range(7)]
    lines += [f"cl_{net} {net} 0 5f" for net in ("q0", "q1", "q2", "q3", "clk4", "clk10", "trk")]
    lines += [
        "",
        ".control",
        f"tran 5p {tstop:.4g} 0 5p",
        "wrdata recovery.dat " + " ".join(PROBES.values()),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def nearest_code(corner, folder):
    found = {}

    def frequency(code):
        if code not in found:
            found[code] = osc.frequency(code, Path(folder) / f"osc_{code}", corner=corner)
        return found[code]

    return osc.nearest_code(TARGET_HZ, frequency)


def run(corner, folder, points, tstop, dac_code, title):
    """Run the bench at one corner and return time and the probed waveforms."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "recovery_deck.sp"
    source.write_text(f"{title}\n" + deck(points, spice.corners()[corner]["vdd"], dac_code, tstop))
    text = spice.assemble(source, corner_name=corner, cells=CELLS)
    spice.run(text, folder, "recovery")
    return spice.read_wrdata(folder / "recovery.dat", list(PROBES))
