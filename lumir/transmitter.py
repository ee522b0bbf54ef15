import math
from numbers import Integral, Real

UI = 1.6e-9
SWING = 0.4                       # V, each side about the common mode
RISE_20_80 = 160e-12
EDGE = RISE_20_80 / 0.6           # 0-100% time of the linear ramp
POINTS_PER_LINE = 6


def _check(bits, t0, vcm):
    if isinstance(bits, (str, bytes)) or not hasattr(bits, "__len__"):
        raise TypeError("bits must be a list of 0 and 1")
    if len(bits) == 0:
        raise ValueError("no bits to send")
    for position, bit in enumerate(bits):
        if not isinstance(bit, Integral) or bit not in (0, 1):
            raise ValueError(f"bit {position} is {bit!r}, not 0 or 1")
    for name, value in (("t0", t0), ("vcm", vcm)):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    if t0 < 0:
        raise ValueError(f"t0 must not be negative, not {t0}")


def corners(bits, t0):
    """Corner points (time, level) of the plus side about the common mode.

    Every transition is a linear ramp of EDGE that starts at its bit's
    boundary t0 + k UI. The line sits at the common mode until t0.
    """
    _check(bits, t0, 0.0)
    points = [(0.0, 0.0)]
    if t0 > 0:
        points.append((t0, 0.0))
    level = 0.0
    for k, bit in enumerate(bits):
        target = SWING if bit else -SWING
        if target == level:
            continue
        start = t0 + k * UI
        if start > points[-1][0]:
            points.append((start, level))
        points.append((start + EDGE, target))
        level = target
    return points


def _text(points, offset, sign):
    pairs = [f"{time:.12g} {offset + sign * level:.9g}" for time, level in points]
    lines = [" ".join(pairs[i:i + POINTS_PER_LINE]) for i in range(0, len(pairs), POINTS_PER_LINE)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def pwl(bits, t0, vcm=0.0):
    """PWL text of the plus and minus sides for ngspice, in volts and seconds."""
    _check(bits, t0, vcm)
    points = corners(bits, t0)
    return _text(points, vcm, 1.0), _text(points, vcm, -1.0)
