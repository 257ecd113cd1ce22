"""The model's block runs: the RC window fit, the flipped-bit response and broken runs."""

import numpy as np
import pytest

from vetra import blockruns, lane, measure, model

UI = model.UI


def test_rc_fit_gives_back_a_known_window():
    t = np.arange(-2 * UI, 24 * UI, 1e-12)
    for tau, delay, lag in ((95e-12, 6e-12, 0.0), (1.4e-9, 14e-12, 10e-12)):
        volts = 0.8e-3
        v = -2 * blockruns.RC_GAIN * volts * model.window(t, UI + delay, UI, tau, lag)
        fitted_tau, fitted_volts, fitted_delay, fitted_lag, error = blockruns.fit_rc(t, v)
        assert fitted_tau == pytest.approx(tau, rel=0.04)
        assert fitted_volts == pytest.approx(volts, rel=0.02)
        assert fitted_delay == pytest.approx(delay, abs=1.1e-12)
        assert fitted_lag == pytest.approx(lag, abs=1.3e-12)
        assert error < 0.01


def test_rc_fit_rejects_a_flat_run():
    t = np.arange(0, 10 * UI, 1e-12)
    with pytest.raises(measure.MeasurementError):
        blockruns.fit_rc(t, np.zeros_like(t))


def test_flipped_patterns_differ_in_four_bits_only():
    sent = blockruns.front_patterns(False)
    flipped = blockruns.front_patterns(True)
    changed = [np.nonzero(a != b)[0].tolist() for a, b in zip(sent, flipped)]
    assert changed == [list(blockruns.VICTIM_FLIPS), [blockruns.AGGRESSOR_FLIPS[0]],
                       [blockruns.AGGRESSOR_FLIPS[1]]]
    assert blockruns.PATTERN_LENGTH % 8 == 0
    # each response has its own window before the next flip
    flips = sorted(blockruns.VICTIM_FLIPS + blockruns.AGGRESSOR_FLIPS)
    assert min(np.diff(flips)) >= blockruns.CROSSTALK_SPAN + 2


def write_front(folder, stim, shift_of_bit, vdd=0.7):
    """A front-end record whose summer output is a known pulse per bit that differs from the
    first run, and whose clocks run at 6 GHz."""
    folder.mkdir(parents=True, exist_ok=True)
    t = np.arange(0, stim.stop, 1e-12)
    columns = []
    summer = np.zeros_like(t)
    for bit, amplitude in shift_of_bit.items():
        launch = stim.start + bit * UI
        summer += amplitude * np.exp(-((t - launch - 200e-12) / 25e-12) ** 2)
    clock = vdd * (np.sin(2 * np.pi * 6e9 * (t - 30e-12)) > 0)
    values = {"sum_p": summer / 2, "sum_n": -summer / 2, "ck6": clock, "tx_pad": 0 * t,
              "rx_pad": summer / 4, "s2d_p": 0 * t, "s2d_n": 0 * t}
    for code in blockruns.CLOCK_CODES:
        values[f"clk0_{code}"] = vdd * (np.sin(2 * np.pi * 6e9 * (t - 30e-12 - code * 1e-12)) > 0)
    for name in blockruns.FRONT_NAMES:
        columns += [t, values[name]]
    np.savetxt(folder / "front.txt", np.array(columns).T)


def test_front_response_gives_back_a_known_pulse(tmp_path):
    _, stim = blockruns.front_end_deck(0.7, "slice")
    sent = blockruns.front_patterns(False)
    write_front(tmp_path / "a", stim, {})
    bumps = {bit: (0.1 if not sent[0][bit] else -0.1) for bit in blockruns.VICTIM_FLIPS}
    bumps[blockruns.AGGRESSOR_FLIPS[0]] = 0.004 if not sent[1][blockruns.AGGRESSOR_FLIPS[0]] else -0.004
    bumps[blockruns.AGGRESSOR_FLIPS[1]] = -0.002 if not sent[2][blockruns.AGGRESSOR_FLIPS[1]] else 0.002
    write_front(tmp_path / "b", stim, bumps)
    grid, pulse, crosstalk, gain, code_times, _, _ = blockruns.front_response(
        [tmp_path / "a", tmp_path / "b"], stim, 0.7)
    assert grid[np.argmax(pulse)] == pytest.approx(200e-12, abs=1e-12)
    assert np.max(pulse) == pytest.approx(0.1, rel=1e-3)
    assert np.max(crosstalk[0]) == pytest.approx(0.004, rel=1e-2)
    assert np.min(crosstalk[1]) == pytest.approx(-0.002, rel=1e-2)
    assert gain == pytest.approx(4.0, rel=1e-3)
    assert code_times[32] - code_times[0] == pytest.approx(32e-12, abs=1e-12)


def test_missing_or_garbled_block_runs_fail(tmp_path):
    with pytest.raises(measure.MeasurementError):
        blockruns.analyse(tmp_path, 0.7)
    _, stim = blockruns.front_end_deck(0.7, "slice")
    write_front(tmp_path / "front", stim, {})
    (tmp_path / "front_flipped").mkdir()
    (tmp_path / "front_flipped" / "front.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(measure.MeasurementError):
        blockruns.analyse(tmp_path, 0.7)


def test_a_flip_that_moves_nothing_fails(tmp_path):
    _, stim = blockruns.front_end_deck(0.7, "slice")
    write_front(tmp_path / "a", stim, {})
    write_front(tmp_path / "b", stim, {})
    with pytest.raises(measure.MeasurementError):
        blockruns.front_response([tmp_path / "a", tmp_path / "b"], stim, 0.7)


def test_block_decks_pass_the_corner_check():
    for flipped in (False, True):
        text, _ = blockruns.front_end_deck(0.7, "slice", flipped=flipped)
        assert lane.check_corners(text) >= 2e-12


def test_each_bench_makes_its_own_block_runs(tmp_path, monkeypatch):
    made = []
    monkeypatch.setattr(blockruns, "make_all", lambda folder, *args: (made.append(folder),
                                                                      folder.mkdir(parents=True)))
    monkeypatch.setattr(blockruns, "analyse", lambda folder, *args: ("corner", {"folder": folder}))
    (tmp_path / "lane" / "blocks").mkdir(parents=True)
    (tmp_path / "lane" / "blocks" / "stale.txt").write_text("from an earlier run\n")
    first = blockruns.run_all(tmp_path / "model" / "blocks", 0.7)
    second = blockruns.run_all(tmp_path / "lane" / "blocks", 0.7)
    assert made == [tmp_path / "model" / "blocks", tmp_path / "lane" / "blocks"]
    assert first[1]["folder"] != second[1]["folder"]
    assert not (tmp_path / "lane" / "blocks" / "stale.txt").exists()
    assert not any(path.is_symlink() for path in tmp_path.rglob("*"))
