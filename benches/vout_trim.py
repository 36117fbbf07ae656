#!/usr/bin/env python3
"""VOUT after the tester's trim: code chosen at 27 C and 4.0 V, then supply, temperature and load."""

import sys

import vdcsim

TRIM_TEMP_C = 27.0
TRIM_VDD = 4.0
SWEEP_TEMPS_C = (-40.0, 27.0, 125.0)
SWEEP_LOADS_A = (0.0, 0.005)


def trim_search(corner):
    """VOUT at every code, 27 C, 4.0 V, no load; returns the chosen code and the table."""
    ratio = vdcsim.divider_ratio(corner.netlist)
    lines = []
    for code in vdcsim.TRIM_CODES:
        lines += [vdcsim.alter_code(code), vdcsim.checked_op(f"trim_vout_{code}", ratio)]
    body = vdcsim.macro(f"{TRIM_VDD}", 8)
    text = vdcsim.deck(corner, "trim search at 27 C and 4.0 V", corner.netlist_at(TRIM_TEMP_C),
                       TRIM_TEMP_C, body, "\n".join(lines))
    expect = [f"trim_vout_{code}" for code in vdcsim.TRIM_CODES]
    figures = vdcsim.run(corner, "trim_search", text, expect)
    for code in vdcsim.TRIM_CODES:
        vdcsim.check_ratios(figures, f"trim_vout_{code}", ratio)
    table = {code: figures[f"trim_vout_{code}"][-1] for code in vdcsim.TRIM_CODES}
    return vdcsim.choose_trim(table), table


def sweep(corner, code):
    supplies = sorted({3.0, TRIM_VDD, corner.vdd, 5.5})
    ratio = vdcsim.divider_ratio(corner.netlist)
    results = []
    for temp_c in SWEEP_TEMPS_C:
        lines = [vdcsim.alter_code(code)]
        for vdd in supplies:
            for load in SWEEP_LOADS_A:
                lines += [f"alter vsup dc = {vdd}", f"alter iload dc = {load}", vdcsim.checked_op("vout", ratio)]
        text = vdcsim.deck(corner, f"trimmed VOUT at {temp_c:g} C", corner.netlist_at(temp_c), temp_c,
                           vdcsim.macro(f"{corner.vdd}", code), "\n".join(lines))
        figures = vdcsim.run(corner, f"sweep_{temp_c:g}C".replace("-", "m"), text, ["vout"])
        vdcsim.check_ratios(figures, "vout", ratio, len(supplies) * len(SWEEP_LOADS_A))
        if len(figures["vout"]) != len(supplies) * len(SWEEP_LOADS_A):
            raise vdcsim.BenchError(f"{temp_c:g} C: {len(figures['vout'])} points printed")
        index = 0
        for vdd in supplies:
            for load in SWEEP_LOADS_A:
                results.append((temp_c, vdd, load, figures["vout"][index]))
                index += 1
    return results


def main():
    try:
        corner = vdcsim.Corner()
        code, table = trim_search(corner)
        results = sweep(corner, code)
    except (vdcsim.BenchError, vdcsim.xhigh_repair.RepairError) as error:
        print(f"vout_trim: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    print(f"trim_vout = {table[code]:.5f}")
    for temp_c, vdd, load, vout in results:
        print(f"# {temp_c:g} C, {vdd:g} V, {load * 1e3:g} mA: {vout:.5f} V")
        print(f"vout = {vout:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
