#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import paths  # noqa: E402

INPUT_DEVICE = re.compile(r"^(X\S+) src g1 (d1 vss sg13_lv_nmos .*)$", re.M)
MOS_INSTANCE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos)\b(.*)$", re.M)

# channel sheet resistance of a capacitor in inversion at 1.08 v and 125 c, slow corner, the
# largest of the corners (benches/mos_capacitor.sp at ss_hot). the kit's quasi-static model
# leaves the channel out, so it is inserted by hand.
CHANNEL_SHEET_OHMS = {"sg13_lv_pmos": 20.8e3}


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


def instance_size(parameters, name, line):
    found = re.search(rf"\b{name}=([0-9.eE+-]+)(u?)\b", parameters)
    if not found:
        raise NetlistError(f"no {name}= on '{line}'")
    return float(found.group(1)) * (1e-6 if found.group(2) else 1.0)


def channel_ohms(model, parameters, line):
    # rsq l^2 / 12a of a plate contacted on both sides, with a = w l over all fingers
    if model not in CHANNEL_SHEET_OHMS:
        raise NetlistError(f"no channel sheet resistance for {model} on '{line}'")
    width = instance_size(parameters, "w", line)
    length = instance_size(parameters, "l", line)
    copies = re.search(r"\bm=(\d+)\b", parameters)
    fingers = re.search(r"\bng=(\d+)\b", parameters)
    if copies and fingers:
        raise NetlistError(f"both m= and ng= on '{line}'")
    # w is per copy with m, and the total with ng
    total_width = width * int(copies.group(1)) if copies else width
    return CHANNEL_SHEET_OHMS[model] * length / (12 * total_width)


def with_channel_resistance(text):
    """every mos capacitor (drain, source and bulk on one net, the gate on another) moves behind its channel."""
    inserted = []

    def insert(found):
        instance, drain, gate, source, bulk, model, parameters = found.groups()
        # a dummy has its gate on the same net, and holds no charge
        if not drain == source == bulk or gate == drain:
            return found.group(0)
        ohms = channel_ohms(model, parameters, found.group(0))
        channel = f"{drain}_channel_{instance.lower()}"
        inserted.append((instance, drain, ohms))
        return f"{instance} {channel} {gate} {channel} {bulk} {model}{parameters}\nr{instance.lower()}_channel {drain} {channel} {ohms:.4g}"

    return MOS_INSTANCE.sub(insert, text), inserted


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Copy a merged netlist with the channel resistance of its MOS capacitors and, for the core, the measured path residue of g1 and src."
    )
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--gds", help="the core's layout, whose g1 and src paths are measured")
    parser.add_argument("--mos-capacitors", type=int, required=True, help="how many MOS capacitors the netlist must hold")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.netlist.is_file():
            raise NetlistError(f"{arguments.netlist}: file not found")
        text = arguments.netlist.read_text()
        summary = []
        if arguments.gds:
            layout, cell = paths.read_layout(arguments.gds)
            extraction = paths.Extraction(layout, cell)
            ohms = {net: paths.total(paths.measure(extraction, net, spec)) for net, spec in paths.STRAPS.items()}
            text = with_residue(text, ohms["g1"], ohms["src"])
            summary.append(f"g1 {ohms['g1']:.3f} ohm and src {ohms['src']:.3f} ohm in series with m1")
        text, inserted = with_channel_resistance(text)
        if len(inserted) != arguments.mos_capacitors:
            raise NetlistError(f"{arguments.netlist}: expected {arguments.mos_capacitors} MOS capacitors, found {len(inserted)}")
        summary += [f"{ohms:.3f} ohm of channel in series with {instance} on {net}" for instance, net, ohms in inserted]
    except (paths.LayoutError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(f"* {arguments.netlist} with the residue of layout/residue_netlist.py\n" + text)
    print(f"{arguments.output}: " + ("; ".join(summary) if summary else "nothing inserted"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
