"""Differential two-port parameters from two AC excitations, and the voltage gain into a load."""

from pathlib import Path

import numpy as np
import skrf

# Above this condition number the two excitations are too close to parallel for Y to be trusted.
CONDITION_LIMIT = 1e9


class TwoPortError(ValueError):
    """Port data or a Touchstone file that can't give two-port parameters."""


def differential(v_positive, v_negative, i_positive, i_negative):
    """Port voltage and current of a pin pair: ``v = vp - vn`` and ``i = (ip - in) / 2``, currents into the pins.

    With these the port power is that of the differential mode, so a 100 ohm
    reference means 50 ohm from each pin to a grounded centre.
    """
    v_positive, v_negative, i_positive, i_negative = (
        np.asarray(value, dtype=complex) for value in (v_positive, v_negative, i_positive, i_negative))
    return v_positive - v_negative, (i_positive - i_negative) / 2.0


def admittance(first, second):
    """Y matrices, shape (points, 2, 2), from two excitations of the same two-port.

    Each excitation is ``(v1, i1, v2, i2)``, port voltages and currents into
    the ports over the frequency points. Any two independent excitations do,
    because Y is the currents of both over the voltages of both.
    """
    columns = []
    for excitation in (first, second):
        if len(excitation) != 4:
            raise TwoPortError("an excitation is (v1, i1, v2, i2)")
        columns.append([np.asarray(value, dtype=complex) for value in excitation])
    shape = columns[0][0].shape
    if len(shape) != 1 or shape[0] == 0 or any(value.shape != shape for column in columns for value in column):
        raise TwoPortError("port data must be 1-D arrays of one length")
    if not all(np.all(np.isfinite(value)) for column in columns for value in column):
        raise TwoPortError("NaN or infinity in the port data")

    # rows are ports, columns are excitations
    voltages = np.stack([np.stack([column[0], column[2]], axis=-1) for column in columns], axis=-1)
    currents = np.stack([np.stack([column[1], column[3]], axis=-1) for column in columns], axis=-1)
    condition = np.linalg.cond(voltages)
    if not np.all(condition < CONDITION_LIMIT):
        raise TwoPortError("the two excitations are not independent")
    return currents @ np.linalg.inv(voltages)


def differential_load(freq, farad_per_side):
    """Admittance of one capacitor from each pin to ground, seen by the differential port."""
    return 2j * np.pi * np.asarray(freq, dtype=float) * farad_per_side / 2.0


def voltage_gain(y, load):
    """v2 / v1 with port 2 loaded by ``load`` (siemens), which is independent of the source at port 1."""
    y = np.asarray(y, dtype=complex)
    if y.ndim != 3 or y.shape[1:] != (2, 2):
        raise TwoPortError(f"Y must have shape (points, 2, 2), not {y.shape}")
    return -y[:, 1, 0] / (y[:, 1, 1] + load)


def network(freq, y, z0, comments=""):
    """An skrf two-port with S referred to ``z0`` on both ports."""
    frequency = skrf.Frequency.from_f(np.asarray(freq, dtype=float), unit="hz")
    return skrf.Network(frequency=frequency, s=skrf.network.y2s(np.asarray(y, dtype=complex), z0=z0),
                        z0=z0, comments=comments)


def read_touchstone(path):
    path = Path(path)
    if not path.is_file():
        raise TwoPortError(f"{path}: Touchstone file is missing")
    try:
        read = skrf.Network(str(path))
    except Exception as error:
        raise TwoPortError(f"{path}: can't be read as Touchstone: {error}") from None
    if read.nports != 2 or read.f.size == 0:
        raise TwoPortError(f"{path}: expected a two-port with data, found {read.nports} ports")
    if not np.all(np.isfinite(read.s)):
        raise TwoPortError(f"{path}: NaN or infinity in S")
    return read


def load_gain(path, farad_per_side):
    """Frequency and v2 / v1 into a capacitor on each output pin, from a Touchstone file."""
    read = read_touchstone(path)
    return read.f, voltage_gain(read.y, differential_load(read.f, farad_per_side))
