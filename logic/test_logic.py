"""cocotb tests of vetra_tx and vetra_rx with the receive side closed around the stream model."""

import json
import os
import time
import traceback
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from vetra import corner_file, model, stream, training

# 8 UI of 83.33 ps, rounded down to whole picoseconds
CLOCK_PS = 666
RESET_CYCLES = 8

# the observed vector of tb_top from bit 0 up: name, width, signed
OBSERVED = (("ser", 8, False), ("phase", 7, False), ("h1", 6, False), ("g1", 6, False),
            ("g2", 6, False), ("fast_pole", 4, False), ("slow_pole", 4, False), ("level", 7, True),
            ("s2d_trim", 6, True), ("summer_offset_even", 6, True), ("summer_offset_odd", 6, True),
            ("slicer_trim_even", 6, True), ("slicer_trim_error", 6, True), ("slicer_trim_odd", 6, True),
            ("en", 1, False), ("summer_en", 1, False), ("s2d_en", 1, False), ("s2d_cal", 1, False),
            ("clk_en", 1, False), ("tx_mode", 2, False), ("tx_idle", 1, False),
            ("tx_level", 1, False), ("word", 16, False), ("word_valid", 1, False),
            ("prbs_error", 1, False), ("trained", 1, False), ("cal_timeout", 1, False),
            ("lms_timeout", 1, False), ("phase_timeout", 1, False), ("align_timeout", 1, False),
            ("check_timeout", 1, False), ("step", 4, False), ("rdata", 16, False),
            ("clk_word", 1, False))
FIELDS = {}
_shift = 0
for _name, _width, _signed in OBSERVED:
    FIELDS[_name] = (_shift, _width, _signed)
    _shift += _width
OBSERVED_WIDTH = _shift
# every output of vetra_tx and vetra_rx, which excludes the bench's own clk_word
OUTPUT_WIDTH = FIELDS["clk_word"][0]
CONTROL_NAMES = [field.name for field in stream.Controls.__dataclass_fields__.values()]
CONTROL_SHIFT = FIELDS["phase"][0]
CONTROL_MASK = (1 << (FIELDS["clk_en"][0] + 1 - CONTROL_SHIFT)) - 1
CODE_NAMES = ("phase", "h1", "g1", "g2", "fast_pole", "slow_pole", "level", "s2d_trim",
              "summer_offset_even", "summer_offset_odd", "slicer_trim_even", "slicer_trim_error",
              "slicer_trim_odd")
TRACE_NAMES = ("step", "phase", "h1", "g1", "g2", "level", "s2d_trim", "summer_offset_even",
               "summer_offset_odd", "slicer_trim_even", "slicer_trim_error", "slicer_trim_odd",
               "prbs_error", "word_valid")

BYTE_BITS = [np.array([(byte >> i) & 1 for i in range(8)], dtype=np.int8) for byte in range(256)]
WEIGHTS = 1 << np.arange(8)


def field(value, name):
    shift, width, signed = FIELDS[name]
    code = (value >> shift) & ((1 << width) - 1)
    if signed and code >> (width - 1):
        code -= 1 << width
    return code


def unknown_bits(text):
    return len(text) - text.count("0") - text.count("1")


class BenchError(RuntimeError):
    pass


class Bench:
    """The clk_ser loop: the TX's byte through the channel and the model into rx_data and rx_err."""

    def __init__(self, dut, options):
        self.dut = dut
        self.options = options
        # The raw binary string avoids building a LogicArray each cycle, which costs about
        # 200 us for this width in cocotb 2.1.
        self._observed = dut.observed._handle
        self._channel = dut.channel
        self._fall = FallingEdge(dut.clk_ser)
        self._controls = {}
        self.corner = corner_file.read(options["corner"]) if options.get("corner") else None
        self.offsets = stream.Offsets(**options.get("offsets", {}))
        self.lane = None
        self.value = 0
        self.cycles = 0
        self.words = 0
        self.word_high = False
        self.unknown = 0
        self.tolerate_unknown = False
        self.carry = 0
        self.delay = 0
        self.tx_bits = []
        self.sent = []
        self.decided = []
        self.word_values = []
        self.word_cycles = []
        self.steps = []

    # clock and reset

    def start(self):
        Clock(self.dut.clk_ser, CLOCK_PS, unit="ps").start(start_high=False)
        for name, value in (("rst_n", 0), ("channel", 0), ("addr", 0), ("wdata", 0), ("we", 0),
                            ("data", 0), ("level_forced", 0), ("level_value", 0)):
            getattr(self.dut, name).value = value

    async def reset(self, start=0, corner=None, cycles=RESET_CYCLES, wait=True):
        """Reset both sides, then a fresh model whose channel holds `start` bits of the TX's
        static level ahead of its first word."""
        self.lane = None
        self.dut.rst_n.value = 0
        self._channel.value = 0
        # Outputs may be unknown before the first reset takes hold, so these cycles are not judged.
        tolerate, unknown = self.tolerate_unknown, self.unknown
        self.tolerate_unknown = True
        for _ in range(cycles):
            await self.cycle()
        self.tolerate_unknown, self.unknown = tolerate, unknown
        self.dut.rst_n.value = 1
        await self.cycle()
        if corner is not False:
            self.connect(corner or self.corner, start)
        # the register port leaves reset behind the logic's own reset synchroniser
        if wait:
            await self.words_pass(training.RESET_WAIT_WORDS)

    def connect(self, corner, start=0):
        if corner is None:
            raise BenchError("no corner for the model")
        if not 0 <= start < 16:
            raise BenchError(f"start offset {start} outside 0..15")
        self.lane = stream.LaneModel(corner, offsets=self.offsets, seed=self.options.get("seed", 1),
                                     noise=self.options.get("noise", True))
        level = field(self.value, "tx_level")
        self.delay = start
        self.carry = ((1 << start) - 1) if level else 0

    # one clk_ser cycle, sampled and driven at the falling edge

    async def cycle(self):
        await self._fall
        self.cycles += 1
        text = self._observed.get_signal_val_binstr()
        if len(text) != OBSERVED_WIDTH:
            raise BenchError(f"tb_top's observed vector has {len(text)} bits, the bench {OBSERVED_WIDTH}")
        known = True
        try:
            value = int(text, 2)
        except ValueError:
            count = unknown_bits(text[len(text) - OUTPUT_WIDTH:])
            self.unknown += count
            if not self.tolerate_unknown:
                raise BenchError(f"{count} unknown output bits at cycle {self.cycles}: {text}")
            known = False
            value = int("".join(c if c in "01" else "0" for c in text), 2)
        self.value = value

        # word bookkeeping
        self.word_high = bool(value >> FIELDS["clk_word"][0] & 1)
        if self.word_high:
            self.words += 1
            self.word_values.append(value)
            self.word_cycles.append(len(self.tx_bits))
            step = field(value, "step")
            if not self.steps or self.steps[-1][1] != step:
                self.steps.append((self.words, step))

        # channel and model
        ser = value & 0xFF
        self.tx_bits.append(ser)
        if self.lane is None or not known:
            self.sent.append(0)
            self.decided.append(0)
            if self.lane is not None:
                self._channel.value = 0
            return
        combined = (ser << self.delay) | self.carry
        self.carry = combined >> 8
        sent = combined & 0xFF
        data, errors = self.lane.step(BYTE_BITS[sent], self.controls(value))
        decided = int(data @ WEIGHTS)
        self._channel.value = decided | int(errors @ WEIGHTS[:4]) << 8
        self.sent.append(sent)
        self.decided.append(decided)

    def controls(self, value):
        key = (value >> CONTROL_SHIFT) & CONTROL_MASK
        controls = self._controls.get(key)
        if controls is None:
            controls = stream.Controls(**{name: field(value, name) for name in CONTROL_NAMES})
            self._controls[key] = controls
        return controls

    def get(self, name):
        return field(self.value, name)

    def cycle_of(self, word):
        return self.word_cycles[word - 1]

    # waits counted in word clocks

    async def words_pass(self, count):
        end = self.words + count
        while self.words < end:
            await self.cycle()

    async def until(self, predicate, limit):
        """Run until predicate() holds at a word edge; False when `limit` word clocks pass first."""
        end = self.words + limit
        while True:
            await self.cycle()
            if self.word_high and predicate():
                return True
            if self.words >= end:
                return False

    async def word_edge_next(self):
        """Return at a falling edge after which clk_word rises with the next clk_ser edge."""
        while self.word_high:
            await self.cycle()

    # register port on clk_word

    async def write(self, address, value):
        await self.word_edge_next()
        self.dut.addr.value = address
        self.dut.wdata.value = value & 0xFFFF
        self.dut.we.value = 1
        await self.cycle()
        self.dut.we.value = 0
        return self.words

    async def read(self, address):
        await self.word_edge_next()
        self.dut.addr.value = address
        self.dut.we.value = 0
        await self.cycle()
        return field(self.value, "rdata")

    # state

    def codes(self):
        return {name: self.get(name) for name in CODE_NAMES}

    def flags(self):
        return {name: self.get(name) for name in training.FLAG_NAMES}

    def trace(self):
        columns = {name: [field(value, name) for value in self.word_values] for name in TRACE_NAMES}
        columns["word_clock"] = list(range(1, len(self.word_values) + 1))
        return columns

    def tx_stream(self, first_cycle=0, last_cycle=None):
        return np.concatenate([BYTE_BITS[b] for b in self.tx_bits[first_cycle:last_cycle]] or [[]])

    def wrong_decisions(self, first_cycle, lag):
        """Wrong model decisions in each cycle from first_cycle on, at a given decision lag."""
        sent = np.concatenate([BYTE_BITS[b] for b in self.sent])
        decided = np.concatenate([BYTE_BITS[b] for b in self.decided])
        first = first_cycle * 8
        wrong = decided[first:] != sent[first - lag:sent.size - lag]
        return wrong.reshape(-1, 8).sum(axis=1)

    def decision_errors(self, first_cycle):
        """Wrong model decisions from first_cycle on, at the decision lag that fits best."""
        best = None
        for lag in range(training.DECISION_LAGS):
            wrong = int(self.wrong_decisions(first_cycle, lag).sum())
            if best is None or wrong < best[0]:
                best = (wrong, lag)
        return best


# word checks against the TX

class WordCheck:
    """The RX's aligned words against the TX's words, taken at the TX's word boundary."""

    def __init__(self, bench):
        self.bench = bench
        self.phase = None
        self.lag = None

    def find_boundary(self, first_cycle, last_cycle):
        bits = self.bench.tx_stream(first_cycle, last_cycle)
        phase, count = training.boundary_phase(bits)
        if phase is None:
            raise BenchError(f"the TX sent no BOUNDARY word between cycles {first_cycle} and {last_cycle}")
        self.phase = (phase + 8 * first_cycle) % 16
        return count

    def tx_words(self):
        bits = self.bench.tx_stream()
        return training.words_at(bits, self.phase)

    def check(self, first_word, last_word=None):
        """Matches of the RX words (word clocks first_word..last_word) with the TX words, at one
        lag that the first match fixes. Returns (words compared, words matched)."""
        if self.phase is None:
            raise BenchError("no TX word boundary found")
        tx_words = self.tx_words()
        compared = matched = 0
        values = self.bench.word_values[first_word - 1:None if last_word is None else last_word]
        for offset, value in enumerate(values):
            if not field(value, "word_valid"):
                continue
            clock = first_word + offset
            word = field(value, "word")
            compared += 1
            if self.lag is None:
                self.lag = training.word_lag(word, tx_words, clock)
                if self.lag is None:
                    continue
            index = training.tx_word_index(clock, self.lag)
            if 0 <= index < len(tx_words) and tx_words[index] == word:
                matched += 1
        return compared, matched


# results

def options_from_environment():
    path = os.environ.get("VETRA_OPTIONS")
    if not path:
        raise BenchError("VETRA_OPTIONS names no options file")
    return json.loads(Path(path).read_text())


def write_results(options, results):
    Path(options["results"]).write_text(json.dumps(results) + "\n")


async def guarded(dut, case, body):
    options = options_from_environment()
    bench = Bench(dut, options)
    results = {"case": case}
    try:
        bench.start()
        await body(bench, options, results)
    except Exception as error:
        results["error"] = f"{type(error).__name__}: {error}"
        results["traceback"] = traceback.format_exc()
        raise
    finally:
        results["word_clocks"] = bench.words
        results["unknown_bits"] = bench.unknown
        results["steps"] = bench.steps
        write_results(options, results)


# training, with the tail, offset and reference cases as options of it

async def set_phase_range(bench, phase_range):
    low, high = phase_range
    await bench.write(training.REGISTERS["PHASE_RANGE"], high << 8 | low)
    value = await bench.read(training.REGISTERS["PHASE_RANGE"])
    if value != high << 8 | low:
        raise BenchError(f"PHASE_RANGE reads {value:#06x} after writing {high << 8 | low:#06x}")
    if bench.get("step") != training.STEPS["BIAS"]:
        raise BenchError(f"PHASE_RANGE was set in step {bench.get('step')}, after the bias wait")


async def training_body(bench, options, results):
    corner = bench.corner
    if options.get("tail_factor") is not None:
        corner = stream.stretched_tail(corner, options["tail_factor"])
    await bench.reset(start=options.get("start", 0), corner=corner)
    await set_phase_range(bench, options.get("phase_range", training.PHASE_RANGE))

    stops = options.get("stop_steps", (training.STEPS["TRAINED"], training.STEPS["FAILED"]))
    done = await bench.until(lambda: bench.get("step") in stops, options.get("limit_words", training.TRAINING_WORDS))
    results["bench_timeout"] = not done
    results["training_words"] = bench.words
    results["codes"] = bench.codes()
    results["flags"] = bench.flags()
    results["slip"] = await bench.read(training.REGISTERS["SLIP"])
    results["level_register"] = await bench.read(training.REGISTERS["LEVEL"])
    results["trace"] = bench.trace()
    if not done or not bench.get("trained"):
        return

    # words after training: checker, the model's own decisions and the aligned words
    check = WordCheck(bench)
    align_span = training.step_span(bench.steps, training.STEPS["ALIGN"])
    if align_span is None:
        raise BenchError("the sequencer never showed the ALIGN step")
    check.find_boundary(bench.cycle_of(align_span[0] + training.ALIGN_SETTLE), bench.cycle_of(align_span[1]))
    start_word = bench.words + 1
    start_cycle = len(bench.sent)
    await bench.words_pass(options.get("post_words", training.POST_WORDS))
    after = bench.word_values[start_word - 1:]
    results["post_words"] = len(after)
    results["post_checker_error_words"] = sum(field(v, "prbs_error") for v in after)
    results["post_decision_errors"], results["decision_lag"] = bench.decision_errors(start_cycle)
    results["post_words_compared"], results["post_words_matched"] = check.check(start_word)
    results["codes_after_check"] = bench.codes()

    if options.get("wake"):
        await wake_cycles(bench, options, results, check)
    if options.get("track"):
        await drift_run(bench, options["track"], results, check)


def clean_word(value):
    """A word that the checker passed: valid and without a checker error. A word with the
    clocks still gated is not clean, since it carries no data."""
    return field(value, "word_valid") and not field(value, "prbs_error")


async def wake_cycles(bench, options, results, check):
    corner = bench.lane.corner
    codes = bench.codes()
    slip = await bench.read(training.REGISTERS["SLIP"])
    ranges = (codes["g1"] * corner.fast.at(codes["fast_pole"])[1],
              codes["g2"] * corner.slow.at(codes["slow_pole"])[1])
    ctrl = training.CTRL_TRAIN | (training.CTRL_MISSION if options.get("mission") else 0)
    started = bench.words
    cycles = []
    for level, decision, fast_sign, slow_sign in training.held_states():
        cycle = {"level": level, "decision": decision, "fast_v": fast_sign * ranges[0],
                 "slow_v": slow_sign * ranges[1]}
        bench.dut.level_value.value = level
        bench.dut.level_forced.value = 1
        await bench.write(training.REGISTERS["CTRL"], ctrl | training.CTRL_IDLE)
        idle = await bench.until(lambda: bench.get("step") == training.STEPS["IDLE"] and not bench.get("clk_en"),
                                 training.IDLE_ENTRY_WORDS)
        if not idle:
            cycle["error"] = f"no IDLE with clocks gated within {training.IDLE_ENTRY_WORDS} word clocks"
            cycles.append(cycle)
            break
        cycle["codes_entering"] = bench.codes()
        bench.lane.hold(decision, cycle["fast_v"], cycle["slow_v"])
        await bench.words_pass(training.IDLE_WORDS)
        cycle["codes_in_idle"] = bench.codes()
        written = await bench.write(training.REGISTERS["CTRL"], ctrl)
        last_error = written
        while True:
            await bench.words_pass(1)
            if not clean_word(bench.word_values[-1]):
                last_error = bench.words
            since = bench.words - written
            if since >= training.WAKE_LIMIT_WORDS:
                break
            if since >= training.WAKE_LIMIT + training.WAKE_CLEAN_WORDS and \
                    bench.words - last_error >= training.WAKE_CLEAN_WORDS:
                break
        errors = [int(not clean_word(v)) for v in bench.word_values[written:]]
        try:
            cycle["wake_words"] = training.wake_count(errors)
        except training.TrainingError as error:
            cycle["error"] = str(error)
        wrong = np.nonzero(bench.wrong_decisions(bench.cycle_of(written), results["decision_lag"]))[0]
        cycle["last_wrong_decision_word"] = int(wrong[-1]) // 2 + 1 if wrong.size else 0
        cycle["step_after"] = bench.get("step")
        cycle["codes_after"] = bench.codes()
        cycle["slip_after"] = await bench.read(training.REGISTERS["SLIP"])
        clean_from = last_error + 1
        cycle["words_compared"], cycle["words_matched"] = check.check(clean_from, bench.words)
        bench.dut.level_forced.value = 0
        cycles.append(cycle)
    results["wake"] = {"codes_before": codes, "slip_before": slip, "cycles": cycles,
                       "word_clocks": bench.words - started}


# the die warms or cools while the lane carries mission words

async def drift_run(bench, plan, results, check):
    """Move the model's clock arrival (mode "offset"), or its whole corner (mode "blend"), from
    the trained corner to another one over ramp_words word clocks in TRACK_STEPS equal steps,
    then hold it there for hold_words, while the TX sends random mission words."""
    start = bench.lane.corner
    end = corner_file.read(plan["to_corner"])
    ramp, hold = int(plan["ramp_words"]), int(plan["hold_words"])
    if ramp < training.TRACK_STEPS or hold < 0:
        raise BenchError(f"a ramp of {ramp} words in {training.TRACK_STEPS} steps and a hold of {hold}")
    codes = bench.codes()
    cell = stream.cell_code(codes["phase"], len(start.code_times))
    drift = model.clock_drift(start, end, cell)
    ctrl = training.CTRL_TRAIN | training.CTRL_MISSION | (training.CTRL_TRACK_OFF if plan.get("off") else 0)
    await bench.write(training.REGISTERS["CTRL"], ctrl)
    await bench.write(training.REGISTERS["TRACK"], 0)
    track_before = await bench.read(training.REGISTERS["TRACK"])
    words = np.random.default_rng(plan.get("seed", 1)).integers(0, 1 << 16, ramp + hold)

    first_word = bench.words + 1
    first_cycle = len(bench.sent)
    started = time.process_time()
    phases, levels, shown = [], [], None
    for index in range(ramp + hold):
        step = min(index * training.TRACK_STEPS // ramp, training.TRACK_STEPS)
        if step != shown:
            share = step / training.TRACK_STEPS
            if plan.get("mode", "offset") == "blend":
                bench.lane.retune(model.between(start, end, share))
            else:
                bench.lane.clock_offset = drift * share
            shown = step
        bench.dut.data.value = int(words[index])
        await bench.words_pass(1)
        phases.append(bench.get("phase"))
        levels.append(bench.get("level"))
    bench.dut.data.value = 0
    cpu = time.process_time() - started

    wrong, lag = bench.decision_errors(first_cycle)
    flagged = np.nonzero(bench.wrong_decisions(first_cycle, lag))[0]
    compared, matched = check.check(first_word)
    results["track"] = {
        "mode": plan.get("mode", "offset"), "off": bool(plan.get("off")), "to_corner": plan["to_corner"],
        "ramp_words": ramp, "hold_words": hold, "cell": cell, "drift_s": drift,
        "codes_before": codes, "codes_after": bench.codes(), "phases": phases, "levels": levels,
        "wrong_decisions": wrong, "decision_lag": lag, "words_compared": compared,
        "first_wrong_word": int(flagged[0]) // 2 if flagged.size else None,
        "words_matched": matched, "track_before": track_before,
        "track_after": await bench.read(training.REGISTERS["TRACK"]),
        "registers_after": {name: await bench.read(training.REGISTERS[name])
                            for name in ("PHASE", "H1", "G1", "G2", "LEVEL", "S2D_TRIM", "POLES")},
        "word_clocks": bench.words - first_word + 1, "cpu_s": cpu}


@cocotb.test()
async def training_case(dut):
    """Training, or a run that must end in a time-out flag."""
    await guarded(dut, "training", training_body)


# word alignment from every start offset

async def alignment_body(bench, options, results):
    low, high = options["phase_range"]
    starts = []
    for start in range(16):
        await bench.reset(start=start)
        await set_phase_range(bench, (low, high))
        entry = {"start": start}
        first_word = bench.words
        aligned = await bench.until(lambda: bench.get("step") not in training.BEFORE_LMS,
                                    training.ALIGNMENT_WORDS)
        entry["step"] = bench.get("step")
        entry["flags"] = bench.flags()
        span = training.step_span(bench.steps, training.STEPS["ALIGN"], after=first_word)
        if not aligned or span is None or entry["step"] == training.STEPS["FAILED"]:
            entry["error"] = "no alignment"
            starts.append(entry)
            continue
        entry["align_words"] = span[1] - span[0]
        entry["slip"] = await bench.read(training.REGISTERS["SLIP"])
        check = WordCheck(bench)
        check.find_boundary(bench.cycle_of(span[0] + training.ALIGN_SETTLE), bench.cycle_of(span[1]))
        await bench.words_pass(training.ALIGNMENT_CHECK_WORDS + training.ALIGN_SETTLE)
        entry["words_compared"], entry["words_matched"] = check.check(bench.words - training.ALIGNMENT_CHECK_WORDS + 1)
        entry["slip_after"] = await bench.read(training.REGISTERS["SLIP"])
        starts.append(entry)
    results["starts"] = starts


@cocotb.test()
async def alignment_case(dut):
    """Word alignment from each of the 16 start offsets."""
    await guarded(dut, "alignment", alignment_body)


# register port

async def registers_body(bench, options, results):
    await bench.reset(corner=False)
    expected = options["reset_values"]
    reads = {}
    for name, address in training.REGISTERS.items():
        reads[name] = await bench.read(address)
    results["reset_reads"] = reads
    results["reset_read_words"] = bench.words
    results["reset_expected"] = expected

    await bench.write(training.REGISTERS["CTRL"], 0)
    await bench.words_pass(4)
    results["manual_step"] = bench.get("step")
    checks = []
    for name, address, writes in training.register_writes():
        for written, expected_value in writes:
            await bench.write(address, written)
            value = await bench.read(address)
            checks.append({"register": name, "written": written, "read": value, "expected": expected_value})
    results["writes"] = checks
    results["status_after"] = await bench.read(training.REGISTERS["STATUS"])


@cocotb.test()
async def registers_case(dut):
    """Reset values, then every register written and read back with training stopped."""
    await guarded(dut, "registers", registers_body)


# reset: unknown outputs, every bit every cycle

async def reset_body(bench, options, results):
    """Unknown bits over `checked` clk_ser cycles after the first `settle` cycles that follow the
    release of rst_n, each sampled at its falling edge."""
    settle = options.get("settle_cycles", training.RESET_SETTLE_CYCLES)
    checked = options.get("check_cycles", training.RESET_CHECK_CYCLES)
    bench.tolerate_unknown = True
    await bench.reset(wait=False)
    for _ in range(settle - 1):
        await bench.cycle()
    results["unknown_before_check"] = bench.unknown
    bench.unknown = 0
    for _ in range(checked):
        await bench.cycle()
    results["settle_cycles"] = settle
    results["checked_cycles"] = checked
    results["checked_bits"] = checked * OUTPUT_WIDTH
    results["unknown_outputs"] = bench.unknown
    results["step"] = bench.get("step")


@cocotb.test()
async def reset_case(dut):
    """Every output bit 0 or 1 on every cycle from a stated cycle after reset."""
    await guarded(dut, "reset", reset_body)
