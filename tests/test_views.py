import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "views"))

import run_testbench  # noqa: E402


def test_plain_deck_places_the_signed_off_coils():
    run_testbench.check_coil_values(run_testbench.element_lines(run_testbench.PLAIN_DECK))


def test_coil_unlike_the_signed_off_one_fails():
    elements = run_testbench.element_lines(run_testbench.PLAIN_DECK)
    elements["xlg"] = [token.replace("l=8.8n", "l=9n") for token in elements["xlg"]]
    with pytest.raises(run_testbench.CheckFailed, match="xlg has"):
        run_testbench.check_coil_values(elements)
