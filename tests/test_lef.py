from pathlib import Path

import pytest

from sadel.cell import Box, Cell
from sadel.neuron import layout, schematic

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


def test_two_writes_give_identical_bytes(neuron, tmp_path):
    neuron.write_lef(tmp_path / "first.lef")
    layout.layout().write_lef(tmp_path / "second.lef")
    assert (tmp_path / "first.lef").read_bytes() == (tmp_path / "second.lef").read_bytes()
