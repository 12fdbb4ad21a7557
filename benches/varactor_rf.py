#!/usr/bin/env python3
"""varactor_rf: the extracted varactor fingers alone, with and without the kit's RF model, at the core's setting."""

import math
import sys

from qbpf.spice import SimulationError
from qbpf.stage import report
from qbpf.tankloss import F0_HZ, Core

def main():
    try:
        result = Core("varactor_rf").measure_fingers()
    except SimulationError as error:
        print(f"varactor_rf failed: {error}", file=sys.stderr)
        return 1

    quality = 2 * math.pi * F0_HZ * result.capacitance / result.loss
    report(varactor_loss_ms=result.loss * 1e3, varactor_loss_rf_off_ms=result.loss_rf_off * 1e3,
           varactor_c_pf=result.capacitance * 1e12, varactor_q=quality, tune_v=result.tune,
           fingers_p=result.fingers_p, fingers_n=result.fingers_n, runs=result.runs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
