"""Bit-by-bit model of the VETRA receiver, first cut: codes by least squares on the block runs.

The summer output at the sampling instant of bit n is

    v[n] = v0 + sum_k p(ts + k T) b[n-k] - H (2 b[n-1] - 1) - sum_taps sum_m (2 b[m] - 1) c(t_n - t_m) / 2

with p the front-end pulse response (one bit of 1 against all zeros), H the h1 tap and c the
summer's response to one RC-tap decision of 1 against 0, scaled by its gain code.
"""

from dataclasses import dataclass, field

import numpy as np

from vetra import blockruns

UI = blockruns.UI
POST = 16
PRE = 3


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
    predicted: dict = field(default_factory=dict)

    def lane_codes(self):
        return {"ph": self.phase, "eh": self.h1, "oh": self.h1,
                "ea": self.fast_gain, "oa": self.fast_gain, "eb": self.slow_gain, "ob": self.slow_gain,
                "fc": self.fast_pole, "sc": self.slow_pole, "xl": self.level}


def cursors(blocks, sample_time):
    """Pulse samples at sample_time + k T, k = -PRE .. POST."""
    k = np.arange(-PRE, POST + 1)
    return np.interp(sample_time + k * UI, blocks.pulse_t, blocks.pulse_v, left=0.0, right=0.0)


def tap_response(blocks, slow, code):
    """What an RC tap takes off the summer output per symbol and per gain LSB at the later
    sampling instants k T, k = 1 .. POST. The block run records the summer's response to one
    decision of 1 against 0, which the tap subtracts, so the sign turns."""
    t, v = blocks.rc[(slow, code)]
    k = np.arange(1, POST + 1)
    return -np.interp(k * UI, t, v, left=0.0, right=0.0) / 2 / blockruns.RC_GAIN


def fit_taps(q, fast, slow, use_rc=True):
    """Least squares of h1 (volts per symbol) and the two RC gains (codes) on post-cursors 1 .. POST."""
    post = q[PRE + 1:]
    columns = [np.eye(POST)[0]]
    if use_rc:
        columns += [fast, slow]
    matrix = np.array(columns).T
    gains, *_ = np.linalg.lstsq(matrix, post, rcond=None)
    if use_rc:
        gains[1:] = np.clip(gains[1:], 0.0, None)
        rest = post - matrix[:, 1:] @ gains[1:]
        gains[0] = rest[0]
    residual = post - matrix @ gains
    return gains, residual


def opening(q, residual):
    return abs(q[PRE]) - np.sum(np.abs(residual)) - np.sum(np.abs(q[:PRE]))


def choose(blocks, vdd, use_rc=True):
    """Sampling time, pole codes and gain codes that open the model's eye widest."""
    best = None
    poles = [(f, s) for f in blockruns.POLE_CODES for s in blockruns.POLE_CODES] if use_rc else [(0, 0)]
    taps = {key: tap_response(blocks, *key) for key in blocks.rc}
    for sample_time in np.arange(0.5 * UI, 6 * UI, 1e-12):
        q = cursors(blocks, sample_time) / 2
        if q[PRE] <= 0:
            continue
        for fast_pole, slow_pole in poles:
            gains, residual = fit_taps(q, taps[(0, fast_pole)], taps[(1, slow_pole)], use_rc)
            score = opening(q, residual)
            if best is None or score > best[0]:
                best = (score, sample_time, fast_pole, slow_pole, gains, q)
    score, sample_time, fast_pole, slow_pole, gains, q = best
    h1 = int(np.clip(round(gains[0] / blocks.h1_per_lsb), 0, 63))
    if use_rc:
        # tap responses are per LSB, so the gains come out as codes
        fast_gain = int(np.clip(round(gains[1]), 0, 63))
        slow_gain = int(np.clip(round(gains[2]), 0, 63))
    else:
        fast_gain = slow_gain = 0
    level = int(np.clip(round(q[PRE] / 2.4e-3), 0, 63))
    phase = phase_code(blocks, sample_time)
    return Codes(phase=phase, h1=h1, fast_gain=fast_gain, slow_gain=slow_gain,
                 fast_pole=fast_pole if use_rc else 0, slow_pole=slow_pole if use_rc else 0,
                 level=level, sample_time=sample_time, predicted={"opening_mv": 1e3 * score})


def phase_code(blocks, sample_time):
    """Trim code whose clk0 edges fall at sample_time after a bit's launch, modulo one UI."""
    edges = blocks.clock_edges
    # the trim spans less than a clock period, so the last edges of each code compare directly
    span = (np.median(edges[63][-6:] - edges[0][-6:])) % (2 * UI)
    slope = span / 63
    if slope <= 0:
        raise ValueError("phase trim is not monotonic")
    centre = edges[32][-6] - blocks.stim_start
    error = (sample_time - centre) % UI
    options = [32 + (error + shift * UI) / slope for shift in (-2, -1, 0, 1)]
    inside = [code for code in options if 4 <= code <= 59]
    if not inside:
        raise ValueError(f"no trim code reaches the sampling point (options {options})")
    return int(round(min(inside, key=lambda code: abs(code - 32))))


def simulate(blocks, codes, bits, sample_time=None):
    """Summer output at each bit's sampling instant for the given bits and codes."""
    sample_time = codes.sample_time if sample_time is None else sample_time
    bits = np.asarray(bits, dtype=float)
    symbols = 2 * bits - 1
    k = np.arange(-PRE, POST + 1)
    p = np.interp(sample_time + k * UI, blocks.pulse_t, blocks.pulse_v, left=0.0, right=0.0)
    count = bits.size
    linear = np.zeros(count)
    for index, weight in zip(k, p):
        shifted = np.roll(bits, index)
        if index > 0:
            shifted[:index] = 0
        elif index < 0:
            shifted[index:] = 0
        linear += weight * shifted
    centre = np.sum(p) / 2
    h1 = codes.h1 * blocks.h1_per_lsb
    feedback = h1 * np.concatenate([[0.0], symbols[:-1]])
    fast = tap_response(blocks, 0, codes.fast_pole) * codes.fast_gain
    slow = tap_response(blocks, 1, codes.slow_pole) * codes.slow_gain
    tail = np.zeros(count)
    for lag in range(1, POST + 1):
        past = np.concatenate([np.zeros(lag), symbols[:-lag]])
        tail += (fast[lag - 1] + slow[lag - 1]) * past
    return linear - centre - feedback - tail


def eye_height(values, bits, skip=POST + PRE):
    bits = np.asarray(bits)[skip:]
    values = np.asarray(values)[skip:]
    return float(values[bits == 1].min() - values[bits == 0].max())
