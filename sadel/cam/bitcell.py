"""The CAM bit cell drawn for arrays, and the core of bit cells that the array generator tiles.

The cell is three horizontal diffusion strips crossed by four vertical gates. The
compare strip (ml, slb, c0, qb, vss, q, c1, sl, ml) lies on the p+ tap row at the
bottom, the storage strip (bl, wl, q, qb, vss, q, qb, wl, blb) above it, and the
pull-up strip (q, qb, vdd, q, qb) in the n-well at the top, on the n+ tap row. The
two middle gates run through all three strips as qb and q. Words alternate upright
and mirrored, so that neighbouring words share a tap row, and cells abut side by
side without a gap in their rails or lines.

Lines: wl, ml and the rails run across on metal 1, bl, blb, sl and slb run up on
metal 2. The latch's cross-coupling is on li, with one metal 1 jumper from qb to
the gate of the q-side pull-down.
"""

from ..cell import Box, Cell, spread
from ..tech import RULES as R, GeneratorError
from . import circuit

GENERATOR = "sadel.cam.bitcell"
NFET, PFET = circuit.NFET, circuit.PFET

WIDTH = 3830
HEIGHT = 4470

# gate columns, left to right: wl or slb, qb, q, wl or sl
GATES = (435, 1275, 2055, 2895)
L = 500
DIFF_X = (150, 3680)
# diffusion and tap rows, in y
COMPARE_Y = (755, 1355)
STORAGE_Y = (1905, 2505)
PULL_DOWN_TOP = 2905
# the pull-downs' width ends 250 nm either side of their gates, poly.7's overhang
WIDE_X = (1025, 2805)
PULL_UP_Y = (3575, 3995)
PULL_UP_X = (990, 2840)
# licon.7's enclosure lies along the row, so the cuts may touch both edges across it
TAP_HALF = 85

# contact columns in the diffusion: the ends, the node between the first two gates,
# the rail between the middle two, the node between the last two
CONTACT_X = {"left": 210, "q": 1050, "rail": 1830, "qb": 2610, "right": 3450}
CONTACT_Y = {"compare": 970, "storage": 2120, "rail": 1965, "pull_up": 3700}
# poly contacts: sl and slb under the compare strip, qb's jumper between the n strips,
# wl and q between the storage strip and the n-well
GATE_CONTACT_Y = {"search": 395, "jumper": 1545, "word": 2695, "q": 3095}

# metal 2 lines, their centres
LINES = {"bl": 295, "slb": 700, "sl": 3130, "blb": 3535}
LINE_WIDTH = R["via"] + 2 * R["met2_enc_via"]
# metal 1 lines across, as (y0, y1)
ML_Y = (940, 1170)
WL_Y = (2665, 2895)
RAIL = 115
JUMPER_Y = (1515, 1745)

NWELL_Y0 = PULL_UP_Y[0] - R["nwell_enc_mv_pdiff"]
# implant boundaries: psdm on the p+ row, nsdm over both n strips, psdm over the pull-ups
# and nsdm on the n+ row, butted
PSDM_TOP = TAP_HALF + R["implant_enc_diff"]
PULL_UP_PSDM = (PULL_UP_Y[0] - R["implant_enc_diff"], 4130)

CUT = R["licon"]
# half of mcon.2 from the cell's side, so cuts of abutting cells keep their spacing
TAP_MARGIN = 100
# li.6's minimum area over one cut, with 5 nm to spare
PAD_EXTEND = 85


def square(cell, layer, x, y, size=CUT):
    return cell.rect(layer, x, y, x + size, y + size)


def pad(cell, x, y):
    """li over one cut at (x, y), lengthened in y."""
    return cell.rect("li", x, y - PAD_EXTEND, x + CUT, y + CUT + PAD_EXTEND)


def diffusion_contact(cell, x, y):
    square(cell, "licon", x, y)
    pad(cell, x, y)


def gate_contact(cell, column, y, mcon=False):
    """A poly contact at the centre of gate `column`, with its npc and li."""
    x = GATES[column] + (L - CUT) // 2
    square(cell, "licon", x, y)
    enclosure = R["npc_enc_licon"]
    cell.rect("npc", x - enclosure, y - enclosure, x + CUT + enclosure, y + CUT + enclosure)
    pad(cell, x, y)
    if mcon:
        square(cell, "mcon", x, y)
    return x


def via_pad(cell, x, y):
    """A via at centre (x, y) and the metal 1 landing that it needs, which is returned."""
    half = R["via"] // 2
    cell.rect("via", x - half, y - half, x + half, y + half)
    return Box(x - half - R["met1_enc_via"], y - half - R["met1_enc_via_one"],
               x + half + R["met1_enc_via"], y + half + R["met1_enc_via_one"])


def tap_row(cell, y):
    """A whole tap row centred on y, with its cuts, li and metal 1 rail, and its implant."""
    cell.rect("tap", 0, y - TAP_HALF, WIDTH, y + TAP_HALF)
    for x in spread(TAP_MARGIN, WIDTH - TAP_MARGIN, CUT, R["mcon_space"]):
        square(cell, "licon", x, y - CUT // 2)
        square(cell, "mcon", x, y - CUT // 2)
    cell.rect("li", 0, y - CUT // 2, WIDTH, y + CUT // 2)
    cell.rect("met1", 0, y - RAIL, WIDTH, y + RAIL)


def add_devices(cell, devices):
    """Instances of (model, drain, gate, source, (W, L) in um), each on its rail's body."""
    for model, drain, gate, source, (w, l) in devices:
        body = "vss" if model == NFET else "vdd"
        cell.add_instance(model, (drain, gate, source, body), w=round(w * 1000), l=round(l * 1000))


def bit_cell():
    """One upright bit cell, its p+ row centred on y = 0 and its n+ row on y = HEIGHT."""
    cell = Cell("cam_bit_array", generator=GENERATOR)

    # diffusion: compare strip, storage strip with the pull-downs' width, pull-ups
    cell.rect("diff", DIFF_X[0], COMPARE_Y[0], DIFF_X[1], COMPARE_Y[1])
    cell.rect("diff", DIFF_X[0], STORAGE_Y[0], DIFF_X[1], STORAGE_Y[1])
    cell.rect("diff", WIDE_X[0], STORAGE_Y[0], WIDE_X[1], PULL_DOWN_TOP)
    cell.rect("diff", PULL_UP_X[0], PULL_UP_Y[0], PULL_UP_X[1], PULL_UP_Y[1])

    # gates: the middle two run through all three strips, the outer two are cut
    # between the compare and storage strips
    extension = R["poly_ext_gate"]
    poly_pad = R["poly_enc_licon_one"]
    for column in (1, 2):
        cell.rect("poly", GATES[column], COMPARE_Y[0] - extension, GATES[column] + L,
                  PULL_UP_Y[1] + extension)
    for column in (0, 3):
        cell.rect("poly", GATES[column], GATE_CONTACT_Y["search"] - poly_pad, GATES[column] + L,
                  COMPARE_Y[1] + extension)
        cell.rect("poly", GATES[column], STORAGE_Y[0] - extension, GATES[column] + L,
                  GATE_CONTACT_Y["word"] + CUT + poly_pad)

    # diffusion contacts
    for key in ("left", "rail", "right"):
        diffusion_contact(cell, CONTACT_X[key], CONTACT_Y["compare"])
    for key in ("left", "q", "qb", "right"):
        diffusion_contact(cell, CONTACT_X[key], CONTACT_Y["storage"])
    diffusion_contact(cell, CONTACT_X["rail"], CONTACT_Y["rail"])
    for key in ("q", "rail", "qb"):
        diffusion_contact(cell, CONTACT_X[key], CONTACT_Y["pull_up"])

    # vss from both n strips down to the p+ row, vdd up to the n+ row, on li
    rail_x = CONTACT_X["rail"]
    cell.rect("li", rail_x, -CUT // 2, rail_x + CUT, CONTACT_Y["rail"] + CUT + PAD_EXTEND)
    cell.rect("li", rail_x, CONTACT_Y["pull_up"] - PAD_EXTEND, rail_x + CUT, HEIGHT + CUT // 2)

    # q: storage node up to the pull-up, across to the q gate
    q_x = CONTACT_X["q"]
    cell.rect("li", q_x, CONTACT_Y["storage"] - PAD_EXTEND, q_x + CUT,
              CONTACT_Y["pull_up"] + CUT + PAD_EXTEND)
    q_gate = gate_contact(cell, 2, GATE_CONTACT_Y["q"])
    cell.rect("li", q_x, GATE_CONTACT_Y["q"], q_gate + CUT, GATE_CONTACT_Y["q"] + CUT)

    # qb: storage node up to the pull-up, down to a metal 1 jumper to the qb gate
    qb_x = CONTACT_X["qb"]
    jumper = GATE_CONTACT_Y["jumper"]
    cell.rect("li", qb_x, jumper - PAD_EXTEND, qb_x + CUT, CONTACT_Y["pull_up"] + CUT + PAD_EXTEND)
    square(cell, "mcon", qb_x, jumper)
    qb_gate = gate_contact(cell, 1, jumper, mcon=True)
    enclosure = R["met1_enc_mcon_one"]
    cell.rect("met1", qb_gate - enclosure, JUMPER_Y[0], qb_x + CUT + enclosure, JUMPER_Y[1])

    # word line: both access gates to metal 1 across the cell
    for column in (0, 3):
        gate_contact(cell, column, GATE_CONTACT_Y["word"], mcon=True)
    cell.rect("met1", 0, WL_Y[0], WIDTH, WL_Y[1])

    # match line: both ends of the compare strip to metal 1 across the cell
    for key in ("left", "right"):
        square(cell, "mcon", CONTACT_X[key], CONTACT_Y["compare"])
    cell.rect("met1", 0, ML_Y[0], WIDTH, ML_Y[1])

    # bit lines from the storage strip's ends, search lines from the compare gates
    centre = CONTACT_Y["storage"] + CUT // 2
    for net, key in (("bl", "left"), ("blb", "right")):
        square(cell, "mcon", CONTACT_X[key], CONTACT_Y["storage"])
        cell.add("met1", via_pad(cell, LINES[net], centre))
    search = GATE_CONTACT_Y["search"]
    for net, column in (("slb", 0), ("sl", 3)):
        x = gate_contact(cell, column, search, mcon=True)
        landing = via_pad(cell, LINES[net], search + CUT // 2)
        cell.add("met1", landing.union(Box(x - R["met1_enc_mcon"], search - enclosure,
                                           x + CUT + R["met1_enc_mcon"], search + CUT + enclosure)))
    for x in LINES.values():
        cell.rect("met2", x - LINE_WIDTH // 2, 0, x + LINE_WIDTH // 2, HEIGHT)

    # the tap rows, wells and implants are drawn whole about the rows' centres, so that
    # the mirrored neighbour draws the same shapes and an array's edge rows are complete
    tap_row(cell, 0)
    tap_row(cell, HEIGHT)
    cell.rect("psdm", 0, -PSDM_TOP, WIDTH, PSDM_TOP)
    cell.rect("nsdm", 0, PSDM_TOP, WIDTH, PULL_UP_PSDM[0])
    cell.rect("psdm", 0, PULL_UP_PSDM[0], WIDTH, PULL_UP_PSDM[1])
    cell.rect("nsdm", 0, PULL_UP_PSDM[1], WIDTH, 2 * HEIGHT - PULL_UP_PSDM[1])
    cell.rect("nwell", 0, NWELL_Y0, WIDTH, 2 * HEIGHT - NWELL_Y0)

    devices = [
        (NFET, "ml", "slb", "c0", circuit.COMPARE),
        (NFET, "c0", "qb", "vss", circuit.COMPARE),
        (NFET, "c1", "q", "vss", circuit.COMPARE),
        (NFET, "ml", "sl", "c1", circuit.COMPARE),
        (NFET, "bl", "wl", "q", circuit.CELL_ACCESS),
        (NFET, "q", "qb", "vss", circuit.CELL_PULL_DOWN),
        (NFET, "qb", "q", "vss", circuit.CELL_PULL_DOWN),
        (NFET, "blb", "wl", "qb", circuit.CELL_ACCESS),
        (PFET, "q", "qb", "vdd", circuit.CELL_PULL_UP),
        (PFET, "qb", "q", "vdd", circuit.CELL_PULL_UP),
    ]
    add_devices(cell, devices)
    for net in ("bl", "blb", "sl", "slb", "wl", "ml", "vdd", "vss"):
        cell.add_pin(net)
    cell.info["tile"] = Box(0, 0, WIDTH, HEIGHT)
    return cell


# the ring's sides from the rows' ends: mvnsd to mvpsd, which the n+ rows need
RING_GAP = 760
RING_WIDTH = 2 * TAP_HALF
# supply straps left of the ring, with a row of vias on a landing at each rail
STRAP = 600
STRAP_GAP = 800
STRAP_LANDING = R["via"] // 2 + R["met1_enc_via_one"]


def strap_vias(cell, x, y):
    inset = R["met2_enc_via"]
    cell.rect("met1", x - STRAP // 2, y - STRAP_LANDING, x + STRAP // 2, y + STRAP_LANDING)
    for left in spread(x - STRAP // 2 + inset, x + STRAP // 2 - inset, R["via"], R["via_space"]):
        cell.rect("via", left, y - R["via"] // 2, left + R["via"], y + R["via"] // 2)


def core(words, bits, name=None):
    """words x bits cells, word 0 upright at the bottom, in one p+ ring.

    The ring's bottom side is word 0's p+ row and its top side the top word's where
    that row is p+. Its left and right sides carry no metal, so that the match, word
    and rail lines leave the core on metal 1 across them.
    """
    if words < 1 or bits < 1:
        raise GeneratorError(f"a core of {words} x {bits} cells has no cell")
    cell = Cell(name or f"cam_core_{words}x{bits}", generator=GENERATOR)
    unit = bit_cell()
    for word in range(words):
        flip = word % 2 == 1
        dy = (word + 1) * HEIGHT if flip else word * HEIGHT
        for bit in range(bits):
            nets = {"bl": f"bl{bit}", "blb": f"blb{bit}", "sl": f"sl{bit}", "slb": f"slb{bit}",
                    "wl": f"wl{word}", "ml": f"ml{word}"}
            nets.update({net: f"{net}_{word}_{bit}" for net in ("q", "qb", "c0", "c1")})
            cell.place(unit, bit * WIDTH, dy, nets=nets, flip=flip)

    right = bits * WIDTH
    top = words * HEIGHT
    outer_x = (-RING_GAP - RING_WIDTH, right + RING_GAP + RING_WIDTH)

    # rows: p+ rows reach the ring's sides, n+ rows get their well's and implant's ends
    for row in range(words + 1):
        y = row * HEIGHT
        if row % 2 == 0:
            cell.rect("tap", outer_x[0], y - TAP_HALF, outer_x[1], y + TAP_HALF)
            cell.rect("li", outer_x[0], y - CUT // 2, outer_x[1], y + CUT // 2)
            cell.rect("psdm", outer_x[0] - R["implant_enc_diff"], y - PSDM_TOP,
                      outer_x[1] + R["implant_enc_diff"], y + PSDM_TOP)
        else:
            well = HEIGHT - NWELL_Y0
            cell.rect("nwell", -R["nwell_enc_mv_ntap"], y - well, right + R["nwell_enc_mv_ntap"],
                      y + well)
            cell.rect("nsdm", -R["implant_enc_diff"], y - TAP_HALF - R["implant_enc_diff"],
                      right + R["implant_enc_diff"], y + TAP_HALF + R["implant_enc_diff"])

    # the ring's sides, and its top where the top row is an n+ row
    well_top = top + HEIGHT - NWELL_Y0
    ring_top = top if words % 2 == 0 else well_top + R["mv_ptap_to_nwell"] + TAP_HALF
    if words % 2 == 1:
        cell.rect("tap", outer_x[0], ring_top - TAP_HALF, outer_x[1], ring_top + TAP_HALF)
        cell.rect("li", outer_x[0], ring_top - CUT // 2, outer_x[1], ring_top + CUT // 2)
        cell.rect("met1", outer_x[0], ring_top - RAIL, outer_x[1], ring_top + RAIL)
        for x in spread(outer_x[0] + TAP_MARGIN, outer_x[1] - TAP_MARGIN, CUT, R["mcon_space"]):
            square(cell, "licon", x, ring_top - CUT // 2)
            square(cell, "mcon", x, ring_top - CUT // 2)
        cell.rect("psdm", outer_x[0] - R["implant_enc_diff"], ring_top - PSDM_TOP,
                  outer_x[1] + R["implant_enc_diff"], ring_top + PSDM_TOP)
    for x0 in outer_x[0], right + RING_GAP:
        cell.rect("tap", x0, 0, x0 + RING_WIDTH, ring_top)
        cell.rect("li", x0 + TAP_HALF - CUT // 2, 0, x0 + TAP_HALF + CUT // 2, ring_top)
        cell.rect("psdm", x0 - R["implant_enc_diff"], 0, x0 + RING_WIDTH + R["implant_enc_diff"],
                  ring_top)
        for row in range(0, words + 1, 2):
            low = row * HEIGHT + TAP_HALF + TAP_MARGIN
            high = min((row + 2) * HEIGHT, ring_top) - TAP_HALF - TAP_MARGIN
            for y in spread(low, high, CUT, R["licon_space"]):
                square(cell, "licon", x0 + TAP_HALF - CUT // 2, y)
    for row in range(0, words + 1, 2):
        y = row * HEIGHT
        for x0, x1 in ((outer_x[0], 0), (right, outer_x[1])):
            for x in spread(x0 + TAP_MARGIN, x1 - TAP_MARGIN, CUT, R["mcon_space"]):
                square(cell, "licon", x, y - CUT // 2)
    cell.add("hvi", Box(outer_x[0], -TAP_HALF, outer_x[1], ring_top + TAP_HALF).grown(
        R["hvi_enc_diff"]))

    # rails out across the ring's left side to a metal 2 strap each, vss nearer
    straps = {"vss": outer_x[0] - STRAP_GAP - STRAP // 2}
    straps["vdd"] = straps["vss"] - STRAP_GAP - STRAP
    rails = [("vss" if row % 2 == 0 else "vdd", row * HEIGHT, 0) for row in range(words + 1)]
    if words % 2 == 1:
        rails.append(("vss", ring_top, outer_x[0]))
    for net, y, end in rails:
        cell.rect("met1", straps[net] - STRAP // 2, y - RAIL, end, y + RAIL)
        strap_vias(cell, straps[net], y)
    low = min(y for _, y, _ in rails) - STRAP_LANDING
    high = max(y for _, y, _ in rails) + STRAP_LANDING
    for net, x in straps.items():
        strap = cell.rect("met2", x - STRAP // 2, low, x + STRAP // 2, high)
        cell.add_port(net, "met2", strap)

    # word lines out to the left edge, match lines to the right edge
    left = straps["vdd"] - STRAP // 2
    edge = outer_x[1] + R["hvi_enc_diff"]
    for word in range(words):
        for net, (y0, y1), x0, x1 in (("wl", WL_Y, left, 0), ("ml", ML_Y, right, edge)):
            box = Box(x0, y0, x1, y1)
            box = box.flipped().moved(0, (word + 1) * HEIGHT) if word % 2 else box.moved(0, word * HEIGHT)
            cell.add("met1", box)
            end = Box(x0, box.y0, x0 + LINE_WIDTH, box.y1) if net == "wl" else \
                Box(x1 - LINE_WIDTH, box.y0, x1, box.y1)
            cell.add_port(f"{net}{word}", "met1", end)

    # column lines at the core's top and bottom edges
    for bit in range(bits):
        for net, x in LINES.items():
            x0 = bit * WIDTH + x - LINE_WIDTH // 2
            cell.add_port(f"{net}{bit}", "met2", Box(x0, 0, x0 + LINE_WIDTH, LINE_WIDTH))
    cell.info["tile"] = Box(0, 0, right, top)
    return cell
