import pytest

from sadel.neuron import sizing
from sadel.neuron.sizing import DESIGN

UNIT = 2.0 * 7.07 * 7.07 * 1e-15


def test_chosen_values():
    assert (DESIGN.cmem_units, DESIGN.cfb_units, DESIGN.cr_units) == (9, 1, 2)
    assert DESIGN.ir == pytest.approx(100e-9)
    assert DESIGN.devices["mp2"] == sizing.Size(sizing.PFET, 2, 2, 2)
    assert DESIGN.unit == pytest.approx(UNIT)


def test_paper_form_by_hand_at_5na():
    # ten units, step 3.3 V / 10, t_low = C dV / Iinj, t_high = C dV / (Ir - Iinj)
    total = 10 * UNIT
    assert sizing.step(DESIGN, full=False) == pytest.approx(0.33)
    assert sizing.t_low(DESIGN, 5e-9, full=False) == pytest.approx(total * 0.33 / 5e-9)
    assert sizing.t_high(DESIGN, 5e-9, full=False) == pytest.approx(total * 0.33 / 95e-9)
    assert sizing.t_low(DESIGN, 5e-9, full=False) * 1e6 == pytest.approx(65.98, abs=0.01)


def test_full_form_by_hand_at_5na():
    # 23.8 fF of pair gate, 0.43 fF of MN6 drain and 5 fF of wiring on the membrane
    parasitic = 3.9 * 8.854e-3 / 11.6e-3 * 8 + 0.847 * 0.285 + 0.0864 * 1.57 + 0.0548 + 5
    assert DESIGN.parasitic * 1e15 == pytest.approx(parasitic)
    membrane = 9 * UNIT + parasitic * 1e-15
    total = membrane + UNIT
    reset = -0.6 * UNIT / total
    t_low = total * (1.2 - reset) / 5e-9
    t_high = 3.3 * UNIT / 95e-9
    t_refr = (2 * UNIT + UNIT * membrane / total) * (3.3 - 0.6) / 50e-9
    assert sizing.period(DESIGN, 5e-9) == pytest.approx(t_low + t_high + t_refr)
    # by hand: 258.94 us + 3.47 us + 15.67 us
    assert sizing.period(DESIGN, 5e-9) * 1e6 == pytest.approx(278.09, abs=0.02)


def test_refractory_scales_with_irfr():
    ratio = sizing.t_refr(DESIGN, 2e-9) / sizing.t_refr(DESIGN, 50e-9)
    assert ratio == pytest.approx(25)


def test_table_covers_2_to_8_na():
    rows = sizing.table(DESIGN)
    assert [row["iinj_na"] for row in rows] == pytest.approx([2, 3, 4, 5, 6, 7, 8])
    assert all(row["paper_rate_khz"] > row["rate_khz"] for row in rows)


def test_pair_choice_follows_the_offset_share(monkeypatch):
    # a tighter share needs the next larger pair
    monkeypatch.setattr(sizing, "OFFSET_SHARE", 0.45)
    assert sizing.choose().devices["mp2"] == sizing.Size(sizing.PFET, 2, 2, 4)
