"""Offset bench: the logic calibrates the path on mismatched transistors, and the offsets that it leaves are measured."""

import argparse
import ctypes
import ctypes.util
import json
import math
import os
import re
import resource
import sys
import time
import traceback
from dataclasses import dataclass
from pathlib import Path

import cocotb
import numpy as np

from vetra import slice_pins, spice

ROOT = spice.ROOT
DECKS = ROOT / "benches" / "offset"
TEMPLATES = ("bias", "front", "summers", "slicers", "clocked", "path")

# mismatch: one draw a transistor, seed k from numpy's default_rng(k)
SEEDS = tuple(range(1, 31))
SIGMA = 10e-3
INSTANCES = (("xbias", "bias"), ("xs2d", "rx_s2d"), ("xsume", "rx_summer"), ("xsumo", "rx_summer"),
             ("xsle", "rx_dslicer"), ("xslx", "rx_slicer"), ("xslo", "rx_dslicer"),
             ("xlae", "cml_latch"), ("xlax", "cml_latch"), ("xlao", "cml_latch"))

PATHS = ("even", "error", "odd")
SLICER_OF = {"even": "sle", "error": "slx", "odd": "slo"}
SUMMER_OF = {"even": "sume", "error": "sume", "odd": "sumo"}
SIDE_OF = {"even": "even", "error": "even", "odd": "odd"}

# code ranges the logic can set, and the bus widths
TRIM_CODES = tuple(range(-32, 32))
LEVEL_CODES = tuple(range(-63, 64))
WIDE_CODES = tuple(range(-32, 32))
WIDTHS = {"st": 6, "eo": 6, "oo": 6, "et": 6, "xt": 6, "ot": 6, "xl": 7}

# pad levels of the transmitter and the data centre that vref carries
PAD_SWING = 0.136
VREF_BELOW_VDD = 0.068

# the mission ramp at the pad, around vref, and the wider one for a path that does not flip in it
RAMP = np.arange(-100e-3, 100.1e-3, 10e-3)
WIDE_RAMP = np.arange(-400e-3, 400.1e-3, 25e-3)

# DAC measurement: an operating point is placed again when its null lands further than PLACED
PLACED = 5e-3
PLACE_TRIES = 3

# clocked runs at 6 GHz with the lane's 1 ps step, paused after each decision
PERIOD = 166.67e-12
CLOCKED_STEP = 1e-12
FIRST_STOP = 100e-12
CLOCKED_PERIODS = 40
# The slicer's output is read this long after its clock's mid-swing for the decision; the bit
# that the latch captured settles it one period later.
READ_DELAYS = (36e-12,)
BEFORE_EDGE = 2e-12
# the flip search: first step, width and most tests; the first test sits at the static flip,
# placed with a slicer's typical track output per input
SEARCH_STEP = 8e-3
SEARCH_WIDTH = 1e-3
SEARCH_TESTS = 24
TRACK_GAIN = 0.75
# a period whose only use is to leave a held bit in the slave latch sits this far from the flip
PRESET = 60e-3

# the logic's walk and the sequencer
CAL_STEPS = ("BIAS", "SLICER_CAL", "SUMMER_CAL", "S2D_CAL")
SEED_WORDS = 64 + 3 * 4096 + 64

TOP = "tb_top"
# options of an analysis tried again, and the decks' own
RETRIES = (None, "gminsteps=10", "rshunt=1e8", "rshunt=3e9")
RESTORE = "gminsteps=0 rshunt=1e9"
# cocotb sessions run side by side, each with its own ngspice
WORKERS = 2


class MeasureError(RuntimeError):
    pass


# code buses

def code_bits(code, width):
    low, high = -(1 << (width - 1)), (1 << (width - 1)) - 1
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not low <= code <= high:
        raise MeasureError(f"code {code!r} outside {low}..{high}")
    word = int(code) & ((1 << width) - 1)
    return [(word >> bit) & 1 for bit in range(width)]


def bit_sources(bus, code, vdd):
    return {f"v{bus}{bit}": vdd * value for bit, value in enumerate(code_bits(code, WIDTHS[bus]))}


# netlists

@dataclass
class Cell:
    name: str
    ports: list
    body: list
    devices: list


def joined(text):
    """Lines of a netlist with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cells_of(text):
    """The subcircuits of a cell netlist, each with its transistor lines in order."""
    cells, current = {}, None
    for line in joined(text):
        words = line.split()
        if not words:
            if current:
                current.body.append(line)
            continue
        key = words[0].lower()
        if key == ".subckt":
            if current:
                raise MeasureError(f"subcircuit {current.name} has no .ends")
            ports = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
            current = Cell(words[1].lower(), ports, [], [])
        elif key == ".ends":
            if not current:
                raise MeasureError("an .ends without its .subckt")
            cells[current.name] = current
            current = None
        elif current:
            if key[0] == "x":
                raise MeasureError(f"cell {current.name} holds a subcircuit instance ({words[0]})")
            if key[0] == "n":
                current.devices.append(len(current.body))
            current.body.append(line)
    if current:
        raise MeasureError(f"subcircuit {current.name} has no .ends")
    return cells


def draw(seed, cells, sigma=SIGMA):
    """delvtrand of every transistor, by instance: default_rng(seed) draws the instances in
    INSTANCES order and each cell's transistors in the netlist's order."""
    rng = np.random.default_rng(seed)
    draws = {}
    for instance, cell in INSTANCES:
        if cell not in cells:
            raise MeasureError(f"the netlist has no cell {cell}")
        count = len(cells[cell].devices)
        if not count:
            raise MeasureError(f"cell {cell} has no transistor")
        draws[instance] = rng.normal(0.0, sigma, count)
    return draws


def device_line(line, value):
    code = line.split("$")[0].rstrip()
    if re.search(r"\bdelvtrand\s*=", code, re.I):
        raise MeasureError(f"a cell already sets delvtrand: {code}")
    return f"{code} delvtrand={value:.6e}"


def uniquified(cell, instance, values):
    name = f"{cell.name}_{instance}"
    body = list(cell.body)
    if values is not None:
        if len(values) != len(cell.devices):
            raise MeasureError(f"{instance}: {len(values)} draws for {len(cell.devices)} transistors")
        for index, value in zip(cell.devices, values):
            body[index] = device_line(body[index], value)
    elif cell.devices:
        raise MeasureError(f"instance {instance} of {cell.name} has no draws")
    return name, "\n".join([f".subckt {name} {' '.join(cell.ports)}", *body, f".ends {name}"])


def deck(template, header, cells, draws, title):
    """A template with the header, a uniquified subcircuit for every instance of a cell, and the
    draws of each instance on its transistors. A line `*@ INSTANCE.DEVICE d g s b` places a copy
    of that transistor with its draw."""
    devices = {}
    for instance, cell in INSTANCES:
        for index, (position, value) in enumerate(zip(cells[cell].devices, draws[instance])):
            name = cells[cell].body[position].split()[0].lower()
            devices[(instance, name)] = (cells[cell].body[position], value)
    lines = joined(template)
    out, subcircuits, seen = [title], [], set()
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include" and words[1] == "header.spice":
            out.append(header)
            continue
        if words and words[0].lower() == ".include" and words[1] == "cells.spice":
            out.append("@CELLS@")
            continue
        if words and words[0] == "*@":
            instance, _, device = words[1].lower().partition(".")
            if (instance, device) not in devices or len(words) != 6:
                raise MeasureError(f"cannot place {words[1]}: {line}")
            source, value = devices[(instance, device)]
            parts = source.split("$")[0].split()
            copy = " ".join([f"{parts[0]}_{instance}", *words[2:6], *parts[5:]])
            out.append(device_line(copy, value))
            continue
        if words and words[0].lower().startswith("x") and words[-1].lower() in cells:
            instance, cell = words[0].lower(), words[-1].lower()
            if instance not in seen:
                seen.add(instance)
                name, text = uniquified(cells[cell], instance, draws.get(instance))
                subcircuits.append(text)
            else:
                raise MeasureError(f"instance {instance} appears twice in a template")
            line = " ".join(words[:-1] + [f"{cell}_{instance}"])
        out.append(line)
    text = "\n".join(out).replace("@CELLS@", "\n".join(subcircuits))
    return text.splitlines()


# ngspice's shared library

class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                        ctypes.c_void_p)
RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
FAILED = re.compile(r"\berror\b|aborted|timestep too small|simulation interrupted|"
                    r"not converge|could not be simulated", re.I)


def library_path():
    for name in ("libngspice.so.0", "libngspice.so", ctypes.util.find_library("ngspice")):
        if not name:
            continue
        try:
            ctypes.CDLL(name)
            return name
        except OSError:
            continue
    raise MeasureError("ngspice's shared library (libngspice) is not on this machine")


class Ngspice:
    """One ngspice in this process; circuits are loaded once and driven by commands."""

    def __init__(self, osdi):
        self.lib = ctypes.CDLL(library_path())
        self.lines = []
        self.exited = None
        self._callbacks = (SEND_CHAR(self._char), SEND_STAT(lambda *_: 0), EXIT(self._exit),
                           RUNNING(lambda *_: 0))
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None,
                              None, self._callbacks[3], None)
        self.command("set num_threads=1")
        self.command(f"osdi {osdi}")
        # When source stepping fails, ngspice's default fallback, a 10 us transient from zero, ran
        # over a minute before giving up on these circuits; 1 ns finds their operating points.
        self.command("optran 0 0 1 50p 1n 0")
        self.titles = []

    def _char(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = status
        return 0

    def command(self, text, check=True):
        self.lines = []
        code = self.lib.ngSpice_Command(text.encode())
        lines = list(self.lines)
        if self.exited is not None:
            raise MeasureError(f"ngspice quit (status {self.exited}) on `{text[:60]}`")
        if check:
            bad = [line for line in lines if FAILED.search(line) and "no error" not in line.lower()]
            if code or bad:
                raise MeasureError(f"ngspice `{text[:60]}`: {bad[0] if bad else f'returned {code}'}")
        return lines

    def load(self, lines, title):
        if title in self.titles:
            raise MeasureError(f"circuit {title} is loaded already")
        self.lines = []
        lines = [title] + list(lines[1:])
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        code = self.lib.ngSpice_Circ(array)
        bad = [line for line in self.lines if re.search(r"\berror\b", line, re.I)]
        if code or bad:
            raise MeasureError(f"ngspice could not load {title}: {bad[0] if bad else code}")
        self.titles.append(title)

    def use(self, title):
        listing = self.command("setcirc")
        for line in listing:
            words = line.replace("Current", "").split(None, 1)
            if len(words) == 2 and words[0].isdigit() and words[1].strip() == title:
                self.command(f"setcirc {words[0]}")
                return
        raise MeasureError(f"circuit {title} is not loaded")

    def remove(self, title):
        self.use(title)
        self.command("remcirc")
        self.titles.remove(title)

    def vector(self, name):
        pointer = self.lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise MeasureError(f"ngspice has no vector {name}")
        info = pointer.contents
        if info.v_length <= 0 or not info.v_realdata:
            raise MeasureError(f"vector {name} is empty")
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()


# one loaded circuit: operating points, one-source DC sweeps and clocked runs

@dataclass
class Circuit:
    ng: Ngspice
    title: str
    sources: dict          # every source the bench sets, with its present value
    retries: int = 0

    def _set(self, settings):
        unknown = set(settings) - set(self.sources)
        if unknown:
            raise MeasureError(f"{self.title}: no source {', '.join(sorted(unknown))}")
        self.sources.update(settings)
        self.ng.use(self.title)
        for name, value in self.sources.items():
            self.ng.command(f"alter {name} dc = {value:.9g}")

    def _read(self, expression):
        plus, _, minus = expression.partition(" - ")
        wave = self.ng.vector(plus.strip())
        if minus:
            wave = wave - self.ng.vector(minus.strip())
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"{self.title}: {expression} is not a number")
        return wave

    def _tried(self, once, what):
        """Run once() and return what it gives. Whether source stepping reaches an operating point
        depends on where the last analysis left ngspice, so a failed try is made again with gmin
        stepping, then with other shunts on every node (10 nA a volt at most), each try noted."""
        for attempt, option in enumerate(RETRIES):
            if option:
                self.ng.command(f"option {option}")
            try:
                return once()
            except MeasureError as error:
                if attempt == len(RETRIES) - 1:
                    raise
                print(f"note: {self.title}: {what} failed ({error}); trying {RETRIES[attempt + 1]}",
                      file=sys.stderr)
                self.retries += 1
            finally:
                if option:
                    self.ng.command(f"option {RESTORE}")

    def _analysis(self, command):
        self._tried(lambda: self.ng.command(command), f"`{command[:40]}`")

    def op(self, settings, vectors):
        """One operating point; each named expression is read as a number."""
        self._set(settings)
        self._analysis("op")
        out = {name: float(self._read(expression)[0]) for name, expression in vectors.items()}
        self.ng.command("destroy all", check=False)
        return out

    def dc(self, settings, source, start, stop, count, vectors):
        """A DC sweep of one source over `count` points; each expression is read as an array."""
        self._set(settings)
        step = (stop - start) / (count - 1)
        self._analysis(f"dc {source} {start:.9g} {stop + step / 4:.9g} {step:.9g}")
        out = {name: self._read(expression) for name, expression in vectors.items()}
        for name, values in out.items():
            if values.size != count:
                raise MeasureError(f"{self.title}: the sweep of {source} gave {values.size} points "
                                   f"of {count}")
        self.ng.command("destroy all", check=False)
        return out

    def clocked(self, settings, choose, vectors, clock="v(clk)", periods=CLOCKED_PERIODS):
        """A run at 6 GHz, paused after each rising clock edge has been decided. choose(k, readings)
        gets each expression's value just before edge k and at READ_DELAYS after it, and returns
        the source values for the next period, or None to end the run."""
        self._set(settings)
        def start():
            self.ng.command("destroy all", check=False)
            self.ng.command("delete all", check=False)
            self.ng.command(f"stop when time > {FIRST_STOP:.6g}", check=False)
            self._pause(f"tran 0.5p {periods * PERIOD + FIRST_STOP:.6g} 0 {CLOCKED_STEP:.6g}")

        self._tried(start, "the clocked run's start")
        half = self.ng.vector("v(vdd)")[0] / 2
        first = None
        for k in range(periods):
            t = self.ng.vector("time")
            ck = self.ng.vector(clock)
            rising = np.nonzero((ck[:-1] < half) & (ck[1:] >= half))[0]
            if rising.size != k + 1:
                raise MeasureError(f"{self.title}: {rising.size} clock edges where {k + 1} were due")
            j = rising[-1]
            edge = t[j] + (half - ck[j]) * (t[j + 1] - t[j]) / (ck[j + 1] - ck[j])
            first = edge if first is None else first
            if t[-1] < edge + READ_DELAYS[-1]:
                raise MeasureError(f"{self.title}: the run paused before edge {k} was decided")
            readings = {}
            for name, expression in vectors.items():
                wave = self._read(expression)
                readings[name] = (float(np.interp(edge - BEFORE_EDGE, t, wave)),
                                  [float(np.interp(edge + d, t, wave)) for d in READ_DELAYS])
            values = choose(k, readings)
            if values is None:
                self.ng.command("delete all", check=False)
                self.ng.command("destroy all", check=False)
                return k + 1
            unknown = set(values) - set(self.sources)
            if unknown:
                raise MeasureError(f"{self.title}: no source {', '.join(sorted(unknown))}")
            for name, value in values.items():
                self.ng.command(f"alter {name} dc = {value:.9g}")
                self.sources[name] = value
            self.ng.command("delete all", check=False)
            self.ng.command(f"stop when time > {first + (k + 1) * PERIOD + READ_DELAYS[-1] + 2e-12:.6g}",
                            check=False)
            self._pause("resume")
        raise MeasureError(f"{self.title}: no answer within {periods} clock periods")

    def _pause(self, command):
        lines = self.ng.command(command, check=False)
        bad = [line for line in lines if FAILED.search(line) and "interrupted" not in line.lower()]
        if bad or not any("pause requested" in line or "interrupted" in line for line in lines):
            raise MeasureError(f"{self.title}: `{command}` did not pause: {bad[0] if bad else lines[-1:]}")


# measurements

def interpolate_crossing(x, y, level=0.0, nearest=None):
    """x where y crosses level, by linear interpolation. Exactly one crossing is required, unless
    `nearest` is given: then the crossing nearest it is taken."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float) - level
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("a crossing needs two equal-length series of two points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a series holds a value that is not a number")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the swept values do not rise")
    signs = np.sign(y)
    changes = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    zeros = np.nonzero(signs == 0)[0]
    if changes.size + zeros.size == 0:
        raise MeasureError(f"no crossing within {x[0]:.4g} to {x[-1]:.4g}")
    if changes.size + zeros.size > 1 and nearest is None:
        raise MeasureError(f"{changes.size + zeros.size} crossings, not one")
    found = [float(x[k]) for k in zeros]
    found += [float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])) for k in changes]
    return min(found, key=lambda value: abs(value - (nearest or 0.0)))


def ramp_offset(pad, summer, track, latch, nearest=None):
    """Offset at the slicer input from a ramp of the pad against vref (pad in volts from vref):
    the summer's output where the slicer's decision flips, that is where its track output meets
    the latch's own threshold, less the summer's output with the pad at vref. Positive means that
    the path needs a positive input to decide 1."""
    pad = np.asarray(pad, dtype=float)
    flip = interpolate_crossing(pad, track, latch, nearest)
    if not pad[0] <= 0.0 <= pad[-1]:
        raise MeasureError("the ramp does not cross vref")
    return float(np.interp(flip, pad, summer) - np.interp(0.0, pad, summer))


def path_offset(ramp, wide, summer, track, latch):
    """A path's offset at the slicer input, and whether it is only a bound. A path with no flip in
    `ramp` takes the wider ramp that wide() gives; with none in that either, no input that the
    front end passes brings it to its flip, and the offset is what the wide ramp reaches there.
    The wide ramp takes the pad well past vdd, where the front end folds over, so its flip is
    the crossing nearest vref."""
    for source, nearest in ((lambda: ramp, None), (wide, 0.0)):
        sweep = source()
        try:
            return ramp_offset(sweep["pad"], sweep[summer], sweep[track], latch, nearest), False
        except MeasureError as error:
            if "no crossing" not in str(error):
                raise
    reference = float(np.interp(0.0, sweep["pad"], sweep[summer]))
    # decisions all 0 need more input than the front end gives, all 1 less
    reach = np.max(sweep[summer]) if sweep[track][-1] < latch else np.min(sweep[summer])
    return float(reach - reference), True


def measure_nulls(dacs, evaluate, together=False):
    """The null of each DAC in `dacs` (name: codes) at each of its codes. evaluate(assignment)
    takes {name: (code, input)} for one operating point shared by the DACs, inputs measured from
    each stage's rest, and returns {name: null} the same way. Codes 0 and 1 start at the rest,
    every other code where those two put its null; each is placed again at its own null while
    it lands more than PLACED away. With `together` every DAC of an operating point takes the
    same code."""
    nulls = {name: {} for name in dacs}
    queues = {name: [0, 1] + [c for c in codes if c not in (0, 1)] for name, codes in dacs.items()}
    placed = {}
    while any(queues.values()):
        if together:
            code = next(queue[0] for queue in queues.values() if queue)
            names = [name for name, queue in queues.items() if queue and queue[0] == code]
        else:
            names = [name for name, queue in queues.items() if queue]
        assignment = {}
        for name in names:
            code = queues[name][0]
            if (name, code) in placed:
                where = placed[(name, code)][1]
            elif code in (0, 1):
                where = nulls[name].get(0, 0.0)
            else:
                where = nulls[name][0] + (nulls[name][1] - nulls[name][0]) * code
            assignment[name] = (code, where)
        for name, value in evaluate(assignment).items():
            code, where = assignment[name]
            tries = placed.get((name, code), (0, None))[0]
            if abs(value - where) > PLACED and tries < PLACE_TRIES:
                placed[(name, code)] = (tries + 1, value)
                continue
            nulls[name][code] = value
            queues[name].pop(0)
    return nulls


def dac_steps(codes, values):
    """Worst step of a DAC in LSB and its non-monotonic codes. The LSB is the mean step from the
    first code to the last, so its sign gives the DAC's direction; a code whose step has the
    other sign is non-monotonic."""
    codes, values = np.asarray(codes), np.asarray(values, dtype=float)
    if codes.ndim != 1 or codes.shape != values.shape or codes.size < 3:
        raise MeasureError("a DAC needs three codes or more, one value each")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a DAC value is not a number")
    if np.any(np.diff(codes) != 1):
        raise MeasureError("DAC codes must rise one at a time")
    steps = np.diff(values)
    lsb = (values[-1] - values[0]) / (codes.size - 1)
    if lsb == 0:
        raise MeasureError("the DAC does not move from its first code to its last")
    ratio = steps / lsb
    return {"lsb": float(lsb), "worst_step_lsb": float(np.max(np.abs(ratio))),
            "nonmonotonic": int(np.count_nonzero(ratio < 0)),
            "worst_code": int(codes[1:][np.argmax(np.abs(ratio))])}


# Each DAC is measured at the first code of each quarter of its range, where its top two bits
# change, and with each lower bit set alone on that code; its other codes are the sums of the
# steps measured in their own quarter. The stages' gain drifts over a DAC's range, so steps
# measured in one quarter do not hold for the others.
QUARTERS = {"trim": ((-32, -16, 0, 16), 4), "level": ((-64, -32, 0, 32), 5), "s2d": ((-32, -16, 0, 16), 4)}


def quarter_codes(kind, top):
    """The codes to measure for a DAC whose codes go up to `top`."""
    bases, low = QUARTERS[kind]
    return sorted({base + step for base in bases for step in (0, *(1 << k for k in range(low)))
                   if base + step <= top})


def quarter_dac(values_at, kind, codes):
    bases, low = QUARTERS[kind]
    out = []
    for c in codes:
        base = max(b for b in bases if b <= c)
        rest = c - base
        if rest >= 1 << low:
            raise MeasureError(f"code {c} lies beyond its quarter from {base}")
        try:
            out.append(values_at[base] + sum(values_at[base + (1 << k)] - values_at[base]
                                             for k in range(low) if rest >> k & 1))
        except KeyError as error:
            raise MeasureError(f"code {c} needs code {error.args[0]}, which was not measured") from error
    return np.array(out)


# The summer's offset DAC is sign and magnitude: a code c >= 0 sinks bits 0-4 of c from outn, and
# a code -m sinks the bits of m - 1 and one extra unit from outp, through the other sign switch.
SUMMER_UNIT_CODES = (0, 1, 2, 4, 8, 16, -1, -2, -3, -5, -9, -17)


def sign_magnitude_dac(values_at, codes):
    positive = [values_at[1 << k] - values_at[0] for k in range(5)]
    negative = [values_at[-1 - (1 << k)] - values_at[-1] for k in range(5)]
    out = []
    for c in codes:
        if c >= 0:
            out.append(values_at[0] + sum(positive[k] for k in range(5) if c >> k & 1))
        else:
            out.append(values_at[-1] + sum(negative[k] for k in range(5) if (-c - 1) >> k & 1))
    return np.array(out)


def worst(entries, key):
    """The entry with the largest |entry[key]|; an entry without a finite value fails."""
    best = None
    for entry in entries:
        value = entry.get(key) if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"no {key} for {entry.get('where', entry) if isinstance(entry, dict) else entry}")
        if best is None or abs(value) > abs(best[key]):
            best = entry
    if best is None:
        raise MeasureError(f"no entries for {key}")
    return best


class Search:
    """The input at which a clocked decision flips, by halving a bracket. The slicer's output can
    swing the wrong way first when the latch's held bit kicks back, so a test counts by the bit
    that the latch captured; a decision read early can be corrected by `settle`. Without a
    bracket the next test steps away from the side seen, twice as far each time."""

    def __init__(self, start, step=SEARCH_STEP):
        self.start = float(start)
        self.step = step
        self.tests = []

    def add(self, value, decision):
        if not math.isfinite(value) or decision not in (0, 1):
            raise MeasureError(f"a clocked test of {value!r} decided {decision!r}")
        if len(self.tests) >= SEARCH_TESTS:
            raise MeasureError(f"no flip found in {SEARCH_TESTS} clocked tests")
        self.tests.append([float(value), decision])
        return len(self.tests) - 1

    def settle(self, index, decision):
        if decision not in (0, 1):
            raise MeasureError(f"a clocked test decided {decision!r}")
        self.tests[index][1] = decision

    def _bracket(self):
        below = [v for v, d in self.tests if d == 0]
        above = [v for v, d in self.tests if d == 1]
        return (max(below) if below else None), (min(above) if above else None)

    @property
    def result(self):
        low, high = self._bracket()
        if low is None or high is None:
            return None
        # Right at the flip a test can go either way on the bits held before the last one, so
        # an overlap of up to SEARCH_WIDTH is the flip itself.
        width = SEARCH_WIDTH * (1 + 1e-6)
        if low - high > width:
            raise MeasureError(f"the clocked decision does not rise with the input: 0 at "
                               f"{1e3 * low:.3f} mV, 1 at {1e3 * high:.3f} mV")
        if abs(high - low) <= width:
            return {"input": (low + high) / 2, "tests": len(self.tests)}
        return None

    def next(self, other=None):
        """The next test's input. Without a bracket it steps out from the nearest test, twice as
        far for each test already that side within the last step; once `other` (the search of the
        other held bit) has a bracket it starts from there, since the two flips lie close."""
        low, high = self._bracket()
        if low is not None and high is not None:
            return (low + high) / 2
        step = self.step
        if other is not None and None not in other._bracket():
            centre = sum(other._bracket()) / 2
            if low is None and high is None:
                return centre
            step = SEARCH_STEP / 4
            if (low is not None and low < centre) or (high is not None and high > centre):
                return centre
        if low is None and high is None:
            return self.start
        extreme = high if low is None else low
        side = -1.0 if low is None else 1.0
        near = sum(1 for v, d in self.tests if d == (1 if low is None else 0)
                   and abs(v - extreme) <= step * 2 ** 4)
        return extreme + side * step * 2 ** (near - 1)


# one seed's circuits

CODE_BUSES = {"bias": (), "front": ("st",), "summers": ("eo", "oo"), "slicers": ("et", "xt", "ot", "xl"),
              "clocked": ("et", "xt", "ot", "xl"), "path": ("st", "eo", "oo", "et", "xt", "ot", "xl")}
INPUTS = {"bias": ("ven",), "front": ("ven", "vden", "vcal", "vpad"),
          "summers": ("ven", "vsen", "vs2de_p", "vs2de_n", "vs2do_p", "vs2do_n"),
          "slicers": ("ven", "vsume_p", "vsume_n", "vsumx_p", "vsumx_n", "vsumo_p", "vsumo_n"),
          "clocked": ("ven", "vsume_p", "vsume_n", "vsumx_p", "vsumx_n", "vsumo_p", "vsumo_n",
                      "iib_sle", "iib_slx", "iib_slo", "iib_lae", "iib_lax", "iib_lao"),
          "path": ("ven", "vden", "vsen", "vcal", "vpad")}
ZERO_CODES = {"st": 0, "eo": 0, "oo": 0, "et": 0, "xt": 0, "ot": 0, "xl": 0}
TRACKS = {path: f"v({SLICER_OF[path]}_p) - v({SLICER_OF[path]}_n)" for path in PATHS}


class SeedBench:
    """The circuits of one seed, each loaded once, and every evaluation that the calibration and
    the figures need, kept in memory for this seed only. The stages meet only at transistor gates,
    so at DC each stage is solved with its inputs held at the voltages that the stage before it
    gave, behind that stage's own load resistors."""

    def __init__(self, ng, seed, header, cells, vdd, templates=None, draws=None, names=TEMPLATES):
        self.ng, self.seed, self.vdd = ng, seed, vdd
        self.cells = cells_of(cells)
        self.draws = draw(seed, self.cells) if draws is None else draws
        self.pad_high, self.pad_low = vdd, vdd - PAD_SWING
        self.vref = vdd - VREF_BELOW_VDD
        templates = templates or {name: (DECKS / f"{name}.sp").read_text() for name in TEMPLATES}
        self.circuits = {}
        for name in names:
            title = f"offset {name} seed {seed}"
            ng.load(deck(templates[name], header, self.cells, self.draws, title), title)
            sources = {source: 20e-6 if source.startswith("iib") else vdd for source in INPUTS[name]}
            sources.update({"vcal": 0.0} if "vcal" in sources else {})
            for bus in CODE_BUSES[name]:
                sources.update(bit_sources(bus, 0, vdd))
            self.circuits[name] = Circuit(ng, title, sources)
        self.memory = {}
        self.latches = None
        self.cpu = {}
        self.visited = {"slicer": [], "summer": [], "s2d": []}

    def close(self):
        for circuit in self.circuits.values():
            self.ng.remove(circuit.title)
        self.circuits = {}

    def _codes(self, codes, buses):
        values = {}
        for bus in buses:
            values.update(bit_sources(bus, codes[bus], self.vdd))
        return values

    # stages, one operating point each

    def s2d(self, pad, st, s2d_en=1, cal=0):
        settings = {"vpad": pad, "vden": self.vdd * s2d_en, "vcal": self.vdd * cal,
                    **self._codes({"st": st}, ("st",))}
        out = self.circuits["front"].op(settings, {"p": "v(s2d_p)", "n": "v(s2d_n)", "pad": "v(in)",
                                                   "vref": "v(vref)"})
        return out

    def summers(self, inputs, eo, oo, summer_en=1):
        """Summer outputs; inputs is the S2D's (p, n), or one (p, n) for each summer by side."""
        sides = inputs if isinstance(inputs, dict) else {"even": inputs, "odd": inputs}
        settings = {"vs2de_p": sides["even"][0], "vs2de_n": sides["even"][1],
                    "vs2do_p": sides["odd"][0], "vs2do_n": sides["odd"][1], "vsen": self.vdd * summer_en,
                    **self._codes({"eo": eo, "oo": oo}, ("eo", "oo"))}
        out = self.circuits["summers"].op(settings, {name: f"v({name})" for name in
                                                     ("sume_p", "sume_n", "sumo_p", "sumo_n")})
        return {"even": (out["sume_p"], out["sume_n"]), "odd": (out["sumo_p"], out["sumo_n"])}

    def tracks(self, outputs, codes):
        """Slicer track outputs; the error slicer sees the even summer unless outputs gives it
        its own inputs."""
        (ep, en), (xp, xn), (op, on) = outputs["even"], outputs.get("error", outputs["even"]), outputs["odd"]
        settings = {"vsume_p": ep, "vsume_n": en, "vsumx_p": xp, "vsumx_n": xn, "vsumo_p": op,
                    "vsumo_n": on, **self._codes(codes, ("et", "xt", "ot", "xl"))}
        return self.circuits["slicers"].op(settings, TRACKS)

    def bias_currents(self):
        """The bias cell's currents into the slicers' and latches' pins."""
        def evaluate():
            names = ("sle", "slx", "slo", "lae", "lax", "lao")
            out = self.circuits["bias"].op({}, {name: f"i(v{name})" for name in names})
            currents = {f"iib_{name}": -value for name, value in out.items()}
            low = min(currents.values())
            if not low > 10e-6:
                raise MeasureError(f"seed {self.seed}: a bias output gives only {1e6 * low:.1f} uA")
            return currents
        return self._remember(("bias currents",), evaluate)

    # the joined path against a pad ramp

    def ramp(self, codes, pads=RAMP):
        """The pad swept over `pads` around vref on the joined circuit. Returns, per point, the
        pad against vref, each summer's differential output and common mode, each slicer's track
        output, and the S2D's differential output."""
        start = self.vref + pads[0]
        stop = self.vref + pads[-1]
        vectors = {"pad": "v(in) - v(vref)", "s2d": "v(s2d_p) - v(s2d_n)",
                   "sume_p": "v(sume_p)", "sume_n": "v(sume_n)", "sumo_p": "v(sumo_p)",
                   "sumo_n": "v(sumo_n)", **TRACKS}
        out = self.circuits["path"].dc(self._codes(codes, CODE_BUSES["path"]), "vpad", start, stop,
                                       pads.size, vectors)
        out["summer_even"] = out["sume_p"] - out["sume_n"]
        out["summer_odd"] = out["sumo_p"] - out["sumo_n"]
        return out

    @staticmethod
    def at_vref(ramp):
        """Each path's summer output (p, n) at the ramp point nearest vref."""
        k = int(np.argmin(np.abs(ramp["pad"])))
        return {path: (float(ramp[f"{SUMMER_OF[path]}_p"][k]), float(ramp[f"{SUMMER_OF[path]}_n"][k]))
                for path in PATHS}

    # the latch's own threshold, from clocked decisions

    def latch(self, inputs, codes):
        """Each slicer's flip, from clocked decisions at 6 GHz with its latch holding a 0 and a 1,
        in input and in DC track-output terms. The inputs sit behind the summer's load at `inputs`
        (per path, (p, n)), and `codes` gives et, xt, ot and xl."""
        circuit = self.circuits["clocked"]
        sources = {"even": ("vsume_p", "vsume_n"), "error": ("vsumx_p", "vsumx_n"),
                   "odd": ("vsumo_p", "vsumo_n")}
        held_vectors = {f"held_{path}": f"v(la{SLICER_OF[path][-1]}_p) - v(la{SLICER_OF[path][-1]}_n)"
                        for path in PATHS}
        common = {path: (inputs[path][0] + inputs[path][1]) / 2 for path in PATHS}

        currents = self.bias_currents()

        def settings(levels):
            out = {**self._codes(codes, ("et", "xt", "ot", "xl")), **currents}
            for path in PATHS:
                positive, negative = sources[path]
                out[positive] = common[path] + levels[path] / 2
                out[negative] = common[path] - levels[path] / 2
            return out

        # the first test sits at the static flip, where the DC track output crosses 0
        operating = {path: inputs[path][0] - inputs[path][1] for path in PATHS}
        static = circuit.op(settings(operating), TRACKS)
        start = {path: operating[path] - static[path] / TRACK_GAIN for path in PATHS}
        searches = {path: {0: Search(start[path]), 1: Search(start[path])} for path in PATHS}
        levels = dict(start)
        pending = {}

        # Each test counts for the search of the bit its latch held before the edge. Its decision
        # is read at the end of the period and settled by the bit the latch holds at the next
        # edge, which also ends the run once every search is done.
        def choose(k, readings):
            for path in PATHS:
                held = int(readings[f"held_{path}"][0] > 0)
                if path in pending:
                    search, index = pending.pop(path)
                    search.settle(index, held)
            if all(s.result is not None for pair in searches.values() for s in pair.values()):
                return None
            for path in PATHS:
                held = int(readings[f"held_{path}"][0] > 0)
                likely = int(readings[path][1][-1] > 0)
                search = searches[path][held]
                if search.result is None:
                    pending[path] = (search, search.add(levels[path], likely))
                following, other = searches[path][likely], searches[path][1 - likely]
                if following.result is None:
                    levels[path] = following.next(other)
                elif other.result is None:
                    # this period only leaves the other bit in the latch for the one after
                    levels[path] = other.next(following) + (PRESET if likely == 0 else -PRESET)
            return settings(levels)

        periods = circuit.clocked(settings(levels), choose, {**TRACKS, **held_vectors})
        # the flips in DC track-output terms
        flips = {path: {held: searches[path][held].result["input"] for held in (0, 1)} for path in PATHS}
        tracked = {held: circuit.op(settings({path: flips[path][held] for path in PATHS}), TRACKS)
                   for held in (0, 1)}
        out = {}
        for path in PATHS:
            out[path] = {"input_0": flips[path][0], "input_1": flips[path][1],
                         "track_0": tracked[0][path], "track_1": tracked[1][path],
                         "input": (flips[path][0] + flips[path][1]) / 2,
                         "track": (tracked[0][path] + tracked[1][path]) / 2, "periods": periods}
        return out

    # the calibration steps, one evaluation for each set of codes

    def _remember(self, key, evaluate):
        if key not in self.memory:
            self.memory[key] = evaluate()
        return self.memory[key]

    def slicer_inputs(self):
        """Summer outputs with the summer tails off, the S2D on at the pad's mid level."""
        def evaluate():
            front = self.s2d(self.vref, 0)
            return self.summers((front["p"], front["n"]), 0, 0, summer_en=0)
        return self._remember(("slicer inputs",), evaluate)

    def s2d_off(self):
        return self._remember(("s2d off",), lambda: self.s2d(self.vref, 0, s2d_en=0))

    def mission_inputs(self):
        return self.at_vref(self.untrimmed_ramp())

    def untrimmed_ramp(self):
        return self._remember(("ramp", tuple(ZERO_CODES.items())), lambda: self.ramp(ZERO_CODES))

    def slicer_cal(self, trims):
        codes = {"et": trims[0], "xt": trims[1], "ot": trims[2], "xl": 0}
        inputs = self.slicer_inputs()
        self.visited["slicer"].append(trims)
        return self._remember(("slicer", trims), lambda: self.tracks(inputs, codes))

    def summer_cal(self, trims, eo, oo):
        codes = {"et": trims[0], "xt": trims[1], "ot": trims[2], "xl": 0}

        def evaluate():
            off = self.s2d_off()
            return self.tracks(self.summers((off["p"], off["n"]), eo, oo), codes)

        self.visited["summer"].append((eo, oo))
        return self._remember(("summer", trims, eo, oo), evaluate)

    def s2d_cal(self, trims, eo, oo, st, pad):
        codes = {"et": trims[0], "xt": trims[1], "ot": trims[2], "xl": 0}

        def evaluate():
            front = self.s2d(pad, st, cal=1)
            return self.tracks(self.summers((front["p"], front["n"]), eo, oo), codes)

        self.visited["s2d"].append(st)
        return self._remember(("s2d", trims, eo, oo, st, pad), evaluate)

    def latch_threshold(self):
        """The latches' own thresholds, once a seed, at the mission operating point with every code
        at 0. In DC track-output terms they serve every calibration step and both ramps."""
        if self.latches is None:
            started = time.process_time()
            inputs = self.mission_inputs()
            self.cpu["untrimmed ramp"] = time.process_time() - started
            self.latches = self.latch(inputs, ZERO_CODES)
            self.cpu["clocked"] = time.process_time() - started - self.cpu["untrimmed ramp"]
        return self.latches

    # figures of the seed after the logic has finished

    def offsets(self, codes, latch):
        ramp = self._remember(("ramp", tuple(codes.items())), lambda: self.ramp(codes))
        wide = lambda: self._remember(("wide ramp", tuple(codes.items())),  # noqa: E731
                                      lambda: self.ramp(codes, WIDE_RAMP))
        out, beyond = {}, []
        for path in PATHS:
            out[path], bound = path_offset(ramp, wide, f"summer_{SIDE_OF[path]}", path,
                                           latch[path]["track"])
            if bound:
                beyond.append(path)
        return out, ramp, beyond

    def finish(self, codes):
        """Offsets before and after the logic's trim, the trim DACs and the stages' own offsets."""
        latch = self.latch_threshold()
        untrimmed, ramp, untrimmed_beyond = self.offsets(ZERO_CODES, latch)
        started = time.process_time()
        trimmed, _, trimmed_beyond = self.offsets(codes, latch)
        self.cpu["trimmed ramp"] = time.process_time() - started
        k = int(np.argmin(np.abs(ramp["pad"])))
        near = slice(max(k - 1, 0), min(k + 2, RAMP.size))
        gains = {"s2d": float(np.polyfit(ramp["pad"][near], ramp["s2d"][near], 1)[0])}
        for path in PATHS:
            gains[path] = float(np.polyfit(ramp[f"summer_{SIDE_OF[path]}"][near], ramp[path][near], 1)[0])
        started = time.process_time()
        dacs, own, summer_gain = self.dacs(ramp, gains)
        self.cpu["dacs"] = time.process_time() - started
        stages = {}
        for path in ("even", "odd"):
            values = dacs[f"slicer_trim_{path}"]["values"]
            zero, top, bottom = (values[TRIM_CODES.index(c)] for c in (0, 31, -32))
            stages[f"slicer_{path}"] = {"offset": latch[path]["input"], "reach": min(abs(top - zero), abs(bottom - zero)),
                                        "memory": latch[path]["input_1"] - latch[path]["input_0"]}
        # the error slicer's trim DAC is not measured
        stages["slicer_error"] = {"offset": latch["error"]["input"],
                                  "memory": latch["error"]["input_1"] - latch["error"]["input_0"]}
        for side in ("even", "odd"):
            values = dacs[f"summer_{side}"]["values"]
            zero, top, bottom = (values[WIDE_CODES.index(c)] for c in (0, 31, -32))
            # the summer's own offset at its output, and the DAC's reach there
            stages[f"summer_{side}"] = {"offset": own[side],
                                        "reach": min(abs(top - zero), abs(bottom - zero)) * abs(summer_gain[side]),
                                        "gain": summer_gain[side]}
        values = dacs["s2d"]["values"]
        zero, top, bottom = (values[WIDE_CODES.index(c)] for c in (0, 31, -32))
        stages["s2d"] = {"offset": values[WIDE_CODES.index(0)], "reach": min(abs(top - zero), abs(bottom - zero)),
                         "gain": gains["s2d"]}
        return {"untrimmed": untrimmed, "trimmed": trimmed, "latch": latch, "stages": stages, "gains": gains,
                "beyond": {"untrimmed": untrimmed_beyond, "trimmed": trimmed_beyond},
                "dacs": {name: {key: value for key, value in table.items() if key != "values"}
                         for name, table in dacs.items()}}

    def dacs(self, ramp, gains):
        """Each trim DAC as the input-referred null of its stage at each code. Codes 0 and 1 are
        evaluated first with the input at the stage's rest; every other operating point sits
        where those two put the code's null, and is placed again at its own null when it lands
        more than PLACED from it, so the stage stays linear; the null is that input less the
        output over the stage's gain. The other codes are sums of the single units' steps, and two
        more codes of each DAC are evaluated whole as a check of the sums."""
        mission = self.at_vref(ramp)
        off = self.s2d_off()

        # the three slicers, each at its own input: the even and odd trims and the error level
        def slicers(assignment):
            inputs, codes = {}, {"et": 0, "xt": 0, "ot": 0, "xl": 0}
            for name, path, bus in (("slicer_trim_even", "even", "et"), ("slicer_trim_odd", "odd", "ot"),
                                    ("level", "error", "xl")):
                code, placed = assignment.get(name, (0, 0.0))
                p, n = mission[path]
                inputs[path] = (p + placed / 2, n - placed / 2)
                codes[bus] = code
            tracks = self.tracks(inputs, codes)
            return {name: assignment[name][1] - tracks[path] / gains[path]
                    for name, path in (("slicer_trim_even", "even"), ("slicer_trim_odd", "odd"),
                                       ("level", "error")) if name in assignment}

        flat = self.summers((off["p"], off["n"]), 0, 0)
        probe = 10e-3
        tilted = self.summers((off["p"] + probe / 2, off["n"] - probe / 2), 0, 0)
        summer_gain = {side: ((tilted[side][0] - tilted[side][1]) - (flat[side][0] - flat[side][1])) / probe
                       for side in ("even", "odd")}
        own = {side: flat[side][0] - flat[side][1] for side in ("even", "odd")}

        # both summers, each at its own input, with equal codes
        def summers(assignment):
            code = {assignment[name][0] for name in assignment}
            if len(code) != 1:
                raise MeasureError("the summers' DACs are measured at one code at a time")
            inputs = {side: (off["p"] + assignment.get(f"summer_{side}", (0, 0.0))[1] / 2,
                             off["n"] - assignment.get(f"summer_{side}", (0, 0.0))[1] / 2)
                      for side in ("even", "odd")}
            out = self.summers(inputs, code.pop(), next(iter(assignment.values()))[0])
            return {f"summer_{side}": assignment[f"summer_{side}"][1]
                    - (out[side][0] - out[side][1]) / summer_gain[side]
                    for side in ("even", "odd") if f"summer_{side}" in assignment}

        def s2d(assignment):
            code, placed = assignment["s2d"]
            out = self.s2d(self.vref + placed, code)
            return {"s2d": (out["pad"] - out["vref"]) - (out["p"] - out["n"]) / gains["s2d"]}

        # the data slicers' trim is sign and magnitude, as the summer's offset DAC
        trims = sorted(set(SUMMER_UNIT_CODES) | {31, -32})
        measured = measure_nulls({"slicer_trim_even": trims, "slicer_trim_odd": trims,
                                  "level": sorted(set(quarter_codes("level", LEVEL_CODES[-1])) | {-1, 63})}, slicers)
        wide = sorted(set(SUMMER_UNIT_CODES) | {31, -32})
        measured.update(measure_nulls({"summer_even": wide, "summer_odd": wide}, summers, together=True))
        measured.update(measure_nulls({"s2d": sorted(set(quarter_codes("s2d", WIDE_CODES[-1])) | {31, -1})}, s2d))
        models = {"slicer_trim_even": (TRIM_CODES, lambda n: sign_magnitude_dac(n, TRIM_CODES), (31, -32)),
                  "slicer_trim_odd": (TRIM_CODES, lambda n: sign_magnitude_dac(n, TRIM_CODES), (31, -32)),
                  "level": (LEVEL_CODES, lambda n: quarter_dac(n, "level", LEVEL_CODES), (-1, 63)),
                  "summer_even": (WIDE_CODES, lambda n: sign_magnitude_dac(n, WIDE_CODES), (31, -32)),
                  "summer_odd": (WIDE_CODES, lambda n: sign_magnitude_dac(n, WIDE_CODES), (31, -32)),
                  "s2d": (WIDE_CODES, lambda n: quarter_dac(n, "s2d", WIDE_CODES), (31, -1))}
        out = {}
        for name, (codes, model, checks) in models.items():
            nulls = measured[name]
            values = model(nulls)
            steps = dac_steps(codes, values)
            misses = [abs(values[list(codes).index(c)] - nulls[c]) / abs(steps["lsb"]) for c in checks]
            out[name] = dict(steps, values=[float(v) for v in values], sum_error_lsb=float(max(misses)),
                             measured={str(code): float(value) for code, value in sorted(nulls.items())})
        return out, own, summer_gain

# the logic's calibration on one seed

CAL_MODES = ("slicer", "summer", "s2d")


def calibration_mode(controls):
    """The calibration step that the logic's outputs set up at rx_slice's pins, or None outside
    them. The decks hold the taps at code 0, so a step that drives them otherwise fails."""
    controls = slice_pins.apply(controls, slice_pins.wiring())
    if not (controls.en and controls.clk_en) or controls.level:
        return None
    mode = None
    if not controls.summer_en and not controls.s2d_cal:
        mode = "slicer"
    elif controls.summer_en and not controls.s2d_en and not controls.s2d_cal:
        mode = "summer"
    elif controls.summer_en and controls.s2d_en and controls.s2d_cal:
        mode = "s2d"
    if mode and (controls.h1 or controls.g1 or controls.g2):
        raise MeasureError(f"the logic drives h1 {controls.h1}, g1 {controls.g1} and g2 {controls.g2} in "
                           f"{mode} calibration, where the bench's decks hold the taps at 0")
    return mode


class TransistorLane:
    """The decisions that the logic sees in its calibration steps, from one seed's transistors: each
    slicer's DC track output at the codes that the logic has set, against its latch's own
    threshold for the bit that the latch holds. Outside the calibration steps the logic uses no
    decision, and the bench sends zeros. In S2D calibration each bit is decided at its own pad
    level, without the channel's memory: the transmitter reaches its static level a word or two
    into the step, inside the walk's settling wait, and those bytes are counted as mixed."""

    def __init__(self, bench, latch):
        self.bench = bench
        self.latch = latch
        self.previous = {path: 0 for path in PATHS}
        self.cycles = {mode: 0 for mode in (*CAL_MODES, None, "s2d_mixed")}

    def step(self, bits, controls):
        mode = calibration_mode(controls)
        self.cycles[mode] += 1
        if mode is None:
            return np.zeros(8, dtype=np.uint8), np.zeros(4, dtype=np.uint8)
        trims = (controls.slicer_trim_even, controls.slicer_trim_error, controls.slicer_trim_odd)
        if mode == "slicer":
            tracks = [self.bench.slicer_cal(trims)] * 8
        elif mode == "summer":
            tracks = [self.bench.summer_cal(trims, controls.summer_offset_even, controls.summer_offset_odd)] * 8
        else:
            levels = [int(bit) for bit in bits]
            if len(set(levels)) != 1:
                self.cycles["s2d_mixed"] += 1
            at_level = {level: self.bench.s2d_cal(trims, controls.summer_offset_even, controls.summer_offset_odd,
                                                  controls.s2d_trim, self.bench.pad_high if level else self.bench.pad_low)
                        for level in sorted(set(levels))}
            tracks = [at_level[level] for level in levels]
        data, errors = [], []
        for position in range(8):
            data.append(self._decide("even" if position % 2 == 0 else "odd", tracks[position]))
            if position % 2 == 0:
                errors.append(self._decide("error", tracks[position]))
        return np.array(data, dtype=np.uint8), np.array(errors, dtype=np.uint8)

    def _decide(self, path, tracks):
        threshold = self.latch[path]["track_1" if self.previous[path] else "track_0"]
        decision = int(tracks[path] > threshold)
        self.previous[path] = decision
        return decision


RTL_CODES = {"st": "s2d_trim", "eo": "summer_offset_even", "oo": "summer_offset_odd",
             "et": "slicer_trim_even", "xt": "slicer_trim_error", "ot": "slicer_trim_odd"}


def final_codes(codes):
    """The bench's codes from the logic's outputs; the error slicer's level is 0 for the offset."""
    return {**{bus: int(codes[name]) for bus, name in RTL_CODES.items()}, "xl": 0}


@cocotb.test()
async def offset_case(dut):
    """Every seed calibrated by the logic on its own transistors, then measured."""
    import test_logic
    from vetra import training

    options = json.loads(Path(os.environ["VETRA_OFFSET_OPTIONS"]).read_text())
    results_path = Path(options["results"])
    results = {"seeds": []}

    class Bench(test_logic.Bench):
        lane_next = None

        def connect(self, corner, start=0):
            self.lane = self.lane_next
            self.delay, self.carry = start, 0

    cal_steps = {training.STEPS[name] for name in CAL_STEPS}
    try:
        ng = Ngspice(options["osdi"])
        header = Path(options["header"]).read_text()
        cells = Path(options["netlist"]).read_text()
        bench = Bench(dut, {"noise": False})
        bench.start()
        for seed in options["seeds"]:
            started = time.process_time()
            circuits = SeedBench(ng, seed, header, cells, options["vdd"])
            lane = TransistorLane(circuits, circuits.latch_threshold())
            Bench.lane_next = lane
            await bench.reset()
            first = bench.words
            ended = await bench.until(lambda: bench.get("step") not in cal_steps, SEED_WORDS)
            if not ended:
                raise MeasureError(f"seed {seed}: the logic was still calibrating after {SEED_WORDS} "
                                   "word clocks")
            codes, flags, step = bench.codes(), bench.flags(), bench.get("step")
            entry = {"seed": seed, "codes": final_codes(codes), "flags": flags,
                     "step": training.STEP_NAMES.get(step, str(step)), "words": bench.words - first,
                     "cycles": {str(k): v for k, v in lane.cycles.items()},
                     "visited": {k: len(v) for k, v in circuits.visited.items()}}
            entry["cpu_calibration_s"] = time.process_time() - started - sum(circuits.cpu.values())
            entry.update(circuits.finish(entry["codes"]))
            entry["cpu_parts_s"] = dict(circuits.cpu)
            entry["retries"] = sum(circuit.retries for circuit in circuits.circuits.values())
            circuits.close()
            Bench.lane_next = None
            entry["cpu_s"] = time.process_time() - started
            results["seeds"].append(entry)
            results_path.write_text(json.dumps(results) + "\n")
    except Exception as error:
        results["error"] = f"{type(error).__name__}: {error}"
        results["traceback"] = traceback.format_exc()
        raise
    finally:
        results_path.write_text(json.dumps(results) + "\n")


# the kit's mismatch parameter

def check_delvtrand(ng, header):
    """delvtrand must shift each transistor as its gate would: +10 mV on an NMOS and a PMOS must
    pass the current of the plain device with its gate-source voltage 10 mV smaller, and move it
    from the plain device's at the same gate."""
    lines = ["* delvtrand check", header,
             "vd nd 0 0.7", "vg g 0 0.35", "vl gl 0 0.34", "vh gh 0 0.36",
             "vn1 nd n1 0", "vn2 nd n2 0", "vn3 nd n3 0",
             "N1 n1 g 0 0 nmos_lvt l=20n nfin=4", "N2 n2 gl 0 0 nmos_lvt l=20n nfin=4 delvtrand=0.01",
             "N3 n3 g 0 0 nmos_lvt l=20n nfin=4 delvtrand=0.01",
             "vp1 p1 0 0", "vp2 p2 0 0", "vp3 p3 0 0",
             "N4 p1 g nd nd pmos_lvt l=20n nfin=4", "N5 p2 gh nd nd pmos_lvt l=20n nfin=4 delvtrand=0.01",
             "N6 p3 g nd nd pmos_lvt l=20n nfin=4 delvtrand=0.01", ".end"]
    ng.load("\n".join(lines).splitlines(), "offset delvtrand check")
    ng.use("offset delvtrand check")
    ng.command("op")
    currents = {name: abs(float(ng.vector(f"i({name})")[0])) for name in
                ("vn1", "vn2", "vn3", "vp1", "vp2", "vp3")}
    ng.command("destroy all", check=False)
    ng.remove("offset delvtrand check")
    out = {}
    for kind, (plain, shifted, same) in (("nmos", ("vn1", "vn2", "vn3")), ("pmos", ("vp1", "vp2", "vp3"))):
        if not currents[plain] > 0:
            raise MeasureError(f"the {kind} check device carries no current")
        matched = currents[shifted] / currents[plain] - 1
        moved = currents[same] / currents[plain] - 1
        if abs(matched) > 2e-3 or abs(moved) < 0.05:
            raise MeasureError(f"the kit's BSIM-CMG does not take delvtrand as a threshold shift: "
                               f"{kind} +10 mV with the gate 10 mV back moves the current "
                               f"{100 * matched:+.2f} %, at the same gate {100 * moved:+.1f} %")
        out[kind] = moved
    return out


# results and figures

SEED_KEYS = {"seed": int, "codes": dict, "flags": dict, "step": str, "untrimmed": dict,
             "trimmed": dict, "beyond": dict, "stages": dict, "dacs": dict, "cpu_s": float}
DAC_FAMILIES = {"slicer_trim": ("slicer_trim_even", "slicer_trim_odd"),
                "level": ("level",), "summer_dac": ("summer_even", "summer_odd"), "s2d_trim": ("s2d",)}
STAGE_FAMILIES = {"slicer": ("slicer_even", "slicer_error", "slicer_odd"),
                  "summer": ("summer_even", "summer_odd"), "s2d": ("s2d",)}


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{where} is {value!r}, not a number")
    return float(value)


def read_results(path, seeds):
    """The cocotb case's results, checked: every seed asked for, each with every figure."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no results file {path}")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"results file {path} is not JSON: {error}") from error
    if not isinstance(results, dict) or not isinstance(results.get("seeds"), list):
        raise MeasureError(f"results file {path} holds no list of seeds")
    if "error" in results:
        raise MeasureError(f"the offset case stopped: {results['error']}")
    found = [entry.get("seed") if isinstance(entry, dict) else None for entry in results["seeds"]]
    if found != list(seeds):
        raise MeasureError(f"results for seeds {found}, not {list(seeds)}")
    for entry in results["seeds"]:
        where = f"seed {entry['seed']}"
        for key, kind in SEED_KEYS.items():
            if key not in entry:
                raise MeasureError(f"{where} lacks {key}")
            if kind is float:
                number(entry[key], f"{where} {key}")
            elif not isinstance(entry[key], kind) or isinstance(entry[key], bool):
                raise MeasureError(f"{where} {key} is {entry[key]!r}")
        for key in ("untrimmed", "trimmed"):
            for path in PATHS:
                number(entry[key].get(path), f"{where} {key} {path}")
            bounds = entry["beyond"].get(key)
            if not isinstance(bounds, list) or not set(bounds) <= set(PATHS):
                raise MeasureError(f"{where} has no list of {key} offsets beyond the ramp")
        if not isinstance(entry["flags"].get("cal_timeout"), int):
            raise MeasureError(f"{where} has no cal_timeout flag")
        for family in DAC_FAMILIES.values():
            for name in family:
                dac = entry["dacs"].get(name)
                if not isinstance(dac, dict):
                    raise MeasureError(f"{where} lacks the {name} DAC")
                for key in ("worst_step_lsb", "nonmonotonic", "sum_error_lsb", "lsb"):
                    number(dac.get(key), f"{where} {name} {key}")
        for family in STAGE_FAMILIES.values():
            for name in family:
                stage = entry["stages"].get(name)
                if not isinstance(stage, dict):
                    raise MeasureError(f"{where} lacks stage {name}")
                for key in ("offset", "reach") if name != "slicer_error" else ("offset",):
                    number(stage.get(key), f"{where} {name} {key}")
    return results


def figures(results):
    """The bench's figures from checked results, with a note naming each worst case."""
    seeds = results["seeds"]
    out, notes = {}, []
    for key in ("trimmed", "untrimmed"):
        entries = [{"where": f"seed {e['seed']} {path}", "value": e[key][path],
                    "beyond": path in e["beyond"][key]} for e in seeds for path in PATHS]
        top = worst(entries, "value")
        out[f"{key}_mv"] = 1e3 * abs(top["value"])
        out[f"{key}_beyond_ramp"] = sum(1 for item in entries if item["beyond"])
        notes.append(f"worst {key} offset {1e3 * top['value']:+.2f} mV at {top['where']}"
                     + (", at least: no input that the front end passes brings it to its flip"
                        if top["beyond"] else ""))
    for path in PATHS:
        top = worst([{"where": f"seed {e['seed']}", "value": e["trimmed"][path]} for e in seeds], "value")
        out[f"trimmed_{path}_mv"] = 1e3 * abs(top["value"])
    out["seeds"] = len(seeds)
    out["cal_timeouts"] = sum(1 for e in seeds if e["flags"]["cal_timeout"])
    out["calibrated"] = sum(1 for e in seeds if e["step"] == "PHASE")
    for family, names in STAGE_FAMILIES.items():
        entries = [{"where": f"seed {e['seed']} {name}", "value": e["stages"][name]["offset"],
                    "reach": e["stages"][name].get("reach")} for e in seeds for name in names]
        top = worst(entries, "value")
        least = min((item for item in entries if item["reach"] is not None), key=lambda item: item["reach"])
        out[f"{family}_offset_mv"] = 1e3 * abs(top["value"])
        out[f"{family}_reach_mv"] = 1e3 * least["reach"]
        notes.append(f"{family}: worst own offset {1e3 * top['value']:+.2f} mV at {top['where']}, "
                     f"least trim reach {1e3 * least['reach']:.2f} mV at {least['where']}")
    for family, names in DAC_FAMILIES.items():
        dacs = [(e["seed"], name, e["dacs"][name]) for e in seeds for name in names]
        seed, name, top = max(dacs, key=lambda item: item[2]["worst_step_lsb"])
        out[f"{family}_worst_step_lsb"] = top["worst_step_lsb"]
        out[f"{family}_nonmonotonic"] = sum(dac["nonmonotonic"] for _, _, dac in dacs)
        notes.append(f"{family}: worst step {top['worst_step_lsb']:.2f} LSB into code "
                     f"{top.get('worst_code')} of {name}, seed {seed}")
    out["dac_sum_error_lsb"] = max(e["dacs"][name]["sum_error_lsb"] for e in seeds
                                   for names in DAC_FAMILIES.values() for name in names)
    out["seed_cpu_s"] = seeds[0]["cpu_s"]
    return out, notes


# command line

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_case(run_dir, options, workers=WORKERS, progress_every=30.0):
    """The cocotb case on Icarus, the seeds dealt over `workers` sessions that run side by side,
    each with its own ngspice; a line is printed for each seed as it finishes. Returns the
    sessions' results, merged in seed order."""
    import copy
    import threading
    from vetra import training

    run_dir = Path(run_dir).resolve()
    built = training.build(run_dir)
    for folder in (str(training.LOGIC), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    seeds = list(options["seeds"])
    parts = [seeds[k::workers] for k in range(workers) if seeds[k::workers]]
    sessions = []
    for k, part in enumerate(parts):
        folder = run_dir / f"session{k + 1}"
        folder.mkdir(exist_ok=True)
        results = folder / "offset.json"
        results.unlink(missing_ok=True)
        path = folder / "offset.options.json"
        path.write_text(json.dumps(dict(options, seeds=part, results=str(results)), indent=1) + "\n")
        sessions.append({"folder": folder, "options": path, "results": results, "failure": None})

    def session(entry):
        try:
            copy.copy(built).test(
                test_module="vetra.offset", hdl_toplevel=TOP, testcase="offset_case",
                build_dir=run_dir / "sim_build", test_dir=entry["folder"],
                results_xml=str(entry["folder"] / "offset.xml"), log_file=entry["folder"] / "offset.log",
                extra_env={"VETRA_OFFSET_OPTIONS": str(entry["options"])}, seed=1)
        except Exception as error:
            entry["failure"] = error

    stop = threading.Event()

    def watch():
        reported = set()
        while not stop.wait(progress_every):
            for entry in sessions:
                try:
                    done = json.loads(entry["results"].read_text()).get("seeds", [])
                except (OSError, json.JSONDecodeError):
                    continue
                for seed in done:
                    if seed["seed"] not in reported:
                        reported.add(seed["seed"])
                        offsets = ", ".join(f"{1e3 * seed['trimmed'][path]:+.1f}" for path in PATHS)
                        spice.progress(f"seed {seed['seed']}: ended in {seed['step']}, trimmed "
                                       f"{offsets} mV, {seed['cpu_s']:.0f} CPU s")

    threads = [threading.Thread(target=session, args=(entry,)) for entry in sessions]
    watcher = threading.Thread(target=watch, daemon=True)
    watcher.start()
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    stop.set()
    watcher.join()
    merged = {"seeds": []}
    for entry in sessions:
        try:
            part = json.loads(entry["results"].read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise MeasureError(f"session {entry['folder'].name} left no results ({error}), see "
                               f"{entry['folder'] / 'offset.log'}") from error
        if "error" in part or entry["failure"] is not None:
            raise MeasureError(f"the offset case failed: {part.get('error', entry['failure'])} "
                               f"(see {entry['folder'] / 'offset.log'})")
        merged["seeds"] += part.get("seeds", [])
    merged["seeds"].sort(key=lambda item: item.get("seed", 0))
    Path(options["results"]).write_text(json.dumps(merged) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The offset bench: calibration by the logic on "
                                                 "mismatched transistors, and the offsets left.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="run only the first N seeds")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    started = cpu_seconds()
    run_dir = Path(args.out or ROOT / "build" / "runs" / "offset" / args.corner).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    seeds = SEEDS[:args.seeds]
    try:
        if not 1 <= args.seeds <= len(SEEDS):
            raise MeasureError(f"--seeds {args.seeds} outside 1..{len(SEEDS)}")
        header, netlist = spice.run_inputs(args.corner)
        (run_dir / "header.spice").write_text(header)
        (run_dir / "cells.spice").write_text(netlist)
        vdd = float(os.environ.get("SIGNOFF_VDD", spice.corners()[args.corner]["vdd"]))
        osdi = str(spice.pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi")
        moved = check_delvtrand(Ngspice(osdi), header)
        spice.progress(f"delvtrand +10 mV moves an NMOS {100 * moved['nmos']:+.1f} % and a PMOS "
                       f"{100 * moved['pmos']:+.1f} % at a fixed gate, as a 10 mV lower threshold")
        options = {"seeds": list(seeds), "vdd": vdd, "osdi": osdi,
                   "header": str(run_dir / "header.spice"), "netlist": str(run_dir / "cells.spice"),
                   "results": str(run_dir / "offset.json")}
        if not 1 <= args.workers <= 2:
            raise MeasureError(f"--workers {args.workers} outside 1..2")
        run_case(run_dir, options, args.workers)
        results = read_results(options["results"], seeds)
        out, notes = figures(results)
    except MeasureError as error:
        print(f"offset bench: {error}", file=sys.stderr)
        return 1
    for note in notes:
        spice.progress(note)
    for name, value in out.items():
        print(f"{name} = {value:.6g}", flush=True)
    print(f"bench_cpu_s = {cpu_seconds() - started:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
