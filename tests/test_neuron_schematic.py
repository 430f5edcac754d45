import re
from pathlib import Path

from sadel.neuron import schematic
from sadel.neuron.sizing import DESIGN

ROOT = Path(__file__).resolve().parents[1]
KIT_MODELS = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5",
              "sky130_fd_pr__cap_mim_m3_1"}


def subcircuits(text):
    found = {}
    for match in re.finditer(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends \1$", text, re.M | re.S):
        found[match.group(1)] = (match.group(2).split(), match.group(3).splitlines())
    return found


def flatten(circuits, name, prefix=""):
    """Every kit device of `name` as (model, nets, parameters), with nets as its top level names them."""
    pins, lines = circuits[name]
    devices = []
    for line in lines:
        fields = line.split()
        positional = [field for field in fields[1:] if "=" not in field]
        parameters = tuple(field for field in fields[1:] if "=" in field)
        model, nets = positional[-1], positional[:-1]
        if model in KIT_MODELS:
            devices.append((model, tuple(prefix + net for net in nets), parameters))
            continue
        inner_pins, _ = circuits[model]
        assert len(inner_pins) == len(nets), line
        inner = flatten(circuits, model, prefix + fields[0] + ".")
        rename = dict(zip((prefix + fields[0] + "." + pin for pin in inner_pins),
                          (prefix + net for net in nets)))
        devices += [(kind, tuple(rename.get(net, net) for net in inner_nets), values)
                    for kind, inner_nets, values in inner]
    return devices


def test_committed_schematic_is_fresh():
    committed = (ROOT / "cells" / "lif_neuron.spice").read_text()
    assert committed == schematic.netlist(), "cells/lif_neuron.spice is stale; run make layout"
    assert committed.splitlines()[0].startswith("* lif_neuron, written by sadel.neuron.schematic")


def test_pins_in_the_datasheet_order():
    circuits = subcircuits(schematic.netlist())
    assert circuits["lif_neuron"][0] == ["vmem", "vout", "vthr", "vpb", "vpw", "vrfr", "vdd", "vss"]


def test_only_kit_devices_and_no_multiplier():
    text = schematic.netlist()
    for line in text.splitlines():
        if line.startswith(("*", ".subckt", ".ends")):
            continue
        assert line.startswith("X"), f"not a subcircuit instance: {line}"
        assert not re.search(r"\bm\s*=", line, re.I), line
    devices = flatten(subcircuits(text), "lif_neuron")
    assert {model for model, _, _ in devices} == KIT_MODELS


def test_thirteen_transistors_and_three_capacitors():
    devices = flatten(subcircuits(schematic.netlist()), "lif_neuron")

    def active(model):
        # dummies have drain and source on one net, or both plates on vss
        return [nets for kind, nets, _ in devices if kind == model and
                (nets[0] != nets[2] if "fet" in kind else nets[0] != nets[1])]

    nfets = active("sky130_fd_pr__nfet_g5v0d10v5")
    pfets = active("sky130_fd_pr__pfet_g5v0d10v5")
    capacitors = active("sky130_fd_pr__cap_mim_m3_1")
    # the pair's sides and the mirror's halves are two fingers each
    assert len(nfets) == 2 + 2 + 5
    assert len(pfets) == 1 + 2 + 2 + 3
    plates = sorted((nets[0], nets[1]) for nets in capacitors)
    assert plates.count(("vmem", "vss")) == DESIGN.cmem_units
    assert plates.count(("vmem", "vout")) == DESIGN.cfb_units
    assert plates.count(("vout", "vss")) == DESIGN.cr_units


def test_switch_and_discharge_path():
    devices = flatten(subcircuits(schematic.netlist()), "lif_neuron")
    nfets = [(nets, values) for kind, nets, values in devices if kind.endswith("nfet_g5v0d10v5")]
    # MN6 from vmem under vout, MN7 below it under vpw
    switch = [nets for nets, _ in nfets if nets[0] == "vmem"]
    assert len(switch) == 1 and switch[0][1] == "vout"
    middle = switch[0][2]
    assert [nets[1:3] for nets, _ in nfets if nets[0] == middle] == [("vpw", "vss")]
