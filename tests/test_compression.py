import numpy as np
import pytest
from helpers import jittered_time

from measure.compression import fundamental_amplitude, input_p1db, power_dbm
from measure.errors import MeasureError

CARRIER = 2.5e9
A1 = 10.0
A3 = 145.0


def input_amplitude(pin_dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def cubic_p1db_dbm(reference_dbm):
    # gain of y = a1 x - a3 x^3 goes as 1 - 3 a3 A^2 / (4 a1), referred here to the lowest power
    reference = 0.75 * A3 / A1 * input_amplitude(reference_dbm) ** 2
    amplitude_squared = (1 - 10 ** (-1 / 20) * (1 - reference)) / (0.75 * A3 / A1)
    return 10 * np.log10(amplitude_squared / 100 / 1e-3)


def cubic_sweep(pin_dbm):
    amplitude = input_amplitude(pin_dbm)
    return power_dbm(A1 * amplitude - 0.75 * A3 * amplitude**3)


def test_output_power_into_50_ohm():
    assert power_dbm(1.0) == pytest.approx(10.0)
    assert power_dbm(np.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0)


def test_sine_on_jittered_grid():
    time = jittered_time(30 / CARRIER)
    voltage = 0.2 + 0.3 * np.sin(2 * np.pi * CARRIER * time + 0.4) + 0.05 * np.sin(6 * np.pi * CARRIER * time)

    assert fundamental_amplitude(time, voltage, CARRIER, 20) == pytest.approx(0.3, rel=1e-3)


def test_record_shorter_than_window_fails():
    time = jittered_time(15 / CARRIER)
    with pytest.raises(MeasureError, match="whole cycles, 20 are needed"):
        fundamental_amplitude(time, np.sin(2 * np.pi * CARRIER * time), CARRIER, 20)


def test_cubic_compression_point():
    pin_dbm = np.arange(-30.0, -7.0, 0.1)
    assert input_p1db(pin_dbm, cubic_sweep(pin_dbm)) == pytest.approx(cubic_p1db_dbm(-30.0), abs=0.005)
    assert cubic_p1db_dbm(-30.0) == pytest.approx(-9.96, abs=0.01)


def test_sweep_that_never_compresses_fails():
    pin_dbm = np.arange(-30.0, -15.0, 1.0)
    with pytest.raises(MeasureError, match="gain falls only"):
        input_p1db(pin_dbm, cubic_sweep(pin_dbm))


def test_falling_input_power_fails():
    pin_dbm = np.arange(-7.5, -30.0, -0.5)
    with pytest.raises(MeasureError, match="does not rise"):
        input_p1db(pin_dbm, cubic_sweep(pin_dbm))
