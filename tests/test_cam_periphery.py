from collections import Counter

import pytest

from sadel.cam import bitcell, circuit, periphery
from sadel.tech import GeneratorError

PINS = {"bl", "blb", "wd", "we", "pch_n", "sd", "se", "rd", "sl", "slb", "vdd", "vss"}
SHARED = ("we", "pch_n", "se", "vdd", "vss")


def nm(value):
    return round(value * 1000)


def labelled(devices):
    """Devices as (model, {drain, source}, gate, w, l), inner nets named by what they touch.

    Two rounds of naming tell every inner net of the column apart, so that two netlists
    compare equal whatever their inner nets are called.
    """
    names = {}
    for _ in range(2):
        touching = {}
        for model, drain, gate, source, w, l in devices:
            for role, net, others in (("d", drain, (gate, source)), ("g", gate, (drain, source)),
                                      ("d", source, (gate, drain))):
                if net not in PINS:
                    others = [other if other in PINS else names.get(other, "*") for other in others]
                    others = tuple(sorted(others) if role == "g" else others)
                    touching.setdefault(net, []).append((model, role, others, w, l))
        names = {net: repr(sorted(found)) for net, found in touching.items()}

    def name(net):
        return net if net in PINS else names[net]

    return Counter((model, frozenset((name(drain), name(source))), name(gate), w, l)
                   for model, drain, gate, source, w, l in devices)


def schematic():
    return [(fet.model, fet.drain, fet.gate, fet.source, nm(fet.w), nm(fet.l)) for fet in circuit.column().fets]


def drawn(cell):
    return [(item.model, *item.nets[:3], *(value for _, value in item.params)) for item in cell.instances]


def test_tile_is_one_bit_cell_wide():
    tile = periphery.column_cell()
    assert tile.info["tile"].width == bitcell.WIDTH == 3830
    box = tile.bbox()
    assert (box.x0, box.x1) == (0, bitcell.WIDTH)
    assert box.y1 - box.y0 < 40000


def test_tile_devices_equal_the_schematic_column():
    tile = periphery.column_cell()
    wanted = schematic()
    assert labelled(drawn(tile)) == labelled(wanted)
    assert len(tile.instances) == 24
    for item in tile.instances:
        assert item.nets[3] == ("vss" if item.model == circuit.NFET else "vdd")


def test_inner_nets_are_told_apart():
    wanted = schematic()
    renamed = [tuple({"w0": "w1", "w1": "w0"}.get(value, value) for value in device) for device in wanted]
    assert labelled(renamed) == labelled(wanted)
    flipped = [(model, source, gate, drain, w, l) for model, drain, gate, source, w, l in wanted]
    assert labelled(flipped) == labelled(wanted)
    crossed = [tuple({"wd": "wdb", "wdb": "wd"}.get(value, value) if device[0] == circuit.PFET else value
                     for value in device) for device in wanted]
    assert labelled(crossed) != labelled(wanted)


def test_tile_ports_at_its_edges():
    tile = periphery.column_cell()
    ports = {port.net: port for port in tile.ports}
    assert set(ports) == PINS
    for net, x in bitcell.LINES.items():
        port = ports[net]
        assert (port.layer, port.box.y1) == ("met2", 0)
        assert port.box.x0 + port.box.width // 2 == x
    for net in ("wd", "sd", "rd"):
        assert (ports[net].layer, ports[net].box.y0) == ("met2", -periphery.HEIGHT)
    for net in SHARED:
        assert (ports[net].layer, ports[net].box.x0) == ("met1", 0)


def test_top_row_is_the_cores_bottom_row():
    tile = periphery.column_cell()
    core = bitcell.core(1, 1)
    for layer in ("tap", "licon", "mcon", "li", "met1", "psdm"):
        row = {box for name, box in core.boxes if name == layer and box.y0 == -box.y1 and 0 <= box.x0
               and box.x1 <= bitcell.WIDTH}
        assert row
        assert row <= {box for name, box in tile.boxes if name == layer}, layer


def covered(cell, layer, y0, y1):
    """The x intervals that boxes on `layer` spanning y0 to y1 cover, merged."""
    spans = sorted((box.x0, box.x1) for name, box in cell.boxes
                   if name == layer and box.y0 <= y0 and box.y1 >= y1)
    merged = []
    for x0, x1 in spans:
        if merged and x0 <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], x1))
        else:
            merged.append((x0, x1))
    return merged


@pytest.mark.parametrize("bits", [1, 3])
def test_columns_tile_and_share_their_lines(bits):
    cell = periphery.columns(bits)
    right = bits * bitcell.WIDTH
    assert cell.info["tile"].width == right
    assert len(cell.instances) == 24 * bits
    nets = {net for item in cell.instances for net in item.nets}
    for bit in range(bits):
        assert {f"{net}{bit}" for net in periphery.PER_COLUMN} <= nets
    assert set(SHARED) <= nets

    ports = {port.net: port for port in cell.ports}
    assert set(ports) == set(SHARED) | {f"{net}{bit}" for net in periphery.PER_COLUMN for bit in range(bits)}
    for net in SHARED:
        box = ports[net].box
        assert covered(cell, "met1", box.y0, box.y1)[0] == (0, right)

    gates = Counter(item.nets[1] for item in cell.instances)
    assert gates["we"] == gates["pch_n"] == 2 * bits
    assert gates["se"] == 4 * bits


def test_column_lines_meet_the_cores():
    core, below = bitcell.core(2, 3), periphery.columns(3)
    tops = {(port.net, port.box.x0, port.box.x1) for port in below.ports if port.box.y1 == 0}
    bottoms = {(port.net, port.box.x0, port.box.x1) for port in core.ports
               if port.layer == "met2" and port.box.y0 == 0}
    assert tops == bottoms
    assert len(tops) == 4 * 3


def test_empty_periphery_is_refused():
    with pytest.raises(GeneratorError):
        periphery.columns(0)
