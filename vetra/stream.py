"""The receiver model run a few bits at a time, with codes and modes that may change between calls."""

import dataclasses
import math
import numbers
from bisect import bisect_right
from dataclasses import dataclass

import numpy as np

from vetra import lane, model, slice_pins

UI = model.UI
PHASE_CODES = 128
AGGRESSOR_PERIODS = (511, 2047)
S2D_STEP = 2.5e-3
SUMMER_STEP = 2.5e-3
SLICER_STEP = 2.5e-3
LEVEL_LSB = model.LEVEL_LSB
# the clock arrival can move by up to a bit either way, as model.clock_drift gives it
CLOCK_OFFSET_LIMIT = UI
# sampling instants kept at once, a few hundred kB each
CURSOR_CACHE = 64
# Assumed, since no block run gives it: the latch's own input noise, seen only with the summer off.
SLICER_NOISE = 1e-3

# mismatch of 10 mV per transistor
VREF_SIGMA = 10e-3
PAIR_SIGMA = 14.1e-3
# The summer's offset is referred to its output with a gain of 1.0, since no run gives that gain.
SUMMER_GAIN = 1.0
# the latch with its tail and load
SLICER_SIGMA = 17e-3

# field, low, high
CONTROL_RANGES = (("phase", 0, PHASE_CODES - 1), ("h1", 0, model.CODES - 1), ("g1", 0, model.CODES - 1),
                  ("g2", 0, model.CODES - 1), ("fast_pole", 0, model.POLES - 1),
                  ("slow_pole", 0, model.POLES - 1), ("level", -64, 63), ("s2d_trim", -32, 31),
                  ("summer_offset_even", -32, 31), ("summer_offset_odd", -32, 31),
                  ("slicer_trim_even", -32, 31), ("slicer_trim_error", -32, 31),
                  ("slicer_trim_odd", -32, 31), ("en", 0, 1), ("summer_en", 0, 1), ("s2d_en", 0, 1),
                  ("s2d_cal", 0, 1), ("clk_en", 0, 1))


@dataclass
class Controls:
    """Codes and modes, each named as the RX's output port that drives it."""
    phase: int
    h1: int
    g1: int
    g2: int
    fast_pole: int
    slow_pole: int
    level: int
    s2d_trim: int
    summer_offset_even: int
    summer_offset_odd: int
    slicer_trim_even: int
    slicer_trim_error: int
    slicer_trim_odd: int
    en: int
    summer_en: int
    s2d_en: int
    s2d_cal: int
    clk_en: int


@dataclass
class Offsets:
    """Static offsets in volts: vref and s2d at the pad, the others at the summer output."""
    vref: float = 0.0
    s2d: float = 0.0
    summer_even: float = 0.0
    summer_odd: float = 0.0
    slicer_even: float = 0.0
    slicer_error: float = 0.0
    slicer_odd: float = 0.0


def check_controls(controls):
    if not isinstance(controls, Controls):
        raise model.ModelError(f"controls must be stream.Controls, not {type(controls).__name__}")
    for name, low, high in CONTROL_RANGES:
        value = getattr(controls, name)
        integral = type(value) is int or isinstance(value, numbers.Integral)
        if not integral or not low <= value <= high:
            raise model.ModelError(f"control {name} = {value!r} is not an integer in {low}..{high}")


def check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or bits.size % 2:
        raise model.ModelError(f"sent bits must be an even, nonzero count, got shape {bits.shape}")
    if bits.dtype.kind not in "biu" or not set(bits.tolist()) <= {0, 1}:
        raise model.ModelError("a sent bit is not 0 or 1")
    return bits


def cell_code(phase, cells):
    """The clock cell's code for the 7-bit phase code, centred in the 7-bit range."""
    return min(max(phase - (PHASE_CODES - cells) // 2, 0), cells - 1)


class LaneModel:
    """One receive slice fed the TX's bits call by call.

    Decision k samples at k T + code_times[cell] + clock_offset + jitter, where clock_offset
    (seconds, within one bit either way) may change between calls to move the clock's arrival.
    Bits not yet sent count as the last sent level, and bits before the first call as 0 symbols. The model starts with its tails
    settled. The controls are the receive logic's outputs, and each cut acts only where rx_slice
    wires that output to the blocks (`wiring`, as slice_pins reads it). With the tails off the RC
    states decay toward zero and nothing is fed back, and while the clocks are gated they hold.
    `summer_output` keeps the summer output of each decision of the last call.
    """

    def __init__(self, corner, offsets=None, seed=model.SEED, noise=True, wiring=None):
        self.wiring = dict(slice_pins.wiring() if wiring is None else wiring)
        if set(self.wiring) != set(slice_pins.CONTROLS):
            raise model.ModelError(f"the wiring names {sorted(self.wiring)}, not {sorted(slice_pins.CONTROLS)}")
        self.offsets = Offsets() if offsets is None else offsets
        self.noise = bool(noise)
        self._check_offsets()
        self._rng = np.random.default_rng(seed)
        self._powered, self._wake = False, float("nan")
        self.clock_offset = 0.0

        # aggressors, one period each
        _, aggressor_a, aggressor_b = lane.patterns(AGGRESSOR_PERIODS[1])
        self._aggressors = [2.0 * aggressor_a[:AGGRESSOR_PERIODS[0]] - 1.0, 2.0 * aggressor_b - 1.0]

        self._tune(corner)

        # state
        self._sent = 0
        self._history = np.zeros(self._last)
        self._decisions = [0.0, 0.0, 0.0]
        self._amplitude = 0.0
        self._fresh = False
        self._states = [[0.0, 0.0], [0.0, 0.0]]
        self._en = True
        self._rise = None
        self.summer_output = np.zeros(0)

    def _tune(self, corner):
        self._check_corner(corner)
        self.corner = corner

        # pulses at the model's rate, and their slopes for the jitter
        t = np.asarray(corner.pulse_t, dtype=float)
        self._t = t
        self._pulses = [model.at_rate(t, corner.pulse_v, UI)]
        self._pulses += [model.at_rate(t, np.asarray(talk, dtype=float), UI) for talk in corner.crosstalk]
        self._slopes = [np.gradient(pulse, t) for pulse in self._pulses]
        self._code_times = np.asarray(corner.code_times, dtype=float)
        margin = 10 * model.JITTER + CLOCK_OFFSET_LIMIT
        self._first = min(0, int(math.floor((t[0] - self._code_times.max() - margin) / UI)) - 1)
        self._last = max(0, int(math.ceil((t[-1] - self._code_times.min() + margin) / UI)) + 1)
        self._cursors = {}

        # slicer delay and h1 step as flat tables
        slicer = corner.slicer
        decided = np.isfinite(slicer.delays)
        amplitudes = np.asarray(slicer.amplitudes, dtype=float)[decided]
        order = np.argsort(amplitudes)
        self._smallest = float(amplitudes[order][0])
        self._log_amplitudes = np.log(amplitudes[order]).tolist()
        self._delays = np.asarray(slicer.delays, dtype=float)[decided][order].tolist()
        self._h1_t = np.asarray(corner.h1_t, dtype=float).tolist()
        self._h1_step = np.asarray(corner.h1_step, dtype=float).tolist()
        self._taps = {}

    def retune(self, corner):
        """Go on with another corner's responses from the next call, keeping the sent bits, the
        decisions and the RC states, as a die that warms or cools while it runs."""
        last = self._last
        self._tune(corner)
        kept = self._history[max(last - self._last, 0):]
        self._history = np.concatenate([np.zeros(self._last - kept.size), kept])

    @staticmethod
    def _check_corner(corner):
        if not isinstance(corner, model.Corner):
            raise model.ModelError("the stream model needs a model.Corner")
        t = np.asarray(corner.pulse_t, dtype=float)
        if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) <= 0):
            raise model.ModelError("the corner's pulse has no usable time axis")
        if np.shape(corner.pulse_v) != t.shape or len(corner.crosstalk) != 2 or any(
                np.shape(talk) != t.shape for talk in corner.crosstalk):
            raise model.ModelError("the corner's pulse or crosstalk does not match its time axis")
        cells = np.asarray(corner.code_times, dtype=float)
        if cells.ndim != 1 or not 1 <= cells.size <= PHASE_CODES or not np.all(np.isfinite(cells)):
            raise model.ModelError(f"the corner has {cells.size} code times, not 1..{PHASE_CODES}")
        if not (np.isfinite(corner.pad_gain) and corner.pad_gain > 0):
            raise model.ModelError(f"pad gain {corner.pad_gain} is not positive")
        h1_t = np.asarray(corner.h1_t, dtype=float)
        if (h1_t.ndim != 1 or h1_t.size < 2 or np.any(np.diff(h1_t) <= 0)
                or np.shape(corner.h1_step) != h1_t.shape):
            raise model.ModelError("the corner's h1 step has no usable time axis")
        if not np.any(np.isfinite(corner.slicer.delays)):
            raise model.ModelError("the slicer decides no amplitude")

    def _check_offsets(self):
        if not isinstance(self.offsets, Offsets):
            raise model.ModelError("offsets must be stream.Offsets")
        for field in dataclasses.fields(Offsets):
            value = getattr(self.offsets, field.name)
            if not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise model.ModelError(f"offset {field.name} = {value!r} is not a finite number")

    def hold(self, decision, fast, slow):
        """Held slicer decision (+1 or -1) and the two RC states in volts at the summer."""
        if decision not in (-1, 1):
            raise model.ModelError(f"held decision {decision!r} is not +1 or -1")
        for level in (fast, slow):
            if not isinstance(level, numbers.Real) or not math.isfinite(level):
                raise model.ModelError(f"held RC state {level!r} is not a finite number")
        self._decisions = [float(decision)] * 3
        self._states = [[float(fast), float(fast)], [float(slow), float(slow)]]
        self._fresh = True

    # channel

    def _cursors_at(self, cell, arrival):
        """Symbol responses at the cell's sampling time, and each aggressor's whole period."""
        key = (cell, arrival)
        if key not in self._cursors:
            if len(self._cursors) >= CURSOR_CACHE:
                self._cursors.clear()
            instants = self._code_times[cell] + arrival + np.arange(self._last, self._first - 1, -1) * UI
            cursors = [(np.interp(instants, self._t, pulse, left=0.0, right=0.0) / 2,
                        np.interp(instants, self._t, slope, left=0.0, right=0.0) / 2)
                       for pulse, slope in zip(self._pulses, self._slopes)]
            periods = []
            for pattern, pair in zip(self._aggressors, cursors[1:]):
                around = pattern[np.arange(-self._last, pattern.size - self._first) % pattern.size]
                periods.append([np.tile(np.correlate(around, cursor), 2) for cursor in pair])
            self._cursors[key] = cursors, periods
        return self._cursors[key]

    def _channel(self, bits, cell, arrival, jitter):
        """Front end and crosstalk at each sampling instant of this call."""
        count = bits.size
        first = self._sent
        symbols = 2.0 * bits - 1.0
        ahead = -self._first
        span = self._last + count + ahead
        victim = np.concatenate([self._history, symbols, np.full(ahead, symbols[-1])])
        self._history = victim[count:count + self._last]
        cursors, periods = self._cursors_at(cell, arrival)
        total = np.correlate(victim, cursors[0][0])
        if jitter is not None:
            total += jitter * np.correlate(victim, cursors[0][1])

        # aggressors, from their periods once every bit seen is past the first
        for pattern, (cursor, slope), (values, slopes) in zip(self._aggressors, cursors[1:], periods):
            position = first % pattern.size
            if first >= self._last and position + count <= values.size:
                total += values[position:position + count]
                if jitter is not None:
                    total += jitter * slopes[position:position + count]
                continue
            indices = np.arange(first - self._last, first - self._last + span)
            seen = np.where(indices >= 0, pattern[indices % pattern.size], 0.0)
            total += np.correlate(seen, cursor)
            if jitter is not None:
                total += jitter * np.correlate(seen, slope)
        return total

    # feedback

    def _tap(self, which, pole):
        key = (which, pole)
        if key not in self._taps:
            tau, volts, delay, lag = (self.corner.fast, self.corner.slow)[which].at(pole)
            if not 0 <= delay < UI:
                raise model.ModelError(f"an RC drive starts {delay * 1e12:.1f} ps after its clock "
                                       "edge, outside one UI")
            if lag > 0 and abs(tau - lag) < 1e-3 * tau:
                lag = tau * (1 - 1e-3)
            coefficients = []
            for elapsed in (UI - delay, UI):
                coefficients.append((math.exp(-elapsed / tau),
                                     math.exp(-elapsed / lag) if lag > 0 else None))
            self._taps[key] = (volts, tau / (tau - lag) if lag > 0 else None, coefficients)
        return self._taps[key]

    def _share(self, amplitude):
        """Share of the h1 step present at the next sampling instant, as model.h1_settled."""
        amplitude = abs(amplitude)
        if amplitude < self._smallest:
            return 0.0
        delay = _interp(math.log(max(amplitude, 1e-12)), self._log_amplitudes, self._delays)
        ready = UI - delay
        t, step = self._h1_t, self._h1_step
        if ready < t[0]:
            return 0.0
        if ready > t[-1]:
            return 1.0
        return _interp(ready, t, step)

    # one call

    def step(self, tx_bits, controls):
        bits = check_bits(tx_bits)
        check_controls(controls)
        arrival = self.clock_offset
        if not (isinstance(arrival, numbers.Real) and abs(arrival) <= CLOCK_OFFSET_LIMIT):
            raise model.ModelError(f"clock offset {arrival!r} s is not a number within one bit")
        arrival = float(arrival)
        c, offsets, corner = controls, self.offsets, self.corner
        en, summer_en, s2d_en, s2d_cal, clk_en = (getattr(c, self.wiring[name]) for name in
                                                  ("en", "summer_en", "s2d_en", "s2d_cal", "clk_en"))
        count = bits.size
        first = self._sent
        rng = self._rng

        # bias wake
        if en and not self._en:
            # a rise before the tails were ever on is the power-up, with the reset codes' wake
            # time where it is known
            wake = corner.wake_s
            if not self._powered and np.isfinite(corner.power_up_s):
                wake = corner.power_up_s
            if not (np.isfinite(wake) and wake >= 0):
                raise model.ModelError("the tails come on, and the corner has no bias wake time")
            self._rise, self._wake = first, wake
        self._en = bool(en)
        self._powered = self._powered or self._en

        # channel
        cell = cell_code(c.phase, self._code_times.size)
        jitter = rng.normal(0.0, model.JITTER, count) if self.noise else None
        front = self._channel(bits, cell, arrival, jitter)
        self._sent += count

        # gated clocks
        if not clk_en:
            held = self._decisions[1:]
            data = np.array([held[k % 2] > 0 for k in range(count)], dtype=np.uint8)
            self._fresh = True
            self.summer_output = np.full(count, np.nan)
            return data, np.zeros(count // 2, dtype=np.uint8)

        # summer input by mode
        summer = (offsets.summer_even + c.summer_offset_even * SUMMER_STEP,
                  offsets.summer_odd + c.summer_offset_odd * SUMMER_STEP)
        error_noise = [0.0] * (count // 2)
        if not summer_en:
            constants = (0.0, 0.0)
            values = np.zeros(count)
            if self.noise:
                values = rng.normal(0.0, SLICER_NOISE, count)
                error_noise = rng.normal(0.0, SLICER_NOISE, count // 2).tolist()
        else:
            channel = s2d_en and not s2d_cal
            pad = 0.0
            if s2d_en:
                pad = offsets.s2d + c.s2d_trim * S2D_STEP + (offsets.vref if channel else 0.0)
            constants = (corner.pad_gain * pad + summer[0], corner.pad_gain * pad + summer[1])
            values = front if channel else np.zeros(count)
            if self.noise:
                values = values + rng.normal(0.0, model.NOISE_PAD * corner.pad_gain, count)

        # tails off or still waking
        random = 0
        if not en:
            random = count
        elif self._rise is not None:
            settled = self._rise + math.ceil((self._wake - self._code_times[cell] - arrival) / UI)
            random = min(max(settled - first, 0), count)
            if settled <= first + count:
                self._rise = None
        if random:
            coins = (2.0 * rng.integers(0, 2, random) - 1.0).tolist()
            error_coins = rng.integers(0, 2, count // 2).tolist()

        # slicer thresholds
        thresholds = (offsets.slicer_even + c.slicer_trim_even * SLICER_STEP,
                      offsets.slicer_odd + c.slicer_trim_odd * SLICER_STEP)
        error_threshold = (offsets.slicer_error + c.slicer_trim_error * SLICER_STEP
                           - c.level * LEVEL_LSB)

        # feedback
        taps_on = bool(en)
        feedback = bool(taps_on and summer_en)
        direct = c.h1 * corner.h1_per_code
        taps = []
        for which, (gain, pole) in enumerate(((c.g1, c.fast_pole), (c.g2, c.slow_pole))):
            volts, ratio, ((middle, middle_lag), (whole, whole_lag)) = self._tap(which, pole)
            taps.append((gain * volts if taps_on else 0.0, ratio, middle, middle_lag, whole, whole_lag,
                         self._states[which]))

        # decisions, one at a time
        older, before, last = self._decisions
        amplitude, fresh = self._amplitude, self._fresh
        inputs = values.tolist()
        data = [0] * count
        errors = [0] * (count // 2)
        for i in range(count):
            v = inputs[i] + constants[i % 2]
            if feedback:
                share = 1.0 if fresh else self._share(amplitude)
                v -= direct * (older + (last - older) * share)
            for scale, ratio, middle, middle_lag, whole, whole_lag, state in taps:
                target = scale * before
                gap = state[0] - target
                if ratio is None:
                    seen = target + gap * middle
                    state[0] = state[1] = target + gap * whole
                else:
                    share_of_state = ratio * gap
                    rest = state[1] - target - share_of_state
                    seen = target + share_of_state * middle + rest * middle_lag
                    state[0] = target + gap * whole
                    state[1] = target + share_of_state * whole + rest * whole_lag
                if feedback:
                    v -= seen
            amplitude = v + thresholds[i % 2]
            if i < random:
                decision = coins[i]
            else:
                decision = 1.0 if amplitude > 0 else -1.0
            if i % 2 == 0:
                if i < random:
                    errors[i // 2] = error_coins[i // 2]
                else:
                    errors[i // 2] = int(v + error_noise[i // 2] + error_threshold > 0)
            data[i] = int(decision > 0)
            inputs[i] = v
            older, before, last = before, last, decision
            fresh = False

        self._decisions = [older, before, last]
        self._amplitude, self._fresh = amplitude, False
        self.summer_output = np.array(inputs)
        return np.array(data, dtype=np.uint8), np.array(errors, dtype=np.uint8)


def _interp(x, xp, fp):
    """np.interp of one point inside xp, without the array call's overhead."""
    j = bisect_right(xp, x) - 1
    if j < 0:
        return float(fp[0])
    if j >= len(xp) - 1:
        return float(fp[-1])
    slope = (fp[j + 1] - fp[j]) / (xp[j + 1] - xp[j])
    return float(slope * (x - xp[j]) + fp[j])


# helpers for the bench

def stretched_tail(corner, factor):
    """A copy of the corner whose pulse beyond 1.5 UI after its peak is multiplied by factor."""
    if not (isinstance(factor, numbers.Real) and math.isfinite(factor) and factor >= 0):
        raise model.ModelError(f"tail factor {factor!r} is not a finite number >= 0")
    t = np.asarray(corner.pulse_t, dtype=float)
    pulse = np.array(corner.pulse_v, dtype=float)
    pulse[t > t[np.argmax(pulse)] + 1.5 * UI] *= factor
    return dataclasses.replace(corner, pulse_v=pulse)


def draw_offsets(rng):
    """Offsets of one lane for 10 mV sigma a transistor."""
    return Offsets(vref=rng.normal(0.0, VREF_SIGMA), s2d=rng.normal(0.0, PAIR_SIGMA),
                   summer_even=rng.normal(0.0, PAIR_SIGMA * SUMMER_GAIN),
                   summer_odd=rng.normal(0.0, PAIR_SIGMA * SUMMER_GAIN),
                   slicer_even=rng.normal(0.0, SLICER_SIGMA), slicer_error=rng.normal(0.0, SLICER_SIGMA),
                   slicer_odd=rng.normal(0.0, SLICER_SIGMA))
