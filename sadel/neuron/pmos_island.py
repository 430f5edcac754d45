"""The neuron's PMOS island: the input pair, MP1, MP4, MP5 and MP6 in one n-well inside an n+ ring on vdd."""

from .. import route
from ..cell import Box, Cell
from ..devices import mosfet, via_stack
from ..diff_pair import diff_pair
from ..guard_ring import guard_ring
from ..tech import RULES as R, GeneratorError
from .sizing import DESIGN

NAME = "lif_neuron_pmos"
GENERATOR = "sadel.neuron.pmos_island"
BOTTOM = ("vmem", "n1", "aout", "a", "vout")
LEFT = ("vthr", "vpb", "vdd")

# a met2 run that leaves the island is one via landing wide, over the 0.3 um that a port needs
TRACK = R["via"] + 2 * R["met2_enc_via_one"]
PORT_PITCH = 1000
M1 = R["met1_space"]
M2 = R["met2_space"]

# devices side by side keep these spaces (difftap.15a, poly.2, npc.2); their implants are merged
NEIGHBOUR_SPACE = {"diff": 300, "poly": 210, "npc": 270, "li": R["li_space"], "met1": M1, "met2": M2}


def port(cell, net, dx=0, dy=0):
    return next(item.box for item in cell.ports if item.net == net).moved(dx, dy)


def upside_down(cell):
    """The same device mirrored about the x axis, gate bar below and sources on top."""
    flipped = Cell(cell.name, generator=cell.generator, info=dict(cell.info))
    flipped.place(cell, ports=True, flip=True)
    flipped.add_pin("b")
    return flipped


def beside(left, dx, right):
    """The smallest x offset that puts `right` clear of `left`, placed at `dx`, in one row."""
    return max(dx + left.layer_bbox(layer).x1 + space - right.layer_bbox(layer).x0
               for layer, space in NEIGHBOUR_SPACE.items())


def pmos_island(design=DESIGN):
    """The PMOS half of the neuron, wired on met1 and met2 only, to lie under the MIM array.

    The pair lies along the bottom with its gates up. MP1, MP4, MP5 and MP6 stand
    over it in one row, upside down so that their sources face the ring.
    """
    sizes = design.devices

    def fet(name):
        size = sizes[name]
        return upside_down(mosfet(size.model, size.w, size.l, size.fingers))

    size = sizes["mp2"]
    pair = diff_pair(size.model, size.w, size.l, size.fingers, "abba", ring=False, body="vdd")
    mp1, mp4, mp5, mp6 = (fet(name) for name in ("mp1", "mp4", "mp5", "mp6"))
    stack = via_stack("met1", "met2")
    pad1, pad2 = stack.layer_bbox("met1"), stack.layer_bbox("met2")
    source, d1, d2, g1, g2 = (port(pair, net) for net in ("s", "d1", "d2", "g1", "g2"))
    bar = source.height
    top = pair.layer_bbox("met1", "met2").y1

    # over the pair: the tail track, and under MP5 and MP6 the aout line, the a track and the vout track
    tail_track = (top + M2, top + M2 + TRACK)
    line = (top + M1, top + M1 + bar)
    gate = port(mp5, "g")
    a_y = max(tail_track[1] + M2 - pad2.y0, line[1] + M1 + gate.height // 2)
    row_y = top + M1 - port(mp1, "g").y0
    small_y = a_y - route.centre(gate)[1]
    vout_track = (a_y + pad2.y1 + M2, port(mp5, "d", 0, small_y).y0 - M2)
    if vout_track[1] - vout_track[0] < R["met2_width"]:
        raise GeneratorError("MP5's drain leaves no room for the vout track under it")
    mp4_x = beside(mp1, 0, mp4)
    mp5_x = beside(mp4, mp4_x, mp5)
    mp6_x = beside(mp5, mp5_x, mp6)

    # the column right of the pair, left to right: tail, aout on met1, a and vout
    tail_x = route.snap(d1.x1 + M2 + TRACK // 2)
    rise = (tail_x + pad1.x1 + M1, tail_x + pad1.x1 + M1 + bar)
    a_x = tail_x + TRACK + M2
    vout_x = a_x + TRACK + M2
    if mp6_x + mp6.layer_bbox("met1").x1 + M1 > rise[0]:
        raise GeneratorError("the top row is wider than the pair")

    core = Cell(f"{NAME}_core", generator=GENERATOR)
    core.place(mp1, 0, row_y, nets={"d": "tail", "g": "vpb", "s": "vdd", "b": "vdd"})
    core.place(pair, nets={"d1": "n1", "d2": "aout", "g1": "vmem", "g2": "vthr", "s": "tail",
                           "b": "vdd"})
    core.place(mp4, mp4_x, row_y, nets={"d": "p4", "g": "vpb", "s": "vdd", "b": "vdd"})
    core.place(mp5, mp5_x, small_y, nets={"d": "a", "g": "aout", "s": "p4", "b": "vdd"})
    core.place(mp6, mp6_x, small_y, nets={"d": "vout", "g": "a", "s": "vdd", "b": "vdd"})
    for layer in ("psdm", "hvi"):
        core.add(layer, core.layer_bbox(layer))

    # vpb and vdd shared by MP1 and MP4
    for net in ("g", "s"):
        left, right = port(mp1, net, 0, row_y), port(mp4, net, mp4_x, row_y)
        core.rect("met1", left.x1, left.y0, right.x0, left.y1)

    # p4: MP4's drain column straight across to MP5's source bar
    column = mp4_x + mp4.info["via_xs"]["d"][0] - R["met1_enc_via"]
    strap = port(mp5, "s", mp5_x, small_y)
    core.rect("met1", column, strap.y0, strap.x0, strap.y1)

    # tail: MP1's drain down to its track, along it and down the column to the pair's source bar
    drain = port(mp1, "d", 0, row_y)
    core.rect("met2", drain.x0, tail_track[0], drain.x1, drain.y1)
    core.rect("met2", drain.x0, tail_track[0], tail_x + TRACK // 2, tail_track[1])
    core.rect("met1", source.x1, source.y0, tail_x + pad1.x1, source.y1)
    pad = route.via(core, "met1", "met2", tail_x, route.centre(source)[1])["met2"]
    core.rect("met2", tail_x - TRACK // 2, pad.y0, tail_x + TRACK // 2, tail_track[1])

    # aout: under the pair's source bar, up the column on met1 and along the line to MP5's gate
    bottom = core.rect("met1", d2.x0, source.y0 - M1 - bar, rise[1], source.y0 - M1)
    route.via(core, "met1", "met2", route.centre(d2)[0], route.centre(bottom)[1])
    core.rect("met1", rise[0], bottom.y0, rise[1], line[1])
    gate = port(mp5, "g", mp5_x, small_y)
    core.rect("met1", gate.x0, line[0], rise[1], line[1])
    core.rect("met1", gate.x0, line[1], gate.x1, gate.y0)

    # a: MP5's drain down to the track under MP6's gate, which it takes through a via
    drain = port(mp5, "d", mp5_x, small_y)
    core.rect("met2", drain.x0, a_y + pad2.y0, drain.x1, drain.y1)
    core.rect("met2", drain.x0, a_y + pad2.y0, a_x + TRACK // 2, a_y + pad2.y1)
    route.via(core, "met1", "met2", port(mp6, "g", mp6_x, small_y).x0 + pad1.x1, a_y)
    # the port steps left under the column, a port pitch short of vout
    a_port = route.snap(vout_x - PORT_PITCH)
    jog = core.rect("met2", a_port - TRACK // 2, bottom.y0, a_x + TRACK // 2, bottom.y1)
    core.rect("met2", a_x - TRACK // 2, jog.y0, a_x + TRACK // 2, a_y + pad2.y1)

    # vout: MP6's drain down to its own track and across to the column
    drain = port(mp6, "d", mp6_x, small_y)
    core.rect("met2", drain.x0, vout_track[0], drain.x1, drain.y1)
    core.rect("met2", drain.x0, vout_track[0], vout_x + TRACK // 2, vout_track[1])

    # vmem: the side 1 gate track out past the pair's left end
    vmem_x = d1.x0 - M2 - TRACK
    core.rect("met2", vmem_x, g1.y0, g1.x0, g1.y1)

    ring = guard_ring(core, kind="n", net="vdd", name=f"{NAME}_ring")
    _, _, outer = ring.info["ring"]
    strap = port(ring, "vdd")
    top_strap = Box(strap.x0, outer.y1 - (strap.y1 - outer.y0), strap.x1,
                    outer.y1 + outer.y0 - strap.y0)
    cell = Cell(NAME, generator=GENERATOR)
    cell.place(ring)
    edge = cell.bbox()

    # vdd: the sources up to the ring
    left, right = port(mp1, "s", 0, row_y), port(mp4, "s", mp4_x, row_y)
    cell.rect("met1", left.x0, left.y1, right.x1, top_strap.y1)
    right = port(mp6, "s", mp6_x, small_y)
    cell.rect("met1", right.x0, right.y1, right.x1, top_strap.y1)

    # bottom ports, each run down across the ring to the island's edge
    column = pair.info["via_xs"]["d1"][1] + R["via"] // 2
    ends = {
        "vmem": Box(vmem_x, edge.y0, vmem_x + TRACK, g1.y1),
        "n1": Box(column - TRACK // 2, edge.y0, column + TRACK // 2, d1.y1),
        "aout": d2,
        "a": Box(a_port - TRACK // 2, edge.y0, a_port + TRACK // 2, jog.y1),
        "vout": Box(vout_x - TRACK // 2, edge.y0, vout_x + TRACK // 2, vout_track[1]),
    }
    ports = []
    for net in BOTTOM:
        end = ends[net]
        cell.rect("met2", end.x0, edge.y0, end.x1, end.y1)
        ports.append((net, Box(end.x0, edge.y0, end.x1, strap.y1)))

    # left ports: vthr along the side 2 gate track, vpb from MP1's gate bar, vdd from the ring
    vthr = cell.rect("met2", edge.x0, g2.y0, g2.x0, g2.y1)
    gate = port(mp1, "g", 0, row_y)
    pad = route.via(cell, "met1", "met2", gate.x0 + pad1.x1, route.centre(gate)[1])["met2"]
    vpb_y = route.centre(vthr)[1] + PORT_PITCH
    vpb = cell.rect("met2", edge.x0, vpb_y - TRACK // 2, pad.x1, vpb_y + TRACK // 2)
    cell.rect("met2", pad.x0, pad.y0, pad.x1, vpb.y1)
    pad = route.via(cell, "met1", "met2", strap.x0 + strap.height // 2, vpb_y + PORT_PITCH,
                    rows=2)["met2"]
    vdd = cell.rect("met2", edge.x0, pad.y0, pad.x1, pad.y1)
    reach = strap.x0 + strap.height
    for net, box in (("vthr", vthr), ("vpb", vpb), ("vdd", vdd)):
        ports.append((net, Box(edge.x0, box.y0, reach, box.y1)))

    for net, box in ports:
        cell.add_port(net, "met2", box)
    cell.info.update(ring=ring.info["ring"], ports_order=list(BOTTOM))
    return cell
