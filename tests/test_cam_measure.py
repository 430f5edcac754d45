import shutil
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
SEARCH_NAMES = ["errors", "synapse_errors", "matched_step_v", "iout_peak_na", "cycle_ns", "energy_pj"]
MEMORY_NAMES = ["errors", "cycle_ns", "energy_pj"]

SEARCH = patterns.search_schedule()
MEMORY = patterns.memory_schedule()


def find(cycles, **fields):
    return next(index for index, cycle in enumerate(cycles)
                if all(getattr(cycle, name) == value for name, value in fields.items()))


def searches(event, matched):
    return [index for index, cycle in enumerate(SEARCH)
            if cycle.kind == "search" and cycle.event == event and bool(cycle.matches) == matched]


MATCHED = searches(event=True, matched=True)
MISSED = searches(event=True, matched=False)
QUIET = searches(event=False, matched=True)
READS = [index for index, cycle in enumerate(MEMORY) if cycle.kind == "read"]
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
    index = (moment - patterns.LEAD_NS) // patterns.CYCLE_NS
    if moment < patterns.LEAD_NS or index >= len(cycles):
        return None, None
    return int(index), moment - cycles[int(index)].start


def pulse(offset):
    """C1's dip for one event: down over the event, held to 140 ns, back up by 440 ns."""
    if offset < 96 or offset >= 440:
        return 0.0
    if offset < 136:
        return (offset - 96) / 40
    if offset < 140:
        return 1.0
    return 1 - (offset - 140) / 300


def spike(offset):
    if 96 <= offset < 116:
        return (offset - 96) / 20
    if 116 <= offset < 160:
        return 1 - (offset - 116) / 44
    return 0.0


def synthetic_search(folder, flips=(), drops=None, peaks=None, currents=None, names=None, stop_ns=None):
    """search.txt as a working block would write it, with `flips` as (cycle, word) match levels inverted."""
    drops = {**{index: DROP_V for index in MATCHED}, **(drops or {})}
    peaks = {**{index: PEAK_A for index in MATCHED}, **(peaks or {})}
    currents = currents or {}
    rows = []
    for moment in grid(SEARCH, extra=[95.5]):
        if stop_ns is not None and moment > stop_ns:
            break
        index, offset = cycle_at(SEARCH, moment)
        cycle = SEARCH[index] if index is not None else None
        matches = []
        for word in range(patterns.WORDS):
            high = not (cycle and cycle.kind == "search" and offset >= 40) or word in cycle.matches
            matches.append(VDD if high != ((index, word) in flips) else 0.0)
        node = VDD - sum(drop * pulse(moment - SEARCH[number].start) for number, drop in drops.items())
        iout = sum(peak * spike(moment - SEARCH[number].start) for number, peak in peaks.items())
        rows.append([moment * 1e-9, *matches, node, iout, currents.get(index, SUPPLY_A), VDD])
    names = names or ["time", *patterns.SEARCH_VECTORS]
    columns = [["time", *patterns.SEARCH_VECTORS].index(name) for name in names]
    write_wave(folder / "search.txt", names, [[row[column] for column in columns] for row in rows])
    return folder


def synthetic_memory(folder, flips=()):
    rows = []
    for moment in grid(MEMORY):
        index, offset = cycle_at(MEMORY, moment)
        cycle = MEMORY[index] if index is not None else None
        bits = []
        for bit in range(patterns.BITS):
            high = bool(cycle and cycle.kind == "read" and offset >= 50 and cycle.data >> bit & 1)
            bits.append(VDD if high != ((index, bit) in flips) else 0.0)
        rows.append([moment * 1e-9, *bits, SUPPLY_A, VDD])
    write_wave(folder / "memory.txt", ["time", *patterns.MEMORY_VECTORS], rows)
    return folder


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
    assert values["cycle_ns"] == 100
    assert values["energy_pj"] == pytest.approx(VDD * SUPPLY_A * 100e-9 * 1e12, rel=1e-6)


def test_schedule_has_every_search_kind():
    assert (len(MATCHED), len(MISSED), len(QUIET)) == (8, 67, 8)
    # the energy tests put the costlier all-miss search first and last
    assert SEARCH[ALL_ONE - 1].data == SEARCH[ALL_ZERO].data == 0
    assert FIRST_ALL_ZERO == ALL_ONE - 1
    assert SEARCH[FIRST_ALL_ZERO - 1].data not in (0, patterns.FULL)


@pytest.mark.parametrize("word", [0, 3])
@pytest.mark.parametrize("case", ["stray", "missing"])
def test_one_wrong_word(tmp_path, capsys, word, case):
    if case == "stray":
        index = find(SEARCH, kind="search", data=patterns.TAGS[word] ^ 0x10)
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
    index = find(SEARCH, kind="search", data=patterns.TAGS[2] ^ 0x01)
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
    assert values["energy_pj"] == pytest.approx(VDD * 2 * SUPPLY_A * 100e-9 * 1e12, rel=0.02)


@pytest.mark.parametrize("other", ["matched", "first_all_zero"])
def test_energy_ignores_other_cycles(tmp_path, capsys, other):
    index = {"matched": MATCHED[0], "first_all_zero": FIRST_ALL_ZERO}[other]
    values = search_figures(synthetic_search(tmp_path, currents={index: 10 * SUPPLY_A}), capsys)
    assert values["energy_pj"] == pytest.approx(VDD * SUPPLY_A * 100e-9 * 1e12, rel=1e-6)


# memory

def test_perfect_memory(tmp_path, capsys):
    values, names = figures("memory", "--dir", synthetic_memory(tmp_path), capsys=capsys)
    assert names == MEMORY_NAMES
    assert values["errors"] == 0
    assert values["cycle_ns"] == 100
    assert values["energy_pj"] == pytest.approx(VDD * SUPPLY_A * 100e-9 * 1e12, rel=1e-6)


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


@pytest.mark.parametrize("column", ["i(viout)", "v(match3)", "v(vdd)"])
def test_missing_column_fails(tmp_path, capsys, column):
    names = [name for name in ["time", *patterns.SEARCH_VECTORS] if name != column]
    assert column in failure("search", "--dir", synthetic_search(tmp_path, names=names), capsys=capsys)


@pytest.mark.parametrize("bench", ["search", "memory"])
def test_missing_file_fails(tmp_path, capsys, bench):
    assert f"{bench}.txt" in failure(bench, "--dir", tmp_path, capsys=capsys)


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
