import math
import os

import numpy as np
import pytest

from qbpf.spice import SimulationError
from qbpf.tankloss import (F0_HZ, Core, SearchError, bracketed_root, half_admittance, loss_per_half, varactor_fingers,
                            wiring_scaled)

OMEGA = 2 * math.pi * F0_HZ


# admittance to loss
def half_admittance_of(conductance, capacitance):
    return conductance + 1j * OMEGA * capacitance


def test_loss_per_half_is_twice_the_differential_conductance():
    # two equal halves in series: the differential admittance is half of one half's
    z_diff = 2 / half_admittance_of(5e-3, 1.6e-12)
    assert loss_per_half(z_diff) == pytest.approx(5e-3, rel=1e-12)


def test_negative_conductance_keeps_its_sign():
    assert loss_per_half(2 / half_admittance_of(-3e-3, 1.6e-12)) == pytest.approx(-3e-3, rel=1e-12)


def test_capacitance_alone_has_no_loss():
    assert abs(loss_per_half(2 / half_admittance_of(0.0, 3.9e-12))) < 1e-15


@pytest.mark.parametrize("z_diff", [0j, complex(math.nan, 1.0), complex(math.inf, 0.0)])
def test_impedance_without_admittance_fails(z_diff):
    with pytest.raises(SimulationError):
        loss_per_half(z_diff)


# bracketed search
def counted(function):
    calls = []

    def wrapped(x):
        calls.append(x)
        return function(x)

    return wrapped, calls


def test_straight_line_is_solved_in_one_step():
    function, calls = counted(lambda x: 2.0 * (x - 0.37))
    root, runs = bracketed_root(function, 0.06, 1.14, 1e-4)
    assert root == pytest.approx(0.37, abs=1e-9)
    assert runs == len(calls) == 3


def test_curved_function_converges_from_both_sides():
    # steep near the top, like a varactor step: plain regula falsi would stall on one end
    function, calls = counted(lambda x: math.exp(8 * x) - math.exp(8 * 0.9))
    root, runs = bracketed_root(function, 0.0, 1.2, 1e-4)
    assert root == pytest.approx(0.9, abs=1e-4)
    assert runs <= 16
    assert any(x < 0.9 for x in calls[2:]) and any(x > 0.9 for x in calls[2:])


def test_falling_function_is_solved():
    root, _ = bracketed_root(lambda x: 0.3 - x ** 2, 0.0, 1.0, 1e-6)
    assert root == pytest.approx(math.sqrt(0.3), abs=1e-6)


def test_root_on_an_end_is_returned():
    assert bracketed_root(lambda x: x - 0.5, 0.5, 1.0, 1e-3) == (0.5, 1)


def test_no_sign_change_fails_after_two_runs():
    with pytest.raises(SearchError) as error:
        bracketed_root(lambda x: -1.0 - x, 0.0, 1.0, 1e-3)
    assert error.value.runs == 2


def test_run_limit_fails():
    with pytest.raises(SearchError) as error:
        bracketed_root(lambda x: math.atan(50 * (x - 0.3)), 0.0, 1.0, 1e-12, max_runs=5)
    assert error.value.runs == 5


def test_not_finite_value_fails():
    with pytest.raises(SearchError):
        bracketed_root(lambda x: math.nan if x > 0.5 else -1.0, 0.0, 1.0, 1e-3)


def test_empty_range_fails():
    with pytest.raises(ValueError):
        bracketed_root(lambda x: x, 1.0, 0.0, 1e-3)


# the whole measurement on a core with a made-up varactor of known C(V) and series R
FAKE_KIT = """* made-up kit
.temp {temp}
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 rfmode=0 pre_layout=1
rv g mid {{1m + rfmode * {r_rf}}}
cv mid b C = '{c0} + {c1} * v(mid, b)'
.ends
"""

FAKE_CORE = """* tank_core, extracted by Magic
.subckt tank_core tankp tankn vtune itail vdd vss
X0 vtune tankp__v vtune vtune sg13_lv_nmos w=5u l=0.25u pre_layout=0
X1 vtune tankn__v vtune vtune sg13_lv_nmos w=5u l=0.25u pre_layout=0
Rw0 tankp tankp__v {r_wire}
Rw1 tankn tankn__v {r_wire}
Cm0 tankp vss {c_mim}
Cm1 tankn vss {c_mim}
gleak itail vss itail vss 1u
.ends tank_core
"""

VARACTOR = dict(c0=1e-12, c1=2e-12, r_rf=2.0)
# the default model's outer fringe of a 5 um finger, which the writer adds on the RF model
FRINGE_FARAD = 1.986e-15
WIRE_OHM = 1.0
MIM_FARAD = 2e-12


def expected(temp, c_mim=MIM_FARAD, rfmode=True, wire_ohm=WIRE_OHM):
    """Resonance V_tune and loss per half of the made-up core, solved by hand."""
    wire = wire_ohm * (1 + 3.5e-3 * (temp - 27))
    inductor = 1 / (OMEGA * 0.5e-9 / 10 + 1j * OMEGA * 0.5e-9)

    def core(tune, rf=rfmode):
        varactor = 1e-3 + rf * VARACTOR["r_rf"] + 1 / (1j * OMEGA * (VARACTOR["c0"] + VARACTOR["c1"] * tune))
        return 1j * OMEGA * c_mim + 1 / (wire + 1 / (1 / varactor + rf * 1j * OMEGA * FRINGE_FARAD))

    tunes = np.linspace(0.0, 1.2, 120001)
    susceptance = np.array([(core(tune) + inductor).imag for tune in tunes])
    tune = float(np.interp(0.0, susceptance, tunes))
    return tune, core(tune).real, core(tune, rf=False).real


def make_core(tmp_path, monkeypatch, temp=27, c_mim=MIM_FARAD, core_text=None, wiring=1.0, schematic_text=None):
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text(FAKE_KIT.format(temp=temp, **VARACTOR))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(core_text or FAKE_CORE.format(r_wire=WIRE_OHM, c_mim=c_mim))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    schematic = tmp_path / "tank_core.spice"
    schematic.write_text(schematic_text or "XMV1 vtune tankp vtune vtune sg13_lv_nmos w=5u l=0.25u ng=1\n"
                         "XMV2 vtune tankn vtune vtune sg13_lv_nmos w=5u l=0.25u ng=1\n")
    monkeypatch.setattr("qbpf.rfmode.SCHEMATIC", schematic)
    return Core("tank_loss", wiring=wiring)


@pytest.mark.parametrize("temp", [27, 85])
def test_core_loss_at_resonance(tmp_path, monkeypatch, temp):
    tune, loss, loss_rf_off = expected(temp)
    assert 0.2 < tune < 1.0 and loss > 2 * loss_rf_off
    result = make_core(tmp_path, monkeypatch, temp=temp).measure()
    assert result.tune == pytest.approx(tune, abs=1e-3)
    assert result.loss == pytest.approx(loss, rel=5e-3)
    assert result.loss_rf_off == pytest.approx(loss_rf_off, rel=5e-3)
    assert (result.varactors, result.resistors) == (2, 2)
    assert result.runs <= 16


def test_hot_wiring_adds_loss(tmp_path, monkeypatch):
    cold = make_core(tmp_path / "cold", monkeypatch, temp=-40).measure()
    hot = make_core(tmp_path / "hot", monkeypatch, temp=85).measure()
    assert hot.loss_rf_off > 1.3 * cold.loss_rf_off


def test_core_out_of_reach_fails_with_the_nearest_point(tmp_path, monkeypatch):
    # 4 pF of MIM per half resonates below 3.6 GHz at every V_tune
    core = make_core(tmp_path, monkeypatch, c_mim=4e-12)
    with pytest.raises(SimulationError, match="nearest at V_tune 0.06 V"):
        core.measure()


def test_capacitance_only_core_fails(tmp_path, monkeypatch):
    text = "\n".join(line for line in FAKE_CORE.splitlines() if not line.startswith("Rw"))
    text = text.replace("tankp__v", "tankp").replace("tankn__v", "tankn").format(c_mim=MIM_FARAD)
    with pytest.raises(SimulationError, match="no wiring resistor"):
        make_core(tmp_path, monkeypatch, core_text=text)


def test_core_without_varactor_fails(tmp_path, monkeypatch):
    text = FAKE_CORE.format(r_wire=WIRE_OHM, c_mim=MIM_FARAD).replace(" vtune vtune sg13", " vtune vss sg13")
    with pytest.raises(SimulationError, match="no varactor"):
        make_core(tmp_path, monkeypatch, core_text=text)


def test_half_admittance_holds_the_capacitance_per_half():
    admittance = half_admittance(2 / half_admittance_of(1e-3, 1.5e-12))
    assert admittance.imag / OMEGA == pytest.approx(1.5e-12, rel=1e-12)


# wiring and fingers taken from an extracted netlist
EXTRACTED = """.subckt tank_core tankp tankn vtune itail vdd vss
X0 vtune__a tankp__label0xt42 vtune__a vtune__b sg13_lv_nmos w=5u l=0.25u pre_layout=0
X1 vtune
+ tankn__label1xt7 vtune vtune sg13_lv_nmos w=5u l=0.25u pre_layout=0
X2 vtune tankn vtune vtune sg13_lv_nmos w=5u l=0.25u pre_layout=0 rfmode=1
X3 tankn__x tankp__y tail vss sg13_lv_nmos w=4u l=0.13u
Rw0 vtune vtune__a 3.5
Rw1 tankp tankp__label0xt42 1172.58
.ends
"""


def test_wiring_is_scaled_and_the_rest_kept():
    lines = wiring_scaled(EXTRACTED, 1e-4).splitlines()
    assert "Rw0 vtune vtune__a 0.00035" in lines
    assert "Rw1 tankp tankp__label0xt42 0.117258" in lines
    assert "X3 tankn__x tankp__y tail vss sg13_lv_nmos w=4u l=0.13u" in lines


def test_wiring_without_a_plain_value_fails():
    with pytest.raises(SimulationError):
        wiring_scaled("Rw0 a b 1.5k\n", 1e-4)


@pytest.mark.parametrize("rfmode", [True, False])
def test_fingers_sit_on_their_tank_nodes(rfmode):
    subckt, fingers_p, fingers_n = varactor_fingers(EXTRACTED, rfmode)
    assert (fingers_p, fingers_n) == (1, 2)
    lines = subckt.splitlines()
    assert lines[0] == ".subckt varactor_fingers tankp tankn vtune"
    flag = f"rfmode={int(rfmode)}"
    devices = [line for line in lines if line.startswith("X")]
    assert devices == [f"X0 vtune tankp vtune vtune sg13_lv_nmos w=5u l=0.25u pre_layout=0 {flag}",
                       f"X1 vtune tankn vtune vtune sg13_lv_nmos w=5u l=0.25u pre_layout=0 {flag}",
                       f"X2 vtune tankn vtune vtune sg13_lv_nmos w=5u l=0.25u pre_layout=0 {flag}"]
    fringes = [line.split() for line in lines if line.startswith("C")]
    assert len(fringes) == (6 if rfmode else 0)
    assert sum(float(fringe[3]) for fringe in fringes) == pytest.approx(3 * FRINGE_FARAD * rfmode, rel=1e-3)
    assert lines[-1] == ".ends varactor_fingers"


def test_finger_off_the_tank_fails():
    with pytest.raises(SimulationError, match="no piece of tankp"):
        varactor_fingers(EXTRACTED.replace("tankp__label0xt42", "gate__a"), True)


def test_fingers_on_one_side_only_fail():
    with pytest.raises(SimulationError):
        varactor_fingers(EXTRACTED.replace("tankn", "tankp"), True)


def test_multi_finger_varactor_fails_alone():
    with pytest.raises(SimulationError):
        varactor_fingers("X0 vtune tankp vtune vtune sg13_lv_nmos w=10u l=0.25u ng=2\n"
                         "X1 vtune tankn vtune vtune sg13_lv_nmos w=5u l=0.25u\n", True)


def test_finger_loss_at_the_wiring_free_setting(tmp_path, monkeypatch):
    # 1e-4 of the wiring is left, so the setting is that of a core with no wiring loss
    tune, _, _ = expected(27, wire_ohm=1e-4)
    capacitance = VARACTOR["c0"] + VARACTOR["c1"] * tune
    varactor = {rf: 1 / (1e-3 + rf * VARACTOR["r_rf"] + 1 / (1j * OMEGA * capacitance)) + rf * 1j * OMEGA * FRINGE_FARAD
                for rf in (1, 0)}
    result = make_core(tmp_path, monkeypatch, wiring=1e-4).measure_fingers()
    assert result.tune == pytest.approx(tune, abs=1e-3)
    assert result.loss == pytest.approx(varactor[1].real, rel=5e-3)
    assert result.loss_rf_off == pytest.approx(varactor[0].real, rel=5e-3)
    assert result.capacitance == pytest.approx(varactor[1].imag / OMEGA, rel=1e-3)
    assert (result.fingers_p, result.fingers_n) == (1, 1)


def test_merged_and_full_netlists_agree_on_parallel_fingers(tmp_path, monkeypatch):
    # each half's varactor as two fingers in parallel on one gate node, channels on separate pieces
    core_text = FAKE_CORE.format(r_wire=WIRE_OHM, c_mim=MIM_FARAD)
    core_text = core_text.replace(
        "X0 vtune tankp__v vtune vtune sg13_lv_nmos w=5u l=0.25u pre_layout=0\n",
        "X0 vtune__a tankp__v vtune__a vtune sg13_lv_nmos w=5u l=0.25u pre_layout=0\n"
        "X2 vtune__b tankp__v vtune__b vtune sg13_lv_nmos w=5u l=0.25u pre_layout=0\n"
        "Rw2 vtune vtune__a 1m\nRw3 vtune vtune__b 1m\n")
    core = make_core(tmp_path, monkeypatch, core_text=core_text,
                     schematic_text="XMV1 vtune tankp vtune vtune sg13_lv_nmos w=10u l=0.25u ng=2\n"
                                    "XMV2 vtune tankn vtune vtune sg13_lv_nmos w=5u l=0.25u ng=1\n")
    merged = (tmp_path / "run" / "tank_core_rf.spice").read_text()
    assert merged.count("sg13_lv_nmos") == 2 and " m=2 " in merged
    result = core.measure(full=True)
    assert result.varactors == 3
    assert result.loss_full == pytest.approx(result.loss, rel=1e-3)
    # the doubled tankp varactor shifts the halves apart, so the figure is not the plain core's
    assert result.loss != pytest.approx(expected(27)[1], rel=1e-2)


def test_without_full_no_full_loss(tmp_path, monkeypatch):
    assert make_core(tmp_path, monkeypatch).measure().loss_full is None
