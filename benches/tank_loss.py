#!/usr/bin/env python3
"""tank_loss: the drawn core's loss per half at 3.6 GHz, tail off, at the V_tune where it resonates with the tank inductor."""

import sys

from qbpf.spice import SimulationError
from qbpf.stage import report
from qbpf.tankloss import Core


def main():
    try:
        core = Core("tank_loss")
        result = core.measure()
    except SimulationError as error:
        print(f"tank_loss failed: {error}", file=sys.stderr)
        return 1

    # the loss with the varactors on the kit's default model is information only
    report(loss_ms=result.loss * 1e3, loss_rf_off_ms=result.loss_rf_off * 1e3, tune_v=result.tune,
           rf_fingers=result.varactors, wiring_resistors=result.resistors, runs=result.runs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
