import shutil
import struct

import numpy as np
import pytest
from helpers import jittered_time, write_wrdata

from measure import plots
from measure.errors import MeasureError

CARRIER = 2.5e9
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
BAND = np.linspace(2.3e9, 2.7e9, 5)
WIDE = np.geomspace(0.1e9, 20e9, 25)
TAU = 1e-9


def write_s2p(path, frequency, s21):
    lines = ["! test network", "# Hz S RI R 50"]
    for point, gain in zip(frequency, s21):
        lines.append(f"{point:.6e} 0.2 0.1 {gain:.6e} 0.0 0.01 0.0 0.3 0.0")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_carrier(path, amplitude, cycles):
    time = jittered_time(cycles / CARRIER)
    write_wrdata(path, ["time", "v(rfout)"], time, amplitude * np.sin(2 * np.pi * CARRIER * time))


def write_toggle(folder, start_amplitude, final_amplitude, hg_start, hg_stop):
    toggle = 2e-9
    time = jittered_time(20e-9)
    amplitude = np.where(
        time < toggle,
        start_amplitude,
        final_amplitude + (start_amplitude - final_amplitude) * np.exp(-(time - toggle) / TAU),
    )
    hg = hg_start + (hg_stop - hg_start) * np.clip((time - toggle) / 0.2e-9 + 0.5, 0, 1)
    carrier = np.sin(2 * np.pi * CARRIER * time)
    folder.mkdir(parents=True)
    write_wrdata(folder / "settle.txt", ["time", "v(rfout)", "v(hg)"], time, amplitude * carrier, hg)
    write_carrier(folder / "settle_final.txt", final_amplitude, 60)


def write_standby(folder):
    folder.mkdir(parents=True)
    time = np.linspace(0.0, 3e-6, 301)
    en = np.where(time < 0.1e-6, 1.2, 0.0)
    current = np.where(time < 0.1e-6, 7e-3, 1e-9 + 1e-5 * np.exp(-(time - 0.1e-6) / 0.1e-6))
    write_wrdata(folder / "standby.txt", ["time", "isupply", "v(en)"], time, current, en)

    wake = 2e-9
    wake_time = jittered_time(20e-9)
    amplitude = np.where(wake_time < wake, 1e-4, 0.1 * (1 - np.exp(-(wake_time - wake) / TAU)))
    wake_en = np.clip((wake_time - wake) / 0.2e-9 + 0.5, 0, 1) * 1.2
    carrier = np.sin(2 * np.pi * CARRIER * wake_time)
    write_wrdata(folder / "wake.txt", ["time", "v(rfout)", "v(en)"], wake_time, amplitude * carrier, wake_en)
    write_carrier(folder / "wake_final.txt", 0.1, 60)


def write_model_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(plots.MODEL_COLUMNS)] + [" ".join(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def template(tmp_path_factory):
    folder = tmp_path_factory.mktemp("template") / "run"
    resonance = 1 / (1 + (WIDE / CARRIER - 1) ** 2)
    density = np.linspace(6e-10, 7e-10, BAND.size)
    for corner in plots.BAND_CORNERS:
        sparams = folder / "sparams" / corner
        for mode, gain in (("hg", 5.0), ("lg", 2.0)):
            write_s2p(sparams / f"{mode}_band.s2p", BAND, np.full(BAND.size, gain))
            write_s2p(sparams / f"{mode}_wide.s2p", WIDE, gain * resonance)
        noise = folder / "noise" / corner
        noise.mkdir(parents=True)
        write_wrdata(noise / "noise_hg.txt", ["frequency", "inoise_spectrum"], BAND, density)

    # 6 dB of gain, compressed by 1.5 dB at the top power
    pin_dbm = np.array([-30.0, -20.0, -10.0])
    pout_dbm = pin_dbm + 6.0 - np.array([0.0, 0.2, 1.5])
    for corner in plots.COMPRESSION_CORNERS:
        p1db = folder / "p1db" / corner
        p1db.mkdir(parents=True)
        (p1db / "p1db_powers.txt").write_text("".join(f"{power:g}\n" for power in pin_dbm))
        for index, power in enumerate(pout_dbm):
            write_carrier(p1db / f"p1db_{index}.txt", np.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10)), 25)

    write_toggle(folder / "settle" / "tt_hg_start_1", 0.2, 0.05, 1.2, 0.0)
    write_toggle(folder / "settle" / "tt_hg_start_0", 0.05, 0.2, 0.0, 1.2)
    for state, gain in (("hg", 5.0), ("mid", 3.0), ("lg", 2.0)):
        write_s2p(folder / "mid_gain" / "tt" / f"{state}_band.s2p", BAND, np.full(BAND.size, gain))
    for corner in plots.STANDBY_CORNERS:
        write_standby(folder / "standby" / corner)
    rows = [(f"{point:.6e}", *(["14.0"] * (len(plots.MODEL_COLUMNS) - 1))) for point in BAND]
    write_model_table(folder / "model" / "tt" / "model_sparams.txt", rows)
    return folder


@pytest.fixture
def run(template, tmp_path):
    return shutil.copytree(template, tmp_path / "run")


def assert_small_png(path):
    data = path.read_bytes()
    assert data.startswith(PNG_SIGNATURE), path
    assert struct.unpack(">II", data[16:24]) == (640, 400), path
    assert len(data) < 100_000, path


def test_every_plot_is_a_small_png(run, tmp_path, capsys):
    out = tmp_path / "images"
    assert plots.main([str(run), str(out), "--source", "test tables"]) == 0

    assert capsys.readouterr().out.splitlines() == [f"wrote {out / name}" for name in plots.PLOTS]
    for name in plots.PLOTS:
        assert_small_png(out / name)


def test_output_power(run):
    assert plots.output_power_dbm(run / "p1db" / "tt" / "p1db_0.txt") == pytest.approx(-24.0, abs=0.01)


@pytest.mark.parametrize(
    "folder, mode, start_amplitude, final_amplitude",
    [("tt_hg_start_1", "lg", 0.2, 0.05), ("tt_hg_start_0", "hg", 0.05, 0.2)],
)
def test_envelope_after_toggle(folder, mode, start_amplitude, final_amplitude, run):
    destination, delay_ns, error_db = plots.envelope_after_toggle(run / "settle" / folder)
    assert destination == mode
    assert delay_ns[0] > 0

    # the cycle that straddles the toggle reads a blend, so compare from one cycle on
    later = delay_ns > 0.4
    amplitude = final_amplitude + (start_amplitude - final_amplitude) * np.exp(-delay_ns[later] * 1e-9 / TAU)
    np.testing.assert_allclose(error_db[later], 20 * np.log10(amplitude / final_amplitude), atol=0.1)


@pytest.mark.parametrize(
    "plot, missing",
    [
        (plots.s21_band, "sparams/ff_cold/lg_band.s2p"),
        (plots.s11_band, "sparams/ss_hot/hg_band.s2p"),
        (plots.s21_wide, "sparams/tt/lg_wide.s2p"),
        (plots.noise_figure, "noise/ss_hot/noise_hg.txt"),
        (plots.compression, "p1db/ss_cold/p1db_2.txt"),
        (plots.compression, "p1db/tt/p1db_powers.txt"),
        (plots.settling, "settle/tt_hg_start_0/settle_final.txt"),
        (plots.standby, "standby/fs_hot/standby.txt"),
        (plots.standby, "standby/tt/wake_final.txt"),
        (plots.mid_gain, "mid_gain/tt/mid_band.s2p"),
        (plots.model, "model/tt/model_sparams.txt"),
    ],
)
def test_missing_input_is_named(plot, missing, run):
    (run / missing).unlink()
    with pytest.raises(MeasureError) as caught:
        plot(run, "test tables")
    assert str(caught.value) == f"{run / missing}: file not found"


def test_failure_exits_and_keeps_old_images(run, tmp_path, capsys):
    out = tmp_path / "images"
    out.mkdir()
    (out / "s21.png").write_bytes(b"old")
    (run / "sparams" / "tt" / "hg_wide.s2p").unlink()

    assert plots.main([str(run), str(out)]) == 1
    captured = capsys.readouterr()
    assert captured.err == f"error: {run / 'sparams' / 'tt' / 'hg_wide.s2p'}: file not found\n"
    assert captured.out == ""
    assert [path.name for path in out.iterdir()] == ["s21.png"]
    assert (out / "s21.png").read_bytes() == b"old"


def test_missing_model_fails_unless_left_out(run, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(plots, "PLOTS", {"s21_wide.png": plots.s21_wide, "model.png": plots.model})
    (run / "model" / "tt" / "model_sparams.txt").unlink()
    out = tmp_path / "images"

    assert plots.main([str(run), str(out)]) == 1
    assert capsys.readouterr().err == f"error: {run / 'model' / 'tt' / 'model_sparams.txt'}: file not found\n"

    assert plots.main([str(run), str(out), "--without-model"]) == 0
    assert "model.png not drawn (--without-model)" in capsys.readouterr().out
    assert [path.name for path in out.iterdir()] == ["s21_wide.png"]


@pytest.mark.parametrize(
    "row, reason",
    [
        (("2.5e9", "14.O", *(["6.0"] * 44)), "line 3: '14.O' is not a number"),
        (("2.5e9", *(["6.0"] * 44)), "line 3: expected 46 columns, found 45"),
    ],
)
def test_garbled_model_row_is_named(row, reason, tmp_path):
    path = tmp_path / "model_sparams.txt"
    write_model_table(path, [("2.4e9", *(["6.0"] * 45)), row])
    with pytest.raises(MeasureError) as caught:
        plots.read_model_table(path)
    assert str(caught.value) == f"{path}, {reason}"


def test_band_sweep_short_of_the_edge_fails(run):
    path = run / "sparams" / "tt" / "hg_band.s2p"
    write_s2p(path, BAND[:-1], np.full(BAND.size - 1, 5.0))
    with pytest.raises(MeasureError) as caught:
        plots.s21_band(run, "test tables")
    reason = "sweep runs from 2.3000 GHz to 2.6000 GHz, short of 2.3000 GHz to 2.7000 GHz"
    assert str(caught.value) == f"{path}: {reason}"
