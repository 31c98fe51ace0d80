"""Macromodel compiled and run on decks with known answers."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from measure import raw
from tests.conftest import CASES, ROOT, SPICEINIT


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    """Compile model/hulra.va once and run a deck from tests/cases with it."""
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the model tests can't run")
    folder = tmp_path_factory.mktemp("model")
    compiled = folder / "hulra.osdi"
    print(f"compiling model/hulra.va into {compiled}")
    result = subprocess.run(["openvaf", str(ROOT / "model" / "hulra.va"), "-o", str(compiled)], capture_output=True, text=True)
    if result.returncode != 0 or not compiled.exists():
        pytest.fail(f"openvaf failed:\n{result.stdout}\n{result.stderr}")
    (folder / ".spiceinit").write_text(SPICEINIT + f"osdi '{compiled}'\n")

    def run(deck, plotname):
        print(f"running {deck}")
        result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
        return raw.read_plot(folder / deck.replace(".sp", ".raw"), plotname)

    return run


def real(plot, name):
    return np.real(raw.vector(plot, name))


def test_single_pole_step(model_run):
    chosen = model_run("model_follower.sp", "Transient Analysis")
    time, out = real(chosen, "time"), real(chosen, "v(out)")

    # one pole at GBW times the loop's share of the gain, from a 10 mV step at 1 us
    loop = 1e4 / (1 + 1e4)
    tau = 1 / (2 * math.pi * 1e6 * loop)
    final = 0.5 + 0.01 * loop
    for multiple in (0.5, 1, 2):
        expected = 0.5 + (final - 0.5) * (1 - math.exp(-multiple))
        measured = np.interp(1.0001e-6 + multiple * tau, time, out)
        assert measured == pytest.approx(expected, abs=0.02 * 0.01)


def test_dc_gain_as_given(model_run):
    chosen = model_run("model_gain.sp", "AC Analysis")
    freq = real(chosen, "frequency")
    gain = raw.vector(chosen, "v(out)") / raw.vector(chosen, "v(vref)")
    low = abs(np.interp(1.0, freq, np.abs(gain)))

    # 1 Hz lies two decades under the first pole at 250 Hz
    assert 20 * math.log10(low) == pytest.approx(20 * math.log10(2e4), abs=0.1)


def test_slew_limit_respected(model_run):
    chosen = model_run("model_slew.sp", "Transient Analysis")
    time, out = real(chosen, "time"), real(chosen, "v(out)")
    grid = np.arange(1e-6, 2e-6, 1e-9)
    level = np.interp(grid, time, out)
    steepest = np.max(np.diff(level)) / 1e-9

    # 50 uA into 10 pF at most; Cc and the 90 kOhm load take a share of it
    assert steepest <= 50e-6 / 10e-12 * 1.01
    assert steepest >= 0.7 * 50e-6 / 10e-12
    assert out[-1] == pytest.approx(1.0, abs=5e-3)


def test_output_released_while_off(model_run):
    chosen = model_run("model_release.sp", "Transient Analysis")
    time = real(chosen, "time")
    end = time[-1]

    # EN low: OUT follows its 0.5 V pull through 100 kOhm, and div_low floats up to 1 V
    assert np.interp(end, time, real(chosen, "v(out_off)")) == pytest.approx(0.5, abs=1e-3)
    assert np.interp(end, time, real(chosen, "v(div_off)")) == pytest.approx(1.0, abs=1e-3)

    # EN high: OUT is driven to VREF, and div_low conducts to VSS
    assert np.interp(end, time, real(chosen, "v(out_on)")) == pytest.approx(0.6, abs=5e-3)
    assert np.interp(end, time, real(chosen, "v(div_on)")) < 1e-3
