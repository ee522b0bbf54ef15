"""What the training logic sees of the analog slice at one corner.

The link model fills a SliceParameters from block runs at the corner, and the
logic's cocotb bench builds a Slice from it to close acquisition, CTLE
selection, tracking, idle and wake around the model.
"""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

DAC_CODES = 128
CTLE_CODES = 8
TARGET_HZ = 625e6


class SliceError(ValueError):
    pass


@dataclass
class SliceParameters:
    corner: str
    source: str                       # the run that made these values, and whether model or transistors
    ring_hz: list                     # gated ring, free-running with gate_en low, at every DAC code
    track_hz: list                    # tracking ring before its divide by 4, at every DAC code
    drift_per_kelvin: float           # fractional change of both rings at a fixed code, per kelvin, or None
    bias_settle_s: float              # pd released to bias and tails within 1%
    offset_unnulled_mv: float         # input-referred offset with the LA offset loop's correction lost
    offset_nulled_mv: float           # what the loop leaves of it
    offset_tau_wake_s: float          # time constant of the offset loop while WAKE speeds it up
    offset_tau_s: float               # time constant of the offset loop in normal operation
    ber_ring_error_pct: list          # grid of ring frequency error against the data rate
    ber_offset_mv: list               # grid of remaining input-referred offset
    log10_ber: list                   # [ctle code][ring error][offset], estimated by the link model
    notes: dict = field(default_factory=dict)

    def check(self):
        if len(self.ring_hz) != DAC_CODES or len(self.track_hz) != DAC_CODES:
            raise SliceError("ring_hz and track_hz need one value for every DAC code")
        if not all(math.isfinite(f) and f > 0 for f in self.ring_hz + self.track_hz):
            raise SliceError("ring frequencies must be finite and positive")
        shape = (CTLE_CODES, len(self.ber_ring_error_pct), len(self.ber_offset_mv))
        table = np.asarray(self.log10_ber, dtype=float)
        if table.shape != shape:
            raise SliceError(f"log10_ber has shape {table.shape}, expected {shape}")
        if np.any(np.isnan(table)) or np.any(table > 0):
            raise SliceError("log10_ber must be a number at or below 0 everywhere")
        for name in ("ber_ring_error_pct", "ber_offset_mv"):
            grid = np.asarray(getattr(self, name), dtype=float)
            if grid.size < 2 or np.any(np.diff(grid) <= 0):
                raise SliceError(f"{name} must rise strictly with at least two points")
        drift = self.drift_per_kelvin
        if drift is not None and (isinstance(drift, bool) or not isinstance(drift, (int, float))
                                  or not math.isfinite(drift)):
            raise SliceError(f"drift_per_kelvin must be a finite number or None, not {drift!r}")
        for name in ("bias_settle_s", "offset_tau_wake_s", "offset_tau_s"):
            if not getattr(self, name) > 0:
                raise SliceError(f"{name} must be positive")
        if not 0 <= self.offset_nulled_mv <= self.offset_unnulled_mv < math.inf:
            raise SliceError(f"the offsets must run from the un-nulled value down to the nulled one at or above "
                             f"zero, not from {self.offset_unnulled_mv!r} to {self.offset_nulled_mv!r} mV")
        return self

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.exists():
            raise SliceError(f"no slice parameters at {path}")
        try:
            values = json.loads(path.read_text())
            return cls(**values).check()
        except (json.JSONDecodeError, TypeError) as error:
            raise SliceError(f"unreadable slice parameters in {path}: {error}") from error


class Slice:
    """The slice as a set of frequencies and error probabilities.

    kelvin is the temperature change since the parameters were taken, and
    awake_s the time since pd was released (math.inf for a slice that never
    went down).
    """

    def __init__(self, parameters):
        self.p = parameters.check()
        self._table = np.asarray(parameters.log10_ber, dtype=float)

    def _code(self, code):
        if not 0 <= int(code) < DAC_CODES:
            raise SliceError(f"DAC code {code} is outside 0..{DAC_CODES - 1}")
        return int(code)

    def _drift(self, kelvin):
        if not kelvin:
            return 1.0
        if self.p.drift_per_kelvin is None:
            raise SliceError(f"the slice parameters of {self.p.corner} carry no drift figure, "
                             f"so the rings cannot be moved by {kelvin} K")
        return 1 + self.p.drift_per_kelvin * kelvin

    def ring_hz(self, code, kelvin=0.0):
        return self.p.ring_hz[self._code(code)] * self._drift(kelvin)

    def track_hz(self, code, kelvin=0.0):
        return self.p.track_hz[self._code(code)] * self._drift(kelvin)

    def offset_mv(self, awake_s, waking=True):
        """Input-referred offset, decaying from the un-nulled value to the nulled one once the bias settles."""
        if awake_s == math.inf:
            return self.p.offset_nulled_mv
        tau = self.p.offset_tau_wake_s if waking else self.p.offset_tau_s
        running = max(0.0, awake_s - self.p.bias_settle_s)
        step = self.p.offset_unnulled_mv - self.p.offset_nulled_mv
        return self.p.offset_nulled_mv + step * math.exp(-running / tau)

    def log10_ber(self, ctle_code, ring_hz, awake_s=math.inf, waking=True):
        """Estimated log10 BER at a CTLE code, a ring frequency and a time since wake."""
        if not 0 <= int(ctle_code) < CTLE_CODES:
            raise SliceError(f"CTLE code {ctle_code} is outside 0..{CTLE_CODES - 1}")
        if awake_s < self.p.bias_settle_s:
            return math.log10(0.5)
        error_pct = 100 * (ring_hz / TARGET_HZ - 1)
        offset = self.offset_mv(awake_s, waking)
        errors = np.asarray(self.p.ber_ring_error_pct, dtype=float)
        offsets = np.asarray(self.p.ber_offset_mv, dtype=float)
        if not errors[0] <= error_pct <= errors[-1] or offset > offsets[-1]:
            return math.log10(0.5)
        plane = self._table[int(ctle_code)]
        column = np.array([np.interp(offset, offsets, row) for row in plane])
        return float(min(0.0, np.interp(error_pct, errors, column)))

    def bit_error_probability(self, ctle_code, ring_hz, awake_s=math.inf, waking=True):
        return min(0.5, 10 ** self.log10_ber(ctle_code, ring_hz, awake_s, waking))
