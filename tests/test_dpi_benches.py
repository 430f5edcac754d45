import re
import subprocess
from pathlib import Path

import pytest

from sadel.checks.mim_capacitance import kit_library, run_ngspice
from sadel.dpi import benches, sizing
from sadel.dpi.sizing import DESIGN
from sadel.neuron.measure import read_waveform, rising_edges

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/dpi_synapse.toml"


def signoff_sim(folder, *benches_run):
    command = ["signoff", "sim", CONFIG, *benches_run, "--schematic", "--corner", "tt", "--samples", "0",
               "-j", "2", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def figures(output, bench):
    match = re.search(rf"^{bench} tt: (.*)$", output, re.M)
    assert match, output
    return {name: float(value) for name, value in re.findall(r"(\w+)=([0-9.e+-]+)", match.group(1))}


@pytest.fixture(scope="module")
def schematic_tt(tmp_path_factory):
    output = signoff_sim(tmp_path_factory.mktemp("dpi"), "decay", "drive")
    return figures(output, "decay"), figures(output, "drive")


def test_time_constants_against_the_sizing(schematic_tt):
    decay, _ = schematic_tt
    assert decay["tau_short_ms"] * 1e-3 == pytest.approx(sizing.tau(DESIGN, DESIGN.itau_max), rel=0.25)
    assert decay["tau_long_ms"] * 1e-3 == pytest.approx(sizing.tau(DESIGN, DESIGN.itau_min), rel=0.25)


def test_mean_output_against_the_sizing(schematic_tt):
    _, drive = schematic_tt
    hand = sizing.mean_output(DESIGN, DESIGN.iw_min, sizing.DRIVE_RATE)
    assert drive["low_na"] * 1e-9 == pytest.approx(hand, rel=0.25)


def test_pulse_width_against_ngspice(tmp_path):
    # one strobe into the schematic, the extender's output read inside the block
    circuit = benches.decks()["rest"].split(".control")[0].split("\n", 1)[1]
    circuit = circuit.replace("vsyn syn_in 0 dc 0", "vsyn syn_in 0 pwl(0 0 1m 0 1.000001m 3.3 "
                              "1.000041m 3.3 1.000042m 0)")
    deck = tmp_path / "extender.sp"
    deck.write_text("* dpi_synapse extender at tt\n"
                    f".lib {kit_library()} tt\n"
                    f".include {ROOT / 'cells' / 'dpi_synapse.spice'}\n"
                    ".param vdd=3.3\n"
                    ".option gmin=1e-15 abstol=1e-15 method=gear\n"
                    f"{circuit}"
                    ".control\n"
                    "set num_threads=1\n"
                    "set wr_singlescale\n"
                    "set wr_vecnames\n"
                    "set numdgt=15\n"
                    "tran 0.1u 1.3m 0 1u\n"
                    f"wrdata {tmp_path / 'extender'}.txt v(xdut.ext)\n"
                    ".endc\n"
                    ".end\n")
    run_ngspice(deck, 300)
    wave = read_waveform(tmp_path / "extender.txt")
    time, ext = wave["time"], wave["v(xdut.ext)"]
    rises = rising_edges(time, ext, 1.65, 1.65)
    falls = rising_edges(time, [-value for value in ext], -1.65, -1.65)
    assert len(rises) == 1 and len(falls) == 1
    assert falls[0] - rises[0] == pytest.approx(sizing.pulse_width(DESIGN), rel=0.2)


@pytest.mark.parametrize("name", sorted(benches.decks()))
def test_committed_benches_match_the_generator(name):
    path = ROOT / "benches" / "dpi_synapse" / f"{name}.sp"
    assert path.read_text() == benches.decks()[name], f"{path} is stale; run python -m sadel.dpi.benches"
