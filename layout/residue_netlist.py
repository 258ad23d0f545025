#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import paths  # noqa: E402

INPUT_DEVICE = re.compile(r"^(X\S+) src g1 (d1 vss sg13_lv_nmos .*)$", re.M)


class NetlistError(Exception):
    pass


def with_residue(text, g1_ohms, src_ohms):
    # m1 alone moves behind the residue; cex, rb and the wiring capacitance stay on the landings,
    # since cex has its own bars to both landings
    found = INPUT_DEVICE.findall(text)
    if len(found) != 1:
        raise NetlistError(f"expected one input device with gate g1 and source src, found {len(found)}")
    if text.count(".ends peggain_core") != 1:
        raise NetlistError("expected one '.ends peggain_core'")

    text = INPUT_DEVICE.sub(r"\1 src_device g1_device \2", text)
    residue = f"rg1_path g1 g1_device {g1_ohms:.4g}\nrsrc_path src src_device {src_ohms:.4g}\n"
    return text.replace(".ends peggain_core", residue + ".ends peggain_core")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy the merged netlist with the measured path residue of g1 and src.")
    parser.add_argument("gds")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)

    try:
        layout, cell = paths.read_layout(arguments.gds)
        extraction = paths.Extraction(layout, cell)
        ohms = {net: paths.total(paths.measure(extraction, net, spec)) for net, spec in paths.STRAPS.items()}
        if not arguments.netlist.is_file():
            raise NetlistError(f"{arguments.netlist}: file not found")
        text = with_residue(arguments.netlist.read_text(), ohms["g1"], ohms["src"])
    except (paths.LayoutError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(f"* {arguments.netlist} with the path residue of layout/paths.py\n" + text)
    print(f"g1 {ohms['g1']:.3f} ohm and src {ohms['src']:.3f} ohm in series with m1, written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
