"""Slicer timing block run: clock-to-output delay and swing of rx_dslicer against its input amplitude."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vetra import lane, measure, spice

UI = lane.UI
PERIOD = 2 * UI
CLOCK_EDGE = 15e-12
INPUT_EDGE = 15e-12
# Octaves where the slicer starts to decide, which sets the model's floor (8 mV at tt and 16 mV
# at ss_cold, where 0.25 to 64 mV were run), and one double octave above 16 mV, where the delay
# is linear in log(amplitude): 32 mV lay within 0.12 ps of the line from 16 to 64 mV at both.
# A corner that decides below 4 mV gets 4 mV as its floor.
AMPLITUDES = (4e-3, 8e-3, 16e-3, 64e-3)
COMMON_MODE = "vdd-0.12"
START = 0.1e-9
# Each decision depends on the two before it, so the decisions repeat, to 0.1 ps, from the
# fourth clock edge on. One cycle of the input pattern is measured from there.
SETTLE = START + 2.5 * PERIOD
DECISIONS = 4
MIN_DECISIONS = 4
# the settled swing is read this long after the deciding edge, before the clock falls
SWING_AT = 0.8 * UI
DECK = "slicer.sp"
DATA = "slicer.txt"
# the summer's DAC codes, near the trained ones: its gains fall as its DAC currents rise
H1_CODE = 8
RC_CODES = (10, 26)
# blocks of one bank, each with its own bias pin
BANK_BIAS = ("slicer", "latch", "summer", "rc_fast", "rc_slow")
# The largest amplitude's summer also carries the data and error slicers that load a summer
# output in the slice, so that the h1 step taken there sees its real load.
LOAD_BIAS = ("load_data", "load_error")
# h1 step: times after the decision's crossing
STEP_GRID = np.arange(-UI, UI, 0.25e-12)
# decisions each input sign is held for
PATTERNS = {"alternate": 1, "pairs": 2}
# Each sign is held for two decisions. With an alternating input the slave latch's kick at the
# same edge helps every decision, so the slicer looks more sensitive than it is.
PATTERN = "pairs"


@dataclass
class SlicerBench:
    vdd: float
    amplitudes: tuple
    start: float
    period: float
    settle: float
    stop: float
    signs: tuple               # input sign at decision k, the clk0 edge at start + k period
    vectors: list = field(default_factory=list)

    def names(self):
        return [vector[2:-1] for vector in self.vectors]


@dataclass
class SlicerTiming:
    """Delays are NaN at an amplitude unless it and every larger one decide right; right itself
    is kept per amplitude."""
    amplitudes: np.ndarray       # differential input amplitude, volts
    delays: np.ndarray           # slicer clock-to-output, median over the decisions, seconds
    slow_delays: np.ndarray      # the slower input sign's median
    latch_delays: np.ndarray     # the same for the slave latch, on the decisions that change
    swings: np.ndarray           # slicer differential output toward the decision, settled, volts
    latch_swings: np.ndarray
    right: np.ndarray            # every decision right within one UI
    release: np.ndarray          # falling clk0 to the slicer output's fall through half swing
    decision_delays: np.ndarray  # slicer delay of each decision, amplitude by decision
    flips: np.ndarray            # decision differs from the one before, amplitude by decision
    decisions: int
    vdd: float
    h1_full: float = float("nan")  # the h1 pair's output at H1_CODE at the next edge, per symbol
    h1_t: np.ndarray = None        # seconds after the slicer's decision crossing
    h1_step: np.ndarray = None     # the summer's share of its h1 step, the slower decision's


def _ties(value, width, signed=False):
    return ["tiehi" if bit else "vss" for bit in lane.code_bits(value, width, signed)]


def _level(offset):
    return f"{{{COMMON_MODE}{offset:+.4e}}}"


def _input_pwl(name, node, amplitude, signs, start, half):
    """One side of the slicer input, changing sign at the middle of a tracking phase."""
    points = [("0", _level(signs[0] * half * amplitude))]
    for k in range(1, len(signs)):
        if signs[k] == signs[k - 1]:
            continue
        middle = start + k * PERIOD - UI / 2
        points.append((f"{(middle - INPUT_EDGE / 2) * 1e12:.3f}p", _level(signs[k - 1] * half * amplitude)))
        points.append((f"{(middle + INPUT_EDGE / 2) * 1e12:.3f}p", _level(signs[k] * half * amplitude)))
    text = " ".join(f"{t} {v}" for t, v in points)
    return [f"V{name} {node}_src vss pwl({text})", f"R{name} {node}_src {node} 200"]


def _bank(k, amplitude, signs, stop, vdd, bias, loaded=False):
    tag = f"b{k}"
    roles = BANK_BIAS + (LOAD_BIAS if loaded else ())
    ib = {role: f"ib{bias + index}" for index, role in enumerate(roles)}
    clk, clkb = f"clk0_{tag}", f"clk180_{tag}"
    inp, inn = f"in_p_{tag}", f"in_n_{tag}"
    slp, sln = f"sl_p_{tag}", f"sl_n_{tag}"
    lap, lan = f"la_p_{tag}", f"la_n_{tag}"
    lines = [f"* bank {k}: {amplitude * 1e3:g} mV"]

    # clocks and input
    lines += lane.clock_pwl(f"c0_{tag}", clk, PERIOD, START, CLOCK_EDGE, vdd, stop)
    lines += lane.clock_pwl(f"c180_{tag}", clkb, PERIOD, START, CLOCK_EDGE, vdd, stop, invert=True)
    lines += _input_pwl(f"inp_{tag}", inp, amplitude, signs, START, 0.5)
    lines += _input_pwl(f"inn_{tag}", inn, amplitude, signs, START, -0.5)

    # static inputs of the loads
    static = [(f"main_p_{tag}", "{vdd-0.15}"), (f"main_n_{tag}", "{vdd-0.15}"),
              (f"rz_p_{tag}", "{vdd-0.15}"), (f"rz_n_{tag}", "{vdd-0.15}"),
              (f"odd_p_{tag}", "{vdd-0.3}"), (f"odd_n_{tag}", "{vdd}")]
    for node, level in static:
        lines += [f"V{node} {node}_src vss {level}", f"R{node} {node}_src {node} 200"]

    # slicer and its loads as in the slice
    lines += [f"xsl_{tag} {inp} {inn} {clk} {clkb} {slp} {sln} " + " ".join(_ties(0, 6, True))
              + f" {ib['slicer']} tiehi vdd vss rx_dslicer",
              f"xla_{tag} {slp} {sln} {clk} {clkb} {lap} {lan} {ib['latch']} tiehi vdd vss cml_latch"]
    nets = ([f"main_p_{tag}", f"main_n_{tag}", slp, sln, f"rz_p_{tag}", f"rz_n_{tag}",
             f"rz_p_{tag}", f"rz_n_{tag}", f"sum_p_{tag}", f"sum_n_{tag}"]
            + _ties(H1_CODE, 6) + _ties(RC_CODES[0], 6) + _ties(RC_CODES[1], 6) + _ties(0, 6, True)
            + [ib["summer"], "tiehi", "vdd", "vss"])
    lines += [f"xsum_{tag} " + " ".join(nets) + " rx_summer"]
    for slow, role in ((0, "rc_fast"), (1, "rc_slow")):
        out = f"rc{'s' if slow else 'f'}"
        lines += [f"x{out}_{tag} {lap} {lan} odd_p_{tag} odd_n_{tag} {clk} {clkb} {out}_p_{tag} "
                  f"{out}_n_{tag} " + " ".join(_ties(0, 4)) + f" {ib[role]} tiehi vdd vss rx_rctap slow={slow}"]
    lines += [f"xc2c_{tag} {lap} {lan} c2c_{tag} vdd vss rx_c2c"]
    loads = []
    if loaded:
        # the summer's slicers sample on the other phase, as the h1 pair's decision arrives
        for which, role in (("d", "load_data"), ("x", "load_error")):
            loads += [f"ld{which}_p_{tag}", f"ld{which}_n_{tag}"]
            level, cell = ("", "rx_dslicer") if which == "d" else (" " + " ".join(_ties(0, 7, True)), "rx_slicer")
            lines += [f"xld{which}_{tag} sum_p_{tag} sum_n_{tag} {clkb} {clk} {loads[-2]} {loads[-1]} "
                      + " ".join(_ties(0, 6, True)) + level + f" {ib[role]} tiehi vdd vss {cell}"]

    local = [clk, clkb, inp, inn, slp, sln, lap, lan, f"sum_p_{tag}", f"sum_n_{tag}",
             f"rcf_p_{tag}", f"rcf_n_{tag}", f"rcs_p_{tag}", f"rcs_n_{tag}", f"c2c_{tag}"] + loads
    local += [node for node, _ in static]
    lines += [f"Cw_{net} {net} vss {{wire_cap}}" for net in local]
    return lines, [f"v({clk})", f"v({slp})", f"v({sln})", f"v({lap})", f"v({lan})",
                   f"v(sum_p_{tag})", f"v(sum_n_{tag})"]


def deck(vdd, pattern=PATTERN):
    """One bank a input amplitude: rx_dslicer loaded by its slave latch and a summer's h1 pair,
    the latch by both RC taps and a CML-to-CMOS converter.

    With pattern "alternate" the input flips between decisions, so that each decision is the
    opposite of the one before. With "pairs" each sign is held for two decisions, so that half
    the decisions repeat the bit that the slave latch holds.
    """
    count = int(np.ceil((SETTLE - START) / PERIOD)) + DECISIONS
    if pattern not in PATTERNS:
        raise ValueError(f"unknown input pattern {pattern}")
    step = PATTERNS[pattern]
    signs = tuple(1 if (k // step) % 2 == 0 else -1 for k in range(count))
    stop = START + (count - 1) * PERIOD + 1.25 * UI
    largest = int(np.argmax(AMPLITUDES))
    pins = len(BANK_BIAS) * len(AMPLITUDES) + len(LOAD_BIAS)
    references = [str(n + 1) for n in range(-(-pins // 16))]
    lines = ["* VETRA block run: slicer clock-to-output against input amplitude",
             ".include header.spice", ".include cells.spice", "",
             "Vgnd vss 0 0", "Vdd vdd vss {vdd}", "Vtie tiehi vss {vdd}",
             *lane.reference_lines(references)]
    for n, name in enumerate(references):
        pins = " ".join(f"ib{16 * n + j}" for j in range(16))
        lines.append(f"xbias{name} iref_{name} {pins} tiehi vdd vss bias")
    lines += [f"Cw_ib{j} ib{j} vss {{wire_cap}}" for j in range(16 * len(references))]
    lines += [f"Cw_iref_{name} iref_{name} vss {{wire_cap}}" for name in references] + [""]

    vectors = []
    bias = 0
    for k, amplitude in enumerate(AMPLITUDES):
        bank, probes = _bank(k, amplitude, signs, stop, vdd, bias, loaded=k == largest)
        bias += len(BANK_BIAS) + (len(LOAD_BIAS) if k == largest else 0)
        lines += bank + [""]
        vectors += probes

    lines += [".option method=gear maxord=2 rshunt=1e9 sparse gminsteps=0",
              f".tran 1p {stop:.4e} 0 1p", ".control", "run",
              f"wrdata {DATA} " + " ".join(vectors), "echo run_done", ".endc", ".end"]
    text = "\n".join(lines) + "\n"
    lane.check_corners(text)
    meta = SlicerBench(vdd=vdd, amplitudes=AMPLITUDES, start=START, period=PERIOD, settle=SETTLE,
                       stop=stop, signs=signs, vectors=vectors)
    return text, meta


def _decision(t, v, sign, edge, swing):
    """Time from edge to the last crossing of the midpoint between the output at the edge and the
    full swing, toward sign, from the previous falling clock edge to one UI after this one.

    NaN when the output is short of that midpoint one UI after the edge, or never crosses it.
    The slicer tracks its input while clk is low, so its output is near zero when the clock
    rises and the midpoint lies near half the swing. The slave latch holds the previous bit,
    opposite to this one, and its midpoint is near zero.
    """
    end = edge + UI
    level = 0.5 * (sign * np.interp(edge, t, v) + swing)
    if sign * np.interp(end, t, v) <= level:
        return np.nan
    inside = (t >= edge - UI) & (t <= end)
    tw, vw = t[inside], sign * v[inside] - level
    rising = np.flatnonzero((vw[:-1] <= 0) & (vw[1:] > 0))
    if rising.size == 0:
        return np.nan
    i = rising[-1]
    return tw[i] - vw[i] * (tw[i + 1] - tw[i]) / (vw[i + 1] - vw[i]) - edge


def _release(t, v, sign, fall, swing):
    """Time from the falling clock edge that ends the hold to the output's fall through half
    the swing; NaN when the record ends first."""
    inside = (t >= fall - 0.2 * UI) & (t <= fall + UI)
    tw, vw = t[inside], sign * v[inside] - 0.5 * swing
    falling = np.flatnonzero((vw[:-1] > 0) & (vw[1:] <= 0))
    if falling.size == 0:
        return np.nan
    i = falling[0]
    return tw[i] - vw[i] * (tw[i + 1] - tw[i]) / (vw[i + 1] - vw[i]) - fall


def analyse(path, meta, vdd=None):
    """Timing of a finished run. Given the supply alone in place of meta, the default deck's
    meta is rebuilt from it."""
    if vdd is None:
        vdd = float(meta)
        meta = deck(vdd)[1]
    path = Path(path)
    if path.is_dir():
        path = path / DATA
    data = measure.read_wrdata(path, meta.names())
    count = len(meta.amplitudes)

    # decisions of each bank after the settling time
    banks = []
    for k in range(count):
        tag = f"b{k}"
        t, clock = data[f"clk0_{tag}"]
        slicer = data[f"sl_p_{tag}"][1] - data[f"sl_n_{tag}"][1]
        slave = data[f"la_p_{tag}"][1] - data[f"la_n_{tag}"][1]
        edges = measure.crossings(t, clock, vdd / 2)
        edges = edges[(edges > meta.settle) & (edges + UI <= t[-1])]
        if edges.size < MIN_DECISIONS:
            raise measure.MeasurementError(f"{path}: bank {k} shows {edges.size} decisions after "
                                           f"{meta.settle * 1e9:g} ns, {MIN_DECISIONS} needed")
        index = np.rint((edges - meta.start) / meta.period).astype(int)
        if (np.any(np.abs(edges - meta.start - index * meta.period) > UI / 2)
                or index.min() < 1 or index.max() >= len(meta.signs)):
            raise measure.MeasurementError(f"{path}: bank {k} clock edges off the bench's grid")
        falls = measure.crossings(t, clock, vdd / 2, rising=False)
        after = np.searchsorted(falls, edges)
        falls = np.append(falls, np.inf)[after]
        signs = np.array(meta.signs)[index]
        flips = signs != np.array(meta.signs)[index - 1]
        banks.append((t, slicer, slave, edges, falls, signs, flips))
        if k == int(np.argmax(meta.amplitudes)):
            # the summer falls for a decision of 1, and the odd slicer samples at the falling edge
            summer = data[f"sum_p_{tag}"][1] - data[f"sum_n_{tag}"][1]
            h1_full = float(np.median(-signs * np.interp(falls, t, summer, right=np.nan)))
            every_fall = measure.crossings(t, clock, vdd / 2, rising=False)
    # an even count weighs both input signs alike in the median
    decisions = min(bank[3].size for bank in banks)
    decisions -= decisions % 2

    # settled swings, the largest amplitude's as the full swing
    swing = np.array([np.median(s * np.interp(e + SWING_AT, t, v)) for t, v, _, e, _, s, _ in banks])
    latch_swing = np.array([np.median(s * np.interp(e + SWING_AT, t, v)) for t, _, v, e, _, s, _ in banks])
    largest = int(np.argmax(meta.amplitudes))
    full, latch_full = swing[largest], latch_swing[largest]
    if full <= 0 or latch_full <= 0:
        raise measure.MeasurementError(f"{path}: even {meta.amplitudes[largest] * 1e3:g} mV is not "
                                       f"decided right")

    # The slave latch moves only when the bit changes, so its delay is taken on those decisions.
    delays, latch, release, slow, changes = [], [], [], [], []
    for t, slicer, slave, edges, falls, signs, flips in banks:
        pairs = list(zip(signs[:decisions], edges[:decisions], falls[:decisions]))
        delays.append([_decision(t, slicer, s, e, full) for s, e, _ in pairs])
        moved = [_decision(t, slave, s, e, latch_full) for s, e, _ in pairs]
        latch.append(np.median(np.array(moved)[flips[:decisions]]))
        release.append([_release(t, slicer, s, f, full) for s, _, f in pairs])
        sign = signs[:decisions]
        slow.append(np.max([np.median(np.array(delays[-1])[sign == s]) for s in (1, -1)]))
        changes.append(flips[:decisions])
    delays, release = np.array(delays), np.array(release)
    right = np.all(np.isfinite(delays), axis=1)
    if not right[largest]:
        raise measure.MeasurementError(f"{path}: even {meta.amplitudes[largest] * 1e3:g} mV is not "
                                       f"decided right within one UI")
    if not h1_full > 0:
        raise measure.MeasurementError(f"{path}: the h1 pair does not follow the decision")
    # the h1 step on the decisions that change the bit, from the hold before to the hold after
    t, _, _, edges, falls, signs, flips = banks[largest]
    windows = []
    for edge, fall, sign, flip, delay in zip(edges[:decisions], falls[:decisions], signs[:decisions],
                                             flips[:decisions], delays[largest]):
        before = every_fall[every_fall < edge]
        if flip and before.size and np.isfinite(fall):
            windows.append((-sign * summer, before[-1], edge + delay, fall))
    if not windows:
        raise measure.MeasurementError(f"{path}: no decision that changes the bit to time h1 on")
    h1_t, h1_step = step_response(t, windows)

    release = np.where(np.isfinite(delays), release, np.nan)
    release = np.array([np.median(row[np.isfinite(row)]) if np.isfinite(row).any() else np.nan
                        for row in release])

    # Below a wrong amplitude a right one is not trusted. Under ~2 mV the slicer can alternate
    # on its own, pushed off the held bit, and an alternating input then looks decided.
    amplitudes = np.array(meta.amplitudes, dtype=float)
    trusted = np.array([right[amplitudes >= a].all() for a in amplitudes])
    medians = [np.where(trusted, values, np.nan) for values in (np.median(delays, axis=1), slow, latch)]
    return SlicerTiming(amplitudes=amplitudes, delays=medians[0], slow_delays=medians[1],
                        latch_delays=medians[2],
                        swings=swing, latch_swings=latch_swing, right=right, release=release,
                        decision_delays=delays, flips=np.array(changes), decisions=int(decisions),
                        h1_full=h1_full, h1_t=h1_t, h1_step=h1_step,
                        vdd=vdd)


def step_response(t, windows, grid=STEP_GRID):
    """The summer's h1 step against the time after the decision's crossing, the slowest of the
    windows at every instant.

    Each window is (v, before, crossing, after): the summer output turned so that the new
    decision raises it, the times at which the old and the new decision are held, and the
    slicer's crossing. The step runs from 0 at the old level to 1 at the new one. At each
    instant it takes the lowest share from there on, because the summer's slicers kick it past
    the new level and back at their own clock edges, and h1 has not settled until it stays.
    """
    shares = []
    for v, before, crossing, after in windows:
        old, new = np.interp([before, after], t, v)
        if not new - old > 0:
            raise measure.MeasurementError("the h1 pair does not follow the decision")
        instants = crossing + grid
        share = (np.interp(instants, t, v) - old) / (new - old)
        share[instants <= before] = 0.0
        share[instants >= after] = 1.0
        shares.append(share)
    lowest = np.clip(np.min(shares, axis=0), 0.0, 1.0)
    return grid.copy(), np.minimum.accumulate(lowest[::-1])[::-1]


def run(folder, vdd, behavioural=(), pattern=PATTERN):
    """Write the deck into a run folder, run it and analyse it.

    A folder already prepared keeps its header and netlist, so that a corner chosen with
    spice.prepare survives; an empty one is prepared at the corner that SIGNOFF_CORNER names.
    """
    folder = Path(folder)
    if not ((folder / "header.spice").exists() and (folder / "cells.spice").exists()):
        spice.prepare(folder)
    text, meta = deck(vdd, pattern)
    (folder / DECK).write_text(text)
    if behavioural:
        lane.swap_behavioural(folder, behavioural)
    spice.run_starting(folder / DECK, folder)
    return analyse(folder / DATA, meta, vdd)


def _decided(timing):
    """Amplitudes, ascending, from the smallest above which every amplitude decides right."""
    order = np.argsort(timing.amplitudes)
    amplitudes = np.asarray(timing.amplitudes, dtype=float)[order]
    delay = np.asarray(timing.delays, dtype=float)[order]
    good = np.asarray(timing.right, dtype=bool)[order] & np.isfinite(delay)
    if not good[-1]:
        raise measure.MeasurementError("the largest amplitude is not decided right")
    first = amplitudes.size - 1
    while first > 0 and good[first - 1]:
        first -= 1
    return amplitudes[first:], delay[first:]


def delay_at(timing, amplitude_v):
    """Slicer clock-to-output at an input amplitude, linear in log(amplitude) between the
    measured ones, held at the largest one's above it and infinite below the smallest decided."""
    amplitudes, delay = _decided(timing)
    values = np.abs(np.asarray(amplitude_v, dtype=float))
    result = np.full(values.shape, np.inf)
    inside = values >= amplitudes[0]
    if amplitudes.size == 1:
        result[inside] = delay[0]
    else:
        clipped = np.minimum(values[inside], amplitudes[-1])
        result[inside] = np.interp(np.log(clipped), np.log(amplitudes), delay)
    return float(result) if result.ndim == 0 else result


def sensitivity(timing, budget_s):
    """The smallest amplitude above which every amplitude decides within budget_s, interpolated
    in log(amplitude); infinite when even the largest is slower."""
    amplitudes, delay = _decided(timing)
    if delay[-1] > budget_s:
        return np.inf
    slow = np.flatnonzero(delay > budget_s)
    if slow.size == 0:
        return float(amplitudes[0])
    i = slow[-1]
    fraction = (delay[i] - budget_s) / (delay[i] - delay[i + 1])
    low, high = np.log(amplitudes[i]), np.log(amplitudes[i + 1])
    return float(np.exp(low + fraction * (high - low)))
