#!/usr/bin/env python3
"""supply: the controls found at 1.2 V held while VDD moves over 1.08 to 1.32 V."""

import sys

from qbpf.stage import F0_TARGET_HZ, Stage, control_range, report
from qbpf.supply import supply_spread
from qbpf.trim import TrimError, trim

BW_TARGET_HZ = 60e6
NOMINAL_V = 1.2
SUPPLIES_V = (1.08, 1.14, 1.2, 1.26, 1.32)


def main():
    stage = Stage("supply")
    controls = control_range(NOMINAL_V)

    def measure(setting, q):
        return stage.figures(setting, q, vdd=NOMINAL_V)

    try:
        result = trim(measure, F0_TARGET_HZ, BW_TARGET_HZ, controls, controls)
    except TrimError as error:
        report(sweeps=error.calls)
        print(f"trim failed: {error}", file=sys.stderr)
        return 1

    # V_tune stays referred to the supply and vq to ground, as the deck drives them
    points = []
    for vdd in SUPPLIES_V:
        figures = stage.figures(result.tune, result.q, vdd=vdd)
        print(f"at {vdd:.2f} V: f0 {figures.f0_hz / 1e9:.5f} GHz, bandwidth {figures.bw_hz / 1e6:.2f} MHz")
        points.append((vdd, figures))

    spread = supply_spread(points, F0_TARGET_HZ)
    report(
        bw_min_mhz=spread.bw_min_hz / 1e6,
        bw_max_mhz=spread.bw_max_hz / 1e6,
        f0_shift_mhz=spread.f0_shift_hz / 1e6,
        sweeps=stage.sweeps,
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
