"""The pins of rx_slice that reach each block's enable and cal, as the stream model takes them."""

import dataclasses

import numpy as np
import pytest

from vetra import model, slice_pins, stream

CELLS = """
.subckt bias iref ib0 ib1 en vdd vss
.ends bias
.subckt blk in out ib en vdd vss
.ends blk
.subckt s2d in outp outn t0 cal ib en vdd vss
.ends s2d
.subckt tap in out ib en vdd vss params: slow=0
.ends tap
.subckt ckb ck clk en vdd vss
.ends ckb
"""


def slice_text(summers="summer_en", s2d="s2d_en", odd_summer=None, cal="cal"):
    odd_summer = odd_summer or summers
    lines = [f".subckt rx_slice pad ck en summer_en s2d_en cal clken out vdd vss",
             "xbias iref ib_a ib_b en vdd vss bias",
             f"xs2d pad s2d_p s2d_n t0 {cal} ib_a {s2d} vdd vss s2d",
             f"xsume s2d_p sume ib_b {summers} vdd vss blk",
             f"xsumo s2d_n sumo ib_b {odd_summer} vdd vss blk"]
    lines += [f"x{name} sume {name}_out ib_b en vdd vss blk" for name in ("sle", "slx", "slo", "lae", "lax", "lao")]
    lines += ["xrcf lae_out rcf ib_b en vdd vss tap slow=0", "xrcs lae_out rcs ib_b en vdd vss tap slow=1",
              "xckb ck clk clken vdd vss ckb", ".ends rx_slice"]
    return "\n".join(lines)


def test_each_cut_follows_the_pin_on_its_blocks():
    assert slice_pins.wiring_of(slice_text(), CELLS) == {
        "en": "en", "summer_en": "summer_en", "s2d_en": "s2d_en", "s2d_cal": "s2d_cal", "clk_en": "clk_en"}
    # summers and S2D on the slice's one enable: the model can't cut them apart from the tails
    shared = slice_pins.wiring_of(slice_text(summers="en", s2d="en"), CELLS)
    assert shared["summer_en"] == "en" and shared["s2d_en"] == "en" and shared["s2d_cal"] == "s2d_cal"


@pytest.mark.parametrize("text, match", [
    (slice_text(odd_summer="en"), "can't cut"),
    (slice_text(summers="sume_en"), "no control pin"),
    (slice_text(cal="vss"), "no control pin"),
    (slice_text().replace("xrcs lae_out rcs ib_b en", "xrcs lae_out rcs en"), "nets for the"),
    (slice_text().replace("xckb", "xckbuf"), "no instance xckb"),
    (slice_text().replace(".subckt rx_slice", ".subckt rx_slide"), "no subcircuit rx_slice"),
    (slice_text().replace("vdd vss blk", "vdd vss nocell"), "has no netlist")])
def test_a_garbled_slice_raises(text, match):
    with pytest.raises(slice_pins.WiringError, match=match):
        slice_pins.wiring_of(text, CELLS)


def flat_corner():
    """A cursor of 50 mV at the summer at the sampling instant, and nothing else."""
    t = np.arange(-2 * model.UI, model.SPAN * model.UI, 0.5e-12)
    pulse = 2 * 0.05 * np.exp(-((t - 100e-12) / 15e-12) ** 2)
    rc = model.RcTap(codes=np.array([0.0, 15.0]), taus=np.array([100e-12, 200e-12]),
                     volts_per_code=np.full(2, 1e-3), delays=np.full(2, 9e-12), lags=np.zeros(2))
    amplitudes = np.array([1e-3, 10e-3, 100e-3])
    return model.Corner(pulse_t=t, pulse_v=pulse, crosstalk=(0 * pulse, 0 * pulse), pad_gain=2.0,
                        code_times=np.full(model.CODES, 100e-12), h1_per_code=1e-3,
                        h1_t=np.array([0.0, 1e-12]), h1_step=np.array([1.0, 1.0]), fast=rc, slow=rc,
                        slicer=model.Slicer(amplitudes, np.full(3, 20e-12)), wake_s=0.0)


def summer_off_values(wiring):
    controls = stream.Controls(phase=64, h1=0, g1=0, g2=0, fast_pole=0, slow_pole=0, level=0, s2d_trim=0,
                               summer_offset_even=0, summer_offset_odd=0, slicer_trim_even=0,
                               slicer_trim_error=0, slicer_trim_odd=0, en=1, summer_en=0, s2d_en=1,
                               s2d_cal=0, clk_en=1)
    lane = stream.LaneModel(flat_corner(), stream.Offsets(summer_even=7e-3), noise=False, wiring=wiring)
    lane.step(np.ones(32, dtype=np.int8), controls)
    return lane.summer_output


def test_the_model_cuts_the_summers_only_through_their_own_pin():
    own = slice_pins.wiring_of(slice_text(), CELLS)
    assert np.all(summer_off_values(own) == 0.0)
    # on the shared enable the summers stay on: the summer's offset and the data come through
    shared = slice_pins.wiring_of(slice_text(summers="en", s2d="en"), CELLS)
    values = summer_off_values(shared)
    assert values[0::2] == pytest.approx(0.05 + 7e-3, abs=5e-4)


def test_a_wiring_without_every_cut_raises():
    wiring = dict(slice_pins.wiring_of(slice_text(), CELLS))
    del wiring["s2d_cal"]
    with pytest.raises(model.ModelError, match="wiring"):
        stream.LaneModel(flat_corner(), wiring=wiring)


def test_the_slice_gives_each_cut_of_the_model_its_own_pin():
    assert slice_pins.wiring() == {"en": "en", "summer_en": "summer_en", "s2d_en": "s2d_en",
                                   "s2d_cal": "s2d_cal", "clk_en": "clk_en"}


@pytest.mark.parametrize("deck", sorted((slice_pins.spice.ROOT / "benches" / "offset").glob("*.sp")),
                         ids=lambda path: path.stem)
def test_the_offset_decks_enable_each_block_from_the_slices_own_pin(deck):
    cells = "\n".join(p.read_text() for p in sorted(slice_pins.spice.CELLS.glob("*.sp")))
    ports = slice_pins.subcircuit_ports(cells)
    _, instances = slice_pins.block_nets(slice_pins.SLICE.read_text(), cells)
    checked = 0
    for line in slice_pins._lines(deck.read_text()):
        words = line.split()
        name, cell = words[0].lower(), words[-1].lower()
        if name not in instances or cell not in ports:
            continue
        nets = dict(zip(ports[cell], [w.lower() for w in words[1:-1]]))
        for port in ("en", "cal"):
            if port in nets:
                assert nets[port] == instances[name][1][port], f"{name}.{port}"
                checked += 1
    assert checked >= 1
