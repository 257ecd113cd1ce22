"""The first cut of the model: least-squares codes and the bit-by-bit summer samples."""

import numpy as np
import pytest

from vetra import blockruns, model

UI = model.UI


def synthetic_blocks(h1_volts=0.02, tail=(0.012, 150e-12), peak=200e-12, cursor=0.1, h1_lsb=1e-3):
    """A pulse whose post-cursor 1 is h1_volts and whose later cursors decay as one exponential
    that the fast RC tap, at pole code 5, matches exactly with 20 codes of gain."""
    grid = np.arange(-2 * UI, 30 * UI, 0.5e-12)
    pulse = np.zeros_like(grid)
    pulse += cursor * np.exp(-((grid - peak) / 20e-12) ** 2)
    pulse += 2 * h1_volts * np.exp(-((grid - peak - UI) / 20e-12) ** 2)
    amplitude, tau = tail
    later = grid >= peak + 1.5 * UI
    pulse[later] += 2 * amplitude * np.exp(-(grid[later] - peak - 2 * UI) / tau)
    rc = {}
    t = np.arange(-2 * UI, 30 * UI, 0.5e-12)
    for slow in (0, 1):
        for code in blockruns.POLE_CODES:
            this_tau = tau if (slow == 0 and code == 5) else (40e-12 + 80e-12 * code + 900e-12 * slow)
            response = np.where(t >= 1.5 * UI, 1.0, 0.0) * np.exp(-(t - 2 * UI) / this_tau)
            # the summer falls for one decision of 1 against 0, two symbols at RC_GAIN codes
            rc[(slow, code)] = (t, -response * 2 * blockruns.RC_GAIN * amplitude / 20)
    edges = {code: 1e-9 + 30e-12 + code * 1.5e-12 + np.arange(40) * 2 * UI for code in (0, 32, 63)}
    return blockruns.BlockData(pulse_t=grid, pulse_v=pulse, pulses=[], clock_edges=edges,
                               stim_start=1e-9, h1_per_lsb=h1_lsb, rc=rc, rc_rise=0.0,
                               zero_level=-0.05)


def test_cursors_sample_the_peak():
    blocks = synthetic_blocks()
    q = model.cursors(blocks, 200e-12)
    assert q[model.PRE] == pytest.approx(0.1, rel=1e-3)
    assert q[model.PRE + 1] == pytest.approx(0.04, rel=1e-3)


def test_codes_cancel_a_known_channel():
    blocks = synthetic_blocks()
    codes = model.choose(blocks, 0.7)
    assert codes.sample_time == pytest.approx(200e-12, abs=3e-12)
    assert codes.fast_pole == 5
    assert codes.fast_gain == pytest.approx(20, abs=1)
    assert codes.slow_gain <= 1
    assert codes.h1 == pytest.approx(20, abs=1)


def test_tail_left_uncancelled_closes_the_model_eye_by_its_sum():
    blocks = synthetic_blocks()
    bits = np.array([1, 0] * 40 + [1] * 20 + [0] * 20 + [1, 0, 0, 1] * 10, dtype=np.int8)
    good = model.choose(blocks, 0.7)
    off = model.choose(blocks, 0.7, use_rc=False)
    eye_good = model.eye_height(model.simulate(blocks, good, bits), bits)
    eye_off = model.eye_height(model.simulate(blocks, off, bits), bits)
    assert eye_good == pytest.approx(0.1, abs=0.01)
    assert eye_off < eye_good - 0.02


def test_eye_height_picks_the_worst_of_each_level():
    bits = np.array([1, 0, 1, 0] * 10)
    values = np.where(bits == 1, 0.05, -0.05).astype(float)
    values[-1], values[-2] = -0.01, 0.02
    assert model.eye_height(values, bits, skip=0) == pytest.approx(0.03)
    values[-1], values[-2] = -0.02, 0.01
    assert model.eye_height(values, bits, skip=0) == pytest.approx(0.03)


def test_phase_code_hits_the_sampling_time():
    blocks = synthetic_blocks()
    # code 32 lands 30 + 48 ps after a launch; 15 ps later needs 10 codes more
    assert model.phase_code(blocks, 30e-12 + 48e-12 + 15e-12) == 42
    assert model.phase_code(blocks, 30e-12 + 48e-12 - 15e-12 + UI) == 22


def test_phase_code_out_of_reach_fails():
    blocks = synthetic_blocks()
    blocks.clock_edges[63] = blocks.clock_edges[0] + 0.1e-12 * 63
    with pytest.raises(ValueError):
        model.phase_code(blocks, 30e-12 + UI / 2)
