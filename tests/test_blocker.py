import math
import re

import numpy as np
import pytest
from helpers import CASES, ROOT, figures, jittered_time, run_ngspice, run_post, write_wrdata

from measure.compression import level_at_drop

WANTED = 2.5e9
REFERENCE_AMPLITUDE = 0.06

# gain drops of the wanted tone against the level of each blocker; the 1 dB point lies halfway
# between -18 and -16 dBm at 1.9 GHz (-17.0 dBm) and 0.4 of the way from -7 to -5 dBm at 3.5 GHz (-6.2 dBm)
SWEEPS = {
    "1g9": (1.9e9, [-40, -24, -20, -18, -16, -14], [0.002, 0.1, 0.3, 0.6, 1.4, 2.5]),
    "3g5": (3.5e9, [-40, -12, -9, -7, -5, -3], [0.001, 0.15, 0.35, 0.8, 1.3, 2.2]),
}


def write_run(path, drop_db, blocker_frequency=None, blocker_dbm=None):
    time = jittered_time(16e-9, step=5e-12)
    wanted = REFERENCE_AMPLITUDE * 10 ** (-drop_db / 20)
    voltage = 0.2 + wanted * np.sin(2 * np.pi * WANTED * time + 0.3)

    # a strong blocker, which leaks into the wanted tone unless whole common periods are used
    if blocker_frequency is not None:
        blocker = 0.05 * 10 ** ((blocker_dbm + 20) / 20)
        voltage += blocker * np.sin(2 * np.pi * blocker_frequency * time + 1.1)
    write_wrdata(path, ["time", "v(rfout)"], time, voltage)


def write_case(folder, sweeps=SWEEPS):
    write_run(folder / "blocker_none.txt", 0.0)
    for name, (frequency, levels, drops) in sweeps.items():
        (folder / f"blocker_{name}_levels.txt").write_text("".join(f"{level}\n" for level in levels))
        for index, (level, drop) in enumerate(zip(levels, drops)):
            write_run(folder / f"blocker_{name}_{index}.txt", drop, frequency, level)


def test_known_crossings(tmp_path):
    write_case(tmp_path)
    result = figures(run_post("post_blocker", tmp_path))

    assert result == {
        "b1db_1g9_dbm": pytest.approx(-17.0, abs=0.01),
        "b1db_3g5_dbm": pytest.approx(-6.2, abs=0.01),
    }


def test_crossing_interpolates_between_levels():
    assert level_at_drop([-20, -18, -16], [0.2, 0.6, 1.4]) == pytest.approx(-17.0)
    assert level_at_drop([-20, -18, -16], [0.2, 1.0, 1.4]) == pytest.approx(-18.0)


def test_drop_short_of_1db_fails(tmp_path):
    frequency, levels, drops = SWEEPS["3g5"]
    write_case(tmp_path, dict(SWEEPS, **{"3g5": (frequency, levels, [0.0, 0.1, 0.2, 0.4, 0.6, 0.8])}))
    result = run_post("post_blocker", tmp_path)

    assert result.returncode != 0
    assert f"{tmp_path / 'blocker_3g5_levels.txt'}: gain falls only 0.800 dB up to -3 dBm" in result.stderr
    assert "=" not in result.stdout


def test_drop_at_lowest_level_fails(tmp_path):
    frequency, levels, drops = SWEEPS["1g9"]
    write_case(tmp_path, dict(SWEEPS, **{"1g9": (frequency, levels, [1.2, *drops[1:]])}))
    result = run_post("post_blocker", tmp_path)

    assert result.returncode != 0
    assert "gain has fallen 1.200 dB already at the lowest level of -40 dBm" in result.stderr


def test_falling_levels_fail(tmp_path):
    frequency, levels, drops = SWEEPS["1g9"]
    swapped = [*levels[:3], levels[4], levels[3], levels[5]]
    write_case(tmp_path, dict(SWEEPS, **{"1g9": (frequency, swapped, drops)}))
    result = run_post("post_blocker", tmp_path)

    assert result.returncode != 0
    assert f"{tmp_path / 'blocker_1g9_levels.txt'}: level does not rise through the sweep" in result.stderr


@pytest.mark.parametrize("missing", ["blocker_none.txt", "blocker_3g5_levels.txt", "blocker_1g9_3.txt"])
def test_missing_file_fails(missing, tmp_path):
    write_case(tmp_path)
    (tmp_path / missing).unlink()
    result = run_post("post_blocker", tmp_path)

    assert result.returncode != 0
    assert f"{tmp_path / missing}: file not found" in result.stderr
    assert "=" not in result.stdout


def test_garbled_files_fail(tmp_path):
    write_case(tmp_path)
    (tmp_path / "blocker_1g9_levels.txt").write_text("-40\n-24\n-20 -18\n-16\n-14\n")
    result = run_post("post_blocker", tmp_path)

    assert result.returncode != 0
    assert f"{tmp_path / 'blocker_1g9_levels.txt'}, line 3: expected one number, found 2 fields" in result.stderr

    write_case(tmp_path)
    lines = (tmp_path / "blocker_3g5_2.txt").read_text().splitlines()
    lines[6] = lines[6].split()[0]
    (tmp_path / "blocker_3g5_2.txt").write_text("\n".join(lines) + "\n")
    result = run_post("post_blocker", tmp_path)

    assert result.returncode != 0
    assert f"{tmp_path / 'blocker_3g5_2.txt'}, line 7: expected 2 columns, found 1" in result.stderr


def test_surplus_level_file_fails(tmp_path):
    write_case(tmp_path)
    write_run(tmp_path / "blocker_1g9_6.txt", 3.0, 1.9e9, -12)
    result = run_post("post_blocker", tmp_path)

    assert result.returncode != 0
    assert "lists 6 levels, but blocker_1g9_6.txt exists" in result.stderr


def cubic_drop_db(level_dbm, gain=10.0, cubic=166.0):
    # a wanted tone of amplitude a beside a blocker of amplitude b at the input of g x - k x^3
    wanted = math.sqrt(2 * 50 * 1e-3 * 10 ** (-40 / 10))
    blocker = math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    alone = gain - 0.75 * cubic * wanted**2
    return 20 * math.log10(alone / (alone - 1.5 * cubic * blocker**2))


def test_search_of_the_bench_brackets_the_crossing(tmp_path):
    # the bench's own control block on a cubic amplifier, whose 1 dB point lies near -13.6 dBm
    # at either blocker, below the first guess at 3.5 GHz and above it at 1.9 GHz
    bench = (ROOT / "benches" / "blocker.sp").read_text()
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", bench)[0]
    deck = tmp_path / "blocker_cubic.sp"
    deck.write_text((CASES / "blocker_cubic.sp").read_text() + control + "\n.end\n")
    run_ngspice(deck, tmp_path)
    result = run_post("post_blocker", tmp_path)
    values = figures(result)

    levels = np.linspace(-16, -12, 4001)
    crossing = levels[np.argmax([cubic_drop_db(level) >= 1 for level in levels])]
    below = math.floor(crossing)
    expected = below + (1 - cubic_drop_db(below)) / (cubic_drop_db(below + 1) - cubic_drop_db(below))
    for blocker in ("1g9", "3g5"):
        swept = [float(line) for line in (tmp_path / f"blocker_{blocker}_levels.txt").read_text().split()]
        assert swept[0] == -40
        assert swept == sorted(swept)
        assert {below, below + 1} <= set(swept)
        assert len(swept) <= 5
        assert values[f"b1db_{blocker}_dbm"] == pytest.approx(expected, abs=0.01)


def test_sweep_of_three_levels(tmp_path):
    # the search leaves the lowest level and the two around the crossing
    write_case(tmp_path, {
        "1g9": (1.9e9, [-40, -16, -15], [0.003, 0.9, 1.3]),
        "3g5": (3.5e9, [-40, -8, -7], [0.001, 0.8, 1.05]),
    })
    result = figures(run_post("post_blocker", tmp_path))

    assert result == {
        "b1db_1g9_dbm": pytest.approx(-15.75, abs=0.01),
        "b1db_3g5_dbm": pytest.approx(-7.2, abs=0.01),
    }
