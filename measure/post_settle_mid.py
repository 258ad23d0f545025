import sys

import numpy as np

from measure import report
from measure.errors import MeasureError
from measure.report import attributed_to, figure, note
from measure.post_settle import arrival_note
from measure.settling import MIN_SWING_V, final_envelope, settled_after_edge
from measure.wrdata import read_columns

FREQUENCY = 2.5e9


def state(hg_high, mg_high):
    if not hg_high:
        return "lg"
    return "mid" if mg_high else "hg"


def toggled_pin(pins):
    moved = [name for name, level in pins.items() if abs(level[-1] - level[0]) >= MIN_SWING_V]
    if len(moved) != 1:
        raise MeasureError(f"expected exactly one mode pin to move, found {len(moved)}")
    return moved[0]


def transition(pins):
    high = 0.5 * max(float(np.max(level)) for level in pins.values())
    before = state(pins["hg"][0] > high, pins["mg"][0] > high)
    after = state(pins["hg"][-1] > high, pins["mg"][-1] > high)
    if before == after:
        raise MeasureError(f"the toggle leaves the state at {before}")
    return before, after


def build():
    path = report.input_file("settle.txt")
    time, rfout, mg, hg = read_columns(path, ["time", "v(rfout)", "v(mg)", "v(hg)"])
    final_path = report.input_file("settle_final.txt")
    final_time, final_rfout = read_columns(final_path, ["time", "v(rfout)"])

    pins = {"hg": hg, "mg": mg}
    with attributed_to(final_path):
        final = final_envelope(final_time, final_rfout, FREQUENCY)
    with attributed_to(path):
        pin = toggled_pin(pins)
        before, after = transition(pins)
        settled, t_toggle = settled_after_edge(time, rfout, pins[pin], final, FREQUENCY)

    # arrival, read after the figure so that a broken envelope record is reported first
    arrival = arrival_note(t_toggle, time[-1], FREQUENCY)

    return [
        figure(f"{before}_to_{after}_ns", settled * 1e9),
        note(f"{pin} toggled at {t_toggle * 1e9:.3f} ns, final envelope {final * 1e3:.4g} mV"),
        arrival,
    ]


def main():
    return report.run(build)


if __name__ == "__main__":
    sys.exit(main())
