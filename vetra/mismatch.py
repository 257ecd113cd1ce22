"""Seeded mismatch run of the model: each lane's stage offsets drawn for 10 mV per transistor,
calibrated and trained by the RTL on the model."""

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from vetra import stream, training

LANES = 200
SEED = 2026
CODES = ("ph", "eh", "ea", "eb", "xl", "st", "eo", "oo", "et", "xt", "ot")


def offsets_of(seed, lane):
    return stream.draw_offsets(np.random.default_rng([seed, lane]))


def one_lane(job):
    corner_path, run_dir, seed, lane = job
    offsets = offsets_of(seed, lane)
    folder = Path(run_dir) / f"lane_{lane:03d}"
    try:
        result = training.train(corner_path, folder, seed=seed + lane, offsets=offsets)
        record = {"lane": lane, "trained": bool(result.trained), "flags": result.flags,
                  "codes": result.codes, "words": result.words, "offsets_mv": _mv(offsets)}
    except Exception as error:          # a crash is a lane that did not train, and says why
        record = {"lane": lane, "trained": False, "error": str(error), "offsets_mv": _mv(offsets)}
    (folder / "lane.json").write_text(json.dumps(record))
    return record


def _mv(offsets):
    return {name: 1e3 * value for name, value in vars(offsets).items()}


def summarise(lanes):
    trained = [lane for lane in lanes if lane["trained"]]
    spread = {}
    for name in CODES:
        values = np.array([lane["codes"][name] for lane in trained], dtype=float)
        if values.size:
            spread[name] = {"min": float(values.min()), "max": float(values.max()),
                            "mean": float(values.mean()), "std": float(values.std())}
    failed = {}
    for lane in lanes:
        if not lane["trained"]:
            reason = lane.get("error") or ",".join(k for k, v in lane["flags"].items() if v) or "unknown"
            failed[reason] = failed.get(reason, 0) + 1
    return {"lanes": len(lanes), "trained": len(trained),
            "share_trained": len(trained) / len(lanes) if lanes else 0.0,
            "spread": spread, "failures": failed}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner-file", default="logic/corners/tt.json")
    parser.add_argument("--lanes", type=int, default=LANES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/runs/mismatch")
    parser.add_argument("--first", type=int, default=0, help="first lane of this process's share")
    parser.add_argument("--summary", action="store_true",
                        help="only summarise lanes 0 .. lanes - 1 from their records in --out")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if args.summary:
        lanes = []
        for lane in range(args.lanes):
            path = out / f"lane_{lane:03d}" / "lane.json"
            if not path.is_file():
                raise SystemExit(f"no record of lane {lane} in {out}")
            lanes.append(json.loads(path.read_text()))
    else:
        jobs = [(str(Path(args.corner_file).resolve()), str(out), args.seed, lane)
                for lane in range(args.first, args.first + args.lanes)]
        lanes = []
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            for result in pool.map(one_lane, jobs):
                lanes.append(result)
                print(f"lane {result['lane']}: {'trained' if result['trained'] else 'not trained'}", flush=True)
    summary = summarise(lanes)
    (out / "mismatch.json").write_text(json.dumps({"summary": summary, "lanes": lanes}, indent=1))
    print(f"lanes = {summary['lanes']}")
    print(f"trained = {summary['trained']}")
    print(f"share_trained = {summary['share_trained']:.3f}")
    for name, values in summary["spread"].items():
        print(f"code {name}: {values['min']:.0f} to {values['max']:.0f}, mean {values['mean']:.1f}, "
              f"std {values['std']:.2f}")
    for reason, count in summary["failures"].items():
        print(f"failed {count}: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
