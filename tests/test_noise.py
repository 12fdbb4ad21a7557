import os
from pathlib import Path

import numpy as np
import pytest

from qbpf.noise import BOLTZMANN, noise_figure_db
from qbpf.spice import read_wrdata, run_ngspice

CASES = Path(__file__).parent / "cases"
SINGLE_THREAD = {**os.environ, "OMP_NUM_THREADS": "1"}


def source_noise(rs_ohm, gain, temp_k=290.0):
    return 4 * BOLTZMANN * temp_k * rs_ohm * abs(gain) ** 2


def test_noiseless_stage_is_zero_db():
    assert noise_figure_db(source_noise(100.0, 7.0), 7.0, 100.0) == pytest.approx(0.0, abs=1e-9)


def test_stage_noise_equal_to_source_is_3db():
    onoise = 2 * source_noise(100.0, 7.0)
    assert noise_figure_db(onoise, 7.0, 100.0) == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_gain_enters_squared():
    onoise = source_noise(100.0, 7.0)
    assert noise_figure_db(onoise, 3.5, 100.0) == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert noise_figure_db(onoise, 7.0j, 100.0) == pytest.approx(0.0, abs=1e-9)


def test_arrays_element_by_element():
    onoise = source_noise(50.0, 2.0) * np.array([1.0, 2.0, 4.0])
    assert noise_figure_db(onoise, np.full(3, 2.0), 50.0) == pytest.approx([0.0, 3.0103, 6.0206], abs=1e-4)


def test_zero_gain_fails():
    with pytest.raises(ValueError):
        noise_figure_db(1e-18, 0.0, 100.0)


# ngspice divider: matched 50 ohm load gives 3.01 dB at 290 K
def divider_figure(tmp_path, name):
    deck = (CASES / f"{name}.sp").read_text()
    run_ngspice(deck, tmp_path, name, env=SINGLE_THREAD)
    suffix = name.removeprefix("divider_noise")
    freq, (gain,) = read_wrdata(tmp_path / f"divider_gain{suffix}.txt", ["v(out)"])
    noise_freq, (spectrum,) = read_wrdata(tmp_path / f"divider_onoise{suffix}.txt", ["onoise_spectrum"])
    assert np.array_equal(freq, noise_freq)
    assert gain == pytest.approx(0.5, abs=1e-6)
    return noise_figure_db(spectrum**2, gain, 50.0)


def test_ngspice_divider_at_290k(tmp_path):
    assert divider_figure(tmp_path, "divider_noise") == pytest.approx(np.full(3, 10 * np.log10(2)), abs=0.01)


def test_ngspice_divider_at_27c_reads_high(tmp_path):
    # source resistor noisy at 300.15 K pushes F up by that ratio
    expected = 10 * np.log10(2 * 300.15 / 290.0)
    assert divider_figure(tmp_path, "divider_noise_27c") == pytest.approx(np.full(3, expected), abs=0.01)
