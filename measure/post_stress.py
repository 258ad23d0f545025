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


def settled_start(time, frequency, cycles):
    available = whole_cycles(time, frequency)
    if available < cycles:
        raise MeasureError(f"record holds {available} whole cycles, {cycles} are needed")
    return time[-1] - cycles / frequency


def peak_voltages(time, nets, start):
    inside = time >= start
    voltages = {"vss": np.zeros(int(inside.sum()))}
    voltages.update({name: np.asarray(values)[inside] for name, values in nets.items()})

    peaks = {}
    for device, names in DEVICES.items():
        terminals = dict(zip(TERMINALS, names))
        for quantity, (first, second) in QUANTITIES.items():
            difference = voltages[terminals[first]] - voltages[terminals[second]]
            peaks[device, quantity] = float(np.max(np.abs(difference)))
    return peaks


def largest(peaks, quantities):
    candidates = [(value, device, quantity) for (device, quantity), value in peaks.items() if quantity in quantities]
    return max(candidates, key=lambda candidate: candidate[0])


def mean_current(time, current, frequency, start, cycles):
    return float(resample_cycles(time, current, frequency, start, cycles).mean())


def read_inputs():
    path = report.input_file("stress_pin.txt")
    columns = read_columns(path, [f"pin_{state}_dbm" for state in STATES])
    if columns[0].size != 1:
        raise MeasureError(f"expected one line of rated inputs, found {columns[0].size}", path)
    return {state: float(values[0]) for state, values in zip(STATES, columns)}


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
    inputs = read_inputs()
    lines = []
    for state in STATES:
        lines += state_lines(state, inputs[state], frequency)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="post_stress")
    parser.add_argument("--frequency", type=float, default=2.5e9, help="carrier in Hz")
    args = parser.parse_args(argv)
    return report.run(build, args.frequency)


if __name__ == "__main__":
    sys.exit(main())
