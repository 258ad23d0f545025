#!/usr/bin/env python3

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from run_testbench import (  # noqa: E402
    BUILD,
    ROOT,
    CheckFailed,
    kit_folder,
    require_file,
    run_ngspice,
    write_model_header,
    write_spiceinit,
)

EXAMPLE = ROOT / "views" / "model_example.sp"
MODEL = ROOT / "build" / "model" / "peggain_lna.osdi"
MODES = {"1": "high", "2": "mid", "0": "low"}
STATE_PATTERN = re.compile(r"^mode (\d): s21 (-?[\d.]+(?:e[-+]\d+)?) db, s11 (-?[\d.]+(?:e[-+]\d+)?) db at 2\.5 ghz$")
BAD_MODE = "5"


def read_states(log):
    states = {}
    for line in log.splitlines():
        if not line.startswith("mode "):
            continue
        match = STATE_PATTERN.match(line.strip())
        if match is None or match.group(1) not in MODES:
            raise CheckFailed(f"example: unparsed line '{line.strip()}'")
        if match.group(1) in states:
            raise CheckFailed(f"example: mode {match.group(1)} is reported twice")
        states[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    missing = [mode for mode in MODES if mode not in states]
    if missing:
        raise CheckFailed(f"example: no S-parameters for mode {', '.join(missing)}")
    return states


def check_operating_point(log):
    match = re.search(r"^v\(out\) = (\S+)", log, re.MULTILINE)
    if match is None:
        raise CheckFailed("example: the operating point printed no v(out)")
    return float(match.group(1))


def check_order(states):
    high, mid, low = (states[mode][0] for mode in ("1", "2", "0"))
    if not high > mid > low:
        raise CheckFailed(f"example: S21 of {high:.3f}, {mid:.3f} and {low:.3f} dB does not fall from high to low gain")


# the same deck with a mode outside the three states must stop with the model's message
def check_bad_mode():
    deck = BUILD / "model_example_bad_mode.sp"
    text = require_file(EXAMPLE).read_text().replace("../", "../../")
    if ".param mode=1" not in text:
        raise CheckFailed(f"{EXAMPLE} sets no '.param mode=1' to change")
    deck.write_text(text.replace(".param mode=1", f".param mode={BAD_MODE}"))
    try:
        log = run_ngspice(deck, "bad_mode")
    except CheckFailed:
        log = (BUILD / "ngspice_bad_mode.log").read_text()
        if f"peggain_lna: mode = {BAD_MODE}," not in log:
            raise CheckFailed(f"mode = {BAD_MODE} stopped ngspice without the model's message") from None
        return
    raise CheckFailed(f"mode = {BAD_MODE} ran to the end, see {BUILD / 'ngspice_bad_mode.log'}")


def main():
    try:
        kit = kit_folder()
        BUILD.mkdir(parents=True, exist_ok=True)
        write_model_header(kit)
        write_spiceinit(kit, [MODEL])
        require_file(ROOT / "model" / "peggain_lna_tt.spice")

        log = run_ngspice(EXAMPLE, "example")
        out = check_operating_point(log)
        states = read_states(log)
        check_order(states)
        check_bad_mode()
    except CheckFailed as failure:
        print(f"run_example: {failure}", file=sys.stderr)
        return 1

    print(f"operating point: out at {out:.4f} V")
    print(f"{'state':<6} {'S21 dB':>8} {'S11 dB':>8}")
    for mode, name in MODES.items():
        print(f"{name:<6} {states[mode][0]:>8.3f} {states[mode][1]:>8.3f}")
    print(f"example PASS: the operating point solves, and mode = {BAD_MODE} stops with the model's message")
    return 0


if __name__ == "__main__":
    sys.exit(main())
