import math

import pytest

from sadel.cam.circuit import NFET, PFET
from sadel.strip import LINE, LINE_SPACE, Fet, Frame, Line, strip, strip_frame
from sadel.tech import RULES, GeneratorError

INVERTER = ([Fet(NFET, "y", "a", "vss", 1.0, 0.5)], [Fet(PFET, "y", "a", "vdd", 2.0, 0.5)])
# the lower NMOS drives m, which is the upper one's source and nothing else
NAND = ([Fet(NFET, "m", "b", "vss", 1.0, 0.5), Fet(NFET, "y", "a", "m", 1.0, 0.5)],
        [Fet(PFET, "y", "a", "vdd", 2.0, 0.5), Fet(PFET, "y", "b", "vdd", 2.0, 0.5)])
PITCH = LINE + LINE_SPACE


def inverter(**options):
    return strip("inverter", *INVERTER, ["a", "y"], **options)


def ports(cell, layer):
    return {port.net: port.box for port in cell.ports if port.layer == layer}


def cuts(cell, layer, dx=0):
    return {box.moved(dx, 0) for name, box in cell.boxes if name == layer}


def distance(first, second):
    dx = max(0, second.x0 - first.x1, first.x0 - second.x1)
    dy = max(0, second.y0 - first.y1, first.y0 - second.y1)
    return math.hypot(dx, dy)


# netlist and ports

def test_instances_are_the_devices_on_their_rails():
    cell = inverter()
    assert [(instance.model, instance.nets, instance.params) for instance in cell.instances] == [
        (NFET, ("y", "a", "vss", "vss"), (("w", 1000), ("l", 500))),
        (PFET, ("y", "a", "vdd", "vdd"), (("w", 2000), ("l", 500))),
    ]


def test_every_track_has_a_metal_3_port():
    cell = strip("nand", *NAND, ["a", "b", "y"])
    tracks = [port.net for port in cell.ports if port.layer == "met3"]
    assert sorted(tracks) == ["a", "b", "y"]
    assert set(cell.info["track_y"]) == {"a", "b", "y"}


def test_net_without_track_is_refused():
    with pytest.raises(GeneratorError, match=r"net y of strip inverter has no track"):
        strip("inverter", *INVERTER, ["a"])


def test_native_device_is_refused():
    native = [Fet("sky130_fd_pr__nfet_03v3_nvt", "y", "a", "vss", 1.0, 1.0)]
    with pytest.raises(GeneratorError, match="nfet_03v3_nvt"):
        strip("native", native, INVERTER[1], ["a", "y"])


# metal 4 lines

@pytest.mark.parametrize("gap, fits", [(PITCH - 5, False), (PITCH, True), (PITCH + 5, True)])
def test_line_pitch(gap, fits):
    lines = [Line("p", 1000, tap=False), Line("q", 1000 + gap, tap=False)]
    if not fits:
        with pytest.raises(GeneratorError, match="too close"):
            inverter(lines=lines)
        return
    cell = inverter(lines=lines)
    metal = ports(cell, "met4")
    assert metal["q"].x0 - metal["p"].x1 == gap - LINE >= LINE_SPACE


# tracks and tiles

def test_full_track_spans_the_tile():
    cell = inverter(full=("a",))
    tile = cell.info["tile"]
    track = ports(cell, "met3")["a"]
    assert (track.x0, track.x1) == (tile.x0, tile.x1)
    assert ports(cell, "met3")["y"].x1 < tile.x1


def test_tiles_side_by_side_share_their_ring_side():
    frame = strip_frame(*INVERTER, ["a", "y"]).union(strip_frame(*NAND, ["a", "b", "y"]))
    left = strip("inverter", *INVERTER, ["a", "y"], frame=frame)
    right = strip("nand", *NAND, ["a", "b", "y"], frame=frame)
    assert left.info["tile"].height == right.info["tile"].height
    width = left.info["tile"].width
    edge = width

    def on_edge(boxes):
        return {box for box in boxes if box.x0 < edge < box.x1}

    for layer in ("licon", "mcon"):
        shared = on_edge(cuts(left, layer))
        assert shared and shared == on_edge(cuts(right, layer, width)), layer

    union = sorted(cuts(left, "licon") | cuts(right, "licon", width), key=lambda box: (box.x0, box.y0))
    for index, first in enumerate(union):
        for second in union[index + 1:]:
            if second.x0 - first.x1 >= RULES["licon_space"]:
                break
            assert distance(first, second) >= RULES["licon_space"], (first, second)


def test_chained_net_takes_no_track():
    cell = strip("nand", *NAND, ["a", "b", "y"])
    assert "m" not in cell.info["track_y"]
    assert "m" not in {port.net for port in cell.ports}


def test_chained_net_used_elsewhere_needs_a_track():
    nmos, pmos = NAND
    pmos = pmos + [Fet(PFET, "x", "m", "vdd", 2.0, 0.5)]
    with pytest.raises(GeneratorError, match="net m of strip"):
        strip("nand", nmos, pmos, ["a", "b", "y", "x"])
    cell = strip("nand", nmos, pmos, ["a", "b", "y", "x", "m"])
    assert "m" in ports(cell, "met3")


def test_same_inputs_same_boxes():
    first = strip("nand", *NAND, ["a", "b", "y"], lines=[Line("a", 1000)])
    second = strip("nand", *NAND, ["a", "b", "y"], lines=[Line("a", 1000)])
    assert first.boxes == second.boxes
    assert first.ports == second.ports
    assert first.instances == second.instances


def test_frame_union_takes_the_larger_value():
    small, large = Frame(1000, 3000, 2), Frame(2000, 1500, 5)
    assert small.union(large) == Frame(2000, 3000, 5)
    assert large.union(small) == Frame(2000, 3000, 5)
