import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import report
from measure.compression import fundamental_amplitude, input_p1db, power_dbm
from measure.errors import MeasureError
from measure.model_fit import (
    LARGE_SIGNAL,
    MODES,
    STATES,
    SOURCES,
    all_pass_lag,
    amplitude_at_drop,
    bracket_drop,
    cubic_coefficient,
    cubic_intercept,
    feed_capacitance,
    matched_gate_gain,
    matched_source,
    noise_densities,
    output_share,
    read_parameters,
    two_port_state,
    unit_responses,
    write_parameters,
)
from measure.noise import noise_figure_db
from measure.post_two_tone import intercept
from measure.report import attributed_to, figure, note
from measure.worst import band, value_at
from measure.wrdata import read_columns, read_values

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
CARDS = ROOT / "model"
COMMITTED_NAME = "peggain"
FREQUENCY = 2.5e9
BAND = (2.3e9, 2.7e9)
COMPRESSION_CYCLES = 10
P1DB_CYCLES = 20
SIMULATION_MINUTES = 15
LOAD_OHMS = 50.0
KINDS = ("transistor", "model")


def committed_card(corner):
    return CARDS / f"peggain_lna_{corner}.spice"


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

    # a failed operating point leaves ngspice running on from a wrong one
    errors = [
        line
        for line in (result.stdout + result.stderr).splitlines()
        if re.match(r"\s*error", line, re.I) or "source stepping failed" in line
    ]
    if result.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"ngspice exited with {result.returncode}"
        raise MeasureError(f"{reason}; see {log}", DECKS / deck)
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasureError(f"ngspice wrote no {name}; see {log}", DECKS / deck)


def state_run(folder, deck, settings_file, settings, renames):
    """one run of deck with settings_file holding the .param line settings, each output renamed
    so that the next run of the same deck cannot overwrite it."""
    (folder / settings_file).write_text(f".param {settings}\n")
    simulate(folder, deck, list(renames))
    for name, target in renames.items():
        (folder / name).rename(folder / target)


STATE_LEVELS = {"hg": (1, 0), "mg": (1, 1), "lg": (0, 0)}


def state_levels(state):
    hg_on, mg_on = STATE_LEVELS[state]
    return f"hg_on={hg_on} mg_on={mg_on}"


def phasors(path, names):
    _frequency, *columns = read_columns(path, ["frequency", *(f"{name}_{part}" for name in names for part in ("re", "im"))])
    values = {}
    for index, name in enumerate(names):
        real, imaginary = columns[2 * index], columns[2 * index + 1]
        if real.size != 1:
            raise MeasureError(f"{name} holds {real.size} points, one at 2.5 GHz is expected", path)
        values[name] = complex(real[0], imaginary[0])
    return values


def spot_density(path, name):
    frequency, density = read_columns(path, ["frequency", name])
    with attributed_to(path):
        return float(value_at(frequency, density, FREQUENCY))


# fit

AC_KINDS = ("y11", "y21", "y12", "y22", "coil", "zin")


def small_signal_fit(folder):
    parameters, gate_gains, sources = {}, {}, {}
    feed_path = folder / "block_feed.txt"
    feed = phasors(feed_path, ["y_feed", "y_cin"])
    with attributed_to(feed_path):
        parameters["cfeed"] = feed_capacitance(feed["y_feed"], feed["y_cin"], FREQUENCY)

    values, fits = {}, {}
    for state in STATES:
        path = folder / f"block_ac_{state}.txt"
        values[state] = phasors(path, list(AC_KINDS))
        with attributed_to(path):
            fits[state] = two_port_state({kind: values[state][kind] for kind in AC_KINDS[:4]}, values[state]["coil"], FREQUENCY)

    # m1 carries the same current in every state; high gain, with the switch off, sets it
    parameters["gm1"] = fits["hg"]["gm1"]
    for state, fit in fits.items():
        with attributed_to(folder / f"block_ac_{state}.txt"):
            for name in ("rgs", "cgs", "cf", "rout", "cout"):
                parameters[f"{name}_{state}"] = fit[name]
            parameters[f"share_{state}"] = output_share(fit["forward"], parameters["gm1"])
            parameters[f"lag_{state}"] = all_pass_lag(fit["forward"], FREQUENCY)
            sources[state] = matched_source(values[state]["zin"], FREQUENCY)
            gate_gains[state] = matched_gate_gain(values[state]["zin"], fit["rgs"], fit["cgs"], FREQUENCY)
    return parameters, gate_gains, sources


def small_signal_runs(folder):
    simulate(folder, "block_feed.sp", ["block_feed.txt"])
    for state in STATES:
        state_run(folder, "block_ac.sp", "ac_state.spice", state_levels(state), {"block_ac.txt": f"block_ac_{state}.txt"})


def write_sources(folder, sources):
    lines = [f".param r_match_{state}={resistance:.6e} l_match_{state}={inductance:.6e}" for state, (resistance, inductance) in sources.items()]
    (folder / "matched_sources.spice").write_text("\n".join(lines) + "\n")


# emf near the 1 db point at tt with the matched source, in volts
DRIVE_SCALES = {"hg": 0.1, "mg": 0.13, "lg": 0.18}
# emf amplitudes from small signal to past the 1 db point at every corner, as multiples of the
# state's drive scale. far beyond it the transient stalls in high gain
DRIVE_FACTORS = (0.05, 0.4, 0.6, 0.8, 1.0, 1.3, 1.7)
# where each state's search starts: the 1 db point lay between 0.8 and 1.3 times the scale in
# high gain, between 1.0 and 1.3 in mid gain and between 1.0 and 1.7 in low gain at the five corners
DRIVE_STARTS = {"hg": 4, "mg": 5, "lg": 5}


def echoed_value(path, expected, name):
    values = read_values(path)
    if values.size != 1:
        raise MeasureError(f"holds {values.size} values, one {name} is expected", path)
    if not math.isclose(values[0], expected, rel_tol=1e-4, abs_tol=1e-9):
        raise MeasureError(f"the deck ran at a {name} of {values[0]:g}, {expected:g} was set", path)
    return float(values[0])


def source_settings(source):
    resistance, inductance = source
    return f"r_source={resistance:.6e} l_source={inductance:.6e}"


def compression_point(folder, state, source, index):
    drive = DRIVE_FACTORS[index] * DRIVE_SCALES[state]
    path = folder / f"block_compression_{state}_{index}.txt"
    drive_path = folder / f"block_compression_{state}_{index}_drive.txt"
    settings = f"{state_levels(state)} {source_settings(source)} drive={drive:.9e}"
    renames = {"block_compression.txt": path.name, "block_compression_drive.txt": drive_path.name}
    state_run(folder, "block_compression.sp", "compression_state.spice", settings, renames)

    drive = echoed_value(drive_path, drive, "drive")
    time, voltage = read_columns(path, ["time", "v(rfout)"])
    with attributed_to(path):
        return drive, fundamental_amplitude(time, voltage, FREQUENCY, COMPRESSION_CYCLES)


def compression_cubic(folder, state, source, forward, gate_gain):
    points = {}

    def gain_at(index):
        points[index] = compression_point(folder, state, source, index)
        drive, output = points[index]
        if output <= 0:
            raise MeasureError(f"no output at the drive of {drive:g} V", folder / f"block_compression_{state}_{index}.txt")
        return 20 * math.log10(output / drive)

    indices = bracket_drop(len(DRIVE_FACTORS), DRIVE_STARTS[state], gain_at)
    drives = [points[index][0] for index in indices]
    outputs = [points[index][1] for index in indices]
    with attributed_to(folder / f"block_compression_{state}_{indices[-1]}.txt"):
        amplitude = amplitude_at_drop(drives, outputs)
        return cubic_coefficient(forward, gate_gain, amplitude), amplitude


def output_noise_power(path):
    return spot_density(path, "onoise_spectrum") ** 2


def noise_fit(folder):
    """m1's drain noise and the input noise in high gain, then the switch's output noise and the
    input noise of the other states with m1's drain noise held."""
    densities = {}
    for state in STATES:
        measured = {source: output_noise_power(folder / f"noise_{state}_{source}.txt") for source in SOURCES}
        model = {
            case: {source: output_noise_power(folder / f"model_noise_{state}_{case}_{source}.txt") for source in SOURCES}
            for case in ("quiet", "drain", "input", "output")
        }
        path = folder / f"noise_{state}_matched.txt"
        with attributed_to(path):
            responses = unit_responses(model["quiet"], {case: model[case] for case in ("drain", "input", "output")})
            if state == "hg":
                excess = {source: measured[source] - model["quiet"][source] for source in SOURCES}
                fitted = noise_densities(excess, {name: responses[name] for name in ("drain", "input")})
                densities["drain_noise"] = fitted["drain"]
                densities["output_noise_hg"] = 0.0
            else:
                excess = {
                    source: measured[source] - model["quiet"][source] - densities["drain_noise"] * responses["drain"][source]
                    for source in SOURCES
                }
                fitted = noise_densities(excess, {name: responses[name] for name in ("output", "input")})
                densities[f"output_noise_{state}"] = fitted["output"]
        densities[f"input_noise_{state}"] = fitted["input"]
    return densities


def core_noise_run(folder, state, source):
    renames = {f"noise_{kind}.txt": f"noise_{state}_{kind}.txt" for kind in SOURCES}
    state_run(folder, "block_noise.sp", "noise_state.spice", f"{state_levels(state)} {source_settings(source)}", renames)


def fit(folder, held=None):
    """the card from runs of the core. held gives the large-signal parameters in place of the
    compression fit, for the bench that runs no transient."""
    small_signal_runs(folder)
    parameters, gate_gains, sources = small_signal_fit(folder)
    write_sources(folder, sources)

    # available power at the core's 1 db point behind the matched source, where the p1db
    # comparison starts its search
    p1db_guesses, iip3_implied = {}, {}
    if held is None:
        for state in STATES:
            forward = parameters[f"share_{state}"] * parameters["gm1"]
            parameters[f"gm3_{state}"], amplitude = compression_cubic(folder, state, sources[state], forward, gate_gains[state])
            p1db_guesses[state] = float(power_dbm(amplitude / 2, sources[state][0]))
            intercept_emf = cubic_intercept(forward, parameters[f"gm3_{state}"]) / gate_gains[state]
            iip3_implied[state] = float(power_dbm(intercept_emf / 2, sources[state][0]))
    else:
        parameters.update({name: held[name] for name in LARGE_SIGNAL})

    for state in STATES:
        core_noise_run(folder, state, sources[state])
    parameters["drain_noise"] = 0.0
    for state in STATES:
        parameters[f"output_noise_{state}"] = 0.0
        parameters[f"input_noise_{state}"] = 0.0
    write_parameters(folder / "model_card.spice", parameters)
    model_outputs = [
        f"model_noise_{state}_{case}_{source}.txt" for state in STATES for case in ("quiet", "drain", "input", "output") for source in SOURCES
    ]
    simulate(folder, "model_noise.sp", model_outputs)
    parameters.update(noise_fit(folder))
    write_parameters(folder / "model_card.spice", parameters)
    return parameters, p1db_guesses, iip3_implied


# comparison

def sparameter_columns():
    return [
        f"{quantity}_{kind}_{state}_{unit}"
        for kind in (*KINDS, "committed")
        for state in STATES
        for quantity, unit in (("s21", "db"), ("s21", "deg"), ("s11", "db"), ("s12", "db"), ("s22", "db"))
    ]


def sparameter_table(folder):
    path = folder / "model_sparams.txt"
    names = sparameter_columns()
    frequency, *columns = read_columns(path, ["frequency", *names])
    return path, frequency, dict(zip(names, columns))


def sparameter_figures(folder):
    path, frequency, columns = sparameter_table(folder)
    lines, card_error = [], 0.0
    with attributed_to(path):
        for state in STATES:
            spot = {name: float(value_at(frequency, column, FREQUENCY)) for name, column in columns.items() if f"_{state}_" in name}
            _band_frequency, error = band(frequency, np.abs(columns[f"s21_model_{state}_db"] - columns[f"s21_transistor_{state}_db"]), *BAND)
            lines.append(figure(f"s21_error_{state}_db", abs(spot[f"s21_model_{state}_db"] - spot[f"s21_transistor_{state}_db"])))
            lines.append(figure(f"s21_band_error_{state}_db", float(np.max(error))))
            phase = (spot[f"s21_model_{state}_deg"] - spot[f"s21_transistor_{state}_deg"] + 180) % 360 - 180
            lines.append(figure(f"s21_phase_error_{state}_deg", phase))
            for quantity in ("s21", "s11", "s12", "s22"):
                for kind in KINDS:
                    lines.append(figure(f"{quantity}_{kind}_{state}_db", spot[f"{quantity}_{kind}_{state}_db"]))
            card_error = max(card_error, abs(spot[f"s21_committed_{state}_db"] - spot[f"s21_model_{state}_db"]))
    lines.append(figure("card_error_db", card_error))
    return lines


def compare_noise_run(folder, state):
    renames = {f"noise_{kind}.txt": f"noise_{kind}_{state}.txt" for kind in KINDS}
    state_run(folder, "compare_noise.sp", "compare_noise_state.spice", f"{state_levels(state)} mode={MODES[state]}", renames)


def noise_figure_curve(path):
    frequency, density = read_columns(path, ["frequency", "inoise_spectrum"])
    with attributed_to(path):
        return band(frequency, noise_figure_db(density), *BAND)


def noise_figures(folder):
    lines = []
    for state in STATES:
        curves = {kind: noise_figure_curve(folder / f"noise_{kind}_{state}.txt") for kind in KINDS}
        spot = {kind: value_at(*curves[kind], FREQUENCY) for kind in KINDS}
        lines.append(figure(f"nf_error_{state}_db", abs(spot["model"] - spot["transistor"])))
        lines.append(figure(f"nf_band_error_{state}_db", float(np.max(np.abs(curves["model"][1] - curves["transistor"][1])))))
        lines += [figure(f"nf_{kind}_{state}_db", spot[kind]) for kind in KINDS]
    return lines


# available powers in dbm, spanning the 1 db points of every state at every corner
P1DB_LEVELS_DBM = (-30, -24, -20, -18, -16, -14, -12, -10, -8, -6, -4, -2, 0)


def p1db_outputs(folder, state, index):
    pin_dbm = P1DB_LEVELS_DBM[index]
    path = folder / f"compare_p1db_{state}_{index}.txt"
    power_path = folder / f"compare_p1db_{state}_{index}_power.txt"
    settings = f"{state_levels(state)} mode={MODES[state]} pin_dbm={pin_dbm}"
    renames = {"compare_p1db.txt": path.name, "compare_p1db_power.txt": power_path.name}
    state_run(folder, "compare_p1db.sp", "compare_p1db_level.spice", settings, renames)

    echoed_value(power_path, pin_dbm, "power")
    time, *columns = read_columns(path, ["time", *(f"v({kind}_rfout)" for kind in KINDS)])
    with attributed_to(path):
        return {kind: float(power_dbm(fundamental_amplitude(time, column, FREQUENCY, P1DB_CYCLES), LOAD_OHMS)) for kind, column in zip(KINDS, columns)}


def p1db_state(folder, state, guess_dbm):
    """input p1db of model and transistors, each from the levels that bracket its own 1 db point.

    a level is run once for both, the model's search first from the guess and the transistors'
    from the model's 1 db level, so that the two mostly share their levels.
    """
    levels = np.array(P1DB_LEVELS_DBM, dtype=float)
    outputs = {}

    def gain_of(kind):
        def gain_at(index):
            if index not in outputs:
                outputs[index] = p1db_outputs(folder, state, index)
            return outputs[index][kind] - levels[index]

        return gain_at

    start = int(np.clip(np.searchsorted(levels, guess_dbm), 1, levels.size - 1))
    p1db = {}
    for kind in ("model", "transistor"):
        indices = bracket_drop(levels.size, start, gain_of(kind))
        pout = [outputs[index][kind] for index in indices]
        with attributed_to(folder / f"compare_p1db_{state}_{indices[-1]}.txt"):
            p1db[kind] = input_p1db(levels[indices], pout)
        gain = np.array(pout) - levels[indices]
        start = indices[int(np.flatnonzero(gain[0] - gain >= 1.0)[0])]
    return p1db


def p1db_figures(folder, guesses):
    lines = []
    for state in STATES:
        p1db = p1db_state(folder, state, guesses[state])
        lines.append(figure(f"ip1db_error_{state}_db", abs(p1db["model"] - p1db["transistor"])))
        lines += [figure(f"ip1db_{kind}_{state}_dbm", p1db[kind]) for kind in KINDS]
    return lines


def write_committed(folder, corner):
    path = committed_card(corner)
    if not path.is_file():
        raise MeasureError(f"no committed card for corner {corner}; make cards writes it from a whole sign-off run", path)
    committed = read_parameters(path, COMMITTED_NAME)
    write_parameters(folder / "committed_card.spice", committed, "peggain_committed")
    return committed


def parameter_change_percent(committed, fitted, names=None):
    names = list(fitted) if names is None else names
    changes = [
        abs(committed[name] - fitted[name]) / max(abs(committed[name]), abs(fitted[name])) if committed[name] != fitted[name] else 0.0
        for name in names
    ]
    return 100 * max(changes)


def card_sparameter_figures(folder):
    path = folder / "card_sparams.txt"
    names = [f"s21_{kind}_{state}_db" for kind in ("model", "committed") for state in STATES]
    frequency, *columns = read_columns(path, ["frequency", *names])
    spot = {}
    with attributed_to(path):
        for name, column in zip(names, columns):
            spot[name] = float(value_at(frequency, column, FREQUENCY))
    return [figure("card_error_db", max(abs(spot[f"s21_committed_{state}_db"] - spot[f"s21_model_{state}_db"]) for state in STATES))]


def fitted_notes(corner, parameters, names):
    lines = []
    for state in STATES:
        fitted = ", ".join(f"{name} {parameters[name]:.4g}" for name in names if name.endswith(f"_{state}"))
        lines.append(note(f"fitted at {corner} in {state}, mode {MODES[state]}: {fitted}"))
    fitted_noise = ["drain_noise", *(f"input_noise_{state}" for state in STATES), "output_noise_mg", "output_noise_lg"]
    silent = [name for name in fitted_noise if parameters[name] == 0]
    if silent:
        lines.append(note(f"noise densities held at zero by the fit: {', '.join(silent)}"))
    lines.append(note(f"fitted at {corner} in every state: gm1 {parameters['gm1']:.4g}, cfeed {parameters['cfeed']:.4g}, drain_noise {parameters['drain_noise']:.4g}"))
    return lines


def build(corner):
    folder = report.signoff_dir()
    prepare(folder)
    parameters, p1db_guesses, iip3_implied = fit(folder)
    committed = write_committed(folder, corner)

    simulate(folder, "compare.sp", ["model_sparams.txt"])
    for state in STATES:
        compare_noise_run(folder, state)
    lines = sparameter_figures(folder) + noise_figures(folder)
    lines.append(figure("card_parameter_change_pct", parameter_change_percent(committed, parameters)))

    lines += p1db_figures(folder, p1db_guesses)
    # the intercept that the fitted cubic implies at the gate, as available power behind the
    # matched source, beside the two-tone figure
    lines += [figure(f"iip3_cubic_{state}_dbm", iip3_implied[state]) for state in STATES]

    # two tones at typical only, where the stretch row asks for them
    if corner == "tt":
        simulate(folder, "iip3.sp", ["iip3.txt", "iip3_tone_dbm.txt"])
        lines.append(figure("iip3_lg_dbm", intercept(folder)))

    return lines + fitted_notes(corner, parameters, list(parameters))


def build_card(corner):
    """the small-signal and noise fit alone, against the committed card of the corner, whose
    large-signal parameters it holds."""
    folder = report.signoff_dir()
    prepare(folder)
    committed = write_committed(folder, corner)
    parameters, _guesses, _intercepts = fit(folder, held=committed)

    simulate(folder, "compare_card.sp", ["card_sparams.txt"])
    lines = card_sparameter_figures(folder)
    small_signal = [name for name in parameters if name not in LARGE_SIGNAL]
    lines.append(figure("card_parameter_change_pct", parameter_change_percent(committed, parameters, small_signal)))
    return lines + fitted_notes(corner, parameters, small_signal)


BENCHES = {"model": build, "card": build_card}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    bench = argv[0] if argv else "model"
    if len(argv) > 1 or bench not in BENCHES:
        print(f"error: expected no argument or one of {', '.join(BENCHES)}, got {' '.join(argv)}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        print("error: SIGNOFF_CORNER is not set", file=sys.stderr)
        return 1
    return report.run(BENCHES[bench], corner)


if __name__ == "__main__":
    sys.exit(main())
