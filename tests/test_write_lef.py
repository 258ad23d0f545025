import re
import subprocess
import sys

import klayout.db as db
import pytest
from helpers import ROOT

from layout import paths, write_lef

TOP = "block"
DBU = 0.001


def draw(path, shapes, texts=(), top=TOP, offset=(0.0, 0.0)):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(top)
    move = db.DVector(*offset)
    for layer, box in shapes:
        cell.shapes(layout.layer(*paths.STACK[layer])).insert(db.DBox(*box).moved(move))
    for metal, string, x, y in texts:
        pin = layout.layer(paths.STACK[metal][0], paths.PIN_DATATYPE)
        cell.shapes(pin).insert(db.DText(string, db.DTrans(db.DVector(x, y) + move)))
    layout.write(str(path))
    return path


# a on metal1, b on metal2 up from metal1 through a via, an unlabelled metal1 ring and an
# unlabelled metal2 stub
RING = [(6, 6, 10, 7), (6, 9, 10, 10), (6, 7, 7, 9), (9, 7, 10, 9)]
SHAPES = [
    ("Metal1", (0, 0, 4, 1)),
    ("Metal1", (0, 3, 2, 4)),
    ("Via1", (0.5, 3.3, 0.7, 3.7)),
    ("Metal2", (0, 3, 6, 4)),
    ("Metal2", (8, 0, 9, 1)),
    *(("Metal1", box) for box in RING),
]
TEXTS = [("Metal1", "a", 1, 0.5), ("Metal2", "b", 5, 3.5)]


def polygon(numbers):
    if len(numbers) == 4:
        return db.DPolygon(db.DBox(*numbers))
    return db.DPolygon([db.DPoint(x, y) for x, y in zip(numbers[::2], numbers[1::2])])


def region(shapes):
    result = db.Region()
    for numbers in shapes:
        result.insert(polygon(numbers).to_itype(DBU))
    return result.merged()


def parse(text):
    # every rect and polygon of the lef by pin (or OBS) and layer
    found = {}
    owner = layer = None
    for line in text.splitlines():
        words = line.rstrip(" ;").split()
        if words[:1] in (["PIN"], ["OBS"]):
            owner = words[1] if words[0] == "PIN" else "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] in (["RECT"], ["POLYGON"]):
            found.setdefault(owner, {}).setdefault(layer, []).append(tuple(float(word) for word in words[1:]))
    return {owner: {name: region(shapes) for name, shapes in layers.items()} for owner, layers in found.items()}


def run(*arguments):
    return subprocess.run(
        [sys.executable, str(ROOT / "layout/write_lef.py"), *map(str, arguments)],
        capture_output=True, text=True, timeout=60,
    )


# abstract

def test_pins_on_labelled_shapes_and_obstructions_on_the_rest(tmp_path):
    gds = draw(tmp_path / "block.gds", SHAPES, TEXTS)
    lef = tmp_path / "block.lef"

    result = run(gds, lef)

    assert result.returncode == 0, result.stderr
    text = lef.read_text()
    assert "CLASS BLOCK ;" in text and "SIZE 10 BY 10 ;" in text and "ORIGIN 0 0 ;" in text
    found = parse(text)
    assert set(found) == {"a", "b", "OBS"}
    assert set(found["a"]) == {"Metal1"} and set(found["b"]) == {"Metal2"}
    assert (found["a"]["Metal1"] ^ region([(0, 0, 4, 1)])).is_empty()
    assert (found["b"]["Metal2"] ^ region([(0, 3, 6, 4)])).is_empty()

    # the ring keeps its hole, and metal2's obstruction is the stub alone
    expected_metal1 = region([(0, 3, 2, 4), *RING])
    assert (found["OBS"]["Metal1"] ^ expected_metal1).is_empty()
    assert (found["OBS"]["Metal1"] & region([(7, 7, 9, 9)])).is_empty()
    assert (found["OBS"]["Metal2"] ^ region([(8, 0, 9, 1)])).is_empty()


def test_slanted_metal_is_covered(tmp_path):
    gds = draw(tmp_path / "block.gds", SHAPES, TEXTS)
    layout = db.Layout()
    layout.read(str(gds))
    octagon = (12, 1, 13, 0, 14, 0, 15, 1, 15, 2, 14, 3, 13, 3, 12, 2)
    layout.top_cell().shapes(layout.layer(*paths.STACK["Metal3"])).insert(polygon(octagon))
    layout.write(str(gds))
    lef = tmp_path / "block.lef"

    assert run(gds, lef).returncode == 0
    text = lef.read_text()
    assert "POLYGON" in text
    assert (parse(text)["OBS"]["Metal3"] ^ region([octagon])).is_empty()


def test_supply_uses():
    assert write_lef.USES == {"vdd": "POWER", "vss": "GROUND"}


def test_origin_moves_lower_left_to_zero(tmp_path):
    gds = draw(tmp_path / "block.gds", SHAPES, TEXTS, offset=(-3.0, 2.5))
    lef = tmp_path / "block.lef"

    assert run(gds, lef).returncode == 0
    text = lef.read_text()
    assert "ORIGIN 3 -2.5 ;" in text and "SIZE 10 BY 10 ;" in text
    assert (parse(text)["a"]["Metal1"] ^ region([(-3, 2.5, 1, 3.5)])).is_empty()


def test_schematic_orders_pins(tmp_path):
    gds = draw(tmp_path / "block.gds", SHAPES, TEXTS)
    lef = tmp_path / "block.lef"
    schematic = tmp_path / "block.sp"
    schematic.write_text("* two ports\n.subckt block b\n+ a\nr1 a b 1k\n.ends\n")

    assert run(gds, lef, "--schematic", schematic).returncode == 0
    assert re.findall(r"^  PIN (\w+)$", lef.read_text(), re.M) == ["b", "a"]


# errors

@pytest.mark.parametrize("texts, schematic, reason", [
    ([], None, "no port label"),
    ([("Metal1", "a", 5, 2)], None, "label a at (5, 2) lies on no Metal1 shape"),
    ([("Metal1", "a", 1, 0.5), ("Metal1", "b", 3, 0.5)], None, "labels a and b lie on the same Metal1 shape"),
    ([("Metal1", "a", 1, 0.5)], ".subckt block a b\n", "no label for port b"),
    (TEXTS, ".subckt block a\n", "label b is no port of the schematic"),
    (TEXTS, ".subckt other a b\n", "no .subckt block"),
], ids=["unlabelled", "off_metal", "short", "missing_port", "extra_label", "no_subckt"])
def test_unusable_labels_fail(texts, schematic, reason, tmp_path):
    gds = draw(tmp_path / "block.gds", SHAPES, texts)
    lef = tmp_path / "block.lef"
    arguments = [gds, lef]
    if schematic is not None:
        (tmp_path / "block.sp").write_text(schematic)
        arguments += ["--schematic", tmp_path / "block.sp"]

    result = run(*arguments)

    assert result.returncode == 1
    assert reason in result.stderr
    assert not lef.exists()


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds", tmp_path / "absent.lef")

    assert result.returncode == 1
    assert f"write_lef: {tmp_path / 'absent.gds'}: file not found" in result.stderr
    assert not (tmp_path / "absent.lef").exists()


def test_cell_named_after_the_file(tmp_path):
    gds = draw(tmp_path / "tuned_load.gds", SHAPES, TEXTS, top="other")

    result = run(gds, tmp_path / "tuned_load.lef")

    assert result.returncode == 1
    assert "no cell named tuned_load" in result.stderr
    assert run(gds, tmp_path / "tuned_load.lef", "--cell", "other").returncode == 0
