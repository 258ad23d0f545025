import argparse
import sys

import numpy as np

from measure import report
from measure.compression import fundamental_amplitude, level_at_drop, power_dbm
from measure.errors import MeasureError
from measure.report import attributed_to, figure, note
from measure.wrdata import read_columns, read_values

# 25 cycles of 2.5 GHz are 10 ns, a whole common period with 1.9 GHz and five with 3.5 GHz
CYCLES = 25
WANTED_DBM = -40.0
BLOCKERS = {"1g9": "1.9 GHz", "3g5": "3.5 GHz"}


def wanted_power_dbm(name, frequency):
    path = report.input_file(name)
    time, voltage = read_columns(path, ["time", "v(rfout)"])
    with attributed_to(path):
        return float(power_dbm(fundamental_amplitude(time, voltage, frequency, CYCLES)))


def blocker_lines(blocker, reference_dbm, frequency):
    levels_path = report.input_file(f"blocker_{blocker}_levels.txt")
    levels = read_values(levels_path)
    surplus = report.signoff_dir() / f"blocker_{blocker}_{levels.size}.txt"
    if surplus.exists():
        raise MeasureError(f"lists {levels.size} levels, but {surplus.name} exists", levels_path)

    pout_dbm = np.array([wanted_power_dbm(f"blocker_{blocker}_{index}.txt", frequency) for index in range(levels.size)])
    drop_db = reference_dbm - pout_dbm
    with attributed_to(levels_path):
        level = level_at_drop(levels, drop_db)
    return [
        figure(f"b1db_{blocker}_dbm", level),
        note(f"blocker at {BLOCKERS[blocker]}: wanted gain moves {-drop_db[0]:+.4f} dB at the lowest level of {levels[0]:g} dBm"),
    ]


def build(frequency):
    reference_dbm = wanted_power_dbm("blocker_none.txt", frequency)
    lines = [note(f"wanted gain without blocker {reference_dbm - WANTED_DBM:.3f} dB at {WANTED_DBM:g} dBm")]
    for blocker in BLOCKERS:
        lines += blocker_lines(blocker, reference_dbm, frequency)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="post_blocker")
    parser.add_argument("--frequency", type=float, default=2.5e9, help="wanted tone in Hz")
    args = parser.parse_args(argv)
    return report.run(build, args.frequency)


if __name__ == "__main__":
    sys.exit(main())
