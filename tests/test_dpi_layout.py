import json
import subprocess
import tomllib
from collections import Counter

import gdstk
import pytest

from sadel import route
from sadel.checks.guard_ring import check
from sadel.dpi import layout, schematic
from sadel.tech import DBU_PER_UM, LABEL_DATATYPE, LAYERS, METALS, GeneratorError

from conftest import ROOT

BLOCK = layout.layout()
LIMITS = {row["name"]: row for row in
          tomllib.loads((ROOT / "signoff" / "dpi_synapse.limits.toml").read_text())["spec"]}


def overlaps(first, second):
    return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1


def test_layout_devices_equal_the_schematic():
    drawn = Counter((device.model, device.nets, device.params) for device in BLOCK.instances)
    assert drawn == Counter(schematic.devices())


def test_pins_are_the_schematic_pins_at_the_edge():
    assert BLOCK.pins == list(schematic.PINS)
    assert sorted(port.net for port in BLOCK.ports) == sorted(schematic.PINS)
    block = BLOCK.bbox()
    for port in BLOCK.ports:
        box = port.box
        assert port.layer in METALS
        assert block.x0 == box.x0 or block.y0 == box.y0 or block.x1 == box.x1 or block.y1 == box.y1, port


def test_pins_are_labelled_on_their_metal_in_the_top_cell(tmp_path):
    path = tmp_path / f"{BLOCK.name}.gds"
    BLOCK.write_gds(path)
    library = gdstk.read_gds(str(path))
    assert [cell.name for cell in library.top_level()] == [BLOCK.name]
    top = library.top_level()[0]
    labels = {(label.text, label.layer) for label in top.labels if label.texttype == LABEL_DATATYPE}
    for port in BLOCK.ports:
        assert (port.net, LAYERS[port.layer][0]) in labels, port
        x, y = (value / DBU_PER_UM for value in route.centre(port.box))
        assert any(label.text == port.net and label.origin == pytest.approx((x, y)) for label in top.labels)


def test_every_transistor_is_in_a_guard_ring_of_its_type(tmp_path):
    path = tmp_path / f"{BLOCK.name}.gds"
    BLOCK.write_gds(path)
    lines, misses = check(path, BLOCK.name)
    assert misses == 0, "\n".join(lines)


def test_area_is_under_the_row():
    block = BLOCK.bbox()
    area = block.width * block.height / DBU_PER_UM ** 2
    assert area <= LIMITS["area"]["max"]


def test_metal_3_and_4_over_the_capacitors_only_reach_them():
    """Over a plate, a shape on metal 3 or 4 is the plate's own or joins it, and no via2 lies under capm."""
    plates = [box for name, box in BLOCK.boxes if name == "met3" and box.width > 5000 and box.height > 5000]
    tops = [box for name, box in BLOCK.boxes if name == "capm"]
    assert len(plates) == len(tops) == 2
    for name, box in BLOCK.boxes:
        if name in ("met3", "met4") and any(overlaps(box, plate) for plate in plates):
            joined = [other for layer, other in BLOCK.boxes if layer == name and other != box
                      and route.gap(other, box) == 0]
            assert joined, f"{name} at {box} lies over a capacitor without joining it"
        if name == "via2":
            assert not any(overlaps(box, top) for top in tops), f"via2 at {box} under capm"


def test_layout_is_byte_identical(tmp_path):
    for run in ("first", "second"):
        layout.layout().write_gds(tmp_path / run / "dpi_synapse.gds")
    assert (tmp_path / "first" / "dpi_synapse.gds").read_bytes() == \
        (tmp_path / "second" / "dpi_synapse.gds").read_bytes()


def test_a_route_that_would_short_is_refused():
    cell = layout.layout()
    vw, vext = (next(port for port in cell.ports if port.net == net) for net in ("vw", "vext"))
    wiring = layout.Wiring(cell, layout.NAME)
    wiring.claim("vw", "met1", vw.box)
    x, y = route.centre(vw.box)
    with pytest.raises(GeneratorError, match="the vw route would short"):
        wiring.wire("vw", "met1", (x, y), (x, route.centre(vext.box)[1]), layout.TRACK)


def test_built_layout_passes_drc_and_lvs(built, tmp_path):
    report = tmp_path / "signoff"
    result = subprocess.run(["signoff", "run", "signoff/dpi_synapse.toml", "--only", "drc,lvs", "-j", "1",
                             "--out", report, "-D", f"gds={built / 'gds'}", "-D", f"netlists={built / 'cells'}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert (report / "report.json").exists(), result.stdout + result.stderr
    checks = json.loads((report / "report.json").read_text())["checks"]
    for name in ("drc", "lvs"):
        assert checks[name]["status"] == "pass", " ".join(item["text"] for item in checks[name]["items"])
