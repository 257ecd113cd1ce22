"""Source corners of the lane deck: found where they are, and kept 2 ps apart."""

import re

import numpy as np
import pytest

from vetra import bench, blockruns, lane, measure, spice

UI = lane.UI


def deck(*sources, stop="2n"):
    return "* corners\n" + "\n".join(sources) + f"\n.tran 1p {stop}\n.end\n"


def test_pulse_and_pwl_corners_known_answer():
    # pulse: delay 10 ps, rise 5, high 20, fall 5, period 100, so corners at 10, 15, 35, 40 (+100 k)
    text = deck("Vck ck 0 pulse(0 1 10p 5p 5p 20p 100p)",
                "Vd d 0 pwl(0 0 50p 0",
                "+ 62.5p 1)", stop="250p")
    corners = lane.source_corners(text)
    expected = [10, 15, 35, 40, 50, 62.5, 110, 115, 135, 140, 210, 215, 235, 240]
    assert corners * 1e12 == pytest.approx(expected)
    assert lane.closest_corners(text) == pytest.approx(5e-12)


def test_pulse_cycle_count_is_kept():
    text = deck("Vck ck 0 pulse(0 1 10p 5p 5p 20p 100p 1)", "Vd d 0 pwl(0 0 1n 1)")
    assert lane.source_corners(text) * 1e12 == pytest.approx([10, 15, 35, 40, 1000])


@pytest.mark.parametrize("gap_ps, passes", [(0.6, False), (1.9, False), (2.1, True), (0.0, True)])
def test_near_corners_fail_and_coinciding_ones_pass(gap_ps, passes):
    # a clock corner at 59.375 ps and a data corner gap_ps after it
    text = deck("Vck ck 0 pulse(0 1 40.625p 18.75p 18.75p 64.583p 166.667p)",
                f"Vd d 0 pwl(0 0 {59.375 + gap_ps:.3f}p 0 {59.375 + gap_ps + 25:.3f}p 1)")
    if passes:
        assert lane.check_corners(text) >= 2e-12
    else:
        with pytest.raises(ValueError, match="apart"):
            lane.check_corners(text)


@pytest.mark.parametrize("text", [
    deck("Vd d 0 pwl(0 0 50p)"),
    deck("Vck ck 0 pulse(0 1 10p 5p 5p 20p)"),
    deck("Vd d 0 pwl(0 0 5x0p 1)"),
    "* no analysis\nVd d 0 pwl(0 0 50p 1)\n.end\n",
])
def test_garbled_source_or_deck_fails(text):
    with pytest.raises(ValueError):
        lane.source_corners(text)


def test_lane_and_block_decks_keep_their_corners_apart():
    bits, aggressor_a, aggressor_b = lane.patterns(192)
    stim = lane.Stimulus(bits=bits, aggressor_a=aggressor_a, aggressor_b=aggressor_b, start=lane.slice_start())
    text = lane.LaneDeck(codes={"ph": 30}, stimulus=stim, vdd=0.7, tx_mode="slice").text()
    # clock, TX data, TX reset, RX reset and both aggressors are all there
    assert len(lane.source_corners(text)) > 1000
    assert lane.check_corners(text) >= 2e-12
    front, _ = blockruns.front_end_deck(0.7, "slice")
    taps, _ = blockruns.tap_deck(0.7)
    assert lane.check_corners(front) >= 2e-12
    assert lane.check_corners(taps) >= 2e-12


def test_aggressor_ramps_are_ten_to_ninety_edges():
    bits = measure.prbs7(16, 0x15)
    lines = lane.serial_pwl("ag", "ag", bits, 1e-9, 20e-12, 0.7)
    corners = lane.source_corners(deck(lines[0]))
    first = 1e-9 + UI * next(i for i in range(1, 16) if bits[i] != bits[i - 1])
    assert corners[:2] == pytest.approx([first - 12.5e-12, first + 12.5e-12], abs=1e-15)


def word_edges(first_edge, stop):
    return np.arange(first_edge, stop, lane.WORD * UI)


def words_read(compare_start, edges, stop):
    """Words that analyse reads: edges after the compare start, each read 8 UI before the stop."""
    return int(np.count_nonzero((edges > compare_start) & (edges + lane.WORD * UI < stop)))


@pytest.mark.parametrize("start", [lane.slice_start(), 1.0e-9])
def test_stop_leaves_the_compared_words_at_every_word_phase(start):
    stop = lane.lane_stop(start)
    first = lane.latest_compare_start(start)
    assert lane.COMPARED_WORDS * lane.WORD >= 131
    phases = np.linspace(0, lane.WORD * UI, 97)
    counts = [words_read(first, word_edges(phase, stop), stop) for phase in phases]
    assert min(counts) == lane.COMPARED_WORDS
    # one UI less and some word phase loses a word, so no bit is simulated that the compare
    # could not use
    shorter = [words_read(first, word_edges(phase, stop - UI), stop - UI) for phase in phases]
    assert min(shorter) == lane.COMPARED_WORDS - 1


def test_compare_start_bound_holds_every_rule():
    start = lane.slice_start()
    first = lane.latest_compare_start(start)
    assert first >= start + lane.PREAMBLE * UI
    assert first >= lane.LATEST_CLOCK_START + lane.FLUSH * UI
    assert first >= lane.RESET_RELEASE + lane.WORD_FLUSH * UI
    assert lane.LATEST_CLOCK_START < lane.RESET_RELEASE
    # the clocks that start latest decide it, not the preamble
    assert first == pytest.approx(lane.LATEST_CLOCK_START + lane.FLUSH * UI)


def test_lane_stimulus_sends_whole_words_up_to_its_stop():
    start = lane.slice_start()
    stim = lane.lane_stimulus(start)
    assert stim.stop == lane.lane_stop(start)
    assert stim.bits.size % lane.WORD == 0
    assert start + stim.bits.size * UI >= stim.stop
    assert start + (stim.bits.size - lane.WORD) * UI < stim.stop
    assert stim.aggressor_a.size == stim.aggressor_b.size == stim.bits.size


def test_lane_deck_stops_at_the_lane_stop():
    stim = lane.lane_stimulus(lane.slice_start())
    text = lane.LaneDeck(codes={"ph": 30}, stimulus=stim, vdd=0.7, tx_mode="slice").text()
    tran = next(line for line in text.splitlines() if line.startswith(".tran"))
    assert lane.spice_number(tran.split()[2]) == pytest.approx(stim.stop, abs=1e-14)
    # the stimulus without an end keeps its 24 UI after the last bit
    bits, aggressor_a, aggressor_b = lane.patterns(64)
    plain = lane.Stimulus(bits=bits, aggressor_a=aggressor_a, aggressor_b=aggressor_b, start=1e-9)
    assert plain.stop == pytest.approx(1e-9 + 88 * UI)


@pytest.mark.parametrize("mode", ["slice", "serial"])
def test_aggressor_corners_fall_on_the_clock_corners(mode):
    start = lane.slice_start() if mode == "slice" else 1.0e-9
    stim = lane.lane_stimulus(start)
    deck = lane.LaneDeck(codes={"ph": 30}, stimulus=stim, vdd=0.7, tx_mode=mode)
    text = deck.text()
    stop = f"\n.tran 1p {stim.stop:.6e}\n"
    clock = lane.source_corners(lane.clock_lines(stim, 0.7, mode)[0] + stop)
    aggressors = [line for line in lane.joined_lines(text.splitlines())
                  if line.split()[:1] in (["Baga"], ["Bagbb"])]
    assert len(aggressors) == 2
    for line in aggressors:
        corners = lane.source_corners(line + stop)
        assert corners.size > 100
        gaps = np.abs(corners[:, None] - clock[None, :]).min(axis=1)
        assert gaps.max() < 1e-18
    # each ramp is as long as the clock's
    corners = lane.source_corners(aggressors[0] + stop)
    ramp = 15e-12 / 0.8 if mode == "slice" else 15e-12
    assert clock[1] - clock[0] == pytest.approx(ramp, abs=1e-15)
    assert np.diff(corners)[0::2] == pytest.approx(np.full(corners.size // 2, ramp), abs=1e-15)
    assert lane.check_corners(text) >= 2e-12


def test_aggressor_on_a_clock_off_the_bit_grid_fails():
    bits = measure.prbs7(32, 0x15)
    clock = lane.clock_pwl("ck", "ck", 2 * UI, 1e-9 + 10e-12, 15e-12, 0.7, 1e-9 + 40 * UI)
    with pytest.raises(ValueError, match="no clock edge"):
        lane.snapped_pwl("ag", "ag", bits, 1e-9, clock[:1], 0.7, 1e-9 + 32 * UI)
    with pytest.raises(ValueError):
        lane.snapped_pwl("ag", "ag", bits, 1e-9, ["Vck ck 0 pwl(0 0 5x0p 1)"], 0.7, 1e-9 + 32 * UI)


def test_snapped_aggressor_known_answer():
    # bits 0 1 1 0 on a clock with edges on the bit grid: one rise at 1 UI, one fall at 3 UI
    bits = np.array([0, 1, 1, 0])
    clock = lane.clock_pwl("ck", "ck", 2 * UI, 1e-9, 15e-12, 0.7, 1e-9 + 8 * UI)
    lines = lane.snapped_pwl("ag", "ag", bits, 1e-9, clock[:1], 0.7, 1e-9 + 8 * UI)
    corners = lane.source_corners(lines[0] + "\n.tran 1p 2n\n")
    expected = [1e-9 + UI - 7.5e-12, 1e-9 + UI + 7.5e-12, 1e-9 + 3 * UI - 7.5e-12, 1e-9 + 3 * UI + 7.5e-12]
    assert corners == pytest.approx(expected, abs=1e-15)
    inverted = lane.snapped_pwl("ag", "ag", bits, 1e-9, clock[:1], 0.7, 1e-9 + 8 * UI, invert=True)[0]
    assert inverted.split("pwl(")[1].split()[1] == "0.7"


def test_progress_prints_once_every_two_nanoseconds(capsys):
    progress = bench.Progress("lane", 9e-9)
    for time in (0.5e-9, 1.9e-9, 2.1e-9, 2.2e-9, 4.5e-9, 5.9e-9, 8.0e-9):
        progress(time)
    lines = [line.split("] ", 1)[1] for line in capsys.readouterr().out.splitlines()]
    assert lines == ["lane: 2.1 of 9.0 ns simulated", "lane: 4.5 of 9.0 ns simulated",
                     "lane: 8.0 of 9.0 ns simulated"]


def test_unbroken_sources_keep_their_corners_known_answer():
    lines = ["Vck ck_src vss pulse(0 {vdd} 10p 5p 5p 20p 100p)", "Rck ck_src ck 50",
             "Vd d_src vss pwl(0 0.7 50p 0.7", "+ 62.5p 0)"]
    out = lane.joined_lines(lane.unbroken(lines, 250e-12))
    assert [line.split()[:3] for line in out] == [
        ["Vck", "ck_src", "ck_src_step"], ["Bck", "ck_src_step", "vss"], ["Rck", "ck_src", "ck"],
        ["Vd", "d_src", "d_src_step"], ["Bd", "d_src_step", "vss"]]
    # the DC source holds the starting value and the B-source adds the change from it
    assert out[0].split()[3:] == ["dc", "0"] and out[3].split()[3:] == ["dc", "0.7"]
    clock = lane.source_points(out[1], 1)
    assert [t * 1e12 for t, _ in clock] == pytest.approx(
        [0, 10, 15, 35, 40, 110, 115, 135, 140, 210, 215, 235, 240, 1250])
    assert [value for _, value in clock][:4] == ["{0-0}", "{0-0}", "{vdd-0}", "{vdd-0}"]
    # the last point is flat, a nanosecond past the stop
    assert clock[-1][1] == clock[-2][1] == "{0-0}"
    data = lane.source_points(out[4], 1)
    assert [(round(t * 1e12, 3), v) for t, v in data] == [
        (0, "{0.7-0.7}"), (50, "{0.7-0.7}"), (62.5, "{0-0.7}"), (1250, "{0-0.7}")]
    text = "\n".join(out) + "\n.tran 1p 250p\n"
    assert lane.source_corners(text) * 1e12 == pytest.approx(
        [10, 15, 35, 40, 50, 62.5, 110, 115, 135, 140, 210, 215, 235, 240])


def test_unbroken_source_with_garbled_or_backward_points_fails():
    with pytest.raises(ValueError):
        lane.unbroken(["Vd d 0 pwl(0 0 50p)"], 1e-9)
    with pytest.raises(ValueError, match="back"):
        lane.unbroken(["Vd d 0 pwl(0 0 50p 1 40p 0)"], 1e-9)


def test_unbroken_source_drives_what_the_pwl_drove(tmp_path):
    pwl = "pwl(0 0.1 50p 0.1 62.5p 0.7 140p 0.7 150p 0.2)"
    deck = ["* one waveform from a PWL source and from its B-source", f"Vd d_src 0 {pwl}",
            *lane.unbroken([f"Ve e_src 0 {pwl}"], 200e-12),
            "Rd d_src d 1k", "Cd d 0 1f", "Re e_src e 1k", "Ce e 0 1f", ".tran 0.1p 400p",
            ".control", "run"]
    times = (55, 100, 145, 300, 395)
    for index, time in enumerate(times):
        for node in "de":
            deck += [f"meas tran {node}{index} find v({node}) at={time}p",
                     f'echo "{node}{index} = $&{node}{index}"']
    deck += ["echo run_done", ".endc", ".end"]
    spice.prepare(tmp_path, "tt", cells=[])
    (tmp_path / "same.sp").write_text("\n".join(deck) + "\n")
    figures = spice.run(tmp_path / "same.sp", tmp_path)
    pwl_values = [figures[f"d{index}"] for index in range(len(times))]
    b_values = [figures[f"e{index}"] for index in range(len(times))]
    assert b_values == pytest.approx(pwl_values, abs=1e-4)
    # held at 0.2 V after the last point, not carried on down the last ramp
    assert b_values[-1] == pytest.approx(0.2, abs=1e-3)
    assert pwl_values[1] == pytest.approx(0.7, abs=1e-3)


def test_lane_deck_sources_set_no_breakpoints():
    stim = lane.lane_stimulus(lane.slice_start())
    text = lane.LaneDeck(codes={"ph": 30}, stimulus=stim, vdd=0.7, tx_mode="slice").text()
    sources = [line for line in text.splitlines()
               if line[:1] == "V" and re.search(r"\b(pwl|pulse)\(", line, re.I)]
    # the divider reset alone, one corner pair
    assert [line.split()[0] for line in sources] == ["Vrst"]
    assert len([line for line in text.splitlines() if line.startswith("B")]) == 15
    assert len([line for line in text.splitlines() if re.match(r"V\S+ \S+_src \S+_src_step dc ", line)]) == 15
