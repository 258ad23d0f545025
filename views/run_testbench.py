#!/usr/bin/env python3

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views"
BUILD = ROOT / "build" / "views"
SCHEMATIC = VIEWS / "xschem" / "peggain_testbench.sch"
RCFILE = VIEWS / "xschem" / "xschemrc"
PLAIN_DECK = VIEWS / "peggain_testbench_plain.sp"
NETLIST = BUILD / "peggain_testbench.spice"
HEADER = BUILD / "models_tt.spice"

STATES = ("high", "mid", "low")
TOLERANCE_DB = 0.01

MODEL_LIBRARIES = (
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
    ("cornerHBT.lib", "hbt_typ"),
    ("cornerDIO.lib", "dio_tt"),
)
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# nets of each block instance in the schematic, by port name
BLOCKS = {
    "xcore": ("peggain_core.sp", "peggain_core", {
        "rfin": "rfin", "gate_feed": "gate_feed", "g1": "g1", "src": "src", "out": "out_core",
        "hg": "hg", "mg": "mg", "en": "en", "iref": "iref", "vdd": "vdd", "vss": "0"}),
    "xload": ("tuned_load.sp", "tuned_load", {
        "out": "out_load", "rfout": "rfout", "vdd": "vdd", "vload": "vload", "vss": "0"}),
    "xlg": ("coil.sp", "coil", {"a": "gate_feed", "b": "g1"}),
    "xls": ("coil.sp", "coil", {"a": "src", "b": "0"}),
    "xlload": ("coil.sp", "coil", {"a": "vload", "b": "out_load"}),
    "xlout": ("coil.sp", "coil", {"a": "rfout", "b": "0"}),
}

# the same coils in the sign-off's netlists: file, and instance name there
SIGNED_OFF_COILS = {
    "xlg": ("input_coils.sp", "xlg"),
    "xls": ("input_coils.sp", "xls"),
    "xlload": ("output_network.sp", "xlload"),
    "xlout": ("output_network.sp", "xlout"),
}

ERROR_PATTERN = re.compile(r"error|fatal|no such|unknown|not found|cannot|can't|failed", re.IGNORECASE)
RESULT_PATTERN = re.compile(r"^s21_(\w+)_db = (-?\d+\.\d+e[-+]\d+)$", re.IGNORECASE)


class CheckFailed(Exception):
    pass


def require_tools():
    for tool in ("xschem", "ngspice"):
        if shutil.which(tool) is None:
            raise CheckFailed(f"{tool} is not on PATH")


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckFailed("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise CheckFailed(f"no ngspice folder of the kit at {folder}")
    return folder


def require_file(path):
    if not path.is_file():
        raise CheckFailed(f"missing file {path}")
    return path


def write_model_header(kit):
    lines = ["* kit models at tt"]
    for library, section in MODEL_LIBRARIES:
        lines.append(f".lib {require_file(kit / 'models' / library)} {section}")
    lines += [".option reltol=1e-4 method=gear", ".temp 27", ".param vdd=1.2", ""]
    HEADER.write_text("\n".join(lines))


# ngspice reads .spiceinit from its working folder in preference to the home one,
# so both decks run from build/views
def write_spiceinit(kit, extra=()):
    lines = ["set num_threads=1"]
    lines += [f"osdi {require_file(kit / 'osdi' / name)}" for name in OSDI_FILES]
    lines += [f"osdi {require_file(path)}" for path in extra]
    (BUILD / ".spiceinit").write_text("\n".join(lines) + "\n")


# a tool's whole output goes to its log, and a nonzero exit or an error line in it fails
def run_logged(command, cwd, env, log_path, label):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, env={**os.environ, **env})
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise CheckFailed(f"{label} exited with {result.returncode}, see {log_path}")
    for line in log.splitlines():
        if ERROR_PATTERN.search(line):
            raise CheckFailed(f"{label}: {line.strip()}")
    return log


# xschem creates ~/.xschem on its first start, so it gets a scratch home
def netlist_schematic():
    require_file(SCHEMATIC)
    require_file(RCFILE)
    NETLIST.unlink(missing_ok=True)
    home = BUILD / "xschem_home"
    home.mkdir(exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(RCFILE),
               "-o", str(BUILD), "-N", NETLIST.name, str(SCHEMATIC)]
    run_logged(command, ROOT, {"HOME": str(home)}, BUILD / "xschem_netlist.log", "xschem")
    if not NETLIST.is_file() or NETLIST.stat().st_size == 0:
        raise CheckFailed(f"xschem wrote no netlist {NETLIST}")


def subckt_line(path, name):
    for line in require_file(path).read_text().splitlines():
        tokens = line.lower().split()
        if tokens[:2] == [".subckt", name]:
            return tokens[2:]
    raise CheckFailed(f"no .subckt {name} in {path}")


def subckt_ports(path, name):
    return [token for token in subckt_line(path, name) if "=" not in token]


# element lines by instance name, ground as 0, m=1 dropped, nodes of r and l sorted
def element_lines(path):
    elements = {}
    in_control = False
    for line in require_file(path).read_text().splitlines()[1:]:
        tokens = line.lower().split()
        if tokens[:1] == [".control"]:
            in_control = True
        if in_control:
            in_control = tokens[:1] != [".endc"]
            continue
        if not tokens or tokens[0][0] in "*.":
            continue
        tokens = ["0" if token == "gnd" else token for token in tokens if token != "m=1"]
        if tokens[0][0] in "rl":
            tokens[1:3] = sorted(tokens[1:3])
        if tokens[0] in elements:
            raise CheckFailed(f"{path}: {tokens[0]} is placed twice")
        elements[tokens[0]] = tokens
    return elements


def check_block_lines(elements):
    for instance, (source, subckt, nets) in BLOCKS.items():
        ports = subckt_ports(ROOT / "netlist" / source, subckt)
        line = elements.get(instance)
        if line is None:
            raise CheckFailed(f"the xschem netlist has no {instance}")
        expected = [nets[port] for port in ports] + [subckt]
        if line[1:1 + len(expected)] != expected:
            raise CheckFailed(f"{instance} reads {' '.join(line)}, expected {' '.join(expected)}")


def coil_values(tokens):
    return {name: value for name, _, value in (token.partition("=") for token in tokens if "=" in token)}


# the testbench's coils against those that the sign-off simulates, with coil.sp's defaults
def check_coil_values(elements):
    defaults = coil_values(subckt_line(ROOT / "netlist" / "coil.sp", "coil"))
    for instance, (source, inside) in SIGNED_OFF_COILS.items():
        signed_off = element_lines(ROOT / "netlist" / source).get(inside)
        if signed_off is None:
            raise CheckFailed(f"no {inside} in netlist/{source}")
        expected = {**defaults, **coil_values(signed_off)}
        placed = {**defaults, **coil_values(elements[instance])}
        if placed != expected:
            raise CheckFailed(f"{instance} has {placed}, netlist/{source} has {expected}")


def compare_elements(schematic, plain):
    for name in sorted(set(schematic) | set(plain)):
        if schematic.get(name) != plain.get(name):
            raise CheckFailed(f"{name} differs: xschem {schematic.get(name)}, plain {plain.get(name)}")


def run_ngspice(deck, name):
    return run_logged(["ngspice", "-b", str(deck)], BUILD, {"OMP_NUM_THREADS": "1"},
                      BUILD / f"ngspice_{name}.log", f"ngspice on {deck.name}")


def read_s21(log, name):
    values = {}
    for line in log.splitlines():
        if not line.lower().startswith("s21_"):
            continue
        match = RESULT_PATTERN.match(line.strip())
        if match is None or match.group(1) not in STATES:
            raise CheckFailed(f"{name}: unparsed line '{line.strip()}'")
        if match.group(1) in values:
            raise CheckFailed(f"{name}: {match.group(1)} gain is reported twice")
        values[match.group(1)] = float(match.group(2))
    missing = [state for state in STATES if state not in values]
    if missing:
        raise CheckFailed(f"{name}: no S21 for {', '.join(missing)} gain")
    return values


def report(schematic, plain):
    print(f"{'state':<6} {'xschem dB':>10} {'plain dB':>10} {'difference':>11}")
    worst = 0.0
    for state in STATES:
        difference = schematic[state] - plain[state]
        worst = max(worst, abs(difference))
        print(f"{state:<6} {schematic[state]:>10.6f} {plain[state]:>10.6f} {difference:>11.6f}")
    return worst


def main():
    try:
        require_tools()
        kit = kit_folder()
        BUILD.mkdir(parents=True, exist_ok=True)
        write_model_header(kit)
        write_spiceinit(kit)

        netlist_schematic()
        schematic_elements = element_lines(NETLIST)
        check_block_lines(schematic_elements)
        check_coil_values(schematic_elements)
        compare_elements(schematic_elements, element_lines(PLAIN_DECK))

        schematic = read_s21(run_ngspice(NETLIST, "xschem"), "xschem")
        plain = read_s21(run_ngspice(PLAIN_DECK, "plain"), "plain")
    except CheckFailed as failure:
        print(f"run_testbench: {failure}", file=sys.stderr)
        return 1

    worst = report(schematic, plain)
    if worst > TOLERANCE_DB:
        print(f"run_testbench: S21 of the two decks differs by {worst:.6f} dB, more than {TOLERANCE_DB} dB",
              file=sys.stderr)
        return 1
    print(f"testbench PASS: S21 at 2.5 GHz agrees within {TOLERANCE_DB} dB in every gain state")
    return 0


if __name__ == "__main__":
    sys.exit(main())
