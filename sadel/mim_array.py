"""Arrays of cap_mim_m3_1 unit capacitors in named groups, with a ring of dummy units."""

import heapq
import itertools
import math
import re
from dataclasses import dataclass, field

from . import route
from .cell import Box, Cell
from .devices import mim_plate, mim_sides, mim_strap
from .tech import GRID, MIM_MODEL, RULES as R, GeneratorError, format_size, mim_capacitance_ff

GROUP_KEYS = ("name", "units", "top", "bottom")
NAME = re.compile(r"[a-z][a-z0-9_]*")
UNITS_MAX = 256
GROUPS_MAX = 16
ORDERS_MAX = 24
# builds in all when no column count is given; each is bounded by the array's size
ATTEMPTS_MAX = 5 * ORDERS_MAX

# a bottom-plate tab: via3 beside capm and the met3 that encloses it
TAB = R["capm_to_via3"] + R["via3"] + R["met3_enc_via3"]

# one gap between all units, so that every unit sees the same neighbours
# whatever their nets, and a tab still keeps its plate clear of the next one
GAP = max(R["capm_space"],
          R["bottom_plate_space"] + 2 * R["met3_enc_capm"],
          R["capm_to_other_met3"] + R["met3_enc_capm"],
          R["capm_to_other_met3"] + TAB,
          R["bottom_plate_space"] + R["met3_enc_capm"] + TAB)
GAP += -GAP % (2 * GRID)

# tab cuts: two via3 along the capm side, their centre this far in from the corner
TAB_INSET = R["capm_enc_via3"] + R["via3"] + R["via3_space"] // 2
TAB_OUT = R["capm_to_via3"] + R["via3"] // 2

# the met3 that joins same-net plates across a gap is two strips, so that the
# top-plate wiring crossing the gap's middle sees no bottom plate; they keep
# clear of the corners, where Magic's met3.3c would find the strip around the
# corner within 0.4 um
FILL_INSET = 500
FILL_LENGTH = 1000

# route cost of passing a unit whose top plate is on another net, in nm, and the
# extra cost of each nm run over a bottom plate of another net
NEIGHBOUR_COST = 4000
PLATE_COST = 2

SIDES = {"left": (-1, 0), "right": (1, 0), "bottom": (0, -1), "top": (0, 1)}


class RouteError(GeneratorError):
    """A net that the array's met4 cannot join without crossing another."""

    def __init__(self, reason, hint="try another column count"):
        super().__init__(f"{reason}; {hint}")
        self.reason = reason


@dataclass(frozen=True)
class Group:
    name: str
    units: int
    top: str
    bottom: str


@dataclass
class Unit:
    column: int
    row: int
    top: str
    bottom: str
    group: str = None           # None for a dummy
    strapped: bool = False      # strapped on met4 through its centre and joined by routing
    capm: Box = None
    sites: tuple = ()           # via3 sites across capm, x and y
    arms: tuple = ()            # horizontal and vertical met4 straps
    tie_place: tuple = None     # side and via centres of a dummy's tie
    tie: Box = None             # its met4 beside capm


@dataclass
class Tab:
    """A via3 on a unit's bottom plate beside capm, reached from a gap corner."""
    unit: Unit
    side: str                   # "left" or "right"
    end: str                    # "bottom" or "top"
    corner: tuple = None        # the grid node it is reached from


@dataclass
class Net:
    name: str
    shapes: list = field(default_factory=list)


def check_groups(groups):
    if isinstance(groups, (str, bytes, dict)) or not hasattr(groups, "__iter__"):
        raise GeneratorError(f"groups must be a list of dicts with keys name, units, top and "
                             f"bottom, got {groups!r}")
    entries = list(groups)
    if not 1 <= len(entries) <= GROUPS_MAX:
        raise GeneratorError(f"groups has {len(entries)} entries; an array takes 1 to {GROUPS_MAX}")
    result = []
    for index, entry in enumerate(entries):
        where = f"groups[{index}]"
        if not isinstance(entry, dict):
            raise GeneratorError(f"{where} = {entry!r} must be a dict with keys name, units, top and bottom")
        unknown = [key for key in entry if key not in GROUP_KEYS]
        if unknown:
            raise GeneratorError(f"{where} has unknown keys {', '.join(map(repr, unknown))}; "
                                 f"the keys are name, units, top and bottom")
        missing = [key for key in GROUP_KEYS if key not in entry]
        if missing:
            raise GeneratorError(f"{where} lacks {', '.join(missing)}; "
                                 f"the keys are name, units, top and bottom")
        for key in ("name", "top", "bottom"):
            value = entry[key]
            if not isinstance(value, str) or not NAME.fullmatch(value):
                raise GeneratorError(f"{where} {key} = {value!r} must be a lower-case name "
                                     f"of letters, digits and _, starting with a letter")
        units = entry["units"]
        if not isinstance(units, int) or isinstance(units, bool) or not 1 <= units <= UNITS_MAX:
            raise GeneratorError(f"{where} units = {units!r} must be an integer from 1 to {UNITS_MAX}")
        if entry["top"] == entry["bottom"]:
            raise GeneratorError(f"{where} has both plates on {entry['top']}; top and bottom must differ")
        result.append(Group(entry["name"], units, entry["top"], entry["bottom"]))
    names = [group.name for group in result]
    for name in names:
        if names.count(name) > 1:
            raise GeneratorError(f"group name {name!r} is used twice")
    total = sum(group.units for group in result)
    if total > UNITS_MAX:
        raise GeneratorError(f"the groups hold {total} units; an array takes 1 to {UNITS_MAX}")
    return result


def place(groups, columns, rows, pitch):
    """Active slots (column, row) of each group, paired through the array's centre.

    The smallest group is placed first, nearest the centre. A group with an even
    count takes pairs of slots that mirror each other through the centre, so its
    centroid is the centre. A group with an odd count also takes one slot alone:
    the centre slot where both sides of the array are odd, else the mate that an
    earlier odd group left, else one slot of the nearest pair, so its centroid
    lies off the centre by that slot's distance over its count. Slots left over
    hold dummy units.
    """
    px, py = pitch

    def distance(slot):
        column, row = slot
        return (((2 * column - columns + 1) * px) ** 2 + ((2 * row - rows + 1) * py) ** 2,
                row, column)

    centre, pairs, seen = None, [], set()
    for slot in sorted(((column, row) for row in range(rows) for column in range(columns)),
                       key=distance):
        if slot in seen:
            continue
        mate = (columns - 1 - slot[0], rows - 1 - slot[1])
        seen.update((slot, mate))
        if mate == slot:
            centre = slot
        else:
            pairs.append((slot, mate))
    singles = []

    def alone():
        nonlocal centre
        if centre is not None:
            slot, centre = centre, None
            return slot
        if singles:
            return singles.pop(0)
        slot, mate = pairs.pop(0)
        singles.append(mate)
        singles.sort(key=distance)
        return slot

    slots = {}
    for index in sorted(range(len(groups)), key=lambda index: (groups[index].units, index)):
        need = groups[index].units
        taken = [alone()] if need % 2 else []
        while need - len(taken) >= 2 and pairs:
            taken.extend(pairs.pop(0))
        while len(taken) < need:
            taken.append(alone())
        slots[groups[index].name] = taken
    return slots


def mim_array(groups, w=6.92, l=6.92, dummies=True, dummy_net="vss", columns=None, name=None):
    """An array of w by l um cap_mim_m3_1 units in named groups.

    `groups` lists dicts with keys name, units, top and bottom (the nets of the
    plates). The units lie on one pitch in `columns` columns, inside a ring of
    dummy units whose plates are both tied to `dummy_net` unless `dummies` is
    false. Empty slots hold dummy units too. Without `columns` the column counts
    of shapes() are tried in turn, up to ATTEMPTS_MAX builds in all.
    """
    groups = check_groups(groups)
    w_nm, l_nm = mim_sides(w, l)
    if not isinstance(dummy_net, str) or not NAME.fullmatch(dummy_net):
        raise GeneratorError(f"dummy_net = {dummy_net!r} must be a lower-case name "
                             f"of letters, digits and _, starting with a letter")
    if not isinstance(dummies, bool):
        raise GeneratorError(f"dummies = {dummies!r} must be True or False")
    total = sum(group.units for group in groups)
    if columns is not None and (not isinstance(columns, int) or isinstance(columns, bool)
                                or not 1 <= columns <= total):
        raise GeneratorError(f"columns = {columns!r} must be an integer from 1 to {total}, "
                             f"the number of units")
    if name is None:
        sizes = f"w{format_size(w_nm)}_l{format_size(l_nm)}".replace(".", "p")
        parts = [f"{group.name}{group.units}" for group in groups]
        name = "_".join(["mim_array", *parts, sizes] + ([] if dummies else ["bare"]))
    orders = list(itertools.islice(itertools.permutations(nets(groups, dummy_net)), ORDERS_MAX))
    counts = shapes(total) if columns is None else [columns]
    tried, first = {}, None
    for count, order in itertools.islice(itertools.product(counts, orders), ATTEMPTS_MAX):
        rows = math.ceil(total / count)
        try:
            return Array(name, groups, w_nm, l_nm, dummies, dummy_net, count, rows).build(order)
        except RouteError as error:
            first = first or error
            tried[count] = tried.get(count, 0) + 1
    if columns is not None:
        raise first
    raise refusal(tried, len(counts), len(orders), first)


def refusal(tried, shapes_count, orders_count, first):
    """The error once every attempt without `columns` has failed, naming what was tried."""
    attempts = sum(tried.values())
    counts = [str(count) for count in tried]
    listed = counts[0] if len(counts) == 1 else f"{', '.join(counts[:-1])} and {counts[-1]}"
    done = f"{attempts} attempts over columns = {listed}, up to {orders_count} net orders each"
    failure = f"with columns = {next(iter(tried))}, the default, {first.reason}"
    if len(tried) < shapes_count:
        return RouteError(f"no column count routes these groups on met4 within the limit of "
                          f"{ATTEMPTS_MAX} attempts ({done}); {failure}",
                          hint="give columns to try another count")
    return RouteError(f"no column count routes these groups on met4 ({done}, which is every "
                      f"count); {failure}", hint="try other unit sizes or groups")


def cost(total, columns):
    """Empty slots, then the difference of columns and rows, then the wider."""
    rows = math.ceil(total / columns)
    return columns * rows - total, abs(columns - rows), -columns


def candidates(total):
    return [columns for columns in range(1, total + 1) if columns <= 2 * math.ceil(total / columns)]


def tall(total, columns):
    return math.ceil(total / columns) > 2 * columns


def shape(total):
    """Columns of the array with the fewest empty slots, no more than twice as wide as high
    or twice as high as wide."""
    return shapes(total)[0]


def shapes(total):
    """Column counts in the order they are tried, by cost, shapes more than twice as high as wide last.

    A strip of one or two columns has no empty slot but spreads each group far
    from the centre, and its dummy ring holds more units than a squarer array's.
    """
    return sorted(candidates(total), key=lambda columns: (tall(total, columns), cost(total, columns)))


def nets(groups, dummy_net):
    """Top-plate nets in the order of the groups, then bottom-only nets, then the dummy net."""
    order = []
    for group in groups:
        if group.top not in order:
            order.append(group.top)
    for group in groups:
        if group.bottom not in order:
            order.append(group.bottom)
    if dummy_net not in order:
        order.append(dummy_net)
    return order


class Array:
    def __init__(self, name, groups, w, l, dummies, dummy_net, columns, rows):
        self.cell = Cell(name, generator="sadel.mim_array")
        self.groups = groups
        self.w, self.l = w, l
        self.dummy_net = dummy_net
        self.ring = 1 if dummies else 0
        self.active = (columns, rows)
        self.columns = columns + 2 * self.ring
        self.rows = rows + 2 * self.ring
        self.pitch = (w + GAP, l + GAP)
        self.owner = {}
        self.node_items = {}
        self.parent = {}
        self.nets = {}

    # nets and components

    def net(self, name):
        if name not in self.nets:
            self.nets[name] = Net(name)
        return self.nets[name]

    def find(self, item):
        while self.parent.setdefault(item, item) != item:
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    # grid: a unit's centre lines at even indices, the gaps beside it at odd ones

    def node_x(self, a):
        column, odd = divmod(a, 2)
        return column * self.pitch[0] + (self.w + GAP // 2 if odd else self.arm[0])

    def node_y(self, b):
        row, odd = divmod(b, 2)
        return row * self.pitch[1] + (self.l + GAP // 2 if odd else self.arm[1])

    def point(self, node):
        return self.node_x(node[0]), self.node_y(node[1])

    def inside(self, node):
        a, b = node
        return -1 <= a <= 2 * self.columns - 1 and -1 <= b <= 2 * self.rows - 1

    def on_edge(self, node):
        a, b = node
        return a in (-1, 2 * self.columns - 1) or b in (-1, 2 * self.rows - 1)

    def unit_at(self, column, row):
        if 0 <= column < self.columns and 0 <= row < self.rows:
            return self.units[row * self.columns + column]
        return None

    def near(self, node):
        """The units whose capm borders a node."""
        a, b = node
        columns = [a // 2] if a % 2 == 0 else [(a - 1) // 2, (a + 1) // 2]
        rows = [b // 2] if b % 2 == 0 else [(b - 1) // 2, (b + 1) // 2]
        found = (self.unit_at(column, row) for column in columns for row in rows)
        return [unit for unit in found if unit is not None]

    # build

    def build(self, order):
        self.place_units()
        self.draw_plates()
        self.plan_ties()
        self.draw_straps()
        self.tie_dummies()
        used = {name for unit in self.units for name in (unit.top, unit.bottom)}
        pins = [name for name in nets(self.groups, self.dummy_net) if name in used]
        for name in pins:
            self.cell.add_pin(name)
        order = [name for name in order if name in used]
        for name in order:
            self.join_net(name)
        for name in order:
            self.add_port(name)
        for unit in self.units:
            self.cell.add_instance(MIM_MODEL, (unit.top, unit.bottom), w=self.w, l=self.l)
        self.record()
        return self.cell

    def place_units(self):
        columns, rows = self.active
        slots = place(self.groups, columns, rows, self.pitch)
        where = {}
        for group in self.groups:
            for column, row in slots[group.name]:
                where[(column + self.ring, row + self.ring)] = group
        self.units = []
        for row in range(self.rows):
            for column in range(self.columns):
                group = where.get((column, row))
                if group:
                    unit = Unit(column, row, group.top, group.bottom, group.name, strapped=True)
                else:
                    unit = Unit(column, row, self.dummy_net, self.dummy_net)
                x, y = column * self.pitch[0], row * self.pitch[1]
                unit.capm = Box(x, y, x + self.w, y + self.l)
                self.units.append(unit)

    def draw_plates(self):
        enclosure = R["met3_enc_capm"]
        for unit in self.units:
            plate, xs, ys = mim_plate(self.cell, unit.capm)
            self.net(unit.bottom).shapes.append(plate)
            unit.sites = (xs, ys)
        first = self.units[0]
        xs, ys = first.sites
        middle = (xs[len(xs) // 2], ys[len(ys) // 2])
        self.arm = (middle[0] + R["via3"] // 2, middle[1] + R["via3"] // 2)

        # same-net plates merge across the gap, and across a corner that four
        # share where the gaps are filled whole
        corners = not (self.split(self.w) or self.split(self.l))
        for unit in self.units:
            right = self.unit_at(unit.column + 1, unit.row)
            above = self.unit_at(unit.column, unit.row + 1)
            corner = self.unit_at(unit.column + 1, unit.row + 1)
            box = unit.capm
            if right and right.bottom == unit.bottom:
                self.fill(unit, Box(box.x1 + enclosure, box.y0 - enclosure,
                                    right.capm.x0 - enclosure, box.y1 + enclosure), across=False)
                self.join(("plate", unit.column, unit.row), ("plate", right.column, right.row))
            if above and above.bottom == unit.bottom:
                self.fill(unit, Box(box.x0 - enclosure, box.y1 + enclosure,
                                    box.x1 + enclosure, above.capm.y0 - enclosure), across=True)
                self.join(("plate", unit.column, unit.row), ("plate", above.column, above.row))
            if corners and right and above and corner and \
                    right.bottom == above.bottom == corner.bottom == unit.bottom:
                self.fill(unit, Box(box.x1 + enclosure, box.y1 + enclosure,
                                    right.capm.x0 - enclosure, above.capm.y0 - enclosure))

    @staticmethod
    def split(side):
        """Whether the gap beside a side of this length is filled by two strips."""
        length = side + 2 * R["met3_enc_capm"]
        return length >= 2 * (FILL_INSET + FILL_LENGTH) + 2 * R["met3_wide_space"]

    def fill(self, unit, box, across=None):
        """Met3 across a gap, open in the middle, where the units' centre lines cross it."""
        pieces = [box]
        if across is not None:
            low, high = (box.x0, box.x1) if across else (box.y0, box.y1)
            if self.split(high - low - 2 * R["met3_enc_capm"]):
                spans = [(low + FILL_INSET, low + FILL_INSET + FILL_LENGTH),
                         (high - FILL_INSET - FILL_LENGTH, high - FILL_INSET)]
                if across:
                    pieces = [Box(start, box.y0, end, box.y1) for start, end in spans]
                else:
                    pieces = [Box(box.x0, start, box.x1, end) for start, end in spans]
        for piece in pieces:
            self.net(unit.bottom).shapes.append(self.cell.add("met3", piece))

    def draw_straps(self):
        """Every active unit's top plate is strapped on a met4 row of via3 through its centre.

        Dummies take a tie instead.
        """
        enclosure, size = R["met4_enc_via3"], R["via3"]
        for unit in self.units:
            if not unit.strapped:
                continue
            xs, ys = unit.sites
            row_at, column_at = ys[len(ys) // 2], xs[len(xs) // 2]
            horizontal = mim_strap(self.cell, xs, row_at)
            # no vertical arm: a route that leaves upwards or downwards starts at the centre
            vertical = Box(column_at - enclosure, horizontal.y0, column_at + size + enclosure,
                           horizontal.y1)
            unit.arms = (horizontal, vertical)
            self.net(unit.top).shapes.extend(unit.arms)
            node = (2 * unit.column, 2 * unit.row)
            self.owner[node] = unit.top
            self.node_items[node] = ("top", unit.column, unit.row)

        # same-net neighbours are bridged, one spanning tree for each net
        for unit in self.units:
            if not unit.strapped:
                continue
            for dx, dy in ((1, 0), (0, 1)):
                other = self.unit_at(unit.column + dx, unit.row + dy)
                if other is None or not other.strapped or other.top != unit.top:
                    continue
                first, second = ("top", unit.column, unit.row), ("top", other.column, other.row)
                if self.find(first) == self.find(second):
                    continue
                node = (2 * unit.column + dx, 2 * unit.row + dy)
                self.owner[node] = unit.top
                self.node_items[node] = first
                self.draw_path(unit.top, [(2 * unit.column, 2 * unit.row), node,
                                          (2 * other.column, 2 * other.row)])
                self.join(first, second)

    def plan_ties(self):
        """A dummy ties its top plate to its bottom plate beside a corner of capm.

        One whose sides all face plates of other nets is strapped like an active
        unit instead, and routing joins its plates.
        """
        for unit in self.units:
            if unit.group is not None:
                continue
            places = self.tie_places(unit)
            for side, end in places:
                inner = self.tab_point(unit, side, end, inward=True)
                outer = self.tab_point(unit, side, end)
                if self.fits(unit, inner, outer):
                    unit.tie_place = (side, inner, outer)
                    break
            else:
                if places:
                    raise GeneratorError(
                        f"w = {format_size(self.w)} um and l = {format_size(self.l)} um leave a "
                        f"dummy unit no room for its tie clear of the centre lines; "
                        f"use larger units or dummies=False")
                unit.strapped = True

    def tie_dummies(self):
        for unit in self.units:
            if unit.tie_place is None:
                continue
            side, inner, outer = unit.tie_place
            shapes = self.net(unit.top).shapes
            columns, rows = (1, 2) if side in ("left", "right") else (2, 1)
            pad = None
            for x, y in (inner, outer):
                landings = route.via(self.cell, "met3", "met4", x, y, columns, rows, allowed=shapes)
                shapes.extend(landings.values())
                pad = landings["met4"] if pad is None else pad.union(landings["met4"])
            route.clear(self.cell, "met4", pad, allowed=shapes)
            shapes.append(self.cell.add("met4", pad))
            unit.tie = landings["met4"]
            self.join(("top", unit.column, unit.row), ("plate", unit.column, unit.row))

    def tie_places(self, unit):
        """Sides that face the array's edge, then those that face a plate of the same net."""
        outward, inward = [], []
        for side in ("left", "right", "bottom", "top"):
            dx, dy = SIDES[side]
            other = self.unit_at(unit.column + dx, unit.row + dy)
            ends = ("bottom", "top") if dx else ("left", "right")
            if other is None:
                outward.extend((side, end) for end in ends)
            elif other.bottom == unit.bottom:
                inward.extend((side, end) for end in ends)
        return outward + inward

    def tab_point(self, unit, side, end, inward=False):
        """Centre of a two-cut via3 beside capm on `side`, near its `end` corner."""
        box = unit.capm
        offset = -TAB_OUT if inward else TAB_OUT
        if side in ("left", "right"):
            x = box.x1 + offset if side == "right" else box.x0 - offset
            y = box.y1 - TAB_INSET if end == "top" else box.y0 + TAB_INSET
        else:
            y = box.y1 + offset if side == "top" else box.y0 - offset
            x = box.x1 - TAB_INSET if end == "right" else box.x0 + TAB_INSET
        return x, y

    def fits(self, unit, *points):
        """A tab's cuts clear the unit's centre lines, where its strap and routes run."""
        half = R["via3"] + R["via3_space"] // 2 + R["met4_enc_via3"] + GRID
        reach = R["met4_width"] // 2 + R["met4_space"]
        centre_x = unit.capm.x0 + self.arm[0]
        centre_y = unit.capm.y0 + self.arm[1]
        for x, y in points:
            if abs(y - centre_y) < half + reach or abs(x - centre_x) < half + reach:
                return False
        return True

    # routing

    def components(self, net):
        items = set()
        for unit in self.units:
            if unit.top == net and unit.strapped:
                items.add(self.find(("top", unit.column, unit.row)))
            if unit.bottom == net:
                items.add(self.find(("plate", unit.column, unit.row)))
        first = next(self.find(item) for item in self.items(net))
        return [first] + sorted(items - {first})

    def items(self, net):
        for unit in self.units:
            if unit.top == net and unit.strapped:
                yield ("top", unit.column, unit.row)
            if unit.bottom == net:
                yield ("plate", unit.column, unit.row)

    def node_item(self, node):
        """The component that an owned node belongs to."""
        return self.find(self.node_items[node])

    def join_net(self, net):
        while len(components := self.components(net)) > 1:
            path, start_tab, end_tab = self.search(net, components[0], set(components[1:]))
            if path is None:
                raise RouteError(f"net {net} cannot be joined on met4 in this array without "
                                 f"crossing another net")
            self.commit(net, components[0], path, start_tab, end_tab)

    def tabs(self, net, component):
        """Free gap corners beside the plates of a component, with the tab each would take."""
        found = []
        for unit in self.units:
            if unit.bottom != net or self.find(("plate", unit.column, unit.row)) != component:
                continue
            for side in ("left", "right"):
                for end in ("bottom", "top"):
                    a = 2 * unit.column + (1 if side == "right" else -1)
                    b = 2 * unit.row + (1 if end == "top" else -1)
                    node = (a, b)
                    if not self.inside(node) or self.owner.get(node) not in (None, net):
                        continue
                    point = self.tab_point(unit, side, end)
                    if not self.fits(unit, point):
                        continue
                    found.append((node, Tab(unit, side, end, node)))
        return found

    def tab_cost(self, tab):
        x, y = self.tab_point(tab.unit, tab.side, tab.end)
        corner_x, corner_y = self.point(tab.corner)
        return abs(corner_x - x) + abs(corner_y - y)

    def passable(self, net, node):
        return self.inside(node) and self.owner.get(node) in (None, net)

    def step_cost(self, net, node, other):
        (x0, y0), (x1, y1) = self.point(node), self.point(other)
        length = abs(x1 - x0) + abs(y1 - y0)
        crowded = {id(unit) for end in (node, other) for unit in self.near(end)
                   if unit.strapped and unit.top != net}
        # a step along a unit's centre line lies over its bottom plate, and Magic
        # couples met4 to met3 there even through capm; one along a gap does not
        along = node[1] if y0 == y1 else node[0]
        over = [unit for unit in self.near(node) + self.near(other) if unit.bottom != net]
        plate = PLATE_COST * length if along % 2 == 0 and over else 0
        return length + plate + NEIGHBOUR_COST * len(crowded)

    def search(self, net, component, targets):
        """Cheapest path on the grid from a component to any of `targets`, or to the array's edge."""
        heap, best, previous, start_tabs = [], {}, {}, {}
        count = 0
        for node, owner in self.owner.items():
            if owner == net and self.node_item(node) == component:
                heap.append((0, count, node))
                best[node] = 0
                count += 1
        for node, tab in self.tabs(net, component):
            cost = self.tab_cost(tab)
            if cost < best.get(node, math.inf):
                best[node] = cost
                start_tabs[node] = tab
                heap.append((cost, count, node))
                count += 1
        heap.sort()
        goal_tabs = {}
        for target in sorted(targets):
            for node, tab in self.tabs(net, target):
                goal_tabs.setdefault(node, tab)
        while heap:
            cost, _, node = heapq.heappop(heap)
            if cost > best.get(node, math.inf):
                continue
            owner = self.owner.get(node)
            if targets:
                if owner == net and self.node_item(node) in targets:
                    return self.trace(previous, node), start_tabs.get(self.trace(previous, node)[0]), None
                if owner is None and node in goal_tabs and node not in start_tabs:
                    return self.trace(previous, node), start_tabs.get(self.trace(previous, node)[0]), \
                        goal_tabs[node]
            elif self.on_edge(node):
                return self.trace(previous, node), start_tabs.get(self.trace(previous, node)[0]), None
            a, b = node
            for other in ((a + 1, b), (a - 1, b), (a, b + 1), (a, b - 1)):
                if not self.passable(net, other):
                    continue
                if self.owner.get(other) == net and self.node_item(other) == component:
                    continue
                total = cost + self.step_cost(net, node, other)
                if total < best.get(other, math.inf):
                    best[other] = total
                    previous[other] = node
                    count += 1
                    heapq.heappush(heap, (total, count, other))
        return None, None, None

    @staticmethod
    def trace(previous, node):
        path = [node]
        while path[-1] in previous:
            path.append(previous[path[-1]])
        return path[::-1]

    def commit(self, net, component, path, start_tab, end_tab):
        for node in path:
            if self.owner.get(node) is None:
                self.owner[node] = net
                self.node_items[node] = component
        target = self.node_item(path[-1]) if end_tab is None else \
            self.find(("plate", end_tab.unit.column, end_tab.unit.row))
        for tab in (start_tab, end_tab):
            if tab is not None:
                self.draw_tab(net, tab)
        self.draw_path(net, path)
        self.join(target, component)

    def draw_path(self, net, path):
        shapes = self.net(net).shapes
        for node, other in zip(path, path[1:]):
            start, end = self.end_point(node, other), self.end_point(other, node)
            if start != end:
                shapes.append(route.wire(self.cell, "met4", start, end, allowed=shapes))

    def end_point(self, node, toward):
        """Where a wire from `node` starts: a unit's arm end for an active unit, else the node."""
        x, y = self.point(node)
        a, b = node
        if a % 2 or b % 2:
            return x, y
        unit = self.unit_at(a // 2, b // 2)
        if unit is None or not unit.strapped:
            return x, y
        horizontal, vertical = unit.arms
        half = R["met4_width"] // 2
        if toward[0] > a:
            return horizontal.x1 - half, y
        if toward[0] < a:
            return horizontal.x0 + half, y
        if toward[1] > b:
            return x, vertical.y1 - half
        return x, vertical.y0 + half

    def draw_tab(self, net, tab):
        shapes = self.net(net).shapes
        x, y = self.tab_point(tab.unit, tab.side, tab.end)
        landings = route.via(self.cell, "met3", "met4", x, y, 1, 2, allowed=shapes)
        shapes.extend(landings.values())
        corner_x, corner_y = self.point(tab.corner)
        shapes.append(route.wire(self.cell, "met4", (x, y), (corner_x, y), allowed=shapes))
        shapes.append(route.wire(self.cell, "met4", (corner_x, y), (corner_x, corner_y),
                                 allowed=shapes))
        self.join(("plate", tab.unit.column, tab.unit.row), self.node_item(tab.corner))

    # ports

    def add_port(self, net):
        tops = [unit for unit in self.units if unit.top == net]
        if not tops:
            self.plate_port(net)
            return
        ties = [unit for unit in tops if unit.tie is not None]
        if ties:
            self.cell.add_port(net, "met4", ties[0].tie)
            return
        component = self.components(net)[0]
        path, start_tab, _ = self.search(net, component, set())
        if path is None:
            raise RouteError(f"net {net} cannot reach the array's edge on met4 without "
                             f"crossing another net")
        self.commit(net, component, path, start_tab, None)
        x, y = self.point(path[-1])
        half = R["met4_width"] // 2
        self.cell.add_port(net, "met4", Box(x - half, y - half, x + half, y + half))

    def plate_port(self, net):
        """A met3 port on the margin of a plate, on the array's edge where the net reaches it."""
        enclosure = R["met3_enc_capm"]
        plates = [unit for unit in self.units if unit.bottom == net]
        for unit in plates:
            box = unit.capm
            if unit.column == 0:
                margin = Box(box.x0 - enclosure, box.y0, box.x0, box.y1)
            elif unit.column == self.columns - 1:
                margin = Box(box.x1, box.y0, box.x1 + enclosure, box.y1)
            elif unit.row == 0:
                margin = Box(box.x0, box.y0 - enclosure, box.x1, box.y0)
            elif unit.row == self.rows - 1:
                margin = Box(box.x0, box.y1, box.x1, box.y1 + enclosure)
            else:
                continue
            self.cell.add_port(net, "met3", margin)
            return
        box = plates[0].capm
        self.cell.add_port(net, "met3", Box(box.x0 - enclosure, box.y0, box.x0, box.y1))

    # group map

    def record(self):
        unit_ff = mim_capacitance_ff(self.w / 1000, self.l / 1000)
        bbox = self.units[0].capm.union(self.units[-1].capm)
        info = self.cell.info
        info["unit_ff"] = unit_ff
        info["pitch_nm"] = self.pitch
        info["columns"], info["rows"] = self.columns, self.rows
        info["active"] = self.active
        info["centre_nm"] = ((bbox.x0 + bbox.x1) / 2, (bbox.y0 + bbox.y1) / 2)
        info["groups"] = {}
        for group in self.groups:
            units = [unit for unit in self.units if unit.group == group.name]
            info["groups"][group.name] = self.summary(units, top=group.top, bottom=group.bottom,
                                                      capacitance_ff=group.units * unit_ff)
        dummies = [unit for unit in self.units if unit.group is None]
        info["dummies"] = self.summary(dummies, net=self.dummy_net)
        info["ports"] = {port.net: port.layer for port in self.cell.ports}

    @staticmethod
    def summary(units, **extra):
        centres = [((unit.capm.x0 + unit.capm.x1) / 2, (unit.capm.y0 + unit.capm.y1) / 2)
                   for unit in units]
        centroid = (sum(x for x, _ in centres) / len(centres),
                    sum(y for _, y in centres) / len(centres)) if centres else None
        return dict(extra, units=len(units),
                    positions=[(unit.column, unit.row) for unit in units],
                    centres_nm=centres, centroid_nm=centroid)
