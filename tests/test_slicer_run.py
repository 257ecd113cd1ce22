"""Slicer timing block run, checked on synthetic waveforms without ngspice."""

import re

import numpy as np
import pytest

from vetra import lane, measure, slicer_run
from vetra.slicer_run import SlicerTiming, delay_at, sensitivity

UI = slicer_run.UI
VDD = 0.7


def lagged(t, x, tau):
    """x, taken as linear between its samples, through a first-order pole of tau seconds."""
    if tau <= 0:
        return x
    y = np.empty_like(x)
    y[0] = x[0]
    decay = np.exp(-np.diff(t) / tau)
    slopes = np.diff(x) / np.diff(t)
    for n in range(1, x.size):
        y[n] = x[n] - slopes[n - 1] * tau + (y[n - 1] - x[n - 1] + slopes[n - 1] * tau) * decay[n - 1]
    return y


def synthetic(meta, delays, wrong=(), stop=None, swing=0.3, track=None, h1=0.05, slicer_edge=4e-12,
              summer_tau=0.0):
    """A wrdata file body: clocks crossing vdd/2 at the nominal edges and outputs switching a known
    delay after them, toward the input's sign unless the bank is listed as wrong. A bank's delay
    may be a pair, for positive and negative inputs.

    Without track both outputs switch between full swings in slicer_edge seconds, crossing zero at
    the delay, and the summer follows the slicer through a pole of summer_tau. With
    track = (level, release) the slicer output falls to zero `release` after each falling clock
    edge, moves to level toward the next input, and rises from there to the full swing through
    the delay, 20 ps edge to edge.
    """
    stop = meta.stop if stop is None else stop
    t = np.arange(0.0, stop, 0.5e-12)
    edges = meta.start + np.arange(len(meta.signs)) * meta.period
    clock_points, clock_values = [0.0], [0.0]
    for edge in edges:
        clock_points += [edge - 7.5e-12, edge + 7.5e-12, edge + UI - 7.5e-12, edge + UI + 7.5e-12]
        clock_values += [0.0, VDD, VDD, 0.0]
    clock = np.interp(t, clock_points, clock_values)
    columns = []
    for k in range(len(meta.amplitudes)):
        flip = -1 if k in wrong else 1
        outputs = []
        for delay, tracking in ((delays[k], track), (np.add(delays[k], 10e-12), None)):
            if tracking is None:
                points, values = [0.0], [-meta.signs[0] * swing]
                for clock_edge, sign, before in zip(edges, meta.signs, (-meta.signs[0],) + meta.signs):
                    late = np.atleast_1d(delay)[0 if sign > 0 else -1]
                    if sign != before:
                        points += [clock_edge + late - slicer_edge / 2, clock_edge + late + slicer_edge / 2]
                        values += [-sign * swing, sign * swing]
            else:
                level, release = tracking
                points, values = [0.0], [meta.signs[0] * level]
                for clock_edge, sign, after in zip(edges, meta.signs, meta.signs[1:] + (0,)):
                    points += [clock_edge + delay - 10e-12, clock_edge + delay + 10e-12,
                               clock_edge + UI + release - 2e-12, clock_edge + UI + release + 2e-12,
                               clock_edge + 1.5 * UI - 2e-12, clock_edge + 1.5 * UI + 2e-12]
                    values += [sign * level, sign * swing, sign * swing, 0.0, 0.0, after * level]
            outputs.append(flip * 0.5 * np.interp(t, points, values))
        slicer, latch = outputs
        # the h1 pair: 50 mV a symbol, falling for a decision of 1
        summer = lagged(t, -h1 / (0.5 * swing) * slicer, summer_tau)
        for wave in (clock, VDD - 0.15 + slicer, VDD - 0.15 - slicer, VDD - 0.15 + latch,
                     VDD - 0.15 - latch, VDD - 0.15 + summer / 2, VDD - 0.15 - summer / 2):
            columns += [t, wave]
    return np.column_stack(columns)


def write(path, table):
    np.savetxt(path, table, fmt="%.9e")
    return path


@pytest.fixture(scope="module")
def bench():
    return slicer_run.deck(VDD, "alternate")


def test_deck_has_one_loaded_slicer_per_amplitude(bench):
    text, meta = bench
    count = len(slicer_run.AMPLITUDES)
    for pattern in (r" cml_latch$", r" rx_summer$", r" rx_rctap slow=0$",
                    r" rx_rctap slow=1$", r" rx_c2c$"):
        assert len(re.findall(pattern, text, re.M)) == count, pattern
    # the largest amplitude's summer drives a data and an error slicer
    assert len(re.findall(r" rx_dslicer$", text, re.M)) == count + 1
    assert len(re.findall(r" rx_slicer$", text, re.M)) == 1
    largest = int(np.argmax(slicer_run.AMPLITUDES))
    loads = re.findall(rf"^xld[dx]_b(\d+) sum_p_b\1 sum_n_b\1 clk180_b\1 clk0_b\1 ", text, re.M)
    assert loads == [str(largest)] * 2
    pins = re.findall(r" (ib\d+) tiehi vdd vss (?:rx_|cml_)", text)
    assert len(pins) == len(set(pins)) == 5 * count + 2
    assert lane.check_corners(text) >= 2e-12
    assert ".option method=gear maxord=2 rshunt=1e9 sparse gminsteps=0" in text
    edges = meta.start + np.arange(len(meta.signs)) * meta.period
    assert np.count_nonzero(edges > meta.settle) >= slicer_run.MIN_DECISIONS
    assert all(a * b < 0 for a, b in zip(meta.signs, meta.signs[1:]))


def test_input_flips_keep_clear_of_clock_corners(bench):
    text, _ = bench
    tran = [line for line in text.splitlines() if line.startswith(".tran")]
    clocks = [line for line in text.splitlines() if line.startswith(("Vc0_", "Vc180_"))]
    inputs = [line for line in text.splitlines() if line.startswith(("Vinp_", "Vinn_"))]
    clock = lane.source_corners("\n".join(clocks + tran))
    flips = lane.source_corners("\n".join(inputs + tran))
    assert len(inputs) == 2 * len(slicer_run.AMPLITUDES)
    assert np.min(np.abs(flips[:, None] - clock[None, :])) >= 20e-12


def test_every_bench_net_carries_wire_cap(bench):
    text, _ = bench
    loaded = set(re.findall(r"^Cw_\S+ (\S+) vss \{wire_cap\}$", text, re.M))
    driven = {"vss", "vdd", "tiehi", "ref_hold", "0"}
    nets = set()
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0] not in "xXrR":
            continue
        nets.update(words[1:-1] if words[0][0] in "xX" else words[1:3])
    nets -= driven
    nets = {net for net in nets if not net.endswith(("_src", "_ext"))}
    assert nets <= loaded, sorted(nets - loaded)


def test_known_delay_is_found(bench, tmp_path):
    _, meta = bench
    delays = 12e-12 + 3e-12 * np.arange(len(meta.amplitudes))
    path = write(tmp_path / slicer_run.DATA, synthetic(meta, delays))
    timing = slicer_run.analyse(tmp_path, meta, VDD)
    assert timing.right.all()
    assert timing.decisions >= slicer_run.MIN_DECISIONS
    assert timing.delays == pytest.approx(delays, abs=0.5e-12)
    assert timing.latch_delays == pytest.approx(delays + 10e-12, abs=0.5e-12)
    assert timing.swings == pytest.approx(0.3, abs=1e-3)
    assert np.isnan(timing.release).all()
    assert slicer_run.analyse(path, meta, VDD).delays == pytest.approx(timing.delays)


def test_tracking_output_is_timed_from_its_level_at_the_edge(bench, tmp_path):
    _, meta = bench
    delays = np.full(len(meta.amplitudes), 20e-12)
    write(tmp_path / slicer_run.DATA, synthetic(meta, delays, track=(0.02, 3e-12)))
    timing = slicer_run.analyse(tmp_path, meta, VDD)
    assert timing.right.all()
    assert timing.delays == pytest.approx(delays, abs=0.5e-12)
    assert timing.slow_delays == pytest.approx(delays, abs=0.5e-12)
    assert timing.release == pytest.approx(3e-12, abs=0.5e-12)
    assert timing.latch_delays == pytest.approx(delays + 10e-12, abs=0.5e-12)


def test_held_bits_time_the_latch_on_changes_only(tmp_path):
    _, meta = slicer_run.deck(VDD, "pairs")
    assert meta.signs[:6] == (1, 1, -1, -1, 1, 1)
    delays = np.full(len(meta.amplitudes), 20e-12)
    write(tmp_path / slicer_run.DATA, synthetic(meta, delays, track=(0.02, 3e-12)))
    timing = slicer_run.analyse(tmp_path, meta, VDD)
    assert timing.right.all()
    assert timing.flips.sum(axis=1) == pytest.approx(timing.decisions / 2)
    assert timing.delays == pytest.approx(delays, abs=0.5e-12)
    assert timing.latch_delays == pytest.approx(delays + 10e-12, abs=0.5e-12)


def test_both_input_signs_weigh_alike(bench, tmp_path):
    _, meta = bench
    delays = [(15e-12, 25e-12)] * len(meta.amplitudes)
    write(tmp_path / slicer_run.DATA, synthetic(meta, delays))
    timing = slicer_run.analyse(tmp_path, meta, VDD)
    assert timing.decisions % 2 == 0
    assert timing.delays == pytest.approx(20e-12, abs=0.5e-12)
    assert timing.slow_delays == pytest.approx(25e-12, abs=0.5e-12)


def test_wrong_decision_is_flagged(bench, tmp_path):
    _, meta = bench
    delays = np.full(len(meta.amplitudes), 20e-12)
    write(tmp_path / slicer_run.DATA, synthetic(meta, delays, wrong=(0, 1)))
    timing = slicer_run.analyse(tmp_path, meta, VDD)
    assert list(timing.right) == [False, False] + [True] * (len(meta.amplitudes) - 2)
    assert np.isnan(timing.delays[:2]).all() and np.isnan(timing.latch_delays[:2]).all()
    assert np.isfinite(timing.delays[2:]).all()
    assert delay_at(timing, meta.amplitudes[1]) == np.inf
    assert delay_at(timing, meta.amplitudes[2]) == pytest.approx(20e-12)


def test_right_amplitudes_below_a_wrong_one_are_not_trusted(bench, tmp_path):
    _, meta = bench
    delays = np.full(len(meta.amplitudes), 20e-12)
    write(tmp_path / slicer_run.DATA, synthetic(meta, delays, wrong=(2,)))
    timing = slicer_run.analyse(tmp_path, meta, VDD)
    assert list(timing.right[:4]) == [True, True, False, True]
    assert np.isnan(timing.delays[:3]).all() and np.isfinite(timing.delays[3:]).all()
    assert np.isfinite(timing.decision_delays[0]).all()
    assert delay_at(timing, 1.2 * meta.amplitudes[0]) == np.inf
    assert sensitivity(timing, 40e-12) == pytest.approx(meta.amplitudes[3])


def test_late_decision_counts_as_wrong(bench, tmp_path):
    _, meta = bench
    delays = np.full(len(meta.amplitudes), 20e-12)
    delays[0] = 1.2 * UI
    write(tmp_path / slicer_run.DATA, synthetic(meta, delays))
    timing = slicer_run.analyse(tmp_path, meta, VDD)
    assert not timing.right[0] and np.isnan(timing.delays[0])


def test_largest_amplitude_wrong_raises(bench, tmp_path):
    _, meta = bench
    delays = np.full(len(meta.amplitudes), 20e-12)
    write(tmp_path / slicer_run.DATA, synthetic(meta, delays, wrong=(len(meta.amplitudes) - 1,)))
    with pytest.raises(measure.MeasurementError, match="not decided right"):
        slicer_run.analyse(tmp_path, meta, VDD)


def test_missing_garbled_and_short_files_raise(bench, tmp_path):
    _, meta = bench
    with pytest.raises(measure.MeasurementError, match="no such file"):
        slicer_run.analyse(tmp_path, meta, VDD)
    delays = np.full(len(meta.amplitudes), 20e-12)
    table = synthetic(meta, delays)
    lines = [" ".join(f"{x:.9e}" for x in row) for row in table]
    lines[100] = lines[100].replace("e", "x", 3)
    (tmp_path / slicer_run.DATA).write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError, match="not a number"):
        slicer_run.analyse(tmp_path, meta, VDD)
    write(tmp_path / slicer_run.DATA, table[:, :-2])
    with pytest.raises(measure.MeasurementError, match="columns"):
        slicer_run.analyse(tmp_path, meta, VDD)
    write(tmp_path / slicer_run.DATA, synthetic(meta, delays, stop=meta.settle + 2 * meta.period))
    with pytest.raises(measure.MeasurementError, match="decisions"):
        slicer_run.analyse(tmp_path, meta, VDD)


def timing_of(amplitudes, delays, right=None):
    amplitudes = np.asarray(amplitudes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    right = np.ones(amplitudes.size, bool) if right is None else np.asarray(right)
    return SlicerTiming(amplitudes=amplitudes, delays=delays, slow_delays=delays,
                        latch_delays=delays + 10e-12, swings=np.full(amplitudes.size, 0.3),
                        latch_swings=np.full(amplitudes.size, 0.3),
                        right=right, release=np.full(amplitudes.size, 2e-12),
                        decision_delays=delays[:, None], flips=np.ones((amplitudes.size, 1), bool),
                        decisions=1, vdd=VDD)


OCTAVES = np.array([0.25, 0.5, 1, 2, 4, 8, 16, 32, 64]) * 1e-3


def test_interpolation_is_independent_of_order():
    amplitudes = OCTAVES
    delays = np.array([70, 60, 52, 45, 38, 31, 25, 20, 16]) * 1e-12
    right = np.array([False] + [True] * 8)
    ascending = timing_of(amplitudes, delays, right)
    descending = timing_of(amplitudes[::-1], delays[::-1], right[::-1])
    probes = np.array([0.2e-3, 0.4e-3, 0.5e-3, 0.7e-3, 3e-3, 20e-3, 64e-3, 200e-3])
    first, second = delay_at(ascending, probes), delay_at(descending, probes)
    assert np.array_equal(first, second)
    assert first[0] == np.inf and first[1] == np.inf
    assert first[2] == pytest.approx(60e-12)
    assert first[-1] == pytest.approx(16e-12) and first[-2] == pytest.approx(16e-12)
    middle = 45e-12 + (38e-12 - 45e-12) * np.log(3 / 2) / np.log(2)
    assert first[4] == pytest.approx(middle)
    assert sensitivity(ascending, 40e-12) == pytest.approx(sensitivity(descending, 40e-12))


def test_sensitivity_of_a_log_linear_curve():
    amplitudes = OCTAVES
    # 60 ps at 0.25 mV, 6 ps faster at every doubling
    delays = 60e-12 - 6e-12 * np.log2(amplitudes / 0.25e-3)
    timing = timing_of(amplitudes, delays)
    assert sensitivity(timing, 40e-12) == pytest.approx(0.25e-3 * 2 ** (20 / 6), rel=1e-9)
    assert sensitivity(timing, 80e-12) == pytest.approx(0.25e-3)
    assert sensitivity(timing, 5e-12) == np.inf
    assert delay_at(timing, 0.25e-3 * 2 ** (20 / 6)) == pytest.approx(40e-12)


def test_h1_step_at_the_next_edge(bench, tmp_path):
    _, meta = bench
    delays = np.full(len(meta.amplitudes), 20e-12)
    write(tmp_path / slicer_run.DATA, synthetic(meta, delays))
    assert slicer_run.analyse(tmp_path, meta, VDD).h1_full == pytest.approx(0.05, rel=1e-3)
    write(tmp_path / slicer_run.DATA, synthetic(meta, delays, h1=-0.05))
    with pytest.raises(measure.MeasurementError):
        slicer_run.analyse(tmp_path, meta, VDD)


def reach(timing, share):
    return timing.h1_t[np.argmax(timing.h1_step >= share)]


def test_h1_step_is_timed_from_the_decision(bench, tmp_path):
    _, meta = bench
    delays = np.full(len(meta.amplitudes), 20e-12)
    write(tmp_path / slicer_run.DATA, synthetic(meta, delays))
    timing = slicer_run.analyse(tmp_path, meta, VDD)
    # the summer follows a 4 ps ramp of the slicer, centred on its crossing
    assert reach(timing, 0.1) == pytest.approx(-1.6e-12, abs=0.3e-12)
    assert reach(timing, 0.5) == pytest.approx(0.0, abs=0.3e-12)
    assert reach(timing, 0.9) == pytest.approx(1.6e-12, abs=0.3e-12)
    assert np.all(np.diff(timing.h1_step) >= 0)
    assert timing.h1_step[0] == 0.0 and timing.h1_step[-1] == 1.0


def test_h1_step_moves_with_the_drive_and_the_load(bench, tmp_path):
    _, meta = bench
    delays = np.full(len(meta.amplitudes), 20e-12)
    found = {}
    for name, options in (("sharp", {}), ("slow_drive", {"slicer_edge": 12e-12}),
                          ("loaded", {"summer_tau": 5e-12})):
        write(tmp_path / slicer_run.DATA, synthetic(meta, delays, **options))
        found[name] = reach(slicer_run.analyse(tmp_path, meta, VDD), 0.9)
    assert found["sharp"] == pytest.approx(1.6e-12, abs=0.3e-12)
    assert found["slow_drive"] == pytest.approx(4.8e-12, abs=0.3e-12)
    # a 4 ps ramp through a 5 ps pole reaches 90 % 13.65 ps after the ramp starts
    tau, ramp = 5e-12, 4e-12
    expected = tau * np.log(tau / ramp * np.expm1(ramp / tau) / 0.1) - ramp / 2
    assert found["loaded"] == pytest.approx(expected, abs=0.3e-12)


def test_h1_step_takes_the_slower_decision_in_either_order():
    t = np.arange(0.0, 400e-12, 0.5e-12)
    fast = np.clip((t - 100e-12) / 4e-12, 0.0, 1.0)
    slow = np.clip((t - 100e-12) / 16e-12, 0.0, 1.0)
    windows = [(0.02 * fast, 50e-12, 102e-12, 300e-12), (-0.01 + 0.03 * slow, 50e-12, 108e-12, 300e-12)]
    grid, first = slicer_run.step_response(t, windows)
    _, second = slicer_run.step_response(t, windows[::-1])
    assert np.array_equal(first, second)
    # the slow one reaches 90 % 14.4 ps after its start, 6.4 ps after its crossing
    assert grid[np.argmax(first >= 0.9)] == pytest.approx(6.4e-12, abs=0.3e-12)


def test_h1_step_settles_only_when_it_stays():
    t = np.arange(0.0, 400e-12, 0.5e-12)
    step = np.clip((t - 100e-12) / 4e-12, 0.0, 1.0)
    # a kick past the new level 40 ps before the crossing, and a dip just after it
    kicked = step + 1.2 * np.exp(-((t - 62e-12) / 3e-12) ** 2) - 0.5 * np.exp(-((t - 106e-12) / 2e-12) ** 2)
    grid, settled = slicer_run.step_response(t, [(0.02 * kicked, 50e-12, 102e-12, 300e-12)])
    assert np.all(np.diff(settled) >= 0)
    # the dip falls back through 90 % at 106 ps + 2 ps sqrt(ln 5)
    assert grid[np.argmax(settled >= 0.9)] == pytest.approx(4e-12 + 2e-12 * np.sqrt(np.log(5)), abs=0.3e-12)
    _, clean = slicer_run.step_response(t, [(0.02 * step, 50e-12, 102e-12, 300e-12)])
    assert grid[np.argmax(clean >= 0.9)] == pytest.approx(1.6e-12, abs=0.3e-12)


def test_h1_step_against_the_decision_fails():
    t = np.arange(0.0, 400e-12, 0.5e-12)
    rising = np.clip((t - 100e-12) / 4e-12, 0.0, 1.0)
    with pytest.raises(measure.MeasurementError, match="does not follow"):
        slicer_run.step_response(t, [(-rising, 50e-12, 102e-12, 300e-12)])
    with pytest.raises(measure.MeasurementError, match="does not follow"):
        slicer_run.step_response(t, [(np.full_like(t, np.nan), 50e-12, 102e-12, 300e-12)])
