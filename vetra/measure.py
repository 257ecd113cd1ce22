"""Lane measurements on ngspice waveforms: PRBS7, alignment, eye, residual ISI and energy."""

from pathlib import Path
from typing import NamedTuple

import numpy as np


class MeasurementError(ValueError):
    pass


class Alignment(NamedTuple):
    offset: int
    errors: int
    compared: int
    locked: bool


class Eye(NamedTuple):
    height: float
    width_ui: float
    left: float
    right: float
    clipped: bool


class Residual(NamedTuple):
    cursor: float
    post: np.ndarray
    offsets: np.ndarray
    residual_pct: float
    rms_error: float
    floor_pct: float
    samples_needed: int
    long_post: np.ndarray
    crosstalk: np.ndarray


def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected a 1-D bit array")
    if array.dtype == bool:
        return array.astype(np.int8)
    if not np.all((array == 0) | (array == 1)):
        raise MeasurementError(f"{name}: bits must be 0 or 1")
    return array.astype(np.int8)


def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(f"time and value differ in shape: {t.shape} against {v.shape}")
    if t.size < 2:
        raise MeasurementError("a record needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("record holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("record time is not strictly increasing")
    return t, v


def _prbs(name, count, seed, order, tap):
    """Bits of the LFSR x^order + x^tap + 1, each the new feedback bit of a left shift."""
    if int(count) != count or count < 0:
        raise MeasurementError(f"{name}: bad count {count}")
    if int(seed) != seed or not 0 < seed < 1 << order:
        raise MeasurementError(f"{name}: seed must be 1 to {(1 << order) - 1}, got {seed}")
    state = int(seed)
    mask = (1 << order) - 1
    out = np.empty(int(count), dtype=np.int8)
    for n in range(int(count)):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        out[n] = bit
    return out


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as 0/1 bits, so that b[n] = b[n-6] ^ b[n-7]; period 127.

    The register shifts left and each output bit is the new feedback bit. The seed
    0x7F starts the sequence with six zeros.
    """
    return _prbs("prbs7", count, seed, 7, 6)


def prbs9(count, seed=0x1FF):
    """PRBS9 (x^9 + x^5 + 1) as 0/1 bits, so that b[n] = b[n-5] ^ b[n-9]; period 511."""
    return _prbs("prbs9", count, seed, 9, 5)


def prbs11(count, seed=0x7FF):
    """PRBS11 (x^11 + x^9 + 1) as 0/1 bits, so that b[n] = b[n-9] ^ b[n-11]; period 2047."""
    return _prbs("prbs11", count, seed, 11, 9)


def prbs15(count, seed=0x7FFF):
    """PRBS15 (x^15 + x^14 + 1) as 0/1 bits, so that b[n] = b[n-14] ^ b[n-15]; period 32767."""
    return _prbs("prbs15", count, seed, 15, 14)


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written without `wr_singlescale` and without `wr_vecnames`.

    Each vector takes two columns (its scale, then its value), so a file of N vectors has
    2N columns and every scale column equals the first. Returns {name: (t, v)}. The
    single-scale form (N + 1 columns) is rejected, except for one vector, where both forms
    are the same file.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasurementError("read_wrdata: no vector names given")
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    rows = []
    columns = 2 * len(names)
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        cells = line.split()
        if not cells:
            continue
        if len(cells) != columns:
            hint = " (written with wr_singlescale?)" if len(cells) == len(names) + 1 else ""
            raise MeasurementError(f"{path}:{number}: {len(cells)} columns, expected {columns} "
                                   f"for {len(names)} vectors{hint}")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: not a number ({error})") from None
    if not rows:
        raise MeasurementError(f"{path}: empty")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds a non-finite value")
    time = table[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(table[:, 2 * k], time):
            raise MeasurementError(f"{path}: column {2 * k + 1} is not the time scale "
                                   f"(single-scale file or wrong vector count?)")
    t, _ = _record(time, table[:, 1])
    return {name: (t, table[:, 2 * k + 1].copy()) for k, name in enumerate(names)}


def sample(t, v, times):
    """Values of v at the given times by linear interpolation; a time outside the record raises."""
    t, v = _record(t, v)
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise MeasurementError("sample: non-finite time")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasurementError(f"sample: times {times.min():.4g} to {times.max():.4g} s fall "
                               f"outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    return np.interp(times, t, v)


def align(sent, received, min_overlap, max_error_fraction=0.25, offsets=None):
    """Find where the received stream starts inside the sent one.

    received[i] is compared with sent[offset + i], for every offset in `offsets` (by default
    every one that leaves at least min_overlap bits to compare; a given offset must leave them
    too). The offset is chosen on the first min_overlap received bits, so that every candidate
    is judged on the same number of bits; a tie (a PRBS7 repeats every 127 bits) goes to the
    smallest offset, which also compares the most bits. Errors and bits compared are then
    counted over the whole overlap at that offset. A stream whose best offset disagrees on more
    than max_error_fraction of the chosen window is returned with locked False; its error count
    is then never zero.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    window = int(min_overlap)
    if window != min_overlap or window < 1:
        raise MeasurementError(f"align: bad min_overlap {min_overlap}")
    if received.size < window or sent.size < window:
        raise MeasurementError(f"align: {received.size} received and {sent.size} sent bits "
                               f"cannot overlap by {window}")

    if not 0 <= max_error_fraction < 0.5:
        raise MeasurementError(f"align: bad error fraction {max_error_fraction}")
    latest = sent.size - window
    if offsets is None:
        offsets = range(latest + 1)
    offsets = [int(offset) for offset in offsets]
    if not offsets:
        raise MeasurementError("align: no offset to search")
    if min(offsets) < 0 or max(offsets) > latest:
        raise MeasurementError(f"align: offsets {min(offsets)} to {max(offsets)} outside 0 to "
                               f"{latest}, where {window} bits overlap")

    head = received[:window]
    best, best_errors = offsets[0], window + 1
    for offset in sorted(offsets):
        errors = int(np.count_nonzero(sent[offset:offset + window] != head))
        if errors < best_errors:
            best, best_errors = offset, errors

    compared = min(received.size, sent.size - best)
    errors = int(np.count_nonzero(sent[best:best + compared] != received[:compared]))
    locked = best_errors <= max_error_fraction * window
    return Alignment(best, errors, compared, locked)


def eye(t, v, edges, bits, ui, offsets):
    """Eye of the differential waveform v at the sampling instants `edges`.

    Height (volts) is the lowest v over bits 1 minus the highest v over bits 0 at the
    instants themselves, negative when the eye is closed. The height is then scanned over
    `offsets` (seconds, added to every instant); the width is the span around offset zero
    over which it stays positive, with each end placed by linear interpolation between the
    last open and the first closed offset, in UI. An eye still open at the end of the scan
    is cut there and flagged as clipped. left and right are the ends in seconds.
    """
    t, v = _record(t, v)
    edges = np.asarray(edges, dtype=float)
    bits = _bits(bits, "bits")
    if edges.ndim != 1 or edges.shape != bits.shape:
        raise MeasurementError(f"eye: {edges.size} instants against {bits.size} bits")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise MeasurementError("eye: needs both ones and zeros")
    if not ui > 0:
        raise MeasurementError(f"eye: bad UI {ui}")
    ones = bits == 1

    def height(offset):
        values = sample(t, v, edges + offset)
        return values[ones].min() - values[~ones].max()

    centre = height(0.0)
    if centre <= 0:
        return Eye(float(centre), 0.0, 0.0, 0.0, False)

    scan = np.unique(np.append(np.asarray(offsets, dtype=float), 0.0))
    heights = np.array([height(offset) for offset in scan])
    zero = int(np.searchsorted(scan, 0.0))
    clipped = False

    ends = []
    for step in (-1, 1):
        k = zero
        while 0 <= k + step < scan.size and heights[k + step] > 0:
            k += step
        if not 0 <= k + step < scan.size:
            ends.append(scan[k])
            clipped = True
            continue
        inside, outside = heights[k], heights[k + step]
        fraction = inside / (inside - outside)
        ends.append(scan[k] + fraction * (scan[k + step] - scan[k]))

    left, right = ends
    return Eye(float(centre), float((right - left) / ui), float(left), float(right), clipped)


# Crosstalk taps of each aggressor, as the offset k of its bit n - k acting on sample n. Two
# later bits are fitted too, because coupling through the edges of the aggressor's transitions
# reaches the victim's sampler ahead of the aggressor's own cursor.
AGGRESSOR_OFFSETS = np.arange(-2, 5)
FLOOR_SHUFFLES = 50
FLOOR_SEED = 1


def residual_isi(samples, bits, taps=16, aggressors=None, long_taps=None, phase=None, history=0,
                 limit_pct=10.0, shuffles=FLOOR_SHUFFLES, long_group=1):
    """Least-squares pulse response of the sampled summer output on the bits sent.

    samples[n] is the output at the sampling instant of bits[history + n]; the bits before
    it are the ones already sent, so the fit can use the first samples too. With s = 2 bits - 1
    the fit is

        v[n] = sum_{k=0..taps} h_k s[n-k] + sum_{k=taps+1..long_taps} h_k s[n-k]
               + sum_a sum_{k in AGGRESSOR_OFFSETS} g_ak a_a[n-k] + c_phase[n]

    over every sample whose bits are all known. Each aggressor is given as its own 0/1 bits
    in the victim's bit slots, with the victim's length, and enters as 2 a - 1. phase (0 or 1
    per sample) gives each summer its own offset, otherwise one offset is fitted. The figure
    residual_pct is 100 sum_{k=2..taps} |h_k| / |h_0|. The long post-cursors, the crosstalk
    and the offsets are fitted beside it and never counted in it. The long post-cursors share
    one value in each run of long_group of them, which costs fewer unknowns for a tail that
    changes slowly. post[k - 1] is h_k, long_post[k - taps - 1] is h_k, crosstalk[a, i] is g_ak
    at k = AGGRESSOR_OFFSETS[i], and offsets holds c for phase 0 first. An aggressor whose bits repeat the victim's within these
    taps makes the pattern singular and raises.

    floor_pct is the figure that the same fit reports for the same samples without
    post-cursors 2..taps: the fit's residuals, rescaled by sqrt(rows / (rows - unknowns)) to
    undo the fit's shrinking of them, are shuffled in time, added to the fitted model with
    h_2..h_taps set to zero, and fitted again, and the figure is averaged over the shuffles.
    samples_needed is the sample count at which the floor, scaled as 1 / sqrt(rows), falls to
    a third of limit_pct. The fit needs at least two rows per unknown.
    """
    samples = np.asarray(samples, dtype=float)
    bits = _bits(bits, "bits")
    if samples.ndim != 1:
        raise MeasurementError("residual_isi: expected a 1-D sample array")
    if int(history) != history or history < 0:
        raise MeasurementError(f"residual_isi: bad history {history}")
    history = int(history)
    if bits.size != history + samples.size:
        raise MeasurementError(f"residual_isi: {samples.size} samples and {history} earlier bits "
                               f"against {bits.size} bits")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("residual_isi: non-finite sample")
    if int(taps) != taps or taps < 2:
        raise MeasurementError(f"residual_isi: bad tap count {taps}")
    taps = int(taps)
    if long_taps is None:
        long_taps = taps
    elif int(long_taps) != long_taps or long_taps <= taps:
        raise MeasurementError(f"residual_isi: long taps {long_taps} must exceed taps {taps}")
    long_taps = int(long_taps)
    if int(long_group) != long_group or long_group < 1 or (long_taps - taps) % long_group:
        raise MeasurementError(f"residual_isi: long group {long_group} does not divide the "
                               f"{long_taps - taps} long taps")
    long_group = int(long_group)
    groups_long = (long_taps - taps) // long_group
    if not limit_pct > 0:
        raise MeasurementError(f"residual_isi: bad limit {limit_pct}")
    if int(shuffles) != shuffles or shuffles < 1:
        raise MeasurementError(f"residual_isi: bad shuffle count {shuffles}")

    # aggressor bits in the victim's slots
    if aggressors is None:
        aggressors = []
    else:
        aggressors = [_bits(bits_a, f"aggressor {index}") for index, bits_a in enumerate(aggressors)]
        if not aggressors:
            raise MeasurementError("residual_isi: empty aggressor list")
    for index, bits_a in enumerate(aggressors):
        if bits_a.size != bits.size:
            raise MeasurementError(f"residual_isi: aggressor {index} has {bits_a.size} bits, "
                                   f"the victim {bits.size}")

    # rows with every bit they use
    earliest = max(long_taps, AGGRESSOR_OFFSETS.max() if aggressors else 0)
    lookahead = -AGGRESSOR_OFFSETS.min() if aggressors else 0
    first = max(history, earliest)
    last = bits.size - lookahead
    rows = last - first
    index = np.arange(first, last)
    target = samples[index - history]

    phases = 1 if phase is None else 2
    unknowns = 1 + taps + groups_long + len(aggressors) * AGGRESSOR_OFFSETS.size + phases
    if rows < 2 * unknowns:
        raise MeasurementError(f"residual_isi: {rows} rows for {unknowns} unknowns, "
                               f"need at least {2 * unknowns}")

    if phase is None:
        groups = np.zeros(rows, dtype=np.int8)
    else:
        phase = _bits(phase, "phase")
        if phase.size != samples.size:
            raise MeasurementError(f"residual_isi: {phase.size} phases against {samples.size} "
                                   f"samples")
        groups = phase[index - history]
        if np.unique(groups).size < 2:
            raise MeasurementError("residual_isi: the fitted samples hold only one phase")

    # design matrix, victim taps first, then crosstalk, then offsets
    columns = [2.0 * bits[index - k] - 1.0 for k in range(taps + 1)]
    for group in range(groups_long):
        first_tap = taps + 1 + group * long_group
        columns.append(sum(2.0 * bits[index - k] - 1.0 for k in range(first_tap, first_tap + long_group)))
    for bits_a in aggressors:
        columns += [2.0 * bits_a[index - k] - 1.0 for k in AGGRESSOR_OFFSETS]
    columns += [(groups == which).astype(float) for which in range(phases)]
    matrix = np.column_stack(columns)

    # Singular values under 1e-9 of the largest count as zero, so that a pattern singular up to
    # rounding is refused. An aggressor sending the victim's PRBS7 a few bits later is one.
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=1e-9)
    if rank < unknowns:
        raise MeasurementError(f"residual_isi: bit pattern too poor for the fit (rank {rank} "
                               f"of {unknowns}; an aggressor may repeat the victim's bits)")
    if solution[0] == 0:
        raise MeasurementError("residual_isi: zero cursor")

    def figure(coefficients):
        return 100.0 * np.abs(coefficients[2:taps + 1]).sum(axis=0) / np.abs(coefficients[0])

    errors = target - matrix @ solution
    rms = float(np.sqrt(np.mean(errors ** 2)))

    # noise floor from the shuffled residuals
    noise = errors * np.sqrt(rows / (rows - unknowns))
    quiet = solution.copy()
    quiet[2:taps + 1] = 0.0
    generator = np.random.default_rng(FLOOR_SEED)
    trials = (matrix @ quiet)[:, None] + np.column_stack(
        [noise[generator.permutation(rows)] for _ in range(int(shuffles))])
    refit = np.linalg.lstsq(matrix, trials, rcond=1e-9)[0]
    floor = float(np.mean(figure(refit)))

    # samples for a floor of a third of the limit
    rows_needed = max(int(np.ceil(rows * (3.0 * floor / limit_pct) ** 2)), 2 * unknowns)
    samples_needed = rows_needed + samples.size - rows

    crosstalk_start = taps + 1 + groups_long
    crosstalk_stop = crosstalk_start + len(aggressors) * AGGRESSOR_OFFSETS.size
    crosstalk = solution[crosstalk_start:crosstalk_stop].reshape(len(aggressors),
                                                                  AGGRESSOR_OFFSETS.size)
    return Residual(cursor=float(solution[0]), post=solution[1:taps + 1],
                    offsets=solution[crosstalk_stop:], residual_pct=float(figure(solution)),
                    rms_error=rms, floor_pct=floor, samples_needed=int(samples_needed),
                    long_post=np.repeat(solution[taps + 1:crosstalk_start], long_group),
                    crosstalk=crosstalk)


def energy_pj_per_bit(t, supplies, t_start, t_stop, bits):
    """Supply energy per bit in pJ over the window t_start to t_stop (seconds).

    supplies holds (voltage, current, weight) per supply: voltage in volts (a number or an
    array on t), current in amperes drawn from the supply as a positive number, weight the
    share charged to the lane (1/16 for the forwarded-clock lane). ngspice reports a voltage
    source's branch current flowing from its + node through the source, so a source with its
    + node on the supply net gives current = -i(Vsource). The window's ends are interpolated.
    A supply whose energy in the window comes out negative raises, because that is a sign slip.
    """
    t = np.asarray(t, dtype=float)
    if not t_start < t_stop:
        raise MeasurementError(f"energy: empty window {t_start} to {t_stop} s")
    if int(bits) != bits or bits < 1:
        raise MeasurementError(f"energy: bad bit count {bits}")
    if not supplies:
        raise MeasurementError("energy: no supplies")

    inner = t[(t > t_start) & (t < t_stop)]
    window = np.concatenate(([t_start], inner, [t_stop]))
    total = 0.0
    for index, (voltage, current, weight) in enumerate(supplies):
        if not 0 < weight <= 1:
            raise MeasurementError(f"energy: supply {index} has weight {weight}")
        current = sample(t, current, window)
        if np.ndim(voltage) == 0:
            voltage = np.full_like(window, float(voltage))
        else:
            voltage = sample(t, voltage, window)
        power = voltage * current
        energy = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(window)))
        if energy < 0:
            raise MeasurementError(f"energy: supply {index} delivers {energy:.3g} J "
                                   f"(current sign reversed?)")
        total += float(weight) * energy
    return total / bits * 1e12


def crossings(t, v, level, rising=True):
    """Times at which v crosses level in the given direction, by linear interpolation.

    A record that never crosses raises, because a clock that never toggles is a dead lane.
    """
    t, v = _record(t, v)
    above = v > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size == 0:
        raise MeasurementError(f"crossings: no {'rising' if rising else 'falling'} crossing of {level}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def clock_start(t, v, level, period, run=4, tolerance=0.25):
    """Time of the first rising edge from which a clock keeps toggling at its period.

    The edge counts when it and the next `run` rising edges are each one period apart within
    `tolerance` of a period, so a lone glitch or a slow first swing before the clock runs is
    passed over. A clock that never settles into its period raises.
    """
    if not period > 0 or run < 1:
        raise MeasurementError(f"clock_start: bad period {period} or run {run}")
    edges = crossings(t, v, level)
    gaps = np.diff(edges)
    steady = np.abs(gaps - period) <= tolerance * period
    for index in range(edges.size - run):
        if steady[index:index + run].all():
            return float(edges[index])
    raise MeasurementError(f"clock_start: no {run + 1} rising edges one period ({period:.4g} s) "
                           f"apart")
