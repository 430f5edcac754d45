"""Sizing of the DPI synapse and its pulse extender from the DPI's equations.

The DPI integrates each pulse of the weight current into V1 and lets Itau
recharge it, so iout decays with tau = C1 UT / (kappa Itau) and its mean over a
train of pulses of width T at `rate` is Ith Iw T rate / Itau (the reference
paper's section 2.2 and its source [9]).
"""

import sys
from dataclasses import dataclass, field

from ..neuron.sizing import Size
from ..tech import mim_capacitance_ff

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

BOLTZMANN_OVER_Q = 8.617333e-5
# subthreshold slope factor of pfet_g5v0d10v5 (4/8) at tt, 27 C: iout's decade
# takes 108 mV in a DC sweep of its gate
SLOPE_P = 1.82
# the specification's decay and drive limits
TAU_SHORT_MAX = 5e-3
TAU_LONG_MIN = 50e-3
DRIVE_LOW_MAX = 2e-9
RATES = (20, 50, 100, 200)
DRIVE_RATE = 100
# temperatures of the corners, C
COLD, HOT = -40, 85


@dataclass(frozen=True)
class Design:
    vdd: float = 3.3
    c1_side: float = 27.24
    cx_side: float = 10.0
    # bias currents into the diode halves outside the block
    iw_min: float = 4e-9
    iw_nominal: float = 12e-9
    itau_min: float = 0.8e-12
    itau_nominal: float = 1e-12
    itau_max: float = 25e-12
    ithr: float = 2.25e-9
    iext: float = 8e-9
    # x, the extender's ramp, crosses the first inverter's switching level here;
    # a DC sweep of the inverter pair at tt gave 2.0 V
    extender_switch_v: float = 2.0
    devices: dict = field(default_factory=lambda: {
        "mxd": Size(NFET, 1, 1),
        "mxp": Size(PFET, 4, 8),
        "inv1p": Size(PFET, 1, 20),
        "inv1n": Size(NFET, 0.42, 20),
        "inv2p": Size(PFET, 0.42, 4),
        "inv2n": Size(NFET, 0.42, 4),
        "inv3p": Size(PFET, 0.42, 1),
        "inv3n": Size(NFET, 0.42, 1),
        "mn1": Size(NFET, 1, 4),
        "mn2": Size(NFET, 2, 8),
        "pair": Size(NFET, 4, 2, 2),
        "mnc": Size(NFET, 0.42, 1),
        "mp1": Size(PFET, 4, 8),
        "mp2": Size(PFET, 4, 4, 2),
    })
    # the diode halves, in the testbench
    diodes: dict = field(default_factory=lambda: {
        "vw": Size(NFET, 2, 8),
        "vtau": Size(PFET, 4, 8),
        "vthr": Size(PFET, 4, 4, 100),
        "vext": Size(PFET, 4, 8),
    })

    @property
    def c1(self):
        return mim_capacitance_ff(self.c1_side, self.c1_side) * 1e-15

    @property
    def cx(self):
        return mim_capacitance_ff(self.cx_side, self.cx_side) * 1e-15

    @property
    def iw_high(self):
        return 10 * self.iw_min

    @property
    def ith(self):
        """MP2's current with its gate at Vthr, from the diode's ratio."""
        return self.ithr * self.devices["mp2"].ratio / self.diodes["vthr"].ratio


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def tau(design, itau, temp_c=27):
    return design.c1 * SLOPE_P * thermal_voltage(temp_c) / itau


def pulse_width(design):
    """x falls to ground with the strobe and ramps back on Iext until the inverters switch."""
    return design.cx * design.extender_switch_v / design.iext


def mean_output(design, iw, rate, itau=None):
    itau = design.itau_nominal if itau is None else itau
    return design.ith * iw * pulse_width(design) * rate / itau


def check(design):
    """Refuse a design whose hand figures miss a decay row, with a third to spare, or drive_low.

    drive_high is left to the benches: the circuit's mean rose 13 to 16 times for ten times
    the weight on the extracted netlist, against ten times in this linear form.
    """
    problems = []
    if tau(design, design.itau_min, COLD) < 1.3 * TAU_LONG_MIN:
        problems.append("C1 is too small for the long time constant at the smallest Itau, -40 C")
    if tau(design, design.itau_max, HOT) > TAU_SHORT_MAX / 1.3:
        problems.append("the largest Itau is too small for the short time constant at 85 C")
    if mean_output(design, design.iw_min, DRIVE_RATE) > DRIVE_LOW_MAX:
        problems.append("the smallest weight drives too much")
    if problems:
        raise ValueError("; ".join(problems))
    return design


def report(design):
    lines = [
        f"C1 {design.c1 * 1e12:.3f} pF ({design.c1_side} um side), Cx {design.cx * 1e15:.1f} fF",
        f"pulse width {pulse_width(design) * 1e6:.1f} us at Iext {design.iext * 1e9:g} nA",
        f"Ith {design.ith * 1e12:.1f} pA from {design.ithr * 1e9:.3g} nA into the Vthr diode",
        f"tau {tau(design, design.itau_min, COLD) * 1e3:.1f} ms at {design.itau_min * 1e12:g} pA, -40 C; "
        f"{tau(design, design.itau_max, HOT) * 1e3:.2f} ms at {design.itau_max * 1e12:g} pA, 85 C; "
        f"{tau(design, design.itau_nominal) * 1e3:.1f} ms nominal, 27 C",
        f"mean at {DRIVE_RATE} Hz: {mean_output(design, design.iw_min, DRIVE_RATE) * 1e9:.2f} nA at "
        f"Iw {design.iw_min * 1e9:g} nA, {mean_output(design, design.iw_high, DRIVE_RATE) * 1e9:.2f} nA at "
        f"{design.iw_high * 1e9:g} nA, {mean_output(design, design.iw_nominal, DRIVE_RATE) * 1e9:.2f} nA nominal",
    ]
    return "\n".join(lines) + "\n"


DESIGN = check(Design())


if __name__ == "__main__":
    sys.stdout.write(report(DESIGN))
