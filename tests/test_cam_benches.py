import re
from pathlib import Path

import pytest

from sadel.cam import measure, patterns
from sadel.checks.mim_capacitance import kit_library, run_ngspice
from sadel.neuron.measure import read_waveform

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells" / "cam_tag.spice"
VDD = 3.3


def run_search(folder, cycles, netlist=CELLS, measures=()):
    """The search bench's deck for `cycles` on the schematic at tt, with ngspice's own
    `measures` printed after the run."""
    title, body = patterns.deck("search", cycles, patterns.SEARCH_VECTORS).split("\n", 1)
    lines = [f"meas tran {name} {text}" for name, text in measures]
    if measures:
        lines.append(f"print {' '.join(name for name, _ in measures)}")
    body = body.replace(".endc\n", "".join(line + "\n" for line in lines) + ".endc\n")
    deck = folder / "search.sp"
    deck.write_text(f"{title}\n.lib {kit_library()} tt\n.include {netlist}\n.param vdd={VDD}\n.temp 27\n{body}")
    output, _ = run_ngspice(deck, 900)
    printed = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-0-9.e+]+)", output, re.M)}
    return read_waveform(folder / "search.txt"), printed


def test_search_times_against_ngspice_meas(tmp_path):
    # one single-bit miss of word 0, then a search that recharges the four lines it left low
    tag = patterns.TAGS[0]
    cycles = patterns.timed(patterns.writes(patterns.TAGS)
                            + [patterns.search(patterns.TAGS, tag ^ 0x04), patterns.search(patterns.TAGS, tag)])
    half, full = VDD / 2, 2 * measure.PRECHARGED * VDD / 2
    measures = [("evaluate", f"trig v(se) val={half} rise=1 targ v(match0) val={half} fall=1")]
    measures += [(f"precharge{word}", f"trig v(pre_n) val={half} fall=1 targ v(xdut.ml{word}) val={full} rise=1")
                 for word in range(patterns.WORDS)]
    wave, printed = run_search(tmp_path, cycles, measures=measures)

    precharge, evaluate = measure.search_times(wave, cycles, measure.logic_threshold(wave))
    assert evaluate == pytest.approx(printed["evaluate"], rel=0.01)
    assert precharge == pytest.approx(max(printed[f"precharge{word}"] for word in range(patterns.WORDS)), rel=0.01)
    # a swapped edge would read a time of the other phase, several ns long
    assert 0.1e-9 < evaluate < 5e-9 and 0.1e-9 < precharge < 5e-9


@pytest.mark.xfail(strict=True, reason="listed miss: the synapse pair runs in strong inversion at the bench's "
                                       "20 uA, so its vthr_syn side never conducts and an open drain there "
                                       "changes no figure; it stays until the synapse's own sign-off replaces "
                                       "this synapse in the neuron tile")
def test_open_threshold_side_of_the_synapse_pair_is_seen(tmp_path):
    text = CELLS.read_text()
    device = "X3 vdd vthr_syn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5"
    assert text.count(device) == 1
    netlist = tmp_path / "open.spice"
    netlist.write_text(text.replace(device, device.replace("X3 vdd", "X3 open_drain")))

    run_search(tmp_path, patterns.search_schedule(), netlist=netlist)
    figures = dict(measure.measure_search(tmp_path))
    assert figures["errors"] > 0
