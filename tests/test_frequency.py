import pytest

from qbpf.acfigures import AcFigures
from qbpf.frequency import FrequencyError, set_frequency
from qbpf.trim import F0_TOLERANCE_HZ


class Tank:
    """f0 against tune, falling and bent like the varactor bank's."""

    def __init__(self, slope=-1.2e9, bend=0.6e9):
        self.slope = slope
        self.bend = bend
        self.calls = 0

    def f0(self, tune):
        return 3.7e9 + self.slope * (tune - 0.3) + self.bend * (tune - 0.3) ** 2

    def __call__(self, tune):
        self.calls += 1
        return AcFigures(self.f0(tune), 60e6, 17.0, 28.0, True)


def test_reaches_target_from_either_side():
    for start in (0.1, 1.0):
        tank = Tank()
        tune, figures, calls = set_frequency(tank, 3.6e9, (0.06, 1.14), start=start)
        assert abs(figures.f0_hz - 3.6e9) <= F0_TOLERANCE_HZ
        assert tank.f0(tune) == pytest.approx(figures.f0_hz)
        assert calls == tank.calls
        assert calls <= 8


def test_answer_is_the_known_root():
    # linear tank: 3.7 GHz at 0.3 V falling 1.2 GHz/V reaches 3.6 GHz at 0.38333 V
    tune, _, _ = set_frequency(Tank(bend=0.0), 3.6e9, (0.06, 1.14))
    assert tune == pytest.approx(0.3 + 0.1 / 1.2, abs=0.5e6 / 1.2e9)


def test_target_out_of_range_fails():
    with pytest.raises(FrequencyError, match="above"):
        set_frequency(Tank(), 3.0e9, (0.06, 1.14))
    with pytest.raises(FrequencyError, match="below"):
        set_frequency(Tank(), 4.2e9, (0.06, 1.14))


def test_garbled_measure_fails():
    def broken(tune):
        return AcFigures(float("nan"), 60e6, 17.0, 28.0, True)

    with pytest.raises(FrequencyError, match="not finite"):
        set_frequency(broken, 3.6e9, (0.06, 1.14))


def test_measure_error_is_not_swallowed():
    def failing(tune):
        raise ValueError("no -3 dB crossing")

    with pytest.raises(ValueError, match="crossing"):
        set_frequency(failing, 3.6e9, (0.06, 1.14))
