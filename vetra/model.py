"""Bit-by-bit model of the VETRA receiver at one corner, its parameters taken from block runs.

Bit n is launched at n T and sampled at t_n = n T + t_s, with symbols s = 2 b - 1 and
decisions d = sign(v). The summer output at the sampling instant is

    v_n = sum_k p(t_s + j_n + k T) s_(n-k) / 2 + crosstalk + noise_n
          - H (d_(n-3) + (d_(n-1) - d_(n-3)) r(T - t_cq(|v_(n-1)|)))
          - x_fast(t_n) - x_slow(t_n)

with p the front end's response to one flipped bit at its operating point, j_n the random
jitter, H the direct tap, r its normalised step at the summer after the slicer's decision and
t_cq the slicer's clock-to-output delay at that input. Each RC tap is a state x driven by one
decision for one UI, from T + delay after the decision's sampling edge, toward A d, and the
summer sees it through its own output pole:

    dx/dt = (A d - x) / tau,    dy/dt = (x - y) / lag

so tau keeps its value in seconds at any rate and only the decay per UI changes.
"""

from dataclasses import dataclass, field, replace
from statistics import NormalDist

import numpy as np

UI = 1.0 / 12e9
UI_14G = 1.0 / 14e9
PRE = 3
POST = 16
SPAN = 24
WORD_BITS = 16

NOISE_PAD = 1e-3
JITTER = 1e-12
BER = 1e-12
BATHTUB_BITS = 2 ** 15
BATHTUB_STEPS = 64
BITS_14G = 2 ** 17
SEED = 1
LEVEL_LSB = 2.4e-3
CODES = 64
POLES = 16


class ModelError(ValueError):
    pass


@dataclass
class RcTap:
    """An RC tap as the summer sees it: tau, volts per gain code at full drive, the drive's
    delay after its window's clock edge and the summer's own pole, each measured at a few pole
    codes."""
    codes: np.ndarray
    taus: np.ndarray
    volts_per_code: np.ndarray
    delays: np.ndarray
    lags: np.ndarray

    def at(self, pole):
        if not 0 <= pole < POLES:
            raise ModelError(f"pole code {pole} outside 0..{POLES - 1}")
        return tuple(float(np.interp(pole, self.codes, values))
                     for values in (self.taus, self.volts_per_code, self.delays, self.lags))


@dataclass
class Slicer:
    """Clock-to-output delay of the slicer against the input amplitude at its sampling edge."""
    amplitudes: np.ndarray
    delays: np.ndarray
    release: float = np.inf      # the held decision's fall after the next edge

    def delay(self, amplitude):
        """Delay at |v| = amplitude by interpolation in log |v|, inf below the smallest decided."""
        decided = np.isfinite(self.delays)
        amplitudes, delays = self.amplitudes[decided], self.delays[decided]
        order = np.argsort(amplitudes)
        amplitudes, delays = amplitudes[order], delays[order]
        amplitude = np.abs(np.asarray(amplitude, dtype=float))
        result = np.interp(np.log(np.maximum(amplitude, 1e-12)), np.log(amplitudes), delays)
        return np.where(amplitude < amplitudes[0], np.inf, result)

    def sensitivity(self, budget):
        """Smallest amplitude that the slicer decides within `budget` seconds."""
        grid = np.geomspace(self.amplitudes.min(), self.amplitudes.max(), 400)
        inside = grid[self.delay(grid) <= budget]
        if inside.size == 0:
            raise ModelError(f"the slicer decides no input within {budget * 1e12:.1f} ps")
        return float(inside[0])


@dataclass
class Corner:
    """What the model takes from the block runs at one corner."""
    pulse_t: np.ndarray          # seconds after the flipped bit's launch
    pulse_v: np.ndarray          # summer output, flipped bit 1 minus 0
    crosstalk: tuple             # the same for one bit of each aggressor
    pad_gain: float              # summer output per volt at the RX pad, low frequency
    code_times: np.ndarray       # phase code -> sampling edge after a bit's launch, modulo 2 T
    h1_per_code: float           # summer output per h1 code and symbol, settled
    h1_t: np.ndarray             # seconds after the decision's zero crossing
    h1_step: np.ndarray          # 0 to 1
    fast: RcTap
    slow: RcTap
    slicer: Slicer
    wake_s: float = float("nan")          # bias wake with the trained codes, from idle
    power_up_s: float = float("nan")      # bias wake with the reset codes, at power-up


@dataclass
class Codes:
    phase: int
    h1: int
    fast_gain: int
    slow_gain: int
    fast_pole: int
    slow_pole: int
    level: int
    sample_time: float
    ui: float = UI
    predicted: dict = field(default_factory=dict)

    def lane_codes(self):
        return {"ph": self.phase, "eh": self.h1, "oh": self.h1,
                "ea": self.fast_gain, "oa": self.fast_gain, "eb": self.slow_gain, "ob": self.slow_gain,
                "fc": self.fast_pole, "sc": self.slow_pole, "xl": self.level}


# response of one flipped bit at any rate

def at_rate(t, pulse, ui):
    """A pulse measured at 12 Gb/s turned into the pulse of a bit of length ui.

    The step is the sum of the measured pulse shifted by whole 12 Gb/s bits, and the new pulse
    is that step less itself delayed by ui. At ui = UI this gives the measured pulse back.
    """
    t = np.asarray(t, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    shifts = int(np.ceil((t[-1] - t[0]) / UI)) + 1
    step = sum(np.interp(t - k * UI, t, pulse, left=0.0, right=0.0) for k in range(shifts))
    return step - np.interp(t - ui, t, step, left=0.0)


def step(t, tau, lag):
    """A first-order state (tau) stepped from 0 to 1 at t = 0, seen through the summer's own
    output pole (lag)."""
    age = np.clip(np.asarray(t, dtype=float), 0.0, None)
    if lag <= 0:
        return 1.0 - np.exp(-age / tau)
    if abs(tau - lag) < 1e-3 * tau:
        lag = tau * (1 - 1e-3)
    return 1.0 - (tau * np.exp(-age / tau) - lag * np.exp(-age / lag)) / (tau - lag)


def window(t, start, width, tau, lag=0.0):
    """The same state driven from 0 toward 1 for `width` seconds from `start`."""
    t = np.asarray(t, dtype=float)
    return step(t - start, tau, lag) - step(t - start - width, tau, lag)


def advance(state, seen, target, elapsed, tau, lag):
    """A tap's state and the summer's view of it after `elapsed` seconds of drive toward target:
    x' = (target - x) / tau, y' = (x - y) / lag."""
    decay = np.exp(-elapsed / tau)
    state_next = target + (state - target) * decay
    if lag <= 0:
        return state_next, state_next
    if abs(tau - lag) < 1e-3 * tau:
        lag = tau * (1 - 1e-3)
    share = tau * (state - target) / (tau - lag)
    seen_next = target + share * decay + (seen - target - share) * np.exp(-elapsed / lag)
    return state_next, seen_next


def tap_cursors(tap, pole, ui, count=POST):
    """Volts per gain code and symbol that an RC tap takes off post-cursors 1 .. count."""
    tau, volts, delay, lag = tap.at(pole)
    instants = np.arange(1, count + 1) * ui
    return volts * window(instants, ui + delay, ui, tau, lag)


def h1_settled(corner, ui, amplitude):
    """Share of the direct tap's step present at the next sampling instant."""
    ready = ui - corner.slicer.delay(amplitude)
    return np.interp(ready, corner.h1_t, corner.h1_step, left=0.0, right=1.0)


def h1_loop(corner, ui, share=0.9):
    """Delay budget of the h1 loop: the slicer's delay must stay below ui less the time the tap
    takes to reach `share` of its step. The slicer tracks again from the next edge, so its
    decision must also hold until that edge has passed."""
    t, step = np.asarray(corner.h1_t, dtype=float), np.asarray(corner.h1_step, dtype=float)
    if t.shape != step.shape or t.size < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ModelError("the h1 step has no usable time axis")
    if not np.all(np.isfinite(step)) or np.any(np.diff(step) < 0):
        raise ModelError("the h1 step is not a rising record")
    if not np.any(step >= share):
        raise ModelError("the h1 step never settles")
    if not corner.slicer.release > 0:
        raise ModelError("the slicer lets its decision go before the next sampling edge")
    reach = t[np.argmax(step >= share)]
    return ui - reach


def sensitivity(corner, ui):
    return corner.slicer.sensitivity(h1_loop(corner, ui))


# codes by least squares

def code_time(corner, code):
    return float(corner.code_times[code])


def sample_times(corner, ui, earliest, latest):
    """Every sampling time that a phase code gives between earliest and latest, as (time, code)."""
    options = []
    for code in range(CODES):
        base = code_time(corner, code) % ui
        for shift in range(int(np.ceil(latest / ui)) + 1):
            time = base + shift * ui
            if earliest <= time <= latest:
                options.append((time, code))
    return sorted(options)


def cursors(corner, sample_time, ui=UI, which=None):
    """Symbol response (half the flipped-bit response) at sample_time + k T, k = -PRE .. POST."""
    pulse = at_rate(corner.pulse_t, corner.pulse_v if which is None else corner.crosstalk[which], ui)
    k = np.arange(-PRE, POST + 1)
    return np.interp(sample_time + k * ui, corner.pulse_t, pulse, left=0.0, right=0.0) / 2


def fit_taps(post, fast, slow, use_rc=True):
    """Least squares of h1 (volts per symbol) and the two RC gains (codes) on post-cursors, one
    row of `post` per sampling time. Returns the gains and the residual post-cursors."""
    post = np.atleast_2d(post)
    columns = [np.eye(post.shape[1])[0]]
    if use_rc:
        columns += [fast, slow]
    matrix = np.array(columns).T
    gains = post @ np.linalg.pinv(matrix).T
    if use_rc:
        gains[:, 1:] = np.clip(gains[:, 1:], 0.0, CODES - 1)
        gains[:, 0] = post[:, 0] - gains[:, 1:] @ matrix[0, 1:]
    return gains, post - gains @ matrix.T


def choose(corner, ui=UI, use_rc=True):
    """Phase, pole and gain codes that open the model's eye widest, crosstalk counted."""
    poles = [(f, s) for f in range(POLES) for s in range(POLES)] if use_rc else [(0, 0)]
    taps = {(which, pole): tap_cursors(tap, pole, ui)
            for which, tap in ((0, corner.fast), (1, corner.slow)) for pole in range(POLES)}
    options = sample_times(corner, ui, 0.5 * ui, 6 * ui)
    q = np.array([cursors(corner, time, ui) for time, _ in options])
    crosstalk = sum(np.array([np.sum(np.abs(cursors(corner, time, ui, which))) for time, _ in options])
                    for which in (0, 1))
    fixed = q[:, PRE] - np.sum(np.abs(q[:, :PRE]), axis=1) - crosstalk
    fixed[q[:, PRE] <= 0] = -np.inf
    best = None
    for fast_pole, slow_pole in poles:
        gains, residual = fit_taps(q[:, PRE + 1:], taps[(0, fast_pole)], taps[(1, slow_pole)], use_rc)
        score = fixed - np.sum(np.abs(residual), axis=1)
        k = int(np.argmax(score))
        if best is None or score[k] > best[0]:
            best = (score[k], k, fast_pole, slow_pole, gains[k])
    score, k, fast_pole, slow_pole, gains = best
    if not np.isfinite(score):
        raise ModelError("no phase code samples a positive cursor")
    sample_time, code = options[k]
    cursor = q[k, PRE]
    share = float(h1_settled(corner, ui, cursor))
    h1 = int(np.clip(round(gains[0] / share / corner.h1_per_code), 0, CODES - 1))
    fast_gain, slow_gain = ((int(round(g)) for g in gains[1:]) if use_rc else (0, 0))
    level = int(np.clip(round(cursor / LEVEL_LSB), 0, CODES - 1))
    return Codes(phase=code, h1=h1, fast_gain=fast_gain, slow_gain=slow_gain,
                 fast_pole=fast_pole if use_rc else 0, slow_pole=slow_pole if use_rc else 0,
                 level=level, sample_time=sample_time, ui=ui, predicted={"opening_mv": 1e3 * score})


def from_lane(corner, lane_codes, ui=UI):
    """The model's codes for a lane's code set (the trained codes of the RTL).

    The cell's phase code fixes the sampling edge modulo 2 T. Of its shifts by whole bits, the
    one whose cursor is largest is the bit that the slicer decides, so values line up with bits.
    """
    try:
        phase, h1 = int(lane_codes["ph"]), int(lane_codes["eh"])
        fast_gain, slow_gain = int(lane_codes["ea"]), int(lane_codes["eb"])
        fast_pole, slow_pole, level = int(lane_codes["fc"]), int(lane_codes["sc"]), int(lane_codes["xl"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"lane codes lack or garble {error}") from error
    if not 0 <= phase < len(corner.code_times):
        raise ModelError(f"phase code {phase} outside the cell's 0..{len(corner.code_times) - 1}")
    for name, value in (("h1", h1), ("fast gain", fast_gain), ("slow gain", slow_gain)):
        if not 0 <= value < CODES:
            raise ModelError(f"{name} code {value} outside 0..{CODES - 1}")
    options = [time for time, code in sample_times(corner, ui, 0.0, SPAN * ui) if code == phase]
    if not options:
        raise ModelError(f"phase code {phase} gives no sampling time")
    sample_time = max(options, key=lambda time: cursors(corner, time, ui)[PRE])
    return Codes(phase=phase, h1=h1, fast_gain=fast_gain, slow_gain=slow_gain, fast_pole=fast_pole,
                 slow_pole=slow_pole, level=level, sample_time=sample_time, ui=ui)


# codes of one corner at another

def clock_drift(corner_from, corner_to, code):
    """Move of a phase code's sampling edge from one corner to the other, in seconds.

    The clock run gives each edge modulo 2 T only, so the move is taken within -T .. T. A
    larger drift would read as its complement.
    """
    times = []
    for corner in (corner_from, corner_to):
        cells = np.asarray(corner.code_times, dtype=float)
        if cells.ndim != 1 or cells.size == 0 or not np.all(np.isfinite(cells)):
            raise ModelError(f"a corner's {cells.size} code times are not all finite")
        times.append(cells)
    if times[0].size != times[1].size:
        raise ModelError(f"the corners have {times[0].size} and {times[1].size} code times")
    if not 0 <= code < times[0].size:
        raise ModelError(f"phase code {code} outside 0..{times[0].size - 1}")
    period = 2 * UI
    move = (times[1][code] - times[0][code]) % period
    return float(move - period if move >= period / 2 else move)


def drifted(corner_from, corner_to, codes):
    """Codes trained at one corner and held at the other. Every decision still samples the
    same bit, so the sampling time moves only by the clock's drift."""
    move = clock_drift(corner_from, corner_to, codes.phase)
    return replace(codes, sample_time=codes.sample_time + move, predicted={})


def between(corner_from, corner_to, share):
    """A corner a share of the way from one corner to the other, as a die that warms or cools.

    Every response is interpolated on the first corner's axes, which the second must share. Each
    code's sampling edge moves by its own drift within -T .. T (as clock_drift takes it), so at
    share 1 the edges equal the second corner's modulo 2 T and every decision keeps its bit.
    """
    if isinstance(share, bool) or not (isinstance(share, (int, float, np.floating)) and 0 <= share <= 1):
        raise ModelError(f"share {share!r} is not a number in 0..1")
    a, b = corner_from, corner_to

    def mix(first, second, name):
        first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
        if first.shape != second.shape:
            raise ModelError(f"the corners' {name} do not match in shape")
        return first + share * (second - first)

    for name in ("pulse_t", "h1_t"):
        if np.shape(getattr(a, name)) != np.shape(getattr(b, name)) or not np.allclose(
                getattr(a, name), getattr(b, name), rtol=0, atol=1e-15):
            raise ModelError(f"the corners' {name} axes differ")
    if len(a.code_times) != len(b.code_times):
        raise ModelError(f"the corners have {len(a.code_times)} and {len(b.code_times)} code times")
    start = np.asarray(a.code_times, dtype=float)
    period = 2 * UI
    move = (np.asarray(b.code_times, dtype=float) - start) % period
    move = np.where(move >= period / 2, move - period, move)

    def tap(first, second, name):
        if not np.array_equal(first.codes, second.codes):
            raise ModelError(f"the corners' {name} taps are measured at different pole codes")
        return RcTap(codes=np.asarray(first.codes, dtype=float),
                     **{field: mix(getattr(first, field), getattr(second, field), f"{name} {field}")
                        for field in ("taus", "volts_per_code", "delays", "lags")})

    if not np.array_equal(a.slicer.amplitudes, b.slicer.amplitudes):
        raise ModelError("the corners' slicers are measured at different amplitudes")
    # an amplitude that either slicer leaves undecided stays undecided
    first, second = np.asarray(a.slicer.delays, dtype=float), np.asarray(b.slicer.delays, dtype=float)
    decided = np.isfinite(first) & np.isfinite(second)
    delays = np.full(first.shape, np.inf)
    delays[decided] = first[decided] + share * (second[decided] - first[decided])
    releases = (a.slicer.release, b.slicer.release)
    release = releases[0] + share * (releases[1] - releases[0]) if np.all(np.isfinite(releases)) else np.inf
    slicer = Slicer(amplitudes=np.asarray(a.slicer.amplitudes, dtype=float), delays=delays, release=release)

    return Corner(pulse_t=np.asarray(a.pulse_t, dtype=float), pulse_v=mix(a.pulse_v, b.pulse_v, "pulses"),
                  crosstalk=tuple(mix(x, y, "crosstalk") for x, y in zip(a.crosstalk, b.crosstalk)),
                  pad_gain=float(mix(a.pad_gain, b.pad_gain, "pad gains")), code_times=start + share * move,
                  h1_per_code=float(mix(a.h1_per_code, b.h1_per_code, "h1 steps")), h1_t=np.asarray(a.h1_t, dtype=float),
                  h1_step=mix(a.h1_step, b.h1_step, "h1 steps"), fast=tap(a.fast, b.fast, "fast"),
                  slow=tap(a.slow, b.slow, "slow"), slicer=slicer,
                  wake_s=float(mix(a.wake_s, b.wake_s, "wake times")),
                  power_up_s=float(mix(a.power_up_s, b.power_up_s, "power-up times")))


# the receiver, bit by bit

def _front(corner, bits, ui, sample_times, jitter, which=None):
    """Front-end part of v at each sampling instant: one row per phase in sample_times."""
    pulse = at_rate(corner.pulse_t, corner.pulse_v if which is None else corner.crosstalk[which], ui)
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    count = symbols.size
    instants = np.asarray(sample_times, dtype=float)[:, None] + jitter[None, :]
    total = np.zeros((instants.shape[0], count))
    last = int(np.ceil(corner.pulse_t[-1] / ui))
    for k in range(-PRE, last + 1):
        past = np.zeros(count)
        if k >= 0:
            past[k:] = symbols[:count - k]
        else:
            past[:k] = symbols[-k:]
        total += np.interp(instants + k * ui, corner.pulse_t, pulse, left=0.0, right=0.0) / 2 * past
    return total


def simulate(corner, codes, bits, aggressors=None, ui=None, sample_times=None, noise=0.0,
             jitter=0.0, seed=SEED, gated=0, held=None):
    """Summer output at each sampling instant, with the decisions fed back, and the decisions.

    Each row of the result is one sampling phase (codes.sample_time when none are given).
    The taps start from rest, unless `held` gives the decision that the slicers hold and the
    two RC states (volts at the summer) at the first of the bits after the first `gated`, whose
    clocks are stopped: those bits reach the summer through the channel but are not decided.
    """
    ui = codes.ui if ui is None else ui
    phases = np.atleast_1d(codes.sample_time if sample_times is None else sample_times)
    bits = np.asarray(bits, dtype=np.int8)
    count = bits.size
    if not 0 <= gated < count:
        raise ModelError(f"{gated} gated bits of {count}")
    rng = np.random.default_rng(seed)
    jitters = rng.normal(0.0, jitter, count) if jitter else np.zeros(count)
    noises = rng.normal(0.0, noise, (phases.size, count)) if noise else np.zeros((phases.size, count))

    # front end and crosstalk
    values = _front(corner, bits, ui, phases, jitters) + noises
    for which, aggressor in enumerate(aggressors or ()):
        values += _front(corner, aggressor, ui, phases, jitters, which)

    # taps
    direct = codes.h1 * corner.h1_per_code
    taps = []
    for tap, gain, pole in ((corner.fast, codes.fast_gain, codes.fast_pole),
                            (corner.slow, codes.slow_gain, codes.slow_pole)):
        tau, volts, delay, lag = tap.at(pole)
        if not 0 <= delay < ui:
            raise ModelError(f"an RC drive starts {delay * 1e12:.1f} ps after its clock edge, "
                             "outside one UI")
        taps.append((gain * volts, tau, lag, delay))

    # held state
    decisions = np.zeros((phases.size, count))
    states = [(np.zeros(phases.size), np.zeros(phases.size)) for _ in taps]
    if held is not None:
        decision, *levels = held
        if decision not in (-1, 1) or len(levels) != len(taps):
            raise ModelError(f"held state {held} is not a decision and one level a tap")
        decisions[:, :gated] = decision
        states = [(np.full(phases.size, level), np.full(phases.size, level)) for level in levels]
    elif gated:
        raise ModelError("gated bits need a held state")

    # feedback loop
    for n in range(gated, count):
        if n >= 1:
            settled = h1_settled(corner, ui, values[:, n - 1]) if n - 1 >= gated else 1.0
            older = decisions[:, n - 3] if n >= 3 else 0.0
            values[:, n] -= direct * (older + (decisions[:, n - 1] - older) * settled)
        if n >= 2:
            # decision n-2 drives each tap from ui + delay after its edge, for one UI
            for k, ((scale, tau, lag, delay), (state, seen)) in enumerate(zip(taps, states)):
                target = scale * decisions[:, n - 2]
                values[:, n] -= advance(state, seen, target, ui - delay, tau, lag)[1]
                states[k] = advance(state, seen, target, ui, tau, lag)
        decisions[:, n] = np.where(values[:, n] > 0, 1.0, -1.0)
    return values, decisions


def errors(corner, values, bits, ui, skip=0):
    """Wrong decisions, and decisions too small for the slicer to resolve within the h1 loop."""
    symbols = 2.0 * np.asarray(bits, dtype=float)[skip:] - 1.0
    values = np.asarray(values)[..., skip:]
    wrong = symbols * values <= 0
    undecided = np.abs(values) < corner.slicer.amplitudes[np.isfinite(corner.slicer.delays)].min()
    return np.sum(wrong | undecided, axis=-1)


def eye_height(values, bits, skip=POST + PRE):
    bits = np.asarray(bits)[skip:]
    values = np.asarray(values)[skip:]
    return float(values[bits == 1].min() - values[bits == 0].max())


# bathtub

Q_TARGET = -NormalDist().inv_cdf(BER)
TAIL = 1e-2


def extrapolated_margin(margins, ber=BER, tail=TAIL):
    """Margin at `ber` from a straight line through the lowest `tail` of the margins on the
    Q scale: margin = a - sigma Q, as a Gaussian tail would give."""
    margins = np.sort(np.asarray(margins, dtype=float))
    count = margins.size
    used = max(int(count * tail), 16)
    if count < 2 * used:
        raise ModelError(f"{count} margins are too few for a tail fit")
    probability = (np.arange(used) + 0.5) / count
    q = -np.array([NormalDist().inv_cdf(p) for p in probability])
    slope, intercept = np.polyfit(q, margins[:used], 1)
    return float(intercept + slope * -NormalDist().inv_cdf(ber))


def bathtub(corner, codes, bits, aggressors=(), steps=BATHTUB_STEPS, seed=SEED, skip=POST + PRE):
    """Margin at 1e-12 against the sampling phase around the trained one, bit by bit with noise
    and jitter. Returns the phase offsets (UI), the margins (volts) and the timing margin (UI):
    the smaller distance from the trained phase to either wall where the margin reaches zero."""
    ui = codes.ui
    offsets = np.arange(-steps // 2, steps // 2 + 1) / steps
    values, _ = simulate(corner, codes, bits, aggressors, ui, codes.sample_time + offsets * ui,
                         noise=NOISE_PAD * corner.pad_gain, jitter=JITTER, seed=seed)
    floor = sensitivity(corner, ui)
    symbols = 2.0 * np.asarray(bits, dtype=float)[skip:] - 1.0
    margins = np.array([extrapolated_margin(symbols * row[skip:] - floor) for row in values])
    return offsets, margins, timing_margin(offsets, margins)


def timing_margin(offsets, margins):
    """Distance in UI from offset zero to the nearer zero of the margin, 0 when closed there."""
    return float(min(walls(offsets, margins)))


def walls(offsets, margins):
    """Distances in UI from offset zero to the margin's zero before it and after it, both 0 when
    closed there. A margin still open at the end of the scan gives the scan's end."""
    offsets = np.asarray(offsets, dtype=float)
    margins = np.asarray(margins, dtype=float)
    if offsets.shape != margins.shape or offsets.size < 2 or not np.all(np.isfinite(margins)):
        raise ModelError("the margins do not match their phase offsets")
    centre = int(np.argmin(np.abs(offsets)))
    if margins[centre] <= 0:
        return 0.0, 0.0
    found = []
    for step in (-1, 1):
        k = centre
        while 0 <= k + step < offsets.size and margins[k + step] > 0:
            k += step
        if not 0 <= k + step < offsets.size:
            found.append(abs(offsets[k]))
            continue
        inner, outer = margins[k], margins[k + step]
        found.append(abs(offsets[k] + (offsets[k + step] - offsets[k]) * inner / (inner - outer)))
    return float(found[0]), float(found[1])
