import importlib
import re
from dataclasses import dataclass

import gdstk
import pytest

import sadel
from sadel import primitives
from sadel.tech import LAYERS

KIT_MODELS = {
    "sky130_fd_pr__nfet_g5v0d10v5",
    "sky130_fd_pr__pfet_g5v0d10v5",
    "sky130_fd_pr__nfet_03v3_nvt",
    "sky130_fd_pr__cap_mim_m3_1",
}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# gds layer and datatype
DIFF = (65, 20)
POLY = (66, 20)
CAPM = (89, 44)
METAL_LAYERS = {67, 68, 69, 70, 71}
DRAWING = 20
PIN = 16

TRANSISTOR_PORTS = ["d", "g", "s", "b"]
CAPACITOR_PORTS = ["top", "bottom"]
ARRAY_PORTS = {"mim_array_cmem9_cfb1_cr2_w6p92_l6p92": ["vmem", "vout", "vss"]}
# a CAM core's cells keep their storage and stack nodes inside, and a periphery's columns their gates' nodes
CORE_INNER = re.compile(r"^(q|qb|c0|c1)_\d+_\d+$")
COLUMN_INNER = re.compile(r"^(wdb|w1|w0|sdb|sl_n|sl_n_n0|slb_n|slb_n_n0)_\d+$")


def core_ports(words, bits):
    ports = ["vss", "vdd"]
    ports += [f"{net}{word}" for word in range(words) for net in ("wl", "ml")]
    return ports + [f"{net}{bit}" for bit in range(bits) for net in ("bl", "slb", "sl", "blb")]


def rows_ports(words):
    return [f"{net}{word}" for word in range(words) for net in ("ml", "match", "mlb")] + ["pre_n", "vdd", "vss"]


def column_ports(bits):
    ports = [f"{net}{bit}" for bit in range(bits) for net in ("bl", "slb", "sl", "blb", "wd", "sd", "rd")]
    return ports + ["we", "pch_n", "se", "vdd", "vss"]


CELLS = primitives.build()
TRANSISTOR_CELLS = list(zip(primitives.TRANSISTORS, CELLS))
CAPACITOR_CELLS = list(zip(primitives.CAPACITORS, CELLS[len(primitives.TRANSISTORS):]))
COMPOSITE_PINS = [["in", "out", "s", "b"] for _ in primitives.MIRRORS]
COMPOSITE_PINS += [["d1", "d2", "g1", "g2", "s", body] for *_, body in primitives.PAIRS]
COMPOSITE_PINS += [ARRAY_PORTS[cell.name] for cell in CELLS if cell.name in ARRAY_PORTS]
COMPOSITE_PINS += [core_ports(words, bits) for words, bits in primitives.CORES]
COMPOSITE_PINS += [rows_ports(words) for words in primitives.ROWS]
COMPOSITE_PINS += [column_ports(bits) for bits in primitives.COLUMNS]
COMPOSITE_CELLS = list(zip(COMPOSITE_PINS, CELLS[len(TRANSISTOR_CELLS) + len(CAPACITOR_CELLS):]))


def ids(pairs):
    return [cell.name for _, cell in pairs]


@dataclass
class Device:
    line: str
    nets: list
    model: str
    params: dict


@dataclass
class Netlist:
    lines: list
    pins: list
    devices: list


def parse(text):
    lines = text.splitlines()
    pins = []
    devices = []
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            pins = words[2:]
        elif not line.startswith("."):
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            devices.append(Device(line, positional[:-1], positional[-1], params))
    return Netlist(lines, pins, devices)


def nm(value_um):
    return round(float(value_um) * 1000)


def read_layout(cell, folder):
    path = folder / f"{cell.name}.gds"
    cell.write_gds(path)
    library = gdstk.read_gds(path, unit=1e-6)
    [top] = library.top_level()
    assert top.name == cell.name
    return top


def shapes(top, layer):
    return top.get_polygons(layer=layer[0], datatype=layer[1])


def bounds(polygons):
    (x0, y0), (x1, y1) = polygons[0].bounding_box()
    for polygon in polygons[1:]:
        (a0, b0), (a1, b1) = polygon.bounding_box()
        x0, y0, x1, y1 = min(x0, a0), min(y0, b0), max(x1, a1), max(y1, b1)
    return x0, y0, x1, y1


def extent(polygons):
    x0, y0, x1, y1 = bounds(polygons)
    return nm(x1 - x0), nm(y1 - y0)


def is_rectangle(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return len(polygon.points) == 4 and abs(polygon.area() - (x1 - x0) * (y1 - y0)) < 1e-9


# (length, width) in nm of each poly rectangle across the diffusion
def gates(top):
    diffs = shapes(top, DIFF)
    _, diff_y0, _, diff_y1 = bounds(diffs)
    found = []
    for poly in shapes(top, POLY):
        overlap = gdstk.boolean(poly, diffs, "and")
        if not overlap:
            continue
        (x0, y0), (x1, y1) = poly.bounding_box()
        assert is_rectangle(poly), f"gate poly {poly.points.tolist()} is not a rectangle"
        assert y0 < diff_y0 and y1 > diff_y1, f"poly {poly.points.tolist()} ends on the diffusion"
        found.append((nm(x1 - x0), extent(overlap)[1]))
    return found


# netlist text

@pytest.mark.parametrize("cell", CELLS, ids=[cell.name for cell in CELLS])
def test_netlist_shape(cell):
    netlist = parse(cell.spice())

    title = re.match(rf"\* {re.escape(cell.name)}, written by (sadel(\.\w+)*)", netlist.lines[0])
    assert title, f"first line {netlist.lines[0]!r} names no generator"
    importlib.import_module(title.group(1))

    keywords = [line.split()[0].lower() for line in netlist.lines if line.startswith(".")]
    assert keywords.count(".subckt") == 1
    assert keywords.count(".ends") == 1
    assert netlist.lines[1].split()[:2] == [".subckt", cell.name]
    assert netlist.lines[-1].split() == [".ends", cell.name]

    multiplied = [line for line in netlist.lines if re.search(r"(?i)(?<![\w.])m\s*=", line)]
    assert not multiplied

    assert netlist.devices
    for device in netlist.devices:
        assert device.model in KIT_MODELS, device.line
        inner = {net for net in device.nets if CORE_INNER.match(net) or COLUMN_INNER.match(net)} \
            if cell.name.startswith(("cam_core", "cam_columns")) else set()
        assert set(device.nets) - inner <= set(netlist.pins), device.line


@pytest.mark.parametrize(("size", "cell"), TRANSISTOR_CELLS, ids=ids(TRANSISTOR_CELLS))
def test_transistor_netlist_matches_drawing(size, cell, tmp_path):
    model, width, length, fingers = size
    netlist = parse(cell.spice())
    top = read_layout(cell, tmp_path)
    drawn = gates(top)
    _, diff_height = extent(shapes(top, DIFF))

    assert len(netlist.devices) == fingers
    assert len(drawn) == fingers
    assert diff_height == nm(width)
    assert {gate_length for gate_length, _ in drawn} == {nm(length)}
    assert {gate_width for _, gate_width in drawn} == {nm(width)}

    for device in netlist.devices:
        assert device.model == model, device.line
        assert nm(device.params["w"]) == diff_height, device.line
        assert nm(device.params["l"]) == nm(length), device.line


@pytest.mark.parametrize(("size", "cell"), CAPACITOR_CELLS, ids=ids(CAPACITOR_CELLS))
def test_capacitor_netlist_matches_drawing(size, cell, tmp_path):
    width, length = size
    netlist = parse(cell.spice())
    plates = shapes(read_layout(cell, tmp_path), CAPM)

    assert len(plates) == 1 and is_rectangle(plates[0])
    [device] = netlist.devices
    assert device.model == MIM_MODEL
    assert device.nets[0] == "top", "the top plate must be listed first"
    assert extent(plates) == (nm(device.params["w"]), nm(device.params["l"]))
    assert extent(plates) == (nm(width), nm(length))


# ports

@pytest.mark.parametrize("cell", CELLS, ids=[cell.name for cell in CELLS])
def test_ports_are_labelled_pins(cell, tmp_path):
    expected = {cell.name: TRANSISTOR_PORTS for _, cell in TRANSISTOR_CELLS}
    expected.update({cell.name: CAPACITOR_PORTS for _, cell in CAPACITOR_CELLS})
    expected.update({cell.name: pins for pins, cell in COMPOSITE_CELLS})
    expected = expected[cell.name]
    assert parse(cell.spice()).pins == expected
    assert sorted({port.net for port in cell.ports}) == sorted(expected)

    top = read_layout(cell, tmp_path)
    labels = [label for label in top.get_labels() if label.texttype == PIN]
    assert sorted({label.text for label in labels}) == sorted(expected)

    for label in labels:
        assert label.layer in METAL_LAYERS, f"{label.text} is labelled on layer {label.layer}"
        pins = top.get_polygons(layer=label.layer, datatype=PIN)
        drawing = top.get_polygons(layer=label.layer, datatype=DRAWING)
        holding = [pin for pin in pins if gdstk.inside([label.origin], pin)[0]]
        assert holding, f"{label.text} on layer {label.layer} lies on no pin shape"
        for pin in holding:
            assert not gdstk.boolean(pin, drawing, "not"), \
                f"{label.text} pin on layer {label.layer} sticks out of the drawn metal"
        assert gdstk.inside([label.origin], drawing)[0]

    for port in cell.ports:
        layer = LAYERS[port.layer][0]
        box = gdstk.rectangle((port.box.x0 / 1000, port.box.y0 / 1000),
                              (port.box.x1 / 1000, port.box.y1 / 1000))
        found = [label for label in labels if label.text == port.net and label.layer == layer
                 and gdstk.inside([label.origin], box)[0]]
        assert found, f"port {port.net} on {port.layer} has no pin label"


# bare generator output

@pytest.mark.parametrize("model", [primitives.NFET, primitives.PFET, primitives.NATIVE])
def test_bare_transistor_nets_are_pins(model):
    netlist = parse(sadel.mosfet(model, 1, 0.5, 2).spice())
    for device in netlist.devices:
        assert set(device.nets) <= set(netlist.pins), device.line
