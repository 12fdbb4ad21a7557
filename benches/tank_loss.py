#!/usr/bin/env python3
"""tank_loss: the drawn core's loss per half at 3.6 GHz, tail off, at the V_tune where it resonates with the tank inductor."""

import os
import sys

from qbpf.spice import SimulationError, cpu_seconds
from qbpf.stage import report
from qbpf.tankloss import Core

# Whether the fingers are in parallel is a property of the layout, not of the corner, so CI
# compares the merged netlist with the full one at tt alone, and make merge-check sets
# TANK_LOSS_FULL=1 to compare at every corner.
COMPARE_CORNER = "tt"


def main():
    full = os.environ.get("TANK_LOSS_FULL") == "1" or os.environ.get("SIGNOFF_CORNER") == COMPARE_CORNER

    try:
        core = Core("tank_loss")
        result = core.measure(full=full)
    except SimulationError as error:
        print(f"tank_loss failed: {error}", file=sys.stderr)
        return 1

    # the loss with the varactors on the kit's default model is information only
    report(loss_ms=result.loss * 1e3, loss_rf_off_ms=result.loss_rf_off * 1e3, tune_v=result.tune,
           rf_fingers=result.varactors, wiring_resistors=result.resistors, runs=result.runs)
    if result.loss_full is not None:
        report(loss_full_ms=result.loss_full * 1e3,
               merge_error_pct=abs(result.loss - result.loss_full) / result.loss_full * 100)
    report(cpu_s=cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
