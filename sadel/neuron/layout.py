"""The neuron's layout: a PMOS and an NMOS island under the capacitor array."""

from .. import route
from ..cell import Box, Cell, Port
from ..mim_array import mim_array
from ..tech import GeneratorError
from .nmos_island import nmos_island
from .pmos_island import pmos_island
from .schematic import NAME, PINS
from .sizing import DESIGN

GENERATOR = "sadel.neuron.layout (python -m sadel layout)"
CHANNEL = ("vmem", "n1", "aout", "a", "vout")
# channel tracks, and the gap between a track and an island's edge
TRACK = 800
CHANNEL_MARGIN = 800
# from the array's edge to the via stacks that take its ports down to metal 2
OUTSIDE = 2500
PIN = 300


def moved_ports(cell, dx, dy):
    return [Port(port.net, port.layer, port.box.moved(dx, dy)) for port in cell.ports]


def find(ports, net, layer, edge=None, bbox=None):
    """The one port of `net` on `layer`, touching `edge` of `bbox` where given."""
    found = []
    for port in ports:
        if port.net != net or port.layer != layer:
            continue
        box = port.box
        if edge is None or {"top": box.y1 == bbox.y1, "bottom": box.y0 == bbox.y0,
                            "left": box.x0 == bbox.x0, "right": box.x1 == bbox.x1}[edge]:
            found.append(port)
    if len(found) != 1:
        where = f" on the {edge} edge" if edge else ""
        raise GeneratorError(f"expected one {layer} port {net}{where}, found {len(found)}")
    return found[0]


def stack_down(cell, port, side, reach):
    """Carry a met4 port of the array out from its `side` edge to `reach` (an x on the
    left, a y below) and take it down to met2 there."""
    x, y = route.centre(port.box)
    if side == "left":
        start, end = (port.box.x0, y), (reach, y)
    else:
        start, end = (x, port.box.y0), (x, reach)
    route.wire(cell, "met4", start, end)
    route.via(cell, "met2", "met4", *end)
    return end


def layout(design=DESIGN):
    array = mim_array(design.capacitor_groups(), w=design.unit_side, l=design.unit_side,
                      dummy_net="vss")
    nmos = nmos_island(design)
    pmos = pmos_island(design)
    cell = Cell(NAME, generator=GENERATOR)
    for net in PINS:
        cell.add_pin(net)

    # the array at the origin, its vmem port fixing the channel's height
    cell.place(array)
    edge = array.bbox()
    array_ports = array.ports
    vmem_y = route.centre(find(array_ports, "vmem", "met4").box)[1]
    channel_low = route.snap(vmem_y - len(CHANNEL) * TRACK // 2)
    channel_high = channel_low + (len(CHANNEL) + 1) * TRACK

    # nmos island below the channel, pmos island above with the vmem ports aligned
    nmos_box, pmos_box = nmos.bbox(), pmos.bbox()
    nmos_dx = edge.x0 + OUTSIDE - nmos_box.x0
    nmos_dy = channel_low - CHANNEL_MARGIN - nmos_box.y1
    lower = moved_ports(nmos, nmos_dx, nmos_dy)
    lower_box = nmos_box.moved(nmos_dx, nmos_dy)
    vmem_x = route.centre(find(lower, "vmem", "met2", "top", lower_box).box)[0]
    pmos_vmem = find(pmos.ports, "vmem", "met2", "bottom", pmos_box)
    pmos_dx = vmem_x - route.centre(pmos_vmem.box)[0]
    pmos_dy = channel_high + CHANNEL_MARGIN - pmos_box.y0
    upper = moved_ports(pmos, pmos_dx, pmos_dy)
    upper_box = pmos_box.moved(pmos_dx, pmos_dy)
    cell.place(nmos, nmos_dx, nmos_dy)
    cell.place(pmos, pmos_dx, pmos_dy)

    # routes kept off the array's plates on metal 3 and 4 and out of the islands on metal 2
    cell.obstruct("met3", edge)
    cell.obstruct("met4", edge)
    cell.obstruct("met2", lower_box)
    cell.obstruct("met2", upper_box)

    channel(cell, lower, lower_box, upper, upper_box, channel_low)

    # the array's ports taken down to metal 2 outside its plates
    outside_x, outside_y = edge.x0 - OUTSIDE, edge.y0 - OUTSIDE
    vmem_end = stack_down(cell, find(array_ports, "vmem", "met4"), "left", outside_x)
    route.wire(cell, "met2", vmem_end, (vmem_x, vmem_end[1]), width=PIN)

    vss_end = stack_down(cell, find(array_ports, "vss", "met4"), "left", outside_x)
    tie = find(lower, "vss", "met2", "left", lower_box)
    route.l_route(cell, vss_end, (tie.box.x0 + PIN // 2, route.centre(tie.box)[1]), ("met2", "met2"),
                  horizontal_first=False, width=PIN)

    vout_end = stack_down(cell, find(array_ports, "vout", "met4"), "down", outside_y)
    below = find(lower, "vout", "met2", "bottom", lower_box)
    route.l_route(cell, vout_end, (route.centre(below.box)[0], below.box.y0), ("met2", "met2"),
                  width=PIN)

    # pins on metal 2 at the block's edges
    block = cell.bbox()
    pin(cell, "vmem", block, vmem_end, "left")
    pin(cell, "vss", block, vss_end, "left")
    pin(cell, "vout", block, vout_end, "bottom")
    for ports, box, nets in ((lower, lower_box, ("vpw", "vrfr")), (upper, upper_box, ("vpb", "vthr", "vdd"))):
        for net in nets:
            start = find(ports, net, "met2", "left", box)
            pin(cell, net, block, (start.box.x0 + PIN // 2, route.centre(start.box)[1]), "left")
    return cell


def channel(cell, lower, lower_box, upper, upper_box, channel_low):
    """Join the islands' facing ports on metal 2, one track each.

    Nets that step right take tracks from the top down, nets that step left from the
    bottom up, so no two routes cross on the one layer.
    """
    starts = [find(lower, net, "met2", "top", lower_box) for net in CHANNEL]
    ends = [find(upper, net, "met2", "bottom", upper_box) for net in CHANNEL]
    steps = [(route.centre(start.box)[0], route.centre(end.box)[0]) for start, end in zip(starts, ends)]
    rightward = [index for index, (low, high) in enumerate(steps) if high > low]
    leftward = [index for index, (low, high) in enumerate(steps) if high < low]
    tracks = {}
    for slot, index in enumerate(leftward + list(reversed(rightward))):
        tracks[index] = channel_low + (slot + 1) * TRACK
    for index, (start, end) in enumerate(zip(starts, ends)):
        low_x, high_x = steps[index]
        bottom, top = start.box.y1, end.box.y0
        if low_x == high_x:
            route.wire(cell, "met2", (low_x, bottom - PIN // 2), (low_x, top + PIN // 2), width=PIN)
            continue
        track = tracks[index]
        route.wire(cell, "met2", (low_x, bottom - PIN // 2), (low_x, track), width=PIN)
        route.wire(cell, "met2", (low_x, track), (high_x, track), width=PIN)
        route.wire(cell, "met2", (high_x, track), (high_x, top + PIN // 2), width=PIN)


def pin(cell, net, block, point, side):
    """A metal 2 wire from `point` out to the block's `side`, labelled `net` at its end."""
    x, y = point
    if side == "left":
        route.wire(cell, "met2", (block.x0 + PIN // 2, y), point, width=PIN)
        box = Box(block.x0, y - PIN // 2, block.x0 + PIN, y + PIN // 2)
    else:
        route.wire(cell, "met2", (x, block.y0 + PIN // 2), point, width=PIN)
        box = Box(x - PIN // 2, block.y0, x + PIN // 2, block.y0 + PIN)
    cell.add_port(net, "met2", box)
