"""Common-centroid differential pairs with a shared source and dummies at both ends."""

from . import route, row
from .cell import Cell
from .devices import check_size, resolve
from .guard_ring import guard_ring
from .tech import RULES as R, GeneratorError, format_size

ROLES = {"A": row.Role("d1", "g1"), "B": row.Role("d2", "g2")}
STYLES = ("abba", "cross")

# a riser is a metal 3 wire as wide as its via2 landing
RISER = R["via2"] + 2 * R["met3_enc_via2"]
RISER_PITCH = RISER + R["met3_space"]


def diff_pair(model, w, l, fingers=2, style="abba", ring=True, body="b", name=None):
    """A differential pair of `fingers` fingers of w/l um on each side.

    "abba" places both sides on one row about a common centroid. "cross" places
    them on two rows that share their source bar, side 1 left on the upper row and
    right on the lower one, joined by metal 3 risers. The ports are d1, g1, d2, g2,
    the shared source s and the body, which the guard ring ties and names `body`.
    """
    dev = resolve(model)
    if dev.native:
        raise GeneratorError(f"diff_pair takes a 5 V device, not {dev.model}")
    if style not in STYLES:
        raise GeneratorError(f"style = {style!r} must be one of {', '.join(STYLES)}")
    w_nm, l_nm = check_size(dev, w, l, fingers)
    if not isinstance(body, str) or not body:
        raise GeneratorError(f"body = {body!r} must name a net")
    short = dev.model.split("__")[1]
    name = name or (f"{short}_pair_{style}_w{format_size(w_nm)}_l{format_size(l_nm)}"
                    f"_f{fingers}").replace(".", "p")

    if style == "abba":
        pattern = row.DUMMY + row.common_centroid({"A": fingers, "B": fingers}) + row.DUMMY
        cell = row.draw(name, dev, w_nm, l_nm, pattern, ROLES, "s", generator="sadel.diff_pair")
    else:
        cell = cross(name, dev, w_nm, l_nm, fingers)
    if ring:
        cell = guard_ring(cell, net=body, name=name)
        cell.generator = "sadel.diff_pair"
    return cell


def cross(name, dev, w, l, fingers):
    if fingers % 2:
        raise GeneratorError(f"fingers = {fingers} must be even for style cross, "
                             "which puts half of each side on each row")
    half = fingers // 2
    upper = row.draw(name, dev, w, l, f"-{'A' * half}{'B' * half}-", ROLES, "s",
                     generator="sadel.diff_pair", full_tracks=True)
    lower = row.draw(name, dev, w, l, f"-{'B' * half}{'A' * half}-", ROLES, "s",
                     generator="sadel.diff_pair", full_tracks=True)

    # the lower row is flipped so that both rows share one source bar
    bar = next(port.box for port in upper.ports if port.net == "s")
    shift = bar.y0 + bar.y1
    cell = Cell(name, generator="sadel.diff_pair")
    cell.place(upper, ports=True)
    cell.place(lower, dy=shift, flip=True)
    cell.add_pin("b")

    # the rows may stand closer than the implant and n-well spacing rules allow, so each is one shape
    implant = "nsdm" if dev.polarity == "n" else "psdm"
    cell.add(implant, cell.layer_bbox(implant))
    if dev.polarity == "p":
        cell.add("nwell", cell.layer_bbox("nwell"))

    risers = ["d1", "d2", "g1", "g2"]
    width = upper.layer_bbox("diff").width
    first = width // 2 - (len(risers) - 1) * RISER_PITCH // 2
    for index, net in enumerate(risers):
        x = route.snap(first + index * RISER_PITCH)
        ends = []
        for source, flip in ((upper, False), (lower, True)):
            track = track_box(source, net)
            if flip:
                track = track.flipped().moved(0, shift)
            ends.append((x, route.centre(track)[1]))
        riser = route.wire(cell, "met3", ends[0], ends[1], width=RISER)
        for x, y in ends:
            route.via(cell, "met2", "met3", x, y, stretch="y", joined=[riser])

    gates = [(label, box) for label, box in upper.info["gates"]]
    gates += [(label, box.flipped().moved(0, shift)) for label, box in lower.info["gates"]]
    cell.info.update(device=dev, pattern=(upper.info["pattern"], lower.info["pattern"]),
                     gates=gates)
    return cell


def track_box(cell, net):
    if net in cell.info["tracks"]:
        return cell.info["tracks"][net]
    return cell.info["gate_ports"][net][1]
