import math

import pytest

from spilda import prediction
from spilda.oppoint import thermal_voltage


def test_known_answer():
    # I_O = 2 pi f0 C n U_T at 1 kHz and 27 C, times the ratio, must predict 1 kHz
    itest = prediction.RATIO * 2 * math.pi * 1e3 * prediction.CAPACITANCE * prediction.SLOPE * thermal_voltage(27)
    assert prediction.predicted_f0(itest, 27) == pytest.approx(1e3, rel=1e-9)


def test_scales_with_current_and_inverse_temperature():
    base = prediction.predicted_f0(400e-9, 27)
    assert prediction.predicted_f0(800e-9, 27) == pytest.approx(2 * base, rel=1e-9)
    hot = prediction.predicted_f0(400e-9, 70)
    assert hot == pytest.approx(base * (27 + 273.15) / (70 + 273.15), rel=1e-9)
    assert hot < base


@pytest.mark.parametrize("itest", [0.0, -400e-9, float("nan"), "garbled", None])
def test_rejects_a_dead_or_garbled_reading(itest):
    with pytest.raises((ValueError, TypeError)):
        prediction.predicted_f0(itest, 27)
