from pathlib import Path

import pytest

from tools import iip3_compare
from tools.offline_runs import RunError

CASES = Path(__file__).parent / "cases" / "iip3"


def read(name):
    return (CASES / name).read_text()


def test_differences_are_model_less_transistors():
    comparisons = {(c.spacing, c.level): c for c in iip3_compare.compare(read("twotone.log"), read("model.log"))}

    assert comparisons["2mhz", "low"].difference_db == pytest.approx(-25.38 + 25.49)
    assert comparisons["10mhz", "high"].difference_db == pytest.approx(-22.75 + 24.95)


def test_largest_difference_is_found_in_either_order():
    comparisons = iip3_compare.compare(read("twotone.log"), read("model.log"))
    for ordered in (comparisons, comparisons[::-1]):
        worst = iip3_compare.largest(ordered)
        assert (worst.spacing, worst.level) == ("10mhz", "high")
        assert worst.difference_db == pytest.approx(2.2)


def test_a_pessimistic_model_counts_by_magnitude():
    low = iip3_compare.Comparison("2mhz", "low", -25.0, -25.5)
    high = iip3_compare.Comparison("10mhz", "low", -25.0, -27.5)
    for ordered in ([low, high], [high, low]):
        assert iip3_compare.largest(ordered) is high


@pytest.mark.parametrize("name", ["model_missing.log", "model_garbled.log"])
def test_missing_or_garbled_figures_fail(name):
    with pytest.raises(RunError):
        iip3_compare.compare(read("twotone.log"), read(name))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(RunError):
        iip3_compare.read_log(tmp_path / "command.log", "model")
