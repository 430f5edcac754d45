"""The CAM column periphery drawn at the bit cell's pitch, for tiling under a core.

A tile is one bit cell wide and hangs below y = 0, where it shares the core's bottom
p+ row. Four bands follow, each of vertical gates across horizontal strips: the write
driver over the bit-line precharge, the inverters of wd, bl and sd, then the sl and slb
drivers. The bands alternate between p+ and n+ rows, so that neighbours share a row.

Lines: we, pch_n, se and the rails run across on metal 1, the column lines and every
per-column input or output run up and down on metal 2.
"""

from ..cell import Box, Cell, spread
from ..tech import RULES as R, GeneratorError
from . import bitcell, circuit
from .bitcell import CUT, L, LINE_WIDTH, LINES, PAD_EXTEND, PSDM_TOP, RAIL, TAP_HALF, WIDTH

GENERATOR = "sadel.cam.periphery"
NFET, PFET = circuit.NFET, circuit.PFET

# every depth below is measured downward from the tile's top edge, y = 0
HEIGHT = 18545
# the n strips either side of the middle p+ row stay 540 nm from its centre, so that the
# hvntm which Magic grows around each keeps its 700 nm spacing across the row
P_ROWS = (0, 9500, HEIGHT)
N_ROWS = (4935, 14065)

# gate columns and the contact columns between them, left edges
GATES = (495, 1275, 2055, 2835)
CONTACTS = (270, 1050, 1830, 2610, 3390)

# diffusion strips as (x0, x1, top, bottom)
STRIPS = {
    "write": (210, 3620, 755, 2755),
    "precharge": (210, 3620, 3580, 4580),
    "inverter_p": (210, 2060, 5290, 7290),
    "sd_p": (2550, 3620, 5290, 7290),
    "inverter_n": (210, 2060, 7960, 8960),
    "sd_n": (2550, 3620, 7960, 8960),
    "sl_n": (990, 3620, 10040, 11040),
    "sl_p": (990, 3620, 11710, 13710),
    "slb_p": (210, 2840, 14420, 16420),
    "slb_n": (210, 2840, 17090, 18090),
}

# gate poly as (column, top, bottom)
POLY = [
    (0, 315, 2885), (1, 315, 2885), (2, 315, 2885), (3, 315, 2885),
    (0, 3095, 4710), (3, 3095, 4710),
    (0, 5160, 9090), (1, 5160, 9090), (3, 5160, 9090),
    (1, 9910, 13840), (2, 9910, 13840), (3, 9910, 13840),
    (0, 14290, 18220), (1, 14290, 18220), (2, 14290, 18220),
]

# tops of the poly contacts' cuts, in the gaps between strips except for the write driver's,
# which are contacted above it because the precharge gates below share its gate columns
GATE_ROWS = {"driver": 395, "pch_n": 3175, "inverter": 7525, "sl": 11230, "slb": 16655}

# metal 1 lines across, as (top, bottom)
LINES_ACROSS = {"we": (365, 595), "pch_n": (3145, 3375), "se": (10310, 10540), "se_low": (17560, 17790)}

# metal 2 tracks between the column lines, their centres; se shares wdb's, below it
TRACKS = {"vss": 1100, "wd": 1500, "vdd": 1900, "wdb": 2300, "se": 2300, "sd": 2700}

WELLS = [(3200, 7620), (11380, 16750)]

# implant boundaries: each gap's lies 110 nm past its poly contacts on the p side (licon.9)
IMPLANTS = [
    ("psdm", -PSDM_TOP, PSDM_TOP), ("nsdm", PSDM_TOP, 3455), ("psdm", 3455, 4715),
    ("nsdm", 4715, 5155), ("psdm", 5155, 7415), ("nsdm", 7415, 9500 - PSDM_TOP),
    ("psdm", 9500 - PSDM_TOP, 9500 + PSDM_TOP), ("nsdm", 9500 + PSDM_TOP, 11550),
    ("psdm", 11550, 13845), ("nsdm", 13845, 14285), ("psdm", 14285, 16545),
    ("nsdm", 16545, HEIGHT - PSDM_TOP), ("psdm", HEIGHT - PSDM_TOP, HEIGHT + PSDM_TOP),
]

HVI_REACH = TAP_HALF + R["hvi_enc_diff"]


class Drawing:
    """A cell drawn in depths below y = 0."""

    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, x1, top, bottom):
        return self.cell.rect(layer, x0, -bottom, x1, -top)

    def cut(self, layer, x, top, size=CUT):
        return self.rect(layer, x, x + size, top, top + size)

    def contact(self, column, strip, reach=(), span=None):
        """Cuts down one contact column of a strip, with li over them and out to `reach`."""
        x = CONTACTS[column]
        _, _, top, bottom = STRIPS[strip]
        top, bottom = span or (top, bottom)
        enclosure = R["diff_enc_licon_one"]
        cuts = spread(top + enclosure, bottom - enclosure, CUT, R["licon_space"])
        for depth in cuts:
            self.cut("licon", x, depth)
        ends = [cuts[0] - PAD_EXTEND, cuts[-1] + CUT + PAD_EXTEND, *reach]
        self.rect("li", x, x + CUT, min(ends), max(ends))
        return x

    def gate_contact(self, column, row, reach=()):
        """A poly contact on gate `column` in gate row `row`, with its npc and li."""
        x = GATES[column] + (L - CUT) // 2
        top = GATE_ROWS[row]
        self.cut("licon", x, top)
        enclosure = R["npc_enc_licon"]
        self.rect("npc", x - enclosure, x + CUT + enclosure, top - enclosure, top + CUT + enclosure)
        ends = [top - PAD_EXTEND, top + CUT + PAD_EXTEND, *reach]
        self.rect("li", x, x + CUT, min(ends), max(ends))
        return x

    def mcon(self, x, top):
        """An mcon and the metal 1 that encloses it, which is returned."""
        self.cut("mcon", x, top)
        return Box(x - R["met1_enc_mcon_one"], -(top + CUT + R["met1_enc_mcon"]),
                   x + CUT + R["met1_enc_mcon_one"], -(top - R["met1_enc_mcon"]))

    def via(self, x, depth):
        """A via centred on (x, depth), with its metal 1 landing returned and its metal 2 drawn."""
        half = R["via"] // 2
        self.rect("via", x - half, x + half, depth - half, depth + half)
        self.rect("met2", x - half - R["met2_enc_via"], x + half + R["met2_enc_via"],
                  depth - half - R["met2_enc_via_one"], depth + half + R["met2_enc_via_one"])
        return Box(x - half - R["met1_enc_via"], -(depth + half + R["met1_enc_via_one"]),
                   x + half + R["met1_enc_via"], -(depth - half - R["met1_enc_via_one"]))

    def met1(self, *boxes):
        """Metal 1 over the union of boxes."""
        box = boxes[0]
        for other in boxes[1:]:
            box = box.union(other)
        return self.cell.add("met1", box)

    def track(self, x, top, bottom):
        return self.rect("met2", x - LINE_WIDTH // 2, x + LINE_WIDTH // 2, top, bottom)


def column_cell():
    """One column's periphery, its top edge on the core's bottom p+ row at y = 0."""
    cell = Cell("cam_column_tile", generator=GENERATOR)
    draw = Drawing(cell)

    # rows, wells, implants and the thick-oxide marker
    for depth in P_ROWS + N_ROWS:
        bitcell.tap_row(cell, -depth)
    for top, bottom in WELLS:
        draw.rect("nwell", 0, WIDTH, top, bottom)
    for layer, top, bottom in IMPLANTS:
        draw.rect(layer, 0, WIDTH, top, bottom)
    draw.rect("hvi", 0, WIDTH, -HVI_REACH, HEIGHT + HVI_REACH)

    # diffusion and gates
    for x0, x1, top, bottom in STRIPS.values():
        draw.rect("diff", x0, x1, top, bottom)
    for column, top, bottom in POLY:
        draw.rect("poly", GATES[column], GATES[column] + L, top, bottom)

    # bit lines at the ends of the write driver and the precharge, vss up to the p+ row
    for net, column in (("bl", 0), ("blb", 4)):
        for strip, depth in (("write", 1755), ("precharge", 4080)):
            x = draw.contact(column, strip)
            draw.met1(draw.mcon(x, depth - CUT // 2), draw.via(LINES[net], depth))
    draw.contact(2, "write", reach=[P_ROWS[0]])

    # we over the write driver's gates, wd and wdb from them down to their tracks
    for column in (0, 3):
        draw.mcon(draw.gate_contact(column, "driver"), GATE_ROWS["driver"])
    top, bottom = LINES_ACROSS["we"]
    draw.rect("met1", 0, WIDTH, top, bottom)
    for net, column in (("wd", 1), ("wdb", 2)):
        x = draw.gate_contact(column, "driver", reach=[2985])
        draw.met1(draw.mcon(x, 2730), draw.via(TRACKS[net], 2815))

    # precharge: pch_n under the write driver, vdd to the n+ row
    for column in (0, 3):
        draw.mcon(draw.gate_contact(column, "pch_n"), GATE_ROWS["pch_n"])
    top, bottom = LINES_ACROSS["pch_n"]
    draw.rect("met1", 0, WIDTH, top, bottom)
    draw.contact(2, "precharge", reach=[N_ROWS[0]])

    # inverters of bl, wd and sd: supplies out to the rows, outputs through the gap
    gap = GATE_ROWS["inverter"]
    for column, strip in ((1, "inverter"), (3, "sd")):
        draw.contact(column, f"{strip}_p", reach=[N_ROWS[0]])
        draw.contact(column, f"{strip}_n", reach=[P_ROWS[1]])
    for column, strip in ((0, "inverter"), (2, "inverter"), (4, "sd")):
        draw.contact(column, f"{strip}_p")
        draw.contact(column, f"{strip}_n", reach=[STRIPS[f"{strip}_p"][2] + 100])

    # bl down to its gate, rd from the n strip down to the bottom edge
    x = draw.gate_contact(0, "inverter")
    draw.met1(draw.mcon(x, gap), draw.via(LINES["bl"], gap + CUT // 2))
    draw.met1(draw.mcon(CONTACTS[0], 8375), draw.via(LINES["bl"], 8460))

    # wd's gate from its track, wdb up to the write driver, sd's gate, sdb down to the slb band
    x = draw.gate_contact(1, "inverter")
    draw.met1(draw.mcon(x, gap), draw.via(TRACKS["wd"], gap + CUT // 2))
    draw.met1(draw.mcon(CONTACTS[2], 6205), draw.via(TRACKS["wdb"], 6290))
    x = draw.gate_contact(3, "inverter")
    draw.met1(draw.mcon(x, gap), draw.via(TRACKS["sd"], gap + CUT // 2))
    draw.met1(draw.mcon(CONTACTS[4], 8375), draw.via(LINES["blb"], 8460))

    # sl band: nand of se and sd, then the inverter that drives sl
    gap = GATE_ROWS["sl"]
    draw.contact(1, "sl_n", reach=[gap + CUT + PAD_EXTEND])
    draw.contact(3, "sl_n", reach=[P_ROWS[1]])
    draw.contact(4, "sl_n")
    draw.contact(1, "sl_p", reach=[N_ROWS[1]])
    draw.contact(2, "sl_p", reach=[gap - PAD_EXTEND])
    draw.contact(3, "sl_p", reach=[N_ROWS[1]])
    draw.contact(4, "sl_p", reach=[STRIPS["sl_n"][3]])
    top, bottom = LINES_ACROSS["se"]
    x = draw.gate_contact(1, "sl", reach=[top + 30 - PAD_EXTEND])
    draw.mcon(x, top + 30)
    draw.rect("met1", 0, WIDTH, top, bottom)
    x = draw.gate_contact(2, "sl", reach=[12365])
    draw.met1(draw.mcon(x, 12110), draw.via(TRACKS["sd"], 12195))
    x = draw.gate_contact(3, "sl")
    draw.met1(draw.mcon(x, gap), draw.mcon(CONTACTS[1], gap), draw.mcon(CONTACTS[2], gap))
    draw.met1(draw.mcon(CONTACTS[4], 12625), draw.via(LINES["sl"], 12710))

    # slb band: nand of se and sdb, then the inverter that drives slb
    gap = GATE_ROWS["slb"]
    draw.contact(0, "slb_p")
    draw.contact(0, "slb_n", reach=[STRIPS["slb_p"][3]])
    draw.contact(1, "slb_p", reach=[N_ROWS[1]])
    draw.contact(1, "slb_n", reach=[P_ROWS[2]])
    draw.contact(2, "slb_p", reach=[gap + CUT + PAD_EXTEND])
    # cut short so that its li clears the slb_n contact rising into the gap
    draw.contact(3, "slb_p", reach=[N_ROWS[1]], span=(14420, 16240))
    draw.contact(3, "slb_n", reach=[gap - R["met1_enc_mcon"]])
    x = draw.gate_contact(0, "slb")
    draw.met1(draw.mcon(x, gap), draw.mcon(CONTACTS[2], gap), draw.mcon(CONTACTS[3], gap))
    x = draw.gate_contact(1, "slb", reach=[15335])
    draw.met1(draw.mcon(x, 15420), draw.via(LINES["blb"], 15505))
    top, bottom = LINES_ACROSS["se_low"]
    x = draw.gate_contact(2, "slb", reach=[top + 30 + CUT + PAD_EXTEND])
    draw.mcon(x, top + 30)
    draw.rect("met1", 0, WIDTH, top, bottom)
    draw.met1(draw.mcon(CONTACTS[0], 14855), draw.via(LINES["slb"], 14940))

    # se lines joined, and the rows of each supply
    for top, bottom in (LINES_ACROSS["se"], LINES_ACROSS["se_low"]):
        draw.met1(draw.via(TRACKS["se"], (top + bottom) // 2))
    for net, rows in (("vdd", N_ROWS), ("vss", P_ROWS)):
        for depth in rows:
            draw.met1(draw.via(TRACKS[net], depth))

    # metal 2: column lines, tracks and the straps
    half = R["via"] // 2 + R["met2_enc_via_one"]
    for net, bottom in (("bl", gap_end(GATE_ROWS["inverter"])), ("slb", 14940 + half), ("sl", 12710 + half),
                        ("blb", 4080 + half)):
        draw.track(LINES[net], 0, bottom)
    draw.track(LINES["bl"], 8460 - half, HEIGHT)
    draw.track(LINES["blb"], 8460 - half, 15505 + half)
    draw.track(TRACKS["wd"], 2815 - half, HEIGHT)
    draw.track(TRACKS["wdb"], 2815 - half, 6290 + half)
    draw.track(TRACKS["sd"], gap_end(GATE_ROWS["inverter"]) - 2 * half, HEIGHT)
    draw.track(TRACKS["se"], sum(LINES_ACROSS["se"]) // 2 - half, sum(LINES_ACROSS["se_low"]) // 2 + half)
    draw.track(TRACKS["vdd"], N_ROWS[0] - half, N_ROWS[1] + half)
    draw.track(TRACKS["vss"], -half, HEIGHT + half)

    # devices, as circuit.column() lists them
    p, n = circuit.LOGIC_P, circuit.LOGIC_N
    devices = [
        (PFET, "bl", "pch_n", "vdd", circuit.BIT_LINE_PRECHARGE),
        (PFET, "blb", "pch_n", "vdd", circuit.BIT_LINE_PRECHARGE),
        (NFET, "wdb", "wd", "vss", n),
        (PFET, "wdb", "wd", "vdd", p),
        (NFET, "bl", "we", "w1", circuit.WRITE_DRIVER),
        (NFET, "w1", "wd", "vss", circuit.WRITE_DRIVER),
        (NFET, "blb", "we", "w0", circuit.WRITE_DRIVER),
        (NFET, "w0", "wdb", "vss", circuit.WRITE_DRIVER),
        (NFET, "rd", "bl", "vss", n),
        (PFET, "rd", "bl", "vdd", p),
        (NFET, "sdb", "sd", "vss", n),
        (PFET, "sdb", "sd", "vdd", p),
        (NFET, "sl_n", "se", "sl_n_n0", n),
        (NFET, "sl_n_n0", "sd", "vss", n),
        (PFET, "sl_n", "se", "vdd", p),
        (PFET, "sl_n", "sd", "vdd", p),
        (NFET, "sl", "sl_n", "vss", n),
        (PFET, "sl", "sl_n", "vdd", p),
        (NFET, "slb_n", "se", "slb_n_n0", n),
        (NFET, "slb_n_n0", "sdb", "vss", n),
        (PFET, "slb_n", "se", "vdd", p),
        (PFET, "slb_n", "sdb", "vdd", p),
        (NFET, "slb", "slb_n", "vss", n),
        (PFET, "slb", "slb_n", "vdd", p),
    ]
    bitcell.add_devices(cell, devices)

    # ports: column lines at the top edge, per-column pins at the bottom, lines across at the left
    for net in ("bl", "slb", "sl", "blb"):
        x0 = LINES[net] - LINE_WIDTH // 2
        cell.add_port(net, "met2", Box(x0, -LINE_WIDTH, x0 + LINE_WIDTH, 0))
    for net, x in (("wd", TRACKS["wd"]), ("sd", TRACKS["sd"]), ("rd", LINES["bl"])):
        x0 = x - LINE_WIDTH // 2
        cell.add_port(net, "met2", Box(x0, -HEIGHT, x0 + LINE_WIDTH, -HEIGHT + LINE_WIDTH))
    for net, (top, bottom) in across().items():
        cell.add_port(net, "met1", Box(0, -bottom, LINE_WIDTH, -top))
    cell.info["tile"] = Box(0, -HEIGHT, WIDTH, 0)
    return cell


def gap_end(row):
    """The bottom of the metal 2 that lands on a via in gate row `row`."""
    return row + CUT // 2 + R["via"] // 2 + R["met2_enc_via_one"]


def across():
    """The lines that run across the tile, one of each net, as (top, bottom)."""
    return {"we": LINES_ACROSS["we"], "pch_n": LINES_ACROSS["pch_n"], "se": LINES_ACROSS["se"],
            "vdd": (N_ROWS[0] - RAIL, N_ROWS[0] + RAIL), "vss": (P_ROWS[1] - RAIL, P_ROWS[1] + RAIL)}


INNER = ("wdb", "w1", "w0", "sdb", "sl_n", "sl_n_n0", "slb_n", "slb_n_n0")
PER_COLUMN = ("bl", "blb", "sl", "slb", "wd", "sd", "rd")


def columns(bits, name=None):
    """`bits` tiles side by side, bit 0 at x = 0, with the rows' and wells' ends."""
    if bits < 1:
        raise GeneratorError(f"a periphery of {bits} columns has no column")
    cell = Cell(name or f"cam_columns_{bits}", generator=GENERATOR)
    draw = Drawing(cell)
    tile = column_cell()
    for bit in range(bits):
        nets = {net: f"{net}{bit}" for net in PER_COLUMN}
        nets.update({net: f"{net}_{bit}" for net in INNER})
        cell.place(tile, bit * WIDTH, 0, nets=nets)
    right = bits * WIDTH

    # the rows' implants and wells end past the taps, the marker past the wells
    implant = R["implant_enc_diff"]
    well = R["nwell_enc_mv_ntap"]
    for depth in P_ROWS:
        draw.rect("psdm", -implant, right + implant, depth - PSDM_TOP, depth + PSDM_TOP)
    for depth in N_ROWS:
        draw.rect("nsdm", -implant, right + implant, depth - TAP_HALF - implant, depth + TAP_HALF + implant)
    for top, bottom in WELLS:
        draw.rect("nwell", -well, right + well, top, bottom)
    reach = well + R["hvi_enc_diff"]
    draw.rect("hvi", -reach, right + reach, -HVI_REACH, HEIGHT + HVI_REACH)

    # ports
    for bit in range(bits):
        for net in ("bl", "slb", "sl", "blb"):
            x0 = bit * WIDTH + LINES[net] - LINE_WIDTH // 2
            cell.add_port(f"{net}{bit}", "met2", Box(x0, -LINE_WIDTH, x0 + LINE_WIDTH, 0))
        for net, x in (("wd", TRACKS["wd"]), ("sd", TRACKS["sd"]), ("rd", LINES["bl"])):
            x0 = bit * WIDTH + x - LINE_WIDTH // 2
            cell.add_port(f"{net}{bit}", "met2", Box(x0, -HEIGHT, x0 + LINE_WIDTH, -HEIGHT + LINE_WIDTH))
    for net, (top, bottom) in across().items():
        cell.add_port(net, "met1", Box(0, -bottom, LINE_WIDTH, -top))
    cell.info["tile"] = Box(0, -HEIGHT, right, 0)
    return cell
