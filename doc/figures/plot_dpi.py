"""Plot the synapse's iout against time at tt and its mean against the event rate, from a sign-off run."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sadel.dpi import sizing  # noqa: E402
from sadel.neuron.measure import read_waveform  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FIGURE = re.compile(r"^mean_(\d+)hz_na = (\S+)$", re.M)


def rates(run, corner):
    log = Path(run) / "spec" / "rate" / corner / "post.log"
    points = sorted((int(rate), float(value)) for rate, value in FIGURE.findall(log.read_text()))
    if len(points) != len(sizing.RATES):
        raise SystemExit(f"{log} has {len(points)} mean figures, expected {len(sizing.RATES)}")
    return points


def plot_iout(run, out):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, label in (("decay_short", "Itau 25 pA"), ("decay_long", "Itau 0.8 pA")):
        wave = read_waveform(Path(run) / "spec" / "decay" / "tt" / f"{name}.txt")
        axes.plot([moment * 1e3 for moment in wave["time"]], [value * 1e9 for value in wave["iout"]],
                  linewidth=0.8, label=f"{label}, Iw 40 nA")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("iout (nA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": None})
    print(out)


def plot_rate(run, out):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        events, means = zip(*rates(run, corner))
        axes.plot(events, means, marker="o", label=f"{corner}, extracted")
    design = sizing.DESIGN
    axes.plot(sizing.RATES, [sizing.mean_output(design, design.iw_nominal, rate) * 1e9 for rate in sizing.RATES],
              linestyle="--", color="black", label="Ith Iw T rate / Itau, sizing")
    axes.set_xlabel("event rate (Hz)")
    axes.set_ylabel("mean iout (nA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": None})
    print(out)


def main(run="build/signoff/dpi_synapse", folder="doc/figures"):
    plot_iout(run, Path(folder) / "dpi_synapse_iout.png")
    plot_rate(run, Path(folder) / "dpi_synapse_rate.png")


if __name__ == "__main__":
    main(*sys.argv[1:])
