"""Codes held across corners: the clock's drift, the drifted sampling time, errors and margins."""

import dataclasses
import json

import numpy as np
import pytest

from vetra import corner_file, drift, measure, model, stream, training

UI = model.UI
AMPLITUDES = np.array([0.25, 0.5, 1, 2, 4, 8, 16, 32, 64]) * 1e-3
PEAK = 200e-12
TRAINED = {"phase": 42, "h1": 0, "g1": 0, "g2": 0, "fast_pole": 0, "slow_pole": 0, "level": 20,
           "s2d_trim": 0, "summer_offset_even": 0, "summer_offset_odd": 0, "slicer_trim_even": 0,
           "slicer_trim_error": 0, "slicer_trim_odd": 0}


def tap():
    codes = np.array([0.0, 15.0])
    return model.RcTap(codes=codes, taus=np.full(2, 100e-12), volts_per_code=np.full(2, 1e-3),
                       delays=np.zeros(2), lags=np.zeros(2))


def triangle_corner(shift=0.0):
    """A 100 mV cursor that falls linearly to zero one UI either side of 200 ps, no ISI, and
    code times of 30 ps + 1.5 ps a code moved by `shift`."""
    grid = np.arange(-2 * UI, model.SPAN * UI, 0.5e-12)
    pulse = 2 * 0.1 * np.clip(1 - np.abs(grid - PEAK) / UI, 0, None)
    h1_t = np.arange(-10e-12, 100e-12, 0.5e-12)
    slicer = model.Slicer(AMPLITUDES, 20e-12 + 4e-12 * np.log(AMPLITUDES.max() / AMPLITUDES))
    return model.Corner(pulse_t=grid, pulse_v=pulse, crosstalk=(0 * pulse, 0 * pulse), pad_gain=1.2,
                        code_times=30e-12 + shift + 1.5e-12 * np.arange(model.CODES), h1_per_code=1e-3,
                        h1_t=h1_t, h1_step=1 - np.exp(-np.clip(h1_t, 0, None) / 5e-12), fast=tap(),
                        slow=tap(), slicer=slicer, wake_s=3e-9)


def lane_codes(phase):
    return {"ph": phase, "eh": 0, "ea": 0, "eb": 0, "fc": 0, "sc": 0, "xl": 20}


# the clock's drift between corners

@pytest.mark.parametrize("shift, move", [(20e-12, 20e-12), (-20e-12, -20e-12), (2 * UI - 10e-12, -10e-12),
                                         (-2 * UI + 10e-12, 10e-12), (50e-12, 50e-12)])
def test_drift_is_the_edge_move_within_one_bit(shift, move):
    start, end = triangle_corner(), triangle_corner(shift)
    assert model.clock_drift(start, end, 10) == pytest.approx(move, abs=1e-15)
    assert model.clock_drift(end, start, 10) == pytest.approx(-move, abs=1e-15)


def test_drifted_codes_keep_the_bit_that_the_first_corner_decides():
    start = triangle_corner()
    codes = model.from_lane(start, lane_codes(10))
    assert codes.sample_time == pytest.approx(45e-12 + 2 * UI)

    later = model.drifted(start, triangle_corner(10e-12), codes)
    assert later.sample_time == pytest.approx(codes.sample_time + 10e-12)
    assert (later.phase, later.h1, later.level) == (codes.phase, codes.h1, codes.level)

    # 50 ps late: the cursor nearest is now a bit earlier, but the slicer still decides the same bit
    end = triangle_corner(50e-12)
    assert model.drifted(start, end, codes).sample_time == pytest.approx(codes.sample_time + 50e-12)
    assert model.from_lane(end, lane_codes(10)).sample_time == pytest.approx(codes.sample_time + 50e-12 - UI)


@pytest.mark.parametrize("garble", ["short", "nan"])
def test_drift_refuses_garbled_code_times(garble):
    end = triangle_corner(10e-12)
    end.code_times = end.code_times[:40] if garble == "short" else np.where(np.arange(64) == 3, np.nan,
                                                                              end.code_times)
    with pytest.raises(model.ModelError):
        model.clock_drift(triangle_corner(), end, 10)
    with pytest.raises(model.ModelError):
        model.clock_drift(triangle_corner(), triangle_corner(), 64)


# a corner part of the way to another

def test_between_moves_each_edge_by_its_share_of_the_drift_within_one_bit():
    start = triangle_corner()
    # a drift past a whole 2 T reads as its complement, so halfway is -5 ps, not T - 5 ps
    end = triangle_corner(2 * UI - 10e-12)
    end.pulse_v = 3 * end.pulse_v
    end.pad_gain, end.wake_s = 2.0, 5e-9
    end.slicer = model.Slicer(AMPLITUDES, np.where(AMPLITUDES < 1e-3, np.inf, 30e-12))
    half = model.between(start, end, 0.5)
    assert half.code_times - start.code_times == pytest.approx(np.full(model.CODES, -5e-12), abs=1e-16)
    assert half.pulse_v == pytest.approx(2 * start.pulse_v)
    assert (half.pad_gain, half.wake_s) == pytest.approx((1.6, 4e-9))
    assert np.all(np.isinf(half.slicer.delays[AMPLITUDES < 1e-3]))
    decided = AMPLITUDES >= 1e-3
    assert half.slicer.delays[decided] == pytest.approx(
        (start.slicer.delays[decided] + 30e-12) / 2)

    whole = model.between(start, end, 1.0)
    moves = whole.code_times - start.code_times
    assert moves == pytest.approx([model.clock_drift(start, end, code) for code in range(model.CODES)], abs=1e-16)
    periods = (whole.code_times - end.code_times) / (2 * UI)
    assert periods == pytest.approx(np.round(periods), abs=1e-6) and np.all(np.abs(np.round(periods)) == 1)
    assert whole.pulse_v == pytest.approx(end.pulse_v)
    none = model.between(start, end, 0)
    assert np.array_equal(none.code_times, start.code_times) and np.array_equal(none.pulse_v, start.pulse_v)


@pytest.mark.parametrize("share", [-0.1, 1.1, float("nan"), "0.5", True])
def test_between_refuses_a_share_outside_0_to_1(share):
    with pytest.raises(model.ModelError, match="share"):
        model.between(triangle_corner(), triangle_corner(5e-12), share)


def test_between_refuses_corners_on_other_axes():
    start = triangle_corner()
    for change in ({"pulse_t": start.pulse_t + 1e-12}, {"code_times": start.code_times[:40]},
                   {"h1_t": start.h1_t[:-1], "h1_step": start.h1_step[:-1]}):
        with pytest.raises(model.ModelError):
            model.between(start, dataclasses.replace(start, **change), 0.5)
    other = dataclasses.replace(start, slicer=model.Slicer(AMPLITUDES[:-1], start.slicer.delays[:-1]))
    with pytest.raises(model.ModelError, match="slicers"):
        model.between(start, other, 0.5)


def test_drift_takes_a_seven_bit_cell_as_well():
    start, end = triangle_corner(), triangle_corner(-12e-12)
    start.code_times = 30e-12 + 0.75e-12 * np.arange(128)
    end.code_times = start.code_times - 12e-12
    assert model.clock_drift(start, end, 127) == pytest.approx(-12e-12, abs=1e-16)
    with pytest.raises(model.ModelError):
        model.clock_drift(start, end, 128)


# bathtub walls

def test_walls_of_a_known_bathtub_in_both_orders():
    offsets = np.arange(-32, 33) / 64
    margins = 1.0 - np.abs(offsets - 0.1) / 0.3
    assert model.walls(offsets, margins) == pytest.approx((0.2, 0.4), abs=1e-9)
    assert model.walls(offsets, margins[::-1]) == pytest.approx((0.4, 0.2), abs=1e-9)
    assert model.walls(offsets, -margins) == (0.0, 0.0)
    assert model.walls(offsets, np.ones(65)) == (0.5, 0.5)
    with pytest.raises(model.ModelError):
        model.walls(offsets, margins[:-1])


# the stream model at the held codes

def test_mission_controls_take_every_trained_code():
    controls = drift.mission_controls(TRAINED)
    assert controls.phase == 42 and controls.level == 20
    assert (controls.en, controls.summer_en, controls.s2d_en, controls.s2d_cal,
            controls.clk_en) == (1, 1, 1, 0, 1)
    with pytest.raises(drift.DriftError, match="slicer_trim_odd"):
        drift.mission_controls({k: v for k, v in TRAINED.items() if k != "slicer_trim_odd"})
    with pytest.raises(model.ModelError):
        drift.mission_controls(dict(TRAINED, h1=64))


def test_decision_lag_counts_whole_bits_from_the_edge():
    corner = triangle_corner()
    codes = model.from_lane(corner, lane_codes(10))
    assert drift.decision_lag(corner, codes) == 2
    later = triangle_corner(50e-12)
    assert drift.decision_lag(later, model.drifted(corner, later, codes)) == 2
    with pytest.raises(drift.DriftError):
        drift.decision_lag(corner, dataclasses.replace(codes, sample_time=codes.sample_time + 5e-12))


# cell code 2 samples the triangle 0.3 ps before its peak
PEAK_CODE = 2


def run_errors(shift, lag_change=0, noise=False, count=4064):
    """Errors of the triangle corner's codes at its peak held at a corner whose clock is
    `shift` later."""
    start, end = triangle_corner(), triangle_corner(shift)
    codes = model.drifted(start, end, model.from_lane(start, lane_codes(PEAK_CODE)))
    controls = drift.mission_controls(dict(TRAINED, phase=PEAK_CODE + 32))
    bits = measure.prbs7(count + drift.SETTLE_BITS)
    return drift.stream_errors(end, controls, drift.decision_lag(end, codes) + lag_change, bits, noise)


def test_held_codes_decide_without_error_inside_the_eye_and_fail_past_its_edge():
    assert run_errors(0.0) == (0, 4064)
    assert run_errors(30e-12) == (0, 4064)
    assert run_errors(-30e-12, noise=True) == (0, 4064)
    # a bit either way judges the neighbour bit, which PRBS7 matches about half the time
    for change in (-1, 1):
        assert 1500 < run_errors(0.0, change)[0] < 2600
    # a neighbour bit as large as the cursor closes the eye
    assert run_errors(42e-12)[0] > 500
    # past the cursor's zero crossing the slicer sees only the neighbour bit
    assert run_errors(90e-12)[0] > 1500
    assert run_errors(-90e-12)[0] > 1500


@pytest.mark.parametrize("bits, lag, settle, chunk", [(np.ones(2001, dtype=np.int8), 2, 100, 8),
                                                      (np.full(2000, 2, dtype=np.int8), 2, 100, 8),
                                                      (np.ones(2000, dtype=np.int8), 200, 100, 8),
                                                      (np.ones(2000, dtype=np.int8), 2, 3000, 8),
                                                      (np.ones(2000, dtype=np.int8), 2, 100, 7)])
def test_garbled_error_runs_fail(bits, lag, settle, chunk):
    with pytest.raises((drift.DriftError, model.ModelError)):
        drift.stream_errors(triangle_corner(), drift.mission_controls(TRAINED), lag, bits, False,
                            settle=settle, chunk=chunk)


def test_held_figures_of_a_late_clock(monkeypatch):
    # the triangle's walls lie about 0.46 UI either side, so the early one leaves the scan
    monkeypatch.setattr(model, "JITTER", 0.0)
    start, end = triangle_corner(), triangle_corner(15e-12)
    codes = model.from_lane(start, lane_codes(PEAK_CODE))
    bits = measure.prbs15(4096)
    aggressors = [np.roll(bits, 1365), np.roll(bits, 2730)]
    controls = drift.mission_controls(dict(TRAINED, phase=codes.phase + 32))
    error_bits = measure.prbs7(2032 + drift.SETTLE_BITS)
    own = drift.held(start, codes, controls, error_bits, bits, aggressors)
    late = drift.held(end, model.drifted(start, end, codes), controls, error_bits, bits, aggressors)
    move = 15e-12 / UI
    assert late.walls[0] == 0.5 and own.walls[0] + move > 0.5
    assert late.walls[1] == pytest.approx(own.walls[1] - move, abs=1.5 / 64)
    assert late.margin == pytest.approx(own.margin - move, abs=1.5 / 64)
    assert own.centre - late.centre == pytest.approx(own.eye / 2 - late.eye / 2, abs=1e-3)
    # the triangle's neighbour bit grows by what the cursor loses
    late_ui = (late.sample_time - PEAK) / UI
    assert late.eye == pytest.approx(0.2 * (1 - 2 * late_ui), abs=2e-3)
    assert own.eye == pytest.approx(0.2, abs=4e-3)
    assert (own.errors, late.errors, late.noisy_errors, late.bits) == (0, 0, 0, 2032)


def test_held_phase_takes_the_corner_own_taps():
    held = model.Codes(phase=45, h1=6, fast_gain=10, slow_gain=32, fast_pole=0, slow_pole=6, level=29,
                       sample_time=240e-12)
    own = model.Codes(phase=20, h1=9, fast_gain=9, slow_gain=38, fast_pole=1, slow_pole=7, level=46,
                      sample_time=270e-12)
    mixed = drift.with_taps(held, own)
    assert (mixed.phase, mixed.sample_time) == (45, 240e-12)
    assert (mixed.h1, mixed.fast_gain, mixed.slow_gain, mixed.fast_pole, mixed.slow_pole, mixed.level) == \
        (9, 9, 38, 1, 7, 46)


def test_tracked_codes_sample_where_the_loop_left_the_edge():
    start, end = triangle_corner(), triangle_corner(-20e-12)
    codes = model.from_lane(start, lane_codes(10))
    # cell 23 is 13 codes (19.5 ps) later, against an edge 20 ps early
    follow = drift.tracked(start, end, codes, 23)
    assert follow.phase == 23 and follow.sample_time == pytest.approx(codes.sample_time - 0.5e-12, abs=1e-16)
    assert drift.tracked(start, end, codes, 10).sample_time == pytest.approx(
        model.drifted(start, end, codes).sample_time, abs=1e-16)
    assert drift.decision_lag(end, follow) == drift.decision_lag(start, codes)
    for cell in (-1, model.CODES):
        with pytest.raises(drift.DriftError):
            drift.tracked(start, end, codes, cell)


def test_worst_pair_in_both_orders():
    def result(margin, centre=0.01):
        return {"drifted": drift.Held(0.0, 0, 0, 1, 0.1, margin, (margin, margin), centre)}

    assert drift.worst({"a": result(0.2), "b": result(0.05)}) == ("b", 0.05)
    assert drift.worst({"a": result(0.05), "b": result(0.2)}) == ("a", 0.05)
    assert drift.worst({"a": result(0.0, -1e-4), "b": result(0.0, -0.03)}) == ("b", 0.0)
    assert drift.worst({"a": result(0.0, -0.03), "b": result(0.0, -1e-4)}) == ("a", 0.0)
    with pytest.raises(drift.DriftError):
        drift.worst({})

    # the tracked figures rank on their own
    pairs = {"a": dict(result(0.05), tracked=result(0.2)["drifted"]),
             "b": dict(result(0.2), tracked=result(0.1)["drifted"])}
    assert drift.worst(pairs) == ("a", 0.05) and drift.worst(pairs, "tracked") == ("b", 0.1)


def test_the_tracking_plan_blends_to_the_second_corner_file():
    plan = drift.track_plan("/x/ss_cold.json")
    assert plan["mode"] == "blend" and plan["to_corner"] == "/x/ss_cold.json" and not plan["off"]
    assert plan["ramp_words"] >= training.TRACK_STEPS and plan["hold_words"] > 0


def test_pair_argument():
    assert drift.parse_pair("ss_hot:ss_cold") == ("ss_hot", "ss_cold")
    for text in ("ss_hot", "ss_hot:", "a:b:c"):
        with pytest.raises(Exception):
            drift.parse_pair(text)


# corner files

def test_every_corner_of_the_pairs_has_a_committed_file_from_its_generator():
    for name in {name for pair in drift.PAIRS for name in pair}:
        path = training.CORNER_FILES / f"{name}.json"
        data = json.loads(path.read_text())
        assert next(iter(data)) == "generated" and "vetra.corner_file" in data["generated"]
        assert f"corner {name}," in data["note"]
        assert len(corner_file.read(path).code_times) == training.CELLS


def test_a_missing_corner_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no corner file"):
        drift.corner_files(tmp_path, ["ss_hot"])
