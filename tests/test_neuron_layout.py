from collections import Counter

from sadel.neuron import layout, schematic


def test_layout_devices_equal_the_schematic():
    cell = layout.layout()
    drawn = Counter((device.model, device.nets, device.params) for device in cell.instances)
    assert drawn == Counter(schematic.devices())


def test_pins_are_the_schematic_pins_on_metal_2_at_the_edge():
    cell = layout.layout()
    assert cell.pins == list(schematic.PINS)
    assert sorted(port.net for port in cell.ports) == sorted(schematic.PINS)
    block = cell.bbox()
    for port in cell.ports:
        box = port.box
        assert port.layer == "met2"
        assert block.x0 == box.x0 or block.y0 == box.y0 or block.x1 == box.x1 or block.y1 == box.y1, port


def overlaps(first, second):
    return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1


def test_metal_3_and_4_over_the_array_are_its_own():
    cell = layout.layout()
    array = layout.mim_array(layout.DESIGN.capacitor_groups(), w=layout.DESIGN.unit_side,
                             l=layout.DESIGN.unit_side, dummy_net="vss")
    own = set(array.boxes)
    ports = [port.box for port in array.ports]
    for name, box in cell.boxes:
        if name not in ("via2", "met3", "via3", "met4", "capm") or (name, box) in own:
            continue
        # the met4 stubs that carry the array's ports out to their via stacks start on a port
        inside = overlaps(box, array.bbox())
        assert not inside or (name == "met4" and any(overlaps(box, port) for port in ports)), \
            f"{name} at {box} lies over the array"


def test_layout_is_byte_identical(tmp_path):
    for run in ("first", "second"):
        layout.layout().write_gds(tmp_path / run / "lif_neuron.gds")
    assert (tmp_path / "first" / "lif_neuron.gds").read_bytes() == (tmp_path / "second" / "lif_neuron.gds").read_bytes()
