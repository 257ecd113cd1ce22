"""The bit-by-bit model: rate change, RC states, codes, bathtub and wake against known answers."""

import numpy as np
import pytest

from vetra import model

UI = model.UI
AMPLITUDES = np.array([0.25, 0.5, 1, 2, 4, 8, 16, 32, 64]) * 1e-3


def slicer(base=20e-12, slope=4e-12):
    return model.Slicer(AMPLITUDES, base + slope * np.log(AMPLITUDES.max() / AMPLITUDES))


def rc_tap(tau_zero, tau_step, delay=0.0, volts=1e-3, lag=0.0):
    codes = np.array([0.0, 5.0, 10.0, 15.0])
    return model.RcTap(codes=codes, taus=tau_zero + tau_step * codes,
                       volts_per_code=np.full(4, volts), delays=np.full(4, delay),
                       lags=np.full(4, lag))


def synthetic_corner(h1_volts=0.02, tail=(0.012, 120e-12), peak=200e-12, cursor=0.1, width=20e-12,
                     fast_delay=0.0, crosstalk=0.0, lag=0.0):
    """A flipped-bit response whose post-cursor 1 is h1_volts and whose later cursors decay as
    one exponential, with the fast tap's tau equal to the tail's at pole code 5."""
    grid = np.arange(-2 * UI, model.SPAN * UI, 0.5e-12)
    pulse = 2 * cursor * np.exp(-((grid - peak) / width) ** 2)
    pulse += 2 * h1_volts * np.exp(-((grid - peak - UI) / width) ** 2)
    amplitude, tau = tail
    later = grid >= peak + 1.5 * UI
    pulse[later] += 2 * amplitude * np.exp(-(grid[later] - peak - 2 * UI) / tau)
    talk = 2 * crosstalk * np.exp(-((grid - peak) / width) ** 2)
    h1_t = np.arange(-10e-12, 100e-12, 0.5e-12)
    return model.Corner(pulse_t=grid, pulse_v=pulse, crosstalk=(talk, talk), pad_gain=1.2,
                        code_times=30e-12 + 1.5e-12 * np.arange(model.CODES), h1_per_code=1e-3,
                        h1_t=h1_t, h1_step=1 - np.exp(-np.clip(h1_t, 0, None) / 5e-12),
                        fast=rc_tap(40e-12, 16e-12, fast_delay, lag=lag),
                        slow=rc_tap(300e-12, 100e-12, lag=lag),
                        slicer=slicer(), wake_s=3e-9)


def test_rate_change_keeps_a_first_order_pulse_first_order():
    t = np.arange(-2 * UI, 40 * UI, 0.5e-12)
    tau = 30e-12
    step = np.where(t > 0, 1 - np.exp(-np.clip(t, 0, None) / tau), 0.0)

    def pulse(ui):
        return step - np.interp(t - ui, t, step, left=0.0)

    # linear interpolation across the step's corner limits both to a few parts in a thousand
    assert np.max(np.abs(model.at_rate(t, pulse(UI), UI) - pulse(UI))) < 3e-3
    assert np.max(np.abs(model.at_rate(t, pulse(UI), model.UI_14G) - pulse(model.UI_14G))) < 3e-3
    assert np.max(model.at_rate(t, pulse(UI), model.UI_14G)) == pytest.approx(
        1 - np.exp(-model.UI_14G / tau), abs=3e-3)


@pytest.mark.parametrize("ui", [model.UI, model.UI_14G])
def test_rc_state_matches_its_closed_form(ui):
    corner = synthetic_corner(h1_volts=0.0, tail=(0.0, 100e-12), fast_delay=9e-12, lag=6e-12)
    codes = model.Codes(phase=0, h1=0, fast_gain=30, slow_gain=10, fast_pole=7, slow_pole=3,
                        level=0, sample_time=200e-12, ui=ui)
    bits = model_bits(300)
    values, decisions = model.simulate(corner, codes, bits)

    front = model.simulate(corner, model.Codes(0, 0, 0, 0, 7, 3, 0, 200e-12, ui), bits)[0][0]
    taps = front - values[0]
    expected = np.zeros(bits.size)
    for tap, gain, pole in ((corner.fast, 30, 7), (corner.slow, 10, 3)):
        tau, volts, delay, lag = tap.at(pole)
        for n in range(bits.size):
            ages = (n - np.arange(n)) * ui
            expected[n] += gain * volts * np.sum(decisions[0, :n]
                                                 * model.window(ages, ui + delay, ui, tau, lag))
    assert np.max(np.abs(taps - expected)) < 1e-9 * np.max(np.abs(expected)) + 1e-12


def model_bits(count):
    rng = np.random.default_rng(3)
    return rng.integers(0, 2, count).astype(np.int8)


def test_tau_stays_in_seconds_when_the_rate_changes():
    corner = synthetic_corner()
    at_12g = model.tap_cursors(corner.fast, 5, model.UI)
    at_14g = model.tap_cursors(corner.fast, 5, model.UI_14G)
    tau = corner.fast.at(5)[0]
    assert at_12g[3] / at_12g[2] == pytest.approx(np.exp(-model.UI / tau), rel=1e-9)
    assert at_12g[2] / at_12g[1] == pytest.approx(np.exp(-model.UI / tau), rel=1e-9)
    assert at_14g[3] / at_14g[2] == pytest.approx(np.exp(-model.UI_14G / tau), rel=1e-9)


def test_codes_give_back_a_known_tail():
    corner = synthetic_corner()
    codes = model.choose(corner)
    tau = corner.fast.at(5)[0]
    assert codes.sample_time == pytest.approx(200e-12, abs=1.6e-12)
    assert codes.phase == 58
    assert codes.fast_pole == 5
    assert codes.fast_gain == pytest.approx(0.012 / (1e-3 * (1 - np.exp(-UI / tau))), abs=1)
    assert codes.slow_gain <= 1
    assert codes.h1 == pytest.approx(20, abs=1)


def test_tail_left_uncancelled_closes_the_model_eye_by_its_sum():
    corner = synthetic_corner()
    bits = model_bits(400)
    good = model.choose(corner)
    off = model.choose(corner, use_rc=False)
    eye_good = model.eye_height(model.simulate(corner, good, bits)[0][0], bits)
    eye_off = model.eye_height(model.simulate(corner, off, bits)[0][0], bits)
    assert eye_good == pytest.approx(0.2, abs=0.01)
    assert eye_off < eye_good - 0.04


def test_crosstalk_closes_the_eye_by_twice_its_peak():
    corner = synthetic_corner(crosstalk=0.005)
    bits = model_bits(400)
    codes = model.choose(corner)
    alone = model.eye_height(model.simulate(corner, codes, bits)[0][0], bits)
    aggressors = [model_bits(400)[::-1].copy(), np.roll(model_bits(400), 77)]
    with_talk = model.eye_height(model.simulate(corner, codes, bits, aggressors)[0][0], bits)
    assert alone - with_talk == pytest.approx(4 * 0.005, abs=2e-3)


def test_the_summer_pole_delays_a_tap_step():
    tau, lag = 200e-12, 10e-12
    t = np.array([10e-12, 50e-12, 400e-12])
    expected = 1 - (tau * np.exp(-t / tau) - lag * np.exp(-t / lag)) / (tau - lag)
    assert model.step(t, tau, lag) == pytest.approx(expected, rel=1e-9)
    assert model.step(t, tau, 0.0) == pytest.approx(1 - np.exp(-t / tau), rel=1e-9)
    assert np.all(model.step(t, tau, lag) < model.step(t, tau, 0.0))


def test_a_late_decision_weakens_h1():
    corner = synthetic_corner()
    share = model.h1_settled(corner, UI, np.array([64e-3, 0.25e-3]))
    ready = UI - corner.slicer.delay(np.array([64e-3, 0.25e-3]))
    assert share == pytest.approx(1 - np.exp(-ready / 5e-12), rel=1e-3)
    assert share[1] < share[0]


def test_slicer_sensitivity_in_both_orders():
    known = 64e-3 / np.exp(2.5)
    assert slicer().sensitivity(30e-12) == pytest.approx(known, rel=0.02)
    reverse = model.Slicer(AMPLITUDES[::-1], slicer().delays[::-1])
    assert reverse.sensitivity(30e-12) == pytest.approx(known, rel=0.02)
    with pytest.raises(model.ModelError):
        slicer().sensitivity(10e-12)


def test_q_scale_margin_of_a_known_gaussian():
    rng = np.random.default_rng(11)
    margins = rng.normal(10e-3, 1e-3, model.BATHTUB_BITS)
    assert model.extrapolated_margin(margins) == pytest.approx(10e-3 - model.Q_TARGET * 1e-3, abs=0.6e-3)
    assert model.Q_TARGET == pytest.approx(7.034, abs=1e-3)
    with pytest.raises(model.ModelError):
        model.extrapolated_margin(margins[:20])


def test_timing_margin_takes_the_nearer_wall_in_both_orders():
    offsets = np.arange(-32, 33) / 64
    margins = 1.0 - np.abs(offsets - 0.1) / 0.3
    assert model.timing_margin(offsets, margins) == pytest.approx(0.2, abs=1e-9)
    assert model.timing_margin(offsets, margins[::-1]) == pytest.approx(0.2, abs=1e-9)
    assert model.timing_margin(offsets, -margins) == 0.0


def test_bathtub_of_a_triangle_cursor(monkeypatch):
    # a triangle one UI either side leaves c (1 - 2 |offset|) in the worst pattern
    monkeypatch.setattr(model, "JITTER", 0.0)
    corner = synthetic_corner(h1_volts=0.0, tail=(0.0, 100e-12))
    grid = corner.pulse_t
    corner.pulse_v = 2 * 0.1 * np.clip(1 - np.abs(grid - 200e-12) / UI, 0, None)
    codes = model.choose(corner)
    bits = model_bits(model.BATHTUB_BITS)
    offsets, margins, margin = model.bathtub(corner, codes, bits)
    floor = model.sensitivity(corner, UI)
    sigma = model.NOISE_PAD * corner.pad_gain
    assert margin == pytest.approx((1 - (floor + model.Q_TARGET * sigma) / 0.1) / 2, abs=1.5 / 64)
    assert margins[np.argmin(np.abs(offsets))] == pytest.approx(0.1 - floor - model.Q_TARGET * sigma,
                                                                abs=1e-3)


@pytest.mark.parametrize("decision", [1, -1])
def test_held_state_starts_the_taps_at_the_first_ungated_bit(decision):
    corner = synthetic_corner(h1_volts=0.0)
    codes = model.Codes(phase=0, h1=0, fast_gain=0, slow_gain=20, fast_pole=0, slow_pole=4,
                        level=0, sample_time=200e-12)
    bits = model_bits(80)
    level = 20 * corner.slow.at(4)[1] * decision
    front = model.simulate(corner, model.Codes(0, 0, 0, 0, 0, 4, 0, 200e-12), bits)[0][0]
    values, decisions = model.simulate(corner, codes, bits, gated=30, held=(decision, 0.0, level))
    # the held decision keeps driving the slow state at its own level
    assert values[0, 30] == pytest.approx(front[30] - level, abs=1e-12)
    assert values[0, 31] == pytest.approx(front[31] - level, abs=1e-12)
    assert np.all(decisions[0, :30] == decision)
    assert np.all(values[0, :30] == front[:30])


def test_gated_bits_need_a_held_state():
    corner = synthetic_corner()
    codes = model.choose(corner)
    with pytest.raises(model.ModelError):
        model.simulate(corner, codes, model_bits(40), gated=10)
    with pytest.raises(model.ModelError):
        model.simulate(corner, codes, model_bits(40), gated=10, held=(0, 0.0, 0.0))


def test_errors_count_wrong_and_unresolved_decisions():
    corner = synthetic_corner()
    bits = np.array([1, 0, 1, 0, 1], dtype=np.int8)
    values = np.array([0.01, 0.01, 0.1e-3, -0.02, 0.03])
    assert model.errors(corner, values, bits, UI) == 2


def test_eye_height_picks_the_worst_of_each_level():
    bits = np.array([1, 0, 1, 0] * 10)
    values = np.where(bits == 1, 0.05, -0.05).astype(float)
    values[-1], values[-2] = -0.01, 0.02
    assert model.eye_height(values, bits, skip=0) == pytest.approx(0.03)
    values[-1], values[-2] = -0.02, 0.01
    assert model.eye_height(values, bits, skip=0) == pytest.approx(0.03)


def test_bathtub_plot_is_a_small_png(tmp_path):
    import json

    from vetra import plots

    offsets = np.arange(-32, 33) / 64
    summary = {"bathtub": {"offsets_ui": offsets.tolist(),
                           "margins_mv": (40 - 200 * np.abs(offsets)).tolist(),
                           "timing_margin_ui": 0.2}}
    run = tmp_path / "tt"
    run.mkdir()
    (run / "summary.json").write_text(json.dumps(summary))
    out = plots.plot_bathtub(run, tmp_path, "tt")
    assert out.name == "bathtub_tt.png" and 1000 < out.stat().st_size < 200_000
    (run / "summary.json").write_text("{}")
    with pytest.raises(KeyError):
        plots.plot_bathtub(run, tmp_path, "tt")


def test_h1_loop_of_a_known_step():
    corner = synthetic_corner()
    # 1 - exp(-t / 5 ps) reaches 90 % at 5 ps ln 10
    assert model.h1_loop(corner, UI) == pytest.approx(UI - 5e-12 * np.log(10), abs=0.5e-12)
    assert model.h1_loop(corner, UI, share=0.5) == pytest.approx(UI - 5e-12 * np.log(2), abs=0.5e-12)
    assert model.h1_loop(corner, model.UI_14G) == pytest.approx(model.UI_14G - 5e-12 * np.log(10),
                                                                abs=0.5e-12)


def test_h1_loop_follows_the_step():
    fast, slow = synthetic_corner(), synthetic_corner()
    slow.h1_step = 1 - np.exp(-np.clip(slow.h1_t, 0, None) / 10e-12)
    early = synthetic_corner()
    early.h1_t = early.h1_t - 4e-12
    assert model.h1_loop(fast, UI) - model.h1_loop(slow, UI) == pytest.approx(5e-12 * np.log(10),
                                                                              abs=0.5e-12)
    assert model.h1_loop(early, UI) - model.h1_loop(fast, UI) == pytest.approx(4e-12, abs=0.5e-12)


@pytest.mark.parametrize("garble", ["falling", "nan", "short", "never", "reversed", "release"])
def test_h1_loop_refuses_a_garbled_step(garble):
    corner = synthetic_corner()
    if garble == "falling":
        corner.h1_step = 1 - corner.h1_step
    elif garble == "nan":
        corner.h1_step = np.where(corner.h1_t > 20e-12, np.nan, corner.h1_step)
    elif garble == "short":
        corner.h1_step = corner.h1_step[:-1]
    elif garble == "never":
        corner.h1_step = 0.8 * corner.h1_step
    elif garble == "reversed":
        corner.h1_t = corner.h1_t[::-1]
    else:
        corner.slicer.release = -1e-12
    with pytest.raises(model.ModelError):
        model.h1_loop(corner, UI)


def test_lane_codes_sample_the_bit_at_its_cursor():
    corner = synthetic_corner()
    lane_codes = {"ph": 10, "eh": 5, "ea": 7, "eb": 9, "fc": 2, "sc": 3, "xl": 20}
    codes = model.from_lane(corner, lane_codes)
    # code 10 is 45 ps after the launch modulo 2 T, and the peak at 200 ps is two UI later
    assert codes.sample_time == pytest.approx(45e-12 + 2 * UI)
    assert (codes.phase, codes.h1, codes.fast_gain, codes.slow_gain) == (10, 5, 7, 9)
    assert (codes.fast_pole, codes.slow_pole, codes.level) == (2, 3, 20)
    later = model.from_lane(corner, dict(lane_codes, ph=40))
    assert later.sample_time == pytest.approx(90e-12 + UI)


@pytest.mark.parametrize("change", [{"ph": 64}, {"eh": 64}, {"ea": -1}, {"eb": "x"}])
def test_lane_codes_out_of_range_or_garbled_fail(change):
    corner = synthetic_corner()
    lane_codes = {"ph": 10, "eh": 5, "ea": 7, "eb": 9, "fc": 2, "sc": 3, "xl": 20}
    with pytest.raises(model.ModelError):
        model.from_lane(corner, dict(lane_codes, **change))
    with pytest.raises(model.ModelError):
        model.from_lane(corner, {key: value for key, value in lane_codes.items() if key != "sc"})
