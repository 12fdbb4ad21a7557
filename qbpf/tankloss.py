"""Loss of the drawn core at 3.6 GHz, with V_tune set where the core resonates with the tank inductor."""

import math
from dataclasses import dataclass
from pathlib import Path

from qbpf.rfmode import (FINGERS, check_fingers, fringe_capacitors, is_varactor, is_wiring_resistor, logical_lines,
                         with_core_losses)
from qbpf.spice import SimulationError, read_measures, run_ngspice
from qbpf.stage import control_range, environment, write_spiceinit

F0_HZ = 3.6e9
TANK_INDUCTANCE = "0.5n"
TUNE_TOLERANCE_V = 0.2e-3
MAX_RUNS = 16

# Ideal chokes hold the tank nodes at VDD without loading them: 1 H is 44 pS at 3.6 GHz.
CHOKES = "lchokep tankp vdd 1\nlchoken tankn vdd 1"


class SearchError(RuntimeError):
    """No root found. ``runs`` counts the calls made."""

    def __init__(self, message, runs):
        super().__init__(f"{message} ({runs} runs)")
        self.runs = runs


def half_admittance(z_diff):
    """Admittance of one half of a differential network, from its differential impedance.

    The halves are in series across the pair of nodes, so each half holds twice the differential
    admittance.
    """
    if z_diff == 0 or not math.isfinite(abs(z_diff)):
        raise SimulationError(f"differential impedance {z_diff} has no admittance")
    return 2.0 / z_diff


def loss_per_half(z_diff):
    return half_admittance(z_diff).real


def bracketed_root(function, low, high, tolerance, max_runs=MAX_RUNS):
    """A root of ``function`` inside [low, high], by secant steps kept inside the bracket.

    The ends must give opposite signs. Each step halves the weight of an end that stays put
    (the Illinois rule), so that a curved function does not stall on one side. Stops when the
    bracket is narrower than ``tolerance`` or a value is exactly zero. Returns (x, runs).
    """
    if not low < high:
        raise ValueError(f"empty range {low} to {high}")
    runs = 0

    def call(x):
        nonlocal runs
        if runs >= max_runs:
            raise SearchError(f"no root within {tolerance:g} after the limit of {max_runs} runs", runs)
        runs += 1
        value = function(x)
        if not math.isfinite(value):
            raise SearchError(f"the function is not finite at {x:g}", runs)
        return value

    f_low = call(low)
    if f_low == 0:
        return low, runs
    f_high = call(high)
    if f_high == 0:
        return high, runs
    if (f_low > 0) == (f_high > 0):
        raise SearchError(f"no sign change between {low:g} ({f_low:g}) and {high:g} ({f_high:g})", runs)

    side = 0
    while high - low > tolerance:
        x = (low * f_high - high * f_low) / (f_high - f_low)
        # a step onto an end would not narrow the bracket, so bisect instead
        if not low < x < high:
            x = 0.5 * (low + high)
        value = call(x)
        if value == 0:
            return x, runs
        if (value > 0) == (f_low > 0):
            low, f_low = x, value
            if side == -1:
                f_high *= 0.5
            side = -1
        else:
            high, f_high = x, value
            if side == 1:
                f_low *= 0.5
            side = 1
    return (low * f_high - high * f_low) / (f_high - f_low), runs


def wiring_scaled(text, factor):
    """The netlist with every wiring resistor's value multiplied by ``factor``."""
    out = []
    for line in logical_lines(text):
        if is_wiring_resistor(line):
            tokens = line.split()
            try:
                value = float(tokens[3])
            except ValueError:
                raise SimulationError(f"wiring resistor without a plain value: {line.strip()}") from None
            tokens[3] = f"{value * factor:.6g}"
            line = " ".join(tokens)
        out.append(line)
    return "\n".join(out) + "\n"


def varactor_fingers(text, rfmode):
    """The varactor fingers of an extracted core alone, as subcircuit ``varactor_fingers tankp tankn vtune``.

    Each finger's gate goes to the tank node whose piece it sits on, and its drain, source and body to
    vtune, so no wiring is left. On the RF model each finger gets its outer fringe back. Returns the text
    and the finger count on each tank node.
    """
    fingers = {"tankp": [], "tankn": []}
    counts = {"tankp": 0, "tankn": 0}
    for line in logical_lines(text):
        if not is_varactor(line):
            continue
        tokens = line.split()
        tank = tokens[2].split("__")[0]
        if tank not in fingers:
            raise SimulationError(f"varactor gate on {tokens[2]}, which is no piece of tankp or tankn")
        count = FINGERS.search(line)
        if count and count.group(2) not in ("1", "1.0"):
            raise SimulationError(f"multi-finger varactor: {line.strip()}")
        parameters = [token for token in tokens[6:] if not token.lower().startswith("rfmode=")]
        finger = f"{tokens[0]} vtune {tank} vtune vtune {tokens[5]} {' '.join(parameters)} rfmode={int(rfmode)}"
        fingers[tank].append(finger)
        counts[tank] += 1
        if rfmode:
            fingers[tank].extend(fringe_capacitors(finger))
    if not counts["tankp"] or not counts["tankn"]:
        raise SimulationError(f"varactor fingers on tankp and tankn: {counts['tankp']} and {counts['tankn']}")
    body = "\n".join(fingers["tankp"] + fingers["tankn"])
    subckt = f".subckt varactor_fingers tankp tankn vtune\n{body}\n.ends varactor_fingers\n"
    return subckt, counts["tankp"], counts["tankn"]


@dataclass(frozen=True)
class CoreLoss:
    tune: float
    loss: float
    loss_rf_off: float
    varactors: int
    resistors: int
    runs: int
    loss_full: float | None = None


@dataclass(frozen=True)
class FingerLoss:
    tune: float
    loss: float
    loss_rf_off: float
    capacitance: float
    fingers_p: int
    fingers_n: int
    runs: int


class Core:
    """The extracted tank_core at one corner, tail off, driven differentially at 3.6 GHz.

    ``wiring`` scales every wiring resistor; a small value leaves the wiring's capacitance and removes
    its loss.
    """

    def __init__(self, bench, wiring=1.0):
        self.bench = bench
        self.header = environment("SIGNOFF_HEADER")
        self.workdir = Path(environment("SIGNOFF_DIR"))
        self.vdd = float(environment("SIGNOFF_VDD"))
        write_spiceinit(self.workdir)

        self.extracted = Path(environment("SIGNOFF_NETLIST")).read_text()
        scaled = wiring_scaled(self.extracted, wiring) if wiring != 1.0 else self.extracted
        rf = check_fingers(with_core_losses(scaled))
        full = with_core_losses(scaled, merge=False)
        plain = with_core_losses(scaled, rfmode=False)
        # Without wiring resistance the figure would miss most of the loss, so a
        # capacitance-only extraction is refused.
        if rf.resistors == 0:
            raise SimulationError("the netlist holds no wiring resistor: extract tank_core with parasitics = \"rc\"")
        self.varactors = rf.varactors
        self.resistors = rf.resistors
        self.netlists = {}
        for name, netlist in (("rf", rf), ("full", full), ("plain", plain)):
            self.netlists[name] = self.workdir / f"tank_core_{name}.spice"
            self.netlists[name].write_text(netlist.text)
        self.runs = 0
        self.susceptances = {}

        # signoff's header may hold the inductor model already, and a second copy draws warnings
        root = Path(__file__).resolve().parents[1]
        header_text = Path(self.header).read_text()
        self.inductor_model = "" if "spice/inductor.sp" in header_text else f".include {root}/spice/inductor.sp"

    def deck(self, tune, netlist, circuit):
        return f"""* {self.bench}: tank_core at V_tune {tune:.6g} V, tail off
.include {self.header}
.include {netlist}
{self.inductor_model}

vsupply vdd 0 {self.vdd}
vtune vdd vtune {tune:.6g}
itail vdd itail 0

{circuit}

* 1 A across the tank: v(tankp, tankn) is its differential impedance
iprobe tankn tankp dc 0 ac 1

.control
ac lin 1 {F0_HZ:g} {F0_HZ:g}
let z_re = real(v(tankp, tankn))
let z_im = imag(v(tankp, tankn))
echo "z_re = $&z_re"
echo "z_im = $&z_im"
.endc
.end
"""

    def run(self, tune, netlist, circuit, name):
        self.runs += 1
        log_text = run_ngspice(self.deck(tune, netlist, circuit), self.workdir, f"{name}_{self.runs:03d}")
        values = read_measures(log_text, ["z_re", "z_im"])
        return complex(values["z_re"], values["z_im"])

    def impedance(self, tune, netlist="rf", inductor=True):
        """Differential impedance at 3.6 GHz, with the tank inductor or with the core alone."""
        circuit = "xcore tankp tankn vtune itail vdd 0 tank_core\n"
        if inductor:
            circuit += f"xtank tankp tankn vdd inductor_ct l={TANK_INDUCTANCE}"
        else:
            circuit += CHOKES
        return self.run(tune, self.netlists[netlist], circuit, netlist)

    def setting(self):
        """V_tune where core and tank inductor resonate at 3.6 GHz, inside the control range.

        The tank's susceptance rises with V_tune, since the varactors' capacitance does.
        """
        low, high = control_range(self.vdd)

        def susceptance(tune):
            value = (1.0 / self.impedance(tune)).imag
            self.susceptances[tune] = value
            return value

        try:
            tune, _ = bracketed_root(susceptance, low, high, TUNE_TOLERANCE_V)
        except SearchError as error:
            raise SimulationError(f"V_tune for 3.6 GHz not found: {error}{self._nearest()}") from None
        return tune

    def measure(self, full=False):
        """The core's loss per half at its setting, with the varactors' RF model and without.

        The setting and the loss come from the netlist with parallel fingers merged. With ``full`` the
        loss is taken once more at that setting with every finger an instance of its own.
        """
        tune = self.setting()
        loss = loss_per_half(self.impedance(tune, "rf", inductor=False))
        loss_rf_off = loss_per_half(self.impedance(tune, "plain", inductor=False))
        loss_full = loss_per_half(self.impedance(tune, "full", inductor=False)) if full else None
        return CoreLoss(tune, loss, loss_rf_off, self.varactors, self.resistors, self.runs, loss_full)

    def measure_fingers(self):
        """The varactor fingers' own loss and capacitance per half at the core's setting, no wiring."""
        tune = self.setting()
        circuit = f"xfingers tankp tankn vtune varactor_fingers\n{CHOKES}"
        results = {}
        for rfmode, name in ((True, "fingers_rf"), (False, "fingers_plain")):
            subckt, fingers_p, fingers_n = varactor_fingers(self.extracted, rfmode)
            netlist = self.workdir / f"{name}.spice"
            netlist.write_text(subckt)
            results[rfmode] = half_admittance(self.run(tune, netlist, circuit, name))
        capacitance = results[True].imag / (2 * math.pi * F0_HZ)
        return FingerLoss(tune, results[True].real, results[False].real, capacitance, fingers_p, fingers_n,
                          self.runs)

    def _nearest(self):
        """For the log of a failed search: the core's loss where the tank came nearest to resonance."""
        if not self.susceptances:
            return ""
        tune = min(self.susceptances, key=lambda key: abs(self.susceptances[key]))
        try:
            loss = loss_per_half(self.impedance(tune, "rf", inductor=False))
            loss_rf_off = loss_per_half(self.impedance(tune, "plain", inductor=False))
        except SimulationError as error:
            return f"; the core alone failed at V_tune {tune:.4g} V as well: {error}"
        return (f"; nearest at V_tune {tune:.4g} V, tank susceptance {self.susceptances[tune] * 1e3:.3f} mS, "
                f"core loss there {loss * 1e3:.3f} mS per half ({loss_rf_off * 1e3:.3f} mS with rfmode off)")
