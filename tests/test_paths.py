import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from helpers import ROOT

from layout import paths

TOP = "peggain_core"
LAYERS = {**paths.STACK, "Activ": paths.ACTIV, "GatPoly": paths.GATPOLY, "PolyRes": paths.POLYRES,
          "MIM": paths.MIM, "Vmim": paths.VMIM}
CUT_SIZE = {"Via1": (0.19, 0.48), "Via2": (0.19, 0.48), "Via3": (0.19, 0.48), "Via4": (0.19, 0.48),
            "TopVia1": (0.42, 0.84), "TopVia2": (0.9, 1.8)}
TOWER = {"Via3": 4, "Via4": 4, "TopVia1": 3, "TopVia2": 2}


def draw(path, shapes, texts=(), tops=(TOP,)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in tops:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
        for metal, string, x, y in texts:
            pin = layout.layer(LAYERS[metal][0], paths.PIN_DATATYPE)
            cell.shapes(pin).insert(db.DText(string, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def square(x, y, size):
    return (x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def array(cut, x, y, count):
    size, pitch = CUT_SIZE[cut]
    first = -(count - 1) * pitch / 2
    return [(cut, square(x + first + i * pitch, y + first + j * pitch, size)) for i in range(count) for j in range(count)]


def stack(net, kind, columns, pitch=1.0, rows=1, y=0.0, straps=("Metal2", "Metal3"), width=2.0,
          feed=None, landing="TopMetal2", tower=TOWER, pad=5.0, labelled=True):
    # a row of device contacts at y, one column of cuts up to the strap per contact, the strap
    # along the row and a tower at feed up to the landing
    xs = [i * pitch for i in range(columns)]
    ys = [y + j * 0.36 for j in range(rows)]
    middle = (ys[0] + ys[-1]) / 2
    feed = xs[-1] / 2 if feed is None else feed
    shapes = []

    if kind == "gate":
        shapes.append(("GatPoly", (xs[0] - 0.3, ys[0] - 0.3, xs[-1] + 0.3, ys[-1] + 0.3)))
        shapes += [("GatPoly", (x - 0.065, ys[-1], x + 0.065, ys[-1] + 2.3)) for x in xs]
        shapes.append(("Activ", (xs[0] - 0.5, ys[-1] + 1.0, xs[-1] + 0.5, ys[-1] + 2.0)))
    else:
        shapes.append(("Activ", (xs[0] - 0.4, ys[0] - 0.3, xs[-1] + 0.4, ys[-1] + 0.3)))
        shapes += [("GatPoly", (x + pitch / 2 - 0.065, ys[0] - 0.8, x + pitch / 2 + 0.065, ys[-1] + 0.8)) for x in xs[:-1]]

    # contact columns up to the strap
    order = list(paths.STACK)
    column_cuts = [name for name in order[:order.index(straps[-1])] if name not in paths.METALS]
    for x in xs:
        shapes.append(("Metal1", (x - 0.15, ys[0] - 0.15, x + 0.15, ys[-1] + 0.15)))
        shapes += [(cut, square(x, row, 0.16)) for cut in column_cuts for row in ys]
    shapes += [(metal, (xs[0] - 0.5, middle - width / 2, xs[-1] + 0.5, middle + width / 2)) for metal in straps]

    # tower
    above = order[order.index(straps[-1]) + 1:order.index(landing) + 1]
    for name in above:
        if name in paths.METALS:
            shapes.append((name, square(feed, middle, pad)))
        elif tower.get(name, 0):
            shapes += array(name, feed, middle, tower[name])

    texts = [(landing, net, feed, middle)] if labelled else []
    return shapes, texts


def within_budget():
    g1 = stack("g1", "gate", 41)
    src = stack("src", "active", 41, rows=4, y=20.0, landing="Metal4", tower={"Via3": 8})
    return g1[0] + src[0], g1[1] + src[1]


def measured(path, net, spec=None):
    layout, cell = paths.read_layout(path)
    extraction = paths.Extraction(layout, cell)
    return paths.measure(extraction, net, spec or paths.STRAPS[net])


def run(path):
    return subprocess.run(
        [sys.executable, str(ROOT / "layout/paths.py"), str(path)], capture_output=True, text=True, timeout=60
    )


# budgets

def test_within_budget_matches_hand_figure(tmp_path):
    path = draw(tmp_path / "core.gds", *within_budget())

    # cuts: cont 15/41 = 0.36585, via1 9/41 = 0.21951, via2 9/41 = 0.21951, via3 and via4
    # 9/16 = 0.5625 each, topvia1 2.2/9 = 0.24444, topvia2 1.1/4 = 0.275, sum 2.44932.
    # strap: metal2 and metal3 2 um wide give g = 2 * 2/0.088 = 45.45 per ohm um. the feed
    # covers 17.5 to 22.5, and each side sees 1^2 + ... + 17^2 = 1785 for the unit steps to
    # contact 17 plus 0.5 * 18^2 = 162 for the half step at the feed, over 41^2:
    # 2 * 1947/1681/45.45 = 0.05096. total 2.50028 ohm.
    route = measured(path, "g1")
    assert [(level.name, level.cuts) for level in route.levels] == [
        ("TopVia2", 4), ("TopVia1", 9), ("Via4", 16), ("Via3", 16), ("Via2", 41), ("Via1", 41), ("Cont", 41)
    ]
    assert route.strap == pytest.approx(0.05096, rel=0.01)
    assert paths.total(route) == pytest.approx(2.50028, rel=0.01)

    result = run(path)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert "g1: 2.50 ohm, budget 3.0 ohm, within" in lines
    assert lines[-1].startswith("src: ") and lines[-1].endswith("budget 0.5 ohm, within")


def test_one_cut_a_level_is_over_budget(tmp_path):
    g1 = stack("g1", "gate", 41, tower={"Via3": 1, "Via4": 1, "TopVia1": 1, "TopVia2": 1})
    src = stack("src", "active", 41, rows=4, y=20.0, landing="Metal4", tower={"Via3": 8})
    path = draw(tmp_path / "core.gds", g1[0] + src[0], g1[1] + src[1])

    result = run(path)

    assert result.returncode == 1, result.stdout + result.stderr
    verdict = [line for line in result.stdout.splitlines() if line.startswith("g1: ")]
    assert verdict == ["g1: 22.16 ohm, budget 3.0 ohm, over budget"]
    assert "g1 Via4: 1 cuts, 9.000 ohm" in result.stdout


# strap

@pytest.mark.parametrize("feed, fraction", [(100.0, 1 / 3), (50.0, 1 / 12)], ids=["end", "middle"])
def test_uniform_strap(feed, fraction, tmp_path):
    shapes, texts = stack("g1", "gate", 201, pitch=0.5, straps=("Metal2",), width=1.0, feed=feed,
                          landing="Metal3", tower={"Via2": 1}, pad=0.4)
    path = draw(tmp_path / "uniform.gds", shapes, texts)
    end_to_end = 100.0 * paths.SHEET_OHMS["Metal2"] / 1.0

    route = measured(path, "g1", paths.Strap(("Metal2",), "gate"))

    assert route.strap == pytest.approx(fraction * end_to_end, rel=0.03)


def test_strap_along_y(tmp_path):
    shapes, texts = stack("g1", "gate", 201, pitch=0.5, straps=("Metal2",), width=1.0, feed=100.0,
                          landing="Metal3", tower={"Via2": 1}, pad=0.4)
    turned = [(layer, (-top, left, -bottom, right)) for layer, (left, bottom, right, top) in shapes]
    texts = [(metal, net, -y, x) for metal, net, x, y in texts]
    path = draw(tmp_path / "turned.gds", turned, texts)

    route = measured(path, "g1", paths.Strap(("Metal2",), "gate"))

    assert route.strap == pytest.approx(8.8 / 3, rel=0.03)


def test_strap_formula():
    positions = [0.0, 1.0, 2.0, 3.0]

    def conductance(edges):
        return [10.0] * (len(edges) - 1)

    # fed at 3: shares 3/4, 2/4, 1/4 over the unit steps, (9 + 4 + 1)/16/10
    assert paths.strap_resistance(positions, (3.0, 3.0), conductance) == pytest.approx(14 / 160)
    assert paths.strap_resistance(positions, (-1.0, 4.0), conductance) == 0.0


def test_gap_in_strap_is_an_error():
    def conductance(edges):
        return [0.0 if 1.0 < (low + high) / 2 < 2.0 else 10.0 for low, high in zip(edges, edges[1:])]

    with pytest.raises(paths.LayoutError, match="no strap metal at 1.95 um"):
        paths.strap_resistance([0.0, 1.0, 2.0, 3.0], (3.0, 3.0), conductance)


def test_missing_strap_layer_is_an_error(tmp_path, capsys):
    g1 = stack("g1", "gate", 41, straps=("Metal2",), landing="Metal2")
    src = stack("src", "active", 41, rows=4, y=20.0, landing="Metal4", tower={"Via3": 8})
    path = draw(tmp_path / "core.gds", g1[0] + src[0], g1[1] + src[1])

    assert paths.main([str(path)]) == 2
    assert capsys.readouterr().err == "error: g1: no Metal3 shape of the net for the strap\n"


# contacts

def test_resistor_head_is_not_a_device_contact(tmp_path):
    shapes, texts = within_budget()
    # an rppd body from x -12 to -1 below the strap, one head on g1 and one on vb
    shapes += [
        ("GatPoly", (-12.0, -3.0, -1.0, -2.5)),
        ("PolyRes", (-11.0, -3.1, -2.0, -2.4)),
        ("Cont", (-1.58, -2.83, -1.42, -2.67)),
        ("Metal1", (-1.8, -3.0, -1.2, -2.5)),
        ("Via1", (-1.595, -2.845, -1.405, -2.655)),
        ("Metal2", (-1.8, -3.0, -1.2, -0.5)),
        ("Metal2", (-1.8, -1.0, -0.3, 0.0)),
        ("Cont", (-11.58, -2.83, -11.42, -2.67)),
        ("Metal1", (-11.8, -3.0, -11.2, -2.5)),
    ]
    texts += [("Metal1", "vb", -11.5, -2.75)]
    path = draw(tmp_path / "core.gds", shapes, texts)

    route = measured(path, "g1")
    levels = {level.name: level for level in route.levels}
    assert (levels["Cont"].cuts, levels["Via1"].cuts) == (41, 42)
    assert levels["Cont"].ohms == pytest.approx(15 / 41)

    layout, cell = paths.read_layout(path)
    extraction = paths.Extraction(layout, cell)
    g1, _, _ = paths.landing(extraction, "g1")
    vb, _, _ = paths.landing(extraction, "vb")
    assert g1.cluster_id != vb.cluster_id
    assert paths.device_contacts(extraction, g1)[0].count() == 41


def test_off_device_drain_on_g1_is_not_a_load(tmp_path):
    shapes, texts = within_budget()
    # one active contact of another device at the far left end, joined to the g1 strap
    shapes += [
        ("Activ", (-3.0, -0.5, -2.0, 0.5)),
        ("Cont", (-2.58, -0.08, -2.42, 0.08)),
        ("Metal1", (-2.8, -0.3, -0.3, 0.3)),
    ]
    path = draw(tmp_path / "core.gds", shapes, texts)

    route = measured(path, "g1")
    levels = {level.name: level for level in route.levels}
    assert levels["Cont"].cuts == 41
    assert levels["Cont"].ohms == pytest.approx(15 / 41)
    assert route == measured(draw(tmp_path / "plain.gds", *within_budget()), "g1")


def test_active_contacts(tmp_path):
    path = draw(tmp_path / "core.gds", *within_budget())

    route = measured(path, "src")

    # 164 contacts at 17 ohm, 164 via1 and via2, 64 via3
    assert [(level.name, level.cuts) for level in route.levels] == [
        ("Via3", 64), ("Via2", 164), ("Via1", 164), ("Cont", 164)
    ]
    ohms = [level.ohms for level in route.levels]
    assert ohms == pytest.approx([9 / 64, 9 / 164, 9 / 164, 17 / 164])


# unusable input

def test_broken_path_is_an_error(tmp_path, capsys):
    g1 = stack("g1", "gate", 41, tower={"Via3": 4, "Via4": 0, "TopVia1": 3, "TopVia2": 2})
    src = stack("src", "active", 41, rows=4, y=20.0, landing="Metal4", tower={"Via3": 8})
    path = draw(tmp_path / "core.gds", g1[0] + src[0], g1[1] + src[1])

    assert paths.main([str(path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == "error: g1: broken path, no Via4 cut of the net\n"


@pytest.mark.parametrize(
    "name, arguments, reason",
    [
        ("absent.gds", [], "absent.gds: file not found"),
        ("garbled.gds", [], "garbled.gds: cannot read layout"),
        ("nolabel.gds", [], "g1: no label on any metal"),
        ("offpad.gds", [], "g1: label on TopMetal2 lies on no TopMetal2 shape"),
        ("nolabel.gds", ["--top", "nocell"], "nolabel.gds: no cell named nocell"),
    ],
)
def test_unusable_layout_is_an_error(name, arguments, reason, tmp_path, capsys):
    (tmp_path / "garbled.gds").write_text("HEADER 600\nBGNLIB\nthis is not a stream\n")
    g1 = stack("g1", "gate", 41, labelled=False)
    src = stack("src", "active", 41, rows=4, y=20.0, landing="Metal4", tower={"Via3": 8})
    draw(tmp_path / "nolabel.gds", g1[0] + src[0], src[1])
    draw(tmp_path / "offpad.gds", g1[0] + src[0], [("TopMetal2", "g1", 20.0, 10.0)] + src[1])
    path = tmp_path / name

    assert paths.main([str(path), *arguments]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ") and reason in captured.err


def test_missing_gds_from_the_command_line(tmp_path):
    result = run(tmp_path / "absent.gds")

    assert result.returncode == 2
    assert result.stdout == ""
    assert "file not found" in result.stderr


# tuned load: out and rfout through cout

def grid(cut, x1, y1, x2, y2, count):
    # count by count cuts spread evenly over the box
    size = CUT_SIZE[cut][0]
    xs = [x1 + (i + 0.5) * (x2 - x1) / count for i in range(count)]
    ys = [y1 + (j + 0.5) * (y2 - y1) / count for j in range(count)]
    return [(cut, square(x, y, size)) for x in xs for y in ys]


def capacitor(out_cuts=5, rfout_cuts=(5, 11), extension=20.0, labels=("out", "rfout")):
    # a 20 by 20 um mim with 10 by 10 vmim cuts at a 2 um pitch. out lands on a topmetal2 pad
    # left of it over the top plate's topmetal1, and rfout on a pad at x 40 to 50, fed from the
    # bottom plate by a metal5 extension of the given width.
    shapes = [
        ("MIM", (0.0, 0.0, 20.0, 20.0)),
        ("TopMetal1", (-10.0, 0.0, 20.0, 20.0)),
        ("TopMetal2", (-10.0, 0.0, 0.0, 20.0)),
        ("Metal5", (-0.6, -0.6, 20.6, 20.6)),
        ("Metal5", (20.0, 10.0 - extension / 2, 40.0, 10.0 + extension / 2)),
        ("Metal5", (40.0, 5.0, 50.0, 15.0)),
        ("TopMetal1", (40.0, 5.0, 50.0, 15.0)),
        ("TopMetal2", (40.0, 5.0, 50.0, 15.0)),
    ]
    shapes += [("Vmim", square(x, y, 0.42)) for x in range(1, 20, 2) for y in range(1, 20, 2)]
    shapes += grid("TopVia2", -10.0, 0.0, 0.0, 20.0, out_cuts)
    shapes += grid("TopVia2", 40.0, 5.0, 50.0, 15.0, rfout_cuts[0])
    shapes += grid("TopVia1", 40.0, 5.0, 50.0, 15.0, rfout_cuts[1])
    places = {"out": (-5.0, 10.0), "rfout": (45.0, 10.0)}
    texts = [("TopMetal2", net, *places[net]) for net in labels]
    return shapes, texts


def test_capacitor_matches_hand_figure(tmp_path):
    path = draw(tmp_path / "load.gds", *capacitor(out_cuts=2, rfout_cuts=(2, 3), extension=2.0), tops=("tuned_load",))
    layout, cell = paths.read_layout(path)
    extraction = paths.Extraction(layout, cell)

    # out: 4 topvia2 at 1.1 ohm. the topmetal1 strap, 20 um wide, carries the shares of the
    # ten vmim columns from the pad edge at x 0: 1 over 1 um, then 0.9 ... 0.1 over 2 um each,
    # 6.7 um in all, over 20/0.018 = 1111 per ohm um.
    out = paths.measure(extraction, "out", paths.PLATES["out"])
    assert [(level.name, level.cuts) for level in out.levels] == [("TopVia2", 4)]
    assert out.strap == pytest.approx(6.7 / (20 / 0.018), rel=0.02)
    assert paths.total(out) == pytest.approx(0.275 + 0.00603, rel=0.01)

    # rfout: 4 topvia2 and 9 topvia1, then the whole current along the 2 um extension from x 40
    # to the plate's edge at 20.6 (0.8536 ohm) and on to the last vmim column at 19 over the
    # plate's 21.2 um (0.0066), and the shares over the plate as above, 5.7 um over 21.2/0.088
    # (0.0237)
    rfout = paths.measure(extraction, "rfout", paths.PLATES["rfout"])
    assert [(level.name, level.cuts) for level in rfout.levels] == [("TopVia2", 4), ("TopVia1", 9)]
    assert rfout.strap == pytest.approx(0.8536 + 0.0066 + 0.0237, rel=0.01)
    assert paths.total(rfout) == pytest.approx(0.275 + 2.2 / 9 + 0.8839, rel=0.01)


def test_capacitor_stays_open(tmp_path):
    path = draw(tmp_path / "load.gds", *capacitor(), tops=("tuned_load",))
    layout, cell = paths.read_layout(path)
    extraction = paths.Extraction(layout, cell)

    out, _, _ = paths.landing(extraction, "out")
    rfout, _, _ = paths.landing(extraction, "rfout")
    assert out.cluster_id != rfout.cluster_id
    assert paths.plate_cuts(extraction, "out", out, "top").count() == 100
    assert paths.plate_cuts(extraction, "rfout", rfout, "bottom").count() == 100


def test_capacitor_within_budget(tmp_path):
    path = draw(tmp_path / "load.gds", *capacitor(), tops=("tuned_load",))

    result = run(path)

    # out 0.044 + 0.006, rfout 0.044 + 0.018 + 0.116
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == "out+rfout: 0.23 ohm, budget 0.5 ohm, within"
    assert "out TopVia2: 25 cuts, 0.044 ohm" in lines
    assert "rfout TopVia1: 121 cuts, 0.018 ohm" in lines


def test_one_cut_on_out_is_over_budget(tmp_path):
    path = draw(tmp_path / "load.gds", *capacitor(out_cuts=1), tops=("tuned_load",))

    result = run(path)

    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "out+rfout: 1.28 ohm, budget 0.5 ohm, over budget"


@pytest.mark.parametrize(
    "shapes, labels, reason",
    [
        ("whole", ("out",), "rfout: no label on any metal"),
        ("no_mim", ("out", "rfout"), "out: no capacitor with its top plate on the net"),
        ("no_topvia1", ("out", "rfout"), "rfout: broken path, no TopVia1 cut of the net"),
    ],
)
def test_unusable_capacitor_is_an_error(shapes, labels, reason, tmp_path, capsys):
    drawn, texts = capacitor(labels=labels)
    if shapes == "no_mim":
        drawn = [(layer, box) for layer, box in drawn if layer not in ("MIM", "Vmim")]
    elif shapes == "no_topvia1":
        drawn = [(layer, box) for layer, box in drawn if layer != "TopVia1"]
    path = draw(tmp_path / "load.gds", drawn, texts, tops=("tuned_load",))

    assert paths.main([str(path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == f"error: {reason}\n"


def test_unknown_cell_is_an_error(tmp_path, capsys):
    path = draw(tmp_path / "other.gds", *capacitor(), tops=("other_block",))

    assert paths.main([str(path)]) == 2
    assert "no paths are known for cell other_block" in capsys.readouterr().err


# agreement with the kit

def test_values_match_kit():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech"
    itf = tech / "parasitics/itf/sg13g2_typ.itf"
    drc = tech / "klayout/tech/drc/rule_decks/layers_def.drc"
    lvs = tech / "klayout/tech/lvs/rule_decks/layers_definitions.lvs"
    for deck in (itf, drc, lvs):
        if not deck.is_file():
            pytest.fail(f"{deck} is missing")

    text = itf.read_text()
    sheets = {name: float(value) for name, value in re.findall(r"^CONDUCTOR\s+(\w+)\s+\{[^}]*RPSQ=([\d.]+)", text, re.M)}
    cuts = {name: float(value) for name, value in re.findall(r"^VIA\s+(\w+)\s+\{[^}]*RPV=([\d.]+)", text, re.M)}
    assert paths.SHEET_OHMS == {name: sheets[name] for name in paths.SHEET_OHMS}
    assert paths.CUT_OHMS == {name: cuts[name] for name in paths.CUT_OHMS}
    assert (paths.GATE_CONTACT_OHMS, paths.ACTIVE_CONTACT_OHMS) == (cuts["Cont"], cuts["ContIntActiv"])

    def layers(deck):
        pairs = re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", deck.read_text(), re.M)
        return {name: (int(layer), int(datatype)) for name, layer, datatype in pairs}

    drawn = layers(drc)
    assert paths.POLYRES == layers(lvs)["polyres_drw"]
    assert (paths.MIM, paths.VMIM) == (drawn["mim_drw"], drawn["vmim_drw"])
    assert (paths.ACTIV, paths.GATPOLY) == (drawn["activ_drw"], drawn["gatpoly_drw"])
    for name, layer in paths.STACK.items():
        assert layer == drawn[name.lower() + "_drw"]
