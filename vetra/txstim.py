"""Sources for the transmit slice: 6 GHz clock legs, divider reset and the eight data inputs."""

import argparse
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vetra import spice

UI = 1.0 / 12e9
PERIOD = 2 * UI
WORD = 8
DATA_NODES = tuple(f"d{index}" for index in range(WORD))
TX_CELLS = ("clkdiv2", "tx_mux2", "tx_mux2hr", "tx_driver")
LEVEL = spice.ROOT / "cells" / "levels" / "tx_slice.sp"
BENCH = spice.ROOT / "benches" / "blocks" / "tx_slice.sp"
# the bench deck shares the level's file name, so the run folder holds the level under another
LEVEL_COPY = "level_tx_slice.sp"

# d0 of a word reaches the 1.5 GHz mux output at the sclk fall two ck periods after the word's
# reference edge, the 3 GHz output at the c3 fall one period later, and opens its slot in
# tx_mux2hr at the ck fall half a period after that.
FIRST_SLOT = 3.5

# ck edge to differential pad crossing, tx_slice bench (tx_mux2hr, predriver, switch, pad RC)
PAD_DELAY = {"tt": 29.2e-12, "ss_hot": 36.9e-12, "ss_cold": 33.3e-12,
             "ff_hot": 26.3e-12, "ff_cold": 23.9e-12}


@dataclass(frozen=True)
class TxStart:
    """Clock phase and reset release shared by every TX source and by the bit times.

    ck rises at first_rise + n * period. rst falls at the falling ck edge just before rising
    edge number release_edges, which is edge zero: every divider toggles upward on it, so sclk
    (the 1.5 GHz serialiser clock) first rises two divider delays after edge zero and then every
    four ck periods. Word k is launched `launch` ck periods after its reference edge, edge zero
    plus 4k periods, which puts each data change in the middle of a high phase of sclk.
    """

    first_rise: float = 50e-12
    release_edges: int = 2
    period: float = PERIOD
    launch: float = 1.25

    def __post_init__(self):
        if self.release_edges < 1:
            raise ValueError("rst must be held over at least one rising ck edge")
        if not 0.5 <= self.launch <= 2.0:
            raise ValueError("launch must fall inside the high phase of sclk (0.5 to 2.0 periods)")

    @property
    def ui(self):
        return self.period / 2

    @property
    def release(self):
        return self.first_rise + (self.release_edges - 0.5) * self.period

    @property
    def edge_zero(self):
        return self.first_rise + self.release_edges * self.period

    def word_edge(self, word):
        return self.edge_zero + 4 * word * self.period

    def launch_time(self, word):
        return self.word_edge(word) + self.launch * self.period

    def slot_start(self, index):
        """ck edge that opens serial bit `index` in tx_mux2hr."""
        return self.edge_zero + FIRST_SLOT * self.period + np.asarray(index) * self.ui

    def pad_times(self, count, corner="tt"):
        """Centre of each of the first `count` bits at the TX pad."""
        return self.slot_start(np.arange(count)) + PAD_DELAY[corner] + self.ui / 2


# figures of the tx_slice bench and the control-language vector behind each
FIGURES = {"bits_checked": "checked", "bit_errors": "errors", "stray_crossings": "stray",
           "pad_high_v": "pad_high", "pad_low_v": "pad_low", "pad_rise_max_ps": "rise_max",
           "pad_fall_max_ps": "fall_max", "pad_rise_mean_ps": "rise_mean",
           "pad_fall_mean_ps": "fall_mean", "pad_delay_ps": "pad_delay",
           "duty_error_ps": "duty_error", "tail_ma": "tail_ma", "supply_ma": "supply_ma",
           "logic_predriver_ma": "logic_ma", "ib_ua": "ib_ua", "sclk_delay_ps": "sclk_delay",
           "latency_ps": "latency", "hr_data_delay_ps": "hr_data_delay",
           "m3_data_delay_ps": "m3_data_delay", "mux_edge_max_ps": "mux_edge",
           "hr_edge_max_ps": "hr_edge"}


def check_bits(bits):
    """Serial bits as an int array; a wrong length or a value other than 0 and 1 raises."""
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0 or array.size % WORD:
        raise ValueError(f"need a 1-D sequence of whole {WORD}-bit words, got shape {array.shape}")
    if array.dtype.kind not in "biuf" or not np.isin(array, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    return array.astype(np.int64)


def _time(value):
    return f"{value * 1e12:.3f}p"


def _pwl(name, node, points, resistance):
    words = [f"{_time(t)} {v}" for t, v in points]
    rows = [" ".join(words[i:i + 4]) for i in range(0, len(words), 4)]
    lines = [f"V{name} {node}_src 0 pwl({rows[0]}"] + [f"+ {row}" for row in rows[1:]]
    lines[-1] += ")"
    return lines + [f"R{name} {node}_src {node} {resistance:g}"]


def clock_sources(start, edge=15e-12, skew=0.0, resistance=50.0, nodes=("ck", "ckb"),
                  level="{vdd}", cycles=None):
    """Complementary 6 GHz legs; edge is the 10-90 % time, skew delays the ckb leg."""
    ramp = edge / 0.8
    delay = start.first_rise - ramp / 2
    width = start.period / 2 - ramp
    count = f" {int(cycles)}" if cycles else ""
    true, bar = nodes
    return [f"V{true} {true}_src 0 pulse(0 {level} {_time(delay)} {_time(ramp)} {_time(ramp)} "
            f"{_time(width)} {_time(start.period)}{count})",
            f"R{true} {true}_src {true} {resistance:g}",
            f"V{bar} {bar}_src 0 pulse({level} 0 {_time(delay + skew)} {_time(ramp)} {_time(ramp)} "
            f"{_time(width)} {_time(start.period)}{count})",
            f"R{bar} {bar}_src {bar} {resistance:g}"]


def reset_source(start, node="rst", edge=20e-12, resistance=200.0, level="{vdd}"):
    """rst high from time zero, falling through 50 % at start.release."""
    ramp = edge / 0.8
    return _pwl(node, node, [(0.0, level), (start.release - ramp / 2, level),
                             (start.release + ramp / 2, 0)], resistance)


def data_sources(bits, start, corner="tt", nodes=DATA_NODES, edge=20e-12, resistance=200.0,
                 level="{vdd}"):
    """PWL sources for d0..d7 and the centre time of each bit at the TX pad.

    Bit i leaves the pad as the i-th serial bit: word k = bits[8k:8k+8] sits on d0..d7 from
    start.launch_time(k), and every input is low before word 0.
    """
    values = check_bits(bits)
    if len(nodes) != WORD:
        raise ValueError(f"need {WORD} data nodes")
    words = values.reshape(-1, WORD)
    ramp = edge / 0.8
    lines = []
    for slot, node in enumerate(nodes):
        points, previous = [(0.0, 0)], 0
        for word, value in enumerate(words[:, slot]):
            if value != previous:
                middle = start.launch_time(word)
                points += [(middle - ramp / 2, level if previous else 0),
                           (middle + ramp / 2, level if value else 0)]
                previous = value
        lines += _pwl(node, node, points, resistance)
    return lines, start.pad_times(values.size, corner)


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) from a non-zero 7-bit state."""
    if not 0 < state < 128:
        raise ValueError("PRBS7 state must be 1..127")
    bits = np.empty(count, dtype=np.int64)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def slice_bench(bits=None, start=TxStart(), skew=0.0):
    """The tx_slice bench deck: the slice sends `bits` into a matched 50 ohm line.

    The deck samples the pad at every bit centre, finds every differential crossing and its
    offset from the ck grid, the 10-90 % edges, the tail current from the pad levels and the
    supply current over whole words.
    """
    bits = check_bits(prbs7(128) if bits is None else bits)
    count = bits.size
    ui = start.ui
    centres = start.pad_times(count, "tt")
    stop = start.slot_start(count) + PAD_DELAY["ss_hot"] + 3 * ui
    first_word = 1
    last_word = count // WORD - 1
    t0 = start.slot_start(first_word * WORD)
    t1 = start.slot_start(last_word * WORD)

    lines = ["* tx_slice bench: PRBS7 through the 8:1 serialiser and driver into a matched 50 ohm line",
             "* written by python3 -m vetra.txstim write",
             ".include header.spice", ".include cells.spice", f".include {LEVEL_COPY}",
             ".csparam vhalf={vdd/2} rint={50*res_scale} supply_v={vdd}", "",
             "* supplies: slice, line terminations, bias reference, logic clock loads",
             "Vdd vdd 0 {vdd}", "Vline vline 0 {vdd}", "Vbias vbias 0 {vdd}", "Vlogic vlogic 0 {vdd}",
             "Ven en_src 0 {vdd}", "Ren en_src en 1k", "",
             "* 6 GHz clock and divider reset"]
    lines += clock_sources(start, skew=skew) + reset_source(start) + [""]
    lines += ["* data from the TX logic flops"]
    data, _ = data_sources(bits, start)
    lines += data + [""]
    lines += ["* bias: PMOS mirror from an ideal 20 uA reference",
              "Iref nref 0 20u",
              "Nb1 nref nref vbias vbias pmos_lvt l=20n nfin=8",
              "Nb2 ibm nref vbias vbias pmos_lvt l=20n nfin=8",
              "Vib ibm ib 0",
              "",
              "* Without a shunt on every node the operating point at ss_cold ends in NaN;",
              "* 1 Gohm draws under 1 nA a node.",
              ".option rshunt=1e9", "",
              "* line: 50 ohm to vdd at each pad",
              "Rlp pad vline 50", "Rln padn vline 50", "",
              "* slice, with a logic clock input on sclk and wclk",
              "Xtx d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rst sclk wclk pad padn ib en vdd 0 tx_slice",
              "Nl1 sl sclk 0 0 nmos_lvt l=20n nfin=4", "Nl2 sl sclk vlogic vlogic pmos_lvt l=20n nfin=4",
              "Nl3 wl wclk 0 0 nmos_lvt l=20n nfin=4", "Nl4 wl wclk vlogic vlogic pmos_lvt l=20n nfin=4",
              "Cw1 sl 0 {wire_cap}", "Cw2 wl 0 {wire_cap}", "",
              ".control", f"tran 1p {_time(stop)}", ""]

    lines += ["* pad levels and serial order at each bit centre"]
    lines += ["let vdiff = v(pad) - v(padn)", "let errors = 0", "let high_sum = 0", "let low_sum = 0"]
    for index, (centre, bit) in enumerate(zip(centres, bits)):
        lines.append(f"meas tran s{index} find vdiff at={_time(centre)}")
        lines.append(f"meas tran p{index} find v(pad) at={_time(centre)}")
        wrong = "lt" if bit else "gt"
        total = "high_sum" if bit else "low_sum"
        lines.append(f"let errors = errors + (s{index} {wrong} 0)")
        lines.append(f"let {total} = {total} + p{index}")
    ones = int(bits.sum())
    lines += [f"let pad_high = high_sum / {ones}", f"let pad_low = low_sum / {count - ones}",
              "let v10 = pad_low + 0.1 * (pad_high - pad_low)",
              "let v90 = pad_low + 0.9 * (pad_high - pad_low)", ""]

    lines += ["* crossings against the ck grid; even boundaries open even bits (ck falling)"]
    lines += ["let even_sum = 0", "let odd_sum = 0", "let stray = 0"]
    nominal = PAD_DELAY["tt"]
    even = odd = 0
    rises, falls = [], []
    for index in range(1, count):
        if bits[index] == bits[index - 1]:
            continue
        grid = start.slot_start(index)
        after = grid + nominal - ui / 2
        lines.append(f"meas tran c{index} when v(pad)=v(padn) cross=1 td={_time(after)}")
        lines.append(f"let o{index} = c{index} - {grid:.6e}")
        lines.append(f"let stray = stray + (abs(o{index} - {nominal:.3e}) gt 25p)")
        if index % 2:
            odd += 1
            lines.append(f"let odd_sum = odd_sum + o{index}")
        else:
            even += 1
            lines.append(f"let even_sum = even_sum + o{index}")
        before = grid + nominal - 25e-12
        kind = "rise" if bits[index] else "fall"
        low, high = ("v10", "v90") if bits[index] else ("v90", "v10")
        lines.append(f"meas tran e{index} trig v(pad) val=$&{low} {kind}=1 td={_time(before)} "
                     f"targ v(pad) val=$&{high} {kind}=1 td={_time(before)}")
        (rises if bits[index] else falls).append(f"$&e{index}")
    lines += [f"let even_mean = even_sum / {even}", f"let odd_mean = odd_sum / {odd}",
              "let pad_delay = (even_sum + odd_sum) / " + str(even + odd),
              "let duty_error = odd_mean - even_mean",
              f"compose rises values {' '.join(rises)}",
              f"compose falls values {' '.join(falls)}",
              "let rise_max = vecmax(rises)", "let fall_max = vecmax(falls)",
              "let rise_mean = mean(rises)", "let fall_mean = mean(falls)", ""]

    lines += ["* currents over whole words"]
    lines += [f"meas tran pad_avg avg v(pad) from={_time(t0)} to={_time(t1)}",
              f"meas tran padn_avg avg v(padn) from={_time(t0)} to={_time(t1)}",
              f"meas tran supply avg i(vdd) from={_time(t0)} to={_time(t1)}",
              f"meas tran ibias avg i(vib) from={_time(t0)} to={_time(t1)}",
              "let internal = (2 * supply_v - pad_avg - padn_avg) / rint",
              "let tail = internal + (2 * supply_v - pad_avg - padn_avg) / 50",
              "let supply_ma = -supply * 1e3", "let tail_ma = tail * 1e3",
              "let logic_ma = (-supply - internal) * 1e3", "let ib_ua = ibias * 1e6", ""]

    lines += ["* stage data against the select edges: y after a ck rise, x after the ck rise that",
              "* moves c3 up (ck edges are the time grid)"]
    stage = {"y": [], "x": []}
    for net, count_nets, grid in (("y", 2, start.period), ("x", 4, 2 * start.period)):
        for number in range(count_nets):
            for crossing in range(1, 4):
                name = f"t{net}{number}_{crossing}"
                lines.append(f"meas tran {name} when v(xtx.{net}{number})=$&vhalf cross={crossing} "
                             f"td={_time(t0)}")
                lines.append(f"let {name} = {name} - {start.edge_zero:.6e} "
                             f"- {grid:.6e} * floor(({name} - {start.edge_zero:.6e}) / {grid:.6e})")
                stage[net].append(f"$&{name}")
    lines += [f"compose hr_data values {' '.join(stage['y'])}",
              f"compose m3_data values {' '.join(stage['x'])}",
              "let hr_data_delay = vecmax(hr_data)", "let m3_data_delay = vecmax(m3_data)", ""]

    lines += ["* 10-90 % edges of the mux outputs, each timed from 15 ps before its 50 % point",
              "* A net that feeds a retiming latch dips when the latch opens onto the old bit."]
    lines += ["let c10 = 0.1 * supply_v", "let c90 = 0.9 * supply_v"]
    edges = {"mux": [], "hr": []}
    for group, nets in (("mux", ("x0", "x3", "y0", "y1")), ("hr", ("hp", "hn"))):
        for net in nets:
            for kind, low, high in (("rise", "c10", "c90"), ("fall", "c90", "c10")):
                for number, after in enumerate((t0, (t0 + t1) / 2)):
                    name = f"q{net}{kind[0]}{number}"
                    lines.append(f"meas tran h{name} when v(xtx.{net})=$&vhalf {kind}=1 "
                                 f"td={_time(after)}")
                    lines.append(f"let b{name} = h{name} - 15p")
                    lines.append(f"meas tran {name} trig v(xtx.{net}) val=$&{low} {kind}=1 "
                                 f"td=$&b{name} targ v(xtx.{net}) val=$&{high} {kind}=1 "
                                 f"td=$&b{name}")
                    edges[group].append(f"$&{name}")
    lines += [f"compose mux_edges values {' '.join(edges['mux'])}",
              f"compose hr_edges values {' '.join(edges['hr'])}",
              "let mux_edge = vecmax(mux_edges)", "let hr_edge = vecmax(hr_edges)", ""]

    lines += ["* divider start and latency"]
    lines += [f"meas tran sclk_rise when v(sclk)=$&vhalf rise=1 td={_time(start.release)}",
              f"let sclk_delay = sclk_rise - {start.edge_zero:.6e}",
              f"let latency = {start.slot_start(0) - start.launch_time(0):.6e} + pad_delay", ""]

    lines += [f"let checked = {count}"]
    lines += [f'echo "{name} = $&{vector}"' for name, vector in FIGURES.items()]
    lines += ["echo run_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_bench(corner, run_dir=None, deck=BENCH):
    """Run a tx_slice bench deck at one corner; returns its figures and the CPU-bound wall time."""
    run_dir = Path(run_dir or spice.ROOT / "build" / "runs" / "tx_slice" / corner)
    spice.prepare(run_dir, corner, cells=list(TX_CELLS))
    shutil.copy(LEVEL, run_dir / LEVEL_COPY)
    began = time.monotonic()
    printed = spice.run(deck, run_dir)
    missing = [name for name in FIGURES if name not in printed]
    if missing:
        raise spice.SimulationError(f"{deck}: no figure for {', '.join(missing)}")
    figures = {name: printed[name] for name in FIGURES}
    figures["run_seconds"] = time.monotonic() - began
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write or run the tx_slice bench.")
    parser.add_argument("action", choices=("write", "run"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    parser.add_argument("--skew", type=float, default=0.0, help="ckb leg delay in s (run only)")
    args = parser.parse_args(argv)
    if args.action == "write":
        BENCH.write_text(slice_bench())
        print(BENCH)
        return 0
    try:
        deck = BENCH
        if args.skew:
            run_dir = Path(args.out or spice.ROOT / "build" / "runs" / "tx_slice_skew" / args.corner)
            run_dir.mkdir(parents=True, exist_ok=True)
            deck = run_dir / BENCH.name
            deck.write_text(slice_bench(skew=args.skew))
            args.out = run_dir
        figures = run_bench(args.corner, args.out, deck)
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
