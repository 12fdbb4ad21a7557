#!/usr/bin/env python3
"""power: supply power at the 60 MHz setting, from a transient with no signal."""

import sys

import numpy as np

from qbpf.spice import cpu_seconds
from qbpf.stage import Stage, report

BW_TARGET_HZ = 60e6
STOP_S = 20e-9
AVERAGE_S = 5e-9
STEP_S = 10e-12


def main():
    stage = Stage("power")
    result = stage.trim(BW_TARGET_HZ)

    quiet = "vinp srcp 0 0\nvinn srcn 0 0"
    time, waves = stage.transient(result.tune, result.q, quiet, STOP_S, STEP_S, {"isupply": "-i(vsup)"})

    # time average over the last 5 ns on ngspice's uneven grid
    start = STOP_S - AVERAGE_S
    grid = np.linspace(start, STOP_S, 5001)
    current = float(np.mean(np.interp(grid, time, waves["isupply"])))
    report(power_mw=stage.vdd * current * 1e3, isup_ma=current * 1e3, sweeps=stage.sweeps)
    report(cpu_s=cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
