"""The DPI synapse's testbenches, typed out as ngspice decks (python -m sadel.dpi.benches)."""

import sys
from dataclasses import dataclass
from pathlib import Path

from .schematic import NAME, PINS
from .sizing import DESIGN, RATES

BENCHES = Path("benches") / NAME
GENERATOR = "sadel.dpi.benches (python -m sadel.dpi.benches)"
# the tag array's gated strobe
STROBE_S = 40e-9
EDGE_S = 1e-9
# events begin after this quiet start, which sets the resting value
FIRST_EVENT_S = 2e-3
IOUT_V = 1.0
TRAN_STEP = "50u"


@dataclass(frozen=True)
class Copy:
    """One synapse with its own diodes, strobe and output source."""
    label: str
    iw: float
    itau: float
    rate: float = 0.0
    events: int = 0


def events_until(rate, stop):
    return int((stop - FIRST_EVENT_S) * rate) if rate else 0


def strobe(copy, width=96):
    node = f"syn_{copy.label}"
    if not copy.events:
        return [f"vsyn_{copy.label} {node} 0 dc 0"]
    points = ["0 0"]
    for index in range(copy.events):
        start = FIRST_EVENT_S + index / copy.rate
        points += [f"{start:.9g} 0", f"{start + EDGE_S:.9g} {{vdd}}",
                   f"{start + EDGE_S + STROBE_S:.9g} {{vdd}}", f"{start + 2 * EDGE_S + STROBE_S:.9g} 0"]
    points[-1] += ")"
    lines = [f"vsyn_{copy.label} {node} 0 pwl(" + points[0]]
    for point in points[1:]:
        if len(lines[-1]) + len(point) + 1 > width:
            lines.append("+ " + point)
        else:
            lines[-1] += " " + point
    return lines


def diode(name, size, drain, rail):
    body = "0" if "nfet" in size.model else "vbias"
    return [f"x{name}_{index} {drain} {drain} {rail} {body} {size.model} w={size.w:g} l={size.l:g}"
            for index in range(size.fingers)]


def synapse(copy, design=DESIGN):
    label = copy.label
    nets = {"syn_in": f"syn_{label}", "vw": f"vw_{label}", "vtau": f"vtau_{label}",
            "vthr": f"vthr_{label}", "vext": f"vext_{label}", "iout": f"iout_{label}",
            "vdd": "vdd", "vss": "0"}
    diodes = design.diodes
    lines = [f"* {label}: Iw {copy.iw * 1e9:g} nA, Itau {copy.itau * 1e12:g} pA"
             + (f", {copy.rate:g} Hz" if copy.rate else ", no events"),
             f"xdut_{label} {' '.join(nets[pin] for pin in PINS)} {NAME}",
             f"viout_{label} iout_{label} 0 dc {IOUT_V:g}",
             *diode(f"dw_{label}", diodes["vw"], f"vw_{label}", "0"),
             f"iw_{label} vbias vw_{label} dc {copy.iw * 1e9:g}n",
             *diode(f"dtau_{label}", diodes["vtau"], f"vtau_{label}", "vbias"),
             f"itau_{label} vtau_{label} 0 dc {copy.itau * 1e12:g}p",
             *diode(f"dthr_{label}", diodes["vthr"], f"vthr_{label}", "vbias"),
             f"ithr_{label} vthr_{label} 0 dc {design.ithr * 1e9:g}n",
             *diode(f"dext_{label}", diodes["vext"], f"vext_{label}", "vbias"),
             f"iext_{label} vext_{label} 0 dc {design.iext * 1e9:g}n",
             *strobe(copy)]
    return lines


def deck(name, copies, stop, supply=False):
    lines = [f"* {NAME} {name} bench, written by {GENERATOR}",
             "vdd vdd 0 dc {vdd}",
             "* the bias diodes' own supply",
             "vbias vbias 0 dc {vdd}",
             ""]
    for copy in copies:
        lines += synapse(copy) + [""]
    lines += [".control",
              "set num_threads=1",
              f"tran {TRAN_STEP} {stop:g}",
              "set wr_singlescale",
              "set wr_vecnames"]
    for copy in copies:
        vectors = ["iout", "syn"] + (["ivdd"] if supply else [])
        lines += [f"let iout = i(viout_{copy.label})",
                  f"let syn = v(syn_{copy.label})"]
        if supply:
            lines.append("let ivdd = -i(vdd)")
        lines.append(f"wrdata {name}_{copy.label}.txt {' '.join(vectors)}" if len(copies) > 1
                     else f"wrdata {name}.txt {' '.join(vectors)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def train(label, iw, itau, rate, stop):
    return Copy(label, iw, itau, rate, events_until(rate, stop))


DECAY_EVENTS = 20
DECAY_STOP = 0.8
RATE_STOP = 4.0
DRIVE_STOP = 2.5
REST_STOP = 0.05


def decks(design=DESIGN):
    nominal = design.iw_nominal
    decay = [Copy("short", nominal, design.itau_max, 100, DECAY_EVENTS),
             Copy("long", nominal, design.itau_min, 100, DECAY_EVENTS)]
    rate = [train(str(value), nominal, design.itau_nominal, value, RATE_STOP) for value in RATES]
    drive = [train("low", design.iw_min, design.itau_nominal, 100, DRIVE_STOP),
             train("high", design.iw_high, design.itau_nominal, 100, DRIVE_STOP),
             train("nominal", nominal, design.itau_nominal, 100, DRIVE_STOP)]
    supply = [train("nominal", nominal, design.itau_nominal, 100, DRIVE_STOP)]
    rest = [Copy("rest", nominal, design.itau_min)]
    return {
        "decay": deck("decay", decay, DECAY_STOP),
        "rate": deck("rate", rate, RATE_STOP),
        "drive": deck("drive", drive, DRIVE_STOP),
        "supply": deck("supply", supply, DRIVE_STOP, supply=True),
        "rest": deck("rest", rest, REST_STOP),
    }


def write(folder=BENCHES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in decks().items():
        path = folder / f"{name}.sp"
        path.write_text(text)
        paths.append(path)
    return paths


if __name__ == "__main__":
    for path in write(*sys.argv[1:2]):
        print(path)
