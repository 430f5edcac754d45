import gdstk
import pytest

from sadel import primitives
from sadel.guard_ring import TAP_WIDTH
from sadel.tech import LAYERS

CELLS = {cell.name: cell for cell in primitives.build()}
TRANSISTORS = [name for name, cell in CELLS.items() if "device" in cell.info]


def shapes(cell, layer):
    number, datatype = LAYERS[layer]
    return [polygon for polygon in cell.to_gdstk().polygons
            if polygon.layer == number and polygon.datatype == datatype]


def uncovered(cell, inner, outer):
    return gdstk.boolean(shapes(cell, inner), shapes(cell, outer), "not")


@pytest.mark.parametrize("name", TRANSISTORS)
def test_thick_oxide_marker_covers_every_diffusion(name):
    cell = CELLS[name]
    assert not uncovered(cell, "diff", "hvi")
    assert not uncovered(cell, "tap", "hvi")
    assert not uncovered(cell, "nwell", "hvi")


@pytest.mark.parametrize("name", TRANSISTORS)
def test_wells(name):
    cell = CELLS[name]
    if cell.info["device"].polarity == "p":
        assert not uncovered(cell, "diff", "nwell")
        assert not uncovered(cell, "tap", "nwell")
    else:
        assert not shapes(cell, "nwell")


@pytest.mark.parametrize("name", TRANSISTORS)
def test_native_markers(name):
    cell = CELLS[name]
    if cell.info["device"].native:
        assert not uncovered(cell, "diff", "lvtn")
        assert not uncovered(cell, "diff", "lvid")
    else:
        assert not shapes(cell, "lvtn") and not shapes(cell, "lvid")


@pytest.mark.parametrize("name", TRANSISTORS)
def test_ring_is_closed_and_tied(name):
    cell = CELLS[name]
    kind, net, outer = cell.info["ring"]
    assert {instance.nets[3] for instance in cell.instances} == {net}
    ring = gdstk.boolean(shapes(cell, "tap"), [], "or")
    assert len(ring) == 1
    holes = gdstk.boolean(gdstk.rectangle((outer.x0 / 1000, outer.y0 / 1000),
                                          (outer.x1 / 1000, outer.y1 / 1000)), ring, "not")
    assert len(holes) == 1, "the tap must enclose exactly one inner area"
    (x0, y0), (x1, y1) = holes[0].bounding_box()
    inner = outer.grown(-TAP_WIDTH)
    assert (round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)) == \
        (inner.x0, inner.y0, inner.x1, inner.y1), "the inner area reaches the ring's outside"
    implant = "psdm" if kind == "p" else "nsdm"
    assert not uncovered(cell, "tap", implant)
    assert [port for port in cell.ports if port.net == net and port.layer == "met1"]
