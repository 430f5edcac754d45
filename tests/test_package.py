import os
import shutil
import subprocess
import sys
import zipfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_import_leaves_klayout_unloaded():
    probe = "import sys, sadel; print('klayout.db' in sys.modules, 'klayout.dbcore' in sys.modules)"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["False", "False"]


def test_lef_still_loads_klayout():
    from sadel import mosfet
    from sadel.cell import lef_um

    # the obstructions are the one part of the LEF that KLayout computes
    cell = mosfet("nfet_g5v0d10v5", 2, 4)
    boxes = cell.obstruction("met1")
    assert boxes
    obstructions = cell.lef().split("  OBS\n", 1)[1]
    for box in boxes:
        assert f"RECT {' '.join(lef_um(value) for value in box)} ;" in obstructions


def test_wheel_holds_every_package(tmp_path):
    # the tree is copied so that setuptools' own build folders stay out of the project
    source = tmp_path / "source"
    source.mkdir()
    shutil.copy(ROOT / "pyproject.toml", source)
    shutil.copytree(ROOT / "sadel", source / "sadel", ignore=shutil.ignore_patterns("__pycache__"))
    command = [sys.executable, "-m", "pip", "wheel", "--no-deps", "--quiet", "--wheel-dir",
               str(tmp_path / "wheel"), str(source)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr

    [wheel] = (tmp_path / "wheel").glob("sadel-*.whl")
    with zipfile.ZipFile(wheel) as archive:
        held = {Path(name).parent.as_posix() for name in archive.namelist() if name.endswith(".py")}
    packages = {path.parent.relative_to(ROOT).as_posix() for path in (ROOT / "sadel").rglob("__init__.py")}
    assert "sadel/cam" in packages
    assert packages <= held, sorted(packages - held)
