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
IDLE_WINDOW_S = (200e-9, 300e-9)
STATES = ("hg", "mid", "lg")
LEVELS = ("rails", "logic")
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


def idle_current(time, current):
    time, current = checked_record(time, current)
    start, stop = IDLE_WINDOW_S
    if time[-1] < stop:
        raise MeasureError(f"record ends at {time[-1] * 1e9:.0f} ns, before {stop * 1e9:.0f} ns")
    return window_mean(time, current, start, stop)


def pin_current(time, currents):
    # largest current into any pin over the last window, where it is gate leakage alone
    last = time >= time[-1] - WINDOW_S
    return max(float(np.max(np.abs(current[last]))) for current in currents)


def build():
    standby_path = report.input_file("standby.txt")
    time, current, en = read_columns(standby_path, ["time", "isupply", "v(en)"])
    with attributed_to(standby_path):
        idd, t_sleep = standby_current(time, current, en)

    logic_path = report.input_file("standby_logic.txt")
    columns = read_columns(logic_path, ["time", "isupply", "v(en)", "ien", "ihg", "img"])
    with attributed_to(logic_path):
        idd_logic, t_sleep_logic = standby_current(*columns[:3])
        pins = pin_current(columns[0], columns[3:])

    idle = []
    for level_index, level in enumerate(LEVELS):
        for state_index, state in enumerate(STATES):
            path = report.input_file(f"idle_{level_index}_{state_index}.txt")
            idle_time, idle_supply = read_columns(path, ["time", "isupply"])
            with attributed_to(path):
                idle.append(figure(f"idd_{state}_{level}_ma", idle_current(idle_time, idle_supply) * 1e3))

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
        figure("idd_standby_logic_ua", idd_logic * 1e6),
        figure("pin_current_logic_na", pins * 1e9),
        note(f"pins at 0.7 and 0.3 vdd, en fell at {t_sleep_logic * 1e9:.3f} ns"),
        figure("wake_ns", woken * 1e9),
        note(f"en rose at {t_wake * 1e9:.3f} ns, final envelope {final * 1e3:.4g} mV"),
        figure("iref_left_on_v", pin_v),
        figure("g1_left_on_v", gate_v),
        note("standby with the reference left on, over the last 100 ns"),
        *idle,
        note("supply current in each gain state, reference included, from 200 to 300 ns"),
    ]


def main():
    return report.run(build)


if __name__ == "__main__":
    sys.exit(main())
