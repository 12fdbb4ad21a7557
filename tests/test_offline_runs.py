from pathlib import Path

import pytest

from tools.offline_runs import (Limit, RunError, core_netlist, core_words, figures_from_log, netlist_of_runs,
                                read_limits, run_folder, spread, succeeded, summary, worst)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]

BAND = Limit("setting_bw", "ac60", "bw_mhz", 59.0, 61.0, "MHz")
FLOOR = Limit("gain", "ac60", "gain_db", 8.0, None, "dB")
CEILING = Limit("f0_low", "tune", "f0_low_ghz", None, 3.45, "GHz")


# limits
def test_margin_has_the_sign_of_the_side():
    assert BAND.margin(60.5) == pytest.approx(0.5)
    assert BAND.margin(58.0) == pytest.approx(-1.0)
    assert BAND.margin(61.5) == pytest.approx(-0.5)
    assert FLOOR.margin(17.5) == pytest.approx(9.5)
    assert CEILING.margin(3.5) == pytest.approx(-0.05)
    assert CEILING.met(3.45) and not CEILING.met(3.4501)


def test_limit_text():
    assert BAND.text() == "59 to 61 MHz"
    assert FLOOR.text() == "at least 8 dB"
    assert CEILING.text() == "at most 3.45 GHz"


def test_read_limits_of_the_cases():
    limits = read_limits(CASES / "offline_limits.toml")
    assert limits["setting_f0"] == Limit("setting_f0", "ac60", "f0_ghz", 3.598, 3.602, "GHz")
    assert limits["startup_off"].maximum == 0.02 and limits["startup_off"].minimum is None


def test_locked_limits_hold_the_rows_of_the_tables():
    limits = read_limits(ROOT / "signoff" / "resonator.limits.toml")
    for name in ("setting_f0", "setting_bw", "gain", "reject_3g1", "f0_low", "f0_high", "gain_mismatch",
                 "reject_mismatch", "startup_fast", "startup_slow", "startup_time", "startup_off"):
        assert name in limits


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(RunError, match="missing"):
        read_limits(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]]\nname = \"gain\"\nfigure = \"ac60.gain_db\"\nmin = 8 dB\n")
    with pytest.raises(RunError):
        read_limits(garbled)


# worst
@pytest.mark.parametrize("values", [
    [(60.4, "sf"), (59.2, "fs")],
    [(59.2, "fs"), (60.4, "sf")],
])
def test_worst_of_a_band_takes_the_nearer_edge(values):
    assert worst(values, BAND) == (59.2, "fs")


@pytest.mark.parametrize("values", [
    [(16.1, "ss_bcs_cold"), (18.7, "ff_wcs_hot_high")],
    [(18.7, "ff_wcs_hot_high"), (16.1, "ss_bcs_cold")],
])
def test_worst_of_a_floor_is_the_least(values):
    assert worst(values, FLOOR) == (16.1, "ss_bcs_cold")


@pytest.mark.parametrize("values", [
    [(3.10, "ff_wcs_hot_high"), (3.31, "ss_bcs_cold")],
    [(3.31, "ss_bcs_cold"), (3.10, "ff_wcs_hot_high")],
])
def test_worst_of_a_ceiling_is_the_greatest(values):
    assert worst(values, CEILING) == (3.31, "ss_bcs_cold")


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([], FLOOR)


# spread
@pytest.mark.parametrize("values", [[17.0, 18.0, 19.0, 20.0], [20.0, 17.0, 19.0, 18.0]])
def test_spread_known_answer(values):
    found = spread(values)
    assert found.count == 4
    assert found.minimum == 17.0 and found.maximum == 20.0
    assert found.mean == pytest.approx(18.5)
    # sample deviation, sqrt(5/3); the population one would be sqrt(5/4)
    assert found.deviation == pytest.approx(1.290994, rel=1e-6)


def test_spread_of_one_value_has_no_deviation():
    assert spread([3.6]).deviation is None


@pytest.mark.parametrize("values", [[], [17.0, float("nan")]])
def test_spread_refuses_bad_input(values):
    with pytest.raises(ValueError):
        spread(values)


# printed lines and logs
PRINTED = """tune sf: f0_low_ghz=3.2137, f0_high_ghz=4.0405, sweeps=24
ac60 sf: the command of bench ac60 exited with 1: trim failed: no point within tolerance (60 calls); see x/command.log
ac60 tt mismatch: f0_ghz=3.5998..3.6002(sigma 0.000123), bw_mhz=59.8..60.2(sigma 0.1)
row f0_low, met on the schematic: 3.21371 GHz (at most 3.45) at sf
"""


def test_summary_lines():
    assert succeeded(summary(PRINTED, "tune", "sf"))
    assert succeeded(summary(PRINTED, "ac60", "tt mismatch"))
    assert not succeeded(summary(PRINTED, "ac60", "sf"))
    assert summary(PRINTED, "startup", "sf") is None
    with pytest.raises(RunError, match="2 results"):
        summary(PRINTED + "tune sf: sweeps=3\n", "tune", "sf")


def test_run_folder_names():
    assert run_folder("tt sample 7") == "tt_sample_7"
    assert run_folder("ss_bcs_cold") == "ss_bcs_cold"


LOG = "f0 high: tune 0.0600 V, f0 4.04 GHz\nf0_ghz = 3.60002\ngain_db = 17.5019\nsweeps = 12\n"


def test_figures_from_log():
    figures = figures_from_log(LOG, ["f0_ghz", "gain_db", "sweeps"], "case")
    assert figures == {"f0_ghz": 3.60002, "gain_db": 17.5019, "sweeps": 12.0}


@pytest.mark.parametrize("text, match", [
    (LOG.replace("17.5019", "17.5dB"), "not a number"),
    (LOG.replace("17.5019", "nan"), "not finite"),
    (LOG.replace("gain_db = 17.5019\n", ""), "no line"),
    (LOG + "gain_db = 16.2\n", "different values"),
])
def test_garbled_log_fails(text, match):
    with pytest.raises(RunError, match=match):
        figures_from_log(text, ["f0_ghz", "gain_db"], "case")


# netlist of the tank core
@pytest.mark.parametrize("line, state", [
    ("Not a sign-off. Schematic of lna, tank_core, follower, bias, qctl; runs in build/x/spec", "schematic"),
    ("Not a sign-off. Schematic of lna, follower, bias, qctl; runs in build/x/spec", "extracted"),
    ("Not a sign-off. Configured netlists; runs in build/x/spec", "extracted"),
])
def test_core_netlist(line, state):
    assert core_netlist(PRINTED + line + "\n") == state


def test_core_netlist_without_the_line():
    assert core_netlist(PRINTED) is None
    with pytest.raises(RunError, match="unknown"):
        netlist_of_runs([PRINTED])


def test_shortened_cell_list_fails():
    line = "Not a sign-off. Schematic of a, b, c, d, e and 2 more; runs in build/x/spec\n"
    with pytest.raises(RunError, match="shortened"):
        core_netlist(line)


def test_runs_that_disagree_fail():
    schematic = "Not a sign-off. Schematic of lna, tank_core; runs in a\n"
    extracted = "Not a sign-off. Schematic of lna; runs in b\n"
    assert netlist_of_runs([schematic, PRINTED]) == ("schematic", "Schematic of lna, tank_core")
    with pytest.raises(RunError, match="disagree"):
        netlist_of_runs([schematic, extracted])


def test_core_words_give_the_evidence():
    assert core_words("schematic", "Schematic of lna, tank_core") == (
        'the tank core from its schematic (signoff printed "Schematic of lna, tank_core")')
    assert core_words("extracted", "Schematic of lna") == (
        'the tank core extracted from its layout (signoff printed "Schematic of lna", which leaves tank_core out)')
