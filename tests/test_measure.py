from pathlib import Path

import numpy as np
import pytest

from vetra import measure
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


TAPS = np.concatenate([[0.100, 0.030], 0.012 * 0.8 ** np.arange(15)])


def test_residual_isi_known_taps():
    bits = prbs7(400, seed=0x35)
    result = residual_isi(synthetic_channel(bits, TAPS, 0.004), bits)
    assert result.cursor == pytest.approx(0.100, rel=1e-9)
    assert result.post == pytest.approx(TAPS[1:], abs=1e-12)
    assert result.offset == pytest.approx(0.004, abs=1e-12)
    assert result.residual_pct == pytest.approx(100 * TAPS[2:].sum() / 0.100, rel=1e-9)
    assert result.residual_pct == pytest.approx(57.89, abs=0.01)
    assert result.rms_error < 1e-12


def test_residual_isi_one_period_with_noise():
    bits = prbs7(127 + 16 + 20)
    noise = np.random.default_rng(7).normal(0, 0.5e-3, bits.size)
    result = residual_isi(synthetic_channel(bits, TAPS, -0.002) + noise, bits)
    assert result.cursor == pytest.approx(0.100, abs=0.3e-3)
    assert result.post[0] == pytest.approx(0.030, abs=0.3e-3)
    assert result.residual_pct == pytest.approx(57.89, abs=2.0)


def test_residual_isi_sample_count():
    bits = prbs7(70)
    samples = synthetic_channel(bits, TAPS, 0.0)
    residual_isi(samples, bits)
    with pytest.raises(MeasurementError):
        residual_isi(samples[:-1], bits[:-1])


def test_residual_isi_bad_input():
    bits = prbs7(200)
    samples = synthetic_channel(bits, TAPS, 0.0)
    with pytest.raises(MeasurementError):
        residual_isi(samples, np.ones(200, dtype=int))
    with pytest.raises(MeasurementError):
        residual_isi(samples[:-1], bits)
    samples[50] = np.nan
    with pytest.raises(MeasurementError):
        residual_isi(samples, bits)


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
