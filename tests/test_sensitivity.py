import math

import numpy as np
import pytest

from vetra import offset, sensitivity, spice


@pytest.fixture(scope="module")
def cells():
    return offset.cells_of(spice.cell_netlist())


def test_single_draws_shift_one_device_only(cells):
    draws = sensitivity.single_draws(cells, "xsle", 3, 10e-3)
    assert set(draws) == {name for name, _ in offset.INSTANCES}
    assert draws["xsle"][3] == 10e-3
    assert sum(np.count_nonzero(values) for values in draws.values()) == 1
    nominal = sensitivity.single_draws(cells, "xsle", None)
    assert sum(np.count_nonzero(values) for values in nominal.values()) == 0


def test_single_draws_refuse_an_unknown_device(cells):
    with pytest.raises(offset.MeasureError, match="no instance"):
        sensitivity.single_draws(cells, "xnone", 0)
    with pytest.raises(offset.MeasureError, match="no transistor"):
        sensitivity.single_draws(cells, "xsle", 10_000)


def test_referred_known_answer_and_sign():
    assert sensitivity.referred(0.010, 0.018, 0.8) == pytest.approx(0.010)
    assert sensitivity.referred(0.018, 0.010, 0.8) == pytest.approx(-0.010)
    assert sensitivity.referred(0.0, 0.004, 2.0) == pytest.approx(0.002)


@pytest.mark.parametrize("gain", [0.0, float("nan"), float("inf")])
def test_referred_refuses_a_useless_gain(gain):
    with pytest.raises(offset.MeasureError, match="gain"):
        sensitivity.referred(0.0, 0.001, gain)


def test_referred_refuses_a_missing_output():
    with pytest.raises(offset.MeasureError, match="not a number"):
        sensitivity.referred(float("nan"), 0.001, 1.0)


@pytest.mark.parametrize("rows", [[("a", 3e-3), ("b", -4e-3)], [("b", -4e-3), ("a", 3e-3)]])
def test_table_sorts_by_size_in_either_order(rows):
    ordered, rss = sensitivity.table(rows)
    assert [name for name, _ in ordered] == ["b", "a"]
    assert rss == pytest.approx(5e-3)


def test_table_refuses_a_missing_offset():
    with pytest.raises(offset.MeasureError, match="no offset for b"):
        sensitivity.table([("a", 1e-3), ("b", None)])
    with pytest.raises(offset.MeasureError, match="no offset for c"):
        sensitivity.table([("c", math.nan)])


def test_stage_refuses_an_unknown_stage():
    with pytest.raises(offset.MeasureError, match="no stage"):
        sensitivity.Stage(None, "", "", 0.7, "latch_even")


def test_slicer_input_devices_refer_their_own_shift():
    """10 mV on an input device is a 10 mV input step of that sign, whatever the rest does."""
    header, netlist = spice.run_inputs("tt")
    osdi = str(spice.pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi")
    stage = sensitivity.Stage(offset.Ngspice(osdi), header, netlist, 0.7, "slicer_even")
    assert 1.5 < stage.gain < 3.5
    assert stage.device("Nin_p") == pytest.approx(10e-3, abs=1e-3)
    assert stage.device("Nin_n") == pytest.approx(-10e-3, abs=1e-3)
    with pytest.raises(offset.MeasureError, match="no transistor Nnone"):
        stage.device("Nnone")
