import shutil

import numpy as np
import pytest
from helpers import CASES, figures, jittered_time, run_ngspice, run_post, write_wrdata
from settle_cases import TOGGLE, record_time, settling_amplitude, write_settle_nodes

CARRIER = 2.5e9


@pytest.mark.parametrize(
    "module, missing",
    [
        ("post_sparams", "hg_band.s2p"),
        ("post_noise", "noise_hg.txt"),
        ("post_p1db", "p1db_powers.txt"),
        ("post_settle", "settle.txt"),
        ("post_two_tone", "iip3.txt"),
    ],
)
def test_missing_input_fails(module, missing, tmp_path):
    result = run_post(module, tmp_path)

    assert result.returncode != 0
    assert f"{tmp_path / missing}: file not found" in result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize(
    "module, case, target, where",
    [
        ("post_sparams", "garbled_columns.s2p", "hg_band.s2p", "line 7"),
        ("post_noise", "garbled_noise.txt", "noise_hg.txt", "line 2"),
        ("post_p1db", "garbled_powers.txt", "p1db_powers.txt", "line 3"),
        ("post_settle", "garbled_settle.txt", "settle.txt", "line 3"),
    ],
)
def test_garbled_input_fails(module, case, target, where, tmp_path):
    shutil.copy(CASES / case, tmp_path / target)
    result = run_post(module, tmp_path)

    assert result.returncode != 0
    assert f"{tmp_path / target}, {where}:" in result.stderr
    assert "=" not in result.stdout


def test_missing_power_step_fails(tmp_path):
    (tmp_path / "p1db_powers.txt").write_text("-30\n-20\n")
    time = jittered_time(30 / CARRIER)
    write_wrdata(tmp_path / "p1db_0.txt", ["time", "v(rfout)"], time, np.sin(2 * np.pi * CARRIER * time))
    result = run_post("post_p1db", tmp_path)

    assert result.returncode != 0
    assert f"{tmp_path / 'p1db_1.txt'}: file not found" in result.stderr


def test_sparams_figures(tmp_path):
    run_ngspice("sparams_series_50.sp", tmp_path)
    run_ngspice("sparams_shunt_25.sp", tmp_path)
    result = figures(run_post("post_sparams", tmp_path))

    # a series 50 ohm resistor has S11 = 1/3 and S21 = 2/3, a shunt 25 ohm one S11 = -1/2 and S21 = 1/2
    expected = {
        "s21_hg_min_db": 20 * np.log10(2 / 3),
        "step_db": 20 * np.log10(2 / 3) - 20 * np.log10(1 / 2),
        "s11_hg_max_db": 20 * np.log10(1 / 3),
        "s11_lg_max_db": 20 * np.log10(1 / 2),
        "k_hg_min": 1.0,
        "k_lg_min": 1.0,
        "delta_hg_max": 1 / 3,
        "delta_lg_max": 0.0,
    }
    assert result.keys() == expected.keys()
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=1e-4), name


def test_p1db_figure(tmp_path):
    run_ngspice("cubic_p1db_sweep.sp", tmp_path)
    result = figures(run_post("post_p1db", tmp_path))

    # same cubic as in test_compression, referred to -30 dBm
    assert result == {"ip1db_lg_dbm": pytest.approx(-9.964, abs=0.01)}


def write_settle_case(folder, start_amplitude, final_amplitude, hg_start, hg_stop):
    time = record_time()
    amplitude = settling_amplitude(time, start_amplitude, final_amplitude)
    carrier = np.sin(2 * np.pi * CARRIER * time + 0.7)
    hg = hg_start + (hg_stop - hg_start) * np.clip((time - TOGGLE) / 0.2e-9 + 0.5, 0, 1)
    write_wrdata(folder / "settle.txt", ["time", "v(rfout)", "v(hg)"], time, amplitude * carrier, hg)
    final_time = record_time(100e-9)
    final_carrier = np.sin(2 * np.pi * CARRIER * final_time + 0.7)
    write_wrdata(folder / "settle_final.txt", ["time", "v(rfout)"], final_time, final_amplitude * final_carrier)
    write_settle_nodes(folder, time, final_time)


@pytest.mark.parametrize(
    "start_amplitude, final_amplitude, hg_start, hg_stop, name, settle_ns",
    [
        # tau ln((1 - A0/A1) / (1 - 10^(-0.5/20))) and tau ln((A0/A1 - 1) / (10^(0.5/20) - 1)), tau = 3 ns
        (0.2, 0.05, 1.2, 0.0, "to_lg_ns", 11.774),
        (0.05, 0.2, 0.0, 1.2, "to_hg_ns", 7.787),
    ],
)
def test_settle_figure(start_amplitude, final_amplitude, hg_start, hg_stop, name, settle_ns, tmp_path):
    write_settle_case(tmp_path, start_amplitude, final_amplitude, hg_start, hg_stop)
    result = figures(run_post("post_settle", tmp_path))

    assert result == {name: pytest.approx(settle_ns, abs=0.05)}


def test_settle_record_too_short_fails(tmp_path):
    write_settle_case(tmp_path, 0.05, 0.2, 0.0, 1.2)
    lines = (tmp_path / "settle.txt").read_text().splitlines()
    (tmp_path / "settle.txt").write_text("\n".join(lines[: len(lines) // 20]) + "\n")
    result = run_post("post_settle", tmp_path)

    assert result.returncode != 0
    assert "settle.txt: envelope is still" in result.stderr


def test_wide_sweep_short_of_20_ghz_fails(tmp_path):
    run_ngspice("sparams_series_50.sp", tmp_path)
    run_ngspice("sparams_shunt_25.sp", tmp_path)
    lines = (tmp_path / "lg_wide.s2p").read_text().splitlines()
    (tmp_path / "lg_wide.s2p").write_text("\n".join(lines[:-1]) + "\n")
    result = run_post("post_sparams", tmp_path)

    assert result.returncode != 0
    assert f"{tmp_path / 'lg_wide.s2p'}: sweep ends at 19.8852 GHz, short of 20 GHz" in result.stderr
