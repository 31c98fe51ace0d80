"""Datasheet plots on synthetic runs."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from doc import plots
from measure import MeasureError, RawFileError
from measure.benches.accuracy import PAIR, TAIL

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 30
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
NETLISTS = ("hulra_core.spice", "hulra_div.schematic.spice", "hulra_pd.schematic.spice")

PULSES = [(12e-6, 16e-6), (21e-6, 25e-6), (30e-6, 34e-6), (39e-6, 43e-6)]
TAU = 50e-9
LAG = 0.1e-6
FREQ = np.logspace(1, 9, 401)
LOOP = 1000 / ((1 + 1j * FREQ / 1e3) * (1 + 1j * FREQ / 1.5e6))


def write_raw(path, plotname, columns):
    """An ASCII raw file of one plot, complex when any column is."""
    names = list(columns)
    is_complex = any(np.iscomplexobj(values) for values in columns.values())
    points = len(columns[names[0]])
    lines = ["Title: * synthetic run", f"Plotname: {plotname}", f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{name if name in ('time', 'frequency') else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            value = columns[name][point]
            text = f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
            lines.append(f"{point}\t{text}" if index == 0 else f"\t{text}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def run_folder(folder):
    """A folder laid out as signoff sim leaves it, with the extracted core's netlist names."""
    (folder / "netlists").mkdir(parents=True)
    for name in NETLISTS:
        (folder / "netlists" / name).write_text("* netlist\n")
    return folder


def burst_columns():
    """First-order starts from 0 V in bursts 1 and 2, the held rail in burst 3, and burst 4 from 0.99 V.

    OUT lets go LAG after EN falls, as the switches do, so that the end of each burst is settled.
    """
    time = np.arange(0, 43.6e-6, 2e-9)
    enable, out = np.zeros_like(time), np.zeros_like(time)
    for rise, fall in PULSES:
        enable[(time >= rise) & (time < fall)] = 1.8
    for rise, fall in PULSES[:2]:
        inside = (time >= rise) & (time < fall + LAG)
        out[inside] = 0.9 * (1 - np.exp(-(time[inside] - rise) / TAU))
    out[time >= PULSES[1][1]] = 0.9
    out[(time >= 34.6e-6) & (time < PULSES[3][0] + LAG)] = 0.99
    pull = np.where((time >= 16.6e-6) & (time < 20.5e-6), 1.0, 0.0)
    hold = np.where((time >= 34.6e-6) & (time < 38.5e-6), 1.0, 0.0)
    return {"time": time, "v(en)": enable, "v(out)": out, "v(vref)": np.full_like(time, 0.6), "v(pull)": pull,
            "v(long)": hold, "i(vvref)": np.zeros_like(time)}


def loop_columns():
    """A Tian probe whose current run reads zero, so that v(fb_v) alone sets the loop gain."""
    return {"frequency": FREQ.astype(complex), "v(fb_v)": -LOOP / (1 + LOOP), "i(vinj_i)": np.zeros_like(LOOP)}


def openloop_columns():
    rejection = 1e5 / (1 + 1j * FREQ / 1e3)
    return {"frequency": FREQ.astype(complex), "v(vdd_p)": np.ones_like(rejection), "v(vos_p)": 1000 / rejection}


def accuracy_columns(error):
    time = np.array([0, 1e-6, 4.8e-6, 4.9e-6, 5e-6])
    columns = {"time": time, "v(out)": np.full_like(time, 0.9 + error), "v(vref)": np.full_like(time, 0.6)}
    for device in (PAIR, TAIL):
        columns[f"v({device}[vds])"] = np.full_like(time, -0.5)
        columns[f"v({device}[vdsat])"] = np.full_like(time, -0.2)
    return columns


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Synthetic datasheet runs of every bench at the three corners."""
    print("writing synthetic runs")
    folder = tmp_path_factory.mktemp("datasheet")
    errors = np.random.default_rng(1).normal(0.5e-3, 2.5e-3, (len(CORNERS), SAMPLES))
    for bench, columns, plotname in (("burst", burst_columns(), "Transient Analysis"),
                                     ("loop", loop_columns(), "AC Analysis"),
                                     ("openloop", openloop_columns(), "AC Analysis")):
        run = run_folder(folder / bench)
        for corner in CORNERS:
            write_raw(run / "spec" / bench / corner / f"{bench}.raw", plotname, columns)
    run = run_folder(folder / "accuracy")
    for corner, draws in zip(CORNERS, errors):
        for sample, error in enumerate(draws, start=1):
            write_raw(run / "spec" / "accuracy" / f"{corner}_sample_{sample}" / "accuracy.raw", "Transient Analysis",
                      accuracy_columns(error))
    return folder


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # Run from the checkout, since the configurations name their includes from there.
    monkeypatch.chdir(ROOT)


def assert_png(path):
    data = Path(path).read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    assert 5_000 < len(data) < 80_000


# Measures behind the plots

def test_first_wake_of_a_first_order_start(runs):
    run = plots.run_folder(runs / "burst")
    wake = plots.first_wake(plots.read(run, "burst", "tt", "Transient Analysis"))
    assert wake.wake_us == pytest.approx(TAU * math.log(0.9 / 2e-3) * 1e6, rel=0.01)
    assert wake.final == pytest.approx(0.9, abs=1e-6)
    assert wake.time[0] == pytest.approx(-plots.LEAD, abs=2e-9)


def test_loop_gain_and_crossover(runs):
    run = plots.run_folder(runs / "loop")
    found = plots.loop_gain(plots.read(run, "loop", "tt", "AC Analysis"))
    np.testing.assert_allclose(found.gain, LOOP, rtol=1e-9)
    assert abs(1000 / ((1 + 1j * found.crossover / 1e3) * (1 + 1j * found.crossover / 1.5e6))) == pytest.approx(1, rel=0.01)


def test_supply_rejection_in_db(runs):
    run = plots.run_folder(runs / "openloop")
    freq, rejection_db = plots.supply_rejection(plots.read(run, "openloop", "tt", "AC Analysis"))
    assert rejection_db[0] == pytest.approx(100, abs=0.01)
    assert np.interp(4, np.log10(freq), rejection_db) == pytest.approx(100 - 20 * math.log10(math.hypot(1, 10)), abs=0.05)


def test_run_is_labelled_by_its_netlists(runs):
    assert plots.run_folder(runs / "loop").netlists == "hulra_core extracted; hulra_div, hulra_pd schematic"


# Plots

def test_datasheet_writes_four_pngs(runs, tmp_path, capsys):
    plots.datasheet(runs, tmp_path)
    for name in ("wakeup", "loop", "psrr", "output_error"):
        assert_png(tmp_path / f"{name}.png")
    printed = capsys.readouterr().out
    assert f"wrote {tmp_path / 'loop.png'}" in printed
    assert str(runs / "loop" / "spec" / "loop" / "ff_hot" / "loop.raw") in printed


def test_burst_picture(runs, tmp_path):
    plots.draw_burst(runs / "burst", "tt", tmp_path / "burst_tt.png")
    assert_png(tmp_path / "burst_tt.png")


# Failures

def test_missing_sample_fails(runs, tmp_path):
    copy = tmp_path / "runs"
    shutil.copytree(runs, copy)
    (copy / "accuracy" / "spec" / "accuracy" / "ff_hot_sample_17" / "accuracy.raw").unlink()
    with pytest.raises(RawFileError, match="no such raw file"):
        plots.datasheet(copy, tmp_path / "img")


def test_folder_without_netlists_fails(tmp_path):
    with pytest.raises(MeasureError, match="holds no netlists"):
        plots.run_folder(tmp_path)


def test_missing_burst_raw_exits_non_zero(tmp_path):
    folder = run_folder(tmp_path / "burst_tt")
    png = tmp_path / "burst_tt.png"
    result = subprocess.run([sys.executable, "-m", "doc.plots", "burst", str(folder), "tt", str(png)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "no such raw file" in result.stderr
    assert not png.exists()
