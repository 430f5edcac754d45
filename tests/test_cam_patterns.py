import itertools
import re
from pathlib import Path

import pytest

from sadel.cam import patterns
from sadel.cam.patterns import BITS, FULL, TAGS, WORDS

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "cam_tag"


def distance(first, second):
    return bin(first ^ second).count("1")


def pwl_sources(text):
    """Per pin, the deck's PWL corners as (ns, level), level 1 for {vdd}."""
    text = re.sub(r"\n\+ ?", " ", text)
    sources = {}
    for line in text.splitlines():
        match = re.fullmatch(r"v(\w+) (\w+) 0 (?:pwl\((.*)\)|dc 0)", line)
        if not match or match.group(1) != match.group(2):
            continue
        fields = (match.group(3) or "0 0").split()
        corners = []
        for moment, level in zip(fields[::2], fields[1::2]):
            assert level in ("0", "{vdd}"), line
            corners.append((0 if moment == "0" else int(moment.removesuffix("n")), int(level != "0")))
        sources[match.group(1)] = corners
    return sources


def probe(deck):
    sources = pwl_sources(deck)

    def level(pin, moment):
        value = 0
        for when, corner in sources[pin]:
            if when > moment:
                break
            value = corner
        return value
    return sources, level


# expected outcome

def test_key_equal_to_a_tag_matches_that_word():
    for word, tag in enumerate(TAGS):
        assert patterns.expected(TAGS, tag) == [word]


@pytest.mark.parametrize("word, bit", [(0, 0), (1, 7), (2, 3), (3, 4)])
def test_single_bit_miss_matches_none(word, bit):
    assert patterns.expected(TAGS, TAGS[word] ^ 1 << bit) == []


def test_equal_tags_match_together():
    tags = (0x12, 0x34, 0x12, 0x56)
    assert patterns.expected(tags, 0x12) == [0, 2]
    assert patterns.expected(tags, 0x56) == [3]
    assert patterns.expected(tags, 0x13) == []


def test_extreme_keys_match_no_tag():
    assert patterns.expected(TAGS, 0) == patterns.expected(TAGS, FULL) == []


# tags

def test_tags_are_distinct_and_far_apart():
    assert len(TAGS) == WORDS == len(set(TAGS))
    for first, second in itertools.combinations(TAGS, 2):
        assert distance(first, second) >= 3, (hex(first), hex(second))


def test_tags_are_neither_all_zero_nor_all_one():
    assert all(0 < tag < FULL for tag in TAGS)


def test_every_column_misses_in_both_senses():
    for bit in range(BITS):
        assert {tag >> bit & 1 for tag in TAGS} == {0, 1}, f"column {bit}"


# search schedule

COMPLEMENTS = tuple(FULL ^ tag for tag in TAGS)


def test_search_schedule_counts():
    cycles = patterns.search_schedule()
    kinds = [cycle.kind for cycle in cycles]
    assert kinds.count("write") == 8
    assert kinds.count("search") == (4 + 32) + (4 + 32 + 3 + 4)
    assert kinds.count("idle") == 3
    assert kinds[:4] == ["write"] * 4
    assert [(cycle.word, cycle.data) for cycle in cycles[:4]] == list(enumerate(COMPLEMENTS))
    second = kinds.index("write", 4)
    assert kinds[second:second + 4] == ["write"] * 4
    assert [(cycle.word, cycle.data) for cycle in cycles[second:second + 4]] == list(enumerate(TAGS))


def test_search_keys_in_order():
    searches = [(cycle.data, cycle.event, cycle.latch) for cycle in patterns.search_schedule()
                if cycle.kind == "search"]
    expected = []
    for tag in COMPLEMENTS:
        expected += [(tag, False, False)] + [(tag ^ 1 << bit, False, False) for bit in range(BITS)]
    for tag in TAGS:
        expected += [(tag, False, True), (tag ^ 1, True, True)]
        expected += [(tag ^ 1 << bit, False, False) for bit in range(1, BITS)]
    expected += [(0, True, True), (FULL, True, True), (0, True, True)]
    expected += [(tag, True, True) for tag in TAGS]
    assert searches == expected


def test_every_compare_stack_alone_misses_a_search():
    every = {(word, bit, value) for word in range(WORDS) for bit in range(BITS) for value in (0, 1)}
    assert patterns.lone_stacks(patterns.search_schedule()) == every


def test_tags_alone_leave_one_stack_of_each_cell():
    # the tags' searches alone store one value in each cell, as the schedule once did
    cycles = patterns.search_schedule()
    second = [cycle.kind for cycle in cycles].index("write", 4)
    found = patterns.lone_stacks(cycles[second:])
    assert len(found) == WORDS * BITS
    assert {(word, bit) for word, bit, _ in found} == {(word, bit) for word in range(WORDS) for bit in range(BITS)}


def test_lone_stacks_need_a_single_bit_difference():
    cycles = [patterns.Cycle("write", word=word, data=0) for word in range(WORDS)]
    cycles += [patterns.Cycle("search", data=0b11), patterns.Cycle("search", data=0)]
    assert patterns.lone_stacks(cycles) == set()
    cycles.append(patterns.Cycle("search", data=0b100))
    assert patterns.lone_stacks(cycles) == {(word, 2, 0) for word in range(WORDS)}


def test_recovery_between_matched_events_only():
    cycles = patterns.search_schedule()
    matched = [index for index, cycle in enumerate(cycles) if cycle.event and cycle.matches]
    idle = [index for index, cycle in enumerate(cycles) if cycle.kind == "idle"]
    assert len(matched) == WORDS
    assert idle == [index + 1 for index in matched[:-1]]
    assert matched[-1] == len(cycles) - 1
    assert all(cycles[index].length == patterns.RECOVERY_NS for index in idle)


def test_strobes_after_every_other_check():
    # C1 rests through every other check, so the matched strobes come last
    cycles = patterns.search_schedule()
    first = next(index for index, cycle in enumerate(cycles) if cycle.event and cycle.matches)
    assert all(cycle.kind in ("search", "idle") and (cycle.kind == "idle" or cycle.matches)
               for cycle in cycles[first:])


def test_a_strobe_follows_the_first_miss_after_each_match():
    searches = [cycle for cycle in patterns.search_schedule() if cycle.kind == "search" and cycle.latch]
    for before, cycle in zip(searches, searches[1:]):
        if before.matches and not before.event:
            assert cycle.event and not cycle.matches


def test_search_matches_come_from_the_model():
    for cycle, memory in patterns.stored_at_searches(patterns.search_schedule()):
        assert list(cycle.matches) == patterns.expected(memory, cycle.data)


@pytest.mark.parametrize("schedule", [patterns.search_schedule, patterns.memory_schedule])
def test_cycles_are_back_to_back(schedule):
    cycles = schedule()
    assert cycles[0].start == 50
    for before, cycle in zip(cycles, cycles[1:]):
        assert cycle.start == before.start + before.length
    assert patterns.stop_ns(cycles) == cycles[-1].start + cycles[-1].length + 70


def test_cycle_lengths():
    lengths = {(cycle.kind, cycle.event) for cycle in patterns.search_schedule()}
    assert {(kind, event, patterns.Cycle(kind, event=event).length) for kind, event in lengths} == {
        ("write", False, 100), ("search", False, 20), ("search", True, 60), ("idle", False, 500)}
    assert {cycle.length for cycle in patterns.memory_schedule()} == {100}


# memory schedule

def test_memory_schedule_writes_then_reads_each_pattern():
    cycles = patterns.memory_schedule()
    assert len(cycles) == 4 * 8
    for number, contents in enumerate(patterns.MEMORY_PATTERNS.values()):
        group = cycles[8 * number:8 * number + 8]
        assert [cycle.kind for cycle in group] == ["write"] * 4 + ["read"] * 4
        assert [(cycle.word, cycle.data) for cycle in group] == 2 * list(enumerate(contents))


def test_memory_patterns():
    checkerboard = patterns.MEMORY_PATTERNS["checkerboard"]
    for word, bit in itertools.product(range(WORDS), range(BITS)):
        assert checkerboard[word] >> bit & 1 == (word + bit + 1) % 2
    assert patterns.MEMORY_PATTERNS["inverse_checkerboard"] == tuple(FULL ^ value for value in checkerboard)

    walking_one = patterns.MEMORY_PATTERNS["walking_one"]
    for bit in range(BITS):
        assert sum(value >> bit & 1 for value in walking_one) == 1, f"column {bit}"
    assert all(bin(value).count("1") == 2 for value in walking_one)
    assert patterns.MEMORY_PATTERNS["walking_zero"] == tuple(FULL ^ value for value in walking_one)


# decks

@pytest.mark.parametrize("name", ["search", "memory"])
def test_committed_deck_is_fresh(name):
    fresh = getattr(patterns, f"{name}_deck")()
    assert (BENCHES / f"{name}.sp").read_text() == fresh, f"benches/cam_tag/{name}.sp is stale; " \
                                                            "run python -m sadel.cam.patterns"


def test_write_rewrites_both_decks(tmp_path):
    paths = patterns.write(tmp_path)
    assert [path.name for path in paths] == ["search.sp", "memory.sp"]
    assert paths[0].read_text() == patterns.search_deck()
    assert paths[1].read_text() == patterns.memory_deck()


@pytest.mark.parametrize("name, schedule, vectors", [
    ("search", patterns.search_schedule, "v(match0) v(match1) v(match2) v(match3) v(xdut.ml0) v(xdut.ml1) "
                                         "v(xdut.ml2) v(xdut.ml3) v(pre_n) v(se) v(xdut.v1) i(viout) i(vmeas) "
                                         "v(vdd)"),
    ("memory", patterns.memory_schedule, "v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7) "
                                         "i(vmeas) v(vdd) v(wl0) v(wl1) v(wl2) v(wl3) "
                                         + " ".join(f"v(xdut.bl{bit}) v(xdut.blb{bit})" for bit in range(BITS)) + " "
                                         + " ".join(f"v(xdut.xbit_{word}_{bit}.q) v(xdut.xbit_{word}_{bit}.qb)"
                                                    for word in range(WORDS) for bit in range(BITS))),
])
def test_deck_frame(name, schedule, vectors):
    lines = getattr(patterns, f"{name}_deck")().splitlines()
    assert lines[0] == f"* cam_tag {name} bench, written by sadel.cam.patterns (python -m sadel.cam.patterns)"
    instance = lines[1].split()
    assert instance[0] == "xdut" and instance[-1] == "cam_tag"
    assert len(instance[1:-1]) == len(patterns.PINS) == 44
    assert instance[-3:-1] == ["vddn", "0"]
    for line in ["vdd vdd 0 dc {vdd}", "vmeas vdd vddn dc 0",
                 "xdw vw vw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5", "iw vdd vw dc 20u",
                 "xdtau vtau vtau vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1", "itau vtau 0 dc 2u",
                 "vthr_syn vthr_syn 0 dc 1.0", "viout iout 0 dc 1.2", "set num_threads=1",
                 f"tran {patterns.TRAN_STEP} {patterns.stop_ns(schedule())}n", "set wr_singlescale", "set wr_vecnames",
                 f"wrdata {name}.txt {vectors}"]:
        assert line in lines
    assert lines[-2:] == [".endc", ".end"]


@pytest.mark.parametrize("deck", [patterns.search_deck, patterns.memory_deck])
def test_every_input_is_driven_once(deck):
    sources = pwl_sources(deck())
    assert sorted(sources) == sorted(patterns.DRIVEN)
    for pin, corners in sources.items():
        moments = [moment for moment, _ in corners]
        assert moments == sorted(set(moments)), f"{pin} corners do not increase"
        assert corners[0] == (0, 0) and corners[-1][1] == 0, pin


@pytest.mark.parametrize("deck", [patterns.search_deck, patterns.memory_deck])
def test_write_data_reaches_the_block_through_two_inverters(deck):
    lines = deck().splitlines()
    instance = lines[1].split()[1:-1]
    fets = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("xbuf"):
            fets.setdefault((fields[1], fields[2]), set()).add((fields[3], fields[5], *fields[6:]))
    for bit in range(BITS):
        assert instance[patterns.PINS.index(f"wd{bit}")] == f"wd{bit}_buf"
        for node_in, node_out in [(f"wd{bit}", f"wd{bit}_n"), (f"wd{bit}_n", f"wd{bit}_buf")]:
            assert fets.pop((node_out, node_in)) == {
                ("0", "sky130_fd_pr__nfet_g5v0d10v5", "w=1", "l=0.5"),
                ("vdd", "sky130_fd_pr__pfet_g5v0d10v5", "w=2", "l=0.5")}
    assert not fets


def test_search_stimulus_follows_the_schedule():
    _, at = probe(patterns.search_deck())
    assert all(at(pin, 25) == 0 for pin in patterns.DRIVEN)
    for cycle in patterns.search_schedule():
        start = cycle.start
        if cycle.kind == "write":
            assert (at("pch_n", start + 15), at("pch_n", start + 35)) == (0, 1)
            assert (at("we", start + 39), at("we", start + 65), at("we", start + 92)) == (0, 1, 0)
            for word in range(WORDS):
                assert at(f"wl{word}", start + 65) == (word == cycle.word)
                assert at(f"wl{word}", start + 44) == at(f"wl{word}", start + 87) == 0
            assert [at(f"wd{bit}", start + 65) for bit in range(BITS)] == [cycle.data >> bit & 1
                                                                            for bit in range(BITS)]
            continue
        assert at("pch_n", start + 10) == at("we", start + 10) == 0
        assert all(at(f"wl{word}", start + 10) == 0 for word in range(WORDS))
        searching = cycle.kind == "search"
        assert (at("se", start + 5), at("pre_n", start + 5)) == (0, 0)
        assert (at("se", start + 17), at("pre_n", start + 17)) == (searching, searching)
        assert (at("se", start + 21), at("pre_n", start + 21)) == (0, 0)
        latch = searching and cycle.latch
        assert (at("lat", start + 11), at("lat", start + 15), at("lat", start + 19.5)) == (0, latch, 0)
        assert at("evt", start + 10) == at("evt", start + 19) == 0
        if searching and cycle.event:
            assert (at("evt", start + 40), at("evt", start + 61)) == (1, 0)
        key = cycle.data if searching else 0
        assert [at(f"sd{bit}", start + 10) for bit in range(BITS)] == [key >> bit & 1 for bit in range(BITS)]


def test_memory_stimulus_follows_the_schedule():
    sources, at = probe(patterns.memory_deck())
    for pin in ["se", "pre_n", "lat", "evt"] + [f"sd{bit}" for bit in range(BITS)]:
        assert sources[pin] == [(0, 0)]
    for cycle in patterns.memory_schedule():
        start = cycle.start
        precharge = 30 if cycle.kind == "write" else 40
        assert (at("pch_n", start + precharge - 1), at("pch_n", start + precharge + 2)) == (0, 1)
        assert at("we", start + 65) == (cycle.kind == "write")
        for word in range(WORDS):
            assert at(f"wl{word}", start + 80) == (word == cycle.word)
        if cycle.kind == "write":
            assert [at(f"wd{bit}", start + 65) for bit in range(BITS)] == [cycle.data >> bit & 1
                                                                            for bit in range(BITS)]


# hand step

def test_hand_step():
    capacitance = 2.0e-15 * (15.66 + 0.15) ** 2
    assert capacitance == pytest.approx(499.9e-15, rel=1e-4)
    assert (20e-6 - 2e-6) * 40e-9 / capacitance == pytest.approx(1.440, abs=1e-3)
    assert patterns.HAND_STEP_V == pytest.approx(1.440, abs=1e-3)
