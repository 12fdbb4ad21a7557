#!/usr/bin/env python3
"""tune: the outermost V_tune at each end where a 60 MHz setting exists, and f0 there."""

import sys

from qbpf.bandwidth import set_bandwidth
from qbpf.stage import Stage, control_range, report

BW_TARGET_HZ = 60e6
BISECTIONS = 6


def main():
    stage = Stage("tune")
    controls = control_range(stage.vdd)

    def settable(tune):
        q, figures, _ = set_bandwidth(lambda q: stage.figures(tune, q), BW_TARGET_HZ, controls)
        return figures if q is not None else None

    # the 60 MHz setting at 3.6 GHz is the inner anchor of both searches
    centre = stage.trim(BW_TARGET_HZ)

    ends = {}
    for name, end in (("high", controls[0]), ("low", controls[1])):
        figures = settable(end)
        if figures is None:
            # search inward: outside is the last tune with no setting, inside the last with one
            outside, inside, inside_figures = end, centre.tune, centre.figures
            for _ in range(BISECTIONS):
                middle = 0.5 * (outside + inside)
                found = settable(middle)
                if found is None:
                    outside = middle
                else:
                    inside, inside_figures = middle, found
            end, figures = inside, inside_figures
        print(f"f0 {name}: tune {end:.4f} V, f0 {figures.f0_hz / 1e9:.5f} GHz, bandwidth {figures.bw_hz / 1e6:.2f} MHz")
        ends[name] = figures.f0_hz

    report(f0_low_ghz=ends["low"] / 1e9, f0_high_ghz=ends["high"] / 1e9, sweeps=stage.sweeps)
    return 0


if __name__ == "__main__":
    sys.exit(main())
