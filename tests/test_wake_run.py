"""The bias wake run's analysis on synthetic records, and its deck."""

import math
import re

import numpy as np
import pytest

from vetra import lane, measure, spice, wake_run

VDD = 0.7
STEP = 1e-12
EN_AT = 1e-9
STOP = 12e-9
FINAL = 400e-6
IDLE = 2e-9
CODES = {"ph": 45, "eh": 6, "oh": 6, "ea": 6, "oa": 6, "eb": 27, "ob": 27, "fc": 0, "sc": 6, "xl": 34}


def en_wave(t):
    return np.clip((t - EN_AT) / wake_run.EN_EDGE, 0.0, 1.0) * VDD


def en_crossing():
    return EN_AT + wake_run.EN_EDGE / 2


def exponential(t, tau, final=FINAL):
    x = np.clip(t - en_crossing(), 0.0, None)
    return IDLE + (final - IDLE) * (1 - np.exp(-x / tau))


def write_record(folder, currents, stop=STOP):
    """A wake record with the given block currents; the converters draw a constant 135 uA."""
    t = np.arange(0.0, stop + STEP / 2, STEP)
    columns = [en_wave(t)] + [shape(t) for shape in currents.values()] + [np.full_like(t, 135e-6)]
    table = np.column_stack([value for column in columns for value in (t, column)])
    path = folder / wake_run.DATA_FILE
    np.savetxt(path, table, fmt="%.9e")
    meta = wake_run.Meta(vdd=VDD, en_at=EN_AT, stop=stop, blocks=tuple(currents))
    return path, meta


def test_exponential_settles_at_ln20_tau(tmp_path):
    tau = 0.4e-9
    path, meta = write_record(tmp_path, {"bias": lambda t: exponential(t, tau)})
    wake = wake_run.analyse(path, meta, VDD)
    assert wake.settle["bias"] == pytest.approx(math.log(20) * tau, rel=0.02)
    assert wake.wake_s == wake.settle["bias"]
    assert wake.idle["bias"] == pytest.approx(IDLE, rel=1e-3)
    assert wake.final["bias"] == pytest.approx(FINAL, rel=1e-3)
    assert wake.en_time == pytest.approx(en_crossing(), abs=0.1e-12)


def test_folder_reads_like_the_file(tmp_path):
    path, meta = write_record(tmp_path, {"bias": lambda t: exponential(t, 0.4e-9)})
    assert wake_run.analyse(tmp_path, meta, VDD) == wake_run.analyse(path, meta, VDD)


@pytest.mark.parametrize("order", [("s2d", "sume"), ("sume", "s2d")])
def test_largest_time_does_not_depend_on_the_order(tmp_path, order):
    taus = {"s2d": 0.3e-9, "sume": 0.7e-9}
    path, meta = write_record(tmp_path, {name: (lambda t, tau=taus[name]: exponential(t, tau)) for name in order})
    wake = wake_run.analyse(path, meta, VDD)
    assert wake.slowest == "sume"
    assert wake.wake_s == pytest.approx(math.log(20) * 0.7e-9, rel=0.02)
    assert wake.settle["s2d"] == pytest.approx(math.log(20) * 0.3e-9, rel=0.02)


def test_ringing_is_timed_at_its_last_excursion(tmp_path):
    # 20 % ringing at 2 GHz for 3 ns, ending at a zero of the sine
    amplitude, frequency, ringing = 0.2, 2e9, 3e-9
    omega = 2 * math.pi * frequency

    def current(t):
        x = t - en_crossing()
        ring = np.where((x > 0) & (x < ringing), amplitude * np.sin(omega * x), 0.0)
        return np.where(x > 0, FINAL * (1 + ring), IDLE)

    path, meta = write_record(tmp_path, {"rcs": current})
    wake = wake_run.analyse(path, meta, VDD)
    expected = ringing - math.asin(wake_run.BAND / amplitude) / omega
    assert wake.settle["rcs"] == pytest.approx(expected, rel=0.02)


def test_a_current_that_never_settles_raises(tmp_path):
    path, meta = write_record(tmp_path, {"s2d": lambda t: exponential(t, 0.3e-9),
                                         "rcs": lambda t: exponential(t, 6e-9)})
    with pytest.raises(wake_run.NotSettled, match="rcs"):
        wake_run.analyse(path, meta, VDD)


def test_a_block_that_never_turns_on_raises(tmp_path):
    path, meta = write_record(tmp_path, {"lae": lambda t: exponential(t, 0.3e-9, final=1e-6)})
    with pytest.raises(measure.MeasurementError, match="never turned on"):
        wake_run.analyse(path, meta, VDD)


def test_a_missing_file_raises(tmp_path):
    meta = wake_run.Meta(vdd=VDD)
    with pytest.raises(measure.MeasurementError):
        wake_run.analyse(tmp_path / "none.txt", meta, VDD)
    with pytest.raises(measure.MeasurementError):
        wake_run.analyse(tmp_path, meta, VDD)


def test_a_garbled_file_raises(tmp_path):
    path, meta = write_record(tmp_path, {"bias": lambda t: exponential(t, 0.4e-9)})
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        wake_run.analyse(path, meta, VDD)
    path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        wake_run.analyse(path, meta, VDD)


def test_a_record_ending_before_en_raises(tmp_path):
    path, meta = write_record(tmp_path, {"bias": lambda t: exponential(t, 0.4e-9)}, stop=0.9e-9)
    with pytest.raises(measure.MeasurementError):
        wake_run.analyse(path, meta, VDD)


def test_deck_holds_every_block_on_its_own_ammeter():
    text, meta = wake_run.deck(VDD, CODES)
    lane.check_corners(text)
    lines = text.splitlines()
    for name in wake_run.BLOCKS:
        assert f"Vi_{name} vdd vdd_{name} 0" in lines
        users = [line for line in lines if line.startswith("x") and f" vdd_{name} " in line]
        assert len(users) == 1, name
        assert f"i(Vi_{name})" in meta.vectors
    assert ".option method=gear maxord=2 trtol=1 chgtol=1e-16 rshunt=1e9 sparse gminsteps=0" in lines
    assert meta.names[0] == "en" and len(meta.names) == len(meta.vectors)


def test_deck_loads_every_local_net_with_wire_cap():
    text, _ = wake_run.deck(VDD, CODES)
    lines = text.splitlines()
    loaded = {line.split()[1] for line in lines if line.startswith("Cw_")}
    nets = set()
    for line in lines:
        if line.startswith("x"):
            words = [word for word in line.split() if "=" not in word]
            nets.update(words[1:-1])
    # bias outputs carry their wire load inside the bias cell
    outside = {"vdd", "vss", "tiehi"} | {f"ib_{name}" for name in wake_run.BIAS_OUTPUTS}
    assert nets - outside - loaded == set()


def test_a_stalled_transient_is_run_again_with_another_shunt(tmp_path, monkeypatch):
    used = []

    def fake_run(deck, folder, shunts=spice.SHUNTS):
        used.append(shunts[0])
        deck.write_text(re.sub(r"rshunt=\S+", f"rshunt={shunts[0]:g}", deck.read_text()))
        if len(used) == 1:
            (folder / "wake.log").write_text("doAnalyses: TRAN:  Timestep too small; trouble with node\n")
            raise spice.SimulationError("wake.sp: ngspice exit 1")
        write_record(folder, {name: (lambda t: exponential(t, 0.4e-9)) for name in wake_run.BLOCKS}, stop=12e-9)
        return {}

    monkeypatch.setattr(spice, "prepare", lambda folder, corner=None: folder.mkdir(exist_ok=True))
    monkeypatch.setattr(spice, "run_starting", fake_run)
    wake = wake_run.run(tmp_path / "run", VDD, CODES)
    assert used == [shunt for shunt, _ in wake_run.TRANSIENT_TRIES[:2]]
    assert "rshunt=1e+08" in wake.options
    assert wake.wake_s == pytest.approx(math.log(20) * 0.4e-9, rel=0.02)


def test_a_transient_stalled_at_both_shunts_is_run_again_with_shorter_steps(tmp_path, monkeypatch):
    tran = []

    def fake_run(deck, folder, shunts=spice.SHUNTS):
        text = deck.read_text()
        tran.append(next(line for line in text.splitlines() if line.startswith(".tran")).split()[-1])
        if len(tran) < 4:
            (folder / "wake.log").write_text("doAnalyses: TRAN:  Timestep too small; trouble with node\n")
            raise spice.SimulationError("wake.sp: ngspice exit 1")
        write_record(folder, {name: (lambda t: exponential(t, 0.4e-9)) for name in wake_run.BLOCKS}, stop=12e-9)
        return {}

    monkeypatch.setattr(spice, "prepare", lambda folder, corner=None: folder.mkdir(exist_ok=True))
    monkeypatch.setattr(spice, "run_starting", fake_run)
    wake_run.run(tmp_path / "run", VDD, CODES)
    assert [float(step) for step in tran] == pytest.approx([500e-12, 500e-12, 100e-12, 50e-12])


def test_a_transient_stalled_at_every_try_fails(tmp_path, monkeypatch):
    def fake_run(deck, folder, shunts=spice.SHUNTS):
        (folder / "wake.log").write_text("doAnalyses: TRAN:  Timestep too small; trouble with node\n")
        raise spice.SimulationError("wake.sp: ngspice exit 1")

    monkeypatch.setattr(spice, "prepare", lambda folder, corner=None: folder.mkdir(exist_ok=True))
    monkeypatch.setattr(spice, "run_starting", fake_run)
    with pytest.raises(spice.SimulationError):
        wake_run.run(tmp_path / "run", VDD, CODES)


def test_another_failure_is_not_run_again(tmp_path, monkeypatch):
    calls = []

    def fake_run(deck, folder, shunts=spice.SHUNTS):
        calls.append(deck)
        (folder / "wake.log").write_text("Error: no such subcircuit\n")
        raise spice.SimulationError("wake.sp: ngspice exit 1")

    monkeypatch.setattr(spice, "prepare", lambda folder, corner=None: folder.mkdir(exist_ok=True))
    monkeypatch.setattr(spice, "run_starting", fake_run)
    with pytest.raises(spice.SimulationError):
        wake_run.run(tmp_path / "run", VDD, CODES)
    assert len(calls) == 1


def instance(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return line.split()


def bits(words):
    assert set(words) <= {"tiehi", "vss"}
    return [1 if word == "tiehi" else 0 for word in words]


def value(words, signed=False):
    code = sum(bit << place for place, bit in enumerate(bits(words)))
    if signed and code >= 1 << (len(words) - 1):
        code -= 1 << len(words)
    return code


@pytest.mark.parametrize("even, odd", [(5, 40), (40, 5)])
def test_deck_puts_each_code_on_its_own_bus(even, odd):
    codes = dict(CODES, eh=even, oh=odd, ea=even + 1, oa=odd + 1, eb=even + 2, ob=odd + 2, fc=even % 16,
                 sc=odd % 16, xl=-odd)
    text, _ = wake_run.deck(VDD, codes)
    for name, side in (("xsume", "e"), ("xsumo", "o")):
        words = instance(text, name)
        assert value(words[11:17]) == codes[side + "h"]
        assert value(words[17:23]) == codes[side + "a"]
        assert value(words[23:29]) == codes[side + "b"]
    assert value(instance(text, "xrcf")[9:13]) == codes["fc"]
    assert value(instance(text, "xrcs")[9:13]) == codes["sc"]
    assert value(instance(text, "xslx")[13:20], signed=True) == -odd


def test_deck_holds_offsets_and_trims_at_zero():
    text, _ = wake_run.deck(VDD, CODES)
    assert bits(instance(text, "xs2d")[5:11]) == [0] * 6
    for name in ("xsume", "xsumo"):
        assert bits(instance(text, name)[29:35]) == [0] * 6
    for name in ("xsle", "xslx", "xslo"):
        assert bits(instance(text, name)[7:13]) == [0] * 6
    for name in ("xsle", "xslo"):
        assert instance(text, name)[13:] == ["ib_" + name[1:], "en", "vdd_" + name[1:], "vss", "rx_dslicer"]


def test_deck_needs_the_codes():
    with pytest.raises(TypeError):
        wake_run.deck(VDD)
    with pytest.raises(ValueError):
        wake_run.deck(VDD, None)


@pytest.mark.parametrize("change", [
    {"sc": None},            # missing
    {"sx": 3},               # not a code of the slice
    {"st": 32},              # outside the trim's signed six bits
    {"et": 1.5},
    {"sc": 5.5},             # not an integer
    {"sc": "5"},
    {"sc": 16},              # outside the pole code's four bits
    {"xl": 64},              # outside the level's signed seven bits
    {"eh": -1},
])
def test_garbled_codes_raise(change):
    codes = dict(CODES)
    for name, code in change.items():
        if code is None:
            del codes[name]
        else:
            codes[name] = code
    with pytest.raises(ValueError):
        wake_run.deck(VDD, codes)


def test_numpy_integers_are_codes():
    codes = {name: np.int64(code) for name, code in CODES.items()}
    assert wake_run.deck(VDD, codes)[0] == wake_run.deck(VDD, CODES)[0]


def test_run_writes_the_codes_it_is_given(tmp_path, monkeypatch):
    def fake_run(deck, folder, shunts=spice.SHUNTS):
        write_record(folder, {name: (lambda t: exponential(t, 0.4e-9)) for name in wake_run.BLOCKS})
        return {}

    monkeypatch.setattr(spice, "prepare", lambda folder, corner=None: folder.mkdir(exist_ok=True))
    monkeypatch.setattr(spice, "run_starting", fake_run)
    for pole in (3, 12):
        wake_run.run(tmp_path / "run", VDD, dict(CODES, sc=pole))
        text = (tmp_path / "run" / wake_run.DECK_FILE).read_text()
        assert value(instance(text, "xrcs")[9:13]) == pole
    with pytest.raises(ValueError):
        wake_run.run(tmp_path / "run", VDD, dict(CODES, fc=None))


def test_a_run_not_settled_is_made_again_longer(tmp_path, monkeypatch):
    stops = []

    def fake_run(deck, folder, shunts=spice.SHUNTS):
        stop = float(re.search(r"^\.tran \S+ (\S+)", deck.read_text(), re.M).group(1))
        stops.append(stop)
        taus = {name: 1.5e-9 if name == "rcs" else 0.4e-9 for name in wake_run.BLOCKS}
        write_record(folder, {name: (lambda t, tau=tau: exponential(t, tau)) for name, tau in taus.items()},
                     stop=stop)
        return {}

    monkeypatch.setattr(spice, "prepare", lambda folder, corner=None: folder.mkdir(exist_ok=True))
    monkeypatch.setattr(spice, "run_starting", fake_run)
    wake = wake_run.run(tmp_path / "run", VDD, CODES, stops=(8e-9, 16e-9))
    assert stops == [8e-9, 16e-9]
    assert wake.slowest == "rcs"
    assert wake.wake_s == pytest.approx(math.log(20) * 1.5e-9, rel=0.02)


def test_a_run_that_never_settles_raises_after_the_longest(tmp_path, monkeypatch):
    stops = []

    def fake_run(deck, folder, shunts=spice.SHUNTS):
        stop = float(re.search(r"^\.tran \S+ (\S+) 0 (\S+)", deck.read_text(), re.M).group(1))
        stops.append(stop)
        taus = {name: 4e-9 if name == "rcs" else 0.4e-9 for name in wake_run.BLOCKS}
        write_record(folder, {name: (lambda t, tau=tau: exponential(t, tau)) for name, tau in taus.items()},
                     stop=stop)
        return {}

    monkeypatch.setattr(spice, "prepare", lambda folder, corner=None: folder.mkdir(exist_ok=True))
    monkeypatch.setattr(spice, "run_starting", fake_run)
    with pytest.raises(wake_run.NotSettled, match="rcs"):
        wake_run.run(tmp_path / "run", VDD, CODES, stops=(8e-9, 16e-9))
    assert stops == [8e-9, 16e-9]


def test_deck_runs_to_its_stop_with_the_largest_step():
    text, meta = wake_run.deck(VDD, CODES, stop=160e-9)
    tran = next(line for line in text.splitlines() if line.startswith(".tran"))
    assert tran.split()[1:3] == ["1p", "1.6000e-07"]
    assert float(tran.split()[4]) == wake_run.MAX_STEP
    assert meta.stop == 160e-9
    assert wake_run.STOP_STEPS == tuple(sorted(wake_run.STOP_STEPS))


def test_codes_from_the_command_line():
    text = ",".join(f"{name}={code}" for name, code in CODES.items())
    assert wake_run.parse_codes(text) == CODES
    for garbled in ("sc=5,sc=6", "sc", "sc=five", "sc=5.5"):
        with pytest.raises(Exception):
            wake_run.parse_codes(garbled)


def test_calibration_codes_reach_the_deck():
    trimmed = wake_run.deck(VDD, dict(CODES, st=-3, et=2))[0]
    assert trimmed != wake_run.deck(VDD, CODES)[0]
    assert trimmed == wake_run.deck(VDD, dict(CODES, st=-3, et=2, eo=0))[0]
