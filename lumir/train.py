import argparse
import sys
from pathlib import Path

from lumir.logic.run import ROOT, SLICE_TT, SimulationError, build, run_case
from lumir.model.slice import SliceError, SliceParameters

FIELDS = ("dac_code", "ctle_code", "cold_train_us", "wake_word_clocks", "timeout", "state")


class TrainError(RuntimeError):
    pass


def train(parameters_path, folder):
    """Cold training, idle and wake of the RTL around the slice in parameters_path.

    Runs in folder and returns the codes, the cold training time from the end
    of reset to TRACK in microseconds (nan when training failed), the wake
    time in word clocks to the first of eight error-free words (nan when no
    such run came), whether a time-out was set, and the sequencer's final
    state.
    """
    parameters_path = Path(parameters_path).resolve()
    try:
        SliceParameters.load(parameters_path)
    except SliceError as error:
        raise TrainError(str(error)) from error
    folder = Path(folder).resolve()
    try:
        runner = build(folder)
        record = run_case(runner, folder / "train", "lumir.logic.cases", "train", parameters_path)
    except SimulationError as error:
        raise TrainError(str(error)) from error
    figures = record["figures"]
    missing = [name for name in FIELDS if name not in figures]
    if missing:
        raise TrainError(f"the training run printed no {', '.join(missing)}")
    return {
        "dac_code": int(figures["dac_code"]),
        "ctle_code": int(figures["ctle_code"]),
        "cold_train_us": float(figures["cold_train_us"]),
        "wake_word_clocks": float(figures["wake_word_clocks"]),
        "timeout": bool(figures["timeout"]),
        "state": str(figures["state"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="cold training, idle and wake of the logic around the slice model")
    parser.add_argument("--slice", default=str(SLICE_TT))
    parser.add_argument("--dir", default=str(ROOT / "build" / "train"))
    args = parser.parse_args(argv)
    try:
        result = train(args.slice, args.dir)
    except TrainError as error:
        print(f"training failed: {error}", file=sys.stderr)
        return 1
    print(f"slice parameters: {args.slice}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
