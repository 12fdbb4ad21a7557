#!/usr/bin/env python3
"""doc/mismatch.rst from the run of make mismatch."""

import argparse
import datetime
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tools.offline_runs import (FIGURE_LINE, SWEEPS_LINE, Run, RunError, core_words, figures_from_log,
                                list_table, netlist_of_runs, paragraph, read_limits, read_run, run_folder,
                                sample_failure, spread, succeeded, summary)

ROOT = Path(__file__).resolve().parents[1]
BENCH = "ac60"
FAILED_SAMPLES = re.compile(r"(\d+) of (\d+) runs failed: ")


@dataclass(frozen=True)
class Quantity:
    figure: str
    heading: str
    decimals: int
    row: str | None


QUANTITIES = (
    Quantity("f0_ghz", "f0 (GHz)", 5, "setting_f0"),
    Quantity("bw_mhz", "Bandwidth (MHz)", 2, "setting_bw"),
    Quantity("gain_db", "Gain (dB)", 2, "gain_mismatch"),
    Quantity("reject_db", "Rejection (dB)", 2, "reject_mismatch"),
    Quantity("tune_v", "V_tune (V)", 4, None),
    Quantity("vq_v", "vq (V)", 4, None),
)
FIGURES = [quantity.figure for quantity in QUANTITIES] + ["sweeps"]


@dataclass
class Mismatch:
    corner: str
    samples: list
    nominal: Run
    netlist: str
    netlist_line: str
    date: datetime.date

    def measured(self):
        return [sample for sample in self.samples if not sample.failed]

    def failed(self):
        return [sample for sample in self.samples if sample.failed]


def sample_seed(run):
    return int(run.label.rsplit(" ", 1)[1])


def read_sample(folder, corner, seed):
    """One sample from its own log: all its figures, or failed with the reason the log gives."""
    label = f"{corner} sample {seed}"
    log = Path(folder) / "spec" / BENCH / run_folder(label) / "command.log"
    if not log.is_file():
        raise RunError(f"{log} is missing")
    text = log.read_text(errors="replace")
    printed = {name.lower() for name, _ in FIGURE_LINE.findall(text)}
    sweeps = SWEEPS_LINE.findall(text)
    sweeps = int(sweeps[-1]) if sweeps else None
    if all(name in printed for name in FIGURES):
        return Run(BENCH, label, figures_from_log(text, FIGURES, str(log)), sweeps=sweeps)
    return Run(BENCH, label, reason=sample_failure(text), sweeps=sweeps)


def read_mismatch(folder, printed_file, samples, corner="tt"):
    """Every sample of the run, each with its figures or failed, checked against what signoff printed."""
    folder, printed_file = Path(folder), Path(printed_file)
    if not printed_file.is_file():
        raise RunError(f"{printed_file} is missing: the mismatch run was not made")
    printed = printed_file.read_text(errors="replace")

    line = summary(printed, BENCH, f"{corner} mismatch")
    if line is None:
        raise RunError(f"signoff printed no result for the mismatch samples ({printed_file})")

    pattern = re.compile(rf"^{re.escape(run_folder(corner))}_sample_(\d+)$")
    found = sorted(int(match[1]) for place in (folder / "spec" / BENCH).glob("*")
                   if (match := pattern.match(place.name)))
    if len(found) != samples:
        raise RunError(f"{folder} holds {len(found)} sample runs, not {samples}")
    runs = [read_sample(folder, corner, seed) for seed in found]

    failed = sum(run.failed for run in runs)
    if succeeded(line):
        reported = 0
    elif match := FAILED_SAMPLES.match(line):
        reported = int(match[1])
        if int(match[2]) != samples:
            raise RunError(f"signoff ran {match[2]} samples, not {samples}")
    else:
        raise RunError(f"signoff's result for the samples can't be read: {line}")
    if reported != failed:
        raise RunError(f"signoff counts {reported} failed samples, their logs {failed}")

    nominal = read_run(printed, folder, BENCH, corner, FIGURES)
    netlist, netlist_line = netlist_of_runs([printed])
    date = datetime.datetime.fromtimestamp(printed_file.stat().st_mtime, datetime.timezone.utc).date()
    return Mismatch(corner, runs, nominal, netlist, netlist_line, date)


def spread_rows(mismatch, limits):
    rows = []
    measured = mismatch.measured()
    for quantity in QUANTITIES:
        limit = limits[quantity.row] if quantity.row else None
        values = [run.figures[quantity.figure] for run in measured]
        if not values:
            rows.append([quantity.heading, limit.text() if limit else "", "0", "", "", "", "", ""])
            continue
        found = spread(values)
        digits = quantity.decimals + 1
        outside = str(sum(not limit.met(value) for value in values)) if limit else ""
        rows.append([
            quantity.heading,
            limit.text() if limit else "",
            str(found.count),
            f"{found.minimum:.{quantity.decimals}f}",
            f"{found.maximum:.{quantity.decimals}f}",
            f"{found.mean:.{digits}f}",
            f"{found.deviation:.{digits}f}" if found.deviation is not None else "one sample only",
            outside,
        ])

    counts = [run.sweeps for run in mismatch.samples if run.sweeps is not None]
    if counts:
        found = spread(counts)
        deviation = f"{found.deviation:.1f}" if found.deviation is not None else "one sample only"
        rows.append(["Sweeps", "", str(found.count), str(int(found.minimum)), str(int(found.maximum)),
                     f"{found.mean:.1f}", deviation, ""])
    return rows


def render(mismatch, limits):
    total = len(mismatch.samples)
    seeds = sorted(sample_seed(run) for run in mismatch.samples)
    core = core_words(mismatch.netlist, mismatch.netlist_line)
    lines = ["Mismatch at the 60 MHz setting", "==============================", ""]
    lines += paragraph(
        "Every mismatch sample draws the devices' mismatch again from a fixed seed, and ``ac60`` trims "
        "each sample to 60 MHz at 3.6 GHz before it measures. So f0 and bandwidth show how closely the "
        "trim lands, gain and rejection show what mismatch does to the stage at that setting, and the "
        "two controls show how much of their range the trim spends on it. We run "
        f"{total} samples at {mismatch.corner} (seeds {seeds[0]} to {seeds[-1]}) beside one nominal run "
        "without mismatch.")
    lines += paragraph(
        "Each varactor row of the extracted core runs as one instance with m = 41, and copies made with "
        "m share one mismatch draw. The kit divides the threshold and mobility sigmas by the square "
        "root of m times the area, so a merged row draws the right spread for the mean of its 41 "
        "fingers. Its width and length draws (4 and 2 nm) are not divided, which overstates the spread "
        "of a row's gate capacitance by about 0.7 %. The other devices are drawn as before.")
    lines += paragraph(
        f"This page is generated by ``tools/mismatch_table.py`` from the run of ``make mismatch`` on "
        f"{mismatch.date.isoformat()}, with {core}. Edits by hand are lost at the next run.")

    lines += ["Spread", "------", ""]
    lines += paragraph(
        f"{len(mismatch.measured())} of {total} samples gave their figures. The standard deviation is "
        "the sample one, with Bessel's correction. The sweep counts include any sample that failed, since a failed "
        "trim prints its count too.")
    lines += list_table(["Figure", "Limit", "Samples", "Least", "Greatest", "Mean", "Standard deviation",
                         "Outside the limit"], spread_rows(mismatch, limits))

    nominal = mismatch.nominal
    lines.append("")
    if nominal.failed:
        lines += paragraph(f"The nominal run at {mismatch.corner} failed: {nominal.reason}.")
    else:
        figures = nominal.figures
        lines += paragraph(
            f"The nominal run at {mismatch.corner} gave f0 {figures['f0_ghz']:.5f} GHz, bandwidth "
            f"{figures['bw_mhz']:.2f} MHz, gain {figures['gain_db']:.2f} dB and rejection "
            f"{figures['reject_db']:.2f} dB at V_tune {figures['tune_v']:.3f} V and vq {figures['vq_v']:.3f} V, "
            f"after {figures['sweeps']:g} sweeps.")

    lines += ["Samples", "-------", ""]
    rows = []
    for run in sorted(mismatch.samples, key=sample_seed):
        if run.failed:
            sweeps = str(run.sweeps) if run.sweeps is not None else "none printed"
            rows.append([str(sample_seed(run)), *(["failed"] * len(QUANTITIES)), sweeps])
        else:
            rows.append([str(sample_seed(run)),
                         *(f"{run.figures[quantity.figure]:.{quantity.decimals}f}" for quantity in QUANTITIES),
                         f"{run.figures['sweeps']:g}"])
    lines += list_table(["Seed", *(quantity.heading for quantity in QUANTITIES), "Sweeps"], rows)

    lines += ["", "Failed samples", "--------------", ""]
    if mismatch.failed():
        lines += [f"- Seed {sample_seed(run)}: {run.reason}" for run in sorted(mismatch.failed(), key=sample_seed)]
        lines.append("")
    else:
        lines += paragraph(f"None. All {total} samples gave their figures.")
    return "\n".join(lines)


def outside(mismatch, limits):
    found = []
    for run in mismatch.measured():
        for quantity in QUANTITIES:
            if quantity.row and not limits[quantity.row].met(run.figures[quantity.figure]):
                found.append((sample_seed(run), quantity.row))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the run folder that signoff sim was given with --out")
    parser.add_argument("printed", help="what signoff sim printed")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", required=True)
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "resonator.limits.toml"))
    args = parser.parse_args()

    try:
        limits = read_limits(args.limits)
        if missing := [quantity.row for quantity in QUANTITIES if quantity.row and quantity.row not in limits]:
            raise RunError(f"the limits have no row {', '.join(missing)}")
        mismatch = read_mismatch(args.folder, args.printed, args.samples, args.corner)
        text = render(mismatch, limits)
    except RunError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2

    Path(args.output).write_text(text)
    missed, failed = outside(mismatch, limits), mismatch.failed()
    for seed, row in missed:
        print(f"mismatch: {row} missed in sample {seed}")
    for run in failed:
        print(f"mismatch: sample {sample_seed(run)} failed: {run.reason}")
    print(f"mismatch: wrote {args.output}, {len(missed)} figures outside their limits, {len(failed)} samples failed")
    return 1 if missed or failed or mismatch.nominal.failed else 0


if __name__ == "__main__":
    sys.exit(main())
