import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest
from helpers import ROOT

from layout import rules

TOP = "peggain_core"
ACTIV = rules.ACTIV
PSD = rules.PSD
NWELL = rules.NWELL


def draw(path, shapes, tops=(TOP,)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in tops:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def found(path):
    layout, cell = rules.read_layout(path)
    violations, _ = rules.check(layout, cell)
    return violations


def rounded(box):
    return tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top))


def beside(layer, width, space, run, neighbour_width, x=0.0, y=0.0):
    # a wide line with a neighbour whose length sets the parallel run
    wide = (x, y, x + width, y + run + 20.0)
    neighbour = (x + width + space, y + 10.0, x + width + space + neighbour_width, y + 10.0 + run)
    return [(rules.METALS[layer], wide), (rules.METALS[layer], neighbour)]


def kit_drc_dir():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc"
    if not folder.is_dir():
        pytest.fail(f"no KLayout DRC deck in {folder}")
    return folder


# latch-up

PTAP = [(ACTIV, (0, 0, 2, 2)), (PSD, (0, 0, 2, 2))]


@pytest.mark.parametrize(
    "shapes, expected",
    [
        ([(ACTIV, (17, 0, 19, 2))], []),
        ([(ACTIV, (27, 0, 29, 2))], [(27, 0, 29, 2)]),
        ([(ACTIV, (12, 0, 42, 1))], [(22, 0, 42, 1)]),
        ([(ACTIV, (17, 0, 19, 2)), (NWELL, (-1, -1, 3, 3))], [(17, 0, 19, 2)]),
        ([(ACTIV, (27, 0, 29, 2)), (NWELL, (26, -1, 30, 3))], []),
    ],
    ids=["near", "far", "strip_end", "tap_in_nwell", "ntap"],
)
def test_latchup_reach(shapes, expected, tmp_path):
    violations = found(draw(tmp_path / "lu.gds", PTAP + shapes))

    assert [violation.rule for violation in violations] == ["LU.b"] * len(expected)
    assert [rounded(violation.box) for violation in violations] == expected


# wide-metal spacing

@pytest.mark.parametrize(
    "layer, width, space, run, neighbour_width, expected",
    [
        ("Metal1", 0.5, 0.22, 5.0, 0.16, []),
        ("Metal1", 0.5, 0.2, 5.0, 0.16, ["M1.e"]),
        ("Metal1", 0.5, 0.2, 0.9, 0.16, []),
        ("Metal1", 0.5, 0.2, 1.1, 0.16, ["M1.e"]),
        ("Metal1", 0.3, 0.2, 5.0, 0.16, []),
        ("Metal3", 0.5, 0.24, 5.0, 0.2, []),
        ("Metal2", 0.5, 0.22, 5.0, 0.2, ["M2.e"]),
        ("Metal3", 0.5, 0.22, 5.0, 0.2, ["M3.e"]),
        ("Metal4", 0.5, 0.22, 5.0, 0.2, ["M4.e"]),
        ("Metal5", 0.5, 0.22, 5.0, 0.2, ["M5.e"]),
        ("Metal2", 0.5, 0.22, 0.9, 0.2, []),
        ("Metal2", 0.5, 0.22, 1.1, 0.2, ["M2.e"]),
        ("Metal4", 0.39, 0.22, 5.0, 0.2, []),
        ("Metal1", 10.5, 0.6, 10.5, 2.0, []),
        ("Metal1", 10.5, 0.4, 10.5, 2.0, ["M1.f"]),
        ("Metal1", 9.5, 0.4, 9.5, 2.0, []),
        ("Metal1", 10.5, 0.4, 9.5, 2.0, []),
        ("Metal1", 9.5, 0.4, 10.5, 2.0, []),
        ("Metal5", 10.5, 0.4, 10.5, 2.0, ["M5.f"]),
        ("TopMetal2", 6.0, 5.0, 55.0, 2.5, []),
        ("TopMetal2", 6.0, 3.0, 55.0, 2.5, ["TM2.bR"]),
        ("TopMetal2", 6.0, 3.0, 45.0, 2.5, []),
        ("TopMetal2", 5.0, 3.0, 55.0, 2.5, []),
    ],
)
def test_wide_spacing(layer, width, space, run, neighbour_width, expected, tmp_path):
    shapes = beside(layer, width, space, run, neighbour_width)
    violations = found(draw(tmp_path / "wide.gds", shapes))

    assert [violation.rule for violation in violations] == expected
    for violation in violations:
        assert violation.layer == layer
        assert rounded(violation.box)[0::2] == (width, width + space)
        assert violation.box.bottom <= 10.0 and violation.box.top >= 10.0 + run


def test_wide_topmetal2_under_inductor_is_exempt(tmp_path):
    shapes = beside("TopMetal2", 6.0, 3.0, 55.0, 2.5) + [(rules.IND, (-1, -1, 7, 76))]

    assert found(draw(tmp_path / "ind.gds", shapes)) == []


# command line

def test_script_reports_and_fails(tmp_path):
    shapes = PTAP + [(ACTIV, (27, 0, 29, 2))] + beside("Metal1", 0.5, 0.2, 5.0, 0.16, x=40.0)
    path = draw(tmp_path / "core.gds", shapes)

    result = subprocess.run(
        [sys.executable, str(ROOT / "layout/rules.py"), str(path)], capture_output=True, text=True, timeout=60
    )

    assert result.returncode == 1, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "LU.b Activ (27.000,0.000;29.000,2.000)"
    assert re.fullmatch(r"M1\.e Metal1 \(40\.500,[\d.]+;40\.700,[\d.]+\)", lines[1])
    assert lines[2] == f"{TOP}: 2 violations (LU.b 1, M1.e 1) over 1 N+ active parts and 2 metal shapes"


def test_clean_layout_passes(tmp_path, capsys):
    path = draw(tmp_path / "core.gds", PTAP + [(ACTIV, (17, 0, 19, 2))] + beside("Metal1", 0.5, 0.22, 5.0, 0.16))

    assert rules.main([str(path)]) == 0
    assert capsys.readouterr().out == f"{TOP}: no violations over 1 N+ active parts and 2 metal shapes\n"


def test_top_option_picks_a_cell(tmp_path, capsys):
    path = draw(tmp_path / "two.gds", beside("Metal1", 0.5, 0.2, 5.0, 0.16), tops=(TOP, "spare"))

    assert rules.main([str(path), "--top", "spare"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("spare: 1 violations (M1.e 1)")


@pytest.mark.parametrize(
    "name, arguments, reason",
    [
        ("absent.gds", [], "file not found"),
        ("garbled.gds", [], "cannot read layout"),
        ("empty.gds", [], "file is empty"),
        ("nocell.gds", [], "no top cell"),
        ("two.gds", [], f"several top cells ({TOP}, spare), choose one with --top"),
        ("two.gds", ["--top", "nocell"], "no cell named nocell"),
        ("poly.gds", [], f"nothing to check in {TOP}"),
    ],
)
def test_unusable_layout_is_an_error(name, arguments, reason, tmp_path, capsys):
    (tmp_path / "garbled.gds").write_text("HEADER 600\nBGNLIB\nthis is not a stream\n")
    (tmp_path / "empty.gds").write_bytes(b"")
    draw(tmp_path / "nocell.gds", [], tops=())
    draw(tmp_path / "two.gds", beside("Metal1", 0.5, 0.22, 5.0, 0.16), tops=(TOP, "spare"))
    draw(tmp_path / "poly.gds", [((5, 0), (0, 0, 1, 1))])
    path = tmp_path / name

    assert rules.main([str(path), *arguments]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"error: {path}: {reason}")


# agreement with the kit

def test_values_match_kit():
    folder = kit_drc_dir()
    values = json.loads((folder / "rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    layers = dict(
        (name, (int(layer), int(datatype)))
        for name, layer, datatype in re.findall(
            r"^(\w+) = get_polygons\((\d+), (\d+)\)", (folder / "rule_decks/layers_def.drc").read_text(), re.M
        )
    )

    assert rules.TAP_REACH == values["LU_b"]
    for rule in rules.WIDE_RULES:
        key = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}.get(rule.name, "Mn_" + rule.name[-1])
        assert (rule.space, rule.width, rule.run) == (values[key], values[key + "_w"], values[key + "_cr"])

    assert rules.ACTIV == layers["activ_drw"]
    assert rules.NSD_BLOCK == layers["nsd_block"]
    assert rules.PSD == layers["psd_drw"]
    assert rules.IND == layers["ind_drw"]
    assert rules.NWELL == layers["nwell_drw"]
    assert rules.PWELL_BLOCK == layers["pwell_block"]
    assert rules.DIGISUB == layers["digisub_drw"]
    for name, layer in rules.METALS.items():
        assert layer == layers[name.lower() + "_drw"]


def test_kit_deck_agrees(tmp_path):
    folder = kit_drc_dir()
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    shapes = (
        beside("Metal1", 0.5, 0.2, 5.0, 0.16)
        + beside("Metal1", 0.5, 0.2, 0.9, 0.16, x=5.0)
        + beside("Metal1", 10.5, 0.4, 10.5, 2.0, x=10.0)
        + beside("Metal3", 0.5, 0.22, 1.1, 0.2)
        + beside("TopMetal2", 6.0, 3.0, 55.0, 2.5)
        + PTAP
        + [(ACTIV, (27, 0, 29, 2))]
    )
    path = draw(tmp_path / "agree.gds", shapes)
    report = tmp_path / "agree.lyrdb"

    # one thread and only the tables in question keep the run to a few seconds
    result = subprocess.run(
        ["klayout", "-b", "-r", str(folder / "ihp-sg13g2.drc")]
        + ["-rd", f"input={path}", "-rd", f"topcell={TOP}", "-rd", f"report={report}", "-rd", "run_mode=flat"]
        + ["-rd", "threads=1", "-rd", "tables=metal1 metaln topmetal2 latchup"]
        + ["-rd", "no_feol=true", "-rd", "no_beol=true", "-rd", "no_offgrid=true", "-rd", "no_angle=true"]
        + ["-rd", "no_pin=true", "-rd", "no_forbidden=true"],
        cwd=tmp_path,
        capture_output=True,
        text=True,
        timeout=300,
    )
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert report.is_file(), result.stdout[-2000:]

    database = rdb.ReportDatabase("kit")
    database.load(str(report))
    kit = set()
    for item in database.each_item():
        category = database.category_by_id(item.category_id()).name()
        for value in item.each_value():
            shape = value.edge_pair() if value.is_edge_pair() else value.polygon()
            kit.add((category, rounded(shape.bbox())))

    ours = {(violation.rule, rounded(violation.box)) for violation in found(path)}
    assert {rule for rule, _ in ours} == {"M1.e", "M1.f", "M3.e", "TM2.bR", "LU.b"}
    assert kit == ours
