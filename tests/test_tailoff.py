import math

import pytest

from qbpf import modelfit, tailoff
from qbpf.spice import SimulationError
from qbpf.stage import Stage
from qbpf.tailoff import CELL, RESONATOR, tail_off_cell, tail_off_deck

CELLS = """.subckt tank_core tankp tankn vtune itail vdd vss
X0 vtune__a tankp__b vtune__a vtune__c sg13_lv_nmos w=5u l=0.3u pre_layout=0
.ends
"""

# A stage with ideal parts: 10 mS into a 1 kohm, 1 pF tank, and a pair whose negative conductance
# is 8 /V times the tail current, -0.4 mS at the Q control's 50 uA.
TOY_RESONATOR = """.subckt qctl vq iq itail vdd vss
iout vdd itail 50u
.ends qctl

.subckt tank_core tankp tankn vtune itail vdd vss
vsense itail vss 0
bpair tankp tankn i = -8 * i(vsense) * v(tankp, tankn)
.ends tank_core

.subckt resonator inp inn outp outn vtune vq vdd vss
rin inp inn 100
gin tankn tankp inp inn 10m
rtank tankp tankn 1k
ctank tankp tankn 1p
ltankp tankp vdd {half_inductance}
ltankn tankn vdd {half_inductance}
xcore tankp tankn vtune itail vdd vss tank_core
xqctl vq iq itail vdd vss qctl
eoutp outp vss tankp vdd 1
eoutn outn vss tankn vdd 1
rsupply vdd vss 120
.ends resonator
""".format(half_inductance=0.5 / ((2 * math.pi * 3.6e9) ** 2 * 1e-12))

TOY_DECK = """* toy stage
{resonator}
{options}
vsup vdd 0 1.2
vtune_set vdd vtune 0.3
vq_set vq 0 0.5
vinp srcp 0 dc 0 ac 0.5
vinn srcn 0 dc 0 ac 0.5 180
rsrcp srcp inp 50
rsrcn srcn inn 50
xdut inp inn outp outn vtune vq vdd 0 resonator
.control
{control}
.endc
.end
"""


@pytest.fixture
def toy(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "tank_core.spice").write_text("XMV1 vtune tankp vtune vtune sg13_lv_nmos w=5u l=0.3u ng=1 m=1\n")
    (tmp_path / "resonator.sp").write_text(TOY_RESONATOR)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr("qbpf.rfmode.SCHEMATIC", tmp_path / "tank_core.spice")
    monkeypatch.setattr(tailoff, "RESONATOR", tmp_path / "resonator.sp")

    def deck(self, setting, q, control, vdd=None, options="", **_):
        return TOY_DECK.format(resonator=TOY_RESONATOR, options=options, control=control)

    monkeypatch.setattr(Stage, "deck", deck)
    monkeypatch.setattr(Stage, "_write_spiceinit", lambda self: None)
    return Stage("model")


def conductance(freq, h):
    return modelfit.fit_tank(freq, 10e-3 / h, 3.6e9, 150e6)


# the cell
def test_cell_moves_only_the_q_control_output_off_the_tail():
    original = RESONATOR.read_text()
    cell = tail_off_cell(original)
    lines = cell.splitlines()
    assert lines[0] == f".subckt {CELL} inp inn outp outn vtune vq vdd vss"
    assert lines[-1] == f".ends {CELL}"
    assert "xqctl vq iq qctl_out vdd vss qctl" in lines
    assert "vqctl_out qctl_out vss 0" in lines
    assert "itail_off vdd itail 0" in lines
    assert "xcore tankp tankn vtune itail vdd vss tank_core" in lines

    body = original.split(".subckt resonator ")[1].split(".ends resonator")[0].splitlines()[1:]
    kept = [line for line in body if not line.startswith("xqctl")]
    assert all(line in lines for line in kept)


def test_resonator_without_a_definition_fails():
    with pytest.raises(SimulationError, match="0 definitions"):
        tail_off_cell(TOY_RESONATOR.replace("resonator", "stage"))


def test_two_resonator_definitions_fail():
    with pytest.raises(SimulationError, match="2 definitions"):
        tail_off_cell(TOY_RESONATOR + TOY_RESONATOR)


def test_q_control_off_the_tail_fails():
    with pytest.raises(SimulationError, match="0 Q control"):
        tail_off_cell(TOY_RESONATOR.replace("xqctl vq iq itail", "xqctl vq iq itailq"))


def test_tail_without_the_core_fails():
    with pytest.raises(SimulationError, match="besides the Q control"):
        tail_off_cell(TOY_RESONATOR.replace("vtune itail vdd vss tank_core", "vtune tail vdd vss tank_core"))


# the deck
def test_deck_swaps_the_instance_and_keeps_the_rest(toy):
    deck = toy.deck(0.3, 0.5, "op", options=tail_off_cell(TOY_RESONATOR))
    swapped = tail_off_deck(deck)
    assert f"xdut inp inn outp outn vtune vq vdd 0 {CELL}\n" in swapped
    assert swapped.replace(CELL, "resonator") == deck.replace(CELL, "resonator")


def test_deck_without_the_cell_fails(toy):
    with pytest.raises(SimulationError, match="no definition"):
        tail_off_deck(toy.deck(0.3, 0.5, "op"))


def test_deck_without_the_resonator_fails(toy):
    deck = toy.deck(0.3, 0.5, "op", options=tail_off_cell(TOY_RESONATOR)).replace("vdd 0 resonator", "vdd 0 stage")
    with pytest.raises(SimulationError, match="0 resonator instances"):
        tail_off_deck(deck)


# the sweep, with ngspice
def test_sweep_reads_the_tank_without_the_pair(toy):
    freq, h, current = tailoff.sweep(toy, 0.3, 0.5, 301, 3.3e9, 3.9e9)
    tank = conductance(freq, h)
    assert tank.g == pytest.approx(1e-3, rel=1e-3)
    assert tank.c == pytest.approx(0.5e-12, rel=1e-3)
    assert current == pytest.approx(50e-6, rel=1e-6)
    assert toy.sweeps == 1


def test_stage_sweep_of_the_toy_holds_the_pair(toy):
    freq, h, _, _ = toy.sweep(0.3, 0.5, points=301, start=3.3e9, stop=3.9e9)
    assert conductance(freq, h).g == pytest.approx(0.6e-3, rel=1e-3)
