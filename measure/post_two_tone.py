import sys

import numpy as np

from measure import report
from measure.compression import power_dbm
from measure.errors import MeasureError
from measure.intermod import iip3_dbm, tone_amplitudes
from measure.report import attributed_to, figure
from measure.wrdata import read_columns, read_values

TONES = (2.495e9, 2.505e9)
PRODUCTS = (2.485e9, 2.515e9)
# whole cycles of every tone and product, since all are multiples of 5 mhz
TONE_WINDOW = 200e-9
LOAD_OHMS = 50.0


def intercept(folder):
    path = folder / "iip3.txt"
    time, voltage = read_columns(path, ["time", "v(rfout)"])
    power_path = folder / "iip3_tone_dbm.txt"
    tone_dbm = read_values(power_path)
    if tone_dbm.size != 1:
        raise MeasureError(f"holds {tone_dbm.size} powers, one is expected", power_path)

    with attributed_to(path):
        amplitudes = tone_amplitudes(time, voltage, [*PRODUCTS, *TONES], TONE_WINDOW)
        products_dbm = power_dbm(amplitudes[:2], LOAD_OHMS)
        tones_dbm = power_dbm(amplitudes[2:], LOAD_OHMS)
        return iip3_dbm(float(tone_dbm[0]), float(np.mean(tones_dbm)), float(np.max(products_dbm)))


def build():
    return [figure("iip3_lg_dbm", intercept(report.signoff_dir()))]


def main():
    return report.run(build)


if __name__ == "__main__":
    sys.exit(main())
