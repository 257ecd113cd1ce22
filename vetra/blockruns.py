"""Block runs at one corner, the inputs of the model: front-end pulse, clock arrival, h1 and RC taps."""

import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vetra import lane, measure, spice

UI = lane.UI
CML_HIGH = "{vdd}"
CML_LOW = "{vdd-0.3}"
# one even and one odd bit, far enough apart for the tail to die
PULSE_BITS = (16, 45)
PATTERN_LENGTH = 80
PULSE_SPAN = 24
CLOCK_CODES = (0, 32, 63)
POLE_CODES = (0, 5, 10, 15)
RC_GAIN = 32
# the slave latch shows a decision about this long after its sampling edge
DECISION_DELAY = 25e-12


def _ties(prefix, value, width, signed=False):
    return ["tiehi" if bit else "vss" for bit in lane.code_bits(value, width, signed)]


def _summer(name, inp, inn, out, h=0, a=0, b=0, r1=("rz_p", "rz_n"), r2=("rz_p", "rz_n"), ib="ib_sum"):
    nets = ([inp, inn, "hz_p", "hz_n", r1[0], r1[1], r2[0], r2[1], out + "_p", out + "_n"]
            + _ties("h", h, 6) + _ties("a", a, 6) + _ties("b", b, 6) + _ties("o", 0, 6, True)
            + [ib, "tiehi", "vdd", "vss"])
    return f"x{name} " + " ".join(nets) + " rx_summer"


def _common(title, vdd):
    return [f"* {title}", ".include header.spice", ".include cells.spice",
            ".include tx_slice.sp", ".include stripline_25mm.sp", "",
            "Vgnd vss 0 0", "Vdd vdd vss {vdd}", "Vtie tiehi vss {vdd}",
            *lane.reference_lines(("1", "2")),
            "xbias iref_1 " + " ".join(f"ib{k}" for k in range(16)) + " tiehi vdd vss bias",
            "xbias2 iref_2 " + " ".join(f"ib{k}" for k in range(16, 32)) + " tiehi vdd vss bias", ""]


def _static_inputs():
    # decisions held at 0 for taps whose DAC is off
    return ["Vhzp hz_p_src vss {vdd-0.3}", "Rhzp hz_p_src hz_p 200",
            "Vhzn hz_n_src vss {vdd}", "Rhzn hz_n_src hz_n 200",
            "Vrzp rz_p_src vss {vdd-0.15}", "Rrzp rz_p_src rz_p 200",
            "Vrzn rz_n_src vss {vdd-0.15}", "Rrzn rz_n_src rz_n 200",
            "Cw_hz_p hz_p vss {wire_cap}", "Cw_hz_n hz_n vss {wire_cap}",
            "Cw_rz_p rz_p vss {wire_cap}", "Cw_rz_n rz_n vss {wire_cap}"]


def front_end_deck(vdd, tx_mode="serial"):
    """Isolated pulses through the TX, channel, termination, S2D and the even summer, taps off,
    with the forwarded clock through its driver, pair, receiver and three clock buffers."""
    bits = np.zeros(PATTERN_LENGTH, dtype=np.int8)
    bits[list(PULSE_BITS)] = 1
    quiet = np.zeros(PATTERN_LENGTH, dtype=np.int8)
    start = lane.slice_start() if tx_mode == "slice" else 1.0e-9
    stim = lane.Stimulus(bits=bits, aggressor_a=quiet, aggressor_b=quiet, start=start)
    lines = _common("VETRA block run: front-end pulse and clock arrival", vdd)
    lines += lane.clock_lines(stim, vdd, tx_mode)
    lines += lane.tx_lines(stim, vdd, tx_mode, "ib0", "vdd")
    lines += ["xtxa vss tiehi aga_pad aga_padn ib2 tiehi vdd vss tx_driver",
              "xtxb vss tiehi agb_pad agb_padn ib3 tiehi vdd vss tx_driver",
              "xch aga_pad tx_pad agb_pad aga_rx rx_pad agb_rx vss stripline3",
              "xterma aga_rx aga_in vdd vss rx_term", "xtermb agb_rx agb_in vdd vss rx_term",
              "xterm rx_pad rx_in vdd vss rx_term",
              "xs2d rx_in vref s2d_p s2d_n " + " ".join(_ties("t", 0, 6, True)) + " vss ib4 tiehi vdd vss rx_s2d",
              _summer("sum", "s2d_p", "s2d_n", "sum", ib="ib5"),
              "* second summer input as load, as in the slice",
              _summer("sumload", "s2d_p", "s2d_n", "suml", ib="ib6"), ""]
    lines += _static_inputs()
    lines += ["xtxc ck6 ck6b txc_p txc_n ib1 tiehi vdd vss tx_driver",
              "xchc txc_p txc_n rxc_p rxc_n vss stripline2",
              "xckr rxc_p rxc_n rck rckb vref ib7 tiehi vdd vss rx_ckrcv",
              "Cload_ck rck vss 14f", "Cload_ckb rckb vss 14f"]
    for code in CLOCK_CODES:
        ties = " ".join(_ties("p", code, 6))
        lines += [f"xckb{code} rck rckb {ties} clk0_{code} clk180_{code} cku_{code} cukb_{code} tiehi vdd vss rx_clkbuf",
                  f"Cclk0_{code} clk0_{code} vss 12f", f"Cclk180_{code} clk180_{code} vss 12f",
                  f"Ccku_{code} cku_{code} vss 1f", f"Ccukb_{code} cukb_{code} vss 1f"]
    lines += ["Cw_sum_p sum_p vss {wire_cap}", "Cw_sum_n sum_n vss {wire_cap}",
              "Cw_s2d_p s2d_p vss {wire_cap}", "Cw_s2d_n s2d_n vss {wire_cap}", ""]
    vectors = ["v(sum_p)", "v(sum_n)", "v(ck6)"] + [f"v(clk0_{c})" for c in CLOCK_CODES]
    vectors += ["v(tx_pad)", "v(rx_pad)", "v(s2d_p)", "v(s2d_n)"]
    lines += [".option method=gear maxord=2 rshunt=1e9 sparse gminsteps=0", f".tran 1p {stim.stop:.4e} 0 1p", ".control", "run",
              "wrdata front.txt " + " ".join(vectors), "echo run_done", ".endc", ".end"]
    return "\n".join(lines) + "\n", stim


FRONT_NAMES = ["sum_p", "sum_n", "ck6"] + [f"clk0_{c}" for c in CLOCK_CODES] + ["tx_pad", "rx_pad", "s2d_p", "s2d_n"]


def tap_deck(vdd):
    """The h1 pair at full code and each RC tap at four pole codes, every one on its own summer,
    all driven by one decision pattern: a single even decision of 1 among zeros."""
    start = 0.5e-9
    length = 32
    lines = _common("VETRA block run: h1 and RC taps against their codes", vdd)
    lines += lane.clock_pwl("c0", "clk0", 2 * UI, start, 15e-12, vdd, start + length * UI)
    lines += lane.clock_pwl("c180", "clk180", 2 * UI, start, 15e-12, vdd, start + length * UI, invert=True)
    # even decision: 1 for the two UI after the even edge at bit 8, else 0 (CML levels)
    rise = start + 8 * UI + DECISION_DELAY
    fall = rise + 2 * UI
    lines += [f"Vdp dp_src vss pwl(0 {{vdd-0.3}} {rise:.4e} {{vdd-0.3}} {rise + 15e-12:.4e} {{vdd}} "
              f"{fall:.4e} {{vdd}} {fall + 15e-12:.4e} {{vdd-0.3}})", "Rdp dp_src dp 200",
              f"Vdn dn_src vss pwl(0 {{vdd}} {rise:.4e} {{vdd}} {rise + 15e-12:.4e} {{vdd-0.3}} "
              f"{fall:.4e} {{vdd-0.3}} {fall + 15e-12:.4e} {{vdd}})", "Rdn dn_src dn 200",
              "Vop op_src vss {vdd-0.3}", "Rop op_src op 200", "Von on_src vss {vdd}", "Ron on_src on 200",
              "Cw_dp dp vss {wire_cap}", "Cw_dn dn vss {wire_cap}", "Cw_op op vss {wire_cap}",
              "Cw_on on vss {wire_cap}"]
    lines += _static_inputs()
    lines += ["Vin_p inz_p_src vss {vdd-0.15}", "Rin_p inz_p_src inz_p 200",
              "Vin_n inz_n_src vss {vdd-0.15}", "Rin_n inz_n_src inz_n 200"]
    # h1: decision on the h pair
    nets = (["inz_p", "inz_n", "dp", "dn", "rz_p", "rz_n", "rz_p", "rz_n", "h_p", "h_n"]
            + _ties("h", 63, 6) + _ties("a", 0, 6) + _ties("b", 0, 6) + _ties("o", 0, 6, True)
            + ["ib0", "tiehi", "vdd", "vss"])
    lines += ["xsumh " + " ".join(nets) + " rx_summer"]
    bias = 1
    vectors = ["v(clk0)", "v(h_p)", "v(h_n)"]
    for slow in (0, 1):
        for code in POLE_CODES:
            tag = f"{'s' if slow else 'f'}{code}"
            ties = " ".join(_ties("c", code, 4))
            lines += [f"xrc{tag} dp dn op on clk0 clk180 rc{tag}_p rc{tag}_n {ties} ib{bias} tiehi vdd vss "
                      f"rx_rctap slow={slow}"]
            nets = (["inz_p", "inz_n", "hz_p", "hz_n", f"rc{tag}_p", f"rc{tag}_n", "rz_p", "rz_n",
                     f"s{tag}_p", f"s{tag}_n"] + _ties("h", 0, 6) + _ties("a", RC_GAIN, 6)
                    + _ties("b", 0, 6) + _ties("o", 0, 6, True) + [f"ib{bias + 1}", "tiehi", "vdd", "vss"])
            lines += [f"xsum{tag} " + " ".join(nets) + " rx_summer"]
            vectors += [f"v(s{tag}_p)", f"v(s{tag}_n)"]
            bias += 2
    lines += [".option method=gear maxord=2 rshunt=1e9 sparse gminsteps=0", f".tran 1p {start + length * UI:.4e} 0 1p", ".control",
              "run", "wrdata taps.txt " + " ".join(vectors), "echo run_done", ".endc", ".end"]
    return "\n".join(lines) + "\n", rise


def tap_names():
    names = ["clk0", "h_p", "h_n"]
    for slow in (0, 1):
        for code in POLE_CODES:
            tag = f"{'s' if slow else 'f'}{code}"
            names += [f"s{tag}_p", f"s{tag}_n"]
    return names


@dataclass
class BlockData:
    pulse_t: np.ndarray        # time after the pulse bit's nominal launch
    pulse_v: np.ndarray        # summer differential output, pulse minus the all-zero level
    pulses: list
    clock_edges: dict          # code -> clk0 rising edges, seconds after the TX clock start
    stim_start: float
    h1_per_lsb: float          # volts of summer output step per h1 LSB, full decision swing
    rc: dict                   # (slow, code) -> (t after the sampling edge, summer response to one 1)
    rc_rise: float
    zero_level: float


def run_all(run_dir, vdd, tx_mode="serial", behavioural=()):
    run_dir = Path(run_dir)
    deck, stim = front_end_deck(vdd, tx_mode)
    front = _run(run_dir / "front", deck, "front_end.sp", behavioural)
    data = measure.read_wrdata(front / "front.txt", FRONT_NAMES)
    t = data["sum_p"][0]
    diff = data["sum_p"][1] - data["sum_n"][1]
    before = (t > stim.start + 6 * UI) & (t < stim.start + PULSE_BITS[0] * UI)
    zero = float(np.median(diff[before]))
    pulses = []
    for bit in PULSE_BITS:
        launch = stim.start + bit * UI
        window = (t >= launch - 2 * UI) & (t <= launch + PULSE_SPAN * UI)
        pulses.append((t[window] - launch, diff[window] - zero))
    grid = np.arange(-2 * UI, PULSE_SPAN * UI, 0.5e-12)
    pulse = np.mean([np.interp(grid, pt, pv) for pt, pv in pulses], axis=0)
    edges = {code: measure.crossings(t, data[f"clk0_{code}"][1], vdd / 2) for code in CLOCK_CODES}

    deck, rise = tap_deck(vdd)
    taps = _run(run_dir / "taps", deck, "taps.sp", behavioural)
    tdata = measure.read_wrdata(taps / "taps.txt", tap_names())
    tt = tdata["h_p"][0]
    h = tdata["h_p"][1] - tdata["h_n"][1]
    high = float(np.median(h[(tt > rise + 0.5 * UI) & (tt < rise + 1.9 * UI)]))
    low = float(np.median(h[(tt > rise - 6 * UI) & (tt < rise - 1 * UI)]))
    h1_per_lsb = (low - high) / 2 / 63
    edge = rise - DECISION_DELAY
    rc = {}
    for slow in (0, 1):
        for code in POLE_CODES:
            tag = f"{'s' if slow else 'f'}{code}"
            v = tdata[f"s{tag}_p"][1] - tdata[f"s{tag}_n"][1]
            base = float(np.median(v[(tt > rise - 6 * UI) & (tt < rise - 0.5 * UI)]))
            window = tt >= rise - 2 * UI
            rc[(slow, code)] = (tt[window] - edge, v[window] - base)
    return BlockData(pulse_t=grid, pulse_v=pulse, pulses=pulses, clock_edges=edges,
                     stim_start=stim.start, h1_per_lsb=h1_per_lsb, rc=rc, rc_rise=rise,
                     zero_level=zero)


def _run(folder, text, name, behavioural):
    lane.check_corners(text)
    spice.prepare(folder)
    (folder / name).write_text(text)
    for level in ("tx_slice.sp",):
        source = lane.LEVELS / level
        if source.exists():
            shutil.copy(source, folder / level)
        else:
            (folder / level).write_text("* not used\n")
    shutil.copy(lane.CHANNEL, folder / "stripline_25mm.sp")
    if behavioural:
        lane.swap_behavioural(folder, behavioural)
    spice.run_starting(folder / name, folder)
    return folder
