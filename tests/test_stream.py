"""The stream model against model.simulate and against known offsets, levels, phases and wakes."""

import dataclasses
import time

import numpy as np
import pytest

from vetra import lane, model, stream

UI = model.UI
AMPLITUDES = np.array([0.25, 0.5, 1, 2, 4, 8, 16, 32, 64]) * 1e-3


def rc_tap(tau_zero, tau_step, delay, lag):
    codes = np.array([0.0, 5.0, 10.0, 15.0])
    return model.RcTap(codes=codes, taus=tau_zero + tau_step * codes, volts_per_code=np.full(4, 1e-3),
                       delays=np.full(4, delay), lags=np.full(4, lag))


def synthetic_corner():
    """A cursor of 100 mV at 200 ps, h1 of 20 mV, an exponential tail and unequal crosstalk."""
    grid = np.arange(-2 * UI, model.SPAN * UI, 0.5e-12)
    peak, width = 200e-12, 20e-12
    pulse = 2 * 0.1 * np.exp(-((grid - peak) / width) ** 2)
    pulse += 2 * 0.02 * np.exp(-((grid - peak - UI) / width) ** 2)
    later = grid >= peak + 1.5 * UI
    pulse[later] += 2 * 0.012 * np.exp(-(grid[later] - peak - 2 * UI) / 120e-12)
    talk = 2 * np.exp(-((grid - peak - 10e-12) / width) ** 2)
    h1_t = np.arange(-10e-12, 100e-12, 0.5e-12)
    slicer = model.Slicer(AMPLITUDES, 20e-12 + 4e-12 * np.log(AMPLITUDES.max() / AMPLITUDES))
    return model.Corner(pulse_t=grid, pulse_v=pulse, crosstalk=(0.004 * talk, -0.002 * talk),
                        pad_gain=1.2, code_times=30e-12 + 1.5e-12 * np.arange(model.CODES),
                        h1_per_code=1e-3, h1_t=h1_t, h1_step=1 - np.exp(-np.clip(h1_t, 0, None) / 20e-12),
                        fast=rc_tap(40e-12, 16e-12, 9e-12, 6e-12),
                        slow=rc_tap(300e-12, 100e-12, 9e-12, 6e-12),
                        slicer=slicer, wake_s=10e-9)


# model.choose on the synthetic corner gives these codes at cell code 2; 58 samples 0.4 ps later
CODES = model.Codes(phase=58, h1=20, fast_gain=21, slow_gain=4, fast_pole=3, slow_pole=0, level=42,
                    sample_time=30e-12 + 58 * 1.5e-12 + UI)


def controls(**changes):
    base = stream.Controls(phase=64, h1=0, g1=0, g2=0, fast_pole=0, slow_pole=0, level=0, s2d_trim=0,
                           summer_offset_even=0, summer_offset_odd=0, slicer_trim_even=0,
                           slicer_trim_error=0, slicer_trim_odd=0, en=1, summer_en=1, s2d_en=1,
                           s2d_cal=0, clk_en=1)
    return dataclasses.replace(base, **changes)


def trained(codes):
    return controls(phase=codes.phase + 32, h1=codes.h1, g1=codes.fast_gain, g2=codes.slow_gain,
                    fast_pole=codes.fast_pole, slow_pole=codes.slow_pole)


def run(model_lane, bits, settings, size=16):
    data, errors, values = [], [], []
    for start in range(0, len(bits), size):
        d, e = model_lane.step(bits[start:start + size], settings)
        data.append(d)
        errors.append(e)
        values.append(model_lane.summer_output)
    return np.concatenate(data), np.concatenate(errors), np.concatenate(values)


# the longer run passes both aggressors' periods
@pytest.mark.parametrize("size, count", [(8, 400), (16, 2400)])
def test_agrees_with_the_whole_pattern_model(size, count):
    corner = synthetic_corner()
    codes = CODES
    bits, aggressor_a, aggressor_b = lane.patterns(count)
    at_code = dataclasses.replace(codes, sample_time=corner.code_times[codes.phase])
    expected, decisions = model.simulate(corner, at_code, bits, (aggressor_a, aggressor_b))

    _, _, values = run(stream.LaneModel(corner, noise=False), bits, trained(codes), size)
    assert np.max(np.abs(values - expected[0])) < 1e-6
    assert np.array_equal(np.where(values > 0, 1.0, -1.0), decisions[0])

    # the feedback and the crosstalk both take part
    _, _, no_taps = run(stream.LaneModel(corner, noise=False), bits, controls(phase=codes.phase + 32))
    assert np.max(np.abs(no_taps - values)) > 0.03
    alone = dataclasses.replace(corner, crosstalk=(0 * corner.crosstalk[0], 0 * corner.crosstalk[1]))
    _, _, quiet = run(stream.LaneModel(alone, noise=False), bits, trained(codes), size)
    assert 1e-3 < np.max(np.abs(quiet - values)) < 0.02


def test_unsent_bits_count_as_the_last_sent_level():
    # a pulse that starts before its bit's launch, so each call's last decisions see the next bits
    corner = synthetic_corner()
    corner.pulse_v = 2 * 0.1 * np.exp(-((corner.pulse_t - 60e-12) / 60e-12) ** 2)
    corner.crosstalk = (0 * corner.pulse_v, 0 * corner.pulse_v)
    values = run(stream.LaneModel(corner, noise=False), np.ones(256, dtype=np.int8), controls(), 8)[2]
    instants = corner.code_times[32] + np.arange(-4, model.SPAN + 4) * UI
    assert values[64:] == pytest.approx(np.sum(np.interp(instants, corner.pulse_t, corner.pulse_v)) / 2, rel=1e-3)
    assert np.ptp(values[64:]) < 1e-12


def tap_ranges(corner, codes):
    return np.array([codes.fast_gain * corner.fast.at(codes.fast_pole)[1],
                     codes.slow_gain * corner.slow.at(codes.slow_pole)[1]])


@pytest.mark.parametrize("decision, signs", [(1, (1, -1)), (-1, (-1, 1))])
def test_held_state_agrees_with_the_whole_pattern_model(decision, signs):
    corner = synthetic_corner()
    gated = 32
    bits, aggressor_a, aggressor_b = lane.patterns(400)
    held = (decision, *(tap_ranges(corner, CODES) * np.array(signs)))
    at_code = dataclasses.replace(CODES, sample_time=corner.code_times[CODES.phase])
    expected, _ = model.simulate(corner, at_code, bits, (aggressor_a, aggressor_b), gated=gated, held=held)

    model_lane = stream.LaneModel(corner, noise=False)
    model_lane.hold(*held)
    data, errors, _ = run(model_lane, bits[:gated], dataclasses.replace(trained(CODES), clk_en=0), 8)
    assert np.all(data == (decision > 0)) and not errors.any()
    _, _, values = run(model_lane, bits[gated:], trained(CODES), 8)
    assert np.max(np.abs(values - expected[0, gated:])) < 1e-6


def test_noise_and_jitter_have_their_rms(monkeypatch):
    corner = synthetic_corner()
    bits = lane.patterns(2048)[0]
    settings = controls(phase=CODES.phase + 32)
    clean = run(stream.LaneModel(corner, noise=False), bits, settings)[2]
    monkeypatch.setattr(model, "JITTER", 0.0)
    noisy = run(stream.LaneModel(corner, seed=4), bits, settings)[2]
    assert np.std(noisy - clean) == pytest.approx(model.NOISE_PAD * corner.pad_gain, rel=0.06)

    # jitter alone against the slope of the noiseless summer output
    monkeypatch.setattr(model, "JITTER", 1e-12)
    monkeypatch.setattr(model, "NOISE_PAD", 0.0)
    jittered = run(stream.LaneModel(corner, seed=4), bits, settings)[2]
    times = corner.code_times[CODES.phase] + np.array([-0.5e-12, 0.5e-12])
    codes = dataclasses.replace(CODES, h1=0, fast_gain=0, slow_gain=0)
    early, late = model.simulate(corner, codes, bits, lane.patterns(2048)[1:], sample_times=times)[0]
    slope = (late - early) / 1e-12
    assert np.std(jittered - clean) == pytest.approx(1e-12 * np.sqrt(np.mean(slope ** 2)), rel=0.1)


def share_of_ones(offsets, settings, path, count=4096):
    model_lane = stream.LaneModel(synthetic_corner(), offsets, seed=5)
    data, errors, _ = run(model_lane, np.zeros(count, dtype=np.int8), settings)
    return {"even": data[0::2], "odd": data[1::2], "error": errors}[path].mean()


@pytest.mark.parametrize("path", ["even", "odd"])
def test_slicer_offset_and_its_trim_with_the_summer_off(path):
    offsets = stream.Offsets(**{f"slicer_{path}": 5e-3})
    off = controls(summer_en=0)

    def share(trim):
        return share_of_ones(offsets, dataclasses.replace(off, **{f"slicer_trim_{path}": trim}), path)

    assert share(0) > 0.99
    assert share(-2) == pytest.approx(0.5, abs=0.05)
    # 2.5 mV left at 1 mV rms noise
    assert 0.985 < share(-1) < 0.999
    assert share(-4) < 0.01
    other = "odd" if path == "even" else "even"
    assert share_of_ones(offsets, off, other) == pytest.approx(0.5, abs=0.05)


def threshold_by_level(offsets, trim):
    """Error slicer's threshold in volts, found by sweeping the level until half its bits are 1."""
    levels = np.arange(-4, 9)
    shares = np.array([share_of_ones(offsets, controls(summer_en=0, level=int(level),
                                                       slicer_trim_error=trim), "error", 512)
                       for level in levels])
    k = int(np.nonzero(shares < 0.5)[0][0])
    fraction = (shares[k - 1] - 0.5) / (shares[k - 1] - shares[k])
    return (levels[k - 1] + fraction) * stream.LEVEL_LSB


def test_error_slicer_offset_doubles_with_trim_plus_two_and_balances_with_minus_two():
    offsets = stream.Offsets(slicer_error=5e-3)
    assert threshold_by_level(offsets, 0) == pytest.approx(5e-3, abs=0.6e-3)
    assert threshold_by_level(offsets, 2) == pytest.approx(10e-3, abs=0.6e-3)
    assert threshold_by_level(offsets, -2) == pytest.approx(0.0, abs=0.6e-3)


def test_s2d_offset_shows_in_cal_through_the_pad_gain_and_vref_does_not():
    corner = synthetic_corner()
    bits = np.ones(64, dtype=np.int8)
    cal = controls(s2d_cal=1)
    for trim, expected in ((0, 3e-3), (-1, 0.5e-3), (2, 8e-3)):
        for vref in (0.0, 20e-3):
            model_lane = stream.LaneModel(corner, stream.Offsets(vref=vref, s2d=3e-3), noise=False)
            _, _, values = run(model_lane, bits, dataclasses.replace(cal, s2d_trim=trim))
            assert values == pytest.approx(corner.pad_gain * expected, abs=1e-12)

    # outside cal vref shows at the pad
    bits = lane.patterns(128)[0]
    centred = run(stream.LaneModel(corner, noise=False), bits, controls())[2]
    shifted = stream.LaneModel(corner, stream.Offsets(vref=20e-3), noise=False)
    moved = run(shifted, bits, controls())[2]
    assert moved - centred == pytest.approx(corner.pad_gain * 20e-3, abs=1e-12)


@pytest.mark.parametrize("code, below, above", [(4, 4, 5), (-4, -5, -4)])
def test_error_bit_flips_where_the_level_crosses_the_summer_output(code, below, above):
    # summer output exactly code * 2.5 mV, between two level codes of 2.4 mV
    summer = controls(s2d_en=0, summer_offset_even=code, summer_offset_odd=-20)
    bits = np.zeros(32, dtype=np.int8)
    model_lane = stream.LaneModel(synthetic_corner(), noise=False)
    _, errors, values = run(model_lane, bits, dataclasses.replace(summer, level=below))
    assert values[0::2] == pytest.approx(code * 2.5e-3, abs=1e-12)
    assert values[1::2] == pytest.approx(-50e-3, abs=1e-12)
    assert np.all(errors == 1)
    _, errors, _ = run(model_lane, bits, dataclasses.replace(summer, level=above))
    assert np.all(errors == 0)


def test_phase_code_moves_the_sampling_time_by_one_cell_step_and_clamps():
    # a triangle rising linearly from 50 to 250 ps: one flipped bit shows the sampling time
    corner = synthetic_corner()
    corner.pulse_v = 2 * 0.1 * np.clip(1 - np.abs(corner.pulse_t - 250e-12) / 200e-12, 0, None)
    corner.crosstalk = (0 * corner.pulse_v, 0 * corner.pulse_v)
    one = np.zeros(16, dtype=np.int8)
    one[0] = 1

    def sampling_time(phase):
        settings = controls(phase=phase)
        lane_one, lane_zero = stream.LaneModel(corner, noise=False), stream.LaneModel(corner, noise=False)
        lane_one.step(one, settings)
        lane_zero.step(np.zeros(16, dtype=np.int8), settings)
        rise = lane_one.summer_output[1] - lane_zero.summer_output[1]
        return 50e-12 + 200e-12 * rise / 0.2 - UI

    times = corner.code_times
    assert sampling_time(64) == pytest.approx(times[32], abs=0.02e-12)
    assert sampling_time(65) - sampling_time(64) == pytest.approx(1.5e-12, abs=0.02e-12)
    assert sampling_time(32) == pytest.approx(times[0], abs=0.02e-12)
    assert sampling_time(95) == pytest.approx(times[63], abs=0.02e-12)
    assert sampling_time(0) == pytest.approx(sampling_time(32), abs=0.02e-12)
    assert sampling_time(31) == pytest.approx(sampling_time(32), abs=0.02e-12)
    assert sampling_time(96) == pytest.approx(sampling_time(95), abs=0.02e-12)
    assert sampling_time(127) == pytest.approx(sampling_time(95), abs=0.02e-12)


def triangle_sampling(corner, arrival, phase=64):
    """Sampling time read from one flipped bit on a triangle rising from 50 to 250 ps."""
    corner = dataclasses.replace(corner, pulse_v=2 * 0.1 * np.clip(1 - np.abs(corner.pulse_t - 250e-12) / 200e-12, 0, None))
    corner.crosstalk = (0 * corner.pulse_v, 0 * corner.pulse_v)
    one = np.zeros(16, dtype=np.int8)
    one[0] = 1
    rises = []
    for bits in (one, np.zeros(16, dtype=np.int8)):
        model_lane = stream.LaneModel(corner, noise=False)
        model_lane.clock_offset = arrival
        model_lane.step(bits, controls(phase=phase))
        rises.append(model_lane.summer_output[1])
    return 50e-12 + 200e-12 * (rises[0] - rises[1]) / 0.2 - UI


@pytest.mark.parametrize("arrival", [7e-12, -7e-12, 0.9 * UI, -0.9 * UI])
def test_clock_offset_moves_every_sampling_instant_by_itself(arrival):
    corner = synthetic_corner()
    assert triangle_sampling(corner, arrival) - triangle_sampling(corner, 0.0) == pytest.approx(arrival, abs=0.02e-12)
    # an offset of one cell step is the next phase code
    assert triangle_sampling(corner, 1.5e-12) == pytest.approx(triangle_sampling(corner, 0.0, 65), abs=0.02e-12)


def test_clock_offset_agrees_with_moved_code_times_over_a_whole_pattern():
    corner = synthetic_corner()
    bits, aggressor_a, aggressor_b = lane.patterns(2400)
    later = dataclasses.replace(corner, code_times=corner.code_times + 11e-12)
    expected = run(stream.LaneModel(later, noise=False), bits, trained(CODES))[2]
    moved = stream.LaneModel(corner, noise=False)
    moved.clock_offset = 11e-12
    assert np.max(np.abs(run(moved, bits, trained(CODES))[2] - expected)) < 1e-9


@pytest.mark.parametrize("arrival", [float("nan"), 1.01 * UI, -1.01 * UI, "5e-12", None])
def test_a_garbled_clock_offset_raises(arrival):
    model_lane = stream.LaneModel(synthetic_corner(), noise=False)
    model_lane.clock_offset = arrival
    with pytest.raises(model.ModelError, match="clock offset"):
        model_lane.step(np.zeros(8, dtype=np.int8), controls())


def test_retune_keeps_the_channel_history_and_takes_the_new_responses():
    corner = synthetic_corner()
    louder = dataclasses.replace(corner, pulse_v=1.5 * corner.pulse_v,
                                 code_times=corner.code_times + 4e-12)
    bits = lane.patterns(800)[0]
    settings = controls()
    whole = run(stream.LaneModel(louder, noise=False), bits, settings)[2]

    model_lane = stream.LaneModel(corner, noise=False)
    before = run(model_lane, bits[:400], settings)[2]
    model_lane.retune(louder)
    after = run(model_lane, bits[400:], settings)[2]
    assert np.max(np.abs(after - whole[400:])) < 1e-9
    assert np.max(np.abs(before - whole[:400])) > 0.01

    # the same corner again changes nothing
    same, again = stream.LaneModel(corner, noise=False), stream.LaneModel(corner, noise=False)
    first = run(same, bits, settings)[2]
    run(again, bits[:400], settings)
    again.retune(corner)
    assert np.array_equal(run(again, bits[400:], settings)[2], first[400:])


def test_retune_refuses_a_garbled_corner_and_keeps_its_own():
    corner = synthetic_corner()
    model_lane = stream.LaneModel(corner, noise=False)
    with pytest.raises(model.ModelError):
        model_lane.retune(dataclasses.replace(corner, pad_gain=float("nan")))
    with pytest.raises(model.ModelError):
        model_lane.retune("ss_cold")
    assert model_lane.corner is corner
    model_lane.step(np.zeros(8, dtype=np.int8), controls())


def test_wake_decides_at_random_until_the_bias_settles_then_without_error():
    corner = synthetic_corner()
    codes = CODES
    latency = round((codes.sample_time - corner.code_times[codes.phase]) / UI)
    settings = trained(codes)
    model_lane = stream.LaneModel(corner, seed=3)
    bits = lane.patterns(3 * 1024)[0]

    # mission, idle with the TX at 0, wake with the clocks ungated at once
    data, _, _ = run(model_lane, bits[:1024], settings)
    assert np.array_equal(data[64:], bits[64 - latency:1024 - latency])
    idle = dataclasses.replace(settings, en=0, clk_en=0)
    held, errors, _ = run(model_lane, np.zeros(256, dtype=np.int8), idle)
    assert np.all(held[0::2] == data[-2]) and np.all(held[1::2] == data[-1])
    assert not errors.any()
    model_lane.hold(1, *tap_ranges(corner, codes) * np.array([1, -1]))
    woken, _, _ = run(model_lane, bits[1024:2048], settings)

    sent = np.concatenate([np.zeros(latency, dtype=np.int8), bits[1024:2048 - latency]])
    wrong = woken != sent
    early = (np.arange(1024) * UI + corner.code_times[codes.phase]) < corner.wake_s
    print(f"wrong decisions before the wake time: {wrong[early].sum()} of {early.sum()}")
    assert early.sum() == int(np.ceil((corner.wake_s - corner.code_times[codes.phase]) / UI))
    assert wrong[early].mean() == pytest.approx(0.5, abs=0.15)
    assert not wrong[~early][latency:].any()


@pytest.mark.parametrize("change", [
    {"phase": 128}, {"phase": -1}, {"h1": 64}, {"g2": -1}, {"fast_pole": 16}, {"slow_pole": -1},
    {"level": 64}, {"level": -65}, {"s2d_trim": 32}, {"slicer_trim_odd": -33},
    {"summer_offset_even": 32}, {"en": 2}, {"clk_en": -1}, {"phase": 64.0}, {"s2d_cal": None}])
def test_codes_outside_their_range_raise(change):
    with pytest.raises(model.ModelError):
        stream.LaneModel(synthetic_corner()).step(np.zeros(8, dtype=np.int8), controls(**change))


@pytest.mark.parametrize("bits", [np.zeros(7, dtype=np.int8), np.array([0, 1, 2, 0]), np.array([0.0, 0.5]),
                                  np.zeros(0, dtype=np.int8), np.zeros((2, 4), dtype=np.int8)])
def test_garbled_bits_raise(bits):
    with pytest.raises(model.ModelError):
        stream.LaneModel(synthetic_corner()).step(bits, controls())


def test_garbled_state_raises():
    corner = synthetic_corner()
    with pytest.raises(model.ModelError):
        stream.LaneModel(corner, stream.Offsets(vref=float("nan")))
    with pytest.raises(model.ModelError):
        stream.LaneModel(corner).hold(0, 0.0, 0.0)
    with pytest.raises(model.ModelError):
        stream.LaneModel(dataclasses.replace(corner, code_times=np.zeros(129)))
    corner.wake_s = float("nan")
    model_lane = stream.LaneModel(corner)
    model_lane.step(np.zeros(8, dtype=np.int8), controls(en=0, clk_en=0))
    with pytest.raises(model.ModelError):
        model_lane.step(np.zeros(8, dtype=np.int8), controls())


def test_stretched_tail_and_drawn_offsets():
    corner = synthetic_corner()
    stretched = stream.stretched_tail(corner, 3.0)
    beyond = corner.pulse_t > 200e-12 + 1.5 * UI
    assert np.array_equal(stretched.pulse_v[~beyond], corner.pulse_v[~beyond])
    assert stretched.pulse_v[beyond] == pytest.approx(3 * corner.pulse_v[beyond])
    assert np.array_equal(synthetic_corner().pulse_v, corner.pulse_v)

    rng = np.random.default_rng(7)
    drawn = [stream.draw_offsets(rng) for _ in range(2000)]
    sigmas = {"vref": 10e-3, "s2d": 14.1e-3, "summer_even": 14.1e-3, "summer_odd": 14.1e-3,
              "slicer_even": 17e-3, "slicer_error": 17e-3, "slicer_odd": 17e-3}
    for name, sigma in sigmas.items():
        assert np.std([getattr(o, name) for o in drawn]) == pytest.approx(sigma, rel=0.06)


def test_speed_a_bit():
    corner = synthetic_corner()
    model_lane = stream.LaneModel(corner, seed=2)
    settings = trained(CODES)
    bits = lane.patterns(8192)[0]
    start = time.process_time()
    for k in range(0, bits.size, 8):
        model_lane.step(bits[k:k + 8], settings)
    per_bit = (time.process_time() - start) / bits.size
    print(f"stream model: {per_bit * 1e6:.1f} us a bit in calls of 8")
    assert per_bit < 200e-6


def test_power_up_takes_its_own_wake_time_and_idle_the_trained_one():
    corner = synthetic_corner()
    corner.power_up_s, corner.wake_s = 4e-9, 10e-9
    settings = trained(CODES)
    bits = lane.patterns(1024)[0]

    # reset holds the tails off, and the first rise is the power-up
    model_lane = stream.LaneModel(corner, seed=3)
    run(model_lane, np.zeros(64, dtype=np.int8), dataclasses.replace(settings, en=0, clk_en=0))
    assert model_lane._wake != model_lane._wake
    run(model_lane, bits[:16], settings)
    assert model_lane._wake == 4e-9

    # a later rise from idle takes the trained codes' wake time
    run(model_lane, np.zeros(64, dtype=np.int8), dataclasses.replace(settings, en=0, clk_en=0))
    run(model_lane, bits[:16], settings)
    assert model_lane._wake == 10e-9

    # a model that starts with the tails on treats its first rise as a wake from idle
    started_on = stream.LaneModel(corner, seed=3)
    run(started_on, bits[:16], settings)
    run(started_on, np.zeros(64, dtype=np.int8), dataclasses.replace(settings, en=0, clk_en=0))
    run(started_on, bits[:16], settings)
    assert started_on._wake == 10e-9
