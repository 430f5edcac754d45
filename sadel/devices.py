"""Transistors, via stacks and the MIM capacitor."""

from . import row
from .cell import Box, Cell, spread
from .tech import (CUTS, MIM_MODEL, MIM_SIDE_MAX, MIM_SIDE_MIN, RULES as R, STACK,
                   GeneratorError, device as lookup, format_size, mim_capacitance_ff, to_nm)

SHORT_NAMES = {
    "nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5",
    "nfet_03v3_nvt": "sky130_fd_pr__nfet_03v3_nvt",
}


def resolve(model):
    return lookup(SHORT_NAMES.get(model, model))


def check_size(dev, w, l, fingers):
    if not isinstance(fingers, int) or isinstance(fingers, bool) or not 1 <= fingers <= 64:
        raise GeneratorError(f"fingers = {fingers!r} must be an integer from 1 to 64")
    w_nm = to_nm(w, "w")
    l_nm = to_nm(l, "l")
    if not dev.w_min <= w_nm <= dev.w_max:
        raise GeneratorError(
            f"w = {w} um is outside {format_size(dev.w_min)} to {format_size(dev.w_max)} um "
            f"for {dev.model}")
    if not dev.l_min <= l_nm <= dev.l_max:
        raise GeneratorError(
            f"l = {l} um is outside {format_size(dev.l_min)} to {format_size(dev.l_max)} um "
            f"for {dev.model}")
    return w_nm, l_nm


def mosfet(model, w, l, fingers=1, name=None):
    """A multi-finger transistor: gates joined on a poly bar above the channel,
    sources on a metal 1 bar below, drains on a metal 2 bar across the middle.

    `w` is the width of one finger in um. The body has no contact here; wrap the
    cell in a guard ring to tie it.
    """
    dev = resolve(model)
    w_nm, l_nm = check_size(dev, w, l, fingers)
    short = dev.model.split("__")[1]
    name = name or f"{short}_w{format_size(w_nm)}_l{format_size(l_nm)}_f{fingers}".replace(".", "p")
    return row.draw(name, dev, w_nm, l_nm, "A" * fingers, {"A": row.Role("d", "g")}, "s",
                    generator="sadel.devices.mosfet")


def via_stack(bottom, top, columns=1, rows=1, name=None, stretch=None):
    """Cuts from `bottom` up to `top`, each landing sized by its own enclosure rules.

    A landing under its layer's minimum area grows along its longer side, or along
    `stretch` ("x" or "y") where given.
    """
    if stretch not in (None, "x", "y"):
        raise GeneratorError(f"stretch = {stretch!r} must be 'x', 'y' or None")
    if bottom not in STACK or top not in STACK:
        raise GeneratorError(f"via_stack layers must be among {', '.join(STACK)}")
    start, stop = STACK.index(bottom), STACK.index(top)
    if stop <= start:
        raise GeneratorError(f"via_stack needs a top layer above {bottom}, got {top}")
    for label, value in (("columns", columns), ("rows", rows)):
        if not isinstance(value, int) or isinstance(value, bool) or not 1 <= value <= 32:
            raise GeneratorError(f"{label} = {value!r} must be an integer from 1 to 32")
    cell = Cell(name or f"via_{bottom}_{top}_{columns}x{rows}", generator="sadel.devices.via_stack")
    landings = {}
    for level in range(start, stop):
        lower, upper = STACK[level], STACK[level + 1]
        cut = CUTS[(lower, upper)]
        size, space = VIA_SIZES[cut]
        pitch = size + space
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        x0, y0 = -(span_x // 2) + (span_x // 2) % 5, -(span_y // 2) + (span_y // 2) % 5
        for column in range(columns):
            for row in range(rows):
                cell.rect(cut, x0 + column * pitch, y0 + row * pitch,
                          x0 + column * pitch + size, y0 + row * pitch + size)
        cuts = Box(x0, y0, x0 + span_x, y0 + span_y)
        for layer in (lower, upper):
            side, end = ENCLOSURES[(cut, layer)]
            landing = cuts.grown(end, side) if span_x >= span_y else cuts.grown(side, end)
            landings[layer] = landings[layer].union(landing) if layer in landings else landing
    for layer, box in landings.items():
        box = _minimum_area(layer, box, stretch)
        cell.add(layer, box)
    cell.info["landings"] = landings
    return cell


VIA_SIZES = {
    "mcon": (R["mcon"], R["mcon_space"]),
    "via": (R["via"], R["via_space"]),
    "via2": (R["via2"], R["via2_space"]),
    "via3": (R["via3"], R["via3_space"]),
}

# (side, end) enclosure of a cut by a conductor
ENCLOSURES = {
    ("mcon", "li"): (0, 80),
    ("mcon", "met1"): (R["met1_enc_mcon"], R["met1_enc_mcon_one"]),
    ("via", "met1"): (R["met1_enc_via"], R["met1_enc_via_one"]),
    ("via", "met2"): (R["met2_enc_via"], R["met2_enc_via_one"]),
    ("via2", "met2"): (R["met2_enc_via2"], R["met2_enc_via2_one"]),
    ("via2", "met3"): (R["met3_enc_via2"], R["met3_enc_via2"]),
    ("via3", "met3"): (R["met3_enc_via3"], R["met3_enc_via3_one"]),
    ("via3", "met4"): (R["met4_enc_via3"], R["met4_enc_via3"]),
}



def _minimum_area(layer, box, stretch=None):
    """Stretch a landing along its longer side, or along `stretch`, until it meets the layer's minimum area."""
    # a little over the rule, so that neither deck flags an area equal to it
    need = R[f"{layer}_area"] + 1000
    while box.width * box.height < need:
        if stretch == "x" or (stretch is None and box.width >= box.height):
            box = Box(box.x0 - 5, box.y0, box.x1 + 5, box.y1)
        else:
            box = Box(box.x0, box.y0 - 5, box.x1, box.y1 + 5)
    return box


def mim_sides(w, l):
    """The sides of a cap_mim_m3_1 plate in nm, refused outside the kit's range."""
    w_nm = to_nm(w, "w")
    l_nm = to_nm(l, "l")
    for label, value in (("w", w_nm), ("l", l_nm)):
        if not MIM_SIDE_MIN <= value <= MIM_SIDE_MAX:
            raise GeneratorError(
                f"{label} = {format_size(value)} um is outside {format_size(MIM_SIDE_MIN)} to "
                f"{format_size(MIM_SIDE_MAX)} um for {MIM_MODEL}")
    return w_nm, l_nm


def mim_plate(cell, capm, bottom=None):
    """A capm top plate over its met3 bottom plate; returns the bottom plate and the via3 sites.

    The sites are the lower-left corners of the cuts that fit across capm, as x
    and y lists; a strap takes one line of them.
    """
    cell.add("capm", capm)
    bottom = cell.add("met3", bottom or capm.grown(R["met3_enc_capm"]))
    inner = capm.grown(-R["capm_enc_via3"])
    xs = spread(inner.x0, inner.x1, R["via3"], R["via3_space"])
    ys = spread(inner.y0, inner.y1, R["via3"], R["via3_space"])
    return bottom, xs, ys


def mim_strap(cell, sites, at, horizontal=True, start=None, end=None):
    """Via3 cuts at `sites` along one line of a top plate, strapped on met4; returns the strap."""
    size, enclosure = R["via3"], R["met4_enc_via3"]
    for site in sites:
        x, y = (site, at) if horizontal else (at, site)
        cell.rect("via3", x, y, x + size, y + size)
    start = sites[0] - enclosure if start is None else start
    end = sites[-1] + size + enclosure if end is None else end
    if horizontal:
        return cell.rect("met4", start, at - enclosure, end, at + size + enclosure)
    return cell.rect("met4", at - enclosure, start, at + size + enclosure, end)


def mim_cap(w, l, name=None):
    """A cap_mim_m3_1 plate of w by l um: met3 bottom plate, capm top plate strapped on met4.

    The stated capacitance follows the kit's expression C = ca (W + 0.15)(L + 0.15).
    """
    w_nm, l_nm = mim_sides(w, l)
    name = name or f"cap_mim_m3_1_w{format_size(w_nm)}_l{format_size(l_nm)}".replace(".", "p")
    cell = Cell(name, generator="sadel.devices.mim_cap")
    capm = Box(0, 0, w_nm, l_nm)
    tab = 2 * R["met3_width"]
    bottom, xs, ys = mim_plate(cell, capm, Box(-R["met3_enc_capm"] - tab, -R["met3_enc_capm"],
                                               w_nm + R["met3_enc_capm"], l_nm + R["met3_enc_capm"]))

    # Magic's extraction adds 84 aF/um2 between met4 and met3 even where capm
    # lies between them, so the top plate is strapped on a few via3 rows
    # instead of covered by met4; a full cover adds 4.5 % to a 0.1 pF unit.
    straps = min(len(ys), -(-l_nm // MIM_STRAP_PITCH))
    rows = [ys[(2 * index + 1) * len(ys) // (2 * straps)] for index in range(straps)]
    spine_x0 = bottom.x1 + R["met4_space"]
    for y in rows:
        strap = mim_strap(cell, xs, y, end=None if straps == 1 else spine_x0)
    if straps > 1:
        enclosure = R["met4_enc_via3"]
        strap = cell.rect("met4", spine_x0, rows[0] - enclosure, spine_x0 + R["met4_width"],
                          rows[-1] + R["via3"] + enclosure)
    cell.add_port("top", "met4", strap)
    cell.add_port("bottom", "met3", Box(bottom.x0, 0, bottom.x0 + tab, l_nm))
    cell.add_instance(MIM_MODEL, ("top", "bottom"), w=w_nm, l=l_nm)
    cell.info["capacitance_ff"] = mim_capacitance_ff(w_nm / 1000, l_nm / 1000)
    return cell


MIM_STRAP_PITCH = 10000
