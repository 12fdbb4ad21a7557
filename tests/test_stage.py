import pytest

from qbpf.spice import SimulationError
from qbpf.stage import Stage, control_range


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    return tmp_path


def test_control_range_keeps_margins():
    assert control_range(1.2) == pytest.approx((0.06, 1.14))
    assert control_range(1.08) == pytest.approx((0.054, 1.026))


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_missing_environment_fails(corner, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(SimulationError, match=name):
        Stage("ac60")


def test_deck_holds_tune_against_supply(corner):
    deck = Stage("ac60").deck(0.3, 0.6, "op")
    assert "vtune_set supply tune_drive 0.3" in deck
    assert "vq_set q_drive 0 0.6" in deck
    assert "vsup supply 0 1.08" in deck
    assert "rtune tune_drive vtune 10k" in deck
    assert ".nodeset v(vtune)=0.78 v(vq)=0.6" in deck


@pytest.mark.parametrize("log, fails", [
    ("isup = 1.0e-02\nicontrol = 3.0e-11\n", False),
    ("isup = 4.9e-03\nicontrol = 3.0e-11\n", True),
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
        assert stage.check_operating_point(log) == pytest.approx(1.0e-2)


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


def fake_ngspice(outcomes, calls):
    """A stand-in for run_ngspice that writes each log and fails where ``outcomes`` says so."""

    def run(deck_text, workdir, name):
        calls.append((name, deck_text))
        log = outcomes[len(calls) - 1]
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / f"{name}.log").write_text(log)
        if log.startswith("Error"):
            raise SimulationError(f"{name}: ngspice exited with code 1")
        return log

    return run


def test_lost_operating_point_is_run_again_with_more_gmin(corner, monkeypatch):
    calls = []
    failed = "Error: The operating point could not be simulated successfully."
    monkeypatch.setattr("qbpf.stage.run_ngspice", fake_ngspice([failed, "isup = 0.01"], calls))
    stage = Stage("ac60")

    assert stage.run(stage.deck(0.3, 0.6, "op"), "ac") == "isup = 0.01"
    assert [name for name, _ in calls] == ["ac_001", "ac_001_retry"]
    assert "gmin=1e-10" not in calls[0][1]
    assert ".option rshunt=1e12 gmin=1e-10" in calls[1][1]


def test_other_failures_are_not_run_again(corner, monkeypatch):
    calls = []
    monkeypatch.setattr("qbpf.stage.run_ngspice", fake_ngspice(["Error: no such vector h", "isup = 0.01"], calls))
    stage = Stage("ac60")
    with pytest.raises(SimulationError):
        stage.run(stage.deck(0.3, 0.6, "op"), "ac")
    assert len(calls) == 1


def test_a_second_lost_operating_point_fails(corner, monkeypatch):
    calls = []
    failed = "Error: The operating point could not be simulated successfully."
    monkeypatch.setattr("qbpf.stage.run_ngspice", fake_ngspice([failed, failed], calls))
    stage = Stage("ac60")
    with pytest.raises(SimulationError):
        stage.run(stage.deck(0.3, 0.6, "op"), "ac")
    assert len(calls) == 2
