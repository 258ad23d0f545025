import numpy as np
import pytest
from helpers import figures, jittered_time, run_post, write_wrdata

from measure.post_stress import CODES, COLUMNS, DEVICES, NETS, largest, refined_peak

CARRIER = 2.5e9

# quiet high-gain bias of every net. the logic nets sit at the rails, so the quiet floor of
# both the judged and the junction voltages is 1.2 V.
QUIET = {
    "d1": 0.5,
    "g1": 0.7,
    "src": 0.0,
    "out": 1.1,
    "vcas": 1.0,
    "gate_feed": 0.7,
    "vb": 0.7,
    "dref": 0.5,
    "divider_top": 1.2,
    "nsw": 1.2,
    "gsw_mid": 1.2,
    "gsw_rest": 1.2,
    "vsw": 1.2,
    "vdd": 1.2,
    "hg": 1.2,
    "mg": 0.0,
    "en": 1.2,
    "enb": 0.0,
    "hgb": 0.0,
    "mid_stack": 1.2,
    "gate_mid": 1.2,
    "gate_rest": 1.2,
    "wake_b": 1.2,
    "wake_delay": 0.0,
    "hg_in_b": 0.0,
    "hg_in": 1.2,
    "hg_tail_n1": 0.0,
    "hg_tail_n2": 0.0,
    "hg_tail_p1": 1.2,
    "hg_tail_p2": 1.2,
    "en_in_b": 0.0,
    "en_in": 1.2,
    "en_tail_n1": 0.0,
    "en_tail_n2": 0.0,
    "en_tail_p1": 1.2,
    "en_tail_p2": 1.2,
    "mg_in_b": 1.2,
    "mg_in": 0.0,
    "mg_tail_n1": 0.0,
    "mg_tail_n2": 0.0,
    "mg_tail_p1": 1.2,
    "mg_tail_p2": 1.2,
}

# high gain: out and d1 in opposite phase give m2 a vds of 0.6 + 0.9 sin (peak 1.5 V) and a vdb
# of 1.1 + 0.8 sin (peak 1.9 V)
HIGH = {"swings": {"out": 0.8, "d1": -0.1}, "bias": {}}

# mid gain: the mid segment's gate is low and vsw swings, so msw_mid has vgs = -(1.2 + 0.2 sin), peak
# 1.4 V, above m2's vds of 0.6 + 0.7 sin. m2's vdb peaks at 1.7 V.
MID = {
    "swings": {"out": 0.6, "d1": -0.1, "vsw": 0.2},
    "bias": {"mg": 1.2, "mg_in_b": 0.0, "mg_in": 1.2, "gate_mid": 0.0, "gsw_mid": 0.0},
}

# low gain: the switch gates are low and vsw swings, so msw_mid has vgs = -(1.2 + 0.3 sin), peak 1.5 V.
# gsw_rest sits 0.1 V higher to keep msw_rest below it.
LOW = {
    "swings": {"vsw": 0.3},
    "bias": {
        "hg": 0.0,
        "hg_in_b": 1.2,
        "hg_in": 0.0,
        "hgb": 1.2,
        "gate_mid": 0.0,
        "gate_rest": 0.0,
        "gsw_mid": 0.0,
        "gsw_rest": 0.1,
    },
}

# standby: the bias is off and g1 rings, while wake_b keeps its quiet 1.2 V, so mwake has vgd = 1.2 - 0.8 sin
# and vdb = 1.2 - 0.8 sin, both with a peak of 2.0 V, the largest of every state
STANDBY = {
    "swings": {"g1": 0.8, "gate_feed": 0.1},
    "bias": {
        "d1": 0.0,
        "g1": 0.0,
        "out": 1.2,
        "vcas": 0.0,
        "gate_feed": 0.0,
        "vb": 0.0,
        "dref": 0.0,
        "divider_top": 0.0,
        "en": 0.0,
        "en_in_b": 1.2,
        "en_in": 0.0,
        "enb": 1.2,
        "wake_delay": 1.2,
    },
}


STATES = {"hg": (HIGH, 7.5, -10), "mg": (MID, 8.5, -7), "lg": (LOW, 12.25, -5), "standby": (STANDBY, 0.04, 5)}


def write_state(path, state, supply_ma, polarity=1.0, cycles=30, step=2e-12):
    time = jittered_time(cycles / CARRIER, step=step)
    phase = 2 * np.pi * CARRIER * time
    start_up = time < 3 / CARRIER

    nets = {}
    for name, bias in QUIET.items():
        bias = state["bias"].get(name, bias)
        nets[name] = polarity * (bias + state["swings"].get(name, 0.0) * np.sin(phase))

    # start-up bumps ahead of the 20 settled cycles, which must not count
    nets["out"] = nets["out"] + polarity * 0.8 * start_up
    supply = 1e-3 * (supply_ma + 2.0 * np.sin(phase) + 0.5 * np.cos(2 * phase) + 5.0 * start_up)
    write_wrdata(path, COLUMNS, time, *(nets[name] for name in COLUMNS[1:-1]), supply)


def write_case(folder, state="hg", polarity=1.0, cycles=30, step=2e-12):
    code = next(number for number, name in CODES.items() if name == state)
    nets, supply_ma, pin_dbm = STATES[state]
    (folder / "stress_pin.txt").write_text(f"stress_state pin_dbm\n{code} {pin_dbm}\n")
    write_state(folder / f"stress_{state}.txt", nets, supply_ma, polarity, cycles, step)


def sampled_sine(amplitude, offset, points_per_cycle, cycles=3):
    # the crest of every cycle falls halfway between two samples, the worst case for a sampled peak
    period = 1 / CARRIER
    time = (np.arange(cycles * points_per_cycle) + 0.5) * period / points_per_cycle
    return time, offset + amplitude * np.cos(2 * np.pi * CARRIER * time)


def test_every_terminal_is_recorded():
    recorded = {*NETS, "vss"}
    for device, terminals in DEVICES.items():
        assert set(terminals) <= recorded, device


EXPECTED = {
    "hg": {"vmax_hg_v": 1.5, "vdb_hg_v": 1.9, "idd_hg_ma": 7.5},
    "mg": {"vmax_mg_v": 1.4, "vdb_mg_v": 1.7, "idd_mg_ma": 8.5},
    "lg": {"vmax_lg_v": 1.5, "vdb_lg_v": 1.2, "idd_lg_ma": 12.25},
    "standby": {"vmax_standby_v": 2.0, "vdb_standby_v": 2.0, "idd_standby_ma": 0.04},
}


@pytest.mark.parametrize("polarity", [1.0, -1.0])
def test_known_peaks(polarity, tmp_path):
    write_case(tmp_path, "hg", polarity)
    result = run_post("post_stress", tmp_path)

    # a flipped sign of every net must read the same
    assert figures(result) == {name: pytest.approx(value, abs=1e-3) for name, value in EXPECTED["hg"].items()}
    assert "high gain at -10 dBm available: largest vds 1.5000 V on m2" in result.stdout
    assert "high gain: largest junction voltage vdb 1.9000 V on m2" in result.stdout


@pytest.mark.parametrize("state", list(STATES))
def test_each_state_prints_its_own_figures(state, tmp_path):
    write_case(tmp_path, state)
    values = figures(run_post("post_stress", tmp_path))

    assert values == {name: pytest.approx(value, abs=1e-3) for name, value in EXPECTED[state].items()}


def test_mid_gain_notes(tmp_path):
    write_case(tmp_path, "mg")
    result = run_post("post_stress", tmp_path)

    assert "mid gain at -7 dBm available: largest vgs 1.4000 V on msw_mid" in result.stdout
    assert "mid gain: largest junction voltage vdb 1.7000 V on m2" in result.stdout


def test_low_gain_notes(tmp_path):
    write_case(tmp_path, "lg")
    result = run_post("post_stress", tmp_path)

    assert "low gain at -5 dBm available: largest vgs 1.5000 V on msw_mid" in result.stdout
    assert "low gain msw_rest: vgs 1.4000" in result.stdout


def test_standby_holds_largest(tmp_path):
    write_case(tmp_path, "standby")
    result = run_post("post_stress", tmp_path)

    assert figures(result)["vmax_standby_v"] == pytest.approx(2.0, abs=1e-3)
    assert "standby at 5 dBm available: largest vgd 2.0000 V on mwake" in result.stdout
    assert "standby: largest junction voltage vdb 2.0000 V on mwake" in result.stdout
    assert "standby mshunt: vgs 1.2000, vgd 1.3000" in result.stdout


@pytest.mark.parametrize("state", list(STATES))
def test_coarse_steps_keep_peaks(state, tmp_path):
    # about 30 steps a period, coarser than any record of the bench
    write_case(tmp_path, state, step=20e-12)
    values = figures(run_post("post_stress", tmp_path))

    assert values == {name: pytest.approx(value, rel=1e-3) for name, value in EXPECTED[state].items()}


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_refined_peak_between_samples(offset):
    time, values = sampled_sine(1.3, offset, 16)

    # the samples alone read 1.7% low, so a refinement that does nothing fails
    assert np.abs(values).max() < 0.985 * 1.5
    assert refined_peak(time, values) == pytest.approx(1.5, rel=1e-3)


def test_refined_peak_on_jittered_samples():
    time = np.sort(jittered_time(5 / CARRIER, step=30e-12, seed=11))
    values = -0.25 + 1.1 * np.sin(2 * np.pi * CARRIER * time + 0.4)

    assert refined_peak(time, values) == pytest.approx(1.35, rel=1e-3)
    assert refined_peak(time, -values) == pytest.approx(1.35, rel=1e-3)


def test_refined_peak_keeps_flat_and_edge_values():
    time = np.arange(8) * 1e-11
    assert refined_peak(time, np.full(8, -0.7)) == pytest.approx(0.7)
    assert refined_peak(time, np.linspace(0.1, 0.9, 8)) == pytest.approx(0.9)


@pytest.mark.parametrize(
    "peaks",
    [
        {("m1", "vgs"): 1.2, ("msw_mid", "vgd"): 1.4, ("mcas", "vdb"): 2.0},
        {("mcas", "vdb"): 2.0, ("msw_mid", "vgd"): 1.4, ("m1", "vgs"): 1.2},
        {("msw_mid", "vgd"): 1.2, ("m1", "vgs"): 1.4, ("mcas", "vdb"): 2.0},
        {("mcas", "vdb"): 2.0, ("m1", "vgs"): 1.4, ("msw_mid", "vgd"): 1.2},
    ],
)
def test_largest_ignores_order(peaks):
    expected = max((value, device, quantity) for (device, quantity), value in peaks.items() if quantity != "vdb")

    assert largest(peaks, ("vgs", "vgd")) == expected
    assert largest(peaks, ("vdb",)) == (2.0, "mcas", "vdb")


@pytest.mark.parametrize("code", [0, 5, 1.5])
def test_unknown_state_fails(code, tmp_path):
    write_case(tmp_path, "hg")
    (tmp_path / "stress_pin.txt").write_text(f"stress_state pin_dbm\n{code} -10\n")
    result = run_post("post_stress", tmp_path)

    assert result.returncode != 0
    assert f"stress_state {code:g} names no state" in result.stderr
    assert "=" not in result.stdout


def test_record_of_another_state_fails(tmp_path):
    write_case(tmp_path, "mg")
    (tmp_path / "stress_mg.txt").rename(tmp_path / "stress_hg.txt")
    result = run_post("post_stress", tmp_path)

    assert result.returncode != 0
    assert "stress_state 2 is mid gain, but stress_hg.txt exists" in result.stderr
    assert "=" not in result.stdout


def test_second_record_fails(tmp_path):
    write_case(tmp_path, "lg")
    write_state(tmp_path / "stress_standby.txt", STANDBY, 0.04)
    result = run_post("post_stress", tmp_path)

    assert result.returncode != 0
    assert "stress_state 3 is low gain, but stress_standby.txt exists" in result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize("missing", ["stress_pin.txt", "stress_standby.txt"])
def test_missing_file_fails(missing, tmp_path):
    write_case(tmp_path, "standby")
    (tmp_path / missing).unlink()
    result = run_post("post_stress", tmp_path)

    assert result.returncode != 0
    assert f"{tmp_path / missing}: file not found" in result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize("column", ["wake_b", "gsw_rest", "isupply"])
def test_missing_column_fails(column, tmp_path):
    write_case(tmp_path, "standby")
    path = tmp_path / "stress_standby.txt"
    kept = [index for index, name in enumerate(COLUMNS) if name != column]
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row[index] for index in kept) for row in rows) + "\n")
    result = run_post("post_stress", tmp_path)

    assert result.returncode != 0
    assert f"{path}, line 1: header reads" in result.stderr
    assert "=" not in result.stdout


def test_missing_input_fails(tmp_path):
    write_case(tmp_path, "standby")
    (tmp_path / "stress_pin.txt").write_text("stress_state\n4\n")
    result = run_post("post_stress", tmp_path)

    assert result.returncode != 0
    assert "stress_pin.txt, line 1: header reads 'stress_state'" in result.stderr
    assert "=" not in result.stdout


def test_two_states_in_one_input_fail(tmp_path):
    write_case(tmp_path, "hg")
    (tmp_path / "stress_pin.txt").write_text("stress_state pin_dbm\n1 -10\n2 -7\n")
    result = run_post("post_stress", tmp_path)

    assert result.returncode != 0
    assert "expected one line of state and input, found 2" in result.stderr


def test_garbled_file_fails(tmp_path):
    write_case(tmp_path, "lg")
    lines = (tmp_path / "stress_lg.txt").read_text().splitlines()
    lines[4] = lines[4].replace("e-", "x-", 1)
    (tmp_path / "stress_lg.txt").write_text("\n".join(lines) + "\n")
    result = run_post("post_stress", tmp_path)

    assert result.returncode != 0
    assert f"{tmp_path / 'stress_lg.txt'}, line 5:" in result.stderr
    assert "=" not in result.stdout


def test_short_record_fails(tmp_path):
    write_case(tmp_path, "hg", cycles=15)
    result = run_post("post_stress", tmp_path)

    assert result.returncode != 0
    assert "stress_hg.txt: record holds 14 whole cycles, 20 are needed" in result.stderr
