import collections
import importlib
import itertools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

import sadel
from sadel import primitives
from sadel.checks import mim_capacitance
from sadel.checks.guard_ring import connectivity, load
from sadel.mim_array import GROUP_KEYS, ORDERS_MAX, Array, RouteError, mim_array, shapes

# sadel.mim_array is the function once the package is imported; the limits live in the module
GENERATOR = importlib.import_module("sadel.mim_array")

ROOT = Path(__file__).resolve().parents[1]
NAME = "mim_array_cmem9_cfb1_cr2_w6p92_l6p92"
BENCH = ROOT / "benches" / "primitives" / "mim.sp"
NEURON = primitives.NEURON_CAPACITORS

# gds layer and datatype
CAPM = (89, 44)
MET3 = (70, 20)
MET4 = (71, 20)

GRID_NM = 5
PLATE_SPACE_UM = 1.2        # capm.2b
MET3_MARGIN_UM = 0.14       # capm.3, met3 around capm


def kit_ff(w, l):
    return 2.0 * (w + 0.15) * (l + 0.15)


@pytest.fixture(scope="module")
def signed_off():
    return next(cell for cell in primitives.build() if cell.name == NAME)


def written(cell, folder):
    path = folder / f"{cell.name}.gds"
    cell.write_gds(path)
    [top] = gdstk.read_gds(path, unit=1e-6).top_level()
    return top


# geometry read back from a gds

def capm_rectangles(top):
    """Centre in nm and sides in um of every capm rectangle."""
    found = []
    for polygon in top.get_polygons(layer=CAPM[0], datatype=CAPM[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        centre = (round((x0 + x1) * 500, 1), round((y0 + y1) * 500, 1))
        found.append((centre, round(x1 - x0, 4), round(y1 - y0, 4)))
    return found


def unit_map(info):
    """Group, top net and bottom net of each unit, by its capm centre in nm."""
    where = {}
    for name, group in info["groups"].items():
        for centre in group["centres_nm"]:
            where[tuple(centre)] = (name, group["top"], group["bottom"])
    net = info["dummies"]["net"]
    for centre in info["dummies"]["centres_nm"]:
        where[tuple(centre)] = (None, net, net)
    return where


def plate_problems(top, where):
    """Merged met3 plates that hold units of more than one bottom net, or lie
    within 1.2 um of a plate of another net."""
    plates = gdstk.boolean(top.get_polygons(layer=MET3[0], datatype=MET3[1]), [], "or")
    units = capm_rectangles(top)
    problems, nets = [], []
    for plate in plates:
        held = {where[centre][2] for centre, _, _ in units
                if plate.contain((centre[0] / 1000, centre[1] / 1000))}
        if len(held) != 1:
            problems.append(f"plate at {plate.bounding_box()} holds units of {sorted(held)}")
        nets.append(held)
    for (first, first_nets), (second, second_nets) in itertools.combinations(zip(plates, nets), 2):
        if len(first_nets) == len(second_nets) == 1 and first_nets == second_nets:
            continue
        grown = gdstk.offset(first, PLATE_SPACE_UM - 0.001, join="round", tolerance=1e-4)
        if gdstk.boolean(grown, second, "and"):
            problems.append(f"plates of {sorted(first_nets)} and {sorted(second_nets)} are "
                            f"under {PLATE_SPACE_UM} um apart")
    return problems


def centroid_limits(info):
    """How far from the centre each group's centroid may lie, in nm.

    A group with an even count, or any group in an array with a centre slot,
    must sit on the centre. An odd count without a centre slot leaves one unit
    alone at best on a slot nearest the centre, which moves the centroid by that
    slot's distance over the count.
    """
    columns, rows = info["active"]
    px, py = info["pitch_nm"]
    nearest = math.hypot(px / 2 if columns % 2 == 0 else 0, py / 2 if rows % 2 == 0 else 0)
    limits = {}
    for name, group in info["groups"].items():
        alone = group["units"] % 2 and nearest
        limits[name] = (nearest / group["units"] if alone else 0) + GRID_NM
    return limits


def centroid_problems(info, where):
    """Groups whose centroid, from the unit map `where`, is further off the centre than it must be."""
    centre = info["centre_nm"]
    limits = centroid_limits(info)
    problems = []
    for name in info["groups"]:
        centres = [point for point, (group, _, _) in where.items() if group == name]
        x = sum(point[0] for point in centres) / len(centres)
        y = sum(point[1] for point in centres) / len(centres)
        offset = math.hypot(x - centre[0], y - centre[1])
        if offset > limits[name]:
            problems.append(f"{name} centroid is {offset:.1f} nm off the centre, "
                            f"at most {limits[name]:.1f}")
    return problems


def join_problems(path, name, units, where):
    """Nets that the extracted layout splits in pieces or shorts to another.

    Each unit's top plate is probed on capm at its centre and its bottom plate
    on the met3 margin left of capm, and every port label on its metal.
    """
    layout, top = load(path, name)
    netlist, layers, texts = connectivity(layout, top)
    found, missing = collections.defaultdict(set), set()

    def probe(net, layer, point):
        piece = netlist.probe_net(layers[layer], db.DPoint(*point))
        if piece is None:
            missing.add(net)
        else:
            found[net].add(piece.cluster_id)

    for centre, w, _ in units:
        x, y = centre[0] / 1000, centre[1] / 1000
        _, top_net, bottom_net = where[centre]
        probe(top_net, "capm", (x, y))
        probe(bottom_net, "met3", (x - w / 2 - MET3_MARGIN_UM / 2, y))
    for metal, net, point in texts:
        probe(net, metal, (point.x, point.y))
    problems = [f"{net} has a plate or label on no shape" for net in sorted(missing)]
    problems += [f"{net} is in {len(pieces)} pieces" for net, pieces in sorted(found.items())
                 if len(pieces) > 1]
    owners = collections.defaultdict(set)
    for net, pieces in found.items():
        for piece in pieces:
            owners[piece].add(net)
    problems += [f"{' and '.join(sorted(nets))} are shorted" for nets in owners.values() if len(nets) > 1]
    return problems


# group map

def test_signed_off_instance_is_built_by_the_library(signed_off):
    names = [cell.name for cell in primitives.build()]
    assert names.count(NAME) == 1
    assert signed_off.generator.startswith("sadel.primitives")


def test_group_counts(signed_off, tmp_path):
    info = signed_off.info
    assert {name: group["units"] for name, group in info["groups"].items()} == \
        {"cmem": 9, "cfb": 1, "cr": 2}
    units = capm_rectangles(written(signed_off, tmp_path))
    assert sorted(centre for centre, _, _ in units) == sorted(unit_map(info))
    for name, group in info["groups"].items():
        assert len(group["positions"]) == len(group["centres_nm"]) == group["units"]


def test_centroids(signed_off, tmp_path):
    info = signed_off.info
    where = unit_map(info)
    assert sorted(centre for centre, _, _ in capm_rectangles(written(signed_off, tmp_path))) == \
        sorted(where)
    assert not centroid_problems(info, where)

    # an even group on the centre; the lone cfb unit and the cmem unit that
    # mirrors it half a pitch off, each over its own count
    half = info["pitch_nm"][0] / 2
    centre = info["centre_nm"]
    offsets = {name: math.hypot(group["centroid_nm"][0] - centre[0],
                                group["centroid_nm"][1] - centre[1])
               for name, group in info["groups"].items()}
    assert offsets["cr"] <= GRID_NM
    assert offsets["cfb"] == pytest.approx(half, abs=GRID_NM)
    assert offsets["cmem"] == pytest.approx(half / 9, abs=GRID_NM)


def test_dummies_ring_the_array_on_their_net(signed_off):
    info = signed_off.info
    columns, rows = info["columns"], info["rows"]
    dummies = info["dummies"]
    assert dummies["net"] == "vss"
    ring = {(column, row) for column in range(columns) for row in range(rows)
            if column in (0, columns - 1) or row in (0, rows - 1)}
    assert set(map(tuple, dummies["positions"])) == ring
    assert dummies["units"] == 2 * (columns + rows) - 4

    # one device line per unit, in rows from the bottom left
    lines = [line.split() for line in signed_off.spice().splitlines() if line.startswith("X")]
    assert len(lines) == columns * rows
    for index, words in enumerate(lines):
        position = (index % columns, index // columns)
        if position in ring:
            assert words[1:3] == ["vss", "vss"], words
        else:
            assert words[1] != "vss", words


def test_no_bottom_plate_is_shared_between_nets(signed_off, tmp_path):
    top = written(signed_off, tmp_path)
    assert not plate_problems(top, unit_map(signed_off.info))


def test_every_net_is_joined(signed_off, tmp_path):
    top = written(signed_off, tmp_path)
    path = tmp_path / f"{signed_off.name}.gds"
    assert not join_problems(path, signed_off.name, capm_rectangles(top), unit_map(signed_off.info))


def test_plates_without_dummies(tmp_path):
    cell = mim_array(NEURON, dummies=False)
    assert cell.info["dummies"]["units"] == 0
    assert cell.info["ports"] == {"vmem": "met4", "vout": "met4", "vss": "met3"}
    assert not plate_problems(written(cell, tmp_path), unit_map(cell.info))
    assert not centroid_problems(cell.info, unit_map(cell.info))


# the checks must catch a broken array

def neighbours(info, first, second):
    """A unit of group `first` and a neighbour of group `second` on another bottom net."""
    groups = info["groups"]
    assert groups[first]["bottom"] != groups[second]["bottom"]
    for here in groups[first]["positions"]:
        for there in groups[second]["positions"]:
            if abs(here[0] - there[0]) + abs(here[1] - there[1]) == 1:
                return tuple(here), tuple(there)
    raise AssertionError(f"no unit of {first} borders one of {second}")


def met3_towards(info, here, there, short_by_um):
    """A met3 box from the plate at `here` towards the plate at `there`, stopping short_by_um short."""
    px, py = (value / 1000 for value in info["pitch_nm"])
    w = l = 6.92
    edge = 0.14
    x0, y0 = here[0] * px, here[1] * py
    dx, dy = there[0] - here[0], there[1] - here[1]
    if dx:
        start = x0 + w + edge if dx > 0 else x0 - edge
        end = x0 + px - edge - short_by_um if dx > 0 else x0 - px + w + edge + short_by_um
        return gdstk.rectangle((min(start, end), y0 + 3), (max(start, end), y0 + 4), *MET3)
    start = y0 + l + edge if dy > 0 else y0 - edge
    end = y0 + py - edge - short_by_um if dy > 0 else y0 - py + l + edge + short_by_um
    return gdstk.rectangle((x0 + 3, min(start, end)), (x0 + 4, max(start, end)), *MET3)


# met3 drawn from one plate to the next, reaching it or stopping 1.1 um short
@pytest.mark.parametrize("short_by_um, message", [
    (0, "holds units of ['vout', 'vss']"), (1.1, "under 1.2 um apart"),
], ids=["merged", "too_close"])
@pytest.mark.parametrize("first, second", [("cfb", "cmem"), ("cmem", "cfb")])
def test_check_finds_plates_of_two_nets(signed_off, tmp_path, first, second, short_by_um, message):
    info = signed_off.info
    top = written(signed_off, tmp_path)
    here, there = neighbours(info, first, second)
    top.add(met3_towards(info, here, there, short_by_um=short_by_um))
    problems = plate_problems(top, unit_map(info))
    assert any(message in problem for problem in problems), problems


def without_met4(top):
    top.filter([MET4])


def met4_over_all(top):
    (x0, y0), (x1, y1) = top.bounding_box()
    top.add(gdstk.rectangle((x0, y0), (x1, y1), *MET4))


# no met4 leaves the ten vmem top plates apart; met4 over the whole array joins every net
@pytest.mark.parametrize("change, message", [
    (without_met4, "vmem is in 10 pieces"), (met4_over_all, "vmem and vout and vss are shorted"),
], ids=["open", "short"])
def test_check_finds_nets_apart_or_shorted(signed_off, tmp_path, change, message):
    top = written(signed_off, tmp_path)
    units = capm_rectangles(top)
    change(top)
    path = tmp_path / "changed.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(path)
    problems = join_problems(path, signed_off.name, units, unit_map(signed_off.info))
    assert message in problems, problems


@pytest.mark.parametrize("first, second", [("cr", "cmem"), ("cmem", "cr")])
def test_check_finds_a_centroid_moved_off(signed_off, first, second):
    info = signed_off.info
    centre = info["centre_nm"]
    where = unit_map(info)

    def distance(point):
        return math.hypot(point[0] - centre[0], point[1] - centre[1])

    # swap the first group's unit nearest the centre with the second's furthest
    mine = min((point for point, unit in where.items() if unit[0] == first), key=distance)
    theirs = max((point for point, unit in where.items() if unit[0] == second), key=distance)
    where[mine], where[theirs] = where[theirs], where[mine]
    problems = centroid_problems(info, where)
    assert any(problem.startswith("cr centroid") for problem in problems), problems


# hand calculation

def test_bench_on_schematic_gives_the_drawn_ratio(signed_off, tmp_path):
    netlist = ROOT / "cells" / f"{NAME}.spice"
    assert netlist.read_text() == signed_off.spice(), "cells/ is stale; run make layout"

    drawn = {name: 0.0 for name in signed_off.info["groups"]}
    where = unit_map(signed_off.info)
    for centre, w, l in capm_rectangles(written(signed_off, tmp_path)):
        group = where[centre][0]
        if group:
            drawn[group] += kit_ff(w, l)
    ratio_drawn = drawn["cfb"] / (drawn["cfb"] + drawn["cmem"])
    assert ratio_drawn == pytest.approx(0.1, rel=1e-12)

    title, body = BENCH.read_text().split("\n", 1)
    deck = tmp_path / "mim.sp"
    deck.write_text(f"{title}\n.lib {mim_capacitance.kit_library()} tt\n.include {netlist}\n{body}")
    output, log = mim_capacitance.run_ngspice(deck, 120)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)\s*$", output, re.MULTILINE)}
    assert figures["ratio"] == pytest.approx(ratio_drawn, rel=1e-4), log
    assert figures["ratio_error_pct"] < 0.01, log
    assert figures["cfb_ff"] == pytest.approx(drawn["cfb"], rel=1e-4), log
    assert figures["total_ff"] == pytest.approx(drawn["cfb"] + drawn["cmem"], rel=1e-4), log


def test_stated_capacitance_follows_the_drawn_plates(signed_off, tmp_path):
    where = unit_map(signed_off.info)
    drawn = {name: 0.0 for name in signed_off.info["groups"]}
    for centre, w, l in capm_rectangles(written(signed_off, tmp_path)):
        assert (w, l) == (6.92, 6.92)
        if where[centre][0]:
            drawn[where[centre][0]] += kit_ff(w, l)
    for name, group in signed_off.info["groups"].items():
        assert group["capacitance_ff"] == pytest.approx(drawn[name], rel=1e-9)
    assert signed_off.info["groups"]["cmem"]["capacitance_ff"] == pytest.approx(899.73, abs=0.01)


# input errors

def refusal(*arguments, **options):
    with pytest.raises(sadel.GeneratorError) as error:
        mim_array(*arguments, **options)
    return str(error.value)


def named(message, *words):
    return all(re.search(rf"(?<![\w.]){re.escape(word)}(?!\w|\.\d)", message) for word in words)


def group(**changes):
    return dict({"name": "a", "units": 2, "top": "t", "bottom": "b"}, **changes)


@pytest.mark.parametrize("groups, words", [
    ([], ["groups", "1", "16"]),
    ([group(name=f"g{index}") for index in range(17)], ["groups", "1", "16"]),
    ([group(units=0)], ["units", "1", "256"]),
    ([group(units=257)], ["units", "1", "256"]),
    ([group(name="a", units=200), group(name="b", units=57)], ["units", "1", "256"]),
    ([group(colour="red")], ["colour", "name", "units", "top", "bottom"]),
    ([("a", 2, "t", "b")], ["groups[0]", "dict"]),
    ([{"name": "a", "units": 2, "top": "t"}], ["bottom"]),
    ([group(units=1.5)], ["units", "integer"]),
    ([group(top="b")], ["top", "bottom", "b"]),
    ([group(top="V mem")], ["top"]),
    ([group(), group(top="u")], ["a", "twice"]),
    ("cmem", ["groups"]),
], ids=["none", "17", "zero_units", "257_units", "257_in_all", "unknown_key", "tuple",
        "missing_key", "fraction", "shorted", "bad_net", "same_name", "string"])
def test_group_errors(groups, words):
    message = refusal(groups)
    assert named(message, *words), message


@pytest.mark.parametrize("side", [0.995, 30.005])
@pytest.mark.parametrize("parameter", ["w", "l"])
def test_unit_size_out_of_range(parameter, side):
    message = refusal(NEURON, **{parameter: side})
    assert named(message, parameter, "1", "30"), message


def test_unit_size_at_the_ends_of_the_range():
    assert mim_array([group(units=4)], w=1, l=1, dummies=False).instances
    assert mim_array([group(units=1)], w=30, l=30).instances


@pytest.mark.parametrize("net", ["", "V", 3])
def test_dummy_net(net):
    message = refusal(NEURON, dummy_net=net)
    assert named(message, "dummy_net"), message


@pytest.mark.parametrize("columns", [0, 13])
def test_column_count(columns):
    message = refusal(NEURON, columns=columns)
    assert named(message, "columns", "1", "12"), message


def test_column_count_at_the_ends():
    assert mim_array(NEURON, columns=12).info["columns"] == 14
    assert mim_array(NEURON, columns=1).info["rows"] == 14


def test_dummies_too_small_to_tie():
    message = refusal([group(units=4)], w=1, l=1)
    assert named(message, "w", "l", "dummies=False"), message


# column search

def entries(rows):
    return [dict(zip(GROUP_KEYS, row)) for row in rows]


# drawn at random; the default shape of each refuses every net order
SEARCHED = [
    pytest.param(13.37, [("a", 11, "n2", "n1"), ("b", 11, "n2", "vss"), ("c", 4, "n3", "vss"),
                         ("d", 10, "n3", "n2")], 8, id="a11_b11_c4_d10_w13p37"),
    pytest.param(11.83, [("a", 7, "vss", "n1"), ("b", 6, "n2", "vss"), ("c", 11, "n2", "n3"),
                         ("d", 2, "n1", "vss")], 6, id="a7_b6_c11_d2_w11p83"),
    pytest.param(4.545, [("a", 8, "n2", "vss"), ("b", 11, "n2", "n1"), ("c", 7, "n2", "vss"),
                         ("d", 7, "n1", "n3")], 6, id="a8_b11_c7_d7_w4p545"),
]
# drawn with the others, it needed a search while strips came first and now routes on its default
DRAWN_ON_DEFAULT = [
    pytest.param(15.145, [("a", 6, "n3", "n2"), ("b", 11, "n1", "n3"), ("c", 5, "n2", "vss"),
                          ("d", 5, "n1", "n3")], 7, id="a6_b11_c5_d5_w15p145"),
]

# without dummies, no net order routes on any of the four shapes of 9 units
UNROUTABLE = entries([("a", 4, "n1", "n2"), ("b", 2, "n3", "n2"), ("c", 1, "n1", "n3"),
                      ("d", 1, "n3", "vss"), ("e", 1, "n3", "vss")])
# without dummies, none of the first five of the six shapes of 14 units routes
CROWDED = entries([("a", 2, "vss", "n3"), ("b", 4, "n2", "vss"), ("c", 4, "vss", "n1"),
                   ("d", 3, "n3", "vss"), ("e", 1, "n2", "n1")])


@pytest.fixture
def builds(monkeypatch):
    """Columns and net order of every build that mim_array starts."""
    started = []
    build = Array.build

    def counted(self, order):
        started.append((self.active[0], tuple(order)))
        return build(self, order)

    monkeypatch.setattr(Array, "build", counted)
    return started


@pytest.mark.parametrize("side, groups, columns", SEARCHED)
def test_searched_shape_is_built(tmp_path, builds, side, groups, columns):
    cell = mim_array(entries(groups), w=side, l=side)
    info = cell.info
    assert info["active"][0] == columns

    # every net order on the default shape first, then the next shapes in turn
    total = sum(count for _, count, _, _ in groups)
    order = shapes(total)
    assert [count for count, _ in builds[:ORDERS_MAX]] == [order[0]] * ORDERS_MAX
    tried = list(dict.fromkeys(count for count, _ in builds))
    assert tried == order[:len(tried)]
    assert len(builds) <= GENERATOR.ATTEMPTS_MAX

    # every group's units placed on its nets
    top = written(cell, tmp_path)
    units = capm_rectangles(top)
    where = unit_map(info)
    assert sorted(centre for centre, _, _ in units) == sorted(where)
    placed = collections.Counter(where[centre][0] for centre, _, _ in units)
    for name, count, top_net, bottom_net in groups:
        assert placed[name] == count
        assert (info["groups"][name]["top"], info["groups"][name]["bottom"]) == (top_net, bottom_net)
    lines = [tuple(line.split()[1:3]) for line in cell.spice().splitlines() if line.startswith("X")]
    expected = collections.Counter({("vss", "vss"): info["dummies"]["units"]})
    for _, count, top_net, bottom_net in groups:
        expected[(top_net, bottom_net)] += count
    assert collections.Counter(lines) == expected

    assert not plate_problems(top, where)
    assert not join_problems(tmp_path / f"{cell.name}.gds", cell.name, units, where)


# a listed miss: the smallest groups are placed first, so an odd group placed late
# keeps its lone unit far out
@pytest.mark.xfail(strict=True, reason="groups of an odd count placed after others lie off the centre "
                                       "by more than their lone unit's nearest slot allows")
@pytest.mark.parametrize("side, groups, columns", SEARCHED + DRAWN_ON_DEFAULT)
def test_searched_shape_centroids(side, groups, columns):
    cell = mim_array(entries(groups), w=side, l=side, columns=columns)
    assert not centroid_problems(cell.info, unit_map(cell.info))


@pytest.mark.parametrize("side, groups, columns", DRAWN_ON_DEFAULT)
def test_drawn_shape_routes_on_its_default(builds, side, groups, columns):
    total = sum(count for _, count, _, _ in groups)
    cell = mim_array(entries(groups), w=side, l=side)
    assert cell.info["active"][0] == columns == shapes(total)[0]
    assert {count for count, _ in builds} == {columns}


def test_searched_shape_is_byte_identical(tmp_path):
    side, groups, _ = SEARCHED[1].values
    script = ("import sys; from pathlib import Path; from sadel.mim_array import mim_array; "
              "folder = Path(sys.argv[1]); "
              f"cell = mim_array({entries(groups)!r}, w={side!r}, l={side!r}); "
              "cell.write_gds(folder / 'array.gds'); cell.write_spice(folder / 'array.spice')")
    # two hash seeds, so that a set order leaking into the search shows up
    for run, seed in (("first", "1"), ("second", "2")):
        environment = dict(os.environ, PYTHONPATH=str(ROOT), PYTHONHASHSEED=seed)
        result = subprocess.run([sys.executable, "-c", script, tmp_path / run], env=environment,
                                capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stderr
    for name in ("array.gds", "array.spice"):
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes()


def test_given_column_count_is_tried_alone(builds):
    with pytest.raises(RouteError) as error:
        mim_array(UNROUTABLE, dummies=False, columns=4)
    assert str(error.value).endswith("; try another column count")
    assert "attempts" not in str(error.value)
    assert len(builds) == ORDERS_MAX
    assert {count for count, _ in builds} == {4}


def test_refusal_after_every_shape(builds):
    with pytest.raises(RouteError) as error:
        mim_array(UNROUTABLE, dummies=False)
    message = str(error.value)
    assert shapes(9) == [3, 4, 1, 2]
    assert len(builds) == 4 * ORDERS_MAX <= GENERATOR.ATTEMPTS_MAX
    assert len(set(builds)) == len(builds)
    assert f"({len(builds)} attempts over columns = 3, 4, 1 and 2, up to {ORDERS_MAX} net orders " \
           f"each, which is every count); with columns = 3, the default, net " in message, message
    assert message.endswith("; try other unit sizes or groups")


# the module's limit and one below it, to show that the count alone stops the search
@pytest.mark.parametrize("limit", [GENERATOR.ATTEMPTS_MAX, 30])
def test_refusal_at_the_attempt_limit(monkeypatch, builds, limit):
    monkeypatch.setattr(GENERATOR, "ATTEMPTS_MAX", limit)
    with pytest.raises(RouteError) as error:
        mim_array(CROWDED, dummies=False)
    message = str(error.value)
    assert len(shapes(14)) * ORDERS_MAX > limit
    assert len(builds) == limit
    assert f"within the limit of {limit} attempts ({limit} attempts over columns = 5" in message, message
    assert message.endswith("; give columns to try another count")
