import gdstk
import pytest

import sadel
from sadel import primitives, row
from sadel.devices import resolve
from sadel.diff_pair import diff_pair
from sadel.mirror import mirror
from sadel.tech import LAYERS

NFET, PFET, NATIVE = primitives.NFET, primitives.PFET, primitives.NATIVE

COMPOSITES = [mirror(*size) for size in primitives.MIRRORS]
COMPOSITES += [diff_pair(model, w, l, fingers, style, body=body)
               for model, w, l, fingers, style, body in primitives.PAIRS]
COMPOSITES += [
    mirror(NFET, 0.42, 0.5, (1, 2), 2),
    mirror(PFET, 0.7, 0.6, 3, 4),
    diff_pair(NFET, 0.42, 0.5, 4),
    diff_pair(PFET, 1, 1, 4, "cross"),
]


def refusal(call, *arguments, **options):
    with pytest.raises(sadel.GeneratorError) as error:
        call(*arguments, **options)
    return str(error.value)


def drawn_gates(cell, folder):
    """Gate rectangles (poly over diffusion) read back from the written GDS, in nm."""
    path = folder / f"{cell.name}.gds"
    cell.write_gds(path)
    [top] = gdstk.read_gds(path).top_level()
    poly = top.get_polygons(layer=LAYERS["poly"][0], datatype=LAYERS["poly"][1])
    diff = top.get_polygons(layer=LAYERS["diff"][0], datatype=LAYERS["diff"][1])
    found = []
    for polygon in gdstk.boolean(poly, diff, "and"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append(tuple(round(value * 1000) for value in (x0, y0, x1, y1)))
    return sorted(found)


def centroids(cell, folder):
    """Area centroid of each side's gates, the gates taken from the drawing and their
    sides from the generator's record, which must name every drawn gate."""
    drawn = drawn_gates(cell, folder)
    recorded = sorted((box.x0, box.y0, box.x1, box.y1) for _, box in cell.info["gates"])
    assert drawn == recorded, "the recorded gates are not the drawn ones"
    sums = {}
    for label, box in cell.info["gates"]:
        if label == row.DUMMY:
            continue
        area = box.width * box.height
        total = sums.setdefault(label, [0, 0, 0])
        total[0] += area
        total[1] += area * (box.x0 + box.x1) / 2
        total[2] += area * (box.y0 + box.y1) / 2
    return {label: (x / area, y / area) for label, (area, x, y) in sums.items()}


def spread(points):
    """Largest distance between two of the centroids, in nm."""
    values = list(points.values())
    return max(abs(a[0] - b[0]) + abs(a[1] - b[1]) for a in values for b in values)


# common centroid on the drawing

@pytest.mark.parametrize("cell", COMPOSITES, ids=[cell.name for cell in COMPOSITES])
def test_sides_share_a_centroid(cell, tmp_path):
    points = centroids(cell, tmp_path)
    assert len(points) >= 2
    assert spread(points) <= 5, points


@pytest.mark.parametrize("pattern", ["-AABB-", "-BBAA-"])
def test_a_row_off_centre_is_seen(pattern, tmp_path):
    roles = {"A": row.Role("d1", "g1"), "B": row.Role("d2", "g2")}
    cell = row.draw("off_centre", resolve(NFET), 1000, 500, pattern, roles, "s", "test")
    assert spread(centroids(cell, tmp_path)) > 5


def test_a_record_that_misnames_a_gate_is_seen(tmp_path):
    cell = mirror(NFET, 1, 1, 1, 2)
    label, box = cell.info["gates"][1]
    cell.info["gates"][1] = (label, box.moved(5, 0))
    with pytest.raises(AssertionError, match="recorded gates"):
        centroids(cell, tmp_path)


@pytest.mark.parametrize("cell", COMPOSITES, ids=[cell.name for cell in COMPOSITES])
def test_netlist_matches_the_drawn_gates(cell, tmp_path):
    drawn = drawn_gates(cell, tmp_path)
    assert len(cell.instances) == len(drawn)
    sizes = {(dict(instance.params)["w"], dict(instance.params)["l"]) for instance in cell.instances}
    assert sizes == {(y1 - y0, x1 - x0) for x0, y0, x1, y1 in drawn}
    assert "m" not in {key for instance in cell.instances for key, _ in instance.params}


def test_dummies_are_shorted_and_off():
    for cell in COMPOSITES:
        dummies = [instance for instance, (label, _) in zip(cell.instances, cell.info["gates"])
                   if label == row.DUMMY]
        assert len(dummies) == (4 if isinstance(cell.info["pattern"], tuple) else 2)
        for instance in dummies:
            drain, gate, source, _ = instance.nets
            assert drain == source and gate == "s", instance


# finger orders

@pytest.mark.parametrize(("counts", "expected"), [
    ({"A": 2, "B": 2}, "ABBA"),
    ({"A": 4, "B": 4}, "AABBBBAA"),
    ({"A": 2, "B": 8}, "BBBBAABBBB"),
    ({"A": 2, "B": 2, "C": 4}, "ACCBBCCA"),
])
def test_common_centroid_orders(counts, expected):
    assert row.common_centroid(counts) == expected


@pytest.mark.parametrize("counts", [{"A": 1, "B": 1}, {"A": 3, "B": 3}, {"A": 2, "B": 2, "C": 2}])
def test_common_centroid_refuses_two_odd_sides(counts):
    assert "even" in refusal(row.common_centroid, counts)


@pytest.mark.parametrize("counts", [{"A": 3, "B": 2}, {"A": 2, "B": 3}, {"A": 4, "B": 1}, {"A": 1, "B": 4}])
def test_common_centroid_refuses_an_odd_count_on_one_side(counts):
    assert "even finger count on every side," in refusal(row.common_centroid, counts)


@pytest.mark.parametrize(("counts", "accepted"), [
    ({"A": 2, "B": 6, "C": 4}, True), ({"A": 6, "B": 2, "C": 8}, True),
    ({"A": 2, "B": 6, "C": 6}, False), ({"A": 6, "B": 6, "C": 2}, False),
])
def test_common_centroid_takes_two_sides_off_a_multiple_of_four(counts, accepted):
    if accepted:
        order = row.common_centroid(counts)
        assert order == order[::-1]
        assert {label: order.count(label) for label in counts} == counts
    else:
        assert "multiple of four on every side but two" in refusal(row.common_centroid, counts)


@pytest.mark.parametrize("pattern", ["ABA", "-A-B-", "---"])
def test_columns_refuse_a_row_that_cannot_share_columns(pattern):
    roles = {"A": row.Role("d1", "g"), "B": row.Role("d2", "g")}
    refusal(row.column_nets, pattern, roles, "s")


def test_columns_of_a_single_device_start_on_the_source():
    roles = {"A": row.Role("d", "g")}
    assert row.column_nets("AAA", roles, "s") == ["s", "d", "s", "d"]
    assert row.column_nets("-AB-", {"A": row.Role("d1", "g"), "B": row.Role("d2", "g")}, "s") == \
        ["d1", "d1", "s", "d2", "d2"]


# inputs

@pytest.mark.parametrize(("ratio", "accepted"), [(0, False), (1, True), (-1, False), (1.5, False),
                                                 (True, False), ((), False), ((1, 0), False)])
def test_mirror_ratio(ratio, accepted):
    if accepted:
        mirror(NFET, 1, 1, ratio, 2)
    else:
        assert "ratio" in refusal(mirror, NFET, 1, 1, ratio, 2)


@pytest.mark.parametrize(("fingers", "accepted"), [(1, False), (2, True), (3, False)])
def test_mirror_needs_even_input_fingers_at_one_to_one(fingers, accepted):
    if accepted:
        mirror(NFET, 1, 1, 1, fingers)
    else:
        assert "even" in refusal(mirror, NFET, 1, 1, 1, fingers)


@pytest.mark.parametrize("ratio", [2, 4])
def test_mirror_refuses_odd_input_fingers_under_even_outputs(ratio):
    # 3 input fingers and 6 or 12 on the output: the odd count is on one side only
    assert "even finger count on every side" in refusal(mirror, NFET, 1, 1, ratio, 3)


@pytest.mark.parametrize(("ratio", "accepted"), [(31, True), (32, False)])
def test_mirror_finger_limit(ratio, accepted):
    if accepted:
        assert len(mirror(NFET, 0.42, 0.5, ratio, 2, ring=False).instances) == 64 + 2
    else:
        assert "64" in refusal(mirror, NFET, 0.42, 0.5, ratio, 2)


@pytest.mark.parametrize("call", [mirror, diff_pair])
def test_composites_refuse_the_native_device(call):
    assert "5 V" in refusal(call, NATIVE, 1, 0.5)


@pytest.mark.parametrize("call", [mirror, diff_pair])
def test_composites_check_sizes(call):
    assert "0.42" in refusal(call, NFET, 0.415, 0.5)


@pytest.mark.parametrize(("style", "fingers", "accepted"), [
    ("abba", 1, False), ("abba", 2, True), ("abba", 3, False),
    ("cross", 1, False), ("cross", 2, True), ("cross", 3, False),
])
def test_pair_finger_counts(style, fingers, accepted):
    if accepted:
        diff_pair(NFET, 1, 1, fingers, style)
    else:
        assert "even" in refusal(diff_pair, NFET, 1, 1, fingers, style)


def test_pair_style_and_body():
    assert "abba" in refusal(diff_pair, NFET, 1, 1, 2, "abab")
    assert "body" in refusal(diff_pair, NFET, 1, 1, 2, body="")
    cell = diff_pair(PFET, 1, 1, 2, body="vdd")
    assert cell.pins[-1] == "vdd" and cell.info["ring"][:2] == ("n", "vdd")



@pytest.mark.parametrize(("model", "implant"), [(NFET, "nsdm"), (PFET, "psdm")])
def test_cross_rows_share_one_implant(model, implant):
    # at this size the rows' diffusions stand 0.58 um apart, under the implant's spacing
    cell = diff_pair(model, 1.445, 1.46, 2, "cross")
    number, datatype = LAYERS[implant]
    shapes = [polygon for polygon in cell.to_gdstk().polygons
              if polygon.layer == number and polygon.datatype == datatype]
    rows = [polygon for polygon in gdstk.boolean(shapes, [], "or")
            if polygon.bounding_box()[1][1] - polygon.bounding_box()[0][1] > 2]
    assert len(rows) == 1
