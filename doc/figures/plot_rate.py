"""Plot the neuron's rate against Iinj from a sign-off run's rate bench, at every corner."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sadel.neuron import sizing  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FIGURE = re.compile(r"^rate_(\d+)n_khz = (\S+)$", re.M)


def read(run, corner):
    log = Path(run) / "spec" / "rate" / corner / "post.log"
    points = sorted((int(current), float(value)) for current, value in FIGURE.findall(log.read_text()))
    if len(points) != 7:
        raise SystemExit(f"{log} has {len(points)} rate figures, expected 7")
    return points


def main(run="build/signoff/lif_neuron", out="doc/figures/lif_neuron_rate.png"):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        currents, rates = zip(*read(run, corner))
        axes.plot(currents, rates, marker="o", label=f"{corner}, extracted")
    currents = [current * 1e9 for current in sizing.CURRENTS]
    axes.plot(currents, [sizing.rate(sizing.DESIGN, current) / 1e3 for current in sizing.CURRENTS],
              linestyle="--", color="black", label="full form, sizing")
    axes.set_xlabel("Iinj (nA)")
    axes.set_ylabel("rate (kHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": None})
    print(out)


if __name__ == "__main__":
    main(*sys.argv[1:])
