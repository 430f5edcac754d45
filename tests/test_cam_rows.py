from collections import Counter

import pytest

from sadel.cam import bitcell, circuit, rows
from sadel.tech import GeneratorError


def nm(value):
    return round(value * 1000)


def device_key(model, drain, gate, source, w, l):
    return model, frozenset((drain, source)), gate, w, l


def test_tile_is_one_word_tall():
    tile = rows.row_cell().info["tile"]
    assert tile.height == bitcell.HEIGHT
    assert tile.width < 15000


def test_ml_comes_in_at_the_core_height_on_the_left_edge():
    ports = {port.net: port for port in rows.row_cell().ports}
    ml = ports["ml"]
    assert ml.layer == "met1"
    assert (ml.box.x0, ml.box.y0, ml.box.y1) == (0, *bitcell.ML_Y)
    width = rows.row_cell().info["tile"].width
    assert ports["match"].box.x1 == ports["mlb"].box.x1 == width
    assert ports["pre_n"].layer == "met2"


def test_tile_devices_equal_the_schematic_row():
    drawn = Counter(device_key(item.model, *item.nets[:3], *(value for _, value in item.params))
                    for item in rows.row_cell().instances)
    wanted = Counter(device_key(fet.model, fet.drain, fet.gate, fet.source, nm(fet.w), nm(fet.l))
                     for fet in circuit.row().fets)
    assert drawn == wanted
    assert rows.row_cell().pins == circuit.row().pins


@pytest.mark.parametrize("words", [1, 2, 3, 4])
def test_stack_mirrors_every_other_tile(words):
    stack = rows.rows(words)
    assert len(stack.instances) == 6 * words
    height = bitcell.HEIGHT
    low, high = rows.N_Y
    strips = {box.y0 for layer, box in stack.boxes if layer == "diff" and box.x0 == rows.N_X[0]}
    assert strips == {word * height + low if word % 2 == 0 else (word + 1) * height - high
                      for word in range(words)}
    ports = {(port.net, port.layer): port.box for port in stack.ports}
    for word in range(words):
        y0, y1 = bitcell.ML_Y
        if word % 2:
            y0, y1 = (word + 1) * height - y1, (word + 1) * height - y0
        else:
            y0, y1 = word * height + y0, word * height + y1
        assert (ports[(f"ml{word}", "met1")].y0, ports[(f"ml{word}", "met1")].y1) == (y0, y1)
        assert {net for net, _ in ports} >= {f"match{word}", f"mlb{word}"}
    assert {net for net, _ in ports} >= {"pre_n", "vdd", "vss"}


@pytest.mark.parametrize("words", [1, 3])
def test_top_n_plus_row_keeps_its_well(words):
    stack = rows.rows(words)
    top = words * bitcell.HEIGHT
    well_top = max(box.y1 for layer, box in stack.boxes if layer == "nwell")
    tap_top = max(box.y1 for layer, box in stack.boxes if layer == "tap")
    assert tap_top == top + bitcell.TAP_HALF
    assert well_top - tap_top >= 330


def test_empty_stack_is_refused():
    with pytest.raises(GeneratorError):
        rows.rows(0)
