#!/usr/bin/env python3
"""Varactor finger study: C and G per half at 3.6 GHz against V_tune on the kit's RF model, at the CI corners."""

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from qbpf.spice import SimulationError, read_wrdata, run_ngspice
from qbpf.stage import control_range
from qbpf.stage import write_spiceinit
from qbpf.tankloss import F0_HZ
from qbpf.varactor import VaractorError, bank_figures, matched_count


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    vdd: float
    temp: float
    mim: float


@dataclass(frozen=True)
class Bank:
    length: float
    width: float
    count: int

    @property
    def name(self):
        return f"l{round(self.length * 1000)}w{round(self.width * 1000)}n{self.count}"


CORNERS = (
    Corner("tt", "mos_tt", 1.2, 27, 1.0),
    Corner("slow_cold", "mos_ss", 1.08, -40, 1.1),
    Corner("fast_hot", "mos_ff", 1.32, 85, 0.9),
)

LENGTHS_UM = (0.5, 0.4, 0.3, 0.25, 0.2)
WIDTHS_UM = (3, 4, 5, 6, 8)
TODAY = Bank(0.5, 5, 76)

# the layout splits each half into two rows
ROWS = 2

# today's MIM per half, two 26.8 um squares at 1.5 fF/um2 and 40 aF/um of edge
MIM_FARAD = 2.163e-12

STEP_V = 0.01
PARALLEL = 2
REFERENCE_FARAD = 1e-12

# V_tune where today's extracted core resonates with the tank inductor at 3.6 GHz, with its wiring
# loss removed (varactor_rf bench on today's layout). Today's fingers' capacitance there is the
# setting's capacitance.
SETTING_TUNE_V = {"tt": 0.3077, "slow_cold": 0.3698, "fast_hot": 0.2576}


def deck(corner, banks, name, tunes):
    models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [
        f"* varactor banks at {corner.name}, one half each, every finger its own instance",
        f".lib {models}/cornerMOSlv.lib {corner.mos}",
        f".temp {corner.temp}",
        "",
        f"vsupply vdd 0 {corner.vdd}",
        "vtune vdd vtune 0",
        "",
        "* probe check",
        "vg_reference g_reference vdd dc 0 ac 1",
        f"creference g_reference 0 {REFERENCE_FARAD}",
    ]
    for bank in banks:
        lines += ["", f"* {bank.count} fingers of {bank.width} um x {bank.length} um",
                  f"vg_{bank.name} g_{bank.name} vdd dc 0 ac 1"]
        lines += [f"x{bank.name}_{finger} vtune g_{bank.name} vtune vtune sg13_lv_nmos "
                  f"w={bank.width}u l={bank.length}u ng=1 rfmode=1 pre_layout=0" for finger in range(bank.count)]

    probes = " ".join(f"i(vg_{bank.name})" for bank in banks)
    lines += ["", ".control", "set appendwrite"]
    for tune in tunes:
        lines += [f"alter vtune dc={tune:.4f}", f"ac lin 1 {F0_HZ:g} {F0_HZ:g}",
                  f"wrdata {name}.txt i(vg_reference) {probes}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep_points(corner):
    return np.round(np.arange(0.0, corner.vdd + STEP_V / 2, STEP_V), 4)


def check_points(corner):
    """Where the banks of separate instances are compared with their count times one finger."""
    tune = sweep_points(corner)
    return tune[[0, round(0.3 * (len(tune) - 1)), -1]]


def simulate(corner, banks, workdir, name, points):
    """Admittance per half of each bank at 3.6 GHz, at the V_tune that ``points`` gives for the corner."""
    tune = points(corner)
    (workdir / f"{name}.txt").unlink(missing_ok=True)
    run_ngspice(deck(corner, banks, name, tune), workdir, name)
    probes = ["reference"] + [bank.name for bank in banks]
    _, currents = read_wrdata(workdir / f"{name}.txt", probes)

    # the probe's current leaves the gate, so the admittance is its negative
    admittances = {probe: -current for probe, current in zip(probes, currents)}
    if any(len(admittance) != len(tune) for admittance in admittances.values()):
        raise SimulationError(f"{name}: {len(tune)} points were swept, the file holds another count")
    reference = admittances.pop("reference") / (2j * math.pi * F0_HZ)
    if not np.allclose(reference, REFERENCE_FARAD, rtol=1e-6, atol=0):
        raise SimulationError(f"{name}: the probe reads {reference[0]:.4g} F on a {REFERENCE_FARAD:g} F capacitor")
    return tune, admittances


def run_corners(banks, workdir, stage, points):
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {corner.name: pool.submit(simulate, corner, banks, workdir, f"{stage}_{corner.name}", points)
                   for corner in CORNERS}
        return {name: future.result() for name, future in futures.items()}


def run_checks(banks, workdir):
    # One deck for each bank: a deck of all of them solves far more slowly than its parts.
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {(corner.name, bank.name): pool.submit(simulate, corner, [bank], workdir,
                                                         f"check_{corner.name}_{bank.name}", check_points)
                   for corner in CORNERS for bank in banks}
        return {key: future.result() for key, future in futures.items()}


def swing(admittance):
    capacitance = admittance.imag / (2 * math.pi * F0_HZ)
    return capacitance[-1] - capacitance[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/varactor_finger"))
    args = parser.parse_args()
    workdir = args.out.resolve()
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set")
    write_spiceinit(workdir)

    # One finger of every geometry over the whole sweep. A bank of N separate fingers is N times one,
    # which the check below confirms at a few points, because a sweep of the banks themselves would
    # take hours.
    units = [Bank(length, width, 1) for length in LENGTHS_UM for width in WIDTHS_UM]
    unit_sweeps = run_corners(units, workdir, "units", sweep_points)
    _, unit_tt = unit_sweeps["tt"]
    reference = TODAY.count * swing(unit_tt[Bank(TODAY.length, TODAY.width, 1).name])

    # every bank holds today's C swing at tt, its count a whole number of rows
    banks = [TODAY]
    for unit in units:
        count = matched_count(swing(unit_tt[unit.name]), reference, ROWS)
        bank = Bank(unit.length, unit.width, count)
        if bank not in banks:
            banks.append(bank)
    bank_sweeps = {}
    for corner in CORNERS:
        tune, unit_admittances = unit_sweeps[corner.name]
        bank_sweeps[corner.name] = (tune, {bank.name: unit_admittances[Bank(bank.length, bank.width, 1).name]
                                           * bank.count for bank in banks})

    checks = run_checks(banks, workdir)
    for corner in CORNERS:
        tune, admittances = bank_sweeps[corner.name]
        for bank in banks:
            points, separate = checks[corner.name, bank.name]
            scaled = admittances[bank.name][np.searchsorted(tune, points)]
            error = np.max(np.abs(separate[bank.name] - scaled) / np.abs(scaled))
            if error > 1e-4:
                raise SimulationError(f"{bank.name} at {corner.name} is {error:.2g} off its count times one finger")
        print(f"{corner.name}: {len(banks)} banks of separate fingers match their counts times one finger "
              f"at V_tune {', '.join(f'{point:.2f}' for point in points)} V", file=sys.stderr)

    # The MIM gives back what a bank adds to today's C at V_tune = 0, so the tank's C stays put at
    # both ends, and the setting needs today's C there plus that difference at the corner's MIM.
    _, bank_tt = bank_sweeps["tt"]
    c_min_tt = {bank: bank_tt[bank.name][0].imag / (2 * math.pi * F0_HZ) for bank in banks}
    rows = []
    for corner in CORNERS:
        tune, admittances = bank_sweeps[corner.name]
        today = admittances[TODAY.name].imag / (2 * math.pi * F0_HZ)
        setting_c = float(np.interp(SETTING_TUNE_V[corner.name], tune, today))
        for bank in banks:
            mim_change = c_min_tt[TODAY] - c_min_tt[bank]
            target = setting_c - mim_change * corner.mim
            try:
                figures = bank_figures(tune, admittances[bank.name], F0_HZ, target, control_range(corner.vdd))
            except VaractorError as error:
                raise SimulationError(f"{bank.name} at {corner.name}: {error}") from None
            rows.append((corner, bank, mim_change, figures))

    write_table(rows, workdir / "varactor_finger.csv")
    print_table(rows)
    return 0


COLUMNS = ("corner", "L (um)", "W (um)", "count", "gate area (um2)", "C_min (pF)", "C_max (pF)",
           "MIM change (pF)", "C_min with MIM (pF)", "C_max with MIM (pF)", "V_tune (V)", "C (pF)", "G (mS)", "Q",
           "peak G (mS)", "at V_tune (V)")


def row_values(corner, bank, mim_change, figures):
    mim = (MIM_FARAD + mim_change) * corner.mim
    return (corner.name, f"{bank.length:g}", f"{bank.width:g}", str(bank.count),
            f"{bank.count * bank.width * bank.length:.0f}", f"{figures.c_min * 1e12:.3f}",
            f"{figures.c_max * 1e12:.3f}", f"{mim_change * 1e12:+.3f}", f"{(figures.c_min + mim) * 1e12:.3f}",
            f"{(figures.c_max + mim) * 1e12:.3f}", f"{figures.tune:.3f}",
            f"{figures.c_set * 1e12:.3f}", f"{figures.g_set * 1e3:.2f}", f"{figures.q_set:.1f}",
            f"{figures.g_peak * 1e3:.2f}", f"{figures.tune_peak:.2f}")


def write_table(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(row_values(*row) for row in rows)


def print_table(rows):
    print("| " + " | ".join(COLUMNS) + " |")
    print("|" + "---|" * len(COLUMNS))
    for row in rows:
        print("| " + " | ".join(row_values(*row)) + " |")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"varactor_finger failed: {error}", file=sys.stderr)
        sys.exit(1)
