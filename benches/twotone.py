#!/usr/bin/env python3
"""twotone: IM3 and IIP3 of the 60 MHz setting on the transistors, tones 10 MHz and 2 MHz apart."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

from qbpf import acfigures, intermod, spectrum
from qbpf.spice import SimulationError, read_wrdata, run_ngspice
from qbpf.stage import F0_TARGET_HZ, OPERATING_POINT, SOURCE_OHM, Stage, report

BW_TARGET_HZ = 60e6
LEVELS_DBM = {"low": -50.0, "high": -45.0}

# 3.599 and 3.601 GHz would need a 1 us window, so the close pair sits on the 2 MHz grid
# instead and stands 1 MHz off centre, far inside the band
SPACINGS_HZ = {
    "2mhz": (3.598e9, 3.600e9),
    "10mhz": (3.595e9, 3.605e9),
}

SETTLE_S = 100e-9

# Trapezoidal steps pull the resonance down by (w0 h)^2 / 12 of f0, 0.6 MHz at 2 ps. At 4 ps the
# lower IM3 product moved by 1.5 dB against 2 ps, so the step stays at 2 ps.
STEP_S = 2e-12
PARALLEL_RUNS = 4

# The default tolerances let Newton stop with errors that the Q enhancement lifts to a floor
# about 45 dB under each tone, above IM3 at these levels, so we use the tolerances of ring30.
TIGHT = ".option reltol=1e-5 vntol=1e-9 abstol=1e-14"


def tone_source(f1, f2, dbm):
    side = intermod.source_emf(dbm, SOURCE_OHM) / 2.0
    return (f"vinp srcp tonep 0 sin(0 {side} {f1})\n"
            f"vinp2 tonep 0 0 sin(0 {side} {f2})\n"
            f"vinn srcn tonen 0 sin(0 {-side} {f1})\n"
            f"vinn2 tonen 0 0 sin(0 {-side} {f2})")


def common_period(f1, f2):
    return 1.0 / math.gcd(round(f1), round(f2))


def run_all(stage, runs):
    """Start every transient, at most PARALLEL_RUNS at a time; a failed run cancels those not started."""
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {key: pool.submit(run_ngspice, run["deck"], stage.workdir, run["name"])
                   for key, run in runs.items()}
        try:
            for key, future in futures.items():
                stage.check_operating_point(future.result())
                time, (vout, vin) = read_wrdata(stage.workdir / f"{runs[key]['name']}.txt", ["vout", "vin"])
                runs[key].update(time=time, vout=vout, vin=vin)
        except Exception:
            pool.shutdown(cancel_futures=True)
            raise


def measure(run, f1, f2):
    low, high = intermod.im3_frequencies(f1, f2)
    window = spectrum.common_window(SETTLE_S, run["stop"], [f1, f2, low, high])
    out = {f: spectrum.tone_amplitude(run["time"], run["vout"], f, window) for f in (f1, f2, low, high)}
    into = [spectrum.tone_amplitude(run["time"], run["vin"], f, window) for f in (f1, f2)]
    tones = intermod.TwoTone(run["dbm"], out[f1], out[f2], out[low], out[high])
    gain = (intermod.dbv("output at f1", out[f1]) - intermod.dbv("input at f1", into[0])
            + intermod.dbv("output at f2", out[f2]) - intermod.dbv("input at f2", into[1])) / 2.0
    return intermod.intercept(tones), gain


def main():
    stage = Stage("twotone")
    result = stage.trim(BW_TARGET_HZ)
    freq, h, _, _ = stage.sweep(result.tune, result.q)

    # decks, the long 2 MHz runs first
    runs = {}
    for spacing, (f1, f2) in SPACINGS_HZ.items():
        stop = SETTLE_S + common_period(f1, f2) + STEP_S
        for level, dbm in LEVELS_DBM.items():
            name = f"tran_{spacing}_{level}"
            control = f"""{OPERATING_POINT}
tran {STEP_S} {stop} 0 {STEP_S}
let vout = v(outp)-v(outn)
let vin = v(inp)-v(inn)
wrdata {name}.txt vout vin"""
            deck = stage.deck(result.tune, result.q, control, source=tone_source(f1, f2, dbm), options=TIGHT)
            runs[spacing, level] = {"name": name, "deck": deck, "stop": stop, "dbm": dbm}
    run_all(stage, runs)

    figures = {}
    flagged = []
    for spacing, (f1, f2) in SPACINGS_HZ.items():
        intercepts = {}
        for level in LEVELS_DBM:
            intercepts[level], gain = measure(runs[spacing, level], f1, f2)
            point = intercepts[level]
            figures.update({
                f"fund_dbv_{spacing}_{level}": point.fundamental_dbv,
                f"im3_dbv_{spacing}_{level}": point.im3_dbv,
                f"im3_lower_dbv_{spacing}_{level}": point.im3_low_dbv,
                f"im3_upper_dbv_{spacing}_{level}": point.im3_high_dbv,
                f"iip3_dbm_{spacing}_{level}": point.iip3_dbm,
                f"tone_gain_db_{spacing}_{level}": gain,
            })

        # slope of the worse side, and of each side on its own
        quiet, loud = intercepts["low"], intercepts["high"]
        levels = LEVELS_DBM["low"], LEVELS_DBM["high"]
        slopes = {
            "": intermod.im3_slope(levels[0], quiet.im3_dbv, levels[1], loud.im3_dbv),
            "_lower": intermod.im3_slope(levels[0], quiet.im3_low_dbv, levels[1], loud.im3_low_dbv),
            "_upper": intermod.im3_slope(levels[0], quiet.im3_high_dbv, levels[1], loud.im3_high_dbv),
        }
        off = any(intermod.slope_off(slope) for slope in slopes.values())
        for side, slope in slopes.items():
            figures[f"im3_slope{side}_{spacing}"] = slope
        figures[f"slope_off_{spacing}"] = int(off)
        if off:
            flagged.append(spacing)

    report(
        **figures,
        level_low_dbm=LEVELS_DBM["low"],
        level_high_dbm=LEVELS_DBM["high"],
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
