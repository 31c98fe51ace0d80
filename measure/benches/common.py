"""Shared pieces of the bench scripts."""

import math
import os
import sys
from pathlib import Path

from measure import raw, transient


def folder():
    """The run folder: the first argument, else the one that signoff names."""
    if len(sys.argv) > 1:
        return Path(sys.argv[1])
    if "SIGNOFF_DIR" not in os.environ:
        raise SystemExit("give the run folder, or run under signoff")
    return Path(os.environ["SIGNOFF_DIR"])


def plot(file_name, plotname):
    return raw.read_plot(folder() / file_name, plotname)


def vectors(chosen, *names):
    return [raw.vector(chosen, name) for name in names]


def report(name, value):
    """Print a figure as signoff reads it; a figure that could not be measured is printed as nan."""
    if value is None or not math.isfinite(value):
        print(f"{name} = nan")
    else:
        print(f"{name} = {value:.6g}")


def supply_current(chosen, window):
    """Average current drawn from the bench's VDD source over a window."""
    time, current = vectors(chosen, "time", "i(vvdd)")
    return -transient.average(time, current, *window)


def run(file_name, plotname, figures):
    """Read one plot of the run folder's raw file and print every figure found in it."""
    for name, values in figures(plot(file_name, plotname)).items():
        for value in values if isinstance(values, list) else [values]:
            report(name, value)
