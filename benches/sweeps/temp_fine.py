#!/usr/bin/env python3
"""Trimmed VOUT in 5 C steps from -40 to 125 C, for the datasheet; the CI bench takes three temperatures."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import vdcsim  # noqa: E402
import vout_trim  # noqa: E402

vout_trim.SWEEP_TEMPS_C = tuple(float(temp) for temp in range(-40, 126, 5))


def main():
    try:
        corner = vdcsim.Corner()
        code, table = vout_trim.trim_search(corner)
        results = vout_trim.sweep(corner, code)
    except (vdcsim.BenchError, vdcsim.xhigh_repair.RepairError) as error:
        print(f"temp_fine: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    for temp_c, vdd, load, vout in results:
        print(f"# {temp_c:g} C, {vdd:g} V, {load * 1e3:g} mA: {vout:.5f} V")
    print(f"vout_min = {min(row[3] for row in results):.5f}")
    print(f"vout_max = {max(row[3] for row in results):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
