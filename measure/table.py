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


def read(values_csv):
    with open(values_csv, newline="") as stream:
        records = list(csv.DictReader(stream))
    if not records or "row" not in records[0]:
        raise MeasureError(f"{values_csv} holds no signoff values")
    return records


def least(row, records):
    """The value with the least margin at each corner, from one run's records of a row."""
    by_corner = {}
    for record in records:
        if record["row"] != row["name"]:
            continue
        corner, value = record["where"].split(",")[0].split()[0], float(record["value"])
        if corner not in by_corner or margin(row, value) < margin(row, by_corner[corner]):
            by_corner[corner] = value
    return by_corner


def label(row):
    return row["name"] + " (stretch)" * bool(row.get("stretch"))


def table(configuration, values_csv):
    """Markdown lines: each row's least-margin value at every corner, and the worst of them."""
    records = read(values_csv)
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Worst corner | Netlist |", "|---" * (len(CORNERS) + 4) + "|"]
    for row in rows(configuration):
        by_corner = least(row, records)
        if not by_corner:
            lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join("not run" for _ in CORNERS) + " | | |")
            continue

        # pick the corner with the least margin
        corner, _ = worst({name: margin(row, value) for name, value in by_corner.items()}, "min")
        cells = [f"{by_corner[name]:.4g}" if name in by_corner else "" for name in CORNERS]
        netlist = next(record["netlist"] for record in records if record["row"] == row["name"])
        lines.append(f"| {label(row)} | {limit(row)} | " + " | ".join(cells) + f" | {corner} | {netlist} |")
    return lines


def compared(configuration, schematic_csv, extracted_csv):
    """Markdown lines: each row at every corner from a schematic run and an extracted run, side by side."""
    runs = (read(schematic_csv), read(extracted_csv))
    heads = [f"{corner} {kind}" for corner in CORNERS for kind in ("schematic", "extracted")]
    lines = ["| Row | Limit | " + " | ".join(heads) + " | Worst corner, extracted |", "|---" * (len(heads) + 3) + "|"]
    for row in rows(configuration):
        found = [least(row, records) for records in runs]
        cells = [f"{found[kind][corner]:.4g}" if corner in found[kind] else "not run"
                 for corner in CORNERS for kind in (0, 1)]
        corner = worst({name: margin(row, value) for name, value in found[1].items()}, "min")[0] if found[1] else ""
        lines.append(f"| {label(row)} | {limit(row)} | " + " | ".join(cells) + f" | {corner} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configuration", nargs="?", default="signoff/hulra.toml")
    parser.add_argument("values", nargs="?", default="build/signoff/hulra/spec/values.csv")
    parser.add_argument("--extracted", help="values.csv of a run on the extracted netlists, set beside the first")
    arguments = parser.parse_args()
    if arguments.extracted:
        print("\n".join(compared(arguments.configuration, arguments.values, arguments.extracted)))
    else:
        print("\n".join(table(arguments.configuration, arguments.values)))


if __name__ == "__main__":
    main()
