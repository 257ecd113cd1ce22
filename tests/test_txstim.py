import re

import numpy as np
import pytest

from vetra import txstim

PERIOD = txstim.PERIOD
UI = PERIOD / 2


def pwl_points(lines, node):
    """(time, level) pairs of the PWL source that drives `node`."""
    text = []
    inside = False
    for line in lines:
        if line.startswith(f"V{node} "):
            inside = True
            text.append(line.split("pwl(", 1)[1])
        elif inside and line.startswith("+"):
            text.append(line[1:])
        elif inside:
            break
    words = " ".join(text).rstrip(")").split()
    times = [float(word.rstrip("p")) * 1e-12 for word in words[0::2]]
    return list(zip(times, words[1::2]))


def test_one_bit_per_word_lands_on_its_input():
    start = txstim.TxStart()
    bits = np.zeros(16, dtype=int)
    bits[0] = 1
    bits[8 + 5] = 1
    lines, _ = txstim.data_sources(bits, start, edge=20e-12)
    ramp = 20e-12 / 0.8

    d0 = pwl_points(lines, "d0")
    assert [level for _, level in d0] == ["0", "0", "{vdd}", "{vdd}", "0"]
    assert d0[1][0] == pytest.approx(start.launch_time(0) - ramp / 2, abs=1e-15)
    assert d0[2][0] == pytest.approx(start.launch_time(0) + ramp / 2, abs=1e-15)
    assert d0[3][0] == pytest.approx(start.launch_time(1) - ramp / 2, abs=1e-15)

    d5 = pwl_points(lines, "d5")
    assert [level for _, level in d5] == ["0", "0", "{vdd}"]
    assert d5[1][0] == pytest.approx(start.launch_time(1) - ramp / 2, abs=1e-15)

    for node in ("d1", "d2", "d3", "d4", "d6", "d7"):
        assert pwl_points(lines, node) == [(0.0, "0")]
    assert "Rd3 d3_src d3 200" in lines


def test_word_timing_and_bit_times():
    start = txstim.TxStart(first_rise=50e-12, release_edges=2, launch=1.25)
    assert start.edge_zero - start.release == pytest.approx(PERIOD / 2)
    assert start.word_edge(3) - start.word_edge(2) == pytest.approx(4 * PERIOD)
    assert start.launch_time(0) == pytest.approx(50e-12 + 2 * PERIOD + 1.25 * PERIOD)

    _, times = txstim.data_sources(np.ones(24, dtype=int), start, corner="ss_cold")
    assert times.size == 24
    first = start.edge_zero + 3.5 * PERIOD + txstim.PAD_DELAY["ss_cold"] + UI / 2
    assert times[0] == pytest.approx(first, abs=1e-15)
    assert np.diff(times) == pytest.approx(np.full(23, UI), abs=1e-15)


def test_clock_and_reset_edges():
    start = txstim.TxStart(first_rise=100e-12)
    lines = txstim.clock_sources(start, edge=16e-12, skew=3e-12)
    ramp = 16e-12 / 0.8
    true = re.search(r"pulse\(0 \{vdd\} (\S+)p (\S+)p (\S+)p (\S+)p (\S+)p\)", lines[0])
    bar = re.search(r"pulse\(\{vdd\} 0 (\S+)p", lines[2])
    delay, rise, fall, width, period = (float(x) * 1e-12 for x in true.groups())
    assert delay + rise / 2 == pytest.approx(100e-12, abs=1e-15)
    assert rise == fall == pytest.approx(ramp, abs=1e-15)
    assert width + ramp == pytest.approx(PERIOD / 2, abs=1e-15)
    assert period == pytest.approx(PERIOD, abs=1e-15)
    assert float(bar.group(1)) * 1e-12 - delay == pytest.approx(3e-12, abs=1e-15)

    reset = pwl_points(txstim.reset_source(start), "rst")
    assert [level for _, level in reset] == ["{vdd}", "{vdd}", "0"]
    assert (reset[1][0] + reset[2][0]) / 2 == pytest.approx(start.release, abs=1e-15)


@pytest.mark.parametrize("bits", [np.zeros(7), np.zeros(0), np.zeros((2, 8)), np.zeros(12)])
def test_wrong_length_raises(bits):
    with pytest.raises(ValueError):
        txstim.data_sources(bits, txstim.TxStart())


@pytest.mark.parametrize("bad", [2, -1, 0.5])
def test_non_binary_raises(bad):
    bits = np.zeros(8)
    bits[3] = bad
    with pytest.raises(ValueError):
        txstim.data_sources(bits, txstim.TxStart())


def test_text_bits_raise():
    with pytest.raises(ValueError):
        txstim.check_bits(np.array(list("01010101")))


def test_prbs7():
    bits = txstim.prbs7(254)
    assert list(bits[:7]) == [0, 0, 0, 0, 0, 0, 1]
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    with pytest.raises(ValueError):
        txstim.prbs7(10, state=0)


def test_bench_deck_is_current():
    assert txstim.BENCH.read_text() == txstim.slice_bench()
