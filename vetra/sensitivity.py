"""Each transistor's share of a stage's input-referred offset, one device shifted at a time."""

import argparse
import math
import os
import sys
import time

import numpy as np

from vetra import offset, spice

SHIFT = 10e-3
PROBE = 10e-3

# instance of the offset decks, its cell, and the path or side that it is read on
STAGES = {"slicer_even": ("xsle", "rx_dslicer", "even"), "slicer_error": ("xslx", "rx_slicer", "error"),
          "slicer_odd": ("xslo", "rx_dslicer", "odd"), "summer_even": ("xsume", "rx_summer", "even"),
          "summer_odd": ("xsumo", "rx_summer", "odd"), "s2d": ("xs2d", "rx_s2d", None)}
SLICERS = ("rx_dslicer", "rx_slicer")
TEMPLATES = {"rx_dslicer": ("slicers",), "rx_slicer": ("slicers",), "rx_summer": ("front", "summers"), "rx_s2d": ("front",)}
CLOCKED = ("bias", "slicers", "clocked")


def single_draws(cells, instance, index, shift=SHIFT):
    """delvtrand of every transistor at 0 but one."""
    draws = {name: np.zeros(len(cells[cell].devices)) for name, cell in offset.INSTANCES}
    if instance not in draws:
        raise offset.MeasureError(f"no instance {instance} in the offset decks")
    if index is not None:
        if not 0 <= index < draws[instance].size:
            raise offset.MeasureError(f"{instance} has no transistor {index}")
        draws[instance][index] = shift
    return draws


def referred(base, shifted, gain):
    """An output change referred to the stage's input: the input step that moves the output as far."""
    if not math.isfinite(gain) or abs(gain) < 1e-3:
        raise offset.MeasureError(f"no usable gain ({gain!r})")
    if not (math.isfinite(base) and math.isfinite(shifted)):
        raise offset.MeasureError("an output is not a number")
    return (shifted - base) / gain


def table(rows):
    """Rows (device, offset) sorted by size, largest first, and their root sum of squares."""
    rows = list(rows)
    for name, value in rows:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise offset.MeasureError(f"no offset for {name}")
    ordered = sorted(rows, key=lambda row: (-abs(row[1]), row[0]))
    return ordered, math.sqrt(sum(value * value for _, value in rows))


class Stage:
    """One stage's differential output at DC, its inputs held where the stage before it puts them
    in mission (the summers' outputs at vdd - 0.17 V for the slicers, the S2D's output at vref for
    the summers, vref for the S2D)."""

    def __init__(self, ng, header, netlist, vdd, stage):
        if stage not in STAGES:
            raise offset.MeasureError(f"no stage {stage}; stages are {', '.join(STAGES)}")
        self.ng, self.header, self.netlist, self.vdd = ng, header, netlist, vdd
        self.instance, self.cell, self.side = STAGES[stage]
        self.cells = offset.cells_of(netlist)
        self.names = [self.cells[self.cell].body[p].split()[0] for p in self.cells[self.cell].devices]
        self.count = 0
        nominal = self.bench(None)
        self.rest = None
        if self.cell == "rx_summer":
            front = nominal.s2d(nominal.vref, 0)
            self.rest = (front["p"], front["n"])
        self.base = self.output(nominal, 0.0)
        self.gain = (self.output(nominal, PROBE) - self.base) / PROBE
        nominal.close()

    def bench(self, index, names=None):
        self.count += 1
        return offset.SeedBench(self.ng, 1000 + self.count, self.header, self.netlist, self.vdd,
                                draws=single_draws(self.cells, self.instance, index),
                                names=names or TEMPLATES[self.cell])

    def inputs(self, difference):
        common = self.vdd - 0.17
        pair = (common + difference / 2, common - difference / 2)
        return {"even": pair, "error": pair, "odd": pair}

    def output(self, bench, difference):
        if self.cell in SLICERS:
            return bench.tracks(self.inputs(difference), offset.ZERO_CODES)[self.side]
        if self.cell == "rx_summer":
            p, n = self.rest
            out = bench.summers((p + difference / 2, n - difference / 2), 0, 0)[self.side]
            return out[0] - out[1]
        out = bench.s2d(bench.vref + difference, 0)
        return out["p"] - out["n"]

    def device(self, name):
        if name not in self.names:
            raise offset.MeasureError(f"{self.cell} has no transistor {name}")
        bench = self.bench(self.names.index(name))
        try:
            return referred(self.base, self.output(bench, 0.0), self.gain)
        finally:
            bench.close()

    def clocked(self, name):
        """A slicer's sampled threshold with one device shifted, less the unshifted one."""
        if self.cell not in SLICERS:
            raise offset.MeasureError("clocked thresholds are taken on slicers only")
        values = []
        for index in (None, self.names.index(name)):
            bench = self.bench(index, CLOCKED)
            try:
                values.append(bench.latch(self.inputs(0.0), offset.ZERO_CODES)[self.side]["input"])
            finally:
                bench.close()
        return values[1] - values[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Each transistor's share of a stage's offset.")
    parser.add_argument("--stage", default="slicer_even", choices=sorted(STAGES))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--clocked", default="", help="comma-separated slicer devices for clocked runs")
    parser.add_argument("--top", type=int, default=20)
    args = parser.parse_args(argv)
    started = time.process_time()
    try:
        header, netlist = spice.run_inputs(args.corner)
        vdd = float(spice.corners()[args.corner]["vdd"])
        ng = offset.Ngspice(str(spice.pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"))
        stage = Stage(ng, header, netlist, vdd, args.stage)
        rows, rss = table((name, stage.device(name)) for name in stage.names)
        clocked = [(name, stage.clocked(name)) for name in args.clocked.split(",") if name]
    except offset.MeasureError as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1
    print(f"{args.stage} at {args.corner}: {1e3 * SHIFT:.0f} mV on one transistor at a time, "
          f"gain {stage.gain:.3f}")
    print(f"root sum of squares, DC: {1e3 * rss:.1f} mV")
    for name, value in rows[:args.top]:
        print(f"  {name:12s} {1e3 * value:+8.2f} mV")
    for name, value in clocked:
        print(f"  {name:12s} {1e3 * value:+8.2f} mV sampled")
    print(f"cpu {time.process_time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
