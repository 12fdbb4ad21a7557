import math
import re
from pathlib import Path

import pytest

from qbpf.rfmode import (WIRING_TC1, check_fingers, drawn_fingers, is_varactor, is_wiring_resistor, spice_number,
                         with_core_losses)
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
    text, count, _, instances = with_core_losses(EXTRACTED)
    assert instances == 2
    assert count == 2
    lines = {line.split()[0]: line for line in text.splitlines() if line[:1] in "XR"}
    assert lines["X0"].endswith(" rfmode=1")
    assert lines["X1"].endswith(" rfmode=1")
    for name in ("X4", "X7", "X9", "X11", "Rw0", "Rw1"):
        assert "rfmode" not in lines[name], name


def test_body_off_vtune_is_no_varactor():
    assert not is_varactor("X9 vtune__a tankp vtune__b vss sg13_lv_nmos w=5u l=0.5u")
    assert is_varactor("X9 vtune__a tankp vtune__b vtune__c sg13_lv_nmos w=5u l=0.5u")


def test_a_varactor_is_found_by_its_body_on_the_well():
    # a section whose source and drain sit at an offset is still in the well
    assert is_varactor("X9 voff1__a tankp voff1__b vtune__c sg13_lv_nmos w=5u l=0.2u")
    assert not is_varactor("X9 vtune__a tankp vtune__b voff1 sg13_lv_nmos w=5u l=0.2u")
    assert not is_varactor("X9 vtune tankp vtune vtune sg13_lv_pmos w=5u l=0.2u")


# merging the fingers of a row
def rows(halves=("tankp", "tankn"), rows_per_half=3, fingers_per_row=5, channel=lambda row, finger: "vtune"):
    """An extracted bank as Magic writes it: one gate node a row, a channel piece a finger."""
    lines = []
    for half in halves:
        for row in range(rows_per_half):
            for finger in range(fingers_per_row):
                index = len(lines)
                piece = f"{channel(row, finger)}__label2xt{index}"
                lines.append(f"X{index} {piece} {half}__label0xt{row} {piece} vtune__label2xt{500 + index} "
                             f"sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.2u pre_layout=0")
    return "\n".join(lines) + "\n"


def test_fingers_of_a_row_become_one_instance():
    core = with_core_losses(rows())
    assert (core.varactors, core.instances) == (30, 6)
    merged = [line for line in core.text.splitlines() if line.startswith("X")]
    assert len(merged) == 6
    # the middle finger of the first row carries the row
    assert merged[0] == ("X2 vtune__label2xt2 tankp__label0xt0 vtune__label2xt2 vtune__label2xt502 sg13_lv_nmos "
                         "ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.2u pre_layout=0 m=5 rfmode=1")
    assert all(" m=5 rfmode=1" in line for line in merged)


def test_a_finger_on_a_drain_node_of_its_own_does_not_carry_the_row():
    # as extracted: a row's sheet is one channel node, and one end finger reaches it through a resistor
    text = rows(halves=("tankp",), rows_per_half=1, fingers_per_row=5)
    for index in range(5):
        text = text.replace(f"X{index} vtune__label2xt{index} ", f"X{index} vtune__label2xt90 ")
        text = text.replace(f"tankp__label0xt0 vtune__label2xt{index} ", "tankp__label0xt0 vtune__label2xt90 ")
    text = text.replace("X2 vtune__label2xt90 ", "X2 vtune__label2xt91 ")
    merged = [line for line in with_core_losses(text).text.splitlines() if line.startswith("X")]
    assert len(merged) == 1
    assert merged[0].startswith("X1 vtune__label2xt90 tankp__label0xt0 vtune__label2xt90 ")
    assert merged[0].endswith(" m=5 rfmode=1")


def test_without_merge_every_finger_stays():
    core = with_core_losses(rows(), merge=False)
    assert (core.varactors, core.instances) == (30, 30)
    assert " m=" not in core.text
    assert core.text.count("rfmode=1") == 30


def test_fingers_on_other_channel_nets_stay_apart():
    # one gate strap over two sections whose channels sit on different nets
    core = with_core_losses(rows(rows_per_half=1, fingers_per_row=6,
                                 channel=lambda row, finger: "vtune" if finger < 2 else "voff1"))
    assert (core.varactors, core.instances) == (12, 4)
    counts = sorted(int(m) for m in re.findall(r" m=(\d+)", core.text))
    assert counts == [2, 2, 4, 4]
    assert all(line.split()[1].startswith("voff1") for line in core.text.splitlines() if " m=4 " in line)


def test_fingers_of_other_sizes_stay_apart():
    text = rows(rows_per_half=1, fingers_per_row=2)
    text = text.replace("w=5u l=0.2u", "w=5u l=0.3u", 1)
    core = with_core_losses(text)
    assert (core.varactors, core.instances) == (4, 3)


def test_a_finger_with_m_fails():
    with pytest.raises(SimulationError):
        with_core_losses("X0 vtune tankp vtune vtune sg13_lv_nmos w=5u l=0.2u m=2\n")


# the drawn count
def test_the_drawn_bank_merges_to_its_rows():
    """The writer on a bank laid out as the script draws it gives the schematic's finger count."""
    root = Path(__file__).resolve().parents[1]
    script = (root / "layout/tank_core.tcl").read_text()
    sizes = {name: int(float(value)) for name, value in re.findall(r"^set (var_nf|var_rows) ([0-9.]+)\s*$", script, re.M)}
    schematic = (root / "xschem/tank_core.sch").read_text()
    drawn = sum(int(ng) for ng in re.findall(r"name=MV\d+ [^}]*\bng=(\d+)", schematic))
    assert drawn == 2 * sizes["var_nf"]
    core = with_core_losses(rows(rows_per_half=sizes["var_rows"], fingers_per_row=sizes["var_nf"] // sizes["var_rows"]))
    assert core.varactors == drawn
    assert core.instances == 2 * sizes["var_rows"]


@pytest.mark.parametrize("netlist,count", [
    ("XMV1 vtune tankp vtune vtune sg13_lv_nmos w=1230u l=0.2u ng=246 m=1\n"
     "XMV2 vtune tankn vtune vtune sg13_lv_nmos w=1230u l=0.2u ng=246 m=1\n"
     "XMT tail itail vss vss sg13_lv_nmos w=256u l=0.5u ng=32 m=1\n", 492),
    ("XMV1 vtune tankp vtune vtune sg13_lv_nmos w=50u l=0.2u ng=10 m=3\n", 30),
])
def test_drawn_fingers_of_a_schematic(tmp_path, netlist, count):
    (tmp_path / "tank_core.spice").write_text(netlist)
    assert drawn_fingers(tmp_path / "tank_core.spice") == count


def test_check_fingers_refuses_another_count(tmp_path):
    schematic = tmp_path / "tank_core.spice"
    schematic.write_text("XMV1 vtune tankp vtune vtune sg13_lv_nmos w=15u l=0.2u ng=3\n"
                         "XMV2 vtune tankn vtune vtune sg13_lv_nmos w=15u l=0.2u ng=3\n")
    assert check_fingers(with_core_losses(rows(rows_per_half=1, fingers_per_row=3)), schematic).varactors == 6
    with pytest.raises(SimulationError, match="12 varactor fingers .* draws 6"):
        check_fingers(with_core_losses(rows(rows_per_half=2, fingers_per_row=3)), schematic)
    with pytest.raises(SimulationError, match="4 varactor fingers .* draws 6"):
        check_fingers(with_core_losses(rows(rows_per_half=1, fingers_per_row=2)), schematic)


def test_missing_or_empty_schematic_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        drawn_fingers(tmp_path / "none.spice")
    (tmp_path / "empty.spice").write_text("XMT tail itail vss vss sg13_lv_nmos w=256u l=0.5u ng=32\n")
    with pytest.raises(SimulationError, match="no varactor"):
        drawn_fingers(tmp_path / "empty.spice")


def test_continuation_lines_are_joined():
    text, count, resistors, _ = with_core_losses("X0 vtune tankp vtune\n+ vtune sg13_lv_nmos w=5u l=0.3u pre_layout=0\n")
    assert (count, resistors) == (1, 0)
    assert text.splitlines()[0] == "X0 vtune tankp vtune vtune sg13_lv_nmos w=5u l=0.3u pre_layout=0 rfmode=1"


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
    text, _, resistors, _ = with_core_losses(EXTRACTED)
    assert resistors == 2
    lines = {line.split()[0]: line for line in text.splitlines() if line[:1] in "XR"}
    assert lines["Rw0"] == "Rw0 vtune vtune__label2xt80 3.5 tc1=0.0035"
    assert lines["Rw1"] == "Rw1 tankp tankp__label0xt42 0.25 tc1=0.0035"
    assert WIRING_TC1 == 3.5e-3
    for name in ("X0", "X1", "X4", "XR1"):
        assert "tc1" not in lines[name], name


def test_without_rfmode_only_the_wiring_changes():
    text, count, resistors, _ = with_core_losses(EXTRACTED, rfmode=False)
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
    text = with_core_losses("R1 a 0 100\n", rfmode=False).text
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


# the outer gate fringe that the RF model leaves to the extraction
def fringes(text):
    """Capacitor name to (gate node, other node, farads)."""
    found = {}
    for line in text.splitlines():
        if line.startswith("Cfringe"):
            name, gate, other, value = line.split()
            found[name] = (gate, other, float(value))
    return found


def test_one_finger_gets_the_default_models_fringe():
    # 2 x 1.99e-16 F/um over 4.99 um: the default model's own 1.986 fF, measured on one finger at pre_layout=0
    found = fringes(with_core_losses("X0 vtune__a tankp__b vtune__c vtune__d sg13_lv_nmos w=5u l=0.2u pre_layout=0\n").text)
    assert found == {"Cfringe_d_X0": ("tankp__b", "vtune__a", pytest.approx(0.993e-15, rel=1e-3)),
                     "Cfringe_s_X0": ("tankp__b", "vtune__c", pytest.approx(0.993e-15, rel=1e-3))}


def test_merged_row_carries_m_times_the_fringe():
    core = with_core_losses(rows())
    found = fringes(core.text)
    assert len(found) == 2 * core.instances == 12
    assert all(value == pytest.approx(5 * 0.993e-15, rel=1e-3) for _, _, value in found.values())
    # on the middle finger's own terminals
    assert found["Cfringe_d_X2"][:2] == ("tankp__label0xt0", "vtune__label2xt2")
    total = sum(value for _, _, value in found.values())
    unmerged = sum(value for _, _, value in fringes(with_core_losses(rows(), merge=False).text).values())
    assert total == pytest.approx(unmerged, rel=1e-6) == pytest.approx(30 * 1.986e-15, rel=1e-3)


def test_fringe_follows_the_finger_width():
    found = fringes(with_core_losses("X0 vtune tankp vtune vtune sg13_lv_nmos w=10e-6 l=0.2u pre_layout=0\n").text)
    assert found["Cfringe_d_X0"][2] == pytest.approx(1.99e-16 * 9.99, rel=1e-3)


def test_no_fringe_without_the_rf_model():
    core = with_core_losses(rows(), rfmode=False)
    assert not fringes(core.text)
    assert "Cfringe" not in with_core_losses(EXTRACTED, rfmode=False).text


def test_other_devices_get_no_fringe():
    found = fringes(with_core_losses(EXTRACTED).text)
    assert sorted(found) == ["Cfringe_d_X0", "Cfringe_d_X1", "Cfringe_s_X0", "Cfringe_s_X1"]


@pytest.mark.parametrize("line", [
    "X0 vtune tankp vtune vtune sg13_lv_nmos w=5u l=0.2u",
    "X0 vtune tankp vtune vtune sg13_lv_nmos w=5u l=0.2u pre_layout=1",
    "X0 vtune tankp vtune vtune sg13_lv_nmos l=0.2u pre_layout=0",
    "X0 vtune tankp vtune vtune sg13_lv_nmos w=five l=0.2u pre_layout=0",
    "X0 vtune tankp vtune vtune sg13_lv_nmos w=5n l=0.2u pre_layout=0",
])
def test_garbled_varactor_gets_no_fringe(line):
    with pytest.raises(SimulationError):
        with_core_losses(line + "\n")


@pytest.mark.parametrize("token,value", [("5u", 5e-6), ("5e-6", 5e-6), ("0.2um", 0.2e-6), ("1meg", 1e6), ("3m", 3e-3)])
def test_spice_numbers(token, value):
    assert spice_number(token) == pytest.approx(value, rel=1e-12)


def test_fringe_lowers_the_resonance_in_ngspice(tmp_path):
    # a 1 pF stand-in for the finger, so the fringe must move 1/sqrt(LC) by -0.0993 %
    model = ".subckt sg13_lv_nmos d g s b w=1u l=1u rfmode=0 pre_layout=1\ncg g b 1p\n.ends\n"
    finger = "X0 vtune tank vtune vtune sg13_lv_nmos w=5u l=0.2u pre_layout=0\n"
    deck = f"""* one finger with its fringe against 1 nH
{model}{with_core_losses(finger).text}lt tank 0 1n
rt tank 0 1meg
vtune vtune 0 0
itest 0 tank dc 0 ac 1
.control
set num_threads=1
ac lin 2001 4.9g 5.1g
meas ac f0 when vp(tank) = 0 cross = 1
.endc
.end
"""
    values = read_measures(run_ngspice(deck, tmp_path, "fringe"), ["f0"])
    assert values["f0"] == pytest.approx(1 / (2 * math.pi * math.sqrt(1e-9 * (1e-12 + 1.986e-15))), rel=2e-4)
