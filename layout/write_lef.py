#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from paths import METALS, PIN_DATATYPE, STACK  # noqa: E402
from rules import LayoutError, flat, read_layout  # noqa: E402

USES = {"vdd": "POWER", "vss": "GROUND"}


# layout side

# the pin datatype counts as metal too, as the kit's pcells and the label boxes draw on it
def metal(layout, cell, name):
    number, datatype = STACK[name]
    return (flat(layout, cell, (number, datatype)) + flat(layout, cell, (number, PIN_DATATYPE))).merged()


def find_labels(layout, cell):
    # the top cell's own texts only, since a label inside a subcell names no port of the block
    found = []
    for name in METALS:
        index = layout.find_layer(STACK[name][0], PIN_DATATYPE)
        if index is None:
            continue
        for text in db.Texts(cell.shapes(index)).each():
            found.append((text.string, name, text.position()))
    return found


def under(region, point):
    return region.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))


def abstract(layout, cell):
    metals = {name: metal(layout, cell, name) for name in METALS}
    labels = find_labels(layout, cell)
    if not labels:
        raise LayoutError(f"{cell.name}: no port label on the pin datatype of any metal in the top cell")

    pins = {}
    for net, name, point in labels:
        piece = under(metals[name], point)
        if piece.is_empty():
            where = f"({point.x * layout.dbu:g}, {point.y * layout.dbu:g})"
            raise LayoutError(f"{cell.name}: label {net} at {where} lies on no {name} shape")
        layers = pins.setdefault(net, {})
        layers[name] = (layers.get(name, db.Region()) + piece).merged()

    # two names on one piece of metal are a short, and the abstract would hide it
    nets = list(pins)
    for first, net in enumerate(nets):
        for other in nets[first + 1:]:
            for name in set(pins[net]) & set(pins[other]):
                if not (pins[net][name] & pins[other][name]).is_empty():
                    raise LayoutError(f"{cell.name}: labels {net} and {other} lie on the same {name} shape")

    obstructions = {}
    for name, region in metals.items():
        covered = db.Region()
        for layers in pins.values():
            covered += layers.get(name, db.Region())
        rest = region - covered
        if not rest.is_empty():
            obstructions[name] = rest
    return pins, obstructions


# schematic side

def read_ports(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: file not found")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell_name:
            return [word for word in words[2:] if "=" not in word]
    raise LayoutError(f"{path}: no .subckt {cell_name}")


def order_pins(pins, ports, cell_name):
    missing = [port for port in ports if port not in pins]
    extra = [net for net in pins if net not in ports]
    if missing:
        raise LayoutError(f"{cell_name}: no label for port {', '.join(missing)}")
    if extra:
        raise LayoutError(f"{cell_name}: label {', '.join(extra)} is no port of the schematic")
    return {port: pins[port] for port in ports}


# lef text

def number(value, units):
    return f"{value / units:.6f}".rstrip("0").rstrip(".")


def geometry(region, units, indent):
    lines = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if polygon.is_box():
            box = polygon.bbox()
            corners = (box.left, box.bottom, box.right, box.top)
            lines.append(f"{indent}RECT {' '.join(number(value, units) for value in corners)} ;")
        else:
            points = " ".join(f"{number(point.x, units)} {number(point.y, units)}" for point in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def layers(regions, units, indent):
    lines = []
    for name in METALS:
        if name in regions:
            lines.append(f"{indent}LAYER {name} ;")
            lines += geometry(regions[name], units, indent + "  ")
    return lines


def lef_text(layout, cell, pins, obstructions):
    # coordinates stay in the cell's own frame, and origin moves its lower left corner to 0 0
    units = round(1 / layout.dbu)
    box = cell.bbox()
    left, bottom = number(-box.left, units), number(-box.bottom, units)
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {left} {bottom} ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {number(box.width(), units)} BY {number(box.height(), units)} ;",
    ]
    for net, regions in pins.items():
        lines += [f"  PIN {net}", f"    USE {USES.get(net, 'SIGNAL')} ;", "    PORT"]
        lines += layers(regions, units, "      ")
        lines += ["    END", f"  END {net}"]
    if obstructions:
        lines.append("  OBS")
        lines += layers(obstructions, units, "    ")
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds, output, cell_name=None, schematic=None):
    gds = Path(gds)
    cell_name = cell_name or gds.stem
    layout, cell = read_layout(gds, cell_name)
    if cell.bbox().empty():
        raise LayoutError(f"{gds}: cell {cell_name} is empty")
    pins, obstructions = abstract(layout, cell)
    if schematic is not None:
        pins = order_pins(pins, read_ports(schematic, cell_name), cell_name)

    # written aside and renamed, so that a failed run leaves no lef for make to trust
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(lef_text(layout, cell, pins, obstructions))
    os.replace(partial, output)
    return pins, obstructions


def main():
    parser = argparse.ArgumentParser(description="LEF abstract of a drawn block from its GDS")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--cell", help="top cell, by default the name of the GDS file")
    parser.add_argument("--schematic", help="SPICE file whose .subckt gives the ports and their order")
    arguments = parser.parse_args()
    try:
        pins, obstructions = write_lef(arguments.gds, arguments.lef, arguments.cell, arguments.schematic)
    except LayoutError as error:
        sys.exit(f"write_lef: {error}")
    print(f"{arguments.lef}: {len(pins)} pins ({' '.join(pins)}), obstructions on {len(obstructions)} metals")


if __name__ == "__main__":
    main()
