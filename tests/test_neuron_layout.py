import json
import os
import subprocess
import sys
from collections import Counter

import pytest

from sadel import route
from sadel.neuron import layout, schematic
from sadel.tech import GeneratorError

from conftest import ROOT

# the nominal counts, the faults cmem_halved and cr_halved, and others whose
# arrays put the ports on other edges
COUNTS = [
    pytest.param([], id="nominal"),
    pytest.param(["cmem_units=4"], id="cmem4"),
    pytest.param(["cr_units=1"], id="cr1"),
    pytest.param(["cmem_units=8"], id="cmem8"),
    pytest.param(["cmem_units=12"], id="cmem12"),
    pytest.param(["cr_units=3"], id="cr3"),
]

BUILD = ("import sys; from dataclasses import replace; from pathlib import Path; "
         "from sadel.cell import write_netlist; from sadel.neuron import layout, schematic; "
         "folder, counts = Path(sys.argv[1]), dict(item.split('=') for item in sys.argv[2:]); "
         "design = replace(layout.DESIGN, **{key: int(value) for key, value in counts.items()}); "
         "layout.layout(design).write_gds(folder / f'{schematic.NAME}.gds'); "
         "write_netlist(folder, schematic.NAME, schematic.netlist(design))")


def test_layout_devices_equal_the_schematic():
    cell = layout.layout()
    drawn = Counter((device.model, device.nets, device.params) for device in cell.instances)
    assert drawn == Counter(schematic.devices())


def test_pins_are_the_schematic_pins_on_metal_2_at_the_edge():
    cell = layout.layout()
    assert cell.pins == list(schematic.PINS)
    assert sorted(port.net for port in cell.ports) == sorted(schematic.PINS)
    block = cell.bbox()
    for port in cell.ports:
        box = port.box
        assert port.layer == "met2"
        assert block.x0 == box.x0 or block.y0 == box.y0 or block.x1 == box.x1 or block.y1 == box.y1, port


def overlaps(first, second):
    return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1


def test_metal_3_and_4_over_the_array_are_its_own():
    cell = layout.layout()
    array = layout.mim_array(layout.DESIGN.capacitor_groups(), w=layout.DESIGN.unit_side,
                             l=layout.DESIGN.unit_side, dummy_net="vss")
    own = set(array.boxes)
    ports = [port.box for port in array.ports]
    for name, box in cell.boxes:
        if name not in ("via2", "met3", "via3", "met4", "capm") or (name, box) in own:
            continue
        # the met4 stubs that carry the array's ports out to their via stacks start on a port
        inside = overlaps(box, array.bbox())
        assert not inside or (name == "met4" and any(overlaps(box, port) for port in ports)), \
            f"{name} at {box} lies over the array"


def test_layout_is_byte_identical(tmp_path):
    for run in ("first", "second"):
        layout.layout().write_gds(tmp_path / run / "lif_neuron.gds")
    assert (tmp_path / "first" / "lif_neuron.gds").read_bytes() == (tmp_path / "second" / "lif_neuron.gds").read_bytes()


@pytest.mark.parametrize("counts", COUNTS)
def test_layout_matches_its_schematic(tmp_path, counts):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-c", BUILD, tmp_path, *counts], env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr

    report = tmp_path / "signoff"
    result = subprocess.run(["signoff", "run", "signoff/lif_neuron.toml", "--only", "lvs", "-j", "1",
                             "--out", report, "-D", f"gds={tmp_path}", "-D", f"netlists={tmp_path}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert (report / "report.json").exists(), result.stdout + result.stderr
    lvs = json.loads((report / "report.json").read_text())["checks"]["lvs"]
    assert lvs["status"] == "pass", " ".join(item["text"] for item in lvs["items"])


def test_a_route_that_would_short_is_refused():
    cell = layout.layout()
    vmem, vss = (next(port for port in cell.ports if port.net == net) for net in ("vmem", "vss"))
    wiring = route.Wiring(cell, layout.NAME)
    wiring.claim("vmem", "met2", vmem.box)
    x, y = route.centre(vmem.box)
    with pytest.raises(GeneratorError, match="the vmem route would short"):
        wiring.wire("vmem", "met2", (x, y), (x, route.centre(vss.box)[1]), width=layout.PIN)
