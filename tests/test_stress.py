import numpy as np
import pytest
from helpers import figures, jittered_time, run_post, write_wrdata

from measure.post_stress import COLUMNS, DEVICES, NETS, largest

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


def write_state(path, state, supply_ma, polarity=1.0, cycles=30):
    time = jittered_time(cycles / CARRIER, step=2e-12)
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


def write_case(folder, high_polarity=1.0, cycles=30):
    (folder / "stress_pin.txt").write_text("pin_hg_dbm pin_mg_dbm pin_lg_dbm pin_standby_dbm\n-10 -7 -5 5\n")
    write_state(folder / "stress_hg.txt", HIGH, 7.5, high_polarity, cycles)
    write_state(folder / "stress_mg.txt", MID, 8.5, 1.0, cycles)
    write_state(folder / "stress_lg.txt", LOW, 12.25, 1.0, cycles)
    write_state(folder / "stress_standby.txt", STANDBY, 0.04, 1.0, cycles)


def test_every_terminal_is_recorded():
    recorded = {*NETS, "vss"}
    for device, terminals in DEVICES.items():
        assert set(terminals) <= recorded, device


@pytest.mark.parametrize("polarity", [1.0, -1.0])
def test_known_peaks(polarity, tmp_path):
    write_case(tmp_path, high_polarity=polarity)
    result = run_post("post_stress", tmp_path)
    values = figures(result)

    # a flipped sign of every high-gain net must read the same
    assert values == {
        "vmax_hg_v": pytest.approx(1.5, abs=1e-3),
        "vdb_hg_v": pytest.approx(1.9, abs=1e-3),
        "idd_hg_ma": pytest.approx(7.5, abs=1e-3),
        "vmax_mg_v": pytest.approx(1.4, abs=1e-3),
        "vdb_mg_v": pytest.approx(1.7, abs=1e-3),
        "idd_mg_ma": pytest.approx(8.5, abs=1e-3),
        "vmax_lg_v": pytest.approx(1.5, abs=1e-3),
        "vdb_lg_v": pytest.approx(1.2, abs=1e-3),
        "idd_lg_ma": pytest.approx(12.25, abs=1e-3),
        "vmax_standby_v": pytest.approx(2.0, abs=1e-3),
        "vdb_standby_v": pytest.approx(2.0, abs=1e-3),
        "idd_standby_ma": pytest.approx(0.04, abs=1e-3),
    }
    assert "high gain at -10 dBm available: largest vds 1.5000 V on m2" in result.stdout
    assert "high gain: largest junction voltage vdb 1.9000 V on m2" in result.stdout
    assert "mid gain at -7 dBm available: largest vgs 1.4000 V on msw_mid" in result.stdout
    assert "mid gain: largest junction voltage vdb 1.7000 V on m2" in result.stdout
    assert "low gain at -5 dBm available: largest vgs 1.5000 V on msw_mid" in result.stdout
    assert "low gain msw_rest: vgs 1.4000" in result.stdout


def test_standby_holds_largest(tmp_path):
    write_case(tmp_path)
    result = run_post("post_stress", tmp_path)
    values = figures(result)

    assert values["vmax_standby_v"] > max(values["vmax_hg_v"], values["vmax_lg_v"])
    assert "standby at 5 dBm available: largest vgd 2.0000 V on mwake" in result.stdout
    assert "standby: largest junction voltage vdb 2.0000 V on mwake" in result.stdout
    assert "standby mshunt: vgs 1.2000, vgd 1.3000" in result.stdout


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


@pytest.mark.parametrize("missing", ["stress_pin.txt", "stress_hg.txt", "stress_mg.txt", "stress_lg.txt", "stress_standby.txt"])
def test_missing_file_fails(missing, tmp_path):
    write_case(tmp_path)
    (tmp_path / missing).unlink()
    result = run_post("post_stress", tmp_path)

    assert result.returncode != 0
    assert f"{tmp_path / missing}: file not found" in result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize("column", ["wake_b", "gsw_rest", "isupply"])
def test_missing_column_fails(column, tmp_path):
    write_case(tmp_path)
    path = tmp_path / "stress_standby.txt"
    kept = [index for index, name in enumerate(COLUMNS) if name != column]
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row[index] for index in kept) for row in rows) + "\n")
    result = run_post("post_stress", tmp_path)

    assert result.returncode != 0
    assert f"{path}, line 1: header reads" in result.stderr
    assert "=" not in result.stdout


def test_missing_standby_input_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "stress_pin.txt").write_text("pin_hg_dbm pin_lg_dbm\n-10 -5\n")
    result = run_post("post_stress", tmp_path)

    assert result.returncode != 0
    assert "stress_pin.txt, line 1: header reads 'pin_hg_dbm pin_lg_dbm'" in result.stderr
    assert "=" not in result.stdout


def test_garbled_file_fails(tmp_path):
    write_case(tmp_path)
    lines = (tmp_path / "stress_lg.txt").read_text().splitlines()
    lines[4] = lines[4].replace("e-", "x-", 1)
    (tmp_path / "stress_lg.txt").write_text("\n".join(lines) + "\n")
    result = run_post("post_stress", tmp_path)

    assert result.returncode != 0
    assert f"{tmp_path / 'stress_lg.txt'}, line 5:" in result.stderr
    assert "=" not in result.stdout


def test_short_record_fails(tmp_path):
    write_case(tmp_path, cycles=15)
    result = run_post("post_stress", tmp_path)

    assert result.returncode != 0
    assert "stress_hg.txt: record holds 14 whole cycles, 20 are needed" in result.stderr
