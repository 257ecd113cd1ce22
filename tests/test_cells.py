"""Every leaf cell of the library is a transistor netlist with the planned ports."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def bus(name, width):
    return [f"{name}{index}" for index in range(width)]


PORTS = {
    "clkdiv2": ["ck", "ckb", "q", "qb", "rst"],
    "tx_mux2": ["d0", "d1", "ck", "ckb", "q"],
    "tx_mux2hr": ["d0", "d1", "ck", "ckb", "q", "qb"],
    "tx_driver": ["inp", "inn", "padp", "padn", "ib", "en"],
    "rx_term": ["pad", "out"],
    "rx_ckrcv": ["padp", "padn", "ck", "ckb", "vref", "ib", "en"],
    "rx_clkbuf": ["ck", "ckb"] + bus("p", 6) + ["clk0", "clk180", "cku", "cku_b", "en"],
    "rx_s2d": ["in", "vref", "outp", "outn"] + bus("t", 6) + ["cal", "ib", "en"],
    "rx_summer": ["inp", "inn", "hp", "hn", "r1p", "r1n", "r2p", "r2n", "outp", "outn"]
                 + bus("h", 6) + bus("a", 6) + bus("b", 6) + bus("o", 6) + ["ib", "en"],
    "rx_rctap": ["ep", "enn", "op", "onn", "clk", "clkb", "outp", "outn"] + bus("c", 4) + ["ib", "en"],
    "rx_slicer": ["inp", "inn", "clk", "clkb", "outp", "outn"] + bus("t", 6) + bus("l", 7) + ["ib", "en"],
    "rx_dslicer": ["inp", "inn", "clk", "clkb", "outp", "outn"] + bus("t", 6) + ["ib", "en"],
    "cml_latch": ["inp", "inn", "clk", "clkb", "outp", "outn", "ib", "en"],
    "rx_c2c": ["inp", "inn", "out"],
    "rx_demux": ["d", "ck", "ckb", "q0", "q1"],
    "bias": ["iref"] + bus("ib", 16) + ["en"],
}


def library():
    with open(ROOT / "signoff" / "vetra.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def statements(path):
    """Netlist lines with continuations joined and comments removed."""
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def test_library_lists_every_planned_leaf():
    assert sorted(library()) == sorted(PORTS)


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_is_one_transistor_subcircuit(cell):
    path = ROOT / "cells" / f"{cell}.sp"
    lines = statements(path)
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    assert len(heads) == 1, "one block a file"
    words = heads[0].split()
    assert words[1] == cell
    ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    assert ports == PORTS[cell] + ["vdd", "vss"]
    body = [line for line in lines if not line.startswith(".")]
    kinds = {line[0].upper() for line in body}
    assert kinds <= {"N", "R", "C"}, f"only transistors, resistors and capacitors, found {kinds}"
    devices = [line for line in body if line[0].upper() == "N"]
    # the termination is a resistor and the pad's capacitance, nothing else
    assert devices or cell == "rx_term", "a transistor netlist"
    for device in devices:
        assert re.search(r"\b[np]mos_lvt\b", device), device
        assert re.search(r"\bnfin\s*=", device), device
        assert not re.search(r"\bm\s*=", device), device
    assert not [line for line in lines if line.lower().startswith((".include", ".model", ".lib"))]


@pytest.mark.parametrize("cell", sorted(set(PORTS) - {"rx_term"}))
def test_local_nets_carry_wire_load(cell):
    text = (ROOT / "cells" / f"{cell}.sp").read_text()
    assert "{wire_cap}" in text


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_every_transistor_has_a_sizing_reason(cell):
    raw = (ROOT / "cells" / f"{cell}.sp").read_text().splitlines()
    for index, line in enumerate(raw):
        if line[:1].upper() == "N" and not line.lower().startswith(".subckt"):
            above = raw[index - 1].strip() if index else ""
            assert "$" in line or above.startswith("*"), f"no reason beside {line.split()[0]}"


def test_passives_follow_the_corner_scales():
    for cell in PORTS:
        for line in statements(ROOT / "cells" / f"{cell}.sp"):
            if line[0].upper() == "R":
                assert "res_scale" in line, line
            if line[0].upper() == "C" and "wire_cap" not in line:
                assert "cap_scale" in line, line
