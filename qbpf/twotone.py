"""Two-tone runs of the 60 MHz setting: sources, run lengths and the IM3 figures of each spacing."""

import math

from qbpf import intermod, spectrum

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

# The default tolerances let Newton stop with errors that the Q enhancement lifts to a floor
# about 45 dB under each tone, above IM3 at these levels, so we use the tolerances of ring30.
TIGHT = ".option reltol=1e-5 vntol=1e-9 abstol=1e-14"


def tone_source(f1, f2, dbm, source_ohm):
    """Differential sources of two tones, each making ``dbm`` available from ``source_ohm``."""
    side = intermod.source_emf(dbm, source_ohm) / 2.0
    return (f"vinp srcp tonep 0 sin(0 {side} {f1})\n"
            f"vinp2 tonep 0 0 sin(0 {side} {f2})\n"
            f"vinn srcn tonen 0 sin(0 {-side} {f1})\n"
            f"vinn2 tonen 0 0 sin(0 {-side} {f2})")


def common_period(f1, f2):
    return 1.0 / math.gcd(round(f1), round(f2))


def stop_time(f1, f2):
    return SETTLE_S + common_period(f1, f2) + STEP_S


def measure(run, f1, f2):
    """Intercept and mean tone gain of one run (a dict with time, vout, vin and dbm)."""
    low, high = intermod.im3_frequencies(f1, f2)
    window = spectrum.common_window(SETTLE_S, run["stop"], [f1, f2, low, high])
    out = {f: spectrum.tone_amplitude(run["time"], run["vout"], f, window) for f in (f1, f2, low, high)}
    into = [spectrum.tone_amplitude(run["time"], run["vin"], f, window) for f in (f1, f2)]
    tones = intermod.TwoTone(run["dbm"], out[f1], out[f2], out[low], out[high])
    gain = (intermod.dbv("output at f1", out[f1]) - intermod.dbv("input at f1", into[0])
            + intermod.dbv("output at f2", out[f2]) - intermod.dbv("input at f2", into[1])) / 2.0
    return intermod.intercept(tones), gain


def analyse(runs):
    """Figures of every spacing and level, and the spacings whose IM3 slope is off 3.

    ``runs`` maps (spacing, level) to a finished run for every entry of
    SPACINGS_HZ and LEVELS_DBM.
    """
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
    return figures, flagged


def worst_iip3(figures):
    """Lowest IIP3 over every spacing and level of ``analyse``'s figures."""
    values = [figures[f"iip3_dbm_{spacing}_{level}"] for spacing in SPACINGS_HZ for level in LEVELS_DBM]
    return min(values)
