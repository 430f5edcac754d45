"""The CAM row periphery drawn at the word pitch, to stand right of a core.

A tile holds one word's match-line sense: the precharge, the keeper and two
inverters. The n-fets lie on a strip above the p+ row, the p-fets on a strip in
the n-well above it, and the keeper on a strip of its own under the n+ row, with
its 8 um gate along the strip. The inverters' p-fets are drawn as two fingers
each, so that both strips fit the bit cell's height, and the n-fets share their
gate columns. The mlb gates run up into the keeper's gate, so the keeper needs no
contact of its own. Tiles stack mirrored like the core's words and share their
tap rows, wells and implants, and the metal 2 lines of pre_n and the supplies run
through the stack.
"""

from ..cell import Box, Cell, spread
from ..tech import RULES as R, GeneratorError
from . import circuit
from .bitcell import CUT, HEIGHT, LINE_WIDTH, ML_Y, PAD_EXTEND, PSDM_TOP, RAIL, TAP_HALF, add_devices, pad, \
    square, via_pad

GENERATOR = "sadel.cam.rows"
NFET, PFET = circuit.NFET, circuit.PFET


def nm(value):
    return round(value * 1000)


L = nm(circuit.LOGIC_N[1])
N_WIDTH = nm(circuit.LOGIC_N[0])
FINGER = nm(circuit.LOGIC_P[0]) // 2
KEEPER_W, KEEPER_L = nm(circuit.KEEPER[0]), nm(circuit.KEEPER[1])

# strips and well, in y. The n strip's hvntm keeps its spacing from the mirrored
# neighbour's across the p+ row
N_Y0 = max(TAP_HALF + R["mv_ndiff_to_mv_ptap"], R["hvntm_space"] // 2 + R["hvntm_enc_mv_ndiff"])
N_Y = (N_Y0, N_Y0 + N_WIDTH)
NWELL_Y0 = N_Y[1] + R["mv_ndiff_to_nwell"]
P_Y = (NWELL_Y0 + R["nwell_enc_mv_pdiff"], NWELL_Y0 + R["nwell_enc_mv_pdiff"] + FINGER)
# the keeper's poly clears the p strip's gate ends by poly.2
KEEPER_Y0 = P_Y[1] + 2 * R["poly_ext_gate"] + R["poly_space"]
KEEPER_Y = (KEEPER_Y0, KEEPER_Y0 + KEEPER_W)
# the n+ row's implant is the p+ row's mirrored
NSDM_Y0 = HEIGHT - PSDM_TOP
# the n+ row's well, drawn whole about the row so that the stack's top is closed
ROW_WELL = TAP_HALF + R["nwell_enc_mv_ntap"]

# poly contacts: ml and mlb midway between the strips' licon.14 and licon.9 limits, pre_n
# under the p strip's left end
BETWEEN_Y = (N_Y[1] + R["poly_licon_to_diff"] + P_Y[0] - R["poly_licon_to_pdiff"] - CUT) // 10 * 5
PRE_Y = 450

# contact columns and gates, in x
X0 = R["nwell_enc_mv_pdiff"]
END = R["diff_enc_licon_one"] + CUT + R["licon_to_gate"]
PITCH = L + CUT + 2 * R["licon_to_gate"]
# p strip gates: pre_n, ml, ml, mlb, mlb; the n strip has the middle two. Its contact
# columns are ml, vdd, mlb, vdd, match, vdd
P_GATES = [X0 + END + index * PITCH for index in range(5)]
COLUMNS = [gate - R["licon_to_gate"] - CUT for gate in P_GATES] + [P_GATES[-1] + L + R["licon_to_gate"]]
P_X = (X0, COLUMNS[-1] + CUT + R["diff_enc_licon_one"])
N_X = (COLUMNS[2] - R["diff_enc_licon_one"], COLUMNS[4] + CUT + R["diff_enc_licon_one"])
KEEPER_GATE = (P_GATES[0], P_GATES[0] + KEEPER_L)
KEEPER_X = (X0, KEEPER_GATE[1] + END)
KEEPER_COLUMNS = (COLUMNS[0], KEEPER_GATE[1] + R["licon_to_gate"])
WIDTH = KEEPER_X[1] + R["nwell_enc_mv_pdiff"]

# metal 2 lines, their centres; the supplies' lie under the keeper, clear of the strips
LINES = {"pre_n": P_GATES[0] + L // 2, "vss": 5200, "vdd": 5900}
# metal 1 outputs across, as (y0, y1)
MLB_Y = ML_Y
MATCH_Y = (2510, 2740)
WORD_NETS = ("ml", "match", "mlb")
# from a core's right edge to the tiles: its n+ rows' wells reach 330 nm past that edge, and
# 5 V wells keep 2 um apart
CORE_GAP = R["nwell_enc_mv_ntap"] + R["mv_nwell_space"]


def tap_row(cell, y):
    """A tap row centred on y over the strips' length, its rail across the tile."""
    inset = R["tap_enc_licon_one"]
    cell.rect("tap", X0, y - TAP_HALF, KEEPER_X[1], y + TAP_HALF)
    for x in spread(X0 + inset, KEEPER_X[1] - inset, CUT, R["mcon_space"]):
        square(cell, "licon", x, y - CUT // 2)
        square(cell, "mcon", x, y - CUT // 2)
    cell.rect("li", X0, y - CUT // 2, KEEPER_X[1], y + CUT // 2)
    cell.rect("met1", 0, y - RAIL, WIDTH, y + RAIL)


def column(cell, x, y0, y1):
    """Diffusion contacts up a column of a strip from y0 to y1, returned as the li over them."""
    enclosure = R["diff_enc_licon_one"]
    cuts = spread(y0 + enclosure, y1 - enclosure, CUT, R["licon_space"])
    for y in cuts:
        square(cell, "licon", x, y)
    return Box(x, cuts[0] - R["li_enc_licon_one"], x + CUT, cuts[-1] + CUT + R["li_enc_licon_one"])


def poly_contact(cell, x, y):
    """A poly contact with its corner at (x, y), and its npc."""
    square(cell, "licon", x, y)
    enclosure = R["npc_enc_licon"]
    cell.rect("npc", x - enclosure, y - enclosure, x + CUT + enclosure, y + CUT + enclosure)


def row_cell():
    """One word's row periphery, upright, its p+ row centred on y = 0 and its n+ row on y = HEIGHT."""
    cell = Cell("cam_row_tile", generator=GENERATOR)

    # diffusion: n strip, p strip, keeper
    cell.rect("diff", N_X[0], N_Y[0], N_X[1], N_Y[1])
    cell.rect("diff", P_X[0], P_Y[0], P_X[1], P_Y[1])
    cell.rect("diff", KEEPER_X[0], KEEPER_Y[0], KEEPER_X[1], KEEPER_Y[1])

    # gates: pre_n and the ml pair end under the keeper's poly, the mlb pair runs up into it,
    # and the ml pair is joined between the strips
    extension = R["poly_ext_gate"]
    poly_pad = R["poly_enc_licon_one"]
    pre_n, ml_p, ml_n, mlb_n, mlb_p = P_GATES
    keeper_poly = cell.rect("poly", KEEPER_GATE[0], KEEPER_Y[0] - extension, KEEPER_GATE[1],
                            KEEPER_Y[1] + extension)
    gate_top = P_Y[1] + extension
    cell.rect("poly", pre_n, PRE_Y - poly_pad, pre_n + L, gate_top)
    cell.rect("poly", ml_p, BETWEEN_Y - poly_pad, ml_p + L, gate_top)
    cell.rect("poly", ml_n, N_Y[0] - extension, ml_n + L, gate_top)
    cell.rect("poly", ml_p, BETWEEN_Y - poly_pad, ml_n + L, BETWEEN_Y + CUT + poly_pad)
    cell.rect("poly", mlb_n, N_Y[0] - extension, mlb_n + L, keeper_poly.y0 + extension)
    cell.rect("poly", mlb_p, P_Y[0] - extension, mlb_p + L, keeper_poly.y0 + extension)

    # diffusion contacts, with the li of each column
    li = {}
    for index, x in enumerate(COLUMNS):
        li[("p", index)] = column(cell, x, P_Y[0], P_Y[1])
    for index in (2, 3, 4):
        li[("n", index)] = column(cell, COLUMNS[index], N_Y[0], N_Y[1])
    for side, x in enumerate(KEEPER_COLUMNS):
        li[("keeper", side)] = column(cell, x, KEEPER_Y[0], KEEPER_Y[1])

    # vdd up to the n+ row, vss down to the p+ row
    for box in (li[("p", 1)], li[("p", 3)], li[("p", 5)], li[("keeper", 1)]):
        cell.rect("li", box.x0, box.y0, box.x1, HEIGHT + CUT // 2)
    box = li[("n", 3)]
    cell.rect("li", box.x0, -CUT // 2, box.x1, box.y1)

    # mlb and match: the n and p columns joined
    for index in (2, 4):
        cell.rect("li", COLUMNS[index], li[("n", index)].y0, COLUMNS[index] + CUT, li[("p", index)].y1)

    # ml: in on metal 1 to the left column, which runs up to the keeper, and across to its gates
    ml_x = COLUMNS[0]
    centre = (ML_Y[0] + ML_Y[1]) // 2
    square(cell, "mcon", ml_x, centre - CUT // 2)
    cell.rect("li", ml_x, centre - CUT // 2 - PAD_EXTEND, ml_x + CUT, li[("keeper", 0)].y1)
    cell.rect("met1", 0, ML_Y[0], ml_x + CUT + R["met1_enc_mcon_one"], ML_Y[1])
    ml_gate = ml_p + (L - CUT) // 2
    poly_contact(cell, ml_gate, BETWEEN_Y)
    pad(cell, ml_gate, BETWEEN_Y)
    cell.rect("li", ml_x, BETWEEN_Y, ml_gate + CUT, BETWEEN_Y + CUT)

    # mlb: across to the gate between the strips, out on metal 1
    mlb_x = COLUMNS[2]
    mlb_gate = mlb_n + (L - CUT) // 2
    poly_contact(cell, mlb_gate, BETWEEN_Y)
    pad(cell, mlb_gate, BETWEEN_Y)
    cell.rect("li", mlb_x, BETWEEN_Y, mlb_gate + CUT, BETWEEN_Y + CUT)
    square(cell, "mcon", mlb_x, centre - CUT // 2)
    mlb = cell.rect("met1", mlb_x - R["met1_enc_mcon_one"], MLB_Y[0], WIDTH, MLB_Y[1])

    # match out on metal 1
    match_x = COLUMNS[4]
    square(cell, "mcon", match_x, (MATCH_Y[0] + MATCH_Y[1]) // 2 - CUT // 2)
    match = cell.rect("met1", match_x - R["met1_enc_mcon_one"], MATCH_Y[0], WIDTH, MATCH_Y[1])

    # pre_n: gate contact to its line
    pre_x = pre_n + (L - CUT) // 2
    poly_contact(cell, pre_x, PRE_Y)
    pad(cell, pre_x, PRE_Y)
    square(cell, "mcon", pre_x, PRE_Y)
    cell.add("met1", via_pad(cell, LINES["pre_n"], PRE_Y + CUT // 2))

    # supply lines, each on its own rail
    for net, y in (("vss", 0), ("vdd", HEIGHT)):
        cell.add("met1", via_pad(cell, LINES[net], y))
    # the lines reach past the rails' vias, so that the stack's end vias are enclosed
    reach = R["via"] // 2 + R["met2_enc_via_one"]
    lines = {net: cell.rect("met2", x - LINE_WIDTH // 2, -reach, x + LINE_WIDTH // 2, HEIGHT + reach)
             for net, x in LINES.items()}

    # tap rows, implants and well
    tap_row(cell, 0)
    tap_row(cell, HEIGHT)
    cell.rect("psdm", 0, -PSDM_TOP, WIDTH, PSDM_TOP)
    cell.rect("nsdm", 0, PSDM_TOP, WIDTH, NWELL_Y0)
    cell.rect("psdm", 0, NWELL_Y0, WIDTH, NSDM_Y0)
    cell.rect("nsdm", 0, NSDM_Y0, WIDTH, 2 * HEIGHT - NSDM_Y0)
    cell.rect("nwell", 0, NWELL_Y0, WIDTH, HEIGHT)
    cell.rect("nwell", 0, HEIGHT - ROW_WELL, WIDTH, HEIGHT + ROW_WELL)

    # the inverters' p-fets are two fingers each, listed whole
    devices = [
        (PFET, "ml", "pre_n", "vdd", circuit.MATCH_PRECHARGE),
        (NFET, "mlb", "ml", "vss", circuit.LOGIC_N),
        (PFET, "mlb", "ml", "vdd", circuit.LOGIC_P),
        (PFET, "ml", "mlb", "vdd", circuit.KEEPER),
        (NFET, "match", "mlb", "vss", circuit.LOGIC_N),
        (PFET, "match", "mlb", "vdd", circuit.LOGIC_P),
    ]
    add_devices(cell, devices)

    # ports
    cell.add_port("ml", "met1", Box(0, ML_Y[0], LINE_WIDTH, ML_Y[1]))
    line = lines["pre_n"]
    cell.add_port("pre_n", "met2", Box(line.x0, line.y0, line.x1, line.y0 + LINE_WIDTH))
    cell.add_port("match", "met1", Box(WIDTH - LINE_WIDTH, match.y0, WIDTH, match.y1))
    cell.add_port("mlb", "met1", Box(WIDTH - LINE_WIDTH, mlb.y0, WIDTH, mlb.y1))
    for net in ("vdd", "vss"):
        line = lines[net]
        cell.add_port(net, "met2", Box(line.x0, line.y0, line.x1, line.y0 + LINE_WIDTH))
    cell.info["tile"] = Box(0, 0, WIDTH, HEIGHT)
    return cell


def rows(words, name=None):
    """words tiles, word 0 upright at the bottom and odd words mirrored, as in the core."""
    if words < 1:
        raise GeneratorError(f"a stack of {words} rows has no row")
    cell = Cell(name or f"cam_rows_{words}", generator=GENERATOR)
    unit = row_cell()
    for word in range(words):
        flip = word % 2 == 1
        dy = (word + 1) * HEIGHT if flip else word * HEIGHT
        nets = {net: f"{net}{word}" for net in WORD_NETS}
        cell.place(unit, 0, dy, nets=nets, flip=flip)
        for port in unit.ports:
            if port.net in nets:
                box = port.box.flipped() if flip else port.box
                cell.add_port(nets[port.net], port.layer, box.moved(0, dy))

    # shared lines' ports at the bottom edge
    for port in unit.ports:
        if port.net not in WORD_NETS:
            cell.add_port(port.net, port.layer, port.box)
    cell.add("hvi", cell.bbox().grown(R["hvi_enc_diff"]))
    cell.info["tile"] = Box(0, 0, WIDTH, words * HEIGHT)
    return cell
