#!/usr/bin/env python3
"""noise: noise figure at the 60 MHz setting, from .noise at f0."""

import sys

from qbpf import noise
from qbpf.spice import cpu_seconds, read_measures
from qbpf.stage import OPERATING_POINT, SOURCE_OHM, Stage, report

BW_TARGET_HZ = 60e6

# the source resistors sit at 290 K, so F is the standard one at every corner temperature
STANDARD_KELVIN = 290.0
STANDARD_CELSIUS = STANDARD_KELVIN - 273.15


def main():
    stage = Stage("noise")
    result = stage.trim(BW_TARGET_HZ)

    f0 = result.figures.f0_hz
    control = f"""{OPERATING_POINT}
ac lin 1 {f0} {f0}
let gain_emf = mag(v(outp,outn)/v(srcp,srcn))
print gain_emf
noise v(outp,outn) vinp lin 1 {f0} {f0}
setplot noise1
let onoise_psd = onoise_spectrum^2
print onoise_psd"""
    # KLU breaks .noise, so this deck keeps the default solver
    deck = stage.deck(result.tune, result.q, control, source_temp=f"temp={STANDARD_CELSIUS}", solver="")
    log_text, _ = stage.run(deck, "noise", check=True)
    values = read_measures(log_text, ["gain_emf", "onoise_psd"])
    figure = noise.noise_figure_db(values["onoise_psd"], values["gain_emf"], SOURCE_OHM, STANDARD_KELVIN)
    report(nf_db=figure, f0_ghz=f0 / 1e9, sweeps=stage.sweeps)
    report(cpu_s=cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
