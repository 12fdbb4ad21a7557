#!/usr/bin/env python3
"""doc/tuning_f0.png, doc/bandwidth_vq.png and doc/calibration.rst from the runs of make calibration."""

import argparse
import datetime
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

from qbpf.calibration import PointsError, read_points
from tools.crossings_table import counted, passives
from tools.offline_runs import (RunError, core_netlist, failed_runs_section, list_table, netlist_of_runs, paragraph,
                                read_corners, read_run, run_folder)

ROOT = Path(__file__).resolve().parents[1]

BENCHES = {
    "tuning": (("slope_mhz_per_v", "tune_v", "vq_v"), "tuning_points.txt"),
    "qsweep": (("tune_v", "vq_v", "vq_onset_v", "margin_mv", "bw_slope_mhz_per_mv"), "qsweep_points.txt"),
}

# Both benches run the same trim from the same start, so their settings must agree.
SETTING_AGREEMENT_V = 1e-3


@dataclass
class Corner:
    name: str
    runs: dict
    points: dict
    netlist: str | None
    date: datetime.date

    def failed(self):
        return [run for run in self.runs.values() if run.failed]


@dataclass
class Calibration:
    corners: list
    netlist: str
    netlist_line: str

    @property
    def date(self):
        return max(corner.date for corner in self.corners)

    def failed(self):
        return [run for corner in self.corners for run in corner.failed()]


def read_corner(folder, name):
    """Both runs of one corner, each with its figures and points, or failed with a reason."""
    printed_file = Path(folder) / f"{name}.out"
    if not printed_file.is_file():
        raise RunError(f"{printed_file} is missing: the corner was not run")
    printed = printed_file.read_text(errors="replace")

    runs, points = {}, {}
    for bench, (wanted, file_name) in BENCHES.items():
        run = read_run(printed, Path(folder) / name, bench, name, wanted)
        runs[bench] = run
        if run.failed:
            continue
        try:
            points[bench] = read_points(Path(folder) / name / "spec" / bench / run_folder(name) / file_name)
        except PointsError as error:
            raise RunError(str(error)) from None

    if not any(run.failed for run in runs.values()):
        for figure in ("tune_v", "vq_v"):
            values = [runs[bench].figures[figure] for bench in BENCHES]
            if abs(values[0] - values[1]) > SETTING_AGREEMENT_V:
                raise RunError(f"{name}: tuning and qsweep trimmed different settings ({figure} {values})")

    date = datetime.datetime.fromtimestamp(printed_file.stat().st_mtime, datetime.timezone.utc).date()
    return Corner(name, runs, points, core_netlist(printed), date), printed


def read_calibration(folder, corners):
    read = [read_corner(folder, name) for name in corners]
    netlist, line = netlist_of_runs([printed for _, printed in read])
    return Calibration([corner for corner, _ in read], netlist, line)


# plots
CORE_WORDS = {"extracted": "extracted core", "schematic": "tank core from its schematic"}


def core_label(calibration):
    return CORE_WORDS[calibration.netlist]


def note(calibration, bench):
    return (f"{core_label(calibration)}: make calibration (signoff sim {bench}) on "
            f"{calibration.date.isoformat()}")


def draw_points(axis, points, x, y, color, label):
    stable = [point for point in points if point.stable]
    unstable = [point for point in points if point.state == "unstable"]
    lost = [point for point in points if not point.resolved]
    axis.plot([x(point) for point in stable], [y(point) for point in stable], "o-", color=color, markersize=3,
              linewidth=1, label=label)
    axis.plot([x(point) for point in unstable], [y(point) for point in unstable], "o", color=color,
              markerfacecolor="none", markersize=4)
    axis.plot([x(point) for point in lost], [0.03] * len(lost), "x", color=color,
              transform=axis.get_xaxis_transform())


def legend(axis, point_lists, extra):
    handles, _ = axis.get_legend_handles_labels()
    points = [point for points in point_lists for point in points]
    if any(point.state == "unstable" for point in points):
        handles.append(Line2D([], [], marker="o", color="grey", markerfacecolor="none", linestyle="none",
                              label="off the stable branch"))
    if any(not point.resolved for point in points):
        handles.append(Line2D([], [], marker="x", color="grey", linestyle="none", label="no figures"))
    axis.legend(handles=handles + extra, fontsize=7)


def finish(fig, axis, text, output):
    axis.grid(True, alpha=0.3)
    fig.text(0.01, 0.01, text, fontsize=7, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(output, dpi=80)
    plt.close(fig)


def plot_tuning(calibration, output):
    fig, axis = plt.subplots(figsize=(6, 4))
    for index, corner in enumerate(calibration.corners):
        if "tuning" not in corner.points:
            continue
        color = f"C{index}"
        draw_points(axis, corner.points["tuning"], lambda point: point.v_tune, lambda point: point.f0_hz / 1e9,
                    color, corner.name)
        figures = corner.runs["tuning"].figures
        axis.plot(figures["tune_v"], 3.6, "*", color=color, markeredgecolor="black", markersize=11)
    axis.set_xlabel("V_tune = V(vdd) - V(vtune) (V)")
    axis.set_ylabel("f0 (GHz)")
    axis.set_title("f0 with vq held at each corner's 60 MHz setting", fontsize=9)
    star = Line2D([], [], marker="*", color="grey", markeredgecolor="black", markersize=9, linestyle="none",
                  label="60 MHz setting")
    legend(axis, [corner.points.get("tuning", []) for corner in calibration.corners], [star])
    finish(fig, axis, note(calibration, "tuning"), output)


def plot_bandwidth(calibration, output):
    fig, axis = plt.subplots(figsize=(6, 4))
    for index, corner in enumerate(calibration.corners):
        if "qsweep" not in corner.points:
            continue
        color = f"C{index}"
        draw_points(axis, corner.points["qsweep"], lambda point: point.vq, lambda point: point.bw_hz / 1e6,
                    color, corner.name)
        figures = corner.runs["qsweep"].figures
        axis.plot(figures["vq_v"], 60.0, "*", color=color, markeredgecolor="black", markersize=11)
        axis.axvline(figures["vq_onset_v"], color=color, linestyle="--", linewidth=0.8)
    axis.set_yscale("log")
    axis.set_xlabel("vq (V)")
    axis.set_ylabel("-3 dB bandwidth (MHz)")
    axis.set_title("Bandwidth with f0 held at 3.6 GHz by V_tune", fontsize=9)
    extra = [
        Line2D([], [], marker="*", color="grey", markeredgecolor="black", markersize=9, linestyle="none",
               label="60 MHz setting"),
        Line2D([], [], color="grey", linestyle="--", linewidth=0.8, label="onset of oscillation"),
    ]
    legend(axis, [corner.points.get("qsweep", []) for corner in calibration.corners], extra)
    finish(fig, axis, note(calibration, "qsweep"), output)


# page
def value(run, figure, style, unit):
    if run.failed:
        return "failed"
    return f"{run.figures[figure]:{style}} {unit}"


def corner_table(corner):
    tuning, qsweep = corner.runs["tuning"], corner.runs["qsweep"]
    rows = [
        ["Tuning slope at the setting", value(tuning, "slope_mhz_per_v", ".0f", "MHz/V"), "``tuning``"],
        ["V_tune of the setting", value(tuning, "tune_v", ".4f", "V"), "``tuning``"],
        ["vq of the setting", value(tuning, "vq_v", ".4f", "V"), "``tuning``"],
        ["vq at the onset of oscillation", value(qsweep, "vq_onset_v", ".4f", "V"), "``qsweep``"],
        ["Margin, onset less setting", value(qsweep, "margin_mv", ".1f", "mV"), "``qsweep``"],
        ["Bandwidth slope against vq at the setting", value(qsweep, "bw_slope_mhz_per_mv", ".2f", "MHz/mV"),
         "``qsweep``"],
    ]
    return list_table(["Figure", "Value", "Bench"], rows)


def span(values):
    return f"{values[0]:.3f} V" if values[0] == values[-1] else f"{values[0]:.3f} to {values[-1]:.3f} V"


def unstable_words(corner):
    if "tuning" not in corner.points:
        return None
    points = corner.points["tuning"]
    off = sorted(point.v_tune for point in points if point.state == "unstable")
    lost = sorted(point.v_tune for point in points if not point.resolved)
    words = []
    if off:
        words.append(f"{len(off)} of {len(points)} points off the stable branch, at V_tune {span(off)}")
    if lost:
        words.append(f"{counted(len(lost), 'point')} without figures, at V_tune {span(lost)}")
    return f"``{corner.name}``: " + ("; ".join(words) if words else "every point on the stable branch")


def names(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def floor_words(corner):
    stable = [point for point in corner.points.get("qsweep", []) if point.stable]
    if not stable:
        return None
    lowest = min(stable, key=lambda point: point.vq)
    return f"{lowest.bw_hz / 1e6:.0f} MHz for vq {lowest.vq:.3f} V at {corner.name}"


def corner_words(name, known):
    corner = known.get(name)
    if corner is None:
        return f"``{name}``"
    return (f"``{name}`` ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
            f"{passives(corner)} passives)")


def render(calibration, known):
    core = core_label(calibration)
    lines = [
        ".. Generated by tools/plot_calibration.py from the runs of make calibration. "
        "Edits by hand are lost at the next run.",
        "",
        "Calibration curves",
        "==================",
        "",
    ]
    lines += paragraph(
        "The SoC sets f0 with V_tune and the bandwidth with vq, so its calibration needs to know how "
        "steeply each control acts and how far vq can go before the stage oscillates. ``make calibration`` "
        f"runs two benches at {names([corner.name for corner in calibration.corners])}, without mismatch. "
        "Both start from the 60 MHz setting at 3.6 GHz that the trim finds at the corner.")
    lines += paragraph(
        "``tuning`` holds vq at that setting and steps V_tune over its range (5 % to 95 % of VDD), with one "
        "AC sweep a point. The tuning slope comes from the parabola through the setting and the two points "
        "10 mV either side of it. ``qsweep`` sets V_tune again for 3.6 GHz at every vq. It steps vq down in "
        "25 mV steps until the bandwidth changes by less than 1 %, where the vq part of the tail current is "
        "off, and up in 5 mV steps until the first point off the stable branch. The onset is then bisected "
        "to 1 mV, and the table gives its unstable end. Near the onset the band is under a MHz wide, so "
        "there the sweep covers 3.57 to 3.63 GHz in 50 kHz steps.")
    lines += paragraph(
        f"The figures come from the runs of ``make calibration`` on {calibration.date.isoformat()}, with the "
        f"{core}. A point off the stable branch is drawn hollow. AC analysis gives it the magnitude of its "
        "poles mirrored back into the left half plane, so its f0 and bandwidth are those of the mirror.")

    lines += ["Tuning", "------", "", ".. image:: tuning_f0.png", ""]
    oscillating = [corner.name for corner in calibration.corners
                   if any(point.state == "unstable" for point in corner.points.get("tuning", []))]
    if oscillating:
        lines += paragraph(
            "With vq held, the band narrows as f0 rises, because the coil's parallel loss falls. At "
            f"{names(oscillating)} the stage oscillates near the top of the tuning range, so the SoC must "
            "lower vq before it tunes that far up. The points off the stable branch were:")
    else:
        lines += paragraph("With vq held, every point that gave figures stayed on the stable branch:")
    for corner in calibration.corners:
        words = unstable_words(corner)
        lines.append(f"- {words if words else f'``{corner.name}``: no tuning run'}")
    lines.append("")

    lines += ["Bandwidth against vq", "--------------------", "", ".. image:: bandwidth_vq.png", ""]
    floors = [words for words in map(floor_words, calibration.corners) if words]
    if floors:
        lines += paragraph(
            f"Below the setting the bandwidth levels off once the vq part of the tail current is off, at "
            f"{names(floors)}. The dashed lines mark the onset of oscillation, which the tables below give.")

    lines += ["Figures at each corner", "----------------------", ""]
    for corner in calibration.corners:
        lines += paragraph(
            f"{corner_words(corner.name, known)}: ``make calibration`` on {corner.date.isoformat()}, "
            f"{CORE_WORDS.get(corner.netlist, 'netlist not printed by signoff')}.")
        lines += corner_table(corner)
        lines.append("")

    lines += failed_runs_section(calibration.failed())
    return "\n".join(lines).rstrip("\n") + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="folder holding CORNER.out and the run folder CORNER of each corner")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--tuning", required=True, help="PNG of f0 against V_tune")
    parser.add_argument("--bandwidth", required=True, help="PNG of the bandwidth against vq")
    parser.add_argument("--output", required=True, help="the page")
    parser.add_argument("--config", action="append",
                        help="configuration naming the corners (default: the signed-off and the offline one)")
    args = parser.parse_args()
    configs = args.config or [str(ROOT / "signoff" / "resonator.limits.toml"), str(ROOT / "benches" / "offline.toml")]

    try:
        known = {}
        for config in configs:
            known.update(read_corners(config))
        calibration = read_calibration(args.folder, args.corners)
        text = render(calibration, known)
    except RunError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 2

    plot_tuning(calibration, args.tuning)
    plot_bandwidth(calibration, args.bandwidth)
    Path(args.output).write_text(text)
    failed = calibration.failed()
    for run in failed:
        print(f"calibration: {run.bench} failed at {run.label}: {run.reason}")
    print(f"calibration: wrote {args.output}, {args.tuning} and {args.bandwidth}, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
