import bisect
import math
import shutil
from pathlib import Path

import pytest

from conftest import run_module, write_wave
from sadel.dpi import measure

ROOT = Path(__file__).resolve().parents[1]
GARBLED = ROOT / "tests" / "cases" / "dpi" / "garbled.txt"
NAMES = ("time", "iout", "syn")
SUPPLY_NAMES = ("time", "iout", "syn", "ivdd")
RATES = (20, 50, 100, 200)

STROBE_V = 3.3
STROBE_S = 40e-9
# syn rises over 2 ns centred on the event, so it crosses half the strobe on the event time
EDGE_S = 1e-9

# pulse trains
BASE_A = 0.2e-9
TAU_S = 1e-3
DRIVE_STEPS_A = {"low": 10e-9, "high": 100e-9, "nominal": 40e-9}

# decay benches
DECAY_TAUS_S = {"short": 2e-3, "long": 60e-3}
DECAY_STEP_A = 0.5e-9
TAU_RATIO = math.log(0.6 / 0.22)


def clear_of_strobes(events, moment):
    index = bisect.bisect_right(events, moment + 0.1e-6) - 1
    return index < 0 or moment > events[index] + 0.2e-6


def wave_rows(events, stop, step, columns, dense=None):
    """Rows of time, syn and each of `columns` (functions of time), on a grid of `step` to `stop`.

    Each strobe gets its own edges, and `dense` adds 50 samples per `dense` seconds over
    the 8 * `dense` after every event.
    """
    moments = [index * step for index in range(int(stop / step) + 1)] + [stop]
    if dense:
        moments += [event + dense * index / 50 for event in events for index in range(1, 400)]
    moments = [moment for moment in moments if moment <= stop and clear_of_strobes(events, moment)]
    moments += [event + offset for event in events
                for offset in (-EDGE_S, EDGE_S, STROBE_S - EDGE_S, STROBE_S + EDGE_S)]

    rows, last = [], -math.inf
    for moment in sorted(moments):
        # points from neighbouring events can meet, and would print as one time
        if moment - last < 1e-9:
            continue
        index = bisect.bisect_right(events, moment) - 1
        strobe = STROBE_V if index >= 0 and moment <= events[index] + STROBE_S else 0.0
        rows.append((moment, columns[0](moment), strobe, *(column(moment) for column in columns[1:])))
        last = moment
    return rows


def event_times(rate, count, stretch=1.0, first=2e-3):
    return [first + index * stretch / rate for index in range(count)]


def pulse_train(events, base, step, tau):
    """iout of a first-order integrator resting at `base`, lifted by `step` at each event."""
    heights = []
    for index, event in enumerate(events):
        carried = heights[-1] * math.exp(-(event - events[index - 1]) / tau) if heights else 0.0
        heights.append(step + carried)

    def iout(moment):
        index = bisect.bisect_right(events, moment) - 1
        return base if index < 0 else base + heights[index] * math.exp(-(moment - events[index]) / tau)
    return iout


def train_mean(base, step, tau, rate, block):
    # the periods of a train from rest fill up as 1 - q^(k+1), q being the decay over one period
    period = 1 / rate
    q = math.exp(-period / tau)
    return base + step * tau / period * (1 - q ** (10 * block + 1) * (1 - q ** 10) / (10 * (1 - q)))


def staircase(events, levels):
    """iout held at levels[j] through the j-th block of ten periods, the last level to the end."""
    def iout(moment):
        index = max(bisect.bisect_right(events, moment) - 1, 0)
        return levels[min(index // 10, len(levels) - 1)]
    return iout


def write_train(path, events, iout, dense=None, ivdd=None):
    period = events[1] - events[0]
    columns = [iout] if ivdd is None else [iout, ivdd]
    # the grid carries each decay's tail past its dense samples
    step = dense / 4 if dense else period / 4
    rows = wave_rows(events, events[-1] + period, step, columns, dense)
    write_wave(path, NAMES if ivdd is None else SUPPLY_NAMES, rows)


def rate_set(folder, means_na=None, stretches=None, counts=None):
    # iout flat at its mean, so every block is settled
    means_na = means_na or dict(zip(RATES, (1, 2.5, 5, 10)))
    stretches, counts = stretches or {}, counts or {}
    for rate in RATES:
        events = event_times(rate, counts.get(rate, 21), stretches.get(rate, 1.0))
        write_train(folder / f"rate_{rate}.txt", events, staircase(events, [means_na[rate] * 1e-9]))


def drive_set(folder, nominal_levels_na=None):
    # with nominal levels given, low and high are flat at 1 nA
    for name, step in DRIVE_STEPS_A.items():
        if nominal_levels_na:
            events = event_times(100, 41)
            levels = nominal_levels_na if name == "nominal" else [1]
            write_train(folder / f"drive_{name}.txt", events, staircase(events, [level * 1e-9 for level in levels]))
        else:
            events = event_times(100, 21)
            write_train(folder / f"drive_{name}.txt", events, pulse_train(events, BASE_A, step, TAU_S), dense=TAU_S)


def decay_rows(tau, quiet=2e-3, step=DECAY_STEP_A, stop=None):
    events = event_times(100, 20, first=quiet)
    start = events[-1] + 1e-3
    stop = stop if stop is not None else start + 3 * tau
    return wave_rows(events, stop, tau / 50, [pulse_train(events, 1e-9, step, tau)])


def decay_set(folder, **changes):
    # `changes` apply to the short file
    for name, tau in DECAY_TAUS_S.items():
        rows = decay_rows(tau, **(changes if name == "short" else {}))
        write_wave(folder / f"decay_{name}.txt", NAMES, rows)


def twenty_two_pct(tau, quiet=2e-3):
    return quiet + 0.19 + 1e-3 + tau * math.log(1 / 0.22)


def measured(capsys, bench, folder):
    """Figures of a bench that passes, by name in printed order."""
    status = measure.main([bench, "--dir", str(folder)])
    out, err = capsys.readouterr()
    assert status == 0, err
    pairs = [line.split(" = ") for line in out.splitlines()]
    assert all(len(pair) == 2 for pair in pairs), out
    return {name: float(value) for name, value in pairs}


def failure(capsys, bench, folder):
    """stderr of a bench that fails, which must print no figures."""
    status = measure.main([bench, "--dir", str(folder)])
    out, err = capsys.readouterr()
    assert status == 1
    assert out == ""
    assert err.startswith("error: ")
    return err


# events

def test_events_count_each_strobe_once(tmp_path):
    # the first strobe dips to 2 V and stays above the level, the lower second one still
    # counts, and the third stays under half the largest
    rows = [(0, 0, 0), (1e-6, 0, 3.3), (2e-6, 0, 2.0), (3e-6, 0, 3.3), (4e-6, 0, 0), (5e-6, 0, 0),
            (6e-6, 0, 2.2), (7e-6, 0, 0), (8e-6, 0, 1.6), (9e-6, 0, 0)]
    wave = measure.read_waveform(write_wave(tmp_path / "wave.txt", NAMES, rows))
    assert measure.events(wave) == pytest.approx([0.5e-6, 5.75e-6], abs=1e-15)


# decay

def test_decay(tmp_path, capsys):
    decay_set(tmp_path)
    values = measured(capsys, "decay", tmp_path)
    assert list(values) == ["tau_short_ms", "tau_long_ms"]
    for name, tau in DECAY_TAUS_S.items():
        assert values[f"tau_{name}_ms"] == pytest.approx(tau * TAU_RATIO * 1e3, rel=1e-4)


def test_decay_tiny_step(tmp_path, capsys):
    decay_set(tmp_path, step=1e-14)
    values = measured(capsys, "decay", tmp_path)
    assert values["tau_short_ms"] == pytest.approx(2 * TAU_RATIO, rel=1e-3)


def test_decay_quiet_start_just_long_enough(tmp_path, capsys):
    decay_set(tmp_path, quiet=1.001e-3)
    values = measured(capsys, "decay", tmp_path)
    assert values["tau_short_ms"] == pytest.approx(2 * TAU_RATIO, rel=1e-4)


def test_decay_quiet_start_too_short(tmp_path, capsys):
    decay_set(tmp_path, quiet=0.999e-3)
    assert "quiet for 0.999 ms" in failure(capsys, "decay", tmp_path)


@pytest.mark.parametrize("step", [0.0, -1e-12], ids=["flat", "below"])
def test_decay_without_step(tmp_path, capsys, step):
    decay_set(tmp_path, step=step)
    assert "has no decay" in failure(capsys, "decay", tmp_path)


def test_decay_ends_just_after_22_pct(tmp_path, capsys):
    decay_set(tmp_path, stop=twenty_two_pct(2e-3) + 1e-6)
    values = measured(capsys, "decay", tmp_path)
    assert values["tau_short_ms"] == pytest.approx(2 * TAU_RATIO, rel=1e-3)


@pytest.mark.parametrize("stop, share", [(twenty_two_pct(2e-3) - 1e-6, "22 %"),
                                         (twenty_two_pct(2e-3) - 2.5e-3, "60 %")])
def test_decay_ends_too_early(tmp_path, capsys, stop, share):
    decay_set(tmp_path, stop=stop)
    assert f"does not fall to {share}" in failure(capsys, "decay", tmp_path)


def test_decay_without_event(tmp_path, capsys):
    decay_set(tmp_path)
    write_wave(tmp_path / "decay_long.txt", NAMES, [(0, 1e-9, 0), (0.1, 1e-9, 0)])
    assert "has no event" in failure(capsys, "decay", tmp_path)


def test_decay_ends_before_its_step(tmp_path, capsys):
    decay_set(tmp_path, stop=0.1925)
    assert "not to 0.193 s" in failure(capsys, "decay", tmp_path)


# rate

def test_rate_trains(tmp_path, capsys):
    step = 50e-9
    for rate in RATES:
        events = event_times(rate, 21)
        write_train(tmp_path / f"rate_{rate}.txt", events, pulse_train(events, BASE_A, step, TAU_S), dense=TAU_S)
    values = measured(capsys, "rate", tmp_path)
    assert list(values) == ["mean_20hz_na", "mean_50hz_na", "mean_100hz_na", "mean_200hz_na", "deviation_pct"]
    for rate in RATES:
        expected = train_mean(BASE_A, step, TAU_S, rate, block=1) * 1e9
        assert values[f"mean_{rate}hz_na"] == pytest.approx(expected, rel=1e-4)
    assert values["deviation_pct"] == pytest.approx(0, abs=1e-2)


# residuals orthogonal to (1, rate) leave the fit on the line itself
@pytest.mark.parametrize("line, bend, expected", [
    ((0, 0.05), (1, -1.6, 0.6, 0), 10.0),
    ((11, -0.05), (0, 1, -1.5, 0.5), 5.0),
], ids=["worst_first", "worst_last"])
def test_rate_deviation(tmp_path, capsys, line, bend, expected):
    means = [line[0] + line[1] * rate + 0.1 * share for rate, share in zip(RATES, bend)]
    rate_set(tmp_path, means_na=dict(zip(RATES, means)))
    values = measured(capsys, "rate", tmp_path)
    assert [values[f"mean_{rate}hz_na"] for rate in RATES] == pytest.approx(means, rel=1e-5)
    assert values["deviation_pct"] == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("stretch", [1.0099, 0.9901])
def test_rate_spacing_within_tolerance(tmp_path, capsys, stretch):
    rate_set(tmp_path, stretches={100: stretch})
    assert measured(capsys, "rate", tmp_path)["mean_100hz_na"] == pytest.approx(5)


@pytest.mark.parametrize("stretch, spacing", [(1.0101, "10.101 ms"), (0.9899, "9.899 ms")])
def test_rate_spacing_off(tmp_path, capsys, stretch, spacing):
    rate_set(tmp_path, stretches={100: stretch})
    assert f"spacing in {tmp_path / 'rate_100.txt'} is {spacing}" in failure(capsys, "rate", tmp_path)


def test_rate_with_21_events(tmp_path, capsys):
    rate_set(tmp_path, counts=dict.fromkeys(RATES, 21))
    assert measured(capsys, "rate", tmp_path)["mean_200hz_na"] == pytest.approx(10)


def test_rate_with_20_events(tmp_path, capsys):
    rate_set(tmp_path, counts={50: 20})
    assert "rate_50.txt has 20 events, at least 21" in failure(capsys, "rate", tmp_path)


# drive and settling

def test_drive(tmp_path, capsys):
    drive_set(tmp_path)
    values = measured(capsys, "drive", tmp_path)
    assert list(values) == ["low_na", "high_na", "nominal_na"]
    for name, step in DRIVE_STEPS_A.items():
        assert values[f"{name}_na"] == pytest.approx(train_mean(BASE_A, step, TAU_S, 100, 1) * 1e9, rel=1e-4)


# the second block settles when it is within 1 % of the first, else the fourth does
@pytest.mark.parametrize("change, second_settles", [(0.0099, True), (0.0101, False)])
@pytest.mark.parametrize("sign", [1, -1], ids=["rising", "falling"])
def test_settled_block_threshold(tmp_path, capsys, change, second_settles, sign):
    second = 100 / (1 - sign * change)
    drive_set(tmp_path, nominal_levels_na=[100, second, 120, 120])
    expected = second if second_settles else 120
    assert measured(capsys, "drive", tmp_path)["nominal_na"] == pytest.approx(expected, rel=1e-5)


# the third and the fourth block qualify, and the third is reported
@pytest.mark.parametrize("levels", [[50, 100, 100.5, 101], [200, 100, 99.5, 99]], ids=["rising", "falling"])
def test_settled_block_is_the_first(tmp_path, capsys, levels):
    drive_set(tmp_path, nominal_levels_na=levels)
    assert measured(capsys, "drive", tmp_path)["nominal_na"] == pytest.approx(levels[2], rel=1e-5)


# blocks of 10 pA: a change of 0.9 pA settles on the floor though it is 9 %, one of 1.1 pA never does
@pytest.mark.parametrize("change_pa, settles", [(0.9, True), (1.1, False)])
def test_settled_floor(tmp_path, capsys, change_pa, settles):
    levels = [0.010 + index * change_pa * 1e-3 for index in range(4)]
    drive_set(tmp_path, nominal_levels_na=levels)
    if settles:
        assert measured(capsys, "drive", tmp_path)["nominal_na"] == pytest.approx(levels[1], rel=1e-4)
    else:
        assert "or 1 pA of the one before" in failure(capsys, "drive", tmp_path)


def test_never_settles(tmp_path, capsys):
    drive_set(tmp_path, nominal_levels_na=[100, 102, 104.1, 106.2])
    assert "comes within 1 % or 1 pA of the one before" in failure(capsys, "drive", tmp_path)


# supply and rest

def test_supply(tmp_path, capsys):
    events = event_times(100, 21)
    iout = pulse_train(events, BASE_A, 40e-9, TAU_S)
    write_train(tmp_path / "supply.txt", events, iout, dense=TAU_S,
                ivdd=lambda moment: 1.05 * iout(moment) + 3e-9)
    values = measured(capsys, "supply", tmp_path)
    assert list(values) == ["ivdd_na", "iout_na"]
    mean = train_mean(BASE_A, 40e-9, TAU_S, 100, 1)
    assert values["iout_na"] == pytest.approx(mean * 1e9, rel=1e-4)
    assert values["ivdd_na"] == pytest.approx((0.05 * mean + 3e-9) * 1e9, rel=1e-4)


@pytest.mark.parametrize("syn", [0.0, -1e-12], ids=["zero", "negative"])
def test_rest(tmp_path, capsys, syn):
    # 50 pA falling to 10 pA over the first millisecond, then flat to 10 ms
    rows = [(0, 50e-12, 0), (0.5e-3, 30e-12, syn), (1e-3, 10e-12, 0), (10e-3, 10e-12, syn)]
    write_wave(tmp_path / "rest.txt", NAMES, rows)
    values = measured(capsys, "rest", tmp_path)
    assert list(values) == ["iout_pa"]
    assert values["iout_pa"] == pytest.approx(12, rel=1e-9)


def test_rest_with_event(tmp_path, capsys):
    rows = [(0, 10e-12, 0), (4e-3, 10e-12, 0), (4.001e-3, 10e-12, 3.3), (10e-3, 10e-12, 0)]
    write_wave(tmp_path / "rest.txt", NAMES, rows)
    assert "a rest run must have none" in failure(capsys, "rest", tmp_path)


# power-up

def power_up_rows(stop=1.001, syn=0.0):
    # 100 uA until the window opens half a second after the 1 ms ramp, then 10 pA and 30 pA
    return [(0, 0.0, 0), (1e-3, 100e-6, 0), (0.501 - 1e-9, 100e-6, 0), (0.501, 10e-12, 0), (0.751, 10e-12, syn),
            (0.751 + 1e-9, 30e-12, 0), (stop, 30e-12, 0)]


def test_power_up_window(tmp_path, capsys):
    write_wave(tmp_path / "power_up.txt", NAMES, power_up_rows())
    values = measured(capsys, "power_up", tmp_path)
    assert list(values) == ["iout_pa"]
    assert values["iout_pa"] == pytest.approx(20, rel=1e-6)


def test_power_up_window_after_the_ramp(tmp_path, capsys):
    # a millisecond of 100 uA just before the window would add 200 nA to the mean
    rows = [(0, 100e-6, 0), (0.501 - 1e-9, 100e-6, 0), (0.501, 10e-12, 0), (1.001, 10e-12, 0)]
    write_wave(tmp_path / "power_up.txt", NAMES, rows)
    assert measured(capsys, "power_up", tmp_path)["iout_pa"] == pytest.approx(10, rel=1e-3)


def test_power_up_ends_short(tmp_path, capsys):
    write_wave(tmp_path / "power_up.txt", NAMES, power_up_rows(stop=1.0009))
    assert "not to 1.001 s" in failure(capsys, "power_up", tmp_path)


def test_power_up_with_event(tmp_path, capsys):
    write_wave(tmp_path / "power_up.txt", NAMES, power_up_rows(syn=3.3))
    assert "a rest run must have none" in failure(capsys, "power_up", tmp_path)


def test_power_up_missing(tmp_path, capsys):
    assert "cannot read waveform" in failure(capsys, "power_up", tmp_path)


# bad files

def test_missing_file(tmp_path, capsys):
    rate_set(tmp_path)
    (tmp_path / "rate_50.txt").unlink()
    assert "cannot read waveform" in failure(capsys, "rate", tmp_path)


def test_missing_column(tmp_path, capsys):
    events = event_times(100, 21)
    write_train(tmp_path / "supply.txt", events, staircase(events, [1e-9]))
    assert "has no column ivdd" in failure(capsys, "supply", tmp_path)


def test_garbled_file(tmp_path, capsys):
    decay_set(tmp_path)
    shutil.copy(GARBLED, tmp_path / "decay_long.txt")
    assert "decay_long.txt:5 has 2 fields, the header 3" in failure(capsys, "decay", tmp_path)


def test_empty_file(tmp_path, capsys):
    (tmp_path / "rest.txt").write_text("")
    assert "rest.txt is empty" in failure(capsys, "rest", tmp_path)


# command line

def test_reads_signoff_dir(tmp_path):
    rate_set(tmp_path)
    result = run_module("sadel.dpi.measure", "rate", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "mean_20hz_na = 1"


def test_failure_exits_1(tmp_path):
    shutil.copy(GARBLED, tmp_path / "rest.txt")
    result = run_module("sadel.dpi.measure", "rest", "--dir", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "error: " in result.stderr and "fields" in result.stderr


@pytest.mark.parametrize("arguments, message", [(["rate"], "give --dir or set SIGNOFF_DIR"),
                                                (["noise", "--dir", "."], "invalid choice")])
def test_usage_errors_exit_1(arguments, message):
    result = run_module("sadel.dpi.measure", *arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr
