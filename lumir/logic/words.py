import math

THRESHOLD_TOP = 2**32 - 1


def flip_threshold(probability):
    """Threshold on a 32-bit uniform draw below which a bit is flipped."""
    if not isinstance(probability, (int, float)) or math.isnan(probability):
        raise ValueError(f"bit error probability must be a number, not {probability!r}")
    if not 0.0 <= probability <= 1.0:
        raise ValueError(f"bit error probability {probability} is outside 0..1")
    return min(THRESHOLD_TOP, round(probability * 2**32))


def word_clocks(request_s, run_start_s, ring_hz):
    """Word clocks (ring / 10) from a wake request to the first word of a clean run."""
    for name, value in (("request_s", request_s), ("run_start_s", run_start_s), ("ring_hz", ring_hz)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    if ring_hz <= 0:
        raise ValueError(f"ring frequency {ring_hz} must be positive")
    if run_start_s < request_s:
        raise ValueError("the clean run starts before the wake request")
    return (run_start_s - request_s) * ring_hz / 10


def nearer_codes(frequencies, target_hz):
    """Codes whose frequency is nearest target_hz; two when they tie."""
    if len(frequencies) == 0:
        raise ValueError("no frequencies")
    errors = [abs(f - target_hz) for f in frequencies]
    best = min(errors)
    return {code for code, error in enumerate(errors) if math.isclose(error, best, rel_tol=1e-9, abs_tol=1e-3)}
