import math

import pytest

from sadel.cam import circuit, hand, patterns
from sadel.neuron.measure import MeasurementError
from test_cam_array_measure import SUPPLY_A, synthetic_search

NFET, PFET = circuit.NFET, circuit.PFET
VDD = 3.3

NETLIST = f"""* two devices and three capacitors
.subckt tiny ml mlb vdd vss
X0 ml sl c1 vss {NFET} ad=0.2 pd=2 as=0.1 ps=1 w=0.6 l=0.5
X1 ml mlb vdd vdd {PFET} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=8
C0 ml vss 1e-15
C1 ml mlb 2e-15
C2 mlb vss 3e-15
.ends tiny
"""


def junction(values, area, perimeter):
    return (values["cj"] * area * 1e-12 * hand.junction_factor(VDD, values["mj"], values["pb"])
            + values["cjsw"] * perimeter * 1e-6 * hand.junction_factor(VDD, values["mjsw"], values["pbsw"]))


def test_junction_factor_against_closed_forms():
    assert hand.junction_factor(VDD, 0.0, 0.7) == pytest.approx(1.0)
    assert hand.junction_factor(VDD, 0.5, 0.7) == pytest.approx(0.7 / (VDD * 0.5) * (math.sqrt(1 + VDD / 0.7) - 1))
    assert hand.junction_factor(1e-6, 0.3, 0.7) == pytest.approx(1.0, rel=1e-5)


def test_capacitance_adds_wiring_gates_and_junctions():
    netlist = hand.Netlist(NETLIST)
    n, p = hand.MODELS[NFET], hand.MODELS[PFET]
    expected = 3e-15 + junction(n, 0.2, 2) + junction(p, 0.1, 1)
    assert netlist.capacitance("ml", VDD) == pytest.approx(expected)
    gate = hand.EPSILON_OX / p["toxe"] * 0.42e-6 * 8e-6 + 2 * p["cgdo"] * 0.42e-6
    assert netlist.capacitance("mlb", VDD) == pytest.approx(5e-15 + gate)
    assert netlist.keeper_channel("ml", "mlb") == pytest.approx(hand.EPSILON_OX / p["toxe"] * 0.42e-6 * 8e-6 / 2)


def test_fall_time_is_charge_over_current():
    netlist = hand.Netlist(NETLIST)
    load = netlist.capacitance("ml", VDD) + netlist.keeper_channel("ml", "mlb")
    # ml0 is the array's match line 0; the tiny netlist names it ml
    netlist.wiring["ml0"] = netlist.wiring.pop("ml")
    netlist.devices = [(model, [("ml0" if net == "ml" else "mlb0" if net == "mlb" else net) for net in nets], size)
                       for model, nets, size in netlist.devices]
    assert hand.fall_time(netlist, 100e-6, VDD) == pytest.approx(load * 0.4 * VDD / 100e-6)


@pytest.mark.parametrize("line", ["C9 ml 1e-15", "X9 ml sl c1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5",
                                  "X9 ml sl c1 vss nokit_nfet ad=0.1 pd=1 as=0.1 ps=1 w=0.6 l=0.5",
                                  "R9 ml vss 100", "C9 ml vss abc",
                                  "X9 ml sl c1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=x pd=1 as=0.1 ps=1 w=0.6 l=0.5"])
def test_garbled_line_fails(line):
    with pytest.raises(MeasurementError):
        hand.Netlist(NETLIST.replace(".ends tiny", line + "\n.ends tiny"))


def test_empty_netlist_and_unknown_net_fail():
    with pytest.raises(MeasurementError):
        hand.Netlist("* nothing\n.subckt none a\n.ends none\n")
    with pytest.raises(MeasurementError):
        hand.Netlist(NETLIST).capacitance("nowhere", VDD)


def test_stack_current():
    assert hand.stack_current("keeper_na = 3.7e+03 stack_ua = 1.2e+02\n".replace(" stack", "\nstack")) == \
        pytest.approx(120e-6)
    for text in ("keeper_na = 3.7e+03\n", "stack_ua = 1\nstack_ua = 2\n"):
        with pytest.raises(MeasurementError):
            hand.stack_current(text)


@pytest.mark.parametrize("ratio, inside", [(0.5999, False), (0.6, True), (1.25, True), (1.2501, False)])
def test_band_edges(ratio, inside):
    assert hand.within(ratio) == inside


def test_swinging_nets_of_the_array():
    nets = hand.swinging_nets(16, 16)
    assert len(nets) == len(set(nets)) == 48 + 48 + 8 + 2
    assert {"ml15", "mlb0", "match7", "slb15", "xcolumn_0_sl_n", "xcolumn_3_sdb", "xgate_group0_3_b",
            "xgate_any", "xgate_latb"} <= set(nets)


def test_measured_falls_and_energy_of_a_synthetic_run(tmp_path):
    # the synthetic match lines fall linearly over 1 ns, so from 90 % to 50 % in 0.4 ns
    falls, energy = hand.measured(synthetic_search(tmp_path))
    # the 32 searches of the zeros and the ones, and the bit-0 miss of word 0's strobed tag
    assert len(falls) == 2 * 16 + 1
    assert all(fall == pytest.approx(0.4e-9, rel=1e-3) for fall in falls)
    # a steady 100 uA at 3.3 V over the extreme key's 30 ns cycle
    assert energy == pytest.approx(VDD * SUPPLY_A * patterns.ARRAY.event_ns[1] * 1e-9, rel=1e-3)


def test_missing_match_line_fails(tmp_path):
    names = ["time", *[name for name in patterns.ARRAY.search_vectors if name != "v(xdut.ml0)"]]
    with pytest.raises(MeasurementError):
        hand.measured(synthetic_search(tmp_path, names=names))


def test_missing_files_fail(tmp_path, capsys):
    assert hand.main([str(tmp_path / "none.spice"), str(tmp_path / "keeper.log"), str(tmp_path)]) == 1
    assert "python -m sadel.cam.hand" in capsys.readouterr().err
