#!/usr/bin/env python3
"""supply: the controls found at 1.2 V held while VDD moves over 1.08 to 1.32 V."""

import sys

from qbpf.stage import F0_TARGET_HZ, Stage, control_range, report
from qbpf.trim import TrimError, trim

BW_TARGET_HZ = 60e6
NOMINAL_V = 1.2
SUPPLIES_V = (1.08, 1.14, 1.2, 1.26, 1.32)


def main():
    stage = Stage("supply")
    controls = control_range(NOMINAL_V)
    measure = lambda setting, q: stage.figures(setting, q, vdd=NOMINAL_V)
    try:
        result = trim(measure, F0_TARGET_HZ, BW_TARGET_HZ, controls, controls)
    except TrimError as error:
        report(sweeps=error.calls)
        print(f"trim failed: {error}", file=sys.stderr)
        return 1

    # V_tune stays referred to the supply and vq to ground, as the deck drives them
    bandwidths, shifts = [], []
    for vdd in SUPPLIES_V:
        figures = stage.figures(result.tune, result.q, vdd=vdd)
        if not figures.stable:
            print(f"off the stable branch at {vdd} V", file=sys.stderr)
            return 1
        print(f"at {vdd:.2f} V: f0 {figures.f0_hz / 1e9:.5f} GHz, bandwidth {figures.bw_hz / 1e6:.2f} MHz")
        bandwidths.append(figures.bw_hz)
        shifts.append(abs(figures.f0_hz - F0_TARGET_HZ))

    report(
        bw_min_mhz=min(bandwidths) / 1e6,
        bw_max_mhz=max(bandwidths) / 1e6,
        f0_shift_mhz=max(shifts) / 1e6,
        sweeps=stage.sweeps,
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
