#!/usr/bin/env python3
"""Markdown results table for the README from a sign-off run's table.md, one line a row."""

import json
import sys
import tomllib

run = sys.argv[1] if len(sys.argv) > 1 else "."
names = []
for path in ("signoff/vdc.limits.toml", "signoff/vdc.toml"):
    names += [spec["name"] for spec in tomllib.load(open(f"{run}/{path}", "rb")).get("spec", [])]
rows = open(f"{run}/build/signoff/vdc/spec/table.md").read().splitlines()[2:]
if len(rows) != len(names):
    sys.exit(f"results_table: {len(rows)} rows in table.md against {len(names)} in the configuration")
out = ["| Row | Limit | Worst | Where | Status |", "|---|---|---|---|---|"]
for name, line in zip(names, rows):
    cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
    if len(cells) != 8:
        sys.exit(f"results_table: cannot read the line: {line}")
    about, limit, worst, unit, where, least, greatest, status = cells
    worst_text = f"{worst} {unit}".strip() if worst else "none"
    out.append(f"| {name} | {limit} {unit} | {worst_text} | {where} | {status} |".replace("  |", " |"))
print("\n".join(out))
print(f"\nverdict: {json.load(open(f'{run}/build/signoff/vdc/report.json'))['verdict']}")
