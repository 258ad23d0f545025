import argparse
import sys

from measure import report
from measure.report import attributed_to, figure, note
from measure.settling import check_arrival, final_envelope, read_nodes, settled_after_edge
from measure.wrdata import read_columns


def arrival_note(t_toggle, envelope_end, frequency):
    nodes_path = report.input_file("settle_nodes.txt")
    node_time, nodes = read_nodes(nodes_path)
    final_nodes_path = report.input_file("settle_final_nodes.txt")
    final_node_time, final_nodes = read_nodes(final_nodes_path)
    with attributed_to(nodes_path):
        worst, offset = check_arrival(
            node_time, t_toggle, nodes, final_node_time, final_nodes, frequency, envelope_end=envelope_end
        )
    return note(f"record ends {(envelope_end - t_toggle) * 1e9:.0f} ns after the toggle, {worst} {offset * 1e3:+.3f} mV from the reference run")


def build(frequency):
    path = report.input_file("settle.txt")
    time, rfout, hg = read_columns(path, ["time", "v(rfout)", "v(hg)"])
    final_path = report.input_file("settle_final.txt")
    final_time, final_rfout = read_columns(final_path, ["time", "v(rfout)"])

    with attributed_to(final_path):
        final = final_envelope(final_time, final_rfout, frequency)
    with attributed_to(path):
        settled, t_toggle = settled_after_edge(time, rfout, hg, final, frequency)

    # arrival, read after the figure so that a broken envelope record is reported first
    arrival = arrival_note(t_toggle, time[-1], frequency)

    name = "to_lg_ns" if hg[0] > hg[-1] else "to_hg_ns"
    return [
        figure(name, settled * 1e9),
        note(f"toggle at {t_toggle * 1e9:.3f} ns, final envelope {final * 1e3:.4g} mV"),
        arrival,
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="post_settle")
    parser.add_argument("--frequency", type=float, default=2.5e9, help="carrier in Hz")
    args = parser.parse_args(argv)
    return report.run(build, args.frequency)


if __name__ == "__main__":
    sys.exit(main())
