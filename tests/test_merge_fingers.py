import subprocess
import sys

import pytest
from helpers import ROOT

SCRIPT = ROOT / "layout" / "merge_fingers.py"

EXTRACTED = """\
* extracted
.subckt pair d g s vss
X0 s g d vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X1 d g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=1u l=0.13u pre_layout=0
X3 d b vss vss sg13_lv_nmos ad=0.5p pd=5u as=0.5p ps=5u w=4u l=0.25u pre_layout=0
X4 d s vss rppd l=10u w=1u b=0
Cw0 d g 1e-15
.ends pair
"""


def merge(tmp_path, text):
    source = tmp_path / "extracted.spice"
    source.write_text(text)
    target = tmp_path / "merged.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True, timeout=60
    )
    return result, target


def parameters(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_fingers_become_m_copies(tmp_path):
    result, target = merge(tmp_path, EXTRACTED)
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    transistors = [line for line in lines if "sg13_lv_nmos" in line]

    # three fingers of the pair, drawn both ways round, and the lone device
    assert len(transistors) == 2
    first = transistors[0].split()
    assert first[1:6] == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    pair = parameters(transistors[0])
    assert pair["m"] == "3" and pair["w"] == "1u" and pair["l"] == "0.13u"
    # the d net holds 0.1p + 0.1p + 0.1p, the s net 0.2p + 0.1p + 0.3p, over three copies
    assert float(pair["ad"]) == pytest.approx(0.1e-12)
    assert float(pair["as"]) == pytest.approx(0.2e-12)
    assert float(pair["pd"]) == pytest.approx(1e-6)
    assert float(pair["ps"]) == pytest.approx(2e-6)
    assert parameters(transistors[1])["m"] == "1"

    assert "X4 d s vss rppd l=10u w=1u b=0" in lines
    assert "Cw0 d g 1e-15" in lines
    assert lines[-1] == ".ends pair"


@pytest.mark.parametrize(
    "text, message",
    [
        (EXTRACTED.replace("w=4u", "w=4x"), "line 6: '4x' is not a number"),
        (EXTRACTED.replace("pd=5u", "pd5u"), "line 6: 'pd5u' is not a parameter"),
        (EXTRACTED.replace(" l=0.25u", ""), "line 6: no l= on a transistor"),
        ("* nothing\n.subckt empty a\n.ends empty\n", "no transistors found"),
    ],
)
def test_garbled_netlist_fails(tmp_path, text, message):
    result, target = merge(tmp_path, text)

    assert result.returncode == 2
    assert f"{tmp_path / 'extracted.spice'}" in result.stderr and message in result.stderr
    assert not target.exists()


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "absent.spice"), str(tmp_path / "merged.spice")],
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode == 2
    assert f"{tmp_path / 'absent.spice'}: file not found" in result.stderr
