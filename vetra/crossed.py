"""Each block's shortest bench at the crossings of process, supply, temperature and passives."""

import argparse
import dataclasses
import hashlib
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from vetra import spice, txstim

BENCHES = spice.ROOT / "benches" / "blocks"
UI_PS = 1e12 / 12e9
JOBS = 2
# A cell file's git blob hash, as `git hash-object` gives it.
BLOB_HEADER = "blob {}\0"


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: int
    passives: float
    reason: str

    def corner(self):
        """The crossing in the form of a locked corner's entry."""
        wire_cap = spice.corners()["tt"]["params"]["wire_cap"]
        return {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp,
                "params": {"res_scale": self.passives, "cap_scale": self.passives,
                           "wire_cap": wire_cap}}


# The specification allows 0.665 to 0.735 V, -40 to 125 C and passives within 15 %, in any
# combination; the locked corners tie the passives and the supply to the process.
CROSSINGS = (
    Crossing("ss_cold_fast_rc", "ss", 0.665, -40, 0.85,
             "ss_cold with fast passives: every swing, gain and DAC step that is a current "
             "times a resistor is 26 % below ss_cold's; the supply stays the slow corner's"),
    Crossing("ff_hot_low_vdd", "ff", 0.665, 125, 0.85,
             "ff_hot at the low supply: the fast corner's currents and leakage with the "
             "slow corner's headroom; the passives stay the fast corner's"),
    Crossing("ss_hot_high_vdd", "ss", 0.735, 125, 1.15,
             "slow transistors at the high supply, hot end: neither end is clearly the harsher"),
    Crossing("ss_cold_high_vdd", "ss", 0.735, -40, 1.15,
             "slow transistors at the high supply, cold end: neither end is clearly the harsher"),
    Crossing("ss_hot_fast_rc", "ss", 0.665, 125, 0.85,
             "slow transistors with fast passives, hot: gm/I is lowest hot, so the gains "
             "(gm R) are lowest there, and the cold end is ss_cold_fast_rc"),
    Crossing("ff_cold_slow_rc", "ff", 0.735, -40, 1.15,
             "fast transistors with slow passives, cold: the gains, the S2D's output and the "
             "IR drops are largest and the thresholds highest, against the summer's range "
             "and the tails' headroom"),
    Crossing("ff_hot_slow_rc", "ff", 0.735, 125, 1.15,
             "fast transistors with slow passives, hot: the tails are largest, so the CML "
             "swings are, and the cold end wins only on gain and headroom"),
)


def header(corner, seed=1):
    """A corner header as spice.corner_header writes one, from a corner entry."""
    models = (spice.pdk_root() / "asap7" / "models" / "ngspice"
              / spice.MODEL_FILES[corner["process"]])
    lines = [f"* {corner['name']}", f".include {models}", f".option seed={seed}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


@dataclasses.dataclass(frozen=True)
class Target:
    """One figure, its bound and where the bound comes from.

    A judged target passes within [low, high]. A budget that the plan gives for tt only
    (currents, whose energy row binds at tt) is shown against the figure but not judged.
    scale turns the printed value into the unit shown.
    """

    figure: str
    low: float = -math.inf
    high: float = math.inf
    unit: str = ""
    source: str = ""
    judged: bool = True
    scale: float = 1.0

    def bound(self):
        if self.low == self.high:
            text = f"= {self.low:g}"
        elif math.isinf(self.low) and math.isinf(self.high):
            return "reported"
        elif math.isinf(self.low):
            text = f"<= {self.high:g}"
        elif math.isinf(self.high):
            text = f">= {self.low:g}"
        else:
            text = f"{self.low:g} to {self.high:g}"
        text = f"{text} {self.unit}".strip()
        return text if self.judged else f"{text} (tt budget)"

    def status(self, value):
        if value is None or not math.isfinite(value):
            return "missing"
        if math.isinf(self.low) and math.isinf(self.high):
            return "reported"
        inside = self.low <= value <= self.high
        if not self.judged:
            return "within" if inside else "outside"
        return "pass" if inside else "miss"


@dataclasses.dataclass(frozen=True)
class Block:
    cell: str
    deck: str
    targets: tuple
    why: str = ""


# derived figures, each from figures the deck prints

def rc_falls(figures, kind):
    """Codes whose tau is not above the one before, over pole codes 0 to 15."""
    taus = [figures[f"tau_{kind}_c{code}"] for code in range(16)]
    return sum(1 for before, after in zip(taus, taus[1:]) if not after > before)


def trim_spare_codes(figures):
    """Codes of the phase trim beyond one UI: (range - UI) / LSB."""
    return (figures["clkbuf_trim_range_ps"] - UI_PS) / figures["clkbuf_trim_lsb_ps"]


DERIVED = {
    "rctap_step": {"tau_fast_falls": lambda f: rc_falls(f, "fast"),
                   "tau_slow_falls": lambda f: rc_falls(f, "slow")},
    "clkbuf_trim": {"clkbuf_trim_spare_codes": trim_spare_codes},
}


def derive(deck, figures):
    """The deck's derived figures; one whose inputs are missing is left out, so it reads missing."""
    extra = {}
    for name, function in DERIVED.get(deck, {}).items():
        try:
            extra[name] = float(function(figures))
        except (KeyError, ZeroDivisionError):
            continue
    return extra


ARCH = "architecture, blocks and ports"
LEVELS = "architecture, signal levels"
CML = Target("", 255, 345, "mV", "architecture, signal levels: 0.3 V within 15 % over the corners")
PS = 1e12

BLOCKS = (
    Block("bias", "rx_front_bias", (
        Target("bias_settle_load_ns", high=20, unit="ns", source=ARCH),
        Target("bias_settle_fixed_ns", high=20, unit="ns", source=ARCH),
        Target("bias_load_ua", unit="uA", source="20 uA mirrored, reported"),
        Target("bias_err_max_pct", unit="%", source="output 0.25 to 0.45 V, reported"),
    ), "the bias alone into block diodes"),
    Block("clkdiv2", "tx_clkdiv2", (
        Target("wclk_period_in_ck", 7.98, 8.02, source="the chain divides by 8"),
        Target("hold_error_v", high=0.05, unit="V", source="holds its state when the clock stops"),
        Target("c3_high_error_ps", unit="ps", source="reported"),
        Target("idiv1_ua", high=100, unit="uA", source=ARCH, judged=False),
    ), "the dividers alone with the TX slice's clock loads"),
    Block("tx_mux2", "tx_slice", (
        Target("bit_errors", 0, 0, source="PRBS7 through the serialiser"),
        Target("bits_checked", low=128, source="PRBS7 through the serialiser"),
        Target("mux_edge_max_ps", high=25, unit="ps", source=ARCH, scale=PS),
    ), "the only deck with the 2:1 stages, in the whole TX slice"),
    Block("tx_mux2hr", "tx_slice", (
        Target("bit_errors", 0, 0, source="PRBS7 through the serialiser"),
        Target("duty_error_ps", -2, 2, unit="ps", source=ARCH, scale=PS),
    ), "the same tx_slice run"),
    Block("tx_driver", "tx_driver", (
        Target("tail_dc_ma", low=6.0, unit="mA", source=ARCH + ": 6.0 mA at ss_cold"),
        Target("pad_rise_ps", high=25, unit="ps", source=ARCH, scale=PS),
        Target("pad_fall_ps", high=25, unit="ps", source=ARCH, scale=PS),
    ), "the driver alone into its 50 ohm line"),
    Block("rx_ckrcv", "rx_front_ckrcv", (
        Target("ckrcv_freq_ghz_a40", 5.97, 6.03, "GHz", "follows the 6 GHz legs at 40 mV"),
        Target("ckrcv_freq_ghz_a70", 5.97, 6.03, "GHz", "follows the 6 GHz legs at 70 mV"),
        Target("ckrcv_ck_duty_pct_a40", unit="%", source="reported"),
        Target("ckrcv_vref_drop_mv_a40", unit="mV", source="vref below vdd, reported"),
        Target("ckrcv_current_ma_a40", high=2, unit="mA", source=ARCH, judged=False),
    ), "the receiver alone with sixteen buffer inputs as load"),
    Block("rx_clkbuf", "clkbuf_trim", (
        Target("clkbuf_trim_monotonic", 1, 1, source=ARCH),
        Target("clkbuf_trim_spare_codes", low=8, unit="codes",
               source=ARCH + ": one UI plus 8 codes at every corner"),
        Target("clkbuf_trim_range_ps", unit="ps", source="reported"),
        Target("clkbuf_trim_lsb_ps", 1.25, 1.5, "ps", ARCH, judged=False),
    ), "the trim span at 9 codes, the shorter of the two buffer decks"),
    Block("rx_term", "rx_front_s2d", (
        Target("s2d_in_v", unit="V", source="pad at the data centre, reported"),
    ), "inside the S2D deck"),
    Block("rx_s2d", "rx_front_s2d", (
        Target("s2d_gain", 1.14, 1.68, source=LEVELS + ": about 1.2 to 1.6, read as within 5 %"),
        Target("s2d_bw_ghz", low=7, unit="GHz", source=LEVELS),
        Target("s2d_trim_m32_mv", high=-80, unit="mV", source=ARCH + ": 64 steps of 2.5 mV"),
        Target("s2d_trim_p31_mv", low=77.5, unit="mV", source=ARCH + ": 64 steps of 2.5 mV"),
        Target("s2d_trim_step_mv", unit="mV", source="2.5 mV nominal, reported"),
        Target("s2d_current_ma", high=1, unit="mA", source=ARCH, judged=False),
    ), "gain, bandwidth and trim reach in one deck"),
    Block("rx_summer", "summer_dc", (
        Target("tau_ps", high=9, unit="ps", source=ARCH),
        Target("main_gain", low=1, source=LEVELS),
        Target("main_lin_dev_0_pct", high=5, unit="%", source="Review of the first lane, L2"),
        Target("main_lin_dev_mid_pct", high=5, unit="%", source="Review of the first lane, L2"),
        *(Target(f"rc{pair}_lin_dev_c{code}_pct", high=5, unit="%",
                 source="Review of the first lane, L5") for pair in (1, 2) for code in (63, 16, 4)),
        Target("cm_spread_mv", high=40, unit="mV", source=ARCH + ": within 20 mV over every code"),
        Target("slicer_e_tail_margin_mv", low=0, unit="mV", source="Design review, P1"),
        Target("slicer_x_tail_margin_mv", low=0, unit="mV", source="Design review, P1"),
        Target("summer_current_mid_ua", high=1800, unit="uA", source=ARCH, judged=False),
    ), "both summers between a real S2D, real RC taps and real slicers"),
    Block("rx_rctap", "rctap_step", (
        Target("tau_fast_c0", high=79.2, unit="ps",
               source=ARCH + ": 60 ps at tt, with design review's 32 % spread"),
        Target("tau_fast_c15", low=204, unit="ps",
               source=ARCH + ": 300 ps at tt, with design review's 32 % spread"),
        Target("tau_slow_c0", high=330, unit="ps",
               source=ARCH + ": 250 ps at tt, with design review's 32 % spread"),
        Target("tau_slow_c15", low=1360, unit="ps",
               source=ARCH + ": 2000 ps at tt, with design review's 32 % spread"),
        Target("tau_fast_falls", 0, 0, source=ARCH + ": monotonic"),
        Target("tau_slow_falls", 0, 0, source=ARCH + ": monotonic"),
        Target("amp_fast_mv", unit="mV", source="output swing, reported"),
    ), "the only deck with the taus"),
    Block("rx_dslicer", "slicer_clk2q", (
        Target("clk2q_ps", high=30, unit="ps", source=ARCH + ": 30 ps at ss_cold, 22 ps at tt"),
        Target("clk2q_wrong_decisions", 0, 0, source=LEVELS + ": resolves 10 mV within 1 UI"),
        dataclasses.replace(CML, figure="swing_mv"),
        dataclasses.replace(CML, figure="swing_odd_mv"),
        Target("resolved_mv", unit="mV", source="smallest of 4 and 2 mV decided, reported"),
        Target("supply_ua", high=500, unit="uA", source=ARCH, judged=False),
    ), "clock-to-output, swing and resolution"),
    Block("rx_slicer", "slicer_dac", (
        Target("level_max_mv", unit="mV", source=ARCH + ": error level +-150 mV, reported"),
        Target("level_min_mv", unit="mV", source=ARCH + ": error level +-150 mV, reported"),
        Target("trim_max_mv", unit="mV", source="error slicer trim, reported"),
        Target("trim_min_mv", unit="mV", source="error slicer trim, reported"),
    ), "the error slicer's level and trim"),
    Block("cml_latch", "cml_latch", (
        Target("tail_step_pct", -10, 10, "%", "datasheet, latch: tail within 10 % over the phases"),
        dataclasses.replace(CML, figure="swing_transparent_mv"),
        dataclasses.replace(CML, figure="swing_hold_mv"),
        Target("wrong_decisions", 0, 0, source="decisions held"),
        Target("measures_missing", 0, 0, source="every measure ran"),
        Target("supply_ua", high=400, unit="uA", source=ARCH, judged=False),
    ), "the latch between a real slicer and its real loads"),
    Block("rx_c2c", "slicer_latch_chain", (
        Target("chain_errors", 0, 0, source="12 Gb/s through slicer, latch, C2C and demux"),
        Target("chain_bits_checked", low=22, source="12 Gb/s through slicer, latch, C2C and demux"),
        Target("demux_after_data_ps", low=0, unit="ps", source="data ahead of the demux edge"),
        Target("duty_error_ps", unit="ps", source="reported"),
    ), "the only deck that reads the converter's output"),
    Block("rx_demux", "slicer_latch_chain", (
        Target("chain_errors", 0, 0, source="first 1:2 stage at 3 GHz on the converter's data"),
    ), "the first 1:2 stage at its fastest clock, in the same run"),
)


def blob(text):
    """The git blob hash of a file's text."""
    data = text.encode()
    return hashlib.sha1(BLOB_HEADER.format(len(data)).encode() + data).hexdigest()


def deck_cells(deck_text, names):
    """The leaf cells that a deck's instance lines call, in the order of names."""
    joined = re.sub(r"\n\+", " ", deck_text)
    used = set()
    for line in joined.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX":
            used.add(words[-1])
    return [name for name in names if name in used]


def git(*args):
    try:
        result = subprocess.run(["git", *args], cwd=spice.ROOT, capture_output=True, text=True,
                                timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return result.stdout.strip() if result.returncode == 0 else None


def snapshot(out):
    """The cell netlist as it stands now, written once for every run, with each file's blob."""
    files = sorted(spice.CELLS.glob("*.sp"))
    if not files:
        raise SystemExit(f"no cells in {spice.CELLS}")
    texts = {path.stem: path.read_text() for path in files}
    netlist = out / "cells.spice"
    netlist.write_text("".join(text + "\n" for text in texts.values()))
    cells = {}
    for name, text in texts.items():
        committed = git("rev-parse", f"HEAD:cells/{name}.sp")
        cells[name] = {"blob": blob(text), "head_blob": committed,
                       "as_committed": committed == blob(text)}
    return netlist, cells


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(task):
    """One deck at one crossing, in a worker process: its figures, CPU and any failure."""
    crossing, deck, folder, header_path, netlist_path = task
    os.environ["SIGNOFF_HEADER"] = header_path
    os.environ["SIGNOFF_NETLIST"] = netlist_path
    started = children_cpu()
    figures, error = {}, None
    try:
        if deck == txstim.BENCH.stem:
            figures = txstim.run_bench(crossing, folder)
        else:
            spice.prepare(folder)
            figures = spice.run(BENCHES / f"{deck}.sp", folder)
    except (spice.SimulationError, OSError, ValueError) as failure:
        error = str(failure)
        figures = printed_before(Path(folder) / f"{deck}.log")
    return {"crossing": crossing, "deck": deck, "figures": figures, "error": error,
            "cpu_s": children_cpu() - started}


def printed_before(log):
    """The figures that a failed run printed before it failed, shown beside its failure."""
    if not log.exists():
        return {}
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = spice.FIGURE.match(line)
        try:
            figures[match.group(1)] = float(match.group(2))
        except (AttributeError, ValueError):
            continue
    return figures


def judge(block, run, crossing, cells):
    """A block's figures at one crossing against its targets."""
    figures = dict(run["figures"])
    figures.update(derive(block.deck, figures))
    rows = []
    for target in block.targets:
        value = figures.get(target.figure)
        shown = None if value is None else value * target.scale
        status = target.status(shown)
        if run["error"]:
            status = "failed"
        rows.append({"figure": target.figure, "value": shown, "unit": target.unit,
                     "target": target.bound(), "source": target.source, "status": status})
    return {"crossing": crossing, "block": block.cell, "deck": block.deck,
            "cell_blob": cells.get(block.cell, {}).get("blob"), "error": run["error"],
            "figures": rows}


def verdict(result):
    statuses = {row["status"] for row in result["figures"]}
    if result["error"] or "failed" in statuses:
        return "failed"
    if "missing" in statuses:
        return "missing"
    return "miss" if "miss" in statuses else "pass"


def table(results, crossings, run_name):
    """Markdown: one row a figure, one column a crossing."""
    names = [crossing.name for crossing in crossings]
    lines = [f"Run: {run_name}", "",
             "| block | deck | figure | target | " + " | ".join(names) + " |",
             "|---|---|---|---|" + "---|" * len(names)]
    by_key = {(result["block"], result["crossing"]): result for result in results}
    for block in BLOCKS:
        present = [by_key.get((block.cell, name)) for name in names]
        if not any(present):
            continue
        for index, target in enumerate(block.targets):
            cells = []
            for result in present:
                if result is None:
                    cells.append("")
                    continue
                row = result["figures"][index]
                value = "-" if row["value"] is None else f"{row['value']:.4g}"
                cells.append(f"{value} {row['status']}")
            lines.append(f"| {block.cell} | {block.deck} | {target.figure} | {target.bound()} | "
                         + " | ".join(cells) + " |")
    lines.append("")
    lines.append("| block | " + " | ".join(names) + " |")
    lines.append("|---|" + "---|" * len(names))
    for block in BLOCKS:
        present = [by_key.get((block.cell, name)) for name in names]
        if any(present):
            lines.append(f"| {block.cell} | "
                         + " | ".join(verdict(r) if r else "" for r in present) + " |")
    return "\n".join(lines) + "\n"


def pick(names, table_names, what):
    if not names:
        return list(table_names)
    unknown = sorted(set(names) - set(table_names))
    if unknown:
        raise SystemExit(f"unknown {what}: {', '.join(unknown)}")
    return [name for name in table_names if name in names]


def shifted(text, passives=None, vdd=None):
    """A corner header with its passives or its supply moved.

    passives "crossed" turns the passives against the process: 0.85 becomes 1.15 and back,
    and tt's 1.0 stays. A header without its res_scale, cap_scale or vdd line is refused.
    """
    lines = text.splitlines()
    found = set()
    for index, line in enumerate(lines):
        match = re.fullmatch(r"\.param (res_scale|cap_scale|vdd)=(\S+)", line.strip())
        if not match:
            continue
        key, value = match.group(1), float(match.group(2))
        found.add(key)
        if key == "vdd" and vdd is not None:
            lines[index] = f".param vdd={float(vdd)}"
        elif key != "vdd" and passives is not None:
            scale = round(2 - value, 6) if passives == "crossed" else float(passives)
            lines[index] = f".param {key}={scale}"
    missing = sorted({"res_scale", "cap_scale", "vdd"} - found)
    if missing:
        raise ValueError(f"the header has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def bench(deck, out, passives, vdd, corner):
    """One block deck at the corner that signoff hands over (else a locked one), moved by its
    own passives or supply; prints its figures and returns 0, or 1 when it fails."""
    if not (BENCHES / f"{deck}.sp").exists():
        raise SystemExit(f"no block deck {deck}")
    given = os.environ.get("SIGNOFF_HEADER")
    text = Path(given).read_text() if given else spice.corner_header(corner)
    out.mkdir(parents=True, exist_ok=True)
    header_path = out / "header_moved.spice"
    try:
        header_path.write_text(shifted(text, passives, vdd))
        if deck == txstim.BENCH.stem:
            os.environ["SIGNOFF_HEADER"] = str(header_path)
            figures = txstim.run_bench(corner, out)
        else:
            spice.prepare(out, header=str(header_path))
            figures = spice.run(BENCHES / f"{deck}.sp", out)
    except (spice.SimulationError, OSError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    figures.update(derive(deck, figures))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run each block's shortest bench at the crossed corners, or one block deck "
                    "at a corner moved by its own passives or supply (--bench).")
    parser.add_argument("--out", default=None, help="run folder (with --bench, $SIGNOFF_DIR)")
    parser.add_argument("--crossings", default="", help="comma-separated (default every one)")
    parser.add_argument("--blocks", default="", help="comma-separated cells (default every one)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time, at most 2")
    parser.add_argument("--bench", default=None, help="one deck of benches/blocks")
    parser.add_argument("--passives", default=None, help="with --bench: crossed, or a scale")
    parser.add_argument("--vdd", type=float, default=None, help="with --bench: the supply")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        help="with --bench and no $SIGNOFF_HEADER: a locked corner")
    args = parser.parse_args(argv)
    if args.bench:
        out = args.out or os.environ.get("SIGNOFF_DIR")
        if not out:
            raise SystemExit("--bench needs --out or $SIGNOFF_DIR")
        return bench(args.bench, Path(out).resolve(), args.passives, args.vdd, args.corner)
    if not args.out:
        raise SystemExit("--out is required")
    if not 1 <= args.jobs <= JOBS:
        raise SystemExit(f"--jobs must be 1 or {JOBS}")
    crossing_names = pick([n for n in args.crossings.split(",") if n],
                          [c.name for c in CROSSINGS], "crossing")
    block_names = pick([n for n in args.blocks.split(",") if n],
                       [b.cell for b in BLOCKS], "block")
    crossings = [c for c in CROSSINGS if c.name in crossing_names]
    blocks = [b for b in BLOCKS if b.cell in block_names]
    decks = list(dict.fromkeys(block.deck for block in blocks))

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    started = time.strftime("%Y-%m-%d %H:%M:%S")
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    netlist, cells = snapshot(out)
    names = list(cells)
    deck_use = {}
    for deck in decks:
        text = (BENCHES / f"{deck}.sp").read_text()
        if deck == txstim.BENCH.stem:
            text += txstim.LEVEL.read_text()
        deck_use[deck] = deck_cells(text, names)
    tasks = []
    for crossing in crossings:
        header_path = out / f"header_{crossing.name}.spice"
        header_path.write_text(header(crossing.corner()))
        for deck in decks:
            tasks.append((crossing.name, deck, str(out / crossing.name / deck), str(header_path),
                          str(netlist)))

    spice.progress(f"{len(tasks)} runs, {args.jobs} at a time")
    runs = {}
    with ProcessPoolExecutor(args.jobs) as pool:
        for run in pool.map(run_deck, tasks):
            runs[(run["crossing"], run["deck"])] = run
            state = "FAILED " + run["error"] if run["error"] else "done"
            print(f"{run['crossing']} {run['deck']}: {state}, {run['cpu_s']:.0f} CPU s",
                  flush=True)

    results = [judge(block, runs[(crossing.name, block.deck)], crossing.name, cells)
               for crossing in crossings for block in blocks]
    own = resource.getrusage(resource.RUSAGE_SELF)
    total_cpu = own.ru_utime + own.ru_stime + children_cpu()
    changed = [name for name, cell in cells.items() if not cell["as_committed"]]
    run_name = (f"python3 -m vetra.crossed on commit {commit}"
                + (f" with working-tree cells {', '.join(changed)}" if changed else "")
                + f", started {started}")
    record = {
        "run": run_name, "commit": commit, "started": started, "cpu_s": total_cpu,
        "crossings": [dataclasses.asdict(c) for c in crossings],
        "blocks": {b.cell: {"deck": b.deck, "why": b.why, "deck_cells": deck_use[b.deck],
                            "cell_blob": cells.get(b.cell, {}).get("blob")} for b in blocks},
        "cells": cells,
        "runs": [{**run, "cells": {name: cells[name]["blob"] for name in deck_use[run["deck"]]}}
                 for run in runs.values()],
        "results": [{**result, "verdict": verdict(result)} for result in results],
    }
    (out / "results.json").write_text(json.dumps(record, indent=1) + "\n")
    text = table(results, crossings, run_name)
    (out / "table.md").write_text(text)
    print(text)

    for crossing in crossings:
        cpu = sum(run["cpu_s"] for run in runs.values() if run["crossing"] == crossing.name)
        print(f"cpu_s_{crossing.name} = {cpu:.1f}")
    print(f"cpu_s = {total_cpu:.1f}")
    failed = [result for result in results if verdict(result) in ("failed", "missing")]
    misses = [result for result in results if verdict(result) == "miss"]
    print(f"{len(results)} block results: {len(misses)} with a missed target, "
          f"{len(failed)} not measured")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
