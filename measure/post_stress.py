import argparse
import sys

import numpy as np

from measure import report
from measure.errors import MeasureError
from measure.fourier import checked_record, resample_cycles, whole_cycles
from measure.report import attributed_to, figure, note
from measure.wrdata import read_columns

CYCLES = 20


def input_stage(pin):
    # three devices in series on either side from the pin, then the buffer
    devices = {}
    for side, rail in (("n", "vss"), ("p", "vdd")):
        nodes = [f"{pin}_in_b", f"{pin}_tail_{side}1", f"{pin}_tail_{side}2", rail]
        for index in range(3):
            devices[f"m{pin}_in_{side}{index + 1}"] = (nodes[index], pin, nodes[index + 1], rail)
        devices[f"m{pin}_buf_{side}"] = (f"{pin}_in", f"{pin}_in_b", rail, rail)
    return devices


def input_nets(pin):
    return [f"{pin}_in_b", f"{pin}_in", *(f"{pin}_tail_{side}{index}" for side in "np" for index in (1, 2))]


# drain, gate, source and bulk of each transistor of the core. mref stands for both
# mirror units, which share every net. the dummy fingers sit wholly on vss and are left out.
DEVICES = {
    "m1": ("d1", "g1", "src", "vss"),
    "m2": ("out", "vcas", "d1", "vss"),
    "msw_mid": ("nsw", "gsw_mid", "vsw", "vsw"),
    "msw_rest": ("nsw", "gsw_rest", "vsw", "vsw"),
    "mref": ("dref", "vb", "vss", "vss"),
    "mcas": ("vb", "vcas", "dref", "vss"),
    "mshunt": ("gate_feed", "enb", "vss", "vss"),
    "mvb_off": ("vb", "enb", "vss", "vss"),
    "mwake": ("g1", "wake_b", "vb", "vdd"),
    "mheader": ("divider_top", "enb", "vdd", "vdd"),
    **input_stage("hg"),
    **input_stage("en"),
    **input_stage("mg"),
    "mhg_n": ("hgb", "hg_in", "vss", "vss"),
    "mhg_p": ("hgb", "hg_in", "vdd", "vdd"),
    "men_n": ("enb", "en_in", "vss", "vss"),
    "men_p": ("enb", "en_in", "vdd", "vdd"),
    "mrest_n": ("gate_rest", "hgb", "vss", "vss"),
    "mrest_p": ("gate_rest", "hgb", "vdd", "vdd"),
    "mmid_na": ("gate_mid", "mg_in", "vss", "vss"),
    "mmid_nb": ("gate_mid", "hgb", "vss", "vss"),
    "mmid_pa": ("mid_stack", "mg_in", "vdd", "vdd"),
    "mmid_pb": ("gate_mid", "hgb", "mid_stack", "vdd"),
    "mwake_n": ("wake_b", "wake_delay", "vss", "vss"),
    "mwake_p": ("wake_b", "wake_delay", "vdd", "vdd"),
}
NETS = [
    "d1", "g1", "src", "out", "vcas", "gate_feed", "vb", "dref", "divider_top",
    "nsw", "gsw_mid", "gsw_rest", "vsw",
    "vdd", "hg", "mg", "en", "enb", "hgb", "mid_stack", "gate_mid", "gate_rest",
    "wake_b", "wake_delay",
    *input_nets("hg"), *input_nets("en"), *input_nets("mg"),
]
COLUMNS = ["time", *NETS, "isupply"]

QUANTITIES = {
    "vgs": ("gate", "source"),
    "vgd": ("gate", "drain"),
    "vgb": ("gate", "bulk"),
    "vds": ("drain", "source"),
    "vdb": ("drain", "bulk"),
    "vsb": ("source", "bulk"),
}
# the safe-operating limits of the pdk judge the first group, the second is printed only
JUDGED = ("vgs", "vgd", "vgb", "vds")
PRINTED = ("vdb", "vsb")
TERMINALS = ("drain", "gate", "source", "bulk")

STATES = {"hg": "high gain", "mg": "mid gain", "lg": "low gain", "standby": "standby"}
# stress_state of the deck
CODES = {1: "hg", 2: "mg", 3: "lg", 4: "standby"}


def settled_start(time, frequency, cycles):
    available = whole_cycles(time, frequency)
    if available < cycles:
        raise MeasureError(f"record holds {available} whole cycles, {cycles} are needed")
    return time[-1] - cycles / frequency


def refined_peak(time, values):
    # every local maximum of |values| is lifted to the vertex of the parabola through it and
    # its two neighbours, since the solver's own steps fall anywhere on the crest
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    peak = float(np.max(np.abs(values)))
    if values.size < 3:
        return peak

    sign = np.sign(values[1:-1])
    left, middle, right = sign * values[:-2], sign * values[1:-1], sign * values[2:]
    crest = (middle > 0) & (middle >= left) & (middle >= right)
    if not crest.any():
        return peak

    before = (time[1:-1] - time[:-2])[crest]
    after = (time[2:] - time[1:-1])[crest]
    left, middle, right = left[crest], middle[crest], right[crest]
    rise = (middle - left) / before
    fall = (right - middle) / after
    curvature = (fall - rise) / (before + after)
    slope = (rise * after + fall * before) / (before + after)
    bent = curvature < 0
    vertex = middle.copy()
    vertex[bent] = middle[bent] - slope[bent] ** 2 / (4 * curvature[bent])
    return max(peak, float(vertex.max()))


def peak_voltages(time, nets, start):
    # repeated time points, which ngspice prints when two steps agree to its digits, are merged
    time, keep = np.unique(np.asarray(time, dtype=float), return_index=True)
    inside = time >= start
    time = time[inside]
    voltages = {"vss": np.zeros(time.size)}
    voltages.update({name: np.asarray(values)[keep][inside] for name, values in nets.items()})

    peaks = {}
    for device, names in DEVICES.items():
        terminals = dict(zip(TERMINALS, names))
        for quantity, (first, second) in QUANTITIES.items():
            difference = voltages[terminals[first]] - voltages[terminals[second]]
            peaks[device, quantity] = refined_peak(time, difference)
    return peaks


def largest(peaks, quantities):
    candidates = [(value, device, quantity) for (device, quantity), value in peaks.items() if quantity in quantities]
    return max(candidates, key=lambda candidate: candidate[0])


def mean_current(time, current, frequency, start, cycles):
    return float(resample_cycles(time, current, frequency, start, cycles).mean())


def read_state():
    path = report.input_file("stress_pin.txt")
    codes, inputs = read_columns(path, ["stress_state", "pin_dbm"])
    if codes.size != 1:
        raise MeasureError(f"expected one line of state and input, found {codes.size}", path)
    code = float(codes[0])
    if code not in CODES:
        known = ", ".join(f"{number} ({state})" for number, state in CODES.items())
        raise MeasureError(f"stress_state {code:g} names no state, the states are {known}", path)
    state = CODES[int(code)]

    # a folder that also holds another state's record comes from a deck that ran more than one
    for other in STATES:
        if other != state and report.input_exists(f"stress_{other}.txt"):
            raise MeasureError(f"stress_state {code:g} is {STATES[state]}, but stress_{other}.txt exists", path)
    return state, float(inputs[0])


def state_lines(state, pin_dbm, frequency):
    path = report.input_file(f"stress_{state}.txt")
    columns = dict(zip(COLUMNS, read_columns(path, COLUMNS)))
    with attributed_to(path):
        time = columns["time"]
        for name in [*NETS, "isupply"]:
            checked_record(time, columns[name])
        start = settled_start(time, frequency, CYCLES)
        peaks = peak_voltages(time, {name: columns[name] for name in NETS}, start)
        supply_ma = mean_current(time, columns["isupply"], frequency, start, CYCLES) * 1e3

    vmax, vmax_device, vmax_quantity = largest(peaks, JUDGED)
    vdb, vdb_device, vdb_quantity = largest(peaks, PRINTED)
    lines = [
        figure(f"vmax_{state}_v", vmax),
        note(f"{STATES[state]} at {pin_dbm:g} dBm available: largest {vmax_quantity} {vmax:.4f} V on {vmax_device}"),
        figure(f"vdb_{state}_v", vdb),
        note(f"{STATES[state]}: largest junction voltage {vdb_quantity} {vdb:.4f} V on {vdb_device}"),
        figure(f"idd_{state}_ma", supply_ma),
    ]
    for device in DEVICES:
        values = ", ".join(f"{quantity} {peaks[device, quantity]:.4f}" for quantity in QUANTITIES)
        lines.append(note(f"{STATES[state]} {device}: {values} V"))
    return lines


def build(frequency):
    state, pin_dbm = read_state()
    return state_lines(state, pin_dbm, frequency)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="post_stress")
    parser.add_argument("--frequency", type=float, default=2.5e9, help="carrier in Hz")
    args = parser.parse_args(argv)
    return report.run(build, args.frequency)


if __name__ == "__main__":
    sys.exit(main())
