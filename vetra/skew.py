"""The skew bench: the forwarded clock through its driver, pair and receiver to the slice's latch clocks."""

import argparse
import os
import re
import resource
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vetra import lane, measure, spice

PERIOD = 2 * lane.UI
LEG_SKEW = 6e-12
# leg skew of each run, positive with the padn leg late
CASES = {"n_late": LEG_SKEW, "p_late": -LEG_SKEW, "zero": 0.0}
SKEWED = ("n_late", "p_late")

# TX clock legs
CLOCK_START = 50e-12
CLOCK_EDGE = 15e-12
SOURCE_OHMS = 50

# Run length and the measured window. The receiver's self-biased inverters settle with a 0.6 ns
# time constant, so the phases are measured from 1.4 ns to the end of the run. A 0.5 ps step
# moved the tt phase error by 0.1 ps against the 1 ps one.
STOP = 2.3e-9
STEP = 1e-12
SETTLE = 1.4e-9
MIN_CYCLES = 4
# The clock is taken as settled when its phase error moves by less than this over the window.
SETTLED = 0.3e-12
# A run's measured leg skew at the receiver pads must lie this close to the one it was given.
LEG_TOLERANCE = 0.3e-12

# the late leg's extra trace: a lossless 50 ohm ladder (0.9 mm of the package line)
TRACE_OHMS = 50.0
TRACE_SECTIONS = 4

# The other 15 slices' clock buffer inputs on the receiver, as the lane deck loads it.
OTHER_BUFFERS = "14f"
# Clock route of each phase across the slice: about 4 fF, the load the buffer's output stage
# was sized for, written in wire_cap units so that the wire-load study scales it too.
ROUTE_WIRE_CAPS = 27
# summer outputs at their common mode, 20 mV apart, through the summer's load
SUMMER_CM = 0.15
SUMMER_SPLIT = 0.01
SUMMER_OHMS = "{625*res_scale}"
RESET_RELEASE = 0.3e-9

VECTORS = {"padp": "v(padp)", "padn": "v(padn)", "ck": "v(rck)", "ckb": "v(rckb)",
           "clk0": "v(clk0)", "clk180": "v(clk180)", "clk3g": "v(clk3g)"}


class BenchError(measure.MeasurementError):
    pass


# netlist ports

def subckt_ports(netlist, name):
    """Port names of one subcircuit of a netlist text, continuation lines joined."""
    lines = lane.joined_lines(netlist.splitlines())
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = []
            for word in words[2:]:
                if word.lower().startswith("params:") or "=" in word:
                    break
                ports.append(word)
            return ports
    raise BenchError(f"the netlist has no subcircuit {name}")


def code_width(ports, prefix="p"):
    """Width of the code bus prefix0..prefixN-1 among the ports; a gap or a bus out of order raises."""
    indices = [int(match.group(1)) for port in ports
               if (match := re.fullmatch(rf"{prefix}(\d+)", port))]
    if not indices:
        raise BenchError(f"no {prefix}0.. code ports in {' '.join(ports)}")
    if indices != list(range(len(indices))):
        raise BenchError(f"code ports {prefix}{indices} are not {prefix}0..{prefix}{len(indices) - 1}")
    return len(indices)


def instance(name, cell, netlist, nets, buses=None, params=""):
    """An instance line with each port connected by name.

    nets maps a port to its net; buses maps a bus prefix to a function of the bit index.
    A port that neither names raises, so a changed port list can't connect silently.
    """
    buses = buses or {}
    words = [name]
    for port in subckt_ports(netlist, cell):
        if port in nets:
            words.append(nets[port])
            continue
        match = re.fullmatch(r"([a-z_]+?)(\d+)", port)
        if match and match.group(1) in buses:
            words.append(buses[match.group(1)](int(match.group(2))))
            continue
        raise BenchError(f"{cell}: nothing to connect to port {port}")
    words.append(cell)
    if params:
        words.append(params)
    return " ".join(words)


def ties(value, width):
    bits = lane.code_bits(value, width, False)
    return lambda index: "tiehi" if bits[index] else "vss"


def zero(index):
    return "vss"


# deck

def tx_clock(name, node, vdd, stop, invert=False):
    """One 6 GHz TX clock leg through 50 ohm, 15 ps edges (10-90 %).

    Both legs sit at mid-supply for the operating point, and the first pulse lasts a quarter
    period. A clock started with a whole half period offsets the receiver's AC-coupled inverters
    by about 15 mV, which then takes nanoseconds to decay (0.6 ns time constant); with the
    quarter-period start the coupled waveform's mean is zero from the first cycle.
    """
    ramp = CLOCK_EDGE / 0.8
    high = not invert
    points = [(0.0, vdd / 2)]
    time = CLOCK_START
    while time < stop:
        points += [(time - ramp / 2, points[-1][1]), (time + ramp / 2, vdd if high else 0.0)]
        high = not high
        time += PERIOD / 4 if len(points) == 3 else PERIOD / 2
    text = " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in points)
    return [f"V{name} {name}_src vss pwl({text})",
            f"R{name} {name}_src {node} {SOURCE_OHMS}"]


def leg_trace(name, start, end, delay):
    """A lossless 50 ohm trace of the given delay as an LC ladder, half capacitors at its ends."""
    tau = delay / TRACE_SECTIONS
    inductance, capacitance = TRACE_OHMS * tau, tau / TRACE_OHMS
    nodes = [start] + [f"{name}{k}" for k in range(1, TRACE_SECTIONS)] + [end]
    lines = [f"C{name}0 {start} vss {capacitance / 2:.6e}"]
    for k in range(TRACE_SECTIONS):
        last = k == TRACE_SECTIONS - 1
        lines += [f"L{name}{k + 1} {nodes[k]} {nodes[k + 1]} {inductance:.6e}",
                  f"C{name}{k + 1} {nodes[k + 1]} vss {capacitance / (2 if last else 1):.6e}"]
    return lines


def deck(netlist, vdd, leg_skew, stop=STOP):
    """The bench deck for one leg skew (positive: padn late)."""
    lines = ["* VETRA skew bench: forwarded clock to the latch clocks, "
             f"leg skew {leg_skew * 1e12:+.1f} ps (padn late when positive)",
             ".include header.spice", ".include cells.spice", ".include stripline_25mm.sp", "",
             "Vgnd vss 0 0", "Vdd vdd vss {vdd}", "Vtie tiehi vss {vdd}", ""]

    lines += ["* reference and bias"] + lane.reference_lines(("1",))
    lines += [instance("xbias", "bias", netlist, {"iref": "iref_1", "en": "tiehi", "vdd": "vdd",
                                                   "vss": "vss"}, {"ib": lambda k: f"ib{k}"}), ""]

    clock = tx_clock("ck6", "ck6", vdd, stop) + tx_clock("ck6b", "ck6b", vdd, stop, invert=True)
    lines += ["* TX clock legs (PLL output, outside the IP)"] + lane.unbroken(clock, stop)
    lines += ["Cw_ck6 ck6 vss {wire_cap}", "Cw_ck6b ck6b vss {wire_cap}", ""]

    lines += ["* forwarded clock driver and clock pair",
              instance("xtxc", "tx_driver", netlist, {"inp": "ck6", "inn": "ck6b", "padp": "txc_p",
                                                       "padn": "txc_n", "ib": "ib0", "en": "tiehi",
                                                       "vdd": "vdd", "vss": "vss"}),
              ]
    late = "n" if leg_skew > 0 else "p" if leg_skew < 0 else None
    ends = {leg: f"rxc_{leg}" if leg == late else f"pad{leg}" for leg in "pn"}
    lines += [f"xchc txc_p txc_n {ends['p']} {ends['n']} vss stripline2"]
    if late:
        lines += [f"* the {late} leg's trace is longer by {abs(leg_skew) * 1e12:.1f} ps"]
        lines += leg_trace(f"tr{late}", ends[late], f"pad{late}", abs(leg_skew))
    lines += [""]

    lines += ["* forwarded clock receiver, shared by 16 slices; 15 other clock buffers load it",
              instance("xckr", "rx_ckrcv", netlist, {"padp": "padp", "padn": "padn", "ck": "rck",
                                                      "ckb": "rckb", "vref": "vref", "ib": "ib1",
                                                      "en": "tiehi", "vdd": "vdd", "vss": "vss"}),
              f"Cload_ck rck vss {OTHER_BUFFERS}", f"Cload_ckb rckb vss {OTHER_BUFFERS}",
              "Cw_rck rck vss {wire_cap}", "Cw_rckb rckb vss {wire_cap}",
              "Cw_vref vref vss {wire_cap}", ""]

    ports = subckt_ports(netlist, "rx_clkbuf")
    width = code_width(ports)
    lines += [f"* clock buffer, phase code {1 << (width - 1)} of {1 << width} (mid range)",
              instance("xckb", "rx_clkbuf", netlist,
                       {"ck": "rck", "ckb": "rckb", "clk0": "clk0", "clk180": "clk180",
                        "cku": "cku", "cku_b": "cku_b", "en": "tiehi", "vdd": "vdd", "vss": "vss"},
                       {"p": ties(1 << (width - 1), width)}),
              "Cw_clk0 clk0 vss {wire_cap}", "Cw_clk180 clk180 vss {wire_cap}",
              f"Croute_clk0 clk0 vss {{{ROUTE_WIRE_CAPS}*wire_cap}}",
              f"Croute_clk180 clk180 vss {{{ROUTE_WIRE_CAPS}*wire_cap}}",
              "Cw_cku cku vss {wire_cap}", "Cw_cku_b cku_b vss {wire_cap}", ""]

    high, low = f"{{vdd-{SUMMER_CM - SUMMER_SPLIT:.3g}}}", f"{{vdd-{SUMMER_CM + SUMMER_SPLIT:.3g}}}"
    lines += ["* summer outputs at their common mode, even above odd",
              f"Vsume_p sume_p_src vss {high}", f"Vsume_n sume_n_src vss {low}",
              f"Rsume_p sume_p_src sume_p {SUMMER_OHMS}", f"Rsume_n sume_n_src sume_n {SUMMER_OHMS}",
              f"Vsumo_p sumo_p_src vss {low}", f"Vsumo_n sumo_n_src vss {high}",
              f"Rsumo_p sumo_p_src sumo_p {SUMMER_OHMS}", f"Rsumo_n sumo_n_src sumo_n {SUMMER_OHMS}",
              ""]

    lines += ["* latch clock loads as the receive slice connects them"]
    common = {"en": "tiehi", "vdd": "vdd", "vss": "vss"}
    slicers = (("sle", "rx_dslicer", "sume", "clk0", "clk180", "ib5"),
               ("slx", "rx_slicer", "sume", "clk0", "clk180", "ib6"),
               ("slo", "rx_dslicer", "sumo", "clk180", "clk0", "ib7"))
    for name, cell, source, clk, clkb, ib in slicers:
        lines.append(instance(f"x{name}", cell, netlist,
                              {"inp": f"{source}_p", "inn": f"{source}_n", "clk": clk, "clkb": clkb,
                               "outp": f"{name}_p", "outn": f"{name}_n", "ib": ib, **common},
                              {"t": zero, "l": zero}))
    latches = (("lae", "sle", "clk0", "clk180", "ib8"), ("lax", "slx", "clk0", "clk180", "ib9"),
               ("lao", "slo", "clk180", "clk0", "ib10"))
    for name, source, clk, clkb, ib in latches:
        lines.append(instance(f"x{name}", "cml_latch", netlist,
                              {"inp": f"{source}_p", "inn": f"{source}_n", "clk": clk, "clkb": clkb,
                               "outp": f"{name}_p", "outn": f"{name}_n", "ib": ib, **common}))
    for name, slow, ib in (("rcf", 0, "ib11"), ("rcs", 1, "ib12")):
        lines.append(instance(f"x{name}", "rx_rctap", netlist,
                              {"ep": "lae_p", "enn": "lae_n", "op": "lao_p", "onn": "lao_n",
                               "clk": "clk0", "clkb": "clk180", "outp": f"{name}_p",
                               "outn": f"{name}_n", "ib": ib, **common},
                              {"c": zero}, params=f"slow={slow}"))
    local = ["sume_p", "sume_n", "sumo_p", "sumo_n"] + [
        f"{name}_{side}" for name in ("sle", "slx", "slo", "lae", "lax", "lao", "rcf", "rcs")
        for side in "pn"]
    lines += [f"Cw_{net} {net} vss {{wire_cap}}" for net in local] + [""]

    lines += ["* divider chain on the ungated clocks",
              f"Vrst rst_src vss pwl(0 {{vdd}} {RESET_RELEASE * 1e12:.0f}p {{vdd}} "
              f"{RESET_RELEASE * 1e12 + 20:.0f}p 0)", "Rrst rst_src rst 1k"]
    chain = (("xdiv1", "cku_b", "cku", "clk3g"), ("xdiv2", "clk3g_b", "clk3g", "clk1g5"),
             ("xdiv3", "clk1g5", "clk1g5_b", "wclk"))
    for name, ck, ckb, out in chain:
        lines.append(instance(name, "clkdiv2", netlist, {"ck": ck, "ckb": ckb, "q": out,
                                                          "qb": f"{out}_b", "rst": "rst",
                                                          "vdd": "vdd", "vss": "vss"}))
    lines += [f"Cw_{net} {net} vss {{wire_cap}}" for net in
              ("rst", "clk3g", "clk3g_b", "clk1g5", "clk1g5_b", "wclk", "wclk_b")] + [""]

    lines += [".option method=gear maxord=2 rshunt=1e9 sparse gminsteps=0 reltol=2e-3",
              f".tran {STEP * 1e12:g}p {stop:.4e} 0 {STEP * 1e12:g}p", ".control", "run",
              "wrdata skew.txt " + " ".join(VECTORS.values()), "echo run_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# measurement

def _window(t, v, start):
    t, v = measure._record(t, v)
    if start >= t[-1]:
        raise BenchError(f"the record ends at {t[-1]:.4g} s, before the window's start {start:.4g} s")
    return t, v


def _crossings(t, v, level, start, rising=True):
    edges = measure.crossings(t, v, level, rising)
    return edges[edges > start]


def _check_period(edges, period, name):
    gaps = np.diff(edges)
    if np.any(np.abs(gaps - period) > 0.1 * period):
        raise BenchError(f"{name}: rising edges {1e12 * gaps.min():.1f} to {1e12 * gaps.max():.1f} ps "
                         f"apart, not every {1e12 * period:.1f} ps")


def phase_errors(t, first, second, level, start, period=PERIOD, names=("clk0", "clk180")):
    """Deviation from half a period of each rising-to-rising interval between two clock phases.

    Each pair of consecutive rising edges of one phase must hold exactly one rising edge of the
    other. Its error is the interval from the first edge to it less half the local period, for
    both phases, so first-to-second and second-to-first intervals are both counted. Crossings
    are those of `level` after `start`.
    """
    t, a = _window(t, first, start)
    _, b = _window(t, second, start)
    rises = [_crossings(t, a, level, start), _crossings(t, b, level, start)]
    for edges, name in zip(rises, names):
        if edges.size < MIN_CYCLES + 1:
            raise BenchError(f"{name}: {edges.size} rising edges after {1e9 * start:.2f} ns, "
                             f"need {MIN_CYCLES + 1}")
        _check_period(edges, period, name)
    errors = []
    for own, other, name in ((rises[0], rises[1], names[1]), (rises[1], rises[0], names[0])):
        for left, right in zip(own[:-1], own[1:]):
            inside = other[(other > left) & (other <= right)]
            if inside.size != 1:
                raise BenchError(f"{name}: {inside.size} rising edges in one period of the other phase")
            errors.append(inside[0] - left - (right - left) / 2)
    return np.array(errors)


def duty_errors(t, v, level, start, period=PERIOD, name="clock"):
    """High time less half the local period, for every whole cycle after start."""
    t, v = _window(t, v, start)
    rises = _crossings(t, v, level, start)
    falls = _crossings(t, v, level, start, rising=False)
    if rises.size < MIN_CYCLES + 1:
        raise BenchError(f"{name}: {rises.size} rising edges after {1e9 * start:.2f} ns")
    _check_period(rises, period, name)
    errors = []
    for left, right in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > left) & (falls < right)]
        if inside.size != 1:
            raise BenchError(f"{name}: {inside.size} falling edges in one period")
        errors.append(inside[0] - left - (right - left) / 2)
    return np.array(errors)


def edge_times(t, v, vdd, start, name="clock"):
    """The slowest 20-80 % rise and fall after start, each edge taken around its mid-supply crossing.

    An edge cut off by the end of the record, within a quarter period of it, is left out.
    """
    t, v = _window(t, v, start)
    result = []
    for rising in (True, False):
        low = _crossings(t, v, 0.2 * vdd, start - PERIOD, rising)
        high = _crossings(t, v, 0.8 * vdd, start - PERIOD, rising)
        middle = _crossings(t, v, 0.5 * vdd, start, rising)
        middle = middle[middle < t[-1] - PERIOD / 4]
        if middle.size < MIN_CYCLES:
            raise BenchError(f"{name}: {middle.size} edges after {1e9 * start:.2f} ns")
        before, after = (low, high) if rising else (high, low)
        times = []
        for mid in middle:
            early, late = before[before <= mid], after[after >= mid]
            if not early.size or not late.size or late[0] - early[-1] > PERIOD / 2:
                raise BenchError(f"{name}: an edge at {1e9 * mid:.3f} ns does not span 20 to 80 %")
            times.append(late[0] - early[-1])
        result.append(max(times))
    return tuple(result)


def leg_skew(t, padp, padn, start):
    """Delay of the padn leg after the padp leg, each crossing its own mid level.

    The driver's rising and falling pad edges differ in shape, so the padp rise to padn fall
    and the padp fall to padn rise delays differ by a few tenths of a picosecond either way. Each
    kind is averaged on its own and the two means are averaged, so a window that holds one more
    edge of one kind does not move the figure.
    """
    t, p = _window(t, padp, start)
    _, n = _window(t, padn, start)
    keep = t > start
    means = []
    for sign, first, second in ((1, p, n), (-1, n, p)):
        swing = [wave[keep].max() - wave[keep].min() for wave in (first, second)]
        if min(swing) <= 0:
            raise BenchError("a pad leg does not swing")
        rises = _crossings(t, first, (first[keep].max() + first[keep].min()) / 2, start)
        falls = _crossings(t, second, (second[keep].max() + second[keep].min()) / 2, start,
                           rising=False)
        delays = []
        for rise in rises:
            if falls.size:
                nearest = falls[np.argmin(np.abs(falls - rise))]
                if abs(nearest - rise) < PERIOD / 4:
                    delays.append(sign * (nearest - rise))
        if len(delays) < MIN_CYCLES // 2:
            raise BenchError("the pad legs' edges do not pair up")
        means.append(np.mean(delays))
    return float(np.mean(means))


@dataclass
class Result:
    phase_skew: float
    phase_spread: float
    duty_error: float
    rise: float
    fall: float
    ckrcv_skew: float
    ckrcv_duty_error: float
    leg_skew: float


def analyse(data, vdd, start=SETTLE):
    """Figures of one run from its vectors ({name: (t, v)})."""
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise BenchError(f"missing vectors: {' '.join(missing)}")
    t = data["clk0"][0]
    level = vdd / 2
    values = {name: data[name][1] for name in VECTORS}
    errors = phase_errors(t, values["clk0"], values["clk180"], level, start)
    spread = float(np.ptp(errors[:errors.size // 2]))
    duty = max(np.abs(duty_errors(t, values[name], level, start, name=name)).max()
               for name in ("clk0", "clk180"))
    edges = [edge_times(t, values[name], vdd, start, name) for name in ("clk0", "clk180")]
    receiver = phase_errors(t, values["ck"], values["ckb"], level, start, names=("ck", "ckb"))
    receiver_duty = max(np.abs(duty_errors(t, values[name], level, start, name=name)).max()
                        for name in ("ck", "ckb"))
    divider = _crossings(t, values["clk3g"], level, start)
    if divider.size < MIN_CYCLES // 2:
        raise BenchError("the divider chain does not run")
    return Result(phase_skew=float(np.abs(errors).max()), phase_spread=spread,
                  duty_error=float(duty), rise=max(e[0] for e in edges),
                  fall=max(e[1] for e in edges), ckrcv_skew=float(np.abs(receiver).max()),
                  ckrcv_duty_error=float(receiver_duty),
                  leg_skew=leg_skew(t, values["padp"], values["padn"], start))


def worst(values):
    """The key and value of the largest of a {key: value} map."""
    if not values:
        raise BenchError("nothing to pick the worst of")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def check(results):
    """Raise when a run is not settled or its leg skew at the pads is not the one given."""
    for name, result in results.items():
        if result.phase_spread > SETTLED:
            raise BenchError(f"{name}: the phase error moves by {1e12 * result.phase_spread:.2f} ps "
                             "over the window, not settled")
        if abs(result.leg_skew - CASES[name]) > LEG_TOLERANCE:
            raise BenchError(f"{name}: leg skew at the pads {1e12 * result.leg_skew:+.2f} ps, "
                             f"given {1e12 * CASES[name]:+.2f} ps")


# runs

def run_case(folder, vdd, leg_skew):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    spice.prepare(folder)
    text = deck((folder / "cells.spice").read_text(), vdd, leg_skew)
    lane.check_corners(text)
    (folder / "skew.sp").write_text(text)
    shutil.copy(lane.CHANNEL, folder / "stripline_25mm.sp")
    spice.run_starting(folder / "skew.sp", folder, timeout=1800)
    return measure.read_wrdata(folder / "skew.txt", list(VECTORS))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def report(results):
    skewed = {name: results[name] for name in SKEWED}
    _, phase = worst({name: r.phase_skew for name, r in skewed.items()})
    figure("phase_skew_ps", 1e12 * phase)
    figure("phase_skew_n_late_ps", 1e12 * results["n_late"].phase_skew)
    figure("phase_skew_p_late_ps", 1e12 * results["p_late"].phase_skew)
    figure("phase_skew_zero_leg_ps", 1e12 * results["zero"].phase_skew)
    figure("duty_error_ps", 1e12 * worst({n: r.duty_error for n, r in skewed.items()})[1])
    figure("duty_error_zero_leg_ps", 1e12 * results["zero"].duty_error)
    figure("clk_rise_20_80_ps", 1e12 * worst({n: r.rise for n, r in results.items()})[1])
    figure("clk_fall_20_80_ps", 1e12 * worst({n: r.fall for n, r in results.items()})[1])
    figure("ckrcv_skew_ps", 1e12 * worst({n: r.ckrcv_skew for n, r in skewed.items()})[1])
    figure("ckrcv_skew_zero_leg_ps", 1e12 * results["zero"].ckrcv_skew)
    figure("ckrcv_duty_error_ps", 1e12 * worst({n: r.ckrcv_duty_error for n, r in skewed.items()})[1])
    figure("leg_skew_n_late_ps", 1e12 * results["n_late"].leg_skew)
    figure("leg_skew_p_late_ps", 1e12 * results["p_late"].leg_skew)


def main(argv=None):
    parser = argparse.ArgumentParser(description="VETRA skew bench at one corner.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    table = spice.corners()
    if args.corner not in table:
        print(f"error: unknown corner {args.corner}", file=sys.stderr)
        return 1
    vdd = float(os.environ.get("SIGNOFF_VDD", table[args.corner]["vdd"]))
    os.environ["SIGNOFF_CORNER"] = args.corner
    run_dir = Path(args.out) if args.out else spice.ROOT / "build" / "runs" / "skew" / args.corner
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(run_case, run_dir / name, vdd, skew)
                       for name, skew in CASES.items()}
            results = {name: analyse(future.result(), vdd) for name, future in futures.items()}
        check(results)
        report(results)
    except (spice.SimulationError, measure.MeasurementError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figure("bench_cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
