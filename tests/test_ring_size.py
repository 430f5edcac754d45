import gdstk
import pytest

import sadel
from sadel.cell import Box, Cell
from sadel.guard_ring import farthest_diffusion
from sadel.tech import LAYERS

# bounding box of the kit's Magic device generator's cell with its guard ring,
# for the same device and size, in um2
MAGIC_AREAS = [
    ("nfet_g5v0d10v5", 2, 4, 1, 28.87),
    ("nfet_g5v0d10v5", 1, 1, 1, 11.81),
    ("nfet_g5v0d10v5", 2, 1, 4, 32.86),
    ("pfet_g5v0d10v5", 2, 4, 1, 32.70),
    ("pfet_g5v0d10v5", 2, 2, 4, 56.91),
    ("nfet_03v3_nvt", 2, 0.9, 4, 31.03),
    ("pfet_g5v0d10v5", 25, 0.5, 1, 86.15),
]

# narrowest contacted ring, written out from the rules rather than read from sadel.tech:
# licon.1 0.17 with licon.7 along the ring only, li.1 0.17 with li.5 along only,
# ct.1 0.17 with m1.4 0.03 on every side
RING_WIDTHS_NM = {"tap": 170, "li": 170, "met1": 230}


def ring_cell(model, w, l, fingers):
    return sadel.guard_ring(sadel.mosfet(model, w, l, fingers))


def bounding_area(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x1 - x0) * (y1 - y0)


def side_widths(cell, layer):
    """Widths of the four sides of the ring drawn on `layer`: left, bottom, right, top."""
    number, datatype = LAYERS[layer]
    shapes = [polygon for polygon in cell.to_gdstk().polygons
              if polygon.layer == number and polygon.datatype == datatype]
    merged = gdstk.boolean(shapes, [], "or")
    ring = max(merged, key=bounding_area)
    (x0, y0), (x1, y1) = ring.bounding_box()
    holes = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), ring, "not")
    assert len(holes) == 1, f"the {layer} ring does not enclose one area"
    (hx0, hy0), (hx1, hy1) = holes[0].bounding_box()
    return [round(value * 1000) for value in (hx0 - x0, hy0 - y0, x1 - hx1, y1 - hy1)]


@pytest.mark.parametrize(("model", "w", "l", "fingers", "magic"), MAGIC_AREAS,
                         ids=[f"{m}_{w}_{l}_x{f}" for m, w, l, f, _ in MAGIC_AREAS])
def test_no_larger_than_magic(model, w, l, fingers, magic):
    box = ring_cell(model, w, l, fingers).bbox()
    area = box.width * box.height / 1e6
    assert area <= magic, f"{area:.2f} um2 against {magic} um2 from Magic's generator"


@pytest.mark.parametrize("layer", sorted(RING_WIDTHS_NM))
@pytest.mark.parametrize("model", ["nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_03v3_nvt"])
def test_ring_is_drawn_at_the_rule_minimum(model, layer):
    widths = side_widths(ring_cell(model, 2, 0.9, 4), layer)
    assert widths == [RING_WIDTHS_NM[layer]] * 4


def test_side_widths_sees_a_wider_side():
    # the measurement itself must tell one side from another
    cell = ring_cell("nfet_g5v0d10v5", 1, 1, 1)
    kind, net, outer = cell.info["ring"]
    cell.rect("tap", outer.x1 - 200, outer.y0, outer.x1, outer.y1)
    assert side_widths(cell, "tap") == [170, 170, 200, 170]


# latch-up reach: Magic's full rules passed the first size of each pair and failed the second
@pytest.mark.parametrize(("model", "w", "accepted"), [
    ("nfet_g5v0d10v5", 28.43, True), ("nfet_g5v0d10v5", 28.44, False),
    ("pfet_g5v0d10v5", 28.3, True), ("pfet_g5v0d10v5", 28.35, False),
])
def test_latch_up_reach(model, w, accepted):
    device = sadel.mosfet(model, w, 0.5, 40)
    if accepted:
        sadel.guard_ring(device)
    else:
        with pytest.raises(sadel.GeneratorError, match="LU.2"):
            sadel.guard_ring(device)


def test_farthest_diffusion_by_hand():
    # a 10 um by 40 um ring inside; the far box's centre is 5 um from the sides
    inner = Box(0, 0, 10000, 40000)
    near = Box(500, 1000, 1500, 2000)
    far = Box(2000, 15000, 8000, 25000)
    for order in ([near, far], [far, near]):
        cell = Cell("reach")
        for box in order:
            cell.add("diff", box)
        assert farthest_diffusion(cell, inner) == 5000
    cell = Cell("reach")
    cell.add("diff", near)
    assert farthest_diffusion(cell, inner) == 1500
