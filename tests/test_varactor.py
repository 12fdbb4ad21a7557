import math

import numpy as np
import pytest

from qbpf.varactor import VaractorError, bank_figures, matched_count, rising_crossing

F_HZ = 3.6e9
OMEGA = 2 * math.pi * F_HZ
TUNE = np.round(np.arange(0.0, 1.2001, 0.01), 4)


def step_bank(tune, c_min=0.6e-12, c_max=2.4e-12, threshold=0.35, width=0.08, g_peak=5e-3):
    """A C-V step with a loss peak at its threshold, like an inversion-mode varactor's."""
    capacitance = c_min + (c_max - c_min) / (1 + np.exp(-(tune - threshold) / width))
    conductance = g_peak * np.exp(-(((tune - threshold) / (2 * width)) ** 2)) + 1e-6
    return conductance + 1j * OMEGA * capacitance, capacitance, conductance


# crossing
def test_crossing_of_a_line():
    assert rising_crossing([0.0, 1.0, 2.0], [1.0, 3.0, 5.0], 4.0) == pytest.approx(1.5)


def test_first_crossing_is_taken():
    assert rising_crossing([0, 1, 2, 3, 4], [0, 2, 0, 2, 4], 1.0) == pytest.approx(0.5)


def test_crossing_on_a_point():
    assert rising_crossing([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], 2.0) == pytest.approx(1.0)


@pytest.mark.parametrize("target", [0.5, 1.0, 5.5])
def test_target_outside_the_curve_fails(target):
    with pytest.raises(VaractorError):
        rising_crossing([0.0, 1.0, 2.0], [1.0, 3.0, 5.0], target)


@pytest.mark.parametrize("x, y", [([0.0], [1.0]), ([0.0, 0.0], [1.0, 2.0]), ([0.0, 1.0], [1.0, math.nan]),
                                  ([0.0, 1.0, 2.0], [1.0, 2.0])])
def test_garbled_sweep_fails(x, y):
    with pytest.raises(VaractorError):
        rising_crossing(x, y, 1.5)


# count
def test_count_is_a_whole_number_of_rows():
    assert matched_count(24.0e-15, 1.724e-12, 2) == 72
    assert matched_count(24.0e-15, 1.724e-12, 1) == 72
    assert matched_count(23.0e-15, 1.724e-12, 2) == 74
    assert matched_count(23.0e-15, 1.724e-12, 1) == 75


def test_count_never_falls_below_one_row():
    assert matched_count(5e-12, 1e-12, 2) == 2


def test_count_of_nothing_fails():
    with pytest.raises(VaractorError):
        matched_count(0.0, 1e-12)
    with pytest.raises(VaractorError):
        matched_count(1e-15, -1e-12)


# bank figures
def test_setting_and_loss_of_a_known_step():
    admittance, capacitance, conductance = step_bank(TUNE)
    target = 1.5e-12
    figures = bank_figures(TUNE, admittance, F_HZ, target, (0.06, 1.14))
    # the step is 1.5 pF half way, at its threshold
    assert figures.tune == pytest.approx(0.35, abs=1e-4)
    assert figures.c_set == target
    assert figures.g_set == pytest.approx(5e-3 + 1e-6, rel=1e-3)
    assert figures.q_set == pytest.approx(OMEGA * 1.5e-12 / 5.001e-3, rel=1e-3)
    assert figures.c_min == pytest.approx(capacitance[0])
    assert figures.c_max == pytest.approx(capacitance[-1])
    assert figures.g_peak == pytest.approx(conductance.max())
    assert figures.tune_peak == pytest.approx(0.35)


def test_setting_off_the_threshold_has_less_loss():
    admittance, _, _ = step_bank(TUNE)
    low = bank_figures(TUNE, admittance, F_HZ, 0.9e-12, (0.06, 1.14))
    high = bank_figures(TUNE, admittance, F_HZ, 2.2e-12, (0.06, 1.14))
    assert low.tune < 0.35 < high.tune
    for figures in (low, high):
        _, _, expected = step_bank(np.array([figures.tune]))
        assert figures.g_set == pytest.approx(expected[0], rel=5e-3)
        assert figures.g_set < 0.6 * figures.g_peak


def test_peak_outside_the_control_span_is_left_out():
    admittance, _, conductance = step_bank(TUNE, threshold=0.03)
    figures = bank_figures(TUNE, admittance, F_HZ, 2.0e-12, (0.06, 1.14))
    assert figures.tune_peak == pytest.approx(0.06)
    assert figures.g_peak < conductance.max()


def test_falling_curve_has_no_setting():
    admittance, _, _ = step_bank(TUNE)
    with pytest.raises(VaractorError):
        bank_figures(TUNE, admittance[::-1].copy(), F_HZ, 1.5e-12, (0.06, 1.14))


def test_negative_conductance_at_the_setting_fails():
    admittance, _, _ = step_bank(TUNE)
    with pytest.raises(VaractorError):
        bank_figures(TUNE, -admittance.real + 1j * admittance.imag, F_HZ, 1.5e-12, (0.06, 1.14))


def test_real_admittance_fails():
    with pytest.raises(VaractorError):
        bank_figures(TUNE, np.ones_like(TUNE), F_HZ, 1.5e-12, (0.06, 1.14))
