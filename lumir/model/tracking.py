"""The logic's TRACK state on the slice tables, while the temperature moves across the specification's range."""

import argparse
import math
import sys
from dataclasses import dataclass, field

from lumir import spice
from lumir.model.slice import DAC_CODES, TARGET_HZ, SliceError, SliceParameters

TOP_CODE = DAC_CODES - 1
REF_HZ = 62.5e6
LONG_CYCLES = 1024                # final window of the acquisition
TRACK_CYCLES = 2048
LONG_IDEAL = 2560                 # clk4 counts of 625 MHz
TRACK_IDEAL = 5120
FINAL_LIMIT = 12
HALF_DEFAULT = 16
SEARCH_MARGIN = 3
TRACK_MARGIN = 2
TARGET_MAX = 0xFFFF
COLD, HOT = -40.0, 105.0

# The range is crossed in this many windows, 0.05 K each. A step is about half a percent of the
# ring and a kelvin about 0.05%, so the rings move by less than a hundredth of a step per window.
SWEEP_WINDOWS = 2900


class TrackingError(SliceError):
    pass


def count(hz, cycles):
    """Edges of a clock at hz, divided by 4, in a window of ref_clk cycles.

    A counter read at both ends of a window gives the floor or the ceiling of the true count
    by its phase. The model takes the nearest integer, halves rounded up, so no phase is chosen.
    """
    return math.floor(hz / 4 * cycles / REF_HZ + 0.5)


def error_pct(hz):
    return 100 * (hz / TARGET_HZ - 1)


class Rings:
    """Both rings of a slice at any code and temperature, drifting together from the corner's tables."""

    def __init__(self, parameters, corner_celsius):
        parameters.check()
        if parameters.drift_per_kelvin is None:
            raise TrackingError(f"the slice parameters of {parameters.corner} carry no drift figure, "
                                "so the rings cannot follow a temperature")
        self.p = parameters
        self.corner_celsius = float(corner_celsius)
        for celsius in (COLD, HOT):
            if not self.scale(celsius) > 0:
                raise TrackingError(f"drift {parameters.drift_per_kelvin:g}/K stops the rings at {celsius:g} C")

    def scale(self, celsius):
        return 1 + self.p.drift_per_kelvin * (celsius - self.corner_celsius)

    def ring(self, code, celsius):
        return self.p.ring_hz[code] * self.scale(celsius)

    def track(self, code, celsius):
        return self.p.track_hz[code] * self.scale(celsius)


@dataclass
class Training:
    celsius: float
    code: int
    target: int                   # trk counts of a 2048-cycle window
    half: int                     # first band, counts


@dataclass
class Sweep:
    training: Training
    end_celsius: float
    worst_pct: float              # gated ring against 625 MHz, signed
    worst_celsius: float
    worst_code: int
    codes: list = field(default_factory=list)   # every code held, in order


def train(rings, celsius):
    """The acquisition's result at one temperature: the code nearest 625 MHz, the target and the first band."""
    errors = [abs(error_pct(rings.ring(code, celsius))) for code in range(DAC_CODES)]
    code = min(range(DAC_CODES), key=errors.__getitem__)

    # FINAL WINDOW AND TARGET
    clk4 = count(rings.ring(code, celsius), LONG_CYCLES)
    trk = count(rings.track(code, celsius), LONG_CYCLES)
    if abs(clk4 - LONG_IDEAL) > FINAL_LIMIT:
        raise TrackingError(f"the acquisition at {celsius:g} C fails its final window: code {code} gives "
                            f"{clk4} clk4 counts against {LONG_IDEAL}, so TRACK is never reached")
    target = min((trk * TRACK_IDEAL + clk4 // 2) // clk4, TARGET_MAX)

    # FIRST BAND
    # The search ends on the highest code at or below 2560 counts, and the band is the long
    # count step from there to the code above, whichever of the two was chosen.
    low = code if clk4 <= LONG_IDEAL else max(code - 1, 0)
    half = HALF_DEFAULT
    if low != TOP_CODE:
        low_count = count(rings.ring(low, celsius), LONG_CYCLES)
        high_count = count(rings.ring(low + 1, celsius), LONG_CYCLES)
        if high_count > low_count:
            half = high_count - low_count + SEARCH_MARGIN
    return Training(celsius, code, target, half)


def sweep(rings, start, end, windows=SWEEP_WINDOWS):
    """Training at start, then one tracking window and one judge for each temperature step to end."""
    if windows < 1:
        raise TrackingError(f"a sweep needs at least one window, not {windows}")
    training = train(rings, start)
    code, target, half = training.code, training.target, training.half
    stepped, stepped_count = False, 0
    codes = [code]
    worst = (error_pct(rings.ring(code, start)), start, code)

    for window in range(1, windows + 1):
        celsius = start + (end - start) * window / windows
        error = error_pct(rings.ring(code, celsius))
        if abs(error) > abs(worst[0]):
            worst = (error, celsius, code)
        trk = count(rings.track(code, celsius), TRACK_CYCLES)

        # band from the windows either side of a step
        if stepped:
            step = abs(trk - stepped_count)
            half = (step >> 1) + (step & 1) + TRACK_MARGIN
        stepped, stepped_count = False, trk

        # judge
        if trk > target + half:
            if code != 0:
                code -= 1
                stepped = True
        elif trk + half < target:
            if code != TOP_CODE:
                code += 1
                stepped = True
        if stepped:
            codes.append(code)

    error = error_pct(rings.ring(code, end))
    if abs(error) > abs(worst[0]):
        worst = (error, end, code)
    return Sweep(training, end, *worst, codes)


def both_ends(parameters, corner_celsius, windows=SWEEP_WINDOWS):
    """Sweeps trained at -40 C and at 105 C, each to the other end."""
    rings = Rings(parameters, corner_celsius)
    return sweep(rings, COLD, HOT, windows), sweep(rings, HOT, COLD, windows)


def worst_of(sweeps):
    """The sweep with the largest error magnitude, the first of equals."""
    if not sweeps:
        raise TrackingError("no sweep to judge")
    return max(sweeps, key=lambda s: abs(s.worst_pct))


def figures(cold, hot):
    """Bench figures from the sweeps trained at -40 C and at 105 C."""
    return {
        "tracking_error_pct": abs(worst_of([cold, hot]).worst_pct),
        "tracking_from_cold_pct": cold.worst_pct,
        "tracking_from_hot_pct": hot.worst_pct,
        "tracking_cold_code": cold.training.code,
        "tracking_hot_code": hot.training.code,
    }


def describe(result):
    training = result.training
    return (f"trained at {training.celsius:g} C on code {training.code} (target {training.target}, "
            f"band {training.half}), swept to {result.end_celsius:g} C: worst {result.worst_pct:+.3f}% "
            f"at {result.worst_celsius:.2f} C on code {result.worst_code}, codes {result.codes[0]} to "
            f"{result.codes[-1]} in {len(result.codes) - 1} steps")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the gated ring's worst error while TRACK follows -40 to 105 C")
    parser.add_argument("slice", help="slice parameters (slice.json)")
    parser.add_argument("--corner-temp", type=float, help="temperature of the tables, the corner's by default")
    args = parser.parse_args(argv)
    try:
        parameters = SliceParameters.load(args.slice)
        celsius = args.corner_temp
        if celsius is None:
            celsius = float(spice.any_corner(parameters.corner)["temp"])
        cold, hot = both_ends(parameters, celsius)
    except (SliceError, KeyError) as error:
        print(f"tracking failed: {error}", file=sys.stderr)
        return 1
    print(f"# {parameters.corner} tables at {celsius:g} C, drift {parameters.drift_per_kelvin:.4g}/K")
    for result in (cold, hot):
        print(f"# {describe(result)}")
        print(f"# codes held: {' '.join(str(code) for code in result.codes)}")
    for name, value in figures(cold, hot).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
