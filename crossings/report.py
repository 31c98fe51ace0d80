"""Crossing and mismatch tables."""

import argparse
import csv
import math
import re
import shlex
import statistics
import sys
import tomllib
from pathlib import Path

from measure import MeasureError
from measure.table import limit, margin, rows

CONFIGURATION = "crossings/hulra_crossings.toml"


def corners(configuration):
    """Every [[corner]] of a configuration and the files that it includes, by name."""
    data = tomllib.loads(Path(configuration).read_text())
    found = {}
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found.update(corners(name))
    found.update({corner["name"]: corner for corner in data.get("corner", [])})
    return found


def commands(makefile, target):
    """The signoff sim lines of a make target, each split into words."""
    found, inside = [], False
    for line in Path(makefile).read_text().splitlines():
        if re.match(r"^[\w.-]+:", line):
            inside = line.startswith(f"{target}:")
        elif inside and line.startswith("\t"):
            words = shlex.split(line.strip().lstrip("-@"))
            if words[:2] == ["signoff", "sim"]:
                found.append(words)
    return found


def option(words, name):
    return words[words.index(name) + 1] if name in words else None


def describe(corner, words):
    """Process, supply, temperature and passives of a run, after its --at settings."""
    settings = dict(corner)
    for setting in [words[index + 1] for index, word in enumerate(words) if word == "--at"]:
        key, value = setting.split("=")
        settings[key] = float(value)
    passives = f", R {settings['res']}, C {settings['cap']}" if "res" in settings else ", R and C typical"
    return f"{settings['process']}, {settings['vdd']:g} V, {settings['temp']:g} C{passives}"


def records(folder):
    path = Path(folder) / "spec" / "values.csv"
    print(f"reading {path}", file=sys.stderr)
    if not path.exists():
        return None
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def netlists(folder):
    """Which cells a run simulated as extracted and which as schematics, from the netlists that signoff wrote."""
    kinds = {"extracted": [], "schematic": []}
    for path in sorted((Path(folder) / "netlists").glob("*.spice")):
        cell, _, rest = path.name.partition(".")
        kinds["schematic" if rest == "schematic.spice" else "extracted"].append(cell)
    if not any(kinds.values()):
        raise MeasureError(f"{folder} holds no netlists from signoff sim, so its run can't be labelled")
    return "; ".join(f"{', '.join(cells)} {kind}" for kind, cells in kinds.items() if cells)


def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return text


def status(row, value):
    if row.get("stretch") and "min" not in row and "max" not in row:
        return "printed only"
    if math.isnan(value) or margin(row, value) < 0:
        return "**missed**"
    return "met"


def crossing_tables(configuration, makefile):
    """A table of the runs and their commands, and one of every judged figure."""
    known, by_name = corners(configuration), {row["name"]: row for row in rows(configuration)}
    runs, figures = [], []
    for words in commands(makefile, "crossings"):
        folder, corner = option(words, "--out"), option(words, "--corner")
        bench = words[words.index(configuration) + 1]
        case = Path(folder).name.removeprefix(f"cross_{bench}_")
        runs.append([case, bench, describe(known[corner], words), f"``{shlex.join(words)}``"])
        found = records(folder)
        if found is None:
            figures.append([case, bench, "", "not run", "", "", "no values.csv"])
            continue
        for record in found:
            row, value = by_name[record["row"]], float(record["value"])
            figures.append([case, bench, row["name"], f"{value:.4g}", limit(row), netlists(folder), status(row, value)])
    run_table = list_table(["Crossing", "Bench", "Conditions", "Command"], runs, [14, 10, 26, 50])
    header = ["Crossing", "Bench", "Row", "Value", "Limit", "Netlist", "Status"]
    figure_table = list_table(header, figures, [16, 12, 16, 10, 18, 12, 10])
    return run_table, figure_table


def summary(row, values):
    """Mean, sigma, least, greatest and the sample with the least margin."""
    finite = [(sample, value) for sample, value in values if not math.isnan(value)]
    numbers = [value for _, value in finite]
    if not numbers:
        return ["nan"] * 5 + [f"{len(values)} nan"]
    if "min" in row and "max" not in row:
        sample, value = min(finite, key=lambda item: item[1])
    else:
        sample, value = max(finite, key=lambda item: item[1])
    sigma = statistics.stdev(numbers) if len(numbers) > 1 else float("nan")
    judged = [status(row, value) for _, value in values]
    missed = judged.count("**missed**")
    verdict = judged[0] if not missed else f"**missed by {missed}**"
    return [f"{statistics.fmean(numbers):.4g}", f"{sigma:.3g}", f"{min(numbers):.4g}", f"{max(numbers):.4g}",
            f"{value:.4g} (sample {sample})", verdict]


def printed(log, figure):
    """Every value that a run's measure script printed under one name, in order."""
    values = []
    for line in log.read_text().splitlines():
        match = re.match(rf"{re.escape(figure)} = (\S+)$", line.strip())
        if match:
            values.append(float(match.group(1)))
    return values


def mismatch_tables(configuration, makefile):
    """For each corner, the statistics of every sampled row, split by the order in which the bench prints."""
    sampled = [row for row in rows(configuration) if "samples" in row]
    tables = []
    for words in commands(makefile, "mismatch"):
        folder, corner = Path(option(words, "--out")), option(words, "--corner")
        benches = {row["figure"].split(".")[0] for row in sampled} & set(words)
        if not (folder / "spec").is_dir():
            tables.append((corner, shlex.join(words), 0, "none", ["Not run: the folder holds no results."]))
            continue

        # read every sample's post.log
        # values.csv keeps one copy of equal values within a run, so it can't tell the bursts apart.
        logs, samples = {}, set()
        for bench in benches:
            for run in (folder / "spec" / bench).glob(f"{corner}_sample_*"):
                sample = int(run.name.rsplit("_", 1)[1])
                samples.add(sample)
                logs[(bench, sample)] = run / "post.log"
            print(f"reading {folder / 'spec' / bench}: {sum(1 for key in logs if key[0] == bench)} samples", file=sys.stderr)

        # add one line for each row and printed position
        lines = []
        for row in sampled:
            bench, figure = row["figure"].split(".")
            if bench not in benches:
                continue
            found = {sample: printed(logs[(bench, sample)], figure) if (bench, sample) in logs and logs[(bench, sample)].exists()
                     else [] for sample in sorted(samples)}
            nominal_log = folder / "spec" / bench / corner / "post.log"
            nominal = printed(nominal_log, figure) if nominal_log.exists() else []
            positions = max([len(values) for values in found.values()] + [len(nominal), 1])
            for position in range(positions):
                chosen = [(sample, values[position] if position < len(values) else float("nan"))
                          for sample, values in found.items()]
                label = figure + (f" #{position + 1}" if positions > 1 else "")
                centre = f"{nominal[position]:.4g}" if position < len(nominal) else "missing"
                bound = limit(row) if "min" in row or "max" in row else "none"
                lines.append([row["name"], label, bound, centre] + summary(row, chosen))
        header = ["Row", "Figure", "Limit", "Nominal", "Mean", "Sigma", "Min", "Max", "Worst", "Status"]
        table = list_table(header, lines, [16, 14, 14, 8, 8, 8, 8, 8, 14, 10])
        tables.append((corner, shlex.join(words), len(samples), netlists(folder), table))
    return tables


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--configuration", default=CONFIGURATION)
    parser.add_argument("--makefile", default="Makefile")
    arguments = parser.parse_args()

    # print the crossing tables
    run_table, figure_table = crossing_tables(arguments.configuration, arguments.makefile)
    print("\n".join(run_table + [""] + figure_table + [""]))

    # print one mismatch table a corner
    for corner, command, samples, simulated, table in mismatch_tables(arguments.configuration, arguments.makefile):
        print(f"{corner}: ``{command}``, netlists: {simulated}, {samples} samples\n")
        print("\n".join(table + [""]))


if __name__ == "__main__":
    main()
