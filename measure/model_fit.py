import math
from pathlib import Path

import numpy as np

from measure.errors import MeasureError
from measure.textfile import parse_number, read_lines

MODEL_NAME = "peggain_fit"
MODULE_NAME = "peggain_lna"
PARAMETERS = (
    "cgs_hg",
    "rgs_hg",
    "cgs_lg",
    "rgs_lg",
    "gm1",
    "gm3",
    "share_hg",
    "share_lg",
    "rout_hg",
    "cout_hg",
    "rout_lg",
    "cout_lg",
    "noise_density",
)
LARGEST_SHARE = 1.5
CUBIC_TOLERANCE = 0.01


def angular_frequency(frequency):
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency} Hz is not finite and positive")
    return 2 * math.pi * frequency


def checked_complex(value, name):
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasureError(f"{name} {value} is not finite")
    return value


def input_branch(z_in, frequency):
    omega = angular_frequency(frequency)
    z_in = checked_complex(z_in, "input impedance")
    if z_in.real <= 0:
        raise MeasureError(f"input impedance {z_in} ohm has no positive real part")
    if z_in.imag >= 0:
        raise MeasureError(f"input impedance {z_in} ohm is not capacitive")
    return z_in.real, -1 / (omega * z_in.imag)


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


def output_share(short_circuit_current, gm1, v_gate):
    available = gm1 * abs(checked_complex(v_gate, "gate voltage"))
    if not (math.isfinite(available) and available > 0):
        raise MeasureError(f"drain current {available} A from gm1 and the gate voltage is not positive")
    share = abs(checked_complex(short_circuit_current, "output current")) / available
    if not 0 < share <= LARGEST_SHARE:
        raise MeasureError(f"output share {share:.4g} lies outside (0, {LARGEST_SHARE}]")
    return share


def output_branch(y_out, frequency):
    omega = angular_frequency(frequency)
    y_out = checked_complex(y_out, "output admittance")
    if y_out.real <= 0:
        raise MeasureError(f"output admittance {y_out} S has no positive real part")
    if y_out.imag < 0:
        raise MeasureError(f"output admittance {y_out} S is inductive")
    return 1 / y_out.real, y_out.imag / omega


def cubic_term(gate_amplitudes, output_amplitudes, gm1):
    amplitude = np.asarray(gate_amplitudes, dtype=float)
    output = np.asarray(output_amplitudes, dtype=float)
    if amplitude.ndim != 1 or amplitude.shape != output.shape or amplitude.size < 3:
        raise MeasureError("cubic fit needs three or more matching gate and output amplitudes")
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(output))):
        raise MeasureError("cubic fit data hold non-finite values")
    if not (math.isfinite(gm1) and gm1 > 0):
        raise MeasureError(f"gm1 {gm1} S must be finite and positive")
    if amplitude[0] <= 0 or np.any(np.diff(amplitude) <= 0):
        raise MeasureError("gate amplitude does not increase through the sweep")

    # the output may be a current or a voltage across a linear load: only the bend of
    # its fundamental against the linear term sets gm3
    basis = np.vstack([amplitude, amplitude**3]).T
    (linear, cubic), *_ = np.linalg.lstsq(basis, output, rcond=None)
    if linear <= 0:
        raise MeasureError("cubic fit found no positive linear gain")

    deviation = np.max(np.abs(basis @ (linear, cubic) - output))
    if deviation > CUBIC_TOLERANCE * np.max(np.abs(output)):
        raise MeasureError(
            f"cubic fit misses the output amplitude by {deviation:.3g}, "
            f"more than {CUBIC_TOLERANCE:.0%} of the largest"
        )
    return float(gm1 * cubic / (0.75 * linear))


def noise_density(input_noise_density):
    if not (math.isfinite(input_noise_density) and input_noise_density > 0):
        raise MeasureError(f"input noise density {input_noise_density} V/rtHz is not finite and positive")
    return input_noise_density**2


def write_parameters(path, parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    unknown = [name for name in parameters if name not in PARAMETERS]
    if missing or unknown:
        raise MeasureError(f"parameters missing {missing}, unknown {unknown}")
    for name in PARAMETERS:
        if not math.isfinite(parameters[name]):
            raise MeasureError(f"parameter {name} = {parameters[name]} is not finite")

    lines = [f".model {MODEL_NAME} {MODULE_NAME}"]
    lines += [f"+ {name}={parameters[name]:.6e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    parameters = {}
    started = False
    for number, text in enumerate(read_lines(path), start=1):
        text = text.strip()
        if not text:
            continue

        if not started:
            tokens = text.split()
            if [token.lower() for token in tokens[:3]] != [".model", MODEL_NAME, MODULE_NAME]:
                raise MeasureError(f"expected '.model {MODEL_NAME} {MODULE_NAME}'", path, number)
            started = True
            tokens = tokens[3:]
        elif text.startswith("+"):
            tokens = text[1:].split()
        else:
            raise MeasureError("expected a continuation line starting with '+'", path, number)

        for token in tokens:
            name, value = parameter_value(token, parameters, path, number)
            parameters[name] = value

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
