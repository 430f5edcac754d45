import gdstk
import pytest

from sadel.__main__ import main as sadel_main
from sadel.checks import cell_names

CELL = """.subckt inv a y vdd vss
xp y a vdd vdd pfet w=1 l=1
xn y a vss vss nfet w=1 l=1
.ends inv
"""


def netlist(path, text):
    path.write_text(text)
    return path


def library(path, cells):
    lib = gdstk.Library()
    for name, boxes in cells.items():
        cell = lib.new_cell(name)
        for corner in boxes:
            cell.add(gdstk.rectangle(corner, (corner[0] + 1, corner[1] + 1), layer=68, datatype=20))
    lib.write_gds(str(path))
    return path


def run(capsys, *arguments):
    status = cell_names.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# netlists

def test_same_definition_twice(tmp_path):
    first = netlist(tmp_path / "a.spice", CELL)
    second = netlist(tmp_path / "b.spice", "* another block\n" + CELL + ".subckt top a\n.ends top\n")
    assert cell_names.check([first, second]) == []


def test_continuation_lines_joined(tmp_path):
    first = netlist(tmp_path / "a.spice", CELL)
    second = netlist(tmp_path / "b.spice", CELL.replace("xp y a vdd vdd pfet w=1 l=1",
                                                        "xp y a vdd vdd pfet\n+ w=1 l=1"))
    assert cell_names.check([first, second]) == []


@pytest.mark.parametrize("order", ["first", "second"])
def test_other_ports(tmp_path, order):
    files = [netlist(tmp_path / "a.spice", CELL),
             netlist(tmp_path / "b.spice", CELL.replace(".subckt inv a y vdd vss", ".subckt inv y a vdd vss"))]
    found = cell_names.check(files if order == "first" else files[::-1])
    assert len(found) == 1 and found[0].startswith("subcircuit inv: 2 different definitions")


@pytest.mark.parametrize("order", ["first", "second"])
def test_other_devices(tmp_path, order):
    files = [netlist(tmp_path / "a.spice", CELL), netlist(tmp_path / "b.spice", CELL.replace("w=1 l=1\n.ends",
                                                                                             "w=2 l=1\n.ends"))]
    assert len(cell_names.check(files if order == "first" else files[::-1])) == 1


def test_names_differ_only_in_case(tmp_path):
    first = netlist(tmp_path / "a.spice", CELL)
    second = netlist(tmp_path / "b.spice", CELL.replace("inv a y", "INV y a").replace(".ends inv", ".ends INV"))
    assert cell_names.check([first, second]) == [
        f"subcircuit inv: 2 different definitions ({first}; {second})"]


def test_twice_in_one_file(tmp_path):
    path = netlist(tmp_path / "a.spice", CELL + CELL.replace("w=1 l=1\n.ends", "w=3 l=1\n.ends"))
    assert len(cell_names.check([path])) == 1


@pytest.mark.parametrize("text, message", [
    (CELL.replace(".ends inv\n", ""), "has no .ends"),
    (".ends inv\n", ".ends outside a subcircuit"),
    (CELL.replace("xn y", ".subckt other a\nxn y"), ".subckt inside inv"),
    ("+ w=1\n" + CELL, "continuation line"),
    (".subckt\n.ends\n", ".subckt without a name"),
], ids=["no_ends", "stray_ends", "nested", "first_continuation", "no_name"])
def test_garbled_netlist(tmp_path, capsys, text, message):
    status, out, err = run(capsys, "--spice", netlist(tmp_path / "a.spice", text))
    assert status == 2 and out == ""
    assert message in err


# GDS libraries

def test_same_gds_cell_twice(tmp_path):
    first = library(tmp_path / "a.gds", {"tile": [(0, 0), (2, 0)], "one": [(0, 0)]})
    second = library(tmp_path / "b.gds", {"tile": [(2, 0), (0, 0)], "two": [(5, 5)]})
    assert cell_names.check(libraries=[first, second]) == []


@pytest.mark.parametrize("order", ["first", "second"])
def test_gds_cell_moved_by_a_nanometre(tmp_path, order):
    files = [library(tmp_path / "a.gds", {"tile": [(0, 0)]}), library(tmp_path / "b.gds", {"tile": [(0.001, 0)]})]
    found = cell_names.check(libraries=files if order == "first" else files[::-1])
    assert len(found) == 1 and found[0].startswith("GDS cell tile: 2 different definitions")


def placed(path, origin, columns=1):
    lib = gdstk.Library()
    leaf = lib.new_cell("leaf")
    leaf.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    reference = gdstk.Reference(leaf, origin)
    if columns > 1:
        reference.repetition = gdstk.Repetition(columns=columns, rows=1, spacing=(2, 0))
    lib.new_cell("top").add(reference)
    lib.write_gds(str(path))
    return path


@pytest.mark.parametrize("origin, columns, clashes", [((0, 0), 1, 0), ((0.001, 0), 1, 1), ((0, 0), 2, 1)],
                         ids=["same", "moved", "repeated"])
def test_gds_placements(tmp_path, origin, columns, clashes):
    first = placed(tmp_path / "a.gds", (0, 0))
    second = placed(tmp_path / "b.gds", origin, columns)
    found = cell_names.check(libraries=[first, second])
    assert len(found) == clashes
    assert all(line.startswith("GDS cell top:") for line in found)


def test_gds_names_keep_their_case(tmp_path):
    first = library(tmp_path / "a.gds", {"tile": [(0, 0)]})
    second = library(tmp_path / "b.gds", {"TILE": [(3, 0)]})
    assert cell_names.check(libraries=[first, second]) == []


def test_garbled_gds(tmp_path, capsys):
    path = tmp_path / "a.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a library")
    status, out, err = run(capsys, "--gds", path)
    assert status == 2 and out == ""
    assert "cannot check" in err


# command line

def test_missing_file(tmp_path, capsys):
    status, out, err = run(capsys, "--spice", tmp_path / "a.spice")
    assert status == 2 and "does not exist" in err


def test_nothing_to_check(capsys):
    status, _, err = run(capsys)
    assert status == 2 and "no netlist or GDS library" in err


def test_clash_exits_1(tmp_path, capsys):
    first = netlist(tmp_path / "a.spice", CELL)
    second = netlist(tmp_path / "b.spice", CELL.replace("w=1 l=1\n.ends", "w=2 l=1\n.ends"))
    status, out, _ = run(capsys, "--spice", first, second)
    assert status == 1
    assert out.splitlines()[-1] == "cell names: FAIL, 1 names defined differently in 2 files"


def test_pass_exits_0(tmp_path, capsys):
    status, out, _ = run(capsys, "--spice", netlist(tmp_path / "a.spice", CELL))
    assert status == 0 and out == "cell names: PASS, 1 files\n"


# the project's blocks

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    assert sadel_main(["layout", "--gds", str(folder / "gds"), "--spice", str(folder / "spice"),
                 "--lef", str(folder / "lef")]) == 0
    return folder


def test_blocks_define_each_cell_name_once(built):
    netlists = sorted((built / "spice").glob("*.spice"))
    libraries = sorted((built / "gds").glob("*.gds"))
    assert len(netlists) == len(libraries) and len(netlists) > 4
    assert cell_names.check(netlists, libraries) == []
