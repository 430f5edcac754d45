"""Cells: layout boxes, named ports and the SPICE subcircuit of one generator call."""

from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .tech import DBU_PER_UM, GRID, format_size, LABEL_DATATYPE, LAYERS, METALS, PIN_DATATYPE, GeneratorError

# fixed so that two builds give the same bytes
GDS_TIMESTAMP = (2026, 1, 1, 0, 0, 0)

LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
SUPPLY_USE = {"vdd": "POWER", "vss": "GROUND"}


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(value, int) or value % GRID:
                raise GeneratorError(f"box corner {value!r} nm is off the {GRID} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise GeneratorError(f"empty box {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def flipped(self):
        """Mirrored about the x axis."""
        return Box(self.x0, -self.y1, self.x1, -self.y0)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))


def spread(start, stop, size, space):
    """Positions of as many cuts of `size` as fit in [start, stop], centred."""
    pitch = size + space
    count = (stop - start + space) // pitch
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    offset = start + (stop - start - used) // 2
    offset -= offset % GRID
    return [offset + index * pitch for index in range(count)]


@dataclass(frozen=True)
class Port:
    net: str
    layer: str
    box: Box


@dataclass(frozen=True)
class Instance:
    """One device line of the subcircuit, in drawn order."""
    model: str
    nets: tuple
    params: tuple       # (name, value in um) pairs

    def line(self, name):
        values = " ".join(f"{key}={format_size(value)}" for key, value in self.params)
        return f"X{name} {' '.join(self.nets)} {self.model} {values}"


@dataclass
class Cell:
    name: str
    pins: list = field(default_factory=list)
    boxes: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    obstructions: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    generator: str = "sadel"
    info: dict = field(default_factory=dict)

    def add(self, layer, box):
        if layer not in LAYERS:
            raise GeneratorError(f"layer {layer!r} is unknown")
        self.boxes.append((layer, box))
        return box

    def rect(self, layer, x0, y0, x1, y1):
        return self.add(layer, Box(x0, y0, x1, y1))

    def add_port(self, net, layer, box):
        if layer not in METALS:
            raise GeneratorError(f"port {net} must be on a metal layer, not {layer}")
        self.ports.append(Port(net, layer, box))
        self.add_pin(net)

    def add_label(self, net, layer, box):
        """Name an inner net on its metal without making it a pin, so that a bench can probe it."""
        if layer not in METALS:
            raise GeneratorError(f"label {net} must be on a metal layer, not {layer}")
        self.labels.append(Port(net, layer, box))

    def obstruct(self, layer, box):
        """Obstruct `box` on `layer` in the LEF, over whatever is drawn there."""
        if layer not in METALS:
            raise GeneratorError(f"obstruction on {layer} must be on a metal layer")
        self.obstructions.append((layer, box))
        return box

    def add_pin(self, net):
        """A subcircuit pin; one without a port is tied by the cell that places this one."""
        if net not in self.pins:
            self.pins.append(net)

    def add_instance(self, model, nets, **params):
        self.instances.append(Instance(model, tuple(nets), tuple(params.items())))

    def bbox(self):
        if not self.boxes:
            raise GeneratorError(f"cell {self.name} is empty")
        result = self.boxes[0][1]
        for _, box in self.boxes[1:]:
            result = result.union(box)
        return result

    def layer_bbox(self, *layers):
        found = [box for layer, box in self.boxes if layer in layers]
        if not found:
            raise GeneratorError(f"cell {self.name} has nothing on {', '.join(layers)}")
        result = found[0]
        for box in found[1:]:
            result = result.union(box)
        return result

    def place(self, other, dx=0, dy=0, nets=None, ports=False, flip=False):
        """Copy another cell's shapes and devices into this one, renaming nets.

        With `flip` the other cell is mirrored about the x axis before it is moved.
        """
        nets = nets or {}

        def put(box):
            return (box.flipped() if flip else box).moved(dx, dy)

        for layer, box in other.boxes:
            self.boxes.append((layer, put(box)))
        for layer, box in other.obstructions:
            self.obstructions.append((layer, put(box)))
        for instance in other.instances:
            renamed = tuple(nets.get(net, net) for net in instance.nets)
            self.instances.append(Instance(instance.model, renamed, instance.params))
        if ports:
            for port in other.ports:
                self.add_port(nets.get(port.net, port.net), port.layer, put(port.box))

    # writers

    def to_gdstk(self):
        cell = gdstk.Cell(self.name)
        for layer, box in self.boxes:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle(um(box.x0, box.y0), um(box.x1, box.y1),
                                     layer=number, datatype=datatype))
        for port in self.ports:
            number, _ = LAYERS[port.layer]
            box = port.box
            cell.add(gdstk.rectangle(um(box.x0, box.y0), um(box.x1, box.y1),
                                     layer=number, datatype=PIN_DATATYPE))
            centre = um((box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2)
            cell.add(gdstk.Label(port.net, centre, layer=number, texttype=PIN_DATATYPE))
            cell.add(gdstk.Label(port.net, centre, layer=number, texttype=LABEL_DATATYPE))
        for label in self.labels:
            number, _ = LAYERS[label.layer]
            box = label.box
            centre = um((box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2)
            cell.add(gdstk.Label(label.net, centre, layer=number, texttype=LABEL_DATATYPE))
        return cell

    def write_gds(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library("sadel", unit=1e-6, precision=1e-9)
        library.add(self.to_gdstk())
        library.write_gds(str(path), timestamp=_timestamp())

    def spice(self):
        if not self.pins:
            raise GeneratorError(f"cell {self.name} has no ports")
        lines = [f"* {self.name}, written by {self.generator}",
                 f".subckt {self.name} {' '.join(self.pins)}"]
        for index, instance in enumerate(self.instances):
            lines.append(instance.line(index))
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def write_spice(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.spice())

    def lef(self, directions=None):
        """A LEF abstract in the cell's own coordinates, whose ORIGIN moves the bounding box to 0 0."""
        if not self.ports:
            raise GeneratorError(f"cell {self.name} has no ports")
        directions = directions or {}
        block = self.bbox()
        for layer, box in self.obstructions:
            if box.union(block) != block:
                raise GeneratorError(f"obstruction on {layer} at {box} reaches outside cell {self.name}")

        def rect(corners, indent):
            return f"{' ' * indent}RECT {' '.join(lef_um(value) for value in corners)} ;"

        lines = [f"# {self.name}, written by {self.generator}",
                 "VERSION 5.8 ;",
                 'BUSBITCHARS "[]" ;',
                 'DIVIDERCHAR "/" ;',
                 "UNITS",
                 "  DATABASE MICRONS 1000 ;",
                 "END UNITS",
                 "",
                 f"MACRO {self.name}",
                 "  CLASS BLOCK ;",
                 f"  FOREIGN {self.name} ;",
                 f"  ORIGIN {lef_um(-block.x0)} {lef_um(-block.y0)} ;",
                 f"  SIZE {lef_um(block.width)} BY {lef_um(block.height)} ;"]

        # pins
        for net in self.pins:
            ports = [port for port in self.ports if port.net == net]
            if not ports:
                continue
            lines += [f"  PIN {net}",
                      f"    DIRECTION {directions.get(net, 'INOUT')} ;",
                      f"    USE {SUPPLY_USE.get(net, 'SIGNAL')} ;",
                      "    PORT"]
            for layer in METALS:
                boxes = sorted(corners(port.box) for port in ports if port.layer == layer)
                if boxes:
                    lines.append(f"      LAYER {LEF_LAYERS[layer]} ;")
                    lines += [rect(box, 8) for box in boxes]
            lines += ["    END", f"  END {net}"]

        # obstructions
        lines.append("  OBS")
        for layer in METALS:
            boxes = self.obstruction(layer)
            if boxes:
                lines.append(f"    LAYER {LEF_LAYERS[layer]} ;")
                lines += [rect(box, 6) for box in boxes]
        lines += ["  END", f"END {self.name}", "", "END LIBRARY"]
        return "\n".join(lines) + "\n"

    def obstruction(self, layer):
        """Rectangles over every shape and obstruction of `layer` with holes filled, less its ports.

        The ports are cut out so that no OBS lies over a PIN of the same layer.
        """
        # imported here because it costs most of the package's import time and memory
        import klayout.db as db

        shapes = db.Region()
        for name, box in self.boxes + self.obstructions:
            if name == layer:
                shapes.insert(db.Box(*corners(box)))
        ports = db.Region()
        for port in self.ports:
            if port.layer == layer:
                ports.insert(db.Box(*corners(port.box)))
        covered = shapes.merged().hulls() - ports
        pieces = covered.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
        boxes = []
        for polygon in pieces.each():
            box = polygon.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
        return sorted(boxes)

    def write_lef(self, path, directions=None):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.lef(directions))


def write_netlist(folder, name, text):
    """Write a generated netlist to FOLDER/NAME.spice and return its path."""
    path = Path(folder) / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def um(x, y):
    return (x / DBU_PER_UM, y / DBU_PER_UM)


def lef_um(value):
    return f"{value / DBU_PER_UM:.3f}"


def corners(box):
    return (box.x0, box.y0, box.x1, box.y1)


def _timestamp():
    import datetime
    return datetime.datetime(*GDS_TIMESTAMP)
