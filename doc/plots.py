"""Datasheet plots."""

import argparse
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from crossings.report import corners, netlists
from measure import MeasureError, ac, raw, transient
from measure.benches import accuracy, burst, loop
from measure.benches.common import vectors
from measure.table import CORNERS, rows

CONFIGURATION = "signoff/hulra.toml"
# The PNGs in doc/img are generated here by make datasheet, so they are redrawn rather than edited.
IMAGES = "doc/img"
RUNS = "build/datasheet"

SIZE = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
STYLE = {"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "axes.grid": True, "grid.alpha": 0.3,
         "lines.linewidth": 1.2}

# wake-up axes
LEAD = 0.1e-6
ZOOM_MV = 8

# frequencies of the judged PSRR+ rows
PSRR_POINTS = {"psrr_10k": 1e4, "psrr_1meg": 1e6}


@dataclass
class Run:
    """One run folder of signoff sim, with the netlists that it simulated."""

    folder: Path
    netlists: str


def run_folder(folder):
    """A signoff sim folder; one without netlists is refused, since its plots could not name them."""
    folder = Path(folder)
    return Run(folder, netlists(folder))


def read(run, bench, where, plotname):
    """One plot of a bench's raw file from the folder of a corner or a sample (ss_cold, tt_sample_3)."""
    path = run.folder / "spec" / bench / where / f"{bench}.raw"
    print(f"reading {path}")
    return raw.read_plot(path, plotname)


def corner_labels(configuration=CONFIGURATION):
    return {name: f"{name} ({corner['vdd']:g} V, {corner['temp']:g} C)" for name, corner in corners(configuration).items()}


def spec_rows(configuration=CONFIGURATION):
    return {row["name"]: row for row in rows(configuration)}


def save(figure, png, run, caption):
    """Write one PNG with its source line under the axes."""
    figure.text(0.01, 0.01, f"{caption}. Netlists: {run.netlists}.", fontsize=7, color="dimgray")
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)

    # Leave out the Software entry, which would put the matplotlib version into every committed PNG.
    figure.savefig(png, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote {png} ({png.stat().st_size / 1024:.0f} kB) from {run.folder}")


# Wake-up

@dataclass
class Wake:
    time: np.ndarray
    enable: np.ndarray
    out: np.ndarray
    final: float
    wake_us: float


def first_wake(chosen):
    """The first burst about its EN rise, with the final value and wake-up time that the burst script uses."""
    time, enable, out = vectors(chosen, "time", "v(en)", "v(out)")
    rise, fall = burst.bursts(time, enable)[0]
    final = transient.average(time, out, fall - transient.FINAL_FRACTION * (fall - rise), fall)
    wake_us = burst.figures(chosen)["t_wake_us"][0]
    inside = (time >= rise - LEAD) & (time <= rise + burst.CHECK_DELAY)
    return Wake(time[inside] - rise, enable[inside], out[inside], final, wake_us)


def draw_wakeup(wakes, labels, run, png):
    with plt.rc_context(STYLE):
        figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=SIZE, sharex=True, height_ratios=[3, 2, 1.2])
        for corner, wake in wakes.items():
            colour, time_us = COLOURS[corner], wake.time * 1e6
            at_wake = np.interp(wake.wake_us, time_us, wake.out)
            settled = f"{wake.wake_us:.3g} us" if np.isfinite(wake.wake_us) else "not settled"
            top.plot(time_us, wake.out, color=colour, label=f"{labels[corner]}: wake-up {settled}")
            top.plot(wake.wake_us, at_wake, "o", color=colour, markersize=4)
            middle.plot(time_us, (wake.out - wake.final) * 1e3, color=colour)
            middle.plot(wake.wake_us, (at_wake - wake.final) * 1e3, "o", color=colour, markersize=4)
            bottom.plot(time_us, wake.enable, color=colour)

        # mark the settling band
        band_mv = burst.BAND * 1e3
        middle.axhspan(-band_mv, band_mv, color="tab:green", alpha=0.15, linewidth=0)
        middle.set_ylim(-ZOOM_MV, ZOOM_MV)

        top.set_title(f"Wake-up from 0 V, first burst of the burst bench, dots at entry into {band_mv:g} mV of final")
        top.set_ylabel("OUT (V)")
        top.legend(loc="lower right")
        middle.set_ylabel("OUT - final (mV)")
        bottom.set_ylabel("EN (V)")
        bottom.set_xlabel("Time from EN rising (us)")
        bottom.set_xlim(-LEAD * 1e6, burst.CHECK_DELAY * 1e6)
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        save(figure, png, run, "10 pF rail, no mismatch")


# Loop gain

@dataclass
class Loop:
    freq: np.ndarray
    gain: np.ndarray
    crossover: float
    margin: float


def loop_gain(chosen):
    """Tian loop gain as the loop script computes it, with its crossover and phase margin."""
    freq, fb_voltage_run, current_run = vectors(chosen, "frequency", "v(fb_v)", "i(vinj_i)")
    found = loop.figures(chosen)
    return Loop(freq.real, ac.tian_loop_gain(fb_voltage_run, current_run), found["crossover_mhz"] * 1e6, found["pm_deg"])


def draw_loop(loops, labels, run, png):
    with plt.rc_context(STYLE):
        figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
        for corner, found in loops.items():
            colour = COLOURS[corner]
            phase = np.degrees(np.unwrap(np.angle(found.gain)))
            label = f"{labels[corner]}: crossover {found.crossover / 1e6:.3g} MHz, PM {found.margin:.3g} deg"
            top.semilogx(found.freq, 20 * np.log10(np.abs(found.gain)), color=colour, label=label)
            bottom.semilogx(found.freq, phase, color=colour)

            # mark the crossover
            at_crossover = np.interp(np.log10(found.crossover), np.log10(found.freq), phase)
            top.plot(found.crossover, 0, "o", color=colour, markersize=4)
            bottom.plot(found.crossover, at_crossover, "o", color=colour, markersize=4)
            for axes in (top, bottom):
                axes.axvline(found.crossover, color=colour, linestyle=":", linewidth=0.8)

        top.axhline(0, color="gray", linewidth=0.8)
        bottom.axhline(-180, color="gray", linewidth=0.8)
        top.set_title("Loop gain of the gain-1.5 loop at 10 pF (Tian probe), dots at crossover")
        top.set_ylabel("Loop gain (dB)")
        top.legend(loc="lower left")
        bottom.set_ylabel("Phase (deg)")
        bottom.set_xlabel("Frequency (Hz)")
        bottom.set_xlim(found.freq[0], found.freq[-1])
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        save(figure, png, run, "No mismatch")


# PSRR+

def supply_rejection(chosen):
    """PSRR+ in dB by the output-stimulated method, as the openloop script computes it."""
    freq, vdd, vos = vectors(chosen, "frequency", "v(vdd_p)", "v(vos_p)")
    return freq.real, 20 * np.log10(np.abs(ac.psrr(vdd, vos)))


def draw_psrr(rejections, labels, limits, run, png):
    with plt.rc_context(STYLE):
        figure, axes = plt.subplots(figsize=SIZE)
        for corner, (freq, rejection_db) in rejections.items():
            axes.semilogx(freq, rejection_db, color=COLOURS[corner], label=labels[corner])

        # mark the judged limits
        for name, row in limits.items():
            stretch = " (stretch)" if row.get("stretch") else ""
            axes.plot(PSRR_POINTS[name], row["min"], "^", color="tab:orange", markersize=6)
            axes.annotate(f"{name}{stretch}: at least {row['min']:g} dB", (PSRR_POINTS[name], row["min"]),
                          textcoords="offset points", xytext=(-6, -3), ha="right", va="top", fontsize=7)

        axes.set_title("PSRR+ by the output-stimulated method of the openloop bench")
        axes.set_xlabel("Frequency (Hz)")
        axes.set_ylabel("PSRR+ (dB)")
        axes.set_xlim(freq[0], freq[-1])
        axes.legend(loc="upper right")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        save(figure, png, run, "No mismatch")


# Output error

def sample_errors(run, corner, count):
    """The accuracy script's error_mv of every sample at one corner; a missing sample fails."""
    return np.array([accuracy.figures(read(run, "accuracy", f"{corner}_sample_{sample}", "Transient Analysis"))
                     ["error_mv"] for sample in range(1, count + 1)])


def draw_output_error(errors, labels, row, run, png):
    with plt.rc_context(STYLE):
        figure, axes = plt.subplots(figsize=SIZE)
        spread = np.linspace(-0.12, 0.12, max(len(values) for values in errors.values()))
        for position, (corner, values) in enumerate(errors.items()):
            colour = COLOURS[corner]
            axes.plot(position + spread[:len(values)], values, "o", color=colour, markersize=3, alpha=0.7)

            # draw the mean and 3 sigma beside the samples
            mean, sigma = values.mean(), values.std(ddof=1)
            axes.errorbar(position + 0.25, mean, yerr=3 * sigma, fmt="s", color=colour, markersize=4, capsize=4)
            axes.annotate(f"{mean:+.2f} ± {3 * sigma:.2f}", (position + 0.25, mean + 3 * sigma), textcoords="offset points",
                          xytext=(0, 4), ha="center", fontsize=7)

        for side in ("min", "max"):
            axes.axhline(row[side], color="tab:orange", linestyle="--", linewidth=1)
        axes.annotate(f"limits {row['min']:g} and {row['max']:+g} mV", (-0.45, row["max"]), textcoords="offset points",
                      xytext=(0, -10), fontsize=7, color="tab:orange")
        count = ", ".join(sorted({str(len(values)) for values in errors.values()}))
        axes.set_title(f"Output error over {count} fixed-seed mismatch samples a corner, with mean ± 3 sigma")
        axes.set_xticks(range(len(errors)), [labels[corner] for corner in errors])
        axes.set_xlim(-0.5, len(errors) - 0.5)
        axes.set_ylabel("Output error (mV)")
        margin = 0.15 * (row["max"] - row["min"])
        axes.set_ylim(row["min"] - margin, row["max"] + margin)
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        start, stop = accuracy.WINDOW
        save(figure, png, run, f"Mean of OUT - 1.5 VREF over {start * 1e6:g} to {stop * 1e6:g} us")


# Commands

def datasheet(runs, images):
    """Draw the four datasheet plots from the run folders under runs."""
    runs, images = Path(runs), Path(images)
    labels, limits = corner_labels(), spec_rows()

    run = run_folder(runs / "burst")
    draw_wakeup({corner: first_wake(read(run, "burst", corner, "Transient Analysis")) for corner in CORNERS},
                labels, run, images / "wakeup.png")

    run = run_folder(runs / "loop")
    draw_loop({corner: loop_gain(read(run, "loop", corner, "AC Analysis")) for corner in CORNERS},
              labels, run, images / "loop.png")

    run = run_folder(runs / "openloop")
    draw_psrr({corner: supply_rejection(read(run, "openloop", corner, "AC Analysis")) for corner in CORNERS},
              labels, {name: limits[name] for name in PSRR_POINTS}, run, images / "psrr.png")

    run, row = run_folder(runs / "accuracy"), limits["output_error"]
    draw_output_error({corner: sample_errors(run, corner, row["samples"]) for corner in CORNERS},
                      labels, row, run, images / "output_error.png")


def draw_burst(folder, corner, png):
    """EN and OUT over the whole burst bench at one corner."""
    run = run_folder(folder)
    time, enable, out = vectors(read(run, "burst", corner, "Transient Analysis"), "time", "v(en)", "v(out)")
    with plt.rc_context(STYLE):
        figure, axes = plt.subplots(figsize=SIZE)
        axes.plot(time * 1e6, enable, color="tab:gray", label="EN")
        axes.plot(time * 1e6, out, color=COLOURS.get(corner, "black"), label="OUT")
        axes.set_title(f"Burst bench at {corner_labels().get(corner, corner)}")
        axes.set_xlabel("Time (us)")
        axes.set_ylabel("Voltage (V)")
        axes.set_xlim(time[0] * 1e6, time[-1] * 1e6)
        axes.legend(loc="upper left")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        save(figure, png, run, "10 pF rail, no mismatch")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    sheet = commands.add_parser("datasheet", help="draw wakeup, loop, psrr and output_error PNGs")
    sheet.add_argument("runs", nargs="?", default=RUNS, help="folder holding the burst, loop, openloop and accuracy runs")
    sheet.add_argument("images", nargs="?", default=IMAGES)
    single = commands.add_parser("burst", help="draw EN and OUT of one burst run")
    single.add_argument("folder")
    single.add_argument("corner")
    single.add_argument("png")
    arguments = parser.parse_args(argv)

    # Stop with the reason, so that make fails on a missing or garbled raw file.
    try:
        if arguments.command == "datasheet":
            datasheet(arguments.runs, arguments.images)
        else:
            draw_burst(arguments.folder, arguments.corner, arguments.png)
    except MeasureError as error:
        raise SystemExit(f"plots: {error}") from None


if __name__ == "__main__":
    main()
