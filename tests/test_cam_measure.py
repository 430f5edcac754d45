import bisect
import shutil
import tomllib
from pathlib import Path

import pytest

from conftest import run_module, write_wave
from sadel.cam import measure, patterns

ROOT = Path(__file__).resolve().parents[1]
GARBLED = ROOT / "tests" / "cases" / "cam" / "garbled.txt"

VDD = 3.3
DROP_V = 1.3
PEAK_A = 40e-9
SUPPLY_A = 100e-6
SEARCH_NAMES = ["errors", "synapse_errors", "matched_step_v", "iout_peak_na", "cycle_ns", "precharge_ns",
                "evaluate_ns", "time_ns", "energy_pj"]
MEMORY_NAMES = ["errors", "cycle_ns", "energy_pj", "read_swing_v", "read_disturb_v", "write_time_ns"]
# the all-miss searches carry a strobe
EXTREME_NS = patterns.EVENT_NS[1]
# a missing word's match output falls this long after se, and its line recharges to 90 %
# this long after pre_n falls
EVALUATE_NS = 3.0
PRECHARGE_NS = 2.7
DISTURB_V = 0.2
WRITE_NS = 0.6
# half the time over which a synthetic cell's nodes swap
RAMP_NS = 0.25
# wl crosses vdd/2 half way up its 1 ns edge
OPENED_NS = patterns.WRITE_LINE_NS[0] + 0.5

ROWS = {row["figure"]: row for row in tomllib.loads((ROOT / "signoff" / "cam_tag.toml").read_text())["spec"]}

SEARCH = patterns.search_schedule()
MEMORY = patterns.memory_schedule()
LEVELS = patterns.high_intervals(SEARCH)


def find(cycles, **fields):
    return next(index for index, cycle in enumerate(cycles)
                if all(getattr(cycle, name) == value for name, value in fields.items()))


def searches(event, matched):
    return [index for index, cycle in enumerate(SEARCH)
            if cycle.kind == "search" and cycle.event == event and bool(cycle.matches) == matched]


def single_misses():
    """(cycle, word) of every word that misses a search in one bit."""
    found = []
    for cycle, memory in patterns.stored_at_searches(SEARCH):
        index = SEARCH.index(cycle)
        found += [(index, word) for word in range(patterns.WORDS) if bin(memory[word] ^ cycle.data).count("1") == 1]
    return found


MATCHED = searches(event=True, matched=True)
MISSED = searches(event=True, matched=False)
QUIET = searches(event=False, matched=True)
SINGLE_MISSES = single_misses()
READS = [index for index, cycle in enumerate(MEMORY) if cycle.kind == "read"]
WRITES = [index for index, cycle in enumerate(MEMORY) if cycle.kind == "write"]
# the all-one search after an all-zero one, and the all-zero search after it
ALL_ONE = find(SEARCH, kind="search", data=patterns.FULL)
ALL_ZERO = ALL_ONE + 1
# the first all-zero search follows a single-bit miss
FIRST_ALL_ZERO = find(SEARCH, kind="search", data=0)


def grid(cycles, extra=()):
    moments = set(range(patterns.stop_ns(cycles) + 1))
    moments |= {cycle.start + offset for cycle in cycles for offset in extra}
    return sorted(moments)


def cycle_at(cycles, moment):
    for index, cycle in enumerate(cycles):
        if cycle.start <= moment < cycle.start + cycle.length:
            return index, moment - cycle.start
    return None, None


def level(pin, moment):
    for rise, fall in LEVELS[pin]:
        if rise <= moment <= fall + patterns.EDGE_NS:
            return VDD * min(1, moment - rise, fall + patterns.EDGE_NS - moment)
    return 0.0


def ramp(moment, start, length):
    return min(1.0, max(0.0, (moment - start) / length))


def line(index, word, moment, evaluate, precharge):
    """A missing word's line: down from se's mid-point plus the evaluate time, back up from
    pre_n's fall to 90 % in the precharge time."""
    cycle = SEARCH[index]
    fall = cycle.start + patterns.SEARCH_PRECHARGE_NS[1] + 0.5 + evaluate.get((index, word), EVALUATE_NS)
    rise = cycle.start + patterns.SEARCH_CYCLE_NS + 0.5
    return VDD * (1 - ramp(moment, fall - 0.5, 1) + ramp(moment, rise, precharge.get((index, word), PRECHARGE_NS) / 0.9))


def missing(index, word):
    cycle = SEARCH[index]
    return cycle.kind == "search" and word not in cycle.matches


def pulse(offset):
    """C1's dip for one event: down over the strobe, held 4 ns, back up over 300 ns."""
    start, stop = patterns.EVENT_NS
    if offset < start or offset >= stop + 304:
        return 0.0
    if offset < stop:
        return (offset - start) / (stop - start)
    if offset < stop + 4:
        return 1.0
    return 1 - (offset - stop - 4) / 300


def stray(offset):
    """C1's dip where no strobe is: down over the latch's opening, and staying there."""
    return ramp(offset, patterns.LATCH_NS[0] - 4, 8)


def spike(offset):
    start = patterns.EVENT_NS[0]
    if start <= offset < start + 20:
        return (offset - start) / 20
    if start + 20 <= offset < start + 64:
        return 1 - (offset - start - 20) / 44
    return 0.0


def synthetic_search(folder, flips=(), drops=None, peaks=None, currents=None, names=None, stop_ns=None,
                     evaluate=None, precharge=None, flat=()):
    """search.txt as a working block would write it, with `flips` as (cycle, word) match levels
    inverted, `evaluate` and `precharge` as (cycle, word) times in ns, and the `flat` columns at 0."""
    drops = {**{index: DROP_V for index in MATCHED}, **(drops or {})}
    peaks = {**{index: PEAK_A for index in MATCHED}, **(peaks or {})}
    currents, evaluate, precharge = currents or {}, evaluate or {}, precharge or {}
    misses = [(index, word) for index in range(len(SEARCH)) for word in range(patterns.WORDS)
              if missing(index, word)]
    extra = [patterns.EVENT_NS[0] - 0.5, patterns.SEARCH_CYCLE_NS + 0.5]
    extra += [patterns.SEARCH_CYCLE_NS + 0.5 + time / 0.9 for time in {PRECHARGE_NS, *precharge.values()}]
    extra += [patterns.SEARCH_PRECHARGE_NS[1] + time + shift for time in {EVALUATE_NS, *evaluate.values()}
              for shift in (0, 1)]
    rows = []
    for moment in grid(SEARCH, extra=extra):
        if stop_ns is not None and moment > stop_ns:
            break
        index, _ = cycle_at(SEARCH, moment)
        lines = [VDD] * patterns.WORDS
        for number, word in misses:
            if SEARCH[number].start <= moment < SEARCH[number].start + patterns.SEARCH_CYCLE_NS + 10:
                lines[word] = min(lines[word], line(number, word, moment, evaluate, precharge))
        matches = [VDD - value if (index, word) in flips else value for word, value in enumerate(lines)]
        node = VDD - sum(drop * (pulse if SEARCH[number].event else stray)(moment - SEARCH[number].start)
                         for number, drop in drops.items())
        iout = sum(peak * spike(moment - SEARCH[number].start) for number, peak in peaks.items())
        rows.append([moment * 1e-9, *matches, *lines, level("pre_n", moment), level("se", moment), node, iout,
                     currents.get(index, SUPPLY_A), VDD])
    names = names or ["time", *patterns.SEARCH_VECTORS]
    columns = [["time", *patterns.SEARCH_VECTORS].index(name) for name in names]
    table = [[0.0 if name in flat else row[column] for name, column in zip(names, columns)] for row in rows]
    write_wave(folder / "search.txt", names, table)
    return folder


def edge(offset, rise, fall):
    """0 to 1 over the ns from `rise`, back to 0 over the ns from `fall`."""
    return max(0.0, min(1.0, offset - rise, fall + 1 - offset))


def crossings(delays):
    """Per cell, (crossing in ns, value) of each write that reaches it. A delay of None leaves the cell as it was."""
    found = {cell: [] for cell in patterns.CELLS}
    for index in WRITES:
        cycle = MEMORY[index]
        for bit in range(patterns.BITS):
            delay = delays.get((index, bit), WRITE_NS)
            if delay is not None:
                found[cycle.word, bit].append((cycle.start + OPENED_NS + delay, cycle.data >> bit & 1))
    return found


def levels(value):
    return (0.0, VDD) if value else (VDD, 0.0)


def storage(changes, moment):
    """(q, qb) at `moment`. They swap linearly over 2 RAMP_NS around each crossing, from 0 V before the first."""
    index = bisect.bisect_left(changes, (moment + RAMP_NS,))
    if index == 0:
        return 0.0, 0.0
    crossing, value = changes[index - 1]
    before = levels(changes[index - 2][1]) if index > 1 else (0.0, 0.0)
    share = min(1.0, (moment - crossing + RAMP_NS) / (2 * RAMP_NS))
    return tuple(old + (new - old) * share for old, new in zip(before, levels(value)))


def synthetic_memory(folder, flips=(), swings=None, disturbs=None, delays=None, stalls=(), names=None,
                     held_low=None):
    """memory.txt as a working array would write it.

    flips are (read, bit) of rd levels inverted, swings and disturbs set the split of the
    bit lines and the bump of the low node for a (read, bit), delays the crossing after wl
    for a (write, bit), stalls the (write, bit) whose nodes cross but stay below vdd/2
    until wl has closed, and the word line `held_low` never rises."""
    swings, disturbs, changes = swings or {}, disturbs or {}, crossings(delays or {})
    # the corners of every piecewise-linear trace below
    moments = {0, patterns.stop_ns(MEMORY)}
    moments |= {cycle.start + offset for cycle in MEMORY for offset in (0, 45, 46, 47, 49, 50, 60, 80, 85, 86)}
    moments |= {moment + step for moment, _ in sum(changes.values(), []) for step in (-RAMP_NS, 0, RAMP_NS)}
    rows = []
    for moment in sorted(moments):
        index, offset = cycle_at(MEMORY, moment)
        cycle = MEMORY[index] if index is not None else None
        reading = cycle is not None and cycle.kind == "read"
        values = {"time": moment * 1e-9, "i(vmeas)": SUPPLY_A, "v(vdd)": VDD}
        for word in range(patterns.WORDS):
            if cycle is not None and cycle.word == word != held_low:
                window = patterns.WRITE_LINE_NS if cycle.kind == "write" else patterns.READ_LINE_NS
                values[f"v(wl{word})"] = VDD * edge(offset, *window)
            else:
                values[f"v(wl{word})"] = 0.0
        for bit in range(patterns.BITS):
            high = reading and offset >= 50 and cycle.data >> bit & 1
            values[f"v(rd{bit})"] = VDD if high != ((index, bit) in flips) else 0.0
            drop = swings.get((index, bit), VDD) * edge(offset, 46, 1e9) if reading else 0.0
            one = reading and cycle.data >> bit & 1
            values[f"v(xdut.bl{bit})"], values[f"v(xdut.blb{bit})"] = (VDD - drop, VDD) if one else (VDD, VDD - drop)
        for word, bit in patterns.CELLS:
            q, qb = storage(changes[word, bit], moment)
            if (index, bit) in stalls and cycle.word == word and OPENED_NS + WRITE_NS + RAMP_NS <= offset <= 86:
                q, qb = (0.35, 0.45) if cycle.data >> bit & 1 else (0.45, 0.35)
            if reading and cycle.word == word:
                bump = disturbs.get((index, bit), DISTURB_V) * max(0.0, min((offset - 46) / 4, (60 - offset) / 10))
                q, qb = (q + bump, qb) if cycle.data >> bit & 1 else (q, qb + bump)
            values[f"v(xdut.xbit_{word}_{bit}.q)"], values[f"v(xdut.xbit_{word}_{bit}.qb)"] = q, qb
        rows.append(values)
    names = names or ["time", *patterns.MEMORY_VECTORS]
    write_wave(folder / "memory.txt", names, [[values[name] for name in names] for values in rows])
    return folder


def memory_figures(folder, capsys):
    return figures("memory", "--dir", folder, capsys=capsys)[0]


def run(*arguments, capsys):
    code = measure.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return code, output.out, output.err


def figures(*arguments, capsys):
    code, out, err = run(*arguments, capsys=capsys)
    assert code == 0, err
    pairs = [line.split(" = ") for line in out.splitlines()]
    assert all(len(pair) == 2 for pair in pairs), out
    return {name: float(value) for name, value in pairs}, [name for name, _ in pairs]


def search_figures(folder, capsys):
    return figures("search", "--dir", folder, capsys=capsys)[0]


def failure(*arguments, capsys):
    code, out, err = run(*arguments, capsys=capsys)
    assert code == 1
    assert out == ""
    return err


# search

def test_perfect_search(tmp_path, capsys):
    values, names = figures("search", "--dir", synthetic_search(tmp_path), capsys=capsys)
    assert names == SEARCH_NAMES
    assert values["errors"] == values["synapse_errors"] == 0
    assert values["matched_step_v"] == pytest.approx(DROP_V, abs=1e-6)
    assert values["iout_peak_na"] == pytest.approx(PEAK_A * 1e9, rel=1e-6)
    assert values["cycle_ns"] == 20
    assert values["precharge_ns"] == pytest.approx(PRECHARGE_NS, abs=1e-6)
    assert values["evaluate_ns"] == pytest.approx(EVALUATE_NS, abs=1e-6)
    assert values["time_ns"] == pytest.approx(PRECHARGE_NS + EVALUATE_NS, abs=1e-6)
    assert values["energy_pj"] == pytest.approx(VDD * SUPPLY_A * EXTREME_NS * 1e-9 * 1e12, rel=1e-6)


def test_schedule_has_every_search_kind():
    assert (len(MATCHED), len(MISSED), len(QUIET)) == (4, 7, 8)
    assert len(SINGLE_MISSES) == 64
    # the energy tests put the costlier all-miss search first and last
    assert SEARCH[ALL_ONE - 1].data == SEARCH[ALL_ZERO].data == 0
    assert FIRST_ALL_ZERO == ALL_ONE - 1
    assert SEARCH[FIRST_ALL_ZERO - 1].data not in (0, patterns.FULL)
    assert SEARCH[ALL_ONE].length == SEARCH[ALL_ZERO].length == EXTREME_NS


@pytest.mark.parametrize("word", [0, 3])
@pytest.mark.parametrize("case", ["stray", "missing"])
def test_one_wrong_word(tmp_path, capsys, word, case):
    if case == "stray":
        index = find(SEARCH, kind="search", data=patterns.TAGS[word] ^ 0x10, event=False)
    else:
        index = find(SEARCH, kind="search", data=patterns.TAGS[word], event=True)
    assert (word in SEARCH[index].matches) == (case == "missing")
    values = search_figures(synthetic_search(tmp_path, flips={(index, word)}), capsys)
    assert values["errors"] == 1
    assert values["synapse_errors"] == 0


def test_wrong_word_in_last_search(tmp_path, capsys):
    index = QUIET[-1]
    values = search_figures(synthetic_search(tmp_path, flips={(index, 3)}), capsys)
    assert values["errors"] == 1


@pytest.mark.parametrize("margin, counted", [(-1e-3, 1), (1e-3, 0)])
@pytest.mark.parametrize("event", [0, -1], ids=["first", "last"])
def test_matched_step(tmp_path, capsys, margin, counted, event):
    drop = patterns.HAND_STEP_V / 2 + margin
    values = search_figures(synthetic_search(tmp_path, drops={MATCHED[event]: drop}), capsys)
    assert values["synapse_errors"] == values["errors"] == counted
    assert values["matched_step_v"] == pytest.approx(drop, abs=1e-6)


@pytest.mark.parametrize("drop, counted", [(5.0e-3, 1), (4.9e-3, 0), (-5.0e-3, 1), (-4.9e-3, 0)])
def test_missed_event_step(tmp_path, capsys, drop, counted):
    index = find(SEARCH, kind="search", data=patterns.TAGS[2] ^ 0x01, event=True)
    values = search_figures(synthetic_search(tmp_path, drops={index: drop}), capsys)
    assert values["synapse_errors"] == values["errors"] == counted


@pytest.mark.parametrize("drop, counted", [(5.0e-3, 1), (4.9e-3, 0)])
def test_quiet_match_step(tmp_path, capsys, drop, counted):
    values = search_figures(synthetic_search(tmp_path, drops={QUIET[1]: drop}), capsys)
    assert values["synapse_errors"] == counted


@pytest.mark.parametrize("peak, counted", [(1.9e-9, 1), (2.1e-9, 0), (-1.9e-9, 1), (-2.1e-9, 0)])
@pytest.mark.parametrize("event", [0, -1], ids=["first", "last"])
def test_iout_peak(tmp_path, capsys, peak, counted, event):
    values = search_figures(synthetic_search(tmp_path, peaks={MATCHED[event]: peak}), capsys)
    assert values["synapse_errors"] == values["errors"] == counted
    assert values["iout_peak_na"] == pytest.approx(abs(peak) * 1e9, rel=1e-6)


def test_one_event_counts_once(tmp_path, capsys):
    folder = synthetic_search(tmp_path, drops={MATCHED[0]: 0.1}, peaks={MATCHED[0]: 1e-9})
    assert search_figures(folder, capsys)["synapse_errors"] == 1


@pytest.mark.parametrize("costly", ["all_zero", "all_one"])
def test_energy_of_the_all_miss_search(tmp_path, capsys, costly):
    index = {"all_zero": ALL_ZERO, "all_one": ALL_ONE}[costly]
    values = search_figures(synthetic_search(tmp_path, currents={index: 2 * SUPPLY_A}), capsys)
    assert values["energy_pj"] == pytest.approx(VDD * 2 * SUPPLY_A * EXTREME_NS * 1e-9 * 1e12, rel=0.02)


@pytest.mark.parametrize("other", ["matched", "first_all_zero"])
def test_energy_ignores_other_cycles(tmp_path, capsys, other):
    # the first matched search follows the all-zero one, and a point on the boundary belongs to both
    index = {"matched": MATCHED[1], "first_all_zero": FIRST_ALL_ZERO}[other]
    values = search_figures(synthetic_search(tmp_path, currents={index: 10 * SUPPLY_A}), capsys)
    assert values["energy_pj"] == pytest.approx(VDD * SUPPLY_A * EXTREME_NS * 1e-9 * 1e12, rel=1e-6)


# search time

@pytest.mark.parametrize("order", ["first", "last"])
def test_slowest_evaluate_is_taken(tmp_path, capsys, order):
    slow, other = (SINGLE_MISSES[0], SINGLE_MISSES[-1])[::1 if order == "first" else -1]
    folder = synthetic_search(tmp_path, evaluate={slow: 5.0, other: 4.0})
    values = search_figures(folder, capsys)
    assert values["evaluate_ns"] == pytest.approx(5.0, abs=1e-6)
    assert values["time_ns"] == pytest.approx(PRECHARGE_NS + 5.0, abs=1e-6)


@pytest.mark.parametrize("order", ["first", "last"])
def test_slowest_precharge_is_taken(tmp_path, capsys, order):
    early, late = SINGLE_MISSES[0], SINGLE_MISSES[-2]
    slow, other = (early, late) if order == "first" else (late, early)
    values = search_figures(synthetic_search(tmp_path, precharge={slow: 4.5, other: 3.6}), capsys)
    assert values["precharge_ns"] == pytest.approx(4.5, abs=1e-6)


def test_evaluate_ignores_a_many_bit_miss(tmp_path, capsys):
    index = find(SEARCH, kind="search", data=patterns.FULL)
    values = search_figures(synthetic_search(tmp_path, evaluate={(index, 0): 9.0}), capsys)
    assert values["evaluate_ns"] == pytest.approx(EVALUATE_NS, abs=1e-6)


def test_time_just_past_the_window(tmp_path, capsys):
    # the own row holds precharge plus evaluate under the time from se to the match sample
    window = patterns.MATCH_SAMPLE_NS - patterns.SEARCH_PRECHARGE_NS[1]
    evaluate = window - PRECHARGE_NS + 0.01
    values = search_figures(synthetic_search(tmp_path, evaluate={SINGLE_MISSES[3]: evaluate}), capsys)
    assert values["time_ns"] == pytest.approx(window + 0.01, abs=1e-6)


def test_output_that_never_falls_counts_to_the_cycle_end(tmp_path, capsys):
    values = search_figures(synthetic_search(tmp_path, evaluate={SINGLE_MISSES[5]: 30.0}), capsys)
    assert values["errors"] == 1
    assert values["evaluate_ns"] == pytest.approx(patterns.SEARCH_CYCLE_NS - patterns.SEARCH_PRECHARGE_NS[1] - 0.5,
                                                  abs=1e-6)


def test_line_that_never_recharges_counts_to_the_cycle_end(tmp_path, capsys):
    index, word = SINGLE_MISSES[6]
    assert SEARCH[index + 1].length == patterns.SEARCH_CYCLE_NS
    values = search_figures(synthetic_search(tmp_path, precharge={(index, word): 40.0}), capsys)
    assert values["precharge_ns"] == pytest.approx(patterns.SEARCH_CYCLE_NS - 0.5, abs=1e-6)


def test_search_row_window_follows_the_schedule():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "cam_tag.toml").read_text())["spec"]}
    assert rows["search_time"]["figure"] == "search.time_ns"
    assert rows["search_time"]["max"] == patterns.MATCH_SAMPLE_NS - patterns.SEARCH_PRECHARGE_NS[1]


@pytest.mark.parametrize("column, message", [("v(pre_n)", "no precharge"), ("v(se)", "se does not rise")])
def test_flat_control_fails(tmp_path, capsys, column, message):
    folder = synthetic_search(tmp_path, flat=[column])
    assert message in failure("search", "--dir", folder, capsys=capsys)


# memory

def flipping_writes():
    """(write, bit) of every cell that a write flips, after the first pattern has set it."""
    stored, found = [None] * patterns.WORDS, []
    for index in WRITES:
        cycle = MEMORY[index]
        before, stored[cycle.word] = stored[cycle.word], cycle.data
        if before is not None:
            found += [(index, bit) for bit in range(patterns.BITS) if (before ^ cycle.data) >> bit & 1]
    return found


FLIPPING = flipping_writes()


def limit(figure):
    row = ROWS[f"memory.{figure}"]
    return row.get("min", row.get("max"))


def test_perfect_memory(tmp_path, capsys):
    values, names = figures("memory", "--dir", synthetic_memory(tmp_path), capsys=capsys)
    assert names == MEMORY_NAMES
    assert values["errors"] == 0
    assert values["cycle_ns"] == 100
    assert values["energy_pj"] == pytest.approx(VDD * SUPPLY_A * 100e-9 * 1e12, rel=1e-6)
    assert values["read_swing_v"] == pytest.approx(VDD, abs=1e-6)
    assert values["read_disturb_v"] == pytest.approx(DISTURB_V, abs=1e-6)
    assert values["write_time_ns"] == pytest.approx(WRITE_NS, abs=1e-6)


def test_memory_schedule_flips_every_cell_both_ways():
    assert {(MEMORY[index].word, bit, MEMORY[index].data >> bit & 1) for index, bit in FLIPPING} == \
        {(word, bit, value) for word, bit in patterns.CELLS for value in (0, 1)}


@pytest.mark.parametrize("past", [True, False])
def test_read_swing_limit(tmp_path, capsys, past):
    swing = limit("read_swing_v") + (-1e-3 if past else 1e-3)
    values = memory_figures(synthetic_memory(tmp_path, swings={(READS[5], 3): swing}), capsys)
    assert values["read_swing_v"] == pytest.approx(swing, abs=1e-6)
    assert (values["read_swing_v"] < limit("read_swing_v")) == past


@pytest.mark.parametrize("past", [True, False])
def test_read_disturb_limit(tmp_path, capsys, past):
    rise = limit("read_disturb_v") + (1e-3 if past else -1e-3)
    values = memory_figures(synthetic_memory(tmp_path, disturbs={(READS[9], 6): rise}), capsys)
    assert values["read_disturb_v"] == pytest.approx(rise, abs=1e-6)
    assert (values["read_disturb_v"] > limit("read_disturb_v")) == past


@pytest.mark.parametrize("past", [True, False])
def test_write_time_limit(tmp_path, capsys, past):
    # the limit is the word line's pulse, and a cell still crossing as wl closes is unwritten
    delay = limit("write_time_ns") + (0.1 if past else -0.1)
    values = memory_figures(synthetic_memory(tmp_path, delays={FLIPPING[7]: delay}), capsys)
    expected = patterns.CYCLE_NS - OPENED_NS if past else delay
    assert values["write_time_ns"] == pytest.approx(expected, abs=1e-6)
    assert (values["write_time_ns"] > limit("write_time_ns")) == past


@pytest.mark.parametrize("order", [(0.5, 0.4), (0.4, 0.5)])
def test_read_swing_takes_the_least(tmp_path, capsys, order):
    swings = {(READS[0], 0): 3.0, (READS[0], 7): 3.0 - order[0], (READS[-1], 2): 3.0 - order[1]}
    values = memory_figures(synthetic_memory(tmp_path, swings=swings), capsys)
    assert values["read_swing_v"] == pytest.approx(3.0 - max(order), abs=1e-6)


@pytest.mark.parametrize("order", [(0.5, 0.4), (0.4, 0.5)])
def test_read_disturb_takes_the_greatest(tmp_path, capsys, order):
    disturbs = {(READS[1], 1): order[0], (READS[-2], 4): order[1]}
    values = memory_figures(synthetic_memory(tmp_path, disturbs=disturbs), capsys)
    assert values["read_disturb_v"] == pytest.approx(max(order), abs=1e-6)


@pytest.mark.parametrize("order", [(3.0, 2.0), (2.0, 3.0)])
def test_write_time_takes_the_greatest(tmp_path, capsys, order):
    delays = {FLIPPING[0]: order[0], FLIPPING[-1]: order[1]}
    values = memory_figures(synthetic_memory(tmp_path, delays=delays), capsys)
    assert values["write_time_ns"] == pytest.approx(max(order), abs=1e-6)


def test_unwritten_cell_reads_the_rest_of_its_cycle(tmp_path, capsys):
    values = memory_figures(synthetic_memory(tmp_path, delays={FLIPPING[3]: None}), capsys)
    assert values["write_time_ns"] == pytest.approx(patterns.CYCLE_NS - OPENED_NS, abs=1e-6)


def test_cell_resolved_after_wl_closes_is_unwritten(tmp_path, capsys):
    # as with both bit lines pulled low: the nodes cross at once but stay low until wl falls
    values = memory_figures(synthetic_memory(tmp_path, stalls={FLIPPING[20]}), capsys)
    assert values["write_time_ns"] == pytest.approx(patterns.CYCLE_NS - OPENED_NS, abs=1e-6)


def test_first_writes_are_not_timed(tmp_path, capsys):
    # the cells hold no known value before the first pattern
    values = memory_figures(synthetic_memory(tmp_path, delays={(WRITES[0], 0): 30.0}), capsys)
    assert values["write_time_ns"] == pytest.approx(WRITE_NS, abs=1e-6)


@pytest.mark.parametrize("read, bit", [(0, 0), (0, 7), (-1, 0), (-1, 7)])
def test_one_wrong_bit(tmp_path, capsys, read, bit):
    folder = synthetic_memory(tmp_path, flips={(READS[read], bit)})
    values, _ = figures("memory", "--dir", folder, capsys=capsys)
    assert values["errors"] == 1


def test_wrong_bits_add_up(tmp_path, capsys):
    flips = {(READS[0], 1), (READS[5], 4), (READS[-1], 6)}
    values, _ = figures("memory", "--dir", synthetic_memory(tmp_path, flips=flips), capsys=capsys)
    assert values["errors"] == 3


# failures

def test_garbled_output_fails(tmp_path, capsys):
    shutil.copy(GARBLED, tmp_path / "search.txt")
    assert "not a finite number" in failure("search", "--dir", tmp_path, capsys=capsys)


def test_row_cut_short_fails(tmp_path, capsys):
    path = synthetic_search(tmp_path) / "search.txt"
    path.write_text(path.read_text().rstrip("\n").rsplit(" ", 3)[0] + "\n")
    assert "fields" in failure("search", "--dir", tmp_path, capsys=capsys)


@pytest.mark.parametrize("column", ["i(viout)", "v(match3)", "v(xdut.ml2)", "v(pre_n)", "v(se)", "v(vdd)"])
def test_missing_column_fails(tmp_path, capsys, column):
    names = [name for name in ["time", *patterns.SEARCH_VECTORS] if name != column]
    assert column in failure("search", "--dir", synthetic_search(tmp_path, names=names), capsys=capsys)


@pytest.mark.parametrize("bench", ["search", "memory"])
def test_missing_file_fails(tmp_path, capsys, bench):
    assert f"{bench}.txt" in failure(bench, "--dir", tmp_path, capsys=capsys)


@pytest.mark.parametrize("column", ["v(xdut.xbit_3_7.qb)", "v(xdut.blb7)", "v(wl3)"])
def test_missing_memory_column_fails(tmp_path, capsys, column):
    names = [name for name in ["time", *patterns.MEMORY_VECTORS] if name != column]
    assert column in failure("memory", "--dir", synthetic_memory(tmp_path, names=names), capsys=capsys)


def test_garbled_memory_fails(tmp_path, capsys):
    path = synthetic_memory(tmp_path) / "memory.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e+00", "e+0O", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "not a finite number" in failure("memory", "--dir", tmp_path, capsys=capsys)


def test_word_line_that_never_opens_fails(tmp_path, capsys):
    assert "wl2" in failure("memory", "--dir", synthetic_memory(tmp_path, held_low=2), capsys=capsys)


def test_extracted_names_are_read(tmp_path, capsys):
    # the sign-off renames xdut.xbit_1_2.q to xdut.xbit_1_2_q on the extracted netlist
    path = synthetic_memory(tmp_path, disturbs={(READS[2], 5): 0.3}) / "memory.txt"
    header, rest = path.read_text().split("\n", 1)
    path.write_text(" ".join(measure.flattened(name) for name in header.split()) + "\n" + rest)
    assert "xbit_0_0_q" in path.read_text().split("\n", 1)[0]
    assert memory_figures(tmp_path, capsys)["read_disturb_v"] == pytest.approx(0.3, abs=1e-6)


def test_short_run_fails(tmp_path, capsys):
    folder = synthetic_search(tmp_path, stop_ns=patterns.stop_ns(SEARCH) - 60)
    assert "schedule" in failure("search", "--dir", folder, capsys=capsys)


def test_late_start_fails(tmp_path, capsys):
    path = synthetic_memory(tmp_path) / "memory.txt"
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header, *rows[60:]]) + "\n")
    assert "schedule" in failure("memory", "--dir", tmp_path, capsys=capsys)


def test_unknown_bench_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        measure.main(["refresh", "--dir", str(tmp_path)])
    assert stop.value.code == 1
    assert capsys.readouterr().out == ""


# command line

def run_command(*arguments, signoff_dir=None):
    return run_module("sadel.cam.measure", *arguments, signoff_dir=signoff_dir)


def test_command_reads_signoff_dir(tmp_path):
    result = run_command("memory", signoff_dir=synthetic_memory(tmp_path))
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == MEMORY_NAMES


def test_command_without_folder_fails():
    result = run_command("search")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_command_failure_leaves_stdout_empty(tmp_path):
    result = run_command("search", "--dir", str(tmp_path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
