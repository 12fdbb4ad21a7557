import importlib.util
import math
import os
from pathlib import Path

import numpy as np
import pytest

from qbpf.resonance import measure, rising_crossing
from qbpf.spice import SimulationError
from qbpf.tankloss import Core

ROOT = Path(__file__).parent.parent

# a made-up varactor of known C(V) and series R, and a core with a known tail
FAKE_KIT = """* made-up kit
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 rfmode=0 pre_layout=1
rv g mid {1m + rfmode * 2}
cv mid b C = '1p + 2p * v(mid, b)'
.ends
"""

# The tail sinks 8 mS times V(itail) from each tank node; 80 uA into 1 kohm gives 1.28 mA in all,
# the 16:1 of the drawn mirror. The sinks carry no AC, so the tank sees none of them.
FAKE_CORE = """* tank_core, extracted by Magic
.subckt tank_core tankp tankn vtune itail vdd vss
X0 vtune tankp__v vtune vtune sg13_lv_nmos w=5u l=0.2u pre_layout=0
X1 vtune tankn__v vtune vtune sg13_lv_nmos w=5u l=0.2u pre_layout=0
Rw0 tankp tankp__v 1
Rw1 tankn tankn__v 1
Cm0 tankp vss {c_mim}
Cm1 tankn vss {c_mim}
rdiode itail vss 1k
gp tankp vss itail vss 8m
gn tankn vss itail vss 8m
.ends tank_core
"""

FRINGE_FARAD = 1.986e-15
INDUCTOR_OHM = 2 * math.pi * 3.6e9 * 0.5e-9 / 10


def expected_f0(c_mim, rfmode, vdd=1.2):
    """Zero of the differential susceptance of the made-up core and the tank inductor, by bisection."""
    # each half carries 0.64 mA through its inductor half, which lowers the gate's DC level
    bias = 0.05 * vdd - 0.64e-3 * INDUCTOR_OHM

    def susceptance(freq):
        omega = 2 * math.pi * freq
        varactor = 1e-3 + rfmode * 2 + 1 / (1j * omega * (1e-12 + 2e-12 * bias))
        gate = 1 / varactor + rfmode * 1j * omega * FRINGE_FARAD
        half = 1j * omega * c_mim + 1 / (1 + 1 / gate)
        return (half / 2 + 1 / (2 * (INDUCTOR_OHM + 1j * omega * 0.5e-9))).imag

    low, high = 2e9, 6e9
    for _ in range(60):
        middle = 0.5 * (low + high)
        if susceptance(middle) < 0:
            low = middle
        else:
            high = middle
    return low


def set_up(tmp_path, monkeypatch, c_mim=2e-12, core_text=None, vdd="1.2"):
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text(FAKE_KIT)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(core_text if core_text is not None else FAKE_CORE.format(c_mim=c_mim))
    schematic = tmp_path / "tank_core.spice"
    schematic.write_text("XMV1 vtune tankp vtune vtune sg13_lv_nmos w=5u l=0.2u ng=1\n"
                         "XMV2 vtune tankn vtune vtune sg13_lv_nmos w=5u l=0.2u ng=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    monkeypatch.setattr("qbpf.rfmode.SCHEMATIC", schematic)


# the crossing
def test_crossing_of_a_line_is_exact():
    freq = np.linspace(2e9, 6e9, 41)
    assert rising_crossing(freq, (freq - 3.83e9) * 1e-12) == pytest.approx(3.83e9, rel=1e-12)


def test_first_rising_crossing_is_taken():
    freq = np.linspace(2e9, 6e9, 4001)
    # falls through zero at 2.5 GHz, rises at 3.5 and 4.5 GHz
    values = np.cos(2 * math.pi * (freq - 2e9) / 2e9)
    assert rising_crossing(freq, values) == pytest.approx(3.5e9, rel=1e-6)


def test_no_rising_crossing_fails():
    freq = np.linspace(2e9, 6e9, 11)
    with pytest.raises(SimulationError, match="no rising zero crossing"):
        rising_crossing(freq, 4e9 - freq)


@pytest.mark.parametrize("values", [[-1.0, math.nan, 1.0], [-1.0, 1.0]])
def test_garbled_sweep_fails(values):
    with pytest.raises(SimulationError):
        rising_crossing([2e9, 3e9, 4e9], values)


# the whole measurement on the made-up core
@pytest.mark.parametrize("c_mim", [2e-12, 0.6e-12])
def test_f0_of_a_known_core(tmp_path, monkeypatch, c_mim):
    set_up(tmp_path, monkeypatch, c_mim=c_mim)
    core = Core("resonance")
    rf = measure(core, "rf")
    default = measure(core, "plain")
    assert rf.f0 == pytest.approx(expected_f0(c_mim, rfmode=1), rel=1e-5)
    assert default.f0 == pytest.approx(expected_f0(c_mim, rfmode=0), rel=1e-5)
    assert rf.tune == pytest.approx(0.06)


def test_tail_current_reads_positive(tmp_path, monkeypatch):
    set_up(tmp_path, monkeypatch)
    assert measure(Core("resonance")).tail == pytest.approx(1.28e-3, rel=1e-4)


def test_core_below_the_sweep_fails(tmp_path, monkeypatch):
    # 40 pF per side resonates near 1.1 GHz, below the sweep
    set_up(tmp_path, monkeypatch, c_mim=40e-12)
    with pytest.raises(SimulationError, match="no rising zero crossing"):
        measure(Core("resonance"))


def test_current_into_vtune_fails(tmp_path, monkeypatch):
    set_up(tmp_path, monkeypatch, core_text=FAKE_CORE.format(c_mim=2e-12).replace(
        "rdiode itail vss 1k", "rdiode itail vss 1k\nrleak vtune vss 10k"))
    with pytest.raises(SimulationError, match="false operating point"):
        measure(Core("resonance"))


def test_bench_prints_both_figures_and_fails_without_a_core(tmp_path, monkeypatch, capsys):
    set_up(tmp_path, monkeypatch)
    spec = importlib.util.spec_from_file_location("resonance_bench", ROOT / "benches/resonance.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    assert bench.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["f0_top_ghz"]) == pytest.approx(expected_f0(2e-12, rfmode=1) / 1e9, rel=1e-5)
    assert float(figures["f0_top_default_ghz"]) == pytest.approx(expected_f0(2e-12, rfmode=0) / 1e9, rel=1e-5)
    assert float(figures["tail_ma"]) == pytest.approx(1.28, rel=1e-4)

    Path(os.environ["SIGNOFF_NETLIST"]).write_text("* empty\n")
    assert bench.main() == 1
    assert "resonance failed" in capsys.readouterr().err
