"""The skew bench: phase, duty, edge and leg-skew measures, the worst pick, and its deck."""

import re
from pathlib import Path

import numpy as np
import pytest

from vetra import lane, measure, skew, spice

CASES = Path(__file__).parent / "cases"
P = skew.PERIOD
VDD = 0.7
STEP = 0.05e-12
T = np.arange(0, 2.4e-9, STEP)


def clock(rises, high, rise=10e-12, fall=10e-12, vdd=VDD):
    """A rail-to-rail clock with straight edges, centred on the given mid-supply crossings."""
    points = [(0.0, 0.0)]
    for start in rises:
        for middle, ramp, low_to_high in ((start, rise, True), (start + high, fall, False)):
            points += [(middle - ramp / 2, 0.0 if low_to_high else vdd),
                       (middle + ramp / 2, vdd if low_to_high else 0.0)]
    points.append((T[-1], points[-1][1]))
    times, values = zip(*points)
    return np.interp(T, times, values)


def phases(skew_ps=2.0, high0=0.40, high180=0.45, rise=10e-12, fall=10e-12):
    """clk0 rising every period, clk180 rising half a period plus skew_ps later; unequal duty,
    so a measure on the falling edges gives another answer."""
    rises = 0.1e-9 + P * np.arange(14)
    clk0 = clock(rises, high0 * P, rise, fall)
    clk180 = clock(rises + P / 2 + skew_ps * 1e-12, high180 * P, rise, fall)
    return clk0, clk180


def record(skew_ps=2.0, leg_ps=6.0):
    clk0, clk180 = phases(skew_ps)
    ck, ckb = phases(0.5, 0.5, 0.5)
    padp = VDD - 0.07 + 0.05 * np.sin(2 * np.pi * (T - 0.1e-9) / P)
    padn = VDD - 0.07 - 0.05 * np.sin(2 * np.pi * (T - 0.1e-9 - leg_ps * 1e-12) / P)
    divider = clock(0.1e-9 + 2 * P * np.arange(7), P)
    values = {"padp": padp, "padn": padn, "ck": ck, "ckb": ckb, "clk0": clk0, "clk180": clk180,
              "clk3g": divider}
    return {name: (T, values[name]) for name in skew.VECTORS}


# phase between the latch clocks

def test_phase_error_is_the_delay_past_half_a_period():
    clk0, clk180 = phases(2.0)
    errors = skew.phase_errors(T, clk0, clk180, VDD / 2, 0.5e-9)
    half = errors.size // 2
    assert half >= skew.MIN_CYCLES
    # clk0 to clk180 is 2 ps long, clk180 to clk0 2 ps short
    assert errors[:half] == pytest.approx(2e-12, abs=0.02e-12)
    assert errors[half:] == pytest.approx(-2e-12, abs=0.02e-12)


def test_phase_error_takes_rising_edges_and_its_sign():
    clk0, clk180 = phases(-1.5)
    errors = skew.phase_errors(T, clk0, clk180, VDD / 2, 0.5e-9)
    assert np.abs(errors).max() == pytest.approx(1.5e-12, abs=0.02e-12)
    assert errors[0] == pytest.approx(-1.5e-12, abs=0.02e-12)
    swapped = skew.phase_errors(T, clk180, clk0, VDD / 2, 0.5e-9)
    assert swapped[0] == pytest.approx(1.5e-12, abs=0.02e-12)


def test_phase_error_of_matched_phases_is_zero():
    clk0, clk180 = phases(0.0, 0.5, 0.5)
    assert np.abs(skew.phase_errors(T, clk0, clk180, VDD / 2, 0.5e-9)).max() < 0.02e-12


def test_duty_error_is_high_time_less_half_a_period():
    clk0, clk180 = phases(2.0)
    assert skew.duty_errors(T, clk0, VDD / 2, 0.5e-9) == pytest.approx(-0.10 * P, abs=0.02e-12)
    assert skew.duty_errors(T, clk180, VDD / 2, 0.5e-9) == pytest.approx(-0.05 * P, abs=0.02e-12)


def test_edges_are_20_to_80_percent_and_not_swapped():
    clk0, _ = phases(0.0, rise=10e-12, fall=20e-12)
    rise, fall = skew.edge_times(T, clk0, VDD, 0.5e-9)
    assert rise == pytest.approx(6e-12, abs=0.05e-12)
    assert fall == pytest.approx(12e-12, abs=0.05e-12)


def test_an_edge_cut_by_the_record_end_is_left_out_and_a_runt_fails():
    clk0, _ = phases(0.0)
    cut = T < 0.1e-9 + 12 * P + 1e-12
    assert skew.edge_times(T[cut], clk0[cut], VDD, 0.5e-9)[0] == pytest.approx(6e-12, abs=0.05e-12)
    runt = clk0.copy()
    middle = np.abs(T - (0.1e-9 + 6.2 * P)) < 0.25 * P
    runt[middle] = np.minimum(runt[middle], 0.7 * VDD)
    with pytest.raises(skew.BenchError, match="20 to 80"):
        skew.edge_times(T, runt, VDD, 0.5e-9)


def test_leg_skew_is_the_padn_delay():
    for leg_ps in (6.0, -6.0, 0.0):
        data = record(leg_ps=leg_ps)
        measured = skew.leg_skew(T, data["padp"][1], data["padn"][1], 0.5e-9)
        assert measured == pytest.approx(leg_ps * 1e-12, abs=0.05e-12)


def test_leg_skew_weighs_both_edge_kinds_alike():
    # slow rises and fast falls on both legs: padp-rise to padn-fall reads 10 ps short and
    # padp-fall to padn-rise 10 ps long, and the window holds one more edge of one kind
    events = 0.1e-9 + P * np.arange(14)
    padp = clock(events + 15e-12, P / 2 - 10e-12, rise=30e-12, fall=10e-12)
    padn = clock(events + P / 2 + 6e-12 + 15e-12, P / 2 - 10e-12, rise=30e-12, fall=10e-12)
    start = 0.62e-9
    counts = [skew._crossings(T, wave, VDD / 2, start, rising).size
              for wave, rising in ((padp, True), (padp, False))]
    assert counts[0] != counts[1]
    assert skew.leg_skew(T, padp, padn, start) == pytest.approx(6e-12, abs=0.05e-12)


def test_analyse_reports_the_worst_phase_error():
    result = skew.analyse(record(2.5), VDD, start=0.5e-9)
    assert result.phase_skew == pytest.approx(2.5e-12, abs=0.02e-12)
    assert result.duty_error == pytest.approx(0.10 * P, abs=0.02e-12)
    assert result.ckrcv_skew == pytest.approx(0.5e-12, abs=0.02e-12)
    assert result.leg_skew == pytest.approx(6e-12, abs=0.05e-12)
    assert result.phase_spread < 0.02e-12


# the worst of both leg-skew signs

def test_worst_picks_the_largest_in_either_order():
    assert skew.worst({"n_late": 1.0e-12, "p_late": 2.5e-12}) == ("p_late", 2.5e-12)
    assert skew.worst({"n_late": 2.5e-12, "p_late": 1.0e-12}) == ("n_late", 2.5e-12)
    assert skew.worst({"p_late": 1.0e-12, "n_late": 2.5e-12}) == ("n_late", 2.5e-12)
    with pytest.raises(skew.BenchError):
        skew.worst({})


def test_report_prints_the_worse_sign(capsys):
    base = skew.analyse(record(0.5), VDD, start=0.5e-9)
    for late, other in (("n_late", "p_late"), ("p_late", "n_late")):
        results = {"zero": base, other: skew.analyse(record(1.0), VDD, start=0.5e-9),
                   late: skew.analyse(record(-2.0), VDD, start=0.5e-9)}
        skew.report(results)
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(lines["phase_skew_ps"]) == pytest.approx(2.0, abs=0.02)
        assert float(lines[f"phase_skew_{other}_ps"]) == pytest.approx(1.0, abs=0.02)
        assert float(lines["phase_skew_zero_leg_ps"]) == pytest.approx(0.5, abs=0.02)


# broken runs fail

def test_garbled_and_short_files_fail():
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(CASES / "skew_wrdata_garbled.txt", list(skew.VECTORS))
    data = measure.read_wrdata(CASES / "skew_wrdata_short.txt", list(skew.VECTORS))
    with pytest.raises(skew.BenchError):
        skew.analyse(data, VDD)
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(CASES / "no_such_file.txt", list(skew.VECTORS))


def test_missing_vector_fails():
    data = record()
    del data["clk180"]
    with pytest.raises(skew.BenchError, match="clk180"):
        skew.analyse(data, VDD, start=0.5e-9)


def test_a_stopped_or_skipping_clock_fails():
    data = record()
    flat = dict(data, clk180=(T, np.zeros_like(T)))
    with pytest.raises(measure.MeasurementError):
        skew.analyse(flat, VDD, start=0.5e-9)
    rises = 0.1e-9 + P * np.delete(np.arange(14), 8)
    skipping = dict(data, clk0=(T, clock(rises, 0.4 * P)))
    with pytest.raises(skew.BenchError, match="apart"):
        skew.analyse(skipping, VDD, start=0.5e-9)
    stopped = dict(data, clk3g=(T, np.full_like(T, VDD)))
    with pytest.raises(measure.MeasurementError):
        skew.analyse(stopped, VDD, start=0.5e-9)


def test_check_rejects_an_unsettled_run_and_a_wrong_leg_skew():
    good = {name: skew.analyse(record(0.5, 1e12 * value), VDD, start=0.5e-9)
            for name, value in skew.CASES.items()}
    skew.check(good)
    with pytest.raises(skew.BenchError, match="settled"):
        skew.check(dict(good, zero=skew.Result(**{**good["zero"].__dict__, "phase_spread": 1e-12})))
    with pytest.raises(skew.BenchError, match="leg skew"):
        skew.check(dict(good, p_late=good["n_late"]))


# deck

def netlist(code_ports):
    """The cells with the buffer's phase code ports replaced by the given ones."""
    ports = " ".join(f"p{index}" for index in code_ports)
    return re.sub(r"^(\.subckt rx_clkbuf ck ckb)( p\d+)+", rf"\1 {ports}", spice.cell_netlist(),
                  flags=re.M)


@pytest.mark.parametrize("width", [6, 7])
def test_phase_code_follows_the_buffer_ports_at_mid_range(width):
    cells = netlist(range(width))
    line = next(line for line in skew.deck(cells, VDD, 6e-12).splitlines()
                if line.startswith("xckb "))
    ports = skew.subckt_ports(cells, "rx_clkbuf")
    words = line.split()
    assert len(words) == len(ports) + 2
    code = {port: net for port, net in zip(ports, words[1:]) if re.fullmatch(r"p\d+", port)}
    assert code == {f"p{k}": "tiehi" if k == width - 1 else "vss" for k in range(width)}


def test_gapped_or_unknown_ports_fail():
    with pytest.raises(skew.BenchError):
        skew.deck(netlist((0, 1, 3, 4, 5, 6)), VDD, 6e-12)
    with pytest.raises(skew.BenchError, match="no subcircuit"):
        skew.deck(spice.cell_netlist(["bias"]), VDD, 6e-12)
    strange = spice.cell_netlist().replace(".subckt cml_latch inp inn",
                                           ".subckt cml_latch inp inn sel")
    with pytest.raises(skew.BenchError, match="sel"):
        skew.deck(strange, VDD, 6e-12)


def test_the_late_leg_has_6_ps_more_trace():
    for leg_skew, late, early in ((6e-12, "n", "p"), (-6e-12, "p", "n")):
        lines = skew.deck(spice.cell_netlist(), VDD, leg_skew).splitlines()
        inductors = [line.split() for line in lines if line.startswith(f"Ltr{late}")]
        capacitors = [line.split() for line in lines if line.startswith(f"Ctr{late}")]
        assert len(inductors) == skew.TRACE_SECTIONS and inductors[-1][2] == f"pad{late}"
        henry = sum(float(words[3]) for words in inductors)
        farad = sum(float(words[3]) for words in capacitors)
        assert np.sqrt(henry * farad) == pytest.approx(6e-12, rel=1e-3)
        assert np.sqrt(henry / farad) == pytest.approx(50, rel=1e-3)
        assert not any(line.startswith(f"Ltr{early}") for line in lines)
    plain = skew.deck(spice.cell_netlist(), VDD, 0.0)
    assert "Ltr" not in plain and "stripline2" in plain


def test_clock_starts_at_mid_supply_with_a_quarter_period():
    text = skew.deck(spice.cell_netlist(), VDD, 0.0)
    lane.check_corners(text)
    line = skew.tx_clock("ck6", "ck6", VDD, 1e-9)[0]
    points = lane.source_points(line, 1e-9)
    assert float(points[0][1]) == pytest.approx(VDD / 2)
    ramp = skew.CLOCK_EDGE / 0.8
    middles = [t + ramp / 2 for t, _ in points[1::2]]
    assert middles[0] == pytest.approx(skew.CLOCK_START)
    assert np.diff(middles[:4]) == pytest.approx([P / 4, P / 2, P / 2])
