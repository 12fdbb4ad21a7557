#!/usr/bin/env python3
"""ac60: the 60 MHz setting at 3.6 GHz."""

import sys

import numpy as np

from qbpf import acfigures
from qbpf.spice import cpu_seconds
from qbpf.stage import REJECT_HZ, SWEEP_POINTS, Stage, report

BW_TARGET_HZ = 60e6


def main():
    stage = Stage("ac60")
    result = stage.trim(BW_TARGET_HZ)

    # the figures come from one even sweep of the whole window, which the datasheet plots
    freq, h, zin, current = stage.sweep(result.tune, result.q, points=SWEEP_POINTS)
    figures = acfigures.ac_figures(freq, h, reject_hz=REJECT_HZ)
    s11 = acfigures.s11_db(freq, zin)
    report(
        f0_ghz=figures.f0_hz / 1e9,
        bw_mhz=figures.bw_hz / 1e6,
        gain_db=figures.gain_db,
        reject_db=figures.reject_db,
        s11_db=float(np.interp(figures.f0_hz, freq, s11)),
        isup_ma=current * 1e3,
        tune_v=result.tune,
        vq_v=result.q,
        sweeps=stage.sweeps,
    )
    report(cpu_s=cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
