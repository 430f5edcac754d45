import math
import re
import subprocess
from pathlib import Path

import pytest

from sadel.checks.mim_capacitance import kit_library, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
MIRROR = "nfet_g5v0d10v5_mirror_w1_l4_f2_r1"
MIRROR_1_4 = "pfet_g5v0d10v5_mirror_w1_l4_f2_r4"

# the bench's output held at 1.0 V, and the same output held at the input's voltage
HELD = "vout out 0 dc 1.0\n"
FOLLOW = "vout out follow dc 0\nefollow follow 0 in 0 1\n"


def figure(output, name):
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
    assert len(values) == 1, f"expected one {name} line in:\n{output}"
    return float(values[0])


def with_models(deck, *netlists):
    """The deck with the kit's tt models and the netlists after its title line.

    A netlist is a path, or a cell name whose schematic in cells/ is meant.
    """
    title, rest = deck.split("\n", 1)
    paths = [netlist if isinstance(netlist, Path) else CELLS / f"{netlist}.spice" for netlist in netlists]
    header = [f".lib {kit_library()} tt", ".param vdd=3.3"]
    header += [f".include {path}" for path in paths]
    return "\n".join([title, *header, rest])


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    output, _ = run_ngspice(deck, 120)
    return output


def test_mirror_bench_reads_zero_at_equal_drains(tmp_path):
    # identical devices at identical bias: the output current equals the input exactly
    bench = (ROOT / "benches" / "primitives" / "mirror.sp").read_text()
    assert HELD in bench
    deck = with_models(bench.replace(HELD, FOLLOW), MIRROR)
    assert figure(run_deck(tmp_path, "equal", deck), "ratio_error_pct") < 0.01


def test_mirror_bench_sees_a_halved_output(tmp_path):
    # the same bench on a mirror whose output has one finger of the input's two
    bench = (ROOT / "benches" / "primitives" / "mirror.sp").read_text()
    netlist = (CELLS / f"{MIRROR}.spice").read_text()
    outputs = [line for line in netlist.splitlines() if line.startswith("X") and line.split()[1] == "out"]
    halved = netlist.replace(outputs[0] + "\n", "")
    (tmp_path / "halved.spice").write_text(halved)
    deck = with_models(bench.replace(HELD, FOLLOW), tmp_path / "halved.spice")
    assert figure(run_deck(tmp_path, "halved", deck), "ratio_error_pct") == pytest.approx(50, abs=0.1)


def test_one_to_four_mirror_at_equal_drains(tmp_path):
    deck = with_models(
        "* pfet 1:4 mirror, output held at the input's voltage\n"
        f"xmirror in out vdd vdd {MIRROR_1_4}\n"
        "vdd vdd 0 dc {vdd}\n"
        "iin in 0 dc 100n\n"
        "vout follow out dc 0\n"
        "efollow follow 0 in 0 1\n"
        ".control\n"
        "set num_threads=1\n"
        "op\n"
        "let ratio = -i(vout) / 100n\n"
        "print ratio\n"
        ".endc\n"
        ".end\n", MIRROR_1_4)
    assert figure(run_deck(tmp_path, "one_to_four", deck), "ratio") == pytest.approx(4, rel=1e-3)


def signoff_sim(folder, *arguments):
    command = ["signoff", "sim", "signoff/primitives.toml", *arguments, "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_pair_offset_against_pelgrom(tmp_path):
    # the kit's 12 mV um between two devices of area A is 12 mV um * sqrt(2 / A); each
    # side is two 2/2 fingers, so A = 8 um2 and sigma = 6.0 mV
    hand = 12 * math.sqrt(2 / (2 * 2 * 2))
    output = signoff_sim(tmp_path, "pair", "--schematic", "--samples", "300")
    match = re.search(r"pair tt mismatch: offset_mv=\S+\(sigma ([0-9.e+-]+)\)", output)
    assert match, output
    assert 0.85 * hand <= float(match.group(1)) <= 1.15 * hand


def test_pair_offset_without_mismatch_is_near_zero(tmp_path):
    output = signoff_sim(tmp_path, "pair", "--schematic", "--samples", "0", "--corner", "tt")
    match = re.search(r"pair tt: offset_mv=([0-9.e+-]+)", output)
    assert match, output
    assert abs(float(match.group(1))) < 0.1
