import sys

from measure import report
from measure.errors import MeasureError
from measure.report import attributed_to, figure, ghz, note
from measure.touchstone import read_network, require_reference
from measure.twoport import delta_magnitude, rollett_k, s11_db, s21_db
from measure.worst import SLACK_HZ, require_point, value_at, worst_max, worst_min

BAND_START = 2.3e9
BAND_STOP = 2.7e9
STEP_FREQUENCY = 2.5e9
WIDE_START = 0.1e9
WIDE_STOP = 20e9


def load(name):
    path = report.input_file(name)
    network = read_network(path)
    require_reference(network, path)
    return path, network


def load_band(name):
    path, network = load(name)
    with attributed_to(path):
        require_point(network.f, BAND_START)
        require_point(network.f, BAND_STOP)
    return path, network


def load_wide(name):
    path, network = load(name)
    if network.f[0] > WIDE_START + SLACK_HZ:
        raise MeasureError(f"sweep starts at {ghz(network.f[0])}, above 0.1 GHz", path)
    if network.f[-1] < WIDE_STOP - SLACK_HZ:
        raise MeasureError(f"sweep ends at {ghz(network.f[-1])}, short of 20 GHz", path)
    return path, network


def worst_lines(name, path, pick, freq, values, start=None, stop=None):
    with attributed_to(path):
        value, frequency = pick(freq, values, start, stop)
    return [figure(name, value), note(f"{name} at {ghz(frequency)}")]


def build():
    hg_band_path, hg_band = load_band("hg_band.s2p")
    lg_band_path, lg_band = load_band("lg_band.s2p")
    hg_wide_path, hg_wide = load_wide("hg_wide.s2p")
    lg_wide_path, lg_wide = load_wide("lg_wide.s2p")

    # band gain and mode step
    lines = worst_lines(
        "s21_hg_min_db", hg_band_path, worst_min, hg_band.f, s21_db(hg_band), BAND_START, BAND_STOP
    )

    with attributed_to(hg_band_path):
        s21_hg = value_at(hg_band.f, s21_db(hg_band), STEP_FREQUENCY)
    with attributed_to(lg_band_path):
        s21_lg = value_at(lg_band.f, s21_db(lg_band), STEP_FREQUENCY)
    lines += [figure("step_db", s21_hg - s21_lg), note(f"step_db at {ghz(STEP_FREQUENCY)}")]

    # input match
    for mode, path, network in (("hg", hg_band_path, hg_band), ("lg", lg_band_path, lg_band)):
        lines += worst_lines(
            f"s11_{mode}_max_db", path, worst_max, network.f, s11_db(network), BAND_START, BAND_STOP
        )

    # stability over the wide sweep
    for mode, path, network in (("hg", hg_wide_path, hg_wide), ("lg", lg_wide_path, lg_wide)):
        lines += worst_lines(f"k_{mode}_min", path, worst_min, network.f, rollett_k(network))
    for mode, path, network in (("hg", hg_wide_path, hg_wide), ("lg", lg_wide_path, lg_wide)):
        lines += worst_lines(f"delta_{mode}_max", path, worst_max, network.f, delta_magnitude(network))
    return lines


def main():
    return report.run(build)


if __name__ == "__main__":
    sys.exit(main())
