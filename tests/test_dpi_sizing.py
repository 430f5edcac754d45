from dataclasses import replace

import pytest

from sadel.dpi import schematic, sizing
from sadel.dpi.sizing import DESIGN

MESSAGES = ("long time constant", "short time constant", "drives too much")


def refusal(design):
    with pytest.raises(ValueError) as error:
        sizing.check(design)
    return str(error.value)


def edge_itau_min(factor):
    # tau at the smallest Itau, -40 C, at `factor` times its floor of 1.3 times the row
    floor = 1.3 * sizing.TAU_LONG_MIN
    return DESIGN.c1 * sizing.SLOPE_P * sizing.thermal_voltage(sizing.COLD) / (floor * factor)


def test_thermal_voltage():
    assert sizing.thermal_voltage(27) == pytest.approx(25.87e-3, rel=1e-3)


def test_tau_is_c1_ut_over_kappa_itau():
    assert sizing.tau(DESIGN, 1e-12) == pytest.approx(
        1.5e-12 * sizing.SLOPE_P * sizing.thermal_voltage(27) / 1e-12, rel=1e-3)
    assert sizing.tau(DESIGN, 2e-12) == pytest.approx(sizing.tau(DESIGN, 1e-12) / 2)


def test_mean_output_is_ith_iw_t_rate_over_itau():
    hand = DESIGN.ith * 2e-9 * sizing.pulse_width(DESIGN) * 100 / DESIGN.itau_nominal
    assert sizing.mean_output(DESIGN, 2e-9, 100) == pytest.approx(hand)
    assert sizing.mean_output(DESIGN, 2e-9, 200) == pytest.approx(2 * hand)


def test_the_design_passes_its_own_check():
    assert sizing.check(DESIGN) is DESIGN


def test_long_time_constant_just_past_its_floor():
    sizing.check(replace(DESIGN, itau_min=edge_itau_min(1.001)))
    message = refusal(replace(DESIGN, itau_min=edge_itau_min(0.999)))
    assert "long time constant" in message
    assert not any(other in message for other in MESSAGES if other != "long time constant")


def test_short_time_constant_just_past_its_ceiling():
    ceiling = sizing.TAU_SHORT_MAX / 1.3
    needed = DESIGN.c1 * sizing.SLOPE_P * sizing.thermal_voltage(sizing.HOT) / ceiling
    sizing.check(replace(DESIGN, itau_max=needed * 1.001))
    message = refusal(replace(DESIGN, itau_max=needed * 0.999))
    assert "short time constant" in message
    assert not any(other in message for other in MESSAGES if other != "short time constant")


def test_drive_low_just_past_its_limit():
    # the hand mean is linear in Ithr, so scale it to put the smallest weight's mean on the row
    scale = sizing.DRIVE_LOW_MAX / sizing.mean_output(DESIGN, DESIGN.iw_min, sizing.DRIVE_RATE)
    sizing.check(replace(DESIGN, ithr=DESIGN.ithr * scale * 0.999))
    message = refusal(replace(DESIGN, ithr=DESIGN.ithr * scale * 1.001))
    assert "drives too much" in message
    assert not any(other in message for other in MESSAGES if other != "drives too much")


def test_report_names_every_figure():
    text = sizing.report(DESIGN)
    for word in ("C1", "pulse width", "Ith", "tau", "mean at 100 Hz"):
        assert word in text


def test_netlist_has_no_multiplier_and_only_kit_devices():
    text = schematic.netlist()
    assert " m=" not in text and "mult" not in text
    models = {model for model, _, _ in schematic.devices()}
    assert models == {sizing.NFET, sizing.PFET, "sky130_fd_pr__cap_mim_m3_1"}


def test_the_input_switch_follows_the_extender():
    nets = {name: net for name, _, net in schematic.parts()}
    assert nets["mn1"]["g"] == "ext"
    assert nets["mxd"]["g"] == "syn_in"
    assert nets["mnc"]["g"] == "xn"


def test_no_pair_dummy_sits_on_v1():
    for model, nets, _ in schematic.devices():
        if model == sizing.NFET and nets[0] == nets[2]:
            assert "v1" not in nets


def test_every_pin_is_used():
    used = {net for _, _, nets in schematic.parts() for net in nets.values()}
    assert set(schematic.PINS) <= used
