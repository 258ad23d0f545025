import numpy as np

from measure.errors import MeasureError
from measure.fourier import checked_record, cycle_phasors, resample_cycles, whole_cycles

# a mode pin that moves less than this has not been toggled
MIN_SWING_V = 0.1


def envelope(time, voltage, frequency):
    time, voltage = checked_record(time, voltage)
    cycles = whole_cycles(time, frequency)
    if cycles < 1:
        raise MeasureError("record is shorter than one carrier cycle")
    amplitudes = np.abs(cycle_phasors(resample_cycles(time, voltage, frequency, time[0], cycles)))
    centres = time[0] + (np.arange(cycles) + 0.5) / frequency
    return centres, amplitudes


def final_envelope(time, voltage, frequency, cycles=50):
    amplitudes = envelope(time, voltage, frequency)[1]
    if amplitudes.size < cycles:
        raise MeasureError(f"record holds {amplitudes.size} whole cycles, {cycles} are needed")
    return float(amplitudes[-cycles:].mean())


def toggle_time(time, control):
    time, control = checked_record(time, control)
    swing = control[-1] - control[0]
    if abs(swing) < MIN_SWING_V:
        raise MeasureError(f"control moves only {swing:.3g} V from start to end, no toggle found")
    middle = control[0] + swing / 2
    crossed = np.flatnonzero((control - middle) * np.sign(swing) >= 0)
    index = crossed[0]
    fraction = (middle - control[index - 1]) / (control[index] - control[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def settle_time(times, envelope, final, t_toggle, tolerance_db=0.5):
    times = np.asarray(times, dtype=float)
    amplitudes = np.asarray(envelope, dtype=float)
    if final <= 0 or not np.isfinite(final):
        raise MeasureError(f"final envelope {final!r} is not a positive number")
    if times.shape != amplitudes.shape or not np.all(np.isfinite(amplitudes)):
        raise MeasureError("envelope and its times differ in shape or hold non-finite values")
    first = int(np.searchsorted(times, t_toggle))
    if first == times.size:
        raise MeasureError("no envelope cycle after the toggle")

    # distance from the final value
    error_db = np.abs(20.0 * np.log10(np.maximum(amplitudes, 1e-30) / final))
    outside = first + np.flatnonzero(error_db[first:] > tolerance_db)
    if outside.size == 0:
        raise MeasureError(
            f"envelope is within {tolerance_db:g} dB of its final value from the first cycle "
            "after the toggle, which is faster or smaller than this measure resolves"
        )
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError(
            f"envelope is still {error_db[-1]:.2f} dB from its final value at the end of the record"
        )

    # band entry between the last outside cycle and the next
    fraction = (error_db[last] - tolerance_db) / (error_db[last] - error_db[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t_toggle)


def settled_after_edge(time, rfout, control, final, frequency, tolerance_db=0.5):
    edge = toggle_time(time, control)
    centres, amplitudes = envelope(time, rfout, frequency)
    return settle_time(centres, amplitudes, final, edge, tolerance_db), edge
