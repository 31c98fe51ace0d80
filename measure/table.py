"""Results table from a signoff run."""

import argparse
import csv
import math
import tomllib
from pathlib import Path

from measure import MeasureError
from measure.corners import worst

CORNERS = ("tt", "ss_cold", "ff_hot")


def rows(configuration):
    """The [[spec]] rows of a configuration and the files that it includes, in order."""
    path = Path(configuration)
    data = tomllib.loads(path.read_text())
    found = []
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(name)
    return found + data.get("spec", [])


def margin(row, value):
    """Distance inside the row's limits, negative outside; nan stays nan."""
    if math.isnan(value):
        return value
    sides = ([value - row["min"]] if "min" in row else []) + ([row["max"] - value] if "max" in row else [])
    return min(sides) if sides else math.inf


def limit(row):
    parts = ([f"at least {row['min']:g}"] if "min" in row else []) + ([f"at most {row['max']:g}"] if "max" in row else [])
    return ", ".join(parts) + f" {row.get('unit', '')}".rstrip()


def table(configuration, values_csv):
    """Markdown lines: each row's least-margin value at every corner, and the worst of them."""
    with open(values_csv, newline="") as stream:
        records = list(csv.DictReader(stream))
    if not records or "row" not in records[0]:
        raise MeasureError(f"{values_csv} holds no signoff values")
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Worst corner | Netlist |", "|---" * (len(CORNERS) + 4) + "|"]
    for row in rows(configuration):
        found = [record for record in records if record["row"] == row["name"]]
        if not found:
            lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join("not run" for _ in CORNERS) + " | | |")
            continue

        # keep the least margin at each corner
        by_corner = {}
        for record in found:
            corner, value = record["where"].split(",")[0].split()[0], float(record["value"])
            if corner not in by_corner or margin(row, value) < margin(row, by_corner[corner]):
                by_corner[corner] = value

        # pick the corner with the least margin
        corner, _ = worst({name: margin(row, value) for name, value in by_corner.items()}, "min")
        cells = [f"{by_corner[name]:.4g}" if name in by_corner else "" for name in CORNERS]
        label = row["name"] + " (stretch)" * bool(row.get("stretch"))
        lines.append(f"| {label} | {limit(row)} | " + " | ".join(cells) + f" | {corner} | {found[0]['netlist']} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configuration", nargs="?", default="signoff/hulra.toml")
    parser.add_argument("values", nargs="?", default="build/signoff/hulra/spec/values.csv")
    arguments = parser.parse_args()
    print("\n".join(table(arguments.configuration, arguments.values)))


if __name__ == "__main__":
    main()
