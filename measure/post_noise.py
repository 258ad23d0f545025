import sys

from measure import report
from measure.errors import MeasureError
from measure.noise import noise_figure_db
from measure.report import attributed_to, figure
from measure.worst import value_at
from measure.wrdata import read_columns

FREQUENCY = 2.5e9


STATES = ("hg", "mid")


def written_state():
    written = [state for state in STATES if report.input_exists(f"noise_{state}.txt")]
    if not written:
        report.input_file("noise_hg.txt")
    if len(written) != 1:
        names = ", ".join(f"noise_{state}.txt" for state in STATES)
        raise MeasureError(f"expected exactly one of {names}, found {len(written)}")
    return written[0]


def build():
    state = written_state()
    path = report.input_file(f"noise_{state}.txt")
    frequency, density = read_columns(path, ["frequency", "inoise_spectrum"])
    with attributed_to(path):
        nf_db = float(noise_figure_db(value_at(frequency, density, FREQUENCY)))
    return [figure(f"nf_{state}_db", nf_db)]


def main():
    return report.run(build)


if __name__ == "__main__":
    sys.exit(main())
