import shutil
from pathlib import Path

import pytest

from conftest import run_module, write_wave
from sadel.neuron import measure, sizing

ROOT = Path(__file__).resolve().parents[1]

MeasurementError = measure.MeasurementError
GARBLED = ROOT / "tests" / "cases" / "neuron" / "garbled.txt"
NAMES = ("time", "v(vout)", "v(vmem)", "v(vthr)", "v(vdd)")
RATE_NAMES = ["rate_2n_khz", "rate_2.5n_khz", "rate_3n_khz", "rate_4n_khz", "deviation_pct", "vmem_min_v"]


def spike_train(period, stop, rest=-0.1):
    # vout rises through 1.65 V at 0.05 period into each cycle, vmem rests at `rest`
    rows = [(0.0, 0.0, -0.5, 1.2, 3.3)]
    start = 1e-6
    while start < stop:
        for phase, vout, vmem in ((0, 0, rest), (0.1, 3.3, 1.3), (0.2, 3.3, 1.3), (0.3, 0, rest)):
            rows.append((start + phase * period, vout, vmem, 1.2, 3.3))
        start += period
    return rows


def membrane(cycles, plateau_us=12.0, cut_us=None):
    # 50 us cycles: vout edge at 10.5 us, vmem through vthr at 16 us, reset at -0.1 V
    # until the plateau ends, then a rise of 0.5 V to 40 us
    points = [(0, 0.5, 0), (10, 1.3, 0), (11, 1.5, 3.3), (15, 1.5, 3.3), (17, 0.9, 3.3), (18, -0.1, 0),
              (18 + plateau_us, -0.1, 0), (40, 0.4, 0)]
    rows = [((50 * cycle + moment) * 1e-6, vout, vmem, 1.2, 3.3)
            for cycle in range(cycles) for moment, vmem, vout in points]
    return [row for row in rows if cut_us is None or row[0] <= cut_us * 1e-6]


def membrane_period(plateau_us):
    plateau_end = 18 + plateau_us
    return (plateau_end + 0.01 * (40 - plateau_end) - 16) * 1e-6


def pulse(cycles, high_us, width_us, offset_us=0.0, vdd=3.3):
    # 50 us cycles: vout rises through vdd / 2 at 10.5 us and falls through it `width_us` later,
    # vmem peaks at 1.6 V at 11 us and falls through vthr `high_us` later
    points = [(0, 0.5, 0), (10, 1.3, 0), (11, 1.6, vdd), (11 + high_us, 1.2, vdd),
              (10 + width_us, 0.0, vdd), (11 + width_us, -0.1, 0), (40, 0.4, 0)]
    return [((offset_us + 50 * cycle + moment) * 1e-6, vout, vmem, 1.2, vdd)
            for cycle in range(cycles) for moment, vmem, vout in points]


def run_measure(*arguments, signoff_dir=None):
    return run_module("sadel.neuron.measure", *arguments, signoff_dir=signoff_dir)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    assert all(len(pair) == 2 for pair in pairs), result.stdout
    return {name: float(value) for name, value in pairs}, [name for name, _ in pairs]


def rate_set(folder, currents=(2, 2.5, 3, 4), rests=None):
    rests = rests or {}
    for current in currents:
        train = spike_train(1 / (current * 1e3), 4e-3, rests.get(current, -0.1))
        write_wave(folder / f"rate_{current}n.txt", NAMES, train)


# rate

SPIKES = [1e-3, 2e-3, 2.5e-3, 3.5e-3, 5e-3]


@pytest.mark.parametrize("start, stop, expected", [
    (6e-3, 7e-3, 0.0),
    (4e-3, 6e-3, 0.0),
    (1.5e-3, 4e-3, 2 / 1.5e-3),
    (2e-3, 3.5e-3, 2 / 1.5e-3),
])
def test_rate(start, stop, expected):
    assert measure.rate(SPIKES, start, stop) == pytest.approx(expected, rel=1e-12)


# edges

def test_rising_edge_interpolated():
    assert measure.rising_edges([0, 1, 2, 3], [0, 1, 3, 0], 2, 1) == pytest.approx([1.5])


def test_wiggle_counts_once():
    edges = measure.rising_edges([0, 1, 2, 3, 4, 5], [0, 3, 1.5, 3, 0.5, 3], 2, 1)
    assert edges == pytest.approx([2 / 3, 4.6])


# linearity

CURRENTS = [2, 3, 4, 5]
# residuals +a -a -a +a are orthogonal to (1, current), so the fit is the line itself
PATTERN = [1, -1, -1, 1]


def bent(line, bend):
    return [line(current) + bend * sign for current, sign in zip(CURRENTS, PATTERN)]


def test_linear_set_has_no_deviation():
    rates = [1000 * current + 500 for current in range(2, 9)]
    assert measure.linearity_deviation_pct(range(2, 9), rates) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bend, past", [(200.02, True), (199.98, False)])
@pytest.mark.parametrize("line", [lambda current: 1000 * current, lambda current: 7000 - 1000 * current],
                         ids=["worst_first", "worst_last"])
def test_linearity_threshold(line, bend, past):
    rates = bent(line, bend)
    deviation = measure.linearity_deviation_pct(CURRENTS, rates)
    assert deviation == pytest.approx(bend / 2000 * 100, rel=1e-9)
    assert (deviation > 10) is past
    assert measure.linearity_deviation_pct(CURRENTS[::-1], rates[::-1]) == pytest.approx(deviation, rel=1e-12)


@pytest.mark.parametrize("rates", [[2000, 0, 4000, 5000], [1, 1, 100, 200]], ids=["stalled", "fit_negative"])
def test_linearity_full_miss(rates):
    assert measure.linearity_deviation_pct(CURRENTS, rates) == 100.0


@pytest.mark.parametrize("currents, rates", [([2, 3], [2000, 3000]), ([2, 3, 4], [2000, 3000])])
def test_linearity_needs_three_pairs(currents, rates):
    with pytest.raises(MeasurementError):
        measure.linearity_deviation_pct(currents, rates)


# ripple

@pytest.mark.parametrize("ratio, past", [(1.0501, True), (1.0499, False), (0.9499, True), (0.9501, False)])
def test_isi_shift(ratio, past):
    shift = measure.isi_shift_pct(ratio * 1e-4, 1e-4)
    assert shift == pytest.approx(abs(ratio - 1) * 100, rel=1e-9)
    assert (shift > 5) is past


@pytest.mark.parametrize("isi_with, isi_without", [(0.0, 1e-4), (1e-4, 0.0), (None, 1e-4)])
def test_isi_shift_without_interval(isi_with, isi_without):
    assert measure.isi_shift_pct(isi_with, isi_without) == 100.0


# refractory

def test_refractory_period(tmp_path):
    wave = measure.read_waveform(write_wave(tmp_path / "wave.txt", NAMES, membrane(3)))
    assert measure.spike_times(wave) == pytest.approx([10.5e-6, 60.5e-6, 110.5e-6], abs=1e-12)
    assert measure.refractory_periods(wave, 0, 1) == pytest.approx([14.1e-6] * 3, abs=1e-12)
    assert measure.refractory_periods(wave, 50e-6, 70e-6) == pytest.approx([14.1e-6], abs=1e-12)


def test_refractory_incomplete_is_skipped(tmp_path):
    wave = measure.read_waveform(write_wave(tmp_path / "wave.txt", NAMES, membrane(3, cut_us=125)))
    assert measure.refractory_periods(wave, 0, 1) == pytest.approx([14.1e-6] * 2, abs=1e-12)


@pytest.mark.parametrize("longest, past", [(10.001e-6, True), (9.999e-6, False)])
@pytest.mark.parametrize("reverse", [False, True])
def test_range_ratio(longest, past, reverse):
    steps = list({2: [longest], 5: [3e-6, 5e-6], 50: [1e-6]}.items())
    ratio, found_longest, found_shortest = measure.range_ratio(dict(steps[::-1] if reverse else steps))
    assert (found_longest, found_shortest) == (longest, 1e-6)
    assert ratio == pytest.approx(longest / 1e-6, rel=1e-12)
    assert (ratio >= 10) is past


def test_range_ratio_missing_step():
    assert measure.range_ratio({2: [20e-6], 5: [], 50: [1e-6], 20: None}) == (0.0, 20e-6, 1e-6)
    with pytest.raises(MeasurementError):
        measure.range_ratio({2: [], 5: None})


# pulse and fall

@pytest.mark.parametrize("high_us, width_us", [(3.5, 14.0), (1.25, 6.0)])
def test_high_time_and_width(tmp_path, high_us, width_us):
    wave = measure.read_waveform(write_wave(tmp_path / "wave.txt", NAMES, pulse(4, high_us, width_us)))
    assert measure.high_times(wave, 0, 1) == pytest.approx([high_us * 1e-6] * 4, abs=1e-12)
    assert measure.pulse_widths(wave, 0, 1) == pytest.approx([width_us * 1e-6] * 4, abs=1e-12)
    assert measure.high_times(wave, 50e-6, 70e-6) == pytest.approx([high_us * 1e-6], abs=1e-12)


def test_unfinished_pulse_is_skipped(tmp_path):
    rows = [row for row in pulse(2, 3.5, 14.0) if row[0] <= 63e-6]
    wave = measure.read_waveform(write_wave(tmp_path / "wave.txt", NAMES, rows))
    assert measure.high_times(wave, 0, 1) == pytest.approx([3.5e-6], abs=1e-12)
    assert measure.pulse_widths(wave, 0, 1) == pytest.approx([14e-6], abs=1e-12)


def test_fall_rate(tmp_path):
    # vout falls 3.3 V in 1 us, so 3300 mV/us between two thirds and one third of vdd
    wave = measure.read_waveform(write_wave(tmp_path / "wave.txt", NAMES, pulse(2, 3.5, 14.0)))
    assert measure.fall_rates(wave, 0, 1) == pytest.approx([3.3e6] * 2, rel=1e-9)


# waveform files

GOOD = " time v(vout) v(vmem) v(vthr) v(vdd)\n 0 0 0 1.2 3.3\n 1e-9 0 1e-3 1.2 3.3\n"


@pytest.mark.parametrize("text", [
    None,
    "",
    " index v(vout)\n 0 0\n 1 0\n",
    " time v(vout)\n 0 0\n 1e-9\n",
    " time v(vout)\n 0 0\n 1e-9 nan\n",
    " time v(vout)\n 0 0\n 1e-9 inf\n",
    " time v(vout)\n 0 0\n",
    " time v(vout)\n 0 0\n 1e-9 0\n 1e-9 0\n",
    GARBLED.read_text(),
], ids=["missing", "empty", "no_time", "short_row", "nan", "inf", "one_row", "time_repeats", "garbled"])
def test_bad_waveform(tmp_path, text):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_waveform(path)


def test_absent_column_is_named(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(GOOD.replace("v(vmem)", "v(vmemb)"))
    wave = measure.read_waveform(path)
    assert wave["v(vout)"] == [0.0, 0.0]
    with pytest.raises(MeasurementError, match=r"v\(vmem\)"):
        wave["v(vmem)"]


# command line

def test_rate_command(tmp_path):
    rate_set(tmp_path)
    values, names = figures(run_measure("rate", "--currents", "2,2.5,3,4", "--window", "0.2e-3,3.6e-3",
                                        "--dir", tmp_path))
    assert names == RATE_NAMES
    for current in (2, 2.5, 3, 4):
        assert values[f"rate_{current}n_khz"] == pytest.approx(current, rel=1e-5)
    assert values["deviation_pct"] == pytest.approx(0, abs=1e-3)
    assert values["vmem_min_v"] == pytest.approx(-0.1)


@pytest.mark.parametrize("current", [2, 4], ids=["first", "last"])
def test_lowest_membrane_in_one_file(tmp_path, current):
    rate_set(tmp_path, rests={current: -0.3})
    values, _ = figures(run_measure("rate", "--currents", "2,2.5,3,4", "--window", "0.2e-3,3.6e-3",
                                    "--dir", tmp_path))
    assert values["vmem_min_v"] == pytest.approx(-0.3)


def test_rate_command_reads_signoff_dir(tmp_path):
    rate_set(tmp_path)
    result = run_measure("rate", "--currents", "2,2.5,3,4", "--window", "0.2e-3,3.6e-3", signoff_dir=tmp_path)
    assert figures(result)[1] == RATE_NAMES


def test_ripple_command(tmp_path):
    write_wave(tmp_path / "ripple_off.txt", NAMES, spike_train(100e-6, 1.8e-3))
    write_wave(tmp_path / "ripple_on.txt", NAMES, spike_train(103e-6, 1.8e-3))
    values, names = figures(run_measure("ripple", "--window", "0.2e-3,1.6e-3", "--dir", tmp_path))
    assert names == ["isi_us", "isi_ripple_us", "isi_shift_pct"]
    assert [values[name] for name in names] == pytest.approx([100, 103, 3], rel=1e-5)


def test_refractory_command(tmp_path):
    write_wave(tmp_path / "refractory_2n.txt", NAMES, membrane(3, plateau_us=12))
    write_wave(tmp_path / "refractory_5n.txt", NAMES, membrane(3, plateau_us=2))
    values, names = figures(run_measure("refractory", "--currents", "2,5", "--window", "0,2e-3",
                                        "--dir", tmp_path))
    assert names == ["refractory_2n_us", "refractory_5n_us", "fall_2n_mv_per_us", "fall_5n_mv_per_us",
                     "refractory_long_us", "refractory_short_us", "range_ratio"]
    long, short = membrane_period(12) * 1e6, membrane_period(2) * 1e6
    expected = [long, short, 3300, 3300, long, short, long / short]
    assert [values[name] for name in names] == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("case", ["missing", "garbled", "no_dir"])
def test_rate_command_fails(tmp_path, case):
    rate_set(tmp_path)
    if case == "missing":
        (tmp_path / "rate_4n.txt").unlink()
    elif case == "garbled":
        shutil.copy(GARBLED, tmp_path / "rate_3n.txt")
    folder = [] if case == "no_dir" else ["--dir", tmp_path]
    result = run_measure("rate", "--currents", "2,2.5,3,4", "--window", "0.2e-3,3.6e-3", *folder)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr


# pulse and rest commands

FULL_US = sizing.t_high(sizing.DESIGN, 5e-9) * 1e6


def pulse_set(folder, highs=None, currents=(50, 100, 200), vdd=3.3):
    highs = highs or {}
    for current in currents:
        high = highs.get(current, FULL_US * 100 / current)
        write_wave(folder / f"pulse_{current}n.txt", NAMES, pulse(12, high, high + 10, offset_us=100, vdd=vdd))


def run_pulse(folder, currents="50,100,200"):
    return run_measure("pulse", "--currents", currents, "--iinj", "5", "--window", "0.2e-3,0.7e-3",
                       "--dir", folder)


def test_pulse_command(tmp_path):
    pulse_set(tmp_path)
    values, names = figures(run_pulse(tmp_path))
    assert names == ["t_high_50n_us", "width_50n_us", "t_high_100n_us", "width_100n_us", "t_high_200n_us",
                     "width_200n_us", "t_high_full_us", "t_high_ratio"]
    for current in (50, 100, 200):
        assert values[f"t_high_{current}n_us"] == pytest.approx(FULL_US * 100 / current, rel=1e-5)
        assert values[f"width_{current}n_us"] == pytest.approx(FULL_US * 100 / current + 10, rel=1e-5)
    assert values["t_high_full_us"] == pytest.approx(FULL_US, rel=1e-5)
    assert values["t_high_ratio"] == pytest.approx(1, rel=1e-5)


def test_pulse_full_form_follows_the_supply(tmp_path):
    # 3.6 V lifts the feedback step, and with it t_high, by 3.6 / 3.3
    pulse_set(tmp_path, vdd=3.6)
    values, _ = figures(run_pulse(tmp_path))
    assert values["t_high_full_us"] == pytest.approx(FULL_US * 3.6 / 3.3, rel=1e-5)
    assert values["t_high_ratio"] == pytest.approx(3.3 / 3.6, rel=1e-5)


@pytest.mark.parametrize("ratio", [0.7499, 1.2501])
def test_pulse_ratio_just_past_the_row(tmp_path, ratio):
    pulse_set(tmp_path, highs={100: FULL_US * ratio, 50: FULL_US, 200: FULL_US})
    values, _ = figures(run_pulse(tmp_path))
    assert values["t_high_ratio"] == pytest.approx(ratio, rel=1e-5)


@pytest.mark.parametrize("case", ["missing", "garbled", "no_spike", "no_nominal"])
def test_pulse_command_fails(tmp_path, case):
    pulse_set(tmp_path, currents=(50, 100, 200, 400))
    currents = "50,100,200"
    if case == "missing":
        (tmp_path / "pulse_200n.txt").unlink()
    elif case == "garbled":
        shutil.copy(GARBLED, tmp_path / "pulse_100n.txt")
    elif case == "no_spike":
        write_wave(tmp_path / "pulse_50n.txt", NAMES, [(0, 0, 0, 1.2, 3.3), (1e-3, 0, 0.5, 1.2, 3.3)])
    else:
        currents = "50,200,400"
    result = run_pulse(tmp_path, currents)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr


@pytest.mark.parametrize("edge_ms, spikes", [(0.4999, 0), (0.5001, 1), (1.9999, 1), (2.0001, 0)])
def test_rest_command(tmp_path, edge_ms, spikes):
    # one spike whose vout edge falls at `edge_ms`
    rows = [(0, 0, 0, 1.2, 3.3), (edge_ms * 1e-3 - 0.5e-6, 0, 0, 1.2, 3.3),
            (edge_ms * 1e-3 + 0.5e-6, 3.3, 1.4, 1.2, 3.3), (2.1e-3, 3.3, 1.4, 1.2, 3.3)]
    write_wave(tmp_path / "rest.txt", NAMES, rows)
    values, names = figures(run_measure("rest", "--window", "0.5e-3,2e-3", "--dir", tmp_path))
    assert names == ["spikes"]
    assert values["spikes"] == spikes


@pytest.mark.parametrize("case", ["missing", "garbled", "short"])
def test_rest_command_fails(tmp_path, case):
    if case == "garbled":
        shutil.copy(GARBLED, tmp_path / "rest.txt")
    elif case == "short":
        # a quiet run that stopped at 1.999 ms
        write_wave(tmp_path / "rest.txt", NAMES, [(0, 0, 0, 1.2, 3.3), (1.999e-3, 0, 0.1, 1.2, 3.3)])
    result = run_measure("rest", "--window", "0.5e-3,2e-3", "--dir", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr
