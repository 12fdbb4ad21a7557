import dataclasses
import re

import pytest

from qbpf import resonator_model, twotone

VALUES = dict(gm=4.9e-3, r_in=99.4, l=1.02e-9, g_tank=4.3e-3, c_fix=1.2e-12, v_tune=0.2978, u_ref=0.2978,
              c_v0=1.45e-12, c_v1=6.98e-12, c_v2=-18.5e-12, c_v3=-142e-12, c_v4=1.02e-9, c_x2=-1.17e-12,
              c_x4=27.6e-12, i_pair_max=0.867e-3, v_pair=0.2415, shape=0, a_f=0.802, v_f=8.23,
              r_tune=10e3, c_tune=20e-12)


def test_card_names_every_parameter_once_with_its_value():
    card = resonator_model.ModelParameters(**VALUES).card()
    assert card.startswith(".model stage_model resonator ")
    found = dict(re.findall(r"(\w+)=(\S+)", card))
    assert set(found) == set(VALUES)
    for name, value in VALUES.items():
        assert float(found[name]) == pytest.approx(value, rel=1e-8)


def test_controls_move_v_tune_and_scale_the_pair_alone():
    parameters = resonator_model.ModelParameters(**VALUES)
    moved = parameters.with_controls(0.31, 1.5, 0.8e-3)
    assert moved.v_tune == 0.31
    assert moved.i_pair_max == pytest.approx(1.2e-3)
    changed = {f.name for f in dataclasses.fields(moved) if getattr(moved, f.name) != getattr(parameters, f.name)}
    assert changed == {"v_tune", "i_pair_max"}


def test_deck_fails_without_the_compiled_model(monkeypatch, tmp_path):
    monkeypatch.setattr(resonator_model, "OSDI", tmp_path / "resonator.osdi")
    with pytest.raises(resonator_model.SimulationError):
        resonator_model.deck(resonator_model.ModelParameters(**VALUES), "op", "", 100.0, 200e-15)


def test_worst_iip3_is_the_lowest_in_either_order():
    names = [f"iip3_dbm_{s}_{l}" for s in twotone.SPACINGS_HZ for l in twotone.LEVELS_DBM]
    values = [-24.9, -25.4, -25.1, -24.7]
    for ordered in (values, values[::-1]):
        assert twotone.worst_iip3(dict(zip(names, ordered))) == -25.4


def test_worst_iip3_needs_every_figure():
    with pytest.raises(KeyError):
        twotone.worst_iip3({"iip3_dbm_2mhz_low": -25.0})


def test_runs_hold_whole_periods_of_both_tones_after_settling():
    for f1, f2 in twotone.SPACINGS_HZ.values():
        period = twotone.common_period(f1, f2)
        assert period * f1 == pytest.approx(round(period * f1))
        assert twotone.stop_time(f1, f2) > twotone.SETTLE_S + period
