#!/usr/bin/env python3
"""function: two tones at -40 dBm through the transistors, gain and rejection from the DFT."""

import math
import sys

from qbpf import intermod, spectrum
from qbpf.spice import cpu_seconds
from qbpf.stage import F0_TARGET_HZ, REJECT_HZ, SOURCE_OHM, Stage, report

BW_TARGET_HZ = 60e6
TONE_DBM = -40.0
SETTLE_S = 35e-9
STOP_S = 45e-9
STEP_S = 4e-12


def main():
    stage = Stage("function")
    result = stage.trim(BW_TARGET_HZ)

    # available power of each tone into the 100 ohm differential source, split over the two sides
    side = intermod.source_emf(TONE_DBM, SOURCE_OHM) / 2.0
    source = f"""vinp srcp tonep 0 sin(0 {side} {F0_TARGET_HZ})
vinp2 tonep 0 0 sin(0 {side} {REJECT_HZ})
vinn srcn tonen 0 sin(0 {-side} {F0_TARGET_HZ})
vinn2 tonen 0 0 sin(0 {-side} {REJECT_HZ})"""
    time, waves = stage.transient(
        result.tune, result.q, source, STOP_S, STEP_S,
        {"vout": "v(outp)-v(outn)", "vin": "v(inp)-v(inn)"},
    )

    window = spectrum.common_window(SETTLE_S, STOP_S, [F0_TARGET_HZ, REJECT_HZ])
    gains = {}
    for tone in (F0_TARGET_HZ, REJECT_HZ):
        out = spectrum.tone_amplitude(time, waves["vout"], tone, window)
        into = spectrum.tone_amplitude(time, waves["vin"], tone, window)
        gains[tone] = 20.0 * math.log10(out / into)

    report(
        gain_db=gains[F0_TARGET_HZ],
        reject_db=gains[F0_TARGET_HZ] - gains[REJECT_HZ],
        gain_3g1_db=gains[REJECT_HZ],
        sweeps=stage.sweeps,
    )
    report(cpu_s=cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
