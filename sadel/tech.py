"""SKY130 layers, drawing rules and device table used by the generators.

Every length is an integer number of nanometres. Rule values come from the
kit's KLayout deck (sky130A_mr.drc) and Magic's technology file (sky130A.tech),
and each carries the rule name that those decks print.
"""

import math
from dataclasses import dataclass

GRID = 5
DBU_PER_UM = 1000


class GeneratorError(ValueError):
    """A size or option that the kit cannot model or draw."""


# gds layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvi": (75, 20),
    "lvtn": (125, 44),
    "lvid": (81, 60),
}

# pin and label purposes of the routing layers
PIN_DATATYPE = 16
LABEL_DATATYPE = 5
METALS = ("li", "met1", "met2", "met3", "met4")

# conductor order of a via stack: (cut between layer i and i + 1)
STACK = ("li", "met1", "met2", "met3", "met4")
CUTS = {
    ("li", "met1"): "mcon",
    ("met1", "met2"): "via",
    ("met2", "met3"): "via2",
    ("met3", "met4"): "via3",
}


RULES = {
    # diffusion and tap
    "tap_width": 150,               # difftap.1
    "mv_ndiff_to_mv_ptap": 370,     # difftap.15b
    "mv_diff_to_tap": 270,          # difftap.3
    "mv_ptap_to_nwell": 130,        # difftap.11
    "mv_ndiff_to_nwell": 340,       # difftap.9
    "mv_nwell_space": 2000,         # nwell.8 in Magic's full rules
    "nwell_enc_mv_ntap": 330,       # difftap.19
    "nwell_enc_mv_pdiff": 330,      # difftap.17
    "diff_to_tap_max": 14915,       # LU.2, LU.3 as Magic's full rules grow the tap contacts' reach
    # poly
    "poly_ext_gate": 130,           # poly.8
    "poly_space": 210,              # poly.2
    # contacts
    "licon": 170,                   # licon.1
    "licon_space": 170,             # licon.2
    "diff_enc_licon_one": 60,       # licon.5c
    "tap_enc_licon_one": 120,       # licon.7
    "licon_to_gate": 55,            # licon.11
    "poly_enc_licon_one": 80,       # licon.8a
    "poly_licon_to_diff": 190,      # licon.14
    "poly_licon_to_pdiff": 235,     # licon.9 with psdm.5a
    "npc_enc_licon": 100,           # npc from Magic's generation rule
    # local interconnect and metals
    "li_width": 170,                # li.1
    "li_space": 170,                # li.3
    "li_enc_licon_one": 80,         # li.5
    "mcon": 170,                    # ct.1
    "mcon_space": 190,              # ct.2
    "met1_enc_mcon": 30,            # m1.4
    "met1_enc_mcon_one": 60,        # m1.5
    "met1_width": 140,              # m1.1
    "met1_space": 140,              # m1.2
    "li_area": 56100,               # li.6, in nm2
    "met1_area": 83000,             # m1.6
    "met2_area": 67600,             # m2.6
    "met3_area": 240000,            # m3.6
    "met4_area": 240000,            # m4.4a
    "via": 150,                     # via.1a
    "via_space": 170,               # via.2
    "met1_enc_via": 55,             # via.4a
    "met1_enc_via_one": 85,         # via.5a
    "met2_width": 140,              # m2.1
    "met2_space": 140,              # m2.2
    "met2_enc_via": 55,             # m2.4
    "met2_enc_via_one": 85,         # m2.5
    "via2": 200,                    # via2.1a
    "via2_space": 200,              # via2.2
    "met2_enc_via2": 40,            # via2.4
    "met2_enc_via2_one": 85,        # via2.5
    "met3_enc_via2": 65,            # m3.4
    "met3_width": 300,              # m3.1
    "met3_space": 300,              # m3.2
    "via3": 200,                    # via3.1
    "via3_space": 200,              # via3.2
    "met3_enc_via3": 60,            # via3.4
    "met3_enc_via3_one": 90,        # via3.5
    "met4_enc_via3": 65,            # m4.3
    "met4_width": 300,              # m4.1
    "met4_space": 300,              # m4.2
    # implants and markers
    "implant_enc_diff": 125,        # nsd.5a, psd.5a
    "hvi_enc_diff": 185,            # Magic's generation rule for HVI
    "hvntm_enc_mv_ndiff": 185,      # hvntm.3, as Magic generates HVNTM
    "hvntm_space": 700,             # hvntm.2
    "lvtn_enc_gate": 180,           # Magic's generation rule for LVTN
    "lvid_enc_gate": 100,           # Magic's generation rule for LVID
    # mim capacitor
    "met3_enc_capm": 140,           # capm.3
    "capm_enc_via3": 140,           # capm.4
    "capm_space": 840,              # capm.2a
    "bottom_plate_space": 1200,     # capm.2b
    "capm_to_via3": 140,            # capm.5
    "capm_to_other_met3": 1340,     # capm.11 in Magic's deck, capm.2b plus capm.3
    "met3_wide_space": 400,         # m3.3cd, met3 over 3 um wide
}


@dataclass(frozen=True)
class Device:
    model: str
    polarity: str       # "n" or "p"
    l_min: int
    l_max: int
    w_min: int
    w_max: int
    native: bool = False
    pelgrom_mv_um: float = 0.0


# L and W bounds are those of the kit's model bins in nm, cut to the 5 nm grid
DEVICES = {
    "sky130_fd_pr__nfet_g5v0d10v5": Device(
        "sky130_fd_pr__nfet_g5v0d10v5", "n", 500, 20000, 420, 100000,
        pelgrom_mv_um=8.2),
    "sky130_fd_pr__pfet_g5v0d10v5": Device(
        "sky130_fd_pr__pfet_g5v0d10v5", "p", 500, 20000, 420, 100000,
        pelgrom_mv_um=12.0),
    "sky130_fd_pr__nfet_03v3_nvt": Device(
        "sky130_fd_pr__nfet_03v3_nvt", "n", 500, 900, 420, 100000,
        native=True),
}

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_CA_FF_PER_UM2 = 2.0     # sw_cap_mim_ca at the nominal corner
MIM_DW_UM = 0.15            # sw_cap_mim_dw, added to each side by the model
MIM_SIDE_MIN = 1000
MIM_SIDE_MAX = 30000        # the kit's own layouts stay within 30 um a side


def to_nm(value_um, name):
    """Convert a size in um to nm, refusing values off the 5 nm grid."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)) \
            or not math.isfinite(value_um):
        raise GeneratorError(f"{name} must be a finite number in um, got {value_um!r}")
    nm = round(value_um * DBU_PER_UM)
    if abs(nm - value_um * DBU_PER_UM) > 1e-6 or nm % GRID:
        raise GeneratorError(
            f"{name} = {value_um} um is off the {GRID} nm grid")
    return nm


def device(model):
    try:
        return DEVICES[model]
    except (KeyError, TypeError):
        known = ", ".join(sorted(DEVICES))
        raise GeneratorError(f"device {model!r} is unknown; known devices: {known}")


def mim_capacitance_ff(w_um, l_um):
    """The kit's expression C = ca (W + dw) (L + dw), in fF."""
    return MIM_CA_FF_PER_UM2 * (w_um + MIM_DW_UM) * (l_um + MIM_DW_UM)


def format_size(nm):
    """A length in nm printed in um, without trailing zeros."""
    text = f"{nm / DBU_PER_UM:.3f}".rstrip("0").rstrip(".")
    return text or "0"
