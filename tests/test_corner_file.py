"""The model's parameter file: a round trip and a garbled file."""

import json

import numpy as np
import pytest

from vetra import corner_file, model
from test_model import synthetic_corner


def test_a_corner_comes_back_equal(tmp_path):
    corner = synthetic_corner()
    corner.slicer.delays[0] = np.inf
    path = tmp_path / "tt.json"
    corner_file.write(corner, path)
    back = corner_file.read(path)
    for name in ("pulse_t", "pulse_v", "code_times", "h1_t", "h1_step"):
        assert np.allclose(getattr(back, name), getattr(corner, name), rtol=1e-8, atol=0)
    assert np.allclose(back.crosstalk[1], corner.crosstalk[1], rtol=1e-8, atol=0)
    assert np.allclose(back.slow.taus, corner.slow.taus, rtol=1e-8, atol=0)
    assert np.isinf(back.slicer.delays[0]) and back.slicer.delays[1] == corner.slicer.delays[1]
    assert (back.pad_gain, back.h1_per_code, back.wake_s) == (1.2, 1e-3, 3e-9)
    assert np.isnan(back.power_up_s)
    corner.power_up_s = 2e-9
    corner_file.write(corner, path)
    assert corner_file.read(path).power_up_s == 2e-9
    corner.wake_s = float("nan")
    corner_file.write(corner, path)
    assert np.isnan(corner_file.read(path).wake_s)


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        corner_file.read(tmp_path / "none.json")
    path = tmp_path / "tt.json"
    corner_file.write(synthetic_corner(), path)
    data = json.loads(path.read_text())
    del data["fast"]["lags"]
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        corner_file.read(path)
    data["fast"] = None
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        corner_file.read(path)
