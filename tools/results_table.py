#!/usr/bin/env python3
"""Prints the README's figures by corner from a sign-off run's spec/values.csv; the verdicts stay in its table.md."""

import argparse
import csv
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow_cold", "fast_hot"]


def rows():
    """Every spec row of the configuration and its limits, in file order."""
    found = []
    for name in ("azotick.limits.toml", "azotick.toml"):
        found += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    return found


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    options = parser.parse_args()
    values = defaultdict(lambda: defaultdict(list))
    with open(options.values) as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split()[0]
            values[record["row"]][corner].append(float(record["value"]))
    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row in rows():
        name = row["name"]
        cells = []
        for corner in CORNERS:
            found = values[name].get(corner, [])
            if not found:
                cells.append("")
            elif len(found) > 1:
                cells.append(f"{min(found):.4g} to {max(found):.4g} ({len(found)} values)")
            else:
                cells.append(f"{found[0]:.4g}")
        print(f"| {name} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
