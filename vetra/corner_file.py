"""The model's parameters at one corner, written to and read from a JSON file.

`python3 -m vetra.corner_file CORNER OUT.json` makes the corner's block runs in a folder of its
own and writes what the model takes from them. The logic bench trains on these files, because
its budget holds no block runs.
"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from vetra import model

ARRAYS = ("pulse_t", "pulse_v", "code_times", "h1_t", "h1_step")
TAP_ARRAYS = ("codes", "taus", "volts_per_code", "delays", "lags")


# nine significant digits keep every figure of the block runs and a third of the file's size
DIGITS = 9


def _list(values):
    return [float(f"{value:.{DIGITS}g}") for value in np.asarray(values, dtype=float)]


def to_dict(corner):
    data = {name: _list(getattr(corner, name)) for name in ARRAYS}
    data["crosstalk"] = [_list(c) for c in corner.crosstalk]
    data["pad_gain"] = float(corner.pad_gain)
    data["h1_per_code"] = float(corner.h1_per_code)
    for name in ("wake_s", "power_up_s"):
        value = getattr(corner, name)
        data[name] = None if not np.isfinite(value) else float(value)
    for name in ("fast", "slow"):
        tap = getattr(corner, name)
        data[name] = {key: _list(getattr(tap, key)) for key in TAP_ARRAYS}
    data["slicer"] = {"amplitudes": _list(corner.slicer.amplitudes),
                      "delays": [None if not np.isfinite(d) else float(d) for d in corner.slicer.delays],
                      "release": float(corner.slicer.release)}
    return data


def from_dict(data):
    try:
        arrays = {name: np.asarray(data[name], dtype=float) for name in ARRAYS}
        taps = {name: model.RcTap(**{key: np.asarray(data[name][key], dtype=float) for key in TAP_ARRAYS})
                for name in ("fast", "slow")}
        slicer = model.Slicer(np.asarray(data["slicer"]["amplitudes"], dtype=float),
                              np.array([np.inf if d is None else d for d in data["slicer"]["delays"]]),
                              release=float(data["slicer"]["release"]))
        times = {name: float("nan") if data.get(name) is None else float(data[name])
                 for name in ("wake_s", "power_up_s")}
        return model.Corner(crosstalk=tuple(np.asarray(c, dtype=float) for c in data["crosstalk"]),
                            pad_gain=float(data["pad_gain"]), h1_per_code=float(data["h1_per_code"]),
                            slicer=slicer, **times, **arrays, **taps)
    except (KeyError, TypeError) as error:
        raise model.ModelError(f"corner file lacks or garbles {error}") from error


def write(corner, path, note=""):
    data = {"generated": "by python3 -m vetra.corner_file; do not edit", "note": note}
    data.update(to_dict(corner))
    Path(path).write_text(json.dumps(data, separators=(",", ":")) + "\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise model.ModelError(f"no corner file {path}")
    return from_dict(json.loads(path.read_text()))


def main(argv=None):
    from vetra import bench, blockruns

    parser = argparse.ArgumentParser(description="Block runs at one corner, written as model parameters.")
    parser.add_argument("corner")
    parser.add_argument("out")
    parser.add_argument("--runs", help="folder for the block runs")
    parser.add_argument("--wake-codes", help="JSON of lane codes for the bias wake run")
    args = parser.parse_args(argv)
    vdd = bench.corner_settings(args.corner)
    os.environ["SIGNOFF_CORNER"] = args.corner
    runs = Path(args.runs or f"build/runs/corner_file/{args.corner}")
    corner, extras = blockruns.run_all(runs, vdd)
    if args.wake_codes:
        blockruns.wake(runs, vdd, corner, json.loads(Path(args.wake_codes).read_text()), extras)
    write(corner, args.out, note=f"corner {args.corner}, vdd {vdd}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
