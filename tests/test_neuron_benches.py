import math
from dataclasses import replace
import re
import subprocess
from pathlib import Path

import pytest

from sadel.checks.mim_capacitance import kit_library, run_ngspice
from sadel.neuron import measure, sizing
from sadel.neuron.sizing import DESIGN

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "lif_neuron"
CONFIG = "signoff/lif_neuron.toml"


def signoff_sim(folder, bench, *arguments):
    command = ["signoff", "sim", CONFIG, bench, "--schematic", *arguments, "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def figures(output, bench, corner="tt"):
    match = re.search(rf"^{bench} {corner}: (.*)$", output, re.M)
    assert match, output
    return {name: float(value) for name, value in re.findall(r"(\w+)=([0-9.e+-]+)", match.group(1))}


def run_neuron(folder, name, vthr=1.2, stop="1.6m", step="0.5u"):
    """The supply bench's circuit at Iinj = 5 nA, its waveforms written to `name`.txt."""
    circuit = (BENCHES / "supply.sp").read_text().split(".control")[0].split("\n", 1)[1]
    circuit = circuit.replace("vthr vthr 0 dc 1.2", f"vthr vthr 0 dc {vthr}")
    deck = folder / f"{name}.sp"
    deck.write_text(
        f"* lif_neuron at Iinj = 5 nA, vthr {vthr} V\n"
        f".lib {kit_library()} tt\n"
        f".include {ROOT / 'cells' / 'lif_neuron.spice'}\n"
        ".param vdd=3.3\n"
        ".option reltol=1e-4\n"
        f"{circuit}"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        f"tran {step} {stop}\n"
        f"wrdata {folder / name}.txt v(vout) v(vmem) v(vthr) v(vdd)\n"
        ".endc\n"
        ".end\n")
    run_ngspice(deck, 300)
    return measure.read_waveform(folder / f"{name}.txt")


def test_sizing_against_ngspice_at_5na(tmp_path):
    wave = run_neuron(tmp_path, "nominal")
    spikes = measure.spike_times(wave)
    assert len(spikes) >= 4
    frequency = measure.rate(spikes, 0, 1.6e-3)
    assert frequency == pytest.approx(sizing.rate(DESIGN, 5e-9), rel=0.15)
    assert 1 / frequency == pytest.approx(sizing.period(DESIGN, 5e-9), rel=0.15)
    highs = measure.high_times(wave, 0, 1.6e-3)
    assert len(highs) == len(spikes)
    assert highs[1] == pytest.approx(sizing.t_high(DESIGN, 5e-9), rel=0.15)


def test_bench_step_has_converged(tmp_path):
    # the benches' 0.5 us step against 0.1 us, both at reltol = 1e-4
    coarse = measure.rate(measure.spike_times(run_neuron(tmp_path, "coarse")), 0, 1.6e-3)
    fine = measure.rate(measure.spike_times(run_neuron(tmp_path, "fine", step="0.1u")), 0, 1.6e-3)
    assert coarse == pytest.approx(fine, rel=1e-3)


def test_isi_shift_sees_a_threshold_step(tmp_path):
    # 24 mV more threshold lengthens t_low by C * 24 mV / 5 nA, about 4.9 us of 278 us
    base = measure.rate(measure.spike_times(run_neuron(tmp_path, "base")), 0, 1.6e-3)
    raised = measure.rate(measure.spike_times(run_neuron(tmp_path, "raised", vthr=1.224)), 0, 1.6e-3)
    total = DESIGN.cmem + DESIGN.cfb + DESIGN.parasitic
    hand = total * 0.024 / 5e-9 / sizing.period(DESIGN, 5e-9) * 100
    shift = measure.isi_shift_pct(1 / raised, 1 / base)
    assert shift == pytest.approx(hand, rel=0.2)
    assert 1 / raised > 1 / base


def test_rate_bench_against_sizing(tmp_path):
    rates = figures(signoff_sim(tmp_path, "rate", "--corner", "tt"), "rate")
    for current in range(2, 9):
        assert rates[f"rate_{current}n_khz"] == pytest.approx(
            sizing.rate(DESIGN, current * 1e-9) / 1e3, rel=0.15)
    predicted = measure.linearity_deviation_pct(
        list(sizing.CURRENTS), [sizing.rate(DESIGN, current) for current in sizing.CURRENTS])
    assert rates["deviation_pct"] == pytest.approx(predicted, rel=0.3)
    assert -0.1 < rates["vmem_min_v"] < 0


def test_refractory_bench_against_sizing(tmp_path):
    periods = figures(signoff_sim(tmp_path, "refractory", "--corner", "tt"), "refractory")
    for current in (2, 5, 10, 20, 50):
        hand = sizing.refractory_as_measured(DESIGN, current * 1e-9, 5e-9) * 1e6
        assert periods[f"refractory_{current}n_us"] == pytest.approx(hand, rel=0.2)
    assert periods["range_ratio"] == pytest.approx(
        periods["refractory_2n_us"] / periods["refractory_50n_us"], rel=1e-3)
    # at 2 nA vout falls at Irfr into Cr and Cfb while MN6 holds the membrane at its reset
    hand = 2e-9 / (DESIGN.cr + DESIGN.cfb) * 1e-3
    assert periods["fall_2n_mv_per_us"] == pytest.approx(hand, rel=0.15)


def test_pulse_bench_against_sizing(tmp_path):
    values = figures(signoff_sim(tmp_path, "pulse", "--corner", "tt"), "pulse")
    for current in (50, 100, 200):
        hand = sizing.t_high(replace(DESIGN, ir=current * 1e-9), 5e-9) * 1e6
        assert values[f"t_high_{current}n_us"] == pytest.approx(hand, rel=0.15)
        # vout then falls from vdd to vdd / 2 at Irfr into Cr and Cfb
        fall = (DESIGN.cr + DESIGN.cfb) * DESIGN.vdd / 2 / DESIGN.irfr * 1e6
        assert values[f"width_{current}n_us"] == pytest.approx(hand + fall, rel=0.15)
    assert values["t_high_ratio"] == pytest.approx(values["t_high_100n_us"] / values["t_high_full_us"], rel=1e-4)


def test_supply_by_hand(tmp_path):
    # the amplifier's tail, plus Cr and Cfb charged to VDD once a spike
    current = figures(signoff_sim(tmp_path, "supply", "--corner", "tt"), "supply")["ivdd_na"]
    hand = DESIGN.ib + sizing.rate(DESIGN, 5e-9) * (DESIGN.cr + DESIGN.cfb) * DESIGN.vdd
    assert current == pytest.approx(hand * 1e9, rel=0.1)


def test_threshold_sigma_against_pelgrom(tmp_path):
    output = signoff_sim(tmp_path, "threshold", "--samples", "30")
    match = re.search(r"threshold tt mismatch: .*offset_mv=\S+\(sigma ([0-9.e+-]+)\)", output)
    assert match, output
    hand = sizing.offset_sigma(DESIGN) * 1e3
    # 30 samples give sigma within about 25 % at 2 standard errors
    assert 0.75 * hand <= float(match.group(1)) <= 1.25 * hand
