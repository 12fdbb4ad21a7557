import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from qbpf.spice import SimulationError, check_log, cpu_seconds, read_measures, read_wrdata, run_ngspice, run_transients

CASES = Path(__file__).parent / "cases"
SINGLE_THREAD = {**os.environ, "OMP_NUM_THREADS": "1"}


def run_case(tmp_path, name):
    return run_ngspice((CASES / f"{name}.sp").read_text(), tmp_path, name, env=SINGLE_THREAD)


# layout of real ngspice output
def test_ac_wrdata_is_complex_and_matches_rc(tmp_path):
    run_case(tmp_path, "rc_ac")
    assert (tmp_path / "rc_ac.sp").is_file() and (tmp_path / "rc_ac.log").is_file()
    freq, (out, source) = read_wrdata(tmp_path / "rc_ac.txt", ["v(out)", "v(in)"])
    assert freq.size == 41 and freq[0] == pytest.approx(1e3) and freq[-1] == pytest.approx(1e7)
    assert np.iscomplexobj(out) and np.iscomplexobj(source)
    expected = 1 / (1 + 2j * np.pi * freq * 1e3 * 1e-9)
    assert np.allclose(out, expected, rtol=1e-6, atol=1e-8)
    assert np.allclose(source, 1.0)


def test_tran_wrdata_is_real(tmp_path):
    run_case(tmp_path, "rc_ac")
    time, (out, source) = read_wrdata(tmp_path / "rc_tran.txt", ["v(out)", "v(in)"])
    assert not np.iscomplexobj(out)
    assert time[0] == 0.0 and time[-1] == pytest.approx(2e-6)
    assert np.all(out == 0.0) and np.all(source == 0.0)


def test_measures_from_real_log(tmp_path):
    log = run_case(tmp_path, "rc_meas")
    values = read_measures(log, ["vpeak", "trise", "tau"])
    assert values["vpeak"] == pytest.approx(1 - np.exp(-5.0), rel=1e-3)
    assert values["trise"] == pytest.approx(np.log(9) * 1e-6, rel=2e-3)
    assert values["tau"] == pytest.approx(1e-6)


# simulator failures
def test_failed_measure_run_fails(tmp_path):
    with pytest.raises(SimulationError, match="vhigh"):
        run_case(tmp_path, "rc_meas_failed")


def test_bad_deck_fails_on_exit_code(tmp_path):
    with pytest.raises(SimulationError, match="exited with code"):
        run_case(tmp_path, "bad_subckt")
    assert "unknown subckt" in (tmp_path / "bad_subckt.log").read_text()


@pytest.mark.parametrize(
    "line",
    [
        "Error: no such vector v(nout)",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node out",
        "Timestep too small",
        "run simulation(s) aborted",
    ],
)
def test_log_markers_fail(line):
    with pytest.raises(SimulationError, match="log:2"):
        check_log(f"Circuit: stage\n{line}\nDone\n", "log")


def test_clean_log_passes():
    check_log("Circuit: stage\nNote: No compatibility mode selected!\nvpeak = 1.0\n")


# garbled wrdata
@pytest.mark.parametrize(
    "case, message",
    [
        ("wrdata_missing.txt", "missing"),
        ("wrdata_empty.txt", "empty"),
        ("wrdata_blank.txt", "empty"),
        ("wrdata_token.txt", "non-numeric"),
        ("wrdata_header.txt", "non-numeric"),
        ("wrdata_ragged.txt", "ragged"),
        ("wrdata_nan.txt", "NaN"),
        ("wrdata_scale.txt", "scale column of v\\(in\\)"),
    ],
)
def test_garbled_wrdata_fails(case, message):
    with pytest.raises(SimulationError, match=message):
        read_wrdata(CASES / case, ["v(out)", "v(in)"])


def test_wrong_vector_count_fails():
    # six columns are two complex vectors or three real ones, never four
    with pytest.raises(SimulationError, match="do not fit"):
        read_wrdata(CASES / "wrdata_scale.txt", ["a", "b", "c", "d"])


def test_sample_case_reads_cleanly(tmp_path):
    fixed = tmp_path / "fixed.txt"
    lines = (CASES / "wrdata_nan.txt").read_text().splitlines()
    fixed.write_text("\n".join([lines[0], lines[2]]) + "\n")
    freq, (out, source) = read_wrdata(fixed, ["v(out)", "v(in)"])
    assert freq == pytest.approx([1e3, 1e4])
    assert out[1] == pytest.approx(9.96067682e-01 - 6.25847783e-02j)


# measures in logs
def test_failed_measure_fails():
    log = (CASES / "measures_failed.log").read_text()
    assert read_measures(log, ["vpeak"]) == {"vpeak": pytest.approx(0.9932621)}
    with pytest.raises(SimulationError, match="vhigh is not a number"):
        read_measures(log, ["vpeak", "vhigh"])


def test_missing_measure_fails():
    log = (CASES / "measures_failed.log").read_text()
    with pytest.raises(SimulationError, match="vlow is missing"):
        read_measures(log, ["vlow"])


def test_duplicates_agree_or_fail():
    log = (CASES / "measures_duplicate.log").read_text()
    assert read_measures(log, ["tau", "gainmax"]) == {"tau": 1e-6, "gainmax": 2.0}
    with pytest.raises(SimulationError, match="gain is printed with different values"):
        read_measures(log, ["gain"])


def test_prefix_does_not_match_longer_name():
    with pytest.raises(SimulationError, match="vpk is missing"):
        read_measures("vpk2 = 1.0\nvpkmax = 2.0\n", ["vpk"])


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "ngspice must be on PATH for the simulator tests"


def test_transients_return_the_vectors_each_deck_wrote(tmp_path):
    # rc_ac writes its transient to rc_tran.txt, so the run takes that name
    waves = run_transients({"rc_tran": (CASES / "rc_ac.sp").read_text()}, tmp_path, ["v(out)", "v(in)"], 2)
    time, (out, source) = waves["rc_tran"]
    assert time[-1] == pytest.approx(2e-6)
    assert out.shape == source.shape == time.shape


def test_transients_pass_each_log_to_the_check(tmp_path):
    logs = []

    def refuse(log_text):
        logs.append(log_text)
        raise SimulationError("refused")

    with pytest.raises(SimulationError, match="refused"):
        run_transients({"rc_tran": (CASES / "rc_ac.sp").read_text()}, tmp_path, ["v(out)", "v(in)"], 2, check=refuse)
    assert len(logs) == 1


def test_a_failed_transient_fails(tmp_path):
    decks = {"bad": (CASES / "bad_subckt.sp").read_text(), "rc_tran": (CASES / "rc_ac.sp").read_text()}
    with pytest.raises(SimulationError):
        run_transients(decks, tmp_path, ["v(out)", "v(in)"], 1)



RAW_POINT = """Title: op
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(a)\tvoltage
\t1\tv(n.x1.m#int1)\tvoltage
\t2\ti(v1)\tcurrent
Values:
 0\t0.75
\t0.3
\t-1e-3
"""


def test_node_voltages_of_a_raw_point(tmp_path):
    from qbpf.spice import read_node_voltages
    path = tmp_path / "op.raw"
    path.write_text(RAW_POINT)
    assert read_node_voltages(path) == {"a": 0.75}


@pytest.mark.parametrize("text", ["", RAW_POINT.replace("No. Points: 1", "No. Points: 2"),
                                  RAW_POINT.replace("\t0.3\n", ""), RAW_POINT.replace("0.75", "nan")])
def test_garbled_raw_point_fails(tmp_path, text):
    from qbpf.spice import read_node_voltages
    path = tmp_path / "op.raw"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_node_voltages(path)


def test_missing_raw_point_fails(tmp_path):
    from qbpf.spice import read_node_voltages
    with pytest.raises(SimulationError):
        read_node_voltages(tmp_path / "none.raw")


def test_cpu_seconds_count_a_finished_child():
    before = cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"],
                   check=True)
    spent = cpu_seconds() - before
    assert 0.35 < spent < 3.0
