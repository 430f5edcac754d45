import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sadel import primitives  # noqa: E402
from sadel.checks import mim_capacitance  # noqa: E402
from sadel.devices import mim_cap  # noqa: E402

TOOL = ("-m", "sadel.checks.mim_capacitance")
STUB = ROOT / "tests" / "cases" / "mim_stub.spice"
MeasurementError = mim_capacitance.MeasurementError

# w, l, cell, hand value in fF
UNITS = [
    (6.92, 6.92, "cap_mim_m3_1_w6p92_l6p92", 99.9698),
    (20, 20, "cap_mim_m3_1_w20_l20", 812.045),
]
IDS = [unit[2] for unit in UNITS]
ARRAY = "mim_array_cmem9_cfb1_cr2_w6p92_l6p92"
GROUPS = ["cmem", "cfb", "cr"]
STUB3 = ROOT / "tests" / "cases" / "mim_stub3.spice"


def kit_ff(w, l):
    return 2.0 * (w + 0.15) * (l + 0.15)


def run(*command):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([str(part) for part in command], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"{' '.join(map(str, command))}\n{result.stdout}{result.stderr}"
    return result


@pytest.fixture(scope="module")
def extracted(built, tmp_path_factory):
    # a folder of this run's own, so that no other extraction can write into it
    folder = tmp_path_factory.mktemp("extracted")
    run("signoff", "extract", "signoff/primitives.toml", "-D", f"gds={built / 'gds'}", *IDS, ARRAY,
        "--out", folder / "logs", "--to", folder)
    return folder


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def install(script):
        path = folder / "ngspice"
        path.write_text("#!/bin/sh\n" + script + "\n")
        path.chmod(0o755)
    return install


# hand values

@pytest.mark.parametrize("w, l, cell, hand", UNITS, ids=IDS)
def test_stated_matches_hand_value(w, l, cell, hand):
    unit = mim_cap(w, l)
    assert unit.name == cell
    assert kit_ff(w, l) == pytest.approx(hand, abs=0.01)
    assert unit.info["capacitance_ff"] == pytest.approx(hand, abs=0.01)


# extracted and schematic netlists

@pytest.mark.parametrize("w, l, cell, hand", UNITS, ids=IDS)
def test_extracted_within_three_percent(extracted, tmp_path, w, l, cell, hand):
    stated = mim_cap(w, l).info["capacitance_ff"]
    result = subprocess.run(
        [sys.executable, *TOOL, extracted / f"{cell}.spice", cell, "--stated", str(stated),
         "--percent", "3", "--run", tmp_path / "run"],
        cwd=ROOT, capture_output=True, text=True, timeout=180)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert abs(float(figures["measured_ff"]) / stated - 1) <= 0.03


@pytest.mark.parametrize("group", GROUPS)
def test_array_groups_extracted_within_three_percent(extracted, tmp_path, group):
    # each group measured between its two nets, the array's third net held at 0 V
    [cell] = [cell for cell in primitives.build() if cell.name == ARRAY]
    entry = cell.info["groups"][group]
    result = subprocess.run(
        [sys.executable, *TOOL, extracted / f"{ARRAY}.spice", ARRAY,
         "--drive", entry["top"], "--sense", entry["bottom"],
         "--stated", str(entry["capacitance_ff"]), "--percent", "3", "--run", tmp_path / "run"],
        cwd=ROOT, capture_output=True, text=True, timeout=180)
    assert result.returncode == 0, result.stdout + result.stderr


def test_one_pair_among_several_ports(tmp_path):
    # C0 alone lies between a and b; C1 and C2 end on held nets
    measured = mim_capacitance.measure(STUB3, "mim_stub3", tmp_path / "ab", drive="a", sense="b")
    assert measured == pytest.approx(100, rel=1e-3)
    measured = mim_capacitance.measure(STUB3, "mim_stub3", tmp_path / "cb", drive="c", sense="b")
    assert measured == pytest.approx(200, rel=1e-3)
    # no capacitor joins a and c, and a zero reading is refused
    with pytest.raises(MeasurementError, match="not a positive capacitance"):
        mim_capacitance.measure(STUB3, "mim_stub3", tmp_path / "ac", drive="a", sense="c")


@pytest.mark.parametrize(("drive", "sense", "message"), [
    (None, None, "3 ports"), ("a", "d", "'d' is not a port"), ("e", "b", "'e' is not a port"),
    ("a", "a", "both a"),
])
def test_port_choice_errors(tmp_path, drive, sense, message):
    with pytest.raises(MeasurementError, match=message):
        mim_capacitance.measure(STUB3, "mim_stub3", tmp_path / "run", drive=drive, sense=sense)


@pytest.mark.parametrize("w, l, cell, hand", UNITS, ids=IDS)
def test_schematic_matches_kit_expression(built, tmp_path, w, l, cell, hand):
    measured = mim_capacitance.measure(built / "cells" / f"{cell}.spice", cell, tmp_path / "run")
    assert measured == pytest.approx(kit_ff(w, l), rel=0.005)


# limit

@pytest.mark.parametrize("measured, inside", [
    (103.01, False), (102.99, True), (96.99, False), (97.01, True), (100, True),
])
def test_within_limit(measured, inside):
    assert mim_capacitance.within(measured, 100, 3) is inside


@pytest.mark.parametrize("stated", [0, -100, float("nan")])
def test_within_rejects_stated(stated):
    with pytest.raises(ValueError, match="must be positive"):
        mim_capacitance.within(100, stated, 3)


def test_command_rejects_zero_stated(tmp_path):
    code = mim_capacitance.main([str(STUB), "mim_stub", "--stated", "0", "--run", str(tmp_path)])
    assert code == 2


# failures

def test_missing_netlist(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        mim_capacitance.measure(tmp_path / "absent.spice", "mim_stub", tmp_path / "run")


def test_missing_subckt(tmp_path):
    with pytest.raises(MeasurementError, match="no .subckt cap_mim_m3_1_w6p92_l6p92"):
        mim_capacitance.measure(STUB, "cap_mim_m3_1_w6p92_l6p92", tmp_path / "run")


def test_missing_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(MeasurementError, match="not on PATH"):
        mim_capacitance.measure(STUB, "mim_stub", tmp_path / "run")


@pytest.mark.parametrize("script", [
    "echo 'Segmentation fault'",
    "echo 'capacitance_ff = banana'",
    "echo 'capacitance_ff = nan'",
    "echo 'capacitance_ff = 0.000000e+00'",
    "echo 'capacitance_ff = -1.000000e+02'",
    "echo 'capacitance_ff = 1.0e+02'; echo 'capacitance_ff = 1.0e+02'",
    "true",
], ids=["garbage", "word", "nan", "zero", "negative", "twice", "silent"])
def test_garbled_output(fake_ngspice, tmp_path, script):
    fake_ngspice(script)
    with pytest.raises(MeasurementError):
        mim_capacitance.measure(STUB, "mim_stub", tmp_path / "run")


def test_ngspice_exit_status(fake_ngspice, tmp_path):
    fake_ngspice("echo 'capacitance_ff = 1.0e+02'\nexit 1")
    with pytest.raises(MeasurementError, match="exited with 1"):
        mim_capacitance.measure(STUB, "mim_stub", tmp_path / "run")


def running(pid):
    # a killed process that waits to be reaped is gone too
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state not in ("Z", "X")


def test_ngspice_timeout(fake_ngspice, tmp_path):
    # the fake and a child of its own both outlive the time-out unless they are killed
    fake_ngspice(f"sleep 300 & echo $! > {tmp_path}/child\necho $$ > {tmp_path}/parent\nwait")
    with pytest.raises(MeasurementError, match="did not finish"):
        mim_capacitance.measure(STUB, "mim_stub", tmp_path / "run", timeout=1)
    pids = [int((tmp_path / name).read_text()) for name in ("parent", "child")]
    assert not running(pids[0])
    for _ in range(100):
        if not running(pids[1]):
            break
        time.sleep(0.05)
    assert not running(pids[1])


def test_command_exit_codes(fake_ngspice, tmp_path):
    fake_ngspice("echo 'capacitance_ff = 1.1e+02'")
    outside = subprocess.run(
        [sys.executable, *TOOL, STUB, "mim_stub", "--stated", "100", "--run", tmp_path / "outside"],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert outside.returncode == 1
    assert "error_pct = +10.000" in outside.stdout

    failed = subprocess.run(
        [sys.executable, *TOOL, tmp_path / "absent.spice", "mim_stub", "--stated", "100",
         "--run", tmp_path / "failed"],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert failed.returncode == 2
    assert "does not exist" in failed.stderr
