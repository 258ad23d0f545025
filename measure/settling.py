import numpy as np

from measure.errors import MeasureError
from measure.fourier import checked_record, cycle_phasors, resample_cycles, whole_cycles
from measure.wrdata import read_columns

# a mode pin that moves less than this has not been toggled
MIN_SWING_V = 0.1

# a record shows arrival when it runs this long past the edge and every slow node ends
# within the tolerance of its level in the reference run
SLOW_NODES = ("vsw", "nsw", "vcas", "vb", "vload")
MIN_RECORD_S = 300e-9
NODE_TOLERANCE_V = 2e-3
NODE_CYCLES = 50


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


def node_level(time, voltage, frequency, cycles=NODE_CYCLES):
    time, voltage = checked_record(time, voltage)
    available = whole_cycles(time, frequency)
    if available < cycles:
        raise MeasureError(f"record holds {available} whole cycles, {cycles} are needed for a node level")
    start = time[-1] - cycles / frequency
    return float(resample_cycles(time, voltage, frequency, start, cycles).mean())


def read_nodes(path, names=SLOW_NODES):
    columns = read_columns(path, ["time", *names])
    return columns[0], dict(zip(names, columns[1:]))


def check_arrival(time, edge, nodes, final_time, final_nodes, frequency, envelope_end=None):
    # settle_time already keeps every cycle after the settling time within the band, so the
    # remaining proof is the length of the record and the levels of the slow nodes at its end
    time = np.asarray(time, dtype=float)
    if envelope_end is not None and abs(time[-1] - envelope_end) > 1e-12:
        raise MeasureError(
            f"node record ends at {time[-1] * 1e9:.3f} ns, envelope record at {envelope_end * 1e9:.3f} ns"
        )
    if time[-1] - edge < MIN_RECORD_S:
        raise MeasureError(
            f"record ends {(time[-1] - edge) * 1e9:.1f} ns after the edge, "
            f"{MIN_RECORD_S * 1e9:.0f} ns are needed to show arrival"
        )
    if set(nodes) != set(final_nodes):
        raise MeasureError(f"record probes {sorted(nodes)}, reference run probes {sorted(final_nodes)}")

    offsets = {}
    for name, voltage in nodes.items():
        offsets[name] = node_level(time, voltage, frequency) - node_level(final_time, final_nodes[name], frequency)
    worst = max(offsets, key=lambda name: abs(offsets[name]))
    if abs(offsets[worst]) > NODE_TOLERANCE_V:
        raise MeasureError(
            f"{worst} ends {offsets[worst] * 1e3:+.2f} mV from its level in the reference run, "
            f"more than {NODE_TOLERANCE_V * 1e3:g} mV, so the record has not shown arrival"
        )
    return worst, offsets[worst]
