from pathlib import Path

from sadel import Box, Cell, guard_ring, mirror, mosfet
from sadel.tech import GRID, RULES

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
# between a ringed device and a bare one beside it
ISLAND_GAP = 3000


def written(cell, folder):
    path = Path(folder) / f"{cell.name}.gds"
    cell.write_gds(path)
    return path, cell.name


def nfet():
    return mosfet(NFET, 2, 4)


def pfet():
    return mosfet(PFET, 2, 4)


def ringed_nfet(name=None):
    return guard_ring(nfet(), net="vss", name=name)


def port_box(cell, net):
    return next(port.box for port in cell.ports if port.net == net)


def tap_side(cell, side):
    taps = [box for kind, box in cell.boxes if kind == "tap"]
    bottom, top, left, right = taps
    return {"bottom": bottom, "top": top, "left": left, "right": right}[side]


def ring_side(cell, layer, side):
    """The boxes of `layer` that lie within one side's tap box of the cell's ring."""
    strip = tap_side(cell, side)
    return [(kind, box) for kind, box in cell.boxes
            if kind == layer and strip.x0 <= box.x0 and box.x1 <= strip.x1
            and strip.y0 <= box.y0 and box.y1 <= strip.y1]


def complete(folder):
    return written(ringed_nfet(), folder)


def gap(folder):
    cell = ringed_nfet(name="ring_with_gap")

    # one grid step out of the top side's tap, the contacts and metal left whole
    index, top = [(index, box) for index, (layer, box) in enumerate(cell.boxes) if layer == "tap"][1]
    middle = (top.x0 + top.x1) // 2
    middle -= middle % GRID
    cell.boxes[index:index + 1] = [("tap", Box(top.x0, top.y0, middle, top.y1)),
                                   ("tap", Box(middle + GRID, top.y0, top.x1, top.y1))]
    return written(cell, folder)


def no_ring(folder):
    cell = nfet()
    cell.add_port("vss", "met1", port_box(cell, "s"))
    return written(cell, folder)


def wrong_type(folder):
    return written(guard_ring(nfet(), kind="n", net="vss", name="nfet_in_n_ring"), folder)


def islands(bare):
    """A ringed NMOS and a bare one side by side, the bare one on the `bare` side.

    Returns the cell and the bare device's diffusion extent in x, in nm.
    """
    ringed = ringed_nfet()
    lone = nfet()
    lone.add_port("vss", "met1", port_box(lone, "s"))
    cell = Cell(f"islands_bare_{bare}")
    if bare == "left":
        cell.place(lone, ports=True)
        dx = lone.bbox().x1 + ISLAND_GAP - ringed.bbox().x0
        cell.place(ringed, dx=dx, ports=True)
        lone_dx = 0
    else:
        cell.place(ringed, ports=True)
        lone_dx = ringed.bbox().x1 + ISLAND_GAP - lone.bbox().x0
        cell.place(lone, dx=lone_dx, ports=True)
    diff = lone.layer_bbox("diff").moved(lone_dx, 0)
    return cell, (diff.x0, diff.x1)


def two_islands(folder, bare):
    cell, _ = islands(bare)
    return written(cell, folder)


def not_contacted(folder):
    cell = ringed_nfet(name="ring_not_contacted")
    removed = ring_side(cell, "licon", "bottom")
    cell.boxes = [item for item in cell.boxes if item not in removed]
    return written(cell, folder)


def top_cuts(cell, layer):
    return sorted((box for _, box in ring_side(cell, layer, "top")), key=lambda box: box.x0)


def replaced(cell, layer, old, new):
    index = cell.boxes.index((layer, old))
    cell.boxes[index:index + 1] = [(layer, box) for box in new]


def stretched(folder, layer, stretch):
    """A ring whose top side leaves a point `stretch` nm along the ring from its nearest `layer` cut.

    The top side's cuts fill the tap across, so the ring's farthest point from them
    is the middle of the widest gap between two cuts, at half the gap from both, on
    the outer edge of the tap as on its centre line. The other cuts stay as drawn.
    """
    cell = ringed_nfet(name=f"ring_{layer}_stretch_{stretch}")
    strip = tap_side(cell, "top")
    cuts = top_cuts(cell, layer)
    assert all((box.y0, box.y1) == (strip.y0, strip.y1) for box in cuts)

    # one cut moved out to twice the stretch, the ones it passes taken away
    anchor = cuts[2]
    moved = anchor.moved(anchor.width + 2 * stretch, 0)
    clear = moved.x1 + RULES[f"{layer}_space"]
    for box in cuts:
        if anchor.x1 < box.x1 and box.x0 < clear:
            cell.boxes.remove((layer, box))
    cell.add(layer, moved)

    cuts = top_cuts(cell, layer)
    gaps = [right.x0 - left.x1 for left, right in zip(cuts, cuts[1:])]
    ends = (cuts[0].x0 - strip.x0, strip.x1 - cuts[-1].x1)
    assert max(gaps) == moved.x0 - anchor.x1 == 2 * stretch
    assert gaps.count(max(gaps)) == 1 and max(ends) < stretch
    assert (anchor.x1 + stretch) % GRID == 0
    return written(cell, folder)


def bare_cut(folder, layer):
    """One `layer` cut of the ring's top side with a slot one grid step wide in the li over its edge.

    The slot is placed where it misses every cut of the other kind, so that only
    `layer` lacks li.
    """
    other = "mcon" if layer == "licon" else "licon"
    cell = ringed_nfet(name=f"ring_{layer}_without_li")
    others = top_cuts(cell, other)
    starts = [start for cut in top_cuts(cell, layer)[1:] for start in (cut.x0, cut.x1 - GRID)
              if all(start + GRID <= box.x0 or box.x1 <= start for box in others)]
    start = starts[0]
    [(_, li)] = ring_side(cell, "li", "top")
    replaced(cell, "li", li, [Box(li.x0, li.y0, start, li.y1), Box(start + GRID, li.y0, li.x1, li.y1)])
    return written(cell, folder)


def top_metal(cell):
    strip = tap_side(cell, "top")
    [metal] = [box for layer, box in cell.boxes if layer == "met1" and box.x0 <= strip.x0
               and strip.x1 <= box.x1 and box.y0 <= strip.y0 and strip.y1 <= box.y1]
    return metal


def mcon_without_metal(folder):
    """Metal 1 pulled back over one mcon of the top side to one grid step inside its outer edge.

    The notch stops short of the inner edge, so the ring's metal 1 stays closed.
    """
    cell = ringed_nfet(name="ring_mcon_without_metal")
    metal = top_metal(cell)
    cut = top_cuts(cell, "mcon")[4]
    replaced(cell, "met1", metal, [Box(metal.x0, metal.y0, cut.x0, metal.y1),
                                   Box(cut.x0, metal.y0, cut.x1, cut.y1 - GRID),
                                   Box(cut.x1, metal.y0, metal.x1, metal.y1)])
    return written(cell, folder)


def metal_slit(folder):
    """The ring's metal 1 cut across by one grid step between two mcons of the top side."""
    cell = ringed_nfet(name="ring_metal_slit")
    metal = top_metal(cell)
    left, right = top_cuts(cell, "mcon")[4:6]
    start = (left.x1 + right.x0) // 2
    start -= start % GRID
    assert left.x1 <= start and start + GRID <= right.x0
    replaced(cell, "met1", metal, [Box(metal.x0, metal.y0, start, metal.y1),
                                   Box(start + GRID, metal.y0, metal.x1, metal.y1)])
    return written(cell, folder)


def no_implant(folder):
    """The ringed NMOS with its nsdm taken away, so its gate is under neither implant."""
    cell = ringed_nfet(name="gate_without_implant")
    cell.boxes = [item for item in cell.boxes if item[0] != "nsdm"]
    return written(cell, folder)


def wrong_net(folder):
    return written(guard_ring(nfet(), net="b", name="ring_on_b"), folder)


def pmos(folder):
    return written(guard_ring(pfet(), kind="n", net="vdd"), folder)


def garbled(folder):
    path = Path(folder) / "x.gds"
    path.write_bytes(b"\x00\x06\x00\x02 this is not a layout \xff\xfe" * 8)
    return path, "x"


def missing(folder):
    return Path(folder) / "absent.gds", "absent"


def unknown_cell(folder):
    path, _ = complete(folder)
    return path, "no_such_cell"


def no_transistor(folder):
    cell = Cell("metal_only")
    cell.rect("met1", 0, 0, 1000, 1000)
    return written(cell, folder)


def hand_count():
    """The 1:1 mirror of two fingers per side, ringed on vss."""
    return guard_ring(mirror(NFET, 1, 4, 1, 2, ring=False), net="vss", name="mirror_ring")
