#!/usr/bin/env python3
"""VREF drift of the core loaded by the reference divider, box method, -40 to 125 C.

Each point is the end of a start-up transient rather than an operating point, because the
behavioural res_xhigh_po body lets a plain operating point settle in a false state.

The whole-macro configuration gives both cells in $SIGNOFF_NETLIST, stamped for the corner's
temperature. The drawn core's configuration gives the extraction alone at its drawn lengths
(--source-temp 25), and the divider, which is not drawn, comes from its schematic at drawn
lengths (--divider).
"""

import argparse
import sys
from pathlib import Path

import vdcsim

TEMPS_C = (-40.0, -20.0, 0.0, 27.0, 50.0, 75.0, 100.0, 125.0)

BODY = """vsup vddh 0 pwl(0 0 10u {vdd})
een enh 0 vddh 0 1
venb enhb 0 0
xcore vddh 0 enh enhb vref ibea ibtb vdc_core
xrefdiv vref vrefd 0 vdc_refdiv
* next stages of the bias outputs
vibea ibea ibea_sense 0
xea_diode ibea_sense ibea_sense 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb_diode ibtb ibtb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
"""


def divider_sources(corner, divider):
    """Extra netlists that supply vdc_refdiv: none when the cells hold it, else the given file."""
    cells = vdcsim.subcircuits(corner.netlist)
    if "vdc_core" not in cells:
        raise vdcsim.BenchError(f"{corner.netlist} holds no vdc_core")
    if divider is None:
        if "vdc_refdiv" not in cells:
            raise vdcsim.BenchError(f"{corner.netlist} holds no vdc_refdiv and no --divider was given")
        return []
    if "vdc_refdiv" in cells:
        raise vdcsim.BenchError(f"{corner.netlist} already holds vdc_refdiv, so --divider would define it twice")
    if "vdc_refdiv" not in vdcsim.subcircuits(divider):
        raise vdcsim.BenchError(f"{divider} holds no vdc_refdiv")
    return [Path(divider)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--source-temp", type=float, default=None,
                        help="temperature (C) that the netlists' res_xhigh_po lengths stand for (default: the corner's)")
    parser.add_argument("--divider", default=None, help="netlist of vdc_refdiv where the cells lack it")
    args = parser.parse_args(argv)
    try:
        corner = vdcsim.Corner()
        extra = divider_sources(corner, args.divider)
        if extra:
            print(f"# divider from {extra[0]}, restamped with the core")
        points = []
        currents = {}
        for temp_c in TEMPS_C:
            text = "\n".join([
                f"* VREF at {temp_c:g} C",
                f".include {corner.header}",
                f".include {corner.netlist_at(temp_c, args.source_temp, extra)}",
                f".temp {temp_c:g}",
                BODY.format(vdd=corner.vdd),
                ".control",
                "set num_threads=1",
                "tran 20n 40u 0 100n uic",
                "meas tran vref_end avg v(vref) from=35u to=40u",
                "meas tran vrefd_end avg v(vrefd) from=35u to=40u",
                "meas tran ibea_end avg i(vibea) from=35u to=40u",
                "let ratio = vrefd_end / vref_end",
                "let iref = ibea_end / 2 * 1e6",
                "echo \"iref_ua = $&iref\"",
                "echo \"vref = $&vref_end\"",
                "echo \"ratio = $&ratio\"",
                ".endc",
                ".end",
                "",
            ])
            figures = vdcsim.run(corner, f"vref_{temp_c:g}C".replace("-", "m"), text, ["vref", "ratio", "iref_ua"])
            if abs(figures["ratio"][-1] - 0.65) > 0.005:
                raise vdcsim.BenchError(f"{temp_c:g} C: VREFD/VREF is {figures['ratio'][-1]:.4f}, a false operating point")
            points.append((temp_c, figures["vref"][-1]))
            currents[temp_c] = figures["iref_ua"][-1]
        drift = vdcsim.box_drift(points)
    except (vdcsim.BenchError, vdcsim.xhigh_repair.RepairError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    for temp_c, value in points:
        print(f"# {temp_c:g} C: {value:.5f} V")
    print(f"vref = {dict(points)[27.0]:.5f}")
    print(f"iref_ua = {currents[27.0]:.4f}")
    print(f"vref_min = {min(value for _, value in points):.5f}")
    print(f"vref_max = {max(value for _, value in points):.5f}")
    print(f"drift_ppm = {drift:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
