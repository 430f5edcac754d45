import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from sadel.checks.mim_capacitance import kit_library, run_ngspice
from sadel.neuron import measure

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "models" / "lif_neuron.va"
BENCHES = ROOT / "benches" / "lif_neuron"
CONFIG = "signoff/lif_neuron.toml"
DUT = "xdut vmem vout vthr vpb vpw vrfr vddn 0 lif_neuron\n"
PARAMETERS = ".param irfr=50n iinj=2n\n"
BIAS = "ipb vpb 0 dc 50n\n"


def bench_stop(name):
    deck = (BENCHES / f"{name}.sp").read_text()
    return re.search(r"^\s*tran 0\.5u (\S+)$", deck, re.M).group(1)


def bench_settings(name):
    """Stop time of the bench's tran and the window its post step measures over."""
    benches = {bench["name"]: bench for bench in tomllib.loads((ROOT / CONFIG).read_text())["bench"]}
    window = re.search(r"--window (\S+)", benches[name]["post"]).group(1)
    return bench_stop(name), measure.parse_window(window)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on PATH"
    output = tmp_path_factory.mktemp("osdi") / "lif_neuron.osdi"
    result = subprocess.run([openvaf, str(MODEL), "-o", str(output)], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0 and output.is_file(), result.stdout + result.stderr
    return output


@pytest.fixture(scope="module")
def extracted(built, tmp_path_factory):
    """Figures of a bench on the extracted transistor level at tt, each bench run once."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    figures = {}

    def run(bench):
        if bench not in figures:
            folder = tmp_path_factory.mktemp(f"signoff_{bench}")
            command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "-D", f"gds={built / 'gds'}",
                       "--out", str(folder)]
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
            assert result.returncode == 0, result.stdout + result.stderr
            assert "Extracted netlists" in result.stdout, result.stdout
            match = re.search(rf"^{bench} tt: (.*)$", result.stdout, re.M)
            assert match, result.stdout
            pairs = re.findall(r"(\w+)=([0-9.e+-]+)", match.group(1))
            figures[bench] = {name: float(value) for name, value in pairs}
        return figures[bench]
    return run


def run_model(folder, osdi, name, iinj, irfr, stop, ipb=50, measures=""):
    """The rate bench's circuit around the compiled model, its waveforms read back."""
    circuit = (BENCHES / "rate.sp").read_text().split(".control")[0].split("\n", 1)[1]
    assert DUT in circuit and PARAMETERS in circuit and BIAS in circuit
    circuit = circuit.replace(DUT, "nneuron vmem vout vthr vpb vpw vrfr vddn 0 neuron_va\n")
    circuit = circuit.replace(PARAMETERS, f".param irfr={irfr}n iinj={iinj}n\n")
    circuit = circuit.replace(BIAS, f"ipb vpb 0 dc {ipb}n\n")
    deck = folder / f"{name}.sp"
    deck.write_text(
        f"* lif_neuron verilog-a model at Iinj = {iinj} nA, Irfr = {irfr} nA\n"
        f".lib {kit_library()} tt\n"
        ".param vdd=3.3\n"
        ".option reltol=1e-4\n"
        ".model neuron_va lif_neuron\n"
        f"{circuit}"
        ".control\n"
        f"pre_osdi {osdi}\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        f"tran 0.5u {stop}\n"
        f"{measures}"
        f"wrdata {name}.txt v(vout) v(vmem) v(vthr) v(vdd)\n"
        ".endc\n"
        ".end\n")
    run_ngspice(deck, 300)
    return measure.read_waveform(folder / f"{name}.txt")


def model_supply(folder, osdi, name, ipb=50):
    """The supply bench's figure on the model in nA, taken by the bench's own measure lines."""
    deck = (BENCHES / "supply.sp").read_text()
    measures = re.search(r"^\s*tran 0\.5u \S+\n(.*?)^\.endc", deck, re.M | re.S).group(1)
    run_model(folder, osdi, name, 5, 50, bench_stop("supply"), ipb, measures)
    log = (folder / f"{name}.log").read_text()
    return float(re.search(r"^ivdd_na = (\S+)$", log, re.M).group(1))


@pytest.mark.parametrize("current", [2, 5, 8])
def test_rate_against_extracted(tmp_path, osdi, extracted, current):
    stop, window = bench_settings("rate")
    wave = run_model(tmp_path, osdi, f"rate_{current}n", current, 50, stop)
    frequency = measure.rate(measure.spike_times(wave), *window) / 1e3
    assert frequency == pytest.approx(extracted("rate")[f"rate_{current}n_khz"], rel=0.1)


@pytest.mark.parametrize("current", [2, 50])
def test_refractory_against_extracted(tmp_path, osdi, extracted, current):
    stop, window = bench_settings("refractory")
    wave = run_model(tmp_path, osdi, f"refractory_{current}n", 5, current, stop)
    periods = measure.refractory_periods(wave, *window)
    assert periods, "no refractory period completed in the window"
    period = measure.mean_period(periods) * 1e6
    assert period == pytest.approx(extracted("refractory")[f"refractory_{current}n_us"], rel=0.1)


def test_supply_against_extracted(tmp_path, osdi, extracted):
    supply = model_supply(tmp_path, osdi, "supply")
    assert supply == pytest.approx(extracted("supply")["ivdd_na"], rel=0.1)


def test_supply_follows_vpb(tmp_path, osdi):
    # MP1 mirrors the vpb diode one to one, so the supply rises by about the added bias current
    supply = {current: model_supply(tmp_path, osdi, f"supply_{current}n", current) for current in (50, 100)}
    assert supply[100] - supply[50] == pytest.approx(50, rel=0.1)
