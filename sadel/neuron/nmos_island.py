"""The neuron's NMOS island: the mirror and the five NMOS transistors in one p+ ring on vss."""

from .. import route, row
from ..cell import Box, Cell
from ..devices import mosfet
from ..guard_ring import METAL_WIDTH, TAP_WIDTH, guard_ring, ring_boxes
from ..mirror import mirror
from ..tech import RULES as R
from .sizing import DESIGN

NAME = "lif_neuron_nmos"
TOP_PORTS = ("vmem", "n1", "aout", "a", "vout")

SPACE = R["met1_space"]
WIRE = R["via"] + 2 * R["met1_enc_via"]
PORT = R["via"] + 2 * R["met2_enc_via_one"]
PITCH = 1000
GAP = 500


class Placed:
    """A transistor cell placed upside down, gate bar at the bottom and source bar at the top."""

    def __init__(self, cell, device, dx, dy, nets):
        cell.place(device, dx, dy, nets=nets, flip=True)
        self.move = lambda box: box.flipped().moved(dx, dy)
        ports = {port.net: self.move(port.box) for port in device.ports}
        self.drain, self.gate, self.source = ports["d"], ports["g"], ports["s"]
        self.diff = self.move(device.layer_bbox("diff"))
        left, right = sorted((box for layer, box in device.boxes
                              if layer == "met1" and box.width == row.COLUMN_METAL),
                             key=lambda box: box.x0)
        self.source_column, self.drain_column = self.move(left), self.move(right)


def flipped_offset(device, gate_y0):
    """The dy that puts a flipped device's gate bar bottom at gate_y0."""
    gate = next(port.box for port in device.ports if port.net == "g")
    return gate_y0 + gate.y1


def strap(cell, left, right):
    """Join the left device's drain column to the right one's source column on metal 1."""
    y0 = max(left.diff.y0, right.diff.y0)
    y1 = min(left.diff.y1, right.diff.y1)
    y = route.snap((y0 + y1) // 2)
    rect(cell, "met1", Box(left.drain_column.x0, y - WIRE // 2, right.source_column.x1,
                           y + WIRE // 2))


def rect(cell, layer, box):
    route.clear(cell, layer, box)
    return cell.add(layer, box)


def nmos_island(design=DESIGN):
    """The mirror (MN1, MN2) and MN3 to MN7 inside one p+ guard ring on vss.

    The mirror lies upside down along the bottom with its source bar on top, and the
    five transistors stand upside down in a row above it, gates down and sources
    up. Between them a channel carries vrfr and vout on metal 1 and a on metal 2.
    """
    sizes = design.devices
    core = Cell(NAME, generator="sadel.neuron.nmos_island")

    def fet(name):
        size = sizes[name]
        return mosfet(size.model, size.w, size.l, size.fingers)

    # mirror, upside down at the origin
    size = sizes["mn1"]
    mirror_cell = mirror(size.model, size.w, size.l, 1, size.fingers, ring=False)
    core.place(mirror_cell, nets={"in": "n1", "out": "aout", "s": "vss", "b": "vss"}, flip=True)
    mirror_ports = {(port.net, port.layer): port.box.flipped() for port in mirror_cell.ports}
    source_bar = mirror_ports[("s", "met1")]
    in_track = mirror_ports[("in", "met2")]
    out_track = mirror_ports[("out", "met2")]
    dummy_gate = max((box for label, box in mirror_cell.info["gates"] if label == row.DUMMY),
                     key=lambda box: box.x0).flipped()

    # channel tracks above the mirror, then the gate bars
    vrfr_y = source_bar.y1 + SPACE + WIRE // 2
    vout_y = vrfr_y + WIRE + SPACE
    gate_y0 = vout_y + WIRE // 2 + SPACE

    # risers and the transistor row
    aout_x = route.centre(out_track)[0]
    n1_x = aout_x - PITCH
    cells = {name: fet(name) for name in ("mn3", "mn4", "mn5", "mn6", "mn7")}
    nets = {
        "mn3": {"d": "a", "g": "aout", "s": "vss", "b": "vss"},
        "mn5": {"d": "vout", "g": "a", "s": "n5", "b": "vss"},
        "mn4": {"d": "n5", "g": "vrfr", "s": "vss", "b": "vss"},
        "mn6": {"d": "vmem", "g": "vout", "s": "n6", "b": "vss"},
        "mn7": {"d": "n6", "g": "vpw", "s": "vss", "b": "vss"},
    }

    def drain_centre(name):
        return route.centre(next(port.box for port in cells[name].ports if port.net == "d"))[0]

    def width(name):
        return cells[name].layer_bbox("diff").width

    x = {"mn3": out_track.x1}
    x["mn4"] = x["mn3"] + width("mn3") + GAP
    x["mn5"] = x["mn4"] + width("mn4") + GAP
    x["mn6"] = n1_x - PITCH - drain_centre("mn6")
    x["mn7"] = x["mn6"] - GAP - width("mn7")
    fets = {name: Placed(core, cells[name], x[name], flipped_offset(cells[name], gate_y0),
                         nets[name])
            for name in ("mn7", "mn6", "mn3", "mn4", "mn5")}
    mn3, mn4, mn5, mn6, mn7 = (fets[name] for name in ("mn3", "mn4", "mn5", "mn6", "mn7"))
    row_top = max(fet.source.y1 for fet in fets.values())

    # one implant shape over both rows, since neighbours stand closer than nsdm spacing
    core.add("nsdm", core.layer_bbox("nsdm"))

    # n5 and n6
    strap(core, mn4, mn5)
    strap(core, mn7, mn6)

    # aout from the mirror's output track up past MN3, with a tap onto MN3's gate bar
    gate_y = route.centre(mn3.gate)[1]
    aout = rect(core, "met2", Box(out_track.x0, out_track.y0, out_track.x1, row_top))
    route.via(core, "met1", "met2", aout_x, gate_y, joined=[aout])
    rect(core, "met1", Box(aout_x, mn3.gate.y0, mn3.gate.x0 + WIRE, mn3.gate.y1))

    # n1 from the mirror's input track
    rect(core, "met2", Box(n1_x - PORT // 2, in_track.y0, n1_x + PORT // 2, row_top))

    # a: MN3's drain down to the gate bar level and over to MN5's gate
    a_x = route.centre(mn3.drain)[0]
    a_gate_x = mn5.gate.x0 + PORT // 2
    rect(core, "met2", Box(mn3.drain.x0, mn3.drain.y0, mn3.drain.x1, row_top))
    rect(core, "met2", Box(mn3.drain.x0, gate_y - WIRE // 2, mn3.drain.x1, mn3.drain.y0))
    a_over = rect(core, "met2", Box(a_x, gate_y - WIRE // 2, a_gate_x, gate_y + WIRE // 2))
    route.via(core, "met1", "met2", a_gate_x, gate_y, joined=[a_over])

    # vout: MN5's drain up to the top, down to the channel, left on metal 1 to MN6's gate
    # and right to cross the mirror's right dummy on metal 1
    vout_x = route.centre(mn5.drain)[0]
    cross_x = route.snap(dummy_gate.x0 + GAP)
    turn_x = route.centre(mn3.diff)[0]
    rect(core, "met2", Box(mn5.drain.x0, mn5.drain.y0, mn5.drain.x1, row_top))
    rect(core, "met2", Box(mn5.drain.x0, vout_y - WIRE // 2, mn5.drain.x1, mn5.drain.y0))
    vout = rect(core, "met2", Box(turn_x, vout_y - WIRE // 2, cross_x + PORT // 2,
                                  vout_y + WIRE // 2))
    route.via(core, "met1", "met2", turn_x, vout_y, joined=[vout])
    stub_x = mn6.gate.x1 - WIRE // 2
    rect(core, "met1", Box(stub_x - WIRE // 2, vout_y - WIRE // 2, turn_x, vout_y + WIRE // 2))
    rect(core, "met1", Box(stub_x - WIRE // 2, vout_y + WIRE // 2, stub_x + WIRE // 2,
                           mn6.gate.y0))
    # the upper via sits between the input track and the source bar, the lower one under the row
    upper_y = route.snap((in_track.y1 + source_bar.y0) // 2)
    lower_y = route.snap(in_track.y0 - SPACE - WIRE // 2 - 5)
    drop = rect(core, "met2", Box(cross_x - PORT // 2, upper_y, cross_x + PORT // 2, vout.y1))
    route.via(core, "met1", "met2", cross_x, upper_y, joined=[drop])
    riser = rect(core, "met1", Box(cross_x - WIRE // 2, lower_y, cross_x + WIRE // 2, upper_y))
    route.via(core, "met1", "met2", cross_x, lower_y, joined=[riser])

    # vmem straight up from MN6's drain
    vmem = rect(core, "met2", Box(mn6.drain.x0, mn6.drain.y0, mn6.drain.x1, row_top))

    # vrfr from MN4's gate down to the lowest track and left
    left_x = in_track.x0 + PORT // 2 + 5
    stub = Box(mn4.gate.x0, vrfr_y - WIRE // 2, mn4.gate.x0 + WIRE, mn4.gate.y0)
    rect(core, "met1", stub)
    track = rect(core, "met1", Box(left_x, vrfr_y - WIRE // 2, stub.x1, vrfr_y + WIRE // 2))
    route.via(core, "met1", "met2", left_x, vrfr_y, joined=[track])

    # vpw from MN7's gate, taken up a pitch above vrfr
    vpw_y = vrfr_y + PITCH
    rect(core, "met1", Box(left_x - WIRE // 2, mn7.gate.y0, mn7.gate.x0, mn7.gate.y1))
    riser = rect(core, "met1", Box(left_x - WIRE // 2, mn7.gate.y0, left_x + WIRE // 2, vpw_y))
    route.via(core, "met1", "met2", left_x, vpw_y, joined=[riser])

    # ring
    ringed = guard_ring(core, kind="p", net="vss", name=NAME)
    outer = ringed.info["ring"][2]
    _, top, left, right = ring_boxes(outer.grown(-(TAP_WIDTH - METAL_WIDTH) // 2),
                                     METAL_WIDTH)
    island = Cell(NAME, generator="sadel.neuron.nmos_island")
    island.place(ringed)
    edge = island.bbox()

    # sources to the ring
    for fet in (mn3, mn4, mn7):
        rect(island, "met1", Box(fet.source.x0, fet.source.y1, fet.source.x1, top.y0 + 5))
    rect(island, "met1", Box(left.x1 - 5, source_bar.y0, source_bar.x0 + 5, source_bar.y1))
    rect(island, "met1", Box(source_bar.x1 - 5, source_bar.y0, right.x0 + 5, source_bar.y1))

    # ports
    for net, x_centre in zip(TOP_PORTS, (route.centre(vmem)[0], n1_x, aout_x, a_x, vout_x)):
        box = rect(island, "met2", Box(x_centre - PORT // 2, row_top - PORT, x_centre + PORT // 2,
                                       edge.y1))
        island.add_port(net, "met2", box)
    box = rect(island, "met2", Box(cross_x - PORT // 2, edge.y0, cross_x + PORT // 2, lower_y))
    island.add_port("vout", "met2", box)

    vss_y = route.centre(in_track)[1]
    route.via(island, "met1", "met2", route.centre(left)[0], vss_y, joined=[left])
    for net, y in (("vpw", vpw_y), ("vrfr", vrfr_y), ("vss", vss_y)):
        reach = left_x if net != "vss" else route.centre(left)[0] + PORT // 2
        box = rect(island, "met2", Box(edge.x0, y - PORT // 2, reach, y + PORT // 2))
        island.add_port(net, "met2", box)

    island.info.update(ports_order=list(TOP_PORTS), ring=ringed.info["ring"])
    return island
