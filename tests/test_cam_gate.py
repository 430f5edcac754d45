from collections import Counter

import pytest

from sadel.cam import circuit, gate
from sadel.tech import GeneratorError


def nm(value):
    return round(value * 1000)


def drawn(cells):
    return Counter((item.model, frozenset(item.nets[0:3:2]), item.nets[1], *(value for _, value in item.params))
                   for cell in cells for item in cell.instances)


def wanted(words):
    return Counter((fet.model, frozenset((fet.drain, fet.source)), fet.gate, nm(fet.w), nm(fet.l))
                   for fet in circuit.gate(words).fets)


@pytest.mark.parametrize("words", [5, 16])
def test_strips_hold_exactly_the_gate_devices(words):
    assert drawn(gate.strips(words)) == wanted(words)


def test_sixteen_words_make_four_tree_strips_and_the_latch():
    cells = gate.strips(16)
    assert [cell.name for cell in cells] == [f"cam_gate16_group0_{index}" for index in range(4)] \
        + ["cam_gate16_latch"]
    for index, cell in enumerate(cells[:4]):
        ports = {port.net for port in cell.ports}
        assert {f"mlb{word}" for word in range(4 * index, 4 * index + 4)} <= ports
        assert f"group0_{index}_b" in ports
    latch = {port.net for port in cells[-1].ports}
    assert {f"group0_{index}_b" for index in range(4)} | {"lat", "evt", "syn_in"} <= latch


def test_inputs_reach_the_left_edge_and_the_output_the_right():
    cell = gate.strips(16)[0]
    width = cell.info["tile"].width
    edges = {port.net: port.box for port in cell.ports if port.layer == "met3"}
    assert edges["mlb0"].x0 == 0 and edges["mlb3"].x0 == 0
    assert edges["group0_0_b"].x1 == width


def test_tree_levels():
    assert gate.tree(16)[-1] == ("any", [f"group0_{index}_b" for index in range(4)])
    assert len(gate.tree(64)) == 16 + 4 + 1
    assert gate.tree(4) == [("any", ["mlb0", "mlb1", "mlb2", "mlb3"])]


def test_nand_stack_chains_from_vss():
    nmos, pmos = gate.nand_keys("g", ["a", "b", "c"])
    assert nmos == ["g_n1/c/vss", "g_n0/b/g_n1", "g/a/g_n0"]
    assert pmos == ["g/a/vdd", "g/b/vdd", "g/c/vdd"]


def test_one_word_is_refused():
    with pytest.raises(GeneratorError):
        gate.strips(1)
