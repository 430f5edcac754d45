"""Strips: a row of NMOS in a p+ ring and a row of PMOS in an n+ ring, wired through a channel.

A strip is the tile that the CAM block is built from. Its NMOS stand upright in a
p+ ring on vss at the bottom, its PMOS stand upside down in an n+ ring on vdd at the
top, and the channel between the rings holds one horizontal metal 3 track for each
net. Every gate, drain and source that is not a rail reaches its net's track on a
vertical metal 2 stub, and a source on the rail of its own ring is strapped to that
ring on metal 1. Metal 4 is left for lines that run across the strip from edge to
edge, so that strips stacked in a column share them.

The tile's edges run along the middle of its rings' outer sides, so that two strips
of one frame placed a tile apart, side by side or mirrored above each other, share a
ring side with the same cuts, and their full-width tracks meet.
"""

from dataclasses import dataclass

from .cell import Box, Cell, spread
from .devices import mosfet, resolve
from .guard_ring import CLEARANCE, LI_WIDTH, METAL_WIDTH, TAP_WIDTH, ring_boxes
from .route import snap
from .tech import GRID, RULES as R, GeneratorError

# metal 2 stubs, metal 3 tracks and metal 4 lines
STUB = 300
STUB_SPACE = R["met2_space"]
TRACK = 400
TRACK_PITCH = 800
LINE = 400
LINE_SPACE = R["met4_space"]
# the gate's via stands left of the device on its gate bar, clear of the source column
GATE_VIA_X = -300
GATE_LANDING = R["via"] // 2 + R["met1_enc_via_one"]
# from one device's diffusion to the next one's, beyond the diffusion's own width
DEVICE_GAP = 650
# channel between the p+ ring and the n-well of the n+ ring
WELL_GAP = 1000
CHANNEL_MARGIN = 300
HALF_TAP = TAP_WIDTH // 2
RAILS = {"n": "vss", "p": "vdd"}
DEVICE_LAYERS = ("diff", "poly", "licon", "li", "mcon", "met1", "via")


@dataclass(frozen=True)
class Fet:
    model: str
    drain: str
    gate: str
    source: str
    w: float
    l: float


@dataclass(frozen=True)
class Frame:
    """The heights that strips meant to abut share, in nm: the insides of both rings and the tracks."""
    n_inside: int = 0
    p_inside: int = 0
    tracks: int = 0

    def union(self, other):
        return Frame(max(self.n_inside, other.n_inside), max(self.p_inside, other.p_inside),
                     max(self.tracks, other.tracks))


@dataclass(frozen=True)
class Line:
    """A metal 4 line across the strip from its bottom edge to its top at `x` from the tile's left.

    With `tap` it meets the track of its net through a via3; without, it only passes.
    """
    net: str
    x: int
    tap: bool = True


class Stub:
    def __init__(self, net, x, y0, y1):
        self.net, self.x, self.y0, self.y1 = net, x, min(y0, y1), max(y0, y1)

    def box(self):
        return Box(self.x - STUB // 2, self.y0, self.x + STUB // 2, self.y1)

    def clashes(self, other):
        """Too near another stub, of any net: two stubs of one net would join their cuts."""
        reach = STUB + STUB_SPACE
        return abs(self.x - other.x) < reach and self.y0 < other.y1 + STUB_SPACE \
            and other.y0 < self.y1 + STUB_SPACE


def measure(fets):
    """Drawn device cells, each with its width and the pitch it takes in a row."""
    cells = []
    for fet in fets:
        dev = resolve(fet.model)
        if dev.native:
            raise GeneratorError(f"a strip takes 5 V devices, not {dev.model}")
        cells.append(mosfet(fet.model, fet.w, fet.l))
    return cells


def strip_frame(nmos, pmos, tracks):
    """The frame that a strip of these devices and tracks needs on its own."""
    return Frame(row_height(measure(nmos)), row_height(measure(pmos)), len(tracks))


def row_height(cells):
    if not cells:
        return 2 * CLEARANCE + TAP_WIDTH
    return max(cell.layer_bbox(*DEVICE_LAYERS).height for cell in cells) + 2 * CLEARANCE


def strip(name, nmos, pmos, tracks, frame=None, width=0, full=(), left=(), right=(), lines=(),
          reach=None, generator="sadel.strip"):
    """Draw a strip. `nmos` and `pmos` list Fets left to right; `tracks` names the
    channel's nets from the bottom up, None for an empty track.

    `frame` sets least heights shared with other strips and `width` a least tile
    width in nm. The tracks of `full` run the tile's whole width, those of `left`
    and `right` reach its left or right edge. `lines` are the metal 4 lines, and
    `reach` gives an x from the tile's left for each track that must extend to it,
    for a line drawn by the caller.
    """
    reach = dict(reach or {})
    lines = list(lines)
    tracks = list(tracks)
    named = [net for net in tracks if net is not None]
    if len(set(named)) != len(named):
        raise GeneratorError(f"strip {name} lists a track twice")
    cell = Cell(name, generator=generator)
    n_cells, p_cells = measure(nmos), measure(pmos)
    frame = (frame or Frame()).union(Frame(row_height(n_cells), row_height(p_cells), len(tracks)))

    # heights: p+ ring, channel, n+ ring, from the tile's bottom edge at 0
    n_inner = Box(0, HALF_TAP, 10, HALF_TAP + frame.n_inside)
    channel_y0 = n_inner.y1 + TAP_WIDTH
    channel_height = max(frame.tracks * TRACK_PITCH + 2 * CHANNEL_MARGIN,
                         WELL_GAP + R["nwell_enc_mv_ntap"])
    p_inner_y0 = channel_y0 + channel_height + TAP_WIDTH
    p_inner = Box(0, p_inner_y0, 10, p_inner_y0 + frame.p_inside)
    top = p_inner.y1 + HALF_TAP
    track_y = {net: channel_y0 + CHANNEL_MARGIN + index * TRACK_PITCH + TRACK_PITCH // 2
               for index, net in enumerate(tracks) if net is not None}

    def track_of(net):
        if net not in track_y:
            raise GeneratorError(f"net {net} of strip {name} has no track")
        return track_y[net]

    stubs = []
    strapped = chained(nmos, nmos + pmos) | chained(pmos, nmos + pmos)
    start = CLEARANCE + HALF_TAP + GATE_LANDING - GATE_VIA_X

    # NMOS upright, source bars down on the p+ ring's inside
    x = start
    n_placed = []
    for fet, device in zip(nmos, n_cells):
        bottom = device.layer_bbox(*DEVICE_LAYERS).y0
        dy = n_inner.y0 + CLEARANCE - bottom
        n_placed.append(place_fet(cell, fet, device, x, dy, False, "vss", strapped))
        x += device.layer_bbox("diff").width + DEVICE_GAP
    n_end = x

    # PMOS upside down, source bars up on the n+ ring's inside; each one placed where its
    # stubs clear the NMOS stubs that reach into the channel
    for placed in n_placed:
        stubs += placed.stubs(track_of, up=True, skip=strapped)
    fixed = list(stubs)
    x = start
    p_placed = []
    for fet, device in zip(pmos, p_cells):
        top_y = -device.layer_bbox(*DEVICE_LAYERS).y0
        dy = p_inner.y1 - CLEARANCE - top_y
        while True:
            trial = Placement(fet, device, x, dy, True)
            mine = trial.stubs(track_of, up=False, skip=strapped)
            if not any(stub.clashes(other) for stub in mine for other in fixed):
                break
            x += 50
            if x > start + 400000:
                raise GeneratorError(f"strip {name}: no place for {fet} clear of the NMOS stubs")
        p_placed.append(place_fet(cell, fet, device, x, dy, True, "vdd", strapped))
        fixed += mine
        stubs += mine
        x += device.layer_bbox("diff").width + DEVICE_GAP
    p_end = x

    # drains joined on metal 1 to the next device's source, where no one else uses that net
    chain_straps(cell, n_placed, strapped)
    chain_straps(cell, p_placed, strapped)

    # a track on a rail is tied to its ring by one stub at the right
    ties = []
    tie_x = max(n_end, p_end)
    for net, ring_y, up in (("vss", n_inner.y1 + HALF_TAP, False), ("vdd", p_inner.y0 - HALF_TAP, True)):
        if net not in track_y:
            continue
        while True:
            tie = Stub(net, tie_x, track_y[net] - TRACK // 2 if up else track_y[net] + TRACK // 2,
                       ring_y)
            if not any(tie.clashes(other) for other in stubs):
                break
            tie_x += 50
        ties.append((tie, ring_y))
        stubs.append(tie)
        tie_x += STUB + STUB_SPACE

    # tile width and the rings
    drawn = cell.layer_bbox(*DEVICE_LAYERS)
    wanted = list(reach.values()) + [line.x for line in lines]
    tile_x1 = max(drawn.x1 + CLEARANCE + HALF_TAP, tie_x + STUB + CLEARANCE, width,
                  max(wanted, default=0) + LINE // 2 + LINE_SPACE)
    tile_x1 = snap(tile_x1 + GRID - 1) if tile_x1 % GRID else tile_x1
    tile = Box(0, 0, tile_x1, top)
    if drawn.x0 - CLEARANCE - HALF_TAP < 0:
        raise GeneratorError(f"strip {name}: devices reach past the tile's left edge")
    nmos_ring = Box(-HALF_TAP, -HALF_TAP, tile_x1 + HALF_TAP, n_inner.y1 + TAP_WIDTH)
    pmos_ring = Box(-HALF_TAP, p_inner.y0 - TAP_WIDTH, tile_x1 + HALF_TAP, top + HALF_TAP)
    draw_ring(cell, nmos_ring, "p")
    draw_ring(cell, pmos_ring, "n")
    for placed in n_placed + p_placed:
        placed.strap_rail(cell, nmos_ring, pmos_ring)
    for tie, ring_y in ties:
        half = R["via"] // 2
        cell.rect("met1", tie.x - half - R["met1_enc_via_one"], ring_y - half - R["met1_enc_via"],
                  tie.x + half + R["met1_enc_via_one"], ring_y + half + R["met1_enc_via"])
        cell.rect("via", tie.x - half, ring_y - half, tie.x + half, ring_y + half)
        # past the via on the ring's side
        end = ring_y + half + R["met2_enc_via_one"] if tie.y0 < ring_y else ring_y - half - \
            R["met2_enc_via_one"]
        tie.y0, tie.y1 = min(tie.y0, tie.y1, end), max(tie.y0, tie.y1, end)

    # stubs and their via2 cuts
    half2 = R["via2"] // 2
    for stub in stubs:
        y = track_y[stub.net]
        if stub.y1 <= y + TRACK // 2 and stub.y1 >= y - TRACK // 2:
            stub.y1 = y + TRACK // 2
        elif stub.y0 >= y - TRACK // 2 and stub.y0 <= y + TRACK // 2:
            stub.y0 = y - TRACK // 2
        cell.add("met2", stub.box())
        cell.rect("via2", stub.x - half2, y - half2, stub.x + half2, y + half2)
    for index, stub in enumerate(stubs):
        for other in stubs[index + 1:]:
            if stub.clashes(other):
                raise GeneratorError(f"strip {name}: stubs of {stub.net} and {other.net} meet")

    # tracks
    for line in lines:
        if line.tap:
            reach.setdefault(line.net, line.x)
    for net in named:
        xs = [stub.x for stub in stubs if stub.net == net]
        if net in reach:
            xs.append(reach[net])
        if not xs and net not in full:
            raise GeneratorError(f"track {net} of strip {name} joins nothing")
        x0 = min(xs, default=0) - TRACK // 2
        x1 = max(xs, default=0) + TRACK // 2
        if net in full or net in left:
            x0 = 0
        if net in full or net in right:
            x1 = tile_x1
        if x1 - x0 < TRACK_MIN_LENGTH:
            x1 = x0 + TRACK_MIN_LENGTH
        y = track_y[net]
        box = cell.rect("met3", x0, y - TRACK // 2, x1, y + TRACK // 2)
        cell.add_port(net, "met3", box)

    # metal 4 lines
    used = []
    for line in lines:
        if not (0 <= line.x - LINE // 2 and line.x + LINE // 2 <= tile_x1):
            raise GeneratorError(f"line {line.net} of strip {name} at {line.x} nm leaves the tile")
        for other in used:
            if abs(other - line.x) < LINE + LINE_SPACE:
                raise GeneratorError(f"lines of strip {name} at {other} and {line.x} nm are too close")
        used.append(line.x)
        box = cell.rect("met4", line.x - LINE // 2, 0, line.x + LINE // 2, top)
        cell.add_port(line.net, "met4", box)
        if line.tap:
            y = track_of(line.net)
            via3(cell, line.x, y)

    # one high-voltage marker over the whole tile
    cell.add("hvi", Box(nmos_ring.x0, nmos_ring.y0, pmos_ring.x1, pmos_ring.y1).grown(R["nwell_enc_mv_ntap"]))

    cell.add_port("vss", "met1", ring_metal(nmos_ring)[0])
    cell.add_port("vdd", "met1", ring_metal(pmos_ring)[1])
    for placed in n_placed + p_placed:
        placed.add_instance(cell)
    cell.info.update(tile=tile, frame=frame, track_y=track_y, nmos_ring=nmos_ring, pmos_ring=pmos_ring)
    return cell


TRACK_MIN_LENGTH = 700


def via3(cell, x, y):
    """One via3 cut centred on (x, y); the track and the line around it are its landings."""
    half = R["via3"] // 2
    cell.rect("via3", x - half, y - half, x + half, y + half)


def ring_metal(outer):
    return ring_boxes(outer.grown(-(TAP_WIDTH - METAL_WIDTH) // 2), METAL_WIDTH)


class Placement:
    """One device's place in a strip and the points where its terminals leave it."""

    def __init__(self, fet, device, dx, dy, flip):
        self.fet, self.device, self.dx, self.dy, self.flip = fet, device, dx, dy, flip
        ports = {port.net: self.move(port.box) for port in device.ports}
        self.drain, self.gate_bar, self.source_bar = ports["d"], ports["g"], ports["s"]
        via_x = device.info["via_xs"]["d"][0]
        self.drain_x = dx + via_x + R["via"] // 2
        self.source_x = self.drain_x - self.column_pitch()
        self.gate_x = dx + GATE_VIA_X
        self.via_y = (self.drain.y0 + self.drain.y1) // 2
        self.gate_y = (self.gate_bar.y0 + self.gate_bar.y1) // 2
        self.diff = self.move(device.layer_bbox("diff"))

    def column_pitch(self):
        gate = self.device.info["gates"][0][1]
        return gate.width + 2 * R["licon_to_gate"] + R["licon"]

    def move(self, box):
        return (box.flipped() if self.flip else box).moved(self.dx, self.dy)

    def rail(self):
        return RAILS[resolve(self.fet.model).polarity]

    def terminals(self):
        """(net, x, y) of the gate, the drain, and the source unless it is the ring's rail."""
        found = [(self.fet.gate, self.gate_x, self.gate_y), (self.fet.drain, self.drain_x, self.via_y)]
        if self.fet.source != self.rail():
            found.append((self.fet.source, self.source_x, self.via_y))
        return found

    def stubs(self, track_of, up, skip=()):
        result = []
        for net, x, y in self.terminals():
            if net in skip:
                continue
            start = y - (1 if up else -1) * (R["via"] // 2 + R["met2_enc_via_one"])
            result.append(Stub(net, x, start, track_of(net)))
        return result

    def add_instance(self, cell):
        model = resolve(self.fet.model).model
        cell.add_instance(model, (self.fet.drain, self.fet.gate, self.fet.source, self.rail()),
                          w=self.device.instances[0].params[0][1],
                          l=self.device.instances[0].params[1][1])

    def strap_rail(self, cell, nmos_ring, pmos_ring):
        if self.fet.source != self.rail():
            return
        bar = self.source_bar
        if self.flip:
            metal = ring_metal(pmos_ring)[1]
            cell.rect("met1", bar.x0, bar.y0, bar.x1, metal.y0 + 5)
        else:
            metal = ring_metal(nmos_ring)[0]
            cell.rect("met1", bar.x0, metal.y1 - 5, bar.x1, bar.y1)


def place_fet(cell, fet, device, dx, dy, flip, rail, strapped=()):
    placed = Placement(fet, device, dx, dy, flip)
    # the device's body pin is left to the ring; its instance is added by the strip
    for layer, box in device.boxes:
        cell.add(layer, placed.move(box))
    gate = placed.gate_bar
    land = GATE_LANDING
    cell.rect("met1", placed.gate_x - land, gate.y0, gate.x0 + 5, gate.y1)
    half = R["via"] // 2
    cell.rect("via", placed.gate_x - half, placed.gate_y - half, placed.gate_x + half,
              placed.gate_y + half)
    if fet.source != rail and fet.source not in strapped:
        cell.rect("via", placed.source_x - half, placed.via_y - half, placed.source_x + half,
                  placed.via_y + half)
    return placed


def chained(fets, every):
    """Nets that join one device's drain to the next one's source in `fets` and nothing else
    among `every` device of the strip."""
    counts = {}
    for fet in every:
        for net in (fet.drain, fet.gate, fet.source):
            counts[net] = counts.get(net, 0) + 1
    return {first.drain for first, second in zip(fets, fets[1:])
            if first.drain == second.source and counts[first.drain] == 2
            and first.drain not in RAILS.values()}


def chain_straps(cell, placed, strapped):
    """Join a device's drain to the next one's source on metal 1 for the nets of `chained`."""
    for first, second in zip(placed, placed[1:]):
        net = first.fet.drain
        if net != second.fet.source or net not in strapped:
            continue
        y0 = max(first.diff.y0, second.diff.y0)
        y1 = min(first.diff.y1, second.diff.y1)
        y = snap((y0 + y1) // 2)
        wire = R["via"] + 2 * R["met1_enc_via"]
        cell.rect("met1", first.drain_x - wire // 2, y - wire // 2, second.source_x + wire // 2,
                  y + wire // 2)


def draw_ring(cell, outer, kind):
    """A contacted tap ring with cuts along each side, a space clear of its corner squares, so
    that a ring sharing a side with this one has the same cuts there and clears the others."""
    for box in ring_boxes(outer, TAP_WIDTH):
        cell.add("tap", box)
    li_outer = outer.grown(-(TAP_WIDTH - LI_WIDTH) // 2)
    for box in ring_boxes(li_outer, LI_WIDTH):
        cell.add("li", box)
    for box in ring_metal(outer):
        cell.add("met1", box)
    for cut, size, space in (("licon", R["licon"], R["licon_space"]), ("mcon", R["mcon"], R["mcon_space"])):
        across = (TAP_WIDTH - size) // 2
        xs = [outer.x0 + across, outer.x1 - across - size]
        ys = [outer.y0 + across, outer.y1 - across - size]
        for y in ys:
            for x in spread(outer.x0 + TAP_WIDTH + space, outer.x1 - TAP_WIDTH - space, size, space):
                cell.rect(cut, x, y, x + size, y + size)
        for x in xs:
            for y in spread(outer.y0 + TAP_WIDTH + space, outer.y1 - TAP_WIDTH - space, size, space):
                cell.rect(cut, x, y, x + size, y + size)
    implant = "psdm" if kind == "p" else "nsdm"
    for box in ring_boxes(outer.grown(R["implant_enc_diff"]), TAP_WIDTH + 2 * R["implant_enc_diff"]):
        cell.add(implant, box)
    if kind == "n":
        cell.add("nwell", outer.grown(R["nwell_enc_mv_ntap"]))
