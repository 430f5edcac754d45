"""The CAM array's layout: a core of bit cells with its periphery pitched to the cell.

The core lies at the origin with the column periphery below it and the row periphery
on its right. Right of the rows, a channel carries each word's mlb down or up on
metal 2 to the any-match gate, a stack of strips whose ring sides fall on the rows'
rails. The match outputs cross the rows and the core on metal 3 to pins on the left
edge, next to the word lines. Metal 3 and metal 4 are free over the core and the
periphery, which use metal 1 and metal 2 only. One p+ ring on vss closes around the
whole array.
"""

from ..cell import Box, Cell
from ..devices import via_stack
from ..guard_ring import METAL_WIDTH, TAP_WIDTH, draw_ring, ring_boxes
from ..strip import TRACK
from ..tech import RULES as R, GeneratorError
from . import bitcell, circuit, gate, periphery, rows

GENERATOR = "sadel.cam.array (python -m sadel layout)"
NAME = "cam_array"

H = bitcell.HEIGHT
LINE = bitcell.LINE_WIDTH
# metal 2 lines in the channels, and the margins either side of them
CHANNEL_PITCH = 800
CHANNEL_MARGIN = 1000
PIN = 400
RING_CLEARANCE = 1000


def directions(words, bits):
    """LEF pin directions of an array of `words` by `bits`."""
    found = {net: "INPUT" for net in circuit.pins(words, bits, False)}
    found.update({f"rd{bit}": "OUTPUT" for bit in range(bits)})
    found.update({f"match{word}": "OUTPUT" for word in range(words)})
    found.update({"syn_in": "OUTPUT", "vdd": "INOUT", "vss": "INOUT"})
    return found


DIRECTIONS = directions(16, 16)


def via(cell, bottom, top, x, y):
    cell.place(via_stack(bottom, top), x, y)


def port(cell, net, layer=None):
    found = [item.box for item in cell.ports if item.net == net and layer in (None, item.layer)]
    if len(found) != 1:
        raise GeneratorError(f"{cell.name}: expected one port {net}, found {len(found)}")
    return found[0]


def layout(words=16, bits=16, name=NAME):
    if words < 2 or bits < 1:
        raise GeneratorError(f"an array of {words} x {bits} cells is too small")
    cell = Cell(name, generator=GENERATOR)
    for net in circuit.pins(words, bits, False):
        cell.add_pin(net)

    # core, column periphery below, row periphery right
    core = bitcell.core(words, bits)
    cell.place(core)
    columns = periphery.columns(bits)
    cell.place(columns)
    right = bits * bitcell.WIDTH
    rows_x = right + rows.CORE_GAP
    stack = rows.rows(words)
    cell.place(stack, rows_x, 0)
    rows_right = rows_x + rows.WIDTH

    # supplies: the columns' rails to the core's straps, the rows' rails over the ring
    straps = {net: port(core, net) for net in ("vdd", "vss")}
    rails = [("vdd", depth) for depth in periphery.N_ROWS] + \
        [("vss", depth) for depth in periphery.P_ROWS[1:]]
    for net, depth in rails:
        strap = straps[net]
        cell.rect("met1", strap.x0, -depth - bitcell.RAIL, 0, -depth + bitcell.RAIL)
        bitcell.strap_vias(cell, (strap.x0 + strap.x1) // 2, -depth)
    low = -periphery.HEIGHT - bitcell.STRAP_LANDING
    for net, strap in straps.items():
        cell.rect("met2", strap.x0, low, strap.x1, strap.y0 + PIN)
    for row in range(words + 1):
        cell.rect("met1", right - 500, row * H - bitcell.RAIL, rows_x + 500, row * H + bitcell.RAIL)

    # match lines from the core to the rows, labelled for the benches
    for word in range(words):
        end = port(core, f"ml{word}")
        box = Box(end.x0, end.y0, rows_x + LINE, end.y1)
        cell.add("met1", box)
        cell.add_label(f"ml{word}", "met1", box)

    # the gate's strips stacked right of the channel, mirrored in turn from y = 0
    strips = gate.strips(words, pitch=H)
    width = max(strip.info["tile"].width for strip in strips)
    strips = gate.strips(words, pitch=H, width=width)
    tree, latch = strips[:-1], strips[-1]
    channel_x = rows_right + CHANNEL_MARGIN
    strips_x = channel_x + words * CHANNEL_PITCH + CHANNEL_MARGIN
    placed, y0 = [], 0
    for index, strip in enumerate([latch] + tree):
        height = strip.info["tile"].height
        flip = index % 2 == 1
        cell.place(strip, strips_x, y0 + height if flip else y0, flip=flip)
        placed.append((strip, y0, flip))
        y0 += height
    stack_top = y0

    def track_y(strip, base, flip, net):
        y = strip.info["track_y"][net]
        return base + strip.info["tile"].height - y if flip else base + y

    tracks = {}
    for strip, base, flip in placed:
        for net in strip.info["track_y"]:
            tracks.setdefault(net, []).append(track_y(strip, base, flip, net))

    # ring sides on the boundaries: p+ on even multiples of the word pitch, n+ on odd ones
    boundaries = sorted({base for _, base, _ in placed} | {stack_top})
    lines_x = {"vss": rows_x + rows.LINES["vss"], "vdd": rows_x + rows.LINES["vdd"]}
    for y in boundaries:
        if y % H:
            raise GeneratorError(f"a ring side of the gate lies off the word pitch at {y} nm")
        net = "vss" if y // H % 2 == 0 else "vdd"
        if y <= words * H:
            start = rows_right - 500
        else:
            # above the rows: the rows' own supply line goes up to meet the ring side
            x = lines_x[net]
            cell.rect("met2", x - LINE // 2, words * H, x + LINE // 2, y + 300)
            via(cell, "met1", "met2", x, y)
            start = x - 300
        cell.rect("met1", start, y - bitcell.RAIL, strips_x + METAL_WIDTH // 2, y + bitcell.RAIL)

    # each word's mlb: metal 1 out of the row, metal 2 along the channel, metal 3 into the strip
    for word in range(words):
        x = channel_x + word * CHANNEL_PITCH
        mlb = port(stack, f"mlb{word}").moved(rows_x, 0)
        y_port = (mlb.y0 + mlb.y1) // 2
        (y_track,) = tracks[f"mlb{word}"]
        cell.rect("met1", rows_right - 100, mlb.y0, x + 200, mlb.y1)
        via(cell, "met1", "met2", x, y_port)
        cell.rect("met2", x - LINE // 2, min(y_port, y_track), x + LINE // 2, max(y_port, y_track))
        via(cell, "met2", "met3", x, y_track)
        cell.rect("met3", x - TRACK // 2, y_track - TRACK // 2, strips_x + 100, y_track + TRACK // 2)

    # the tree's outputs down the right channel to the latch strip
    strips_right = strips_x + width
    outputs = [net for net in latch.info["track_y"] if net.startswith("group")]
    right_x = strips_right + CHANNEL_MARGIN
    for index, net in enumerate(outputs):
        x = right_x + index * CHANNEL_PITCH
        low, high = sorted(tracks[net])
        for y in (low, high):
            via(cell, "met2", "met3", x, y)
            cell.rect("met3", strips_right - 100, y - TRACK // 2, x + TRACK // 2, y + TRACK // 2)
        cell.rect("met2", x - LINE // 2, low, x + LINE // 2, high)

    # match outputs up to metal 3 beside the rows
    match_points = []
    for word in range(words):
        match = port(stack, f"match{word}").moved(rows_x, 0)
        x, y = rows_right + 300, (match.y0 + match.y1) // 2
        cell.rect("met1", rows_right - 100, match.y0, x + 200, match.y1)
        via(cell, "met1", "met3", x, y)
        match_points.append((x, y))

    # one p+ ring around everything, without metal 1 on its left side, which the word lines
    # and the column controls cross
    ring = outer_ring(cell, cell.bbox().grown(RING_CLEARANCE))
    left, bottom = ring.x0 - R["hvi_enc_diff"], ring.y0 - R["hvi_enc_diff"]
    edge, top = ring.x1 + R["hvi_enc_diff"], ring.y1 + R["hvi_enc_diff"]

    # the latch's controls and output to pins on the right edge
    for net in ("lat", "evt", "syn_in"):
        (y,) = tracks[net]
        cell.rect("met3", strips_right - 100, y - TRACK // 2, edge, y + TRACK // 2)
        cell.add_port(net, "met3", Box(edge - PIN, y - TRACK // 2, edge, y + TRACK // 2))

    # match outputs over the rows and the core to the left edge
    for word, (x, y) in enumerate(match_points):
        cell.rect("met3", left, y - TRACK // 2, x + 200, y + TRACK // 2)
        cell.add_port(f"match{word}", "met3", Box(left, y - TRACK // 2, left + PIN, y + TRACK // 2))

    # word lines and the column controls out at the left edge
    for word in range(words):
        box = port(core, f"wl{word}")
        cell.rect("met1", left, box.y0, box.x0 + 5, box.y1)
        cell.add_port(f"wl{word}", "met1", Box(left, box.y0, left + PIN, box.y1))
    for net in ("we", "pch_n", "se"):
        box = port(columns, net)
        cell.rect("met1", left, box.y0, box.x0 + 5, box.y1)
        cell.add_port(net, "met1", Box(left, box.y0, left + PIN, box.y1))

    # data lines and supplies down to the bottom edge, pre_n up to the top, the ring on vss
    for bit in range(bits):
        for net in ("wd", "sd", "rd"):
            box = port(columns, f"{net}{bit}")
            cell.rect("met2", box.x0, bottom, box.x1, box.y1)
            cell.add_port(f"{net}{bit}", "met2", Box(box.x0, bottom, box.x1, bottom + PIN))
    for net, strap in straps.items():
        cell.rect("met2", strap.x0, bottom, strap.x1, low + 5)
        cell.add_port(net, "met2", Box(strap.x0, bottom, strap.x1, bottom + PIN))
    via(cell, "met1", "met2", (straps["vss"].x0 + straps["vss"].x1) // 2, ring.y0 + TAP_WIDTH // 2)
    pre = port(stack, "pre_n").moved(rows_x, 0)
    cell.rect("met2", pre.x0, words * H, pre.x1, top)
    cell.add_port("pre_n", "met2", Box(pre.x0, top - PIN, pre.x1, top))

    cell.add("hvi", cell.layer_bbox("hvi"))
    return cell


def outer_ring(cell, inner):
    """A contacted p+ ring around `inner`, with metal 1 on all but its left side; returns its outer box."""
    ring = Cell("ring")
    outer = draw_ring(ring, inner, "p", "vss")
    left = ring_boxes(outer.grown(-(TAP_WIDTH - METAL_WIDTH) // 2), METAL_WIDTH)[2]
    for layer, box in ring.boxes:
        if layer in ("met1", "mcon") and left.x0 <= box.x0 and box.x1 <= left.x1 and \
                left.y0 <= box.y0 and box.y1 <= left.y1:
            continue
        cell.add(layer, box)
    return outer
