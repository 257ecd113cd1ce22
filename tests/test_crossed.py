"""Crossed corners: their headers, the block targets and the judging of a run's figures."""

import math
import re

import pytest

from vetra import crossed, spice, txstim


def run_of(figures, error=None):
    return {"figures": figures, "error": error}


def block(cell):
    return next(entry for entry in crossed.BLOCKS if entry.cell == cell)


def deck_text(deck):
    text = (crossed.BENCHES / f"{deck}.sp").read_text()
    return text + txstim.LEVEL.read_text() if deck == txstim.BENCH.stem else text


# headers

@pytest.mark.parametrize("name", sorted(spice.corners()))
def test_a_locked_corner_gets_the_header_that_the_project_writes(name):
    assert crossed.header(spice.corners()[name]) == spice.corner_header(name)


def test_a_crossing_header_carries_its_own_models_supply_temperature_and_passives():
    text = crossed.header(next(c for c in crossed.CROSSINGS if c.name == "ff_hot_low_vdd").corner())
    assert "7nm_FF.pm" in text
    assert ".temp 125\n" in text and ".param vdd=0.665\n" in text
    assert ".param res_scale=0.85\n" in text and ".param cap_scale=0.85\n" in text
    assert ".param wire_cap=1.5e-16\n" in text


def test_crossings_stay_inside_the_specification_and_off_the_locked_corners():
    locked = {(c["process"], c["vdd"], c["temp"], c["params"]["res_scale"])
              for c in spice.corners().values()}
    names = [c.name for c in crossed.CROSSINGS]
    assert len(set(names)) == len(names)
    assert not set(names) & set(spice.corners())
    for crossing in crossed.CROSSINGS:
        assert crossing.process in ("ss", "ff")
        assert 0.665 <= crossing.vdd <= 0.735
        assert -40 <= crossing.temp <= 125
        assert 0.85 <= crossing.passives <= 1.15
        assert (crossing.process, crossing.vdd, crossing.temp, crossing.passives) not in locked


def test_every_asked_crossing_is_there():
    table = {(c.process, c.vdd, c.temp, c.passives) for c in crossed.CROSSINGS}
    assert ("ss", 0.665, -40, 0.85) in table
    assert ("ff", 0.665, 125, 0.85) in table
    assert {("ss", 0.735, 125, 1.15), ("ss", 0.735, -40, 1.15)} <= table
    assert any(p == "ss" and r == 0.85 and t == 125 for p, v, t, r in table)
    assert any(p == "ff" and r == 1.15 for p, v, t, r in table)


# targets

def test_a_bound_passes_inside_and_misses_outside():
    target = crossed.Target("clk2q_ps", high=30, unit="ps")
    assert target.status(17.4) == "pass"
    assert target.status(30.0) == "pass"
    assert target.status(34.8) == "miss"
    floor = crossed.Target("tail_dc_ma", low=6.0)
    assert floor.status(6.05) == "pass"
    assert floor.status(3.0) == "miss"
    window = crossed.Target("s2d_gain", 1.14, 1.68)
    assert [window.status(v) for v in (1.1, 1.4, 2.8)] == ["miss", "pass", "miss"]


def test_an_exact_target_catches_one_error():
    target = crossed.Target("bit_errors", 0, 0)
    assert target.status(0) == "pass"
    assert target.status(1) == "miss"
    assert target.bound() == "= 0"


def test_a_missing_or_garbled_value_is_never_a_pass():
    target = crossed.Target("tau_ps", high=9)
    assert target.status(None) == "missing"
    assert target.status(math.nan) == "missing"
    assert crossed.Target("duty", unit="%").status(None) == "missing"


def test_a_tt_budget_is_shown_but_not_judged():
    target = crossed.Target("supply_ua", high=500, judged=False)
    assert target.status(480) == "within"
    assert target.status(1000) == "outside"
    assert target.bound().endswith("(tt budget)")
    assert crossed.Target("duty", unit="%").status(12.0) == "reported"


def printed_names(deck):
    """Patterns of the names that a deck echoes as figures, its loop variables as wildcards."""
    if deck == txstim.BENCH.stem:
        return [re.escape(name) for name in txstim.FIGURES]
    names = re.findall(r'^\s*echo "([^ "]+) = ', deck_text(deck), re.M)
    return [r"\w+".join(re.escape(part) for part in re.split(r"\{?\$&?\w+\}?", name))
            for name in names]


def test_every_target_is_printed_by_its_deck_or_derived():
    for entry in crossed.BLOCKS:
        patterns = printed_names(entry.deck)
        derived = crossed.DERIVED.get(entry.deck, {})
        for target in entry.targets:
            printed = any(re.fullmatch(pattern, target.figure) for pattern in patterns)
            assert printed or target.figure in derived, (entry.cell, target.figure)


def test_a_figure_name_that_no_deck_prints_is_caught():
    patterns = printed_names("slicer_clk2q")
    assert any(re.fullmatch(pattern, "clk2q_ps") for pattern in patterns)
    assert not any(re.fullmatch(pattern, "clk2q_ns") for pattern in patterns)
    loops = printed_names("rctap_step")
    assert any(re.fullmatch(pattern, "tau_fast_c15") for pattern in loops)


def test_every_block_of_the_library_has_one_deck_that_calls_it():
    cells = [path.stem for path in sorted(spice.CELLS.glob("*.sp"))]
    assert sorted(entry.cell for entry in crossed.BLOCKS) == sorted(cells)
    for entry in crossed.BLOCKS:
        assert entry.cell in crossed.deck_cells(deck_text(entry.deck), cells)


# derived figures

def taus(kind, values):
    return {f"tau_{kind}_c{code}": value for code, value in enumerate(values)}


def test_rc_falls_counts_codes_that_do_not_rise_in_both_orders():
    rising = [60 + 16 * code for code in range(16)]
    assert crossed.rc_falls(taus("fast", rising), "fast") == 0
    swapped = list(rising)
    swapped[4], swapped[5] = swapped[5], swapped[4]
    assert crossed.rc_falls(taus("fast", swapped), "fast") == 1
    assert crossed.rc_falls(taus("fast", rising[::-1]), "fast") == 15
    flat = list(rising)
    flat[9] = flat[8]
    assert crossed.rc_falls(taus("fast", flat), "fast") == 1


def test_a_missing_tau_leaves_the_monotonic_figure_missing():
    figures = taus("fast", [60 + 16 * code for code in range(16)])
    del figures["tau_fast_c7"]
    assert "tau_fast_falls" not in crossed.derive("rctap_step", figures)
    result = crossed.judge(block("rx_rctap"), run_of(figures), "x", {})
    assert crossed.verdict(result) == "missing"


def test_trim_spare_codes_from_a_known_range():
    # 91.66 ps over 63 codes of 1.455 ps leaves 5.7 codes beyond the 83.3 ps UI
    spare = crossed.trim_spare_codes({"clkbuf_trim_range_ps": 91.66, "clkbuf_trim_lsb_ps": 1.455})
    assert spare == pytest.approx(5.73, abs=0.01)
    wide = crossed.trim_spare_codes({"clkbuf_trim_range_ps": 120.0, "clkbuf_trim_lsb_ps": 1.4})
    assert wide == pytest.approx(26.19, abs=0.01)
    assert crossed.derive("clkbuf_trim", {"clkbuf_trim_range_ps": 90.0}) == {}


# judging

def test_tx_slice_seconds_are_judged_in_picoseconds():
    good = crossed.judge(block("tx_mux2"), run_of(
        {"bit_errors": 0, "bits_checked": 128, "mux_edge_max_ps": 7.1e-12}), "x", {})
    assert [row["status"] for row in good["figures"]] == ["pass", "pass", "pass"]
    assert good["figures"][2]["value"] == pytest.approx(7.1)
    slow = crossed.judge(block("tx_mux2"), run_of(
        {"bit_errors": 0, "bits_checked": 128, "mux_edge_max_ps": 3.0e-11}), "x", {})
    assert crossed.verdict(slow) == "miss"


def test_a_failed_run_fails_every_figure():
    result = crossed.judge(block("tx_driver"), run_of({}, "ngspice exit 1"), "x", {})
    assert {row["status"] for row in result["figures"]} == {"failed"}
    assert crossed.verdict(result) == "failed"


def test_a_figure_that_the_run_did_not_print_is_missing():
    result = crossed.judge(block("tx_driver"), run_of(
        {"tail_dc_ma": 6.4, "pad_rise_ps": 9e-12}), "x", {})
    assert [row["status"] for row in result["figures"]] == ["pass", "pass", "missing"]
    assert crossed.verdict(result) == "missing"


def test_verdict_takes_the_worst():
    figures = {"tail_dc_ma": 5.0, "pad_rise_ps": 9e-12, "pad_fall_ps": 9e-12}
    assert crossed.verdict(crossed.judge(block("tx_driver"), run_of(figures), "x", {})) == "miss"
    figures["tail_dc_ma"] = 6.4
    assert crossed.verdict(crossed.judge(block("tx_driver"), run_of(figures), "x", {})) == "pass"


def test_the_table_has_a_column_a_crossing():
    crossings = crossed.CROSSINGS[:2]
    results = [crossed.judge(block("tx_driver"), run_of(
        {"tail_dc_ma": tail, "pad_rise_ps": 9e-12, "pad_fall_ps": 8e-12}), c.name, {})
        for c, tail in zip(crossings, (6.4, 5.1))]
    text = crossed.table(results, crossings, "test run")
    assert text.startswith("Run: test run")
    row = next(line for line in text.splitlines() if "tail_dc_ma" in line)
    assert row.endswith("| 6.4 pass | 5.1 miss |")
    assert "| tx_driver | pass | miss |" in text


# provenance

def test_blob_is_the_git_blob_hash():
    assert crossed.blob("") == "e69de29bb2d1d6434b8b29ae775ad8c2e48c5391"
    assert crossed.blob("hello\n") == "ce013625030ba8dba906f756967f9e9ca394464a"


def test_deck_cells_reads_instance_lines_only():
    text = ("* xfake rx_summer\nXs2d in vref op on t0 cal ib en vdd 0 rx_s2d\n"
            "Xrc a b c d\n+ e f g rx_rctap slow=1\nNm1 d g s b nmos_lvt nfin=2\n")
    assert crossed.deck_cells(text, ["rx_rctap", "rx_s2d", "rx_summer"]) == ["rx_rctap", "rx_s2d"]


# command line

def test_an_unknown_crossing_or_block_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        crossed.main(["--out", str(tmp_path), "--crossings", "nokit_typical"])
    with pytest.raises(SystemExit):
        crossed.main(["--out", str(tmp_path), "--blocks", "rx_nothing"])


def test_more_than_two_runs_at_a_time_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        crossed.main(["--out", str(tmp_path), "--jobs", "3"])


def test_a_missing_deck_is_a_failed_run(tmp_path, monkeypatch):
    # run_deck sets both variables as signoff would; these restore them afterwards
    monkeypatch.setenv("SIGNOFF_HEADER", "")
    monkeypatch.setenv("SIGNOFF_NETLIST", "")
    header = tmp_path / "header.spice"
    header.write_text(crossed.header(crossed.CROSSINGS[0].corner()))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    run = crossed.run_deck(("ss_cold_fast_rc", "no_such_deck", str(tmp_path / "run"),
                            str(header), str(netlist)))
    assert run["error"] and not run["figures"]


def test_a_failed_run_keeps_what_it_printed_and_still_fails(tmp_path):
    log = tmp_path / "rctap_step.log"
    log.write_text("tau_fast_c0 = 43.5\ntau_fast_c12 = \ntau_fast_c13 = e\n"
                   "Error: Transient op failed\n")
    figures = crossed.printed_before(log)
    assert figures == {"tau_fast_c0": 43.5}
    assert crossed.printed_before(tmp_path / "none.log") == {}
    result = crossed.judge(block("rx_rctap"), run_of(figures, "timestep too small"), "x", {})
    assert result["figures"][0]["value"] == pytest.approx(43.5)
    assert crossed.verdict(result) == "failed"


# a block deck at a moved corner, as a bench of its own

def crossing_header(name):
    return crossed.header(next(c for c in crossed.CROSSINGS if c.name == name).corner())


def body(text):
    return text.split("\n", 1)[1]


def test_crossed_passives_at_a_locked_corner_make_the_crossing():
    assert body(crossed.shifted(spice.corner_header("ss_cold"), "crossed")) == \
        body(crossing_header("ss_cold_fast_rc"))
    assert body(crossed.shifted(spice.corner_header("ff_hot"), "crossed")) == \
        body(crossing_header("ff_hot_slow_rc"))
    assert body(crossed.shifted(spice.corner_header("ss_hot"), vdd=0.735)) == \
        body(crossing_header("ss_hot_high_vdd"))
    assert crossed.shifted(spice.corner_header("tt"), "crossed") == spice.corner_header("tt")


def test_a_header_without_its_passives_or_supply_is_refused():
    text = spice.corner_header("ss_hot")
    for key in ("res_scale", "cap_scale", "vdd"):
        garbled = "\n".join(line for line in text.splitlines() if f".param {key}=" not in line)
        with pytest.raises(ValueError):
            crossed.shifted(garbled, "crossed")


def test_a_bench_with_an_unknown_deck_or_garbled_passives_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        crossed.main(["--bench", "no_such_deck", "--out", str(tmp_path)])
    assert crossed.main(["--bench", "tx_driver", "--passives", "fast", "--corner", "ss_hot",
                         "--out", str(tmp_path)]) == 1


def test_a_moved_corner_bench_runs_its_deck_at_the_crossing(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert crossed.main(["--bench", "tx_driver", "--passives", "crossed", "--corner", "ss_hot",
                         "--out", str(tmp_path)]) == 0
    assert body((tmp_path / "header.spice").read_text()) == body(crossing_header("ss_hot_fast_rc"))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if re.match(r"\w+ = ", line))
    # the 6 mA tail and its 10-90 % edges, well inside the driver's targets
    assert 6.0 < float(printed["tail_dc_ma"]) < 7.5
    assert 3e-12 < float(printed["pad_rise_ps"]) < 25e-12
