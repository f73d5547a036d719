#!/usr/bin/env python3
"""Print the README's results table from a sign-off run's spec/values.csv."""

import argparse
import csv
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "ss_cold", "ss_lowrc")


def table(rows, limits):
    values = {}
    order = []
    for row in rows:
        name = row["row"]
        if name not in values:
            values[name] = {}
            order.append(name)
        values[name][row["where"]] = (row["value"], row["unit"])
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for name in order:
        cells = []
        for corner in CORNERS:
            value, unit = values[name].get(corner, ("", ""))
            cells.append(value if value else "not run")
        lines.append(f"| {name} | {limits.get(name, '')} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def read_limits(paths):
    import tomllib
    limits = {}
    for path in paths:
        data = tomllib.loads(Path(path).read_text())
        for spec in data.get("spec", []):
            unit = f" {spec['unit']}" if "unit" in spec else ""
            bounds = []
            if "min" in spec:
                bounds.append(f"at least {spec['min']:g}{unit}")
            if "max" in spec:
                bounds.append(f"at most {spec['max']:g}{unit}")
            limits[spec["name"]] = ", ".join(bounds) + (" (stretch)" if spec.get("stretch") else "")
    return limits


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", type=Path, help="spec/values.csv of a sign-off run")
    parser.add_argument("--limits", nargs="+", default=["signoff/sauqpll.limits.toml",
                                                        "signoff/sauqpll.toml"])
    arguments = parser.parse_args()
    with arguments.values.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        print(f"{arguments.values} holds no rows", file=sys.stderr)
        return 1
    print(table(rows, read_limits(arguments.limits)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
