#!/usr/bin/env python3
"""temperature: the 60 MHz setting found at 27 C, then held over -40 to 85 C."""

import sys

from qbpf.drift import write_points
from qbpf.frequency import FrequencyError, set_frequency
from qbpf.stage import F0_TARGET_HZ, Stage, control_range, report

BW_TARGET_HZ = 60e6
TEMPERATURES_C = (-40, 0, 27, 55, 85)


def label(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


def main():
    stage = Stage("temperature")
    controls = control_range(stage.vdd)
    result = stage.trim(BW_TARGET_HZ)
    report(tune_v=result.tune, vq_v=result.q)

    # A later .temp card overrides the header's, so each deck names its own temperature.
    figures = {}
    held_points = []
    for temp in TEMPERATURES_C:
        options = f".temp {temp}"
        held = stage.figures(result.tune, result.q, options=options)
        held_points.append((temp, held))
        try:
            tune, retuned, _ = set_frequency(
                lambda setting: stage.figures(setting, result.q, options=options),
                F0_TARGET_HZ, controls, start=result.tune)
        except FrequencyError as error:
            print(f"{temp} C: f0 can't be set again: {error}", file=sys.stderr)
            return 1
        name = label(temp)
        figures.update({
            f"held_f0_{name}_ghz": held.f0_hz / 1e9,
            f"held_bw_{name}_mhz": held.bw_hz / 1e6,
            f"held_stable_{name}": float(held.stable),
            f"retuned_bw_{name}_mhz": retuned.bw_hz / 1e6,
            f"retuned_stable_{name}": float(retuned.stable),
            f"retuned_tune_{name}_v": tune,
        })
        print(f"{temp:4d} C  held: f0 {held.f0_hz / 1e9:.4f} GHz, bandwidth {held.bw_hz / 1e6:6.2f} MHz, "
              f"{'stable' if held.stable else 'UNSTABLE'}  |  V_tune set again to {tune:.4f} V: "
              f"bandwidth {retuned.bw_hz / 1e6:6.2f} MHz, {'stable' if retuned.stable else 'UNSTABLE'}",
              file=sys.stderr)

    write_points(stage.workdir / "temperature_points.csv", "temp_c", held_points)
    retuned = [figures[f"retuned_bw_{label(temp)}_mhz"] for temp in TEMPERATURES_C]
    stable = all(figures[f"retuned_stable_{label(temp)}"] for temp in TEMPERATURES_C)
    report(**figures, retuned_bw_min_mhz=min(retuned), retuned_bw_max_mhz=max(retuned),
           retuned_all_stable=float(stable), sweeps=stage.sweeps)
    return 0


if __name__ == "__main__":
    sys.exit(main())
