"""Schematics of the CAM blocks: bit cells, periphery, the match latch and, in the tag block, the DPI synapse."""

import sys

from ..cell import write_netlist
from ..strip import Fet

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
NAME = "cam_tag"
GENERATOR = "sadel.cam.circuit (python -m sadel layout)"
WORDS = 4
BITS = 8

# name: (words, bits, synapse)
BLOCKS = {"cam_tag": (WORDS, BITS, True), "cam_array": (16, 16, False)}
# largest fan-in of the any-match gates
FAN_IN = 4

# W/L in um
CELL_PULL_DOWN = (1.0, 0.5)
CELL_PULL_UP = (0.42, 0.5)
CELL_ACCESS = (0.6, 0.5)
COMPARE = (0.6, 0.5)
LOGIC_N = (1.0, 0.5)
LOGIC_P = (2.0, 0.5)
BIT_LINE_PRECHARGE = (1.0, 0.5)
WRITE_DRIVER = (2.0, 0.5)
MATCH_PRECHARGE = (1.0, 0.5)
# at least ten times weaker than one compare stack at every corner
KEEPER = (0.42, 8.0)
SYNAPSE_N = (2.0, 0.5)
SYNAPSE_LEAK = (2.0, 1.0)
SYNAPSE_OUT = (2.0, 0.5)
# C1 of 0.5 pF: 2.0 fF/um2 (15.66 + 0.15)^2 = 499.9 fF
C1_SIDE = 15.66


def pins(words=WORDS, bits=BITS, synapse=True):
    outputs = ["vw", "vtau", "vthr_syn", "iout"] if synapse else ["syn_in"]
    return ([f"wl{word}" for word in range(words)] + [f"wd{bit}" for bit in range(bits)]
            + ["we", "pch_n"] + [f"rd{bit}" for bit in range(bits)] + [f"sd{bit}" for bit in range(bits)]
            + ["se", "pre_n", "lat", "evt"] + [f"match{word}" for word in range(words)]
            + outputs + ["vdd", "vss"])


PINS = pins()


class Subcircuit:
    def __init__(self, name, pins):
        self.name, self.pins, self.lines, self.fets = name, pins, [], []

    def fet(self, model, drain, gate, source, size):
        body = "vss" if model == NFET else "vdd"
        w, l = size
        self.fets.append(Fet(model, drain, gate, source, w, l))
        self.lines.append(f"X{len(self.lines)} {drain} {gate} {source} {body} {model} w={w:g} l={l:g}")

    def nmos(self, drain, gate, source, size=LOGIC_N):
        self.fet(NFET, drain, gate, source, size)

    def pmos(self, drain, gate, source, size=LOGIC_P):
        self.fet(PFET, drain, gate, source, size)

    def inverter(self, node_in, node_out):
        self.nmos(node_out, node_in, "vss")
        self.pmos(node_out, node_in, "vdd")

    def nand(self, inputs, node_out):
        below = node_out
        for index, node in enumerate(inputs):
            above = below
            below = "vss" if index == len(inputs) - 1 else f"{node_out}_n{index}"
            self.nmos(above, node, below)
        for node in inputs:
            self.pmos(node_out, node, "vdd")

    def instance(self, name, nets, cell):
        self.lines.append(f"X{name} {' '.join(nets)} {cell}")

    def text(self):
        return "\n".join([f".subckt {self.name} {' '.join(self.pins)}", *self.lines,
                          f".ends {self.name}"])


def bit_cell():
    """Ten transistors: a latch storing the bit on qb, two compare stacks on the match line."""
    cell = Subcircuit("cam_bit", ["bl", "blb", "wl", "sl", "slb", "ml", "vdd", "vss"])
    cell.nmos("q", "qb", "vss", CELL_PULL_DOWN)
    cell.nmos("qb", "q", "vss", CELL_PULL_DOWN)
    cell.pmos("q", "qb", "vdd", CELL_PULL_UP)
    cell.pmos("qb", "q", "vdd", CELL_PULL_UP)
    cell.nmos("bl", "wl", "q", CELL_ACCESS)
    cell.nmos("blb", "wl", "qb", CELL_ACCESS)
    # a key of 1 against a stored 0, and a key of 0 against a stored 1
    cell.nmos("ml", "sl", "c1", COMPARE)
    cell.nmos("c1", "q", "vss", COMPARE)
    cell.nmos("ml", "slb", "c0", COMPARE)
    cell.nmos("c0", "qb", "vss", COMPARE)
    return cell


def column():
    cell = Subcircuit("cam_column", ["bl", "blb", "wd", "we", "pch_n", "sd", "se", "rd", "sl", "slb",
                                     "vdd", "vss"])
    cell.pmos("bl", "pch_n", "vdd", BIT_LINE_PRECHARGE)
    cell.pmos("blb", "pch_n", "vdd", BIT_LINE_PRECHARGE)

    # write driver: a 1 pulls bl low, a 0 pulls blb low
    cell.inverter("wd", "wdb")
    cell.nmos("bl", "we", "w1", WRITE_DRIVER)
    cell.nmos("w1", "wd", "vss", WRITE_DRIVER)
    cell.nmos("blb", "we", "w0", WRITE_DRIVER)
    cell.nmos("w0", "wdb", "vss", WRITE_DRIVER)

    # a stored 1 leaves q low, so bl falls and rd rises
    cell.inverter("bl", "rd")

    # search lines low while se is low
    cell.inverter("sd", "sdb")
    cell.nand(["se", "sd"], "sl_n")
    cell.inverter("sl_n", "sl")
    cell.nand(["se", "sdb"], "slb_n")
    cell.inverter("slb_n", "slb")
    return cell


def row():
    cell = Subcircuit("cam_row", ["ml", "pre_n", "match", "mlb", "vdd", "vss"])
    cell.pmos("ml", "pre_n", "vdd", MATCH_PRECHARGE)
    cell.inverter("ml", "mlb")
    cell.pmos("ml", "mlb", "vdd", KEEPER)
    cell.inverter("mlb", "match")
    return cell


def groups(count, size=FAN_IN):
    """`count` inputs split into as few gates of at most `size` inputs as can take them, evenly."""
    number = -(-count // size)
    return [count // number + (index < count % number) for index in range(number)]


def gate_name(words=WORDS):
    return "cam_gate" if words == WORDS else f"cam_gate{words}"


def any_match(cell, inputs):
    """A tree of NAND gates, with inverters between its levels, from the active-low mlb
    inputs to the active-high any."""
    level = 0
    while len(inputs) > FAN_IN:
        outputs, start = [], 0
        for index, size in enumerate(groups(len(inputs))):
            node = f"group{level}_{index}"
            cell.nand(inputs[start:start + size], node)
            cell.inverter(node, f"{node}_b")
            outputs.append(f"{node}_b")
            start += size
        inputs, level = outputs, level + 1
    cell.nand(inputs, "any")


def gate(words=WORDS):
    """Any-match, held by a latch that is open while lat is high, and gated by evt."""
    cell = Subcircuit(gate_name(words), [f"mlb{word}" for word in range(words)] + ["lat", "evt", "syn_in",
                                                                                "vdd", "vss"])
    any_match(cell, [f"mlb{word}" for word in range(words)])
    cell.inverter("lat", "latb")
    # pass while lat is high, hold through the loop while it is low
    cell.nmos("held", "lat", "any")
    cell.pmos("held", "latb", "any")
    cell.inverter("held", "held_b")
    cell.inverter("held_b", "loop")
    cell.nmos("held", "latb", "loop")
    cell.pmos("held", "lat", "loop")
    cell.nand(["held", "evt"], "syn_n")
    cell.inverter("syn_n", "syn_in")
    return cell


def synapse():
    """The DPI synapse: the pulse switches Iw into a pair that discharges C1 from vdd."""
    cell = Subcircuit("cam_synapse", ["syn_in", "vw", "vtau", "vthr_syn", "iout", "v1", "vdd", "vss"])
    cell.nmos("nw", "syn_in", "vss", SYNAPSE_N)
    cell.nmos("tail", "vw", "nw", SYNAPSE_N)
    cell.nmos("v1", "v1", "tail", SYNAPSE_N)
    cell.nmos("vdd", "vthr_syn", "tail", SYNAPSE_N)
    cell.pmos("v1", "vtau", "vdd", SYNAPSE_LEAK)
    cell.pmos("iout", "v1", "vdd", SYNAPSE_OUT)
    cell.lines.append(f"X{len(cell.lines)} v1 vss {MIM} w={C1_SIDE:g} l={C1_SIDE:g}")
    return cell


def block(name=NAME):
    words, bits, with_synapse = BLOCKS[name]
    cell = Subcircuit(name, pins(words, bits, with_synapse))
    for word in range(words):
        for bit in range(bits):
            cell.instance(f"bit_{word}_{bit}", [f"bl{bit}", f"blb{bit}", f"wl{word}", f"sl{bit}",
                                                f"slb{bit}", f"ml{word}", "vdd", "vss"], "cam_bit")
    for bit in range(bits):
        cell.instance(f"column_{bit}", [f"bl{bit}", f"blb{bit}", f"wd{bit}", "we", "pch_n", f"sd{bit}",
                                        "se", f"rd{bit}", f"sl{bit}", f"slb{bit}", "vdd", "vss"],
                      "cam_column")
    for word in range(words):
        cell.instance(f"row_{word}", [f"ml{word}", "pre_n", f"match{word}", f"mlb{word}", "vdd", "vss"],
                      "cam_row")
    cell.instance("gate", [f"mlb{word}" for word in range(words)] + ["lat", "evt", "syn_in", "vdd", "vss"],
                  gate_name(words))
    if with_synapse:
        cell.instance("synapse", ["syn_in", "vw", "vtau", "vthr_syn", "iout", "v1", "vdd", "vss"],
                      "cam_synapse")
    return cell


def netlist(name=NAME):
    words, _, with_synapse = BLOCKS[name]
    parts = [bit_cell(), column(), row(), gate(words)] + ([synapse()] if with_synapse else []) + [block(name)]
    return "\n".join([f"* {name}, written by {GENERATOR}"] + [part.text() for part in parts]) + "\n"


def write(folder, name=NAME):
    return write_netlist(folder, name, netlist(name))


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "cells"
    for name in BLOCKS:
        print(write(folder, name))
