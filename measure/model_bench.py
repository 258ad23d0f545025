import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import report
from measure.compression import fundamental_amplitude
from measure.errors import MeasureError
from measure.model_fit import (
    cubic_term,
    gate_voltage,
    input_branch,
    noise_density,
    output_branch,
    output_share,
    transconductance,
    write_parameters,
)
from measure.post_two_tone import intercept
from measure.report import attributed_to, figure, note
from measure.worst import value_at
from measure.wrdata import read_columns

DECKS = Path(__file__).resolve().parents[1] / "benches" / "model"
FREQUENCY = 2.5e9
MODES = ("hg", "lg")
CUBIC_DRIVES = 6
CUBIC_CYCLES = 10
SIMULATION_MINUTES = 10


# simulation

def prepare(folder):
    for variable, name in (("SIGNOFF_HEADER", "signoff_header.spice"), ("SIGNOFF_NETLIST", "signoff_cells.spice")):
        source = os.environ.get(variable)
        if not source:
            raise MeasureError(f"{variable} is not set")
        if not Path(source).is_file():
            raise MeasureError("file not found", Path(source))
        shutil.copyfile(source, folder / name)


def simulate(folder, deck, outputs):
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = folder / f"{Path(deck).stem}.log"
    try:
        result = subprocess.run(
            ["ngspice", "-b", str(DECKS / deck)],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=SIMULATION_MINUTES * 60,
        )
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice did not finish in {SIMULATION_MINUTES} minutes", DECKS / deck) from None
    log.write_text(result.stdout + result.stderr)

    errors = [line for line in (result.stdout + result.stderr).splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"ngspice exited with {result.returncode}"
        raise MeasureError(f"{reason}; see {log}", DECKS / deck)
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasureError(f"ngspice wrote no {name}; see {log}", DECKS / deck)


def phasors(path, names):
    _frequency, *columns = read_columns(path, ["frequency", *(f"{name}_{part}" for name in names for part in ("re", "im"))])
    values = {}
    for index, name in enumerate(names):
        real, imaginary = columns[2 * index], columns[2 * index + 1]
        if real.size != 1:
            raise MeasureError(f"{name} holds {real.size} points, one at 2.5 GHz is expected", path)
        values[name] = complex(real[0], imaginary[0])
    return values


# fit

def small_signal_fit(folder):
    path = folder / "block_ac.txt"
    names = [f"{kind}_{mode}" for kind in ("in", "sc", "coil", "gate", "out") for mode in MODES]
    values = phasors(path, names)

    parameters = {}
    gates = {}
    with attributed_to(path):
        for mode in MODES:
            rgs, cgs = input_branch(1 / values[f"in_{mode}"], FREQUENCY)
            parameters[f"rgs_{mode}"], parameters[f"cgs_{mode}"] = rgs, cgs
            gates[mode] = gate_voltage(1.0, rgs, cgs, FREQUENCY)
            parameters[f"rout_{mode}"], parameters[f"cout_{mode}"] = output_branch(values[f"out_{mode}"], FREQUENCY)

        # drain current of m1: what leaves through the source coil, less what the gate takes in
        drain = values["coil_hg"] - values["gate_hg"]
        parameters["gm1"] = transconductance(drain, gates["hg"])
        for mode in MODES:
            parameters[f"share_{mode}"] = output_share(values[f"sc_{mode}"], parameters["gm1"], gates[mode])

    noise_path = folder / "block_noise.txt"
    frequency, density = read_columns(noise_path, ["frequency", "inoise_spectrum"])
    with attributed_to(noise_path):
        parameters["noise_density"] = noise_density(value_at(frequency, density, FREQUENCY))
    return parameters


def cubic_fit(folder, parameters):
    path = folder / "block_cubic.txt"
    outputs = [f"v(x{index}.rfout)" for index in range(CUBIC_DRIVES)]
    gates = [f"v(x{index}.g1)" for index in range(CUBIC_DRIVES)]
    columns = read_columns(path, ["time", *outputs, *gates])
    time = columns[0]

    with attributed_to(path):
        output = [fundamental_amplitude(time, column, FREQUENCY, CUBIC_CYCLES) for column in columns[1 : 1 + CUBIC_DRIVES]]
        g1 = [fundamental_amplitude(time, column, FREQUENCY, CUBIC_CYCLES) for column in columns[1 + CUBIC_DRIVES :]]
        across_cgs = abs(gate_voltage(1.0, parameters["rgs_lg"], parameters["cgs_lg"], FREQUENCY))
        return cubic_term(np.array(g1) * across_cgs, np.array(output), parameters["gm1"])


# comparison

def comparison(folder):
    path = folder / "model_s21.txt"
    names = ["s21_transistor_hg_db", "s21_model_hg_db", "s21_transistor_lg_db", "s21_model_lg_db"]
    frequency, *columns = read_columns(path, ["frequency", *names])
    with attributed_to(path):
        return {name: float(value_at(frequency, column, FREQUENCY)) for name, column in zip(names, columns)}


def build(corner):
    folder = report.signoff_dir()
    prepare(folder)

    simulate(folder, "block_ac.sp", ["block_ac.txt", "block_noise.txt"])
    parameters = small_signal_fit(folder)
    simulate(folder, "block_cubic.sp", ["block_cubic.txt"])
    parameters["gm3"] = cubic_fit(folder, parameters)
    write_parameters(folder / "model_card.spice", parameters)

    simulate(folder, "compare.sp", ["model_s21.txt"])
    s21 = comparison(folder)
    lines = [
        figure("s21_error_hg_db", abs(s21["s21_model_hg_db"] - s21["s21_transistor_hg_db"])),
        figure("s21_error_lg_db", abs(s21["s21_model_lg_db"] - s21["s21_transistor_lg_db"])),
        figure("s21_model_hg_db", s21["s21_model_hg_db"]),
        figure("s21_model_lg_db", s21["s21_model_lg_db"]),
        figure("s21_transistor_hg_db", s21["s21_transistor_hg_db"]),
        figure("s21_transistor_lg_db", s21["s21_transistor_lg_db"]),
    ]

    # two tones at typical only, where the stretch row asks for them
    if corner == "tt":
        simulate(folder, "iip3.sp", ["iip3.txt", "iip3_tone_dbm.txt"])
        lines.append(figure("iip3_lg_dbm", intercept(folder)))

    fitted = ", ".join(f"{name} {value:.4g}" for name, value in parameters.items())
    lines.append(note(f"fitted at {corner}: {fitted}"))
    return lines


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        print("error: SIGNOFF_CORNER is not set", file=sys.stderr)
        return 1
    return report.run(build, corner)


if __name__ == "__main__":
    sys.exit(main())
