import re
from pathlib import Path

import pytest

from sadel.cam import circuit
from sadel.checks.mim_capacitance import kit_library, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
KIT = {circuit.NFET, circuit.PFET, circuit.MIM}


def test_committed_netlist_is_fresh():
    committed = (ROOT / "cells" / "cam_tag.spice").read_text()
    assert committed == circuit.netlist(), "cells/cam_tag.spice is stale; run make layout"
    assert committed.startswith("* cam_tag, written by sadel.cam.circuit")


def test_only_kit_devices_and_subcircuits_without_multiplier():
    text = circuit.netlist()
    subcircuits = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    for line in text.splitlines():
        if line.startswith(("*", ".subckt", ".ends")):
            continue
        words = line.split()
        model = [word for word in words if "=" not in word][-1]
        assert model in KIT | subcircuits, line
        assert not re.search(r"\bm\s*=", line, re.I), line


def test_device_counts():
    cells = {cell.name: cell for cell in (circuit.bit_cell(), circuit.column(), circuit.row(),
                                          circuit.gate(), circuit.synapse())}
    assert len(cells["cam_bit"].lines) == 10
    synapse = [line.split()[-3] for line in cells["dpi_synapse"].lines]
    assert (synapse.count(circuit.NFET), synapse.count(circuit.PFET), synapse.count(circuit.MIM)) == (4, 2, 1)
    block = circuit.block().lines
    assert sum(line.endswith(" cam_bit") for line in block) == circuit.WORDS * circuit.BITS
    assert circuit.block().pins[-2:] == ["vdd", "vss"]


def test_synapse_step_against_hand(tmp_path):
    # 20 uA into the weight's diode, 2 uA out of the leak's, a 40 ns pulse: the step is
    # (Iw - Itau) T / C1 while v1 stays well above vthr_syn
    c1 = 2.0 * (circuit.C1_SIDE + 0.15) ** 2 * 1e-15
    hand = (20e-6 - 2e-6) * 40e-9 / c1
    deck = tmp_path / "synapse.sp"
    deck.write_text(
        "* dpi_synapse step for one 40 ns pulse\n"
        f".lib {kit_library()} tt\n"
        f".include {ROOT / 'cells' / 'cam_tag.spice'}\n"
        "xsyn syn_in vw vtau vthr_syn iout v1 vdd 0 dpi_synapse\n"
        "vdd vdd 0 dc 3.3\n"
        "xdw vw vw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\n"
        "iw vdd vw dc 20u\n"
        "xdtau vtau vtau vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1\n"
        "itau vtau 0 dc 2u\n"
        "vthr vthr_syn 0 dc 1.0\n"
        "viout iout 0 dc 1.2\n"
        "vpulse syn_in 0 pwl(0 0 100n 0 101n 3.3 140n 3.3 141n 0)\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 0.1n 200n\n"
        "meas tran before find v(v1) at=99n\n"
        "meas tran after find v(v1) at=142n\n"
        "let step_v = before - after\n"
        "print step_v\n"
        ".endc\n"
        ".end\n")
    output, _ = run_ngspice(deck, 120)
    values = re.findall(r"^step_v = (\S+)", output, re.M)
    assert len(values) == 1, output
    assert float(values[0]) == pytest.approx(hand, rel=0.2)
