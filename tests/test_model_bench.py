import math

import pytest

from measure.errors import MeasureError
from measure.model_bench import comparison, small_signal_fit

FREQUENCY = 2.5e9
OMEGA = 2 * math.pi * FREQUENCY
KNOWN = {
    "rgs_hg": 38.0,
    "cgs_hg": 540e-15,
    "rgs_lg": 40.0,
    "cgs_lg": 490e-15,
    "gm1": 0.044,
    "share_hg": 0.97,
    "share_lg": 0.43,
    "rout_hg": 1900.0,
    "cout_hg": 290e-15,
    "rout_lg": 400.0,
    "cout_lg": 280e-15,
}


def block_phasors(known):
    values = {}
    for mode in ("hg", "lg"):
        z_in = known[f"rgs_{mode}"] + 1 / (1j * OMEGA * known[f"cgs_{mode}"])
        z_gate = 1 / (1j * OMEGA * known[f"cgs_{mode}"])
        v_gate = z_gate / z_in
        drain = known["gm1"] * v_gate
        values[f"in_{mode}"] = 1 / z_in
        values[f"gate_{mode}"] = 1 / z_in
        values[f"coil_{mode}"] = drain + 1 / z_in
        values[f"sc_{mode}"] = known[f"share_{mode}"] * drain
        values[f"out_{mode}"] = 1 / known[f"rout_{mode}"] + 1j * OMEGA * known[f"cout_{mode}"]
    return values


def write_block(folder, values, noise=0.57e-9):
    names = [f"{kind}_{mode}" for kind in ("in", "sc", "coil", "gate", "out") for mode in ("hg", "lg")]
    header = ["frequency", *(f"{name}_{part}" for name in names for part in ("re", "im"))]
    row = [FREQUENCY, *(part for name in names for part in (values[name].real, values[name].imag))]
    (folder / "block_ac.txt").write_text(" ".join(header) + "\n" + " ".join(f"{value:.9e}" for value in row) + "\n")
    (folder / "block_noise.txt").write_text(f"frequency inoise_spectrum\n{FREQUENCY:.7e} {noise:.7e}\n")


def test_block_runs_give_back_the_parameters(tmp_path):
    write_block(tmp_path, block_phasors(KNOWN))
    fitted = small_signal_fit(tmp_path)

    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6), name
    assert fitted["noise_density"] == pytest.approx(0.57e-9**2, rel=1e-6)


def test_swapped_modes_are_seen(tmp_path):
    values = block_phasors(KNOWN)
    values["sc_hg"], values["sc_lg"] = values["sc_lg"], values["sc_hg"]
    write_block(tmp_path, values)
    fitted = small_signal_fit(tmp_path)

    assert fitted["share_hg"] < fitted["share_lg"]


def test_garbled_block_output_fails(tmp_path):
    write_block(tmp_path, block_phasors(KNOWN))
    path = tmp_path / "block_ac.txt"
    header, row = path.read_text().splitlines()
    path.write_text(header + "\n" + row.replace("e", "x", 1) + "\n")

    with pytest.raises(MeasureError, match="line 2"):
        small_signal_fit(tmp_path)


def test_missing_block_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        small_signal_fit(tmp_path)


def test_comparison_reads_2_5_ghz(tmp_path):
    path = tmp_path / "model_s21.txt"
    path.write_text(
        "frequency s21_transistor_hg_db s21_model_hg_db s21_transistor_lg_db s21_model_lg_db\n"
        "2.4e9 15.0 14.0 7.0 6.0\n"
        "2.5e9 16.3 16.0 7.6 7.7\n"
        "2.6e9 15.5 15.0 7.2 7.0\n"
    )
    assert comparison(tmp_path) == {
        "s21_transistor_hg_db": 16.3,
        "s21_model_hg_db": 16.0,
        "s21_transistor_lg_db": 7.6,
        "s21_model_lg_db": 7.7,
    }


def test_comparison_without_2_5_ghz_fails(tmp_path):
    path = tmp_path / "model_s21.txt"
    path.write_text(
        "frequency s21_transistor_hg_db s21_model_hg_db s21_transistor_lg_db s21_model_lg_db\n"
        "2.4e9 15.0 14.0 7.0 6.0\n"
    )
    with pytest.raises(MeasureError, match="no frequency point at 2.5"):
        comparison(tmp_path)
