"""Figures of the CAM blocks' testbenches, read from ngspice wrdata files."""

import bisect
import os
import sys
from pathlib import Path

from ..neuron.measure import MeasurementError, Parser, emit, read_waveform
from . import patterns

# synapse windows in ns from the start of a search cycle
STEP_NS = (patterns.EVENT_NS[0] - 0.5, patterns.EVENT_NS[1] + 4)
QUIET_NS = (patterns.SEARCH_PRECHARGE_NS[1], patterns.SEARCH_CYCLE_NS)
PEAK_NS = (patterns.EVENT_NS[0], patterns.EVENT_NS[1] + 64)

# a match line is precharged at this share of the supply
PRECHARGED = 0.9

MATCHED_STEP_V = patterns.HAND_STEP_V / 2
IOUT_PEAK_A = 2e-9
STRAY_STEP_V = 5e-3

# ngspice ends its run on the stop time give or take rounding
SLACK = 1e-12

# the array's strobe is judged once evt is up and the gate has followed it
STROBE_SETTLE_NS = 3


def seconds(moment_ns):
    return moment_ns * 1e-9


def at(cycle, *offsets):
    return [seconds(cycle.start + offset) for offset in offsets]


def sample(time, values, moment):
    index = bisect.bisect_left(time, moment)
    if index == 0:
        return values[0]
    if index == len(time):
        return values[-1]
    start, stop = time[index - 1], time[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (moment - start) / (stop - start)


def span(time, columns, start, stop):
    """(time, values...) rows from `start` to `stop`, the ends interpolated."""
    inner = range(bisect.bisect_right(time, start), bisect.bisect_left(time, stop))
    rows = [(start, *(sample(time, column, start) for column in columns))]
    rows += [(time[index], *(column[index] for column in columns)) for index in inner]
    return rows + [(stop, *(sample(time, column, stop) for column in columns))]


def peak(time, values, start, stop):
    return max(abs(value) for _, value in span(time, [values], start, stop))


def crossings(time, values, level, rising):
    """Moments at which `values` passes `level` upwards (or downwards), interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            found.append(time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before))
    return found


def first_after(moments, start, stop):
    """The first of the sorted `moments` from `start` on, or `stop` if none comes before it."""
    index = bisect.bisect_left(moments, start)
    return moments[index] if index < len(moments) and moments[index] < stop else stop


def energy(wave, start, stop):
    rows = span(wave["time"], [wave["v(vdd)"], wave["i(vmeas)"]], start, stop)
    return sum((moment - before) * (voltage * current + last_voltage * last_current) / 2
               for (before, last_voltage, last_current), (moment, voltage, current) in zip(rows, rows[1:]))


def step(time, values, start, stop):
    # rounded to 1 nV, because float residue in the difference of two printed samples
    # puts an exact 5 mV step just under the limit
    return round(sample(time, values, start) - sample(time, values, stop), 9)


def logic_threshold(wave):
    supply = wave["v(vdd)"]
    vdd = sum(supply) / len(supply)
    if vdd <= 0:
        raise MeasurementError(f"mean v(vdd) of {wave.path} is {vdd:g} V")
    return vdd / 2


def check_coverage(wave, cycles):
    time = wave["time"]
    start, stop = seconds(cycles[0].start), seconds(patterns.stop_ns(cycles))
    if time[0] > start + SLACK or time[-1] < stop - SLACK:
        raise MeasurementError(f"{wave.path} runs from {time[0]:g} s to {time[-1]:g} s, "
                               f"the schedule from {start:g} s to {stop:g} s")


def flattened(name):
    """The name that the sign-off gives a probe inside the extracted block (xdut.xbit_0_0_q)."""
    head, found, tail = name.partition("xdut.")
    return head + found + tail.replace(".", "_")


def load(folder, name, columns, cycles):
    wave = read_waveform(folder / f"{name}.txt")
    for column in columns:
        if column not in wave and flattened(column) in wave:
            wave[column] = wave[flattened(column)]
    missing = [column for column in ["time", *columns] if column not in wave]
    if missing:
        raise MeasurementError(f"{wave.path} has no column {' '.join(missing)} (it has {' '.join(wave)})")
    check_coverage(wave, cycles)
    return wave


def search_times(wave, cycles, threshold, block=patterns.TAG):
    """The largest precharge time and the largest evaluate time of the schedule, in s.

    Precharge runs from pre_n falling through vdd/2 to a line that was below vdd/2 reaching
    90 % of vdd; evaluate from se rising through vdd/2 to the match output of a word that
    misses in one bit falling through vdd/2. A line that does not get there within its cycle
    counts until the cycle's end."""
    time = wave["time"]
    pre_falls = crossings(time, wave["v(pre_n)"], threshold, rising=False)
    se_rises = crossings(time, wave["v(se)"], threshold, rising=True)
    lines = {word: crossings(time, wave[f"v(xdut.ml{word})"], 2 * PRECHARGED * threshold, rising=True)
             for word in range(block.words)}
    outputs = {word: crossings(time, wave[f"v(match{word})"], threshold, rising=False)
               for word in range(block.words)}
    precharge, evaluate = [], []

    for cycle, memory in patterns.stored_at_searches(cycles, block):
        start, stop = at(cycle, 0, cycle.length)
        se_rise = first_after(se_rises, start, stop)
        if se_rise == stop:
            raise MeasurementError(f"se does not rise in the search at {start:g} s")
        # before the first search pre_n has been low from the start
        falls = pre_falls[:bisect.bisect_left(pre_falls, se_rise)]

        for word in range(block.words):
            if falls and sample(time, wave[f"v(xdut.ml{word})"], falls[-1]) < threshold:
                precharge.append(first_after(lines[word], falls[-1], stop) - falls[-1])
            if bin(memory[word] ^ cycle.data).count("1") == 1:
                evaluate.append(first_after(outputs[word], se_rise, stop) - se_rise)

    if not precharge or not evaluate:
        raise MeasurementError("the schedule has no precharge of a low line or no single-bit miss")
    return max(precharge), max(evaluate)


def word_errors(wave, cycle, threshold, block):
    time = wave["time"]
    errors = 0
    for word in range(block.words):
        high = sample(time, wave[f"v(match{word})"], *at(cycle, block.match_sample_ns)) > threshold
        errors += high != (word in cycle.matches)
    return errors


def extreme_energies(wave, searches, block):
    """Energy of each extreme key searched right after the other one, missing every word:
    such a search swings every search line."""
    misses = {}
    for previous, cycle in zip(searches, searches[1:]):
        if (previous.start + previous.length == cycle.start and not cycle.matches
                and {previous.data, cycle.data} == {0, block.full}):
            misses[cycle.data] = energy(wave, *at(cycle, 0, cycle.length))
    if len(misses) != 2:
        raise MeasurementError("the schedule lacks the all-zero search after an all-one search "
                               "or the all-one search after an all-zero one, each missing every word")
    return max(misses.values())


def measure_search(folder, block=patterns.TAG):
    return (measure_tag_search if block.synapse else measure_array_search)(folder, block)


def measure_tag_search(folder, block):
    cycles = patterns.search_schedule(block)
    wave = load(folder, "search", block.search_vectors, cycles)
    time, node, iout = wave["time"], wave["v(xdut.v1)"], wave["i(viout)"]
    threshold = logic_threshold(wave)
    errors, synapse_errors, steps, peaks = 0, 0, [], []
    searches = [cycle for cycle in cycles if cycle.kind == "search"]

    for cycle in searches:
        errors += word_errors(wave, cycle, threshold, block)

        if cycle.event and cycle.matches:
            steps.append(step(time, node, *at(cycle, *STEP_NS)))
            peaks.append(peak(time, iout, *at(cycle, *PEAK_NS)))
            synapse_errors += steps[-1] < MATCHED_STEP_V or peaks[-1] < IOUT_PEAK_A
        elif cycle.event:
            synapse_errors += abs(step(time, node, *at(cycle, *STEP_NS))) >= STRAY_STEP_V
        elif cycle.matches:
            synapse_errors += abs(step(time, node, *at(cycle, *QUIET_NS))) >= STRAY_STEP_V

    costliest = extreme_energies(wave, searches, block)
    if not steps:
        raise MeasurementError("the schedule has no matched event")
    precharge, evaluate = search_times(wave, cycles, threshold, block)
    return [("errors", errors + synapse_errors), ("synapse_errors", synapse_errors),
            ("matched_step_v", min(steps)), ("iout_peak_na", min(peaks) * 1e9),
            ("cycle_ns", block.search_cycle_ns), ("precharge_ns", precharge * 1e9),
            ("evaluate_ns", evaluate * 1e9), ("time_ns", (precharge + evaluate) * 1e9),
            ("energy_pj", costliest * 1e12)]


def strobe_wrong(time, strobe, cycle, threshold, block):
    """Whether syn_in leaves low while evt is low (from se's rise to the end of the search
    phase), or disagrees over the top of evt with a latched match."""
    def levels(*offsets):
        return [level for _, level in span(time, [strobe], *at(cycle, *offsets))]

    if max(levels(block.search_precharge_ns[1], block.search_cycle_ns)) >= threshold:
        return True
    if not cycle.event:
        return False
    top = levels(block.event_ns[0] + STROBE_SETTLE_NS, block.event_ns[1])
    if cycle.latch and cycle.matches:
        return min(top) <= threshold
    return max(top) >= threshold


def measure_array_search(folder, block):
    """The array has no synapse, so its gated strobe syn_in is judged in place of C1's step."""
    cycles = patterns.search_schedule(block)
    wave = load(folder, "search", block.search_vectors, cycles)
    time, strobe = wave["time"], wave["v(syn_in)"]
    threshold = logic_threshold(wave)
    errors, strobe_errors = 0, 0
    searches = [cycle for cycle in cycles if cycle.kind == "search"]

    for cycle in searches:
        errors += word_errors(wave, cycle, threshold, block)
        strobe_errors += strobe_wrong(time, strobe, cycle, threshold, block)

    if not any(cycle.event and cycle.latch and cycle.matches for cycle in searches):
        raise MeasurementError("the schedule has no matched event")
    costliest = extreme_energies(wave, searches, block)
    precharge, evaluate = search_times(wave, cycles, threshold, block)
    return [("errors", errors + strobe_errors), ("strobe_errors", strobe_errors),
            ("cycle_ns", block.search_cycle_ns), ("precharge_ns", precharge * 1e9),
            ("evaluate_ns", evaluate * 1e9), ("time_ns", (precharge + evaluate) * 1e9),
            ("energy_pj", costliest * 1e12),
            ("energy_fj_per_bit", costliest / (block.words * block.bits) * 1e15)]


def reached(time, values, level, start, stop):
    """First moment from `start` to `stop` at which `values` stands at `level` or above, or None."""
    rows = span(time, [values], start, stop)
    if rows[0][1] >= level:
        return start
    for (before, low), (moment, value) in zip(rows, rows[1:]):
        if value >= level:
            return before + (level - low) / (value - low) * (moment - before)
    return None


def settled(time, values, start, stop):
    """The moment from which `values` stays at 0 or above until `stop`, or None if it ends below."""
    rows = span(time, [values], start, stop)
    moment = start if rows[0][1] >= 0 else None
    for (before, low), (now, value) in zip(rows, rows[1:]):
        if value < 0:
            moment = None
        elif low < 0:
            moment = before + low / (low - value) * (now - before)
    return moment


def nodes(wave, word, bit, value):
    """(the node that holds 0, the node that holds 1) of a cell storing `value`, q low for a 1."""
    q, qb = (wave[f"v(xdut.xbit_{word}_{bit}.{node})"] for node in ("q", "qb"))
    return (q, qb) if value else (qb, q)


def write_times(wave, cycles, threshold, block=patterns.TAG):
    """wl through vdd/2 to the crossing of q and qb, in ns, for every cell that a write flips.

    A cell is written once its nodes stand on their new sides of vdd/2 for the rest of the
    cycle. One not written before wl falls back through vdd/2 reads the rest of its cycle."""
    time = wave["time"]
    memory, times = [None] * block.words, []
    for cycle in cycles:
        if cycle.kind != "write":
            continue
        before, memory[cycle.word] = memory[cycle.word], cycle.data
        if before is None:
            continue
        start, falling, stop = at(cycle, 0, block.write_line_ns[1], block.cycle_ns)
        line = wave[f"v(wl{cycle.word})"]
        opened = reached(time, line, threshold, start, stop)
        closed = reached(time, [-level for level in line], -threshold, falling, stop)
        if opened is None or closed is None:
            raise MeasurementError(f"wl{cycle.word} does not pass vdd/2 both ways in the write at {cycle.start} ns")
        for bit in range(block.bits):
            value = cycle.data >> bit & 1
            if value == before >> bit & 1:
                continue
            low, high = nodes(wave, cycle.word, bit, value)
            apart = [min(one - threshold, threshold - zero) for zero, one in zip(low, high)]
            written = settled(time, apart, opened, stop)
            if written is None or written > closed:
                times.append((stop - opened) * 1e9)
                continue
            difference = [one - zero for zero, one in zip(low, high)]
            times.append((settled(time, difference, opened, stop) - opened) * 1e9)
    if not times:
        raise MeasurementError("the memory schedule has no write that flips a cell")
    return times


def measure_memory(folder, block=patterns.TAG):
    cycles = patterns.memory_schedule(block)
    wave = load(folder, "memory", block.memory_vectors, cycles)
    time = wave["time"]
    threshold = logic_threshold(wave)
    errors, swings, rises = 0, [], []

    for cycle in cycles:
        if cycle.kind != "read":
            continue
        moment = seconds(cycle.start + block.read_sample_ns)
        window = at(cycle, block.read_line_ns[0], block.read_line_ns[1] + patterns.EDGE_NS)
        for bit in range(block.bits):
            value = cycle.data >> bit & 1
            high = sample(time, wave[f"v(rd{bit})"], moment) > threshold
            errors += high != bool(value)

            lines = [sample(time, wave[f"v(xdut.{line}{bit})"], moment) for line in ("bl", "blb")]
            swings.append(abs(lines[0] - lines[1]))

            # the rise over the level before wl opens
            low, _ = nodes(wave, cycle.word, bit, value)
            rows = span(time, [low], *window)
            rises.append(max(level for _, level in rows) - rows[0][1])

    total = energy(wave, seconds(cycles[0].start), seconds(cycles[-1].start + block.cycle_ns))
    return [("errors", errors), ("cycle_ns", block.cycle_ns), ("energy_pj", total / len(cycles) * 1e12),
            ("read_swing_v", min(swings)), ("read_disturb_v", max(rises)),
            ("write_time_ns", max(write_times(wave, cycles, threshold, block)))]


MEASURES = {"search": measure_search, "memory": measure_memory}


def main(argv=None):
    """`python -m sadel.cam.measure BENCH [--block NAME] [--dir DIR]`: the figures of one bench's run folder."""
    parser = Parser(prog="sadel.cam.measure", description=__doc__)
    parser.add_argument("bench", choices=MEASURES)
    parser.add_argument("--block", choices=patterns.NAMED, default=patterns.TAG.name)
    parser.add_argument("--dir", help="run folder holding the wrdata files (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give --dir or set SIGNOFF_DIR")
    return emit(lambda: MEASURES[args.bench](Path(folder), patterns.NAMED[args.block]))


if __name__ == "__main__":
    sys.exit(main())
