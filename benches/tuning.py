#!/usr/bin/env python3
"""tuning: f0 against V_tune with vq held at the 60 MHz setting, and the tuning slope there."""

import sys

import numpy as np

from qbpf.calibration import measured, slope_at, unresolved, write_points
from qbpf.stage import Stage, control_range, environment, report

BW_TARGET_HZ = 60e6
SETTINGS = 21
SLOPE_STEP_V = 0.01
POINTS_FILE = "tuning_points.txt"


def main():
    stage = Stage("tuning")
    corner = environment("SIGNOFF_CORNER")
    low, high = control_range(stage.vdd)
    setting = stage.trim(BW_TARGET_HZ)

    # slope at the setting
    points = [measured(setting.tune, setting.q, setting.figures)]
    for offset in (-SLOPE_STEP_V, SLOPE_STEP_V):
        points.append(measured(setting.tune + offset, setting.q, stage.figures(setting.tune + offset, setting.q)))
    slope = slope_at([(point.v_tune, point.f0_hz) for point in points], setting.tune)

    # whole control range
    for tune in np.linspace(low, high, SETTINGS):
        tune = float(tune)
        try:
            point = measured(tune, setting.q, stage.figures(tune, setting.q))
        except ValueError as error:
            print(f"V_tune {tune:.4f} V: no figures ({error})", file=sys.stderr)
            point = unresolved(tune, setting.q)
        else:
            print(f"V_tune {tune:.4f} V: f0 {point.f0_hz / 1e9:.4f} GHz, bandwidth {point.bw_hz / 1e6:.2f} MHz, "
                  f"gain {point.gain_db:.2f} dB, {point.state}", file=sys.stderr)
        points.append(point)

    points.sort(key=lambda point: point.v_tune)
    write_points(stage.workdir / POINTS_FILE, points,
                 f"f0 against V_tune with vq held at the 60 MHz setting, written by benches/tuning.py "
                 f"at {corner}")
    report(
        slope_mhz_per_v=slope / 1e6,
        tune_v=setting.tune,
        vq_v=setting.q,
        points=len(points),
        unresolved_points=sum(not point.resolved for point in points),
        unstable_points=sum(point.state == "unstable" for point in points),
        sweeps=stage.sweeps,
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
