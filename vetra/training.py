"""The RTL's training on the stream model through cocotb on Icarus, and the logic bench."""

import argparse
import os
import itertools
import json
import re
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vetra import corner_file, lane, model, stream

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
LOGIC = ROOT / "logic"
CORNER_FILES = LOGIC / "corners"
TOP = "tb_top"
TEST_MODULE = "test_logic"
TESTS = {"training": "training_case", "alignment": "alignment_case", "registers": "registers_case",
         "reset": "reset_case"}
TRAINING_CORNERS = ("tt", "ss_hot", "ss_cold")

# register map and sequencer steps of the logic's interface
REGISTERS = {"CTRL": 0x00, "STATUS": 0x01, "ERRORS": 0x02, "PHASE": 0x03, "PHASE_RANGE": 0x04,
             "H1": 0x05, "G1": 0x06, "G2": 0x07, "POLES": 0x08, "LEVEL": 0x09, "S2D_TRIM": 0x0A,
             "SUMMER_OFFSET_EVEN": 0x0B, "SUMMER_OFFSET_ODD": 0x0C, "SLICER_TRIM_EVEN": 0x0D,
             "SLICER_TRIM_ERROR": 0x0E, "SLICER_TRIM_ODD": 0x0F, "SLIP": 0x10, "WAKE_WAIT": 0x11,
             "TRACK": 0x12}
MASKS = {"CTRL": 0x000F, "PHASE": 0x007F, "PHASE_RANGE": 0x7F7F, "H1": 0x003F, "G1": 0x003F,
         "G2": 0x003F, "POLES": 0x00FF, "LEVEL": 0x003F, "S2D_TRIM": 0x003F,
         "SUMMER_OFFSET_EVEN": 0x003F, "SUMMER_OFFSET_ODD": 0x003F, "SLICER_TRIM_EVEN": 0x003F,
         "SLICER_TRIM_ERROR": 0x003F, "SLICER_TRIM_ODD": 0x003F, "SLIP": 0x000F, "WAKE_WAIT": 0x00FF}
STEPS = {"BIAS": 0, "SLICER_CAL": 1, "SUMMER_CAL": 2, "S2D_CAL": 3, "PHASE": 4, "ALIGN": 5, "LMS": 6,
         "PHASE2": 7, "REFINE": 8, "CHECK": 9, "TRAINED": 10, "IDLE": 11, "WAKE": 12, "MANUAL": 13,
         "FAILED": 14}
STEP_NAMES = {code: name for name, code in STEPS.items()}
BEFORE_LMS = tuple(range(STEPS["ALIGN"] + 1))
CTRL_TRAIN, CTRL_IDLE, CTRL_MISSION, CTRL_TRACK_OFF = 0x1, 0x2, 0x4, 0x8
# fields of TRACK: moves, level, at_end, captured
TRACK_MOVES, TRACK_LEVEL_SHIFT, TRACK_AT_END, TRACK_CAPTURED = 0x00FF, 8, 0x4000, 0x8000
BOUNDARY = 0xF0CA
WORD_BITS = 16

# phase code and the clock cell
PHASE_CODES = 128
CELLS = 64
PHASE_RANGE = (32, 95)
PHASE_END_MARGIN = 4

# bench limits and spans, in word clocks
TRAINING_WORDS = 131072
POST_WORDS = 1024
ALIGN_SETTLE = 4
RESET_WAIT_WORDS = 3
IDLE_ENTRY_WORDS = 64
IDLE_WORDS = 32
WAKE_LIMIT = 64
WAKE_CLEAN_WORDS = 256
WAKE_LIMIT_WORDS = 2048
ALIGNMENT_WORDS = 8192
ALIGNMENT_CHECK_WORDS = 32
ALIGNMENT_PHASE_SPAN = 1
NARROW_PHASE_SPAN = 8
WORD_LAG_SEARCH = 24
# clk_ser cycles
RESET_SETTLE_CYCLES = 2
RESET_CHECK_CYCLES = 4096
DECISION_LAGS = 16

# case limits
EYE_SHARE = 0.9
EYE_BITS = 1016
VREF_ERROR = 0.02
VREF_TRIM_TOLERANCE = 2
OFFSET_BEYOND_TRIM = 0.1
# Stage offsets of the calibration case, typed in within every trim's reach: the S2D's at the pad,
# the others at the summer output. Each walk must end within a code of the known answer.
CALIBRATION_OFFSETS = {"s2d": 8e-3, "summer_even": -9e-3, "summer_odd": 13e-3,
                       "slicer_even": 21e-3, "slicer_error": -16e-3, "slicer_odd": -27e-3}
CALIBRATION_TOLERANCE = 1
CALIBRATION_WORDS = 16384
TAIL_REACH = 1.5
TAIL_FACTORS = (1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 8.0)

# Drift while tracking: the trained corner and the corner whose clock arrival the model moves to.
# The ramp is far faster than any temperature change, so it tests the loop's slew as well.
TRACK_PAIRS = (("ss_hot", "ss_cold"), ("ss_cold", "ss_hot"))
TRACK_OFF_PAIR = ("ss_cold", "ss_hot")
TRACK_STEPS = 64
TRACK_RAMP_WORDS = 8192
TRACK_HOLD_WORDS = 4096
TRACK_TOLERANCE = 2


class TrainingError(RuntimeError):
    pass


@dataclass
class Training:
    codes: dict             # the lane's form
    phase: int              # the RTL's 7-bit code
    flags: dict
    trained: bool
    words: int              # word clocks from reset to TRAINED or FAILED
    trace: dict
    steps: list
    wake_word_clocks: int = None
    cpu_s: float = 0.0
    results: dict = field(default_factory=dict, repr=False)


# phase code and codes in the lane's form

def cell_code(phase, cells=CELLS):
    """The clock cell's code for the RTL's 7-bit phase code, clamped to the cell's range."""
    if not 0 <= phase < PHASE_CODES:
        raise TrainingError(f"phase code {phase} outside 0..{PHASE_CODES - 1}")
    return min(max(phase - (PHASE_CODES - cells) // 2, 0), cells - 1)


def phase_inside(phase, cells=CELLS, margin=PHASE_END_MARGIN):
    low = (PHASE_CODES - cells) // 2
    return low + margin <= phase <= low + cells - 1 - margin


def lane_codes(codes, level_magnitude, cells=CELLS):
    """The RTL's output codes in the lane's form; xl is the +dLev code."""
    return {"ph": cell_code(codes["phase"], cells), "eh": codes["h1"], "oh": codes["h1"],
            "ea": codes["g1"], "oa": codes["g1"], "eb": codes["g2"], "ob": codes["g2"],
            "fc": codes["fast_pole"], "sc": codes["slow_pole"], "xl": level_magnitude,
            "st": codes["s2d_trim"], "eo": codes["summer_offset_even"],
            "oo": codes["summer_offset_odd"], "et": codes["slicer_trim_even"],
            "xt": codes["slicer_trim_error"], "ot": codes["slicer_trim_odd"]}


def preset_codes(cells=CELLS, presets=None):
    """The codes that the RTL holds from reset, in the lane's form."""
    presets = presets or package_presets()
    codes = {"phase": 64, "h1": presets["H1"], "g1": presets["G1"], "g2": presets["G2"],
             "fast_pole": presets["FAST_POLE"], "slow_pole": presets["SLOW_POLE"], "s2d_trim": 0,
             "summer_offset_even": 0, "summer_offset_odd": 0, "slicer_trim_even": 0,
             "slicer_trim_error": 0, "slicer_trim_odd": 0}
    return lane_codes(codes, presets["LEVEL"], cells)


# words, alignment and wake from the bench's records

def wake_count(errors, clean=WAKE_CLEAN_WORDS):
    """Word clocks from the write of CTRL.idle = 0 to the end of the last word that was not
    clean. errors[k] is 1 when the word at the k+1-th word clock after the write had a checker
    error or was not valid."""
    errors = [int(e) for e in errors]
    if any(e not in (0, 1) for e in errors):
        raise TrainingError("a checker flag is not 0 or 1")
    flagged = [k for k, e in enumerate(errors) if e]
    count = flagged[-1] + 1 if flagged else 0
    if len(errors) - count < clean:
        raise TrainingError(f"only {len(errors) - count} clean word clocks after the last error, "
                            f"not {clean}")
    return count


def boundary_phase(bits, word=BOUNDARY):
    """Bit phase (0..15) at which the 16-bit windows of `bits` equal `word`, and how many do;
    (None, 0) when fewer than three whole windows match at any phase."""
    bits = np.asarray(bits, dtype=np.int64)
    best = (None, 0)
    for phase in range(WORD_BITS):
        values = words_at(bits, phase)
        count = int(np.count_nonzero(values == word))
        if count > best[1]:
            best = (phase, count)
    return best if best[1] >= 3 else (None, 0)


def words_at(bits, phase):
    """16-bit words, LSB first, taken from bit `phase` on."""
    bits = np.asarray(bits, dtype=np.int64)[phase:]
    count = bits.size // WORD_BITS
    return bits[:count * WORD_BITS].reshape(count, WORD_BITS) @ (1 << np.arange(WORD_BITS))


def word_lag(word, tx_words, clock, search=WORD_LAG_SEARCH):
    """Lag in words from the TX word to the RX word seen at word clock `clock`, when exactly one
    recent TX word matches."""
    found = [lag for lag in range(-2, search) if 0 <= clock - lag < len(tx_words)
             and tx_words[clock - lag] == word]
    return found[0] if len(found) == 1 else None


def tx_word_index(clock, lag):
    return clock - lag


def step_span(steps, step, after=0):
    """First and last word clock of the first stay in `step` at or after word clock `after`,
    from the record of (word clock, step) changes."""
    for k, (word, code) in enumerate(steps):
        if code == step and word >= after:
            end = steps[k + 1][0] - 1 if k + 1 < len(steps) else None
            return word, end
    return None


def held_states():
    """Static level, held decision and the signs of the two RC states at idle."""
    return list(itertools.product((0, 1), (-1, 1), (-1, 1), (-1, 1)))


def register_writes():
    """Writes with training stopped and the value each must read back."""
    checks = []
    level = None
    for name, address in REGISTERS.items():
        if name == "STATUS":
            continue
        if name == "CTRL":
            # train stays 0, so the writes never restart training
            writes = [(value, value & MASKS["CTRL"]) for value in (0x0002, 0x0004, 0xFFFE, 0x0000)]
        elif name == "ERRORS":
            writes = [(0xFFFF, 0), (0x5555, 0)]
        elif name == "TRACK":
            # a write clears the count, and without a reference the level field follows LEVEL
            writes = [(value, level << TRACK_LEVEL_SHIFT) for value in (0xFFFF, 0x5555)]
        else:
            mask = MASKS[name]
            writes = [(value, value & mask) for value in (0xFFFF, 0x0000, 0x5555, 0xAAAA)]
        if name == "LEVEL":
            level = writes[-1][1]
        checks.append((name, address, writes))
    return checks


# presets of the RTL package

PRESET_NAMES = ("H1", "G1", "G2", "FAST_POLE", "SLOW_POLE", "LEVEL", "WAKE_WAIT")
LOCALPARAM = re.compile(r"localparam\s+(?:[\w:\[\]\s-]*?\s)?(\w+)\s*=\s*(\d+'[hdb][0-9a-fA-F_]+|\d+)\s*;")


def sv_number(text):
    text = text.replace("_", "")
    if "'" in text:
        base = {"h": 16, "d": 10, "b": 2}[text.split("'")[1][0].lower()]
        return int(text.split("'")[1][1:], base)
    return int(text)


def package_presets(path=None):
    """The reset values of the code registers and WAKE_WAIT from the localparams of vetra_pkg."""
    path = Path(path or RTL / "vetra_pkg.sv")
    if not path.is_file():
        raise TrainingError(f"no RTL package {path}")
    values = {name: sv_number(value) for name, value in LOCALPARAM.findall(path.read_text())}
    missing = [name for name in PRESET_NAMES if f"PRESET_{name}" not in values]
    if missing:
        raise TrainingError(f"the RTL package has no preset for {', '.join(missing)}")
    return {name: values[f"PRESET_{name}"] for name in PRESET_NAMES}


def reset_values(presets):
    values = {name: 0 for name in REGISTERS}
    values.update({"CTRL": CTRL_TRAIN, "PHASE": 64, "PHASE_RANGE": 0x7F00, "H1": presets["H1"],
                   "G1": presets["G1"], "G2": presets["G2"],
                   "POLES": presets["SLOW_POLE"] << 4 | presets["FAST_POLE"],
                   "LEVEL": presets["LEVEL"], "WAKE_WAIT": presets["WAKE_WAIT"],
                   "TRACK": presets["LEVEL"] << TRACK_LEVEL_SHIFT})
    return values


# the results file

def _int(value, where, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TrainingError(f"{where} is {value!r}, not an integer")
    if (low is not None and value < low) or (high is not None and value > high):
        raise TrainingError(f"{where} is {value}, outside {low}..{high}")
    return value


CODE_RANGES = {name: (low, high) for name, low, high in stream.CONTROL_RANGES}
FLAG_NAMES = ("trained", "cal_timeout", "lms_timeout", "phase_timeout", "align_timeout", "check_timeout")
TRACE_NAMES = ("word_clock", "step", "phase", "h1", "g1", "g2", "level", "s2d_trim", "prbs_error")
REQUIRED = {"training": ("word_clocks", "training_words", "bench_timeout", "codes", "flags", "trace",
                         "steps", "slip", "level_register"),
            "alignment": ("word_clocks", "starts"),
            "registers": ("word_clocks", "reset_reads", "reset_expected", "writes", "manual_step"),
            "reset": ("word_clocks", "unknown_outputs", "checked_cycles", "checked_bits",
                      "settle_cycles")}


def check_codes(codes, where):
    if not isinstance(codes, dict):
        raise TrainingError(f"{where} is not a table of codes")
    for name in ("phase", "h1", "g1", "g2", "fast_pole", "slow_pole", "level", "s2d_trim",
                 "summer_offset_even", "summer_offset_odd", "slicer_trim_even", "slicer_trim_error",
                 "slicer_trim_odd"):
        if name not in codes:
            raise TrainingError(f"{where} lacks {name}")
        _int(codes[name], f"{where}.{name}", *CODE_RANGES[name])


def check_trace(trace):
    if not isinstance(trace, dict):
        raise TrainingError("the trace is not a table of columns")
    length = None
    for name in TRACE_NAMES:
        column = trace.get(name)
        if not isinstance(column, list):
            raise TrainingError(f"the trace lacks its {name} column")
        if length is None:
            length = len(column)
        elif len(column) != length:
            raise TrainingError(f"the trace's {name} column has {len(column)} words, not {length}")
        for value in column:
            _int(value, f"trace.{name}")


TRACK_KEYS = ("mode", "off", "ramp_words", "hold_words", "cell", "drift_s", "codes_before", "codes_after",
              "phases", "levels", "wrong_decisions", "first_wrong_word", "words_compared", "words_matched",
              "track_before", "track_after", "registers_after", "word_clocks", "cpu_s")


def check_track(track):
    if not isinstance(track, dict):
        raise TrainingError("the drift run is not a table")
    missing = [key for key in TRACK_KEYS if key not in track]
    if missing:
        raise TrainingError(f"the drift run lacks {', '.join(missing)}")
    check_codes(track["codes_before"], "track.codes_before")
    check_codes(track["codes_after"], "track.codes_after")
    for key in ("ramp_words", "hold_words", "wrong_decisions", "words_compared", "words_matched",
                "word_clocks"):
        _int(track[key], f"track.{key}", 0)
    for key in ("track_before", "track_after"):
        _int(track[key], f"track.{key}", 0, 0xFFFF)
    if track["first_wrong_word"] is not None:
        _int(track["first_wrong_word"], "track.first_wrong_word", 0)
    if track["words_matched"] > track["words_compared"]:
        raise TrainingError("the drift run matched more words than it compared")
    for key in ("phases", "levels"):
        if not isinstance(track[key], list) or len(track[key]) != track["ramp_words"] + track["hold_words"]:
            raise TrainingError(f"the drift run's {key} do not cover its words")
        for value in track[key]:
            _int(value, f"track.{key}")
    for key in ("drift_s", "cpu_s"):
        if isinstance(track[key], bool) or not isinstance(track[key], (int, float)) or not np.isfinite(track[key]):
            raise TrainingError(f"track.{key} is {track[key]!r}, not a number")


def read_results(path, case):
    """The JSON that a cocotb case wrote, checked for its keys and values."""
    path = Path(path)
    if not path.is_file():
        raise TrainingError(f"no results file {path}")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TrainingError(f"results file {path} is not JSON: {error}") from error
    if not isinstance(results, dict):
        raise TrainingError(f"results file {path} holds no table")
    if "error" in results:
        raise TrainingError(f"the {case} case stopped: {results['error']}")
    if case not in REQUIRED:
        raise TrainingError(f"no case {case}")
    for key in REQUIRED[case]:
        if key not in results:
            raise TrainingError(f"results file {path} lacks {key}")
    _int(results["word_clocks"], "word_clocks", 0)
    if case == "training":
        _int(results["training_words"], "training_words", 0)
        if not isinstance(results["bench_timeout"], bool):
            raise TrainingError(f"bench_timeout is {results['bench_timeout']!r}")
        check_codes(results["codes"], "codes")
        if not isinstance(results["flags"], dict):
            raise TrainingError("flags is not a table")
        for name in FLAG_NAMES:
            if name not in results["flags"]:
                raise TrainingError(f"flags lack {name}")
            _int(results["flags"][name], f"flags.{name}", 0, 1)
        check_trace(results["trace"])
        _int(results["slip"], "slip", 0, 15)
        _int(results["level_register"], "level_register", 0, 0xFFFF)
        if results.get("track") is not None:
            check_track(results["track"])
    elif case == "reset":
        for key in ("unknown_outputs", "checked_cycles", "checked_bits", "settle_cycles"):
            _int(results[key], key, 0)
    return results


# build and run

def sources():
    package = RTL / "vetra_pkg.sv"
    if not package.is_file():
        raise TrainingError(f"no RTL package {package}")
    others = sorted(path for path in RTL.glob("*.sv") if path != package)
    return [package, *others, LOGIC / "tb_top.sv"]


def build(run_dir):
    """The Icarus simulation of tb_top, built in the run folder's own build folder."""
    from cocotb_tools.runner import get_runner

    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=run_dir / "sim_build", always=True,
                     clean=True, build_args=["-g2012"], timescale=("1ns", "1ps"),
                     log_file=run_dir / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise TrainingError(f"the Icarus build failed ({error}), see {run_dir / 'build.log'}") from error
    return runner


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_case(runner, run_dir, case, options, name):
    """One cocotb case in its own Icarus run; its results file, read and checked."""
    from cocotb_tools.check_results import get_results

    run_dir = Path(run_dir).resolve()
    results_path = run_dir / f"{name}.json"
    options_path = run_dir / f"{name}.options.json"
    log_path = run_dir / f"{name}.log"
    xml_path = run_dir / f"{name}.xml"
    results_path.unlink(missing_ok=True)
    options_path.write_text(json.dumps(dict(options, results=str(results_path)), indent=1) + "\n")
    # the runner hands the simulator's Python this process's sys.path
    for folder in (str(LOGIC), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, testcase=TESTS[case],
                    build_dir=run_dir / "sim_build", test_dir=run_dir, results_xml=str(xml_path),
                    extra_env={"VETRA_OPTIONS": str(options_path)}, log_file=log_path, seed=1)
        failure = None
    except (RuntimeError, SystemExit) as error:
        failure = f"the simulator ended with {error}"
    # a case that stopped on an error says why in its results file
    if results_path.is_file() or failure is None:
        results = read_results(results_path, case)
    if failure:
        raise TrainingError(f"{name}: {failure}, see {log_path}")
    try:
        tests, failed = get_results(xml_path)
    except RuntimeError as error:
        raise TrainingError(f"{name}: {error}") from error
    if tests != 1 or failed:
        raise TrainingError(f"{name}: {tests} cocotb tests ran, {failed} failed, see {log_path}")
    return results


# training

def train(corner_path, run_dir, seed=1, offsets=None, wake=False, start=0, phase_range=PHASE_RANGE,
          noise=True, tail_factor=None, limit_words=TRAINING_WORDS, name="training",
          runner=None, track=None, stop_steps=("TRAINED", "FAILED")):
    """The RTL trained on the model at one corner file, until it reaches one of `stop_steps`.
    Returns a Training; a run that ends in a time-out flag returns with trained False, and a crash
    or a bench time-out raises."""
    corner = corner_file.read(corner_path)
    if wake and not (np.isfinite(corner.wake_s) and corner.wake_s >= 0):
        raise TrainingError(f"corner file {corner_path} has no bias wake time, which the model needs "
                            "when the tails come on after idle")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    started = children_cpu_seconds()
    runner = runner or build(run_dir)
    options = {"corner": str(Path(corner_path).resolve()), "seed": seed, "noise": noise,
               "offsets": {} if offsets is None else vars(offsets), "start": start,
               "phase_range": list(phase_range), "tail_factor": tail_factor,
               "limit_words": limit_words, "wake": wake, "post_words": POST_WORDS, "track": track,
               "stop_steps": [STEPS[step] for step in stop_steps]}
    results = run_case(runner, run_dir, "training", options, name)
    cpu = children_cpu_seconds() - started
    if results["bench_timeout"]:
        raise TrainingError(f"{name}: not in {' or '.join(stop_steps)} within {limit_words} word clocks")
    codes = results["codes"]
    level = results["level_register"] & MASKS["LEVEL"]
    training = Training(codes=lane_codes(codes, level, len(corner.code_times)), phase=codes["phase"],
                        flags=dict(results["flags"]), trained=bool(results["flags"]["trained"]),
                        words=results["training_words"], trace=results["trace"],
                        steps=[tuple(s) for s in results["steps"]], cpu_s=cpu, results=results)
    if wake and training.trained:
        training.wake_word_clocks = worst_wake(results)[0]
    return training


def calibration_answer(offsets, pad_gain):
    """The codes that null each stage in the sequencer's order, each walk ending at the code nearest
    half ones: the slicers with the summers off, the summers on their trimmed data slicers with the
    S2D off, and the S2D on the even path in cal, where vref does not reach it."""
    o = offsets
    slicer = {path: round(-getattr(o, f"slicer_{path}") / stream.SLICER_STEP) for path in ("even", "error", "odd")}
    summer = {side: round(-(getattr(o, f"summer_{side}") + getattr(o, f"slicer_{side}")
                            + slicer[side] * stream.SLICER_STEP) / stream.SUMMER_STEP) for side in ("even", "odd")}
    even = o.summer_even + summer["even"] * stream.SUMMER_STEP + o.slicer_even + slicer["even"] * stream.SLICER_STEP
    s2d = round(-(pad_gain * o.s2d + even) / (pad_gain * stream.S2D_STEP))
    return {"slicer_trim_even": slicer["even"], "slicer_trim_error": slicer["error"],
            "slicer_trim_odd": slicer["odd"], "summer_offset_even": summer["even"],
            "summer_offset_odd": summer["odd"], "s2d_trim": s2d}


def residuals(offsets, codes, pad_gain):
    """The offset that each slicer's decision sees in mission with the logic's codes, in volts at
    the summer output; positive needs a negative input to decide 1."""
    o = offsets
    front = pad_gain * (o.s2d + o.vref + codes["s2d_trim"] * stream.S2D_STEP)
    even = front + o.summer_even + codes["summer_offset_even"] * stream.SUMMER_STEP
    odd = front + o.summer_odd + codes["summer_offset_odd"] * stream.SUMMER_STEP
    return {"even": even + o.slicer_even + codes["slicer_trim_even"] * stream.SLICER_STEP,
            "error": even + o.slicer_error + codes["slicer_trim_error"] * stream.SLICER_STEP,
            "odd": odd + o.slicer_odd + codes["slicer_trim_odd"] * stream.SLICER_STEP}


def worst_wake(results):
    """The longest wake of a run's idle and wake cycles, with its held state."""
    cycles = results.get("wake", {}).get("cycles")
    if not cycles or len(cycles) != len(held_states()):
        raise TrainingError(f"{len(cycles or [])} idle and wake cycles ran, not {len(held_states())}")
    worst = None
    for cycle in cycles:
        if "error" in cycle or cycle.get("wake_words") is None:
            raise TrainingError(f"a wake failed: {cycle.get('error', 'no count')}")
        count = _int(cycle["wake_words"], "wake_words", 0)
        if worst is None or count > worst[0]:
            worst = (count, cycle)
    return worst


# least-squares codes, eyes and the tail

def eyes(corner, codes, least):
    """Noise-free model eyes with the trained codes (lane form) and with the least-squares codes."""
    bits, *aggressors = lane.patterns(EYE_BITS)
    trained = model.from_lane(corner, codes)
    height = model.eye_height(model.simulate(corner, trained, bits, aggressors)[0][0], bits)
    reference = model.eye_height(model.simulate(corner, least, bits, aggressors)[0][0], bits)
    return height, reference


def slow_gain_needed(corner, fast_pole, slow_pole, factor, sample_time):
    """Unclipped least-squares slow gain (codes) at the preset poles for the tail stretched by
    factor, at a given sampling time."""
    stretched = stream.stretched_tail(corner, factor)
    post = model.cursors(stretched, sample_time)[model.PRE + 1:]
    fast = model.tap_cursors(corner.fast, fast_pole, model.UI)
    slow = model.tap_cursors(corner.slow, slow_pole, model.UI)
    matrix = np.array([np.eye(post.size)[0], fast, slow]).T
    gains = np.linalg.lstsq(matrix, post, rcond=None)[0]
    return float(gains[2])


def tail_factor(corner, fast_pole, slow_pole, sample_time=None):
    """The smallest listed factor whose tail needs TAIL_REACH times the slow gain's range, at the
    corner's least-squares sampling time unless one is given."""
    if sample_time is None:
        sample_time = model.choose(corner).sample_time
    for factor in TAIL_FACTORS:
        needed = slow_gain_needed(corner, fast_pole, slow_pole, factor, sample_time)
        if needed >= TAIL_REACH * (model.CODES - 1):
            return factor, needed
    raise TrainingError(f"no tail factor up to {TAIL_FACTORS[-1]} needs more than "
                        f"{TAIL_REACH} x {model.CODES - 1} slow gain codes")


# the logic bench

@dataclass
class Verdict:
    name: str
    passed: bool
    figure: str
    words: int = 0
    cpu_s: float = 0.0

    def line(self):
        return (f"case {self.name}: {'PASS' if self.passed else 'MISS'}, {self.figure}; "
                f"{self.words} word clocks, {self.cpu_s:.1f} CPU s")


def corner_path(name):
    path = CORNER_FILES / f"{name}.json"
    if not path.is_file():
        raise TrainingError(f"no corner file {path}")
    return path


def training_verdict(corner, least, result):
    results = result.results
    if not result.trained:
        raised = [flag for flag, value in result.flags.items() if value]
        return False, (f"not trained after {result.words} word clocks, flags {raised or 'none'}, "
                       f"ended in {STEP_NAMES.get(result.trace['step'][-1])}")
    height, reference = eyes(corner, result.codes, least)
    if not reference > 0:
        return False, f"the least-squares codes leave the model's eye closed ({1e3 * reference:.1f} mV)"
    cells = len(corner.code_times)
    low = (PHASE_CODES - cells) // 2
    inside = phase_inside(result.phase, cells)
    post_errors = results["post_checker_error_words"]
    decision_errors = results["post_decision_errors"]
    compared, matched = results["post_words_compared"], results["post_words_matched"]
    missed = [text for text, bad in (
        (f"phase within {PHASE_END_MARGIN} codes of an end", not inside),
        (f"eye below {100 * EYE_SHARE:.0f} % of least squares", height < EYE_SHARE * reference),
        ("errors after training", post_errors or decision_errors),
        ("words unlike the TX's", compared < POST_WORDS // 2 or matched != compared)) if bad]
    codes = result.codes
    figure = (f"trained after {result.words} word clocks, phase {result.phase} "
              f"({'inside' if inside else 'outside'} {low + PHASE_END_MARGIN}..{low + cells - 1 - PHASE_END_MARGIN}), "
              f"h1 {codes['eh']} g1 {codes['ea']} g2 {codes['eb']} dLev {codes['xl']} s2d {codes['st']}, "
              f"eye {1e3 * height:.1f} mV against {1e3 * reference:.1f} mV least squares "
              f"({100 * height / reference:.1f} %, phase {least.phase + low} h1 {least.h1} "
              f"g1 {least.fast_gain} g2 {least.slow_gain}), "
              f"{post_errors} checker-error words and {decision_errors} wrong decisions in "
              f"{results['post_words']} words after, {matched} of {compared} words equal to the TX's"
              + (f"; missed: {', '.join(missed)}" if missed else ""))
    return not missed, figure


def tracked_phase(start, phase, drift, cells=CELLS):
    """The phase code whose edge, after the clock arrival moved by drift, lies nearest the edge of
    `phase` before it, within the cell's codes."""
    times = np.asarray(start.code_times, dtype=float)
    low = (PHASE_CODES - cells) // 2
    want = times[cell_code(phase, cells)]
    return low + int(np.argmin(np.abs(times + drift - want)))


def codes_moved(before, after):
    """Codes that moved: any change of a code that mission holds, or a tracked code (phase and
    the error slicer's level) beyond TRACK_TOLERANCE."""
    moved = [name for name in FROZEN if after[name] != before[name]]
    return moved + [name for name in TRACKED if abs(after[name] - before[name]) > TRACK_TOLERANCE]


TRACKED = ("phase", "level")
FROZEN = ("h1", "g1", "g2", "fast_pole", "slow_pole", "s2d_trim", "summer_offset_even", "summer_offset_odd",
          "slicer_trim_even", "slicer_trim_error", "slicer_trim_odd")


def drift_summary(track):
    before, after = track["codes_before"]["phase"], track["codes_after"]["phase"]
    moves = track["track_after"] & TRACK_MOVES
    text = (f"{'tracking off' if track['off'] else 'tracking on'}, clock arrival moved "
            f"{1e12 * track['drift_s']:+.1f} ps over {track['ramp_words']} words in {TRACK_STEPS} steps and "
            f"held {track['hold_words']} words, random mission words; phase {before} to {after}, "
            f"{moves} moves, level {track['levels'][0] if track['levels'] else '?'} to "
            f"{track['codes_after']['level']}, {track['wrong_decisions']} wrong decisions"
            + (f" (first in word {track['first_wrong_word']} of the run)" if track["first_wrong_word"] is not None else "")
            + f", {track['words_matched']} of {track['words_compared']} words equal to the TX's")
    return before, after, moves, text


def tracking_verdict(start, end, result, track):
    before, after, moves, text = drift_summary(track)
    expected = tracked_phase(start, before, track["drift_s"], len(start.code_times))
    frozen = [name for name in FROZEN if track["codes_after"][name] != track["codes_before"][name]]
    level_register = track["registers_after"]["LEVEL"] != result.results["level_register"] & MASKS["LEVEL"]
    words = track["ramp_words"] + track["hold_words"]
    missed = [message for message, bad in (
        ("wrong decisions", track["wrong_decisions"]),
        ("words unlike the TX's", track["words_compared"] < words // 2
         or track["words_matched"] != track["words_compared"]),
        (f"phase not within {TRACK_TOLERANCE} of {expected}", abs(after - expected) > TRACK_TOLERANCE),
        (f"LMS codes moved ({', '.join(frozen)})", frozen),
        ("LEVEL register moved", level_register),
        ("no reference", not track["track_after"] & TRACK_CAPTURED),
        ("fewer moves counted than made", moves < abs(after - before))) if bad]
    figure = (f"{text}; expected phase {expected} from the cell's own steps, LMS codes and LEVEL "
              f"{'held' if not frozen and not level_register else 'moved'}"
              + (f"; missed: {', '.join(missed)}" if missed else ""))
    return not missed, figure


def tracking_off_verdict(start, end, track):
    """With tracking off the phase must stay, and the drift must cost decisions: both are what
    the case expects, and the design is not made to fail for it."""
    before, after, moves, text = drift_summary(track)
    errors = track["wrong_decisions"] > 0 or track["words_matched"] < track["words_compared"]
    missed = [message for message, bad in (
        ("no errors", not errors), ("phase moved", after != before), ("moves counted", moves)) if bad]
    figure = (f"{text}; expected: errors, phase held, no moves"
              + (f"; missed: {', '.join(missed)}" if missed else ""))
    return not missed, figure


def trim_after_step(trace, step, name):
    """A code's value at the last word clock of a step."""
    values = [value for code, value in zip(trace["step"], trace[name]) if code == step]
    if not values:
        raise TrainingError(f"the trace never shows step {STEP_NAMES[step]}")
    return values[-1]


class LogicBench:
    def __init__(self, run_dir):
        self.run_dir = Path(run_dir).resolve()
        self.runner = None
        self.verdicts = []
        self.figures = {}
        self.trainings = {}
        self.corners = {}

    def case(self, name, body):
        cpu_started = children_cpu_seconds() + own_cpu_seconds()
        words = 0
        try:
            passed, figure, words = body()
        except Exception as error:
            passed, figure = False, f"crashed: {type(error).__name__}: {error}"
        verdict = Verdict(name, passed, figure, words,
                          children_cpu_seconds() + own_cpu_seconds() - cpu_started)
        self.verdicts.append(verdict)
        print(verdict.line(), flush=True)
        return verdict

    def corner(self, name):
        """A corner file's path, its Corner and its least-squares codes, each found once."""
        if name not in self.corners:
            path = corner_path(name)
            corner = corner_file.read(path)
            self.corners[name] = (path, corner, model.choose(corner))
        return self.corners[name]

    def phase_range(self, name, span):
        """PHASE_RANGE around the least-squares phase of a corner, which shortens both searches."""
        _, corner, least = self.corner(name)
        centre = least.phase + (PHASE_CODES - len(corner.code_times)) // 2
        return (max(centre - span, 0), min(centre + span, PHASE_CODES - 1))

    def ensure_runner(self):
        if self.runner is None:
            self.runner = build(self.run_dir)
        return self.runner

    def training(self, corner_name, wake=False, track=None):
        path, corner, least = self.corner(corner_name)
        result = train(path, self.run_dir, wake=wake, name=f"training_{corner_name}",
                       runner=self.ensure_runner(), track=track)
        self.trainings[corner_name] = result
        passed, figure = training_verdict(corner, least, result)
        wake_words = result.results.get("wake", {}).get("word_clocks", 0)
        track_words = result.results.get("track", {}).get("word_clocks", 0)
        return passed, figure, result.results["word_clocks"] - wake_words - track_words

    def track_plan(self, end, off=False):
        return {"to_corner": str(self.corner(end)[0]), "mode": "offset", "off": off,
                "ramp_words": TRACK_RAMP_WORDS, "hold_words": TRACK_HOLD_WORDS}

    def tracking(self, start, end):
        result = self.trainings.get(start)
        if result is None or not result.trained or "track" not in result.results:
            return False, f"no trained {start} run with its drift", 0
        track = result.results["track"]
        passed, figure = tracking_verdict(self.corner(start)[1], self.corner(end)[1], result, track)
        return passed, (f"{figure}; run within training_{start}, whose CPU time includes the move's "
                        f"{track['cpu_s']:.1f} CPU s"), track["word_clocks"]

    def tracking_off(self):
        start, end = TRACK_OFF_PAIR
        path = self.corner(start)[0]
        result = train(path, self.run_dir, name="tracking_off", runner=self.ensure_runner(),
                       track=self.track_plan(end, off=True))
        if not result.trained or "track" not in result.results:
            return False, f"not trained at {start}, flags {result.flags}", result.results["word_clocks"]
        passed, figure = tracking_off_verdict(self.corner(start)[1], self.corner(end)[1], result.results["track"])
        return passed, figure, result.results["word_clocks"]

    def tail(self):
        path, corner, least = self.corner("tt")
        presets = package_presets()
        factor, needed = tail_factor(corner, presets["FAST_POLE"], presets["SLOW_POLE"], least.sample_time)
        phase_range = self.phase_range("tt", NARROW_PHASE_SPAN)
        result = train(path, self.run_dir, tail_factor=factor, phase_range=phase_range, name="tail",
                       runner=self.ensure_runner())
        flagged = bool(result.flags["lms_timeout"])
        self.figures["lms_timeout_flagged"] = int(flagged)
        others = [flag for flag, value in result.flags.items() if value and flag != "lms_timeout"]
        figure = (f"tail x{factor} (least squares asks g2 {needed:.0f}), PHASE_RANGE "
                  f"{phase_range[0]}..{phase_range[1]}, lms_timeout "
                  f"{'flagged' if flagged else 'not flagged'}, other flags {others or 'none'}, "
                  f"g2 {result.codes['eb']}, ended in {STEP_NAMES.get(result.trace['step'][-1])}")
        return flagged and not result.trained, figure, result.results["word_clocks"]

    def offset(self):
        path = self.corner("tt")[0]
        offsets = stream.Offsets(slicer_even=OFFSET_BEYOND_TRIM)
        result = train(path, self.run_dir, offsets=offsets, name="offset", runner=self.ensure_runner())
        flagged = bool(result.flags["cal_timeout"])
        self.figures["cal_timeout_flagged"] = int(flagged)
        figure = (f"slicer_even offset {1e3 * OFFSET_BEYOND_TRIM:.0f} mV, cal_timeout "
                  f"{'flagged' if flagged else 'not flagged'}, even trim {result.codes['et']}, "
                  f"ended in {STEP_NAMES.get(result.trace['step'][-1])}")
        return flagged and not result.trained, figure, result.results["word_clocks"]

    def calibration(self):
        path, corner, _ = self.corner("tt")
        offsets = stream.Offsets(**CALIBRATION_OFFSETS)
        result = train(path, self.run_dir, offsets=offsets, name="calibration", runner=self.ensure_runner(),
                       limit_words=CALIBRATION_WORDS, stop_steps=("PHASE", "FAILED"))
        codes = result.results["codes"]
        expected = calibration_answer(offsets, corner.pad_gain)
        left = residuals(offsets, codes, corner.pad_gain)
        worst = max(left, key=lambda path: abs(left[path]))
        self.figures["calibration_residual_mv"] = 1e3 * abs(left[worst])
        wrong = [f"{name} {codes[name]} not {value}" for name, value in expected.items()
                 if abs(codes[name] - value) > CALIBRATION_TOLERANCE]
        ended = STEP_NAMES.get(result.trace["step"][-1])
        passed = not wrong and not result.flags["cal_timeout"] and ended == "PHASE"
        figure = (f"ended in {ended}, cal_timeout {'flagged' if result.flags['cal_timeout'] else 'not flagged'}, "
                  f"codes {', '.join(f'{name} {codes[name]}' for name in expected)}, "
                  f"{'each within ' + str(CALIBRATION_TOLERANCE) + ' of the known answer' if not wrong else 'missed: ' + '; '.join(wrong)}, "
                  f"worst offset left {1e3 * left[worst]:+.2f} mV on the {worst} path")
        return passed, figure, result.results["word_clocks"]

    def vref(self):
        path, corner, least = self.corner("tt")
        phase_range = self.phase_range("tt", NARROW_PHASE_SPAN)
        result = train(path, self.run_dir, offsets=stream.Offsets(vref=VREF_ERROR), phase_range=phase_range,
                       name="vref", runner=self.ensure_runner())
        calibrated = trim_after_step(result.trace, STEPS["S2D_CAL"], "s2d_trim")
        moved = result.codes["st"] - calibrated
        expected = -round(VREF_ERROR / stream.S2D_STEP)
        trained, figure = training_verdict(corner, least, result)
        passed = trained and abs(moved - expected) <= VREF_TRIM_TOLERANCE
        return passed, (f"PHASE_RANGE {phase_range[0]}..{phase_range[1]}, S2D trim {calibrated} after its "
                        f"calibration and {result.codes['st']} at the end, moved {moved:+d} against "
                        f"{expected:+d}; {figure}"), result.results["word_clocks"]

    def wake(self):
        result = self.trainings.get("tt")
        if result is None or not result.trained:
            return False, "no trained tt run to idle", 0
        wake = result.results["wake"]
        count, worst = worst_wake(result.results)
        problems = []
        for cycle in wake["cycles"]:
            state = f"level {cycle['level']} decision {cycle['decision']:+d}"
            moved = codes_moved(wake["codes_before"], cycle["codes_after"])
            if cycle["codes_in_idle"] != cycle["codes_entering"] or moved:
                problems.append(f"codes moved{' in idle' if not moved else ': ' + ', '.join(moved)} ({state})")
            if cycle["slip_after"] != wake["slip_before"]:
                problems.append(f"SLIP {wake['slip_before']} became {cycle['slip_after']} ({state})")
            if cycle["words_compared"] < WAKE_CLEAN_WORDS // 2 or cycle["words_matched"] != cycle["words_compared"]:
                problems.append(f"{cycle['words_matched']} of {cycle['words_compared']} words equal "
                                f"to the TX's ({state})")
            if cycle["step_after"] != STEPS["TRAINED"]:
                problems.append(f"step {cycle['step_after']} after wake ({state})")
        passed = count <= WAKE_LIMIT and not problems
        wrong = max(cycle["last_wrong_decision_word"] for cycle in wake["cycles"])
        figure = (f"worst wake {count} word clocks over {len(wake['cycles'])} held states "
                  f"(level {worst['level']}, decision {worst['decision']:+d}, fast "
                  f"{1e3 * worst['fast_v']:+.1f} mV, slow {1e3 * worst['slow_v']:+.1f} mV), limit {WAKE_LIMIT}, "
                  f"the model's last wrong decision in word {wrong} after the write; "
                  f"{'; '.join(problems) if problems else 'codes, SLIP and word alignment kept'} "
                  f"(the tracked phase and level within {TRACK_TOLERANCE} codes); "
                  f"run within training_tt, whose CPU time includes it")
        return passed, figure, wake["word_clocks"]

    def alignment(self):
        path = self.corner("tt")[0]
        phase_range = self.phase_range("tt", ALIGNMENT_PHASE_SPAN)
        options = {"corner": str(path), "seed": 1, "noise": True, "phase_range": list(phase_range)}
        results = run_case(self.ensure_runner(), self.run_dir, "alignment", options, "alignment")
        starts = results["starts"]
        good = [s for s in starts if "error" not in s and s["words_compared"] >= ALIGNMENT_CHECK_WORDS // 2
                and s["words_matched"] == s["words_compared"] and s["slip_after"] == s["slip"]]
        slips = [s.get("slip") for s in starts]
        passed = len(starts) == 16 and len(good) == 16
        failed = [s["start"] for s in starts if s not in good]
        figure = (f"presets with PHASE_RANGE {phase_range[0]}..{phase_range[1]}, {len(good)} of 16 start "
                  f"offsets aligned with every checked word equal to the TX's, SLIP by offset {slips}"
                  + (f", failed at offsets {failed}" if failed else ""))
        return passed, figure, results["word_clocks"]

    def registers(self):
        presets = package_presets()
        options = {"reset_values": reset_values(presets)}
        results = run_case(self.ensure_runner(), self.run_dir, "registers", options, "registers")
        wrong_reset = [f"{name} {results['reset_reads'][name]:#06x} not {value:#06x}"
                       for name, value in results["reset_expected"].items()
                       if results["reset_reads"].get(name) != value]
        wrong_write = [f"{w['register']} wrote {w['written']:#06x} read {w['read']:#06x} not {w['expected']:#06x}"
                       for w in results["writes"] if w["read"] != w["expected"]]
        passed = not wrong_reset and not wrong_write and len(results["reset_reads"]) == len(REGISTERS)
        figure = (f"{len(results['reset_reads']) - len(wrong_reset)} of {len(REGISTERS)} reset values, "
                  f"{len(results['writes']) - len(wrong_write)} of {len(results['writes'])} read-backs "
                  f"(step {results['manual_step']} after CTRL.train was cleared)"
                  + (f"; {'; '.join(wrong_reset + wrong_write)}" if wrong_reset or wrong_write else ""))
        return passed, figure, results["word_clocks"]

    def reset(self):
        options = {"corner": str(self.corner("tt")[0]), "seed": 1, "noise": True,
                   "settle_cycles": RESET_SETTLE_CYCLES, "check_cycles": RESET_CHECK_CYCLES}
        results = run_case(self.ensure_runner(), self.run_dir, "reset", options, "reset")
        unknown = results["unknown_outputs"]
        self.figures["unknown_outputs"] = unknown
        figure = (f"{unknown} unknown output bits over {results['checked_cycles']} clk_ser cycles of "
                  f"{results['checked_bits'] // results['checked_cycles']} output bits, from cycle "
                  f"{results['settle_cycles'] + 1} after the release of rst_n")
        return unknown == 0 and results["checked_bits"] > 0, figure, results["word_clocks"]

    def cases(self):
        ends = dict(TRACK_PAIRS)
        cases = [(f"training_{corner}",
                  lambda corner=corner: self.training(corner, wake=corner == "tt",
                                                      track=self.track_plan(ends[corner]) if corner in ends else None))
                 for corner in TRAINING_CORNERS]
        cases += [(f"tracking_{start}_to_{end}", lambda start=start, end=end: self.tracking(start, end))
                  for start, end in TRACK_PAIRS]
        return cases + [(f"tracking_off_{TRACK_OFF_PAIR[0]}_to_{TRACK_OFF_PAIR[1]}", self.tracking_off),
                        ("tail_beyond_reach", self.tail), ("offset_beyond_trim", self.offset),
                        ("calibration_known_offsets", self.calibration),
                        ("vref_error", self.vref), ("idle_wake", self.wake),
                        ("alignment_offsets", self.alignment), ("registers", self.registers),
                        ("reset_unknowns", self.reset)]

    def run(self, names=None):
        cases = self.cases()
        unknown = set(names or ()) - {name for name, _ in cases}
        if unknown:
            raise SystemExit(f"no case {', '.join(sorted(unknown))}")
        for name, body in cases:
            if not names or name in names:
                self.case(name, body)
        failures = sum(not v.passed for v in self.verdicts)
        print(f"cases_run = {len(self.verdicts)}")
        print(f"failures = {failures}")
        missing = []
        for name in ("unknown_outputs", "lms_timeout_flagged", "cal_timeout_flagged", "calibration_residual_mv"):
            if name in self.figures:
                print(f"{name} = {self.figures[name]}")
            else:
                missing.append(name)
        cpu = sum(v.cpu_s for v in self.verdicts)
        words = sum(v.words for v in self.verdicts)
        print(f"logic bench: {words} word clocks, {cpu:.1f} CPU s in all", flush=True)
        if missing:
            print(f"logic bench: no figure for {', '.join(missing)}, as its case did not finish",
                  file=sys.stderr)
            return 1
        return 0


def own_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


# training-trace figure

TRACE_PLOT = (("phase", "phase"), ("h1", "h1"), ("g1", "g1"), ("g2", "g2"), ("level", "dLev"),
              ("s2d_trim", "S2D trim"))


def plot_trace(results_path, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(results_path)
    if path.is_dir():
        # a run of train(), else the logic bench's training at tt
        path = next((path / name for name in ("training.json", "training_tt.json")
                     if (path / name).is_file()), path / "training.json")
    results = read_results(path, "training")
    trace = results["trace"]
    if not trace["word_clock"]:
        raise TrainingError(f"{path} holds an empty trace")
    words = np.asarray(trace["word_clock"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True,
                                         gridspec_kw={"height_ratios": [1, 2]})
    top.plot(words, trace["phase"], color="black", linewidth=0.8)
    top.set_ylabel("phase")
    for name, label in TRACE_PLOT[1:]:
        values = np.abs(trace[name]) if name == "level" else np.asarray(trace[name])
        bottom.plot(words, values, linewidth=0.8, label=label)
    bottom.set_ylabel("code")
    bottom.set_xlabel("word clocks")
    bottom.legend(loc="upper center", bbox_to_anchor=(0.5, -0.28), fontsize=7, ncol=5, frameon=False)
    steps = results["steps"]
    for axis in (top, bottom):
        for word, code in steps:
            if code in (STEPS["PHASE"], STEPS["LMS"], STEPS["PHASE2"], STEPS["REFINE"], STEPS["CHECK"]):
                axis.axvline(word, color="0.8", linewidth=0.5, zorder=0)
    top.set_title("RTL training on the model", fontsize=9)
    figure.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    plt.close(figure)
    return out


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="The RTL's training on the model, and the logic bench.")
    commands = parser.add_subparsers(dest="command", required=True)
    logic = commands.add_parser("logic", help="every case of the logic bench")
    logic.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "runs" / "logic"))
    logic.add_argument("--case", action="append", help="run only this case (repeatable)")
    one = commands.add_parser("train", help="one training at a corner file")
    one.add_argument("corner")
    one.add_argument("out")
    one.add_argument("--wake", action="store_true")
    trace = commands.add_parser("trace", help="the training-trace figure of a run")
    trace.add_argument("run")
    trace.add_argument("png")
    args = parser.parse_args(argv)

    if args.command == "logic":
        return LogicBench(args.out).run(args.case)
    if args.command == "train":
        started = time.time()
        result = train(args.corner, args.out, wake=args.wake)
        print(f"trained = {int(result.trained)}")
        print(f"word_clocks = {result.words}")
        print(f"phase = {result.phase}")
        for key, value in result.codes.items():
            print(f"code {key} {value}")
        print(f"flags {result.flags}")
        if result.wake_word_clocks is not None:
            print(f"wake_word_clocks = {result.wake_word_clocks}")
        print(f"{result.cpu_s:.1f} CPU s, {time.time() - started:.0f} s of wall time")
        return 0
    plot_trace(args.run, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
