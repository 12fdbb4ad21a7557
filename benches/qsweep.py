#!/usr/bin/env python3
"""qsweep: bandwidth against vq with f0 held at 3.6 GHz, and the vq at which the stage starts to oscillate."""

import math
import sys

from qbpf.calibration import (OnsetError, Window, figures_in_windows, flat, measured, onset, slope_at,
                              unresolved, write_points)
from qbpf.frequency import FrequencyError, set_frequency
from qbpf.stage import (F0_TARGET_HZ, SWEEP_POINTS, SWEEP_START_HZ, SWEEP_STOP_HZ, Stage, control_range,
                        environment, report)

BW_TARGET_HZ = 60e6
STEP_DOWN_V = 0.025
STEP_UP_V = 0.01
MAX_STEPS = 40
RESOLUTION_V = 1e-3
POINTS_FILE = "qsweep_points.txt"

# Close to the onset the band is well under a MHz wide, narrower than the 1 MHz steps of the
# default sweep, whose peak and -3 dB crossings would then be guessed between two samples.
# Once the band is under 20 MHz we sweep 3.57 to 3.63 GHz in 50 kHz steps instead, and fall
# back to the default window whenever the peak or a crossing leaves the narrow one.
WIDE = Window(SWEEP_POINTS, SWEEP_START_HZ, SWEEP_STOP_HZ)
NARROW = Window(1201, 3.57e9, 3.63e9)
NARROW_BELOW_HZ = 20e6


class HeldFrequency:
    """Points at a given vq with V_tune set again for 3.6 GHz, each starting from the last V_tune found."""

    def __init__(self, stage, controls, tune, bandwidth):
        self.stage = stage
        self.controls = controls
        self.restart(tune, bandwidth)

    def restart(self, tune, bandwidth):
        self.tune = tune
        self.bandwidth = bandwidth

    def figures(self, tune, q):
        windows = (NARROW, WIDE) if self.bandwidth < NARROW_BELOW_HZ else (WIDE, NARROW)

        def sweep(window):
            freq, h, _, _ = self.stage.sweep(tune, q, points=window.points, start=window.start, stop=window.stop)
            return freq, h

        figures = figures_in_windows(sweep, windows)
        self.bandwidth = figures.bw_hz
        return figures

    def at(self, q):
        try:
            tune, figures, _ = set_frequency(lambda tune: self.figures(tune, q), F0_TARGET_HZ, self.controls,
                                             start=self.tune)
        except (FrequencyError, ValueError) as error:
            print(f"vq {q:.4f} V: f0 not held at 3.6 GHz ({error})", file=sys.stderr)
            return unresolved(math.nan, q)
        self.tune = tune
        point = measured(tune, q, figures)
        print(f"vq {q:.4f} V: V_tune {tune:.4f} V, bandwidth {figures.bw_hz / 1e6:.3f} MHz, "
              f"gain {figures.gain_db:.2f} dB, {point.state}", file=sys.stderr)
        return point


def main():
    stage = Stage("qsweep")
    corner = environment("SIGNOFF_CORNER")
    controls = control_range(stage.vdd)
    setting = stage.trim(BW_TARGET_HZ)
    held = HeldFrequency(stage, controls, setting.tune, setting.figures.bw_hz)
    points = [measured(setting.tune, setting.q, setting.figures)]

    def save():
        points.sort(key=lambda point: point.vq)
        write_points(stage.workdir / POINTS_FILE, points,
                     f"bandwidth against vq with f0 held at 3.6 GHz, written by benches/qsweep.py at {corner}")

    # down until the tail is off and the bandwidth stops changing
    last = points[0]
    q = setting.q
    settled = False
    for _ in range(MAX_STEPS):
        q = max(q - STEP_DOWN_V, controls[0])
        point = held.at(q)
        points.append(point)
        if point.resolved:
            settled = flat(last, point)
            last = point
        if settled or q <= controls[0]:
            break
    low_end = q
    if not settled:
        print(f"the bandwidth was still changing at vq {low_end:.4f} V", file=sys.stderr)

    # up until the first point off the stable branch
    held.restart(setting.tune, setting.figures.bw_hz)
    q = setting.q
    last_stable = points[0]
    unstable_end = None
    for _ in range(MAX_STEPS):
        if q >= controls[1]:
            break
        q = min(q + STEP_UP_V, controls[1])
        point = held.at(q)
        points.append(point)
        if point.stable:
            last_stable = point
        elif point.resolved:
            unstable_end = q
            break
    if unstable_end is None:
        save()
        report(sweeps=stage.sweeps)
        print(f"no onset of oscillation up to vq {q:.4f} V", file=sys.stderr)
        return 1

    # onset to 1 mV
    def stable_at(vq):
        point = held.at(vq)
        points.append(point)
        if not point.resolved:
            raise OnsetError(f"f0 could not be held at vq {vq:.4f} V")
        return point.stable

    held.restart(last_stable.v_tune, last_stable.bw_hz)
    try:
        found = onset(stable_at, last_stable.vq, unstable_end, RESOLUTION_V)
    except OnsetError as error:
        save()
        report(sweeps=stage.sweeps)
        print(f"onset not found: {error}", file=sys.stderr)
        return 1
    save()

    # bandwidth slope at the setting, from the setting and its first point on each side
    neighbours = {}
    for offset in (-STEP_DOWN_V, 0.0, STEP_UP_V):
        for point in points:
            if point.resolved and point.stable and math.isclose(point.vq, setting.q + offset, abs_tol=1e-9):
                neighbours[offset] = point
    if len(neighbours) != 3:
        report(sweeps=stage.sweeps)
        print("the setting's neighbours on vq were not both measured", file=sys.stderr)
        return 1
    slope = slope_at([(point.vq, point.bw_hz) for point in neighbours.values()], setting.q)

    report(
        tune_v=setting.tune,
        vq_v=setting.q,
        bw_slope_mhz_per_mv=slope / 1e9,
        vq_onset_v=found.unstable,
        vq_stable_v=found.stable,
        margin_mv=(found.unstable - setting.q) * 1e3,
        vq_low_v=low_end,
        low_end_settled=float(settled),
        points=len(points),
        unresolved_points=sum(not point.resolved for point in points),
        bisections=found.steps,
        sweeps=stage.sweeps,
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
