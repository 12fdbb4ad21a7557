import math

import numpy as np
import pytest

from qbpf import modelfit
from qbpf.modelfit import FitError


def test_polynomial_recovers_varactor_coefficients_about_the_setting():
    setting = 0.3
    u = np.linspace(setting - 0.1, setting + 0.1, 41)
    d = u - setting
    c = 1.45e-12 + 7.0e-12 * d - 18e-12 * d**2 - 140e-12 * d**3 + 1.0e-9 * d**4

    fit = modelfit.fit_polynomial(u, c, (0, 1, 2, 3, 4), centre=setting)

    assert fit.coefficient(0) == pytest.approx(1.45e-12, rel=1e-6)
    assert fit.coefficient(1) == pytest.approx(7.0e-12, rel=1e-6)
    assert fit.coefficient(2) == pytest.approx(-18e-12, rel=1e-5)
    assert fit.coefficient(3) == pytest.approx(-140e-12, rel=1e-5)
    assert fit.value(setting + 0.05) == pytest.approx(c[np.argmin(abs(u - setting - 0.05))], rel=1e-9)


def test_even_polynomial_leaves_out_odd_powers():
    v = np.linspace(-0.1, 0.1, 41)
    c = 1.19e-12 - 1.17e-12 * v**2 + 27.6e-12 * v**4

    fit = modelfit.fit_polynomial(v, c, (0, 2, 4))

    assert fit.coefficient(2) == pytest.approx(-1.17e-12, rel=1e-6)
    assert fit.coefficient(4) == pytest.approx(27.6e-12, rel=1e-5)
    assert fit.coefficient(1) == 0.0


@pytest.mark.parametrize("powers", [(), (0, 0), (-1, 2)])
def test_polynomial_refuses_bad_powers(powers):
    v = np.linspace(-1.0, 1.0, 20)
    with pytest.raises(FitError):
        modelfit.fit_polynomial(v, v**2 + 1.0, powers)


@pytest.mark.parametrize("shape, v_pair", [("tanh", 0.09), ("square", 0.15)])
def test_pair_fit_picks_the_shape_that_made_the_curve(shape, v_pair):
    v = np.linspace(-0.2, 0.2, 81)
    current = -0.6e-3 * modelfit.pair_shape(shape, v / v_pair)

    fit = modelfit.fit_pair(v, current)

    assert fit.shape == shape
    assert fit.i_pair_max == pytest.approx(0.6e-3, rel=1e-4)
    assert fit.v_pair == pytest.approx(v_pair, rel=1e-4)
    assert fit.conductance == pytest.approx(-0.6e-3 / v_pair, rel=1e-4)


def test_pair_shapes_are_odd_with_unit_slope_and_saturate():
    x = np.array([-3.0, -1e-4, 1e-4, 3.0])
    for shape in modelfit.SHAPES:
        f = modelfit.pair_shape(shape, x)
        assert f[1] == pytest.approx(-1e-4, rel=1e-6)
        assert f[2] == pytest.approx(1e-4, rel=1e-6)
        assert f[0] == pytest.approx(-1.0, abs=0.01)
        assert f[3] == pytest.approx(1.0, abs=0.01)


def test_conductance_curvature_matches_the_curve():
    v = np.linspace(-0.01, 0.01, 201)
    for shape, v_pair in (("tanh", 0.24), ("square", 0.3)):
        fit = modelfit.PairFit(shape=shape, i_pair_max=0.87e-3, v_pair=v_pair, rms_rel=0.0)
        conductance = np.gradient(-fit.i_pair_max * modelfit.pair_shape(shape, v / v_pair), v)
        curvature = np.polyfit(v[1:-1], conductance[1:-1], 4)[2]
        assert fit.conductance_curvature == pytest.approx(curvature, rel=1e-2)


def test_pair_fit_refuses_a_positive_conductance():
    v = np.linspace(-0.2, 0.2, 81)
    with pytest.raises(FitError):
        modelfit.fit_pair(v, 0.6e-3 * np.tanh(v / 0.1))


def test_follower_fit_recovers_gain_and_compression():
    v = np.linspace(-0.2, 0.2, 81)
    fit = modelfit.fit_follower(v, 0.85 * 0.4 * np.tanh(v / 0.4))
    assert fit.a_dc == pytest.approx(0.85, rel=1e-5)
    assert fit.v_f == pytest.approx(0.4, rel=1e-4)


def test_tank_fit_recovers_g_c_l():
    freq = np.linspace(3.3e9, 3.9e9, 601)
    omega = 2 * math.pi * freq
    admittance = 4.3e-3 + 1j * (omega * 1.92e-12 - 1.0 / (omega * 1.02e-9))

    fit = modelfit.fit_tank(freq, admittance, 3.6e9, 150e6)

    assert fit.g == pytest.approx(4.3e-3, rel=1e-9)
    assert fit.c == pytest.approx(1.92e-12, rel=1e-6)
    assert fit.l == pytest.approx(1.02e-9, rel=1e-6)
    assert fit.f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(1.92e-12 * 1.02e-9)), rel=1e-6)


def test_tank_fit_refuses_an_inverted_admittance():
    # an impedance passed for an admittance turns the susceptance's sign over
    freq = np.linspace(3.3e9, 3.9e9, 601)
    omega = 2 * math.pi * freq
    admittance = 4.3e-3 + 1j * (omega * 1.92e-12 - 1.0 / (omega * 1.02e-9))
    with pytest.raises(FitError):
        modelfit.fit_tank(freq, np.conj(admittance), 3.6e9, 150e6)


@pytest.mark.parametrize("x, y", [
    (np.linspace(0, 1, 5), np.linspace(0, 1, 5)),
    (np.linspace(0, 1, 20), np.linspace(0, 1, 19)),
    (np.linspace(0, 1, 20)[::-1], np.linspace(0, 1, 20)),
    (np.linspace(0, 1, 20), np.where(np.arange(20) == 7, np.nan, np.linspace(1, 2, 20))),
])
def test_garbled_curves_fail(x, y):
    with pytest.raises(FitError):
        modelfit.fit_follower(x, y)
    with pytest.raises(FitError):
        modelfit.fit_polynomial(x, y, (0, 1))
