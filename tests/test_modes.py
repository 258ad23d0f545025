import shutil

import numpy as np
import pytest
from helpers import CASES, figures, jittered_time, run_ngspice, run_post, write_wrdata
from settle_cases import TOGGLE, record_time, settling_amplitude, write_settle_nodes

CARRIER = 2.5e9


def db(ratio):
    return 20 * np.log10(ratio)


# mid gain and logic levels

def test_mid_gain_figures(tmp_path):
    for deck in ("sparams_series_50.sp", "sparams_series_75.sp", "sparams_shunt_25.sp"):
        run_ngspice(deck, tmp_path)
    result = figures(run_post("post_mid_gain", tmp_path))

    # series 75 ohm: S21 = 100/175 and S11 = 75/175 between the 50 ohm and shunt 25 ohm paths
    expected = {
        "s21_mid_db": db(100 / 175),
        "step_hg_mid_db": db(2 / 3) - db(100 / 175),
        "step_mid_lg_db": db(100 / 175) - db(1 / 2),
        "s11_mid_max_db": db(75 / 175),
        "k_mid_min": 1.0,
    }
    assert result.keys() == expected.keys()
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=1e-4), name


def test_mid_gain_without_mid_sweep_fails(tmp_path):
    for deck in ("sparams_series_50.sp", "sparams_shunt_25.sp"):
        run_ngspice(deck, tmp_path)
    result = run_post("post_mid_gain", tmp_path)

    assert result.returncode != 0
    assert f"{tmp_path / 'mid_band.s2p'}: file not found" in result.stderr


def test_logic_levels_figures(tmp_path):
    for deck in ("sparams_series_50.sp", "sparams_shunt_25.sp"):
        run_ngspice(deck, tmp_path)
    result = figures(run_post("post_logic_levels", tmp_path))

    assert result == {
        "s21_hg_min_db": pytest.approx(db(2 / 3), abs=1e-4),
        "step_db": pytest.approx(db(2 / 3) - db(1 / 2), abs=1e-4),
    }


# noise in either state

def test_noise_names_the_written_state(tmp_path):
    shutil.copy(CASES / "garbled_noise.txt", tmp_path / "noise_mid.txt")
    result = run_post("post_noise", tmp_path)

    assert result.returncode != 0
    assert f"{tmp_path / 'noise_mid.txt'}, line 2:" in result.stderr


def test_noise_with_both_states_fails(tmp_path):
    for name in ("noise_hg.txt", "noise_mid.txt"):
        shutil.copy(CASES / "garbled_noise.txt", tmp_path / name)
    result = run_post("post_noise", tmp_path)

    assert result.returncode != 0
    assert "expected exactly one of noise_hg.txt, noise_mid.txt, found 2" in result.stderr


# settling between neighbouring states

def write_settle_mid_case(folder, hg_levels, mg_levels, start_amplitude=0.2, final_amplitude=0.1, offsets=None):
    time = record_time()
    amplitude = settling_amplitude(time, start_amplitude, final_amplitude)
    carrier = np.sin(2 * np.pi * CARRIER * time + 0.7)
    edge = np.clip((time - TOGGLE) / 0.2e-9 + 0.5, 0, 1)
    hg = hg_levels[0] + (hg_levels[1] - hg_levels[0]) * edge
    mg = mg_levels[0] + (mg_levels[1] - mg_levels[0]) * edge
    write_wrdata(folder / "settle.txt", ["time", "v(rfout)", "v(mg)", "v(hg)"], time, amplitude * carrier, mg, hg)
    final_time = record_time(100e-9)
    final_carrier = np.sin(2 * np.pi * CARRIER * final_time + 0.7)
    write_wrdata(folder / "settle_final.txt", ["time", "v(rfout)"], final_time, final_amplitude * final_carrier)
    write_settle_nodes(folder, time, final_time, offsets)


@pytest.mark.parametrize(
    "hg_levels, mg_levels, name",
    [
        ((1.2, 1.2), (0.0, 1.2), "hg_to_mid_ns"),
        ((1.2, 1.2), (1.2, 0.0), "mid_to_hg_ns"),
        ((1.2, 0.0), (1.2, 1.2), "mid_to_lg_ns"),
        ((0.0, 1.2), (1.2, 1.2), "lg_to_mid_ns"),
    ],
)
def test_settle_mid_names_the_transition(hg_levels, mg_levels, name, tmp_path):
    write_settle_mid_case(tmp_path, hg_levels, mg_levels)
    result = figures(run_post("post_settle_mid", tmp_path))

    # tau ln((1 - A0/A1) / (1 - 10^(-0.5/20))) with A0/A1 = 2 and tau = 3 ns
    assert result == {name: pytest.approx(3 * np.log(1 / (10 ** (0.5 / 20) - 1)), abs=0.05)}


def test_settle_mid_with_a_node_short_of_arrival_fails(tmp_path):
    write_settle_mid_case(tmp_path, (1.2, 0.0), (1.2, 1.2), offsets={"vsw": 2.5e-3})
    result = run_post("post_settle_mid", tmp_path)

    assert result.returncode != 0
    assert "settle_nodes.txt: vsw ends +2.50 mV from its level in the reference run" in result.stderr


def test_settle_mid_with_both_pins_moving_fails(tmp_path):
    write_settle_mid_case(tmp_path, (1.2, 0.0), (0.0, 1.2))
    result = run_post("post_settle_mid", tmp_path)

    assert result.returncode != 0
    assert "expected exactly one mode pin to move, found 2" in result.stderr


def test_settle_mid_low_gain_to_low_gain_fails(tmp_path):
    write_settle_mid_case(tmp_path, (0.0, 0.0), (0.0, 1.2))
    result = run_post("post_settle_mid", tmp_path)

    assert result.returncode != 0
    assert "the toggle leaves the state at lg" in result.stderr


# standby current and wake

# supply current in each gain state, at the rails and at the logic levels, all unequal
IDLE_MA = {(0, 0): 6.9, (0, 1): 7.1, (0, 2): 7.4, (1, 0): 6.8, (1, 1): 7.2, (1, 2): 7.3}


def write_standby_case(folder, floor_a=2e-9, tau=0.1e-6, stop=3.1e-6, logic_floor_a=30e-9):
    time = np.linspace(0.0, stop, 3101)
    sleep = 100e-9
    en = np.where(time < sleep, 1.2, 0.0)
    current = np.where(time < sleep, 7e-3, floor_a + 50e-6 * np.exp(-(time - sleep) / tau))
    write_wrdata(folder / "standby.txt", ["time", "isupply", "v(en)"], time, current, en)

    # logic levels: en falls from 0.84 to 0.36 V, and hg draws the largest pin current
    logic_en = np.where(time < sleep, 0.84, 0.36)
    logic_current = np.where(time < sleep, 7e-3, logic_floor_a + 50e-6 * np.exp(-(time - sleep) / tau))
    pins = [np.full_like(time, value) for value in (-2e-12, 5e-12, 1e-12)]
    write_wrdata(
        folder / "standby_logic.txt",
        ["time", "isupply", "v(en)", "ien", "ihg", "img"],
        time,
        logic_current,
        logic_en,
        *pins,
    )

    idle_time = np.linspace(0.0, 300e-9, 301)
    for (level, state), milliamps in IDLE_MA.items():
        idle = milliamps * 1e-3 * (1 + 0.5 * np.exp(-idle_time / 20e-9))
        write_wrdata(folder / f"idle_{level}_{state}.txt", ["time", "isupply"], idle_time, idle)

    wake_at, settle_tau = 100e-9, 40e-9
    wake_time = jittered_time(600e-9)
    amplitude = np.where(wake_time < wake_at, 1e-4, 0.1 * (1 - np.exp(-(wake_time - wake_at) / settle_tau)))
    carrier = np.sin(2 * np.pi * CARRIER * wake_time + 0.3)
    wake_en = np.clip((wake_time - wake_at) / 1e-9, 0, 1) * 1.2
    write_wrdata(folder / "wake.txt", ["time", "v(rfout)", "v(en)"], wake_time, amplitude * carrier, wake_en)
    final_time = jittered_time(150e-9)
    write_wrdata(
        folder / "wake_final.txt", ["time", "v(rfout)"], final_time, 0.1 * np.sin(2 * np.pi * CARRIER * final_time)
    )

    # reference left on: the pin settles at 35 mV and g1 follows through rb
    left_on_time = np.linspace(0.0, 500e-9, 501)
    pin = 0.035 * (1 - np.exp(-left_on_time / 20e-9))
    write_wrdata(folder / "reference_left_on.txt", ["time", "v(iref)", "v(xdut.g1)"], left_on_time, pin, 0.9 * pin)


def test_standby_figures(tmp_path):
    write_standby_case(tmp_path)
    result = figures(run_post("post_standby", tmp_path))

    # wake: tau ln(1 / (1 - 10^(-0.5/20))), about 2.88 tau from 100 ns, less the half edge to the crossing
    assert result["idd_standby_ua"] == pytest.approx(2e-3, rel=0.02)
    assert result["idd_standby_logic_ua"] == pytest.approx(30e-3, rel=0.02)
    assert result["pin_current_logic_na"] == pytest.approx(5e-3, rel=1e-3)
    for (level, state), milliamps in IDLE_MA.items():
        name = f"idd_{('hg', 'mid', 'lg')[state]}_{('rails', 'logic')[level]}_ma"
        assert result[name] == pytest.approx(milliamps, rel=1e-3)
    assert result["iref_left_on_v"] == pytest.approx(0.035, abs=1e-6)
    assert result["g1_left_on_v"] == pytest.approx(0.9 * 0.035, abs=1e-6)
    assert result["wake_ns"] == pytest.approx(40 * np.log(1 / (1 - 10 ** (-0.5 / 20))) - 0.5, abs=0.1)


def test_standby_current_still_falling_fails(tmp_path):
    write_standby_case(tmp_path, tau=1.5e-6)
    result = run_post("post_standby", tmp_path)

    assert result.returncode != 0
    assert "standby.txt: supply current moves from" in result.stderr


def test_standby_without_the_left_on_record_fails(tmp_path):
    write_standby_case(tmp_path)
    (tmp_path / "reference_left_on.txt").unlink()
    result = run_post("post_standby", tmp_path)

    assert result.returncode != 0
    assert "reference_left_on.txt: file not found" in result.stderr


def test_standby_without_an_idle_record_fails(tmp_path):
    write_standby_case(tmp_path)
    (tmp_path / "idle_1_2.txt").unlink()
    result = run_post("post_standby", tmp_path)

    assert result.returncode != 0
    assert "idle_1_2.txt: file not found" in result.stderr


def test_standby_at_the_logic_levels_still_falling_fails(tmp_path):
    write_standby_case(tmp_path)
    time = np.linspace(0.0, 3.1e-6, 3101)
    en = np.where(time < 100e-9, 0.84, 0.36)
    current = np.where(time < 100e-9, 7e-3, 1e-6 * np.exp(-time / 1.5e-6))
    zeros = np.zeros_like(time)
    write_wrdata(
        tmp_path / "standby_logic.txt", ["time", "isupply", "v(en)", "ien", "ihg", "img"], time, current, en, zeros, zeros, zeros
    )
    result = run_post("post_standby", tmp_path)

    assert result.returncode != 0
    assert "standby_logic.txt: supply current moves from" in result.stderr


def test_standby_record_too_short_fails(tmp_path):
    write_standby_case(tmp_path, stop=0.9e-6)
    result = run_post("post_standby", tmp_path)

    assert result.returncode != 0
    assert "too short for two windows" in result.stderr
