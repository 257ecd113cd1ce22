"""The VETRA lane deck: TX slice, forwarded clock, coupled channel, RX slice, and its measurement."""

import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vetra import measure, spice, txstim

UI = 1.0 / 12e9
ROOT = spice.ROOT
CHANNEL = ROOT / "channel" / "stripline_25mm.sp"
LEVELS = ROOT / "cells" / "levels"

# code buses of rx_slice: name, width, signed
BUSES = [("st", 6, True), ("eh", 6, False), ("ea", 6, False), ("eb", 6, False), ("eo", 6, True),
         ("oh", 6, False), ("oa", 6, False), ("ob", 6, False), ("oo", 6, True),
         ("et", 6, True), ("xt", 6, True), ("ot", 6, True), ("xl", 7, True),
         ("fc", 4, False), ("sc", 4, False), ("ph", 6, False)]

COMPARED = 127
# The RC taps' capacitors and the channel's memory flush within about 32 UI, so the compare
# starts that long after both slicer clocks run, and never before 32 UI of data have been sent.
FLUSH = 32
PREAMBLE = FLUSH
# The RX dividers leave reset once the receive clock runs (from 1.0 to 1.15 ns after a supply
# ramp in the power-up bench), and the demux words are valid two words after that.
RESET_RELEASE = 2.0e-9
WORD_FLUSH = 16

# stop time of the lane
# The lanes' receive clocks run from 0.48 to 0.97 ns, so a stop time made for clocks running
# by 1.2 ns leaves every corner its compared words. A later clock compares fewer bits, and the
# bits_compared row catches it.
WORD = 8
LATEST_CLOCK_START = 1.2e-9
COMPARED_WORDS = 17
RESIDUAL_TAPS = 16
# post-cursors 17 to 32 fitted in groups of four, which lowers the fit's floor (4.40 to 4.07 %
# on a 165-bit ss_cold lane)
LONG_GROUP = 4
# A sampling instant sees the bit launched SAMPLE_LATENCY before it (TX, channel and front end),
# and the demux shows that bit DEMUX_LATENCY after the instant, read half a word clock after its
# edge (3.3 and 14.3 UI in a tt lane). Each alignment searches only the bits that these
# windows allow, a few bits wide, so an aggressor's pattern or one of the victim's own bits
# from elsewhere in the run can't pass for the victim.
SAMPLE_LATENCY = (2.0 * UI, 5.0 * UI)
DEMUX_LATENCY = (12.5 * UI, 16.0 * UI)
# Every PRBS7 seed gives the same sequence shifted, so an aggressor on PRBS7 could pass the
# check in the victim's place. The aggressors run PRBS9 and PRBS11 instead.
SEEDS = {"data": 0x7F, "aggressor_a": 0x1FF, "aggressor_b": 0x7FF}


def patterns(count):
    """Victim (PRBS7) and aggressor A (PRBS9) and B (PRBS11) bits of a lane or block run."""
    return (measure.prbs7(count, SEEDS["data"]), measure.prbs9(count, SEEDS["aggressor_a"]),
            measure.prbs11(count, SEEDS["aggressor_b"]))


def code_bits(value, width, signed):
    low, high = (-(1 << (width - 1)), (1 << (width - 1)) - 1) if signed else (0, (1 << width) - 1)
    if not low <= int(value) <= high:
        raise ValueError(f"code {value} outside {low}..{high}")
    word = int(value) & ((1 << width) - 1)
    return [(word >> bit) & 1 for bit in range(width)]


def code_nets(codes):
    nets = []
    for name, width, signed in BUSES:
        nets += ["tiehi" if bit else "vss" for bit in code_bits(codes.get(name, 0), width, signed)]
    return nets


@dataclass
class Stimulus:
    bits: np.ndarray
    aggressor_a: np.ndarray
    aggressor_b: np.ndarray
    start: float = 1.0e-9
    edge: float = 20e-12
    clock_edge: float = 15e-12
    leg_skew: float = 0.0
    end: float = None

    @property
    def stop(self):
        if self.end is not None:
            return self.end
        return self.start + (len(self.bits) + 24) * UI


def latest_compare_start(start):
    """The compare start of analyse for receive clocks that run by LATEST_CLOCK_START."""
    return max(start + PREAMBLE * UI, LATEST_CLOCK_START + FLUSH * UI,
               RESET_RELEASE + WORD_FLUSH * UI)


def lane_stop(start):
    """Stop time that leaves COMPARED_WORDS demux words after the latest compare start.

    analyse reads a word 8 UI after its clk1g5 edge, and takes the edges strictly between the
    compare start and 8 UI before the stop. Half a UI more keeps an edge that falls on either
    end of that window from costing a word.
    """
    return latest_compare_start(start) + (COMPARED_WORDS + 1) * WORD * UI + UI / 2


def lane_bits(start):
    """Bits sent in a lane: whole words up to the stop time, so that the last word read is one sent."""
    slots = int(np.ceil((lane_stop(start) - start) / UI))
    return WORD * int(np.ceil(slots / WORD))


def lane_stimulus(start):
    bits, aggressor_a, aggressor_b = patterns(lane_bits(start))
    return Stimulus(bits=bits, aggressor_a=aggressor_a, aggressor_b=aggressor_b, start=start,
                    end=lane_stop(start))


def _pwl_text(points):
    return " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in points)


def serial_pwl(name, node, bits, start, edge, level, source_ohms=100, invert=False):
    """Serial NRZ bits with a 10-90 % edge, so each straight ramp lasts edge / 0.8.

    The ramp's corners then sit 12.5 ps either side of the bit grid, 3.1 ps from the TX clock
    source's corners (which are 9.4 ps either side of the same grid).
    """
    values = (1 - bits) if invert else bits
    ramp = edge / 0.8
    points = [(0.0, values[0] * level)]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            time = start + index * UI
            points.append((time - ramp / 2, values[index - 1] * level))
            points.append((time + ramp / 2, values[index] * level))
    text = _pwl_text(points)
    return [f"V{name} {name}_src vss pwl({text})", f"R{name} {name}_src {node} {source_ohms}"]


def snapped_pwl(name, node, bits, start, clock_text, level, stop, source_ohms=100, invert=False):
    """Serial NRZ bits whose ramps start and end on the clock source's corners.

    Each bit boundary start + i UI takes the clock edge centred on it, so the deck's kinks fall
    at the clock's alone. As PWL sources, corners 3 ps from the clock's were breakpoints of their
    own and cost 2 % of the lane's time points. The times are written to the attosecond, well
    inside ngspice's merging of breakpoints. Boundaries from the stop time on are left out.
    """
    values = (1 - bits) if invert else bits
    corners = source_corners("\n".join(clock_text + [f".tran 1p {stop + UI:.6e}"]))
    # the stop may fall inside the last edge
    pairs = corners[:corners.size - corners.size % 2].reshape(-1, 2)
    middles = pairs.mean(axis=1)
    points = [(0.0, values[0] * level)]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        time = start + index * UI
        if time >= stop:
            break
        nearest = int(np.argmin(np.abs(middles - time)))
        if abs(middles[nearest] - time) > 1e-12:
            raise ValueError(f"no clock edge at bit boundary {index} ({time * 1e12:.3f} ps)")
        early, late = pairs[nearest]
        points += [(early, values[index - 1] * level), (late, values[index] * level)]
    text = " ".join(f"{t * 1e12:.6f}p {v:.4g}" for t, v in points)
    return [f"V{name} {name}_src vss pwl({text})", f"R{name} {name}_src {node} {source_ohms}"]


def clock_pwl(name, node, period, start, edge, level, stop, delay=0.0, invert=False):
    state = level if invert else 0.0
    points = [(0.0, state)]
    time = start + delay
    while time < stop:
        points += [(time - edge / 2, state), (time + edge / 2, level - state)]
        state = level - state
        time += period / 2
    text = _pwl_text(points)
    return [f"V{name} {name}_src vss pwl({text})", f"R{name} {name}_src {node} 50"]


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.I)
SOURCE = re.compile(r"\b(pwl|pulse)\s*\(([^)]*)\)", re.I)
# sharper than this, two corners are one breakpoint to ngspice
SAME_CORNER = 1e-15


def spice_number(word):
    match = NUMBER.match(word.strip())
    if not match:
        raise ValueError(f"not a number: {word!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


# a B-source's waveform in time, as unbroken writes it
TIME_PWL = re.compile(r"\bpwl\s*\(\s*time\s*,([^)]*)\)", re.I)


def joined_lines(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def source_points(line, stop):
    """The (time, value) corners of one PWL, PULSE or B-source PWL line, the value as written.

    A PULSE starts at its first value and repeats until the cycle that holds the stop time
    ends, or for its count of cycles. Any other line has no corners.
    """
    head = line[:1].lower()
    if head == "b":
        sources = [("pwl", body) for body in TIME_PWL.findall(line)]
    elif head in ("v", "i"):
        sources = SOURCE.findall(line)
    else:
        return []
    points = []
    for kind, body in sources:
        words = body.replace(",", " ").split()
        if kind.lower() == "pwl":
            if len(words) % 2:
                raise ValueError(f"odd PWL list: {line[:60]}")
            points += [(spice_number(t), value) for t, value in zip(words[0::2], words[1::2])]
            continue
        if len(words) < 7:
            raise ValueError(f"PULSE needs a period: {line[:60]}")
        low, high = words[:2]
        delay, rise, fall, width, period = (spice_number(w) for w in words[2:7])
        cycles = int(spice_number(words[7])) if len(words) > 7 else None
        points.append((0.0, low))
        cycle = 0
        while delay + cycle * period <= stop and (cycles is None or cycle < cycles):
            base = delay + cycle * period
            points += [(base, low), (base + rise, high), (base + rise + width, high),
                       (base + rise + width + fall, low)]
            cycle += 1
    return points


def source_corners(text):
    """Every corner time of the PWL and PULSE sources in a deck, sorted, up to the .tran stop.

    B-sources count with their PWL in time. A PULSE repeats until the stop time or its count
    of cycles.
    """
    lines = joined_lines(text.splitlines())
    stop = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".tran":
            stop = spice_number(words[2])
    if stop is None:
        raise ValueError("the deck has no .tran line")
    corners = [time for line in lines for time, _ in source_points(line, stop)]
    return np.array(sorted(t for t in corners if 0 < t <= stop))


def unbroken(lines, stop):
    """The lines with each PWL and PULSE voltage source made a B-source of the same waveform.

    After every breakpoint ngspice cuts its step to a tenth of the gap to the next one and falls
    back to first order, and the sources' corners cost the lane about 8 % of its time points. A
    B-source sets no breakpoints. Past its last point it goes on along its last segment, so each
    waveform ends with a flat point a nanosecond past the stop.

    Source stepping scales the independent sources but not a B-source, and the cold lane's
    first warm operating point did not converge in 8 minutes with the stimuli at full level and
    the supplies near zero. A DC source therefore keeps each waveform's starting value and the
    B-source in series with it adds the change from there, which is zero at the operating point.
    """
    out = []
    for line in joined_lines(lines):
        words = line.split()
        if not (words and words[0][:1].lower() == "v" and SOURCE.search(line)):
            out.append(line)
            continue
        points = []
        for time, value in source_points(line, stop):
            if points and time <= points[-1][0]:
                if time < points[-1][0]:
                    raise ValueError(f"PWL times go back: {line[:60]}")
                points.pop()
            points.append((time, value))
        if points[0][0] != 0:
            raise ValueError(f"the waveform has no value at time zero: {line[:60]}")
        points.append((max(points[-1][0], stop) + 1e-9, points[-1][1]))
        name, plus, minus = words[:3]
        start = points[0][1].strip("{}")
        steps = [f"{time * 1e12:.6f}p, {{{value.strip('{}')}-{start}}}" for time, value in points]
        rows = [", ".join(steps[index:index + 6]) for index in range(0, len(steps), 6)]
        out += [f"{name} {plus} {plus}_step dc {points[0][1]}",
                f"B{name[1:]} {plus}_step {minus} v = pwl(time, {rows[0]}"]
        out += [f"+ , {row}" for row in rows[1:]]
        out[-1] += ")"
    return out


def closest_corners(text):
    """The smallest gap between two distinct source corners of a deck, in seconds."""
    corners = source_corners(text)
    gaps = np.diff(corners)
    gaps = gaps[gaps > SAME_CORNER]
    if gaps.size == 0:
        raise ValueError("the deck has fewer than two distinct source corners")
    return float(gaps.min())


def check_corners(text, least=2e-12):
    """Raise when two source corners of a deck lie closer than `least` without coinciding.

    Corners a fraction of a picosecond apart force femtosecond steps, after which the lane's
    transient can stop with "timestep too small".
    """
    gap = closest_corners(text)
    if gap < least:
        raise ValueError(f"two source corners lie {gap * 1e12:.3f} ps apart (at least "
                         f"{least * 1e12:g} ps needed)")
    return gap


TX_START = txstim.TxStart()


def reference_lines(names):
    """The 20 uA references from outside the IP, each with 1 MOhm of output resistance.

    The shunt returns to 0.35 V, near the bias pin's own voltage (0.29 to 0.46 V over the
    corners), so the pin draws 20 uA within 0.6 %. A shunt to vss would add its own current to
    the pin's. The zero-volt source in series reads the pin current.
    """
    lines = ["Vref_hold ref_hold vss 0.35"]
    for name in names:
        lines += [f"Vref_{name} iref_{name} iref_{name}_ext 0",
                  f"Iref_{name} iref_{name}_ext vss 20u",
                  f"Rref_{name} iref_{name}_ext ref_hold 1meg"]
    return lines


def slice_start():
    """Time at which the transmit slice opens serial bit 0, the reference of every bit time."""
    return float(TX_START.slot_start(0))


def clock_lines(stim, level, mode):
    """The 6 GHz TX clock legs (a PLL outside the IP), through 50 ohm with real edges."""
    if mode == "slice":
        return txstim.clock_sources(TX_START, edge=stim.clock_edge, skew=stim.leg_skew,
                                    nodes=("ck6", "ck6b"))
    lines = clock_pwl("ck6", "ck6", 2 * UI, stim.start, stim.clock_edge, level, stim.stop)
    return lines + clock_pwl("ck6b", "ck6b", 2 * UI, stim.start, stim.clock_edge, level, stim.stop,
                             delay=stim.leg_skew, invert=True)


def tx_lines(stim, level, mode, ib, supply):
    """The data transmitter: the whole slice, or only its driver fed with the serial stream."""
    if mode == "slice":
        if abs(stim.start - slice_start()) > 1e-15:
            raise ValueError("a slice-mode stimulus must start at the slice's first bit slot")
        nodes = tuple(f"txd{index}" for index in range(8))
        data, _ = txstim.data_sources(stim.bits, TX_START, nodes=nodes)
        lines = data + txstim.reset_source(TX_START, node="txrst")
        lines += [f"xtx {' '.join(nodes)} ck6 ck6b txrst sclk wclk_tx tx_pad tx_padn {ib} {supply} "
                  f"{supply} vss tx_slice"]
        return lines + [f"Cw_{node} {node} vss {{wire_cap}}" for node in nodes + ("txrst",)]
    if mode == "serial":
        lines = serial_pwl("txd", "txd", stim.bits, stim.start, stim.edge, level)
        lines += serial_pwl("txdb", "txdb", stim.bits, stim.start, stim.edge, level, invert=True)
        return lines + [f"xtxd txd txdb tx_pad tx_padn {ib} {supply} {supply} vss tx_driver",
                        "Cw_txd txd vss {wire_cap}", "Cw_txdb txdb vss {wire_cap}"]
    raise ValueError(f"unknown TX mode {mode}")


@dataclass
class LaneDeck:
    codes: dict
    stimulus: Stimulus
    vdd: float
    tx_mode: str = "serial"
    probes: list = field(default_factory=list)

    def text(self):
        stim = self.stimulus
        level = self.vdd
        lines = ["* VETRA lane: PRBS7 through pads and the 25 mm channel, both aggressors switching",
                 ".include header.spice", ".include cells.spice",
                 ".include tx_slice.sp", ".include rx_slice.sp", ".include stripline_25mm.sp", ""]

        lines += ["* supplies, split for the energy figure",
                  "Vgnd vss 0 0", "Vtx vdd_tx vss {vdd}", "Vtxc vdd_txc vss {vdd}", "Vagg vdd_agg vss {vdd}",
                  "Vrx vdd_rx vss {vdd}", "Vck vdd_ck vss {vdd}", "Vtie tiehi vss {vdd}", ""]

        lines += ["* references from outside the IP"] + reference_lines(("tx", "rx", "ck")) + [""]
        lines += ["xbtx iref_tx ib_txd ib_txc ib_aga ib_agb ib_t4 ib_t5 ib_t6 ib_t7 ib_t8 ib_t9 "
                  "ib_t10 ib_t11 ib_t12 ib_t13 ib_t14 ib_t15 vdd_tx vdd_tx vss bias",
                  "xbck iref_ck ib_ck ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_c6 ib_c7 ib_c8 ib_c9 "
                  "ib_c10 ib_c11 ib_c12 ib_c13 ib_c14 ib_c15 vdd_ck vdd_ck vss bias", ""]

        clock = clock_lines(stim, level, self.tx_mode)
        lines += ["* TX clock (PLL output, outside the IP)"] + unbroken(clock, stim.stop)
        lines += ["Cw_ck6 ck6 vss {wire_cap}", "Cw_ck6b ck6b vss {wire_cap}", ""]

        lines += ["* data TX"] + unbroken(tx_lines(stim, level, self.tx_mode, "ib_txd", "vdd_tx"),
                                           stim.stop)
        lines += ["", "* forwarded clock driver"]
        lines += ["xtxc ck6 ck6b txc_p txc_n ib_txc vdd_txc vdd_txc vss tx_driver", ""]

        lines += ["* aggressors, their own seeds, edges on the clock's"]
        for name, bits in (("aga", stim.aggressor_a), ("agb", stim.aggressor_b)):
            for suffix, invert in (("", False), ("b", True)):
                source = snapped_pwl(name + suffix, name + suffix, bits, stim.start, clock[:1], level,
                                     stim.stop, invert=invert)
                lines += unbroken(source, stim.stop)
        lines += ["xtxa aga agab aga_pad aga_padn ib_aga vdd_agg vdd_agg vss tx_driver",
                  "xtxb agb agbb agb_pad agb_padn ib_agb vdd_agg vdd_agg vss tx_driver", ""]

        lines += ["* package", "xch aga_pad tx_pad agb_pad aga_rx rx_pad agb_rx vss stripline3",
                  "xchc txc_p txc_n rxc_p rxc_n vss stripline2",
                  "xterma aga_rx aga_in vdd_agg vss rx_term", "xtermb agb_rx agb_in vdd_agg vss rx_term", ""]

        lines += ["* forwarded clock receiver, shared by 16 slices; 15 other clock buffers load it",
                  "xckr rxc_p rxc_n rck rckb vref ib_ck vdd_ck vdd_ck vss rx_ckrcv",
                  "Cload_ck rck vss 14f", "Cload_ckb rckb vss 14f", ""]

        lines += ["* divider reset and controls",
                  f"Vrst rst_src vss pwl(0 {{vdd}} {RESET_RELEASE * 1e12:.0f}p {{vdd}} "
                  f"{RESET_RELEASE * 1e12 + 20:.0f}p 0)", "Rrst rst_src rst 1k",
                  "Vcal cal vss 0", "Vclken clken vss {vdd}", ""]

        ports = (["rx_pad", "rck", "rckb", "vref", "iref_rx", "vdd_rx", "vdd_rx", "vdd_rx", "cal", "clken", "rst"]
                 + [f"{p}{i}" for p in "exo" for i in range(4)]
                 + ["clk3g", "clk1g5", "wclk"] + code_nets(self.codes) + ["vdd_rx", "vss"])
        lines += ["* receive slice", "xrx " + " ".join(ports) + " rx_slice", ""]
        lines += [f"Cw_{n} {n} vss {{wire_cap}}" for n in
                  ["aga", "agab", "agb", "agbb", "rst", "vref", "rck", "rckb"]]

        stop = stim.stop
        vectors = ["v(xrx.sume_p)", "v(xrx.sume_n)", "v(xrx.sumo_p)", "v(xrx.sumo_n)",
                   "v(xrx.clk0)", "v(xrx.clk180)", "v(clk1g5)"]
        vectors += [f"v({p}{i})" for p in "eox" for i in range(4)]
        vectors += ["i(Vtx)", "i(Vrx)", "i(Vtxc)", "i(Vck)", "v(tx_pad)", "v(rx_pad)", "v(vref)"]
        vectors += self.probes
        # 1 Gohm on every node: the bias mirrors' operating point needs it at the cold corners.
        # Keep the sparse solver. The other one ngspice offers fails this transient's operating
        # point and stops the run at a clock corner with "timestep too small".
        # gmin stepping always fails on this deck before source stepping converges, so it is
        # skipped; reltol 2e-3 cuts the rejected steps by a factor of ten.
        lines += [".option method=gear maxord=2 rshunt=1e9 sparse gminsteps=0 reltol=2e-3",
                  f".tran 1p {stop:.6e} 0 1p",
                  ".control", "run",
                  "wrdata lane.txt " + " ".join(vectors),
                  "echo run_done", ".endc", ".end"]
        self.vectors = vectors
        return "\n".join(lines) + "\n"


VECTOR_NAMES = (["sume_p", "sume_n", "sumo_p", "sumo_n", "clk0", "clk180", "clk1g5"]
                + [f"{p}{i}" for p in "eox" for i in range(4)]
                + ["i_tx", "i_rx", "i_txc", "i_ck", "tx_pad", "rx_pad", "vref"])


def write(run_dir, deck, behavioural=()):
    """Write the lane deck and the netlists it includes into a prepared run folder."""
    run_dir = Path(run_dir)
    text = deck.text()
    check_corners(text)
    (run_dir / "lane.sp").write_text(text)
    for name in ("tx_slice.sp", "rx_slice.sp"):
        source = LEVELS / name
        if source.exists():
            shutil.copy(source, run_dir / name)
        else:
            (run_dir / name).write_text("* not used\n")
    shutil.copy(CHANNEL, run_dir / "stripline_25mm.sp")
    if behavioural:
        swap_behavioural(run_dir, behavioural)
    return run_dir / "lane.sp"


def swap_behavioural(run_dir, names):
    """Replace the named cells of a run folder's netlist by their behavioural stand-ins."""
    path = Path(run_dir) / "cells.spice"
    cells = "\n".join(_drop_subckts(path.read_text(), names))
    for name in names:
        cells += "\n" + (ROOT / "cells" / "behavioural" / f"{name}.sp").read_text()
    path.write_text(cells)


def _drop_subckts(text, names):
    keep, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] in names:
            skipping = True
        if not skipping:
            keep.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return keep


@dataclass
class LaneResult:
    prbs_errors: int
    bits_compared: int
    eye_height_mv: float
    eye_width_ui: float
    residual_isi_pct: float
    residual_floor_pct: float
    residual_samples_needed: int
    energy_pj_per_bit: float
    slicer_errors: int
    samples: np.ndarray
    sample_bits: np.ndarray
    sample_times: np.ndarray
    clocks_running: float
    compare_start: float
    residual: measure.Residual
    sample_latency_ui: float = float("nan")
    demux_latency_ui: float = float("nan")


def offset_window(first, latency, start, sent, overlap):
    """Offsets into the sent bits that an alignment may take: bit n was launched at
    start + n UI, and the first received bit, seen at `first`, lags its launch by a time within
    `latency`. Raises when the window leaves fewer than `overlap` bits to compare."""
    low = int(np.ceil((first - start - latency[1]) / UI - 1e-6))
    high = int(np.floor((first - start - latency[0]) / UI + 1e-6))
    if low < 0 or high > sent - overlap or low > high:
        raise measure.MeasurementError(f"the first received bit at {first * 1e9:.3f} ns allows "
                                       f"sent bits {low} to {high}, outside 0 to {sent - overlap}")
    return range(low, high + 1)


def word_bits(data, edges, half):
    """Received bits from the demux outputs, one word of eight per 1.5 GHz period.

    Each output is read half a period after the rising edge of clk1g5 that updates it.
    """
    words = []
    for name in DEMUX_ORDER:
        t, v = data[name]
        words.append(measure.sample(t, v, edges + half))
    table = np.array(words) > 0.5 * np.max([np.max(data[name][1]) for name in DEMUX_ORDER])
    return table.T.reshape(-1).astype(np.int8)


# q1 of a demux stage is taken half a clock before q0 and shown with it, so each word runs
# from the highest output index down; the odd bit of a pair leaves the TX first
DEMUX_ORDER = ["o3", "e3", "o2", "e2", "o1", "e1", "o0", "e0"]


def analyse(run_dir, stim, vdd):
    data = measure.read_wrdata(Path(run_dir) / "lane.txt", VECTOR_NAMES)
    t = data["clk0"][0]
    half = vdd / 2

    # compare start: after the preamble, a flush after both slicer clocks run, and two words
    # after the dividers leave reset, which they may do only once the clocks run
    clocks_running = max(measure.clock_start(t, data[name][1], half, 2 * UI)
                         for name in ("clk0", "clk180"))
    if clocks_running > RESET_RELEASE:
        raise measure.MeasurementError(f"the receive clocks run only from {clocks_running * 1e9:.2f} ns, "
                                       f"after the dividers leave reset at {RESET_RELEASE * 1e9:.2f} ns")
    first = max(stim.start + PREAMBLE * UI, clocks_running + FLUSH * UI,
                RESET_RELEASE + WORD_FLUSH * UI)

    # sampling instants and summer samples
    even = measure.crossings(t, data["clk0"][1], half)
    odd = measure.crossings(t, data["clk180"][1], half)
    sume = data["sume_p"][1] - data["sume_n"][1]
    sumo = data["sumo_p"][1] - data["sumo_n"][1]
    last = t[-1] - UI
    even = even[(even > first) & (even < last)]
    odd = odd[(odd > first) & (odd < last)]
    times = np.concatenate([even, odd])
    values = np.concatenate([measure.sample(t, sume, even), measure.sample(t, sumo, odd)])
    phase = np.concatenate([np.zeros(even.size, int), np.ones(odd.size, int)])
    order = np.argsort(times)
    times, values, phase = times[order], values[order], phase[order]

    # which sent bit each instant sees
    decided = (values > 0).astype(np.int8)
    overlap = min(COMPARED, decided.size)
    slicer = measure.align(stim.bits, decided, min_overlap=overlap,
                           offsets=offset_window(times[0], SAMPLE_LATENCY, stim.start, stim.bits.size,
                                                 overlap))
    bits = stim.bits[slicer.offset:slicer.offset + decided.size]
    if bits.size < decided.size:
        times, values, phase, decided = (x[:bits.size] for x in (times, values, phase, decided))

    # eye at the sampling instant, worst of the two summers
    offsets = np.arange(-UI / 2, UI / 2 + 0.25e-12, 0.5e-12)
    heights, widths = [], []
    for which, wave in ((0, sume), (1, sumo)):
        pick = phase == which
        result = measure.eye(t, wave, times[pick], bits[pick], UI, offsets)
        heights.append(result.height)
        widths.append(result.width_ui)

    # residual post-cursors beside the long tail, both aggressors and each summer's offset
    history = min(2 * RESIDUAL_TAPS, slicer.offset)
    sent = slice(slicer.offset - history, slicer.offset + values.size)
    residual = measure.residual_isi(values, stim.bits[sent], taps=RESIDUAL_TAPS,
                                    long_taps=2 * RESIDUAL_TAPS, long_group=LONG_GROUP,
                                    phase=phase, history=history,
                                    aggressors=(stim.aggressor_a[sent], stim.aggressor_b[sent]))

    # bits through the demux against those sent
    words = measure.crossings(t, data["clk1g5"][1], half)
    words = words[(words > first) & (words + 2 * UI * 4 < t[-1])]
    half_word = 2 * UI * 2
    received = word_bits(data, words, half_word)
    overlap = min(COMPARED, received.size)
    latency = (SAMPLE_LATENCY[0] + DEMUX_LATENCY[0], SAMPLE_LATENCY[1] + DEMUX_LATENCY[1])
    lane = measure.align(stim.bits, received, min_overlap=overlap,
                         offsets=offset_window(words[0] + half_word, latency, stim.start,
                                               stim.bits.size, overlap))

    # energy over the compared window
    supplies = [(vdd, -data["i_tx"][1], 1.0), (vdd, -data["i_rx"][1], 1.0),
                (vdd, -data["i_txc"][1], 1.0 / 16), (vdd, -data["i_ck"][1], 1.0 / 16)]
    window = int(round((times[-1] - times[0]) / UI))
    energy = measure.energy_pj_per_bit(t, supplies, times[0], times[0] + window * UI, window)

    return LaneResult(prbs_errors=lane.errors if lane.locked else max(lane.errors, lane.compared),
                      bits_compared=lane.compared,
                      eye_height_mv=1e3 * min(heights), eye_width_ui=min(widths),
                      residual_isi_pct=residual.residual_pct,
                      residual_floor_pct=residual.floor_pct,
                      residual_samples_needed=residual.samples_needed, energy_pj_per_bit=energy,
                      slicer_errors=slicer.errors, samples=values, sample_bits=bits,
                      sample_times=times, clocks_running=clocks_running, compare_start=first,
                      residual=residual,
                      sample_latency_ui=(times[0] - stim.start) / UI - slicer.offset,
                      demux_latency_ui=(words[0] + half_word - times[0]) / UI
                      - (lane.offset - slicer.offset))
