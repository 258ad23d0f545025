import sys

from measure import report
from measure.post_sparams import BAND_START, BAND_STOP, STEP_FREQUENCY, load_band, worst_lines
from measure.report import attributed_to, figure, ghz, note
from measure.twoport import s21_db
from measure.worst import value_at, worst_min


def build():
    hg_path, hg_band = load_band("hg_band.s2p")
    lg_path, lg_band = load_band("lg_band.s2p")

    lines = worst_lines("s21_hg_min_db", hg_path, worst_min, hg_band.f, s21_db(hg_band), BAND_START, BAND_STOP)
    with attributed_to(hg_path):
        s21_hg = value_at(hg_band.f, s21_db(hg_band), STEP_FREQUENCY)
    with attributed_to(lg_path):
        s21_lg = value_at(lg_band.f, s21_db(lg_band), STEP_FREQUENCY)
    return lines + [figure("step_db", s21_hg - s21_lg), note(f"step_db at {ghz(STEP_FREQUENCY)}")]


def main():
    return report.run(build)


if __name__ == "__main__":
    sys.exit(main())
