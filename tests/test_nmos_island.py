from collections import Counter

from sadel.neuron import schematic
from sadel.neuron.nmos_island import nmos_island

ISLAND = nmos_island()
DEVICES = ("mirror", "mn3", "mn4", "mn5", "mn6", "mn7")
ABOVE_MET2 = {"via2", "met3", "via3", "met4", "capm"}


def device_lines(instances, nets=None):
    nets = nets or {}
    return Counter((instance.model, tuple(nets.get(net, net) for net in instance.nets),
                    instance.params) for instance in instances)


def ports(edge):
    box = ISLAND.bbox()
    sides = {"top": lambda port: port.box.y1 == box.y1, "bottom": lambda port: port.box.y0 == box.y0,
             "left": lambda port: port.box.x0 == box.x0}
    return [port for port in ISLAND.ports if sides[edge](port)]


def test_devices_are_the_schematic_ones():
    expected = Counter()
    for instance, cell, nets in schematic.parts():
        if instance in DEVICES:
            expected += device_lines(cell.instances, nets)
    assert device_lines(ISLAND.instances) == expected
    assert len(ISLAND.instances) == 11


def test_ports_on_their_edges():
    assert ISLAND.name == "lif_neuron_nmos"
    assert all(port.layer == "met2" for port in ISLAND.ports)
    assert all(min(port.box.width, port.box.height) >= 300 for port in ISLAND.ports)
    top = sorted(ports("top"), key=lambda port: port.box.x0)
    assert [port.net for port in top] == ["vmem", "n1", "aout", "a", "vout"]
    assert ISLAND.info["ports_order"] == [port.net for port in top]
    box = ISLAND.bbox()
    [bottom] = ports("bottom")
    assert bottom.net == "vout" and bottom.box.x0 >= (box.x0 + box.x1) // 2
    left = sorted(ports("left"), key=lambda port: port.box.y0)
    assert sorted(port.net for port in left) == ["vpw", "vrfr", "vss"]
    for side, axis in ((top, 0), (left, 1)):
        centres = [(port.box.x0 + port.box.x1) / 2 if axis == 0 else (port.box.y0 + port.box.y1) / 2
                   for port in side]
        assert all(b - a >= 1000 for a, b in zip(centres, centres[1:]))
    assert {port.net for port in ISLAND.ports} == set(ISLAND.pins)


def test_size_and_layers():
    box = ISLAND.bbox()
    assert box.width <= 40000 and box.height <= 16000
    assert not {layer for layer, _ in ISLAND.boxes} & ABOVE_MET2


def test_two_builds_give_the_same_bytes(tmp_path):
    ISLAND.write_gds(tmp_path / "first.gds")
    nmos_island().write_gds(tmp_path / "second.gds")
    assert (tmp_path / "first.gds").read_bytes() == (tmp_path / "second.gds").read_bytes()
