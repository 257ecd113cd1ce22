"""Codes trained at one end of the supply and temperature range, held or tracked at the other end."""

import argparse
import dataclasses
import json
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vetra import bench, corner_file, measure, model, stream, training

ROOT = Path(__file__).resolve().parent.parent
PAIRS = (("ss_hot", "ss_cold"), ("ss_cold", "ss_hot"), ("ff_hot", "ff_cold"), ("ff_cold", "ff_hot"))

# the specification's timing margin row, in UI at 1e-12
MARGIN_ROW = 0.1

PRBS7_PERIOD = 127
SETTLE_BITS = 8 * PRBS7_PERIOD
ERROR_BITS = 8192 * PRBS7_PERIOD
CHUNK_BITS = 8 * PRBS7_PERIOD
MISSION = {"en": 1, "summer_en": 1, "s2d_en": 1, "s2d_cal": 0, "clk_en": 1}

# the die moves from one corner to the other while the loop runs, then stays there
TRACK_RAMP_WORDS = 8192
TRACK_HOLD_WORDS = 8192


class DriftError(RuntimeError):
    pass


# codes held in mission

def mission_controls(codes):
    """The stream model's controls for the RTL's held codes (its output ports) in mission."""
    names = [name for name, _, _ in stream.CONTROL_RANGES if name not in MISSION]
    missing = [name for name in names if name not in codes]
    if missing:
        raise DriftError(f"the trained codes lack {', '.join(missing)}")
    controls = stream.Controls(**{name: codes[name] for name in names}, **MISSION)
    stream.check_controls(controls)
    return controls


def decision_lag(corner, codes):
    """Bits from a decision's own clock edge back to the bit it decides in the stream model,
    where decision k samples at k T + code_times[cell]."""
    edge = float(corner.code_times[codes.phase])
    lag = (codes.sample_time - edge) / codes.ui
    if abs(lag - round(lag)) > 1e-6:
        raise DriftError(f"sampling time {1e12 * codes.sample_time:.2f} ps is not a whole number of "
                         f"bits after the edge at {1e12 * edge:.2f} ps")
    return int(round(lag))


def stream_errors(corner, controls, lag, bits, noise, seed=model.SEED, settle=SETTLE_BITS,
                  chunk=CHUNK_BITS):
    """Wrong decisions of the stream model on `bits` after the first `settle`, decision k
    judged against bit k - lag."""
    bits = stream.check_bits(np.asarray(bits, dtype=np.int8))
    last = bits.size + min(lag, 0)
    if not abs(lag) < settle < last:
        raise DriftError(f"lag {lag} and {settle} settling bits do not fit {bits.size} bits")
    if chunk <= 0 or chunk % 2:
        raise DriftError(f"a chunk of {chunk} bits is not a positive even count")
    lane = stream.LaneModel(corner, seed=seed, noise=noise)
    decided = np.concatenate([lane.step(bits[start:start + chunk], controls)[0]
                              for start in range(0, bits.size, chunk)])
    wrong = decided[settle:last] != bits[settle - lag:last - lag]
    return int(np.count_nonzero(wrong)), int(wrong.size)


# one pair

@dataclass
class Held:
    """Figures at one corner for one set of trained codes."""
    sample_time: float
    errors: int
    noisy_errors: int
    bits: int
    eye: float
    margin: float
    walls: tuple
    centre: float = float("nan")
    offsets: list = field(default_factory=list, repr=False)
    margins: list = field(default_factory=list, repr=False)


def held(corner, codes, controls, error_bits, long_bits, long_aggressors):
    lag = decision_lag(corner, codes)
    errors, count = stream_errors(corner, controls, lag, error_bits, noise=False)
    noisy, _ = stream_errors(corner, controls, lag, error_bits, noise=True)
    values = model.simulate(corner, codes, long_bits, long_aggressors)[0][0]
    eye = model.eye_height(values, long_bits)
    offsets, margins, margin = model.bathtub(corner, codes, long_bits, long_aggressors)
    centre = float(margins[np.argmin(np.abs(offsets))])
    return Held(sample_time=codes.sample_time, errors=errors, noisy_errors=noisy, bits=count, eye=eye,
                margin=margin, walls=model.walls(offsets, margins), centre=centre,
                offsets=offsets.tolist(), margins=margins.tolist())


def with_taps(codes, own):
    """The held phase with the tap and pole codes that the corner trains for itself."""
    return dataclasses.replace(codes, h1=own.h1, fast_gain=own.fast_gain, slow_gain=own.slow_gain,
                               fast_pole=own.fast_pole, slow_pole=own.slow_pole, level=own.level)


def tracked(corner_from, corner_to, codes, cell):
    """Codes trained at one corner after the loop moved the phase to `cell` at the other. The
    edges move as in model.between, so every decision keeps the bit it decided in training."""
    final = model.between(corner_from, corner_to, 1.0)
    if not 0 <= cell < len(final.code_times):
        raise DriftError(f"tracked cell code {cell} outside 0..{len(final.code_times) - 1}")
    sample_time = codes.sample_time - float(corner_from.code_times[codes.phase]) + float(final.code_times[cell])
    return dataclasses.replace(codes, phase=cell, sample_time=sample_time, predicted={})


def worst(results, which="drifted"):
    """The pair whose held (or tracked) codes leave the least timing margin, and that margin.
    Pairs closed at the phase rank by their margin there in volts."""
    if not results:
        raise DriftError("no pair ran")
    name = min(results, key=lambda key: (results[key][which].margin, results[key][which].centre))
    return name, results[name][which].margin


def track_plan(path_to):
    return {"to_corner": str(path_to), "mode": "blend", "off": False, "ramp_words": TRACK_RAMP_WORDS,
            "hold_words": TRACK_HOLD_WORDS}


def tracking(runner, out, corners, trained, first, second):
    """The RTL trained at `first` with its loop on while the model moves to `second`. Returns the
    run's drift record; the training must repeat the one without tracking."""
    result = training.train(corners[first][0], out, name=f"tracking_{first}_to_{second}", runner=runner,
                            track=track_plan(corners[second][0]))
    if not result.trained or "track" not in result.results:
        raise DriftError(f"the RTL did not train at {first} in the tracking run: flags {result.flags}")
    if result.results["codes"] != trained[first].results["codes"]:
        raise DriftError(f"the tracking run at {first} trained to other codes than its training run")
    print(f"tracking {first} to {second}: phase {result.phase} to "
          f"{result.results['track']['codes_after']['phase']}, {result.cpu_s:.1f} CPU s", flush=True)
    return result.results["track"]


# the run

def corner_files(folder, names):
    corners = {}
    for name in names:
        path = Path(folder) / f"{name}.json"
        corners[name] = (path, corner_file.read(path))
    return corners


def figure(name, value):
    text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.6g}"
    print(f"{name} = {text}", flush=True)


def run(out, pairs=PAIRS, folder=training.CORNER_FILES, error_count=ERROR_BITS):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    names = list(dict.fromkeys(name for pair in pairs for name in pair))
    corners = corner_files(folder, names)
    started = bench.cpu_seconds()

    # training at every corner of the pairs
    runner = training.build(out)
    trained = {}
    for name in names:
        path, corner = corners[name]
        if len(corner.code_times) != training.CELLS:
            raise DriftError(f"{name} has {len(corner.code_times)} phase cells, not {training.CELLS}")
        result = training.train(path, out, name=f"training_{name}", runner=runner)
        if not result.trained:
            raise DriftError(f"the RTL did not train at {name}: flags {result.flags}")
        trained[name] = result
        print(f"training {name}: phase {result.phase}, cell code {result.codes['ph']}, "
              f"{result.words} word clocks, {result.cpu_s:.1f} CPU s", flush=True)

    error_bits = measure.prbs7(error_count + SETTLE_BITS)
    long_bits, long_aggressors = bench.long_patterns(model.BATHTUB_BITS)

    # each corner with its own codes
    own, own_codes = {}, {}
    for name in names:
        corner = corners[name][1]
        own_codes[name] = model.from_lane(corner, trained[name].codes)
        own[name] = held(corner, own_codes[name], mission_controls(trained[name].results["codes"]),
                         error_bits, long_bits, long_aggressors)

    # the codes of A held at B
    results = {}
    for first, second in pairs:
        corner_a, corner_b = corners[first][1], corners[second][1]
        codes_a = model.from_lane(corner_a, trained[first].codes)
        codes = model.drifted(corner_a, corner_b, codes_a)
        drifted = held(corner_b, codes, mission_controls(trained[first].results["codes"]), error_bits,
                       long_bits, long_aggressors)
        phase_only = model.bathtub(corner_b, with_taps(codes, own_codes[second]), long_bits,
                                   long_aggressors)[2]

        # the same codes with the loop on
        track = tracking(runner, out, corners, trained, first, second)
        cell = training.cell_code(track["codes_after"]["phase"], len(corner_a.code_times))
        follow = tracked(corner_a, corner_b, codes_a, cell)
        rtl_codes = dict(trained[first].results["codes"], phase=track["codes_after"]["phase"],
                         level=track["codes_after"]["level"])
        following = held(corner_b, follow, mission_controls(rtl_codes), error_bits, long_bits, long_aggressors)

        key = f"{first}_to_{second}"
        results[key] = {"from": first, "to": second, "code": codes.phase, "drifted": drifted,
                        "own": own[second], "move": codes.sample_time - codes_a.sample_time,
                        "from_own": codes.sample_time - own[second].sample_time,
                        "phase_only": phase_only, "tracked": following, "tracked_code": cell,
                        "tracked_move": follow.sample_time - codes.sample_time,
                        "tracked_from_own": follow.sample_time - own[second].sample_time,
                        "track": track}
        report(key, results[key])

    name, margin = worst(results)
    print(f"worst pair {name}")
    figure("worst_timing_margin_ui", margin)
    figure("pairs_meeting_row", sum(r["drifted"].margin >= MARGIN_ROW for r in results.values()))
    name, margin = worst(results, "tracked")
    print(f"worst pair tracked {name}")
    figure("worst_tracked_timing_margin_ui", margin)
    figure("pairs_meeting_row_tracked", sum(r["tracked"].margin >= MARGIN_ROW for r in results.values()))
    cpu = bench.cpu_seconds() - started
    figure("drift_cpu_s", cpu)
    write_summary(out / "summary.json", trained, own, results, cpu)
    return results


def report(key, result):
    drifted, own = result["drifted"], result["own"]
    print(f"pair {key}: {result['from']}'s codes (cell code {result['code']}) held at {result['to']}",
          flush=True)
    figure(f"{key}_move_ps", 1e12 * result["move"])
    figure(f"{key}_from_own_ps", 1e12 * result["from_own"])
    figure(f"{key}_bits", drifted.bits)
    figure(f"{key}_errors", drifted.errors)
    figure(f"{key}_errors_noise", drifted.noisy_errors)
    figure(f"{key}_own_errors", own.errors)
    figure(f"{key}_own_errors_noise", own.noisy_errors)
    figure(f"{key}_timing_margin_ui", drifted.margin)
    figure(f"{key}_early_wall_ui", drifted.walls[0])
    figure(f"{key}_late_wall_ui", drifted.walls[1])
    figure(f"{key}_own_timing_margin_ui", own.margin)
    figure(f"{key}_own_taps_timing_margin_ui", result["phase_only"])
    figure(f"{key}_margin_mv", 1e3 * drifted.centre)
    figure(f"{key}_own_margin_mv", 1e3 * own.centre)
    figure(f"{key}_eye_mv", 1e3 * drifted.eye)
    figure(f"{key}_own_eye_mv", 1e3 * own.eye)
    figure(f"{key}_meets_row", int(drifted.margin >= MARGIN_ROW))

    following, track = result["tracked"], result["track"]
    print(f"pair {key} tracked: phase {track['codes_before']['phase']} to {track['codes_after']['phase']} "
          f"(cell code {result['tracked_code']}) after {track['ramp_words']} words of drift and "
          f"{track['hold_words']} held", flush=True)
    figure(f"{key}_tracking_wrong_decisions", track["wrong_decisions"])
    figure(f"{key}_tracking_moves", track["track_after"] & training.TRACK_MOVES)
    figure(f"{key}_tracking_at_end", int(bool(track["track_after"] & training.TRACK_AT_END)))
    figure(f"{key}_tracked_code", result["tracked_code"])
    figure(f"{key}_tracked_move_ps", 1e12 * result["tracked_move"])
    figure(f"{key}_tracked_from_own_ps", 1e12 * result["tracked_from_own"])
    figure(f"{key}_tracked_errors", following.errors)
    figure(f"{key}_tracked_errors_noise", following.noisy_errors)
    figure(f"{key}_tracked_timing_margin_ui", following.margin)
    figure(f"{key}_tracked_early_wall_ui", following.walls[0])
    figure(f"{key}_tracked_late_wall_ui", following.walls[1])
    figure(f"{key}_tracked_margin_mv", 1e3 * following.centre)
    figure(f"{key}_tracked_eye_mv", 1e3 * following.eye)
    figure(f"{key}_tracked_meets_row", int(following.margin >= MARGIN_ROW))


def write_summary(path, trained, own, results, cpu):
    def held_dict(figures):
        return {"sample_time_ps": 1e12 * figures.sample_time, "errors": figures.errors,
                "errors_noise": figures.noisy_errors, "bits": figures.bits, "eye_mv": 1e3 * figures.eye,
                "timing_margin_ui": figures.margin, "walls_ui": list(figures.walls),
                "margin_mv": 1e3 * figures.centre,
                "bathtub": {"offsets_ui": figures.offsets,
                            "margins_mv": [1e3 * m for m in figures.margins]}}

    summary = {"trainings": {name: {"codes": result.codes, "rtl_codes": result.results["codes"],
                                    "phase": result.phase, "words": result.words, "cpu_s": result.cpu_s}
                             for name, result in trained.items()},
               "own": {name: held_dict(figures) for name, figures in own.items()},
               "pairs": {key: {"from": r["from"], "to": r["to"], "cell_code": r["code"],
                               "move_ps": 1e12 * r["move"], "from_own_ps": 1e12 * r["from_own"],
                               "drifted": held_dict(r["drifted"]),
                               "own_taps_timing_margin_ui": r["phase_only"],
                               "meets_row": bool(r["drifted"].margin >= MARGIN_ROW),
                               "tracked": held_dict(r["tracked"]), "tracked_cell_code": r["tracked_code"],
                               "tracked_move_ps": 1e12 * r["tracked_move"],
                               "tracked_from_own_ps": 1e12 * r["tracked_from_own"],
                               "tracked_meets_row": bool(r["tracked"].margin >= MARGIN_ROW),
                               "tracking": {key: r["track"][key] for key in (
                                   "ramp_words", "hold_words", "codes_before", "codes_after", "phases",
                                   "levels", "wrong_decisions", "words_compared", "words_matched",
                                   "track_after", "cpu_s")}}
                         for key, r in results.items()},
               "cpu_s": cpu}
    Path(path).write_text(json.dumps(summary, indent=1) + "\n")


def parse_pair(text):
    parts = text.split(":")
    if len(parts) != 2 or not all(parts):
        raise argparse.ArgumentTypeError(f"a pair is FROM:TO, not {text!r}")
    return tuple(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Codes trained at one corner, held at another (model).")
    parser.add_argument("--out", default=str(ROOT / "build" / "runs" / "drift"))
    parser.add_argument("--corners", default=str(training.CORNER_FILES), help="folder of corner files")
    parser.add_argument("--pair", action="append", type=parse_pair, help="FROM:TO (repeatable)")
    parser.add_argument("--bits", type=int, default=ERROR_BITS, help="PRBS7 bits judged a run")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        run(args.out, tuple(args.pair or PAIRS), args.corners, args.bits)
    except (DriftError, training.TrainingError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"drift run: {time.time() - started:.0f} s of wall time", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
