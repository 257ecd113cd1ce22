"""Source corners of the lane deck: found where they are, and kept 2 ps apart."""

import pytest

from vetra import blockruns, lane, measure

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
