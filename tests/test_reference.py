import numpy as np
import pytest
from helpers import figures, jittered_time, run_post, write_wrdata

CARRIER = 2.5e9
FINAL_AMPLITUDE = 0.15
EDGE_START, EDGE = 20e-9, 10e-9
TAU = 5e-9


def write_case(folder, stop=200e-9):
    time = jittered_time(stop)
    step = np.clip((time - EDGE_START) / EDGE, 0, 1)
    middle = EDGE_START + EDGE / 2
    growth = np.where(time > middle, 1 - np.exp(-(time - middle) / TAU), 1e-4)
    carrier = np.sin(2 * np.pi * CARRIER * time + 0.4)
    write_wrdata(folder / "reference.txt", ["time", "v(rfout)", "v(step)"], time, FINAL_AMPLITUDE * growth * carrier, step)

    final_time = jittered_time(150e-9)
    final_carrier = np.sin(2 * np.pi * CARRIER * final_time + 0.4)
    iref = 0.84 + 0.01 * np.sin(2 * np.pi * CARRIER * final_time)
    supply = np.full_like(final_time, 1.08)
    write_wrdata(
        folder / "reference_final.txt",
        ["time", "v(rfout)", "v(iref)", "v(supply)"],
        final_time,
        FINAL_AMPLITUDE * final_carrier,
        iref,
        supply,
    )


def test_known_recovery(tmp_path):
    write_case(tmp_path)
    result = run_post("post_reference", tmp_path)

    # from the middle of the edge, tau ln(1 / (1 - 10^(-0.5/20))) with tau = 5 ns
    assert figures(result) == {
        "v_iref_v": pytest.approx(0.84, abs=1e-4),
        "recovery_ns": pytest.approx(14.412, abs=0.05),
    }
    assert "the reference source has 0.240 V left from a 1.080 V supply" in result.stdout


@pytest.mark.parametrize("missing", ["reference.txt", "reference_final.txt"])
def test_missing_file_fails(missing, tmp_path):
    write_case(tmp_path)
    (tmp_path / missing).unlink()
    result = run_post("post_reference", tmp_path)

    assert result.returncode != 0
    assert f"{tmp_path / missing}: file not found" in result.stderr
    assert "=" not in result.stdout


def test_record_ending_before_recovery_fails(tmp_path):
    write_case(tmp_path, stop=35e-9)
    result = run_post("post_reference", tmp_path)

    assert result.returncode != 0
    assert "reference.txt: envelope is still" in result.stderr
