import argparse
import shutil
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter

from measure.compression import fundamental_amplitude, power_dbm
from measure.errors import MeasureError
from measure.model_bench import sparameter_columns
from measure.noise import noise_figure_db
from measure.post_p1db import CYCLES, LOAD_OHMS
from measure.post_sparams import BAND_START, BAND_STOP, WIDE_START, WIDE_STOP
from measure.report import attributed_to, ghz
from measure.settling import envelope, final_envelope, toggle_time
from measure.touchstone import read_network, require_reference
from measure.twoport import s11_db, s21_db
from measure.worst import SLACK_HZ
from measure.wrdata import read_columns, read_values

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "peggain.limits.toml"
CARRIER = 2.5e9
BAND_CORNERS = ("tt", "ss_hot", "ff_cold")
COMPRESSION_CORNERS = ("tt", "ss_cold")
MODES = {"hg": "High-gain", "lg": "Low-gain"}
MODE_WORDS = {"hg": "high gain", "mg": "mid gain", "lg": "low gain"}
MODEL_COLUMNS = ("frequency", *sparameter_columns())

WIDTH_IN = 6.4
HEIGHT_IN = 4.0
DPI = 100
COLOURS = {
    "tt": "tab:blue",
    "ss_hot": "tab:red",
    "ss_cold": "tab:purple",
    "ff_cold": "tab:green",
    "fs_hot": "tab:brown",
}
MODE_COLOURS = {"hg": "tab:blue", "lg": "tab:orange"}
STANDBY_CORNERS = ("tt", "ss_hot", "ss_cold", "fs_hot", "ff_cold")
STATE_WORDS = {"hg": "high gain", "mid": "mid gain", "lg": "low gain"}
STATE_COLOURS = {"hg": "tab:blue", "mid": "tab:green", "lg": "tab:orange"}
LIMIT_STYLE = {"color": "0.25", "linestyle": ":", "linewidth": 1.2}


def spec_limit(name, bound):
    try:
        with LIMITS.open("rb") as file:
            rows = tomllib.load(file).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read limits ({error})", LIMITS) from error
    for row in rows:
        if row.get("name") == name and bound in row:
            return float(row[bound])
    raise MeasureError(f"no spec row '{name}' with a {bound} limit", LIMITS)


def load_network(path, start, stop):
    network = read_network(path)
    require_reference(network, path)
    if network.f[0] > start + SLACK_HZ or network.f[-1] < stop - SLACK_HZ:
        raise MeasureError(
            f"sweep runs from {ghz(network.f[0])} to {ghz(network.f[-1])}, "
            f"short of {ghz(start)} to {ghz(stop)}",
            path,
        )
    return network


def read_model_table(path):
    return read_columns(path, MODEL_COLUMNS)


def new_figure(title, footer, columns=1):
    figure = Figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes = figure.subplots(1, columns, squeeze=False)[0]
    for panel in axes:
        panel.grid(True, color="0.88", linewidth=0.6)
        panel.tick_params(labelsize=8)
    figure.suptitle(title, fontsize=11)
    figure.text(0.99, 0.01, footer, ha="right", va="bottom", fontsize=7, color="0.4")
    return figure, axes


def finish(figure):
    # fixed margins, because tight_layout measures every text on the figure, which triples the
    # drawing time, and the figure size never changes
    figure.subplots_adjust(left=0.1, right=0.97, bottom=0.15, top=0.89, wspace=0.32)
    return figure


def set_labels(panel, xlabel, ylabel):
    panel.set_xlabel(xlabel, fontsize=9)
    panel.set_ylabel(ylabel, fontsize=9)


def log_axis(panel):
    panel.set_xscale("log")
    panel.xaxis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}"))


def footer_text(source, corners):
    return ", ".join([source, *corners])


# band plots, one panel a mode

def band_figure(run, source, title, quantity, name, limits):
    figure, axes = new_figure(title, footer_text(source, BAND_CORNERS), columns=2)
    for panel, (mode, words) in zip(axes, MODES.items()):
        for corner in BAND_CORNERS:
            network = load_network(run / "sparams" / corner / f"{mode}_band.s2p", BAND_START, BAND_STOP)
            panel.plot(network.f / 1e9, quantity(network), color=COLOURS[corner], label=corner)
        if limits.get(mode) is not None:
            panel.axhline(limits[mode], **LIMIT_STYLE, label=f"limit, {limits[mode]:g} dB")
        panel.set_xlim(BAND_START / 1e9, BAND_STOP / 1e9)
        set_labels(panel, "Frequency, GHz", f"{words} {name}, dB")
        panel.legend(fontsize=7)
    return finish(figure)


def s21_band(run, source):
    limits = {"hg": spec_limit("gain_hg", "min")}
    return band_figure(run, source, "Forward gain, 2.3 to 2.7 GHz", s21_db, "S21", limits)


def s11_band(run, source):
    limits = {"hg": spec_limit("s11_hg", "max"), "lg": spec_limit("s11_lg", "max")}
    return band_figure(run, source, "Input match, 2.3 to 2.7 GHz", s11_db, "S11", limits)


def s21_wide(run, source):
    figure, (panel,) = new_figure("Forward gain, 0.1 to 20 GHz", footer_text(source, ["tt"]))
    for mode in MODES:
        network = load_network(run / "sparams" / "tt" / f"{mode}_wide.s2p", WIDE_START, WIDE_STOP)
        panel.plot(network.f / 1e9, s21_db(network), color=MODE_COLOURS[mode], label=MODE_WORDS[mode])
    panel.axvspan(BAND_START / 1e9, BAND_STOP / 1e9, color="0.9", label="2.3 to 2.7 GHz")
    log_axis(panel)
    panel.set_xlim(WIDE_START / 1e9, WIDE_STOP / 1e9)
    set_labels(panel, "Frequency, GHz", "S21, dB")
    panel.legend(title="tt", fontsize=8, title_fontsize=8)
    return finish(figure)


def noise_figure(run, source):
    figure, (panel,) = new_figure("High-gain noise figure", footer_text(source, BAND_CORNERS))
    for corner in BAND_CORNERS:
        path = run / "noise" / corner / "noise_hg.txt"
        frequency, density = read_columns(path, ["frequency", "inoise_spectrum"])
        with attributed_to(path):
            nf_db = noise_figure_db(density)
        panel.plot(frequency / 1e9, nf_db, color=COLOURS[corner], marker="o", markersize=3, label=corner)
    panel.set_xlim(BAND_START / 1e9, BAND_STOP / 1e9)
    set_labels(panel, "Frequency, GHz", "Noise figure, dB")
    panel.legend(fontsize=8)
    return finish(figure)


def output_power_dbm(path):
    time, voltage = read_columns(path, ["time", "v(rfout)"])
    with attributed_to(path):
        return float(power_dbm(fundamental_amplitude(time, voltage, CARRIER, CYCLES), LOAD_OHMS))


def compression(run, source):
    title = f"Low-gain compression at {CARRIER / 1e9:g} GHz"
    figure, (power_panel, gain_panel) = new_figure(title, footer_text(source, COMPRESSION_CORNERS), columns=2)
    for corner in COMPRESSION_CORNERS:
        folder = run / "p1db" / corner
        pin_dbm = read_values(folder / "p1db_powers.txt")
        pout_dbm = np.array([output_power_dbm(folder / f"p1db_{index}.txt") for index in range(pin_dbm.size)])
        style = {"color": COLOURS[corner], "marker": "o", "markersize": 3, "label": corner}
        power_panel.plot(pin_dbm, pout_dbm, **style)
        gain_panel.plot(pin_dbm, pout_dbm - pin_dbm, **style)
    set_labels(power_panel, "Input power, dBm", "Output power, dBm")
    set_labels(gain_panel, "Input power, dBm", "Gain, dB")
    power_panel.legend(fontsize=8)
    return finish(figure)


def envelope_after_edge(path, control, final_path):
    time, rfout, level = read_columns(path, ["time", "v(rfout)", control])
    final_time, final_rfout = read_columns(final_path, ["time", "v(rfout)"])

    with attributed_to(final_path):
        final = final_envelope(final_time, final_rfout, CARRIER)
    if final <= 0:
        raise MeasureError("final envelope is zero", final_path)
    with attributed_to(path):
        edge = toggle_time(time, level)
        centres, amplitudes = envelope(time, rfout, CARRIER)

    after = centres > edge
    if not after.any():
        raise MeasureError(f"no carrier cycle after {control} moves", path)
    delay_ns = (centres[after] - edge) * 1e9
    return level, delay_ns, 20 * np.log10(np.maximum(amplitudes[after], 1e-30) / final)


def envelope_after_toggle(folder):
    hg, delay_ns, error_db = envelope_after_edge(folder / "settle.txt", "v(hg)", folder / "settle_final.txt")
    destination = "lg" if hg[0] > hg[-1] else "hg"
    return destination, delay_ns, error_db


def settling(run, source):
    figure, (panel,) = new_figure("Output envelope after a mode toggle", footer_text(source, ["tt"]))
    panel.axhspan(-0.5, 0.5, color="0.85", label="within 0.5 dB")
    for start in ("1", "0"):
        mode, delay_ns, error_db = envelope_after_toggle(run / "settle" / f"tt_hg_start_{start}")
        panel.plot(delay_ns, error_db, color=MODE_COLOURS[mode], label=f"to {MODE_WORDS[mode]}")
    log_axis(panel)
    set_labels(panel, "Time after the toggle, ns", "Envelope relative to final value, dB")
    panel.legend(title="tt", fontsize=8, title_fontsize=8)
    return finish(figure)


def wake_envelope(folder):
    return envelope_after_edge(folder / "wake.txt", "v(en)", folder / "wake_final.txt")[1:]


def standby_current(folder):
    path = folder / "standby.txt"
    time, current, en = read_columns(path, ["time", "isupply", "v(en)"])
    with attributed_to(path):
        edge = toggle_time(time, en)
    after = time > edge
    return (time[after] - edge) * 1e6, np.maximum(current[after], 1e-12) * 1e6


def standby(run, source):
    figure, (current_panel, wake_panel) = new_figure("Standby and wake", footer_text(source, STANDBY_CORNERS), columns=2)
    for corner in STANDBY_CORNERS:
        delay_us, current_ua = standby_current(run / "standby" / corner)
        current_panel.plot(delay_us, current_ua, color=COLOURS[corner], label=corner)
        delay_ns, error_db = wake_envelope(run / "standby" / corner)
        wake_panel.plot(delay_ns, error_db, color=COLOURS[corner], label=corner)
    current_panel.set_yscale("log")
    set_labels(current_panel, "Time after en falls, us", "Supply current, uA")
    current_panel.legend(fontsize=7)
    wake_panel.axhspan(-0.5, 0.5, color="0.85", label="within 0.5 dB")
    wake_panel.set_xlim(0, 1000)
    wake_panel.set_ylim(-20, 3)
    set_labels(wake_panel, "Time after en rises, ns", "Envelope relative to final value, dB")
    wake_panel.legend(fontsize=7)
    return finish(figure)


def mid_gain(run, source):
    figure, (gain_panel, match_panel) = new_figure("Three gain states at tt", footer_text(source, ["tt"]), columns=2)
    for state, words in STATE_WORDS.items():
        network = load_network(run / "mid_gain" / "tt" / f"{state}_band.s2p", BAND_START, BAND_STOP)
        gain_panel.plot(network.f / 1e9, s21_db(network), color=STATE_COLOURS[state], label=words)
        match_panel.plot(network.f / 1e9, s11_db(network), color=STATE_COLOURS[state], label=words)
    for panel, name in ((gain_panel, "S21"), (match_panel, "S11")):
        panel.set_xlim(BAND_START / 1e9, BAND_STOP / 1e9)
        set_labels(panel, "Frequency, GHz", f"{name}, dB")
        panel.legend(fontsize=7)
    return finish(figure)


def model(run, source):
    path = run / "model" / "tt" / "model_sparams.txt"
    frequency, *columns = read_model_table(path)
    table = dict(zip(MODEL_COLUMNS[1:], columns))
    figure, (panel,) = new_figure("Model and transistor-level S21", footer_text(source, ["tt"]))
    for mode in ("hg", "mg", "lg"):
        words = MODE_WORDS[mode]
        colour = STATE_COLOURS["mid" if mode == "mg" else mode]
        panel.plot(frequency / 1e9, table[f"s21_transistor_{mode}_db"], color=colour, label=f"{words}, transistor level")
        panel.plot(frequency / 1e9, table[f"s21_model_{mode}_db"], color=colour, linestyle="--", label=f"{words}, model")
    set_labels(panel, "Frequency, GHz", "S21, dB")
    panel.legend(title="tt", fontsize=7, title_fontsize=7, ncol=3, loc="lower center", bbox_to_anchor=(0.5, 0.2))
    return finish(figure)


PLOTS = {
    "s21.png": s21_band,
    "s21_wide.png": s21_wide,
    "s11.png": s11_band,
    "noise_figure.png": noise_figure,
    "compression.png": compression,
    "settling.png": settling,
    "standby.png": standby,
    "mid_gain.png": mid_gain,
    "model.png": model,
}


def draw(plots, run, out, source):
    # draw into a scratch folder and move the images only when all are done, so a failure
    # leaves the previous set in place rather than a mix of old and new
    with tempfile.TemporaryDirectory() as scratch:
        for name, plot in plots.items():
            plot(run, source).savefig(Path(scratch) / name, dpi=DPI)
        out.mkdir(parents=True, exist_ok=True)
        for name in plots:
            shutil.move(Path(scratch) / name, out / name)
    return [out / name for name in plots]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots")
    parser.add_argument("run", type=Path, help="folder of the sign-off run, such as build/signoff/peggain/spec")
    parser.add_argument("out", type=Path, help="folder for the images")
    parser.add_argument("--source", default="signoff run", help="footer naming where the data came from")
    parser.add_argument("--without-model", action="store_true", help="leave out model.png")
    args = parser.parse_args(argv)

    plots = dict(PLOTS)
    if args.without_model:
        del plots["model.png"]
    try:
        written = draw(plots, args.run, args.out, args.source)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for path in written:
        print(f"wrote {path}")
    if args.without_model:
        print("model.png not drawn (--without-model)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
