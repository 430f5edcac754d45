import re
import subprocess
import sys
from pathlib import Path

import pytest

from cases import guard_ring_cases as cases
from sadel.checks.guard_ring import check, main
from sadel.neuron.layout import layout
from sadel.neuron.sizing import DESIGN

ROOT = Path(__file__).parents[1]
RING = re.compile(r"around (?P<gates>\d+) (NMOS|PMOS) gates, (?P<width>[\d.]+) x (?P<height>[\d.]+) um "
                  r"at \((?P<x>-?[\d.]+), (?P<y>-?[\d.]+)\) um")
GATE = re.compile(r"gate at \((?P<x>-?[\d.]+), (?P<y>-?[\d.]+)\) um")
VERDICT = re.compile(r"check: (PASS|FAIL|error)\b")
# one message to each kind of miss, and none printed by another kind
MESSAGES = {
    "licon_reach": "guard ring has a stretch over 1 um from any licon",
    "mcon_reach": "guard ring has a stretch over 1 um from any mcon",
    "licon_li": "guard ring licon without li over it",
    "mcon_li": "guard ring mcon without li over it",
    "mcon_metal": "guard ring mcon without metal 1 over it",
    "metal_open": "guard ring's metal 1 is not closed around its devices",
    "implant": "neither nsdm nor psdm, so no guard ring type",
}


def run(path, name):
    command = [sys.executable, "-m", "sadel.checks.guard_ring", str(path), name]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def verdict(output):
    # the verdict is the last line
    found = VERDICT.search(output.splitlines()[-1])
    return found and found.group(1)


def misses_of(lines):
    return [line for line in lines if line.startswith("miss ")]


def only_miss(lines, misses, kind):
    assert misses == 1, lines
    [line] = lines
    assert line.startswith("miss ")
    assert MESSAGES[kind] in line, line
    for other, message in MESSAGES.items():
        assert other == kind or message not in line, line


# command line

def test_complete_ring_passes_on_the_command_line(tmp_path):
    result = run(*cases.complete(tmp_path))
    assert result.returncode == 0, result.stdout
    assert result.stdout.startswith("ok   p+ ring on vss around 1 NMOS gates")
    assert verdict(result.stdout) == "PASS"


def test_gap_fails_on_the_command_line(tmp_path):
    result = run(*cases.gap(tmp_path))
    assert result.returncode == 1, result.stdout
    assert result.stdout.startswith("miss NMOS gate at ")
    assert verdict(result.stdout) == "FAIL"


def test_garbled_file_is_an_error_on_the_command_line(tmp_path):
    result = run(*cases.garbled(tmp_path))
    assert result.returncode == 2, result.stdout + result.stderr
    assert verdict(result.stdout) == "error"
    # one line: the reader's own warnings stay out of the output
    assert len(result.stdout.splitlines()) == 1, result.stdout


def test_verdict_line_and_guard_ring_only_on_a_miss(tmp_path):
    # the guard_ring_missing fault looks for "guard ring" in the output, so a pass must not print it
    for case in (cases.complete, cases.gap, cases.garbled):
        output = run(*case(tmp_path)).stdout
        last = output.splitlines()[-1]
        assert last.startswith(f"ring check: {verdict(last)}")
        assert ("guard ring" in output) == (verdict(last) == "FAIL"), output


# rings

@pytest.mark.parametrize("case, misses, start, words", [
    ("complete", 0, "ok   p+ ring on vss around 1 NMOS gates", ""),
    ("gap", 1, "miss NMOS gate at ", "no closed p+ guard ring around this NMOS"),
    ("no_ring", 1, "miss NMOS gate at ", "no closed p+ guard ring around this NMOS"),
    ("wrong_type", 1, "miss NMOS gate at ", "guard ring of the wrong type (n+)"),
])
def test_one_device(tmp_path, case, misses, start, words):
    lines, found = check(*getattr(cases, case)(tmp_path))
    assert found == misses
    [line] = lines
    assert line.startswith(start) and words in line


@pytest.mark.parametrize("bare", ["left", "right"])
def test_two_islands_one_bare(tmp_path, bare):
    _, (low, high) = cases.islands(bare)
    lines, misses = check(*cases.two_islands(tmp_path, bare))
    assert misses == 1
    [ok] = [line for line in lines if line.startswith("ok   ")]
    [miss] = misses_of(lines)
    assert ok.startswith("ok   p+ ring on vss around 1 NMOS gates")
    assert "no closed p+ guard ring" in miss
    x = float(GATE.search(miss)["x"])
    assert low / 1000 <= x <= high / 1000

    # the ring stands on the other side of the bare device
    ring = RING.search(ok)
    ring_x0 = float(ring["x"])
    ring_x1 = ring_x0 + float(ring["width"])
    assert x < ring_x0 if bare == "left" else x > ring_x1


def test_side_without_licon(tmp_path):
    lines, misses = check(*cases.not_contacted(tmp_path))
    assert misses == 1
    [line] = lines
    assert line.startswith("miss p+ ring on vss")
    assert "stretch" in line and "licon" in line


# the stretches are in nm and stand one grid step either side of the 1 um reach

@pytest.mark.parametrize("layer", ["licon", "mcon"])
def test_stretch_past_the_reach(tmp_path, layer):
    lines, misses = check(*cases.stretched(tmp_path, layer, 1005))
    only_miss(lines, misses, f"{layer}_reach")
    assert lines[0].startswith("miss p+ ring on vss around 1 NMOS gates")


@pytest.mark.parametrize("layer", ["licon", "mcon"])
def test_stretch_within_the_reach(tmp_path, layer):
    lines, misses = check(*cases.stretched(tmp_path, layer, 995))
    assert misses == 0
    [line] = lines
    assert line.startswith("ok   p+ ring on vss around 1 NMOS gates")
    assert "guard ring" not in line


@pytest.mark.parametrize("layer", ["licon", "mcon"])
def test_cut_without_li(tmp_path, layer):
    lines, misses = check(*cases.bare_cut(tmp_path, layer))
    only_miss(lines, misses, f"{layer}_li")


def test_mcon_without_metal(tmp_path):
    lines, misses = check(*cases.mcon_without_metal(tmp_path))
    only_miss(lines, misses, "mcon_metal")


def test_metal_cut_by_one_grid_step(tmp_path):
    lines, misses = check(*cases.metal_slit(tmp_path))
    only_miss(lines, misses, "metal_open")


def test_gate_without_implant(tmp_path):
    lines, misses = check(*cases.no_implant(tmp_path))
    only_miss(lines, misses, "implant")
    assert lines[0].startswith("miss gate at ")


def test_wrong_net(tmp_path):
    lines, misses = check(*cases.wrong_net(tmp_path))
    assert misses == 1
    [line] = lines
    assert "guard ring is on b, not vss alone" in line


def test_pmos_in_n_ring(tmp_path):
    lines, misses = check(*cases.pmos(tmp_path))
    assert misses == 0
    [line] = lines
    assert line.startswith("ok   n+ ring on vdd around 1 PMOS gates")


# inputs that cannot be checked

@pytest.mark.parametrize("case", [cases.garbled, cases.missing, cases.unknown_cell, cases.no_transistor])
def test_unreadable_inputs(tmp_path, capsys, case):
    path, name = case(tmp_path)
    assert main([str(path), name]) == 2
    assert verdict(capsys.readouterr().out) == "error"


# counts and sizes

def test_mirror_gates_and_ring_size(tmp_path):
    cell = cases.hand_count()
    fingers, ratio = 2, 1
    gates = fingers + ratio * fingers + 2
    assert gates == 6

    path, name = cases.written(cell, tmp_path)
    lines, misses = check(path, name)
    assert misses == 0
    [line] = lines
    assert f"around {gates} NMOS gates" in line

    taps = [box for layer, box in cell.boxes if layer == "tap"]
    width = (max(box.x1 for box in taps) - min(box.x0 for box in taps)) / 1000
    height = (max(box.y1 for box in taps) - min(box.y0 for box in taps)) / 1000
    ring = RING.search(line)
    assert float(ring["width"]) == pytest.approx(width, abs=0.001)
    assert float(ring["height"]) == pytest.approx(height, abs=0.001)


def test_neuron(tmp_path):
    sizes = DESIGN.devices
    mirror_gates = sizes["mn1"].fingers + sizes["mn2"].fingers + 2
    nmos = mirror_gates + sum(sizes[name].fingers for name in ("mn3", "mn4", "mn5", "mn6", "mn7"))
    pair_gates = sizes["mp2"].fingers + sizes["mp3"].fingers + 2
    pmos = pair_gates + sum(sizes[name].fingers for name in ("mp1", "mp4", "mp5", "mp6"))
    assert (nmos, pmos) == (11, 10)

    cell = layout()
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    lines, misses = check(path, cell.name)
    assert misses == 0
    assert len(lines) == 2
    assert lines[0].startswith(f"ok   p+ ring on vss around {nmos} NMOS gates")
    assert lines[1].startswith(f"ok   n+ ring on vdd around {pmos} PMOS gates")
