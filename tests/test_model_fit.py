import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.compression import input_p1db
from measure.errors import MeasureError
from measure.model_fit import (
    PARAMETERS,
    UNIT_DENSITIES,
    all_pass_lag,
    amplitude_at_drop,
    bracket_drop,
    cubic_coefficient,
    cubic_intercept,
    feed_capacitance,
    input_branch,
    matched_gate_gain,
    matched_source,
    noise_densities,
    output_branch,
    read_parameters,
    two_port_state,
    unit_responses,
    write_parameters,
)

FREQUENCY = 2.5e9
OMEGA = 2 * math.pi * FREQUENCY
KNOWN = {"rgs": 36.0, "cgs": 545e-15, "cf": 4.5e-15, "rout": 5600.0, "cout": 266e-15, "gm1": 0.044, "share": 0.97, "lag": 11e-12}


def two_port(known):
    """y-parameters of the model's own network, and the current through its source coil."""
    z_branch = known["rgs"] + 1 / (1j * OMEGA * known["cgs"])
    v_gate = (1 / (1j * OMEGA * known["cgs"])) / z_branch
    all_pass = (1 - 1j * OMEGA * known["lag"]) / (1 + 1j * OMEGA * known["lag"])
    feedback = 1j * OMEGA * known["cf"]
    y = {
        "y11": 1 / z_branch + feedback,
        "y12": -feedback,
        "y21": known["share"] * known["gm1"] * all_pass * v_gate - feedback,
        "y22": 1 / known["rout"] + 1j * OMEGA * known["cout"] + feedback,
    }
    coil = y["y11"] + known["gm1"] * all_pass * v_gate
    return y, coil


def test_two_port_gives_back_the_parameters():
    y, coil = two_port(KNOWN)
    fitted = two_port_state(y, coil, FREQUENCY)

    for name in ("rgs", "cgs", "cf", "rout", "cout", "gm1"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-9), name
    assert abs(fitted["forward"]) == pytest.approx(KNOWN["share"] * KNOWN["gm1"], rel=1e-9)
    assert all_pass_lag(fitted["forward"], FREQUENCY) == pytest.approx(KNOWN["lag"], rel=1e-9)


def test_reverse_path_is_not_counted_twice():
    # with the feedback capacitance left in y11, the fitted gate capacitance would grow by cf
    y, coil = two_port(KNOWN)
    fitted = two_port_state(y, coil, FREQUENCY)

    assert fitted["cgs"] == pytest.approx(KNOWN["cgs"], rel=1e-9)
    assert fitted["cout"] == pytest.approx(KNOWN["cout"], rel=1e-9)


def test_inductive_reverse_admittance_fails():
    y, coil = two_port(KNOWN)
    y["y12"] = -y["y12"]
    with pytest.raises(MeasureError, match="not that of a capacitance"):
        two_port_state(y, coil, FREQUENCY)


def test_leading_phase_fails():
    with pytest.raises(MeasureError, match="leads"):
        all_pass_lag(0.04 * complex(math.cos(0.1), math.sin(0.1)), FREQUENCY)


@pytest.mark.parametrize(
    "z_in, reason",
    [
        (12 + 180j, "not capacitive"),
        (-12 - 180j, "no positive real part"),
        (complex("nan"), "not finite"),
    ],
)
def test_input_branch_rejects(z_in, reason):
    with pytest.raises(MeasureError, match=reason):
        input_branch(z_in, FREQUENCY)


def test_output_branch_rejects_inductive_admittance():
    with pytest.raises(MeasureError, match="inductive"):
        output_branch(1 / 800 - 1j * OMEGA * 120e-15, FREQUENCY)


def test_feed_capacitance_is_the_excess_over_cin():
    cin = 3.75e-12
    assert feed_capacitance(1j * OMEGA * (cin + 100e-15), 1j * OMEGA * cin, FREQUENCY) == pytest.approx(100e-15, rel=1e-9)
    with pytest.raises(MeasureError, match="less susceptance"):
        feed_capacitance(1j * OMEGA * cin, 1j * OMEGA * (cin + 100e-15), FREQUENCY)


def test_matched_source_is_the_conjugate():
    resistance, inductance = matched_source(35 - 110j, FREQUENCY)
    assert resistance == pytest.approx(35)
    assert OMEGA * inductance == pytest.approx(110)


def test_matched_gate_gain():
    z_in = 35 - 110j
    gain = matched_gate_gain(z_in, 36.0, 545e-15, FREQUENCY)
    gate = (1 / (1j * OMEGA * 545e-15)) / (36.0 + 1 / (1j * OMEGA * 545e-15))
    assert gain == pytest.approx(abs(z_in) / 70 * abs(gate))


# noise

def responses_for(drain_matched, drain_open, input_matched, input_open, quiet=1e-19):
    quiet_power = {"matched": quiet, "open": quiet}
    powers = {
        "drain": {"matched": quiet + drain_matched * UNIT_DENSITIES["drain"], "open": quiet + drain_open * UNIT_DENSITIES["drain"]},
        "input": {"matched": quiet + input_matched * UNIT_DENSITIES["input"], "open": quiet + input_open * UNIT_DENSITIES["input"]},
    }
    return unit_responses(quiet_power, powers)


def test_noise_densities_come_back():
    responses = responses_for(1.1e3, 3.8e3, 2.7e5, 1.0e5)
    drain, input_current = 4.6e-22, 2.8e-24
    excess = {source: responses["drain"][source] * drain + responses["input"][source] * input_current for source in ("matched", "open")}

    fitted = noise_densities(excess, responses)
    assert fitted["drain"] == pytest.approx(drain, rel=1e-6)
    assert fitted["input"] == pytest.approx(input_current, rel=1e-6)


def test_noise_density_that_would_be_negative_is_held_at_zero():
    responses = responses_for(1.1e3, 3.8e3, 2.7e5, 1.0e5)
    excess = {"matched": responses["drain"]["matched"] * 5e-22 - responses["input"]["matched"] * 1e-25,
              "open": responses["drain"]["open"] * 5e-22 - responses["input"]["open"] * 1e-25}

    fitted = noise_densities(excess, responses)
    assert fitted["input"] == 0
    assert fitted["drain"] > 0


def test_sources_that_see_noise_alike_fail():
    responses = responses_for(1e3, 2e3, 1e5, 2e5)
    with pytest.raises(MeasureError, match="alike"):
        noise_densities({"matched": 1e-18, "open": 2e-18}, responses)


def test_noise_below_the_model_own_fails():
    responses = responses_for(1.1e3, 3.8e3, 2.7e5, 1.0e5)
    with pytest.raises(MeasureError, match="not above"):
        noise_densities({"matched": -1e-20, "open": 1e-18}, responses)


# compression

def held_cubic(v, forward, gm3):
    # the model's current into out: the cubic up to its peak, held at the peak value beyond
    peak = math.sqrt(forward / (3 * gm3))
    return np.where(np.abs(v) < peak, forward * v - gm3 * v**3, np.sign(v) * 2 * forward * peak / 3)


def fundamental_gain(amplitude, forward, gm3, points=4096):
    angle = 2 * np.pi * np.arange(points) / points
    return 2 * np.mean(held_cubic(amplitude * np.cos(angle), forward, gm3) * np.cos(angle)) / amplitude


def test_cubic_compresses_1_db_at_the_core_drive():
    forward, gate_gain, emf = 0.043, 1.6, 0.1
    gm3 = cubic_coefficient(forward, gate_gain, emf)

    assert gm3 == pytest.approx(0.24355, rel=1e-4)
    assert 20 * math.log10(fundamental_gain(gate_gain * emf, forward, gm3) / forward) == pytest.approx(-1.0, abs=1e-9)


def test_amplitude_at_drop_on_a_cubic_core():
    forward = 0.043
    gm3 = cubic_coefficient(forward, 1.0, 0.09)
    drives = np.array([0.005, 0.06, 0.08, 0.085, 0.095, 0.13, 0.17])
    outputs = drives * np.array([fundamental_gain(drive, forward, gm3) for drive in drives])
    assert amplitude_at_drop(drives, outputs) == pytest.approx(0.09, rel=0.005)


def test_cubic_intercept_lies_9_6_db_above_the_1_db_point():
    forward, gate_gain, emf = 0.043, 1.6, 0.1
    gm3 = cubic_coefficient(forward, gate_gain, emf)
    amplitude = cubic_intercept(forward, gm3)

    # the third-order product of two tones, 0.75 gm3 a^3, meets the fundamental forward a there
    assert 0.75 * gm3 * amplitude**3 == pytest.approx(forward * amplitude, rel=1e-12)
    assert 20 * math.log10(amplitude / (gate_gain * emf)) == pytest.approx(9.636, abs=1e-3)


@pytest.mark.parametrize("forward, gate_gain, emf", [(0.0, 1.6, 0.1), (0.043, -1.6, 0.1), (0.043, 1.6, float("nan"))])
def test_cubic_fit_of_bad_values_fails(forward, gate_gain, emf):
    with pytest.raises(MeasureError, match="cubic fit needs"):
        cubic_coefficient(forward, gate_gain, emf)


def test_cubic_intercept_of_a_negative_gm3_fails():
    with pytest.raises(MeasureError, match="cubic intercept needs"):
        cubic_intercept(0.043, -0.24)


MODEL_SOURCE = Path(__file__).resolve().parents[1] / "model" / "peggain_lna.va"
SHAPE_DECK = """peggain_lna output current against the gate voltage at dc, high gain
.model shape peggain_lna gm1=0.044 share_hg=0.97 gm3_hg=0.25
* tolerances far below the defaults, which leave the current 3e-5 off the cubic near its peak
.option reltol=1e-7 vntol=1e-12 abstol=1e-15
vin in 0 dc 0
vout out 0 dc 0
nlna 0 in out 0 shape mode=1
.control
set wr_singlescale
set wr_vecnames
dc vin -0.8 0.8 1m
let current = -i(vout)
wrdata shape.txt current
.endc
.end
"""


def run_shape_deck(folder, gm3="0.25"):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    osdi = folder / "peggain_lna.osdi"
    subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], check=True, capture_output=True, timeout=120)
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    (folder / "shape.sp").write_text(SHAPE_DECK.replace("gm3_hg=0.25", f"gm3_hg={gm3}"))
    result = subprocess.run(["ngspice", "-b", "shape.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def model_current(folder):
    """the compiled model's current into out at dc, out held at 0 v, over the gate voltage."""
    log = run_shape_deck(folder)
    if not (folder / "shape.txt").is_file():
        pytest.fail(f"ngspice wrote no shape.txt:\n{log}")
    rows = np.loadtxt(folder / "shape.txt", skiprows=1)
    return rows[:, 0], rows[:, 1]


def test_model_refuses_a_gm3_of_zero(tmp_path):
    log = run_shape_deck(tmp_path, gm3="0")
    assert "gm3_hg is out of bounds" in log
    assert not (tmp_path / "shape.txt").exists()


def test_model_current_is_the_cubic_held_at_its_peak(tmp_path):
    voltage, current = model_current(tmp_path)
    forward, gm3 = 0.044 * 0.97, 0.25
    peak = math.sqrt(forward / (3 * gm3))

    # at dc the gate follows in, so the current is the cubic of the gate voltage
    assert current == pytest.approx(held_cubic(voltage, forward, gm3), abs=1e-9)
    assert np.max(current) == pytest.approx(2 * forward * peak / 3, rel=1e-9)
    assert voltage[-1] > 2 * peak

    # continuous and never falling back past the peak, in either sign
    assert np.all(np.diff(current) >= -1e-12)
    assert np.max(np.abs(np.diff(current))) <= forward * 1e-3 * 1.001


def test_compression_not_reached_fails():
    drives = np.array([0.01, 0.02, 0.04])
    with pytest.raises(MeasureError, match="falls only"):
        amplitude_at_drop(drives, drives * 2)


def test_drives_out_of_order_fail():
    with pytest.raises(MeasureError, match="does not increase"):
        amplitude_at_drop([0.01, 0.03, 0.02], [0.02, 0.06, 0.03])


LEVELS_DBM = np.array([-30, -24, -20, -18, -16, -14, -12, -10, -8, -6, -4, -2, 0], dtype=float)


def soft_gain(pin_dbm, p1db_dbm=-9.3):
    # gain of a stage whose drop grows as the square of the input amplitude
    return 12.0 - 1.0 * 10 ** ((pin_dbm - p1db_dbm) / 10)


def recorded(gains):
    calls = []

    def gain_at(index):
        calls.append(index)
        return gains[index]

    return calls, gain_at


def expanding_gain(pin_dbm):
    # low gain at tt rises by a few tenths of a db before it falls
    return soft_gain(pin_dbm) + np.where((pin_dbm > -30) & (pin_dbm < -8), 0.3, 0.0)


@pytest.mark.parametrize("curve", [soft_gain, expanding_gain])
@pytest.mark.parametrize("start", [1, 3, 7, 8, 11])
def test_bracket_matches_the_whole_sweep(curve, start):
    gains = curve(LEVELS_DBM)
    calls, gain_at = recorded(gains)
    indices = bracket_drop(LEVELS_DBM.size, start, gain_at)

    assert calls[0] == 0 and len(calls) == len(set(calls))
    assert {7, 8} <= set(indices) and indices == sorted(calls)
    whole = input_p1db(LEVELS_DBM, LEVELS_DBM + gains)
    assert input_p1db(LEVELS_DBM[indices], (LEVELS_DBM + gains)[indices]) == pytest.approx(whole, abs=1e-12)


def test_bracket_from_a_good_start_runs_three_levels():
    for start in (7, 8):
        calls, gain_at = recorded(soft_gain(LEVELS_DBM))
        assert bracket_drop(LEVELS_DBM.size, start, gain_at) == [0, 7, 8]


def test_bracket_beyond_the_sweep_fails():
    calls, gain_at = recorded(soft_gain(LEVELS_DBM, p1db_dbm=5.0))
    with pytest.raises(MeasureError, match="falls only"):
        bracket_drop(LEVELS_DBM.size, 8, gain_at)


@pytest.mark.parametrize("start", [0, 13])
def test_bracket_start_outside_the_sweep_fails(start):
    calls, gain_at = recorded(soft_gain(LEVELS_DBM))
    with pytest.raises(MeasureError, match="outside"):
        bracket_drop(LEVELS_DBM.size, start, gain_at)


def test_bracket_with_a_lost_gain_fails():
    gains = soft_gain(LEVELS_DBM)
    gains[8] = float("nan")
    calls, gain_at = recorded(gains)
    with pytest.raises(MeasureError, match="level 8"):
        bracket_drop(LEVELS_DBM.size, 8, gain_at)


# cards

def card_values():
    return {name: (index + 1) * 1.2345678e-13 * (-1) ** index for index, name in enumerate(PARAMETERS)}


def test_card_round_trip(tmp_path):
    path = tmp_path / "card.spice"
    write_parameters(path, card_values(), "peggain", ["generated by a test"])
    lines = path.read_text().splitlines()

    assert lines[0] == "* generated by a test"
    assert lines[1] == ".model peggain peggain_lna"
    assert lines[2] == "+ gm1=1.234568e-13"
    assert list(read_parameters(path, "peggain")) == list(PARAMETERS)
    for name, value in card_values().items():
        assert read_parameters(path, "peggain")[name] == pytest.approx(value, rel=1e-6)


@pytest.mark.parametrize(
    "line, reason",
    [
        ("+ cfeed=1.2O0000e-13", "'1.2O0000e-13' is not a number"),
        ("+ cfeed 1.200000e-13", "'cfeed' is not a model parameter"),
        ("+ gm5=1.0e-03", "'gm5=1.0e-03' is not a model parameter"),
        ("+ gm1=3.0e-02", "gm1 is given twice"),
        ("cfeed=1.200000e-13", "expected a continuation line starting with '+'"),
    ],
)
def test_garbled_card_names_file_and_line(tmp_path, line, reason):
    path = tmp_path / "card.spice"
    write_parameters(path, card_values())
    lines = path.read_text().splitlines()
    lines[2] = line
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(MeasureError) as caught:
        read_parameters(path)
    assert str(caught.value) == f"{path}, line 3: {reason}"


def test_card_of_another_name_fails(tmp_path):
    path = tmp_path / "card.spice"
    write_parameters(path, card_values(), "peggain")
    with pytest.raises(MeasureError, match="expected '.model peggain_fit peggain_lna'"):
        read_parameters(path)


def test_card_without_a_parameter_fails(tmp_path):
    path = tmp_path / "card.spice"
    write_parameters(path, card_values())
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")

    with pytest.raises(MeasureError, match="card lacks input_noise_lg"):
        read_parameters(path)
