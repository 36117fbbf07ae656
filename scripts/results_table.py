#!/usr/bin/env python3
"""Markdown results table from a sign-off run's table.md, one line a row.

    python3 scripts/results_table.py RUN               the README's table
    python3 scripts/results_table.py RUN --datasheet   the datasheet's electrical characteristics

RUN is the project folder that the run was made in.
"""

import argparse
import json
import sys
import tomllib


def tag(figure):
    """Where a figure comes from: the model, the RTL, the routed block, the extracted core or the schematic."""
    bench = figure.split(".")[0]
    if bench == "model":
        return "model"
    if bench == "logic":
        return "RTL and gates (Icarus)"
    if bench == "flow":
        return "routed (flow's STA)"
    if bench in ("drift", "sheet"):
        return "extracted"
    return "schematic, extracted core"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default=".")
    parser.add_argument("--datasheet", action="store_true")
    args = parser.parse_args(argv)
    specs = []
    for path in ("signoff/vdc.limits.toml", "signoff/vdc.toml"):
        specs += tomllib.load(open(f"{args.run}/{path}", "rb")).get("spec", [])
    rows = open(f"{args.run}/build/signoff/vdc/spec/table.md").read().splitlines()[2:]
    if len(rows) != len(specs):
        sys.exit(f"results_table: {len(rows)} rows in table.md against {len(specs)} in the configuration")
    if args.datasheet:
        out = ["| Characteristic | Row | Limit | Worst | Where | Tag | Status |", "|---|---|---|---|---|---|---|"]
    else:
        out = ["| Row | Limit | Worst | Where | Status |", "|---|---|---|---|---|"]
    for spec, line in zip(specs, rows):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            sys.exit(f"results_table: cannot read the line: {line}")
        about, limit, worst, unit, where, least, greatest, status = cells
        worst_text = f"{worst} {unit}".strip() if worst else "none"
        name = spec["name"]
        if args.datasheet:
            characteristic = spec.get("about", about)
            out.append(f"| {characteristic} | {name} | {limit} {unit} | {worst_text} | {where} | "
                       f"{tag(spec['figure'])} | {status} |".replace("  |", " |"))
        else:
            out.append(f"| {name} | {limit} {unit} | {worst_text} | {where} | {status} |".replace("  |", " |"))
    print("\n".join(out))
    print(f"\nverdict: {json.load(open(f'{args.run}/build/signoff/vdc/report.json'))['verdict']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
