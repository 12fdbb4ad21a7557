"""Resonance of the drawn core with the lumped tank inductor, tail running, at the top of the V_tune range."""

from dataclasses import dataclass

import numpy as np

from qbpf.spice import SimulationError, read_measures, read_wrdata, run_ngspice
from qbpf.stage import CONTROL_CURRENT_LIMIT_A, SOLVER
from qbpf.tankloss import TANK_INDUCTANCE

TOP_SHARE = 0.05
TAIL_CURRENT_A = 80e-6
SWEEP_POINTS = 801
SWEEP_START_HZ = 2e9
SWEEP_STOP_HZ = 6e9


@dataclass(frozen=True)
class Resonance:
    f0: float
    tail: float
    tune: float


def rising_crossing(freq, values):
    """The first frequency where ``values`` rises through zero, interpolated linearly between points."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.shape != values.shape or freq.size < 2:
        raise SimulationError(f"{freq.size} frequencies against {values.size} values")
    if not np.all(np.isfinite(values)):
        raise SimulationError("the susceptance is not finite over the sweep")
    rising = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    if rising.size == 0:
        raise SimulationError(f"no rising zero crossing of the susceptance between {freq[0] / 1e9:g} and "
                              f"{freq[-1] / 1e9:g} GHz")
    index = rising[0]
    low, high = values[index], values[index + 1]
    return freq[index] + (freq[index + 1] - freq[index]) * (-low) / (high - low)


def deck(core, netlist, tune, name):
    return f"""* resonance: tank_core with the tank inductor at V_tune {tune:.6g} V, tail running
.include {core.header}
.include {netlist}
{core.inductor_model}
{SOLVER}

vsupply vdd 0 {core.vdd}
vtune vdd vtune {tune:.6g}
itail vdd itail {TAIL_CURRENT_A:g}

* center tap through a 0 V source, so the tail current can be read
vcenter vdd center 0
xtank tankp tankn center inductor_ct l={TANK_INDUCTANCE}
xcore tankp tankn vtune itail vdd 0 tank_core

* 1 A across the tank: v(tankp, tankn) is its differential impedance
iprobe tankn tankp dc 0 ac 1

.control
op
let tail_ma = i(vcenter) * 1000
let control_ua = abs(i(vtune)) * 1e6
echo "tail_ma = $&tail_ma"
echo "control_ua = $&control_ua"
ac lin {SWEEP_POINTS} {SWEEP_START_HZ:g} {SWEEP_STOP_HZ:g}
let z = v(tankp) - v(tankn)
wrdata {name}.txt z
.endc
.end
"""


def measure(core, netlist="rf"):
    """f0 where the imaginary part of the differential admittance crosses zero, at V_tune = 5 % of VDD.

    ``netlist`` names one of the core's written netlists: "rf" for the kit's RF model with the outer
    fringe put back, "plain" for the kit's default model.
    """
    tune = TOP_SHARE * core.vdd
    name = f"resonance_{netlist}"
    log_text = run_ngspice(deck(core, core.netlists[netlist], tune, name), core.workdir, name)
    values = read_measures(log_text, ["tail_ma", "control_ua"])

    # a false DC solution of the merged NQS instances draws hundreds of microamps through vtune
    if values["control_ua"] * 1e-6 > CONTROL_CURRENT_LIMIT_A:
        raise SimulationError(f"{values['control_ua']:.3g} uA through vtune: a false operating point")
    if values["tail_ma"] <= 0:
        raise SimulationError(f"tail current {values['tail_ma']:.4g} mA is not positive")

    freq, (impedance,) = read_wrdata(core.workdir / f"{name}.txt", ["z"])
    if np.any(impedance == 0):
        raise SimulationError("the differential impedance is zero at some frequency")
    return Resonance(rising_crossing(freq, (1 / impedance).imag), values["tail_ma"] * 1e-3, tune)
