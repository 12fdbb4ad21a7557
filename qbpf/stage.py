"""Whole-stage decks for the command benches, run through signoff's header and netlist."""

import os
import re
import sys
import zlib
from pathlib import Path

import numpy as np

from qbpf import acfigures
from qbpf.rfmode import check_fingers, with_core_losses
from qbpf.spice import SimulationError, read_measures, read_node_voltages, read_wrdata, run_ngspice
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

# The stage draws about 10 mA at typical and 5.4 mA at slow_cold with vq at the bottom of its range.
# An operating point with the bias off draws well under 3 mA.
SUPPLY_CURRENT_FLOOR_A = 3e-3

# The control pins drive gates and a well. Their leakage reaches about 1.2 uA at fast_hot with
# V_tune at the top of its range, while a false DC solution draws hundreds of microamps.
CONTROL_CURRENT_LIMIT_A = 10e-6

# The operating point is written out, so that the next run of the bench can start from it
OPERATING_POINT_FILE = "operating_point.raw"
OPERATING_POINT_CHECK = f"""let isup = -i(vsup)
let icontrol = abs(i(vtune_set)) + abs(i(vq_set))
print isup
print icontrol
set filetype=ascii
write {OPERATING_POINT_FILE} all"""
OPERATING_POINT = f"op\n{OPERATING_POINT_CHECK}"

# An AC run checks the operating point of its own first sweep, which keepopinfo keeps as plot op1,
# because a separate op costs as much as the sweep's own (gmin stepping, about 330 iterations).
AC_OPERATING_POINT = f"""setplot op1
{OPERATING_POINT_CHECK}"""
NODESET_MARKER = "* operating point of the last run"

SWEEP_POINTS = 1501
SWEEP_START_HZ = 2.9e9
SWEEP_STOP_HZ = 4.4e9

# Coarse then fine, in one run: 37.5 MHz steps over the whole window, then FINE_POINTS around the
# coarse peak, over a span that follows the coarse -6 dB width.
COARSE_POINTS = 41
FINE_POINTS = 81
FINE_MARGIN_STEPS = 2

# Once a bench has seen the peak, each further point is one sweep over a window around the last
# peak (and the target during a trim), WINDOW_BANDWIDTHS bandwidths beyond it on each side, in
# steps of WINDOW_STEP of a bandwidth. A result with fewer than MIN_BAND_STEPS steps across its
# band, or with the peak or a crossing off the window, is measured again by coarse and fine sweeps.
# Near the target the band spans ten steps; a band a third as wide is far off and needs no more.
WINDOW_BANDWIDTHS = 2.5
WINDOW_STEP = 0.1
WINDOW_POINTS = (41, 121)
MIN_BAND_STEPS = 3

# A V_tune step larger than this moves the peak off any window (tune's jump to a range end)
WINDOW_TUNE_V = 0.05

# Start of every trim and the Newton step of its second point: f0 against V_tune and the bandwidth
# against vq near the 60 MHz setting, at tt (-2.4 to -4.5 GHz/V and 0.46 to 0.48 MHz/mV over the
# corners). Below about 0.3 VDD of vq the Q control's floor holds the tail, so the start sits above it.
TUNE_START = 0.33
Q_START = 0.35
PRIOR_SLOPES = (-3.0e9, -0.48e9)

# The bandwidth moves with V_tune too (the varactors' loss and capacitance), so vq is held until f0
# is this near its target.
HOLD_Q_HZ = 30e6

OSDI_MODELS = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

# With the RC-extracted core and the RF model on its varactors, the default sparse solver takes
# about 1.4 s a frequency point and KLU a few ms. KLU breaks .noise, so the noise deck leaves it out.
SOLVER = ".option klu"

# The plain Newton start never converges on this stage and costs a third of a run, so the first
# run goes straight to gmin stepping. A run whose operating point fails is run again with the next
# line. Both controls at the top of their ranges at ss, 1.08 V, -40 C once needed 1 Tohm from each
# node to ground (1 pS), and some settings near the top of vq needed 100 pS of junction gmin as
# well. Those aids are left out of the first run because rshunt triples the operating point's time
# under KLU. With the varactor rows merged, dynamic gmin stepping once led at slow_cold to a false
# state with the NQS nodes at hundreds of volts, which neither rshunt nor gmin cleared and source
# stepping (gminsteps=0) did, so source stepping is the first retry.
CONVERGENCE_STEPS = (
    ".option noopiter",
    ".option noopiter gminsteps=0",
    ".option rshunt=1e12",
    ".option rshunt=1e12 gmin=1e-10",
)
CONVERGENCE = CONVERGENCE_STEPS[0]

# Plain Newton does converge from the last run's operating point, in a tenth of the time of gmin
# stepping (1 s against 10 to 25 s at slow_cold), so a run that has one starts there.
START_FROM_LAST = "* plain Newton from the last operating point"

# Only a nearby operating point is a safe start. From a far one (vq moved from 0.90 to 0.52 V at
# slow_cold) Newton, gmin and source stepping all failed and the transient operating point took
# more than 25 minutes.
NEAR_V = 0.05

# V_tune moves the operating point much less than vq does: a trim step of 75 mV of V_tune at
# fast_hot took 2.7 s from the last operating point against 19 to 49 s by gmin stepping.
NEAR_TUNE_V = 0.1
CONTROLS = re.compile(r"^\* controls: setting=(\S+) q=(\S+) vdd=(\S+) options=(\S+)$", re.M)
OPERATING_POINT_FAILED = ("The operating point could not be simulated", "AC operating point failed")


class FalseOperatingPoint(SimulationError):
    """The operating point converged, but on a solution the stage can't be in."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def write_spiceinit(workdir):
    """One thread a run and the kit's compiled device models, in the run folder's .spiceinit."""
    osdi = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for model in OSDI_MODELS:
        path = osdi / f"{model}.osdi"
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
        lines.append(f"osdi {path}")
    Path(workdir).mkdir(parents=True, exist_ok=True)
    (Path(workdir) / ".spiceinit").write_text("\n".join(lines) + "\n")


def control_range(vdd):
    """A control is settable only inside 0..VDD with 5 % of the range left at each end."""
    return CONTROL_MARGIN * vdd, (1.0 - CONTROL_MARGIN) * vdd


def q_margin(q_settings, vdd):
    """Room left above the highest vq of the given settings, as a share of VDD, up to 0.95 VDD."""
    q_settings = list(q_settings)
    if not q_settings:
        raise ValueError("no vq setting given")
    return ((1.0 - CONTROL_MARGIN) * vdd - max(q_settings)) / vdd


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
        self.last_operating_point = None
        self.last_controls = None
        self.last_figures = None
        self.last_setting = None
        self.f0_goal = None
        self.bw_goal = None
        self._write_spiceinit()
        self.varactor_fingers = self._write_netlist()

    def _write_spiceinit(self):
        write_spiceinit(self.workdir)

    def _write_netlist(self):
        """The cells with the kit's RF model on every extracted varactor finger, parallel fingers merged,
        and the wiring's temperature coefficient on every extracted resistor; decks include this copy."""
        text, fingers, _, _ = check_fingers(with_core_losses(Path(self.netlist).read_text()))
        self.workdir.mkdir(parents=True, exist_ok=True)
        path = self.workdir / "cells_rf.spice"
        path.write_text(text)
        self.netlist = str(path)
        return fingers

    def deck(self, setting, q, control, vdd=None, source="ac", options="", source_temp="", load=LOAD_FARAD,
             solver=SOLVER):
        """Deck text: the stage with V_tune = V(vdd) - setting and vq = V(vss) + q, both through 10 kohm.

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
{solver}
{options}

* The DC solver can land on a false solution with VDD collapsed and vtune far below ground (seen
* at slow_cold in a transient deck, and under KLU), so the supply, the tank and both control nodes
* start from their driven values.
.nodeset v(vdd)={vdd:.6g} v(xdut.tankp)={vdd:.6g} v(xdut.tankn)={vdd:.6g} v(vtune)={vdd - setting:.6g} v(vq)={q}
* controls: setting={setting:.9g} q={q:.9g} vdd={vdd:.9g} options={zlib.crc32(options.encode()):08x}
{NODESET_MARKER}

{CONVERGENCE}

* supply and ground through the package
vsup supply 0 {vdd}
rpkg supply pkg 0.5
lpkg pkg vdd 1n
rpkgs vss pkgs 0.5
lpkgs pkgs 0 1n

* controls through 10 kohm from the SoC's DACs, V_tune referred to the vdd pin and vq to the vss pin
vtune_set vdd tune_drive {setting}
rtune tune_drive vtune {CONTROL_OHM / 1e3:g}k
vq_set q_drive vss {q}
rq q_drive vq {CONTROL_OHM / 1e3:g}k

* 100 ohm differential source
{drive}
rsrcp srcp inp {SOURCE_OHM / 2} {source_temp}
rsrcn srcn inn {SOURCE_OHM / 2} {source_temp}

xdut inp inn outp outn vtune vq vdd vss resonator

* mixer input
{mixer}

.control
{control}
.endc
.end
"""

    def run(self, deck_text, name, check=False):
        """Run a deck, and again with the next convergence aid while its operating point fails.

        With ``check`` a false operating point (see check_operating_point) counts as failed too, and
        the supply current is returned with the log.
        """
        self.runs += 1
        label = f"{name}_{self.runs:03d}"
        steps = CONVERGENCE_STEPS if CONVERGENCE in deck_text else (CONVERGENCE,)
        controls = self._controls(deck_text)
        attempts = [(START_FROM_LAST, True)] if self._near(controls) else []
        attempts += [(aid, False) for aid in steps]
        for attempt, (aid, start_from_last) in enumerate(attempts):
            name = label if attempt == 0 else f"{label}_retry{attempt}"
            last = attempt == len(attempts) - 1
            text = deck_text.replace(CONVERGENCE, aid, 1).replace(OPERATING_POINT_FILE, f"{name}.raw")
            if start_from_last:
                text = text.replace(NODESET_MARKER, self._nodeset(), 1)
            try:
                log_text = run_ngspice(text, self.workdir, name)
                result = (log_text, self.check_operating_point(log_text)) if check else log_text
            except SimulationError as error:
                log = (self.workdir / f"{name}.log").read_text()
                lost = any(marker in log for marker in OPERATING_POINT_FAILED)
                if last or not (lost or isinstance(error, FalseOperatingPoint)):
                    raise
                print(f"{name}: {error}; run again with {attempts[attempt + 1][0]}", file=sys.stderr)
                continue
            if check and f"write {name}.raw" in text:
                self.last_operating_point = read_node_voltages(self.workdir / f"{name}.raw")
                self.last_controls = controls
            return result

    @staticmethod
    def _controls(deck_text):
        """Setting, vq, VDD and the extra options of a stage deck, or None for another deck."""
        match = CONTROLS.search(deck_text)
        if match is None:
            return None
        setting, q, vdd, options = match.groups()
        return float(setting), float(q), float(vdd), options

    def _near(self, controls):
        """True when the last operating point was found at controls close to these."""
        if self.last_operating_point is None or controls is None or self.last_controls is None:
            return False
        *values, options = controls
        *last_values, last_options = self.last_controls
        return (options == last_options and values[2] == last_values[2]
                and abs(values[0] - last_values[0]) <= NEAR_TUNE_V and abs(values[1] - last_values[1]) <= NEAR_V)

    def _nodeset(self):
        """The last checked operating point as .nodeset lines: Newton then converges in a few steps."""
        return "\n".join(f".nodeset v({node})={volts:.6g}" for node, volts in self.last_operating_point.items())

    def check_operating_point(self, log_text):
        """Refuse an operating point with too little supply current or with current into a control pin.

        Returns the supply current.
        """
        values = read_measures(log_text, ["isup", "icontrol"])
        current = values["isup"]
        if current < SUPPLY_CURRENT_FLOOR_A:
            raise FalseOperatingPoint(
                f"supply current {current * 1e3:.3f} mA is under {SUPPLY_CURRENT_FLOOR_A * 1e3:.1f} mA: "
                "the operating point failed"
            )
        if values["icontrol"] > CONTROL_CURRENT_LIMIT_A:
            raise FalseOperatingPoint(
                f"{values['icontrol'] * 1e6:.3f} uA flow into the control pins: the operating point is false"
            )
        return current

    def sweep(self, setting, q, vdd=None, points=None, start=SWEEP_START_HZ, stop=SWEEP_STOP_HZ, options=""):
        """One AC run: frequency, gain pins to load, differential input impedance, supply current.

        With ``points`` the run is one linear sweep of that many points from ``start`` to ``stop``.
        Without, it is a coarse sweep of that window and a fine one around the coarse peak, merged
        into one grid.
        """
        self.sweeps += 1
        name = f"ac{self.runs + 1:03d}"
        gain = "let h = v(outp,outn)/v(inp,inn)\nlet zin = v(inp,inn)/(-i(vinp))"
        if points is not None:
            analyses = f"ac lin {points} {start} {stop}\n{gain}\nwrdata {name}.txt h zin"
            files = [f"{name}.txt"]
        else:
            step = (stop - start) / (COARSE_POINTS - 1)
            analyses = f"""ac lin {COARSE_POINTS} {start} {stop}
{gain}
wrdata {name}c.txt h zin
let mag = abs(h)
let wide = mean(mag gt (0.5 * vecmax(mag))) * length(mag)
meas ac fpeak max_at mag
let half = (0.5 * wide + {FINE_MARGIN_STEPS}) * {step}
let flow = fpeak - half
let fhigh = fpeak + half
if flow < {start}
  let flow = {start}
end
if fhigh > {stop}
  let fhigh = {stop}
end
ac lin {FINE_POINTS} $&flow $&fhigh
{gain}
wrdata {name}f.txt h zin"""
            files = [f"{name}c.txt", f"{name}f.txt"]
        control = f"option keepopinfo\n{analyses}\n{AC_OPERATING_POINT}"
        _, current = self.run(self.deck(setting, q, control, vdd=vdd, options=options), "ac", check=True)
        freq, h, zin = merge_sweeps([read_wrdata(self.workdir / file, ["h", "zin"]) for file in files])
        return freq, h, zin, current

    def transient(self, setting, q, source, stop, step, vectors, options=""):
        """One transient from the checked operating point; returns time and the named real vectors."""
        name = f"tran{self.runs + 1:03d}"
        lets = "\n".join(f"let {vector} = {expression}" for vector, expression in vectors.items())
        control = f"""{OPERATING_POINT}
tran {step} {stop} 0 {step}
{lets}
wrdata {name}.txt {' '.join(vectors)}"""
        self.run(self.deck(setting, q, control, source=source, options=options), "tran", check=True)
        time, values = read_wrdata(self.workdir / f"{name}.txt", list(vectors))
        return time, dict(zip(vectors, values))

    def figures(self, setting, q, vdd=None, options=""):
        """f0, bandwidth, gain and stability at one setting (no rejection figure).

        One sweep over a window around the last peak where there is one, else a coarse and a fine
        sweep. Raises ValueError when even those show no peak with both -3 dB crossings.
        """
        if self.last_figures is not None and abs(setting - self.last_setting) <= WINDOW_TUNE_V:
            start, stop, points = sweep_window(self.last_figures, self.f0_goal, self.bw_goal)
            freq, h, _, _ = self.sweep(setting, q, vdd=vdd, points=points, start=start, stop=stop, options=options)
            step = (stop - start) / (points - 1)
            try:
                figures = acfigures.ac_figures(freq, h, reject_hz=None)
            except ValueError:
                figures = None
            if figures is not None and figures.bw_hz >= MIN_BAND_STEPS * step:
                self.last_figures, self.last_setting = figures, setting
                return figures
        freq, h, _, _ = self.sweep(setting, q, vdd=vdd, options=options)
        figures = acfigures.ac_figures(freq, h, reject_hz=None)
        self.last_figures, self.last_setting = figures, setting
        return figures

    def trim(self, bw_target_hz, vdd=None):
        """Both controls set for 3.6 GHz and the bandwidth target at ``vdd``.

        A failed trim prints its sweep count and ends the bench with a non-zero
        exit, so that no figure of it is judged.
        """
        vdd = self.vdd if vdd is None else vdd
        controls = control_range(vdd)
        goals = self.f0_goal, self.bw_goal
        self.f0_goal, self.bw_goal = F0_TARGET_HZ, bw_target_hz
        try:
            return trim(lambda setting, q: self.figures(setting, q, vdd=vdd),
                        F0_TARGET_HZ, bw_target_hz, controls, controls,
                        tune_start=TUNE_START * vdd, q_start=Q_START * vdd, slopes=PRIOR_SLOPES,
                        hold_q_hz=HOLD_Q_HZ)
        except TrimError as error:
            report(sweeps=error.calls)
            print(f"trim failed: {error}", file=sys.stderr)
            raise SystemExit(1) from None
        finally:
            self.f0_goal, self.bw_goal = goals


def sweep_window(last, goal_hz=None, bw_goal_hz=None):
    """``(start, stop, points)`` of one sweep around the peak of ``last`` and, if given, the goal.

    The grid's step follows the narrower of the last bandwidth and ``bw_goal_hz``.
    """
    bandwidth = abs(last.bw_hz)
    low = min(last.f0_hz, goal_hz if goal_hz is not None else last.f0_hz) - WINDOW_BANDWIDTHS * bandwidth
    high = max(last.f0_hz, goal_hz if goal_hz is not None else last.f0_hz) + WINDOW_BANDWIDTHS * bandwidth
    start = max(SWEEP_START_HZ, low)
    stop = min(SWEEP_STOP_HZ, high)
    if not stop > start:
        raise ValueError(f"window around {last.f0_hz:.6g} Hz lies outside the sweep range")
    step = WINDOW_STEP * (min(bandwidth, bw_goal_hz) if bw_goal_hz else bandwidth)
    points = int(np.clip(round((stop - start) / step) + 1, *WINDOW_POINTS))
    return start, stop, points


def merge_sweeps(sweeps):
    """One ascending grid from several ``(freq, (h, zin))`` sweeps; a later sweep wins where they overlap."""
    if not sweeps:
        raise SimulationError("no sweep to merge")
    freq = np.empty(0)
    h = np.empty(0, dtype=complex)
    zin = np.empty(0, dtype=complex)
    for sweep_freq, (sweep_h, sweep_zin) in sweeps:
        keep = (freq < sweep_freq[0]) | (freq > sweep_freq[-1])
        freq = np.concatenate([freq[keep], sweep_freq])
        h = np.concatenate([h[keep], sweep_h])
        zin = np.concatenate([zin[keep], sweep_zin])
    order = np.argsort(freq, kind="stable")
    freq, h, zin = freq[order], h[order], zin[order]
    if not np.all(np.diff(freq) > 0):
        raise SimulationError("merged sweep has repeated frequencies")
    return freq, h, zin


def report(**figures):
    """Print figures as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
