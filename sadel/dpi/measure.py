"""Figures of the DPI synapse's testbenches, read from ngspice wrdata files."""

import bisect
import statistics
import sys

from ..neuron.measure import (MeasurementError, bench_main, first_crossing, linearity_deviation_pct,
                              read_waveform, rising_edges)
from .benches import POWER_UP_RAMP

# decay
QUIET_S = 1e-3
DECAY_START_S = 1e-3
DECAY_FROM = 0.6
DECAY_TO = 0.22

# event trains
RATES_HZ = (20, 50, 100, 200)
DRIVE_HZ = 100
DRIVES = ("low", "high", "nominal")
SPACING_TOLERANCE = 0.01
BLOCK_PERIODS = 10
SETTLED_CHANGE = 0.01
# a change under this also counts as settled: picoamps are far under the drive rows' nanoamps,
# and a mean that small wanders by more than 1 % between blocks on the solver's tolerance alone
SETTLED_FLOOR_A = 1e-12
# two whole blocks, since the first one has none before it to settle against
MIN_EVENTS = 2 * BLOCK_PERIODS + 1

# after power-up, from the end of the ramp
POWER_UP_WINDOW_S = (0.5, 1.0)


def events(wave):
    """Rising crossings of syn through half its largest value, re-armed below that level."""
    strobe = wave["syn"]
    level = max(strobe) / 2
    # without a positive sample half the largest value is no level to cross
    if level <= 0:
        return []
    return rising_edges(wave["time"], strobe, level, level)


def value_at(wave, values, moment):
    time = wave["time"]
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"{wave.path} runs from {time[0]:g} s to {time[-1]:g} s, not to {moment:g} s")
    index = bisect.bisect_left(time, moment)
    if time[index] == moment:
        return values[index]
    start, stop = time[index - 1], time[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (moment - start) / (stop - start)


def mean(wave, values, start, stop):
    """Time-weighted mean of `values` from `start` to `stop`, the ends interpolated."""
    time = wave["time"]
    inner = range(bisect.bisect_right(time, start), bisect.bisect_left(time, stop))
    points = [(start, value_at(wave, values, start))]
    points += [(time[index], values[index]) for index in inner]
    points.append((stop, value_at(wave, values, stop)))
    # summed about the first value, so that a flat wave gives back exactly its level and a
    # step taken against it is exactly 0
    reference = points[0][1]
    area = sum((moment - before) * (value + last - 2 * reference) / 2
               for (before, last), (moment, value) in zip(points, points[1:]))
    return reference + area / (stop - start)


def decay_time(path):
    """t22 - t60 in s of iout's decay after the last event, both taken against the quiet start's mean."""
    wave = read_waveform(path)
    time, iout = wave["time"], wave["iout"]
    moments = events(wave)
    if not moments:
        raise MeasurementError(f"{path} has no event")
    quiet = moments[0] - time[0]
    if quiet < QUIET_S:
        raise MeasurementError(f"{path} is quiet for {quiet * 1e3:g} ms before its first event, "
                               f"at least {QUIET_S * 1e3:g} ms are needed")
    settled = mean(wave, iout, time[0], moments[0])

    start = moments[-1] + DECAY_START_S
    step = value_at(wave, iout, start) - settled
    if step <= 0:
        raise MeasurementError(f"iout in {path} is {step:g} A above its settled value "
                               f"{DECAY_START_S * 1e3:g} ms after the last event, so it has no decay")

    upper = first_crossing(time, iout, settled + DECAY_FROM * step, start, rising=False)
    lower = None if upper is None else first_crossing(time, iout, settled + DECAY_TO * step, upper, rising=False)
    if lower is None:
        share = DECAY_FROM if upper is None else DECAY_TO
        raise MeasurementError(f"iout in {path} does not fall to {share * 100:g} % of its step before the file ends")
    return lower - upper


def event_train(wave, rate):
    """Event times of a bench at `rate` Hz, after a check of their number and median spacing."""
    moments = events(wave)
    if len(moments) < MIN_EVENTS:
        raise MeasurementError(f"{wave.path} has {len(moments)} events, at least {MIN_EVENTS} are needed")
    spacing = statistics.median([after - before for before, after in zip(moments, moments[1:])])
    period = 1 / rate
    if abs(spacing - period) > SPACING_TOLERANCE * period:
        raise MeasurementError(f"the median event spacing in {wave.path} is {spacing * 1e3:g} ms, "
                               f"more than {SPACING_TOLERANCE * 100:g} % off {period * 1e3:g} ms")
    return moments


def settled_block(wave, moments):
    """(start, stop, mean of iout) of the first ten-period block within 1 % of the block before it.

    Blocks are whole runs of ten event periods counted from the first event, and the
    change is taken relative to the later block.
    """
    iout, previous = wave["iout"], None
    for index in range(0, len(moments) - BLOCK_PERIODS, BLOCK_PERIODS):
        start, stop = moments[index], moments[index + BLOCK_PERIODS]
        level = mean(wave, iout, start, stop)
        if previous is not None and abs(level - previous) < max(SETTLED_CHANGE * abs(level), SETTLED_FLOOR_A):
            return start, stop, level
        previous = level
    raise MeasurementError(f"no mean of iout over {BLOCK_PERIODS} periods in {wave.path} comes within "
                           f"{SETTLED_CHANGE * 100:g} % or {SETTLED_FLOOR_A * 1e12:g} pA of the one before it")


def settled_mean(path, rate):
    wave = read_waveform(path)
    return settled_block(wave, event_train(wave, rate))[2]


def measure_decay(folder):
    return [(f"tau_{name}_ms", decay_time(folder / f"decay_{name}.txt") * 1e3) for name in ("short", "long")]


def measure_rate(folder):
    means = [settled_mean(folder / f"rate_{rate}.txt", rate) for rate in RATES_HZ]
    figures = [(f"mean_{rate}hz_na", level * 1e9) for rate, level in zip(RATES_HZ, means)]
    # current against rate, so the rates go where the neuron puts its currents
    return figures + [("deviation_pct", linearity_deviation_pct(RATES_HZ, means))]


def measure_drive(folder):
    return [(f"{name}_na", settled_mean(folder / f"drive_{name}.txt", DRIVE_HZ) * 1e9) for name in DRIVES]


def measure_supply(folder):
    wave = read_waveform(folder / "supply.txt")
    start, stop, iout = settled_block(wave, event_train(wave, DRIVE_HZ))
    quiescent = [supply - output for supply, output in zip(wave["ivdd"], wave["iout"])]
    return [("ivdd_na", mean(wave, quiescent, start, stop) * 1e9), ("iout_na", iout * 1e9)]


def quiet(path):
    wave = read_waveform(path)
    moments = events(wave)
    if moments:
        raise MeasurementError(f"{wave.path} has an event at {moments[0]:g} s, a rest run must have none")
    return wave


def measure_rest(folder):
    wave = quiet(folder / "rest.txt")
    time = wave["time"]
    return [("iout_pa", mean(wave, wave["iout"], time[0], time[-1]) * 1e12)]


def measure_power_up(folder):
    wave = quiet(folder / "power_up.txt")
    start, stop = (POWER_UP_RAMP + moment for moment in POWER_UP_WINDOW_S)
    return [("iout_pa", mean(wave, wave["iout"], start, stop) * 1e12)]


MEASURES = {"decay": measure_decay, "rate": measure_rate, "drive": measure_drive, "supply": measure_supply,
            "rest": measure_rest, "power_up": measure_power_up}


def main(argv=None):
    return bench_main("sadel.dpi.measure", __doc__, MEASURES, argv)


if __name__ == "__main__":
    sys.exit(main())
