"""The training runner's own parts: results reader, phase mapping, wake count, words and the trace plot."""

import json
from pathlib import Path

import numpy as np
import pytest

from vetra import corner_file, measure, model, training

UI = model.UI


def codes(**changes):
    values = {"phase": 64, "h1": 8, "g1": 10, "g2": 26, "fast_pole": 0, "slow_pole": 8, "level": -16,
              "s2d_trim": -3, "summer_offset_even": 1, "summer_offset_odd": -2, "slicer_trim_even": 4,
              "slicer_trim_error": -5, "slicer_trim_odd": 6}
    values.update(changes)
    return values


def trace(words=5):
    columns = {name: [0] * words for name in training.TRACE_NAMES}
    columns["word_clock"] = list(range(1, words + 1))
    columns["step"] = [0, 1, 4, 6, 10][:words]
    columns["phase"] = [64, 64, 63, 62, 63][:words]
    columns["level"] = [16, 16, -16, 17, -17][:words]
    return columns


def results(**changes):
    values = {"case": "training", "word_clocks": 1200, "training_words": 1000, "bench_timeout": False,
              "codes": codes(), "flags": {name: 0 for name in training.FLAG_NAMES}, "trace": trace(),
              "steps": [[1, 0], [2, 1], [3, 4], [4, 6], [5, 10]], "slip": 7, "level_register": 16}
    values.update(changes)
    return values


def write(path, data):
    path.write_text(json.dumps(data))
    return path


# results reader

def test_results_reader_takes_a_whole_file(tmp_path):
    read = training.read_results(write(tmp_path / "r.json", results()), "training")
    assert read["codes"]["g2"] == 26


def test_results_reader_raises_on_a_missing_file(tmp_path):
    with pytest.raises(training.TrainingError, match="no results file"):
        training.read_results(tmp_path / "none.json", "training")


@pytest.mark.parametrize("key", ["codes", "flags", "trace", "word_clocks", "slip", "level_register"])
def test_results_reader_raises_on_a_missing_key(tmp_path, key):
    data = results()
    del data[key]
    with pytest.raises(training.TrainingError, match=f"lacks {key}"):
        training.read_results(write(tmp_path / "r.json", data), "training")


@pytest.mark.parametrize("change", [
    {"codes": codes(h1="8")},
    {"codes": codes(g2=64)},
    {"codes": codes(phase=None)},
    {"flags": dict(results()["flags"], lms_timeout=2)},
    {"trace": dict(trace(), g1=[0, 1])},
    {"trace": dict(trace(), h1=[0, 1, "x", 3, 4])},
    {"word_clocks": -1},
    {"bench_timeout": "no"},
    {"slip": 16},
])
def test_results_reader_raises_on_a_garbled_value(tmp_path, change):
    with pytest.raises(training.TrainingError):
        training.read_results(write(tmp_path / "r.json", results(**change)), "training")


def drift_record(**changes):
    words = 6
    values = {"mode": "offset", "off": False, "ramp_words": 4, "hold_words": 2, "cell": 45,
              "drift_s": -30e-12, "codes_before": codes(phase=77, level=30),
              "codes_after": codes(phase=91, level=31), "phases": [77, 80, 84, 88, 91, 91],
              "levels": [30] * words, "wrong_decisions": 0, "first_wrong_word": None,
              "words_compared": words, "words_matched": words, "track_before": 0x8000 | 30 << 8,
              "track_after": 0x8000 | 31 << 8 | 14, "registers_after": {"LEVEL": 30}, "word_clocks": words,
              "cpu_s": 1.5}
    values.update(changes)
    return values


def test_results_reader_takes_a_drift_run_and_refuses_a_garbled_one(tmp_path):
    path = write(tmp_path / "r.json", results(track=drift_record()))
    assert training.read_results(path, "training")["track"]["cell"] == 45
    for change in ({"phases": [77] * 5}, {"words_matched": 7}, {"drift_s": float("nan")},
                   {"track_after": 0x10000}, {"codes_after": codes(h1=64)}, {"first_wrong_word": -1}):
        write(path, results(track=drift_record(**change)))
        with pytest.raises(training.TrainingError):
            training.read_results(path, "training")
    record = drift_record()
    del record["cpu_s"]
    write(path, results(track=record))
    with pytest.raises(training.TrainingError, match="cpu_s"):
        training.read_results(path, "training")


def test_results_reader_raises_on_text_that_is_not_json_and_on_a_stopped_case(tmp_path):
    path = tmp_path / "r.json"
    path.write_text('{"codes": ')
    with pytest.raises(training.TrainingError, match="not JSON"):
        training.read_results(path, "training")
    with pytest.raises(training.TrainingError, match="stopped: BenchError"):
        training.read_results(write(path, results(error="BenchError: no clock")), "training")


# phase code and lane codes

@pytest.mark.parametrize("phase, cell", [(64, 32), (32, 0), (33, 1), (95, 63), (31, 0), (0, 0),
                                         (96, 63), (127, 63)])
def test_phase_code_maps_to_the_cell_with_its_clamp(phase, cell):
    assert training.cell_code(phase) == cell


def test_phase_mapping_follows_the_cell_size_and_refuses_codes_outside_seven_bits():
    assert training.cell_code(70, cells=128) == 70
    assert training.cell_code(40, cells=32) == 0
    assert training.cell_code(65, cells=32) == 17
    for phase in (-1, 128):
        with pytest.raises(training.TrainingError):
            training.cell_code(phase)


@pytest.mark.parametrize("phase, inside", [(35, False), (36, True), (91, True), (92, False)])
def test_trained_phase_keeps_four_codes_from_the_cell_ends(phase, inside):
    assert training.phase_inside(phase) is inside


def test_lane_codes_take_the_level_magnitude_and_both_summers():
    lane = training.lane_codes(codes(phase=70), level_magnitude=16)
    assert lane["ph"] == 38
    assert (lane["eh"], lane["oh"], lane["ea"], lane["oa"], lane["eb"], lane["ob"]) == (8, 8, 10, 10, 26, 26)
    assert (lane["fc"], lane["sc"], lane["xl"], lane["st"]) == (0, 8, 16, 3 - 6)
    assert (lane["eo"], lane["oo"], lane["et"], lane["xt"], lane["ot"]) == (1, -2, 4, -5, 6)


# wake count

def test_wake_count_ends_with_the_last_word_in_error():
    assert training.wake_count([1, 1, 0, 0, 1] + [0] * 256) == 5
    assert training.wake_count([0] * 10 + [1] + [0] * 300) == 11
    assert training.wake_count([0] * 300) == 0


def test_wake_count_needs_its_clean_words_and_flags_of_0_or_1():
    with pytest.raises(training.TrainingError, match="clean"):
        training.wake_count([1] * 20 + [0] * 255)
    with pytest.raises(training.TrainingError):
        training.wake_count([0, 2] + [0] * 300)


def test_worst_wake_picks_the_longest_in_either_order():
    cycles = [{"level": level, "decision": d, "wake_words": 10} for level, d, _, _ in training.held_states()]
    for position in (0, len(cycles) - 1):
        data = [dict(c) for c in cycles]
        data[position]["wake_words"] = 23
        data[len(cycles) - 1 - position]["wake_words"] = 17
        count, cycle = training.worst_wake({"wake": {"cycles": data}})
        assert count == 23 and cycle is data[position]
    with pytest.raises(training.TrainingError):
        training.worst_wake({"wake": {"cycles": cycles[:3]}})


# words and alignment

def test_boundary_phase_finds_the_word_start_and_refuses_other_streams():
    word = [(training.BOUNDARY >> i) & 1 for i in range(16)]
    for phase in (0, 5, 15):
        bits = np.array([1, 0, 1] * 5)[:phase].tolist() + word * 6
        assert training.boundary_phase(bits) == (phase, 6)
    assert training.boundary_phase(measure.prbs7(400)) == (None, 0)


def test_words_are_taken_lsb_first_from_their_phase():
    bits = [0, 0, 0] + [1] + [0] * 15 + [1, 1] + [0] * 14
    assert training.words_at(bits, 3).tolist() == [1, 3]


def test_word_lag_finds_the_one_matching_tx_word():
    words = training.words_at(measure.prbs7(16 * 200), 0).tolist()
    assert training.word_lag(words[97], words, 100) == 3
    assert training.word_lag(words[101], words, 100) == -1
    assert training.word_lag(0x1234, words, 100) is None
    assert training.word_lag(5, [5] * 200, 100) is None
    assert training.tx_word_index(100, 3) == 97


def test_step_span_reads_the_record_of_step_changes():
    steps = [(1, 0), (65, 1), (200, 5), (230, 6), (900, 5)]
    assert training.step_span(steps, 5) == (200, 229)
    assert training.step_span(steps, 5, after=300) == (900, None)
    assert training.step_span(steps, 9) is None


def test_trim_after_step_takes_the_last_word_of_the_step():
    record = {"step": [2, 3, 3, 6, 6], "s2d_trim": [0, 1, 2, -5, -7]}
    assert training.trim_after_step(record, 3, "s2d_trim") == 2
    with pytest.raises(training.TrainingError):
        training.trim_after_step(record, 9, "s2d_trim")


def test_register_writes_never_set_train_and_expect_the_masked_value():
    level = None
    for name, address, writes in training.register_writes():
        assert training.REGISTERS[name] == address
        for written, expected in writes:
            if name == "CTRL":
                assert not written & training.CTRL_TRAIN
            if name == "ERRORS":
                assert expected == 0
            elif name == "TRACK":
                # no reference taken: no moves, and the level field shows the last LEVEL written
                assert expected == level << training.TRACK_LEVEL_SHIFT and not expected & training.TRACK_MOVES
            else:
                assert expected == written & training.MASKS[name]
            if name == "LEVEL":
                level = expected
    assert level == 0x2A


# tracking cases

def stepped_corner(step=2.5e-12):
    corner = small_corner()
    corner.code_times = 30e-12 + step * np.arange(model.CODES)
    return corner


@pytest.mark.parametrize("phase, drift, expected", [(77, -30e-12, 89), (77, 30e-12, 65), (77, 1e-12, 77),
                                                     (90, -30e-12, 95), (40, 30e-12, 32)])
def test_tracked_phase_brings_the_edge_back_within_the_cell(phase, drift, expected):
    assert training.tracked_phase(stepped_corner(), phase, drift) == expected


def test_tracking_verdict_passes_a_clean_move_and_names_each_miss():
    start = stepped_corner()
    trained = training.Training(codes={}, phase=77, flags={}, trained=True, words=1, trace={}, steps=[],
                                results={"level_register": 30})
    record = drift_record(codes_after=codes(phase=89, level=31))
    passed, figure = training.tracking_verdict(start, start, trained, record)
    assert passed and "phase 77 to 89" in figure and "expected phase 89" in figure

    for change, words in (({"wrong_decisions": 3}, "wrong decisions"),
                          ({"words_matched": 5}, "words unlike"),
                          ({"codes_after": codes(phase=86, level=31)}, "phase not within 2 of 89"),
                          ({"codes_after": codes(phase=89, h1=9)}, "LMS codes moved (h1)"),
                          ({"registers_after": {"LEVEL": 31}}, "LEVEL register moved"),
                          ({"track_after": 31 << 8 | 14}, "no reference"),
                          ({"track_after": 0x8000 | 3}, "fewer moves")):
        record = drift_record(codes_after=codes(phase=89, level=31))
        record.update(change)
        passed, figure = training.tracking_verdict(start, start, trained, record)
        assert not passed and words in figure


def test_tracking_off_verdict_expects_errors_and_a_held_phase():
    start = stepped_corner()
    held = drift_record(off=True, codes_after=codes(phase=77, level=30), track_after=0x8000 | 30 << 8,
                        wrong_decisions=40, first_wrong_word=5, words_matched=5)
    passed, figure = training.tracking_off_verdict(start, start, held)
    assert passed and "tracking off" in figure and "first in word 5" in figure
    for change, words in (({"wrong_decisions": 0, "first_wrong_word": None, "words_matched": 6}, "no errors"),
                          ({"codes_after": codes(phase=78, level=30)}, "phase moved"),
                          ({"track_after": 0x8000 | 1}, "moves counted")):
        record = dict(held, **change)
        passed, figure = training.tracking_off_verdict(start, start, record)
        assert not passed and words in figure


def test_tracking_case_reads_the_drift_of_its_training_run(tmp_path, monkeypatch):
    bench = training.LogicBench(tmp_path)
    monkeypatch.setattr(bench, "corner", lambda name: (None, stepped_corner(), None))
    passed, figure, words = bench.tracking("ss_hot", "ss_cold")
    assert not passed and "no trained ss_hot run" in figure and words == 0
    bench.trainings["ss_hot"] = training.Training(
        codes={}, phase=77, flags={}, trained=True, words=1, trace={}, steps=[],
        results={"level_register": 30, "track": drift_record(codes_after=codes(phase=89, level=31))})
    passed, figure, words = bench.tracking("ss_hot", "ss_cold")
    assert passed and words == 6 and "includes the move's 1.5 CPU s" in figure
    names = [name for name, _ in bench.cases()]
    assert names[3:6] == ["tracking_ss_hot_to_ss_cold", "tracking_ss_cold_to_ss_hot",
                          "tracking_off_ss_cold_to_ss_hot"]


def test_codes_moved_allows_the_tracked_codes_their_tolerance_only():
    before = codes(phase=77, level=30)
    assert training.codes_moved(before, codes(phase=79, level=28)) == []
    assert training.codes_moved(before, codes(phase=80, level=30)) == ["phase"]
    assert training.codes_moved(before, codes(phase=77, level=30, g2=27)) == ["g2"]
    assert training.codes_moved(before, codes(phase=77, level=33, slicer_trim_odd=5)) == ["slicer_trim_odd", "level"]


# presets from the package

def test_package_presets_and_reset_values(tmp_path):
    package = tmp_path / "vetra_pkg.sv"
    package.write_text("package vetra_pkg;\n"
                       "  localparam logic [5:0] PRESET_H1 = 6'd9;\n"
                       "  localparam logic [5:0] PRESET_G1 = 6'd11;\n"
                       "  localparam logic [5:0] PRESET_G2 = 6'h1B;\n"
                       "  localparam logic [3:0] PRESET_FAST_POLE = 4'd2;\n"
                       "  localparam logic [3:0] PRESET_SLOW_POLE = 4'd9;\n"
                       "  localparam int PRESET_LEVEL = 17;\n"
                       "  localparam logic [7:0] PRESET_WAKE_WAIT = 8'd32;\n"
                       "endpackage\n")
    presets = training.package_presets(package)
    assert presets == {"H1": 9, "G1": 11, "G2": 27, "FAST_POLE": 2, "SLOW_POLE": 9, "LEVEL": 17,
                       "WAKE_WAIT": 32}
    values = training.reset_values(presets)
    assert values["POLES"] == 0x92 and values["CTRL"] == 1 and values["PHASE_RANGE"] == 0x7F00
    assert values["WAKE_WAIT"] == 32 and values["PHASE"] == 64
    assert values["TRACK"] == 17 << 8
    package.write_text(package.read_text().replace("PRESET_G2", "PRESET_GAIN2"))
    with pytest.raises(training.TrainingError, match="G2"):
        training.package_presets(package)
    with pytest.raises(training.TrainingError):
        training.package_presets(tmp_path / "none.sv")


# the tail beyond reach

PEAK = 200e-12

def small_corner(tail=0.01):
    grid = np.arange(-2 * UI, model.SPAN * UI, 0.5e-12)
    peak, width = PEAK, 20e-12
    pulse = 0.2 * np.exp(-((grid - peak) / width) ** 2) + 0.04 * np.exp(-((grid - peak - UI) / width) ** 2)
    later = grid >= peak + 1.5 * UI
    pulse[later] += 2 * tail * np.exp(-(grid[later] - peak - 2 * UI) / 150e-12)
    taps = [model.RcTap(codes=np.array([0.0, 15.0]), taus=np.array([t, 3 * t]),
                        volts_per_code=np.full(2, 1e-3), delays=np.zeros(2), lags=np.zeros(2))
            for t in (40e-12, 200e-12)]
    amplitudes = np.array([0.25, 1, 4, 16, 64]) * 1e-3
    return model.Corner(pulse_t=grid, pulse_v=pulse, crosstalk=(0 * pulse, 0 * pulse), pad_gain=1.2,
                        code_times=30e-12 + 1.5e-12 * np.arange(model.CODES), h1_per_code=1e-3,
                        h1_t=np.array([0.0, 10e-12, 100e-12]), h1_step=np.array([0.0, 1.0, 1.0]),
                        fast=taps[0], slow=taps[1],
                        slicer=model.Slicer(amplitudes, 20e-12 + 2e-12 * np.log(64e-3 / amplitudes)))


def test_slow_gain_needed_grows_in_proportion_to_the_stretched_tail():
    corner = small_corner()
    needed = [training.slow_gain_needed(corner, 0, 8, factor, PEAK) for factor in (1.0, 2.0, 3.0)]
    assert needed[1] > needed[0] > 0
    assert needed[2] - needed[1] == pytest.approx(needed[1] - needed[0], rel=1e-6)


def test_tail_factor_is_the_first_listed_that_needs_more_than_the_reach():
    corner = small_corner()
    factor, needed = training.tail_factor(corner, 0, 8, PEAK)
    assert needed >= training.TAIL_REACH * (model.CODES - 1)
    earlier = [f for f in training.TAIL_FACTORS if f < factor]
    assert all(training.slow_gain_needed(corner, 0, 8, f, PEAK) < training.TAIL_REACH * (model.CODES - 1)
               for f in earlier)
    with pytest.raises(training.TrainingError):
        training.tail_factor(small_corner(tail=1e-6), 0, 8, PEAK)


# trace figure

def test_trace_plot_draws_a_small_png(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    write(run / "training.json", results())
    out = training.plot_trace(run, tmp_path / "trace.png")
    data = out.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and 2000 < len(data) < 200_000


def test_trace_plot_refuses_a_garbled_trace(tmp_path):
    path = write(tmp_path / "training.json", results(trace=dict(trace(), phase=[64])))
    with pytest.raises(training.TrainingError):
        training.plot_trace(path, tmp_path / "trace.png")


# runs and the bench's own bookkeeping, without a simulator

class FakeRunner:
    def __init__(self, write=None, fail=None):
        self.write, self.fail = write, fail

    def test(self, **options):
        if self.write is not None:
            path = json.loads(Path(options["extra_env"]["VETRA_OPTIONS"]).read_text())["results"]
            write(Path(path), self.write)
        if self.fail is not None:
            raise self.fail


def test_a_run_without_results_or_with_a_crashed_simulator_raises(tmp_path):
    with pytest.raises(training.TrainingError, match="no results file"):
        training.run_case(FakeRunner(), tmp_path, "training", {}, "t")
    with pytest.raises(training.TrainingError, match="simulator ended"):
        training.run_case(FakeRunner(fail=SystemExit(1)), tmp_path, "training", {}, "t")
    with pytest.raises(training.TrainingError, match="stopped: BenchError: lost"):
        training.run_case(FakeRunner(write=results(error="BenchError: lost"), fail=SystemExit(1)),
                          tmp_path, "training", {}, "t")


def test_training_refuses_a_corner_without_a_wake_time(tmp_path):
    corner_file.write(small_corner(), tmp_path / "c.json")
    with pytest.raises(training.TrainingError, match="wake time"):
        training.train(tmp_path / "c.json", tmp_path / "run")


def test_a_crashed_case_counts_as_run_and_failed(tmp_path, capsys):
    bench = training.LogicBench(tmp_path)
    verdict = bench.case("broken", lambda: 1 / 0)
    assert not verdict.passed and "crashed: ZeroDivisionError" in verdict.figure
    assert " = " not in capsys.readouterr().out


class FewCases(training.LogicBench):
    def cases(self):
        def flagged():
            self.figures.update(unknown_outputs=0, lms_timeout_flagged=1, cal_timeout_flagged=1,
                                calibration_residual_mv=2.5)
            return False, "missed on purpose", 7
        return [("good", lambda: (True, "fine", 5)), ("flags", flagged)]


def test_logic_bench_prints_each_figure_once(tmp_path, capsys):
    assert FewCases(tmp_path).run() == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert figures == {"cases_run": "2", "failures": "1", "unknown_outputs": "0",
                       "lms_timeout_flagged": "1", "cal_timeout_flagged": "1", "calibration_residual_mv": "2.5"}
    assert sum(line.startswith("case good: PASS") for line in lines) == 1
    assert sum(line.startswith("case flags: MISS") for line in lines) == 1


def test_logic_bench_fails_when_a_figure_has_no_case_behind_it(tmp_path, capsys):
    assert FewCases(tmp_path).run(["good"]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out


def test_the_bench_takes_only_its_committed_corner_files(tmp_path, monkeypatch):
    monkeypatch.setattr(training, "CORNER_FILES", tmp_path)
    (tmp_path / "tt.json").write_text("{}")
    assert training.corner_path("tt") == tmp_path / "tt.json"
    with pytest.raises(training.TrainingError, match="no corner file"):
        training.corner_path("ss_hot")


def test_calibration_answer_nulls_each_stage_in_the_sequencers_order():
    from vetra import stream
    offsets = stream.Offsets(s2d=5e-3, vref=40e-3, summer_even=-6e-3, summer_odd=3e-3,
                             slicer_even=10e-3, slicer_error=-7.4e-3, slicer_odd=-2.6e-3)
    answer = training.calibration_answer(offsets, pad_gain=2.0)
    # slicers alone, then each summer on its trimmed slicer, then the S2D on the even path
    assert answer == {"slicer_trim_even": -4, "slicer_trim_error": 3, "slicer_trim_odd": 1,
                      "summer_offset_even": 2, "summer_offset_odd": -1, "s2d_trim": -2}
    left = training.residuals(offsets, answer, pad_gain=2.0)
    # vref is not calibrated here, so it is left on every path times the pad gain, with each
    # walk's own remainder: even summer -1 mV, odd summer 0.4 mV, error slicer 0.1 mV
    assert left["even"] == pytest.approx(80e-3 - 1e-3)
    assert left["odd"] == pytest.approx(80e-3 + 0.4e-3)
    assert left["error"] == pytest.approx(80e-3 - 1e-3 + 0.1e-3)


def test_residuals_add_each_code_with_its_own_sign():
    from vetra import stream
    zero = {name: 0 for name in ("slicer_trim_even", "slicer_trim_error", "slicer_trim_odd",
                                 "summer_offset_even", "summer_offset_odd", "s2d_trim")}
    offsets = stream.Offsets(s2d=1e-3, slicer_odd=4e-3)
    base = training.residuals(offsets, zero, pad_gain=3.0)
    assert base == pytest.approx({"even": 3e-3, "error": 3e-3, "odd": 7e-3})
    moved = training.residuals(offsets, dict(zero, s2d_trim=-1, slicer_trim_odd=2), pad_gain=3.0)
    assert moved["even"] - base["even"] == pytest.approx(-7.5e-3)
    assert moved["odd"] - base["odd"] == pytest.approx(-7.5e-3 + 5e-3)
    with pytest.raises(KeyError):
        training.residuals(offsets, {"s2d_trim": 0}, pad_gain=3.0)
