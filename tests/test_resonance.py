import math
import os
from pathlib import Path

import pytest

from qbpf.spice import SimulationError, read_measures, run_ngspice

ROOT = Path(__file__).parent.parent
SINGLE_THREAD = {**os.environ, "OMP_NUM_THREADS": "1"}

# an ideal stand-in for the core: a capacitor per side, a resistor per side for the DC path
STAND_IN = """
.subckt tank_core tankp tankn vtune itail vdd vss
cp tankp vss {capacitance}
cn tankn vss {capacitance}
rp tankp vss 1k
rn tankn vss 1k
rtune vtune vss 100k
rtail itail vss 1k
.ends tank_core
"""


def run_bench(tmp_path, capacitance, stand_in=STAND_IN):
    """The resonance deck as signoff runs it, with the stand-in in place of the extracted core."""
    title, body = (ROOT / "benches/resonance.sp").read_text().split("\n", 1)
    deck = "\n".join([
        title,
        ".param vdd=1.2",
        f'.include "{ROOT / "spice/inductor.sp"}"',
        stand_in.format(capacitance=capacitance),
        body,
    ])
    return run_ngspice(deck, tmp_path, "resonance", env=SINGLE_THREAD)


def expected_f0(capacitance, inductance=0.5e-9, q=10, fq=3.6e9):
    # two series R-L halves across C/2: the zero of the susceptance sits below 1/sqrt(LC)
    l_diff = 2 * inductance
    r_diff = 2 * 2 * math.pi * fq * inductance / q
    c_diff = capacitance / 2
    return math.sqrt(1 / (l_diff * c_diff) - (r_diff / l_diff) ** 2) / (2 * math.pi)


@pytest.mark.parametrize("capacitance", [4e-12, 2.5e-12])
def test_f0_of_a_known_tank(tmp_path, capacitance):
    values = read_measures(run_bench(tmp_path, capacitance), ["f0_top_ghz"])
    assert values["f0_top_ghz"] == pytest.approx(expected_f0(capacitance) / 1e9, rel=1e-3)


def test_tail_current_reads_positive(tmp_path):
    values = read_measures(run_bench(tmp_path, 4e-12), ["tail_ma"])
    # both 1 kohm loads hang from the center tap at 1.2 V, through about 1.1 ohm of inductor each
    assert values["tail_ma"] == pytest.approx(2 * 1.2 / 1001.13 * 1e3, rel=1e-3)


def test_no_crossing_in_the_sweep_gives_no_figure(tmp_path):
    # 40 pF per side resonates near 1.1 GHz, below the sweep
    with pytest.raises(SimulationError):
        run_bench(tmp_path, 40e-12)
    log = (tmp_path / "resonance.log").read_text()
    assert "f0_top_ghz =" not in log and "no zero crossing" in log


def test_missing_core_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_bench(tmp_path, 4e-12, stand_in="")
