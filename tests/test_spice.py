"""The ngspice runner: corner headers from the lock, and runs that fail must fail."""

from pathlib import Path

import pytest

from vetra import spice

EXPECTED = {"tt": ("tt", 0.70, 25, 1.0), "ss_hot": ("ss", 0.665, 125, 1.15),
            "ss_cold": ("ss", 0.665, -40, 1.15), "ff_hot": ("ff", 0.735, 125, 0.85),
            "ff_cold": ("ff", 0.735, -40, 0.85)}


def test_the_five_corners_are_locked():
    table = spice.corners()
    assert set(table) == set(EXPECTED)
    for name, (process, vdd, temp, scale) in EXPECTED.items():
        corner = table[name]
        assert (corner["process"], corner["vdd"], corner["temp"]) == (process, vdd, temp)
        assert corner["params"]["res_scale"] == scale == corner["params"]["cap_scale"]
        assert corner["params"]["wire_cap"] == pytest.approx(0.15e-15)


@pytest.mark.parametrize("name,model", [("tt", "7nm_TT.pm"), ("ss_cold", "7nm_SS.pm"),
                                        ("ff_hot", "7nm_FF.pm")])
def test_header_picks_the_corner_models(name, model):
    header = spice.corner_header(name)
    assert model in header
    assert f".temp {EXPECTED[name][2]}" in header
    assert f".param vdd={EXPECTED[name][1]}" in header


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        spice.corner_header("nokit_typical")


DIVIDER = """* divider check
.include header.spice
vdd top 0 {vdd}
r1 top mid 1k
r2 mid 0 1k
.op
.control
run
echo "mid_v = $&v(mid)"
echo run_done
.endc
.end
"""


def test_a_known_divider_prints_half_the_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    spice.prepare(tmp_path, "ss_cold", cells=[])
    (tmp_path / "divider.sp").write_text(DIVIDER)
    figures = spice.run(tmp_path / "divider.sp", tmp_path)
    assert figures["mid_v"] == pytest.approx(0.3325, abs=1e-4)


def test_a_deck_error_fails(tmp_path):
    spice.prepare(tmp_path, "tt", cells=[])
    (tmp_path / "bad.sp").write_text(DIVIDER.replace("r2 mid 0 1k", "r2 mid 0 nokit_value"))
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path / "bad.sp", tmp_path)


def test_a_run_without_its_end_marker_fails(tmp_path):
    spice.prepare(tmp_path, "tt", cells=[])
    (tmp_path / "short.sp").write_text(DIVIDER.replace("echo run_done\n", ""))
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path / "short.sp", tmp_path)


def test_an_aborted_transient_fails(tmp_path):
    spice.prepare(tmp_path, "tt", cells=[])
    # two sources fight, so the operating point fails; ngspice still exits 0 and echoes the marker
    deck = DIVIDER.replace(".op", ".tran 1p 1n").replace("r2 mid 0 1k", "r2 mid 0 1k\nv1 a 0 1\nv2 a 0 2")
    (tmp_path / "abort.sp").write_text(deck)
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path / "abort.sp", tmp_path)


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    spice.prepare(tmp_path, "tt", cells=[])
    (tmp_path / "divider.sp").write_text(DIVIDER)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises((spice.SimulationError, FileNotFoundError)):
        spice.run(tmp_path / "divider.sp", tmp_path)


def test_a_failed_start_is_flagged(tmp_path):
    spice.prepare(tmp_path, "tt", cells=[])
    deck = DIVIDER.replace(".op", ".option rshunt=1e9\n.tran 1p 1n").replace(
        "r2 mid 0 1k", "r2 mid 0 1k\nv1 a 0 1\nv2 a 0 2")
    (tmp_path / "flagged.sp").write_text(deck)
    with pytest.raises(spice.SimulationError) as failed:
        spice.run(tmp_path / "flagged.sp", tmp_path)
    assert failed.value.start_failed


def test_a_deck_that_starts_runs_once(tmp_path):
    spice.prepare(tmp_path, "tt", cells=[])
    (tmp_path / "starts.sp").write_text(DIVIDER.replace(".op", ".option rshunt=1e9\n.op"))
    figures = spice.run_starting(tmp_path / "starts.sp", tmp_path)
    assert figures["mid_v"] == pytest.approx(0.35, abs=1e-4)


def test_a_start_that_never_converges_fails(tmp_path):
    spice.prepare(tmp_path, "tt", cells=[])
    deck = DIVIDER.replace(".op", ".option rshunt=1e9\n.tran 1p 1n").replace(
        "r2 mid 0 1k", "r2 mid 0 1k\nv1 a 0 1\nv2 a 0 2")
    (tmp_path / "never.sp").write_text(deck)
    with pytest.raises(spice.SimulationError):
        spice.run_starting(tmp_path / "never.sp", tmp_path, shunts=(1e9, 1e8))


def test_a_deck_without_a_shunt_option_fails(tmp_path):
    spice.prepare(tmp_path, "tt", cells=[])
    (tmp_path / "plain.sp").write_text(DIVIDER)
    with pytest.raises(spice.SimulationError):
        spice.run_starting(tmp_path / "plain.sp", tmp_path)


def test_a_bench_corner_reaches_every_run_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    spice.prepare(tmp_path / "named")
    assert ".temp -40" in (tmp_path / "named" / "header.spice").read_text()
    spice.prepare(tmp_path / "given", "ff_hot")
    assert ".temp 125" in (tmp_path / "given" / "header.spice").read_text()
    monkeypatch.delenv("SIGNOFF_CORNER")
    spice.prepare(tmp_path / "plain")
    assert ".temp 25" in (tmp_path / "plain" / "header.spice").read_text()


TRAN_DIVIDER = DIVIDER.replace(".op", ".option rshunt=1e9\n.tran 1p 10p").replace(
    'echo "mid_v = $&v(mid)"', 'let last = v(mid)[length(v(mid)) - 1]\necho "mid_v = $&last"')


def test_warm_headers_step_from_the_typical_corner_to_the_target(tmp_path):
    spice.prepare(tmp_path, "ss_cold", cells=[])
    steps = spice.warm_headers(tmp_path)
    assert len(steps) == 3
    assert "7nm_TT" in steps[0] and ".temp 25" in steps[0] and "vdd=0.7" in steps[0]
    assert "7nm_SS" in steps[1] and ".temp 25" in steps[1] and "vdd=0.665" in steps[1]
    assert steps[2] == (tmp_path / "header.spice").read_text() and ".temp -40" in steps[2]
    spice.prepare(tmp_path, "tt", cells=[])
    assert len(spice.warm_headers(tmp_path)) == 1


def _nodeset(folder, node):
    lines = (folder / spice.NODESETS).read_text().splitlines()
    assert not any("#" in line for line in lines)
    line = next(line for line in lines if line.startswith(f".nodeset v({node})="))
    return float(line.split("=")[1])


# r1 falls with temperature (1k at 27 C): mid is vdd/1.99 at 25 C and vdd/1.665 at -40 C
COLD_DIVIDER = TRAN_DIVIDER.replace("r1 top mid 1k", "r1 top mid 1k tc1=0.005")


def test_warm_node_sets_are_the_targets_own_operating_point(tmp_path):
    spice.prepare(tmp_path, "ss_cold", cells=[])
    deck = tmp_path / "warm.sp"
    deck.write_text(COLD_DIVIDER)
    assert spice.warm_nodesets(deck, tmp_path) >= 2
    assert "7nm_TT" in (tmp_path / "header_warm.spice").read_text()
    assert ".temp 25" in (tmp_path / "header_warm1.spice").read_text()
    # the last step runs at ss_cold's supply and temperature: not 0.7/1.99 nor 0.665/1.99
    assert _nodeset(tmp_path, "mid") == pytest.approx(0.665 / 1.665, abs=1e-4)
    assert ".nodeset v(mid)=" in (tmp_path / "warm2_warm.sp").read_text()
    # the deck's options go with every step, its analysis does not
    for step in ("warm_warm.sp", "warm1_warm.sp", "warm2_warm.sp"):
        text = (tmp_path / step).read_text()
        assert ".option rshunt=1e9" in text and ".tran" not in text


def test_a_failed_warm_step_leaves_the_last_converged_node_sets(tmp_path, monkeypatch):
    spice.prepare(tmp_path, "ss_cold", cells=[])
    deck = tmp_path / "warm.sp"
    deck.write_text(COLD_DIVIDER)
    real_run = spice.run

    def cold_step_fails(path, folder, timeout=3600):
        if Path(path).name.startswith("warm2_"):
            raise spice.SimulationError("no convergence", start_failed=True)
        return real_run(path, folder, timeout)

    monkeypatch.setattr(spice, "run", cold_step_fails)
    spice.warm_nodesets(deck, tmp_path)
    # ss_cold's supply at 25 C: the step before the cold one (at -40 C it would be 0.3994 V)
    assert _nodeset(tmp_path, "mid") == pytest.approx(0.665 / 1.99, abs=1e-4)
    monkeypatch.setattr(spice, "run", lambda *args, **kw: (_ for _ in ()).throw(
        spice.SimulationError("nothing converges", start_failed=True)))
    with pytest.raises(spice.SimulationError, match="nothing converges"):
        spice.warm_nodesets(deck, tmp_path)


def test_a_failed_start_retries_from_warm_node_sets(tmp_path, monkeypatch):
    spice.prepare(tmp_path, "ss_hot", cells=[])
    deck = tmp_path / "retry.sp"
    deck.write_text(TRAN_DIVIDER)
    real_run = spice.run
    trials = []

    def first_start_fails(path, folder, timeout=3600, on_time=None):
        if Path(path).name == deck.name:
            trials.append(Path(path).read_text())
            if len(trials) == 1:
                raise spice.SimulationError("no start", start_failed=True)
        return real_run(path, folder, timeout)

    monkeypatch.setattr(spice, "run", first_start_fails)
    figures = spice.run_starting(deck, tmp_path)
    assert len(trials) == 2
    assert spice.NODESETS not in trials[0] and f".include {spice.NODESETS}" in trials[1]
    assert figures["mid_v"] == pytest.approx(0.665 / 2, abs=1e-4)


@pytest.mark.parametrize("corner, warm_first", [("ss_cold", True), ("ff_cold", True),
                                                ("tt", False), ("ff_hot", False)])
def test_a_cold_start_takes_the_warm_node_sets_first(tmp_path, monkeypatch, corner, warm_first):
    spice.prepare(tmp_path, corner, cells=[])
    deck = tmp_path / "cold.sp"
    deck.write_text(TRAN_DIVIDER)
    real_run = spice.run
    trials = []

    def record(path, folder, timeout=3600, on_time=None):
        if Path(path).name == deck.name:
            trials.append(Path(path).read_text())
        return real_run(path, folder, timeout)

    monkeypatch.setattr(spice, "run", record)
    spice.run_starting(deck, tmp_path)
    assert len(trials) == 1
    assert (f".include {spice.NODESETS}" in trials[0]) == warm_first


def test_a_deck_without_its_header_cannot_be_warmed(tmp_path):
    spice.prepare(tmp_path, "tt", cells=[])
    deck = tmp_path / "garbled.sp"
    deck.write_text(DIVIDER.replace(".include header.spice", "* no header"))
    with pytest.raises(spice.SimulationError, match="header"):
        spice.warm_nodesets(deck, tmp_path)


# the head of an ASCII raw file that ngspice 45 wrote for a 1 V source on a 1k over 3k divider
DIVIDER_RAW = """Title: * divider
Date: (removed)
Command: ngspice-45
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 59
Variables:
	0	time	time
	1	v(a)	voltage
	2	v(b)	voltage
	3	i(v1)	current
Values:
 0	0.000000000000000e+00
	1.000000000000000e+00
	7.500000000000000e-01
	-2.500000000000000e-04

"""


def test_first_point_of_an_ascii_raw_file(tmp_path):
    (tmp_path / "divider.raw").write_text(DIVIDER_RAW)
    values = spice._first_point(tmp_path / "divider.raw")
    assert values == {"a": pytest.approx(1.0), "b": pytest.approx(0.75)}
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(DIVIDER_RAW.splitlines()[:14]) + "\n")
    with pytest.raises(spice.SimulationError):
        spice._first_point(cut)
    (tmp_path / "text.raw").write_text("not a raw file\n")
    with pytest.raises(spice.SimulationError):
        spice._first_point(tmp_path / "text.raw")


RC_TRAN = """* rc ramp
V1 a 0 pulse(0 1 0 1n 1n 5n 10n)
R1 a b 1k
C1 b 0 1p
.tran 1p 300n 0 1p
.control
run
meas tran vb find v(b) at=293.5n
echo "vb = $&vb"
wrdata rc.txt v(b)
echo run_done
.endc
.end
"""


def test_progress_reports_simulated_time_and_changes_no_figure(tmp_path):
    quiet, watched = tmp_path / "quiet", tmp_path / "watched"
    times = []
    for folder, progress in ((quiet, None), (watched, times.append)):
        spice.prepare(folder, "tt", cells=[])
        (folder / "rc.sp").write_text(RC_TRAN)
        figures = spice.run(folder / "rc.sp", folder, on_time=progress)
        # periodic state of the RC on the trapezoid, integrated by hand: 0.94907
        assert figures["vb"] == pytest.approx(0.94907, abs=1e-3)
    assert times, "ngspice reported no progress"
    assert all(0 < time <= 300e-9 for time in times)
    assert times == sorted(times)
    assert (quiet / "rc.txt").read_bytes() == (watched / "rc.txt").read_bytes()
