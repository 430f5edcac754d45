"""Figures of the integrate-and-fire neuron's testbenches, read from ngspice wrdata files."""

import argparse
import bisect
import math
import os
import sys
from pathlib import Path

# the membrane has left reset once it is this far above its lowest value
RESET_RISE_V = 5e-3


class MeasurementError(RuntimeError):
    pass


class Waveform(dict):
    path = "the waveform"

    def __missing__(self, name):
        raise MeasurementError(f"{self.path} has no column {name} (it has {' '.join(self)})")


def to_float(text):
    try:
        return float(text)
    except ValueError:
        return math.nan


def read_waveform(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read waveform {path}: {error.strerror}") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasurementError(f"{path} is empty")
    names = rows[0][1]
    if "time" not in names:
        raise MeasurementError(f"{path} has no time column in its header")

    table = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number} has {len(fields)} fields, the header {len(names)}")
        table.append([to_float(field) for field in fields])
        if not all(map(math.isfinite, table[-1])):
            raise MeasurementError(f"{path}:{number} has a field that is not a finite number")
    if len(table) < 2:
        raise MeasurementError(f"{path} has {len(table)} time points, at least 2 are needed")

    wave = Waveform((name, list(column)) for name, column in zip(names, zip(*table)))
    wave.path = path
    time = wave["time"]
    for index in range(1, len(time)):
        if time[index] <= time[index - 1]:
            raise MeasurementError(f"{path}:{rows[index + 1][0]}: time {time[index]:g} s does not increase")
    return wave


def crossing_time(time, index, before, after):
    return time[index - 1] + before / (before - after) * (time[index] - time[index - 1])


def rising_edges(time, values, level, rearm):
    """Times at which `values` rises through `level`, interpolated between samples.

    After an edge the signal must fall below `rearm` before the next edge counts,
    so ringing around the level gives one edge.
    """
    edges = []
    armed = values[0] < level
    for index in range(1, len(time)):
        before, value = values[index - 1], values[index]
        if armed and before < level <= value:
            edges.append(crossing_time(time, index, before - level, value - level))
            armed = False
        elif value < rearm:
            armed = True
    return edges


def first_crossing(time, values, level, after, rising):
    start = max(bisect.bisect_left(time, after), 1)
    for index in range(start, len(time)):
        before, value = values[index - 1] - level, values[index] - level
        if (before < 0 <= value) if rising else (before > 0 >= value):
            moment = crossing_time(time, index, before, value)
            if moment > after:
                return moment
    return None


def supply_level(wave):
    """The mean of v(vdd), which must be positive."""
    supply = wave["v(vdd)"]
    vdd = sum(supply) / len(supply)
    if vdd <= 0:
        raise MeasurementError(f"mean v(vdd) of {getattr(wave, 'path', 'the waveform')} is {vdd:g} V")
    return vdd


def spike_times(wave):
    """Rising edges of v(vout) through half the mean of v(vdd), re-armed below a quarter of it."""
    vdd = supply_level(wave)
    return rising_edges(wave["time"], wave["v(vout)"], vdd / 2, vdd / 4)


def rate(spikes, start, stop):
    """Firing rate in Hz of the spikes at `start` <= t <= `stop`, 0 with fewer than two.

    The rate counts the whole intervals between the first and the last spike of the
    window over their span, so it is not quantised by the window's length.
    """
    inside = sorted(moment for moment in spikes if start <= moment <= stop)
    if len(inside) < 2:
        return 0.0
    return (len(inside) - 1) / (inside[-1] - inside[0])


def linearity_deviation_pct(currents, rates):
    """Largest |f - fit| / fit in percent, fit being the least-squares line with free intercept.

    A step that did not fire, or a fit that is not positive at some step, is a full
    miss of 100 %.
    """
    currents, rates = list(currents), list(rates)
    if len(currents) != len(rates) or len(currents) < 3:
        raise MeasurementError(f"a linearity fit needs 3 or more pairs, not {len(currents)} and {len(rates)}")
    if min(rates) <= 0:
        return 100.0

    mean_current, mean_rate = sum(currents) / len(currents), sum(rates) / len(rates)
    spread = sum((current - mean_current) ** 2 for current in currents)
    if spread == 0:
        raise MeasurementError("a linearity fit needs more than one current")
    slope = sum((current - mean_current) * (value - mean_rate)
                for current, value in zip(currents, rates)) / spread
    fits = [mean_rate + slope * (current - mean_current) for current in currents]
    if min(fits) <= 0:
        return 100.0
    return max(abs(value - fit) / fit for value, fit in zip(rates, fits)) * 100


def isi_shift_pct(isi_with, isi_without):
    """|isi_with / isi_without - 1| in percent, 100 when either interval is 0 or missing."""
    if not isi_with or not isi_without:
        return 100.0
    return abs(isi_with / isi_without - 1) * 100


def refractory_periods(wave, start, stop):
    """Refractory periods in seconds of the spikes whose v(vout) edge lies in [start, stop].

    A period runs from the spike end, where v(vmem) falls through v(vthr), to the
    membrane leaving reset, where it rises 5 mV above its lowest value before the
    next spike. Spikes whose period does not complete inside the data are skipped.
    """
    time, vmem = wave["time"], wave["v(vmem)"]
    margin = [membrane - threshold for membrane, threshold in zip(vmem, wave["v(vthr)"])]
    spikes, periods = spike_times(wave), []
    for spike, bound in zip(spikes, spikes[1:] + [time[-1]]):
        end = first_crossing(time, margin, 0.0, spike, rising=False) if start <= spike <= stop else None
        if end is None:
            continue
        samples = range(bisect.bisect_right(time, end), bisect.bisect_right(time, bound))
        lowest = min(samples, key=vmem.__getitem__, default=None)
        if lowest is None:
            continue
        leave = first_crossing(time, vmem, vmem[lowest] + RESET_RISE_V, time[lowest], rising=True)
        if leave is not None:
            periods.append(leave - end)
    return periods




def high_times(wave, start, stop):
    """t_high in seconds of the spikes whose v(vout) edge lies in [start, stop].

    t_high runs from the membrane's peak after the spike's edge to its fall through
    v(vthr). A spike whose membrane has not fallen by the end of the data is skipped.
    """
    time, vmem = wave["time"], wave["v(vmem)"]
    margin = [membrane - threshold for membrane, threshold in zip(vmem, wave["v(vthr)"])]
    periods = []
    for spike in spike_times(wave):
        if not start <= spike <= stop:
            continue
        fall = first_crossing(time, margin, 0.0, spike, rising=False)
        if fall is None:
            continue
        samples = range(bisect.bisect_left(time, spike), bisect.bisect_right(time, fall))
        peak = max(samples, key=vmem.__getitem__, default=None)
        if peak is not None:
            periods.append(fall - time[peak])
    return periods


def pulse_widths(wave, start, stop):
    """Time that v(vout) stays above half of v(vdd), for the spikes whose edge lies in [start, stop]."""
    time, vout = wave["time"], wave["v(vout)"]
    half = supply_level(wave) / 2
    widths = []
    for spike in spike_times(wave):
        end = first_crossing(time, vout, half, spike, rising=False) if start <= spike <= stop else None
        if end is not None:
            widths.append(end - spike)
    return widths


def fall_rates(wave, start, stop):
    """Slope in V/s of v(vout)'s fall from two thirds to one third of v(vdd), per spike in [start, stop]."""
    time, vout = wave["time"], wave["v(vout)"]
    vdd = supply_level(wave)
    slopes = []
    for spike in spike_times(wave):
        if not start <= spike <= stop:
            continue
        upper = first_crossing(time, vout, 2 * vdd / 3, spike, rising=False)
        lower = first_crossing(time, vout, vdd / 3, spike, rising=False) if upper is not None else None
        if lower is not None and lower > upper:
            slopes.append(vdd / 3 / (lower - upper))
    return slopes


def mean_period(periods):
    return sum(periods) / len(periods) if periods else None


def range_ratio(periods_by_current):
    """(longest / shortest, longest, shortest) over the steps' mean refractory periods.

    A step without a period makes the ratio 0, so the row fails, while longest and
    shortest still come from the steps that have one.
    """
    figures = [mean_period(periods) for periods in periods_by_current.values()]
    present = [figure for figure in figures if figure is not None]
    if not present:
        raise MeasurementError("no step has a refractory period")
    longest, shortest = max(present), min(present)
    if shortest <= 0:
        raise MeasurementError(f"refractory period {shortest:g} s is not positive")
    ratio = longest / shortest if len(present) == len(figures) else 0.0
    return ratio, longest, shortest


def measure_rate(folder, args):
    (start, stop), figures, rates, lowest = args.window, [], [], math.inf
    for label, _ in args.currents:
        wave = read_waveform(folder / f"rate_{label}n.txt")
        rates.append(rate(spike_times(wave), start, stop))
        figures.append((f"rate_{label}n_khz", rates[-1] / 1e3))
        inside = [value for moment, value in zip(wave["time"], wave["v(vmem)"]) if start <= moment <= stop]
        if not inside:
            raise MeasurementError(f"{wave.path} has no sample between {start:g} s and {stop:g} s")
        lowest = min(lowest, *inside)
    deviation = linearity_deviation_pct([current for _, current in args.currents], rates)
    return figures + [("deviation_pct", deviation), ("vmem_min_v", lowest)]


def measure_ripple(folder, args):
    isi = {}
    for case in ("on", "off"):
        frequency = rate(spike_times(read_waveform(folder / f"ripple_{case}.txt")), *args.window)
        isi[case] = 1 / frequency if frequency else 0.0
    return [("isi_us", isi["off"] * 1e6), ("isi_ripple_us", isi["on"] * 1e6),
            ("isi_shift_pct", isi_shift_pct(isi["on"], isi["off"]))]


def measure_refractory(folder, args):
    steps = {label: refractory_periods(read_waveform(folder / f"refractory_{label}n.txt"), *args.window)
             for label, _ in args.currents}
    ratio, longest, shortest = range_ratio(steps)
    figures = [(f"refractory_{label}n_us", mean_period(periods) * 1e6)
               for label, periods in steps.items() if periods]
    for label, _ in args.currents:
        slopes = fall_rates(read_waveform(folder / f"refractory_{label}n.txt"), *args.window)
        if slopes:
            figures.append((f"fall_{label}n_mv_per_us", sum(slopes) / len(slopes) * 1e-3))
    return figures + [("refractory_long_us", longest * 1e6), ("refractory_short_us", shortest * 1e6),
                      ("range_ratio", ratio)]


def measure_rest(folder, args):
    wave = read_waveform(folder / "rest.txt")
    start, stop = args.window
    # a run that ended early would count no spike where it never looked
    if wave["time"][-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"{wave.path} ends at {wave['time'][-1]:g} s, before the window's {stop:g} s")
    return [("spikes", sum(start <= spike <= stop for spike in spike_times(wave)))]


def measure_pulse(folder, args):
    # imported here because the sizing module imports this one
    from dataclasses import replace

    from .sizing import DESIGN, t_high
    figures, nominal = [], None
    ir_na = DESIGN.ir * 1e9
    for label, current in args.currents:
        wave = read_waveform(folder / f"pulse_{label}n.txt")
        highs, widths = high_times(wave, *args.window), pulse_widths(wave, *args.window)
        if not highs or not widths:
            raise MeasurementError(f"{wave.path} has no whole spike between {args.window[0]:g} s "
                                   f"and {args.window[1]:g} s")
        figures += [(f"t_high_{label}n_us", mean_period(highs) * 1e6),
                    (f"width_{label}n_us", mean_period(widths) * 1e6)]
        if math.isclose(current, ir_na):
            nominal, vdd = mean_period(highs), supply_level(wave)
    if nominal is None:
        raise MeasurementError(f"no step is at the sizing module's Ir of {ir_na:g} nA")
    # the full form at the supply of the run, since the feedback step scales with it
    full = t_high(replace(DESIGN, vdd=vdd), args.iinj * 1e-9)
    return figures + [("t_high_full_us", full * 1e6), ("t_high_ratio", nominal / full)]


MEASURES = {"rate": measure_rate, "ripple": measure_ripple, "refractory": measure_refractory,
            "rest": measure_rest, "pulse": measure_pulse}


def parse_currents(text):
    labels = [label.strip() for label in text.split(",")]
    if not all(0 < to_float(label) < math.inf for label in labels):
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of positive currents in nA")
    return [(label, float(label)) for label in labels]


def positive(text):
    value = to_float(text)
    if not 0 < value < math.inf:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number")
    return value


def parse_window(text):
    window = [to_float(part) for part in text.split(",")]
    if len(window) != 2 or not window[0] < window[1] or math.isinf(window[1] - window[0]):
        raise argparse.ArgumentTypeError(f"{text!r} is not START,STOP in seconds, START before STOP")
    return tuple(window)


class Parser(argparse.ArgumentParser):
    # usage errors exit 1 like every other failure, not argparse's 2
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"{self.prog}: error: {message}\n")


def main(argv=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="run folder holding the wrdata files (default: $SIGNOFF_DIR)")
    common.add_argument("--window", type=parse_window, required=True, metavar="START,STOP", help="seconds")
    parser = Parser(prog="sadel.neuron.measure", description=__doc__)
    benches = parser.add_subparsers(dest="bench", required=True)
    for name in MEASURES:
        bench = benches.add_parser(name, parents=[common])
        if name not in ("ripple", "rest"):
            bench.add_argument("--currents", type=parse_currents, required=True, metavar="N,N,...",
                               help="steps in nA, as written in the file names")
        if name == "pulse":
            bench.add_argument("--iinj", type=positive, required=True, metavar="N", help="input current in nA")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give --dir or set SIGNOFF_DIR")
    return emit(lambda: MEASURES[args.bench](Path(folder), args))


def bench_main(prog, description, measures, argv=None):
    """`python -m PROG BENCH [--dir DIR]`: the figures of one bench's run folder."""
    parser = Parser(prog=prog, description=description)
    parser.add_argument("bench", choices=measures)
    parser.add_argument("--dir", help="run folder holding the wrdata files (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give --dir or set SIGNOFF_DIR")
    return emit(lambda: measures[args.bench](Path(folder)))


def emit(compute):
    """Print the figures that `compute()` returns, or its error; returns the exit status."""
    try:
        figures = compute()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
