#!/usr/bin/env python3
import argparse
import sys
from collections import Counter, namedtuple
from pathlib import Path

import klayout.db as db

# layer numbers as in the kit's layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# values as in the kit's sg13g2_tech_default.json, in um
TAP_REACH = 20.0

WideRule = namedtuple("WideRule", "name layer space width run")

# a rule applies beside a line wider than width over a parallel run longer than run
WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.22, 0.3, 1.0),
    WideRule("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *(WideRule(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)),
    *(WideRule(f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(2, 6)),
    WideRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

Violation = namedtuple("Violation", "rule layer box")


class LayoutError(Exception):
    pass


# reading

def read_layout(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: file not found")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: file is empty")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read layout ({error})") from None

    if top_name is not None:
        if not layout.has_cell(top_name):
            raise LayoutError(f"{path}: no cell named {top_name}")
        return layout, layout.cell(top_name)

    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{path}: several top cells ({names}), choose one with --top")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


def to_box(layout, box):
    return box.to_dtype(layout.dbu)


# derived layers

def substrate_layers(layout, cell):
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    digisub = flat(layout, cell, DIGISUB)

    # pwell is the cell extent less nwell, pwell block and a one-dbu ring along the digisub outline
    digisub_gap = digisub - digisub.sized(-1)
    pwell = db.Region(cell.bbox()) - flat(layout, cell, PWELL_BLOCK) - flat(layout, cell, NWELL) - digisub_gap

    nactiv = activ - (psd + flat(layout, cell, NSD_BLOCK))
    pactiv = activ & psd
    return nactiv & pwell, pactiv & pwell


# rules

def tap_reach(layout, ptap):
    # grow in 0.5 um octagon steps as the kit's LU.b does, so both agree on the reach off the axes
    step = 0.5
    reach = ptap.dup()
    grown = 0.0
    while grown < TAP_REACH:
        reach = reach.sized(to_dbu(layout, step), 1)
        grown += step
    return reach


def latchup_violations(layout, nact, ptap):
    far = nact - tap_reach(layout, ptap)
    return [Violation("LU.b", "Activ", to_box(layout, polygon.bbox())) for polygon in far.each()]


def wide_spacing_violations(layout, metal, rule, inductor=None):
    half = to_dbu(layout, rule.width / 2)
    wide = metal - inductor if inductor is not None else metal
    wide = wide.sized(-half).sized(half)

    # the projection limit is inclusive, so one more dbu makes the run strictly longer
    pairs = metal.separation_check(
        wide,
        to_dbu(layout, rule.space),
        False,
        db.Region.Euclidian,
        None,
        to_dbu(layout, rule.run) + 1,
        None,
        True,
        db.Region.NoOppositeFilter,
        db.Region.NoRectFilter,
        False,
        db.Region.NoPropertyConstraint,
        db.Region.IncludeZeroDistanceWhenTouching,
    )
    return [Violation(rule.name, rule.layer, to_box(layout, pair.bbox())) for pair in pairs.each()]


def check(layout, cell):
    nact, ptap = substrate_layers(layout, cell)
    violations = latchup_violations(layout, nact, ptap)

    metals = {name: flat(layout, cell, layer) for name, layer in METALS.items()}
    inductor = flat(layout, cell, IND)
    for rule in WIDE_RULES:
        # wide TopMetal2 under the inductor marker is exempt in the kit as well
        exclude = inductor if rule.layer == "TopMetal2" else None
        violations += wide_spacing_violations(layout, metals[rule.layer], rule, exclude)

    checked = {"N+ active parts": nact.count(), "metal shapes": sum(metal.count() for metal in metals.values())}
    return violations, checked


# reporting

def violation_line(violation):
    box = violation.box
    return f"{violation.rule} {violation.layer} ({box.left:.3f},{box.bottom:.3f};{box.right:.3f},{box.top:.3f})"


def summary_line(cell_name, violations, checked):
    scope = " and ".join(f"{count} {what}" for what, count in checked.items())
    if not violations:
        return f"{cell_name}: no violations over {scope}"
    counts = Counter(violation.rule for violation in violations)
    per_rule = ", ".join(f"{rule} {count}" for rule, count in counts.items())
    return f"{cell_name}: {len(violations)} violations ({per_rule}) over {scope}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check, flattened (default: the single top cell)")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = read_layout(arguments.gds, arguments.top)
        violations, checked = check(layout, cell)
        if not any(checked.values()):
            raise LayoutError(f"{arguments.gds}: nothing to check in {cell.name}, no N+ active and no metal")
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for violation in violations:
        print(violation_line(violation))
    print(summary_line(cell.name, violations, checked))
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
