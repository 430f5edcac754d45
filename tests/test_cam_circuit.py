import re
from pathlib import Path

import pytest

from sadel.cam import circuit
from sadel.checks.mim_capacitance import kit_library, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
KIT = {circuit.NFET, circuit.PFET, circuit.MIM}


def test_committed_netlist_is_fresh():
    committed = (ROOT / "cells" / "cam_tag.spice").read_text()
    assert committed == circuit.netlist(), "cells/cam_tag.spice is stale; run make layout"
    assert committed.startswith("* cam_tag, written by sadel.cam.circuit")


def test_only_kit_devices_and_subcircuits_without_multiplier():
    text = circuit.netlist()
    subcircuits = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    for line in text.splitlines():
        if line.startswith(("*", ".subckt", ".ends")):
            continue
        words = line.split()
        model = [word for word in words if "=" not in word][-1]
        assert model in KIT | subcircuits, line
        assert not re.search(r"\bm\s*=", line, re.I), line


def test_device_counts():
    cells = {cell.name: cell for cell in (circuit.bit_cell(), circuit.column(), circuit.row(),
                                          circuit.gate(), circuit.synapse())}
    assert len(cells["cam_bit"].lines) == 10
    synapse = [line.split()[-3] for line in cells["cam_synapse"].lines]
    assert (synapse.count(circuit.NFET), synapse.count(circuit.PFET), synapse.count(circuit.MIM)) == (4, 2, 1)
    block = circuit.block().lines
    assert sum(line.endswith(" cam_bit") for line in block) == circuit.WORDS * circuit.BITS
    assert circuit.block().pins[-2:] == ["vdd", "vss"]


def test_synapse_step_against_hand(tmp_path):
    # 20 uA into the weight's diode, 2 uA out of the leak's, a 40 ns pulse: the step is
    # (Iw - Itau) T / C1 while v1 stays well above vthr_syn
    c1 = 2.0 * (circuit.C1_SIDE + 0.15) ** 2 * 1e-15
    hand = (20e-6 - 2e-6) * 40e-9 / c1
    deck = tmp_path / "synapse.sp"
    deck.write_text(
        "* cam_synapse step for one 40 ns pulse\n"
        f".lib {kit_library()} tt\n"
        f".include {ROOT / 'cells' / 'cam_tag.spice'}\n"
        "xsyn syn_in vw vtau vthr_syn iout v1 vdd 0 cam_synapse\n"
        "vdd vdd 0 dc 3.3\n"
        "xdw vw vw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\n"
        "iw vdd vw dc 20u\n"
        "xdtau vtau vtau vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1\n"
        "itau vtau 0 dc 2u\n"
        "vthr vthr_syn 0 dc 1.0\n"
        "viout iout 0 dc 1.2\n"
        "vpulse syn_in 0 pwl(0 0 100n 0 101n 3.3 140n 3.3 141n 0)\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 0.1n 200n\n"
        "meas tran before find v(v1) at=99n\n"
        "meas tran after find v(v1) at=142n\n"
        "let step_v = before - after\n"
        "print step_v\n"
        ".endc\n"
        ".end\n")
    output, _ = run_ngspice(deck, 120)
    values = re.findall(r"^step_v = (\S+)", output, re.M)
    assert len(values) == 1, output
    assert float(values[0]) == pytest.approx(hand, rel=0.2)


# the array

ARRAY_PINS = ([f"wl{word}" for word in range(16)] + [f"wd{bit}" for bit in range(16)] + ["we", "pch_n"]
              + [f"rd{bit}" for bit in range(16)] + [f"sd{bit}" for bit in range(16)]
              + ["se", "pre_n", "lat", "evt"] + [f"match{word}" for word in range(16)] + ["syn_in", "vdd", "vss"])


def bodies(text):
    return {match[1]: match[0] for match in re.findall(r"(?ms)^(\.subckt (\S+) .*?^\.ends \2)$", text)}


def test_committed_array_netlist_is_fresh():
    committed = (ROOT / "cells" / "cam_array.spice").read_text()
    assert committed == circuit.netlist("cam_array"), "cells/cam_array.spice is stale; run make layout"
    assert committed.startswith("* cam_array, written by sadel.cam.circuit (python -m sadel layout)\n")


def test_array_pins_and_parts():
    block = circuit.block("cam_array")
    assert block.pins == ARRAY_PINS
    parts = [line.split()[-1] for line in block.lines]
    assert parts.count("cam_bit") == 256
    assert parts.count("cam_column") == 16 and parts.count("cam_row") == 16
    assert parts.count("cam_gate16") == 1 and "cam_synapse" not in parts
    text = circuit.netlist("cam_array")
    assert circuit.MIM not in text and "cam_synapse" not in text


def test_array_netlist_has_only_kit_devices_without_multiplier():
    text = circuit.netlist("cam_array")
    names = set(bodies(text))
    for line in text.splitlines():
        if line.startswith(("*", ".subckt", ".ends")):
            continue
        model = [word for word in line.split() if "=" not in word][-1]
        assert model in {circuit.NFET, circuit.PFET} | names, line
        assert not re.search(r"\bm\s*=", line, re.I), line


def test_a_name_means_one_subcircuit():
    tag, array = bodies(circuit.netlist()), bodies(circuit.netlist("cam_array"))
    for name in set(tag) & set(array):
        assert tag[name] == array[name], name
    assert circuit.gate().text() == tag["cam_gate"]
    assert circuit.gate(16).name != "cam_gate"


def test_gate_groups():
    assert circuit.groups(16) == [4, 4, 4, 4]
    assert circuit.groups(4) == [4]
    assert circuit.groups(5) == [3, 2]
    assert circuit.groups(64) == [4] * 16


def settle(cell, levels):
    """Switch-level levels of `cell`'s nodes from the given ones: a node joined through
    conducting devices to vdd is 1, to vss 0, and one joined to neither stays unknown."""
    levels = {"vdd": 1, "vss": 0, **levels}
    while True:
        joined = {}

        def root(node):
            while joined.get(node, node) != node:
                node = joined[node]
            return node

        for fet in cell.fets:
            if levels.get(fet.gate) == (1 if fet.model == circuit.NFET else 0):
                joined[root(fet.drain)] = root(fet.source)
        rails = {root(node): level for node, level in (("vdd", 1), ("vss", 0))}
        assert len(rails) == 2, "vdd and vss shorted"
        nodes = {node for fet in cell.fets for node in (fet.drain, fet.source)}
        settled = {node: rails[root(node)] for node in nodes if root(node) in rails}
        if all(levels.get(node) == level for node, level in settled.items()):
            return levels
        levels.update(settled)


@pytest.mark.parametrize("words", [4, 5, 16, 64])
def test_any_match_tree(words):
    cell = circuit.gate(words)
    stacks = {}
    for fet in cell.fets:
        if fet.model == circuit.PFET and fet.source == "vdd":
            stacks[fet.drain] = stacks.get(fet.drain, 0) + 1
    assert max(stacks.values()) <= 4
    assert {(fet.w, fet.l) for fet in cell.fets} == {circuit.LOGIC_N, circuit.LOGIC_P}

    for matched in [None, 0, words - 1, words // 2]:
        inputs = {f"mlb{word}": int(word != matched) for word in range(words)}
        assert settle(cell, inputs)["any"] == (matched is not None), matched
