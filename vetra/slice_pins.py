"""Which pin of rx_slice drives each receive block's enable and cal, read from the slice's netlist.

The stream model takes the receive logic's outputs, so it must cut only what the slice's pins can
cut. `wiring()` names, for each of the model's controls, the logic output that reaches those
blocks through rx_slice.
"""

import dataclasses
from functools import lru_cache
from pathlib import Path

from vetra import spice

SLICE = spice.ROOT / "cells" / "levels" / "rx_slice.sp"

# the receive logic's output on each control pin of rx_slice
RTL_OUTPUT = {"en": "en", "summer_en": "summer_en", "s2d_en": "s2d_en", "cal": "s2d_cal", "clken": "clk_en"}

# each control of the model and the block ports that it stands for
TAILS = ("xbias", "xsle", "xslx", "xslo", "xlae", "xlax", "xlao", "xrcf", "xrcs")
CONTROLS = {"en": tuple((name, "en") for name in TAILS),
            "summer_en": (("xsume", "en"), ("xsumo", "en")),
            "s2d_en": (("xs2d", "en"),),
            "s2d_cal": (("xs2d", "cal"),),
            "clk_en": (("xckb", "en"),)}


class WiringError(RuntimeError):
    pass


def _lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuit_ports(text):
    """Ports of every subcircuit in a netlist, by name."""
    ports = {}
    for line in _lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports[words[1].lower()] = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
    return ports


def block_nets(slice_text, cell_text):
    """The slice's pins, and for each instance of rx_slice its cell and the net on each port."""
    cells = subcircuit_ports(cell_text)
    pins, instances, inside = None, {}, False
    for line in _lines(slice_text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and words[1].lower() == "rx_slice":
            pins, inside = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"], True
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("x"):
            nets = [w.lower() for w in words[1:] if "=" not in w]
            cell = nets.pop()
            if cell not in cells:
                raise WiringError(f"instance {key} of rx_slice is of cell {cell}, which has no netlist")
            if len(nets) != len(cells[cell]):
                raise WiringError(f"instance {key} has {len(nets)} nets for the {len(cells[cell])} "
                                  f"ports of {cell}")
            instances[key] = (cell, dict(zip(cells[cell], nets)))
    if pins is None:
        raise WiringError("the netlist has no subcircuit rx_slice")
    return pins, instances


def wiring_of(slice_text, cell_text):
    """For each control of the model, the logic output that drives its blocks through the slice."""
    pins, instances = block_nets(slice_text, cell_text)
    out = {}
    for control, ports in CONTROLS.items():
        nets = set()
        for instance, port in ports:
            if instance not in instances:
                raise WiringError(f"rx_slice has no instance {instance}")
            cell, nets_of = instances[instance]
            if port not in nets_of:
                raise WiringError(f"cell {cell} has no port {port}")
            nets.add(nets_of[port])
        if len(nets) != 1:
            raise WiringError(f"the blocks of {control} take {len(nets)} nets ({', '.join(sorted(nets))}), "
                              "which the model can't cut one by one")
        net = nets.pop()
        if net not in pins or net not in RTL_OUTPUT:
            raise WiringError(f"{control} reaches its blocks from {net}, which is no control pin of rx_slice")
        out[control] = RTL_OUTPUT[net]
    return out


@lru_cache(maxsize=None)
def wiring(slice_path=SLICE, cells_path=None):
    cells = Path(cells_path) if cells_path else None
    cell_text = cells.read_text() if cells else "\n".join(p.read_text() for p in sorted(spice.CELLS.glob("*.sp")))
    return wiring_of(Path(slice_path).read_text(), cell_text)


def apply(controls, wired):
    """The model's controls as the slice sees them, from the logic's outputs."""
    return dataclasses.replace(controls, **{control: getattr(controls, output) for control, output in wired.items()})
