"""Small-signal measure tests."""

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import MeasureError, StimulusSignError
from measure.ac import at_frequency, open_loop_gain, phase_margin, psrr, tian_loop_gain, unity_gain_frequency
from measure.raw import read_plot, vector

# Single-pole amplifier of the gain deck
GAIN = 1000.0
POLE_HZ = 1e3

# Two-pole loop of the Tian deck
GM1, R1, C1 = 1e-3, 100e3, 1.591549e-9
GM2, R2, C2 = 1e-3, 12.5e3, 8.488264e-12
RSOURCE, RLOAD = 1e3, 4e3

GAIN_TOLERANCE_DB = 0.05
PHASE_TOLERANCE_DEG = 0.5


def single_pole(freq, gain=GAIN, pole=POLE_HZ):
    return gain / (1 + 1j * np.asarray(freq) / pole)


def single_pole_errors(freq, measured):
    """Return the gain errors in dB at 1 Hz and 10 kHz and the phase error at the pole."""
    errors = []
    for f0 in (1.0, 1e4):
        expected = 20 * np.log10(abs(single_pole(f0)))
        errors.append(abs(20 * np.log10(abs(at_frequency(freq, measured, f0))) - expected))
    errors.append(abs(np.degrees(np.angle(at_frequency(freq, measured, POLE_HZ))) + 45.0))
    return errors


def within_tolerance(errors):
    return errors[0] < GAIN_TOLERANCE_DB and errors[1] < GAIN_TOLERANCE_DB and errors[2] < PHASE_TOLERANCE_DEG


def two_pole_loop(freq):
    s = 2j * np.pi * np.asarray(freq)
    first = GM1 * R1 / (1 + s * R1 * C1)
    second = GM2 * R2 / (1 + s * R2 * C2)
    return first * second * RLOAD / (RSOURCE + RLOAD)


def analytic_margin(loop, low, high):
    """Return the phase margin and crossover of a loop function by root finding."""
    crossover = brentq(lambda f: np.log(abs(loop(f))), low, high, xtol=1e-6)
    return 180 + np.degrees(np.angle(loop(crossover))), crossover


@pytest.fixture(scope="module")
def gain_plot(simulate):
    return read_plot(simulate("single_pole.sp") / "single_pole.raw", "AC Analysis")


@pytest.fixture(scope="module")
def loop_plot(simulate):
    return read_plot(simulate("two_pole_loop.sp") / "two_pole_loop.raw", "AC Analysis")


# Single-pole gain

def test_single_pole_gain_from_deck(gain_plot):
    freq = vector(gain_plot, "frequency")
    gain = open_loop_gain(vector(gain_plot, "v(out)"), vector(gain_plot, "v(vos)"))
    assert within_tolerance(single_pole_errors(freq, gain))
    np.testing.assert_allclose(gain, single_pole(freq), rtol=1e-5)


def test_single_pole_gain_from_arrays():
    freq = np.logspace(-1, 6, 71)
    vout = np.full(freq.size, 1.0 + 0j)
    vos = -1000.0 * vout / single_pole(freq)
    gain = open_loop_gain(vout, vos)
    assert within_tolerance(single_pole_errors(freq, gain))


@pytest.mark.parametrize("gain, pole", [(2 * GAIN, POLE_HZ), (GAIN / 2, POLE_HZ), (GAIN, 2 * POLE_HZ), (GAIN, POLE_HZ / 2)])
def test_single_pole_check_catches_factor_of_two(gain, pole):
    freq = np.logspace(-1, 6, 71)
    assert not within_tolerance(single_pole_errors(freq, single_pole(freq, gain, pole)))


def test_unity_gain_frequency(gain_plot):
    freq = vector(gain_plot, "frequency")
    gain = open_loop_gain(vector(gain_plot, "v(out)"), vector(gain_plot, "v(vos)"))
    expected = POLE_HZ * np.sqrt(GAIN**2 - 1)
    assert unity_gain_frequency(freq, gain) == pytest.approx(expected, rel=1e-3)


def test_swapped_gain_bench_rejected(gain_plot):
    with pytest.raises(StimulusSignError, match="stimulus sign looks swapped"):
        open_loop_gain(vector(gain_plot, "v(outs)"), vector(gain_plot, "v(voss)"))


def test_swapped_gain_arrays_rejected():
    freq = np.logspace(0, 5, 11)
    vos = -1000.0 / single_pole(freq)
    with pytest.raises(StimulusSignError, match="swapped"):
        open_loop_gain(-np.ones(freq.size), vos)


def test_psrr_from_arrays():
    freq = np.logspace(0, 6, 61)
    rejection = 3e3 / (1 + 1j * freq / 1e4)
    vdd = np.ones(freq.size)
    vos = 1000.0 * vdd / rejection
    np.testing.assert_allclose(psrr(vdd, vos), rejection, rtol=1e-12)
    assert 20 * np.log10(abs(at_frequency(freq, psrr(vdd, vos), 1e4))) == pytest.approx(20 * np.log10(3e3 / np.sqrt(2)), abs=0.01)


def test_at_frequency_refuses_outside_sweep():
    freq = np.logspace(0, 3, 4)
    with pytest.raises(MeasureError, match="outside the sweep"):
        at_frequency(freq, single_pole(freq), 2e3)


# Tian loop gain

def test_tian_recovers_two_pole_loop(loop_plot):
    freq = vector(loop_plot, "frequency")
    loop = tian_loop_gain(vector(loop_plot, "v(xv)"), vector(loop_plot, "i(vinji)"))
    np.testing.assert_allclose(loop, two_pole_loop(freq), rtol=1e-6)

    margin, crossover, gain_margin = phase_margin(freq, loop)
    expected_margin, expected_crossover = analytic_margin(two_pole_loop, 1e4, 1e8)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert gain_margin is None


def test_voltage_injection_alone_misses(loop_plot):
    freq = vector(loop_plot, "frequency")
    vx = vector(loop_plot, "v(xv)")
    margin, crossover, _ = phase_margin(freq, -vx / (1 + vx))
    expected_margin, expected_crossover = analytic_margin(two_pole_loop, 1e4, 1e8)
    assert abs(margin - expected_margin) > 0.5
    assert abs(crossover / expected_crossover - 1) > 0.01


def test_swapped_tian_probe_rejected(loop_plot):
    with pytest.raises(StimulusSignError, match="sign looks swapped"):
        tian_loop_gain(vector(loop_plot, "v(xvs)"), vector(loop_plot, "i(vinjis)"))


# Phase and gain margin

def test_gain_margin_of_three_pole_loop():
    def loop(f):
        return 5.0 / (1 + 1j * np.asarray(f) / 1e3) ** 3

    freq = np.logspace(1, 6, 501)
    margin, crossover, gain_margin = phase_margin(freq, loop(freq))
    expected_margin, expected_crossover = analytic_margin(loop, 1e2, 1e5)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert gain_margin == pytest.approx(20 * np.log10(8 / 5), abs=0.05)


def test_phase_margin_refuses_loop_below_one():
    freq = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="starts below 1"):
        phase_margin(freq, 0.5 / (1 + 1j * freq / 1e3))


def test_phase_margin_refuses_loop_without_crossover():
    freq = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="never falls through 1"):
        phase_margin(freq, 1e6 / (1 + 1j * freq / 1e3))
