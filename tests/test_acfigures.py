import numpy as np
import pytest

from qbpf.acfigures import (
    AcFigures,
    ac_figures,
    bandwidth_3db,
    gain_at,
    peak,
    s11_db,
    stable_branch,
)

F0 = 3.6e9
Q = 60.0
K = 7.0
FREQ = np.arange(3.0e9, 4.2e9 + 1.0, 1e6)


def bandpass(freq, f0=F0, q=Q, gain=K, mirrored=False):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    damping = -w0 / q if mirrored else w0 / q
    return gain * (w0 / q) * s / (s**2 + damping * s + w0**2)


def analytic_reject_db(f):
    return 20 * np.log10(K) - 20 * np.log10(abs(bandpass(f)))


# second-order section with a known answer
@pytest.mark.parametrize(
    "freq",
    [FREQ, np.geomspace(3.0e9, 4.2e9, 900)],
    ids=["uniform-1MHz", "geometric"],
)
def test_second_order_figures(freq):
    figures = ac_figures(freq, bandpass(freq))
    assert isinstance(figures, AcFigures)
    assert figures.f0_hz == pytest.approx(F0, abs=0.1e6)
    assert figures.bw_hz == pytest.approx(F0 / Q, abs=0.2e6)
    assert figures.gain_db == pytest.approx(20 * np.log10(K), abs=0.05)
    assert figures.reject_db == pytest.approx(analytic_reject_db(3.1e9), abs=0.1)
    assert figures.stable


def test_bandwidth_scales_with_q():
    assert bandwidth_3db(FREQ, bandpass(FREQ, q=30.0)) == pytest.approx(120e6, abs=0.2e6)
    assert bandwidth_3db(FREQ, bandpass(FREQ, q=120.0)) == pytest.approx(30e6, abs=0.2e6)


def test_peak_off_grid_point():
    f0 = 3.6003e9
    f0_found, gain_db = peak(FREQ, bandpass(FREQ, f0=f0))
    assert f0_found == pytest.approx(f0, abs=0.1e6)
    assert gain_db == pytest.approx(20 * np.log10(K), abs=0.05)


def test_gain_at_matches_analytic():
    assert gain_at(FREQ, bandpass(FREQ), 3.1e9) == pytest.approx(20 * np.log10(abs(bandpass(3.1e9))), abs=0.01)
    assert gain_at(FREQ, bandpass(FREQ), 3.9e9) == pytest.approx(20 * np.log10(abs(bandpass(3.9e9))), abs=0.01)


# stable poles against the right-half-plane mirror
def test_mirror_is_unstable_and_stable_is_stable():
    stable = bandpass(FREQ)
    mirror = bandpass(FREQ, mirrored=True)
    assert np.allclose(np.abs(stable), np.abs(mirror))
    assert stable_branch(FREQ, stable)
    assert not stable_branch(FREQ, mirror)
    assert not ac_figures(FREQ, mirror).stable


def test_inverting_stage_keeps_its_branch():
    # phase sits at +-pi at the peak, so this only works with unwrapping
    assert stable_branch(FREQ, -bandpass(FREQ))
    assert not stable_branch(FREQ, -bandpass(FREQ, mirrored=True))


# the larger of two peaks wins in either order
@pytest.mark.parametrize("gains", [(7.0, 5.0), (5.0, 7.0)])
def test_peak_picks_larger_resonance(gains):
    def twin(freq):
        return bandpass(freq, f0=3.4e9, gain=gains[0]) + bandpass(freq, f0=3.8e9, gain=gains[1])

    f0_found, gain_db = peak(FREQ, twin(FREQ))

    # reference from a 1 kHz grid around the taller resonance
    nominal = 3.4e9 if gains[0] > gains[1] else 3.8e9
    fine = np.arange(nominal - 5e6, nominal + 5e6, 1e3)
    fine_db = 20 * np.log10(np.abs(twin(fine)))
    assert f0_found == pytest.approx(fine[np.argmax(fine_db)], abs=0.1e6)
    assert gain_db == pytest.approx(fine_db.max(), abs=0.05)


# failures
@pytest.mark.parametrize("f0", [2.9e9, 4.3e9])
def test_peak_at_grid_edge_fails(f0):
    with pytest.raises(ValueError, match="edge"):
        peak(FREQ, bandpass(FREQ, f0=f0))


@pytest.mark.parametrize("f0, side", [(3.02e9, "lower"), (4.18e9, "upper")])
def test_crossing_outside_grid_fails(f0, side):
    with pytest.raises(ValueError, match=side):
        bandwidth_3db(FREQ, bandpass(FREQ, f0=f0))


@pytest.mark.parametrize("f", [2.99e9, 4.21e9])
def test_gain_outside_grid_fails(f):
    with pytest.raises(ValueError, match="outside"):
        gain_at(FREQ, bandpass(FREQ), f)


def test_descending_grid_fails():
    with pytest.raises(ValueError, match="ascending"):
        peak(FREQ[::-1], bandpass(FREQ[::-1]))


# input match on the differential port
def test_s11_from_impedance():
    freq = np.array([3.5e9, 3.6e9, 3.7e9])
    z_in = np.array([50.0, 300.0, 100.0 + 100.0j])
    expected = 20 * np.log10(np.abs((z_in - 100.0) / (z_in + 100.0)))
    assert s11_db(freq, z_in) == pytest.approx(expected, abs=1e-9)
    assert s11_db(freq, z_in, z0=50.0)[0] == -np.inf
