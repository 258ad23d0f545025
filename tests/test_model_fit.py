import math

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.model_fit import (
    PARAMETERS,
    cubic_term,
    gate_voltage,
    input_branch,
    noise_density,
    output_branch,
    output_share,
    read_parameters,
    transconductance,
    write_parameters,
)

FREQUENCY = 2.5e9
OMEGA = 2 * math.pi * FREQUENCY
CGS = 350e-15
RGS = 12.0
GM1 = 0.08
SHARE_HG = 0.9
SHARE_LG = 0.25
DRIVE = 0.01 + 0.002j


def gate_phasor():
    z_gate = 1 / (1j * OMEGA * CGS)
    return DRIVE * z_gate / (RGS + z_gate)


def amplitude_sweep(gm3):
    amplitude = np.linspace(0.01, 0.2, 12)
    return amplitude, SHARE_HG * (GM1 * amplitude + 0.75 * gm3 * amplitude**3)


def test_input_branch_returns_r_and_c():
    rgs, cgs = input_branch(RGS + 1 / (1j * OMEGA * CGS), FREQUENCY)

    assert rgs == pytest.approx(RGS, rel=1e-12)
    assert cgs == pytest.approx(CGS, rel=1e-12)


@pytest.mark.parametrize(
    "z_in, reason",
    [
        (12 + 180j, "not capacitive"),
        (12 + 0j, "not capacitive"),
        (-12 - 180j, "no positive real part"),
        (complex("nan"), "not finite"),
    ],
)
def test_input_branch_rejects(z_in, reason):
    with pytest.raises(MeasureError, match=reason):
        input_branch(z_in, FREQUENCY)


def test_output_branch_returns_r_and_c():
    rout, cout = output_branch(1 / 800 + 1j * OMEGA * 120e-15, FREQUENCY)

    assert rout == pytest.approx(800, rel=1e-12)
    assert cout == pytest.approx(120e-15, rel=1e-12)


@pytest.mark.parametrize(
    "y_out, reason",
    [
        (1 / 800 - 1j * OMEGA * 120e-15, "inductive"),
        (-1 / 800 + 1j * OMEGA * 120e-15, "no positive real part"),
    ],
)
def test_output_branch_rejects(y_out, reason):
    with pytest.raises(MeasureError, match=reason):
        output_branch(y_out, FREQUENCY)


def test_synthetic_block_comes_back():
    rgs, cgs = input_branch(RGS + 1 / (1j * OMEGA * CGS), FREQUENCY)
    v_gate = gate_voltage(DRIVE, rgs, cgs, FREQUENCY)
    gm1 = transconductance(GM1 * gate_phasor(), v_gate)
    share_hg = output_share(SHARE_HG * GM1 * gate_phasor(), gm1, v_gate)
    share_lg = output_share(SHARE_LG * GM1 * gate_phasor(), gm1, v_gate)

    assert v_gate == pytest.approx(gate_phasor(), rel=1e-12)
    assert abs(v_gate) == pytest.approx(abs(DRIVE) / abs(1 + 1j * OMEGA * RGS * CGS), rel=1e-12)
    assert gm1 == pytest.approx(GM1, rel=1e-12)
    assert share_hg == pytest.approx(SHARE_HG, rel=1e-12)
    assert share_lg == pytest.approx(SHARE_LG, rel=1e-12)
    assert share_hg > share_lg


def test_swapped_mode_shows_in_the_share():
    v_gate = gate_phasor()
    swapped = output_share(SHARE_LG * GM1 * v_gate, GM1, v_gate)

    assert swapped < SHARE_HG
    assert SHARE_HG / swapped == pytest.approx(SHARE_HG / SHARE_LG, rel=1e-12)


def test_share_from_mismatched_drive_fails():
    # output current from a drive ten times the one the gate voltage was computed for
    with pytest.raises(MeasureError, match="outside"):
        output_share(SHARE_HG * GM1 * 10 * gate_phasor(), GM1, gate_phasor())


def test_zero_gate_voltage_fails():
    with pytest.raises(MeasureError, match="gate voltage is zero"):
        transconductance(1e-3, 0j)


@pytest.mark.parametrize("gm3", [-0.6, 0.4])
def test_cubic_term_comes_back_with_its_sign(gm3):
    amplitude, current = amplitude_sweep(gm3)
    fitted = cubic_term(amplitude, current, GM1)

    assert fitted == pytest.approx(gm3, rel=0.01)
    assert math.copysign(1, fitted) == math.copysign(1, gm3)


def test_hard_limiter_is_not_cubic():
    amplitude = np.linspace(0.01, 0.2, 12)
    current = SHARE_HG * np.minimum(GM1 * amplitude, GM1 * 0.04)
    with pytest.raises(MeasureError, match="cubic fit misses"):
        cubic_term(amplitude, current, GM1)


@pytest.mark.parametrize(
    "amplitude, reason",
    [
        ([0.01, 0.02], "three or more"),
        ([0.01, 0.03, 0.02], "does not increase"),
        ([0.01, np.nan, 0.03], "non-finite"),
    ],
)
def test_cubic_term_rejects_bad_sweep(amplitude, reason):
    current = SHARE_HG * GM1 * np.nan_to_num(amplitude)
    with pytest.raises(MeasureError, match=reason):
        cubic_term(amplitude, current, GM1)


def test_noise_density_is_squared():
    assert noise_density(1.2e-9) == pytest.approx(1.44e-18, rel=1e-12)
    with pytest.raises(MeasureError, match="not finite and positive"):
        noise_density(0.0)


def card_values():
    return {name: (index + 1) * 1.2345678e-13 * (-1) ** index for index, name in enumerate(PARAMETERS)}


def test_card_round_trip(tmp_path):
    path = tmp_path / "peggain_fit.lib"
    write_parameters(path, card_values())
    lines = path.read_text().splitlines()

    assert lines[0] == ".model peggain_fit peggain_lna"
    assert lines[1] == "+ cgs_hg=1.234568e-13"
    assert all(line.startswith("+ ") for line in lines[1:])
    assert list(read_parameters(path)) == list(PARAMETERS)
    for name, value in card_values().items():
        assert read_parameters(path)[name] == pytest.approx(value, rel=1e-6)


@pytest.mark.parametrize(
    "line, reason",
    [
        ("+ rgs_hg=1.2O0000e+01", "'1.2O0000e+01' is not a number"),
        ("+ rgs_hg 1.200000e+01", "'rgs_hg' is not a model parameter"),
        ("+ gm5=1.0e-03", "'gm5=1.0e-03' is not a model parameter"),
        ("+ cgs_hg=3.0e-13", "cgs_hg is given twice"),
        ("rgs_hg=1.200000e+01", "expected a continuation line starting with '+'"),
    ],
)
def test_garbled_card_names_file_and_line(tmp_path, line, reason):
    path = tmp_path / "peggain_fit.lib"
    write_parameters(path, card_values())
    lines = path.read_text().splitlines()
    lines[2] = line
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(MeasureError) as caught:
        read_parameters(path)
    assert str(caught.value) == f"{path}, line 3: {reason}"


def test_card_without_a_parameter_fails(tmp_path):
    path = tmp_path / "peggain_fit.lib"
    write_parameters(path, card_values())
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")

    with pytest.raises(MeasureError, match="peggain_fit.lib: card lacks noise_density"):
        read_parameters(path)


def test_missing_card_is_named(tmp_path):
    with pytest.raises(MeasureError, match="peggain_fit.lib: file not found"):
        read_parameters(tmp_path / "peggain_fit.lib")
