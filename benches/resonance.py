#!/usr/bin/env python3
"""resonance: the drawn core with the lumped tank inductor, tail running, V_tune at 5 % of VDD."""

import sys

from qbpf.resonance import measure
from qbpf.spice import SimulationError, cpu_seconds
from qbpf.stage import report
from qbpf.tankloss import Core


def main():
    try:
        core = Core("resonance")
        rf = measure(core, "rf")
        default = measure(core, "plain")
    except SimulationError as error:
        print(f"resonance failed: {error}", file=sys.stderr)
        return 1

    # the kit's default model keeps its own fringe, and its f0 is information only
    report(f0_top_ghz=rf.f0 / 1e9, tail_ma=rf.tail * 1e3, tune_v=rf.tune, f0_top_default_ghz=default.f0 / 1e9,
           rf_fingers=core.varactors)
    report(cpu_s=cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
