"""The CAM tag block's layout: bit cells, periphery, match latch and DPI synapse, from strips.

The 4 x 8 array of bit cells lies at the origin, word 0 at the bottom and every
other word mirrored, so that neighbouring words share a ring side. Each word's row
periphery abuts the array on the right and carries the match line on across. The
column periphery stands under the array in two strips per column, the bit-line
strip mirrored under word 0 and the search-line strip under it, and the bit, search
and data lines run down both on metal 4. The match latch and the synapse continue
the search-line strips' row to the right, and the synapse's capacitor stands beyond.
Every tile shares its ring sides with its neighbours, so the p+ rings are one net
on metal 1 and the n+ rings another.
"""

from .. import route
from ..cell import Box, Cell, Port
from ..devices import mim_cap
from ..guard_ring import METAL_WIDTH
from ..strip import LINE, Frame, Line, TRACK, strip, strip_frame, via3
from ..tech import GeneratorError
from . import circuit

GENERATOR = "sadel.cam.layout (python -m sadel layout)"
NFET, PFET = circuit.NFET, circuit.PFET

# metal 4 lines of a column, from the tile's left edge, in nm
COLUMN_LINES = {"bl": 2000, "blb": 4000, "wd": 6000, "rd": 8000, "sd": 10000, "sl": 12000,
                "slb": 14000}
# in a row tile: the precharge line, and the point where each word's mlb turns down
PRE_LINE = 1000
MLB_X = [3000 + 1000 * word for word in range(circuit.WORDS)]
# in the latch and synapse tiles, the lines that go down to pins
GATE_LINES = {"lat": 1000, "evt": 2000}
SYNAPSE_LINES = {"vw": 1500, "vtau": 2500, "vthr_syn": 3500, "iout": 4500}
# supply straps left of the block
STRAP = 600
STRAP_GAP = 1500
PIN = 400
# from the synapse tile to the capacitor's bottom plate
CAP_GAP = 2000


# LEF pin directions, as in the datasheet's pin table
DIRECTIONS = {net: "INPUT" for net in circuit.PINS}
DIRECTIONS.update({f"rd{bit}": "OUTPUT" for bit in range(circuit.BITS)})
DIRECTIONS.update({f"match{word}": "OUTPUT" for word in range(circuit.WORDS)})
DIRECTIONS.update({"iout": "OUTPUT", "vdd": "INOUT", "vss": "INOUT"})


def pick(subcircuit, polarity, *wanted):
    """The devices of one polarity named as 'drain/gate/source', in the order given."""
    model = NFET if polarity == "n" else PFET
    fets = {}
    for fet in subcircuit.fets:
        if fet.model == model:
            fets.setdefault(f"{fet.drain}/{fet.gate}/{fet.source}", []).append(fet)
    chosen = []
    for key in wanted:
        if not fets.get(key):
            raise GeneratorError(f"{subcircuit.name} has no {polarity}-device {key} left to place")
        chosen.append(fets[key].pop(0))
    left = [key for key, items in fets.items() if items]
    if left:
        raise GeneratorError(f"{subcircuit.name} leaves {', '.join(left)} unplaced")
    return chosen


BIT_N = ("c1/q/vss", "ml/sl/c1", "bl/wl/q", "q/qb/vss", "qb/q/vss", "blb/wl/qb", "c0/qb/vss",
         "ml/slb/c0")
BIT_P = ("q/qb/vdd", "qb/q/vdd")
BIT_TRACKS = ["sl", "slb", "bl", "blb", "ml", "wl", "q", "qb"]

ROW_N = ("mlb/ml/vss", "match/mlb/vss")
ROW_P = ("ml/pre_n/vdd", "mlb/ml/vdd", "match/mlb/vdd", "ml/mlb/vdd")
# the match line on the same track as in the bit cell
ROW_TRACKS = ["pre_n", "mlb", "match", None, "ml", None, None, None]

BITLINE_N = ("wdb/wd/vss", "w1/wd/vss", "bl/we/w1", "w0/wdb/vss", "blb/we/w0", "rd/bl/vss")
BITLINE_P = ("bl/pch_n/vdd", "blb/pch_n/vdd", "wdb/wd/vdd", "rd/bl/vdd")
BITLINE_TRACKS = ["wd", "wdb", "we", "bl", "blb", "pch_n", "rd"]

SEARCH_N = ("sdb/sd/vss", "sl_n_n0/sd/vss", "sl_n/se/sl_n_n0", "sl/sl_n/vss", "slb_n_n0/sdb/vss",
            "slb_n/se/slb_n_n0", "slb/slb_n/vss")
SEARCH_P = ("sdb/sd/vdd", "sl_n/se/vdd", "sl_n/sd/vdd", "sl/sl_n/vdd", "slb_n/se/vdd",
            "slb_n/sdb/vdd", "slb/slb_n/vdd")
SEARCH_TRACKS = ["sd", "sdb", "se", "sl_n", "slb_n", "sl", "slb"]

GATE_N = ("any_n2/mlb3/vss", "any_n1/mlb2/any_n2", "any_n0/mlb1/any_n1", "any/mlb0/any_n0",
          "latb/lat/vss", "held/lat/any", "held_b/held/vss", "loop/held_b/vss", "held/latb/loop",
          "syn_n_n0/evt/vss", "syn_n/held/syn_n_n0", "syn_in/syn_n/vss")
GATE_P = ("any/mlb0/vdd", "any/mlb1/vdd", "any/mlb2/vdd", "any/mlb3/vdd", "latb/lat/vdd",
          "held/latb/any", "held_b/held/vdd", "loop/held_b/vdd", "held/lat/loop", "syn_n/held/vdd",
          "syn_n/evt/vdd", "syn_in/syn_n/vdd")
GATE_TRACKS = ["mlb0", "mlb1", "mlb2", "mlb3", "any", "lat", "latb", "held", "held_b", "loop",
               "evt", "syn_n", "syn_in"]

SYNAPSE_N = ("nw/syn_in/vss", "tail/vw/nw", "v1/v1/tail", "vdd/vthr_syn/tail")
SYNAPSE_P = ("v1/vtau/vdd", "iout/v1/vdd")
# syn_in on the latch tile's track of the same name, so the two meet at the shared edge
SYNAPSE_TRACKS = [None, None, None, None, "tail", "vw", "vtau", "vthr_syn", "vdd", "v1", "iout",
                  None, "syn_in"]


def column_lines(*tapped, passing=()):
    lines = [Line(net, COLUMN_LINES[net]) for net in tapped]
    return lines + [Line(net, COLUMN_LINES[net], tap=False) for net in passing]


class Tiles:
    """The strips of the block, drawn with shared frames and widths."""

    def __init__(self):
        bit, row, col, gate, syn = (circuit.bit_cell(), circuit.row(), circuit.column(),
                                    circuit.gate(), circuit.synapse())
        self.devices = {
            "bit": (pick(bit, "n", *BIT_N), pick(bit, "p", *BIT_P)),
            "row": (pick(row, "n", *ROW_N), pick(row, "p", *ROW_P)),
            "gate": (pick(gate, "n", *GATE_N), pick(gate, "p", *GATE_P)),
            "synapse": (pick(syn, "n", *SYNAPSE_N), pick(syn, "p", *SYNAPSE_P)),
        }
        # the column's devices split between its two strips
        col_n = pick(col, "n", *(BITLINE_N + SEARCH_N))
        col_p = pick(col, "p", *(BITLINE_P + SEARCH_P))
        self.devices["bitline"] = (col_n[:len(BITLINE_N)], col_p[:len(BITLINE_P)])
        self.devices["search"] = (col_n[len(BITLINE_N):], col_p[len(BITLINE_P):])
        self.array_frame = self.frame("bit", BIT_TRACKS).union(self.frame("row", ROW_TRACKS))
        self.lower_frame = self.frame("search", SEARCH_TRACKS).union(
            self.frame("gate", GATE_TRACKS)).union(self.frame("synapse", SYNAPSE_TRACKS))
        self.width = 0
        self.width = max(self.bit().info["tile"].width, self.bitline().info["tile"].width,
                         self.search().info["tile"].width)

    def frame(self, kind, tracks):
        nmos, pmos = self.devices[kind]
        return strip_frame(nmos, pmos, tracks)

    def draw(self, kind, name, tracks, frame, **options):
        nmos, pmos = self.devices[kind]
        return strip(name, nmos, pmos, tracks, frame=frame, generator=GENERATOR, **options)

    def bit(self):
        lines = [Line(net, COLUMN_LINES[net]) for net in ("bl", "blb", "sl", "slb")]
        return self.draw("bit", "cam_bit", BIT_TRACKS, self.array_frame, width=self.width,
                         full=("ml", "wl"), lines=lines)

    def row(self, word):
        return self.draw("row", f"cam_row_{word}", ROW_TRACKS, self.array_frame, left=("ml",),
                         right=("match",), lines=[Line("pre_n", PRE_LINE)],
                         reach={"mlb": MLB_X[word]})

    def bitline(self):
        return self.draw("bitline", "cam_column_bitline", BITLINE_TRACKS, Frame(), width=self.width,
                         full=("we", "pch_n"),
                         lines=column_lines("bl", "blb", "wd", "rd", passing=("sl", "slb")))

    def search(self):
        return self.draw("search", "cam_column_search", SEARCH_TRACKS, self.lower_frame,
                         width=self.width, full=("se",),
                         lines=column_lines("sd", "sl", "slb", passing=("wd", "rd")))

    def gate(self):
        return self.draw("gate", "cam_gate", GATE_TRACKS, self.lower_frame, right=("syn_in",),
                         lines=[Line(net, x) for net, x in GATE_LINES.items()],
                         reach={f"mlb{word}": x for word, x in enumerate(MLB_X)})

    def synapse(self):
        return self.draw("synapse", "cam_synapse", SYNAPSE_TRACKS, self.lower_frame, left=("syn_in",),
                         lines=[Line(net, x) for net, x in SYNAPSE_LINES.items()])


def layout():
    tiles = Tiles()
    cell = Cell(circuit.NAME, generator=GENERATOR)
    for net in circuit.PINS:
        cell.add_pin(net)
    pins = []

    bit = tiles.bit()
    width, height = bit.info["tile"].width, bit.info["tile"].height
    words, bits = circuit.WORDS, circuit.BITS

    def put(tile, x, y0, flip, nets):
        """Place a tile whose tile box then spans y0 to y0 + its height."""
        cell.place(tile, x, y0 + tile.info["tile"].height if flip else y0, nets=nets, flip=flip)
        return [Port(nets.get(port.net, port.net), port.layer, placed(tile, port.box, x, y0, flip))
                for port in tile.ports]

    # the array and the row periphery
    row_ports, wl_ports = [], []
    for word in range(words):
        flip = word % 2 == 1
        y0 = word * height
        for column in range(bits):
            nets = {"bl": f"bl{column}", "blb": f"blb{column}", "sl": f"sl{column}",
                    "slb": f"slb{column}", "ml": f"ml{word}", "wl": f"wl{word}",
                    "q": f"q_{word}_{column}", "qb": f"qb_{word}_{column}",
                    "c1": f"c1_{word}_{column}", "c0": f"c0_{word}_{column}"}
            ports = put(bit, column * width, y0, flip, nets)
            if column == 0:
                wl_ports.append(one(ports, f"wl{word}", "met3"))
        row_tile = tiles.row(word)
        if row_tile.info["tile"].height != height:
            raise GeneratorError("the row tile and the bit cell differ in height")
        row_ports.append(put(row_tile, bits * width, y0, flip,
                             {"ml": f"ml{word}", "mlb": f"mlb{word}", "match": f"match{word}"}))
    array_top = words * height

    # column periphery: bit-line strips mirrored under word 0, search-line strips under them
    bitline, search = tiles.bitline(), tiles.search()
    low_a = -bitline.info["tile"].height
    low_b = low_a - search.info["tile"].height
    column_ports = []
    for column in range(bits):
        nets = {net: f"{net}{column}" for net in ("bl", "blb", "wd", "rd", "sd", "sl", "slb")}
        nets.update({net: f"{net}_{column}" for net in ("wdb", "w1", "w0", "sdb", "sl_n", "slb_n",
                                                        "sl_n_n0", "slb_n_n0")})
        column_ports.append(put(bitline, column * width, low_a, True, nets)
                            + put(search, column * width, low_b, False, nets))

    # the benches probe the match and bit lines, and under a planted layout fault only nets
    # labelled in the top cell keep their names
    for word in range(words):
        cell.add_label(f"ml{word}", "met3", one(row_ports[word], f"ml{word}", "met3"))
    for column in range(bits):
        for net in (f"bl{column}", f"blb{column}"):
            cell.add_label(net, "met4", one(column_ports[column], net, "met4"))

    # the match latch and the synapse after the search-line strips
    gate, synapse = tiles.gate(), tiles.synapse()
    gate_x = bits * width
    synapse_x = gate_x + gate.info["tile"].width
    if gate.info["tile"].height != search.info["tile"].height or \
            synapse.info["tile"].height != search.info["tile"].height:
        raise GeneratorError("the latch, synapse and search-line tiles differ in height")
    gate_ports = put(gate, gate_x, low_b, False, {})
    synapse_ports = put(synapse, synapse_x, low_b, False, {})

    # each word's mlb down to the latch on metal 4
    for word in range(words):
        x = gate_x + MLB_X[word]
        top = track_at(row_ports[word], f"mlb{word}", x)
        bottom = track_at(gate_ports, f"mlb{word}", x)
        via3(cell, x, top)
        via3(cell, x, bottom)
        cell.rect("met4", x - LINE // 2, bottom - LINE // 2, x + LINE // 2, top + LINE // 2)

    # the capacitor right of the synapse: top plate to v1, bottom plate to the p+ ring
    synapse_box = synapse.info["tile"].moved(synapse_x, low_b)
    cap = mim_cap(circuit.C1_SIDE, circuit.C1_SIDE)
    cap_box = cap.bbox()
    cap_dx = synapse_box.x1 + CAP_GAP - cap_box.x0
    cap_dy = synapse_box.y0 + CAP_GAP // 4 - cap_box.y0
    cell.place(cap, cap_dx, cap_dy, nets={"top": "v1", "bottom": "vss"})
    cap_ports = {port.net: port.box.moved(cap_dx, cap_dy) for port in cap.ports}
    v1_track = one(synapse_ports, "v1", "met3")
    v1_x = synapse_box.x1 - 1500
    via3(cell, v1_x, centre_y(v1_track))
    top = cap_ports["top"]
    low, high = sorted((centre_y(v1_track), centre_y(top)))
    cell.rect("met4", v1_x - LINE // 2, low - LINE // 2, v1_x + LINE // 2, high + LINE // 2)
    v1_wire = cell.rect("met4", v1_x - LINE // 2, centre_y(top) - LINE // 2, top.x0 + 5,
                        centre_y(top) + LINE // 2)
    # the search bench reads C1's voltage, and under a planted layout fault only labelled nets
    # keep their names
    cell.add_label("v1", "met4", v1_wire)
    cell.rect("met3", v1_track.x0, v1_track.y0, v1_x + TRACK // 2 + 100, v1_track.y1)
    bottom = cap_ports["bottom"]
    ring = synapse.info["nmos_ring"].moved(synapse_x, low_b)
    ring_x = synapse_box.x1
    tie_y = route.snap((ring.y0 + ring.y1) // 2)
    if not bottom.y0 + 500 <= tie_y <= bottom.y1 - 500:
        raise GeneratorError("the capacitor's bottom plate does not face the synapse's p+ ring")
    # metal 1 from the synapse's right ring side to the tab, up through via and via2
    x_tab = (bottom.x0 + bottom.x1) // 2
    cell.rect("met1", ring_x - METAL_WIDTH // 2, tie_y - 200, x_tab + 200, tie_y + 200)
    route.via(cell, "met1", "met3", x_tab, tie_y)

    # supply straps left of the block, tied to each tile row's rings on metal 1
    vss_x = -STRAP_GAP - STRAP // 2
    vdd_x = vss_x - STRAP_GAP
    rows = []
    for word in range(words):
        rows.append((word * height, word % 2 == 1, bit))
    rows.append((low_a, True, bitline))
    rows.append((low_b, False, search))
    for y0, flip, tile in rows:
        for net, ring_key, x in (("vss", "nmos_ring", vss_x), ("vdd", "pmos_ring", vdd_x)):
            box = placed(tile, tile.info[ring_key], 0, y0, flip)
            y = route.snap((box.y0 + box.y1) // 2)
            cell.rect("met1", x - STRAP // 2, y - 200, box.x0 + METAL_WIDTH, y + 200)
            route.via(cell, "met1", "met2", x, y)
    low = low_b - 2000
    for net, x in (("vss", vss_x), ("vdd", vdd_x)):
        cell.rect("met2", x - STRAP // 2, low, x + STRAP // 2, array_top)
        pins.append((net, "met2", x))

    # one high-voltage marker over all of it
    cell.add("hvi", cell.layer_bbox("hvi"))

    # pins: word lines and strip-wide controls left, data lines down, matches right, precharge up
    block = cell.bbox()
    for word in range(words):
        track = one(row_ports[word], f"match{word}", "met3")
        cell.rect("met3", track.x1 - 5, track.y0, block.x1, track.y1)
        cell.add_port(f"match{word}", "met3", Box(block.x1 - PIN, track.y0, block.x1, track.y1))
        wl = wl_ports[word]
        cell.rect("met3", block.x0, wl.y0, 5, wl.y1)
        cell.add_port(f"wl{word}", "met3", Box(block.x0, wl.y0, block.x0 + PIN, wl.y1))
    for net, ports in (("we", column_ports[0]), ("pch_n", column_ports[0]), ("se", column_ports[0])):
        track = one(ports, net, "met3")
        cell.rect("met3", block.x0, track.y0, track.x0 + 5, track.y1)
        cell.add_port(net, "met3", Box(block.x0, track.y0, block.x0 + PIN, track.y1))
    for column in range(bits):
        for net in ("wd", "rd", "sd"):
            x = column * width + COLUMN_LINES[net]
            down(cell, f"{net}{column}", x, low_b, block)
    for net, x in GATE_LINES.items():
        down(cell, net, gate_x + x, low_b, block)
    for net, x in SYNAPSE_LINES.items():
        down(cell, net, synapse_x + x, low_b, block)
    x = bits * width + PRE_LINE
    cell.rect("met4", x - LINE // 2, array_top - 5, x + LINE // 2, block.y1)
    cell.add_port("pre_n", "met4", Box(x - LINE // 2, block.y1 - PIN, x + LINE // 2, block.y1))
    for net, layer, x in pins:
        cell.rect(layer, x - STRAP // 2, block.y0, x + STRAP // 2, low + 5)
        cell.add_port(net, layer, Box(x - STRAP // 2, block.y0, x + STRAP // 2, block.y0 + PIN))
    return cell


def placed(tile, box, x, y0, flip):
    """A box of `tile` where the tile is placed with its tile box from y0 up, mirrored if `flip`."""
    return box.flipped().moved(x, y0 + tile.info["tile"].height) if flip else box.moved(x, y0)


def one(ports, net, layer):
    found = [port.box for port in ports if port.net == net and port.layer == layer]
    if len(found) != 1:
        raise GeneratorError(f"expected one {layer} port {net}, found {len(found)}")
    return found[0]


def centre_y(box):
    return route.snap((box.y0 + box.y1) // 2)


def track_at(ports, net, x):
    box = one(ports, net, "met3")
    if not (box.x0 <= x - TRACK // 2 and x + TRACK // 2 <= box.x1):
        raise GeneratorError(f"track {net} does not reach x = {x} nm")
    return centre_y(box)


def down(cell, net, x, low, block):
    """A metal 4 line from the bottom tile row down to the block's edge, with its pin there."""
    cell.rect("met4", x - LINE // 2, block.y0, x + LINE // 2, low + 5)
    cell.add_port(net, "met4", Box(x - LINE // 2, block.y0, x + LINE // 2, block.y0 + PIN))
