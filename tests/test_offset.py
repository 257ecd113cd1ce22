import copy
import json
from pathlib import Path

import numpy as np
import pytest

from vetra import offset, slice_pins, stream

CASES = Path(__file__).parent / "cases"
RESULTS = CASES / "offset_results_two_seeds.json"


# offset from a pad ramp

def linear_path(gain=2.0, summer_offset=5e-3, slicer_threshold=12e-3, track_gain=0.8):
    pad = np.linspace(-0.1, 0.1, 21)
    summer = gain * pad + summer_offset
    track = track_gain * (summer - slicer_threshold)
    return pad, summer, track


def test_ramp_offset_known_answer():
    # the latch flips at a track output of -2 mV, so at a summer output of 12 - 2.5 = 9.5 mV
    pad, summer, track = linear_path()
    assert offset.ramp_offset(pad, summer, track, -2e-3) == pytest.approx(4.5e-3, abs=1e-9)


def test_ramp_offset_is_at_the_slicer_input_whatever_the_front_gain():
    for gain in (1.0, 2.0, 4.0):
        pad, summer, track = linear_path(gain=gain)
        assert offset.ramp_offset(pad, summer, track, 0.0) == pytest.approx(7e-3, abs=1e-9)


def test_ramp_offset_sign_follows_the_threshold():
    pad, summer, track = linear_path(summer_offset=0.0, slicer_threshold=-6e-3)
    assert offset.ramp_offset(pad, summer, track, 0.0) == pytest.approx(-6e-3, abs=1e-9)


def test_ramp_offset_needs_a_flip_inside_the_ramp():
    pad, summer, track = linear_path(slicer_threshold=0.5)
    with pytest.raises(offset.MeasureError, match="no crossing"):
        offset.ramp_offset(pad, summer, track, 0.0)


def test_ramp_offset_refuses_garbled_ramps():
    pad, summer, track = linear_path()
    with pytest.raises(offset.MeasureError, match="not a number"):
        offset.ramp_offset(pad, summer, np.where(pad > 0.05, np.nan, track), 0.0)
    with pytest.raises(offset.MeasureError, match="do not rise"):
        offset.ramp_offset(pad[::-1], summer, track, 0.0)
    with pytest.raises(offset.MeasureError, match="equal-length"):
        offset.ramp_offset(pad[:-1], summer, track, 0.0)


def test_path_offset_takes_the_wide_ramp_and_then_a_bound():
    wide_pad = np.linspace(-0.4, 0.4, 33)
    wide = {"pad": wide_pad, "summer": np.tanh(2.0 * wide_pad / 0.25) * 0.25 + 5e-3}
    for threshold in (0.15, 0.4, -0.4):
        pad, summer, track = linear_path(slicer_threshold=threshold)
        narrow = {"pad": pad, "summer": summer, "track": track}
        wide["track"] = 0.8 * (wide["summer"] - threshold)
        value, bound = offset.path_offset(narrow, lambda: wide, "summer", "track", 0.0)
        # past 0.3 V the wide ramp folds back, which must not give a second flip
        wide["summer"] = np.where(wide_pad > 0.3, wide["summer"][wide_pad <= 0.3][-1] - (wide_pad - 0.3), wide["summer"])
        wide["track"] = 0.8 * (wide["summer"] - threshold)
        value, bound = offset.path_offset(narrow, lambda: wide, "summer", "track", 0.0)
        if threshold == 0.15:
            assert (value, bound) == (pytest.approx(0.145, abs=1e-3), False)
        else:
            # past what the summer can reach: the reach is the bound, on the threshold's side
            reach = np.max(wide["summer"]) if threshold > 0 else np.min(wide["summer"])
            assert bound and value == pytest.approx(reach - 5e-3, abs=1e-6)
            assert abs(value) > 0.2 and np.sign(value) == np.sign(threshold)


def test_crossing_counts_each_crossing():
    x = np.linspace(0, 1, 11)
    with pytest.raises(offset.MeasureError, match="2 crossings"):
        offset.interpolate_crossing(x, np.cos(2 * np.pi * x))
    assert offset.interpolate_crossing(x, x - 0.35) == pytest.approx(0.35)
    assert offset.interpolate_crossing(x, np.cos(2 * np.pi * x), nearest=0.9) == pytest.approx(0.75, abs=0.02)


# DAC steps

def dac(lsb, codes, bumps=None):
    values = lsb * np.asarray(codes, dtype=float)
    for code, extra in (bumps or {}).items():
        values[list(codes).index(code):] += extra * lsb
    return values


def test_dac_steps_known_answer():
    codes = list(range(-16, 17))
    # at code 0 the DAC jumps 3 LSB more, at code 5 it steps 2 LSB back
    values = dac(2.5e-3, codes, {0: 3.0, 5: -2.0})
    out = offset.dac_steps(codes, values)
    mean = 2.5e-3 * (32 + 1) / 32
    assert out["lsb"] == pytest.approx(mean)
    assert out["worst_step_lsb"] == pytest.approx(4 * 2.5e-3 / mean)
    assert out["worst_code"] == 0
    assert out["nonmonotonic"] == 1


def test_dac_steps_falling_dac_is_judged_by_its_own_direction():
    codes = list(range(-16, 17))
    rising = offset.dac_steps(codes, dac(2.5e-3, codes, {0: 3.0, 5: -2.0}))
    falling = offset.dac_steps(codes, -dac(2.5e-3, codes, {0: 3.0, 5: -2.0}))
    assert falling["lsb"] == pytest.approx(-rising["lsb"])
    for key in ("worst_step_lsb", "nonmonotonic", "worst_code"):
        assert falling[key] == rising[key]


def test_dac_steps_refuses_garbled_tables():
    codes = list(range(8))
    with pytest.raises(offset.MeasureError, match="not a number"):
        offset.dac_steps(codes, [0, 1, 2, np.nan, 4, 5, 6, 7])
    with pytest.raises(offset.MeasureError, match="one at a time"):
        offset.dac_steps([0, 1, 3, 4], [0, 1, 2, 3])
    with pytest.raises(offset.MeasureError, match="does not move"):
        offset.dac_steps(codes, [0, 1, 2, 3, 2, 1, 0, 0])
    with pytest.raises(offset.MeasureError, match="one value each"):
        offset.dac_steps(codes, [0, 1])


def test_quarter_dac_sums_the_steps_of_each_quarter():
    nulls = {-32: -80.0, -31: -77.0, -30: -75.0, -28: -70.0, -24: -60.0,
             -16: -40.0, -15: -37.0, -14: -35.0, -12: -30.0, -8: -20.0,
             0: 0.0, 1: 2.0, 2: 4.5, 4: 9.0, 8: 18.0,
             16: 41.0, 17: 43.5, 18: 46.0, 20: 51.0, 24: 61.0}
    values = offset.quarter_dac(nulls, "trim", [-32, -25, -9, -1, 0, 15, 16, 31])
    # -25 is -32 + 7 and -9 is -16 + 7 (bits 0-2 of their quarters), 15 is 0 + 15, 31 is 16 + 15
    assert values == pytest.approx([-80.0, -80.0 + 3.0 + 5.0 + 10.0, -40.0 + 3.0 + 5.0 + 10.0,
                                    -40.0 + 3.0 + 5.0 + 10.0 + 20.0, 0.0, 2.0 + 4.5 + 9.0 + 18.0,
                                    41.0, 41.0 + 2.5 + 5.0 + 10.0 + 20.0])
    assert offset.quarter_codes("trim", 31) == sorted(nulls)
    assert len(offset.quarter_codes("level", 63)) == 24
    missing = {code: value for code, value in nulls.items() if code != 17}
    with pytest.raises(offset.MeasureError, match="needs code 17"):
        offset.quarter_dac(missing, "trim", [17])
    with pytest.raises(offset.MeasureError, match="beyond its quarter"):
        offset.quarter_dac(nulls, "trim", [32])


def test_sign_magnitude_dac_takes_each_side_its_own_units():
    nulls = {0: 0.0, 1: 1.0, 2: 2.0, 4: 4.0, 8: 8.0, 16: 16.0,
             -1: -1.2, -2: -2.4, -3: -3.6, -5: -6.0, -9: -10.8, -17: -20.4}
    values = offset.sign_magnitude_dac(nulls, [-32, -17, -1, 0, 31])
    # a code -m sinks m - 1 of the negative side's units and the extra one: 1.2 each here
    assert values == pytest.approx([-38.4, -20.4, -1.2, 0.0, 31.0])


def test_nulls_are_placed_again_until_the_stage_is_linear():
    truth = {"a": {c: 2.5e-3 * c * (1.3 if c < 0 else 1.0) + 30e-3 for c in range(-32, 32)},
             "b": {c: -1.0e-3 * c + 25e-3 for c in range(-32, 32)}}
    calls = []

    # each stage reads its null right near where it sits; further away the reading bends
    def evaluate(assignment):
        calls.append(assignment)
        out = {}
        for name, (code, placed) in assignment.items():
            miss = truth[name][code] - placed
            out[name] = placed + miss - 400.0 * miss ** 3
        return out

    nulls = offset.measure_nulls({"a": [0, 1, 8, -32], "b": [0, 1, 16, 31]}, evaluate)
    for name, codes in (("a", [0, 1, 8, -32]), ("b", [0, 1, 16, 31])):
        for code in codes:
            assert nulls[name][code] == pytest.approx(truth[name][code], abs=0.1e-3)
    assert len(calls) <= 4 * (1 + offset.PLACE_TRIES)
    calls.clear()
    together = offset.measure_nulls({"a": [0, 1, 8], "b": [0, 1, 8]}, evaluate, together=True)
    assert all(len({code for code, _ in call.values()}) == 1 for call in calls)
    assert together["b"][8] == pytest.approx(truth["b"][8], abs=0.1e-3)


# worst of unequal values, either order

@pytest.mark.parametrize("entries", [
    [{"where": "a", "value": -7e-3}, {"where": "b", "value": 6e-3}],
    [{"where": "b", "value": 6e-3}, {"where": "a", "value": -7e-3}],
])
def test_worst_picks_the_largest_magnitude_in_either_order(entries):
    assert offset.worst(entries, "value")["where"] == "a"


def test_worst_refuses_a_missing_value():
    with pytest.raises(offset.MeasureError, match="no value for b"):
        offset.worst([{"where": "a", "value": 1.0}, {"where": "b"}], "value")
    with pytest.raises(offset.MeasureError, match="no entries"):
        offset.worst([], "value")


# the clocked search

def run_search(flip, memory=0.0, start=0.0):
    search = offset.Search(start)
    for _ in range(offset.SEARCH_TESTS):
        if search.result is not None:
            return search
        value = search.next()
        search.add(value, int(value > flip + memory))
    return search


@pytest.mark.parametrize("flip", [3.3e-3, -27.1e-3, 0.41e-3])
def test_search_finds_the_flip_within_its_width(flip):
    search = run_search(flip)
    assert search.result is not None
    assert abs(search.result["input"] - flip) <= offset.SEARCH_WIDTH / 2


def test_search_takes_a_bracket_of_exactly_its_width():
    search = offset.Search(0.0)
    search.add(48.12e-3, 0)
    search.add(49.12e-3, 1)
    assert search.result["input"] == pytest.approx(48.62e-3)


def test_search_starts_near_the_other_held_bits_bracket():
    first = run_search(10e-3)
    second = offset.Search(0.0)
    assert second.next(first) == pytest.approx(first.result["input"], abs=offset.SEARCH_WIDTH)


def test_search_refuses_a_decision_that_falls_with_its_input():
    search = offset.Search(0.0)
    search.add(0.0, 1)
    search.add(5e-3, 0)
    with pytest.raises(offset.MeasureError, match="does not rise"):
        search.result


def test_search_settles_a_decision_read_early():
    search = offset.Search(0.0)
    index = search.add(0.0, 1)
    search.add(-0.5e-3, 0)
    assert search.result is not None
    search.settle(index, 0)
    assert search.result is None
    with pytest.raises(offset.MeasureError):
        search.add(float("nan"), 1)


# the mismatch draw

def test_draw_is_fixed_and_per_instance():
    cells = offset.cells_of((CASES / "offset_cells.sp").read_text())
    first, again = offset.draw(3, cells), offset.draw(3, cells)
    for instance, _ in offset.INSTANCES:
        assert np.array_equal(first[instance], again[instance])
    assert not np.array_equal(first["xsle"], first["xslx"])
    assert not np.array_equal(first["xsle"], offset.draw(4, cells)["xsle"])
    # seed k is numpy's default_rng(k), drawn in instance order and each cell's device order
    expected = np.random.default_rng(3).normal(0.0, offset.SIGMA, 2 + 2 + 3)
    assert np.concatenate([first["xbias"], first["xs2d"], first["xsume"]]) == pytest.approx(expected)


def test_cells_are_read_with_their_transistors():
    cells = offset.cells_of((CASES / "offset_cells.sp").read_text())
    assert [len(cells[name].devices) for name in ("bias", "rx_s2d", "rx_summer", "cml_latch")] == [2, 2, 3, 2]
    assert cells["rx_summer"].body[cells["rx_summer"].devices[2]].endswith("nfin=16")
    with pytest.raises(offset.MeasureError, match="no .ends"):
        offset.cells_of(".subckt a x y\nN1 x y 0 0 nmos_lvt\n")
    with pytest.raises(offset.MeasureError, match="subcircuit instance"):
        offset.cells_of(".subckt a x y\nX1 x y b\n.ends a\n")
    with pytest.raises(offset.MeasureError, match="no cell"):
        offset.draw(1, {name: cell for name, cell in cells.items() if name != "bias"})


def test_deck_gives_every_instance_its_own_draws():
    cells = offset.cells_of((CASES / "offset_cells.sp").read_text())
    draws = offset.draw(1, cells)
    template = "\n".join(["title", ".include header.spice", ".include cells.spice",
                          "xsle a b c d e f ib en vdd 0 rx_slicer",
                          "xslx a b c d g h ib en vdd 0 rx_slicer",
                          "*@ xsume.N3 t ib 0 0", ".end"])
    lines = offset.deck(template, "* header", cells, draws, "offset test")
    text = "\n".join(lines)
    assert "xsle a b c d e f ib en vdd 0 rx_slicer_xsle" in text
    assert ".subckt rx_slicer_xslx inp inn clk clkb outp outn ib en vdd vss" in text
    body = text[text.index(".subckt rx_slicer_xsle"):text.index(".ends rx_slicer_xsle")]
    values = [float(line.split("delvtrand=")[1]) for line in body.splitlines() if "delvtrand" in line]
    assert values == pytest.approx(list(draws["xsle"]), rel=1e-6)
    placed = next(line for line in lines if line.startswith("N3_xsume"))
    assert placed.split()[1:5] == ["t", "ib", "0", "0"] and "nfin=16" in placed
    assert float(placed.split("delvtrand=")[1]) == pytest.approx(draws["xsume"][2], rel=1e-6)
    with pytest.raises(offset.MeasureError, match="already sets delvtrand"):
        offset.device_line("N1 a b c d nmos_lvt delvtrand=0.01", 0.0)
    with pytest.raises(offset.MeasureError, match="cannot place"):
        offset.deck(template.replace("xsume.N3", "xsume.N9"), "* header", cells, draws, "offset test")


# decisions for the logic

def controls(**changes):
    base = dict(phase=64, h1=0, g1=0, g2=0, fast_pole=0, slow_pole=6, level=0, s2d_trim=0,
                summer_offset_even=0, summer_offset_odd=0, slicer_trim_even=0, slicer_trim_error=0,
                slicer_trim_odd=0, en=1, summer_en=1, s2d_en=1, s2d_cal=0, clk_en=1)
    base.update(changes)
    return stream.Controls(**base)


def test_calibration_mode_from_the_logics_controls():
    assert offset.calibration_mode(controls(summer_en=0)) == "slicer"
    assert offset.calibration_mode(controls(s2d_en=0)) == "summer"
    assert offset.calibration_mode(controls(s2d_cal=1)) == "s2d"
    assert offset.calibration_mode(controls()) is None
    assert offset.calibration_mode(controls(summer_en=0, clk_en=0)) is None
    assert offset.calibration_mode(controls(h1=6, g1=6, g2=28)) is None
    with pytest.raises(offset.MeasureError, match="taps at 0"):
        offset.calibration_mode(controls(summer_en=0, g2=28))


def test_calibration_mode_sees_only_what_the_slice_wires(monkeypatch):
    # a slice whose summers and S2D share the one enable can't be put in a calibration step
    shared = dict(slice_pins.wiring(), summer_en="en", s2d_en="en")
    monkeypatch.setattr(slice_pins, "wiring", lambda: shared)
    assert offset.calibration_mode(controls(summer_en=0)) is None
    assert offset.calibration_mode(controls(s2d_en=0)) is None
    assert offset.calibration_mode(controls(s2d_cal=1)) == "s2d"


class StubBench:
    pad_high, pad_low = 0.7, 0.564

    def __init__(self, tracks):
        self.tracks = tracks
        self.calls = []

    def slicer_cal(self, trims):
        self.calls.append(("slicer", trims))
        return self.tracks

    def s2d_cal(self, trims, eo, oo, st, pad):
        self.calls.append(("s2d", st, pad))
        return self.tracks


def test_decisions_follow_the_held_bit():
    # the even slicer sits between its flips: after a 0 it decides 1, after a 1 it decides 0
    latch = {"even": {"track_0": -1e-3, "track_1": 1e-3}, "error": {"track_0": 5e-3, "track_1": 5e-3},
             "odd": {"track_0": -4e-3, "track_1": -4e-3}}
    bench = StubBench({"even": 0.0, "error": 4e-3, "odd": -3e-3})
    lane = offset.TransistorLane(bench, latch)
    data, errors = lane.step(np.zeros(8, dtype=np.uint8), controls(summer_en=0, slicer_trim_odd=3))
    assert data.tolist() == [1, 1, 0, 1, 1, 1, 0, 1]
    assert errors.tolist() == [0, 0, 0, 0]
    assert bench.calls == [("slicer", (0, 0, 3))]
    data, _ = lane.step(np.zeros(8, dtype=np.uint8), controls())
    assert data.tolist() == [0] * 8 and lane.cycles[None] == 1


class LevelBench(StubBench):
    """Tracks that follow the pad: +1 mV at the high level, -1 mV at the low one."""

    def s2d_cal(self, trims, eo, oo, st, pad):
        self.calls.append(("s2d", st, pad))
        sign = 1 if pad == self.pad_high else -1
        return {path: sign * 1e-3 for path in offset.PATHS}


def test_s2d_calibration_decides_each_bit_at_its_own_pad_level():
    latch = {path: {"track_0": 0.0, "track_1": 0.0} for path in offset.PATHS}
    bench = LevelBench({})
    lane = offset.TransistorLane(bench, latch)
    data, errors = lane.step(np.zeros(8, dtype=np.uint8), controls(s2d_cal=1, s2d_trim=-5))
    assert bench.calls == [("s2d", -5, bench.pad_low)]
    assert data.tolist() == [0] * 8 and errors.tolist() == [0] * 4 and lane.cycles["s2d_mixed"] == 0
    # a byte while the transmitter turns static: each bit at its level, and the byte counted
    bits = np.array([1, 1, 0, 1, 0, 0, 0, 0], dtype=np.uint8)
    data, errors = lane.step(bits, controls(s2d_cal=1, s2d_trim=-5))
    assert data.tolist() == bits.tolist() and errors.tolist() == [1, 0, 0, 0]
    assert sorted(call[2] for call in bench.calls[1:]) == [bench.pad_low, bench.pad_high]
    assert lane.cycles["s2d_mixed"] == 1


def test_code_bits_are_twos_complement():
    assert offset.code_bits(-1, 6) == [1] * 6
    assert offset.code_bits(-16, 6) == [0, 0, 0, 0, 1, 1]
    assert offset.bit_sources("xl", -64, 0.7)["vxl6"] == pytest.approx(0.7)
    with pytest.raises(offset.MeasureError):
        offset.code_bits(32, 6)
    with pytest.raises(offset.MeasureError):
        offset.code_bits(True, 6)


# results and figures

def test_figures_known_answer():
    results = offset.read_results(RESULTS, (1, 2))
    out, notes = offset.figures(results)
    assert out["trimmed_mv"] == pytest.approx(9.1)
    assert out["untrimmed_mv"] == pytest.approx(74.0)
    assert (out["trimmed_even_mv"], out["trimmed_error_mv"], out["trimmed_odd_mv"]) == pytest.approx((6.5, 7.2, 9.1))
    assert (out["seeds"], out["cal_timeouts"], out["calibrated"]) == (2, 1, 1)
    assert (out["trimmed_beyond_ramp"], out["untrimmed_beyond_ramp"]) == (0, 1)
    assert out["summer_offset_mv"] == pytest.approx(41.0)
    assert out["summer_reach_mv"] == pytest.approx(21.0)
    assert out["slicer_offset_mv"] == pytest.approx(16.0)
    assert out["slicer_reach_mv"] == pytest.approx(17.0)
    assert out["s2d_offset_mv"] == pytest.approx(32.0)
    assert out["slicer_trim_worst_step_lsb"] == pytest.approx(6.0)
    assert out["slicer_trim_nonmonotonic"] == 5
    assert out["level_worst_step_lsb"] == pytest.approx(9.0)
    assert out["summer_dac_nonmonotonic"] == 3
    assert out["s2d_trim_nonmonotonic"] == 3
    assert out["dac_sum_error_lsb"] == pytest.approx(1.5)
    assert out["seed_cpu_s"] == pytest.approx(61.5)
    assert any("seed 2 odd" in note and "at least" in note for note in notes)


def test_figures_pick_the_worst_in_either_seed_order():
    results = json.loads(RESULTS.read_text())
    swapped = {"seeds": results["seeds"][::-1]}
    assert offset.figures(swapped)[0]["trimmed_mv"] == pytest.approx(9.1)
    assert offset.figures(swapped)[0]["untrimmed_mv"] == pytest.approx(74.0)


@pytest.mark.parametrize("damage", [
    lambda r: r["seeds"][0]["trimmed"].pop("error"),
    lambda r: r["seeds"][1]["trimmed"].update(odd=float("nan")),
    lambda r: r["seeds"][0]["dacs"].pop("level"),
    lambda r: r["seeds"][1]["stages"]["summer_odd"].update(reach="wide"),
    lambda r: r["seeds"][0]["flags"].pop("cal_timeout"),
    lambda r: r["seeds"][1]["beyond"].update(trimmed=["middle"]),
    lambda r: r["seeds"].pop(),
    lambda r: r.update(error="ngspice stopped"),
])
def test_results_with_anything_missing_fail(tmp_path, damage):
    results = json.loads(RESULTS.read_text())
    damage(results)
    path = tmp_path / "offset.json"
    path.write_text(json.dumps(results))
    with pytest.raises(offset.MeasureError):
        offset.read_results(path, (1, 2))


def test_garbled_or_absent_results_fail(tmp_path):
    with pytest.raises(offset.MeasureError, match="not JSON"):
        offset.read_results(CASES / "offset_results_garbled.json", (1, 2))
    with pytest.raises(offset.MeasureError, match="no results file"):
        offset.read_results(tmp_path / "none.json", (1, 2))
    results = copy.deepcopy(json.loads(RESULTS.read_text()))
    path = tmp_path / "offset.json"
    path.write_text(json.dumps(results))
    with pytest.raises(offset.MeasureError, match="not \\[1, 2, 3\\]"):
        offset.read_results(path, (1, 2, 3))
