from pathlib import Path

import pytest

from tools.wiring_resistance import NetlistError, measure, read, read_netlist, returns, value

CASES = Path(__file__).parent / "cases" / "wiring"


def results(name):
    return {(item.half, item.group): item for item in measure(*read(CASES / name))}


def test_series_and_parallel_paths():
    found = results("halves.spice")
    assert found["tankp", "mim"].together_ohm == pytest.approx(0.3)
    assert found["tankp", "mim"].worst_ohm == pytest.approx(0.3)
    assert found["tankp", "pair"].together_ohm == pytest.approx(1.0)
    assert found["tankn", "pair"].together_ohm == pytest.approx(4.0)
    assert found["tankn", "pair"].worst_device == "XM1"


def test_unequal_varactor_paths_in_both_orders():
    found = results("halves.spice")
    for half, worst in (("tankp", "XV2"), ("tankn", "XV3")):
        item = found[half, "varactor"]
        assert item.terminals == 2
        assert item.together_ohm == pytest.approx(0.1 + 1 * 3 / (1 + 3))
        assert item.worst_ohm == pytest.approx(3.1)
        assert item.worst_device == worst


def test_a_dummy_counts_in_no_group():
    found = results("halves.spice")
    assert sum(item.terminals for item in found.values()) == 8


def test_return_paths_between_the_halves():
    paths = returns(*read(CASES / "halves.spice"))
    assert paths["mim_return"] == ("vss", pytest.approx(0.12))
    assert paths["varactor_return"] == ("vtune", pytest.approx(0.1 + 0.15))


def test_suffixes():
    assert value("200m") == pytest.approx(0.2)
    assert value("1.5k") == pytest.approx(1500)
    assert value("2meg") == pytest.approx(2e6)
    assert value("3e-2") == pytest.approx(0.03)


@pytest.mark.parametrize("name", ["garbled.spice", "open_gate.spice", "no_resistors.spice"])
def test_broken_netlists_fail(name):
    with pytest.raises(NetlistError):
        measure(*read(CASES / name))


def test_a_missing_file_or_cell_fails(tmp_path):
    with pytest.raises(NetlistError):
        read(tmp_path / "tank_core.spice")
    with pytest.raises(NetlistError):
        read_netlist(".subckt other a b\nR1 a b 1\n.ends\n")
