"""The model's block runs: the RC window fit, the flipped-bit response and broken runs."""

import re
import types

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


def write_front(folder, stim, shift_of_bit, vdd=0.7, stop=None, swap=False):
    """A front-end record whose summer output is a known pulse per bit that differs from the
    first run, and whose slicer clock runs at 6 GHz."""
    folder.mkdir(parents=True, exist_ok=True)
    t = np.arange(0, blockruns.front_stop(stim) if stop is None else stop, 1e-12)
    summer = np.zeros_like(t)
    for bit, amplitude in shift_of_bit.items():
        launch = stim.start + bit * UI
        summer += amplitude * np.exp(-((t - launch - 200e-12) / 25e-12) ** 2)
    clock = vdd * (np.sin(2 * np.pi * 6e9 * (t - 30e-12)) > 0)
    sign = -1 if swap else 1
    values = {"sum_p": sign * summer / 2, "sum_n": -sign * summer / 2, "rx_pad": summer / 4,
              "clk0_sl": clock}
    columns = []
    for name in blockruns.FRONT_NAMES:
        columns += [t, values[name]]
    np.savetxt(folder / "front.txt", np.array(columns).T)


def flip_bumps(victim=0.1, aggressor_a=0.004, aggressor_b=-0.002):
    """Summer bumps of the flipped run, each signed by the direction of its bit's flip."""
    sent = blockruns.front_patterns(False)
    bumps = {bit: victim if not sent[0][bit] else -victim for bit in blockruns.VICTIM_FLIPS}
    a, b = blockruns.AGGRESSOR_FLIPS
    bumps[a] = aggressor_a if not sent[1][a] else -aggressor_a
    bumps[b] = aggressor_b if not sent[2][b] else -aggressor_b
    return bumps


def test_front_response_gives_back_a_known_pulse(tmp_path):
    _, stim = blockruns.front_end_deck(0.7, "slice")
    write_front(tmp_path / "a", stim, {})
    write_front(tmp_path / "b", stim, flip_bumps())
    grid, pulse, crosstalk, gain, extras = blockruns.front_response(
        [tmp_path / "a", tmp_path / "b"], stim, 0.7)
    assert grid[np.argmax(pulse)] == pytest.approx(200e-12, abs=1e-12)
    assert np.max(pulse) == pytest.approx(0.1, rel=1e-3)
    assert np.max(crosstalk[0]) == pytest.approx(0.004, rel=1e-2)
    assert np.min(crosstalk[1]) == pytest.approx(-0.002, rel=1e-2)
    assert crosstalk[0].size == crosstalk[1].size == grid.size
    assert gain == pytest.approx(4.0, rel=1e-3)


def test_front_response_takes_each_aggressor_from_its_own_flip(tmp_path):
    _, stim = blockruns.front_end_deck(0.7, "slice")
    write_front(tmp_path / "a", stim, {})
    write_front(tmp_path / "b", stim, flip_bumps(aggressor_a=-0.003, aggressor_b=0.005))
    _, _, crosstalk, _, _ = blockruns.front_response([tmp_path / "a", tmp_path / "b"], stim, 0.7)
    assert np.min(crosstalk[0]) == pytest.approx(-0.003, rel=1e-2)
    assert np.max(crosstalk[1]) == pytest.approx(0.005, rel=1e-2)


def test_front_response_rejects_an_inverted_summer(tmp_path):
    _, stim = blockruns.front_end_deck(0.7, "slice")
    write_front(tmp_path / "a", stim, {}, swap=True)
    write_front(tmp_path / "b", stim, flip_bumps(), swap=True)
    with pytest.raises(measure.MeasurementError):
        blockruns.front_response([tmp_path / "a", tmp_path / "b"], stim, 0.7)


def test_front_response_rejects_a_record_that_ends_early(tmp_path):
    _, stim = blockruns.front_end_deck(0.7, "slice")
    short = blockruns.front_stop(stim) - 2 * UI
    write_front(tmp_path / "a", stim, {}, stop=short)
    write_front(tmp_path / "b", stim, flip_bumps(), stop=short)
    with pytest.raises(measure.MeasurementError):
        blockruns.front_response([tmp_path / "a", tmp_path / "b"], stim, 0.7)


def write_clock(folder, stim, phases, drift=0.0, vdd=0.7, stop=None):
    """A clock record whose buffer at each code rises at phases[code] after each bit pair's
    launch, moving by `drift` seconds a period."""
    folder.mkdir(parents=True, exist_ok=True)
    stop = blockruns.clock_begins(stim, "slice") + blockruns.CLOCK_RUN if stop is None else stop
    t = np.arange(0, stop, 0.5e-12)
    period = 2 * UI
    def leg(shift):
        return vdd / 2 * (1 + np.tanh(5 * np.sin(2 * np.pi * (t - stim.start - shift) / period)))

    values = {"ck6": leg(0.0)}
    for code, phase in phases.items():
        values[f"clk0_{code}"] = leg(phase + drift * (t - stim.start) / period)
    columns = []
    for name in blockruns.CLOCK_NAMES:
        columns += [t, values[name]]
    np.savetxt(folder / "clock.txt", np.array(columns).T)


def test_clock_arrival_gives_back_known_phases(tmp_path):
    _, stim = blockruns.front_end_deck(0.7, "slice")
    write_clock(tmp_path, stim, {0: 40e-12, 32: 86e-12, 63: 131e-12})
    code_times, _, extras = blockruns.clock_arrival(tmp_path, stim, 0.7)
    assert code_times[0] == pytest.approx(40e-12, abs=0.05e-12)
    assert code_times[32] == pytest.approx(86e-12, abs=0.05e-12)
    assert code_times[63] == pytest.approx(131e-12, abs=0.05e-12)
    assert code_times[16] == pytest.approx(63e-12, abs=0.05e-12)
    assert extras["trim_span_ps"] == pytest.approx(91.0, abs=0.1)


def test_clock_arrival_carries_a_trim_past_one_period(tmp_path):
    # code 63 arrives more than a clock period after code 0, in either order of the raw phases
    _, stim = blockruns.front_end_deck(0.7, "slice")
    period = 2 * UI
    for start in (20e-12, 100e-12):
        write_clock(tmp_path, stim, {0: start, 32: start + 95e-12, 63: (start + 180e-12) % period})
        code_times, _, extras = blockruns.clock_arrival(tmp_path, stim, 0.7)
        assert code_times[63] - code_times[0] == pytest.approx(180e-12, abs=0.05e-12)
        assert np.all(np.diff(code_times) > 0)


def test_clock_arrival_rejects_a_clock_still_settling(tmp_path):
    _, stim = blockruns.front_end_deck(0.7, "slice")
    write_clock(tmp_path, stim, {0: 40e-12, 32: 86e-12, 63: 131e-12}, drift=0.3e-12)
    with pytest.raises(measure.MeasurementError):
        blockruns.clock_arrival(tmp_path, stim, 0.7)


@pytest.mark.parametrize("settles_at, runs", [(0, 1), (1, 2), (2, None)])
def test_clock_run_goes_longer_while_the_clock_moves(tmp_path, monkeypatch, settles_at, runs):
    _, stim = blockruns.front_end_deck(0.7, "slice")
    lengths = []

    def fake_run(folder, text, name, behavioural):
        stop = lane.spice_number(re.search(r"^\.tran 1p (\S+)", text, re.M).group(1))
        lengths.append(stop - blockruns.clock_begins(stim, "slice"))
        drift = 0.0 if len(lengths) > settles_at else 0.3e-12
        write_clock(folder, stim, {0: 40e-12, 32: 86e-12, 63: 131e-12}, drift=drift, stop=stop)
        return folder

    monkeypatch.setattr(blockruns, "_run", fake_run)
    if runs is None:
        with pytest.raises(blockruns.ClockNotSettled):
            blockruns.clock_run(tmp_path, 0.7)
        runs = len(blockruns.CLOCK_RUNS)
    else:
        blockruns.clock_run(tmp_path, 0.7)
    assert lengths == pytest.approx(list(blockruns.CLOCK_RUNS[:runs]), abs=1e-13)


def test_clock_arrival_rejects_a_dead_or_garbled_clock(tmp_path):
    _, stim = blockruns.front_end_deck(0.7, "slice")
    with pytest.raises(measure.MeasurementError):
        blockruns.clock_arrival(tmp_path, stim, 0.7)
    write_clock(tmp_path, stim, {0: 40e-12, 32: 86e-12, 63: 131e-12}, stop=0.3e-9)
    with pytest.raises(measure.MeasurementError):
        blockruns.clock_arrival(tmp_path, stim, 0.7)
    (tmp_path / "clock.txt").write_text("0 1\n1 nan x\n")
    with pytest.raises(measure.MeasurementError):
        blockruns.clock_arrival(tmp_path, stim, 0.7)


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
    assert lane.check_corners(blockruns.clock_deck(0.7, "slice")[0]) >= 2e-12


def test_front_runs_stop_after_the_last_window_and_clock_only_their_slicers():
    text, stim = blockruns.front_end_deck(0.7, "slice")
    stop = lane.spice_number(next(line for line in text.splitlines() if line.startswith(".tran")).split()[2])
    last = max([bit + blockruns.PULSE_SPAN for bit in blockruns.VICTIM_FLIPS]
               + [bit + blockruns.CROSSTALK_SPAN for bit in blockruns.AGGRESSOR_FLIPS])
    assert stim.start + last * UI < stop < stim.start + (last + 1) * UI
    buffers = [line for line in text.splitlines() if line.endswith("rx_clkbuf")]
    assert len(buffers) == 1 and "clk0_sl" in buffers[0]


def source_level(line, time, stop):
    """A PWL source's value at `time`, as a fraction of vdd."""
    points = [(t, 1.0 if "vdd" in value else float(value)) for t, value in lane.source_points(line, stop)]
    return float(np.interp(time, *zip(*points)))


def test_front_deck_feeds_the_last_mux_even_and_odd_bits():
    for flipped in (False, True):
        text, stim = blockruns.front_end_deck(0.7, "slice", flipped=flipped)
        lines = text.splitlines()
        assert not any(line.endswith(" tx_slice") for line in lines)
        assert len([line for line in lines if line.endswith(" bias")]) == 1
        assert [line for line in lines if line.endswith(" tx_mux2hr")] == ["xtxm y0 y1 ck6 ck6b hp hn vdd vss tx_mux2hr"]
        stop = blockruns.front_stop(stim)
        y0, y1 = (next(line for line in lines if line.startswith(f"V{node} ")) for node in ("y0", "y1"))
        for index, bit in enumerate(stim.bits):
            slot = stim.start + index * UI
            if slot > stop:
                break
            # y0 holds an even bit over its slot (ck low); y1 holds an odd bit up to the ck
            # rise that opens its slot, where the mux's latch closes
            source, times = (y0, (slot, slot + 0.9 * UI)) if index % 2 == 0 else (y1, (slot - 0.5 * UI, slot))
            assert [source_level(source, time, stop) for time in times] == [bit, bit], index
        # every input edge a fixed time after a ck rise, which opens no slot
        corners = np.concatenate([np.array([t for t, _ in lane.source_points(line, stop)][1:]) for line in (y0, y1)])
        middles = corners.reshape(-1, 2).mean(axis=1)
        late = (middles - lane.TX_START.first_rise) % lane.TX_START.period
        assert np.allclose(late, blockruns.TX_MUX_DELAY, atol=1e-15)
    # the run starts whole ck periods before the slice's first slot, as the clock run counts them
    lead = (blockruns._front_stimulus("slice").start - stim.start) / lane.TX_START.period
    assert lead == pytest.approx(blockruns.FRONT_LEAD) and lead == round(lead)


def test_clock_run_holds_a_buffer_at_each_code():
    text, _ = blockruns.clock_deck(0.7, "slice")
    buffers = [line.split() for line in text.splitlines() if line.endswith("rx_clkbuf")]
    assert len(buffers) == len(blockruns.CLOCK_CODES)
    for words, code in zip(buffers, blockruns.CLOCK_CODES):
        ties = words[3:9]
        assert sum(1 << bit for bit, net in enumerate(ties) if net == "tiehi") == code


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



def kicks(t, edge):
    """Slicer kicks on a summer output: 20 mV spikes after every clock edge, the same each period."""
    age = (t - edge) % UI
    return 0.04 * np.exp(-age / 8e-12) * (1 - np.exp(-age / 3e-12)) ** 2


def test_kickback_is_taken_off_and_the_response_kept():
    t = np.arange(0.0, 30 * UI, 0.5e-12)
    edge = 8 * UI + 3e-12
    response = -0.004 * model.window(t, edge + UI, UI, 150e-12, 5e-12)
    v = 0.3 + kicks(t, edge) + response
    cleaned = blockruns.without_kickback(t, v, edge)
    # within 2 % of the kicks' 14 mV peak, and the 4 mV response whole
    assert np.max(np.abs(cleaned - response)) < 3e-4
    assert np.min(cleaned) == pytest.approx(np.min(response), abs=3e-4)
    with pytest.raises(measure.MeasurementError):
        blockruns.without_kickback(t, v, 3 * UI)


TAPS = {"fast": {0: (60e-12, 0.9e-3, 6e-12, 5e-12), 8: (180e-12, 0.7e-3, 7e-12, 5e-12),
                 15: (300e-12, 0.6e-3, 8e-12, 7.5e-12)},
        "slow": {0: (250e-12, 0.5e-3, 5e-12, 5e-12), 8: (1.0e-9, 0.45e-3, 6e-12, 5e-12),
                 15: (1.9e-9, 0.4e-3, 7e-12, 7.5e-12)}}


def tap_record(taps=TAPS, swap_slow=False, step=1e-12):
    """A tap run's record: each tap's window on its own summer, with 4 mV slicer kicks."""
    _, rise = blockruns.tap_deck(0.7)
    edge = rise - blockruns.DECISION_DELAY
    t = np.arange(0.0, blockruns.TAP_START + blockruns.TAP_LENGTH * UI, step)
    data = {"clk0": (t, 0.35 + 0.35 * np.sign(np.sin(np.pi * (t - blockruns.TAP_START) / UI)))}
    for code in blockruns.POLE_CODES:
        for which, gain in (("fast", blockruns.RC_GAIN), ("slow", blockruns.SLOW_GAIN)):
            tau, volts, delay, lag = taps[which][code]
            v = -2 * gain * volts * model.window(t - edge, UI + delay, UI, tau, lag)
            if swap_slow and which == "slow":
                v = -v
            v += 0.3 * kicks(t, edge)
            data[f"s{which[0]}{code}_p"] = (t, 0.55 + v / 2)
            data[f"s{which[0]}{code}_n"] = (t, 0.55 - v / 2)
    return data, rise


def test_rc_taps_give_back_known_windows():
    data, rise = tap_record()
    fast, slow, fits = blockruns.rc_taps(data, rise)
    for tap, which in ((fast, "fast"), (slow, "slow")):
        assert list(tap.codes) == list(blockruns.POLE_CODES)
        for k, code in enumerate(blockruns.POLE_CODES):
            tau, volts, delay, lag = TAPS[which][code]
            assert tap.taus[k] == pytest.approx(tau, rel=0.04)
            assert tap.volts_per_code[k] == pytest.approx(volts, rel=0.04)
            # Only the stretches before the sampling edges are fitted, and there a later drive
            # and a softer edge look alike: their sum is measured, not each.
            assert tap.delays[k] + tap.lags[k] == pytest.approx(delay + lag, abs=1.6e-12)
            assert fits[f"{which[0]}{code}"]["fit_error_pct"] < 3


def test_rc_taps_refuse_a_swapped_tap():
    data, rise = tap_record(swap_slow=True)
    with pytest.raises(measure.MeasurementError, match="adds to the summer output"):
        blockruns.rc_taps(data, rise)


def test_rc_taps_refuse_a_tau_that_falls_with_the_code():
    taps = {"fast": dict(TAPS["fast"]), "slow": TAPS["slow"]}
    taps["fast"][8], taps["fast"][15] = taps["fast"][15], taps["fast"][8]
    data, rise = tap_record(taps)
    with pytest.raises(measure.MeasurementError, match="does not rise"):
        blockruns.rc_taps(data, rise)


def test_rc_taps_refuse_a_garbled_record():
    data, rise = tap_record()
    t, v = data[f"sf{blockruns.POLE_CODES[1]}_p"]
    data[f"sf{blockruns.POLE_CODES[1]}_p"] = (t, np.where(t > 1.5e-9, np.nan, v))
    with pytest.raises(measure.MeasurementError):
        blockruns.rc_taps(data, rise)
    data, rise = tap_record()
    del data[f"ss{blockruns.POLE_CODES[0]}_n"]
    with pytest.raises((measure.MeasurementError, KeyError)):
        blockruns.rc_taps(data, rise)


def test_tap_deck_loads_each_tap_as_the_slice_does():
    text, _ = blockruns.tap_deck(0.7)
    assert lane.check_corners(text) >= 2e-12
    for code in blockruns.POLE_CODES:
        fast, slow = f"rcf{code}_p rcf{code}_n", f"rcs{code}_p rcs{code}_n"
        summers = [line.split()[0] for line in text.splitlines() if line.endswith(" rx_summer")]
        measured = [line for line in text.splitlines() if line.startswith((f"xsumf{code} ", f"xsums{code} "))]
        shared = [line for line in text.splitlines() if line.startswith(f"xsumo{code} ")]
        assert len(measured) == 2 and len(shared) == 1 and len(summers) == 3 * len(blockruns.POLE_CODES)
        # the fast tap on the first RC pair of two summers, the slow tap on the second
        assert f" hz_p hz_n {fast} rz_p rz_n sf{code}_p " in measured[0]
        assert f" hz_p hz_n rz_p rz_n {slow} ss{code}_p " in measured[1]
        assert f" hz_p hz_n {fast} {slow} so{code}_p " in shared[0]
        for tag in (f"f{code}", f"s{code}"):
            slicers = [line for line in text.splitlines()
                       if line.startswith(("xsld", "xslx")) and line.split()[1] == f"s{tag}_p"]
            assert len(slicers) == 2
    pins = re.findall(r" (ib\d+) tiehi vdd vss rx_", text)
    assert len(pins) == len(set(pins)) == 9 * len(blockruns.POLE_CODES)
    written = re.search(r"^wrdata taps.txt (.*)$", text, re.M).group(1).split()
    assert written == [f"v({name})" for name in blockruns.tap_names()]


def test_wake_runs_with_the_codes_given_and_sets_the_corner(tmp_path, monkeypatch):
    seen = {}

    def fake_run(folder, vdd, codes, behavioural=()):
        seen.update(folder=folder, vdd=vdd, codes=codes)
        return types.SimpleNamespace(wake_s=2.5e-8, slowest="rcs", settle={"rcs": 2.5e-8, "s2d": 4e-9})

    monkeypatch.setattr(blockruns.wake_run, "run", fake_run)
    corner, extras = types.SimpleNamespace(wake_s=float("nan")), {}
    codes = {"ph": 40, "sc": 3}
    blockruns.wake(tmp_path, 0.665, corner, codes, extras)
    assert seen == {"folder": tmp_path / "wake", "vdd": 0.665, "codes": codes}
    assert corner.wake_s == 2.5e-8
    assert extras["wake_slowest"] == "rcs" and extras["wake_settle_ns"]["s2d"] == pytest.approx(4.0)
    blockruns.wake(tmp_path, 0.665, corner, codes, extras, name="power_up")
    assert seen["folder"] == tmp_path / "power_up" and extras["power_up_s"] == 2.5e-8
