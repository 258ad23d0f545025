import argparse
import sys

from measure import report
from measure.report import attributed_to, figure, note
from measure.settling import final_envelope, settled_after_edge
from measure.wrdata import read_columns


def build(frequency):
    path = report.input_file("settle.txt")
    time, rfout, hg = read_columns(path, ["time", "v(rfout)", "v(hg)"])
    final_path = report.input_file("settle_final.txt")
    final_time, final_rfout = read_columns(final_path, ["time", "v(rfout)"])

    with attributed_to(final_path):
        final = final_envelope(final_time, final_rfout, frequency)
    with attributed_to(path):
        settled, t_toggle = settled_after_edge(time, rfout, hg, final, frequency)

    name = "to_lg_ns" if hg[0] > hg[-1] else "to_hg_ns"
    return [
        figure(name, settled * 1e9),
        note(f"toggle at {t_toggle * 1e9:.3f} ns, final envelope {final * 1e3:.4g} mV"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="post_settle")
    parser.add_argument("--frequency", type=float, default=2.5e9, help="carrier in Hz")
    args = parser.parse_args(argv)
    return report.run(build, args.frequency)


if __name__ == "__main__":
    sys.exit(main())
