"""The DPI synapse's layout: three bands of guard-ringed transistors under the two MIM capacitors.

From the bottom up the bands hold the NMOS of the DPI and of the strobe (the pair
in a ring of its own), every PMOS in one n-well, and the NMOS of the extender's
inverters. Each band turns its gates towards a channel of metal 1 tracks crossed
by metal 2, so that metal 3 and 4 carry only the capacitors, their via stacks and
Cx's tab down to the pair's ring.
"""

from .. import route
from ..cell import Box, Cell
from ..devices import via_stack
from ..guard_ring import CLEARANCE, METAL_WIDTH, TAP_WIDTH, guard_ring, ring_boxes
from ..tech import RULES as R, GeneratorError
from .schematic import NAME, PINS, parts
from .sizing import DESIGN

GENERATOR = "sadel.dpi.layout (python -m sadel layout)"

# diffusion to diffusion of two devices in a row
GAP = 700
# channel tracks on metal 1, and the metal 2 wires that cross them
TRACK = 300
PITCH = 600
MARGIN = 300
# least distance between the centres of two metal 2 wires of different nets that run side by side
SPACE = 500
# a track runs this far past the centre of its last via
REACH = R["via"] // 2 + R["met1_enc_via_one"]
STRAP = R["via"] + 2 * R["met1_enc_via"]
# the vdd band between the PMOS rows stops this short of its ring
BAND_SPACE = 200
# p+ tap to n+ tap across a channel, with the n-well 0.33 um past its tap
WELL_GAP = 1330
# a stack's metal 3 keeps this far from a plate it is not part of, 20 nm over capm.11 so
# that neither deck sees it on the rule's edge
PLATE_CLEARANCE = R["capm_to_other_met3"] + 20
# from the p+ rings to the edge of their high-voltage marker
HVI_MARGIN = R["hvi_enc_diff"]
NWELL_MARGIN = R["nwell_enc_mv_ntap"]


class Fet:
    """A library transistor placed at (dx, dy), mirrored about the x axis first when `flip`."""

    def __init__(self, name, cell, nets, dx, dy, flip=False):
        self.name, self.cell, self.nets = name, cell, nets
        self.dx, self.dy, self.flip = dx, dy, flip

    def move(self, box):
        return (box.flipped() if self.flip else box).moved(self.dx, self.dy)

    def shifted(self, dy):
        return Fet(self.name, self.cell, self.nets, self.dx, self.dy + dy, self.flip)

    def port(self, pin):
        return self.move(next(port.box for port in self.cell.ports if port.net == pin))

    @property
    def drain(self):
        return self.port("d")

    @property
    def gate(self):
        return self.port("g")

    @property
    def source(self):
        return self.port("s")

    @property
    def diff(self):
        return self.move(self.cell.layer_bbox("diff"))

    @property
    def drain_x(self):
        return route.centre(self.drain)[0]

    def columns(self):
        """The metal 1 columns over the diffusion, left to right."""
        return sorted((self.move(box) for layer, box in self.cell.boxes
                       if layer == "met1" and box.width == STRAP), key=lambda box: box.x0)


def upright(name, cell, nets, x, bar_y0):
    """A transistor with its gate up and the bottom of its source bar at bar_y0."""
    bar = next(port.box for port in cell.ports if port.net == "s")
    return Fet(name, cell, nets, x, bar_y0 - bar.y0)


def upside_down(name, cell, nets, x, bar_y1):
    """A transistor with its gate down and the top of its source bar at bar_y1."""
    bar = next(port.box for port in cell.ports if port.net == "s")
    return Fet(name, cell, nets, x, bar_y1 + bar.y0, flip=True)


def ring_metal(outer):
    """Bottom, top, left and right metal 1 of the ring whose tap's outside edge is `outer`."""
    return ring_boxes(outer.grown(-(TAP_WIDTH - METAL_WIDTH) // 2), METAL_WIDTH)


def ringed(label, kind, fets, straps=()):
    """The devices and their metal 1 straps in one guard ring, with one implant shape over them all."""
    core = Cell(f"{NAME}_{label}", generator=GENERATOR)
    for fet in fets:
        core.place(fet.cell, fet.dx, fet.dy, nets=fet.nets, flip=fet.flip)
    implant = "nsdm" if kind == "p" else "psdm"
    core.add(implant, core.layer_bbox(implant))
    for box in straps:
        core.add("met1", box)
    cell = guard_ring(core, kind=kind, net="vss" if kind == "p" else "vdd", name=f"{NAME}_{label}")
    return cell, cell.info["ring"][2]


def strap(left, right):
    """Metal 1 from the left device's drain column to the right one's source column, where both diffusions are."""
    y0 = max(left.diff.y0, right.diff.y0)
    y1 = min(left.diff.y1, right.diff.y1)
    y = route.snap((y0 + y1) // 2)
    return Box(left.columns()[-1].x0, y - STRAP // 2, right.columns()[0].x1, y + STRAP // 2)


class Wiring(route.Wiring):
    """The shared route owner, with metal 2 risers of the channel width."""

    def riser(self, net, x, start_y, end_y):
        """A metal 2 wire up or down at x."""
        return self.wire(net, "met2", (x, start_y), (x, end_y), TRACK)


class Channel:
    """Metal 1 tracks between two bands; each net's track spans the verticals it meets and any edge it reaches."""

    def __init__(self, block):
        self.block = block
        self.runs = {}
        self.vias = {}
        self.edges = {}

    def add(self, net, x, edge=None, via=True):
        """A vertical of `net` at x that the track must reach, and take through a via unless told not to."""
        self.runs.setdefault(net, []).append(x)
        self.vias.setdefault(net, [])
        if via:
            self.vias[net].append(x)
        if edge:
            self.edges[net] = edge

    def extent(self, net):
        xs = self.runs[net]
        x0, x1 = min(xs) - REACH, max(xs) + REACH
        edge = self.edges.get(net)
        return (self.block.x0 if edge == "left" else x0, self.block.x1 if edge == "right" else x1)

    def pack(self, bottom):
        """Give every net a track, on as few tracks as keep two runs of one track apart; returns the top."""
        rows = []
        self.ys = {}
        for net in sorted(self.runs, key=lambda name: (self.extent(name), name)):
            x0, x1 = self.extent(net)
            for index, row in enumerate(rows):
                if all(x0 >= end + SPACE or x1 + SPACE <= start for start, end in row):
                    row.append((x0, x1))
                    break
            else:
                rows.append([(x0, x1)])
                index = len(rows) - 1
            self.ys[net] = bottom + MARGIN + TRACK // 2 + index * PITCH
        return bottom + 2 * MARGIN + TRACK + (len(rows) - 1) * PITCH

    def draw(self, wiring):
        for net in sorted(self.runs):
            x0, x1 = self.extent(net)
            y = self.ys[net]
            wiring.rect(net, "met1", Box(x0, y - TRACK // 2, x1, y + TRACK // 2))
            for x in sorted(set(self.vias[net])):
                wiring.via(net, "met1", "met2", (x, y))

    def pin(self, wiring, net):
        """Label the end of the net's track at its edge."""
        x0, x1 = self.extent(net)
        y = self.ys[net]
        edge = self.edges[net]
        start = x0 if edge == "left" else x1 - TRACK
        wiring.cell.add_port(net, "met1", Box(start, y - TRACK // 2, start + TRACK, y + TRACK // 2))


def stack_landing():
    """The half width of a metal 3 landing in a met1 to met4 stack, stretched along y."""
    landing = via_stack("met1", "met4", stretch="y").info["landings"]["met3"]
    return max(-landing.x0, landing.x1)


def layout(design=DESIGN):
    cells = {name: (cell, nets) for name, cell, nets in parts(design)}
    cell = Cell(NAME, generator=GENERATOR)
    for net in PINS:
        cell.add_pin(net)

    # C1 at the origin, the stack column right of it and Cx beyond
    c1, c1_nets = cells["c1"]
    cx, cx_nets = cells["cx"]
    cell.place(c1, nets=c1_nets)
    c1_plate = c1.layer_bbox("capm")
    stack_x = c1_plate.x1 + PLATE_CLEARANCE + stack_landing()
    cx_x = stack_x + stack_landing() + PLATE_CLEARANCE
    c1_box = c1.bbox()
    left_edge = c1_box.x0

    def fet(name, place, x, y):
        device, nets = cells[name]
        return place(name, device, nets, x, y)

    def width(name):
        return cells[name][0].layer_bbox("diff").width

    def drain_offset(name):
        return route.centre(next(port.box for port in cells[name][0].ports if port.net == "d"))[0]

    # x positions: the inverters stacked, NMOS over PMOS, from the left edge; mxp, mp1 and mp2
    # in a row under them with mxp's drain under inv1's gate and mp1's drain on v1's riser
    inv_x = {"inv1": left_edge + NWELL_MARGIN + TAP_WIDTH + CLEARANCE}
    inv_x["inv2"] = inv_x["inv1"] + width("inv1p") + GAP
    inv_x["inv3"] = inv_x["inv2"] + width("inv2p") + GAP
    v1_x = stack_x - 770
    low_x = {"mp1": v1_x - drain_offset("mp1")}
    low_x["mxp"] = low_x["mp1"] - GAP - width("mxp")
    low_x["mp2"] = low_x["mp1"] + width("mp1") + GAP
    x_riser = low_x["mxp"] + drain_offset("mxp")

    # the DPI's NMOS: mn1, mn2, mnc and mxd in one ring at the left edge, mxd under the x riser;
    # the pair right of them with its V1 drain column under mp1's drain
    pair, pair_nets = cells["pair"]
    pair_source = next(port.box for port in pair.ports if port.net == "s")
    column = next(box for layer, box in pair.boxes if layer == "met1" and box.width == STRAP
                  and box.x0 <= route.centre(next(p.box for p in pair.ports if p.net == "d2"))[0] <= box.x1)
    pair_x = v1_x - route.centre(column)[0]
    dpi_x = {"mn1": left_edge + HVI_MARGIN + TAP_WIDTH + CLEARANCE}
    dpi_x["mn2"] = dpi_x["mn1"] + width("mn1") + GAP
    dpi_x["mnc"] = dpi_x["mn2"] + width("mn2") + GAP
    dpi_x["mxd"] = x_riser - drain_offset("mxd")
    if dpi_x["mxd"] < dpi_x["mnc"] + width("mnc") + GAP:
        raise GeneratorError(f"{NAME}: mxd would crowd mnc")

    # bottom band; the pair's source bar and the ring's bars share one height
    bar_y = c1_box.y0 + pair_source.y0 - pair.bbox().y0
    pair_y = bar_y - pair_source.y0
    lower = {name: fet(name, upright, dpi_x[name], bar_y) for name in ("mn1", "mn2", "mnc", "mxd")}
    mn1, mn2, mnc, mxd = (lower[name] for name in ("mn1", "mn2", "mnc", "mxd"))
    dpi, dpi_ring = ringed("dpi", "p", lower.values(), [strap(mn1, mn2), strap(mn2, mnc)])
    cell.place(dpi)
    cell.place(pair, pair_x, pair_y, nets=pair_nets)
    pair_ring = pair.info["ring"][2].moved(pair_x, pair_y)
    if pair_ring.x0 - dpi_ring.x1 < GAP:
        raise GeneratorError(f"{NAME}: the pair's ring would crowd its neighbour's")

    def pair_port(pin):
        return next(port.box for port in pair.ports if port.net == pin).moved(pair_x, pair_y)

    # the PMOS band, built about y = 0 and raised over the first channel
    pmos = {name: fet(name, upside_down, low_x[name], 0) for name in ("mxp", "mp1", "mp2")}
    for stage in ("inv1", "inv2", "inv3"):
        pmos[f"{stage}p"] = fet(f"{stage}p", upright, inv_x[stage], 0)
    _, pmos_trial = ringed("pmos", "n", pmos.values())
    nmos = {f"{stage}n": fet(f"{stage}n", upside_down, inv_x[stage], 0) for stage in ("inv1", "inv2", "inv3")}
    _, nmos_trial = ringed("nmos", "p", nmos.values())

    # first channel: gates of the bottom band up, of the lower PMOS row down
    block = Box(left_edge, c1_box.y0, cx_x + cx.bbox().x1, c1_box.y1)
    first = Channel(block)
    vdd_pair_x = pair_port("d1").x0 + 600
    vthr = pair_port("g1")
    vthr_x = vthr.x0 + 300
    gates = {
        "vw": mn2.gate.x0 + 330,
        "syn_in": mxd.gate.x0 + 300,
        "vext": pmos["mxp"].gate.x0 + 400,
        "vtau": pmos["mp1"].gate.x0 + 330,
        "mp2": v1_x + 1300,
    }
    first.add("vw", gates["vw"], "left")
    first.add("syn_in", gates["syn_in"], "left")
    first.add("vext", gates["vext"], "left")
    first.add("vtau", gates["vtau"], "right")
    first.add("vthr", vthr_x, "right")
    first.add("iout", pmos["mp2"].drain_x, "right")
    first.add("v1", v1_x)
    first.add("v1", gates["mp2"])
    first.add("v1", stack_x, via=False)
    pair_top = ring_metal(pair_ring)[1].y1
    channel_top = first.pack(pair_top)
    pmos_bottom = max(channel_top, pair_ring.y1 + WELL_GAP - (TAP_WIDTH - METAL_WIDTH) // 2)
    pmos_dy = pmos_bottom - ring_metal(pmos_trial)[0].y0
    pmos = {name: device.shifted(pmos_dy) for name, device in pmos.items()}
    upper, upper_ring = ringed("pmos", "n", pmos.values())
    cell.place(upper)

    # second channel: the inverters' gates and drains straight across, the x, xb, xn and ext tracks
    second = Channel(block)
    gate_x = {"inv1": x_riser, "inv2": inv_x["inv2"] + 300, "inv3": inv_x["inv3"] + 230}
    ext_x = mn1.gate.x0 + 1000
    xn_x = mnc.gate.x0 + 360
    second.add("x", x_riser)
    second.add("x", stack_x, via=False)
    second.add("xb", pmos["inv1p"].drain_x)
    second.add("xb", gate_x["inv2"])
    second.add("xn", pmos["inv2p"].drain_x)
    second.add("xn", gate_x["inv3"])
    second.add("xn", xn_x)
    second.add("ext", pmos["inv3p"].drain_x)
    second.add("ext", ext_x)
    pmos_top = ring_metal(upper_ring)[1].y1
    second_top = second.pack(pmos_top)
    nmos_bottom = max(second_top, upper_ring.y1 + WELL_GAP - (TAP_WIDTH - METAL_WIDTH) // 2)
    nmos_dy = nmos_bottom - ring_metal(nmos_trial)[0].y0
    nmos = {name: device.shifted(nmos_dy) for name, device in nmos.items()}
    top, top_ring = ringed("nmos", "p", nmos.values())
    cell.place(top)

    # Cx with its strap on the x track
    strap_box = next(port.box for port in cx.ports if port.net == "top")
    cx_y = second.ys["x"] - route.centre(strap_box)[1]
    cell.place(cx, cx_x, cx_y, nets=cx_nets)
    if cx_y + cx.bbox().y1 > c1_box.y1 or cx_y + cx.bbox().y0 < c1_box.y0:
        raise GeneratorError(f"{NAME}: Cx would stand out of C1's height")

    # sources: the bottom band's vss sources down to its ring, the PMOS rows on one
    # vdd band between them, the extender's NMOS up to theirs
    bottom_metal = ring_metal(dpi_ring)
    for device in (mn1, mxd):
        bar = device.source
        cell.rect("met1", bar.x0, bottom_metal[0].y1 - 5, bar.x1, bar.y0 + 5)
    pmos_metal = ring_metal(upper_ring)
    band_y = pmos["mp1"].source.y1
    bar = pmos["mp1"].source.height
    band = cell.rect("met1", pmos_metal[2].x1 + BAND_SPACE, band_y - bar, pmos_metal[3].x0 - BAND_SPACE,
                     band_y + bar)
    top_metal = ring_metal(top_ring)
    for device in nmos.values():
        bar = device.source
        cell.rect("met1", bar.x0, bar.y1 - 5, bar.x1, top_metal[1].y0 + 5)

    # one high-voltage marker over every band
    marked = [dpi_ring.grown(HVI_MARGIN), pair_ring.grown(HVI_MARGIN), upper_ring.grown(NWELL_MARGIN),
              top_ring.grown(HVI_MARGIN)]
    hvi = marked[0]
    for box in marked[1:]:
        hvi = hvi.union(box)
    cell.add("hvi", hvi)

    wiring = Wiring(cell, NAME)
    claim_ports(wiring, lower.values())
    claim_ports(wiring, pmos.values())
    claim_ports(wiring, nmos.values())
    for pin, net in pair_nets.items():
        layer = "met2" if pin in ("d1", "d2", "g1", "g2") else "met1"
        wiring.claim(net, layer, pair_port(pin))
    for box in pmos_metal:
        wiring.claim("vdd", "met1", box)
    for box in bottom_metal + top_metal + ring_metal(pair_ring):
        wiring.claim("vss", "met1", box)

    # the inverters: gates and drains straight from the NMOS down to the PMOS; inv1's gate
    # goes on down through mxp's drain to mxd's drain
    for stage in ("inv1", "inv2", "inv3"):
        above, below = nmos[f"{stage}n"], pmos[f"{stage}p"]
        net = below.nets["g"]
        x = gate_x[stage]
        wiring.via(net, "met1", "met2", (x, route.centre(above.gate)[1]))
        wiring.via(net, "met1", "met2", (x, route.centre(below.gate)[1]))
        end = route.centre(mxd.drain)[1] if stage == "inv1" else route.centre(below.gate)[1]
        wiring.riser(net, x, route.centre(above.gate)[1], end)
        net = below.nets["d"]
        wiring.riser(net, below.drain_x, route.centre(above.drain)[1], route.centre(below.drain)[1])

    # drops from the second channel to the gates of mn1 and mnc
    for net, x, device in (("ext", ext_x, mn1), ("xn", xn_x, mnc)):
        y = route.centre(device.gate)[1]
        wiring.via(net, "met1", "met2", (x, y))
        wiring.riser(net, x, y, second.ys[net])

    # first channel's verticals
    up = {"vw": mn2, "syn_in": mxd}
    for net, device in up.items():
        y = route.centre(device.gate)[1]
        wiring.via(net, "met1", "met2", (gates[net], y))
        wiring.riser(net, gates[net], y, first.ys[net])
    down = {"vext": pmos["mxp"], "vtau": pmos["mp1"], "v1": pmos["mp2"]}
    for net, device in down.items():
        x = gates["mp2" if net == "v1" else net]
        y = route.centre(device.gate)[1]
        wiring.via(net, "met1", "met2", (x, y))
        wiring.riser(net, x, y, first.ys[net])
    wiring.riser("vthr", vthr_x, route.centre(vthr)[1], first.ys["vthr"])
    iout = pmos["mp2"]
    wiring.riser("iout", iout.drain_x, route.centre(iout.drain)[1], first.ys["iout"])

    # the band reaches its ring on metal 2 only: the w = 4 um PMOS have their source bars
    # over the edge of their channels, and the ring check takes a gate under the ring's own
    # metal 1 for one outside the ring
    wiring.claim("vdd", "met1", band)
    for metal, inside in ((pmos_metal[2], band.x0 + REACH), (pmos_metal[3], band.x1 - REACH)):
        ring_x = route.centre(metal)[0]
        wiring.via("vdd", "met1", "met2", (inside, band_y))
        wiring.via("vdd", "met1", "met2", (ring_x, band_y))
        wiring.wire("vdd", "met2", (inside, band_y), (ring_x, band_y), STRAP)

    # v1: the pair's drain column up to its own gate track, and on up to mp1's drain
    column = column.moved(pair_x, pair_y)
    g2_y = route.centre(pair_port("g2"))[1]
    wiring.claim("v1", "met1", column)
    wiring.wire("v1", "met1", (v1_x, column.y1 - STRAP), (v1_x, g2_y), STRAP)
    wiring.via("v1", "met1", "met2", (v1_x, g2_y))
    wiring.riser("v1", v1_x, g2_y, route.centre(pmos["mp1"].drain)[1])

    # vdd from the pair's outer drains and mnc's drain up to the PMOS ring
    ring_y = route.centre(pmos_metal[0])[1]
    for x, start in ((vdd_pair_x, route.centre(pair_port("d1"))[1]), (mnc.drain_x, route.centre(mnc.drain)[1])):
        wiring.riser("vdd", x, start, ring_y)
        wiring.via("vdd", "met1", "met2", (x, ring_y))

    # tail from mnc's source bar to the pair's
    tail_y = route.centre(mnc.source)[1]
    start = mnc.source.x0 + 660
    end = pair_port("s").x0 + 400
    wiring.via("tail", "met1", "met2", (start, tail_y))
    wiring.via("tail", "met1", "met2", (end, tail_y))
    wiring.wire("tail", "met2", (start, tail_y), (end, tail_y), STRAP)

    first.draw(wiring)
    second.draw(wiring)

    # capacitor tops: C1's spine and Cx's strap on metal 4 to the stacks in the column between them
    spine = next(port.box for port in c1.ports if port.net == "top")
    plate = next(port.box for port in cx.ports if port.net == "top").moved(cx_x, cx_y)
    for net, y, join in (("v1", first.ys["v1"], spine), ("x", second.ys["x"], plate)):
        if not join.y0 + TRACK // 2 <= y <= join.y1 - TRACK // 2:
            raise GeneratorError(f"{NAME}: the {net} track misses its capacitor's metal 4")
        wiring.claim(net, "met4", join)
        wiring.via(net, "met1", "met4", (stack_x, y), stretch="y")
        other = join.x0 + R["met4_width"] // 2 if join is plate else join.x1 - R["met4_width"] // 2
        wiring.wire(net, "met4", (stack_x, y), (other, y), 330)

    # capacitor bottoms: C1's tab down to the PMOS ring on the left, Cx's tab to the top NMOS ring
    tab = next(port.box for port in c1.ports if port.net == "bottom")
    wiring.claim("vdd", "met3", tab)
    wiring.via("vdd", "met1", "met3", route.centre(pmos_metal[2]), stretch="y")
    cx_tab = next(port.box for port in cx.ports if port.net == "bottom").moved(cx_x, cx_y)
    wiring.claim("vss", "met3", cx_tab)
    tie = (route.centre(cx_tab)[0], route.centre(top_metal[3])[1])
    wiring.via("vss", "met1", "met3", tie, stretch="y")
    wiring.wire("vss", "met1", (top_metal[3].x0 + METAL_WIDTH // 2, tie[1]), tie, STRAP)

    # the top ring reaches the bottom band's vss through Cx's tab, on metal 3 down to the pair's ring
    pair_top = ring_metal(pair_ring)[1]
    drop = (route.centre(cx_tab)[0], route.centre(pair_top)[1])
    if not pair_top.x0 + STRAP <= drop[0] <= pair_top.x1 - STRAP:
        raise GeneratorError(f"{NAME}: Cx's tab misses the top of the pair's ring")
    wiring.wire("vss", "met3", (drop[0], cx_tab.y0 + cx_tab.width // 2), drop, cx_tab.width)
    wiring.via("vss", "met1", "met3", drop, stretch="y")

    # the bottom band's two rings joined
    bridge_y = route.centre(mn1.diff)[1]
    wiring.wire("vss", "met1", (route.centre(bottom_metal[3])[0], bridge_y),
                (route.centre(ring_metal(pair_ring)[2])[0], bridge_y), STRAP)

    # pins
    for net in ("vw", "syn_in", "vext", "vtau", "vthr", "iout"):
        first.pin(wiring, net)
    for net, metal, y in (("vss", bottom_metal[2], route.centre(mn1.gate)[1]), ("vdd", pmos_metal[2], band_y)):
        wiring.wire(net, "met1", (left_edge + TRACK // 2, y), (metal.x1 - METAL_WIDTH // 2, y), TRACK)
        cell.add_port(net, "met1", Box(left_edge, y - TRACK // 2, left_edge + TRACK, y + TRACK // 2))

    if cell.bbox() != block:
        raise GeneratorError(f"{NAME}: the layout reaches out of its capacitors' outline to {cell.bbox()}")
    cell.obstruct("met3", block)
    cell.obstruct("met4", block)
    return cell


def claim_ports(wiring, devices):
    for device in devices:
        nets = device.nets
        wiring.claim(nets["d"], "met2", device.drain)
        wiring.claim(nets["g"], "met1", device.gate)
        wiring.claim(nets["s"], "met1", device.source)
