#!/usr/bin/env python3
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

TRANSISTOR_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def parse_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text, re.IGNORECASE)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES[match.group(2).lower()]


def parse_transistor(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in TRANSISTOR_MODELS:
        return None
    drain, gate, source, bulk, model = fields[1:6]
    parameters = {}
    for field in fields[6:]:
        name, separator, value = field.partition("=")
        if not separator:
            raise ValueError(f"'{field}' is not a parameter")
        parameters[name] = value
    for name in ("w", "l"):
        if name not in parameters:
            raise ValueError(f"no {name}= on a transistor")
        parse_value(parameters[name])
    return drain, gate, source, bulk, model, parameters


def group_key(drain, gate, source, bulk, model, parameters):
    # source and drain are one kind of terminal, so a finger drawn either way round joins its group
    extra = tuple(sorted((name, value) for name, value in parameters.items() if name not in SUMMED))
    return model, gate, bulk, frozenset((drain, source)), extra


def merged_line(name, fingers):
    # m copies of one finger, so each finger keeps the fringe capacitance that the kit's model
    # gives a one-finger device, as in the finger-by-finger extraction
    drain_votes = defaultdict(int)
    area = defaultdict(float)
    perimeter = defaultdict(float)
    for drain, _gate, source, _bulk, _model, parameters in fingers:
        drain_votes[drain] += 1
        area[drain] += parse_value(parameters.get("ad", "0"))
        area[source] += parse_value(parameters.get("as", "0"))
        perimeter[drain] += parse_value(parameters.get("pd", "0"))
        perimeter[source] += parse_value(parameters.get("ps", "0"))

    first_drain, gate, first_source, bulk, model, parameters = fingers[0]
    drain = max(drain_votes, key=lambda net: (drain_votes[net], net == first_drain))
    source = first_source if drain == first_drain else first_drain
    copies = len(fingers)
    share = 2 * copies if drain == source else copies
    kept = " ".join(f"{key}={value}" for key, value in parameters.items() if key not in SUMMED)
    return (
        f"{name} {drain} {gate} {source} {bulk} {model} {kept} m={copies} "
        f"ad={area[drain] / share:.6g} as={area[source] / share:.6g} "
        f"pd={perimeter[drain] / share:.6g} ps={perimeter[source] / share:.6g}"
    )


def merge(lines, path):
    groups = defaultdict(list)
    order = []
    output = []
    for number, line in enumerate(lines, start=1):
        try:
            transistor = parse_transistor(line)
        except ValueError as error:
            raise NetlistError(f"{path}, line {number}: {error}") from None
        if transistor is None:
            output.append(line)
            continue
        key = group_key(*transistor)
        if key not in groups:
            order.append(key)
            output.append(key)
        groups[key].append(transistor)

    if not groups:
        raise NetlistError(f"{path}: no transistors found")
    names = {key: f"Xmerged{index}" for index, key in enumerate(order)}
    return [merged_line(names[item], groups[item]) if item in groups else item for item in output]


def read_lines(path):
    if not path.is_file():
        raise NetlistError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError(f"{path}: continuation lines are not supported")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the transistor fingers of an extracted netlist.")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    arguments = parser.parse_args(argv)

    try:
        lines = merge(read_lines(arguments.extracted), arguments.extracted)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    header = f"* written by layout/merge_fingers.py from {arguments.extracted.name}: one instance per transistor, m fingers"
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text("\n".join([header, *lines]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
