"""Results table."""

import csv

import pytest

from measure import MeasureError
from measure.table import compared, table

CONFIGURATION = """
[[spec]]
name = "gain"
min = 60
unit = "dB"

[[spec]]
name = "error"
min = -15
max = 15
unit = "mV"
"""


def write(folder, records):
    (folder / "rows.toml").write_text(CONFIGURATION)
    with open(folder / "values.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows([row, where, value, "u", "schematic"] for row, where, value in records)
    return table(folder / "rows.toml", folder / "values.csv")


def cells(lines, name):
    return [line for line in lines if line.startswith(f"| {name} ")][0].strip("|").split("|")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_either_order(tmp_path, order):
    records = [("gain", "tt", 70), ("gain", "ss_cold", 75), ("gain", "ff_hot", 62)][::order]
    found = cells(write(tmp_path, records), "gain")
    assert found[5].strip() == "ff_hot"
    assert [cell.strip() for cell in found[2:5]] == ["70", "75", "62"]


@pytest.mark.parametrize("order", [1, -1])
def test_two_sided_row_keeps_least_margin(tmp_path, order):
    records = [("error", "tt, 3sigma of 30 samples", -4), ("error", "tt, 3sigma of 30 samples", 9),
               ("error", "ss_cold, 3sigma of 30 samples", -12), ("error", "ss_cold, 3sigma of 30 samples", 3)][::order]
    found = cells(write(tmp_path, records), "error")
    assert [cell.strip() for cell in found[2:4]] == ["9", "-12"]
    assert found[5].strip() == "ss_cold"


def test_missing_row_is_not_run(tmp_path):
    found = cells(write(tmp_path, [("gain", "tt", 70)]), "error")
    assert found[2].strip() == "not run"


def test_garbled_values_refused(tmp_path):
    (tmp_path / "rows.toml").write_text(CONFIGURATION)
    (tmp_path / "values.csv").write_text("nothing useful here\n")
    with pytest.raises(MeasureError):
        table(tmp_path / "rows.toml", tmp_path / "values.csv")


def test_schematic_and_extracted_side_by_side(tmp_path):
    write(tmp_path, [("gain", "tt", 70), ("gain", "ff_hot", 62)])
    (tmp_path / "values.csv").rename(tmp_path / "schematic.csv")
    write(tmp_path, [("gain", "tt", 69), ("gain", "ss_cold", 74), ("gain", "ff_hot", 61)])
    lines = compared(tmp_path / "rows.toml", tmp_path / "schematic.csv", tmp_path / "values.csv")
    found = [cell.strip() for cell in cells(lines, "gain")]
    assert found[2:8] == ["70", "69", "not run", "74", "62", "61"]
    assert found[8] == "ff_hot"
    assert [cell.strip() for cell in cells(lines, "error")][2:8] == ["not run"] * 6
