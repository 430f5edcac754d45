from pathlib import Path

from sadel import Box, Cell, guard_ring, mirror, mosfet
from sadel.tech import GRID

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


def ring_side(cell, layer, side):
    """The boxes of `layer` that lie within one side's tap box of the cell's ring."""
    taps = [box for kind, box in cell.boxes if kind == "tap"]
    bottom, top, left, right = taps
    strip = {"bottom": bottom, "top": top, "left": left, "right": right}[side]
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
