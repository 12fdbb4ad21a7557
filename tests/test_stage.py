import numpy as np
import pytest

from qbpf.spice import SimulationError
from qbpf.acfigures import AcFigures, ac_figures
from qbpf.stage import OPERATING_POINT, Stage, control_range, merge_sweeps, q_margin, sweep_window

CELLS = """.subckt tank_core tankp tankn vtune itail vdd vss
X0 vtune__a tankp__b vtune__a vtune__c sg13_lv_nmos w=5u l=0.3u pre_layout=0
X1 tankn tankp tail vss sg13_lv_nmos w=4u l=0.13u pre_layout=0
Rw0 vtune vtune__a 0.25
.ends
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    (tmp_path / "tank_core.spice").write_text("XMV1 vtune tankp vtune vtune sg13_lv_nmos w=5u l=0.3u ng=1 m=1\n")
    monkeypatch.setattr("qbpf.rfmode.SCHEMATIC", tmp_path / "tank_core.spice")
    return tmp_path


@pytest.mark.parametrize("settings", [(0.6, 0.9), (0.9, 0.6)])
def test_q_margin_takes_the_highest_vq(settings):
    assert q_margin(settings, 1.2) == pytest.approx((1.14 - 0.9) / 1.2)


def test_q_margin_goes_negative_past_the_top():
    assert q_margin([1.2], 1.2) == pytest.approx(-0.05)


def test_q_margin_of_nothing_fails():
    with pytest.raises(ValueError):
        q_margin([], 1.2)


def test_control_range_keeps_margins():
    assert control_range(1.2) == pytest.approx((0.06, 1.14))
    assert control_range(1.08) == pytest.approx((0.054, 1.026))


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_missing_environment_fails(corner, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(SimulationError, match=name):
        Stage("ac60")


def test_deck_refers_controls_to_their_pins(corner):
    deck = Stage("ac60").deck(0.3, 0.6, "op")
    assert "vtune_set vdd tune_drive 0.3" in deck
    assert "vq_set q_drive vss 0.6" in deck
    assert "vsup supply 0 1.08" in deck
    assert "rpkgs vss pkgs 0.5" in deck and "lpkgs pkgs 0 1n" in deck
    assert "xdut inp inn outp outn vtune vq vdd vss resonator" in deck
    assert "rtune tune_drive vtune 10k" in deck
    assert ".nodeset v(vdd)=1.08 v(xdut.tankp)=1.08 v(xdut.tankn)=1.08 v(vtune)=0.78 v(vq)=0.6" in deck


def test_decks_include_the_cells_with_rf_varactors(corner):
    stage = Stage("ac60")
    assert stage.varactor_fingers == 1
    deck = stage.deck(0.3, 0.6, "op")
    assert f".include {stage.netlist}" in deck
    cells = open(stage.netlist).read()
    assert "X0 vtune__a tankp__b vtune__a vtune__c sg13_lv_nmos w=5u l=0.3u pre_layout=0 rfmode=1" in cells
    assert "X1 tankn tankp tail vss sg13_lv_nmos w=4u l=0.13u pre_layout=0\n" in cells
    assert "Rw0 vtune vtune__a 0.25 tc1=0.0035\n" in cells


def test_cells_without_varactor_fingers_fail(corner):
    (corner / "cells.spice").write_text(".subckt tank_core a b\nX1 a b c d sg13_lv_nmos w=4u l=0.13u\n.ends\n")
    with pytest.raises(SimulationError):
        Stage("ac60")


def test_merge_puts_fine_points_in_place_of_coarse():
    coarse = (np.array([1.0, 2.0, 3.0, 4.0, 5.0]), (np.array([1, 2, 3, 4, 5], complex), np.zeros(5, complex)))
    fine = (np.array([2.5, 3.0, 3.5]), (np.array([20, 30, 40], complex), np.ones(3, complex)))
    freq, h, zin = merge_sweeps([coarse, fine])
    assert list(freq) == [1.0, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0]
    assert list(h.real) == [1, 2, 20, 30, 40, 4, 5]
    assert list(zin.real) == [0, 0, 1, 1, 1, 0, 0]


def test_merge_of_nothing_fails():
    with pytest.raises(SimulationError):
        merge_sweeps([])


RLC_DECK = """* parallel RLC behind a transconductor
vsup supply 0 1.2
rload supply 0 100
vtune_set t 0 0
vq_set q 0 0
rt t 0 1k
rq q 0 1k
vinp srcp 0 dc 0 ac 0.5
vinn srcn 0 dc 0 ac 0.5 180
rsrcp srcp inp 50
rsrcn srcn inn 50
rin inp inn 1meg
g1 outn outp inp inn 10m
r1 outp outn {resistance}
c1 outp outn {capacitance}
l1 outp outn {inductance}
rground outp 0 1meg
rgroundn outn 0 1meg
.control
{control}
.endc
.end
"""


@pytest.mark.parametrize("f0, bw", [(3.6e9, 60e6), (3.3e9, 300e6), (4.0e9, 20e6)])
def test_coarse_and_fine_sweep_find_a_known_resonance(corner, monkeypatch, f0, bw):
    resistance = 1e3
    capacitance = 1.0 / (2 * np.pi * resistance * bw)
    inductance = 1.0 / ((2 * np.pi * f0) ** 2 * capacitance)

    def deck(self, setting, q, control, vdd=None, options="", **_):
        return RLC_DECK.format(resistance=resistance, capacitance=capacitance, inductance=inductance,
                               control=control)

    monkeypatch.setattr(Stage, "deck", deck)
    monkeypatch.setattr(Stage, "_write_spiceinit", lambda self: None)
    stage = Stage("ac60")
    expected_gain = 20 * np.log10(10e-3 * resistance)

    # coarse and fine sweeps first, then one sweep over a window around the peak
    for runs in (1, 2):
        figures = stage.figures(0.3, 0.6)
        assert stage.runs == runs
        assert figures.f0_hz == pytest.approx(f0, abs=0.2e6)
        assert figures.bw_hz == pytest.approx(bw, rel=0.005)
        assert figures.gain_db == pytest.approx(expected_gain, abs=0.05)
        assert figures.stable
        assert np.isnan(figures.reject_db)
    window = (stage.workdir / "ac002.txt").read_text().splitlines()
    assert 41 <= len(window) <= 121

    # a parallel RLC rolls off as Q (f/f0 - f0/f) away from f0
    freq, h, _, current = stage.sweep(0.3, 0.6)
    assert current == pytest.approx(1.2 / 100, rel=1e-6)
    detune = f0 / bw * (3.1e9 / f0 - f0 / 3.1e9)
    reject = ac_figures(freq, h, reject_hz=3.1e9).reject_db
    assert reject == pytest.approx(10 * np.log10(1 + detune ** 2), abs=0.05)


def test_window_follows_the_peak_and_the_goal():
    last = AcFigures(f0_hz=3.5e9, bw_hz=100e6, gain_db=10.0, reject_db=np.nan, stable=True)
    assert sweep_window(last) == (pytest.approx(3.25e9), pytest.approx(3.75e9), 51)
    assert sweep_window(last, 3.6e9) == (pytest.approx(3.25e9), pytest.approx(3.85e9), 61)
    narrow = AcFigures(f0_hz=3.6e9, bw_hz=20e6, gain_db=10.0, reject_db=np.nan, stable=True)
    assert sweep_window(narrow)[2] == 51
    # a goal narrower than the last band refines the grid, a wider one does not
    assert sweep_window(last, bw_goal_hz=50e6)[2] == 101
    assert sweep_window(last, bw_goal_hz=200e6)[2] == 51
    wide = AcFigures(f0_hz=3.0e9, bw_hz=400e6, gain_db=10.0, reject_db=np.nan, stable=True)
    assert sweep_window(wide) == (pytest.approx(2.9e9), pytest.approx(4.0e9), 41)
    outside = AcFigures(f0_hz=6.0e9, bw_hz=100e6, gain_db=10.0, reject_db=np.nan, stable=True)
    with pytest.raises(ValueError):
        sweep_window(outside)


def test_a_peak_off_the_window_is_measured_again_in_full(corner, monkeypatch):
    """The window is laid around the last peak; when the peak has moved off it, coarse and fine run."""
    centres = iter([3.6e9, 3.6e9, 3.9e9, 3.9e9])

    def deck(self, setting, q, control, vdd=None, options="", **_):
        f0 = next(centres)
        capacitance = 1.0 / (2 * np.pi * 1e3 * 60e6)
        return RLC_DECK.format(resistance=1e3, capacitance=capacitance,
                               inductance=1.0 / ((2 * np.pi * f0) ** 2 * capacitance), control=control)

    monkeypatch.setattr(Stage, "deck", deck)
    monkeypatch.setattr(Stage, "_write_spiceinit", lambda self: None)
    stage = Stage("ac60")
    assert stage.figures(0.3, 0.6).f0_hz == pytest.approx(3.6e9, abs=0.2e6)
    assert stage.figures(0.3, 0.6).f0_hz == pytest.approx(3.6e9, abs=0.2e6)
    assert stage.figures(0.3, 0.6).f0_hz == pytest.approx(3.9e9, abs=0.2e6)
    assert stage.runs == 4


@pytest.mark.parametrize("log, fails", [
    ("isup = 1.0e-02\nicontrol = 3.0e-11\n", False),
    ("isup = 2.9e-03\nicontrol = 3.0e-11\n", True),
    ("isup = 5.3e-03\nicontrol = 3.0e-11\n", False),
    ("isup = -1.0e-02\nicontrol = 3.0e-11\n", True),
    ("isup = 1.0e-02\nicontrol = 1.2e-06\n", False),
    ("isup = 1.0e-02\nicontrol = 8.5e-04\n", True),
    ("isup = 1.0e-02\n", True),
    ("no current here\n", True),
    ("isup = failed\nicontrol = 3.0e-11\n", True),
])
def test_operating_point_check(corner, log, fails):
    stage = Stage("ac60")
    if fails:
        with pytest.raises(SimulationError):
            stage.check_operating_point(log)
    else:
        assert stage.check_operating_point(log) == pytest.approx(float(log.split()[2]))


def test_failed_trim_ends_the_bench(corner, monkeypatch, capsys):
    def no_peak(self, setting, q, vdd=None):
        raise ValueError("|H| peaks at the edge of the grid")

    monkeypatch.setattr(Stage, "figures", no_peak)
    with pytest.raises(SystemExit) as stop:
        Stage("ac60").trim(60e6)
    assert stop.value.code == 1
    assert "sweeps = " in capsys.readouterr().out


def test_deck_loads_each_output_by_default(corner):
    deck = Stage("ac60").deck(0.3, 0.6, "op")
    assert "cloadp outp 0 2e-13" in deck
    assert "cloadn outn 0 2e-13" in deck


def test_deck_without_load(corner):
    deck = Stage("touchstone").deck(0.3, 0.6, "op", load=0)
    assert "cloadp" not in deck and "cloadn" not in deck
    assert "cloadp outp 0 1e-13" in Stage("touchstone").deck(0.3, 0.6, "op", load=1e-13)


RAW = """Title: test
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xdut.tankp)\tvoltage
\t2\tv(n.xdut.x0.nsg13_lv_nmos#gp)\tvoltage
\t3\ti(vsup)\tcurrent
Values:
 0\t1.19
\t1.185
\t0.5
\t-0.01
"""


def fake_ngspice(outcomes, calls):
    """A stand-in for run_ngspice that writes each log and fails where ``outcomes`` says so."""

    def run(deck_text, workdir, name):
        calls.append((name, deck_text))
        log = outcomes[len(calls) - 1]
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / f"{name}.log").write_text(log)
        if f"write {name}.raw all" in deck_text:
            (workdir / f"{name}.raw").write_text(RAW)
        if log.startswith("Error"):
            raise SimulationError(f"{name}: ngspice exited with code 1")
        return log

    return run


def test_lost_operating_point_is_run_again_with_more_aid(corner, monkeypatch):
    calls = []
    failed = "Error: The operating point could not be simulated successfully."
    ac_failed = "Error: AC operating point failed -"
    monkeypatch.setattr("qbpf.stage.run_ngspice", fake_ngspice([failed, ac_failed, failed, "isup = 0.01"], calls))
    stage = Stage("ac60")

    assert stage.run(stage.deck(0.3, 0.6, "op"), "ac") == "isup = 0.01"
    assert [name for name, _ in calls] == ["ac_001", "ac_001_retry1", "ac_001_retry2", "ac_001_retry3"]
    assert "rshunt" not in calls[0][1] and ".option noopiter\n" in calls[0][1]
    assert ".option noopiter gminsteps=0\n" in calls[1][1] and "rshunt" not in calls[1][1]
    assert ".option rshunt=1e12\n" in calls[2][1] and "gmin" not in calls[2][1]
    assert ".option rshunt=1e12 gmin=1e-10" in calls[3][1]


def test_sweeps_use_klu_and_noise_can_leave_it_out(corner):
    stage = Stage("ac60")
    assert ".option klu" in stage.deck(0.3, 0.6, "op")
    assert ".option klu" not in stage.deck(0.3, 0.6, "op", solver="")


def test_other_failures_are_not_run_again(corner, monkeypatch):
    calls = []
    monkeypatch.setattr("qbpf.stage.run_ngspice", fake_ngspice(["Error: no such vector h", "isup = 0.01"], calls))
    stage = Stage("ac60")
    with pytest.raises(SimulationError):
        stage.run(stage.deck(0.3, 0.6, "op"), "ac")
    assert len(calls) == 1


def test_a_last_lost_operating_point_fails(corner, monkeypatch):
    calls = []
    failed = "Error: The operating point could not be simulated successfully."
    monkeypatch.setattr("qbpf.stage.run_ngspice", fake_ngspice([failed] * 4, calls))
    stage = Stage("ac60")
    with pytest.raises(SimulationError):
        stage.run(stage.deck(0.3, 0.6, "op"), "ac")
    assert len(calls) == 4


def test_false_operating_point_is_run_again_with_more_aid(corner, monkeypatch):
    calls = []
    false = "isup = 2.4\nicontrol = 9.8e-04\n"
    good = "isup = 1.0e-02\nicontrol = 3.0e-11\n"
    monkeypatch.setattr("qbpf.stage.run_ngspice", fake_ngspice([false, good], calls))
    stage = Stage("ac60")
    log_text, current = stage.run(stage.deck(0.3, 0.6, "op"), "ac", check=True)
    assert log_text == good and current == pytest.approx(1.0e-2)
    assert [name for name, _ in calls] == ["ac_001", "ac_001_retry1"]


def test_false_operating_point_every_time_fails(corner, monkeypatch):
    calls = []
    false = "isup = 2.4\nicontrol = 9.8e-04\n"
    monkeypatch.setattr("qbpf.stage.run_ngspice", fake_ngspice([false] * 4, calls))
    stage = Stage("ac60")
    with pytest.raises(SimulationError):
        stage.run(stage.deck(0.3, 0.6, "op"), "ac", check=True)
    assert len(calls) == 4


def test_false_operating_point_without_check_is_returned(corner, monkeypatch):
    calls = []
    false = "isup = 2.4\nicontrol = 9.8e-04\n"
    monkeypatch.setattr("qbpf.stage.run_ngspice", fake_ngspice([false], calls))
    stage = Stage("ac60")
    assert stage.run(stage.deck(0.3, 0.6, "op"), "ac") == false


def test_next_run_starts_from_the_last_operating_point(corner, monkeypatch):
    calls = []
    good = "isup = 1.0e-02\nicontrol = 3.0e-11\n"
    monkeypatch.setattr("qbpf.stage.run_ngspice", fake_ngspice([good, good], calls))
    stage = Stage("ac60")
    deck = stage.deck(0.3, 0.6, "op\n" + OPERATING_POINT)
    stage.run(deck, "ac", check=True)
    assert ".nodeset v(xdut.tankp)" not in calls[0][1] and ".option noopiter" in calls[0][1]
    assert stage.last_operating_point == {"vdd": 1.19, "xdut.tankp": 1.185}
    stage.run(deck, "ac", check=True)
    assert ".nodeset v(vdd)=1.19\n.nodeset v(xdut.tankp)=1.185" in calls[1][1]
    assert ".option noopiter" not in calls[1][1]
    assert "write ac_002.raw all" in calls[1][1]


def test_a_failed_start_from_the_last_point_falls_back(corner, monkeypatch):
    calls = []
    good = "isup = 1.0e-02\nicontrol = 3.0e-11\n"
    failed = "Error: The operating point could not be simulated successfully."
    monkeypatch.setattr("qbpf.stage.run_ngspice", fake_ngspice([good, failed, good], calls))
    stage = Stage("ac60")
    deck = stage.deck(0.3, 0.6, OPERATING_POINT)
    stage.run(deck, "ac", check=True)
    stage.run(deck, "ac", check=True)
    assert [name for name, _ in calls] == ["ac_001", "ac_002", "ac_002_retry1"]
    assert ".option noopiter" in calls[2][1] and ".nodeset v(xdut.tankp)=1.185" not in calls[2][1]


@pytest.mark.parametrize("setting, q, options, starts", [
    (0.32, 0.62, "", True),
    (0.39, 0.60, "", True),
    (0.42, 0.60, "", False),
    (0.30, 0.50, "", False),
    (0.30, 0.60, ".temp 85", False),
])
def test_only_a_near_operating_point_is_a_start(corner, monkeypatch, setting, q, options, starts):
    calls = []
    good = "isup = 1.0e-02\nicontrol = 3.0e-11\n"
    monkeypatch.setattr("qbpf.stage.run_ngspice", fake_ngspice([good, good], calls))
    stage = Stage("ac60")
    stage.run(stage.deck(0.30, 0.60, OPERATING_POINT), "ac", check=True)
    stage.run(stage.deck(setting, q, OPERATING_POINT, options=options), "ac", check=True)
    assert (".nodeset v(xdut.tankp)=1.185" in calls[1][1]) == starts
    assert (".option noopiter" in calls[1][1]) != starts
