import pytest

from qbpf.rfmode import is_varactor, with_rf_varactors
from qbpf.spice import SimulationError

EXTRACTED = """* tank_core, extracted by Magic
.subckt tank_core tankp tankn vtune itail vdd vss
X0 vtune__label2xt80 tankn__label1xt75 vtune__label2xt80 vtune__label2xt107 sg13_lv_nmos w=5u l=0.5u pre_layout=0
X1 vtune tankp__label0xt42 vtune__label2xt40 vtune sg13_lv_nmos w=5u l=0.5u pre_layout=0
X4 tankn__label1xt11 tankp__label0xt14 tail__a_n4658_398t5 vss__label4xt11 sg13_lv_nmos w=4u l=0.13u
X7 vss__label4xt62 vss__label4xt64 vss__label4xt62 vss__label4xt65 sg13_lv_nmos w=4u l=0.13u
X9 vtune__a tankp vtune__b vss sg13_lv_nmos w=5u l=0.5u
X11 tankn__label1xt13 vss__label4xt78 cap_cmim l=26.8u w=26.8u
Rw0 vtune vtune__label2xt80 3.5
.ends
"""


def test_only_the_varactor_fingers_get_the_rf_model():
    text, count = with_rf_varactors(EXTRACTED)
    assert count == 2
    lines = {line.split()[0]: line for line in text.splitlines() if line[:1] in "XR"}
    assert lines["X0"].endswith(" rfmode=1")
    assert lines["X1"].endswith(" rfmode=1")
    for name in ("X4", "X7", "X9", "X11", "Rw0"):
        assert "rfmode" not in lines[name], name


def test_body_off_vtune_is_no_varactor():
    assert not is_varactor("X9 vtune__a tankp vtune__b vss sg13_lv_nmos w=5u l=0.5u")
    assert is_varactor("X9 vtune__a tankp vtune__b vtune__c sg13_lv_nmos w=5u l=0.5u")


def test_continuation_lines_are_joined():
    text, count = with_rf_varactors("X0 vtune tankp vtune\n+ vtune sg13_lv_nmos w=5u l=0.3u\n")
    assert count == 1
    assert text.strip() == "X0 vtune tankp vtune vtune sg13_lv_nmos w=5u l=0.3u rfmode=1"


def test_no_varactor_fails():
    with pytest.raises(SimulationError):
        with_rf_varactors("X4 tankn tankp tail vss sg13_lv_nmos w=4u l=0.13u\n")


def test_multi_finger_varactor_fails():
    with pytest.raises(SimulationError):
        with_rf_varactors("XMV1 vtune tankp vtune vtune sg13_lv_nmos w=380u l=0.5u ng=76 m=1\n")


def test_garbled_netlist_fails():
    with pytest.raises(SimulationError):
        with_rf_varactors("X0 vtune tankp\n")
