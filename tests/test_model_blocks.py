import importlib.util
from pathlib import Path

import pytest

from qbpf.spice import SimulationError, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)

# a core whose tank nodes see 1 pF each to VDD, and a bridge of 20 fF per volt on the tail gate
TOY_CORE = """.subckt tank_core tankp tankn vtune itail vdd vss
ctankp tankp vdd 1p
ctankn tankn vdd 1p
bpair tankp tankn i = {sign}20f * v(itail) * ddt(v(tankp, tankn))
rgate itail vss 1meg
.ends tank_core
"""


class ToyStage:
    def __init__(self, folder, sign=""):
        self.workdir = folder
        self.vdd = 1.2
        self.header = folder / "header.spice"
        self.header.write_text("* no models\n")
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(TOY_CORE.format(sign=sign))

    def run(self, text, name):
        return run_ngspice(text, self.workdir, name)


def test_pair_capacitance_is_the_bridge_at_the_tail_gate(tmp_path):
    assert model_bench.pair_capacitance(ToyStage(tmp_path), 0.4, 0.6) == pytest.approx(12e-15, rel=1e-3)


def test_pair_capacitance_keeps_its_sign(tmp_path):
    assert model_bench.pair_capacitance(ToyStage(tmp_path, "-"), 0.4, 0.6) == pytest.approx(-12e-15, rel=1e-3)


def test_pair_capacitance_without_its_data_fails(tmp_path, monkeypatch):
    stage = ToyStage(tmp_path)
    monkeypatch.setattr(stage, "run", lambda text, name: "")
    with pytest.raises(SimulationError):
        model_bench.pair_capacitance(stage, 0.4, 0.6)
