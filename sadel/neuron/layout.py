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
# from the outline of the array and islands to the via stacks that take the array's ports down
OUTSIDE = 2500
# each port away from the edge where it comes down rides a metal 3 ring of its own, this much further out
LANE = 1500
PIN = 300
SIDES = ("left", "bottom", "right", "top")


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


def side_of(box, bbox):
    """The edge of `bbox` that `box` touches, or None."""
    touches = {"left": box.x0 == bbox.x0, "bottom": box.y0 == bbox.y0,
               "right": box.x1 == bbox.x1, "top": box.y1 == bbox.y1}
    return next((side for side in SIDES if touches[side]), None)


def on_lane(lane, side, along):
    """The point of `side` of the box `lane` at `along`, a y on the left or right, else an x."""
    return {"left": (lane.x0, along), "right": (lane.x1, along),
            "bottom": (along, lane.y0), "top": (along, lane.y1)}[side]


def around(lane, start, end):
    """The corners of `lane` passed on the shorter way round its edge from `start` to `end`."""
    corners = [(lane.x0, lane.y0), (lane.x1, lane.y0), (lane.x1, lane.y1), (lane.x0, lane.y1)]
    perimeter = 2 * (lane.width + lane.height)

    def position(point):
        x, y = point
        if y == lane.y0:
            return x - lane.x0
        if x == lane.x1:
            return lane.width + y - lane.y0
        if y == lane.y1:
            return lane.width + lane.height + lane.x1 - x
        return 2 * lane.width + lane.height + lane.y1 - y

    forward = (position(end) - position(start)) % perimeter
    if forward <= perimeter - forward:
        ahead = [((position(corner) - position(start)) % perimeter, corner) for corner in corners]
        return [corner for distance, corner in sorted(ahead) if distance < forward]
    behind = [((position(start) - position(corner)) % perimeter, corner) for corner in corners]
    return [corner for distance, corner in sorted(behind) if distance < perimeter - forward]


def carry(wiring, port, side, lane, landing):
    """Carry a met4 port of the array out from its `side` edge to the edge of the box `lane`,
    round that edge on metal 3 to `landing` where the two differ, and down to metal 2."""
    net = port.net
    x, y = route.centre(port.box)
    start, out = {"left": ((port.box.x0, y), (lane.x0, y)),
                  "right": ((port.box.x1, y), (lane.x1, y)),
                  "bottom": ((x, port.box.y0), (x, lane.y0)),
                  "top": ((x, port.box.y1), (x, lane.y1))}[side]
    wiring.claim(net, "met4", port.box)
    wiring.wire(net, "met4", start, out)
    if out == landing:
        wiring.via(net, "met2", "met4", out)
        return out
    wiring.via(net, "met3", "met4", out)
    path = [out, *around(lane, out, landing), landing]
    for first, second in zip(path, path[1:]):
        wiring.wire(net, "met3", first, second)
    wiring.via(net, "met2", "met3", landing)
    return landing


def layout(design=DESIGN):
    array = mim_array(design.capacitor_groups(), w=design.unit_side, l=design.unit_side,
                      dummy_net="vss")
    nmos = nmos_island(design)
    pmos = pmos_island(design)
    cell = Cell(NAME, generator=GENERATOR)
    for net in PINS:
        cell.add_pin(net)

    # the array at the origin; a vmem port on its left edge fixes the channel's height
    cell.place(array)
    edge = array.bbox()
    ports = {net: find(array.ports, net, "met4") for net in ("vmem", "vss", "vout")}
    sides = {net: side_of(port.box, edge) for net, port in ports.items()}
    if sides["vmem"] == "left":
        vmem_y = route.centre(ports["vmem"].box)[1]
    else:
        vmem_y = route.centre(edge)[1]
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

    wiring = route.Wiring(cell, NAME)
    channel(wiring, lower, lower_box, upper, upper_box, channel_low)

    # where each port comes down to metal 2: vmem at the channel and vss on the left,
    # vout at the bottom; a port on that edge comes straight out, any other rides a ring,
    # and the dummies' vss tie, on no edge, leaves by the left
    tie = find(lower, "vss", "met2", "left", lower_box)
    tie_y = route.centre(tie.box)[1]
    below = find(lower, "vout", "met2", "bottom", lower_box)
    below_x = route.centre(below.box)[0]
    targets = {"vmem": ("left", vmem_y), "vss": ("left", tie_y), "vout": ("bottom", below_x)}
    outline = cell.bbox()
    lanes, landings, rings = {}, {}, 0
    for net, (side, along) in targets.items():
        sides[net] = sides[net] or side
        if sides[net] == side:
            lanes[net] = outline.grown(OUTSIDE)
            along = route.centre(ports[net].box)[1 if side == "left" else 0]
        else:
            rings += 1
            lanes[net] = outline.grown(OUTSIDE + rings * LANE)
        landings[net] = on_lane(lanes[net], side, along)

    def down(net):
        return carry(wiring, ports[net], sides[net], lanes[net], landings[net])

    # each on to its island on metal 2
    vmem_end = down("vmem")
    wiring.wire("vmem", "met2", vmem_end, (vmem_x, vmem_end[1]), width=PIN)

    vss_end = down("vss")
    wiring.claim("vss", "met2", tie.box)
    corner = (vss_end[0], tie_y)
    if vss_end != corner:
        wiring.wire("vss", "met2", vss_end, corner, width=PIN)
    wiring.wire("vss", "met2", corner, (tie.box.x0 + PIN // 2, tie_y), width=PIN)

    vout_end = down("vout")
    wiring.claim("vout", "met2", below.box)
    corner = (below_x, vout_end[1])
    if vout_end != corner:
        wiring.wire("vout", "met2", vout_end, corner, width=PIN)
    wiring.wire("vout", "met2", corner, (below_x, below.box.y0), width=PIN)

    # pins on metal 2 at the block's edges
    block = cell.bbox()
    pin(wiring, "vmem", block, vmem_end, "left")
    pin(wiring, "vss", block, vss_end, "left")
    pin(wiring, "vout", block, vout_end, "bottom")
    for island, box, nets in ((lower, lower_box, ("vpw", "vrfr")), (upper, upper_box, ("vpb", "vthr", "vdd"))):
        for net in nets:
            start = find(island, net, "met2", "left", box)
            wiring.claim(net, "met2", start.box)
            pin(wiring, net, block, (start.box.x0 + PIN // 2, route.centre(start.box)[1]), "left")
    return cell


def channel(wiring, lower, lower_box, upper, upper_box, channel_low):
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
        net = CHANNEL[index]
        wiring.claim(net, "met2", start.box)
        wiring.claim(net, "met2", end.box)
        low_x, high_x = steps[index]
        bottom, top = start.box.y1, end.box.y0
        if low_x == high_x:
            wiring.wire(net, "met2", (low_x, bottom - PIN // 2), (low_x, top + PIN // 2), width=PIN)
            continue
        track = tracks[index]
        wiring.wire(net, "met2", (low_x, bottom - PIN // 2), (low_x, track), width=PIN)
        wiring.wire(net, "met2", (low_x, track), (high_x, track), width=PIN)
        wiring.wire(net, "met2", (high_x, track), (high_x, top + PIN // 2), width=PIN)


def pin(wiring, net, block, point, side):
    """A metal 2 wire from `point` out to the block's `side`, labelled `net` at its end."""
    x, y = point
    if side == "left":
        wiring.wire(net, "met2", (block.x0 + PIN // 2, y), point, width=PIN)
        box = Box(block.x0, y - PIN // 2, block.x0 + PIN, y + PIN // 2)
    else:
        wiring.wire(net, "met2", (x, block.y0 + PIN // 2), point, width=PIN)
        box = Box(x - PIN // 2, block.y0, x + PIN // 2, block.y0 + PIN)
    wiring.cell.add_port(net, "met2", box)
