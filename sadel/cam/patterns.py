"""Stimulus patterns of the CAM blocks and the testbenches written from them."""

import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..tech import mim_capacitance_ff
from .circuit import BLOCKS, C1_SIDE, pins

ROOT = Path(__file__).resolve().parents[2]

LEAD_NS = 50
EDGE_NS = 1
# largest step; the pwl corners set the steps at every edge
TRAN_STEP = "5n"

# synapse biases
IW = 20e-6
ITAU = 2e-6


@dataclass(frozen=True)
class Block:
    """A CAM block's size, stored tags and bench timings, in ns from a cycle's start."""
    name: str
    tags: tuple
    # write and read cycles
    cycle_ns: int = 100
    write_precharge_ns: tuple = (0, 30)
    write_enable_ns: tuple = (40, 90)
    write_line_ns: tuple = (45, 85)
    read_precharge_ns: tuple = (0, 40)
    read_line_ns: tuple = (45, 85)
    read_sample_ns: int = 80
    # search cycles: precharge while se is low, evaluate, latch, then the strobe if evented
    search_cycle_ns: int = 20
    search_precharge_ns: tuple = (0, 6)
    match_sample_ns: int = 17
    latch_ns: tuple = (12, 18)
    event_ns: tuple = (20, 60)
    # C1 recovers between matched events
    recovery_ns: int = 500
    # past the last strobe's windows
    tail_ns: int = 70
    benches: tuple = ("search", "memory")

    @property
    def words(self):
        return BLOCKS[self.name][0]

    @property
    def bits(self):
        return BLOCKS[self.name][1]

    @property
    def synapse(self):
        return BLOCKS[self.name][2]

    @property
    def full(self):
        return (1 << self.bits) - 1

    @property
    def pins(self):
        return pins(*BLOCKS[self.name])

    @property
    def folder(self):
        return ROOT / "benches" / self.name

    @property
    def cells(self):
        return [(word, bit) for word in range(self.words) for bit in range(self.bits)]

    @property
    def buffered(self):
        """The pin that each buffered source reaches through write_data_buffers."""
        return {f"wd{bit}": f"wd{bit}_buf" for bit in range(self.bits)}

    @property
    def driven(self):
        return ([f"wl{word}" for word in range(self.words)] + [f"wd{bit}" for bit in range(self.bits)]
                + ["we", "pch_n"] + [f"sd{bit}" for bit in range(self.bits)] + ["se", "pre_n", "lat", "evt"])

    @property
    def memory_patterns(self):
        # word k of the walking one holds ones in the columns k, k + words and so on,
        # so every column stores a lone 1 once
        checkerboard = tuple(sum(1 << bit for bit in range(self.bits) if (word + bit) % 2 == 0)
                             for word in range(self.words))
        walking_one = tuple(sum(1 << bit for bit in range(self.bits) if bit % self.words == word)
                            for word in range(self.words))
        return {"checkerboard": checkerboard,
                "inverse_checkerboard": tuple(self.full ^ value for value in checkerboard),
                "walking_one": walking_one,
                "walking_zero": tuple(self.full ^ value for value in walking_one)}

    @property
    def search_vectors(self):
        probes = ["v(xdut.v1)", "i(viout)"] if self.synapse else ["v(syn_in)"]
        return ([f"v(match{word})" for word in range(self.words)]
                + [f"v(xdut.ml{word})" for word in range(self.words)]
                + ["v(pre_n)", "v(se)", *probes, "i(vmeas)", "v(vdd)"])

    @property
    def memory_vectors(self):
        return ([f"v(rd{bit})" for bit in range(self.bits)] + ["i(vmeas)", "v(vdd)"]
                + [f"v(wl{word})" for word in range(self.words)]
                + [f"v(xdut.{line}{bit})" for bit in range(self.bits) for line in ("bl", "blb")]
                + [f"v(xdut.xbit_{word}_{bit}.{node})" for word, bit in self.cells for node in ("q", "qb")])


# bit j of a tag or key sits in column j (wd j, rd j, sd j)
TAG = Block("cam_tag", tags=(0x0F, 0xF0, 0x33, 0xCC))

# the rows of a 16 by 16 Sylvester-Hadamard matrix but the all-zero one, and the complement
# of the second row: pairwise eight or more bits apart, with both values in every column.
# A write flips a cell in well under 1 ns (0.63 ns at cam_tag's slowest corner, extracted,
# and 0.29 ns on this array's schematic at tt), and a read's bit line falls by the read
# inverter's 2.21 V in about a nanosecond, so the array writes and reads in 20 ns cycles
# with a 10 ns word-line pulse.
ARRAY = Block("cam_array",
              tags=(0x5555, 0xAAAA, 0xCCCC, 0x6666, 0xF0F0, 0x5A5A, 0x3C3C, 0x9696,
                    0xFF00, 0x55AA, 0x33CC, 0x9966, 0x0FF0, 0xA55A, 0xC33C, 0x6996),
              cycle_ns=20, write_precharge_ns=(0, 5), write_enable_ns=(6, 18), write_line_ns=(7, 17),
              read_precharge_ns=(0, 6), read_line_ns=(7, 17), read_sample_ns=16,
              event_ns=(20, 30), tail_ns=20, benches=("search", "memory", "keeper"))

# one matched strobe in each group of four words, so that every first-level gate of the
# any-match tree passes one
STROBED = (0, 5, 10, 15)

NAMED = {block.name: block for block in (TAG, ARRAY)}

# the tag block's settings under their earlier names
WORDS, BITS, FULL, TAGS, PINS = TAG.words, TAG.bits, TAG.full, TAG.tags, TAG.pins
BENCHES = TAG.folder
BUFFERED, DRIVEN, CELLS = TAG.buffered, TAG.driven, TAG.cells
MEMORY_PATTERNS = TAG.memory_patterns
SEARCH_VECTORS, MEMORY_VECTORS = TAG.search_vectors, TAG.memory_vectors
CYCLE_NS, TAIL_NS, RECOVERY_NS = TAG.cycle_ns, TAG.tail_ns, TAG.recovery_ns
WRITE_PRECHARGE_NS, WRITE_ENABLE_NS, WRITE_LINE_NS = TAG.write_precharge_ns, TAG.write_enable_ns, TAG.write_line_ns
READ_PRECHARGE_NS, READ_LINE_NS, READ_SAMPLE_NS = TAG.read_precharge_ns, TAG.read_line_ns, TAG.read_sample_ns
SEARCH_CYCLE_NS, SEARCH_PRECHARGE_NS = TAG.search_cycle_ns, TAG.search_precharge_ns
MATCH_SAMPLE_NS, LATCH_NS, EVENT_NS = TAG.match_sample_ns, TAG.latch_ns, TAG.event_ns

C1 = mim_capacitance_ff(C1_SIDE, C1_SIDE) * 1e-15
HAND_STEP_V = (IW - ITAU) * (EVENT_NS[1] - EVENT_NS[0]) * 1e-9 / C1


def extreme_keys(block=TAG):
    """Both keys miss every word; each follows the other once, so the energy figure sees
    the all-zero search after an all-one search and the all-one search after an all-zero one."""
    return (0, block.full, 0)


EXTREME_KEYS = extreme_keys()


@dataclass(frozen=True)
class Cycle:
    kind: str
    word: int = None
    data: int = None
    event: bool = False
    latch: bool = True
    matches: tuple = ()
    start: int = 0
    block: Block = field(default=TAG, repr=False, compare=False)

    @property
    def length(self):
        if self.kind == "idle":
            return self.block.recovery_ns
        if self.kind != "search":
            return self.block.cycle_ns
        return self.block.event_ns[1] if self.event else self.block.search_cycle_ns


def expected(tags, key):
    return [word for word, tag in enumerate(tags) if tag == key]


def complements(tags, block=TAG):
    return tuple(block.full ^ tag for tag in tags)


def writes(stored, block=TAG, kind="write"):
    return [Cycle(kind, word=word, data=value, block=block) for word, value in enumerate(stored)]


def search(stored, key, event=False, latch=True, block=TAG):
    return Cycle("search", data=key, event=event, latch=latch, matches=tuple(expected(stored, key)), block=block)


def single_misses(tag, block=TAG):
    return [tag ^ 1 << bit for bit in range(block.bits)]


def tag_search_schedule(block=TAG):
    """Every search of the complements, then of the tags. With the complements written
    every cell holds the other value, so that each compare stack alone misses a search.

    The latch opens where the synapse is checked: on each tag's match without a strobe,
    on the miss after it with a strobe, so that the latch must let go of the match, and
    on the all-zero and all-one keys with strobes. Other searches look at the match lines
    only. The matched strobes come last, with C1's recovery between them, so that C1
    rests through every other check."""
    tags = block.tags
    stored = complements(tags, block)
    cycles = writes(stored, block)
    for tag in stored:
        cycles += [search(stored, key, latch=False, block=block) for key in [tag, *single_misses(tag, block)]]

    cycles += writes(tags, block)
    for tag in tags:
        first, *others = single_misses(tag, block)
        cycles += [search(tags, tag, block=block), search(tags, first, event=True, block=block)]
        cycles += [search(tags, key, latch=False, block=block) for key in others]
    cycles += [search(tags, key, event=True, block=block) for key in extreme_keys(block)]
    for tag in tags:
        if tag != tags[0]:
            cycles.append(Cycle("idle", block=block))
        cycles.append(search(tags, tag, event=True, block=block))
    return timed(cycles)


def array_search_schedule(block=ARRAY):
    """Every word is written with zeros, and a key with a single 1 opens the sl-side
    stack of its column in every word at once; then every word is written with ones, and
    a key with a single 0 opens the slb-side stacks. Each phase opens with the key that
    every word matches. Then the tags are written and each is searched with the latch
    open. The tags of STROBED are searched again with a strobe, each followed by its miss
    in bit 0 with a strobe, which the latch must not pass on."""
    zeros, ones, tags = (0,) * block.words, (block.full,) * block.words, block.tags
    cycles = writes(zeros, block)
    cycles.append(search(zeros, 0, event=True, block=block))
    cycles += [search(zeros, 1 << bit, block=block) for bit in range(block.bits)]

    cycles += writes(ones, block)
    cycles.append(search(ones, block.full, event=True, block=block))
    cycles += [search(ones, block.full ^ 1 << bit, block=block) for bit in range(block.bits)]

    cycles += writes(tags, block)
    cycles += [search(tags, tag, block=block) for tag in tags]
    for word in STROBED:
        tag = tags[word]
        cycles += [search(tags, tag, event=True, block=block), search(tags, tag ^ 1, event=True, block=block)]
    cycles += [search(tags, key, event=True, block=block) for key in extreme_keys(block)]
    return timed(cycles)


def search_schedule(block=TAG):
    return (tag_search_schedule if block.synapse else array_search_schedule)(block)


def stored_at_searches(cycles, block=TAG):
    """(search cycle, the words' contents then) for every search of a schedule."""
    memory = [None] * block.words
    for cycle in cycles:
        if cycle.kind == "write":
            memory[cycle.word] = cycle.data
        elif cycle.kind == "search":
            yield cycle, tuple(memory)


def lone_stacks(cycles, block=TAG):
    """(word, bit, stored bit) of every compare stack that is the only one conducting
    on its match line in some search: the key differs from the word in that bit alone."""
    found = set()
    for cycle, memory in stored_at_searches(cycles, block):
        for word, value in enumerate(memory):
            difference = value ^ cycle.data if value is not None else 0
            if difference and difference & (difference - 1) == 0:
                bit = difference.bit_length() - 1
                found.add((word, bit, value >> bit & 1))
    return found


def memory_schedule(block=TAG, patterns=None):
    patterns = block.memory_patterns if patterns is None else patterns
    cycles = []
    for contents in patterns.values():
        cycles += writes(contents, block)
        cycles += writes(contents, block, kind="read")
    return timed(cycles)


def timed(cycles):
    placed, start = [], LEAD_NS
    for cycle in cycles:
        placed.append(replace(cycle, start=start))
        start += cycle.length
    return placed


def stop_ns(cycles):
    return cycles[-1].start + cycles[-1].length + cycles[-1].block.tail_ns


def high_intervals(cycles, block=TAG):
    """Per driven pin, the (rise, fall) times in ns at which its edges start."""
    intervals = {pin: [] for pin in block.driven}

    def drive(pin, start, window):
        intervals[pin].append((start + window[0], start + window[1]))

    for cycle in cycles:
        start = cycle.start
        if cycle.kind in ("write", "read"):
            precharge = block.write_precharge_ns if cycle.kind == "write" else block.read_precharge_ns
            drive("pch_n", start, (precharge[1], block.cycle_ns))
            drive(f"wl{cycle.word}", start, block.write_line_ns if cycle.kind == "write" else block.read_line_ns)
        if cycle.kind == "write":
            drive("we", start, block.write_enable_ns)
            for bit in range(block.bits):
                if cycle.data >> bit & 1:
                    drive(f"wd{bit}", start, (0, block.cycle_ns))
        if cycle.kind == "search":
            for pin in ("se", "pre_n"):
                drive(pin, start, (block.search_precharge_ns[1], block.search_cycle_ns))
            for bit in range(block.bits):
                if cycle.data >> bit & 1:
                    drive(f"sd{bit}", start, (0, cycle.length))
            if cycle.latch:
                drive("lat", start, block.latch_ns)
            if cycle.event:
                drive("evt", start, block.event_ns)

    # a level held over back-to-back cycles is one pulse, not a fall and a rise at the same time
    for pin, spans in intervals.items():
        merged = []
        for rise, fall in sorted(spans):
            if merged and rise <= merged[-1][1]:
                merged[-1] = (merged[-1][0], max(fall, merged[-1][1]))
            else:
                merged.append((rise, fall))
        intervals[pin] = merged
    return intervals


def nanoseconds(moment):
    return "0" if moment == 0 else f"{moment}n"


def source(pin, spans, width=96):
    if not spans:
        return [f"v{pin} {pin} 0 dc 0"]
    points = ["0 0"]
    for rise, fall in spans:
        points += [f"{nanoseconds(rise)} 0", f"{nanoseconds(rise + EDGE_NS)} {{vdd}}",
                   f"{nanoseconds(fall)} {{vdd}}", f"{nanoseconds(fall + EDGE_NS)} 0"]
    return pwl(f"v{pin} {pin} 0", points, width)


def pwl(head, points, width=96):
    """A piecewise-linear source of `points` ("time value" strings), folded into lines of `width`."""
    points = points[:-1] + [points[-1] + ")"]
    lines = [f"{head} pwl(" + points[0]]
    for point in points[1:]:
        if len(lines[-1]) + len(point) + 1 > width:
            lines.append("+ " + point)
        else:
            lines[-1] += " " + point
    return lines


def write_data_buffers(block=TAG):
    """Two inverters of logic size from each wd source to its pin, so that the column's
    write inverter and drivers see a gate's drive, not an ideal source."""
    lines = ["* write data buffers"]
    for bit in range(block.bits):
        stages = [(f"wd{bit}", f"wd{bit}_n"), (f"wd{bit}_n", block.buffered[f"wd{bit}"])]
        for stage, (node_in, node_out) in enumerate(stages):
            lines += [f"xbuf{bit}n{stage} {node_out} {node_in} 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5",
                      f"xbuf{bit}p{stage} {node_out} {node_in} vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5"]
    return lines


def deck(name, cycles, vectors, block=TAG):
    pins = ["vddn" if pin == "vdd" else "0" if pin == "vss" else block.buffered.get(pin, pin) for pin in block.pins]
    lines = [f"* {block.name} {name} bench, written by sadel.cam.patterns (python -m sadel.cam.patterns)",
             f"xdut {' '.join(pins)} {block.name}",
             "vdd vdd 0 dc {vdd}",
             "vmeas vdd vddn dc 0",
             ""]
    if block.synapse:
        lines += ["* synapse biases",
                  "xdw vw vw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5",
                  f"iw vdd vw dc {IW * 1e6:g}u",
                  "xdtau vtau vtau vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1",
                  f"itau vtau 0 dc {ITAU * 1e6:g}u",
                  "vthr_syn vthr_syn 0 dc 1.0",
                  "viout iout 0 dc 1.2",
                  ""]
    lines += [*write_data_buffers(block),
              "",
              "* stimulus"]
    for pin, spans in high_intervals(cycles, block).items():
        lines += source(pin, spans)
    lines += ["",
              ".control",
              "set num_threads=1",
              f"tran {TRAN_STEP} {nanoseconds(stop_ns(cycles))}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {name}.txt {' '.join(vectors)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def search_deck(block=TAG):
    return deck("search", search_schedule(block), block.search_vectors, block)


def memory_deck(block=TAG):
    return deck("memory", memory_schedule(block), block.memory_vectors, block)


def keeper_deck(block=ARRAY):
    """Match line 0 at vdd/2 in two copies of the block: in the first only its keeper drives
    the line, in the second key 1 opens bit 0's first stack against the keeper."""
    key = f"{1:0{block.bits}b}"
    lines = [f"* {block.name} keeper bench, written by sadel.cam.patterns (python -m sadel.cam.patterns)",
             "* match line 0 at vdd/2: one compare stack against the keeper with its gate low",
             "* block a searches nothing, so only its keeper drives the line; block b opens one stack"]
    for copy in "ab":
        nets = [pin if pin in ("vdd", "vss") else f"{pin}_{copy}" for pin in block.pins]
        lines.append(f"x{copy} {' '.join(nets)} {block.name}")
    lines += ["vdd vdd 0 dc {vdd}", "vss vss 0 dc 0"]

    for copy in "ab":
        levels = {"pre_n": "{vdd}", "pch_n": "0", "we": "0", "lat": "0", "evt": "0"}
        if block.synapse:
            levels.update({"vthr_syn": "1.0", "vw": "0", "vtau": "{vdd}"})
        levels["se"] = "0" if copy == "a" else "{vdd}"
        if block.synapse:
            levels["iout"] = "1.2"
        levels["sd0"] = "{vdd}"
        levels.update({f"wl{word}": "0" for word in range(block.words)})
        levels.update({f"wd{bit}": "0" for bit in range(block.bits)})
        levels.update({f"sd{bit}": "0" for bit in range(1, block.bits)})
        lines.append("")
        lines += [f"v{pin}_{copy} {pin}_{copy} 0 dc {level}" for pin, level in levels.items()]
        lines.append(f"* word 0 holds 0 in every bit, so key {key} opens bit 0's first stack alone")
        lines += [f"vq{bit}_{copy} x{copy}.xbit_0_{bit}.q 0 dc {{vdd}}" for bit in range(block.bits)]
        lines += [f"vqb{bit}_{copy} x{copy}.xbit_0_{bit}.qb 0 dc 0" for bit in range(block.bits)]
        lines += [f"vmlb_{copy} x{copy}.mlb0 0 dc 0", f"vml_{copy} x{copy}.ml0 0 dc {{vdd/2}}"]

    lines += ["",
              ".control",
              "set num_threads=1",
              "op",
              "let keeper_na = abs(i(vml_a)) * 1e9",
              "let stack_ua = abs(i(vml_b) - i(vml_a)) * 1e6",
              "let keeper_ratio = stack_ua * 1000 / keeper_na",
              "print keeper_na stack_ua keeper_ratio",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


DECKS = {"search": search_deck, "memory": memory_deck, "keeper": keeper_deck}


def write(folder=None, block=TAG):
    folder = Path(folder) if folder is not None else block.folder
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in block.benches:
        paths.append(folder / f"{name}.sp")
        paths[-1].write_text(DECKS[name](block))
    return paths


if __name__ == "__main__":
    for name in sys.argv[1:] or NAMED:
        if name not in NAMED:
            sys.exit(f"unknown block {name}; the blocks are {' '.join(NAMED)}")
        for path in write(block=NAMED[name]):
            print(path)
