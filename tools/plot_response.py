#!/usr/bin/env python3
"""Plots for the datasheet from the files that a signoff sim run leaves behind."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from qbpf import acfigures, drift, envelope
from qbpf.spice import SimulationError, read_wrdata
from qbpf.stage import F0_TARGET_HZ


def last(folder, pattern):
    files = sorted(Path(folder).glob(pattern))
    if not files:
        raise SystemExit(f"no {pattern} in {folder}: run the bench first")
    return files[-1]


def finish(fig, output, note):
    fig.text(0.01, 0.01, note, fontsize=7, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(output, dpi=80)


def response(folders, output, note):
    """Gain and phase of the last sweep in each corner's folder, named after the folder."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=(2, 1))
    for folder in folders:
        freq, (h, _) = read_wrdata(last(folder, "ac*.txt"), ["h", "zin"])
        figures = acfigures.ac_figures(freq, h)
        label = (f"{Path(folder).name}: f0 {figures.f0_hz / 1e9:.4f} GHz, BW {figures.bw_hz / 1e6:.1f} MHz, "
                 f"gain {figures.gain_db:.1f} dB")
        print(label)
        top.plot(freq / 1e9, 20 * np.log10(np.abs(h)), label=label)
        bottom.plot(freq / 1e9, np.degrees(np.unwrap(np.angle(h))))

    top.axvline(3.1, color="grey", linestyle=":")
    top.set_ylabel("gain (dB)")
    top.set_title("60 MHz setting, input pins to mixer load", fontsize=9)
    top.legend(fontsize=7, loc="lower right")
    top.grid(True, alpha=0.3)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.grid(True, alpha=0.3)
    finish(fig, output, note)


def ringing(folder, output, note, f0=3.6e9, step_at=1e-9):
    time, (vout,) = read_wrdata(last(folder, "tran*.txt"), ["vout"])
    centres, amplitude = envelope.demodulated_envelope(time, vout, f0, step_at + 2e-9, time[-1] - 0.5e-9)

    fig, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot((time - step_at) * 1e9, vout * 1e3, linewidth=0.3, label="differential output")
    axis.plot((centres - step_at) * 1e9, amplitude * 1e3, label="envelope at f0")
    axis.set_xlabel("time after the step (ns)")
    axis.set_ylabel("mV")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    finish(fig, output, note)


def held_panel(axis, points, rate, span, xlabel, unit, legend):
    x = np.array([point.x for point in points])
    f0 = (np.array([point.f0_hz for point in points]) - F0_TARGET_HZ) / 1e6
    order = np.argsort(x)
    axis.plot(x[order], f0[order], "o-", color="C0", label="f0")
    axis.plot(x[order], f0.mean() + rate * (x[order] - x.mean()), ":", color="C0",
              label=f"fit, {rate:+.2f} MHz/{unit}")
    axis.set_xlabel(xlabel)
    axis.set_ylabel("f0 - 3.6 GHz (MHz)", color="C0")
    axis.grid(True, alpha=0.3)

    bandwidth = axis.twinx()
    bw = np.array([point.bw_hz for point in points]) / 1e6
    bandwidth.plot(x[order], bw[order], "s--", color="C1", label="bandwidth")
    bandwidth.set_ylabel("-3 dB bandwidth (MHz)", color="C1")

    lines = axis.get_lines() + bandwidth.get_lines()
    axis.legend(lines, [line.get_label() for line in lines], fontsize=7, loc=legend)
    axis.set_title(f"f0 drift {rate:+.2f} MHz/{unit} {span}", fontsize=9)


def drift_plot(supply_file, temperature_file, output, note):
    """f0 and bandwidth with both controls held, against VDD and against temperature, and f0's drift."""
    supply = drift.read_points(supply_file, "vdd_v")
    temperature = drift.read_points(temperature_file, "temp_c")
    per_volt = drift.f0_drift_mhz(supply)
    per_kelvin = drift.f0_drift_mhz(temperature)
    supply_span = f"over {min(p.x for p in supply):g} to {max(p.x for p in supply):g} V"
    temperature_span = f"over {min(p.x for p in temperature):g} to {max(p.x for p in temperature):g} C"
    print(f"f0 drift with both controls held: {per_kelvin:+.3f} MHz/K {temperature_span} (tt, 1.2 V)")
    print(f"f0 drift with both controls held: {per_volt:+.3f} MHz/V {supply_span} (tt, 27 C)")

    fig, (left, right) = plt.subplots(1, 2, figsize=(11, 4))
    held_panel(left, supply, per_volt, f"{supply_span}, tt, 27 C", "VDD (V)", "V", "lower right")
    held_panel(right, temperature, per_kelvin, f"{temperature_span}, tt, 1.2 V", "temperature (C)", "K",
               "upper center")
    finish(fig, output, note)


def model_plot(folder, output, note):
    """The model's trimmed response over the transistors' at their own 60 MHz setting."""
    path = Path(folder) / "model_response.txt"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run the model bench first")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise SystemExit(f"{path}: expected three finite columns")
    freq, transistors, model = data.T

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=(2, 1))
    top.plot(freq / 1e9, transistors, label=f"transistors, peak {transistors.max():.2f} dB")
    top.plot(freq / 1e9, model, linestyle="--", label=f"model, peak {model.max():.2f} dB")
    top.set_ylabel("gain (dB)")
    top.set_title("60 MHz setting, model against transistors", fontsize=9)
    top.legend(fontsize=7, loc="lower right")
    top.grid(True, alpha=0.3)
    bottom.plot(freq / 1e9, model - transistors)
    bottom.set_ylabel("model less\ntransistors (dB)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.grid(True, alpha=0.3)
    finish(fig, output, note)


def main():
    parser = argparse.ArgumentParser()
    kinds = parser.add_subparsers(dest="kind", required=True)
    response_parser = kinds.add_parser("response")
    response_parser.add_argument("output")
    response_parser.add_argument("folders", nargs="+")
    ringing_parser = kinds.add_parser("ringing")
    ringing_parser.add_argument("output")
    ringing_parser.add_argument("folder")
    drift_parser = kinds.add_parser("drift")
    drift_parser.add_argument("output")
    drift_parser.add_argument("--supply", required=True)
    drift_parser.add_argument("--temperature", required=True)
    model_parser = kinds.add_parser("model")
    model_parser.add_argument("output")
    model_parser.add_argument("folder")
    for kind in (response_parser, ringing_parser, drift_parser, model_parser):
        kind.add_argument("--note", default="")
    args = parser.parse_args()

    try:
        if args.kind == "response":
            response(args.folders, args.output, args.note)
        elif args.kind == "ringing":
            ringing(args.folder, args.output, args.note)
        elif args.kind == "model":
            model_plot(args.folder, args.output, args.note)
        else:
            drift_plot(args.supply, args.temperature, args.output, args.note)
    except (SimulationError, ValueError) as error:
        raise SystemExit(f"{args.kind}: {error}") from None


if __name__ == "__main__":
    main()
