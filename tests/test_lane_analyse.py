"""The lane's analysis on synthetic records: compare start, errors, eye and energy."""

import numpy as np
import pytest

from vetra import lane, measure

UI = lane.UI
VDD = 0.7
CURSOR = 0.1
STEP = 2e-12
LATENCY = 3 * UI
# supply currents, unequal so that a swapped weight shows
CURRENTS = {"i_tx": 1.0e-3, "i_rx": 2.0e-3, "i_txc": 1.6e-3, "i_ck": 3.2e-3}


def stimulus():
    bits, aggressor_a, aggressor_b = lane.patterns(192)
    return lane.Stimulus(bits=bits, aggressor_a=aggressor_a, aggressor_b=aggressor_b, start=lane.slice_start())


def square(t, first_rise, period):
    running = t >= first_rise
    return np.where(running & (((t - first_rise) % period) < period / 2), VDD, 0.0)


def write_record(folder, stim, clock_start, flipped_until, garbage_until, shown=None):
    """A lane record whose bit n is sampled at start + LATENCY + n UI.

    The slicer clocks run from the even instant nearest clock_start. The summers hold each bit
    for one UI around its instant, with the sign turned for bits sampled before flipped_until;
    the demux shows word k from each clk1g5 rise, all zeros for words read before garbage_until.
    The lane receives `shown` in place of the bits sent, when it is given.
    """
    shown = stim.bits if shown is None else shown
    t = np.arange(0, stim.stop, STEP)
    instant = stim.start + LATENCY
    pairs = max(0, int(np.ceil((clock_start - instant) / (2 * UI))))
    clk0_first = instant + pairs * 2 * UI
    record = {"clk0": square(t, clk0_first, 2 * UI), "clk180": square(t, clk0_first + UI, 2 * UI)}

    index = np.clip(np.floor((t - instant) / UI + 0.5).astype(int), 0, stim.bits.size - 1)
    summer = np.where(shown[index] == 1, CURSOR, -CURSOR)
    summer[instant + index * UI < flipped_until] *= -1
    for name in ("sume", "sumo"):
        record[f"{name}_p"] = VDD - 0.2 + summer / 2
        record[f"{name}_n"] = VDD - 0.2 - summer / 2

    word_first = clk0_first + 0.1e-9
    record["clk1g5"] = square(t, word_first, 8 * UI)
    outputs = {name: np.zeros_like(t) for name in lane.DEMUX_ORDER}
    for word in range(int((stim.stop - word_first) / (8 * UI)) + 1):
        edge = word_first + word * 8 * UI
        span = (t >= edge) & (t < edge + 8 * UI)
        # the last bit of the word shown was sampled three UI before its edge, as in the lane
        first_bit = int(np.floor((edge - instant) / UI)) - 10
        for slot, name in enumerate(lane.DEMUX_ORDER):
            bit = first_bit + slot
            if 0 <= bit < stim.bits.size and edge + 4 * UI >= garbage_until:
                outputs[name][span] = VDD * shown[bit]
    record.update(outputs)
    record.update({f"x{i}": np.zeros_like(t) for i in range(4)})
    record.update({name: np.full_like(t, -value) for name, value in CURRENTS.items()})
    record.update({"tx_pad": np.zeros_like(t), "rx_pad": np.zeros_like(t), "vref": np.zeros_like(t)})

    columns = []
    for name in lane.VECTOR_NAMES:
        columns += [t, record[name]]
    np.savetxt(folder / "lane.txt", np.column_stack(columns), fmt="%.9e")


def analyse(folder, stim, **record):
    write_record(folder, stim, **record)
    return lane.analyse(folder, stim, VDD)


def test_late_clocks_move_the_compare_start_past_their_startup(tmp_path):
    stim = stimulus()
    clocks = 1.75e-9
    result = analyse(tmp_path, stim, clock_start=clocks, flipped_until=clocks + 10 * UI,
                     garbage_until=clocks + 20 * UI)
    # clk0 from the next even instant, clk180 one UI after it; the later one counts
    instant = stim.start + LATENCY
    clk0_first = instant + np.ceil((clocks - instant) / (2 * UI)) * 2 * UI
    assert result.clocks_running == pytest.approx(clk0_first + UI, abs=STEP)
    assert result.compare_start == pytest.approx(result.clocks_running + lane.FLUSH * UI)
    assert result.prbs_errors == 0 and result.slicer_errors == 0
    assert result.bits_compared >= 127
    assert result.sample_latency_ui == pytest.approx(LATENCY / UI, abs=0.01)
    assert 14 <= result.demux_latency_ui < 15
    assert result.eye_height_mv == pytest.approx(2e3 * CURSOR, rel=1e-6)
    expected = VDD * (CURRENTS["i_tx"] + CURRENTS["i_rx"]
                      + (CURRENTS["i_txc"] + CURRENTS["i_ck"]) / 16) * UI * 1e12
    assert result.energy_pj_per_bit == pytest.approx(expected, rel=1e-3)


def test_clocks_after_the_divider_reset_fail(tmp_path):
    stim = stimulus()
    with pytest.raises(measure.MeasurementError, match="leave reset"):
        analyse(tmp_path, stim, clock_start=lane.RESET_RELEASE + 0.5e-9, flipped_until=0.0,
                garbage_until=0.0)


def test_late_reset_moves_the_compare_start(tmp_path, monkeypatch):
    stim = stimulus()
    monkeypatch.setattr(lane, "RESET_RELEASE", 3.5e-9)
    result = analyse(tmp_path, stim, clock_start=0.7e-9, flipped_until=0.0, garbage_until=0.0)
    assert result.compare_start == pytest.approx(3.5e-9 + lane.WORD_FLUSH * UI)
    assert result.compare_start > stim.start + lane.PREAMBLE * UI


def test_early_clocks_keep_the_preamble_and_errors_after_it_count(tmp_path, monkeypatch):
    stim = stimulus()
    # The record's clocks start with its first bit, so only a preamble longer than the flush
    # can outlast them here.
    monkeypatch.setattr(lane, "PREAMBLE", lane.FLUSH + 8)
    preamble_end = stim.start + lane.PREAMBLE * UI
    result = analyse(tmp_path, stim, clock_start=0.7e-9, flipped_until=0.0, garbage_until=0.0)
    assert result.compare_start == pytest.approx(preamble_end)
    assert result.prbs_errors == 0 and result.slicer_errors == 0

    # a word read wrong after the compare start is an error, and so is a wrong summer sign
    late = preamble_end + 30 * UI
    result = analyse(tmp_path, stim, clock_start=0.7e-9, flipped_until=late, garbage_until=late)
    assert result.compare_start == pytest.approx(preamble_end)
    assert result.prbs_errors > 0
    assert result.slicer_errors > 0


@pytest.mark.parametrize("make", [lambda stim: stim.aggressor_a, lambda stim: stim.aggressor_b,
                                  lambda stim: 1 - stim.bits])
def test_an_aggressor_or_the_inverted_victim_fails_the_check(tmp_path, make):
    stim = stimulus()
    result = analyse(tmp_path, stim, clock_start=0.7e-9, flipped_until=0.0, garbage_until=0.0,
                     shown=make(stim))
    assert result.prbs_errors > 0.25 * result.bits_compared
    assert result.slicer_errors > 0


def test_a_lane_late_by_more_than_its_window_fails(tmp_path):
    stim = stimulus()
    # a bit later than the record's own latency is still inside both windows
    later = np.concatenate([np.zeros(1, dtype=np.int8), stim.bits[:-1]])
    result = analyse(tmp_path, stim, clock_start=0.7e-9, flipped_until=0.0, garbage_until=0.0,
                     shown=later)
    assert result.prbs_errors == 0 and result.slicer_errors == 0
    late = np.concatenate([np.zeros(8, dtype=np.int8), stim.bits[:-8]])
    result = analyse(tmp_path, stim, clock_start=0.7e-9, flipped_until=0.0, garbage_until=0.0,
                     shown=late)
    assert result.prbs_errors > 0.25 * result.bits_compared


def test_a_clock_that_never_runs_fails(tmp_path):
    stim = stimulus()
    write_record(tmp_path, stim, clock_start=stim.stop + 1e-9, flipped_until=0.0, garbage_until=0.0)
    with pytest.raises(measure.MeasurementError):
        lane.analyse(tmp_path, stim, VDD)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        lane.analyse(tmp_path, stimulus(), VDD)
