#!/usr/bin/env python3
"""supply: the controls found at 1.2 V held while VDD moves over 1.08 to 1.32 V."""

import sys

from qbpf.drift import write_points
from qbpf.spice import cpu_seconds
from qbpf.stage import F0_TARGET_HZ, Stage, report
from qbpf.supply import supply_spread

BW_TARGET_HZ = 60e6
NOMINAL_V = 1.2
SUPPLIES_V = (1.08, 1.14, 1.2, 1.26, 1.32)


def main():
    stage = Stage("supply")
    result = stage.trim(BW_TARGET_HZ, vdd=NOMINAL_V)

    # V_tune stays referred to the vdd pin and vq to the vss pin, as the deck drives them
    points = []
    for vdd in SUPPLIES_V:
        figures = stage.figures(result.tune, result.q, vdd=vdd)
        print(f"at {vdd:.2f} V: f0 {figures.f0_hz / 1e9:.5f} GHz, bandwidth {figures.bw_hz / 1e6:.2f} MHz")
        points.append((vdd, figures))

    write_points(stage.workdir / "supply_points.csv", "vdd_v", points)
    spread = supply_spread(points, F0_TARGET_HZ)
    report(
        bw_min_mhz=spread.bw_min_hz / 1e6,
        bw_max_mhz=spread.bw_max_hz / 1e6,
        f0_shift_mhz=spread.f0_shift_hz / 1e6,
        sweeps=stage.sweeps,
    )
    report(cpu_s=cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
