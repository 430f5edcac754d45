import gdstk
import pytest

from sadel.neuron import schematic
from sadel.neuron.pmos_island import BOTTOM, LEFT, NAME, pmos_island
from sadel.tech import LAYERS

DEVICES = ("mp1", "pair", "mp4", "mp5", "mp6")
ABOVE_MET2 = ("via2", "met3", "via3", "met4", "capm")


@pytest.fixture(scope="module")
def island():
    return pmos_island()


def test_devices_are_the_schematic_ones(island):
    expected = []
    for instance, cell, nets in schematic.parts():
        if instance in DEVICES:
            expected += [(device.model, tuple(nets.get(net, net) for net in device.nets), device.params)
                         for device in cell.instances]
    drawn = [(device.model, device.nets, device.params) for device in island.instances]
    assert island.name == NAME
    assert drawn == expected


def test_ports_on_met2_at_their_edges(island):
    edge = island.bbox()
    ports = {port.net: port for port in island.ports}
    assert set(ports) == set(BOTTOM) | set(LEFT)
    drawn = [box for layer, box in island.boxes if layer == "met2"]
    for port in ports.values():
        assert port.layer == "met2"
        assert any(box.x0 <= port.box.x0 and box.y0 <= port.box.y0 and box.x1 >= port.box.x1
                   and box.y1 >= port.box.y1 for box in drawn), f"{port.net} has no met2 under it"

    bottom = sorted((ports[net] for net in BOTTOM), key=lambda port: port.box.x0)
    assert [port.net for port in bottom] == list(BOTTOM) == island.info["ports_order"]
    for port in bottom:
        assert port.box.y0 == edge.y0 and port.box.width >= 300
    left = sorted((ports[net] for net in LEFT), key=lambda port: port.box.y0)
    for port in left:
        assert port.box.x0 == edge.x0 and port.box.height >= 300

    for side, axis in ((bottom, 0), (left, 1)):
        centres = [(port.box.x0 + port.box.x1, port.box.y0 + port.box.y1)[axis] / 2 for port in side]
        assert min(b - a for a, b in zip(centres, centres[1:])) >= 1000


def test_nothing_above_met2(island, tmp_path):
    assert not {layer for layer, _ in island.boxes} & set(ABOVE_MET2)
    path = tmp_path / f"{NAME}.gds"
    island.write_gds(path)
    [top] = gdstk.read_gds(path).top_level()
    written = {(polygon.layer, polygon.datatype) for polygon in top.get_polygons()}
    assert not written & {LAYERS[layer] for layer in ABOVE_MET2}
    assert max(label.layer for label in top.labels) <= LAYERS["met2"][0]


def test_size(island):
    edge = island.bbox()
    assert edge.width <= 40000 and edge.height <= 16000


def test_rebuilds_byte_identical(tmp_path):
    for run in ("first", "second"):
        pmos_island().write_gds(tmp_path / run / f"{NAME}.gds")
    first = (tmp_path / "first" / f"{NAME}.gds").read_bytes()
    assert first and first == (tmp_path / "second" / f"{NAME}.gds").read_bytes()
