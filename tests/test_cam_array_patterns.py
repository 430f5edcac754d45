import itertools
import re
import tomllib
from pathlib import Path

import pytest

from sadel.cam import circuit, patterns
from sadel.cam.patterns import ARRAY, TAG
from test_cam_patterns import probe, pwl_sources

ROOT = Path(__file__).resolve().parents[1]
LIMITS = {row["figure"]: row for row in
          tomllib.loads((ROOT / "signoff" / "cam_array.limits.toml").read_text())["spec"] if not row.get("stretch")}

SEARCH = patterns.search_schedule(ARRAY)
SEARCHES = [cycle for cycle in SEARCH if cycle.kind == "search"]
EVERY_STACK = {(word, bit, value) for word, bit in ARRAY.cells for value in (0, 1)}


def distance(first, second):
    return bin(first ^ second).count("1")


def phase(stored):
    """The searches made while every word holds `stored`."""
    return [cycle for cycle, memory in patterns.stored_at_searches(SEARCH, ARRAY) if memory == stored]


# tags

def test_array_size():
    assert (ARRAY.words, ARRAY.bits, ARRAY.synapse) == (16, 16, False)
    assert ARRAY.pins == circuit.pins(16, 16, False)


def test_tags_are_distinct_and_far_apart():
    tags = ARRAY.tags
    assert len(tags) == ARRAY.words == len(set(tags))
    assert min(distance(first, second) for first, second in itertools.combinations(tags, 2)) >= 8


def test_tags_are_neither_all_zero_nor_all_one():
    assert all(0 < tag < ARRAY.full for tag in ARRAY.tags)


def test_every_column_holds_both_values():
    for bit in range(ARRAY.bits):
        assert {tag >> bit & 1 for tag in ARRAY.tags} == {0, 1}, f"column {bit}"


# search schedule

def test_every_stored_word_is_written_through_the_bit_lines():
    written = [cycle.data for cycle in SEARCH if cycle.kind == "write"]
    assert written == [0] * ARRAY.words + [ARRAY.full] * ARRAY.words + list(ARRAY.tags)
    assert SEARCH[0].kind == "write" and SEARCH[0].start == patterns.LEAD_NS


def test_single_one_keys_against_zeros():
    keys = [cycle for cycle in phase((0,) * ARRAY.words) if cycle.data]
    assert [cycle.data for cycle in keys] == [1 << bit for bit in range(ARRAY.bits)]
    assert all(cycle.matches == () for cycle in keys)


def test_single_zero_keys_against_ones():
    keys = [cycle for cycle in phase((ARRAY.full,) * ARRAY.words) if cycle.data != ARRAY.full]
    assert [cycle.data for cycle in keys] == [ARRAY.full ^ 1 << bit for bit in range(ARRAY.bits)]
    assert all(cycle.matches == () for cycle in keys)


def test_every_tag_matches_its_own_word_alone():
    found = {cycle.data: cycle.matches for cycle in phase(ARRAY.tags)}
    for word, tag in enumerate(ARRAY.tags):
        assert found[tag] == (word,)


def test_extreme_keys_follow_each_other_and_miss():
    pairs = set()
    for before, cycle in zip(SEARCHES, SEARCHES[1:]):
        if before.start + before.length == cycle.start and {before.data, cycle.data} == {0, ARRAY.full}:
            assert cycle.matches == ()
            pairs.add((before.data, cycle.data))
    assert pairs == {(0, ARRAY.full), (ARRAY.full, 0)}


def test_every_compare_stack_alone_misses_a_search():
    assert patterns.lone_stacks(SEARCH, ARRAY) == EVERY_STACK


def test_a_dropped_key_leaves_its_column_uncovered():
    cycles = [cycle for cycle in SEARCH if cycle.data != 1 << 7]
    assert EVERY_STACK - patterns.lone_stacks(cycles, ARRAY) == {(word, 7, 0) for word in range(ARRAY.words)}


@pytest.mark.parametrize("value", [0, 1])
def test_each_phase_opens_one_side_of_every_cell(value):
    stored = (ARRAY.full * value,) * ARRAY.words
    found = patterns.lone_stacks(patterns.writes(stored, ARRAY) + phase(stored), ARRAY)
    assert found == {(word, bit, value) for word, bit in ARRAY.cells}


def test_search_matches_come_from_the_model():
    for cycle, memory in patterns.stored_at_searches(SEARCH, ARRAY):
        assert list(cycle.matches) == patterns.expected(memory, cycle.data)


def test_strobes():
    evented = [cycle for cycle in SEARCHES if cycle.event]
    matched = [cycle for cycle in evented if cycle.matches]
    assert len(matched) == len(patterns.STROBED) + 2
    assert {cycle.matches for cycle in matched if cycle.data in ARRAY.tags} == \
        {(word,) for word in patterns.STROBED}
    # each strobed match of a tag is followed by its miss in bit 0, which the latch must let go of
    for before, cycle in zip(SEARCHES, SEARCHES[1:]):
        if before.event and before.matches and before.data in ARRAY.tags:
            assert cycle.event and cycle.data == before.data ^ 1 and not cycle.matches
    assert all(cycle.latch for cycle in SEARCHES)


def test_cycle_within_the_limit():
    assert ARRAY.search_cycle_ns <= LIMITS["search.cycle_ns"]["max"]
    assert {cycle.length for cycle in SEARCHES} == {ARRAY.search_cycle_ns, ARRAY.event_ns[1]}
    assert {cycle.length for cycle in SEARCH if cycle.kind == "write"} == {ARRAY.cycle_ns}


def test_cycles_are_back_to_back():
    for before, cycle in zip(SEARCH, SEARCH[1:]):
        assert cycle.start == before.start + before.length
    assert patterns.stop_ns(SEARCH) == SEARCH[-1].start + SEARCH[-1].length + ARRAY.tail_ns


def test_latch_closes_before_the_strobe():
    assert ARRAY.search_precharge_ns[1] < ARRAY.latch_ns[0] < ARRAY.latch_ns[1] <= ARRAY.event_ns[0]
    assert ARRAY.latch_ns[0] < ARRAY.match_sample_ns < ARRAY.search_cycle_ns


def test_word_line_pulses_sit_inside_their_enables():
    assert ARRAY.write_precharge_ns[1] < ARRAY.write_enable_ns[0] < ARRAY.write_line_ns[0]
    assert ARRAY.write_line_ns[1] < ARRAY.write_enable_ns[1] < ARRAY.cycle_ns
    assert ARRAY.read_precharge_ns[1] < ARRAY.read_line_ns[0] < ARRAY.read_sample_ns < ARRAY.read_line_ns[1]


# memory patterns

def neighbours(block, word, bit):
    """The cells next to one in its word and in its column."""
    steps = [(0, -1), (0, 1), (-1, 0), (1, 0)]
    return [(word + down, bit + across) for down, across in steps
            if 0 <= word + down < block.words and 0 <= bit + across < block.bits]


def uncovered(block, contents):
    """Cells that hold one value only, and pairs of neighbours that never differ, over `contents`."""
    def value(words, cell):
        word, bit = cell
        return words[word] >> bit & 1

    found = []
    for cell in block.cells:
        if {value(words, cell) for words in contents} != {0, 1}:
            found.append(cell)
        found += [(cell, other) for other in neighbours(block, *cell)
                  if all(value(words, cell) == value(words, other) for words in contents)]
    return found


@pytest.mark.parametrize("block", [TAG, ARRAY], ids=["cam_tag", "cam_array"])
def test_every_cell_holds_both_values_and_differs_from_each_neighbour(block):
    contents = list(block.memory_patterns.values())
    assert all(len(words) == block.words for words in contents)
    assert uncovered(block, contents) == []


def test_walking_patterns_alone_leave_neighbours_alike():
    walking = [words for name, words in ARRAY.memory_patterns.items() if name.startswith("walking")]
    found = uncovered(ARRAY, walking)
    assert ((0, 5), (0, 6)) in found and (0, 0) not in found
    assert uncovered(ARRAY, [ARRAY.memory_patterns["checkerboard"]]) == ARRAY.cells


def test_array_memory_patterns():
    memory = ARRAY.memory_patterns
    assert memory["checkerboard"] == (0x5555, 0xAAAA) * 8
    assert memory["walking_one"] == tuple(1 << word for word in range(ARRAY.words))
    assert memory["walking_zero"] == tuple(ARRAY.full ^ 1 << word for word in range(ARRAY.words))


def test_memory_schedule_writes_then_reads_each_pattern():
    cycles = patterns.memory_schedule(ARRAY)
    assert len(cycles) == 4 * 2 * ARRAY.words
    assert {cycle.length for cycle in cycles} == {ARRAY.cycle_ns}
    for number, contents in enumerate(ARRAY.memory_patterns.values()):
        group = cycles[32 * number:32 * number + 32]
        assert [cycle.kind for cycle in group] == ["write"] * 16 + ["read"] * 16
        assert [(cycle.word, cycle.data) for cycle in group] == 2 * list(enumerate(contents))


# decks

@pytest.mark.parametrize("name", ["search", "memory", "keeper"])
def test_committed_deck_is_fresh(name):
    fresh = patterns.DECKS[name](ARRAY)
    assert (ARRAY.folder / f"{name}.sp").read_text() == fresh, f"benches/cam_array/{name}.sp is stale; " \
                                                                 "run python -m sadel.cam.patterns"
    assert fresh.splitlines()[0] == f"* cam_array {name} bench, written by sadel.cam.patterns " \
                                    "(python -m sadel.cam.patterns)"


def test_write_writes_the_three_decks(tmp_path):
    paths = patterns.write(tmp_path, ARRAY)
    assert [path.name for path in paths] == ["search.sp", "memory.sp", "keeper.sp"]
    assert [path.read_text() for path in paths] == [patterns.DECKS[path.stem](ARRAY) for path in paths]


@pytest.mark.parametrize("deck", [patterns.search_deck, patterns.memory_deck])
def test_deck_frame(deck):
    lines = deck(ARRAY).splitlines()
    instance = lines[1].split()
    assert instance[0] == "xdut" and instance[-1] == "cam_array"
    assert len(instance[1:-1]) == len(ARRAY.pins) == 89
    assert instance[-3:] == ["vddn", "0", "cam_array"]
    assert instance[ARRAY.pins.index("syn_in") + 1] == "syn_in"
    assert not any(line.startswith(("iw ", "itau ", "viout ")) for line in lines)
    assert "set num_threads=1" in lines and lines[-2:] == [".endc", ".end"]


@pytest.mark.parametrize("deck", [patterns.search_deck, patterns.memory_deck])
def test_every_input_is_driven_once(deck):
    sources = pwl_sources(deck(ARRAY))
    assert sorted(sources) == sorted(ARRAY.driven)
    for pin, corners in sources.items():
        moments = [moment for moment, _ in corners]
        assert moments == sorted(set(moments)), f"{pin} corners do not increase"
        assert corners[0] == (0, 0) and corners[-1][1] == 0, pin


def initial_levels(text):
    text = re.sub(r"\n\+ ?", " ", text)
    found = {}
    for line in text.splitlines():
        if line.startswith(".ic "):
            for node, level in re.findall(r"v\(([\w.]+)\)=(\S+)", line):
                assert node not in found, node
                found[node] = level
    return found


@pytest.mark.parametrize("deck", [patterns.search_deck, patterns.memory_deck])
@pytest.mark.parametrize("block", [TAG, ARRAY])
def test_decks_have_no_initial_conditions(deck, block):
    # a planted layout fault leaves only the labelled nets named, so no deck may rely on a cell's nodes
    assert initial_levels(deck(block)) == {}


def test_search_stimulus_follows_the_schedule():
    _, at = probe(patterns.search_deck(ARRAY))
    for cycle in SEARCH:
        start = cycle.start
        if cycle.kind == "write":
            assert (at("we", start + 5), at("we", start + 12), at("we", start + 19.5)) == (0, 1, 0)
            for word in range(ARRAY.words):
                assert at(f"wl{word}", start + 12) == (word == cycle.word)
            assert [at(f"wd{bit}", start + 12) for bit in range(ARRAY.bits)] == \
                [cycle.data >> bit & 1 for bit in range(ARRAY.bits)]
        elif cycle.kind == "search":
            assert (at("se", start + 5), at("se", start + 17), at("pre_n", start + 17)) == (0, 1, 1)
            assert (at("lat", start + 15), at("evt", start + 25)) == (1, cycle.event)
            assert [at(f"sd{bit}", start + 10) for bit in range(ARRAY.bits)] == \
                [cycle.data >> bit & 1 for bit in range(ARRAY.bits)]
            assert all(at(f"wl{word}", start + 10) == 0 for word in range(ARRAY.words))


def test_keeper_deck_is_the_tag_bench_scaled():
    # the tag block's keeper bench is kept by hand; the generator writes the same body
    committed = (TAG.folder / "keeper.sp").read_text().splitlines()
    written = patterns.keeper_deck(TAG).splitlines()
    assert written[1] == "* " + committed[0].removeprefix("* cam_tag ")
    assert written[2:] == committed[1:]


def test_keeper_deck_forces_word_0_of_the_array():
    lines = patterns.keeper_deck(ARRAY).splitlines()
    for copy in "ab":
        assert sum(line.startswith(f"vq{bit}_{copy} x{copy}.xbit_0_{bit}.q 0 dc {{vdd}}")
                   for line in lines for bit in range(16)) == 16
        assert f"vml_{copy} x{copy}.ml0 0 dc {{vdd/2}}" in lines
        assert f"vsd0_{copy} sd0_{copy} 0 dc {{vdd}}" in lines
    assert "vse_a se_a 0 dc 0" in lines and "vse_b se_b 0 dc {vdd}" in lines
    assert "print keeper_na stack_ua keeper_ratio" in lines
