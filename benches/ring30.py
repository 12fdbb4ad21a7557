#!/usr/bin/env python3
"""ring30: the 30 MHz setting rings down after a differential step, with no self-oscillation."""

import sys

from qbpf import envelope
from qbpf.spice import cpu_seconds
from qbpf.stage import Stage, report

BW_TARGET_HZ = 30e6
STEP_V = 20e-3
STEP_AT_S = 1e-9
EDGE_S = 20e-12
EARLY_S = (10e-9, 20e-9)
LATE_S = (50e-9, 60e-9)
STOP_S = STEP_AT_S + LATE_S[1] + 1e-9
STEP_S = 4e-12

# The late window holds a few microvolts, so reltol and vntol are tightened for this run alone.
# abstol stays at its default of 1 pA: at 1e-14 A the first step after the operating point failed
# on a source node of the tail at every corner, and 1e-13 A gave the same decay ratio to 1e-6.
TIGHT = ".option reltol=1e-5 vntol=1e-9"


def main():
    stage = Stage("ring30")
    result = stage.trim(BW_TARGET_HZ)

    half = STEP_V / 2.0
    edge = STEP_AT_S + EDGE_S
    source = (f"vinp srcp 0 pwl(0 0 {STEP_AT_S} 0 {edge} {half})\n"
              f"vinn srcn 0 pwl(0 0 {STEP_AT_S} 0 {edge} {-half})")
    time, waves = stage.transient(
        result.tune, result.q, source, STOP_S, STEP_S, {"vout": "v(outp)-v(outn)"}, options=TIGHT,
    )

    f0 = result.figures.f0_hz
    start = STEP_AT_S + EARLY_S[0]
    centres, amplitude = envelope.demodulated_envelope(time, waves["vout"], f0, start, STEP_AT_S + LATE_S[1])
    early = envelope.window_mean(centres, amplitude, STEP_AT_S + EARLY_S[0], STEP_AT_S + EARLY_S[1])
    late = envelope.window_mean(centres, amplitude, STEP_AT_S + LATE_S[0], STEP_AT_S + LATE_S[1])

    report(
        bw_mhz=result.figures.bw_hz / 1e6,
        decay_ratio=late / early,
        early_uv=early * 1e6,
        late_uv=late * 1e6,
        decay_bw_mhz=envelope.decay_bandwidth(centres, amplitude) / 1e6,
        sweeps=stage.sweeps,
    )
    report(cpu_s=cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
