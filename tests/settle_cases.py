import numpy as np
from helpers import jittered_time, write_wrdata

from measure.settling import SLOW_NODES

CARRIER = 2.5e9
TOGGLE = 10e-9
TAU = 3e-9
STOP = 320e-9

# unequal levels, so that a swapped column shows
NODE_LEVELS = {"vsw": 1.19, "nsw": 1.18, "vcas": 1.13, "vb": 0.74, "vload": 1.17, "wake_delay": 0.0}


def record_time(stop=STOP):
    return jittered_time(stop, step=25e-12)


def settling_amplitude(time, start_amplitude, final_amplitude, toggle=TOGGLE, tau=TAU):
    return np.where(
        time < toggle,
        start_amplitude,
        final_amplitude + (start_amplitude - final_amplitude) * np.exp(-(time - toggle) / tau),
    )


def write_nodes(path, time, offsets=None, names=SLOW_NODES):
    # each node carries carrier ripple, which its level must average out
    offsets = offsets or {}
    ripple = 5e-3 * np.sin(2 * np.pi * CARRIER * time + 0.4)
    columns = [NODE_LEVELS[name] + offsets.get(name, 0.0) + ripple for name in names]
    write_wrdata(path, ["time", *names], time, *columns)


def write_settle_nodes(folder, time, final_time, offsets=None, names=SLOW_NODES):
    write_nodes(folder / "settle_nodes.txt", time, offsets, names)
    write_nodes(folder / "settle_final_nodes.txt", final_time)
