import math
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from measure.errors import MeasureError
from measure.textfile import parse_number, read_lines

MODEL_NAME = "peggain_fit"
MODULE_NAME = "peggain_lna"
STATES = ("hg", "mg", "lg")
MODES = {"hg": 1, "mg": 2, "lg": 0}
STATE_PARAMETERS = (
    "rgs",
    "cgs",
    "cf",
    "share",
    "lag",
    "gm3",
    "rout",
    "cout",
    "output_noise",
    "input_noise",
)
PARAMETERS = ("gm1", "cfeed", "drain_noise", *(f"{name}_{state}" for state in STATES for name in STATE_PARAMETERS))
# the parameters that only a transient sees, fitted from the compression runs
LARGE_SIGNAL = tuple(f"gm3_{state}" for state in STATES)
LARGEST_SHARE = 1.5
SOURCES = ("matched", "open")
# the densities that the model's noise deck sets in turn
UNIT_DENSITIES = {"drain": 1e-22, "output": 1e-22, "input": 1e-24}


def angular_frequency(frequency):
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency} Hz is not finite and positive")
    return 2 * math.pi * frequency


def checked_complex(value, name):
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasureError(f"{name} {value} is not finite")
    return value


# small signal

def feedback_capacitance(y12, frequency):
    y12 = checked_complex(y12, "reverse admittance")
    if y12.imag >= 0:
        raise MeasureError(f"reverse admittance {y12} S is not that of a capacitance from out to in")
    return -y12.imag / angular_frequency(frequency)


def input_branch(z_in, frequency):
    omega = angular_frequency(frequency)
    z_in = checked_complex(z_in, "input impedance")
    if z_in.real <= 0:
        raise MeasureError(f"input impedance {z_in} ohm has no positive real part")
    if z_in.imag >= 0:
        raise MeasureError(f"input impedance {z_in} ohm is not capacitive")
    return z_in.real, -1 / (omega * z_in.imag)


def output_branch(y_out, frequency):
    omega = angular_frequency(frequency)
    y_out = checked_complex(y_out, "output admittance")
    if y_out.real <= 0:
        raise MeasureError(f"output admittance {y_out} S has no positive real part")
    if y_out.imag < 0:
        raise MeasureError(f"output admittance {y_out} S is inductive")
    return 1 / y_out.real, y_out.imag / omega


def gate_voltage(v_in, rgs, cgs, frequency):
    z_gate = 1 / (1j * angular_frequency(frequency) * cgs)
    return v_in * z_gate / (rgs + z_gate)


def transconductance(drain_current, v_gate):
    if abs(checked_complex(v_gate, "gate voltage")) == 0:
        raise MeasureError("gate voltage is zero")
    gm1 = abs(checked_complex(drain_current, "drain current")) / abs(v_gate)
    if not (math.isfinite(gm1) and gm1 > 0):
        raise MeasureError(f"transconductance {gm1} S is not finite and positive")
    return gm1


def output_share(forward, gm1):
    share = abs(checked_complex(forward, "forward transconductance")) / gm1
    if not 0 < share <= LARGEST_SHARE:
        raise MeasureError(f"output share {share:.4g} lies outside (0, {LARGEST_SHARE}]")
    return share


def all_pass_lag(forward, frequency):
    # (1 - s lag) / (1 + s lag) gives a phase of -2 atan(omega lag), a lag of up to 180 degrees
    phase = math.atan2(checked_complex(forward, "forward transconductance").imag, forward.real)
    if phase > 0:
        raise MeasureError(f"forward phase {math.degrees(phase):.1f} degrees leads, which an all-pass cannot give")
    return math.tan(-phase / 2) / angular_frequency(frequency)


def two_port_state(y, coil_current, frequency):
    """y11, y12, y21 and y22 of the core with its source coil, g1 to out, in one state."""
    omega = angular_frequency(frequency)
    cf = feedback_capacitance(y["y12"], frequency)
    feedback = 1j * omega * cf

    # out at ac ground: the input branch and the forward path without the feedback capacitance
    rgs, cgs = input_branch(1 / (checked_complex(y["y11"], "y11") - feedback), frequency)
    rout, cout = output_branch(checked_complex(y["y22"], "y22") - feedback, frequency)
    v_gate = gate_voltage(1.0, rgs, cgs, frequency)
    forward = (checked_complex(y["y21"], "y21") + feedback) / v_gate

    # drain current of m1: what leaves through the source coil, less what the gate takes in
    drain = checked_complex(coil_current, "source coil current") - y["y11"]
    return {
        "rgs": rgs,
        "cgs": cgs,
        "cf": cf,
        "rout": rout,
        "cout": cout,
        "forward": forward,
        "gm1": transconductance(drain, v_gate),
    }


def matched_source(z_in, frequency):
    """resistance and inductance of a source conjugate to a capacitive input."""
    z_in = checked_complex(z_in, "loaded input impedance")
    if z_in.real <= 0 or z_in.imag >= 0:
        raise MeasureError(f"loaded input impedance {z_in} ohm is not a lossy capacitance")
    return z_in.real, -z_in.imag / angular_frequency(frequency)


# noise

def feed_capacitance(y_core, y_cin, frequency):
    """capacitance at gate_feed beside cin, from both admittances with rfin at ac ground."""
    extra = (checked_complex(y_core, "gate_feed admittance") - checked_complex(y_cin, "cin admittance")).imag
    if extra < 0:
        raise MeasureError(f"gate_feed holds {extra:.3g} S less susceptance than cin alone")
    return extra / angular_frequency(frequency)


def unit_responses(quiet, responses):
    """output noise power per unit density of each source, from the model's runs."""
    rows = {}
    for name, powers in responses.items():
        rows[name] = {}
        for source in SOURCES:
            values = (quiet[source], powers[source])
            if not all(math.isfinite(value) and value >= 0 for value in values):
                raise MeasureError(f"model output noise with the {source} source holds a negative or non-finite value")
            rows[name][source] = (powers[source] - quiet[source]) / UNIT_DENSITIES[name]
    return rows


def noise_densities(excess, responses):
    """the two densities whose responses add up to the excess noise with both sources.

    excess holds the output noise power density (V^2/Hz) of the transistors above the model's
    without those two sources, and responses the model's output per unit density of each.
    the densities are found by non-negative least squares, so where an exact fit would need a
    negative density, that source is left out and the other is fitted to both sources.
    """
    names = list(responses)
    if len(names) != 2:
        raise MeasureError(f"two sources are fitted from two source impedances, not {len(names)}")
    for source in SOURCES:
        if not (math.isfinite(excess[source]) and excess[source] > 0):
            raise MeasureError(f"transistors' output noise with the {source} source is not above the model's own")
    matrix = np.array([[responses[name][source] for name in names] for source in SOURCES])
    if abs(np.linalg.det(matrix)) <= 1e-9 * np.max(np.abs(matrix)) ** 2:
        raise MeasureError(f"the two source impedances see {names[0]} and {names[1]} noise alike, so neither can be told apart")

    # each source's equation relative to its own excess, so that both weigh alike
    weights = np.array([1 / excess[source] for source in SOURCES])
    scale = np.max(np.abs(matrix), axis=0)
    solution, _residual = nnls(matrix * weights[:, None] / scale, np.ones(len(SOURCES)))
    values = solution / scale
    if not np.any(values > 0):
        raise MeasureError("noise fit found no positive density")
    return {name: float(value) for name, value in zip(names, values)}


# compression

def amplitude_at_drop(amplitudes, outputs, drop_db=1.0):
    """drive amplitude at which output over drive has fallen drop_db below the first point's."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != outputs.shape or amplitudes.size < 3:
        raise MeasureError("compression fit needs three or more matching drive and output amplitudes")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(outputs)) and np.all(outputs > 0)):
        raise MeasureError("compression fit data hold non-finite or non-positive values")
    if amplitudes[0] <= 0 or np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("drive amplitude does not increase through the sweep")

    gain_db = 20 * np.log10(outputs / amplitudes)
    fall = gain_db[0] - gain_db
    reached = np.flatnonzero(fall >= drop_db)
    if reached.size == 0:
        raise MeasureError(f"output falls only {fall.max():.3f} dB up to a drive of {amplitudes[-1]:g} V")
    index = reached[0]
    if index == 0:
        raise MeasureError("output has fallen already at the first drive")

    # interpolated on a log scale of drive, like the levels of a power sweep
    low, high = np.log(amplitudes[index - 1]), np.log(amplitudes[index])
    fraction = (drop_db - fall[index - 1]) / (fall[index] - fall[index - 1])
    return float(np.exp(low + fraction * (high - low)))


def bracket_drop(count, start, gain_at, drop_db=1.0):
    """indices of a rising sweep of count levels at which gain_at must be run to bracket the first
    fall of drop_db below the gain at index 0, stepping from start down or up one level at a time.

    gain_at(index) is called once for each index it is given, index 0 first. the levels returned
    are 0, the first that has fallen drop_db and the one below it, with any passed on the way.
    """
    if count < 2:
        raise MeasureError(f"a sweep of {count} levels cannot bracket a drop")
    if not 0 < start < count:
        raise MeasureError(f"search starts at level {start}, outside 1 to {count - 1}")
    gains = {0: float(gain_at(0))}

    def fallen(index):
        if index not in gains:
            gains[index] = float(gain_at(index))
        if not math.isfinite(gains[index]):
            raise MeasureError(f"gain at level {index} is {gains[index]}")
        return gains[0] - gains[index] >= drop_db

    index = start
    if fallen(index):
        while index > 1 and fallen(index - 1):
            index -= 1
    else:
        while not fallen(index):
            index += 1
            if index == count:
                raise MeasureError(f"gain falls only {gains[0] - min(gains.values()):.3f} dB up to the last level")
    return sorted(gains)


def matched_gate_gain(z_in, rgs, cgs, frequency):
    """gate voltage of the model per volt of emf behind the conjugate of its loaded input."""
    z_in = checked_complex(z_in, "loaded input impedance")
    return abs(z_in / (2 * z_in.real) * gate_voltage(1.0, rgs, cgs, frequency))


def cubic_coefficient(forward, gate_gain, amplitude_1db, drop_db=1.0):
    """gm3 of the current forward v - gm3 v^3 into out that puts the model's 1 db point at the
    core's drive.

    forward is share times gm1, the transconductance from the voltage across cgs to out. for
    v = V cos, the fundamental is (forward - 0.75 gm3 V^2) V, so the gate amplitude V at the drop
    fixes gm3 / forward. that amplitude lies below the peak of the cubic, where the model holds
    its current.
    """
    if not all(math.isfinite(value) and value > 0 for value in (forward, gate_gain, amplitude_1db)):
        raise MeasureError("cubic fit needs a positive transconductance, gate gain and drive")
    gate = gate_gain * amplitude_1db
    return forward * (1 - 10 ** (-drop_db / 20)) / (0.75 * gate**2)


def cubic_intercept(forward, gm3):
    """gate amplitude at which the third-order product of forward v - gm3 v^3 meets the fundamental."""
    if not all(math.isfinite(value) and value > 0 for value in (forward, gm3)):
        raise MeasureError("cubic intercept needs a positive transconductance and gm3")
    return math.sqrt(4 * forward / (3 * gm3))


# cards

def write_parameters(path, parameters, model_name=MODEL_NAME, comments=()):
    missing = [name for name in PARAMETERS if name not in parameters]
    unknown = [name for name in parameters if name not in PARAMETERS]
    if missing or unknown:
        raise MeasureError(f"parameters missing {missing}, unknown {unknown}")
    for name in PARAMETERS:
        if not math.isfinite(parameters[name]):
            raise MeasureError(f"parameter {name} = {parameters[name]} is not finite")

    lines = [f"* {comment}" for comment in comments]
    lines.append(f".model {model_name} {MODULE_NAME}")
    lines += [f"+ {name}={parameters[name]:.6e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path, model_name=MODEL_NAME):
    parameters = {}
    started = False
    for number, text in enumerate(read_lines(path), start=1):
        text = text.strip()
        if not text or (text.startswith("*") and not started):
            continue

        if not started:
            tokens = text.split()
            if [token.lower() for token in tokens[:3]] != [".model", model_name, MODULE_NAME]:
                raise MeasureError(f"expected '.model {model_name} {MODULE_NAME}'", path, number)
            started = True
            tokens = tokens[3:]
        elif text.startswith("+"):
            tokens = text[1:].split()
        else:
            raise MeasureError("expected a continuation line starting with '+'", path, number)

        for token in tokens:
            name, value = parameter_value(token, parameters, path, number)
            parameters[name] = value

    if not started:
        raise MeasureError(f"no '.model {model_name} {MODULE_NAME}' card", path)
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"card lacks {', '.join(missing)}", path)
    return parameters


def parameter_value(token, parameters, path, line):
    name, equals, value = token.partition("=")
    name = name.lower()
    if not equals or name not in PARAMETERS:
        raise MeasureError(f"'{token}' is not a model parameter", path, line)
    if name in parameters:
        raise MeasureError(f"{name} is given twice", path, line)
    return name, parse_number(value, path, line)
