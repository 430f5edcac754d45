import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every layout, netlist and LEF that `python -m sadel layout` writes, in a folder of the run's own."""
    # never into cells/, so that the freshness test can fail; signoff takes -D gds=FOLDER/gds
    folder = tmp_path_factory.mktemp("built")
    result = run_module("sadel", "layout", "--gds", folder / "gds", "--spice", folder / "cells",
                        "--lef", folder / "lef", timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture
def run_sadel(tmp_path):
    def run(*arguments, hash_seed="0"):
        # the working tree comes first, so an installed sadel is never the one tested
        search_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
        environment = dict(os.environ, PYTHONPATH=search_path, PYTHONHASHSEED=hash_seed)
        command = [sys.executable, "-m", "sadel", *(str(argument) for argument in arguments)]
        return subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True,
                              text=True, timeout=60)
    return run


def write_wave(path, names, rows):
    """A table as ngspice's wrdata writes it, with a header of column names."""
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_module(module, *arguments, signoff_dir=None, timeout=60):
    """`python -m module` on the working tree, with SIGNOFF_DIR set only when given."""
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, "-m", module, *(str(argument) for argument in arguments)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=timeout)
