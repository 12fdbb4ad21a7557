#!/usr/bin/env python3
"""Plots for the datasheet from the files that a signoff sim run leaves behind."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from qbpf import acfigures, envelope
from qbpf.spice import read_wrdata


def last(folder, pattern):
    files = sorted(Path(folder).glob(pattern))
    if not files:
        raise SystemExit(f"no {pattern} in {folder}: run the bench first")
    return files[-1]


def response(folder, output, note):
    freq, (h, _) = read_wrdata(last(folder, "ac*.txt"), ["h", "zin"])
    figures = acfigures.ac_figures(freq, h)
    gain = 20 * np.log10(np.abs(h))

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(freq / 1e9, gain)
    top.axvline(3.1, color="grey", linestyle=":")
    top.set_ylabel("gain (dB)")
    top.set_title(f"f0 {figures.f0_hz / 1e9:.4f} GHz, BW {figures.bw_hz / 1e6:.1f} MHz, "
                  f"gain {figures.gain_db:.1f} dB, rejection {figures.reject_db:.1f} dB", fontsize=9)
    top.grid(True, alpha=0.3)
    bottom.plot(freq / 1e9, np.degrees(np.unwrap(np.angle(h))))
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.grid(True, alpha=0.3)
    fig.text(0.01, 0.01, note, fontsize=7, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(output, dpi=80)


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
    fig.text(0.01, 0.01, note, fontsize=7, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(output, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["response", "ringing"])
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--note", default="")
    args = parser.parse_args()
    plot = response if args.kind == "response" else ringing
    plot(args.folder, args.output, args.note)


if __name__ == "__main__":
    main()
