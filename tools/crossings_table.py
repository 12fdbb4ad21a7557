#!/usr/bin/env python3
"""doc/crossings.rst from the runs of make crossings."""

import argparse
import datetime
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tools.offline_runs import (RunError, bench_log, core_words, failed_runs_section, list_table, netlist_of_runs,
                                paragraph, read_corners, read_limits, read_run, worst)

ROOT = Path(__file__).resolve().parents[1]


@dataclass(frozen=True)
class Column:
    row: str
    heading: str
    style: str


COLUMNS = (
    Column("setting_f0", "f0 (GHz)", ".4f"),
    Column("setting_bw", "Bandwidth (MHz)", ".2f"),
    Column("gain", "Gain (dB)", ".2f"),
    Column("reject_3g1", "Rejection (dB)", ".2f"),
    Column("f0_low", "Lowest f0 (GHz)", ".3f"),
    Column("f0_high", "Highest f0 (GHz)", ".3f"),
    Column("q_margin", "Q control margin", ".3f"),
    Column("startup_fast", "Start-up, 1 us ramp", ".3f"),
    Column("startup_slow", "Start-up, 100 us ramp", ".3f"),
    Column("startup_time", "Start-up time (us)", ".2f"),
    Column("startup_off", "Start-up branch share", ".3g"),
)

# figures beside the judged ones, for the settings table
EXTRA_FIGURES = {"ac60": ("tune_v", "vq_v", "sweeps"), "tune": ("sweeps",)}

# "f0 high: tune 0.0540 V, vq 0.3936 V, f0 4.20532 GHz, bandwidth 59.96 MHz" from the tune bench
# (logs before the bench printed vq have no vq part)
TUNE_END = re.compile(r"^f0 (low|high): tune (\S+) V,(?: vq \S+ V,)? f0 \S+ GHz, bandwidth \S+ MHz$", re.MULTILINE)
CONTROL_MARGIN = 0.05


@dataclass
class Crossings:
    corners: list
    limits: dict
    runs: dict
    tune_ends: dict
    netlist: str
    netlist_line: str
    date: datetime.date

    def run(self, corner, column):
        return self.runs[corner, self.limits[column.row].bench]

    def failed(self):
        return [run for run in self.runs.values() if run.failed]

    def missed(self):
        found = []
        for corner in self.corners:
            for column in COLUMNS:
                limit = self.limits[column.row]
                run = self.run(corner, column)
                if not run.failed and not limit.met(run.figures[limit.figure]):
                    found.append((corner, column.row))
        return found


def benches_and_figures(limits):
    wanted = {}
    for column in COLUMNS:
        if column.row not in limits:
            raise RunError(f"the limits have no row {column.row}")
        limit = limits[column.row]
        wanted.setdefault(limit.bench, []).append(limit.figure)
    for bench, extra in EXTRA_FIGURES.items():
        wanted.setdefault(bench, []).extend(extra)
    return wanted


def read_crossings(folder, corners, limits, config):
    """Every bench at every corner, each either with all its figures or failed with a reason."""
    folder = Path(folder)
    known = read_corners(config)
    if unknown := [corner for corner in corners if corner not in known]:
        raise RunError(f"{config} has no corner {', '.join(unknown)}")

    wanted = benches_and_figures(limits)
    runs, ends, printed_texts, stamps = {}, {}, [], []
    for corner in corners:
        printed_file = folder / f"{corner}.out"
        if not printed_file.is_file():
            raise RunError(f"{printed_file} is missing: the corner was not run")
        printed = printed_file.read_text(errors="replace")
        printed_texts.append(printed)
        stamps.append(printed_file.stat().st_mtime)
        for bench, names in wanted.items():
            runs[corner, bench] = read_run(printed, folder / corner, bench, corner, names)
        if not runs[corner, "tune"].failed:
            ends[corner] = tune_ends(bench_log(folder / corner, "tune", corner))

    netlist, line = netlist_of_runs(printed_texts)
    date = datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc).date()
    return Crossings(list(corners), limits, runs, ends, netlist, line, date)


def tune_ends(log):
    """The V_tune of each end of the tuning range, from the lines that the tune bench prints."""
    found = {}
    for end, setting in TUNE_END.findall(log.read_text(errors="replace")):
        if end in found:
            raise RunError(f"{log}: the {end} end is printed twice")
        try:
            found[end] = float(setting)
        except ValueError:
            raise RunError(f"{log}: tune {setting} of the {end} end is not a number") from None
    if set(found) != {"low", "high"}:
        raise RunError(f"{log}: the tune setting of an end of the range is missing")
    return found


def number(value, style):
    return f"{value:{style}}"


def cell(crossings, corner, column):
    run = crossings.run(corner, column)
    if run.failed:
        return "failed"
    limit = crossings.limits[column.row]
    value = run.figures[limit.figure]
    if limit.met(value):
        return f"{number(value, column.style)} met"
    return f"{number(value, column.style)} missed by {-limit.margin(value):.3g} {limit.unit}".rstrip()


def worst_cell(crossings, column):
    limit = crossings.limits[column.row]
    measured = [(crossings.run(corner, column).figures[limit.figure], corner)
                for corner in crossings.corners if not crossings.run(corner, column).failed]
    failed = [corner for corner in crossings.corners if crossings.run(corner, column).failed]
    if not measured:
        return "failed at every corner"
    value, corner = worst(measured, limit)
    text = f"{number(value, column.style)} at {corner}, {'met' if limit.met(value) else 'missed'}"
    if failed:
        text += f", failed at {', '.join(failed)}"
    return text


def passives(corner):
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    return res if res == cap else f"rppd {res}, MIM {cap}"


def counted(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def end_setting(value, vdd, end):
    limit = (1.0 - CONTROL_MARGIN) * vdd if end == "low" else CONTROL_MARGIN * vdd
    return f"{value:.3f}" + (" (range end)" if abs(value - limit) < 1e-3 else "")


def render(crossings, config):
    known = read_corners(config)
    core = core_words(crossings.netlist, crossings.netlist_line)
    lines = ["Crossing corners", "================", ""]
    lines += paragraph(
        "CI signs the stage off at tt, slow_cold and fast_hot. The ranges of process, passives, supply "
        "and temperature in the specification also allow corners that those three leave out: MIM and "
        "gate oxide moving together, a supply or temperature extreme meeting the other process, and "
        "NMOS and PMOS skewed apart. We run each block's shortest bench once at each corner below, "
        "without mismatch. These are ``ac60`` for the 60 MHz setting at 3.6 GHz, ``tune`` for the ends "
        "of the tuning range where 60 MHz is still settable, and ``startup`` for the bias cell alone. "
        "Every cell is judged against the locked limit of its row.")
    lines += paragraph(
        f"This page is generated by ``tools/crossings_table.py`` from the runs of ``make crossings`` on "
        f"{crossings.date.isoformat()}, with {core}. Edits by hand are lost at the next run.")

    lines += ["Corners", "-------", ""]
    corner_rows = []
    for name in crossings.corners:
        corner = known[name]
        corner_rows.append([f"``{name}``", corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                            passives(corner)])
    lines += list_table(["Corner", "Process", "VDD", "Temperature", "rppd and MIM"], corner_rows)

    lines += ["", "Results", "-------", ""]
    lines += paragraph(
        "A figure of ``ac60`` or ``tune`` comes from a setting on the stable branch, because the trim "
        "accepts no other point. A run whose trim finds no such setting gives no figures and stands in "
        "the table as failed, with its reason below. A missed figure gives its distance to the limit.")
    body = [["Limit", *(crossings.limits[column.row].text() for column in COLUMNS)]]
    for corner in crossings.corners:
        body.append([f"``{corner}``", *(cell(crossings, corner, column) for column in COLUMNS)])
    body.append(["Worst", *(worst_cell(crossings, column) for column in COLUMNS)])
    lines += list_table(["Corner", *(column.heading for column in COLUMNS)], body)

    missed, failed = crossings.missed(), crossings.failed()
    lines.append("")
    if not missed and not failed:
        lines += paragraph("Every figure met its limit at every corner.")
    else:
        limits = "its limit" if len(missed) == 1 else "their limits"
        lines += paragraph(f"{counted(len(missed), 'figure')} missed {limits}, and {counted(len(failed), 'run')} failed.")

    lines += failed_runs_section(failed)

    lines += ["Settings found by the trim", "--------------------------", ""]
    lines += paragraph(
        "These are the controls of the 60 MHz setting in ``ac60``, the V_tune at which ``tune`` found "
        "each end of the range, and the sweep counts of both benches. A control is settable from 5 % to "
        "95 % of VDD. An end at the edge of that range still had 60 MHz settable there. An end inside "
        "it is where the Q control ran out, and the search moved inward from the edge.")
    setting_rows = []
    for corner in crossings.corners:
        ac60, tune = crossings.runs[corner, "ac60"], crossings.runs[corner, "tune"]
        vdd = known[corner]["vdd"]
        if ac60.failed:
            row = ["failed", "failed"]
        else:
            row = [f"{ac60.figures['tune_v']:.3f}", f"{ac60.figures['vq_v']:.3f}"]
        if tune.failed:
            row += ["failed", "failed"]
        else:
            ends = crossings.tune_ends[corner]
            row += [end_setting(ends["low"], vdd, "low"), end_setting(ends["high"], vdd, "high")]
        row.append(f"{ac60.figures['sweeps']:g}" if not ac60.failed else f"failed after {ac60.sweeps}")
        row.append(f"{tune.figures['sweeps']:g}" if not tune.failed else f"failed after {tune.sweeps}")
        setting_rows.append([f"``{corner}``", *row])
    lines += list_table(["Corner", "V_tune (V)", "vq (V)", "V_tune, lowest f0 (V)", "V_tune, highest f0 (V)",
                         "ac60 sweeps", "tune sweeps"], setting_rows)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="folder holding CORNER.out and the run folder CORNER of each corner")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--output", required=True)
    parser.add_argument("--config", default=str(ROOT / "benches" / "offline.toml"))
    parser.add_argument("--limits", nargs="+", help="files with the rows: the locked limits and the project's own",
                        default=[str(ROOT / "signoff" / "resonator.limits.toml"), str(ROOT / "signoff" / "resonator.toml")])
    args = parser.parse_args()

    try:
        limits = {}
        for path in args.limits:
            limits.update(read_limits(path))
        crossings = read_crossings(args.folder, args.corners, limits, args.config)
        text = render(crossings, args.config)
    except RunError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    Path(args.output).write_text(text)
    missed, failed = crossings.missed(), crossings.failed()
    for corner, row in missed:
        print(f"crossings: {row} missed at {corner}")
    for run in failed:
        print(f"crossings: {run.bench} failed at {run.label}: {run.reason}")
    print(f"crossings: wrote {args.output}, {len(missed)} missed, {len(failed)} failed")
    return 1 if missed or failed else 0


if __name__ == "__main__":
    sys.exit(main())
