"""Rows of transistor fingers on one diffusion, the drawing behind mosfet, mirror and diff_pair.

A row is a pattern of finger labels. Each label names a role (its drain and gate
nets); every finger's source is the row's source net. Neighbouring fingers share
the source or drain column between them, so two fingers of different drains may
meet only at a source column. A dummy finger ("-") sits at an end of the row, has
both its columns on the net of the column it shares and its gate on the source net.
"""

from dataclasses import dataclass

from .cell import Box, Cell, spread
from .tech import RULES as R, GRID, GeneratorError

DUMMY = "-"

SD_END = R["licon_to_gate"] + R["licon"] + R["diff_enc_licon_one"]
SD_MID = 2 * R["licon_to_gate"] + R["licon"]
COLUMN_METAL = R["via"] + 2 * R["met1_enc_via"]
BAR_HEIGHT = R["mcon"] + 2 * R["met1_enc_mcon_one"]
TRACK_HEIGHT = R["via"] + 2 * R["met2_enc_via_one"]
TRACK_PITCH = TRACK_HEIGHT + R["met2_space"]


@dataclass(frozen=True)
class Role:
    drain: str
    gate: str


def snap_up(value):
    return -(-value // GRID) * GRID


def column_nets(pattern, roles, source):
    """The net of every source and drain column of a row, left to right."""
    inner = pattern.strip(DUMMY)
    if not inner or DUMMY in inner:
        raise GeneratorError(f"row {pattern!r} needs real fingers, with dummies only at its ends")
    for label in inner:
        if label not in roles:
            raise GeneratorError(f"finger {label!r} of row {pattern!r} has no role")
        if roles[label].drain == source:
            raise GeneratorError(f"finger {label!r} has its drain on the source net {source}")

    for source_first in (True, False):
        nets = []
        for index in range(len(inner) + 1):
            if (index % 2 == 0) == source_first:
                nets.append(source)
                continue
            drains = {roles[inner[side]].drain for side in (index - 1, index)
                      if 0 <= side < len(inner)}
            if len(drains) != 1:
                break
            nets.append(drains.pop())
        else:
            lead = len(pattern) - len(pattern.lstrip(DUMMY))
            tail = len(pattern) - len(pattern.rstrip(DUMMY))
            return [nets[0]] * lead + nets + [nets[-1]] * tail
    raise GeneratorError(f"row {pattern!r} puts fingers of two drains on one column; "
                         "fingers of different drains may meet only at a source column")


def common_centroid(counts):
    """A palindromic finger order for the given finger count of each label.

    Inside the row, fingers go in pairs that share a drain column. Where that leaves
    one pair count odd it takes the middle; otherwise one label may take both ends
    as single fingers, whose drains are then the end columns.
    """
    for ends in [None] + [label for label, count in counts.items() if count >= 2]:
        inner = {label: count - (2 if label == ends else 0) for label, count in counts.items()}
        if any(count % 2 for count in inner.values()):
            continue
        pairs = {label: count // 2 for label, count in inner.items() if count}
        odd = [label for label, count in pairs.items() if count % 2]
        if len(odd) > 1:
            continue
        left = interleave({label: count // 2 for label, count in pairs.items()})
        middle = odd[:1]
        order = "".join(label * 2 for label in left + middle + left[::-1])
        return f"{ends}{order}{ends}" if ends else order
    listed = ", ".join(f"{count} of {label}" for label, count in counts.items())
    raise GeneratorError(f"fingers ({listed}) cannot share a centroid: a common-centroid row "
                         "needs an even finger count on every side, and a multiple of four on "
                         "every side but two")


def interleave(counts):
    """Labels spread evenly, each as often as its count, in a fixed order."""
    total = {label: count for label, count in counts.items() if count}
    placed = dict.fromkeys(total, 0)
    order = []
    for _ in range(sum(total.values())):
        label = min(total, key=lambda name: ((placed[name] + 1) / total[name], list(total).index(name)))
        placed[label] += 1
        order.append(label)
    return order


def draw(name, dev, w, l, pattern, roles, source, generator, full_tracks=False):
    """Draw one row. `w` and `l` are in nm; `roles` maps each label to its Role.

    Drains are joined on metal 2 tracks over the diffusion, one for each drain net
    in the order of `roles`, the first at the diffusion's centre and the others below
    it. Sources are joined on a metal 1 bar below. A row whose fingers share one gate
    net joins them on a contacted poly bar; otherwise each finger has its own contact
    and the gates are joined on metal 2 tracks above.
    """
    nets = column_nets(pattern, roles, source)
    cell = Cell(name, generator=generator)
    fingers = len(pattern)
    pitch = l + SD_MID
    width = 2 * SD_END + fingers * l + (fingers - 1) * SD_MID
    diff = cell.rect("diff", 0, 0, width, w)
    gates = [SD_END + index * pitch for index in range(fingers)]
    real = [index for index, label in enumerate(pattern) if label != DUMMY]
    dummies = [index for index, label in enumerate(pattern) if label == DUMMY]
    drains = [net for net in dict.fromkeys(role.drain for role in roles.values()) if net in nets]
    gate_nets = list(dict.fromkeys(roles[pattern[index]].gate for index in real))
    to_diff = R["poly_licon_to_pdiff"] if dev.polarity == "p" else R["poly_licon_to_diff"]

    # source and drain columns
    columns = [SD_END - R["licon_to_gate"] - R["licon"]]
    columns += [gate + l + R["licon_to_gate"] for gate in gates]
    licon_rows = spread(R["diff_enc_licon_one"], w - R["diff_enc_licon_one"],
                        R["licon"], R["licon_space"])
    # 5 nm over li.5, so that a strip with one contact is over li.6's minimum area
    li_y0 = licon_rows[0] - R["li_enc_licon_one"] - 5
    li_y1 = licon_rows[-1] + R["licon"] + R["li_enc_licon_one"] + 5
    mcon_rows = spread(li_y0, li_y1, R["mcon"], R["mcon_space"])
    centre = w // 2 - (w // 2) % GRID
    via_y = {net: centre - R["via"] // 2 - 5 - index * TRACK_PITCH for index, net in enumerate(drains)}
    metal_y1 = max(mcon_rows[-1] + R["mcon"] + R["met1_enc_mcon_one"],
                   via_y[drains[0]] + R["via"] + R["met1_enc_via_one"])
    bottoms = {net: min(mcon_rows[0] - R["met1_enc_mcon_one"], y - R["met1_enc_via_one"])
               for net, y in via_y.items()}
    source_bar_y1 = min(bottoms.values()) - R["met1_space"]
    if dummies:
        # a dummy's gate contact sits in the source bar, clear of the diffusion and the li strips
        source_bar_y1 = min(source_bar_y1, min(-to_diff, li_y0 - R["li_space"])
                            + R["met1_enc_mcon_one"])
    source_bar = Box(0, source_bar_y1 - BAR_HEIGHT, width, source_bar_y1)

    via_xs = {}
    for x, net in zip(columns, nets):
        for y in licon_rows:
            cell.rect("licon", x, y, x + R["licon"], y + R["licon"])
        cell.rect("li", x, li_y0, x + R["licon"], li_y1)
        for y in mcon_rows:
            cell.rect("mcon", x, y, x + R["mcon"], y + R["mcon"])
        metal_x0 = x + R["licon"] // 2 - COLUMN_METAL // 2
        metal_x0 -= metal_x0 % GRID
        if net == source:
            cell.rect("met1", metal_x0, source_bar.y0, metal_x0 + COLUMN_METAL, metal_y1)
        else:
            cell.rect("met1", metal_x0, bottoms[net], metal_x0 + COLUMN_METAL, metal_y1)
            via_x0 = metal_x0 + R["met1_enc_via"]
            cell.rect("via", via_x0, via_y[net], via_x0 + R["via"], via_y[net] + R["via"])
            via_xs.setdefault(net, []).append(via_x0)
    cell.add("met1", source_bar)

    # drains joined on metal 2
    tracks = {}
    every_via = sorted(x for xs in via_xs.values() for x in xs)
    for net in drains:
        xs = every_via if full_tracks else via_xs[net]
        tracks[net] = cell.add("met2", Box(
            xs[0] - R["met2_enc_via_one"], via_y[net] - R["met2_enc_via_one"],
            xs[-1] + R["via"] + R["met2_enc_via_one"],
            via_y[net] + R["via"] + R["met2_enc_via_one"]))

    # gates
    bar_y0 = max(w + to_diff, li_y1 + R["li_space"],
                 metal_y1 + R["met1_space"] + R["met1_enc_mcon_one"])
    if len(gate_nets) > 1:
        # the lowest gate track's via sits over the contacts, clear of the top drain track
        bar_y0 = max(bar_y0, tracks[drains[0]].y1 + R["met2_space"] + R["met2_enc_via_one"]
                     - GATE_VIA_RISE)
    bar_y0 -= R["poly_enc_licon_one"]
    contact_y0 = bar_y0 + R["poly_enc_licon_one"]
    bar_y1 = contact_y0 + R["licon"] + R["poly_enc_licon_one"]
    if len(gate_nets) == 1:
        gate_ports = {gate_nets[0]: shared_gate(cell, gates, real, l, width, bar_y0, bar_y1,
                                                contact_y0)}
    else:
        span = (every_via[0], every_via[-1]) if full_tracks else None
        gate_ports = split_gates(cell, pattern, roles, gates, real, gate_nets, l, bar_y1,
                                 contact_y0, span)
    for index in dummies:
        dummy_gate(cell, gates[index], l, w, source_bar)

    # implants and markers
    bottom = min([-R["poly_ext_gate"]] + [box.y0 for layer, box in cell.boxes if layer == "poly"])
    implant = "nsdm" if dev.polarity == "n" else "psdm"
    cell.add(implant, diff.grown(R["implant_enc_diff"]))
    cell.add("hvi", Box(0, bottom, width, bar_y1).grown(R["hvi_enc_diff"]))
    if dev.polarity == "p":
        cell.add("nwell", diff.grown(R["nwell_enc_mv_pdiff"]))
    if dev.native:
        cell.add("lvtn", diff.grown(R["lvtn_enc_gate"]))
        cell.add("lvid", diff.grown(R["lvid_enc_gate"]))

    for net in drains:
        cell.add_port(net, "met2", tracks[net])
    for net, (layer, box) in gate_ports.items():
        cell.add_port(net, layer, box)
    cell.add_port(source, "met1", source_bar)
    cell.add_pin("b")
    for index, label in enumerate(pattern):
        if label == DUMMY:
            cell.add_instance(dev.model, (nets[index], source, nets[index + 1], "b"), w=w, l=l)
        else:
            role = roles[label]
            cell.add_instance(dev.model, (role.drain, role.gate, source, "b"), w=w, l=l)

    cell.info.update(device=dev, pattern=pattern, tracks=tracks, column_nets=nets,
                     via_xs=via_xs, gate_ports=gate_ports,
                     gates=[(label, Box(x, 0, x + l, w)) for label, x in zip(pattern, gates)])
    return cell


# the lowest gate track's via stands this far above the bottom of the gate contacts, so
# that the strip, 55 nm wider than the via on each side, covers its ends by via.5a
GATE_VIA_RISE = R["met1_enc_via_one"] - R["met1_enc_mcon_one"]


def shared_gate(cell, gates, real, l, width, bar_y0, bar_y1, contact_y0):
    """Join the real fingers on one contacted poly bar with metal 1 over its contacts."""
    first, last = real[0], real[-1]
    bar_x0 = gates[first] - (SD_END if first == 0 else 0)
    bar_x1 = gates[last] + l + (SD_END if last == len(gates) - 1 else 0)
    for index in real:
        cell.rect("poly", gates[index], -R["poly_ext_gate"], gates[index] + l, bar_y0)
    cell.rect("poly", bar_x0, bar_y0, bar_x1, bar_y1)
    contacts = spread(bar_x0 + R["poly_enc_licon_one"], bar_x1 - R["poly_enc_licon_one"],
                      R["licon"], R["licon_space"])
    for x in contacts:
        cell.rect("licon", x, contact_y0, x + R["licon"], contact_y0 + R["licon"])
    cell.rect("npc", contacts[0] - R["npc_enc_licon"], contact_y0 - R["npc_enc_licon"],
              contacts[-1] + R["licon"] + R["npc_enc_licon"],
              contact_y0 + R["licon"] + R["npc_enc_licon"])
    li_x0 = contacts[0] - R["li_enc_licon_one"]
    li_x1 = contacts[-1] + R["licon"] + R["li_enc_licon_one"]
    cell.rect("li", li_x0, contact_y0, li_x1, contact_y0 + R["licon"])
    for x in spread(li_x0, li_x1, R["mcon"], R["mcon_space"]):
        cell.rect("mcon", x, contact_y0, x + R["mcon"], contact_y0 + R["mcon"])
    bar = Box(min(bar_x0, li_x0 - R["met1_enc_mcon"]), contact_y0 - R["met1_enc_mcon_one"],
              max(bar_x1, li_x1 + R["met1_enc_mcon"]),
              contact_y0 + R["mcon"] + R["met1_enc_mcon_one"])
    return "met1", cell.add("met1", bar)


def split_gates(cell, pattern, roles, gates, real, gate_nets, l, bar_y1, contact_y0, span=None):
    """Contact every real finger on its own and join each gate net on a metal 2 track above.

    With `span`, a pair of via positions, every track runs at least from one to the other.
    """
    via_y = {net: contact_y0 + GATE_VIA_RISE + index * TRACK_PITCH
             for index, net in enumerate(gate_nets)}
    strip_min = snap_up(-(-(R["met1_area"] + 1000) // COLUMN_METAL))
    xs = {}
    contacts = []
    for index in real:
        net = roles[pattern[index]].gate
        gate = gates[index]
        cell.rect("poly", gate, -R["poly_ext_gate"], gate + l, bar_y1)
        x = gate + (l - R["licon"]) // 2
        x -= x % GRID
        contacts.append(x)
        cell.rect("licon", x, contact_y0, x + R["licon"], contact_y0 + R["licon"])
        cell.rect("li", x - R["li_enc_licon_one"] - 5, contact_y0,
                  x + R["licon"] + R["li_enc_licon_one"] + 5, contact_y0 + R["licon"])
        cell.rect("mcon", x, contact_y0, x + R["mcon"], contact_y0 + R["mcon"])
        metal_x0 = x + R["licon"] // 2 - COLUMN_METAL // 2
        metal_x0 -= metal_x0 % GRID
        strip_y0 = contact_y0 - R["met1_enc_mcon_one"]
        strip_y1 = max(via_y[net] + R["via"] + R["met1_enc_via_one"], strip_y0 + strip_min)
        cell.rect("met1", metal_x0, strip_y0, metal_x0 + COLUMN_METAL, strip_y1)
        via_x0 = metal_x0 + R["met1_enc_via"]
        cell.rect("via", via_x0, via_y[net], via_x0 + R["via"], via_y[net] + R["via"])
        xs.setdefault(net, []).append(via_x0)
    cell.rect("npc", contacts[0] - R["npc_enc_licon"], contact_y0 - R["npc_enc_licon"],
              contacts[-1] + R["licon"] + R["npc_enc_licon"],
              contact_y0 + R["licon"] + R["npc_enc_licon"])
    ports = {}
    for net in gate_nets:
        ends = xs[net] + list(span or ())
        ports[net] = ("met2", cell.add("met2", Box(
            min(ends) - R["met2_enc_via_one"], via_y[net] - R["met2_enc_via_one"],
            max(ends) + R["via"] + R["met2_enc_via_one"],
            via_y[net] + R["via"] + R["met2_enc_via_one"])))
    return ports


def dummy_gate(cell, gate, l, w, source_bar):
    """Run a dummy's poly down to a contact in the source bar."""
    x = gate + (l - R["licon"]) // 2
    x -= x % GRID
    y = source_bar.y1 - R["met1_enc_mcon_one"] - R["licon"]
    cell.rect("poly", gate, y - R["poly_enc_licon_one"], gate + l, w + R["poly_ext_gate"])
    cell.rect("licon", x, y, x + R["licon"], y + R["licon"])
    cell.rect("npc", x - R["npc_enc_licon"], y - R["npc_enc_licon"],
              x + R["licon"] + R["npc_enc_licon"], y + R["licon"] + R["npc_enc_licon"])
    cell.rect("li", x - R["li_enc_licon_one"] - 5, y, x + R["licon"] + R["li_enc_licon_one"] + 5,
              y + R["licon"])
    cell.rect("mcon", x, y, x + R["mcon"], y + R["mcon"])
