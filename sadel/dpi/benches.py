"""The DPI synapse's testbenches, typed out as ngspice decks (python -m sadel.dpi.benches)."""

import sys
from dataclasses import dataclass
from pathlib import Path

from ..cam.patterns import pwl
from .schematic import NAME, PINS
from .sizing import DESIGN

BENCHES = Path("benches") / NAME
GENERATOR = "sadel.dpi.benches (python -m sadel.dpi.benches)"
# the tag array's gated strobe
STROBE_S = 40e-9
EDGE_S = 1e-9
# events begin after this quiet start, which sets the resting value
FIRST_EVENT_S = 2e-3
IOUT_V = 1.0
TRAN_STEP = "100u"
# the longest step, short against the smallest time constant
TRAN_MAX = "200u"


@dataclass(frozen=True)
class Run:
    """One transient from the DC operating point, written to `name`.txt."""
    name: str
    iw: float
    itau: float
    train: str = ""
    stop: float = 1.0


@dataclass(frozen=True)
class Train:
    name: str
    rate: float
    events: int


def pulses(train):
    """A PWL source of the train's strobes, as high as vdd times its selector parameter."""
    points = ["0 0"]
    for index in range(train.events):
        start = FIRST_EVENT_S + index / train.rate
        points += [f"{start:.12g} 0", f"{start + EDGE_S:.12g} {{vdd*on_{train.name}}}",
                   f"{start + EDGE_S + STROBE_S:.12g} {{vdd*on_{train.name}}}",
                   f"{start + 2 * EDGE_S + STROBE_S:.12g} 0"]
    return points


def diode(name, size, drain, rail):
    """A kit device of `size.fingers` parallel fingers, as one instance with the kit's multiplier.

    The kit scales its mismatch by mult, so m and mult together stand for the fingers; the
    vthr diode's 100 repeated instances made the sign-off five times slower.
    """
    body = "0" if "nfet" in size.model else "vbias"
    line = f"x{name} {drain} {drain} {rail} {body} {size.model} w={size.w:g} l={size.l:g}"
    return [line + (f" m={size.fingers} mult={size.fingers}" if size.fingers > 1 else "")]


def source(name, plus, minus, value, ramp):
    """A supply or reference of `value`, held from the start or, with `ramp`, raised from 0 over it."""
    if ramp is None:
        return f"{name} {plus} {minus} dc {value}"
    return f"{name} {plus} {minus} pwl(0 0 {ramp:g} {value})"


def deck(name, runs, trains=(), supply=False, ramp=None, design=DESIGN):
    first = runs[0]
    selectors = {train.name: int(train.name == first.train) for train in trains}
    lines = [f"* {NAME} {name} bench, written by {GENERATOR}",
             f".param iw={first.iw:.6g} itau={first.itau:.6g}"
             + "".join(f" on_{key}={value}" for key, value in selectors.items()),
             f"xdut {' '.join({'vss': '0'}.get(pin, pin) for pin in PINS)} {NAME}",
             source("vdd", "vdd", "0", "{vdd}", ramp),
             f"viout iout 0 dc {IOUT_V:g}",
             "",
             "* bias diodes, on a supply of their own",
             source("vbias", "vbias", "0", "{vdd}", ramp),
             *diode("dw", design.diodes["vw"], "vw", "0"),
             source("iw", "vbias", "vw", "{iw}", ramp),
             *diode("dtau", design.diodes["vtau"], "vtau", "vbias"),
             source("itau", "vtau", "0", "{itau}", ramp),
             *diode("dthr", design.diodes["vthr"], "vthr", "vbias"),
             source("ithr", "vthr", "0", f"{design.ithr * 1e9:g}n", ramp),
             *diode("dext", design.diodes["vext"], "vext", "vbias"),
             source("iext", "vext", "0", f"{design.iext * 1e9:g}n", ramp),
             "",
             "* strobes, one train selected per run"]
    if trains:
        nodes = ["syn_in"] + [f"syn_{index}" for index in range(1, len(trains))] + ["0"]
        for index, train in enumerate(trains):
            lines += pwl(f"vsyn_{train.name} {nodes[index]} {nodes[index + 1]}", pulses(train))
    else:
        lines.append("vsyn syn_in 0 dc 0")
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "* nanosecond edges a second into the run need more than ten digits of time",
              "set numdgt=15"]
    previous = None
    for run in runs:
        if previous is not None:
            changes = {"iw": f"{run.iw:.6g}", "itau": f"{run.itau:.6g}"}
            changes.update({f"on_{train.name}": str(int(train.name == run.train)) for train in trains})
            lines += [f"alterparam {key}={value}" for key, value in changes.items()] + ["reset"]
        vectors = ["iout", "syn"] + (["ivdd"] if supply else [])
        lines += [f"tran {TRAN_STEP} {run.stop:g} 0 {TRAN_MAX}",
                  "let iout = i(viout)",
                  "let syn = v(syn_in)"]
        if supply:
            lines.append("let ivdd = -i(vdd)")
        lines.append(f"wrdata {run.name}.txt {' '.join(vectors)}")
        previous = run
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def events_until(rate, stop):
    return int((stop - FIRST_EVENT_S) * rate)


DECAY_EVENTS = 20
DECAY_STOP = 0.8
# each train runs long enough to settle and give two more blocks of ten periods
RATE_STOPS = {20: 2.5, 50: 1.6, 100: 1.4, 200: 1.3}
DRIVE_STOP = 1.4
REST_STOP = 0.05
# supplies and references from 0 over a chip's power-up, then a second without events
POWER_UP_RAMP = 1e-3
POWER_UP_STOP = POWER_UP_RAMP + 1.0


def decks(design=DESIGN):
    nominal, middle = design.iw_nominal, design.itau_nominal
    decay_train = Train("decay", 100, DECAY_EVENTS)
    rate_trains = [Train(f"r{rate}", rate, events_until(rate, stop)) for rate, stop in RATE_STOPS.items()]
    drive_train = Train("d100", 100, events_until(100, DRIVE_STOP))
    return {
        # the largest weight, so that at the largest Itau iout still rises well clear of Ith
        "decay": deck("decay", [Run("decay_short", design.iw_high, design.itau_max, "decay", DECAY_STOP),
                                Run("decay_long", design.iw_high, design.itau_min, "decay", DECAY_STOP)],
                      [decay_train]),
        "rate": deck("rate", [Run(f"rate_{rate}", nominal, middle, f"r{rate}", stop)
                              for rate, stop in RATE_STOPS.items()], rate_trains),
        "drive": deck("drive", [Run("drive_low", design.iw_min, middle, "d100", DRIVE_STOP),
                                Run("drive_high", design.iw_high, middle, "d100", DRIVE_STOP),
                                Run("drive_nominal", nominal, middle, "d100", DRIVE_STOP)], [drive_train]),
        "supply": deck("supply", [Run("supply", nominal, middle, "d100", DRIVE_STOP)], [drive_train],
                       supply=True),
        "rest": deck("rest", [Run("rest", nominal, design.itau_min, "", REST_STOP)]),
        "power_up": deck("power_up", [Run("power_up", nominal, design.itau_min, "", POWER_UP_STOP)],
                         ramp=POWER_UP_RAMP),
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
