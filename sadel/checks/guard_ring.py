"""Check that every transistor of a GDS cell stands in a guard ring of the right type.

A p+ ring in the substrate must enclose each NMOS and an n+ ring in an n-well each
PMOS. The ring must be closed, contacted to metal 1 along its length through licon,
li and mcon, closed on metal 1 as well, and connected to the net labelled with its
supply. Exit status 0 is a pass, 1 a miss, 2 an input that cannot be checked.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
}
CONDUCTORS = ("tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")
# label and pin purposes of each metal
TEXTS = {"li": (5, 16), "met1": (5, 16), "met2": (5, 16), "met3": (5, 16), "met4": (5, 16)}
# every point of a ring must lie this close to one of its contacts, in nm
CONTACT_REACH = 1000


class CheckError(RuntimeError):
    pass


def load(path, name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    layout = db.Layout()
    # the reader's warnings would go to stdout ahead of the verdict; its errors still raise
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise CheckError(f"{path} is not a readable layout: {str(error).splitlines()[0]}") from None
    if not layout.has_cell(name):
        raise CheckError(f"{path} has no cell {name}")
    return layout, layout.cell(name)


def regions(layout, top):
    found = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        found[name] = region.merged()
    return found


def connectivity(layout, top):
    """Nets of the conductors, with every label and pin text attached to its metal.

    A via3 on capm joins the capacitor's top plate to metal 4, not metal 3.
    """
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in CONDUCTORS + ("capm",):
        number, datatype = LAYERS[name]
        layers[name] = netlist.make_layer(layout.layer(number, datatype), name)
    plate_via = layers["via3"] & layers["capm"]
    plain_via = layers["via3"] - layers["capm"]
    netlist.register(plate_via, "via3_capm")
    netlist.register(plain_via, "via3_met3")
    chain = [layers[name] for name in CONDUCTORS[:CONDUCTORS.index("via3")]]
    chain += [plain_via, layers["met4"]]
    for lower, upper in zip(chain, chain[1:]):
        netlist.connect(lower)
        netlist.connect(lower, upper)
    netlist.connect(layers["met4"])
    for layer in (layers["capm"], plate_via):
        netlist.connect(layer)
    netlist.connect(layers["capm"], plate_via)
    netlist.connect(plate_via, layers["met4"])
    texts = []
    for metal, purposes in TEXTS.items():
        number, _ = LAYERS[metal]
        for purpose in purposes:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            text_layer = netlist.make_text_layer(index, f"{metal}_{purpose}")
            netlist.connect(layers[metal], text_layer)
            for shape in top.begin_shapes_rec(index).each():
                if shape.shape().is_text():
                    text = shape.shape().text.transformed(shape.trans())
                    texts.append((metal, text.string, db.DPoint(text.x * layout.dbu, text.y * layout.dbu)))
    netlist.extract_netlist()
    return netlist, layers, texts


def names_on(netlist, layers, texts, cuts, layout):
    """The texts on the net of the ring's first licon."""
    if cuts.is_empty():
        return set()
    point = next(cuts.each()).bbox().center()
    ring = netlist.probe_net(layers["licon"], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
    if ring is None:
        return set()
    names = set()
    for metal, string, where in texts:
        net = netlist.probe_net(layers[metal], where)
        if net is not None and net.cluster_id == ring.cluster_id:
            names.add(string)
    return names


def gate_point(polygon):
    box = polygon.bbox()
    return box.center()


def check(path, name, ground="vss", supply="vdd"):
    """(lines, misses) for the cell `name` in the GDS file at `path`."""
    layout, top = load(path, name)
    layers = regions(layout, top)
    gates = layers["diff"] & layers["poly"]
    nmos = gates & layers["nsdm"]
    pmos = gates & layers["psdm"]
    unknown = gates - nmos - pmos
    if gates.is_empty():
        raise CheckError(f"cell {name} has no transistor")
    rings = {
        "p": (layers["tap"] & layers["psdm"]) - layers["nwell"],
        "n": (layers["tap"] & layers["nsdm"]) & layers["nwell"],
    }
    netlist, conductors, texts = connectivity(layout, top)
    dbu = layout.dbu
    lines, misses = [], 0

    def where(polygon):
        point = gate_point(polygon)
        return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"

    for polygon in unknown.each():
        lines.append(f"miss gate at {where(polygon)}: neither nsdm nor psdm, so no guard ring type")
        misses += 1

    enclosed = {"p": db.Region(), "n": db.Region()}
    for kind, net_name, devices, label in (("p", ground, nmos, "NMOS"), ("n", supply, pmos, "PMOS")):
        for ring in rings[kind].each():
            ring_region = db.Region(ring)
            holes = db.Region(ring).holes()
            inside = devices.inside(holes) if not holes.is_empty() else db.Region()
            if inside.is_empty():
                continue
            enclosed[kind] += inside
            problems = ring_problems(layers, ring_region, holes, inside)
            names = names_on(netlist, conductors, texts, layers["licon"] & ring_region, layout)
            if names != {net_name}:
                spelled = ", ".join(sorted(names)) or "no label"
                problems.append(f"guard ring is on {spelled}, not {net_name} alone")
            box = ring.bbox()
            summary = (f"{kind}+ ring on {net_name} around {inside.count()} {label} gates, "
                       f"{box.width() * dbu:.3f} x {box.height() * dbu:.3f} um at "
                       f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um")
            if problems:
                misses += 1
                lines.append(f"miss {summary}: {'; '.join(problems)}")
            else:
                lines.append(f"ok   {summary}")

    for kind, devices, label, other in (("p", nmos, "NMOS", "n"), ("n", pmos, "PMOS", "p")):
        for polygon in (devices - enclosed[kind]).each():
            wrong = not devices.inside(rings[other].holes()).interacting(db.Region(polygon)).is_empty()
            reason = (f"guard ring of the wrong type ({other}+) around an {label}" if wrong
                      else f"no closed {kind}+ guard ring around this {label}")
            lines.append(f"miss {label} gate at {where(polygon)}: {reason}")
            misses += 1
    return lines, misses


def ring_problems(layers, ring, holes, devices):
    problems = []
    licon = layers["licon"] & ring
    mcon = layers["mcon"] & ring
    for cut, label in ((licon, "licon"), (mcon, "mcon")):
        if cut.is_empty() or not (ring - cut.sized(CONTACT_REACH)).is_empty():
            problems.append(f"guard ring has a stretch over {CONTACT_REACH / 1000:g} um from any {label}")
    for cut, label in ((licon, "licon"), (mcon, "mcon")):
        if not (cut - layers["li"]).is_empty():
            problems.append(f"guard ring {label} without li over it")
    if not (mcon - layers["met1"]).is_empty():
        problems.append("guard ring mcon without metal 1 over it")
    strap = layers["met1"].interacting(mcon)
    if strap.holes().is_empty() or devices.inside(strap.holes()).count() != devices.count():
        problems.append("guard ring's metal 1 is not closed around its devices")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sadel.checks.guard_ring", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--ground", default="vss", help="the p+ rings' net (default vss)")
    parser.add_argument("--supply", default="vdd", help="the n+ rings' net (default vdd)")
    args = parser.parse_args(argv)
    try:
        lines, misses = check(args.gds, args.cell, args.ground, args.supply)
    except CheckError as error:
        print(f"ring check: error: {error}")
        return 2
    for line in lines:
        print(line)
    if misses:
        print(f"ring check: FAIL, {misses} of {len(lines)} lines are misses in {args.cell}")
        return 1
    print(f"ring check: PASS, {len(lines)} rings in {args.cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
