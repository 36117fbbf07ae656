#!/usr/bin/env python3
"""Sheet resistance of the reference divider's lower leg at the corner, as the repaired netlist gives it.

The leg's squares come from its drawn size in ip/vdc_refdiv.sp (the 25 C length), and its
body voltage from the corner's netlist, whose length carries the temperature repair.
The leg sits at VSS and carries 10 nA, so the body's voltage and substrate terms stay at 1.
"""

import re
import sys
from pathlib import Path

import vdcsim

CURRENT_A = 1e-8
UNIT = "xrlower"
SOURCE = Path(__file__).resolve().parents[1] / "ip" / "vdc_refdiv.sp"


def squares(line):
    """Squares of a res_xhigh_po instance line, as the kit card counts them."""
    model = re.search(r"sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)", line)
    length = re.search(r"\bl=([0-9.]+)", line)
    if not model or not length:
        raise vdcsim.BenchError(f"cannot read the size of: {line.strip()}")
    width = float(f"{model.group(1)}.{model.group(2)}")
    effective = width - 0.056 - 0.0672 * max(0.69 - width, 0.0)
    return (float(length.group(1)) - 0.0592) / effective


def main():
    try:
        corner = vdcsim.Corner()
        line = next((line for line in SOURCE.read_text().splitlines() if line.split()[:1] == [UNIT]), None)
        if line is None:
            raise vdcsim.BenchError(f"no {UNIT} in {SOURCE}")
        count = squares(line)
        deck = "\n".join([
            "* reference-divider lower leg",
            f".include {corner.header}",
            f".include {corner.netlist}",
            f".temp {corner.temp:g}",
            f"iforce 0 top {CURRENT_A}",
            "xdiv top tap 0 vdc_refdiv",
            ".control",
            "set num_threads=1",
            "op",
            f"let sheet = (v(xdiv.{UNIT}.x0.t1) - v(xdiv.{UNIT}.x0.t2)) / {CURRENT_A} / {count:.6f}",
            "echo \"sheet_ohm_sq = $&sheet\"",
            ".endc",
            ".end",
            "",
        ])
        figures = vdcsim.run(corner, "sheet", deck, ["sheet_ohm_sq"])
    except (vdcsim.BenchError, OSError) as error:
        print(f"sheet: {error}", file=sys.stderr)
        return 1
    print(f"squares = {count:.2f}")
    print(f"sheet_ohm_sq = {figures['sheet_ohm_sq'][-1]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
