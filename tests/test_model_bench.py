import math
import re
from pathlib import Path

import pytest

from measure.errors import MeasureError
from measure.model_bench import (
    DECKS,
    card_sparameter_figures,
    main,
    parameter_change_percent,
    small_signal_fit,
    sparameter_columns,
    sparameter_figures,
)
from measure.model_cards import write_card
from measure.model_fit import LARGE_SIGNAL, PARAMETERS, STATES, UNIT_DENSITIES, read_parameters, write_parameters
from tests.test_model_fit import KNOWN, two_port

FREQUENCY = 2.5e9
OMEGA = 2 * math.pi * FREQUENCY
SHARES = {"hg": 0.97, "mg": 0.66, "lg": 0.43}
CIN = 3.75e-12


def block_values():
    values = {"y_feed": 1j * OMEGA * (CIN + 100e-15), "y_cin": 1j * OMEGA * CIN}
    for state, share in SHARES.items():
        y, coil = two_port(dict(KNOWN, share=share))
        values.update({f"{name}_{state}": value for name, value in y.items()})
        values[f"coil_{state}"] = coil
        values[f"zin_{state}"] = 35 - 110j
    return values


def write_phasors(path, names, values):
    header = ["frequency", *(f"{name}_{part}" for name in names for part in ("re", "im"))]
    row = [FREQUENCY, *(part for name in names for part in (values[name].real, values[name].imag))]
    path.write_text(" ".join(header) + "\n" + " ".join(f"{value:.12e}" for value in row) + "\n")


def write_block(folder, values):
    write_phasors(folder / "block_feed.txt", ["y_feed", "y_cin"], values)
    kinds = ("y11", "y21", "y12", "y22", "coil", "zin")
    for state in STATES:
        write_phasors(folder / f"block_ac_{state}.txt", list(kinds), {kind: values[f"{kind}_{state}"] for kind in kinds})


def test_block_runs_give_back_the_parameters(tmp_path):
    write_block(tmp_path, block_values())
    parameters, gate_gains, sources = small_signal_fit(tmp_path)

    assert parameters["cfeed"] == pytest.approx(100e-15, rel=1e-6)
    assert parameters["gm1"] == pytest.approx(KNOWN["gm1"], rel=1e-9)
    for state, share in SHARES.items():
        assert parameters[f"share_{state}"] == pytest.approx(share, rel=1e-9)
        assert parameters[f"lag_{state}"] == pytest.approx(KNOWN["lag"], rel=1e-9)
        assert sources[state][0] == pytest.approx(35)
        assert gate_gains[state] > 1


def test_garbled_block_output_fails(tmp_path):
    write_block(tmp_path, block_values())
    path = tmp_path / "block_ac_mg.txt"
    header, row = path.read_text().splitlines()
    path.write_text(header + "\n" + row.replace("e", "x", 1) + "\n")

    with pytest.raises(MeasureError, match="line 2"):
        small_signal_fit(tmp_path)


def test_missing_block_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        small_signal_fit(tmp_path)
    write_block(tmp_path, block_values())
    (tmp_path / "block_ac_lg.txt").unlink()
    with pytest.raises(MeasureError, match="block_ac_lg.txt: file not found"):
        small_signal_fit(tmp_path)


def write_sparameters(folder, model_offset_db, frequencies=(2.3e9, 2.5e9, 2.7e9)):
    names = sparameter_columns()
    rows = []
    for index, frequency in enumerate(frequencies):
        row = [frequency]
        for name in names:
            value = 15.0 - index if name.startswith("s21") and name.endswith("db") else -20.0
            if "_model_" in name and name.startswith("s21") and name.endswith("db"):
                value += model_offset_db[index]
            row.append(value)
        rows.append(" ".join(f"{value:.7e}" for value in row))
    (folder / "model_sparams.txt").write_text(" ".join(["frequency", *names]) + "\n" + "\n".join(rows) + "\n")


def test_band_error_takes_the_worst_point(tmp_path):
    write_sparameters(tmp_path, [0.4, 0.1, -0.3])
    figures = dict(line.split(" = ") for line in sparameter_figures(tmp_path))

    assert float(figures["s21_error_hg_db"]) == pytest.approx(0.1)
    assert float(figures["s21_band_error_lg_db"]) == pytest.approx(0.4)
    # the committed card is compared with the fitted one, not with the transistors
    assert float(figures["card_error_db"]) == pytest.approx(0.1)


def test_sparameters_without_2_5_ghz_fail(tmp_path):
    write_sparameters(tmp_path, [0.0, 0.0], frequencies=(2.3e9, 2.7e9))
    with pytest.raises(MeasureError, match="no frequency point at 2.5"):
        sparameter_figures(tmp_path)


def test_parameter_change_is_the_largest_relative_one():
    committed = {name: 1.0 for name in PARAMETERS}
    fitted = dict(committed, cfeed=1.02, gm3_lg=0.995)
    assert parameter_change_percent(committed, fitted) == pytest.approx(100 * 0.02 / 1.02)
    assert parameter_change_percent(committed, committed) == 0


def test_small_signal_change_leaves_out_the_large_signal_parameters():
    committed = {name: 1.0 for name in PARAMETERS}
    fitted = dict(committed, **{name: 2.0 for name in LARGE_SIGNAL}, rgs_mg=1.004)
    small_signal = [name for name in PARAMETERS if name not in LARGE_SIGNAL]
    assert parameter_change_percent(committed, fitted, small_signal) == pytest.approx(100 * 0.004 / 1.004)
    assert parameter_change_percent(committed, fitted) == pytest.approx(50)


def write_card_sparameters(folder, committed_offsets_db, frequencies=(2.5e9,)):
    names = [f"s21_{kind}_{state}_db" for kind in ("model", "committed") for state in STATES]
    rows = []
    for frequency in frequencies:
        values = [15.0, 11.0, 7.0, *(gain + offset for gain, offset in zip((15.0, 11.0, 7.0), committed_offsets_db))]
        rows.append(" ".join(f"{value:.7e}" for value in (frequency, *values)))
    (folder / "card_sparams.txt").write_text(" ".join(["frequency", *names]) + "\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("offsets, worst", [((0.01, -0.03, 0.02), 0.03), ((-0.04, 0.0, 0.01), 0.04)])
def test_card_error_is_the_worst_state(tmp_path, offsets, worst):
    write_card_sparameters(tmp_path, offsets)
    figures = dict(line.split(" = ") for line in card_sparameter_figures(tmp_path))
    assert float(figures["card_error_db"]) == pytest.approx(worst, abs=1e-6)


def test_card_sparameters_garbled_or_missing_fail(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        card_sparameter_figures(tmp_path)
    write_card_sparameters(tmp_path, (0.0, 0.0, 0.0), frequencies=(2.4e9,))
    with pytest.raises(MeasureError, match="no frequency point at 2.5"):
        card_sparameter_figures(tmp_path)


def test_unknown_bench_is_refused(capsys):
    assert main(["cards"]) == 1
    assert "expected no argument or one of model, card" in capsys.readouterr().err


def test_generated_card_says_so_and_reads_back(tmp_path):
    runs = tmp_path / "runs"
    (runs / "tt").mkdir(parents=True)
    values = {name: 1e-3 * (index + 1) for index, name in enumerate(PARAMETERS)}
    write_parameters(runs / "tt" / "model_card.spice", values)

    card = write_card(runs, tmp_path, "tt")
    assert "generated by python3 -m measure.model_cards" in card.read_text().splitlines()[0]
    assert read_parameters(card, "peggain") == pytest.approx(values)


def test_noise_deck_sets_the_fit_unit_densities():
    deck = (DECKS / "model_noise.sp").read_text()
    set_values = dict(re.findall(r"altermod peggain_fit (drain|input|output)_noise\S*=([0-9.e+-]+[1-9][0-9.e+-]*)", deck))
    assert {name: float(value) for name, value in set_values.items()} == UNIT_DENSITIES


def test_committed_card_of_every_corner_reads():
    corners = ("tt", "ss_hot", "ss_cold", "ff_cold", "fs_hot")
    for corner in corners:
        read_parameters(Path(DECKS).parents[1] / "model" / f"peggain_lna_{corner}.spice", "peggain")
