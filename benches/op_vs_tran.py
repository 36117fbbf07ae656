#!/usr/bin/env python3
"""VOUT at the worst point of the trimmed sweep, from an operating point and from a transient from rest."""

import math
import sys

import vdcsim
import vout_trim

WINDOW_V = (1.62, 1.98)
US = 1e-6
RAMP_US = 10.0
STOP_US = 300.0
FINAL_US = (280.0, 300.0)
EARLIER_US = (250.0, 270.0)
# A transient still moving by more than this between the two windows has not settled.
SETTLE_LIMIT_MV = 0.2


def worst_point(results, window=WINDOW_V):
    """The sweep point with the least margin to the window; on a tie the first."""
    if not results:
        raise vdcsim.BenchError("the sweep gave no points")
    low, high = window
    worst, worst_margin = None, math.inf
    for point in results:
        if len(point) != 4:
            raise vdcsim.BenchError(f"garbled sweep point {point!r}")
        vout = point[3]
        if not math.isfinite(vout):
            raise vdcsim.BenchError(f"VOUT is not finite at {point[:3]}")
        margin = min(vout - low, high - vout)
        if margin < worst_margin:
            worst, worst_margin = point, margin
    return worst


def difference_mv(vout_op, vout_tran, vout_earlier):
    """|tran - op| in mV, after checking that the transient has settled."""
    for value in (vout_op, vout_tran, vout_earlier):
        if not math.isfinite(value):
            raise vdcsim.BenchError("a VOUT figure is not finite")
    drift_mv = abs(vout_tran - vout_earlier) * 1e3
    if drift_mv > SETTLE_LIMIT_MV:
        raise vdcsim.BenchError(f"the transient still moves by {drift_mv:.3f} mV over its last 30 us")
    return abs(vout_tran - vout_op) * 1e3


def operating_point(corner, code, temp_c, vdd, load):
    ratio = vdcsim.divider_ratio(corner.netlist)
    lines = ["set numdgt=9", f"alter iload dc = {load}", vdcsim.solved_op(ratio), "let vout_op = v(vout)", "print vout_op",
             vdcsim.ratio_line("vout_op")]
    text = vdcsim.deck(corner, f"VOUT by op at {temp_c:g} C, {vdd:g} V", corner.netlist_at(temp_c), temp_c,
                       vdcsim.macro(f"{vdd}", code), "\n".join(lines))
    figures = vdcsim.run(corner, "worst_op", text, ["vout_op", "vout_op_ratio"])
    vdcsim.check_ratios(figures, "vout_op", ratio)
    return figures["vout_op"][-1]


def transient(corner, code, temp_c, vdd, load):
    supply = vdcsim.pwl([(0.0, 0.0), (RAMP_US * US, vdd)])
    lines = [
        # From rest, every node at 0 V, so that no operating point is taken at all. A 100 ns
        # step let the start-up kick throw R's top to 220 V at ss with low passives and 125 C,
        # onto the false branch of the res_xhigh_po body, so the step is the start-up bench's.
        f"tran 20n {STOP_US:g}u 0 50n uic",
        f"meas tran vout_tran avg v(vout) from={FINAL_US[0]:g}u to={FINAL_US[1]:g}u",
        f"meas tran vout_earlier avg v(vout) from={EARLIER_US[0]:g}u to={EARLIER_US[1]:g}u",
        "set numdgt=9",
        "print vout_tran",
        "print vout_earlier",
    ]
    text = vdcsim.deck(corner, f"VOUT from rest at {temp_c:g} C, {vdd:g} V", corner.netlist_at(temp_c), temp_c,
                       vdcsim.macro(supply, code, iload=f"{load}"), "\n".join(lines))
    figures = vdcsim.run(corner, "worst_tran", text, ["vout_tran", "vout_earlier"])
    return figures["vout_tran"][-1], figures["vout_earlier"][-1]


def main():
    try:
        corner = vdcsim.Corner()
        code, _ = vout_trim.trim_search(corner)
        temp_c, vdd, load, vout_sweep = worst_point(vout_trim.sweep(corner, code))
        vout_op = operating_point(corner, code, temp_c, vdd, load)
        vout_tran, vout_earlier = transient(corner, code, temp_c, vdd, load)
        diff = difference_mv(vout_op, vout_tran, vout_earlier)
    except (vdcsim.BenchError, vdcsim.xhigh_repair.RepairError) as error:
        print(f"op_vs_tran: {error}", file=sys.stderr)
        return 1
    print(f"# worst point: {temp_c:g} C, {vdd:g} V, {load * 1e3:g} mA, code {code}, sweep {vout_sweep:.5f} V")
    print(f"vout_worst = {vout_sweep:.5f}")
    print(f"vout_op = {vout_op:.7f}")
    print(f"vout_tran = {vout_tran:.7f}")
    print(f"diff_mv = {diff:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
