"""Wires on one layer, L-shaped routes, via stacks and port-to-port connections."""

import math

from .cell import Box
from .devices import via_stack
from .tech import GRID, RULES as R, STACK, GeneratorError

WIDTH = {layer: R[f"{layer}_width"] for layer in STACK}
SPACING = {layer: R[f"{layer}_space"] for layer in STACK}


def snap(value):
    return value - value % GRID


def centre(box):
    return snap((box.x0 + box.x1) // 2), snap((box.y0 + box.y1) // 2)


def gap(first, second):
    """Euclidean distance between two boxes, 0 where they touch or overlap."""
    dx = max(0, second.x0 - first.x1, first.x0 - second.x1)
    dy = max(0, second.y0 - first.y1, first.y0 - second.y1)
    return math.hypot(dx, dy)


def clear(cell, layer, box, allowed=None, joined=()):
    """Refuse `box` where it crowds a shape of `layer` that it does not join.

    A shape that `box` touches counts as joined, unless `allowed` lists the shapes
    that may be joined, in which case touching any other one is a short. Shapes
    that touch one of `joined` are on the same net and need no space.
    """
    space = SPACING[layer]
    for other_layer, other in cell.boxes:
        if other_layer != layer:
            continue
        # distance first: `allowed` is a list that can hold thousands of shapes
        distance = gap(box, other)
        if distance >= space or (distance == 0 and allowed is None):
            continue
        if allowed is not None and other in allowed:
            continue
        if any(gap(other, shape) == 0 for shape in joined):
            continue
        what = "touches" if distance == 0 else f"is {distance:.0f} nm from"
        raise GeneratorError(f"{layer} at {box} {what} {other} in {cell.name}, "
                             f"which needs {space} nm of space")


def wire(cell, layer, start, end, width=None, allowed=None):
    """A straight wire between two points on one line, with square ends half its width beyond them."""
    if layer not in STACK:
        raise GeneratorError(f"wire layer must be among {', '.join(STACK)}, not {layer!r}")
    width = WIDTH[layer] if width is None else width
    if width < WIDTH[layer] or width % GRID:
        raise GeneratorError(f"{layer} wire width {width} nm must be a multiple of {GRID} nm "
                             f"and at least {WIDTH[layer]} nm")
    (x0, y0), (x1, y1) = start, end
    if x0 != x1 and y0 != y1:
        raise GeneratorError(f"a straight wire from {start} to {end} must be horizontal or vertical")
    low = snap(width // 2)
    high = width - low
    box = Box(min(x0, x1) - low, min(y0, y1) - low, max(x0, x1) + high, max(y0, y1) + high)
    clear(cell, layer, box, allowed)
    return cell.add(layer, box)


def via(cell, bottom, top, x, y, columns=1, rows=1, allowed=None, stretch=None, joined=()):
    """A via stack from `bottom` to `top` centred on (x, y); returns its landings by layer."""
    if bottom == top:
        return {}
    low, high = sorted((bottom, top), key=STACK.index)
    stack = via_stack(low, high, columns, rows, stretch=stretch)
    landings = {layer: box.moved(x, y) for layer, box in stack.boxes if layer in SPACING}
    for layer, box in landings.items():
        clear(cell, layer, box, allowed, joined)
    cell.place(stack, x, y)
    return landings


def l_route(cell, start, end, layers, horizontal_first=True, width=None):
    """A horizontal and a vertical leg from `start` to `end`, on layers (horizontal, vertical).

    Where the two legs lie on different layers a via stack joins them at the corner.
    """
    horizontal, vertical = layers
    (x0, y0), (x1, y1) = start, end
    corner = (x1, y0) if horizontal_first else (x0, y1)
    shapes = []
    if horizontal_first:
        if x0 != x1:
            shapes.append(wire(cell, horizontal, start, corner, width))
        if y0 != y1:
            shapes.append(wire(cell, vertical, corner, end, width))
    else:
        if y0 != y1:
            shapes.append(wire(cell, vertical, start, corner, width))
        if x0 != x1:
            shapes.append(wire(cell, horizontal, corner, end, width))
    if x0 != x1 and y0 != y1:
        via(cell, horizontal, vertical, *corner)
    return shapes


def connect(cell, first, second, layer, horizontal_first=True):
    """Join two ports with an L-shaped route on `layer`, with via stacks down to each port."""
    for port in (first, second):
        if port.layer not in STACK:
            raise GeneratorError(f"port {port.net} is on {port.layer}, which no via stack reaches")
    start, end = centre(first.box), centre(second.box)
    via(cell, first.layer, layer, *start)
    via(cell, second.layer, layer, *end)
    if start == end:
        return []
    return l_route(cell, start, end, (layer, layer), horizontal_first)


class Wiring:
    """A block's own routes, net by net.

    Each shape is refused where it touches or crowds a shape that is not its
    net's, so that a layout the routes cannot serve raises GeneratorError.
    """

    def __init__(self, cell, name):
        self.cell, self.name = cell, name
        self.shapes = {}

    def claim(self, net, layer, box):
        """Count the shapes of `layer` that touch `box`, a port, as the net's own."""
        own = self.shapes.setdefault(net, [])
        own += [other for layer_name, other in self.cell.boxes if layer_name == layer and gap(other, box) == 0]

    def refused(self, net, error):
        return GeneratorError(f"{self.name}: the {net} route would short: {error}")

    def rect(self, net, layer, box):
        try:
            clear(self.cell, layer, box, allowed=self.shapes.setdefault(net, []))
        except GeneratorError as error:
            raise self.refused(net, error) from None
        self.shapes[net].append(self.cell.add(layer, box))
        return box

    def wire(self, net, layer, start, end, width=None):
        try:
            box = wire(self.cell, layer, start, end, width, allowed=self.shapes.setdefault(net, []))
        except GeneratorError as error:
            raise self.refused(net, error) from None
        self.shapes[net].append(box)
        return box

    def via(self, net, bottom, top, point, stretch=None):
        try:
            landings = via(self.cell, bottom, top, *point, allowed=self.shapes.setdefault(net, []),
                           stretch=stretch)
        except GeneratorError as error:
            raise self.refused(net, error) from None
        self.shapes[net] += landings.values()
        return landings

