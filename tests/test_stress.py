import numpy as np
import pytest
from helpers import figures, jittered_time, run_post, write_wrdata

from measure.post_stress import COLUMNS, largest

CARRIER = 2.5e9

# quiet bias of every net; the largest judged pair here is m2 vgb and mcas vgb at 1.0 V,
# and the largest junction voltage m2 vdb at 1.1 V
QUIET = {
    "d1": 0.5,
    "g1": 0.7,
    "src": 0.0,
    "out": 1.1,
    "vcas": 1.0,
    "nsw": 1.2,
    "gsw": 1.2,
    "vsw": 1.2,
    "vb": 0.7,
    "dref": 0.5,
}

# high gain: out and d1 in opposite phase give m2 a vds of 0.6 + 0.5 sin (peak 1.1 V) and a vdb
# of 1.1 + 0.4 sin (peak 1.5 V)
HIGH = {"swings": {"out": 0.4, "d1": -0.1}, "bias": {}}

# low gain: the pmos gate is low and vsw swings, so msw has vgs = -(1.2 + 0.3 sin), peak 1.5 V,
# while the largest junction voltage stays the quiet m2 vdb
LOW = {"swings": {"vsw": 0.3}, "bias": {"gsw": 0.0}}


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
    (folder / "stress_pin.txt").write_text("pin_hg_dbm pin_lg_dbm\n-10 -5\n")
    write_state(folder / "stress_hg.txt", HIGH, 7.5, high_polarity, cycles)
    write_state(folder / "stress_lg.txt", LOW, 12.25, 1.0, cycles)


@pytest.mark.parametrize("polarity", [1.0, -1.0])
def test_known_peaks(polarity, tmp_path):
    write_case(tmp_path, high_polarity=polarity)
    result = run_post("post_stress", tmp_path)
    values = figures(result)

    # a flipped sign of every high-gain net must read the same
    assert values == {
        "vmax_hg_v": pytest.approx(1.1, abs=1e-3),
        "vdb_hg_v": pytest.approx(1.5, abs=1e-3),
        "idd_hg_ma": pytest.approx(7.5, abs=1e-3),
        "vmax_lg_v": pytest.approx(1.5, abs=1e-3),
        "vdb_lg_v": pytest.approx(1.1, abs=1e-3),
        "idd_lg_ma": pytest.approx(12.25, abs=1e-3),
    }
    assert "high gain at -10 dBm available: largest vds 1.1000 V on m2" in result.stdout
    assert "high gain: largest junction voltage vdb 1.5000 V on m2" in result.stdout
    assert "low gain at -5 dBm available: largest vgs 1.5000 V on msw" in result.stdout


@pytest.mark.parametrize(
    "peaks",
    [
        {("m1", "vgs"): 1.2, ("msw", "vgd"): 1.4, ("mcas", "vdb"): 2.0},
        {("mcas", "vdb"): 2.0, ("msw", "vgd"): 1.4, ("m1", "vgs"): 1.2},
        {("msw", "vgd"): 1.2, ("m1", "vgs"): 1.4, ("mcas", "vdb"): 2.0},
        {("mcas", "vdb"): 2.0, ("m1", "vgs"): 1.4, ("msw", "vgd"): 1.2},
    ],
)
def test_largest_ignores_order(peaks):
    expected = max((value, device, quantity) for (device, quantity), value in peaks.items() if quantity != "vdb")

    assert largest(peaks, ("vgs", "vgd")) == expected
    assert largest(peaks, ("vdb",)) == (2.0, "mcas", "vdb")


@pytest.mark.parametrize("missing", ["stress_pin.txt", "stress_hg.txt", "stress_lg.txt"])
def test_missing_file_fails(missing, tmp_path):
    write_case(tmp_path)
    (tmp_path / missing).unlink()
    result = run_post("post_stress", tmp_path)

    assert result.returncode != 0
    assert f"{tmp_path / missing}: file not found" in result.stderr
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
