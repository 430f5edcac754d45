"""Current mirrors: a diode-connected input and outputs of integer ratios on one common-centroid row."""

from . import route, row
from .devices import check_size, resolve
from .guard_ring import guard_ring
from .tech import RULES as R, GeneratorError, format_size

LABELS = "ABCDEFGH"


def mirror(model, w, l, ratio=1, fingers=2, ring=True, name=None):
    """A current mirror of `fingers` input fingers and `ratio` times as many for each output.

    `w` and `l` are one finger's size in um. `ratio` is an integer, or a tuple of
    integers for several outputs (ports out1, out2 and so on). The input's drain
    is tied to the shared gate. A shorted dummy finger stands at each end.
    """
    dev = resolve(model)
    if dev.native:
        raise GeneratorError(f"mirror takes a 5 V device, not {dev.model}")
    ratios = (ratio,) if isinstance(ratio, int) and not isinstance(ratio, bool) else ratio
    if not isinstance(ratios, tuple) or not 1 <= len(ratios) <= len(LABELS) - 1:
        raise GeneratorError(f"ratio = {ratio!r} must be an integer or a tuple of 1 to "
                             f"{len(LABELS) - 1} integers")
    for value in ratios:
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise GeneratorError(f"ratio = {value!r} must be an integer of 1 or more")
    w_nm, l_nm = check_size(dev, w, l, fingers)
    counts = {LABELS[0]: fingers}
    counts.update({LABELS[index + 1]: value * fingers for index, value in enumerate(ratios)})
    total = sum(counts.values())
    if total > 64:
        raise GeneratorError(f"fingers = {fingers} with ratio {ratio!r} gives {total} fingers, "
                             "more than 64")

    outputs = ["out"] if len(ratios) == 1 else [f"out{index + 1}" for index in range(len(ratios))]
    roles = {LABELS[0]: row.Role("in", "in")}
    roles.update({LABELS[index + 1]: row.Role(net, "in") for index, net in enumerate(outputs)})
    pattern = row.DUMMY + row.common_centroid(counts) + row.DUMMY

    short = dev.model.split("__")[1]
    spelled = "_".join(str(value) for value in ratios)
    name = name or (f"{short}_mirror_w{format_size(w_nm)}_l{format_size(l_nm)}_f{fingers}"
                    f"_r{spelled}").replace(".", "p")
    cell = row.draw(name, dev, w_nm, l_nm, pattern, roles, "s", generator="sadel.mirror")
    diode(cell)
    cell.info["ratios"] = ratios
    if ring:
        cell = guard_ring(cell, name=name)
        cell.generator = "sadel.mirror"
    return cell


def diode(cell):
    """Tie the input's drain track to the gate bar with metal 2 over the input's first drain column under it."""
    track = cell.info["tracks"]["in"]
    _, bar = cell.info["gate_ports"]["in"]
    x = route.snap(next(x for x in cell.info["via_xs"]["in"] if x >= bar.x0) + R["via"] // 2)
    y = route.centre(bar)[1]
    landings = route.via(cell, "met1", "met2", x, y)
    route.wire(cell, "met2", (x, route.centre(track)[1]), (x, y), width=landings["met2"].width)
