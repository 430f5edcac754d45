"""The neuron's schematic netlist, built from the library cells that its layout places."""

import sys

from ..cell import write_netlist
from ..parts import kit_devices, netlist as parts_netlist
from ..devices import mosfet
from ..diff_pair import diff_pair
from ..mim_array import mim_array
from ..mirror import mirror
from .sizing import DESIGN

NAME = "lif_neuron"
PINS = ("vmem", "vout", "vthr", "vpb", "vpw", "vrfr", "vdd", "vss")
GENERATOR = "sadel.neuron.schematic (python -m sadel layout)"


def parts(design=DESIGN):
    """(instance, cell, nets) for every part of the neuron, amplifier first and capacitors last."""
    sizes = design.devices
    pair = sizes["mp2"]
    mirror_size = sizes["mn1"]

    def fet(name):
        size = sizes[name]
        return mosfet(size.model, size.w, size.l, size.fingers)

    pair_cell = diff_pair(pair.model, pair.w, pair.l, pair.fingers, "abba", body="vdd")
    mirror_cell = mirror(mirror_size.model, mirror_size.w, mirror_size.l, 1, mirror_size.fingers)
    capacitors = mim_array(design.capacitor_groups(), w=design.unit_side, l=design.unit_side,
                           dummy_net="vss")
    return [
        ("mp1", fet("mp1"), {"d": "tail", "g": "vpb", "s": "vdd", "b": "vdd"}),
        ("pair", pair_cell, {"d1": "n1", "d2": "aout", "g1": "vmem", "g2": "vthr", "s": "tail",
                             "vdd": "vdd"}),
        ("mirror", mirror_cell, {"in": "n1", "out": "aout", "s": "vss", "b": "vss"}),
        ("mp4", fet("mp4"), {"d": "p4", "g": "vpb", "s": "vdd", "b": "vdd"}),
        ("mp5", fet("mp5"), {"d": "a", "g": "aout", "s": "p4", "b": "vdd"}),
        ("mn3", fet("mn3"), {"d": "a", "g": "aout", "s": "vss", "b": "vss"}),
        ("mp6", fet("mp6"), {"d": "vout", "g": "a", "s": "vdd", "b": "vdd"}),
        ("mn5", fet("mn5"), {"d": "vout", "g": "a", "s": "n5", "b": "vss"}),
        ("mn4", fet("mn4"), {"d": "n5", "g": "vrfr", "s": "vss", "b": "vss"}),
        ("mn6", fet("mn6"), {"d": "vmem", "g": "vout", "s": "n6", "b": "vss"}),
        ("mn7", fet("mn7"), {"d": "n6", "g": "vpw", "s": "vss", "b": "vss"}),
        ("caps", capacitors, {"vmem": "vmem", "vout": "vout", "vss": "vss"}),
    ]


def devices(design=DESIGN):
    """Every kit device of the neuron as (model, nets, parameters), nets named at the top."""
    return kit_devices(parts(design))


def netlist(design=DESIGN):
    return parts_netlist(NAME, PINS, GENERATOR, parts(design))


def write(folder):
    return write_netlist(folder, NAME, netlist())


if __name__ == "__main__":
    print(write(sys.argv[1] if len(sys.argv) > 1 else "cells"))
