"""Sizing of the integrate-and-fire neuron from the reference paper's equations.

The paper (section 2.1, equations 1 to 3) gives the feedback step and the two
phases of the spike. The full form adds the refractory fall of vout, the
membrane's restart below ground and the parasitic capacitance on vmem.
"""

import math
import sys
from dataclasses import dataclass, field, replace

from ..tech import DEVICES, mim_capacitance_ff
from .measure import linearity_deviation_pct

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# thick-oxide gate capacitance, from the kit's toxe of 11.6 nm
COX_FF_PER_UM2 = 3.9 * 8.854e-3 / 11.6e-3
# n+ drain junction at zero bias, the kit's cjs, cjsws and cjswgs of nfet_g5v0d10v5 at tt
CJ_FF_PER_UM2 = 0.847
CJSW_FF_PER_UM = 0.0864
CJSWG_FF_PER_UM = 0.0548


@dataclass(frozen=True)
class Size:
    model: str
    w: float            # one finger, um
    l: float
    fingers: int = 1

    @property
    def ratio(self):
        """W/L of all fingers together."""
        return self.w * self.fingers / self.l


@dataclass(frozen=True)
class Design:
    vdd: float = 3.3
    vthr: float = 1.2
    unit_side: float = 6.92
    cmem_units: int = 9
    cfb_units: int = 1
    cr_units: int = 2
    ib: float = 50e-9
    ir: float = 100e-9
    irfr: float = 50e-9
    # gate voltage under which MN6 no longer discharges the membrane against Iinj
    vt_mn6: float = 0.6
    # membrane wiring, a short metal 1 and metal 2 run to the array's top plates
    wiring_f: float = 5e-15
    devices: dict = field(default_factory=lambda: {
        "mp1": Size(PFET, 2, 4),
        "mp2": Size(PFET, 2, 2, 2),
        "mp3": Size(PFET, 2, 2, 2),
        "mn1": Size(NFET, 1, 4, 2),
        "mn2": Size(NFET, 1, 4, 2),
        "mp4": Size(PFET, 2, 4),
        "mp5": Size(PFET, 1, 1),
        "mn3": Size(NFET, 1, 1),
        "mp6": Size(PFET, 1, 1),
        "mn5": Size(NFET, 1, 1),
        "mn4": Size(NFET, 2, 4),
        "mn6": Size(NFET, 1, 1),
        "mn7": Size(NFET, 2, 4),
    })

    def capacitor_groups(self):
        return [
            {"name": "cmem", "units": self.cmem_units, "top": "vmem", "bottom": "vss"},
            {"name": "cfb", "units": self.cfb_units, "top": "vmem", "bottom": "vout"},
            {"name": "cr", "units": self.cr_units, "top": "vout", "bottom": "vss"},
        ]

    @property
    def unit(self):
        return mim_capacitance_ff(self.unit_side, self.unit_side) * 1e-15

    @property
    def cmem(self):
        return self.cmem_units * self.unit

    @property
    def cfb(self):
        return self.cfb_units * self.unit

    @property
    def cr(self):
        return self.cr_units * self.unit

    @property
    def parasitic(self):
        """Gate of the vmem side of the pair, MN6's drain and the wiring, in F."""
        pair = self.devices["mp2"]
        gate = COX_FF_PER_UM2 * pair.w * pair.l * pair.fingers
        switch = self.devices["mn6"]
        # Magic extracts the drawn drain of a 1/1 device as 0.285 um long
        drain = 0.285
        junction = (CJ_FF_PER_UM2 * switch.w * drain + CJSW_FF_PER_UM * (switch.w + 2 * drain)
                    + CJSWG_FF_PER_UM * switch.w)
        return (gate + junction) * 1e-15 + self.wiring_f


# paper, section 3.1: Cfb / (Cfb + Cmem) kept at 0.1
FEEDBACK = 0.1
CURRENTS = (2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9, 8e-9)
# the specification's 3 sigma threshold offset, with room left for systematic offset
OFFSET_LIMIT = 40e-3
OFFSET_SHARE = 0.6
PAIR_OPTIONS = ((2, 2, 1), (2, 2, 2), (2, 2, 4), (4, 2, 4))


def t_high(design, iinj, full=True):
    """Membrane fall from its peak to Vthr while MN7 sinks Ir against Iinj."""
    total = design.cmem + design.cfb + (design.parasitic if full else 0)
    return total * step(design, full) / (design.ir - iinj)


def step(design, full=True):
    """Rise of vmem when vout swings to VDD, paper's equation 1."""
    total = design.cmem + design.cfb + (design.parasitic if full else 0)
    return design.vdd * design.cfb / total


def t_low(design, iinj, full=True):
    """Integration time. The paper restarts vmem from Vthr minus the step, the full
    form from the reset level below ground that vout's last fall leaves."""
    if not full:
        return (design.cmem + design.cfb) * step(design, False) / iinj
    total = design.cmem + design.cfb + design.parasitic
    return total * (design.vthr - reset_level(design)) / iinj


def reset_level(design):
    total = design.cmem + design.cfb + design.parasitic
    return -design.vt_mn6 * design.cfb / total


def t_refr(design, irfr=None):
    """Fall of vout from VDD to the gate voltage where MN6 lets go of the membrane."""
    irfr = design.irfr if irfr is None else irfr
    membrane = design.cmem + design.parasitic
    load = design.cr + design.cfb * membrane / (design.cfb + membrane)
    return load * (design.vdd - design.vt_mn6) / irfr


def refractory_as_measured(design, irfr, iinj, rise=5e-3):
    """t_refr as the refractory bench reads it, up to vmem rising `rise` above its lowest.

    Where Cfb couples more current out of the membrane than Iinj brings in, vmem
    keeps falling until vout has fallen the rest of the way to ground.
    """
    membrane = design.cmem + design.parasitic
    load = design.cr + design.cfb * membrane / (design.cfb + membrane)
    coupled = design.cfb * irfr / load
    tail = load * design.vt_mn6 / irfr if coupled > iinj else 0.0
    return t_refr(design, irfr) + tail + (membrane + design.cfb) * rise / iinj


def period(design, iinj, full=True):
    if not full:
        return t_low(design, iinj, False) + t_high(design, iinj, False)
    return t_low(design, iinj) + t_high(design, iinj) + t_refr(design)


def rate(design, iinj, full=True):
    return 1 / period(design, iinj, full)


def offset_sigma(design):
    """1 sigma offset of the pair and the mirror from the kit's Pelgrom terms, the
    mirror's referred to the input at equal transconductance."""
    def side(name):
        size = design.devices[name]
        coefficient = DEVICES[size.model].pelgrom_mv_um * 1e-3
        return math.sqrt(2) * coefficient / math.sqrt(size.w * size.l * size.fingers)
    return math.hypot(side("mp2"), side("mn1"))


def choose(design=None):
    """The capacitor counts, Ir and the input pair from the rules below, all else as given."""
    design = design or Design()

    # membrane: one unit of feedback and the paper's fraction
    cfb_units = 1
    cmem_units = round(cfb_units / FEEDBACK) - cfb_units
    design = replace(design, cfb_units=cfb_units, cmem_units=cmem_units)

    # Cr: the most units whose refractory at the nominal Irfr stays under a tenth of
    # the shortest integration time, so vout's parasitics matter least
    shortest = t_low(design, max(CURRENTS))
    units = 1
    while t_refr(replace(design, cr_units=units + 1)) <= shortest / 10:
        units += 1
    design = replace(design, cr_units=units)

    # Ir: the smallest 50 nA step that keeps t_high under 2.5 % of the shortest t_low
    ir = 50e-9
    while t_high(replace(design, ir=ir), max(CURRENTS)) > 0.025 * shortest:
        ir += 50e-9
    design = replace(design, ir=ir)

    # input pair: the smallest of the options whose 3 sigma offset fits the share
    for w, l, fingers in PAIR_OPTIONS:
        devices = dict(design.devices)
        devices["mp2"] = devices["mp3"] = Size(PFET, w, l, fingers)
        trial = replace(design, devices=devices)
        if 3 * offset_sigma(trial) <= OFFSET_SHARE * OFFSET_LIMIT:
            return trial
    raise ValueError("no input pair option meets the offset share")


def table(design):
    rows = []
    for iinj in CURRENTS:
        rows.append({
            "iinj_na": iinj * 1e9,
            "paper_t_low_us": t_low(design, iinj, False) * 1e6,
            "paper_t_high_us": t_high(design, iinj, False) * 1e6,
            "paper_rate_khz": rate(design, iinj, False) * 1e-3,
            "t_low_us": t_low(design, iinj) * 1e6,
            "t_high_us": t_high(design, iinj) * 1e6,
            "t_refr_us": t_refr(design) * 1e6,
            "rate_khz": rate(design, iinj) * 1e-3,
        })
    return rows


def report(design):
    lines = [
        f"Cmem {design.cmem_units} units, Cfb {design.cfb_units}, Cr {design.cr_units} "
        f"(unit {design.unit * 1e15:.2f} fF), membrane parasitics {design.parasitic * 1e15:.1f} fF",
        f"Ib {design.ib * 1e9:g} nA, Ir {design.ir * 1e9:g} nA, Irfr {design.irfr * 1e9:g} nA, "
        f"Vthr {design.vthr} V, VDD {design.vdd} V",
        f"feedback step {step(design, False) * 1e3:.1f} mV (paper), {step(design) * 1e3:.1f} mV (full), "
        f"reset level {reset_level(design) * 1e3:.1f} mV",
        f"threshold offset {offset_sigma(design) * 1e3:.2f} mV 1 sigma, "
        f"{3 * offset_sigma(design) * 1e3:.1f} mV 3 sigma",
        f"refractory {t_refr(design, 50e-9) * 1e6:.1f} us at 50 nA, {t_refr(design, 2e-9) * 1e6:.1f} us "
        f"at 2 nA, ratio {t_refr(design, 2e-9) / t_refr(design, 50e-9):.1f}",
        "",
        "| Iinj (nA) | paper t_low (us) | paper t_high (us) | paper rate (kHz) "
        "| t_low (us) | t_high (us) | t_refr (us) | rate (kHz) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in table(design):
        lines.append("| " + " | ".join(f"{value:.3g}" if key != "iinj_na" else f"{value:g}"
                                      for key, value in row.items()) + " |")
    currents = list(CURRENTS)
    for full, label in ((False, "paper"), (True, "full")):
        deviation = linearity_deviation_pct(currents, [rate(design, iinj, full) for iinj in currents])
        lines.append(f"{label} form: largest deviation from the fitted line {deviation:.2f} %")
    return "\n".join(lines) + "\n"


DESIGN = choose()


if __name__ == "__main__":
    sys.stdout.write(report(DESIGN))
