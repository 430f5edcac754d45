import pytest

import sadel
from sadel import route
from sadel.cell import Box, Cell, Port


def shapes(cell, layer):
    return [box for name, box in cell.boxes if name == layer]


def test_wire_is_drawn_at_the_layer_minimum():
    cell = Cell("wire")
    box = route.wire(cell, "met2", (0, 0), (2000, 0))
    assert box == Box(-70, -70, 2070, 70)
    box = route.wire(cell, "met3", (5000, 0), (5000, 3000))
    assert box == Box(4850, -150, 5150, 3150)


@pytest.mark.parametrize(("width", "accepted"), [(135, False), (140, True), (142, False)])
def test_wire_width_limit(width, accepted):
    cell = Cell("width")
    if accepted:
        route.wire(cell, "met2", (0, 0), (1000, 0), width=width)
    else:
        with pytest.raises(sadel.GeneratorError, match="140 nm"):
            route.wire(cell, "met2", (0, 0), (1000, 0), width=width)


def test_diagonal_wire_is_refused():
    with pytest.raises(sadel.GeneratorError, match="horizontal or vertical"):
        route.wire(Cell("diagonal"), "met1", (0, 0), (1000, 1000))


def test_unknown_layer_is_refused():
    with pytest.raises(sadel.GeneratorError, match="poly"):
        route.wire(Cell("poly"), "poly", (0, 0), (1000, 0))


# met2 needs 140 nm; a second wire centred `pitch` above the first
@pytest.mark.parametrize(("pitch", "accepted"), [(275, False), (280, True)])
def test_spacing_limit(pitch, accepted):
    cell = Cell("spacing")
    route.wire(cell, "met2", (0, 0), (2000, 0))
    if accepted:
        route.wire(cell, "met2", (0, pitch), (2000, pitch))
    else:
        with pytest.raises(sadel.GeneratorError, match="140 nm of space"):
            route.wire(cell, "met2", (0, pitch), (2000, pitch))


def test_corner_spacing_is_euclidean():
    cell = Cell("corner")
    cell.rect("met2", 0, 0, 1000, 1000)
    # 100 nm across and 100 nm up from the corner is 141 nm away
    route.clear(cell, "met2", Box(1100, 1100, 2000, 2000))
    with pytest.raises(sadel.GeneratorError):
        route.clear(cell, "met2", Box(1095, 1100, 2000, 2000))


def two_pads():
    cell = Cell("join")
    return cell, cell.rect("met2", 0, 0, 1000, 140), cell.rect("met2", 2000, 0, 3000, 140)


def test_touching_is_a_join_unless_allowed_says_otherwise():
    cell, own, other = two_pads()
    route.wire(cell, "met2", (500, 70), (2500, 70))
    cell, own, other = two_pads()
    route.wire(cell, "met2", (500, 70), (2500, 70), allowed=[own, other])
    cell, own, other = two_pads()
    with pytest.raises(sadel.GeneratorError, match="touches"):
        route.wire(cell, "met2", (500, 70), (2500, 70), allowed=[own])
    cell, own, other = two_pads()
    with pytest.raises(sadel.GeneratorError, match="touches"):
        route.wire(cell, "met2", (500, 70), (2500, 70), allowed=[other])


def test_l_route_joins_two_layers_at_its_corner():
    cell = Cell("l")
    route.l_route(cell, (0, 0), (3000, 4000), ("met2", "met3"))
    [horizontal] = shapes(cell, "met2")[:1]
    assert horizontal.y0 < 0 < horizontal.y1 and horizontal.x1 >= 3000
    [cut] = shapes(cell, "via2")
    assert cut.x0 < 3000 < cut.x1 and cut.y0 < 0 < cut.y1
    vertical = [box for box in shapes(cell, "met3") if box.height > 3000]
    assert vertical and vertical[0].x0 < 3000 < vertical[0].x1


def test_l_route_vertical_first():
    cell = Cell("l")
    route.l_route(cell, (0, 0), (3000, 4000), ("met2", "met3"), horizontal_first=False)
    [cut] = shapes(cell, "via2")
    assert cut.x0 < 0 < cut.x1 and cut.y0 < 4000 < cut.y1


def test_connect_drops_vias_to_each_port():
    cell = Cell("ports")
    first = Port("a", "met1", cell.rect("met1", 0, 0, 500, 500))
    second = Port("a", "met2", cell.rect("met2", 6000, 3000, 6500, 3500))
    route.connect(cell, first, second, "met3")
    assert len(shapes(cell, "via")) == 1
    assert len(shapes(cell, "via2")) == 2
    assert any(box.x0 <= 250 and box.x1 >= 6250 for box in shapes(cell, "met3"))


def test_connect_refuses_a_port_off_the_metal_stack():
    cell = Cell("ports")
    first = Port("a", "poly", Box(0, 0, 500, 500))
    second = Port("a", "met2", Box(6000, 0, 6500, 500))
    with pytest.raises(sadel.GeneratorError, match="poly"):
        route.connect(cell, first, second, "met3")
