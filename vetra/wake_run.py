"""Bias wake of the receive slice: time from en until every block's supply current has settled."""

import argparse
import operator
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vetra import lane, measure, spice

# blocks of rx_slice that draw their tails from the slice's bias cell, and the bias itself
BLOCKS = ("bias", "s2d", "sume", "sumo", "sle", "slx", "slo", "lae", "lax", "lao", "rcf", "rcs")
# bias outputs in the order of rx_slice
BIAS_OUTPUTS = ("s2d", "sume", "sumo", "rcf", "rcs", "sle", "slx", "slo", "lae", "lax", "lao",
                "sp1", "sp2", "sp3", "sp4", "sp5")
# codes held through idle, as the RTL trained them at the corner
CODE_NAMES = ("ph", "eh", "oh", "ea", "oa", "eb", "ob", "fc", "sc", "xl")
# offset and trim codes, 0 unless the calibration's codes are given
TRIMS = {"st": 0, "et": 0, "xt": 0, "ot": 0, "eo": 0, "oo": 0}

EN_AT = 1.0e-9
EN_EDGE = 20e-12
STOP = 80e-9
# ngspice's own step control sets the step through en and the tails' settling, with the charge
# tolerance cut so that it watches the DACs' small internal nodes, and the largest step bounds
# only the slow RC tap's common-mode tail. With the default tolerances and a 1 ns largest step,
# the summer DACs' internal nodes were 0.2 V off 1.4 ns after en, and the run then stopped on
# "timestep too small" at the reference pin.
MAX_STEP = 500e-12
# longer runs tried in turn while a current has not settled
STOP_STEPS = (80e-9, 160e-9, 320e-9)
OPTIONS = ".option method=gear maxord=2 trtol=1 chgtol=1e-16 rshunt=1e9 sparse gminsteps=0"
# shunts and largest steps tried in turn when a transient stops on "timestep too small"; at
# ss_cold some trained codes stop the run at the reference pin with both shunts at 500 ps and
# run to the end at 100 ps, and the power-up with the reset codes needs 50 ps
TRANSIENT_TRIES = ((1e9, MAX_STEP), (1e8, MAX_STEP), (1e8, MAX_STEP / 5), (1e8, MAX_STEP / 10))
BAND = 0.05
# final current: mean over this share of the run's end
FINAL_SHARE = 0.1
# a current must stay in its band for at least this share of the time after en
SETTLED_SHARE = 0.5
# a block whose final current is below this never turned on
ON_FLOOR = 5e-6
DATA_FILE = "wake.txt"
DECK_FILE = "wake.sp"


class NotSettled(measure.MeasurementError):
    pass


@dataclass
class Meta:
    vdd: float
    en_at: float = EN_AT
    stop: float = STOP
    blocks: tuple = BLOCKS
    vectors: list = field(default_factory=list)

    @property
    def names(self):
        return ["en"] + [f"i_{name}" for name in self.blocks] + ["i_c2c"]


@dataclass
class Wake:
    idle: dict            # block -> supply current before en, A
    final: dict           # block -> supply current at the end of the run, A
    settle: dict          # block -> time from en until the current stays within 5 %, s
    wake_s: float
    slowest: str
    en_time: float        # en crossing of vdd/2, s
    idle_c2c: float       # the three CML-to-CMOS converters, which have no enable, A
    final_c2c: float
    options: str = OPTIONS

    @property
    def idle_total(self):
        return sum(self.idle.values()) + self.idle_c2c


def held_codes(codes):
    """The codes as the lane takes them, each name once and each an integer."""
    if not isinstance(codes, dict):
        raise ValueError(f"codes must map names to values, not {type(codes).__name__}")
    missing = [name for name in CODE_NAMES if name not in codes]
    unknown = sorted(set(codes) - set(CODE_NAMES) - set(TRIMS))
    if missing or unknown:
        raise ValueError(f"codes: missing {missing}, unknown {unknown}")
    held = {}
    for name in CODE_NAMES + tuple(name for name in TRIMS if name in codes):
        try:
            held[name] = operator.index(codes[name])
        except TypeError:
            raise ValueError(f"code {name} = {codes[name]!r} is not an integer") from None
    return held


def _bus(codes, name, width, signed):
    return " ".join("tiehi" if bit else "vss" for bit in lane.code_bits(codes[name], width, signed))


def deck(vdd, codes, stop=STOP, en_at=EN_AT, bias_in_idle=False, max_step=MAX_STEP):
    """The slice's bias cell and every block it feeds, in idle until en rises once at en_at.

    With bias_in_idle the bias cell is enabled throughout and only the blocks wake.
    """
    codes = {**TRIMS, **held_codes(codes)}
    supply = {name: f"vdd_{name}" for name in BLOCKS}
    lines = ["* VETRA block run: bias wake of the receive slice", ".include header.spice",
             ".include cells.spice", ""]

    lines += ["* supplies, one ammeter a block", "Vgnd vss 0 0", "Vdd vdd vss {vdd}", "Vtie tiehi vss {vdd}"]
    lines += [f"Vi_{name} vdd {net} 0" for name, net in supply.items()]
    lines += ["Vi_c2c vdd vdd_c2c 0", ""]

    lines += ["* reference from outside the IP"] + lane.reference_lines(("1",)) + [""]

    # The enable is held low through the operating point and the first stretch of the run, so
    # the slice starts from its idle state.
    rise = en_at + EN_EDGE
    lines += ["* wake", f"Ven en_src vss pwl(0 0 {en_at:.4e} 0 {rise:.4e} {{vdd}})", "Ren en_src en 1k", ""]

    lines += ["* clocks gated as in idle",
              "Vck0 clk0_src vss 0", "Rck0 clk0_src clk0 50",
              "Vck180 clk180_src vss {vdd}", "Rck180 clk180_src clk180 50", ""]

    lines += ["* static data, reference and cal",
              "Vdata data_src vss {vdd-0.2}", "Rdata data_src pad 50",
              "Vvref vref_src vss {vdd-0.068}", "Rvref vref_src vref 200",
              "Vcal cal vss 0", ""]

    outputs = " ".join(f"ib_{name}" for name in BIAS_OUTPUTS)
    bias_en = "tiehi" if bias_in_idle else "en"
    lines += ["* bias and front end", f"xbias iref_1 {outputs} {bias_en} {supply['bias']} vss bias",
              "xterm pad in vdd vss rx_term",
              f"xs2d in vref s2d_p s2d_n {_bus(codes, 'st', 6, True)} cal ib_s2d en {supply['s2d']} vss rx_s2d", ""]

    lines += ["* summers"]
    for name, side, h1 in (("sume", "e", "slo"), ("sumo", "o", "sle")):
        buses = " ".join([_bus(codes, side + "h", 6, False), _bus(codes, side + "a", 6, False),
                          _bus(codes, side + "b", 6, False), _bus(codes, side + "o", 6, True)])
        lines += [f"x{name} s2d_p s2d_n {h1}_p {h1}_n rcf_p rcf_n rcs_p rcs_n {name}_p {name}_n "
                  f"{buses} ib_{name} en {supply[name]} vss rx_summer"]
    lines += [""]

    lines += ["* slicers",
              f"xsle sume_p sume_n clk0 clk180 sle_p sle_n {_bus(codes, 'et', 6, True)} "
              f"ib_sle en {supply['sle']} vss rx_dslicer",
              f"xslx sume_p sume_n clk0 clk180 slx_p slx_n {_bus(codes, 'xt', 6, True)} "
              f"{_bus(codes, 'xl', 7, True)} ib_slx en {supply['slx']} vss rx_slicer",
              f"xslo sumo_p sumo_n clk180 clk0 slo_p slo_n {_bus(codes, 'ot', 6, True)} "
              f"ib_slo en {supply['slo']} vss rx_dslicer", ""]

    lines += ["* slave latches"]
    for name, source, clocks in (("lae", "sle", "clk0 clk180"), ("lax", "slx", "clk0 clk180"),
                                 ("lao", "slo", "clk180 clk0")):
        lines += [f"x{name} {source}_p {source}_n {clocks} {name}_p {name}_n ib_{name} en {supply[name]} vss cml_latch"]
    lines += [""]

    lines += ["* RC taps",
              f"xrcf lae_p lae_n lao_p lao_n clk0 clk180 rcf_p rcf_n {_bus(codes, 'fc', 4, False)} "
              f"ib_rcf en {supply['rcf']} vss rx_rctap slow=0",
              f"xrcs lae_p lae_n lao_p lao_n clk0 clk180 rcs_p rcs_n {_bus(codes, 'sc', 4, False)} "
              f"ib_rcs en {supply['rcs']} vss rx_rctap slow=1", ""]

    # The first demux stage loads each converter. Its clocks stand still here, although the
    # dividers keep running in idle, because only its input capacitance matters to this run.
    lines += ["* latch loads: CML to CMOS and the first demux stage"]
    local = []
    for path in "exo":
        lines += [f"xc2c{path} la{path}_p la{path}_n d{path} vdd_c2c vss rx_c2c",
                  f"xdm{path} d{path} vss tiehi d{path}a d{path}b vdd vss rx_demux"]
        local += [f"d{path}", f"d{path}a", f"d{path}b"]
    lines += [""]

    local += ["iref_1", "en", "clk0", "clk180", "pad", "in", "vref", "cal", "vdd_c2c", *supply.values()]
    for pair in ("s2d", "sume", "sumo", "sle", "slx", "slo", "lae", "lax", "lao", "rcf", "rcs"):
        local += [f"{pair}_p", f"{pair}_n"]
    lines += ["* local wire loads"] + [f"Cw_{net} {net} vss {{wire_cap}}" for net in local] + [""]

    meta = Meta(vdd=vdd, en_at=en_at, stop=stop)
    meta.vectors = ["v(en)"] + [f"i(Vi_{name})" for name in BLOCKS] + ["i(Vi_c2c)"]
    lines += [OPTIONS, f".tran 1p {stop:.4e} 0 {max_step:.4e}", ".control", "run",
              f"wrdata {DATA_FILE} " + " ".join(meta.vectors), "echo run_done", ".endc", ".end"]
    text = "\n".join(lines) + "\n"
    lane.check_corners(text)
    return text, meta


def settling_time(t, i, t_from, final, band=BAND):
    """Time after t_from from which i stays within band of final to the end of the record.

    The exit from the band is found by linear interpolation between the last sample outside it
    and the next. A current already in its band at t_from settles at once.
    """
    after = t >= t_from
    tt, ii = t[after], i[after]
    limit = band * abs(final)
    outside = np.flatnonzero(np.abs(ii - final) > limit)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == tt.size - 1:
        return float(tt[-1] - t_from)
    level = final + limit if ii[last] > final else final - limit
    v0, v1 = ii[last], ii[last + 1]
    crossing = tt[last] + (level - v0) / (v1 - v0) * (tt[last + 1] - tt[last])
    return float(crossing - t_from)


def analyse(path_or_folder, meta, vdd):
    """Idle and final supply current of each block, and the time each takes to settle after en."""
    path = Path(path_or_folder)
    if path.is_dir():
        path = path / DATA_FILE
    data = measure.read_wrdata(path, meta.names)
    t, en = data["en"]
    if t[-1] < meta.en_at + 2 * EN_EDGE:
        raise measure.MeasurementError(f"{path}: the record ends at {t[-1]:.4g} s, before en rises")
    en_time = float(measure.crossings(t, en, vdd / 2)[0])
    end = t[-1]
    final_from = end - FINAL_SHARE * (end - en_time)
    idle_to = en_time - EN_EDGE
    before = (t > 0.5 * idle_to) & (t < idle_to)
    last = t >= final_from
    if not before.any() or last.sum() < 2:
        raise measure.MeasurementError(f"{path}: too few points before en or at the end of the run")

    idle, final, settle = {}, {}, {}
    for name in meta.blocks:
        current = data[f"i_{name}"][1]
        idle[name] = float(np.mean(current[before]))
        final[name] = float(np.mean(current[last]))
        if final[name] < ON_FLOOR:
            raise measure.MeasurementError(f"{path}: {name} ends at {final[name] * 1e6:.3g} uA, "
                                           f"below {ON_FLOOR * 1e6:g} uA; it never turned on")
        settle[name] = settling_time(t, current, en_time, final[name])
        if settle[name] > SETTLED_SHARE * (end - en_time):
            raise NotSettled(f"{path}: {name} leaves its {BAND:.0%} band {settle[name] * 1e9:.3g} ns "
                             f"after en, too late in a run of {(end - en_time) * 1e9:.3g} ns")
    slowest = max(settle, key=lambda name: (settle[name], name))
    c2c = data["i_c2c"][1]
    return Wake(idle=idle, final=final, settle=settle, wake_s=settle[slowest], slowest=slowest,
                en_time=en_time, idle_c2c=float(np.mean(c2c[before])), final_c2c=float(np.mean(c2c[last])))


def run(folder, vdd, codes, behavioural=(), corner=None, stops=STOP_STEPS, bias_in_idle=False):
    """Write, run and analyse the wake deck, lengthening the run while a current has not settled."""
    folder = Path(folder)
    codes = held_codes(codes)
    for count, stop in enumerate(stops, start=1):
        spice.prepare(folder, corner)
        if behavioural:
            lane.swap_behavioural(folder, behavioural)
        for shunt, max_step in TRANSIENT_TRIES:
            text, meta = deck(vdd, codes, stop, bias_in_idle=bias_in_idle, max_step=max_step)
            (folder / DECK_FILE).write_text(text)
            shunts = (shunt,) + tuple(other for other in spice.SHUNTS if other != shunt)
            try:
                spice.run_starting(folder / DECK_FILE, folder, shunts=shunts)
                break
            except spice.SimulationError:
                log = folder / (Path(DECK_FILE).stem + ".log")
                stalled = log.exists() and "timestep too small" in log.read_text().lower()
                if (shunt, max_step) == TRANSIENT_TRIES[-1] or not stalled:
                    raise
                print(f"note: {DECK_FILE} stopped on timestep too small with rshunt={shunt:g} "
                      f"and a largest step of {max_step * 1e12:g} ps", file=sys.stderr)
        try:
            wake = analyse(folder, meta, vdd)
            wake.options = next(line for line in (folder / DECK_FILE).read_text().splitlines()
                                if line.startswith(".option"))
            return wake
        except NotSettled:
            if count == len(stops):
                raise
            print(f"note: not settled in {stop * 1e9:g} ns, run again longer", file=sys.stderr)
    raise ValueError("no run length given")


def report(wake):
    lines = [f"{'block':6} {'idle_uA':>9} {'final_uA':>9} {'settle_ns':>10}"]
    for name in wake.settle:
        lines.append(f"{name:6} {wake.idle[name] * 1e6:9.3f} {wake.final[name] * 1e6:9.1f} "
                     f"{wake.settle[name] * 1e9:10.3f}")
    lines.append(f"{'c2c':6} {wake.idle_c2c * 1e6:9.3f} {wake.final_c2c * 1e6:9.1f}")
    lines.append(f"wake_s = {wake.wake_s:.4e}")
    lines.append(f"slowest = {wake.slowest}")
    lines.append(f"idle_total_uA = {wake.idle_total * 1e6:.3f}")
    lines.append(f"options: {wake.options}")
    return "\n".join(lines)


def parse_codes(text):
    codes = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        if not value or name.strip() in codes:
            raise argparse.ArgumentTypeError(f"expected NAME=VALUE once a name, got {item!r}")
        try:
            codes[name.strip()] = int(value)
        except ValueError:
            raise argparse.ArgumentTypeError(f"code {item!r} is not an integer") from None
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the bias wake deck at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--codes", required=True, type=parse_codes,
                        help="the corner's codes, e.g. ph=45,eh=6,oh=6,ea=6,oa=6,eb=27,ob=27,fc=0,sc=6,xl=34")
    parser.add_argument("--bias-in-idle", action="store_true", help="keep the bias cell enabled in idle")
    args = parser.parse_args(argv)
    vdd = spice.corners()[args.corner]["vdd"]
    print(report(run(args.out, vdd, args.codes, corner=args.corner, bias_in_idle=args.bias_in_idle)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
