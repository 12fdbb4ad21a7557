import numpy as np
import pytest

from qbpf.twoport import (TwoPortError, admittance, differential, differential_load, load_gain, network,
                          read_touchstone, voltage_gain)

FREQ = np.linspace(2.9e9, 4.4e9, 16)
OMEGA = 2 * np.pi * FREQ
R = 200.0
C = 150e-15
LOAD = 200e-15


def rc_admittance():
    # series R from port 1 to port 2, C across port 2
    y = np.zeros((FREQ.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / R
    y[:, 0, 1] = y[:, 1, 0] = -1 / R
    y[:, 1, 1] = 1 / R + 1j * OMEGA * C
    return y


def excite(y, v1, v2):
    v1 = np.broadcast_to(np.asarray(v1, dtype=complex), FREQ.shape)
    v2 = np.broadcast_to(np.asarray(v2, dtype=complex), FREQ.shape)
    i1 = y[:, 0, 0] * v1 + y[:, 0, 1] * v2
    i2 = y[:, 1, 0] * v1 + y[:, 1, 1] * v2
    return v1, i1, v2, i2


def test_rc_admittance_from_two_excitations():
    y = rc_admittance()
    found = admittance(excite(y, 0.8, 0.05j), excite(y, 0.3 - 0.1j, 1.0))
    assert np.allclose(found, y, rtol=1e-12, atol=0)


def test_rc_gain_into_pin_loads():
    # each pin's 200 fF is 100 fF across the port
    gain = voltage_gain(rc_admittance(), differential_load(FREQ, LOAD))
    assert np.allclose(gain, 1 / (1 + 1j * OMEGA * R * (C + LOAD / 2)), rtol=1e-12)


def test_pin_capacitors_seen_differentially():
    v = 0.4 + 0.1j
    v_port, i_port = differential(v / 2, -v / 2, 1j * OMEGA * LOAD * v / 2, -1j * OMEGA * LOAD * v / 2)
    assert np.allclose(v_port, v)
    assert np.allclose(i_port / v_port, differential_load(FREQ, LOAD))
    assert np.allclose(differential_load(FREQ, LOAD), 1j * OMEGA * 100e-15)


def test_series_resistor_against_100_ohm():
    # 200 ohm between two 100 ohm ports: S21 = 2 Z0 / (2 Z0 + R) = 0.5, where 50 ohm would give 1/3
    y = rc_admittance()
    y[:, 1, 1] = 1 / R
    s = network(FREQ, y, 100.0).s
    assert np.allclose(s[:, 1, 0], 0.5) and np.allclose(s[:, 0, 0], 0.5)


def test_touchstone_round_trip(tmp_path):
    path = tmp_path / "rc.s2p"
    network(FREQ, rc_admittance(), 100.0, comments="series R, shunt C").write_touchstone(str(path))
    assert "!series R, shunt C" in path.read_text()
    freq, gain = load_gain(path, LOAD)
    assert np.allclose(freq, FREQ)
    assert np.allclose(gain, 1 / (1 + 1j * OMEGA * R * (C + LOAD / 2)), rtol=1e-9)


def test_parallel_excitations_fail():
    y = rc_admittance()
    with pytest.raises(TwoPortError, match="independent"):
        admittance(excite(y, 0.8, 0.1), excite(y, 1.6, 0.2))


@pytest.mark.parametrize("first", [
    (np.ones(3), np.ones(3), np.ones(3)),
    (np.ones(3), np.ones(3), np.ones(3), np.ones(4)),
    (np.ones(3), np.full(3, np.nan), np.zeros(3), np.ones(3)),
])
def test_garbled_port_data_fails(first):
    with pytest.raises(TwoPortError):
        admittance(first, (np.zeros(3), np.ones(3), np.ones(3), np.ones(3)))


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(TwoPortError, match="missing"):
        load_gain(tmp_path / "none.s2p", LOAD)


@pytest.mark.parametrize("name, text", [
    ("short_row.s2p", "# Hz S RI R 100\n3.6e9 0.5 0 0.5 0 0.5\n"),
    ("word.s2p", "# Hz S RI R 100\n3.6e9 0.5 0 0.5 0 0.5 0 gain 0\n"),
    ("one_port.s1p", "# Hz S RI R 100\n3.6e9 0.5 0\n"),
])
def test_garbled_touchstone_fails(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    with pytest.raises(TwoPortError):
        read_touchstone(path)
