#!/usr/bin/env python3
"""tune: the outermost V_tune at each end where a 60 MHz setting exists, and f0 there."""

import sys

from qbpf.bandwidth import set_bandwidth
from qbpf.spice import cpu_seconds
from qbpf.stage import PRIOR_SLOPES, Stage, control_range, q_margin, report

BW_TARGET_HZ = 60e6
BISECTIONS = 6


def main():
    stage = Stage("tune")
    controls = control_range(stage.vdd)
    stage.bw_goal = BW_TARGET_HZ

    # each search starts from the q of the nearest setting found so far
    def settable(tune, start):
        q, figures, _ = set_bandwidth(lambda q: stage.figures(tune, q), BW_TARGET_HZ, controls, start=start,
                                    slope=PRIOR_SLOPES[1])
        return (q, figures) if q is not None else None

    # the 60 MHz setting at 3.6 GHz is the inner anchor of both searches
    centre = stage.trim(BW_TARGET_HZ)

    ends = {}
    for name, end in (("high", controls[0]), ("low", controls[1])):
        found = settable(end, centre.q)
        if found is None:
            # search inward: outside is the last tune with no setting, inside the last with one
            outside, inside, inside_found = end, centre.tune, (centre.q, centre.figures)
            for _ in range(BISECTIONS):
                middle = 0.5 * (outside + inside)
                found = settable(middle, inside_found[0])
                if found is None:
                    outside = middle
                else:
                    inside, inside_found = middle, found
            end, found = inside, inside_found
        q, figures = found
        print(f"f0 {name}: tune {end:.4f} V, vq {q:.4f} V, f0 {figures.f0_hz / 1e9:.5f} GHz, "
              f"bandwidth {figures.bw_hz / 1e6:.2f} MHz")
        ends[name] = (q, figures.f0_hz)

    report(
        f0_low_ghz=ends["low"][1] / 1e9,
        f0_high_ghz=ends["high"][1] / 1e9,
        q_margin=q_margin([q for q, _ in ends.values()], stage.vdd),
        sweeps=stage.sweeps,
    )
    report(cpu_s=cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
