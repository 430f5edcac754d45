from collections import Counter
from pathlib import Path

import pytest

from sadel.cam import array, circuit
from sadel.tech import GeneratorError

BLOCK = array.layout()


def nm(value):
    return round(value * 1000)


def schematic_devices(words, bits):
    parts = {part.name: part for part in (circuit.bit_cell(), circuit.column(), circuit.row(),
                                          circuit.gate(words))}
    devices = Counter()
    for line in circuit.block("cam_array").lines:
        devices.update((fet.model, nm(fet.w), nm(fet.l)) for fet in parts[line.split()[-1]].fets)
    return devices


def test_devices_are_the_schematic_ones():
    drawn = Counter((item.model, *(value for _, value in item.params)) for item in BLOCK.instances)
    assert drawn == schematic_devices(16, 16)


def test_pins_in_schematic_order_each_with_one_port():
    assert BLOCK.pins == circuit.pins(16, 16, False)
    named = Counter(port.net for port in BLOCK.ports)
    assert set(named) == set(BLOCK.pins)
    assert all(count == 1 for count in named.values())


def test_pins_lie_on_their_edges():
    box = BLOCK.bbox()
    edges = {"left": lambda pin: pin.x0 == box.x0, "right": lambda pin: pin.x1 == box.x1,
             "bottom": lambda pin: pin.y0 == box.y0, "top": lambda pin: pin.y1 == box.y1}
    sides = {net: "left" for net in ["we", "pch_n", "se"] + [f"{name}{word}" for word in range(16)
                                                           for name in ("wl", "match")]}
    sides.update({f"{name}{bit}": "bottom" for bit in range(16) for name in ("wd", "sd", "rd")})
    sides.update({"vdd": "bottom", "vss": "bottom", "pre_n": "top", "lat": "right", "evt": "right",
                  "syn_in": "right"})
    assert set(sides) == set(BLOCK.pins)
    for port in BLOCK.ports:
        assert edges[sides[port.net]](port.box), (port.net, port.box)


def test_match_lines_are_labelled_on_metal_1():
    labels = {label.net: label.layer for label in BLOCK.labels}
    assert labels == {f"ml{word}": "met1" for word in range(16)}


@pytest.mark.parametrize("words, bits", [(2, 1), (5, 3), (16, 4)])
def test_other_sizes_build(words, bits):
    cell = array.layout(words, bits, name=f"cam_array_{words}x{bits}")
    assert len(cell.instances) == 10 * words * bits + 24 * bits + 6 * words + len(circuit.gate(words).fets)


@pytest.mark.parametrize("words, bits", [(1, 4), (4, 0)])
def test_too_small_is_refused(words, bits):
    with pytest.raises(GeneratorError):
        array.layout(words, bits)


def test_committed_lef_is_fresh():
    committed = (Path(__file__).resolve().parents[1] / "lef" / "cam_array.lef").read_text()
    assert committed == BLOCK.lef(array.DIRECTIONS), \
        "lef/cam_array.lef is stale: run make layout and copy build/lef/cam_array.lef over it"


def test_directions_follow_the_size():
    found = array.directions(5, 3)
    assert set(found) == set(circuit.pins(5, 3, False))
    assert found["match4"] == found["rd2"] == found["syn_in"] == "OUTPUT"
    assert found["wl4"] == found["sd2"] == "INPUT" and found["vss"] == "INOUT"
