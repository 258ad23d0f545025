import sys

from measure import report
from measure.post_sparams import STEP_FREQUENCY, BAND_START, BAND_STOP, load_band, load_wide, worst_lines
from measure.report import attributed_to, figure, ghz, note
from measure.twoport import rollett_k, s11_db, s21_db
from measure.worst import value_at, worst_max, worst_min


def gain_at_step(path, network):
    with attributed_to(path):
        return value_at(network.f, s21_db(network), STEP_FREQUENCY)


def build():
    hg_path, hg_band = load_band("hg_band.s2p")
    mid_path, mid_band = load_band("mid_band.s2p")
    lg_path, lg_band = load_band("lg_band.s2p")
    wide_path, mid_wide = load_wide("mid_wide.s2p")

    s21_hg = gain_at_step(hg_path, hg_band)
    s21_mid = gain_at_step(mid_path, mid_band)
    s21_lg = gain_at_step(lg_path, lg_band)
    lines = [
        figure("s21_mid_db", s21_mid),
        figure("step_hg_mid_db", s21_hg - s21_mid),
        figure("step_mid_lg_db", s21_mid - s21_lg),
        note(f"gains and steps at {ghz(STEP_FREQUENCY)}"),
    ]
    lines += worst_lines("s11_mid_max_db", mid_path, worst_max, mid_band.f, s11_db(mid_band), BAND_START, BAND_STOP)
    lines += worst_lines("k_mid_min", wide_path, worst_min, mid_wide.f, rollett_k(mid_wide))
    return lines


def main():
    return report.run(build)


if __name__ == "__main__":
    sys.exit(main())
