#!/usr/bin/env python3
"""Results table for the README from a signoff run's spec/values.csv and table.md.

Usage: results.py build/signoff/khutap/spec > table.md
Each row's worst figure at each corner (over rates, duties and samples); "-" where the row is
not held at that corner, "not run" where it had no value.
"""

import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ff_cold"]


def limits(config):
    """Row name -> (min, max, stretch) from the configuration and its locked include."""
    text = config.read_text()
    include = re.search(r'^include\s*=\s*"([^"]+)"', text, re.M)
    if include:
        text = (config.parent.parent / include[1]).read_text() + text
    rows = {}
    for block in text.split("[[spec]]")[1:]:
        name = re.search(r'^name\s*=\s*"([^"]+)"', block, re.M)[1]
        lo = re.search(r"^min\s*=\s*([-0-9.e]+)", block, re.M)
        hi = re.search(r"^max\s*=\s*([-0-9.e]+)", block, re.M)
        unit = re.search(r'^unit\s*=\s*"([^"]*)"', block, re.M)
        corners = re.search(r"^corners\s*=\s*\[([^]]*)\]", block, re.M)
        rows[name] = (float(lo[1]) if lo else None, float(hi[1]) if hi else None,
                      "stretch = true" in block, unit[1] if unit else "",
                      re.findall(r'"([^"]+)"', corners[1]) if corners else CORNERS)
    return rows


def worst(values, lo, hi):
    if hi is not None and lo is None:
        return max(values)
    if lo is not None and hi is None:
        return min(values)
    middle = (lo + hi) / 2
    return max(values, key=lambda v: abs(v - middle))


def main(folder, config):
    rows = limits(Path(config))
    found = {}
    with open(Path(folder) / "values.csv") as table:
        for record in csv.DictReader(table):
            corner = record["where"].split()[0]
            try:
                value = float(record["value"])
            except ValueError:
                continue
            found.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    print("| row (limit) | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for name, (lo, hi, stretch, unit, where) in rows.items():
        bound = " ".join(part for part in (f">= {lo:g}" if lo is not None else "",
                                           f"<= {hi:g}" if hi is not None else "") if part)
        label = f"{name} ({bound} {unit})".replace("  ", " ").replace(" )", ")")
        if stretch:
            label += ", stretch"
        cells = []
        for corner in CORNERS:
            values = found.get(name, {}).get(corner)
            if corner not in where:
                cells.append("-")
                continue
            if not values:
                cells.append("not run")
                continue
            value = worst(values, lo, hi)
            met = (lo is None or value >= lo) and (hi is None or value <= hi)
            cells.append(f"{value:g}" + ("" if met else " (missed)"))
        print(f"| {label} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
