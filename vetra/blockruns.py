"""Block runs at one corner, the inputs of the model: front-end pulse, clock arrival, h1 and RC taps."""

import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from vetra import lane, measure, model, slicer_run, spice, wake_run

UI = lane.UI
# The front end is taken at its operating point: two runs of the same PRBS7 patterns, the
# second with one victim bit of each phase and one bit of each aggressor inverted. The
# difference of the two is the response to each flipped bit. Each run stops where the last
# response's window ends. The patterns start PATTERN_SKIP bits into their sequences, so the
# first window opens 8 UI after the data start, and the bits around each flip are those that
# stood around bits 18, 45, 72 and 86 of the sequences in longer runs.
PATTERN_SKIP = 8
PATTERN_LENGTH = 96
VICTIM_FLIPS = (10, 37)
AGGRESSOR_FLIPS = (64, 78)
PULSE_SPAN = 24
CROSSTALK_SPAN = 12
WINDOW_START = -2
# The TX slice's dividers and 1.5 and 3 GHz muxes are left out: its last mux takes both inputs
# from sources timed and edged as the tx_slice bench measures them (y 23 to 28 ps after the ck
# rise, 10-90 % mux edges of 7.5 ps), and the run starts FRONT_LEAD ck periods before the
# slice's first slot, which the dividers' start no longer holds back.
TX_MUX_DELAY = 25e-12
TX_MUX_EDGE = 8e-12
FRONT_LEAD = 4
# The clock path's delay settles by a few picoseconds after the TX clock starts, mostly within
# 2 ns. It then keeps moving by a few tenths of a picosecond for over 10 ns (up by
# 0.3 ps to about 3 ns, then back by 0.3 ps at 11.6 ns at both corners in runs that long), so
# the arrival is read on the last edges of a run of its own that stops at 3.2 ns. At ss_hot the
# buffer at code 63 starts its edges only at 1.5 ns and still moves by 3.7 ps at 3.2 ns, and
# settles by 5.5 ns, so a clock still moving is run again to 6.4 ns.
CLOCK_RUNS = (3.2e-9, 6.4e-9)
CLOCK_RUN = CLOCK_RUNS[0]
CLOCK_EDGES = 4
CLOCK_SETTLED = 0.4e-12
CLOCK_CODES = (0, 32, 63)
# Run at codes 0, 5, 10 and 15, tau lay within 0.6 % (tt) and 2 % (ss_cold) of the line through
# codes 0 and 15, and the volts a code bowed by up to 3.2 %, so the middle code is run with the ends.
POLE_CODES = (0, 8, 15)
# Tap run. After the clocks start, the summer outputs settle by about 0.1 mV with a time constant
# of about 0.33 ns at tt, which the kickback template does not take off, so the decision comes
# four clock periods after the start. The slow tap's fitted tau grows with the record (1.84 ns
# over 16 UI and 2.07 ns over 24 UI at code 15 and tt), so the run keeps 24 UI after the decision.
TAP_START = 0.1e-9
TAP_DECISION = 8
TAP_LENGTH = 32
# The summer's bleed takes over the DAC currents, and its output resistance then lowers the
# load, so every gain of the summer falls as its DAC codes rise (by 11 % from all codes at zero to
# the trained codes at ss_hot). Every summer of these runs holds its DACs at codes near the
# trained ones, and the tap under test is measured at its own.
SUMMER_CODES = {"h": 8, "a": 10, "b": 26}
RC_GAIN = SUMMER_CODES["a"]
SLOW_GAIN = SUMMER_CODES["b"]
# the slave latch shows a decision about this long after its sampling edge
DECISION_DELAY = 25e-12
DECISION_EDGE = 15e-12


def _ties(prefix, value, width, signed=False):
    return ["tiehi" if bit else "vss" for bit in lane.code_bits(value, width, signed)]


def _summer(name, inp, inn, out, h=SUMMER_CODES["h"], a=SUMMER_CODES["a"], b=SUMMER_CODES["b"],
            r1=("rz_p", "rz_n"), r2=("rz_p", "rz_n"), ib="ib_sum"):
    nets = ([inp, inn, "hz_p", "hz_n", r1[0], r1[1], r2[0], r2[1], out + "_p", out + "_n"]
            + _ties("h", h, 6) + _ties("a", a, 6) + _ties("b", b, 6) + _ties("o", 0, 6, True)
            + [ib, "tiehi", "vdd", "vss"])
    return f"x{name} " + " ".join(nets) + " rx_summer"


def _common(title, vdd, banks=2):
    lines = [f"* {title}", ".include header.spice", ".include cells.spice",
             ".include tx_slice.sp", ".include stripline_25mm.sp", "",
             "Vgnd vss 0 0", "Vdd vdd vss {vdd}", "Vtie tiehi vss {vdd}",
             *lane.reference_lines(tuple(str(bank + 1) for bank in range(banks)))]
    for bank in range(banks):
        outputs = " ".join(f"ib{k}" for k in range(16 * bank, 16 * bank + 16))
        lines.append(f"xbias{bank + 1} iref_{bank + 1} {outputs} tiehi vdd vss bias")
    return lines + [""]


def _slicer_loads(name, out, clock, biases):
    """The data and error slicers that a summer output drives in the slice."""
    lines = []
    for which, ib in zip(("d", "x"), biases):
        codes, cell = (_ties("t", 0, 6, True), "rx_dslicer") if which == "d" else \
            (_ties("t", 0, 6, True) + _ties("l", 0, 7, True), "rx_slicer")
        lines += [f"xsl{which}{name} {out}_p {out}_n {clock[0]} {clock[1]} sl{which}{name}_p sl{which}{name}_n "
                  + " ".join(codes) + f" {ib} tiehi vdd vss {cell}",
                  f"Cw_sl{which}{name}_p sl{which}{name}_p vss {{wire_cap}}",
                  f"Cw_sl{which}{name}_n sl{which}{name}_n vss {{wire_cap}}"]
    return lines


def _static_inputs():
    # decisions held at 0 for taps whose DAC is off
    return ["Vhzp hz_p_src vss {vdd-0.3}", "Rhzp hz_p_src hz_p 200",
            "Vhzn hz_n_src vss {vdd}", "Rhzn hz_n_src hz_n 200",
            "Vrzp rz_p_src vss {vdd-0.15}", "Rrzp rz_p_src rz_p 200",
            "Vrzn rz_n_src vss {vdd-0.15}", "Rrzn rz_n_src rz_n 200",
            "Cw_hz_p hz_p vss {wire_cap}", "Cw_hz_n hz_n vss {wire_cap}",
            "Cw_rz_p rz_p vss {wire_cap}", "Cw_rz_n rz_n vss {wire_cap}"]


def front_patterns(flipped):
    """Victim and aggressor bits of a front-end run, with the flips applied to the second run."""
    victim, aggressor_a, aggressor_b = (bits[PATTERN_SKIP:]
                                        for bits in lane.patterns(PATTERN_SKIP + PATTERN_LENGTH))
    if flipped:
        victim[list(VICTIM_FLIPS)] ^= 1
        aggressor_a[AGGRESSOR_FLIPS[0]] ^= 1
        aggressor_b[AGGRESSOR_FLIPS[1]] ^= 1
    return victim, aggressor_a, aggressor_b


def _front_stimulus(tx_mode, flipped=False):
    victim, aggressor_a, aggressor_b = front_patterns(flipped)
    start = lane.slice_start() if tx_mode == "slice" else 1.0e-9
    return lane.Stimulus(bits=victim, aggressor_a=aggressor_a, aggressor_b=aggressor_b, start=start)


def front_stimulus(tx_mode, flipped=False):
    """The front-end runs' bits, which start FRONT_LEAD clock periods before the slice's first slot."""
    stim = _front_stimulus(tx_mode, flipped)
    if tx_mode == "slice":
        stim.start -= FRONT_LEAD * lane.TX_START.period
    return stim


def _serialised(stim):
    """The TX slice's last stage and driver, its two 6 Gb/s inputs from sources.

    Even bits go out on y0 while ck is low and odd bits on the latched y1 while ck is high, so
    both inputs take their next bit at the ck rise before an even bit's slot, as the 3 GHz muxes
    set them.
    """
    ramp = TX_MUX_EDGE / 0.8
    lines = []
    for input_index, node in enumerate(("y0", "y1")):
        bits = stim.bits[input_index::2]
        points, previous = [(0.0, "0")], 0
        for pair, value in enumerate(bits):
            if value == previous:
                continue
            middle = stim.start + (2 * pair - 1) * UI + TX_MUX_DELAY
            points += [(middle - ramp / 2, "{vdd}" if previous else "0"),
                       (middle + ramp / 2, "{vdd}" if value else "0")]
            previous = value
        text = " ".join(f"{time * 1e12:.3f}p {value}" for time, value in points)
        lines += [f"V{node} {node}_src vss pwl({text})", f"R{node} {node}_src {node} 200",
                  f"Cw_{node} {node} vss {{wire_cap}}"]
    return lines + ["xtxm y0 y1 ck6 ck6b hp hn vdd vss tx_mux2hr",
                    "xtxd hp hn tx_pad tx_padn ib0 vdd vdd vss tx_driver",
                    "Cw_hp hp vss {wire_cap}", "Cw_hn hn vss {wire_cap}"]


def front_stop(stim):
    """End of the last flipped bit's window."""
    ends = [bit + PULSE_SPAN for bit in VICTIM_FLIPS] + [bit + CROSSTALK_SPAN for bit in AGGRESSOR_FLIPS]
    return stim.start + (max(ends) + 0.5) * UI


def _clock_path(vdd, buffers):
    """The forwarded clock's driver, pair and receiver, and a clock buffer at each given code."""
    lines = ["xtxc ck6 ck6b txc_p txc_n ib1 tiehi vdd vss tx_driver",
             "xchc txc_p txc_n rxc_p rxc_n vss stripline2",
             "xckr rxc_p rxc_n rck rckb vref ib7 tiehi vdd vss rx_ckrcv",
             "* the other slices' clock buffers",
             "Cload_ck rck vss 14f", "Cload_ckb rckb vss 14f",
             "Cw_ck6 ck6 vss {wire_cap}", "Cw_ck6b ck6b vss {wire_cap}"]
    for name, code in buffers:
        ties = " ".join(_ties("p", code, 6))
        lines += [f"xckb{name} rck rckb {ties} clk0_{name} clk180_{name} cku_{name} cukb_{name} "
                  "tiehi vdd vss rx_clkbuf",
                  f"Ccku_{name} cku_{name} vss 1f", f"Ccukb_{name} cukb_{name} vss 1f"]
    return lines


def front_end_deck(vdd, tx_mode="slice", flipped=False):
    """PRBS7 through the TX slice's last mux and driver, channel, termination, S2D and the even
    summer with its slicers, taps off, both aggressors switching, and the forwarded clock through
    its driver, pair, receiver and the slicers' clock buffer."""
    stim = front_stimulus(tx_mode, flipped)
    which = "with its flipped bits" if flipped else "as sent"
    lines = _common(f"VETRA block run: front end at its operating point, pattern {which}", vdd, banks=1)
    lines += lane.clock_lines(stim, vdd, tx_mode)
    if tx_mode == "slice":
        lines += _serialised(stim)
    else:
        lines += lane.tx_lines(stim, vdd, tx_mode, "ib0", "vdd")
    for name, bits in (("aga", stim.aggressor_a), ("agb", stim.aggressor_b)):
        lines += lane.serial_pwl(name, name, bits, stim.start, stim.edge, vdd)
        lines += lane.serial_pwl(name + "b", name + "b", bits, stim.start, stim.edge, vdd, invert=True)
        lines += [f"Cw_{name} {name} vss {{wire_cap}}", f"Cw_{name}b {name}b vss {{wire_cap}}"]
    lines += ["xtxa aga agab aga_pad aga_padn ib2 tiehi vdd vss tx_driver",
              "xtxb agb agbb agb_pad agb_padn ib3 tiehi vdd vss tx_driver",
              "xch aga_pad tx_pad agb_pad aga_rx rx_pad agb_rx vss stripline3",
              "xterma aga_rx aga_in vdd vss rx_term", "xtermb agb_rx agb_in vdd vss rx_term",
              "xterm rx_pad rx_in vdd vss rx_term",
              "xs2d rx_in vref s2d_p s2d_n " + " ".join(_ties("t", 0, 6, True)) + " vss ib4 tiehi vdd vss rx_s2d",
              _summer("sum", "s2d_p", "s2d_n", "sum", ib="ib5"),
              *_slicer_loads("sum", "sum", ("clk0_sl", "clk180_sl"), ("ib8", "ib9")),
              "* second summer input as load, as in the slice",
              _summer("sumload", "s2d_p", "s2d_n", "suml", ib="ib6"), ""]
    lines += _static_inputs()
    lines += _clock_path(vdd, [("sl", 32)])
    lines += ["Cw_sum_p sum_p vss {wire_cap}", "Cw_sum_n sum_n vss {wire_cap}",
              "Cw_s2d_p s2d_p vss {wire_cap}", "Cw_s2d_n s2d_n vss {wire_cap}", ""]
    vectors = [f"v({name})" for name in FRONT_NAMES]
    lines += [".option method=gear maxord=2 rshunt=1e9 sparse gminsteps=0 reltol=2e-3",
              f".tran 1p {front_stop(stim):.4e} 0 1p", ".control", "run",
              "wrdata front.txt " + " ".join(vectors), "echo run_done", ".endc", ".end"]
    return "\n".join(lines) + "\n", stim


FRONT_NAMES = ["sum_p", "sum_n", "rx_pad", "clk0_sl"]


def clock_begins(stim, tx_mode):
    """First edge of the TX clock legs."""
    return lane.TX_START.first_rise if tx_mode == "slice" else stim.start


class ClockNotSettled(measure.MeasurementError):
    pass


def clock_deck(vdd, tx_mode="slice", length=CLOCK_RUN):
    """The forwarded clock from the TX clock legs through its driver, pair and receiver to three
    clock buffers at phase codes 0, 32 and 63, each with 12 fF on its outputs."""
    stim = _front_stimulus(tx_mode)
    lines = _common("VETRA block run: clock arrival against the phase code", vdd, banks=1)
    lines += lane.clock_lines(stim, vdd, tx_mode)
    lines += _clock_path(vdd, [(str(code), code) for code in CLOCK_CODES])
    for code in CLOCK_CODES:
        lines += [f"Cclk0_{code} clk0_{code} vss 12f", f"Cclk180_{code} clk180_{code} vss 12f"]
    stop = clock_begins(stim, tx_mode) + length
    vectors = [f"v({name})" for name in CLOCK_NAMES]
    lines += ["", ".option method=gear maxord=2 rshunt=1e9 sparse gminsteps=0 reltol=2e-3",
              f".tran 1p {stop:.4e} 0 1p", ".control", "run",
              "wrdata clock.txt " + " ".join(vectors), "echo run_done", ".endc", ".end"]
    return "\n".join(lines) + "\n", stim


CLOCK_NAMES = ["ck6"] + [f"clk0_{code}" for code in CLOCK_CODES]


def tap_deck(vdd):
    """Each RC tap at its pole codes, all driven by one decision pattern: a single even decision
    of 1 among zeros.

    Each tap drives the RC pair of a summer of its own, which drives a data and an error slicer,
    and the RC pair of a second summer, which it shares with the other tap at the same code. So
    every tap has the load of the slice's two summers, and every summer that carries both taps
    is a load only.
    """
    stop = TAP_START + TAP_LENGTH * UI
    pins = 9 * len(POLE_CODES)
    lines = _common("VETRA block run: RC taps against their pole codes", vdd, banks=-(-pins // 16))
    lines += lane.clock_pwl("c0", "clk0", 2 * UI, TAP_START, 15e-12, vdd, stop)
    lines += lane.clock_pwl("c180", "clk180", 2 * UI, TAP_START, 15e-12, vdd, stop, invert=True)
    # even decision: 1 for the two UI after its even edge, else 0 (CML levels)
    rise = TAP_START + TAP_DECISION * UI + DECISION_DELAY
    fall = rise + 2 * UI
    lines += [f"Vdp dp_src vss pwl(0 {{vdd-0.3}} {rise:.4e} {{vdd-0.3}} {rise + DECISION_EDGE:.4e} {{vdd}} "
              f"{fall:.4e} {{vdd}} {fall + DECISION_EDGE:.4e} {{vdd-0.3}})", "Rdp dp_src dp 200",
              f"Vdn dn_src vss pwl(0 {{vdd}} {rise:.4e} {{vdd}} {rise + DECISION_EDGE:.4e} {{vdd-0.3}} "
              f"{fall:.4e} {{vdd-0.3}} {fall + DECISION_EDGE:.4e} {{vdd}})", "Rdn dn_src dn 200",
              "Vop op_src vss {vdd-0.3}", "Rop op_src op 200", "Von on_src vss {vdd}", "Ron on_src on 200",
              "Cw_dp dp vss {wire_cap}", "Cw_dn dn vss {wire_cap}", "Cw_op op vss {wire_cap}",
              "Cw_on on vss {wire_cap}"]
    lines += _static_inputs()
    lines += ["Vin_p inz_p_src vss {vdd-0.15}", "Rin_p inz_p_src inz_p 200",
              "Vin_n inz_n_src vss {vdd-0.15}", "Rin_n inz_n_src inz_n 200",
              "Cw_inz_p inz_p vss {wire_cap}", "Cw_inz_n inz_n vss {wire_cap}"]
    pins = (f"ib{n}" for n in range(pins))
    vectors = ["v(clk0)"]
    for code in POLE_CODES:
        ties = " ".join(_ties("c", code, 4))
        outputs = {}
        for slow in (0, 1):
            tag = f"{'s' if slow else 'f'}{code}"
            outputs[slow] = (f"rc{tag}_p", f"rc{tag}_n")
            lines += [f"xrc{tag} dp dn op on clk0 clk180 rc{tag}_p rc{tag}_n {ties} {next(pins)} tiehi vdd vss "
                      f"rx_rctap slow={slow}"]
            # the fast tap drives the summer's first RC pair and the slow one its second, as in the slice
            pairs = {"r2": outputs[slow]} if slow else {"r1": outputs[slow]}
            lines += [_summer(f"sum{tag}", "inz_p", "inz_n", f"s{tag}", ib=next(pins), **pairs)]
            lines += _slicer_loads(tag, f"s{tag}", ("clk0", "clk180"), (next(pins), next(pins)))
            lines += [f"Cw_s{tag}_p s{tag}_p vss {{wire_cap}}", f"Cw_s{tag}_n s{tag}_n vss {{wire_cap}}"]
            vectors += [f"v(s{tag}_p)", f"v(s{tag}_n)"]
        lines += [_summer(f"sumo{code}", "inz_p", "inz_n", f"so{code}", r1=outputs[0], r2=outputs[1],
                          ib=next(pins)),
                  f"Cw_so{code}_p so{code}_p vss {{wire_cap}}", f"Cw_so{code}_n so{code}_n vss {{wire_cap}}"]
    lines += [".option method=gear maxord=2 rshunt=1e9 sparse gminsteps=0", f".tran 1p {stop:.4e} 0 1p", ".control",
              "run", "wrdata taps.txt " + " ".join(vectors), "echo run_done", ".endc", ".end"]
    return "\n".join(lines) + "\n", rise


def tap_names():
    names = ["clk0"]
    for code in POLE_CODES:
        for slow in (0, 1):
            tag = f"{'s' if slow else 'f'}{code}"
            names += [f"s{tag}_p", f"s{tag}_n"]
    return names


# fit of an RC tap's window: drive delays, time constants and edge softness tried
FIT_DELAYS = np.arange(0.0, 30.5e-12, 1e-12)
FIT_TAUS = np.geomspace(8e-12, 8e-9, 241)
FIT_LAGS = np.arange(0.0, 41e-12, 2.5e-12)
FIT_ERROR = 0.1


def _window_fits(t, v, start, width):
    """Least-squares fit of v by model.window for every pair of FIT_TAUS and FIT_LAGS at once:
    the scales and squared errors, each (taus, lags).

    A window is (tau D(tau) - lag D(lag)) / (tau - lag), with D(x) the difference of the
    decays exp(-age / x) at its two ends, so its products with v and with itself follow from
    one D for each tau and each lag.
    """
    taus = FIT_TAUS[:, None]
    lags = np.maximum(FIT_LAGS, 1e-15)[None, :]
    near = np.abs(taus - lags) < 1e-3 * taus
    lags = np.where(near, taus * (1 - 1e-3), lags)

    def decays(scales):
        first = np.clip(t - start, 0.0, None)[None, :]
        second = np.clip(t - start - width, 0.0, None)[None, :]
        return np.exp(-second / scales[:, None]) - np.exp(-first / scales[:, None])

    slow, fast = decays(FIT_TAUS), decays(lags[0])
    weight = 1.0 / (taus - lags)
    along = weight * (taus * (slow @ v)[:, None] - lags * (fast @ v)[None, :])
    own = weight ** 2 * (taus ** 2 * np.sum(slow ** 2, axis=1)[:, None]
                         - 2 * taus * lags * (slow @ fast.T)
                         + lags ** 2 * np.sum(fast ** 2, axis=1)[None, :])
    for k, m in zip(*np.nonzero(near)):
        shape = (taus[k, 0] * slow[k] - lags[k, m] * decays(lags[k, m:m + 1])[0]) * weight[k, m]
        along[k, m], own[k, m] = shape @ v, shape @ shape
    own = np.maximum(own, 1e-30)
    return along / own, np.sum(v ** 2) - along ** 2 / own


def fit_rc(t, v, ui=UI, gain=RC_GAIN):
    """Tau, volts per gain code and symbol, drive delay and edge softness of one RC tap's run.

    The run shows the summer's response to one decision of 1 against 0, a drive of two symbols
    for one UI from ui + delay after the decision's clock edge, which the tap subtracts. The
    drive's edges are softened by a second pole (lag), because the clock steers the tail from
    one pair to the other over its own edge. Returns (tau, volts_per_code, delay, lag, rms error
    per peak).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 50 or not np.all(np.isfinite(v)) or np.ptp(v) <= 0:
        raise measure.MeasurementError("RC tap run: no usable response")
    best = None
    for delay in FIT_DELAYS:
        scale, error = _window_fits(t, v, ui + delay, ui)
        k, m = np.unravel_index(int(np.argmin(error)), error.shape)
        if best is None or error[k, m] < best[0]:
            best = (error[k, m], FIT_TAUS[k], scale[k, m], delay, FIT_LAGS[m])
    error, tau, scale, delay, lag = best
    rms = np.sqrt(error / t.size) / np.max(np.abs(v))
    return float(tau), float(-scale / 2 / gain), float(delay), float(lag), float(rms)


def rc_taps(data, rise):
    """Both RC taps from the tap run, each fitted at every pole code run."""
    tt = data["clk0"][0]
    edge = rise - DECISION_DELAY
    taps, fits = [], {}
    for slow in (0, 1):
        rows = []
        for code in POLE_CODES:
            tag = f"{'s' if slow else 'f'}{code}"
            v = without_kickback(tt, data[f"s{tag}_p"][1] - data[f"s{tag}_n"][1], edge)
            # Only the stretch just before each sampling edge is fitted: a slicer whose input
            # has changed sign kicks the summer output for about 0.3 UI after its edge.
            age = tt - edge
            phase = age / UI - np.round(age / UI)
            keep = (age >= -2 * UI) & (phase >= -0.2) & (phase <= 0.02)
            tau, volts, delay, lag, rms = fit_rc(age[keep], v[keep], gain=SLOW_GAIN if slow else RC_GAIN)
            if rms > FIT_ERROR:
                raise measure.MeasurementError(f"RC tap {tag}: the window fits only within "
                                               f"{100 * rms:.1f} % of its peak")
            if volts <= 0:
                raise measure.MeasurementError(f"RC tap {tag}: the tap adds to the summer output")
            rows.append((tau, volts, delay, lag))
            fits[tag] = {"tau_ps": 1e12 * tau, "uv_per_code": 1e6 * volts, "delay_ps": 1e12 * delay,
                         "lag_ps": 1e12 * lag, "fit_error_pct": 100 * rms}
        taus, volts, delays, lags = (np.array(column) for column in zip(*rows))
        if np.any(np.diff(taus) <= 0):
            raise measure.MeasurementError(f"RC tap {'slow' if slow else 'fast'}: tau does not rise "
                                           f"with the pole code ({np.round(taus * 1e12, 1)} ps)")
        taps.append(model.RcTap(codes=np.array(POLE_CODES, dtype=float), taus=taus,
                                volts_per_code=volts, delays=delays, lags=lags))
    return taps[0], taps[1], fits


def without_kickback(t, v, edge, periods=2):
    """v less its own clock-period waveform before the decision.

    The slicers on a summer kick its output at every clock edge, by up to 20 mV for a few
    picoseconds. The kicks repeat each period, so the period before the decision, averaged over
    `periods` of them, is taken off the whole record and leaves the response to the decision.
    """
    period = 2 * UI
    grid = np.linspace(0.0, period, 400, endpoint=False)
    shots = [np.interp(edge - (k + 1) * period + grid, t, v) for k in range(periods)]
    if edge - periods * period < t[0]:
        raise measure.MeasurementError("tap run: too short before the decision for its kickback")
    template = np.mean(shots, axis=0)
    return v - np.interp((t - edge) % period, grid, template, period=period)


def front_response(folders, stim, vdd):
    """Responses to the flipped bits, from the two front-end runs, and the pad gain."""
    runs = [measure.read_wrdata(Path(folder) / "front.txt", FRONT_NAMES) for folder in folders]
    for run in runs:
        measure.clock_start(run["sum_p"][0], run["clk0_sl"][1], vdd / 2, 2 * UI)
    flipped = front_patterns(True)
    grid = np.arange(WINDOW_START * UI, PULSE_SPAN * UI, 0.5e-12)

    def difference(name, bit, sign, span):
        launch = stim.start + bit * UI
        local = np.arange(WINDOW_START * UI, span * UI, 0.5e-12)
        if launch + local[-1] > min(run["sum_p"][0][-1] for run in runs):
            raise measure.MeasurementError("front-end runs: a record ends inside a flipped bit's window")
        a, b = (np.interp(launch + local, run["sum_p"][0], _signal(run, name)) for run in runs)
        return np.interp(grid, local, sign * (b - a), right=0.0)

    pulses, pads = [], []
    for bit in VICTIM_FLIPS:
        sign = 1.0 if flipped[0][bit] else -1.0
        pulses.append(difference("sum", bit, sign, PULSE_SPAN))
        pads.append(difference("rx_pad", bit, sign, PULSE_SPAN))
    crosstalk = []
    for which, bit in enumerate(AGGRESSOR_FLIPS):
        sign = 1.0 if flipped[1 + which][bit] else -1.0
        crosstalk.append(difference("sum", bit, sign, CROSSTALK_SPAN))
    pulse = np.mean(pulses, axis=0)
    pad = np.mean(pads, axis=0)
    if not np.max(pulse) > 0 or not np.max(pad) > 0:
        raise measure.MeasurementError("front-end runs: a flipped bit moves nothing")
    if not np.max(pulse) > -np.min(pulse):
        raise measure.MeasurementError("front-end runs: the summer falls for a victim bit of 1")
    pad_gain = float(np.sum(pulse) / np.sum(pad))
    extras = {"pad_gain": pad_gain, "pulse_even_odd_mv": [1e3 * float(np.max(p)) for p in pulses]}
    return grid, pulse, tuple(crosstalk), pad_gain, extras


def _signal(data, name):
    if name == "sum":
        return data["sum_p"][1] - data["sum_n"][1]
    return data[name][1]


def clock_arrival(folder, stim, vdd):
    """Phase code -> the receive clock's rising edge after a bit's launch, modulo one clock
    period, from the clock run."""
    data = measure.read_wrdata(Path(folder) / "clock.txt", CLOCK_NAMES)
    t = data["ck6"][0]
    period = 2 * UI
    edges = {code: measure.crossings(t, data[f"clk0_{code}"][1], vdd / 2) for code in CLOCK_CODES}
    if any(e.size < CLOCK_EDGES + 2 for e in edges.values()):
        raise measure.MeasurementError("clock run: the receive clock does not run")
    phases = {}
    for code, times in edges.items():
        phase = (times[-CLOCK_EDGES:] - stim.start) % period
        phase = phase[0] + (phase - phase[0] + period / 2) % period - period / 2
        if np.ptp(phase) > CLOCK_SETTLED:
            raise ClockNotSettled(f"clock run: the clock at code {code} moves by "
                                           f"{1e12 * np.ptp(phase):.2f} ps over its last edges")
        phases[code] = float(np.median(phase))
    offsets = [(phases[code] - phases[0]) % period for code in CLOCK_CODES]
    if offsets[2] < offsets[1]:
        offsets[2] += period
    code_times = phases[0] + np.interp(np.arange(model.CODES), CLOCK_CODES, offsets)
    return code_times, edges, {"trim_span_ps": 1e12 * (offsets[2] - offsets[0])}


def analyse(run_dir, vdd, tx_mode="slice", slicer=None):
    """The model's view of one corner from the block runs in run_dir.

    The bias wake time is not among them: the wake runs hold the RTL's reset codes (power-up) and
    its trained codes (wake from idle).
    """
    run_dir = Path(run_dir)
    grid, pulse, crosstalk, pad_gain, extras = front_response(
        [run_dir / "front", run_dir / "front_flipped"], front_stimulus(tx_mode), vdd)
    code_times, _, clock_extras = clock_arrival(run_dir / "clock", _front_stimulus(tx_mode), vdd)
    extras.update(clock_extras)
    _, rise = tap_deck(vdd)
    data = measure.read_wrdata(run_dir / "taps" / "taps.txt", tap_names())
    fast, slow, fits = rc_taps(data, rise)
    if slicer is None:
        slicer = slicer_run.analyse(run_dir / "slicer", vdd)
    # the h1 pair's size and step, driven by a real slicer
    h1_real = slicer.h1_full / slicer_run.H1_CODE
    corner = model.Corner(pulse_t=grid, pulse_v=pulse, crosstalk=crosstalk, pad_gain=pad_gain,
                          code_times=code_times, h1_per_code=h1_real, h1_t=slicer.h1_t,
                          h1_step=slicer.h1_step,
                          fast=fast, slow=slow,
                          slicer=model.Slicer(np.asarray(slicer.amplitudes, dtype=float),
                                              np.asarray(slicer.delays, dtype=float),
                                              release=float(np.nanmin(slicer.release))))
    extras.update({"rc_fits": fits, "h1_uv_per_code": 1e6 * h1_real,
                   "slicer_delays_ps": (1e12 * np.asarray(slicer.delays)).tolist(),
                   "slicer_release_ps": 1e12 * float(np.nanmin(slicer.release))})
    return corner, extras


def run_all(run_dir, vdd, tx_mode="slice", behavioural=()):
    """The block runs of the model at one corner, made in this bench's own folder, and their
    analysis. The wake run needs the corner's codes, so it comes later (wake)."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    make_all(run_dir, vdd, tx_mode, behavioural)
    return analyse(run_dir, vdd, tx_mode)


def wake(run_dir, vdd, corner, codes, extras, behavioural=(), name="wake"):
    """The bias wake run with the given codes; its time goes into corner.wake_s."""
    folder = Path(run_dir) / name
    spice.progress(f"block run {name}: start")
    result = wake_run.run(folder, vdd, codes, behavioural)
    spice.progress(f"block run {name}: done, wake {1e9 * result.wake_s:.1f} ns")
    corner.wake_s = float(result.wake_s)
    extras.update({f"{name}_s": float(result.wake_s), f"{name}_slowest": result.slowest,
                   f"{name}_settle_ns": {key: 1e9 * value for key, value in result.settle.items()}})
    return result


def make_all(folder, vdd, tx_mode="slice", behavioural=()):
    """The block runs before the codes are chosen, into one folder, three at a time."""
    folder = Path(folder)
    jobs = [(folder / "front", front_end_deck(vdd, tx_mode)[0], "front_end.sp"),
            (folder / "front_flipped", front_end_deck(vdd, tx_mode, flipped=True)[0], "front_end.sp"),
            (folder / "taps", tap_deck(vdd)[0], "taps.sp")]
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = [pool.submit(_run, path, text, name, behavioural) for path, text, name in jobs]
        futures.append(pool.submit(clock_run, folder / "clock", vdd, tx_mode, behavioural))
        futures.append(pool.submit(slicer_run.run, folder / "slicer", vdd, behavioural))
        for future in futures:
            future.result()


def clock_run(folder, vdd, tx_mode="slice", behavioural=(), runs=CLOCK_RUNS):
    """The clock run, made again longer while a buffer's edge still moves."""
    for count, length in enumerate(runs, start=1):
        text, stim = clock_deck(vdd, tx_mode, length)
        _run(folder, text, "clock.sp", behavioural)
        try:
            clock_arrival(folder, stim, vdd)
            return folder
        except ClockNotSettled as error:
            if count == len(runs):
                raise
            spice.progress(f"block run clock: {error}, run again to {1e9 * runs[count]:.1f} ns")
    raise ValueError("no clock run length given")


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
