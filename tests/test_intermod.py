import numpy as np
import pytest
from helpers import jittered_time

from measure.compression import power_dbm
from measure.errors import MeasureError
from measure.intermod import iip3_dbm, tone_amplitudes

LOWER = 2.495e9
UPPER = 2.505e9
PRODUCTS = [2 * LOWER - UPPER, 2 * UPPER - LOWER]
WINDOW = 200e-9
A1 = 10.0
A3 = -145.0
TONE = 0.01


def two_tone_record(stop):
    time = jittered_time(stop)
    drive = TONE * (np.cos(2 * np.pi * LOWER * time + 0.3) + np.cos(2 * np.pi * UPPER * time - 1.1))
    return time, 0.05 + A1 * drive + A3 * drive**3


def test_cubic_products_and_intercept():
    time, output = two_tone_record(WINDOW + 5e-9)
    fundamental = A1 * TONE + 2.25 * A3 * TONE**3
    product = 0.75 * abs(A3) * TONE**3
    lower, upper, below, above = tone_amplitudes(time, output, [LOWER, UPPER, *PRODUCTS], WINDOW)

    np.testing.assert_allclose([lower, upper], abs(fundamental), rtol=1e-4)
    np.testing.assert_allclose([below, above], product, rtol=1e-3)

    intercept = np.sqrt(4 / 3 * abs(A1 / A3))
    assert power_dbm(intercept) == pytest.approx(-0.36, abs=0.01)
    assert iip3_dbm(power_dbm(TONE), power_dbm(lower), power_dbm(below)) == pytest.approx(
        power_dbm(intercept), abs=0.1
    )


def test_intercept_from_powers():
    assert iip3_dbm(-30.0, -10.0, -70.0) == pytest.approx(0.0)
    with pytest.raises(MeasureError, match="not below the fundamental"):
        iip3_dbm(-30.0, -10.0, -8.0)


def test_record_shorter_than_window_fails():
    time, output = two_tone_record(150e-9)
    with pytest.raises(MeasureError, match="the window needs 2e-07 s"):
        tone_amplitudes(time, output, [LOWER, UPPER], WINDOW)


def test_window_of_broken_cycles_fails():
    time, output = two_tone_record(WINDOW)
    with pytest.raises(MeasureError, match="2.495e\\+09 Hz runs 374.250000 cycles"):
        tone_amplitudes(time, output, [LOWER, UPPER], 150e-9)


def test_time_running_backwards_fails():
    time, output = two_tone_record(WINDOW + 5e-9)
    time[100], time[101] = time[101], time[100]
    with pytest.raises(MeasureError, match="time goes backwards"):
        tone_amplitudes(time, output, [LOWER, UPPER], WINDOW)
