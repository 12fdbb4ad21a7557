"""Noise figure from ngspice .noise results."""

import numpy as np

BOLTZMANN = 1.380649e-23


def noise_figure_db(onoise_v2_per_hz, gain_from_source_emf, rs_ohm, temp_k=290.0):
    """Noise figure in dB, F = S_out / (4 k T Rs |G|^2).

    ``onoise_v2_per_hz`` is the total output noise PSD from ngspice (the
    square of ``onoise_spectrum``), ``gain_from_source_emf`` the voltage gain
    from the EMF in series with ``rs_ohm`` to the same output. Arrays work
    element by element.

    ngspice makes the source resistor noisy at the circuit temperature, not
    at 290 K. With the default 27 C the output already holds 300.15 / 290
    times the standard source noise, so F comes out high by about 0.035 in
    linear terms (0.15 dB near 0 dB). For the standard figure we run the noise
    deck at 16.85 C, or give the source resistor its own 290 K, and keep
    ``temp_k`` at 290.
    """
    onoise = np.asarray(onoise_v2_per_hz, dtype=float)
    gain = np.abs(np.asarray(gain_from_source_emf))
    if np.any(onoise <= 0.0) or np.any(gain == 0.0):
        raise ValueError("output noise must be positive and the gain non-zero")
    if rs_ohm <= 0.0 or temp_k <= 0.0:
        raise ValueError("source resistance and temperature must be positive")

    factor = onoise / (4.0 * BOLTZMANN * temp_k * rs_ohm * gain**2)
    result = 10.0 * np.log10(factor)
    return float(result) if result.ndim == 0 else result
