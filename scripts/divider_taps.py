#!/usr/bin/env python3
"""Type out the feedback divider and the tap tree of vdc_out.

    python3 scripts/divider_taps.py            print both sections
    python3 scripts/divider_taps.py --check ip/vdc_out.sp
"""

import argparse
import sys
from pathlib import Path

UNITS = 72
UNIT_LENGTH_UM = 4.2
TOP_TAP = 68
LEVELS = 4

NMOS = "sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58"


def divider():
    lines = [f"* divider, {UNITS} x 2.5 kOhm, taps at {TOP_TAP - 2 ** LEVELS + 1} to {TOP_TAP} units"]
    for unit in range(UNITS):
        top = "VOUT" if unit == UNITS - 1 else f"div{unit + 1}"
        bottom = "VSS" if unit == 0 else f"div{unit}"
        lines.append(f"Xdiv{unit} {top} {bottom} VSS sky130_fd_pr__res_high_po_0p69 l={UNIT_LENGTH_UM:g}")
    return lines


def tap_tree():
    lines = ["* tap tree"]
    for level in range(LEVELS):
        for pair in range(2 ** (LEVELS - 1 - level)):
            if level == 0:
                inputs = (f"div{TOP_TAP - 2 * pair}", f"div{TOP_TAP - 2 * pair - 1}")
            else:
                inputs = (f"sel{level - 1}_{2 * pair}", f"sel{level - 1}_{2 * pair + 1}")
            output = "VFB" if level == LEVELS - 1 else f"sel{level}_{pair}"
            bit, bit_bar = f"T{level}", f"T{level}B"
            # side a passes while the bit is low, side b while it is high
            for side, node, (n_gate, p_gate) in (("a", inputs[0], (bit_bar, bit)), ("b", inputs[1], (bit, bit_bar))):
                name = f"{level}_{pair}{side}"
                lines.append(f"Xn{name} {node} {n_gate} {output} VSS {NMOS}")
                lines.append(f"Xp{name} {node} {p_gate} {output} VDDH {PMOS}")
    return lines


def sections():
    return ["\n".join(divider()) + "\n", "\n".join(tap_tree()) + "\n"]


def check(path):
    text = Path(path).read_text()
    missing = [section.splitlines()[0] for section in sections() if section not in text]
    for label in missing:
        print(f"{path}: section '{label}' differs from the generated text", file=sys.stderr)
    return 1 if missing else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", metavar="NETLIST", help="fail unless NETLIST holds both sections exactly")
    args = parser.parse_args(argv)
    if args.check:
        return check(args.check)
    sys.stdout.write("\n".join(sections()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
