"""The DPI synapse's schematic netlist, built from the library cells that its layout places."""

import sys

from ..cell import write_netlist
from ..parts import kit_devices, netlist as parts_netlist
from ..devices import mim_cap, mosfet
from ..diff_pair import diff_pair
from .sizing import DESIGN

NAME = "dpi_synapse"
PINS = ("syn_in", "vw", "vtau", "vthr", "vext", "iout", "vdd", "vss")
GENERATOR = "sadel.dpi.schematic (python -m sadel layout)"


def parts(design=DESIGN):
    """(instance, cell, nets) for every part: the extender, the DPI and the two capacitors."""
    sizes = design.devices
    pair = sizes["pair"]

    def fet(name, drain, gate, source):
        size = sizes[name]
        body = "vdd" if "pfet" in size.model else "vss"
        return (name, mosfet(size.model, size.w, size.l, size.fingers),
                {"d": drain, "g": gate, "s": source, "b": body})

    return [
        # pulse extender: the strobe empties x, Iext refills it, three inverters square it up
        fet("mxd", "x", "syn_in", "vss"),
        fet("mxp", "x", "vext", "vdd"),
        fet("inv1p", "xb", "x", "vdd"),
        fet("inv1n", "xb", "x", "vss"),
        fet("inv2p", "xn", "xb", "vdd"),
        fet("inv2n", "xn", "xb", "vss"),
        fet("inv3p", "ext", "xn", "vdd"),
        fet("inv3n", "ext", "xn", "vss"),

        # DPI: the weight current through the pair while ext is high
        fet("mn1", "x1", "ext", "vss"),
        fet("mn2", "tail", "vw", "x1"),
        # MN4 takes the outer fingers, so that the dummies sit on vdd and add no junction to V1
        ("pair", diff_pair(pair.model, pair.w, pair.l, pair.fingers, "abba", body="vss"),
         {"d1": "vdd", "g1": "vthr", "d2": "v1", "g2": "v1", "s": "tail", "vss": "vss"}),
        # between pulses the tail leaks through this follower, not through MN3 from V1
        fet("mnc", "vdd", "xn", "tail"),
        fet("mp1", "v1", "vtau", "vdd"),
        fet("mp2", "iout", "v1", "vdd"),

        # C1 to vdd, so that V1 rises with the supply at power-up and MP2 starts off
        ("c1", mim_cap(design.c1_side, design.c1_side), {"top": "v1", "bottom": "vdd"}),
        ("cx", mim_cap(design.cx_side, design.cx_side), {"top": "x", "bottom": "vss"}),
    ]


def devices(design=DESIGN):
    """Every kit device of the synapse as (model, nets, parameters), nets named at the top."""
    return kit_devices(parts(design))


def netlist(design=DESIGN):
    return parts_netlist(NAME, PINS, GENERATOR, parts(design))


def write(folder):
    return write_netlist(folder, NAME, netlist())


if __name__ == "__main__":
    print(write(sys.argv[1] if len(sys.argv) > 1 else "cells"))
