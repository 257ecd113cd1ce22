"""The outside reference gives the bias cell 20 uA at the pin's own operating point."""

import shutil

import pytest

from vetra import lane, spice



def reference_deck(lines):
    loads = [f"N{k} ib{k} ib{k} vss vss nmos_lvt l=20n nfin=10" for k in range(16)]
    return "\n".join([
        "bias pin current from the reference lines",
        ".include header.spice", ".include cells.spice",
        "Vgnd vss 0 0", "Vdd vdd vss {vdd}",
        *lines,
        "xbias iref_x " + " ".join(f"ib{k}" for k in range(16)) + " vdd vdd vss bias",
        *loads,
        ".option gminsteps=0",
        ".control", "op",
        "let pin = 1e6*i(Vref_x)",
        'echo "pin_current_ua = $&pin"',
        "let x = v(iref_x)",
        'echo "pin_voltage_v = $&x"',
        "echo run_done", ".endc", ".end", ""])


def test_reference_lines_read_the_pin_current():
    lines = lane.reference_lines(("x", "y"))
    assert sum(line.startswith("Iref_") for line in lines) == 2
    assert sum(line.startswith("Vref_hold") for line in lines) == 1
    assert "Vref_x iref_x iref_x_ext 0" in lines


def pin_figures(folder, lines):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the bias reference cannot be checked")
    spice.prepare(folder, "tt", cells=["bias"])
    deck = folder / "reference.sp"
    deck.write_text(reference_deck(lines))
    return spice.run(deck, folder, timeout=300)


def test_pin_draws_20_ua_at_tt(tmp_path):
    figures = pin_figures(tmp_path, lane.reference_lines(("x",)))
    assert 0.2 < figures["pin_voltage_v"] < 0.6
    assert figures["pin_current_ua"] == pytest.approx(20.0, rel=0.02)


def test_shunt_to_vss_is_caught(tmp_path):
    # the first lane's reference: a 23 uA sink beside 100 kOhm to vss
    lines = ["Vref_x iref_x iref_x_ext 0", "Iref_x iref_x_ext vss 23u", "Rref_x iref_x_ext vss 100k"]
    figures = pin_figures(tmp_path, lines)
    assert figures["pin_current_ua"] > 20.0 * 1.2
