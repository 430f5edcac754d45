"""Stimulus patterns of the CAM tag array and the testbenches written from them."""

import sys
from dataclasses import dataclass, replace
from pathlib import Path

from ..tech import mim_capacitance_ff
from .circuit import BITS, C1_SIDE, PINS, WORDS

BENCHES = Path(__file__).resolve().parents[2] / "benches" / "cam_tag"

FULL = (1 << BITS) - 1
# both keys miss every word; each follows the other once, so the energy figure sees
# the all-zero search after an all-one search and the all-one search after an all-zero one
EXTREME_KEYS = (0, FULL, 0)

# the pin that each buffered source reaches through write_data_buffers
BUFFERED = {f"wd{bit}": f"wd{bit}_buf" for bit in range(BITS)}

DRIVEN = ([f"wl{word}" for word in range(WORDS)] + [f"wd{bit}" for bit in range(BITS)] + ["we", "pch_n"]
          + [f"sd{bit}" for bit in range(BITS)] + ["se", "pre_n", "lat", "evt"])

# bit j of a tag or key sits in column j (wd j, rd j, sd j)
TAGS = (0x0F, 0xF0, 0x33, 0xCC)

MEMORY_PATTERNS = {
    "checkerboard": (0x55, 0xAA, 0x55, 0xAA),
    "inverse_checkerboard": (0xAA, 0x55, 0xAA, 0x55),
    # word k holds ones in columns k and k + 4, so every column stores a lone 1 once
    "walking_one": tuple(0x11 << word for word in range(WORDS)),
    "walking_zero": tuple(FULL ^ (0x11 << word) for word in range(WORDS)),
}

# write and read cycles, in ns from the cycle's start
CYCLE_NS = 100
LEAD_NS = 50
# past the last strobe's windows
TAIL_NS = 70
EDGE_NS = 1

WRITE_PRECHARGE_NS = (0, 30)
WRITE_ENABLE_NS = (40, 90)
WRITE_LINE_NS = (45, 85)
READ_PRECHARGE_NS = (0, 40)
READ_LINE_NS = (45, 85)
READ_SAMPLE_NS = 80

# search cycles: precharge while se is low, evaluate, latch, then the strobe if evented
SEARCH_CYCLE_NS = 20
SEARCH_PRECHARGE_NS = (0, 6)
MATCH_SAMPLE_NS = 17
LATCH_NS = (12, 18)
EVENT_NS = (20, 60)
# C1 recovers between matched events
RECOVERY_NS = 500
# largest step; the pwl corners set the steps at every edge
TRAN_STEP = "5n"

# synapse biases
IW = 20e-6
ITAU = 2e-6

C1 = mim_capacitance_ff(C1_SIDE, C1_SIDE) * 1e-15
HAND_STEP_V = (IW - ITAU) * (EVENT_NS[1] - EVENT_NS[0]) * 1e-9 / C1


@dataclass(frozen=True)
class Cycle:
    kind: str
    word: int = None
    data: int = None
    event: bool = False
    latch: bool = True
    matches: tuple = ()
    start: int = 0

    @property
    def length(self):
        if self.kind == "idle":
            return RECOVERY_NS
        if self.kind != "search":
            return CYCLE_NS
        return EVENT_NS[1] if self.event else SEARCH_CYCLE_NS


def expected(tags, key):
    return [word for word, tag in enumerate(tags) if tag == key]


def complements(tags):
    return tuple(FULL ^ tag for tag in tags)


def writes(stored):
    return [Cycle("write", word=word, data=value) for word, value in enumerate(stored)]


def search(stored, key, event=False, latch=True):
    return Cycle("search", data=key, event=event, latch=latch, matches=tuple(expected(stored, key)))


def single_misses(tag):
    return [tag ^ 1 << bit for bit in range(BITS)]


def search_schedule(tags=TAGS):
    """Every search of the complements, then of the tags. With the complements written
    every cell holds the other value, so that each compare stack alone misses a search.

    The latch opens where the synapse is checked: on each tag's match without a strobe,
    on the miss after it with a strobe, so that the latch must let go of the match, and
    on the all-zero and all-one keys with strobes. Other searches look at the match lines
    only. The matched strobes come last, with C1's recovery between them, so that C1
    rests through every other check."""
    stored = complements(tags)
    cycles = writes(stored)
    for tag in stored:
        cycles += [search(stored, key, latch=False) for key in [tag, *single_misses(tag)]]

    cycles += writes(tags)
    for tag in tags:
        first, *others = single_misses(tag)
        cycles += [search(tags, tag), search(tags, first, event=True)]
        cycles += [search(tags, key, latch=False) for key in others]
    cycles += [search(tags, key, event=True) for key in EXTREME_KEYS]
    for tag in tags:
        if tag != tags[0]:
            cycles.append(Cycle("idle"))
        cycles.append(search(tags, tag, event=True))
    return timed(cycles)


def stored_at_searches(cycles):
    """(search cycle, the words' contents then) for every search of a schedule."""
    memory = [None] * WORDS
    for cycle in cycles:
        if cycle.kind == "write":
            memory[cycle.word] = cycle.data
        elif cycle.kind == "search":
            yield cycle, tuple(memory)


def lone_stacks(cycles):
    """(word, bit, stored bit) of every compare stack that is the only one conducting
    on its match line in some search: the key differs from the word in that bit alone."""
    found = set()
    for cycle, memory in stored_at_searches(cycles):
        for word, value in enumerate(memory):
            difference = value ^ cycle.data if value is not None else 0
            if difference and difference & (difference - 1) == 0:
                bit = difference.bit_length() - 1
                found.add((word, bit, value >> bit & 1))
    return found


def memory_schedule(patterns=MEMORY_PATTERNS):
    cycles = []
    for contents in patterns.values():
        cycles += [Cycle("write", word=word, data=value) for word, value in enumerate(contents)]
        cycles += [Cycle("read", word=word, data=value) for word, value in enumerate(contents)]
    return timed(cycles)


def timed(cycles):
    placed, start = [], LEAD_NS
    for cycle in cycles:
        placed.append(replace(cycle, start=start))
        start += cycle.length
    return placed


def stop_ns(cycles):
    return cycles[-1].start + cycles[-1].length + TAIL_NS


def high_intervals(cycles):
    """Per driven pin, the (rise, fall) times in ns at which its edges start."""
    intervals = {pin: [] for pin in DRIVEN}

    def drive(pin, start, window):
        intervals[pin].append((start + window[0], start + window[1]))

    for cycle in cycles:
        start = cycle.start
        if cycle.kind in ("write", "read"):
            precharge = WRITE_PRECHARGE_NS if cycle.kind == "write" else READ_PRECHARGE_NS
            drive("pch_n", start, (precharge[1], CYCLE_NS))
            drive(f"wl{cycle.word}", start, WRITE_LINE_NS if cycle.kind == "write" else READ_LINE_NS)
        if cycle.kind == "write":
            drive("we", start, WRITE_ENABLE_NS)
            for bit in range(BITS):
                if cycle.data >> bit & 1:
                    drive(f"wd{bit}", start, (0, CYCLE_NS))
        if cycle.kind == "search":
            for pin in ("se", "pre_n"):
                drive(pin, start, (SEARCH_PRECHARGE_NS[1], SEARCH_CYCLE_NS))
            for bit in range(BITS):
                if cycle.data >> bit & 1:
                    drive(f"sd{bit}", start, (0, cycle.length))
            if cycle.latch:
                drive("lat", start, LATCH_NS)
            if cycle.event:
                drive("evt", start, EVENT_NS)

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


def write_data_buffers():
    """Two inverters of logic size from each wd source to its pin, so that the column's
    write inverter and drivers see a gate's drive, not an ideal source."""
    lines = ["* write data buffers"]
    for bit in range(BITS):
        stages = [(f"wd{bit}", f"wd{bit}_n"), (f"wd{bit}_n", BUFFERED[f"wd{bit}"])]
        for stage, (node_in, node_out) in enumerate(stages):
            lines += [f"xbuf{bit}n{stage} {node_out} {node_in} 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5",
                      f"xbuf{bit}p{stage} {node_out} {node_in} vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5"]
    return lines


def deck(name, cycles, vectors):
    pins = ["vddn" if pin == "vdd" else "0" if pin == "vss" else BUFFERED.get(pin, pin) for pin in PINS]
    lines = [f"* cam_tag {name} bench, written by sadel.cam.patterns (python -m sadel.cam.patterns)",
             f"xdut {' '.join(pins)} cam_tag",
             "vdd vdd 0 dc {vdd}",
             "vmeas vdd vddn dc 0",
             "",
             "* synapse biases",
             "xdw vw vw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5",
             f"iw vdd vw dc {IW * 1e6:g}u",
             "xdtau vtau vtau vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1",
             f"itau vtau 0 dc {ITAU * 1e6:g}u",
             "vthr_syn vthr_syn 0 dc 1.0",
             "viout iout 0 dc 1.2",
             "",
             *write_data_buffers(),
             "",
             "* stimulus"]
    for pin, spans in high_intervals(cycles).items():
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


SEARCH_VECTORS = ([f"v(match{word})" for word in range(WORDS)] + [f"v(xdut.ml{word})" for word in range(WORDS)]
                  + ["v(pre_n)", "v(se)", "v(xdut.v1)", "i(viout)", "i(vmeas)", "v(vdd)"])
CELLS = [(word, bit) for word in range(WORDS) for bit in range(BITS)]
MEMORY_VECTORS = ([f"v(rd{bit})" for bit in range(BITS)] + ["i(vmeas)", "v(vdd)"]
                  + [f"v(wl{word})" for word in range(WORDS)]
                  + [f"v(xdut.{line}{bit})" for bit in range(BITS) for line in ("bl", "blb")]
                  + [f"v(xdut.xbit_{word}_{bit}.{node})" for word, bit in CELLS for node in ("q", "qb")])


def search_deck():
    return deck("search", search_schedule(), SEARCH_VECTORS)


def memory_deck():
    return deck("memory", memory_schedule(), MEMORY_VECTORS)


def write(folder=BENCHES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = [folder / "search.sp", folder / "memory.sp"]
    for path, text in zip(paths, (search_deck(), memory_deck())):
        path.write_text(text)
    return paths


if __name__ == "__main__":
    for path in write(*sys.argv[1:2]):
        print(path)
