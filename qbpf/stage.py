"""Whole-stage decks for the command benches, run through signoff's header and netlist."""

import os
import sys
from pathlib import Path

from qbpf import acfigures
from qbpf.spice import SimulationError, read_measures, read_wrdata, run_ngspice
from qbpf.trim import TrimError, trim

ROOT = Path(__file__).resolve().parents[1]

F0_TARGET_HZ = 3.6e9
REJECT_HZ = 3.1e9
SOURCE_OHM = 100.0
LOAD_FARAD = 200e-15
CONTROL_OHM = 10e3
CONTROL_MARGIN = 0.05

# 1 V differential across the 100 ohm source
AC_SOURCE = "vinp srcp 0 dc 0 ac 0.5\nvinn srcn 0 dc 0 ac 0.5 180"

# designed supply current at typical is about 10.5 mA
SUPPLY_CURRENT_FLOOR_A = 5e-3

# The control pins drive gates and a well. Their leakage reaches about 1.2 uA at fast_hot with
# V_tune at the top of its range, while a false DC solution draws hundreds of microamps.
CONTROL_CURRENT_LIMIT_A = 10e-6

OPERATING_POINT = """op
let isup = -i(vsup)
let icontrol = abs(i(vtune_set)) + abs(i(vq_set))
print isup
print icontrol"""

SWEEP_POINTS = 1501
SWEEP_START_HZ = 2.9e9
SWEEP_STOP_HZ = 4.4e9

OSDI_MODELS = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

CONVERGENCE = ".option rshunt=1e12"

# Some settings near the top of vq lose the operating point with either junction gmin, 1 pS or
# 100 pS, but not with both: a run that fails its operating point is run once more with 100 pS.
CONVERGENCE_RETRY = ".option rshunt=1e12 gmin=1e-10"
OPERATING_POINT_FAILED = "The operating point could not be simulated"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def control_range(vdd):
    """A control is settable only inside 0..VDD with 5 % of the range left at each end."""
    return CONTROL_MARGIN * vdd, (1.0 - CONTROL_MARGIN) * vdd


class Stage:
    """The resonator with its package, source, control drive and mixer load, at one corner."""

    def __init__(self, bench):
        self.bench = bench
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.workdir = Path(environment("SIGNOFF_DIR"))
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.runs = 0
        self.sweeps = 0
        self._write_spiceinit()

    def _write_spiceinit(self):
        osdi = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        for model in OSDI_MODELS:
            path = osdi / f"{model}.osdi"
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
            lines.append(f"osdi {path}")
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text("\n".join(lines) + "\n")

    def deck(self, setting, q, control, vdd=None, source="ac", options="", source_temp="", load=LOAD_FARAD):
        """Deck text: the stage with V_tune = V(supply) - setting and vq = q, both through 10 kohm.

        ``load`` is the capacitor on each output pin; zero leaves both out.
        """
        vdd = self.vdd if vdd is None else vdd
        if load:
            mixer = f"cloadp outp 0 {load}\ncloadn outn 0 {load}"
        else:
            mixer = "* none"
        drive = AC_SOURCE if source == "ac" else source
        return f"""* {self.bench} at {vdd} V
.include {self.header}
.include {self.netlist}
.include {ROOT}/spice/inductor.sp
.include {ROOT}/spice/resonator.sp
{options}

* The DC solver can land on a false solution with vtune far below ground (seen at slow_cold in a
* transient deck), so both control nodes start from their driven values.
.nodeset v(vtune)={vdd - setting:.6g} v(vq)={q}

* With both controls at the top of their ranges at ss, 1.08 V, -40 C the operating point failed
* every stepping method. 1 Tohm from each node to ground (1 pS) lets it converge.
{CONVERGENCE}

* supply through the package
vsup supply 0 {vdd}
rpkg supply pkg 0.5
lpkg pkg vdd 1n

* controls through 10 kohm, the tune setting held against the supply
vtune_set supply tune_drive {setting}
rtune tune_drive vtune {CONTROL_OHM / 1e3:g}k
vq_set q_drive 0 {q}
rq q_drive vq {CONTROL_OHM / 1e3:g}k

* 100 ohm differential source
{drive}
rsrcp srcp inp {SOURCE_OHM / 2} {source_temp}
rsrcn srcn inn {SOURCE_OHM / 2} {source_temp}

xdut inp inn outp outn vtune vq vdd 0 resonator

* mixer input
{mixer}

.control
{control}
.endc
.end
"""

    def run(self, deck_text, name):
        self.runs += 1
        label = f"{name}_{self.runs:03d}"
        try:
            return run_ngspice(deck_text, self.workdir, label)
        except SimulationError:
            log_path = self.workdir / f"{label}.log"
            if CONVERGENCE not in deck_text or OPERATING_POINT_FAILED not in log_path.read_text():
                raise
        print(f"{label}: operating point failed, run again with a junction gmin of 100 pS", file=sys.stderr)
        return run_ngspice(deck_text.replace(CONVERGENCE, CONVERGENCE_RETRY, 1), self.workdir, f"{label}_retry")

    def check_operating_point(self, log_text):
        """Refuse an operating point with too little supply current or with current into a control pin.

        Returns the supply current.
        """
        values = read_measures(log_text, ["isup", "icontrol"])
        current = values["isup"]
        if current < SUPPLY_CURRENT_FLOOR_A:
            raise SimulationError(
                f"supply current {current * 1e3:.3f} mA is under {SUPPLY_CURRENT_FLOOR_A * 1e3:.1f} mA: "
                "the operating point failed"
            )
        if values["icontrol"] > CONTROL_CURRENT_LIMIT_A:
            raise SimulationError(
                f"{values['icontrol'] * 1e6:.3f} uA flow into the control pins: the operating point is false"
            )
        return current

    def sweep(self, setting, q, vdd=None, points=SWEEP_POINTS, start=SWEEP_START_HZ, stop=SWEEP_STOP_HZ,
              options=""):
        """One AC sweep: frequency, gain pins to load, differential input impedance, supply current."""
        self.sweeps += 1
        name = f"ac{self.runs + 1:03d}"
        control = f"""{OPERATING_POINT}
ac lin {points} {start} {stop}
let h = v(outp,outn)/v(inp,inn)
let zin = v(inp,inn)/(-i(vinp))
wrdata {name}.txt h zin"""
        log_text = self.run(self.deck(setting, q, control, vdd=vdd, options=options), "ac")
        current = self.check_operating_point(log_text)
        freq, (h, zin) = read_wrdata(self.workdir / f"{name}.txt", ["h", "zin"])
        return freq, h, zin, current

    def transient(self, setting, q, source, stop, step, vectors, options=""):
        """One transient from the checked operating point; returns time and the named real vectors."""
        name = f"tran{self.runs + 1:03d}"
        lets = "\n".join(f"let {vector} = {expression}" for vector, expression in vectors.items())
        control = f"""{OPERATING_POINT}
tran {step} {stop} 0 {step}
{lets}
wrdata {name}.txt {' '.join(vectors)}"""
        log_text = self.run(self.deck(setting, q, control, source=source, options=options), "tran")
        self.check_operating_point(log_text)
        time, values = read_wrdata(self.workdir / f"{name}.txt", list(vectors))
        return time, dict(zip(vectors, values))

    def figures(self, setting, q, vdd=None, options=""):
        freq, h, _, _ = self.sweep(setting, q, vdd=vdd, options=options)
        return acfigures.ac_figures(freq, h, reject_hz=REJECT_HZ)

    def trim(self, bw_target_hz, vdd=None):
        """Both controls set for 3.6 GHz and the bandwidth target at ``vdd``.

        A failed trim prints its sweep count and ends the bench with a non-zero
        exit, so that no figure of it is judged.
        """
        vdd = self.vdd if vdd is None else vdd
        controls = control_range(vdd)
        try:
            return trim(lambda setting, q: self.figures(setting, q, vdd=vdd),
                        F0_TARGET_HZ, bw_target_hz, controls, controls)
        except TrimError as error:
            report(sweeps=error.calls)
            print(f"trim failed: {error}", file=sys.stderr)
            raise SystemExit(1) from None


def report(**figures):
    """Print figures as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
