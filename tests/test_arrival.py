import numpy as np
import pytest
from helpers import figures, run_post, write_wrdata
from settle_cases import (
    CARRIER,
    NODE_LEVELS,
    STOP,
    TAU,
    TOGGLE,
    record_time,
    settling_amplitude,
    write_settle_nodes,
)

from measure.errors import MeasureError
from measure.settling import SLOW_NODES, check_arrival, node_level


def levels(time, offsets=None):
    offsets = offsets or {}
    ripple = 5e-3 * np.sin(2 * np.pi * CARRIER * time + 0.4)
    return {name: NODE_LEVELS[name] + offsets.get(name, 0.0) + ripple for name in SLOW_NODES}


def arrival(offsets=None, stop=STOP):
    time = record_time(stop)
    final_time = record_time(100e-9)
    return check_arrival(time, TOGGLE, levels(time, offsets), final_time, levels(final_time), CARRIER)


# node levels and the arrival rule

def test_node_level_averages_the_ripple():
    time = record_time(100e-9)
    assert node_level(time, 0.74 + 5e-3 * np.sin(2 * np.pi * CARRIER * time + 0.4), CARRIER) == pytest.approx(0.74, abs=2e-6)


def test_node_level_reads_the_end_of_a_drifting_node():
    # a 2 mV/ns ramp, averaged over the last 50 cycles (20 ns), reads 20 mV under its end
    time = record_time(100e-9)
    assert node_level(time, 2e6 * time, CARRIER) == pytest.approx(0.2 - 0.02, abs=1e-5)


def test_node_one_millivolt_off_passes():
    worst, offset = arrival({"nsw": 1e-3})
    assert worst == "nsw"
    assert offset == pytest.approx(1e-3, abs=1e-5)


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_node_three_millivolts_off_fails(offset):
    with pytest.raises(MeasureError, match=rf"nsw ends \{offset * 1e3:+.2f} mV from its level in the reference run"):
        arrival({"nsw": offset})


@pytest.mark.parametrize(
    "offsets, worst",
    [({"vsw": 1.5e-3, "vload": -1.8e-3}, "vload"), ({"vsw": -1.8e-3, "vload": 1.5e-3}, "vsw")],
)
def test_worst_node_is_named_in_either_order(offsets, worst):
    assert arrival(offsets)[0] == worst


def test_record_short_of_300_ns_after_the_edge_fails():
    with pytest.raises(MeasureError, match=r"record ends 29\d\.\d ns after the edge, 300 ns are needed"):
        arrival(stop=TOGGLE + 299e-9)


def test_reference_run_probing_other_nodes_fails():
    time = record_time()
    final_time = record_time(100e-9)
    final = levels(final_time)
    del final["vb"]
    with pytest.raises(MeasureError, match="reference run probes"):
        check_arrival(time, TOGGLE, levels(time), final_time, final, CARRIER)


# the toggle post script

def write_toggle(folder, final_amplitude=0.05, tau=TAU, stop=STOP, offsets=None, names=SLOW_NODES):
    time = record_time(stop)
    carrier = np.sin(2 * np.pi * CARRIER * time + 0.7)
    hg = 1.2 * (1 - np.clip((time - TOGGLE) / 0.2e-9 + 0.5, 0, 1))
    amplitude = settling_amplitude(time, 0.2, final_amplitude, tau=tau)
    write_wrdata(folder / "settle.txt", ["time", "v(rfout)", "v(hg)"], time, amplitude * carrier, hg)
    final_time = record_time(100e-9)
    final_carrier = np.sin(2 * np.pi * CARRIER * final_time + 0.7)
    write_wrdata(folder / "settle_final.txt", ["time", "v(rfout)"], final_time, final_amplitude * final_carrier)
    write_settle_nodes(folder, time, final_time, offsets, names)


def test_toggle_that_arrives_gives_its_figure(tmp_path):
    write_toggle(tmp_path)
    result = figures(run_post("post_settle", tmp_path))

    # tau ln((1 - A0/A1) / (1 - 10^(0.5/20))) with A0/A1 = 4, less the half edge to the crossing
    assert result == {"to_lg_ns": pytest.approx(3 * np.log(3 / (10 ** (0.5 / 20) - 1)), abs=0.05)}


def test_toggle_still_settling_at_the_end_fails(tmp_path):
    write_toggle(tmp_path, tau=150e-9)
    result = run_post("post_settle", tmp_path)

    assert result.returncode != 0
    assert "settle.txt: envelope is still" in result.stderr


def test_toggle_drifting_off_before_the_end_fails(tmp_path):
    # the reference run settles 0.6 dB under the record's own end
    write_toggle(tmp_path, final_amplitude=0.05 * 10 ** (-0.6 / 20))
    time = record_time()
    carrier = np.sin(2 * np.pi * CARRIER * time + 0.7)
    hg = 1.2 * (1 - np.clip((time - TOGGLE) / 0.2e-9 + 0.5, 0, 1))
    amplitude = settling_amplitude(time, 0.2, 0.05 * 10 ** (-0.6 / 20)) * np.where(time > 250e-9, 10 ** (0.6 / 20), 1)
    write_wrdata(tmp_path / "settle.txt", ["time", "v(rfout)", "v(hg)"], time, amplitude * carrier, hg)
    result = run_post("post_settle", tmp_path)

    assert result.returncode != 0
    assert "settle.txt: envelope is still 0.60 dB from its final value" in result.stderr


def test_toggle_with_a_node_three_millivolts_off_fails(tmp_path):
    write_toggle(tmp_path, offsets={"vcas": -3e-3})
    result = run_post("post_settle", tmp_path)

    assert result.returncode != 0
    assert "settle_nodes.txt: vcas ends -3.00 mV from its level in the reference run" in result.stderr
    assert "=" not in result.stdout


def test_toggle_record_of_200_ns_fails(tmp_path):
    write_toggle(tmp_path, stop=TOGGLE + 200e-9)
    result = run_post("post_settle", tmp_path)

    assert result.returncode != 0
    assert "300 ns are needed to show arrival" in result.stderr


def test_toggle_without_a_node_column_fails(tmp_path):
    write_toggle(tmp_path, names=("vsw", "nsw", "vcas", "vb"))
    result = run_post("post_settle", tmp_path)

    assert result.returncode != 0
    assert "settle_nodes.txt, line 1: header reads" in result.stderr
    assert "expected 'time vsw nsw vcas vb vload'" in result.stderr


def test_toggle_without_the_reference_nodes_fails(tmp_path):
    write_toggle(tmp_path)
    (tmp_path / "settle_final_nodes.txt").unlink()
    result = run_post("post_settle", tmp_path)

    assert result.returncode != 0
    assert f"{tmp_path / 'settle_final_nodes.txt'}: file not found" in result.stderr
