"""The slicer's trim and level DACs on transistors move its threshold the way the logic and the
stream model take them: a positive trim code lowers it, a positive level code raises it."""

import pytest

from vetra import spice, stream

DECK = """slicer DAC sense: rx_slicer tracking, its threshold against the trim and level codes
.include header.spice
.include cells.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 0
vclkb clkb 0 {vdd}

* 20 uA through a PMOS mirror, as the bias cell feeds it
iref ref 0 20u
Nref ref ref vdd vdd pmos_lvt l=20n nfin=8
Nib ib ref vdd vdd pmos_lvt l=20n nfin=8

* input at the summer's common mode behind its 625 ohm loads
vcm cm 0 {vdd-0.165}
vdiff sp sn 0
rbp cm sp 1k
rbn cm sn 1k
rinp sp inp {625*res_scale}
rinn sn inn {625*res_scale}
""" + "\n".join(f"v{bus}{bit} {bus}{bit} 0 0" for bus, width in (("t", 6), ("l", 7)) for bit in range(width)) + """
xslicer inp inn clk clkb outp outn t0 t1 t2 t3 t4 t5 l0 l1 l2 l3 l4 l5 l6 ib en vdd 0 rx_slicer
.option rshunt=1e9 sparse gminsteps=0
.control
@CASES@
echo run_done
.endc
.end
"""

STEP = 8
# each case: the code bits set high (two's complement of +8 and -8)
CASES = {"trim_0": (), "trim_plus": ("t3",), "trim_minus": ("t3", "t4", "t5"),
         "level_plus": ("l3",), "level_minus": ("l3", "l4", "l5", "l6")}
BITS = [f"t{bit}" for bit in range(6)] + [f"l{bit}" for bit in range(7)]


def control_lines(vdd):
    lines = []
    for name, high in CASES.items():
        lines += [f"alter v{bit} dc = {vdd if bit in high else 0}" for bit in BITS]
        lines += ["dc vdiff -0.08 0.08 0.002", "meas dc flip when v(outp)=v(outn) cross=1",
                  "let flip_mv = 1000 * flip", f'echo "{name} = $&flip_mv"', "destroy all"]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def thresholds(tmp_path_factory):
    folder = spice.prepare(tmp_path_factory.mktemp("dac_sense"), "tt", cells=["rx_slicer"])
    deck = folder / "sense.sp"
    deck.write_text(DECK.replace("@CASES@", control_lines(spice.corners()["tt"]["vdd"])))
    return spice.run(deck, folder, timeout=600)


def test_a_positive_trim_code_lowers_the_threshold_by_its_steps(thresholds):
    nominal = STEP * stream.SLICER_STEP * 1e3
    for name, sign in (("trim_plus", -1), ("trim_minus", 1)):
        moved = thresholds[name] - thresholds["trim_0"]
        assert 0.6 * nominal < sign * moved < 1.4 * nominal, f"{name} moved the threshold {moved:+.2f} mV"


def test_a_positive_level_code_raises_the_threshold_by_its_steps(thresholds):
    nominal = STEP * stream.LEVEL_LSB * 1e3
    for name, sign in (("level_plus", 1), ("level_minus", -1)):
        moved = thresholds[name] - thresholds["trim_0"]
        assert 0.6 * nominal < sign * moved < 1.4 * nominal, f"{name} moved the threshold {moved:+.2f} mV"
