from pathlib import Path

import pytest

from sadel import primitives

ROOT = Path(__file__).resolve().parents[1]

NAMES = [cell.name for cell in primitives.build()]


def build(name):
    return next(cell for cell in primitives.build() if cell.name == name)


def test_cell_names_are_unique():
    assert len(set(NAMES)) == len(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_cell_rebuilds_byte_identical(name, tmp_path):
    for run in ("first", "second"):
        cell = build(name)
        cell.write_gds(tmp_path / run / f"{name}.gds")
        cell.write_spice(tmp_path / run / f"{name}.spice")

    for suffix in (".gds", ".spice"):
        first = (tmp_path / "first" / f"{name}{suffix}").read_bytes()
        second = (tmp_path / "second" / f"{name}{suffix}").read_bytes()
        assert first, f"{name}{suffix} is empty"
        assert first == second, f"{name}{suffix} differs between two builds"


def test_layout_command_is_byte_identical(run_sadel, tmp_path):
    # the two runs use different hash seeds, so any set order that leaks into a file shows up
    for run, seed in (("first", "1"), ("second", "2")):
        result = run_sadel("layout", "--gds", tmp_path / run / "gds", "--spice", tmp_path / run / "spice",
                           "--lef", tmp_path / run / "lef", hash_seed=seed)
        assert result.returncode == 0, result.stderr

    expected = sorted([f"gds/{name}.gds" for name in NAMES] + [f"spice/{name}.spice" for name in NAMES]
                      + [f"{kind}/{block}.{kind}" for block in ("lif_neuron", "cam_tag", "dpi_synapse",
                                                                "cam_array")
                         for kind in ("gds", "spice", "lef")])
    for run in ("first", "second"):
        folder = tmp_path / run
        written = sorted(path.relative_to(folder).as_posix() for path in folder.rglob("*") if path.is_file())
        assert written == expected

    for relative in expected:
        first = (tmp_path / "first" / relative).read_bytes()
        second = (tmp_path / "second" / relative).read_bytes()
        assert first == second, f"{relative} differs between two runs"


def test_committed_netlists_match_the_generators(built):
    committed = {path.name: path.read_text() for path in (ROOT / "cells").glob("*.spice")}
    written = {path.name: path.read_text() for path in (built / "cells").glob("*.spice")}
    assert sorted(committed) == sorted(written), "cells/ and the generators list different netlists"
    stale = [name for name in sorted(written) if committed[name] != written[name]]
    assert not stale, f"stale in cells/, run make layout: {' '.join(stale)}"
