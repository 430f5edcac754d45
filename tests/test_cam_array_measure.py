import bisect
import tomllib
from pathlib import Path

import pytest

from conftest import write_wave
from sadel.cam import measure, patterns
from sadel.cam.patterns import ARRAY

ROOT = Path(__file__).resolve().parents[1]
LIMITS = {row["figure"]: row for row in
          tomllib.loads((ROOT / "signoff" / "cam_array.limits.toml").read_text())["spec"] if not row.get("stretch")}

VDD = 3.3
SUPPLY_A = 100e-6
EVALUATE_NS = 3.0
PRECHARGE_NS = 2.7
WRITE_NS = 0.6
DISTURB_V = 0.2
RAMP_NS = 0.25
SEARCH_NAMES = ["errors", "strobe_errors", "cycle_ns", "precharge_ns", "evaluate_ns", "time_ns", "energy_pj",
                "energy_fj_per_bit"]
MEMORY_NAMES = ["errors", "cycle_ns", "energy_pj", "read_swing_v", "read_disturb_v", "write_time_ns"]

SEARCH = patterns.search_schedule(ARRAY)
MEMORY = patterns.memory_schedule(ARRAY)
LEVELS = patterns.high_intervals(SEARCH, ARRAY)
STARTS = [cycle.start for cycle in SEARCH]
BITS_STORED = ARRAY.words * ARRAY.bits


def find(**fields):
    return next(index for index, cycle in enumerate(SEARCH)
                if all(getattr(cycle, name) == value for name, value in fields.items()))


def single_misses():
    found = []
    for cycle, memory in patterns.stored_at_searches(SEARCH, ARRAY):
        index = SEARCH.index(cycle)
        found += [(index, word) for word in range(ARRAY.words) if bin(memory[word] ^ cycle.data).count("1") == 1]
    return found


SINGLE_MISSES = single_misses()
MATCHED = [index for index, cycle in enumerate(SEARCH) if cycle.event and cycle.matches]
MISSED = [index for index, cycle in enumerate(SEARCH) if cycle.event and cycle.kind == "search" and not cycle.matches]
QUIET = [index for index, cycle in enumerate(SEARCH) if cycle.kind == "search" and not cycle.event]
# the all-one search after the all-zero one, and the all-zero search after it
ALL_ONE = find(kind="search", data=ARRAY.full, matches=())
ALL_ZERO = ALL_ONE + 1


def level(pin, moment):
    for rise, fall in LEVELS[pin]:
        if rise <= moment <= fall + patterns.EDGE_NS:
            return VDD * min(1, moment - rise, fall + patterns.EDGE_NS - moment)
    return 0.0


def ramp(moment, start, length):
    return min(1.0, max(0.0, (moment - start) / length))


def cycle_at(moment):
    """The cycle that runs at `moment`, or None before the first."""
    index = bisect.bisect_right(STARTS, moment) - 1
    return index if index >= 0 else None


def synthetic_search(folder, flips=(), evaluate=None, precharge=None, currents=None, strobes=None, names=None,
                     stop_ns=None):
    """search.txt as a working array would write it. flips are (cycle, word) match levels inverted,
    evaluate and precharge (cycle, word) times in ns, currents the supply of a cycle, and strobes
    the syn_in level over the evt top of a cycle."""
    evaluate, precharge, currents, strobes = evaluate or {}, precharge or {}, currents or {}, strobes or {}
    misses = [(index, word) for index, cycle in enumerate(SEARCH) if cycle.kind == "search"
              for word in range(ARRAY.words) if word not in cycle.matches]
    moments = set(range(patterns.stop_ns(SEARCH) + 1))
    moments |= {start - 1e-3 for start in STARTS}
    for index, cycle in enumerate(SEARCH):
        moments |= {cycle.start + ARRAY.search_cycle_ns + 0.5 + time / 0.9 for time in
                    {PRECHARGE_NS, *precharge.values()}}
        moments |= {cycle.start + ARRAY.search_precharge_ns[1] + time + shift
                    for time in {EVALUATE_NS, *evaluate.values()} for shift in (0, 1)}
    rows = []
    for moment in sorted(moments):
        if stop_ns is not None and moment > stop_ns:
            break
        index = cycle_at(moment)
        lines = [VDD] * ARRAY.words
        for number, word in misses:
            start = SEARCH[number].start
            if start <= moment < start + 2 * ARRAY.search_cycle_ns:
                fall = start + ARRAY.search_precharge_ns[1] + 0.5 + evaluate.get((number, word), EVALUATE_NS)
                rise = start + ARRAY.search_cycle_ns + 0.5
                value = 1 - ramp(moment, fall - 0.5, 1) + ramp(moment, rise, precharge.get((number, word),
                                                                                          PRECHARGE_NS) / 0.9)
                lines[word] = min(lines[word], VDD * value)
        matches = [VDD - value if (index, word) in flips else value for word, value in enumerate(lines)]
        strobe = 0.0
        for number in {index, index - 1} if index else ():
            cycle = SEARCH[number]
            offset = moment - cycle.start
            if cycle.event:
                high = VDD if cycle.matches else 0.0
                high = strobes.get(number, high)
                rise, fall = ARRAY.event_ns[0] + 0.5, ARRAY.event_ns[1] + 0.5
                strobe += high * max(0.0, min(1.0, offset - rise, fall + 1 - offset))
        current = currents.get(index, SUPPLY_A)
        rows.append([moment * 1e-9, *matches, *lines, level("pre_n", moment), level("se", moment), strobe,
                     current, VDD])
    names = names or ["time", *ARRAY.search_vectors]
    columns = [["time", *ARRAY.search_vectors].index(name) for name in names]
    write_wave(folder / "search.txt", names, [[row[column] for column in columns] for row in rows])
    return folder


def run(*arguments, capsys):
    code = measure.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return code, output.out, output.err


def figures(bench, folder, capsys):
    code, out, err = run(bench, "--block", "cam_array", "--dir", folder, capsys=capsys)
    assert code == 0, err
    pairs = [line.split(" = ") for line in out.splitlines()]
    return {name: float(value) for name, value in pairs}, [name for name, _ in pairs]


def failure(bench, folder, capsys):
    code, out, err = run(bench, "--block", "cam_array", "--dir", folder, capsys=capsys)
    assert code == 1 and out == ""
    return err


def limit(figure):
    row = LIMITS[figure]
    return row.get("max", row.get("min"))


# search

def test_schedule_has_every_case():
    assert (len(MATCHED), len(MISSED), len(QUIET)) == (6, 7, 48)
    assert len(SINGLE_MISSES) == 2 * 256 + len(patterns.STROBED)
    assert SEARCH[ALL_ONE - 1].data == SEARCH[ALL_ZERO].data == 0
    assert SEARCH[ALL_ONE].length == SEARCH[ALL_ZERO].length == ARRAY.event_ns[1]


def test_perfect_search(tmp_path, capsys):
    values, names = figures("search", synthetic_search(tmp_path), capsys)
    assert names == SEARCH_NAMES
    assert values["errors"] == values["strobe_errors"] == 0
    assert values["cycle_ns"] == ARRAY.search_cycle_ns <= limit("search.cycle_ns")
    assert values["precharge_ns"] == pytest.approx(PRECHARGE_NS, abs=1e-6)
    assert values["evaluate_ns"] == pytest.approx(EVALUATE_NS, abs=1e-6)
    assert values["time_ns"] == pytest.approx(PRECHARGE_NS + EVALUATE_NS, abs=1e-6)
    energy = VDD * SUPPLY_A * ARRAY.event_ns[1] * 1e-9
    assert values["energy_pj"] == pytest.approx(energy * 1e12, rel=1e-4)
    assert values["energy_fj_per_bit"] == pytest.approx(energy / BITS_STORED * 1e15, rel=1e-4)


@pytest.mark.parametrize("case", ["stray", "missing"])
@pytest.mark.parametrize("word", [0, 15])
def test_one_wrong_word_is_past_the_limit(tmp_path, capsys, case, word):
    if case == "stray":
        index = find(kind="search", data=1 << 3)
    else:
        index = find(kind="search", data=ARRAY.tags[word])
    assert (word in SEARCH[index].matches) == (case == "missing")
    values, _ = figures("search", synthetic_search(tmp_path, flips={(index, word)}), capsys)
    assert values["errors"] == 1 > limit("search.errors")
    assert values["strobe_errors"] == 0


@pytest.mark.parametrize("case", ["matched", "missed", "extreme"])
def test_wrong_strobe(tmp_path, capsys, case):
    index = {"matched": MATCHED[3], "missed": MISSED[3], "extreme": ALL_ZERO}[case]
    wrong = 0.4 * VDD if case == "matched" else 0.6 * VDD
    values, _ = figures("search", synthetic_search(tmp_path, strobes={index: wrong}), capsys)
    assert values["strobe_errors"] == values["errors"] == 1


@pytest.mark.parametrize("case", ["quiet", "matched"])
def test_strobe_while_evt_is_low(tmp_path, capsys, case):
    # syn_in must stay low from se's rise to the end of the search phase, with or without a later evt
    index = {"quiet": QUIET[5], "matched": MATCHED[2]}[case]
    path = synthetic_search(tmp_path) / "search.txt"
    header, *rows = path.read_text().splitlines()
    column = header.split().index("v(syn_in)")
    start = SEARCH[index].start
    changed = []
    for row in rows:
        fields = row.split()
        if start + 10 <= float(fields[0]) * 1e9 <= start + 12:
            fields[column] = f"{VDD:.10e}"
        changed.append(" " + " ".join(fields))
    path.write_text("\n".join([header, *changed]) + "\n")
    values, _ = figures("search", tmp_path, capsys)
    assert values["strobe_errors"] == 1


@pytest.mark.parametrize("past", [True, False])
def test_search_time_limit(tmp_path, capsys, past):
    total = limit("search.time_ns") + (0.01 if past else -0.01)
    # the line's next cycle is a write, so it recharges undisturbed
    slow_line, slow_output = SINGLE_MISSES[255], SINGLE_MISSES[300]
    assert SEARCH[slow_line[0] + 1].kind == "write"
    folder = synthetic_search(tmp_path, precharge={slow_line: 10.0}, evaluate={slow_output: total - 10.0})
    values, _ = figures("search", folder, capsys)
    assert values["errors"] == 0
    assert values["precharge_ns"] == pytest.approx(10.0, abs=1e-6)
    assert values["time_ns"] == pytest.approx(total, abs=1e-6)
    assert (values["time_ns"] > limit("search.time_ns")) == past


@pytest.mark.parametrize("order", ["first", "last"])
def test_slowest_evaluate_is_taken(tmp_path, capsys, order):
    slow, other = (SINGLE_MISSES[0], SINGLE_MISSES[-1])[::1 if order == "first" else -1]
    values, _ = figures("search", synthetic_search(tmp_path, evaluate={slow: 5.0, other: 4.0}), capsys)
    assert values["evaluate_ns"] == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("order", ["first", "last"])
def test_slowest_precharge_is_taken(tmp_path, capsys, order):
    early, late = SINGLE_MISSES[1], SINGLE_MISSES[-3]
    slow, other = (early, late) if order == "first" else (late, early)
    values, _ = figures("search", synthetic_search(tmp_path, precharge={slow: 4.5, other: 3.6}), capsys)
    assert values["precharge_ns"] == pytest.approx(4.5, abs=1e-6)


def test_evaluate_ignores_a_many_bit_miss(tmp_path, capsys):
    values, _ = figures("search", synthetic_search(tmp_path, evaluate={(ALL_ZERO, 4): 9.0}), capsys)
    assert values["evaluate_ns"] == pytest.approx(EVALUATE_NS, abs=1e-6)


@pytest.mark.parametrize("past", [True, False])
@pytest.mark.parametrize("costly", ["all_zero", "all_one"])
def test_energy_limit_on_either_extreme(tmp_path, capsys, past, costly):
    index = {"all_zero": ALL_ZERO, "all_one": ALL_ONE}[costly]
    target = limit("search.energy_fj_per_bit") * (1.005 if past else 0.995)
    current = target * 1e-15 * BITS_STORED / (VDD * ARRAY.event_ns[1] * 1e-9)
    values, _ = figures("search", synthetic_search(tmp_path, currents={index: current}), capsys)
    assert values["energy_fj_per_bit"] == pytest.approx(target, rel=1e-4)
    assert (values["energy_fj_per_bit"] > limit("search.energy_fj_per_bit")) == past


def test_energy_ignores_the_matched_extremes(tmp_path, capsys):
    # every word matches the first all-zero and all-one keys, and those are not all-miss searches
    index = find(kind="search", data=0)
    assert len(SEARCH[index].matches) == ARRAY.words
    values, _ = figures("search", synthetic_search(tmp_path, currents={index: 10 * SUPPLY_A}), capsys)
    assert values["energy_pj"] == pytest.approx(VDD * SUPPLY_A * ARRAY.event_ns[1] * 1e3, rel=1e-4)


@pytest.mark.parametrize("column", ["v(syn_in)", "v(match15)", "v(xdut.ml15)", "v(se)", "i(vmeas)"])
def test_missing_column_fails(tmp_path, capsys, column):
    names = [name for name in ["time", *ARRAY.search_vectors] if name != column]
    assert column in failure("search", synthetic_search(tmp_path, names=names), capsys)


def test_garbled_value_fails(tmp_path, capsys):
    path = synthetic_search(tmp_path) / "search.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e+00", "e+0O", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "not a finite number" in failure("search", tmp_path, capsys)


def test_short_run_fails(tmp_path, capsys):
    folder = synthetic_search(tmp_path, stop_ns=patterns.stop_ns(SEARCH) - 15)
    assert "schedule" in failure("search", folder, capsys)


def test_tag_waveform_is_not_read_as_the_array(tmp_path, capsys):
    from test_cam_measure import synthetic_search as tag_search
    assert "has no column" in failure("search", tag_search(tmp_path), capsys)


@pytest.mark.parametrize("bench", ["search", "memory"])
def test_missing_file_fails(tmp_path, capsys, bench):
    assert f"{bench}.txt" in failure(bench, tmp_path, capsys)


def test_unknown_block_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        measure.main(["search", "--block", "cam_core", "--dir", str(tmp_path)])
    assert stop.value.code == 1


# memory

def write_crossings(delays):
    """Per cell, (crossing in ns, value) of each write, WRITE_NS after wl's mid-point unless `delays` says."""
    found = {cell: [] for cell in ARRAY.cells}
    opened = ARRAY.write_line_ns[0] + 0.5
    for index, cycle in enumerate(MEMORY):
        if cycle.kind == "write":
            for bit in range(ARRAY.bits):
                found[cycle.word, bit].append((cycle.start + opened + delays.get((index, bit), WRITE_NS),
                                               cycle.data >> bit & 1))
    return found


def storage(changes, moment):
    index = bisect.bisect_left(changes, (moment + RAMP_NS,))
    if index == 0:
        return 0.0, 0.0
    crossing, value = changes[index - 1]
    before = ((0.0, VDD) if changes[index - 2][1] else (VDD, 0.0)) if index > 1 else (0.0, 0.0)
    after = (0.0, VDD) if value else (VDD, 0.0)
    share = min(1.0, (moment - crossing + RAMP_NS) / (2 * RAMP_NS))
    return tuple(old + (new - old) * share for old, new in zip(before, after))


def synthetic_memory(folder, flips=(), delays=None, names=None):
    """memory.txt of a working array, with `flips` as (read, bit) rd levels inverted and `delays`
    as (write, bit) crossings in ns after wl."""
    changes = write_crossings(delays or {})
    line, sample = ARRAY.read_line_ns, ARRAY.read_sample_ns
    moments = {0, patterns.stop_ns(MEMORY)}
    moments |= {cycle.start + offset for cycle in MEMORY
                for offset in (0, line[0], line[0] + 1, line[0] + 2, line[0] + 5, sample, line[1], line[1] + 1)}
    moments |= {moment + step for cell in changes.values() for moment, _ in cell for step in (-RAMP_NS, 0, RAMP_NS)}
    starts = [cycle.start for cycle in MEMORY]
    rows = []
    for moment in sorted(moments):
        index = bisect.bisect_right(starts, moment) - 1
        cycle = MEMORY[index] if 0 <= index and moment < patterns.stop_ns(MEMORY) - ARRAY.tail_ns else None
        offset = moment - cycle.start if cycle else 0
        reading = cycle is not None and cycle.kind == "read"
        values = {"time": moment * 1e-9, "i(vmeas)": SUPPLY_A, "v(vdd)": VDD}
        for word in range(ARRAY.words):
            up = cycle is not None and cycle.word == word
            window = ARRAY.write_line_ns if cycle and cycle.kind == "write" else ARRAY.read_line_ns
            values[f"v(wl{word})"] = VDD * max(0.0, min(1.0, offset - window[0], window[1] + 1 - offset)) if up else 0.0
        for bit in range(ARRAY.bits):
            one = reading and cycle.data >> bit & 1
            high = reading and offset >= line[0] + 2 and one
            values[f"v(rd{bit})"] = VDD if high != ((index, bit) in flips) else 0.0
            drop = VDD * ramp(offset, line[0] + 1, 1) if reading else 0.0
            values[f"v(xdut.bl{bit})"], values[f"v(xdut.blb{bit})"] = (VDD - drop, VDD) if one else (VDD, VDD - drop)
        for word, bit in ARRAY.cells:
            q, qb = storage(changes[word, bit], moment)
            if reading and cycle.word == word:
                bump = DISTURB_V * ramp(offset, line[0] + 1, 1) * (1 - ramp(offset, line[0] + 2, 3))
                q, qb = (q + bump, qb) if cycle.data >> bit & 1 else (q, qb + bump)
            values[f"v(xdut.xbit_{word}_{bit}.q)"], values[f"v(xdut.xbit_{word}_{bit}.qb)"] = q, qb
        rows.append(values)
    names = names or ["time", *ARRAY.memory_vectors]
    write_wave(folder / "memory.txt", names, [[values[name] for name in names] for values in rows])
    return folder


@pytest.fixture(scope="module")
def perfect_memory(tmp_path_factory):
    return synthetic_memory(tmp_path_factory.mktemp("memory"))


def test_perfect_memory(perfect_memory, capsys):
    values, names = figures("memory", perfect_memory, capsys)
    assert names == MEMORY_NAMES
    assert values["errors"] == 0
    assert values["cycle_ns"] == ARRAY.cycle_ns
    assert values["read_swing_v"] == pytest.approx(VDD, abs=1e-6)
    assert values["read_disturb_v"] == pytest.approx(DISTURB_V, abs=1e-6)
    assert values["write_time_ns"] == pytest.approx(WRITE_NS, abs=1e-6)


def test_wrong_bits_and_a_slow_write(tmp_path, capsys):
    reads = [index for index, cycle in enumerate(MEMORY) if cycle.kind == "read"]
    writes = [index for index, cycle in enumerate(MEMORY) if cycle.kind == "write"]
    folder = synthetic_memory(tmp_path, flips={(reads[0], 15), (reads[-1], 0)}, delays={(writes[-1], 9): 2.5})
    values, _ = figures("memory", folder, capsys)
    assert values["errors"] == 2 > limit("memory.errors")
    assert values["write_time_ns"] == pytest.approx(2.5, abs=1e-6)


@pytest.mark.parametrize("column", ["v(xdut.xbit_15_15.qb)", "v(rd15)", "v(wl15)"])
def test_missing_memory_column_fails(perfect_memory, tmp_path, capsys, column):
    header, rest = (perfect_memory / "memory.txt").read_text().split("\n", 1)
    names = header.split()
    dropped = names.index(column)
    rows = [" ".join(field for number, field in enumerate(row.split()) if number != dropped)
            for row in rest.splitlines()]
    (tmp_path / "memory.txt").write_text(" ".join(name for name in names if name != column) + "\n"
                                         + "\n".join(rows) + "\n")
    assert column in failure("memory", tmp_path, capsys)
