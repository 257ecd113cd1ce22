from pathlib import Path

import numpy as np
import pytest

from vetra import lane, measure
from vetra.measure import (MeasurementError, align, energy_pj_per_bit, eye, prbs7, read_wrdata,
                           residual_isi, sample)

CASES = Path(__file__).resolve().parent / "cases"
UI = 80e-12


# PRBS7

def test_prbs7_recurrence_and_period():
    bits = prbs7(400)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, bits.size))
    assert np.array_equal(bits[127:254], bits[:127])
    assert not any(np.array_equal(bits[p:p + 127], bits[:127]) for p in range(1, 127))
    assert bits[:127].sum() == 64
    assert list(bits[:7]) == [0, 0, 0, 0, 0, 0, 1]


def test_prbs7_seeds_are_shifts():
    reference = prbs7(254)
    other = prbs7(127, seed=0x35)
    assert any(np.array_equal(reference[p:p + 127], other) for p in range(127))
    assert not np.array_equal(other, reference[:127])


@pytest.mark.parametrize("seed", [0, 128, -1, 2.5])
def test_prbs7_bad_seed(seed):
    with pytest.raises(MeasurementError):
        prbs7(10, seed=seed)


# wrdata

def test_read_wrdata_known_rc():
    # 1 kohm, 10 fF driven by a 0 to 0.7 V ramp of 10 ps; 1 kohm load on a 0.7 V source
    data = read_wrdata(CASES / "measure_wrdata_pairs.txt", ["out", "vdd_current"])
    t, v = data["out"]
    assert t[0] == 0 and t[-1] == pytest.approx(40e-12)
    tau, ramp = 10e-12, 10e-12
    at_ramp_end = 0.7 * np.exp(-1.0)
    at_end = 0.7 - (0.7 - at_ramp_end) * np.exp(-(40e-12 - ramp) / tau)
    assert sample(t, v, [10e-12, 40e-12]) == pytest.approx([at_ramp_end, at_end], abs=2e-3)
    t_supply, current = data["vdd_current"]
    assert np.array_equal(t_supply, t)
    assert np.allclose(current, -0.7e-3, rtol=0, atol=1e-12)


@pytest.mark.parametrize("name, names", [
    ("measure_wrdata_singlescale.txt", ["out", "vdd_current"]),
    ("measure_wrdata_singlescale.txt", ["out"]),
    ("measure_wrdata_named.txt", ["out", "vdd_current"]),
    ("measure_wrdata_garbled.txt", ["out", "vdd_current"]),
    ("measure_wrdata_ragged.txt", ["out", "vdd_current"]),
    ("measure_wrdata_pairs.txt", ["out"]),
    ("measure_wrdata_pairs.txt", ["out", "vdd_current", "extra"]),
    ("measure_wrdata_missing.txt", ["out"]),
])
def test_read_wrdata_rejects(name, names):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name, names)


def test_read_wrdata_rejects_empty_and_misread_scale(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(MeasurementError):
        read_wrdata(empty, ["out"])

    # one scale and three vectors read as two pairs
    single = tmp_path / "single.txt"
    single.write_text("0 0.1 0.2 0.3\n1e-12 0.4 0.5 0.6\n")
    with pytest.raises(MeasurementError, match="time scale"):
        read_wrdata(single, ["a", "b"])


# sample

def test_sample_linear():
    t = np.array([0.0, 1e-12, 3e-12])
    v = np.array([0.0, 0.2, -0.2])
    assert sample(t, v, [0.5e-12, 2e-12, 3e-12]) == pytest.approx([0.1, 0.0, -0.2])


@pytest.mark.parametrize("times", [[-1e-15], [3.001e-12], [1e-12, np.nan]])
def test_sample_outside(times):
    with pytest.raises(MeasurementError):
        sample([0.0, 1e-12, 3e-12], [0.0, 0.2, -0.2], times)


def test_sample_bad_record():
    with pytest.raises(MeasurementError):
        sample([0.0, 1e-12, 1e-12], [0.0, 0.1, 0.2], [0.5e-12])
    with pytest.raises(MeasurementError):
        sample([0.0, 1e-12], [0.0, 0.1, 0.2], [0.5e-12])


# align

def test_align_delayed_prbs_with_two_errors():
    sent = prbs7(300)
    received = sent[37:37 + 180].copy()
    received[[20, 150]] ^= 1
    result = align(sent, received, 127)
    assert (result.offset, result.errors, result.compared, result.locked) == (37, 2, 180, True)


def test_align_periodic_tie_takes_smallest_offset():
    sent = prbs7(400)
    result = align(sent, sent[5:5 + 127], 127)
    assert (result.offset, result.errors, result.compared) == (5, 0, 127)


def test_align_counts_past_the_window():
    sent = prbs7(300)
    received = sent[11:11 + 200].copy()
    received[190] ^= 1
    result = align(sent, received, 127)
    assert (result.offset, result.errors, result.compared) == (11, 1, 200)


def test_align_received_longer_than_sent():
    sent = prbs7(200)
    received = prbs7(260)[20:]
    result = align(sent, received, 127)
    assert (result.offset, result.errors, result.compared) == (20, 0, 180)


def test_align_many_errors_still_lock():
    sent = prbs7(300)
    received = sent[60:60 + 127].copy()
    received[::13] ^= 1
    result = align(sent, received, 127)
    assert (result.offset, result.errors, result.locked) == (60, 10, True)


@pytest.mark.parametrize("flipped_copy, expected", [(0, 127), (1, 0)])
def test_align_picks_fewer_errors_in_both_orders(flipped_copy, expected):
    clean = prbs7(127)
    sent = np.concatenate([clean, clean])
    sent[flipped_copy * 127 + np.array([3, 50, 90])] ^= 1
    result = align(sent, clean, 127)
    assert (result.offset, result.errors) == (expected, 0)


@pytest.mark.parametrize("make", [lambda s: 1 - s, lambda s: np.zeros_like(s),
                                  lambda s: np.ones_like(s)])
def test_align_wrong_lane_shows_errors(make):
    sent = prbs7(300)
    result = align(sent, make(sent[10:150]), 127)
    assert not result.locked
    assert result.errors > 0.25 * 127


def test_align_searches_only_the_window():
    sent = prbs7(400)
    received = sent[40:40 + 150]
    assert align(sent, received, 127, offsets=range(38, 43)).offset == 40
    # the same bits one period on lie outside a window that ends before them
    assert align(sent, sent[167:167 + 150], 127, offsets=range(38, 43)).offset == 40
    outside = align(sent, received, 127, offsets=range(45, 50))
    assert not outside.locked and outside.errors > 0.25 * 127


@pytest.mark.parametrize("make", [
    lambda count: lane.patterns(count)[1],
    lambda count: lane.patterns(count)[2],
    lambda count: 1 - lane.patterns(count)[0],
])
def test_align_refuses_an_aggressor_or_the_inverted_victim(make):
    sent = lane.patterns(400)[0]
    received = make(400)[40:40 + 150]
    result = align(sent, received, 127, offsets=range(36, 45))
    assert not result.locked
    assert result.errors > 0.25 * 127
    # over every offset as well, since neither is a shift of the victim's sequence
    assert align(sent, received, 127).errors > 0.2 * 127


@pytest.mark.parametrize("offsets", [[], range(-1, 3), range(270, 275)])
def test_align_bad_window(offsets):
    with pytest.raises(MeasurementError):
        align(prbs7(400), prbs7(150), 127, offsets=offsets)


@pytest.mark.parametrize("sent, received, overlap", [
    (prbs7(200), prbs7(100), 127),
    (prbs7(200), np.full(130, 2), 127),
    (prbs7(100), prbs7(130), 127),
    (prbs7(200), prbs7(130), 0),
])
def test_align_bad_input(sent, received, overlap):
    with pytest.raises(MeasurementError):
        align(sent, received, overlap)


# eye

def pulse_shape(offset):
    # open from -30 ps to +10 ps around the instant, closed to +16 ps, then open again
    knots = np.array([-40, -36, -24, -18, 4, 6, 14, 16, 20, 35, 40]) * 1e-12
    values = np.array([0, -0.6, 0.6, 1, 1, 0.4, -0.4, -0.4, 1, 1, 0])
    return np.interp(offset, knots, values)


def synthetic_eye(levels):
    """Each bit n holds levels[n] * pulse_shape over its own UI, centred at (n + 0.5) UI."""
    levels = np.asarray(levels, dtype=float)
    t = np.arange(0, levels.size * UI, 0.25e-12)
    index = np.minimum((t // UI).astype(int), levels.size - 1)
    v = levels[index] * pulse_shape(t - (index + 0.5) * UI)
    return t, v, (np.arange(levels.size) + 0.5) * UI


def eye_levels(bits, weak_one, weak_zero, order):
    levels = np.where(bits == 1, 0.050, -0.040)
    ones, zeros = np.flatnonzero(bits == 1), np.flatnonzero(bits == 0)
    pick = (lambda group: group[2]) if order == 0 else (lambda group: group[-3])
    levels[pick(ones)] = weak_one
    levels[pick(zeros)] = weak_zero
    return levels


@pytest.mark.parametrize("order", [0, 1])
def test_eye_known_height_and_width(order):
    bits = prbs7(40)
    t, v, edges = synthetic_eye(eye_levels(bits, 0.030, -0.025, order))
    scan = np.arange(-35e-12, 35e-12, 0.7e-12)
    result = eye(t, v, edges[2:-2], bits[2:-2], UI, scan)
    assert result.height == pytest.approx(0.055, abs=1e-9)
    # the height bends at each crossing, so the interpolated ends sit within a fraction of a step
    assert result.left == pytest.approx(-30e-12, abs=0.15e-12)
    assert result.right == pytest.approx(10e-12, abs=0.15e-12)
    assert result.width_ui == pytest.approx(0.5, abs=0.004)
    assert not result.clipped


@pytest.mark.parametrize("order", [0, 1])
def test_eye_closed_is_negative(order):
    bits = prbs7(40)
    t, v, edges = synthetic_eye(eye_levels(bits, -0.010, 0.005, order))
    result = eye(t, v, edges[2:-2], bits[2:-2], UI, np.arange(-30e-12, 30e-12, 1e-12))
    assert result.height == pytest.approx(-0.015, abs=1e-9)
    assert result.width_ui == 0


def test_eye_clipped_by_scan():
    bits = prbs7(40)
    t, v, edges = synthetic_eye(np.where(bits == 1, 0.05, -0.05))
    result = eye(t, v, edges[2:-2], bits[2:-2], UI, np.linspace(-5e-12, 5e-12, 11))
    assert result.clipped
    assert result.width_ui == pytest.approx(10e-12 / UI)


def test_eye_bad_input():
    bits = prbs7(40)
    t, v, edges = synthetic_eye(np.where(bits == 1, 0.05, -0.05))
    with pytest.raises(MeasurementError):
        eye(t, v, edges[:-1], bits, UI, [0.0])
    with pytest.raises(MeasurementError):
        eye(t, v, edges[2:9], np.ones(7, dtype=int), UI, [0.0])
    with pytest.raises(MeasurementError):
        eye(t, v, edges[:-2], bits[:-2], UI, [-0.7 * UI, 0.0])


# residual ISI

def synthetic_channel(bits, taps, offset):
    symbols = 2.0 * bits - 1.0
    out = np.full(bits.size, offset)
    for k, h in enumerate(taps):
        out[k:] += h * symbols[:bits.size - k]
    return out


def delayed(values, k):
    out = np.zeros(values.size)
    if k >= 0:
        out[k:] = values[:values.size - k]
    else:
        out[:k] = values[-k:]
    return out


TAPS = np.concatenate([[0.100, 0.030], 0.012 * 0.8 ** np.arange(15)])

# The aggressors' PRBS7 runs 50 and 100 bits behind the victim's, clear of the victim's 32 taps
# and of each other's crosstalk window. Seed 0x15 runs 8 bits behind, on top of tap 8.
VICTIM_SEED = 0x7F
AGGRESSOR_SEEDS = (0x1B, 0x47)
ALIASED_SEED = 0x15
HISTORY = 32
LANE_SAMPLES = 164
LONG_TAPS = np.zeros(16)
LONG_TAPS[[0, 3, 7]] = [0.006, -0.004, 0.002]
CROSSTALK = np.array([[-0.002, 0.004, 0.011, 0.006, -0.003, 0.001, 0.0005],
                      [0.001, -0.003, 0.005, 0.008, 0.002, -0.001, 0.0]])
PHASE_OFFSETS = np.array([0.006, -0.003])
FIGURE = 100 * TAPS[2:].sum() / TAPS[0]


def lane_bits(samples=LANE_SAMPLES, seeds=AGGRESSOR_SEEDS):
    count = HISTORY + samples
    return prbs7(count, VICTIM_SEED), tuple(prbs7(count, seed) for seed in seeds)


def lane_wave(victim, aggressors, taps=TAPS, long_taps=LONG_TAPS, crosstalk=CROSSTALK,
              offsets=PHASE_OFFSETS):
    """Summer samples of bits HISTORY onwards, with the even phase on the first sample."""
    wave = synthetic_channel(victim, np.concatenate([taps, long_taps]), 0.0)
    for bits, row in zip(aggressors, crosstalk):
        symbols = 2.0 * bits - 1.0
        for k, g in zip(measure.AGGRESSOR_OFFSETS, row):
            wave += g * delayed(symbols, k)
    phase = np.arange(victim.size - HISTORY) % 2
    return wave[HISTORY:] + offsets[phase], phase


def lane_fit(samples, victim, aggressors, phase, taps=16, **options):
    return residual_isi(samples, victim, taps=taps, aggressors=aggressors, long_taps=32, phase=phase,
                        history=HISTORY, **options)


def test_residual_isi_known_taps():
    bits = prbs7(400, seed=0x35)
    result = residual_isi(synthetic_channel(bits, TAPS, 0.004), bits)
    assert result.cursor == pytest.approx(0.100, rel=1e-9)
    assert result.post == pytest.approx(TAPS[1:], abs=1e-12)
    assert result.offsets == pytest.approx([0.004], abs=1e-12)
    assert result.residual_pct == pytest.approx(FIGURE, rel=1e-9)
    assert result.residual_pct == pytest.approx(57.89, abs=0.01)
    assert result.rms_error < 1e-12
    assert result.floor_pct < 1e-9
    assert result.long_post.size == 0 and result.crosstalk.shape == (0, 7)


def test_residual_isi_one_period_with_noise():
    bits = prbs7(127 + 16 + 20)
    noise = np.random.default_rng(7).normal(0, 0.5e-3, bits.size)
    result = residual_isi(synthetic_channel(bits, TAPS, -0.002) + noise, bits)
    assert result.cursor == pytest.approx(0.100, abs=0.3e-3)
    assert result.post[0] == pytest.approx(0.030, abs=0.3e-3)
    assert result.residual_pct == pytest.approx(57.89, abs=2.0)


def test_residual_isi_sample_count():
    # 18 unknowns need 36 rows after the first 16 samples
    bits = prbs7(52)
    samples = synthetic_channel(bits, TAPS, 0.0)
    residual_isi(samples, bits)
    with pytest.raises(MeasurementError):
        residual_isi(samples[:-1], bits[:-1])


def test_residual_isi_history_gives_the_first_samples_rows():
    bits = prbs7(200, seed=0x35)
    samples = synthetic_channel(bits, TAPS, 0.004)
    whole = residual_isi(samples, bits)
    later = residual_isi(samples[16:], bits, history=16)
    assert later.post == pytest.approx(whole.post, abs=1e-12)
    assert later.cursor == pytest.approx(0.100, rel=1e-9)

    # 36 samples are enough once the 16 bits before them are known
    residual_isi(samples[16:52], bits[:52], history=16)
    with pytest.raises(MeasurementError):
        residual_isi(samples[16:51], bits[:51], history=16)


@pytest.mark.parametrize("order", [0, 1])
def test_residual_isi_separates_crosstalk_long_taps_and_offsets(order):
    victim, aggressors = lane_bits()
    crosstalk = CROSSTALK[::1 if order == 0 else -1]
    offsets = PHASE_OFFSETS[::1 if order == 0 else -1]
    samples, phase = lane_wave(victim, aggressors, crosstalk=crosstalk, offsets=offsets)

    result = lane_fit(samples, victim, aggressors, phase)
    assert result.cursor == pytest.approx(TAPS[0], rel=1e-9)
    assert result.post == pytest.approx(TAPS[1:], abs=1e-12)
    assert result.long_post == pytest.approx(LONG_TAPS, abs=1e-12)
    assert result.crosstalk == pytest.approx(crosstalk, abs=1e-12)
    assert result.offsets == pytest.approx(offsets, abs=1e-12)
    assert result.residual_pct == pytest.approx(FIGURE, rel=1e-9)
    assert result.rms_error < 1e-12

    # with no post-cursors past the first, only the fit without the nuisance terms counts them
    bare = np.concatenate([TAPS[:2], np.zeros(15)])
    samples, phase = lane_wave(victim, aggressors, taps=bare, crosstalk=crosstalk, offsets=offsets)
    assert lane_fit(samples, victim, aggressors, phase).residual_pct < 1e-9
    plain = residual_isi(samples, victim, taps=16, history=HISTORY)
    assert plain.rms_error > 15e-3
    assert plain.residual_pct > 5


def test_residual_isi_counts_crosstalk_that_repeats_the_victim():
    # an aggressor 8 bits behind the victim lands on h_8 of a fit without it
    victim, aggressors = lane_bits(seeds=(ALIASED_SEED,))
    assert np.array_equal(aggressors[0][8:], victim[:-8])
    coupling = np.zeros((1, 7))
    coupling[0, 2] = 0.010
    samples, phase = lane_wave(victim, aggressors, long_taps=np.zeros(16), crosstalk=coupling,
                               offsets=np.zeros(2))
    plain = residual_isi(samples, victim, taps=16, history=HISTORY)
    assert plain.post[7] == pytest.approx(TAPS[8] + 0.010, abs=1e-12)
    assert plain.residual_pct == pytest.approx(FIGURE + 100 * 0.010 / TAPS[0], rel=1e-9)
    with pytest.raises(MeasurementError, match="rank"):
        lane_fit(samples, victim, aggressors, phase)


def test_residual_isi_long_taps_do_not_move_the_figure():
    victim, aggressors = lane_bits()
    short, phase = lane_wave(victim, aggressors, long_taps=np.zeros(16))
    long, _ = lane_wave(victim, aggressors)
    assert lane_fit(short, victim, aggressors, phase).residual_pct == pytest.approx(FIGURE, rel=1e-9)
    assert lane_fit(long, victim, aggressors, phase).residual_pct == pytest.approx(FIGURE, rel=1e-9)

    # a tap count of 17 takes the tap at 17 into the figure
    wider = lane_fit(long, victim, aggressors, phase, taps=17)
    assert wider.residual_pct == pytest.approx(FIGURE + 100 * 0.006 / TAPS[0], rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_residual_isi_grouped_long_taps_known_answer(order):
    victim, aggressors = lane_bits()
    levels = np.array([0.006, -0.003, 0.0015, 0.0])[::1 if order == 0 else -1]
    grouped = np.repeat(levels, 4)
    samples, phase = lane_wave(victim, aggressors, long_taps=grouped)
    result = lane_fit(samples, victim, aggressors, phase, long_group=4)
    assert result.long_post == pytest.approx(grouped, abs=1e-12)
    assert result.post == pytest.approx(TAPS[1:], abs=1e-12)
    assert result.residual_pct == pytest.approx(FIGURE, rel=1e-9)
    # tap 17 alone moves its whole group, and never the figure
    single = np.zeros(16)
    single[0] = 0.008
    samples, phase = lane_wave(victim, aggressors, long_taps=single)
    result = lane_fit(samples, victim, aggressors, phase, long_group=4)
    assert result.long_post[:4] == pytest.approx(np.full(4, 0.002), abs=2e-3)
    assert result.residual_pct == pytest.approx(FIGURE, abs=1.0)


@pytest.mark.parametrize("group", [0, 3, 2.5])
def test_residual_isi_long_group_must_divide_the_long_taps(group):
    victim, aggressors = lane_bits()
    samples, phase = lane_wave(victim, aggressors)
    with pytest.raises(MeasurementError, match="long group"):
        lane_fit(samples, victim, aggressors, phase, long_group=group)


def test_residual_isi_inverted_summer_keeps_the_figure():
    victim, aggressors = lane_bits()
    samples, phase = lane_wave(victim, aggressors)
    result = lane_fit(-samples, victim, aggressors, phase)
    assert result.cursor == pytest.approx(-TAPS[0], rel=1e-9)
    assert result.post == pytest.approx(-TAPS[1:], abs=1e-12)
    assert result.residual_pct == pytest.approx(FIGURE, rel=1e-9)


def noise_fits(samples, seeds, cursor=0.1126, sigma=9e-3, taps=None, **options):
    victim, aggressors = lane_bits(samples)
    wave = np.zeros(samples) if taps is None else lane_wave(victim, aggressors, taps=taps)[0]
    wave += cursor * (2.0 * victim[HISTORY:] - 1.0)
    phase = np.arange(samples) % 2
    return [lane_fit(wave + np.random.default_rng(seed).normal(0, sigma, samples), victim,
                     aggressors, phase, **options) for seed in seeds]


def test_residual_isi_floor_of_pure_noise():
    # each post-cursor errs by N(0, sigma_k), with sigma_k from the lane pattern's own design
    cursor, sigma = 0.1126, 9e-3
    victim, aggressors = lane_bits()
    rows = np.arange(HISTORY, victim.size - 2)
    design = np.column_stack(
        [2.0 * victim[rows - k] - 1.0 for k in range(33)]
        + [2.0 * bits[rows - k] - 1.0 for bits in aggressors for k in measure.AGGRESSOR_OFFSETS]
        + [(rows % 2 == which).astype(float) for which in (0, 1)])
    spread = sigma * np.sqrt(np.diag(np.linalg.inv(design.T @ design)))[2:17]
    expected = 100 * np.sqrt(2 / np.pi) * spread.sum() / cursor
    assert expected == pytest.approx(7.70, abs=0.01)

    # the mean of 40 seeds spreads by 1.2 %
    floors = [result.floor_pct for result in noise_fits(LANE_SAMPLES, range(40))]
    assert np.mean(floors) == pytest.approx(expected, rel=0.04)


def test_residual_isi_floor_ignores_the_isi():
    quiet = noise_fits(LANE_SAMPLES, [3], cursor=TAPS[0])[0]
    busy = noise_fits(LANE_SAMPLES, [3], cursor=0.0, taps=TAPS)[0]
    assert busy.residual_pct > 50 > quiet.residual_pct
    assert busy.floor_pct == pytest.approx(quiet.floor_pct, rel=1e-9)


def test_residual_isi_floor_scales_with_samples():
    seeds = range(8)
    few = noise_fits(LANE_SAMPLES, seeds)
    many = noise_fits(4 * LANE_SAMPLES, seeds)
    ratio = np.mean([result.floor_pct for result in few]) / np.mean([r.floor_pct for r in many])
    assert ratio == pytest.approx(2.0, rel=0.1)

    # the count asked for brings the floor to a third of the limit
    result = few[0]
    rows = LANE_SAMPLES - 2
    assert result.samples_needed == int(np.ceil(rows * (3 * result.floor_pct / 10) ** 2)) + 2
    needed = int(np.mean([result.samples_needed for result in few]))
    floors = [result.floor_pct for result in noise_fits(needed, seeds)]
    assert np.mean(floors) == pytest.approx(10 / 3, rel=0.1)

    # twice the limit needs a quarter of the rows
    loose = noise_fits(LANE_SAMPLES, [0], limit_pct=20)[0]
    assert loose.floor_pct == result.floor_pct
    assert loose.samples_needed - 2 == pytest.approx((result.samples_needed - 2) / 4, abs=1)


def garble(case):
    victim, aggressors = lane_bits()
    samples, phase = lane_wave(victim, aggressors)
    call = {"samples": samples, "bits": victim, "aggressors": aggressors, "phase": phase,
            "history": HISTORY, "long_taps": 32, "taps": 16}
    case(call)
    return call


@pytest.mark.parametrize("case, message", [
    (lambda call: call.update(samples=call["samples"][:-1]), "earlier bits"),
    (lambda call: call.update(bits=call["bits"][1:]), "earlier bits"),
    (lambda call: call["samples"].__setitem__(50, np.nan), "non-finite"),
    (lambda call: call["samples"].__setitem__(80, np.inf), "non-finite"),
    (lambda call: call.update(samples=np.vstack([call["samples"]] * 2)), "1-D sample"),
    (lambda call: call.update(bits=np.where(call["bits"] == 1, 2, 0)), "0 or 1"),
    (lambda call: call.update(samples=call["samples"][:96], bits=call["bits"][:128],
                              aggressors=tuple(a[:128] for a in call["aggressors"]),
                              phase=call["phase"][:96]), "94 rows for 49 unknowns"),
    (lambda call: call.update(bits=np.ones_like(call["bits"])), "rank"),
    (lambda call: call.update(aggressors=(call["aggressors"][0],) * 2), "rank"),
    (lambda call: call.update(aggressors=lane_bits(seeds=(ALIASED_SEED,) * 2)[1]), "rank"),
    (lambda call: call.update(aggressors=(call["aggressors"][0][:-1], call["aggressors"][1])),
     "aggressor 0 has"),
    (lambda call: call.update(aggressors=(call["aggressors"][0], call["aggressors"][1][1:])),
     "aggressor 1 has"),
    (lambda call: call.update(aggressors=(call["aggressors"][0], 3 * call["aggressors"][1])),
     "0 or 1"),
    (lambda call: call.update(aggressors=call["aggressors"][0]), "1-D bit array"),
    (lambda call: call.update(aggressors=()), "empty aggressor"),
    (lambda call: call.update(phase=call["phase"][:-1]), "phases against"),
    (lambda call: call.update(phase=2 * call["phase"]), "0 or 1"),
    (lambda call: call.update(phase=np.zeros_like(call["phase"])), "one phase"),
    (lambda call: call.update(history=-1), "history"),
    (lambda call: call.update(history=1.5), "history"),
    (lambda call: call.update(long_taps=16), "long taps"),
    (lambda call: call.update(taps=1), "tap count"),
    (lambda call: call.update(samples=np.zeros_like(call["samples"])), "zero cursor"),
])
def test_residual_isi_bad_input(case, message):
    with pytest.raises(MeasurementError, match=message):
        residual_isi(**garble(case))


def test_residual_isi_bad_limit_or_shuffles():
    call = garble(lambda call: None)
    residual_isi(**call)
    with pytest.raises(MeasurementError):
        residual_isi(**call, limit_pct=0)
    with pytest.raises(MeasurementError):
        residual_isi(**call, shuffles=0)


# energy

def test_energy_constant_currents():
    t = np.linspace(0, 20e-9, 2001)
    data = (0.7, np.full(t.size, 1e-3), 1.0)
    clock = (0.7, np.full(t.size, 8e-3), 1 / 16)
    assert energy_pj_per_bit(t, [data], 2e-9, 12e-9, 120) == pytest.approx(0.7e-3 * 10e-9 / 120 * 1e12)
    assert energy_pj_per_bit(t, [data, clock], 2e-9, 12e-9, 120) == pytest.approx(
        (0.7e-3 + 0.7 * 8e-3 / 16) * 10e-9 / 120 * 1e12)


def test_energy_ramp_off_grid_window():
    t = np.linspace(0, 10e-9, 101)
    current = 1e-3 * t / 10e-9
    start, stop = 1.234e-9, 8.765e-9
    expected = 0.7 * 1e-3 / 10e-9 * (stop ** 2 - start ** 2) / 2 / 60 * 1e12
    assert energy_pj_per_bit(t, [(0.7, current, 1.0)], start, stop, 60) == pytest.approx(expected)


def test_energy_from_ngspice_branch_current():
    t, branch = read_wrdata(CASES / "measure_wrdata_pairs.txt", ["out", "vdd"])["vdd"]
    assert energy_pj_per_bit(t, [(0.7, -branch, 1.0)], 0, 40e-12, 1) == pytest.approx(
        0.7 * 0.7e-3 * 40e-12 * 1e12)
    with pytest.raises(MeasurementError, match="sign"):
        energy_pj_per_bit(t, [(0.7, branch, 1.0)], 0, 40e-12, 1)


@pytest.mark.parametrize("start, stop, bits", [
    (-1e-9, 5e-9, 10), (1e-9, 11e-9, 10), (5e-9, 5e-9, 10), (1e-9, 5e-9, 0),
])
def test_energy_bad_window(start, stop, bits):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        energy_pj_per_bit(t, [(0.7, np.full(t.size, 1e-3), 1.0)], start, stop, bits)


# clock edges

def test_crossings_known_square_wave():
    t = np.linspace(0, 1e-9, 10001)
    period = 166.7e-12
    v = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * t / period + 1e-9))
    rising = measure.crossings(t, v, 0.35, rising=True)
    falling = measure.crossings(t, v, 0.35, rising=False)
    assert rising[0] == pytest.approx(period, abs=0.2e-12)
    assert falling[0] == pytest.approx(period / 2, abs=0.2e-12)
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, period), abs=0.3e-12)


def test_crossings_interpolates_a_ramp():
    t = np.array([0.0, 10e-12, 20e-12])
    v = np.array([0.0, 0.2, 0.7])
    assert measure.crossings(t, v, 0.35)[0] == pytest.approx(13e-12)


def test_crossings_without_a_crossing_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.crossings(t, np.full(11, 0.7), 0.35)


# clock start

def square_clock(start, period, stop=20e-9, step=1e-12, glitch=None):
    t = np.arange(0, stop, step)
    v = np.where((t >= start) & (((t - start) % period) < period / 2), 0.7, 0.0)
    if glitch is not None:
        v[(t >= glitch) & (t < glitch + 10e-12)] = 0.7
    return t, v


def test_clock_start_known_answer_after_a_glitch():
    t, v = square_clock(3.1e-9, 166.7e-12, glitch=1.0e-9)
    assert measure.clock_start(t, v, 0.35, 166.7e-12) == pytest.approx(3.1e-9, abs=1.5e-12)


def test_clock_start_tells_two_clocks_apart():
    early = square_clock(3.1e-9, 166.7e-12)
    late = square_clock(3.6e-9, 166.7e-12)
    starts = [measure.clock_start(*clock, 0.35, 166.7e-12) for clock in (early, late)]
    assert starts == pytest.approx([3.1e-9, 3.6e-9], abs=1.5e-12)
    # a clock at twice the period is not running at this period
    with pytest.raises(MeasurementError):
        measure.clock_start(*square_clock(3.1e-9, 333.4e-12), 0.35, 166.7e-12)


def test_clock_start_of_a_dead_or_garbled_clock_fails():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasurementError):
        measure.clock_start(t, np.zeros_like(t), 0.35, 166.7e-12)
    with pytest.raises(MeasurementError):
        measure.clock_start(t, np.full_like(t, np.nan), 0.35, 166.7e-12)
    with pytest.raises(MeasurementError):
        measure.clock_start(*square_clock(1e-9, 166.7e-12), 0.35, -1.0)


def test_prbs15_obeys_its_recurrence_and_period():
    bits = measure.prbs15(2 * 32767 + 20)
    n = np.arange(15, bits.size)
    assert np.array_equal(bits[n], bits[n - 14] ^ bits[n - 15])
    assert np.array_equal(bits[:20], bits[32767:32787])
    assert not np.array_equal(bits[:20], bits[16383:16403])
    assert abs(int(bits[:32767].sum()) - 16384) == 0
    with pytest.raises(measure.MeasurementError):
        measure.prbs15(10, seed=0)
    with pytest.raises(measure.MeasurementError):
        measure.prbs15(10, seed=1 << 15)
