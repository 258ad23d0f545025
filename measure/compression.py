import numpy as np

from measure.errors import MeasureError
from measure.fourier import checked_record, cycle_phasors, resample_cycles, whole_cycles


def fundamental_amplitude(time, voltage, frequency, cycles):
    time, voltage = checked_record(time, voltage)
    available = whole_cycles(time, frequency)
    if available < cycles:
        raise MeasureError(f"record holds {available} whole cycles, {cycles} are needed")
    start = time[-1] - cycles / frequency
    phasors = cycle_phasors(resample_cycles(time, voltage, frequency, start, cycles))
    return float(abs(phasors.mean()))


def power_dbm(amplitude, load_ohms=50.0):
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude <= 0):
        raise MeasureError("output amplitude is zero")
    return 10.0 * np.log10(amplitude**2 / (2.0 * load_ohms) / 1e-3)


def level_at_drop(levels, drop_db, target_db=1.0):
    # first crossing of the target drop, interpolated linearly between the levels around it
    levels = np.asarray(levels, dtype=float)
    drop_db = np.asarray(drop_db, dtype=float)
    if levels.ndim != 1 or levels.shape != drop_db.shape or levels.size < 2:
        raise MeasureError("sweep needs two or more matching levels and gains")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(drop_db))):
        raise MeasureError("sweep holds non-finite values")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("level does not rise through the sweep")

    reached = np.flatnonzero(drop_db >= target_db)
    if reached.size == 0:
        raise MeasureError(f"gain falls only {drop_db.max():.3f} dB up to {levels[-1]:g} dBm")
    index = reached[0]
    if index == 0:
        raise MeasureError(f"gain has fallen {drop_db[0]:.3f} dB already at the lowest level of {levels[0]:g} dBm")
    fraction = (target_db - drop_db[index - 1]) / (drop_db[index] - drop_db[index - 1])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def input_p1db(pin_dbm, pout_dbm):
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    if pin_dbm.shape != pout_dbm.shape or pin_dbm.size < 2:
        raise MeasureError("sweep needs two or more matching levels and gains")
    return level_at_drop(pin_dbm, (pout_dbm[0] - pin_dbm[0]) - (pout_dbm - pin_dbm))
