import argparse
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
CHANNEL_DIR = ROOT / "channels"
LOSS_FIGURE = ROOT / "doc" / "channel_loss.png"

# LINE, PER METRE OF ONE SIDE
C0 = 299792458.0
Z_SIDE = 50.0                     # each side of the 100 ohm pair
EPS_R = 4.2
TAN_DELTA = 0.02
F_REF = 312.5e6                   # where EPS_R, TAN_DELTA and Z_SIDE hold
DEBYE_LOW = 1e3
DEBYE_HIGH = 1e12
R_DC = 7.74                       # ohm/m, 127 um x 17.5 um copper
R_SKIN = 1.44e-3                  # ohm/(m sqrt(Hz))
L_LINE = Z_SIDE * np.sqrt(EPS_R) / C0
C_LINE = np.sqrt(EPS_R) / (Z_SIDE * C0)

# LINK
UI = 1.6e-9
F_NYQUIST = 1 / (2 * UI)
LOSS_DB = {"ch_short": 4.0, "ch_long": 14.0}

# FIT
F_FIT_MAX = 10e9
POLES_REAL = 4
POLES_COMPLEX = 12


def _debye_shape(f):
    decades = np.log10(DEBYE_HIGH / DEBYE_LOW)
    return np.log10((DEBYE_HIGH + 1j * f) / (DEBYE_LOW + 1j * f)) / decades


# A loss tangent that is constant with a constant C is not causal: its pulse
# response reaches a quarter of its peak before the line's delay, and no
# causal fit holds it. The wideband Debye form gives EPS_R and TAN_DELTA
# exactly at F_REF, and tan delta stays within 0.0186 to 0.0208 from 1 MHz
# to 10 GHz.
_SHAPE_REF = _debye_shape(F_REF)
EPS_STEP = -EPS_R * TAN_DELTA / _SHAPE_REF.imag
EPS_INF = EPS_R - EPS_STEP * _SHAPE_REF.real


def permittivity(f):
    """Relative permittivity eps' - j eps'' of the laminate."""
    return EPS_INF + EPS_STEP * _debye_shape(np.asarray(f, dtype=float))


def abcd(f, length):
    """Chain matrix of one side, shape (n, 2, 2), exact at DC."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    omega = 2 * np.pi * f
    z = R_DC + R_SKIN * np.sqrt(f) * (1 + 1j) + 1j * omega * L_LINE
    y = 1j * omega * C_LINE * permittivity(f) / EPS_R
    theta = np.sqrt(z * y) * length
    small = np.abs(theta) < 1e-6
    safe = np.where(small, 1.0, theta)
    sinhc = np.where(small, 1.0 + theta ** 2 / 6, np.sinh(safe) / safe)
    chain = np.empty((f.size, 2, 2), dtype=complex)
    chain[:, 0, 0] = chain[:, 1, 1] = np.cosh(theta)
    chain[:, 0, 1] = z * length * sinhc
    chain[:, 1, 0] = y * length * sinhc
    return chain


def s_params(f, length):
    """S matrix of one side in a 50 ohm reference, shape (n, 2, 2)."""
    chain = abcd(f, length)
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1] / Z_SIDE, chain[:, 1, 0] * Z_SIDE, chain[:, 1, 1]
    den = a + b + c + d
    s = np.empty_like(chain)
    s[:, 0, 0] = (a + b - c - d) / den
    s[:, 0, 1] = 2 * (a * d - b * c) / den
    s[:, 1, 0] = 2 / den
    s[:, 1, 1] = (-a + b - c + d) / den
    return s


def loss_db(f, length):
    return -20 * np.log10(np.abs(s_params(f, length)[:, 1, 0]))


def length_for(loss):
    """Length in metres whose |S21| at the Nyquist frequency is loss dB."""
    return brentq(lambda x: loss_db(F_NYQUIST, x)[0] - loss, 1e-3, 100.0, xtol=1e-9)


def delay(length):
    """Delay of the line's front, set by the permittivity at infinite frequency."""
    return length * np.sqrt(L_LINE * C_LINE * EPS_INF / EPS_R)


def fit_frequencies():
    low = np.geomspace(1e4, 1e8, 61)[:-1]
    return np.concatenate(([0.0], low, np.linspace(1e8, F_FIT_MAX, 500)))


@dataclass
class Fit:
    """Rational network of one side with the delay taken out, in skrf's layout."""
    name: str
    length: float
    tau: float
    poles: np.ndarray             # one of each conjugate pair, rad/s
    residues: np.ndarray          # (4, poles), rows s11 s12 s21 s22
    constant: np.ndarray          # (4,)
    scale: float                  # applied for passivity
    rms_error: float              # S21 over the fit frequencies

    @property
    def order(self):
        return 2 * len(self.poles) - int(np.sum(self.poles.imag == 0))

    def rational(self, f):
        """The fitted network alone, shape (n, 2, 2)."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
        total = np.tile(self.constant.astype(complex), (s.size, 1))
        for pole, residue in zip(self.poles, self.residues.T):
            total += residue / (s[:, None] - pole)
            if pole.imag != 0:
                total += residue.conj() / (s[:, None] - pole.conj())
        return total.reshape(-1, 2, 2)

    def s_params(self, f):
        """The lossless delay line followed by the fitted network, as in SPICE."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        shift = np.exp(-2j * np.pi * f * self.tau)
        s = self.rational(f)
        s[:, 0, 0] *= shift ** 2
        s[:, 0, 1] *= shift
        s[:, 1, 0] *= shift
        return s

    def pulse(self, t, width=UI, edge=0.0, start=0.0):
        """Load voltage for a 1 V source pulse, matched source and load.

        The pulse is a trapezoid with linear edges of 0-100% time edge and
        its 50% points at start + edge/2 and start + width + edge/2.
        """
        t = np.asarray(t, dtype=float) - start - self.tau
        if edge <= 0:
            return 0.5 * (self._step(t) - self._step(t - width))
        ramps = self._ramp(t) - self._ramp(t - edge) - self._ramp(t - width) \
            + self._ramp(t - width - edge)
        return 0.5 * ramps / edge

    def _terms(self):
        for pole, residue in zip(self.poles, self.residues[2]):
            if pole.imag == 0:
                yield pole.real, residue.real, 1.0
            else:
                yield pole, residue, 2.0

    def _step(self, t):
        after = t >= 0
        t = np.where(after, t, 0.0)
        out = np.full_like(t, self.constant[2])
        for pole, residue, weight in self._terms():
            out += weight * np.real(residue / pole * np.expm1(pole * t))
        return np.where(after, out, 0.0)

    def _ramp(self, t):
        after = t >= 0
        t = np.where(after, t, 0.0)
        out = self.constant[2] * t
        for pole, residue, weight in self._terms():
            out += weight * np.real(residue / pole * (np.expm1(pole * t) / pole - t))
        return np.where(after, out, 0.0)


def _largest_gain(vf, bands):
    """Largest singular value of the model inside skrf's violation bands."""
    largest = 1.0
    for low, high in bands:
        high = min(high, 1e13)
        f = np.concatenate(([low], np.geomspace(max(low, 1.0), high, 4000), [high]))
        response = np.stack([[vf.get_model_response(i, j, f) for j in range(2)] for i in range(2)])
        gains = np.linalg.svd(response.transpose(2, 0, 1), compute_uv=False)
        largest = max(largest, gains.max())
    return largest


def fit(name, length=None, tau=None, poles_real=POLES_REAL, poles_complex=POLES_COMPLEX):
    """Vector fit of one side with the delay tau taken out of S21 and S12."""
    from skrf import Frequency, Network
    from skrf.vectorFitting import VectorFitting

    length = length_for(LOSS_DB[name]) if length is None else length
    tau = delay(length) if tau is None else tau
    f = fit_frequencies()
    target = s_params(f, length)
    advance = np.exp(2j * np.pi * f * tau)
    target[:, 0, 1] *= advance
    target[:, 1, 0] *= advance
    network = Network(frequency=Frequency.from_f(f, unit="hz"), s=target, z0=Z_SIDE)

    vf = VectorFitting(network)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", UserWarning)
        vf.vector_fit(n_poles_real=poles_real, n_poles_cmplx=poles_complex,
                      init_pole_spacing="log", fit_constant=True, fit_proportional=False)

    # The line is lossless at DC for equal voltages at its two ends, so the
    # fit grazes unit gain below 100 kHz. Scaling the whole model down by the
    # excess (a few 1e-4 at most) is enough and leaves the shape alone.
    scale = 1.0
    bands = vf.passivity_test()
    if len(bands):
        scale = 1 / (_largest_gain(vf, bands) * (1 + 1e-6))
        vf.residues = vf.residues * scale
        vf.constant_coeff = vf.constant_coeff * scale
    if len(vf.passivity_test()):
        raise RuntimeError(f"{name}: the fitted model is not passive")

    error = vf.get_model_response(1, 0, f) - target[:, 1, 0]
    return Fit(name, length, tau, np.asarray(vf.poles), np.asarray(vf.residues),
               np.asarray(vf.constant_coeff).real, scale, float(np.sqrt(np.mean(np.abs(error) ** 2))))


def rlgc_pulse(t, length, width=UI, dt=2e-12, points=2 ** 20):
    """Load voltage for a 1 V rectangular source pulse, from the IFFT of S21."""
    f = np.fft.rfftfreq(points, dt)
    omega = 2 * np.pi * f
    spectrum = np.empty(f.size, dtype=complex)
    spectrum[0] = width
    spectrum[1:] = -np.expm1(-1j * omega[1:] * width) / (1j * omega[1:])
    wave = np.fft.irfft(0.5 * s_params(f, length)[:, 1, 0] * spectrum, points) / dt
    return np.interp(t, np.arange(points) * dt, wave)


# SPICE

def _number(value):
    return f"{value:.10g}"


def _side_lines(model):
    """Subcircuit body of one side: ports in and out."""
    # The delay line goes on the input side. The bench drives that side from
    # a matched 50 ohm source, which absorbs a reflection however late it
    # comes back, while the output faces the receiver and needs S22 on time.
    lines = [f"tline in 0 mid 0 z0={_number(Z_SIDE)} td={_number(model.tau)} rel=10"]
    nodes = ("mid", "out")

    # ports
    for port, node in enumerate(nodes, start=1):
        lines += [
            f"vi{port} {node} s{port} 0",
            f"r{port} s{port} t{port} {_number(Z_SIDE)}",
            f"eb{port} t{port} 0 b{port} 0 2",
            f"ea{port} a{port} h{port} {node} 0 0.5",
            f"ha{port} h{port} 0 vi{port} {_number(Z_SIDE / 2)}",
            f"rb{port} b{port} 0 1",
        ]

    # states, one set for each incident wave
    states = []
    for port in (1, 2):
        for k, pole in enumerate(model.poles, start=1):
            size = abs(pole)
            cap = _number(1 / size)
            damping = _number(size / -pole.real)
            if pole.imag == 0:
                x = f"x{k}_{port}"
                lines += [f"c{x} {x} 0 {cap}", f"r{x} {x} 0 {damping}", f"g{x} 0 {x} a{port} 0 1"]
                states.append((port, k, [(x, 1 / size)]))
            else:
                u, v = f"u{k}_{port}", f"v{k}_{port}"
                cross = _number(pole.imag / size)
                lines += [
                    f"c{u} {u} 0 {cap}", f"r{u} {u} 0 {damping}", f"g{u} 0 {u} a{port} 0 1",
                    f"g{u}v {u} 0 {v} 0 {cross}",
                    f"c{v} {v} 0 {cap}", f"r{v} {v} 0 {damping}", f"g{v}u 0 {v} {u} 0 {cross}",
                ]
                states.append((port, k, [(u, 2 / size), (v, 2j / size)]))

    # reflected waves
    for out in (1, 2):
        for port in (1, 2):
            row = 2 * (out - 1) + (port - 1)
            gain = model.constant[row]
            if gain != 0:
                lines.append(f"gd{out}{port} 0 b{out} a{port} 0 {_number(gain)}")
        for port, k, parts in states:
            residue = model.residues[2 * (out - 1) + (port - 1), k - 1]
            for node, weight in parts:
                gain = np.real(residue * weight)
                lines.append(f"g{out}_{node} 0 b{out} {node} 0 {_number(gain)}")
    return lines


def subcircuit(model):
    """SPICE text of one channel: two sides, each a delay line and a fitted network."""
    name = model.name
    side = f"{name}_side"
    real = int(np.sum(model.poles.imag == 0))
    head = [
        "* Generated by lumir/channel.py (python -m lumir.channel). Do not edit by hand.",
        f"* {name}: two uncoupled 50 ohm FR4 stripline sides, {model.length:.4f} m each,",
        f"* {LOSS_DB[name]:.1f} dB at {F_NYQUIST / 1e6:.1f} MHz. Each side is a lossless line of {model.tau * 1e9:.4f} ns",
        f"* followed by a vector-fitted network of order {model.order} ({real} real poles).",
        "",
        f".subckt {name} inp inn outp outn",
        f"xp inp outp {side}",
        f"xn inn outn {side}",
        f".ends {name}",
        "",
        f".subckt {side} in out",
    ]
    return "\n".join(head + _side_lines(model) + [f".ends {side}", ""])


def spice_deck(name, start=1e-9, edge=10e-12, stop=None):
    """Bench for one generated channel: a 1-UI pulse through it and its output reflection.

    The pulse is 0.5 V each side from 50 ohm into 50 ohm loads, so v(chp)-v(chn)
    is Fit.pulse. The reflection bench drives outp from 50 ohm with every other
    port in 50 ohm, so 2 v(rxp) - 1 is S22.
    """
    stop = stop or start + 4 * delay(length_for(LOSS_DB[name])) + 20e-9
    lines = [
        f"{name}, one-UI pulse and output reflection",
        f".include {CHANNEL_DIR / f'{name}.sp'}",
        "",
        "* PULSE",
        f"vsp srcp 0 pulse(0 0.5 {start:.6g} {edge:.6g} {edge:.6g} {UI - edge:.6g} 1)",
        f"vsn srcn 0 pulse(0 -0.5 {start:.6g} {edge:.6g} {edge:.6g} {UI - edge:.6g} 1)",
        "rsp srcp txp 50",
        "rsn srcn txn 50",
        f"xch txp txn chp chn {name}",
        "rlp chp 0 50",
        "rln chn 0 50",
        "",
        "* OUTPUT REFLECTION",
        "vback back 0 dc 0 ac 1",
        "rback back rxp 50",
        f"xrev inp inn rxp rxn {name}",
        "rip inp 0 50",
        "rin inn 0 50",
        "rrn rxn 0 50",
        "",
        ".control",
        f"tran 10p {stop:.6g}",
        "wrdata pulse.txt v(chp)-v(chn)",
        "ac lin 40 10meg 2g",
        "let gamma = 2 * v(rxp) - 1",
        "let gamma_re = real(gamma)",
        "let gamma_im = imag(gamma)",
        "wrdata reflection.txt gamma_re gamma_im",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spice_errors(model, folder, start=1e-9, edge=10e-12):
    """Runs spice_deck and compares it with the fit: pulse error over peak, largest S22 error."""
    from lumir import spice

    spice.run(spice_deck(model.name, start, edge), folder, model.name)
    time, waves = spice.read_wrdata(Path(folder) / "pulse.txt", ["out"])
    expected = model.pulse(time, edge=edge, start=start)
    pulse = np.max(np.abs(waves["out"] - expected)) / np.max(expected)
    f, waves = spice.read_wrdata(Path(folder) / "reflection.txt", ["re", "im"])
    reflection = np.max(np.abs(waves["re"] + 1j * waves["im"] - model.s_params(f)[:, 1, 1]))
    return pulse, reflection


# LOSS FIGURE

def plot_loss(models, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.geomspace(10e6, 2e9, 400)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for model, colour in zip(models, ("tab:blue", "tab:red")):
        label = model.name.replace("ch_", "")
        axes.semilogx(f / 1e6, -loss_db(f, model.length), color=colour, label=f"{label}, RLGC")
        fitted = np.abs(model.s_params(f)[:, 1, 0])
        axes.semilogx(f / 1e6, 20 * np.log10(fitted), "--", color="black", linewidth=0.8,
                      label="fitted" if model is models[-1] else None)
    axes.axvline(F_NYQUIST / 1e6, color="grey", linestyle=":")
    for model in models:
        loss = LOSS_DB[model.name]
        axes.plot(F_NYQUIST / 1e6, -loss, "o", color="grey", markersize=4)
        axes.annotate(f"{loss:.1f} dB", (F_NYQUIST / 1e6, -loss), xytext=(6, 2), textcoords="offset points",
                      fontsize=8)
    axes.annotate("312.5 MHz", (F_NYQUIST / 1e6, 0.03), xycoords=axes.get_xaxis_transform(),
                  xytext=(4, 0), textcoords="offset points", fontsize=8, color="grey")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Channel loss, one 50 ohm side (model)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the bench channels and write their SPICE files")
    parser.add_argument("--dir", default=str(ROOT / "build" / "channels"),
                        help="run folder for the ngspice check")
    args = parser.parse_args(argv)

    models = []
    for name in LOSS_DB:
        model = fit(name)
        models.append(model)
        path = CHANNEL_DIR / f"{name}.sp"
        path.write_text(subcircuit(model))
        print(f"{name}.length_m = {model.length:.6f}")
        print(f"{name}.delay_ns = {model.tau * 1e9:.6f}")
        for label, frequency in (("dc", 0.0), ("nyquist", F_NYQUIST), ("1ghz", 1e9), ("2ghz", 2e9)):
            print(f"{name}.loss_{label}_db = {loss_db(frequency, model.length)[0]:.4f}")
        print(f"{name}.fit_loss_nyquist_db = {-20 * np.log10(abs(model.s_params(F_NYQUIST)[0, 1, 0])):.4f}")
        print(f"{name}.order = {model.order}")
        print(f"{name}.passivity_scale = {model.scale:.8f}")
        print(f"{name}.s21_rms_error = {model.rms_error:.3e}")

        # 1-UI pulse, peak over the 0.5 V launched
        time = np.arange(0.0, model.tau + 200e-9, 5e-12)
        reference = rlgc_pulse(time, model.length)
        error = np.max(np.abs(model.pulse(time) - reference)) / np.max(reference)
        print(f"{name}.pulse_peak_of_launch = {np.max(reference) / 0.5:.4f}")
        print(f"{name}.pulse_peak_after_front_ns = {(time[np.argmax(reference)] - model.tau) * 1e9:.3f}")
        print(f"{name}.pulse_error_pct = {100 * error:.4f}")
    plot_loss(models, LOSS_FIGURE)

    # the generated files as ngspice reads them
    for model in models:
        pulse, reflection = spice_errors(model, Path(args.dir) / model.name)
        print(f"{model.name}.spice_pulse_error_pct = {100 * pulse:.4f}")
        print(f"{model.name}.spice_s22_error = {reflection:.3e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
