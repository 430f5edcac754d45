"""Guard rings: p+ tap in the substrate, or n+ tap in an n-well, around any cell."""

from .cell import Box, Cell, spread
from .tech import RULES as R, GeneratorError

# licon.7 and li.5 ask for their enclosure in one direction only, so the ring's
# cuts keep it along the ring and may touch both edges of the tap and li across
TAP_WIDTH = max(R["tap_width"], R["licon"])
LI_WIDTH = max(R["li_width"], R["licon"])
METAL_WIDTH = max(R["met1_width"], R["mcon"] + 2 * R["met1_enc_mcon"])
CUT_INSET = max(R["tap_enc_licon_one"], R["li_enc_licon_one"], R["met1_enc_mcon_one"])
CLEARANCE = max(R["mv_ndiff_to_mv_ptap"], R["mv_diff_to_tap"], R["li_space"], R["met1_space"])
DRAWN = ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2")


def ring_boxes(outer, width):
    """Four boxes of a closed ring of `width` inside `outer`: bottom, top, left, right."""
    return [
        Box(outer.x0, outer.y0, outer.x1, outer.y0 + width),
        Box(outer.x0, outer.y1 - width, outer.x1, outer.y1),
        Box(outer.x0, outer.y0 + width, outer.x0 + width, outer.y1 - width),
        Box(outer.x1 - width, outer.y0 + width, outer.x1, outer.y1 - width),
    ]


def cuts_along(cell, outer, layer, size, space):
    """A row of cuts centred across each side of a ring, CUT_INSET from its ends."""
    across = (TAP_WIDTH - size) // 2
    bottom = outer.y0 + across
    top = outer.y1 - across - size
    for y in (bottom, top):
        for x in spread(outer.x0 + CUT_INSET, outer.x1 - CUT_INSET, size, space):
            cell.rect(layer, x, y, x + size, y + size)
    for x in (outer.x0 + across, outer.x1 - across - size):
        for y in spread(bottom + size + space, top - space, size, space):
            cell.rect(layer, x, y, x + size, y + size)


def draw_ring(cell, inner, kind, net):
    """Draw a contacted tap ring whose inside edge is `inner`, and label it `net` on metal 1."""
    if kind not in ("p", "n"):
        raise GeneratorError(f"ring kind {kind!r} must be 'p' (substrate) or 'n' (n-well)")
    outer = inner.grown(TAP_WIDTH)
    if outer.width < 3 * TAP_WIDTH or outer.height < 3 * TAP_WIDTH:
        raise GeneratorError("guard ring inside is too small to draw")
    for box in ring_boxes(outer, TAP_WIDTH):
        cell.add("tap", box)

    # contacts along every side, the corners taken by the horizontal sides
    cuts_along(cell, outer, "licon", R["licon"], R["licon_space"])
    li_outer = outer.grown(-(TAP_WIDTH - LI_WIDTH) // 2)
    for box in ring_boxes(li_outer, LI_WIDTH):
        cell.add("li", box)
    cuts_along(cell, outer, "mcon", R["mcon"], R["mcon_space"])

    metal_outer = outer.grown(-(TAP_WIDTH - METAL_WIDTH) // 2)
    metal = ring_boxes(metal_outer, METAL_WIDTH)
    for box in metal:
        cell.add("met1", box)

    implant = "psdm" if kind == "p" else "nsdm"
    implant_outer = outer.grown(R["implant_enc_diff"])
    for box in ring_boxes(implant_outer, TAP_WIDTH + 2 * R["implant_enc_diff"]):
        cell.add(implant, box)

    if kind == "n":
        cell.add("nwell", outer.grown(R["nwell_enc_mv_ntap"]))
        cell.add("hvi", outer.grown(R["nwell_enc_mv_ntap"]))
    else:
        cell.add("hvi", outer.grown(R["hvi_enc_diff"]))
    cell.add_port(net, "met1", metal[0])
    return outer


def farthest_diffusion(cell, inner):
    """Largest distance from a diffusion point of `cell` to the ring whose inside edge is `inner`.

    A point's nearest side is the nearer of its x and y distances, so each diffusion
    box is worst where its x and its y lie nearest the ring's centre.
    """
    def reach(low, high, start, stop):
        middle = min(max((start + stop) // 2, low), high)
        return min(middle - start, stop - middle)

    boxes = [box for layer, box in cell.boxes if layer == "diff"]
    return max((min(reach(box.x0, box.x1, inner.x0, inner.x1),
                    reach(box.y0, box.y1, inner.y0, inner.y1)) for box in boxes), default=0)


def guard_ring(inner_cell, kind=None, net=None, name=None, clearance=CLEARANCE):
    """A new cell holding `inner_cell` and a closed ring around it.

    A transistor gets a p+ ring in the substrate if it is an NMOS and an n+ ring
    in an n-well if it is a PMOS; its body net "b" is renamed to the ring's net.
    """
    device = inner_cell.info.get("device")
    if kind is None:
        if device is None:
            raise GeneratorError(f"guard_ring needs kind for cell {inner_cell.name}")
        kind = "n" if device.polarity == "p" else "p"
    if net is None:
        net = "b" if device is not None else ("vdd" if kind == "n" else "vss")
    if not isinstance(clearance, int) or isinstance(clearance, bool) or clearance < CLEARANCE \
            or clearance % 5:
        raise GeneratorError(f"clearance = {clearance!r} nm must be a multiple of 5 nm "
                             f"and at least {CLEARANCE} nm")
    cell = Cell(name or f"{inner_cell.name}_ring", generator="sadel.guard_ring")
    cell.place(inner_cell, nets={"b": net}, ports=True)
    inner = inner_cell.layer_bbox(*DRAWN).grown(clearance)
    reach = farthest_diffusion(inner_cell, inner)
    if reach > R["diff_to_tap_max"]:
        raise GeneratorError(
            f"cell {inner_cell.name} has diffusion {reach / 1000:g} um from its ring, and the "
            f"latch-up rules LU.2 and LU.3 allow {R['diff_to_tap_max'] / 1000:g} um; "
            "draw it in more, narrower fingers or rows")
    outer = draw_ring(cell, inner, kind, net)
    cell.info.update(inner_cell.info)
    cell.info["ring"] = (kind, net, outer)
    return cell
