#!/usr/bin/env python3
"""twotone: IM3 and IIP3 of the 60 MHz setting on the transistors, tones 10 MHz and 2 MHz apart."""

import sys

from qbpf import acfigures, intermod, twotone
from qbpf.spice import SimulationError, run_transients
from qbpf.stage import F0_TARGET_HZ, OPERATING_POINT, SOURCE_OHM, Stage, report

BW_TARGET_HZ = 60e6
PARALLEL_RUNS = 4


def main():
    stage = Stage("twotone")
    result = stage.trim(BW_TARGET_HZ)
    freq, h, _, _ = stage.sweep(result.tune, result.q)

    # decks, the long 2 MHz runs first
    runs = {}
    for spacing, (f1, f2) in twotone.SPACINGS_HZ.items():
        stop = twotone.stop_time(f1, f2)
        for level, dbm in twotone.LEVELS_DBM.items():
            name = f"tran_{spacing}_{level}"
            control = f"""{OPERATING_POINT}
tran {twotone.STEP_S} {stop} 0 {twotone.STEP_S}
let vout = v(outp)-v(outn)
let vin = v(inp)-v(inn)
wrdata {name}.txt vout vin"""
            source = twotone.tone_source(f1, f2, dbm, SOURCE_OHM)
            deck = stage.deck(result.tune, result.q, control, source=source, options=twotone.TIGHT)
            runs[spacing, level] = {"name": name, "deck": deck, "stop": stop, "dbm": dbm}
    waves = run_transients({run["name"]: run["deck"] for run in runs.values()}, stage.workdir, ["vout", "vin"],
                           PARALLEL_RUNS, check=stage.check_operating_point)
    for run in runs.values():
        time, (vout, vin) = waves[run["name"]]
        run.update(time=time, vout=vout, vin=vin)

    figures, flagged = twotone.analyse(runs)

    report(
        **figures,
        level_low_dbm=twotone.LEVELS_DBM["low"],
        level_high_dbm=twotone.LEVELS_DBM["high"],
        gain_db=acfigures.gain_at(freq, h, F0_TARGET_HZ),
        f0_ghz=result.figures.f0_hz / 1e9,
        bw_mhz=result.figures.bw_hz / 1e6,
        tune_v=result.tune,
        vq_v=result.q,
        sweeps=stage.sweeps,
    )

    # figures stay printed for a look, but an intercept off the 3:1 slope is no reference
    if flagged:
        print(f"IM3 slope is more than {intermod.SLOPE_TOLERANCE} dB/dB away from 3 at the "
              f"{' and '.join(flagged)} spacing, so IIP3 there is no cubic extrapolation", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"twotone failed: {error}", file=sys.stderr)
        sys.exit(1)
