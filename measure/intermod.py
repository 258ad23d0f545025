import numpy as np
from scipy.interpolate import CubicSpline

from measure.errors import MeasureError
from measure.fourier import POINTS_PER_CYCLE, checked_record

CYCLE_TOLERANCE = 1e-6


def checked_tones(frequencies, window):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise MeasureError("no tone frequencies are given")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise MeasureError("tone frequencies must be finite and positive")
    if np.unique(frequencies).size != frequencies.size:
        raise MeasureError("a tone frequency is listed twice")
    if not (np.isfinite(window) and window > 0):
        raise MeasureError(f"window {window} s is not finite and positive")

    cycles = frequencies * window
    stray = np.abs(cycles - np.round(cycles))
    if np.any(stray > CYCLE_TOLERANCE):
        worst = np.argmax(stray)
        raise MeasureError(
            f"{frequencies[worst]:g} Hz runs {cycles[worst]:.6f} cycles in the {window:g} s window, "
            "not a whole number"
        )
    return frequencies


def uniform_window(time, signal, window, highest):
    if time[-1] - time[0] < window * (1 - 1e-9):
        raise MeasureError(f"record spans {time[-1] - time[0]:g} s, the window needs {window:g} s")

    # merge repeated time points, which ngspice prints when two steps agree to nine digits
    time, keep = np.unique(time, return_index=True)
    spline = CubicSpline(time, signal[keep])
    points = int(np.ceil(highest * window)) * POINTS_PER_CYCLE
    grid = time[-1] - window + np.arange(points) * (window / points)
    return grid, spline(grid)


def tone_amplitudes(time, signal, frequencies, window):
    time, signal = checked_record(time, signal)
    frequencies = checked_tones(frequencies, window)
    grid, samples = uniform_window(time, signal, window, frequencies.max())

    phase = 2 * np.pi * np.outer(grid - grid[0], frequencies)
    basis = np.column_stack([np.ones_like(grid), np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return np.hypot(coefficients[1 : 1 + frequencies.size], coefficients[1 + frequencies.size :])


def iip3_dbm(pin_dbm, fundamental_dbm, im3_dbm):
    powers = np.array([pin_dbm, fundamental_dbm, im3_dbm], dtype=float)
    if powers.shape != (3,) or not np.all(np.isfinite(powers)):
        raise MeasureError("intercept needs one finite input, fundamental and product power")
    if im3_dbm >= fundamental_dbm:
        raise MeasureError(
            f"third-order product {im3_dbm:.2f} dBm is not below the fundamental {fundamental_dbm:.2f} dBm"
        )
    return float(pin_dbm + (fundamental_dbm - im3_dbm) / 2)
