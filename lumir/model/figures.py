"""make model: eye, bathtub and jitter tolerance of the link model at one corner, printed and plotted."""

import argparse
import sys
from pathlib import Path

import numpy as np

from lumir import spice
from lumir.model import ber, bench, blocks, fit, link, parameters

ROOT = spice.ROOT
UI = link.UI
PHASES_UI = np.round(np.arange(-0.10, 1.1001, 0.05), 3)
SJ_RATIOS = [2000, 1000, 500, 200, 100, 50, 20, 10, 5, 2]
SIZE = (4.2, 3.0)
TOP_CODE = 7


def best_code(p, bits, ring_error_pct=0.0):
    """CTLE code with the lowest estimate, the lower code on a tie."""
    rates = [ber.estimate(p, bits, code, ring_error_pct)[0] for code in range(len(p.ctle))]
    return int(np.argmin(rates)), rates


def _axes(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.set_title(title, fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(True, linewidth=0.3)
    return plt, figure, axes


def plot_eye(p, bits, code, path, title):
    """Two UI of every bit, from half a UI before its left crossing, with the mean first-bit phase."""
    time, _, smp = link.waveforms(p, bits, code)
    period = len(bits) * UI
    crossings, _, _ = link._periodic_crossings(time, smp)
    angle = np.angle(np.mean(np.exp(2j * np.pi * crossings / UI)))
    first = (angle / (2 * np.pi)) % 1 * UI
    tiled_t = np.concatenate([time + k * period for k in range(3)])
    tiled_v = np.tile(smp, 3)
    window = np.linspace(-0.5, 1.5, 2 * link.SAMPLES + 1)
    plt, figure, axes = _axes(title)
    for k in range(len(bits)):
        at = period + first + k * UI + window * UI
        axes.plot(window, 1e3 * np.interp(at, tiled_t, tiled_v), color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axvline(np.mean(link.phases(p, bits, code)), color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time from the crossing (UI)", fontsize=8)
    axes.set_ylabel("sampler input (mV)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_bathtub(phases, rates, path, title):
    plt, figure, axes = _axes(title)
    axes.plot(phases, rates, "o-", markersize=3)
    axes.axhline(-12, color="grey", linestyle=":")
    axes.axvspan(0.35, 0.55, color="green", alpha=0.08)
    axes.set_xlabel("first-bit sampling phase (UI)", fontsize=8)
    axes.set_ylabel("log10 BER (estimate)", fontsize=8)
    axes.set_ylim(-30, 0)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_tolerance(ratios, tolerated, centred, path, title):
    plt, figure, axes = _axes(title)
    frequency = 1 / UI / np.asarray(ratios)
    axes.loglog(frequency / 1e6, np.maximum(tolerated, 1e-3), "o-", markersize=3, label="model's phase")
    if centred is not None:
        axes.loglog(frequency / 1e6, np.maximum(centred, 1e-3), "s--", markersize=3, label="bathtub centre")
    axes.legend(fontsize=7)
    axes.axvline(1 / UI / 200 / 1e6, color="grey", linestyle=":")
    axes.axhline(0.2, color="grey", linestyle=":")
    axes.set_xlabel("SJ frequency (MHz)", fontsize=8)
    axes.set_ylabel("tolerated SJ (UIpp)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def report(p, dac_code, plots, out=print):
    """Print the link's figures at the CTLE code with the lowest estimate, and plot them."""
    bits = parameters.pattern()
    error = 100 * (p.ring_hz / 625e6 - 1)
    code, rates = best_code(p, bits, error)
    found = bench.link_figures(p, code, error, bits)
    top = bench.link_figures(p, TOP_CODE, error, bits)
    base = float(np.mean(link.phases(p, bits, code)))
    shifted, tub = ber.bathtub(p, bits, code, PHASES_UI - base, error)
    tolerated = ber.jitter_tolerance(p, bits, code, SJ_RATIOS, error)
    centre = ber.bathtub_centre(shifted, tub)
    centred = None if centre is None else \
        ber.jitter_tolerance(p, bits, code, SJ_RATIOS, error, phase_shift=(centre - base) * UI)

    out(f"# model at {p.corner}, {p.channel} channel, DAC code {dac_code} "
        f"({p.ring_hz / 1e6:.2f} MHz, {error:+.3f}%), CTLE code {code}")
    out(f"# BER estimate over one PRBS7 period, {ber.SPECIFICATION.describe()}")
    out("ctle_log10_ber = " + " ".join(f"{value:.2f}" for value in rates))
    for label, values in ((f"CTLE code {code}", found), (f"CTLE code {TOP_CODE}, as the lane runs", top)):
        out(f"# {label}; the BER cases add ring errors of +/-{bench.TRACKING_BAND_PCT}%")
        for name in ("model_eye_width_ui", "model_eye_height_mv", "model_phase_min_ui", "model_phase_max_ui",
                     "log10_ber_nominal", "log10_ber_plus10mv", "log10_ber_minus10mv", "log10_ber_long",
                     "worst_margin_ui", "worst_margin_run_bits", "gap_margin_ui", "gap_margin_run_bits",
                     "log10_ber_lost_clock", "log10_slip_rate"):
            shown = "log10_ber_worst" if name == "log10_ber_long" else name
            out(f"{shown} = {values[name]:.4g}")
    out("bathtub: phase_ui log10_ber")
    for phase, value in zip(shifted, tub):
        out(f"  {phase:.3f} {value:.2f}")
    out("bathtub_centre_ui = " + ("none below 1e-12" if centre is None else f"{centre:.3f}"))
    out("jitter tolerance: sj_mhz tolerated_uipp at the model's phase" +
        ("" if centred is None else ", and with every first bit moved to the bathtub's centre"))
    for index, ratio in enumerate(SJ_RATIOS):
        moved = "" if centred is None else f" {centred[index]:.3f}"
        out(f"  {1 / UI / ratio / 1e6:.3f} {tolerated[index]:.3f}{moved}")

    plots = Path(plots)
    plots.mkdir(parents=True, exist_ok=True)
    tag = f"{p.corner}_{p.channel}"
    label = f"model, {p.corner}, {p.channel}, CTLE {code}"
    plot_eye(p, bits, code, plots / f"model_eye_{tag}.png", f"Sampler input ({label})")
    plot_bathtub(shifted, tub, plots / f"model_bathtub_{tag}.png", f"Bathtub ({label})")
    plot_tolerance(SJ_RATIOS, tolerated, centred, plots / f"model_jtol_{tag}.png", f"SJ tolerance ({label})")
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye, bathtub and jitter tolerance of the link model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--channel", default="long", choices=sorted(link.CHANNELS))
    parser.add_argument("--dir")
    parser.add_argument("--plots", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)

    folder = Path(args.dir or ROOT / "build" / "model" / f"figures_{args.corner}_{args.channel}").resolve()
    corner = parameters.corner_files(args.corner, folder)
    try:
        figures = blocks.characterise(corner, folder, log=lambda text: print(text, file=sys.stderr), drift=False)
        p = parameters.link_parameters(figures, args.channel)
        p.save(folder / "link.json")
        report(p, figures.gating["code"], args.plots)
    except (spice.SimulationError, blocks.BlockError, fit.FitError, link.LinkError) as failure:
        print(f"model failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
