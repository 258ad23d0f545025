import sys

import numpy as np

from measure import report
from measure.errors import MeasureError
from measure.fourier import checked_record
from measure.report import attributed_to, figure, note
from measure.settling import final_envelope, settled_after_edge, toggle_time
from measure.wrdata import read_columns

FREQUENCY = 2.5e9
WINDOW_S = 0.5e-6
# the last two windows must agree within 10% or 0.01 ua, or the nodes have not settled
SETTLED_FRACTION = 0.1
SETTLED_FLOOR_A = 10e-9


def window_mean(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def standby_current(time, current, control):
    time, current = checked_record(time, current)
    t_sleep = toggle_time(time, control)
    if control[-1] > control[0]:
        raise MeasureError("en rises in the standby record")
    last = time[-1]
    if last - 2 * WINDOW_S < t_sleep:
        raise MeasureError(f"record ends {(last - t_sleep) * 1e9:.0f} ns after en falls, too short for two windows")
    earlier = window_mean(time, current, last - 2 * WINDOW_S, last - WINDOW_S)
    final = window_mean(time, current, last - WINDOW_S, last)
    if abs(final - earlier) > SETTLED_FRACTION * abs(final) + SETTLED_FLOOR_A:
        raise MeasureError(
            f"supply current moves from {earlier * 1e6:.4g} to {final * 1e6:.4g} uA over the last two windows"
        )
    return final, t_sleep


def build():
    standby_path = report.input_file("standby.txt")
    time, current, en = read_columns(standby_path, ["time", "isupply", "v(en)"])
    with attributed_to(standby_path):
        idd, t_sleep = standby_current(time, current, en)

    wake_path = report.input_file("wake.txt")
    wake_time, rfout, wake_en = read_columns(wake_path, ["time", "v(rfout)", "v(en)"])
    final_path = report.input_file("wake_final.txt")
    final_time, final_rfout = read_columns(final_path, ["time", "v(rfout)"])
    with attributed_to(final_path):
        final = final_envelope(final_time, final_rfout, FREQUENCY)
    with attributed_to(wake_path):
        if wake_en[-1] < wake_en[0]:
            raise MeasureError("en falls in the wake record")
        woken, t_wake = settled_after_edge(wake_time, rfout, wake_en, final, FREQUENCY)

    left_on_path = report.input_file("reference_left_on.txt")
    left_on_time, iref_pin, g1 = read_columns(left_on_path, ["time", "v(iref)", "v(xdut.g1)"])
    with attributed_to(left_on_path):
        checked_record(left_on_time, iref_pin)
        last = left_on_time >= left_on_time[-1] - WINDOW_S / 5
        pin_v = float(np.mean(iref_pin[last]))
        gate_v = float(np.max(g1[last]))

    return [
        figure("idd_standby_ua", idd * 1e6),
        note(f"standby current over the last {WINDOW_S * 1e9:.0f} ns, en fell at {t_sleep * 1e9:.3f} ns"),
        figure("wake_ns", woken * 1e9),
        note(f"en rose at {t_wake * 1e9:.3f} ns, final envelope {final * 1e3:.4g} mV"),
        figure("iref_left_on_v", pin_v),
        figure("g1_left_on_v", gate_v),
        note("standby with the reference left on, over the last 100 ns"),
    ]


def main():
    return report.run(build)


if __name__ == "__main__":
    sys.exit(main())
