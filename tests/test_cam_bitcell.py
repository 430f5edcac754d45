from collections import Counter

import pytest

from sadel.cam import bitcell, circuit
from sadel.tech import GeneratorError


def nm(value):
    return round(value * 1000)


def device_key(model, drain, gate, source, w, l):
    return model, frozenset((drain, source)), gate, w, l


def test_cell_devices_equal_the_schematic_bit_cell():
    drawn = Counter(device_key(item.model, *item.nets[:3], *(value for _, value in item.params))
                    for item in bitcell.bit_cell().instances)
    wanted = Counter(device_key(fet.model, fet.drain, fet.gate, fet.source, nm(fet.w), nm(fet.l))
                     for fet in circuit.bit_cell().fets)
    assert drawn == wanted


def test_cell_pitch():
    tile = bitcell.bit_cell().info["tile"]
    assert (tile.width, tile.height) == (bitcell.WIDTH, bitcell.HEIGHT) == (3830, 4470)


@pytest.mark.parametrize("words, bits", [(1, 1), (2, 2), (3, 2), (4, 3)])
def test_core_holds_ten_devices_a_cell_on_their_own_nets(words, bits):
    core = bitcell.core(words, bits)
    assert len(core.instances) == 10 * words * bits
    gates = Counter(item.nets[1] for item in core.instances)
    for word in range(words):
        assert gates[f"wl{word}"] == 2 * bits
    for bit in range(bits):
        assert gates[f"sl{bit}"] == gates[f"slb{bit}"] == words
    for word in range(words):
        for bit in range(bits):
            assert gates[f"q_{word}_{bit}"] == 3 and gates[f"qb_{word}_{bit}"] == 3


def test_core_ports():
    core = bitcell.core(4, 3)
    block = core.bbox()
    ports = {(port.net, port.layer): port.box for port in core.ports}
    for bit in range(3):
        for net in ("bl", "blb", "sl", "slb"):
            assert ports[(f"{net}{bit}", "met2")].y0 == 0
    for word in range(4):
        assert ports[(f"wl{word}", "met1")].x0 == block.x0
        assert ports[(f"ml{word}", "met1")].x1 == block.x1
    assert {net for net, _ in ports} >= {"vdd", "vss"}


def test_words_alternate_so_that_neighbours_share_tap_rows():
    core = bitcell.core(4, 1)
    strips = {box.y0 for layer, box in core.boxes if layer == "diff" and box.x0 == bitcell.DIFF_X[0]}
    # word 1 mirrored above word 0's n+ row, word 2 upright on the p+ row they share
    height = bitcell.HEIGHT
    low, high = bitcell.COMPARE_Y
    assert {low, 2 * height - high, 2 * height + low, 4 * height - high} <= strips


@pytest.mark.parametrize("words", [1, 3])
def test_odd_word_count_closes_the_ring_above_the_top_well(words):
    core = bitcell.core(words, 2)
    well_top = max(box.y1 for layer, box in core.boxes if layer == "nwell")
    taps = [box for layer, box in core.boxes if layer == "tap" and box.y0 > well_top]
    assert taps
    assert min(box.y0 for box in taps) - well_top >= 130


@pytest.mark.parametrize("words, bits", [(0, 4), (4, 0)])
def test_empty_core_is_refused(words, bits):
    with pytest.raises(GeneratorError):
        bitcell.core(words, bits)


def test_sixteen_by_sixteen_core_leaves_room_for_its_periphery_under_the_area_row():
    box = bitcell.core(16, 16).bbox()
    assert box.width * box.height / 1e6 < 40000 / 2
