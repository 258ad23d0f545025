import argparse
import sys

from measure import report
from measure.errors import MeasureError
from measure.fourier import resample_cycles, whole_cycles
from measure.report import attributed_to, figure, note
from measure.settling import envelope, final_envelope, settle_time, toggle_time
from measure.wrdata import read_columns

FINAL_CYCLES = 50


def mean_over_last_cycles(time, values, frequency, cycles):
    available = whole_cycles(time, frequency)
    if available < cycles:
        raise MeasureError(f"record holds {available} whole cycles, {cycles} are needed")
    start = time[-1] - cycles / frequency
    return float(resample_cycles(time, values, frequency, start, cycles).mean())


def build(frequency):
    path = report.input_file("reference.txt")
    time, rfout, step = read_columns(path, ["time", "v(rfout)", "v(step)"])
    final_path = report.input_file("reference_final.txt")
    final_time, final_rfout, iref, supply = read_columns(final_path, ["time", "v(rfout)", "v(iref)", "v(supply)"])

    with attributed_to(final_path):
        final = final_envelope(final_time, final_rfout, frequency, FINAL_CYCLES)
        v_iref = mean_over_last_cycles(final_time, iref, frequency, FINAL_CYCLES)
        v_supply = mean_over_last_cycles(final_time, supply, frequency, FINAL_CYCLES)
    with attributed_to(path):
        t_step = toggle_time(time, step)
        centres, amplitudes = envelope(time, rfout, frequency)
        recovered = settle_time(centres, amplitudes, final, t_step)

    return [
        figure("v_iref_v", v_iref),
        note(f"the reference source has {v_supply - v_iref:.3f} V left from a {v_supply:.3f} V supply"),
        figure("recovery_ns", recovered * 1e9),
        note(f"reference edge at {t_step * 1e9:.3f} ns, final envelope {final * 1e3:.4g} mV"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="post_reference")
    parser.add_argument("--frequency", type=float, default=2.5e9, help="carrier in Hz")
    args = parser.parse_args(argv)
    return report.run(build, args.frequency)


if __name__ == "__main__":
    sys.exit(main())
