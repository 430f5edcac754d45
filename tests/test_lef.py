from pathlib import Path

import klayout.db as db
import pytest

from sadel.cell import LEF_LAYERS, Box, Cell
from sadel.neuron import layout, schematic
from sadel.tech import LAYERS, GeneratorError

COMMITTED = Path(__file__).resolve().parents[1] / "lef" / "lif_neuron.lef"


@pytest.fixture(scope="module")
def neuron():
    return layout.layout()


def nm(value):
    return round(float(value) * 1000)


def read(text):
    """ORIGIN, SIZE, and the rectangles of every PIN and of OBS by layer, in nm."""
    origin = size = None
    shapes = {}
    owner = layer = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "ORIGIN":
            origin = (nm(words[1]), nm(words[2]))
        elif words[0] == "SIZE":
            size = (nm(words[1]), nm(words[3]))
        elif words[0] == "PIN":
            owner = words[1]
            assert owner not in shapes, f"pin {owner} appears twice"
            shapes[owner] = []
        elif words[0] == "OBS":
            owner = "OBS"
            shapes[owner] = []
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            shapes[owner].append((layer, tuple(nm(value) for value in words[1:5])))
    return origin, size, shapes


def test_committed_lef_is_current(neuron):
    assert COMMITTED.read_text() == neuron.lef(), \
        "lef/lif_neuron.lef is stale: run make layout and copy build/lef/lif_neuron.lef over it"


def test_size_is_the_bounding_box(neuron):
    origin, size, _ = read(neuron.lef())
    block = neuron.bbox()
    assert origin == (-block.x0, -block.y0)
    assert size == (block.width, block.height)


def test_every_schematic_pin_once_on_metal_2_at_its_port(neuron):
    (dx, dy), _, shapes = read(neuron.lef())
    assert [owner for owner in shapes if owner != "OBS"] == list(schematic.PINS)
    for port in neuron.ports:
        [(name, corners)] = shapes[port.net]
        x0, y0, x1, y1 = corners
        assert name == "met2"
        assert Box(x0 + dx, y0 + dy, x1 + dx, y1 + dy) == port.box.moved(dx, dy)


def built_views(built):
    """The neuron's built GDS and the shapes of its built LEF."""
    gds = db.Layout()
    gds.read(str(built / "gds" / "lif_neuron.gds"))
    _, _, shapes = read((built / "lef" / "lif_neuron.lef").read_text())
    return gds, shapes


def drawn(gds, name):
    return db.Region(gds.top_cell().begin_shapes_rec(gds.layer(*LAYERS[name]))).merged()


def lef_region(shapes, layer, owners):
    region = db.Region()
    for owner in owners:
        for name, corners in shapes[owner]:
            if name == layer:
                region.insert(db.Box(*corners))
    return region.merged()


def test_every_drawn_metal_is_obstructed_or_a_pin(built):
    gds, shapes = built_views(built)
    for name, layer in LEF_LAYERS.items():
        metal = drawn(gds, name)
        assert not metal.is_empty(), f"nothing drawn on {name}"
        uncovered = metal - lef_region(shapes, layer, shapes)
        assert uncovered.is_empty(), f"{layer} drawn but open in the LEF at {uncovered.bbox()}"


@pytest.mark.parametrize("layer", ["met3", "met4"])
def test_plate_metals_obstructed_over_the_whole_array(built, layer):
    _, shapes = built_views(built)
    array = layout.mim_array(layout.DESIGN.capacitor_groups(), w=layout.DESIGN.unit_side,
                             l=layout.DESIGN.unit_side, dummy_net="vss").bbox()
    footprint = db.Region(db.Box(array.x0, array.y0, array.x1, array.y1))
    uncovered = footprint - lef_region(shapes, layer, ["OBS"])
    assert uncovered.is_empty(), f"{layer} open over {uncovered.area() / 1e6:.3f} um2 of the array"


def test_metal_2_obstructed_over_both_islands(built):
    gds, shapes = built_views(built)

    # an island is the hull of its guard ring, with the n-well for the pmos one
    islands = (drawn(gds, "tap") + drawn(gds, "nwell")).merged().hulls().merged()
    assert islands.count() == 2
    uncovered = islands - lef_region(shapes, "met2", ["OBS"])
    assert uncovered.is_empty(), f"met2 open over {uncovered.area() / 1e6:.3f} um2 of the islands"


def test_pins_are_clear_of_obstructions(built):
    _, shapes = built_views(built)
    for net in schematic.PINS:
        for layer in {name for name, _ in shapes[net]}:
            overlap = lef_region(shapes, layer, [net]) & lef_region(shapes, layer, ["OBS"])
            assert overlap.is_empty(), f"OBS on {layer} over pin {net}"


def test_small_cell_gives_the_expected_text():
    cell = Cell("pad", generator="test")
    cell.rect("met1", 0, 0, 1000, 200)
    cell.rect("met1", 800, 0, 1000, 1000)
    cell.rect("met2", -200, 400, 600, 700)
    cell.add_port("a", "met2", Box(-200, 400, 100, 700))
    assert cell.lef({"a": "INPUT"}) == """\
# pad, written by test
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pad
  CLASS BLOCK ;
  FOREIGN pad ;
  ORIGIN 0.200 0.000 ;
  SIZE 1.200 BY 1.000 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.200 0.400 0.100 0.700 ;
    END
  END a
  OBS
    LAYER met1 ;
      RECT 0.000 0.000 0.800 0.200 ;
      RECT 0.800 0.000 1.000 1.000 ;
    LAYER met2 ;
      RECT 0.100 0.400 0.600 0.700 ;
  END
END pad

END LIBRARY
"""


def test_declared_obstructions_join_the_drawn_shapes_but_spare_the_ports():
    part = Cell("part")
    part.rect("met2", 0, 0, 1000, 200)
    part.obstruct("met2", Box(0, 0, 1000, 1000))
    cell = Cell("pad")
    cell.place(part, 100, 0)
    cell.add_port("a", "met2", Box(100, 0, 400, 200))
    assert cell.obstruction("met2") == [(100, 200, 400, 1000), (400, 0, 1100, 1000)]

    cell.obstruct("met2", Box(0, 0, 1200, 1000))
    with pytest.raises(GeneratorError, match="outside"):
        cell.lef()


def test_two_writes_give_identical_bytes(neuron, tmp_path):
    neuron.write_lef(tmp_path / "first.lef")
    layout.layout().write_lef(tmp_path / "second.lef")
    assert (tmp_path / "first.lef").read_bytes() == (tmp_path / "second.lef").read_bytes()
