import re
from collections import Counter

import gdstk
import klayout.db as db
import pytest

from sadel.cam import circuit, layout
from sadel.cell import Box, Cell
from sadel.tech import LABEL_DATATYPE, LAYERS, GeneratorError
from sadel.checks.guard_ring import check, connectivity, load

BLOCK = layout.layout()
PARTS = {part.name: part for part in (circuit.bit_cell(), circuit.column(), circuit.row(), circuit.gate(),
                                      circuit.synapse())}
RING = re.compile(r"^ok   [pn]\+ ring on (vss|vdd) around (\d+) (NMOS|PMOS) gates")


def nm(value):
    return round(value * 1000)


def schematic_devices():
    """(model, w, l) in nm of every device of the block, subcircuits expanded."""
    devices = Counter()
    for line in circuit.block().lines:
        part = PARTS[line.split()[-1]]
        devices.update((fet.model, nm(fet.w), nm(fet.l)) for fet in part.fets)
        for text in part.lines:
            if text.split()[-3] == circuit.MIM:
                sizes = dict(word.split("=") for word in text.split()[-2:])
                devices[(circuit.MIM, nm(float(sizes["w"])), nm(float(sizes["l"])))] += 1
    return devices


def test_block_expands_to_its_parts():
    parts = Counter(line.split()[-1] for line in circuit.block().lines)
    assert parts == {"cam_bit": 32, "cam_column": 8, "cam_row": 4, "cam_gate": 1, "cam_synapse": 1}


def test_drawn_devices_equal_the_schematic():
    drawn = Counter((device.model, dict(device.params)["w"], dict(device.params)["l"])
                    for device in BLOCK.instances)
    expected = schematic_devices()
    assert drawn == expected
    # bit, column, row, latch and synapse counts by hand
    models = Counter(model for model, _, _ in drawn.elements())
    assert models == {circuit.NFET: 32 * 8 + 8 * 13 + 4 * 2 + 12 + 4,
                      circuit.PFET: 32 * 2 + 8 * 11 + 4 * 4 + 12 + 2, circuit.MIM: 1}


def test_pins_at_the_block_edge():
    assert set(BLOCK.pins) == set(circuit.PINS)
    assert {port.net for port in BLOCK.ports} == set(circuit.PINS)
    block = BLOCK.bbox()
    for port in BLOCK.ports:
        box = port.box
        assert block.x0 == box.x0 or block.y0 == box.y0 or block.x1 == box.x1 or block.y1 == box.y1, port


def test_every_device_in_its_guard_ring(tmp_path):
    path = tmp_path / f"{BLOCK.name}.gds"
    BLOCK.write_gds(path)
    lines, misses = check(path, BLOCK.name)
    assert misses == 0, "\n".join(lines)
    gates = Counter()
    for line in lines:
        found = RING.match(line)
        assert found, line
        gates[found.group(3)] += int(found.group(2))
    models = Counter(device.model for device in BLOCK.instances)
    assert gates == {"NMOS": models[circuit.NFET], "PMOS": models[circuit.PFET]}


@pytest.fixture(scope="module")
def tiles():
    source = layout.Tiles()
    drawn = {"bit": source.bit(), "bitline": source.bitline(), "search": source.search(),
             "gate": source.gate(), "synapse": source.synapse()}
    drawn.update({f"row{word}": source.row(word) for word in range(circuit.WORDS)})
    return {name: cell.info["tile"] for name, cell in drawn.items()}


def test_bit_and_column_tiles_equal_in_width(tiles):
    assert tiles["bit"].width == tiles["bitline"].width == tiles["search"].width


def test_bit_and_row_tiles_equal_in_height(tiles):
    for word in range(circuit.WORDS):
        assert tiles[f"row{word}"].height == tiles["bit"].height


def test_latch_and_synapse_as_high_as_the_search_tile(tiles):
    assert tiles["gate"].height == tiles["search"].height
    assert tiles["synapse"].height == tiles["search"].height


def test_v1_is_labelled_on_its_metal_4_and_is_no_pin(tmp_path):
    path = tmp_path / f"{BLOCK.name}.gds"
    BLOCK.write_gds(path)
    top = gdstk.read_gds(str(path)).top_level()[0]
    met4 = LAYERS["met4"][0]
    labels = [label for label in top.get_labels() if label.text == "v1"]
    assert [(label.layer, label.texttype) for label in labels] == [(met4, LABEL_DATATYPE)]
    drawing = top.get_polygons(layer=met4, datatype=LAYERS["met4"][1])
    assert any(gdstk.inside([labels[0].origin], polygon)[0] for polygon in drawing)
    assert "v1" not in BLOCK.pins


def test_match_and_bit_lines_are_labelled_on_their_own_nets(tmp_path):
    path = tmp_path / f"{BLOCK.name}.gds"
    BLOCK.write_gds(path)
    gds, top = load(path, BLOCK.name)
    netlist, layers, texts = connectivity(gds, top)

    def piece(layer, x, y):
        """The conductor at (x, y) in nm."""
        net = netlist.probe_net(layers[layer], db.DPoint(x / 1000, y / 1000))
        assert net is not None, f"nothing on {layer} at ({x}, {y}) nm"
        return net.cluster_id

    def centre(layer, box):
        return piece(layer, (box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2)

    # each line where the bit cells meet it: a word's match line in every column, a bit line in
    # every word
    bit = layout.Tiles().bit()
    width, height = bit.info["tile"].width, bit.info["tile"].height
    tracks = {(port.net, port.layer): port.box for port in bit.ports}
    expected = {}
    for word in range(circuit.WORDS):
        for column in range(circuit.BITS):
            for net, layer in (("ml", "met3"), ("bl", "met4"), ("blb", "met4")):
                name = f"ml{word}" if net == "ml" else f"{net}{column}"
                box = layout.placed(bit, tracks[(net, layer)], column * width, word * height, word % 2 == 1)
                expected.setdefault(name, set()).add(centre(layer, box))

    labelled = {}
    for name, pieces in expected.items():
        assert len(pieces) == 1, f"{name} is in {len(pieces)} pieces"
        found = [(metal, point) for metal, text, point in texts if text == name]
        assert len(found) == 1, f"{name} is labelled {len(found)} times"
        metal, point = found[0]
        assert metal == ("met3" if name.startswith("ml") else "met4"), name
        labelled[name] = piece(metal, round(point.x * 1000), round(point.y * 1000))
        assert {labelled[name]} == pieces, f"{name} is labelled off its own net"

    # no two lines shorted, and none to a pin
    pins = {centre(port.layer, port.box) for port in BLOCK.ports}
    assert len(set(labelled.values())) == len(labelled)
    assert not pins & set(labelled.values())
    assert {label.net for label in BLOCK.labels} == set(labelled) | {"v1"}
    assert not set(labelled) & set(BLOCK.pins)


@pytest.mark.parametrize("layer", ["poly", "via3", "nokind"])
def test_label_off_metal_is_refused(layer):
    with pytest.raises(GeneratorError, match=f"label n must be on a metal layer, not {layer}"):
        Cell("labelled").add_label("n", layer, Box(0, 0, 400, 400))
