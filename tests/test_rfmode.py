import pytest

from qbpf.rfmode import WIRING_TC1, is_varactor, is_wiring_resistor, with_core_losses
from qbpf.spice import SimulationError, read_measures, run_ngspice

EXTRACTED = """* tank_core, extracted by Magic
.subckt tank_core tankp tankn vtune itail vdd vss
X0 vtune__label2xt80 tankn__label1xt75 vtune__label2xt80 vtune__label2xt107 sg13_lv_nmos w=5u l=0.5u pre_layout=0
X1 vtune tankp__label0xt42 vtune__label2xt40 vtune sg13_lv_nmos w=5u l=0.5u pre_layout=0
X4 tankn__label1xt11 tankp__label0xt14 tail__a_n4658_398t5 vss__label4xt11 sg13_lv_nmos w=4u l=0.13u
X7 vss__label4xt62 vss__label4xt64 vss__label4xt62 vss__label4xt65 sg13_lv_nmos w=4u l=0.13u
X9 vtune__a tankp vtune__b vss sg13_lv_nmos w=5u l=0.5u
X11 tankn__label1xt13 vss__label4xt78 cap_cmim l=26.8u w=26.8u
Rw0 vtune vtune__label2xt80 3.5
Rw1 tankp tankp__label0xt42
+ 0.25
XR1 vdd bias rppd w=0.5u l=2u
.ends
"""


def test_only_the_varactor_fingers_get_the_rf_model():
    text, count, _ = with_core_losses(EXTRACTED)
    assert count == 2
    lines = {line.split()[0]: line for line in text.splitlines() if line[:1] in "XR"}
    assert lines["X0"].endswith(" rfmode=1")
    assert lines["X1"].endswith(" rfmode=1")
    for name in ("X4", "X7", "X9", "X11", "Rw0", "Rw1"):
        assert "rfmode" not in lines[name], name


def test_body_off_vtune_is_no_varactor():
    assert not is_varactor("X9 vtune__a tankp vtune__b vss sg13_lv_nmos w=5u l=0.5u")
    assert is_varactor("X9 vtune__a tankp vtune__b vtune__c sg13_lv_nmos w=5u l=0.5u")


def test_continuation_lines_are_joined():
    text, count, resistors = with_core_losses("X0 vtune tankp vtune\n+ vtune sg13_lv_nmos w=5u l=0.3u\n")
    assert (count, resistors) == (1, 0)
    assert text.strip() == "X0 vtune tankp vtune vtune sg13_lv_nmos w=5u l=0.3u rfmode=1"


def test_no_varactor_fails():
    with pytest.raises(SimulationError):
        with_core_losses("X4 tankn tankp tail vss sg13_lv_nmos w=4u l=0.13u\n")


def test_multi_finger_varactor_fails():
    with pytest.raises(SimulationError):
        with_core_losses("XMV1 vtune tankp vtune vtune sg13_lv_nmos w=380u l=0.5u ng=76 m=1\n")


def test_garbled_netlist_fails():
    with pytest.raises(SimulationError):
        with_core_losses("X0 vtune tankp\n")


def test_wiring_resistors_get_the_aluminium_coefficient():
    text, _, resistors = with_core_losses(EXTRACTED)
    assert resistors == 2
    lines = {line.split()[0]: line for line in text.splitlines() if line[:1] in "XR"}
    assert lines["Rw0"] == "Rw0 vtune vtune__label2xt80 3.5 tc1=0.0035"
    assert lines["Rw1"] == "Rw1 tankp tankp__label0xt42 0.25 tc1=0.0035"
    assert WIRING_TC1 == 3.5e-3
    for name in ("X0", "X1", "X4", "XR1"):
        assert "tc1" not in lines[name], name


def test_without_rfmode_only_the_wiring_changes():
    text, count, resistors = with_core_losses(EXTRACTED, rfmode=False)
    assert (count, resistors) == (0, 2)
    assert "rfmode" not in text
    assert text.count("tc1=") == 2


def test_kit_resistor_is_no_wiring():
    assert not is_wiring_resistor("XR1 vdd bias rppd w=0.5u l=2u")
    assert is_wiring_resistor("Rw12 a b 1.5")
    assert not is_wiring_resistor("Rw12 a b")


def test_resistor_with_tc1_fails():
    with pytest.raises(SimulationError):
        with_core_losses(EXTRACTED.replace("3.5\n", "3.5 tc1=1e-3\n"))


def test_tc1_moves_the_extracted_resistance_in_ngspice(tmp_path):
    text, _, _ = with_core_losses("R1 a 0 100\n", rfmode=False)
    deck = f"""* one wiring resistor at -40 and 85 C
v1 a 0 1
{text}.control
set num_threads=1
set temp=-40
op
let cold = -1 / i(v1)
echo "cold = $&cold"
set temp=85
op
let hot = -1 / i(v1)
echo "hot = $&hot"
.endc
.end
"""
    values = read_measures(run_ngspice(deck, tmp_path, "tc1"), ["cold", "hot"])
    assert values["cold"] == pytest.approx(100 * (1 - 3.5e-3 * 67), rel=1e-4)
    assert values["hot"] == pytest.approx(100 * (1 + 3.5e-3 * 58), rel=1e-4)
