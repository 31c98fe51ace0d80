"""Transient measure tests."""

import numpy as np
import pytest

from measure import MeasureError, NotSettled
from measure.raw import read_plot, vector
from measure.transient import (average, crossings, excursion, integral, maximum, minimum, overshoot,
                               settling_time, value_at)

TAU = 1e-6
STEP = 0.9
BAND = 2e-3


def first_order_step(points=20001, start=1e-6, stop=30e-6):
    t = np.linspace(0, stop, points)
    v = np.where(t > start, STEP * (1 - np.exp(-(t - start) / TAU)), 0.0)
    return t, v


@pytest.fixture(scope="module")
def rc_plot(simulate):
    return read_plot(simulate("rc_step.sp") / "rc_step.raw", "Transient Analysis")


# Settling

@pytest.mark.parametrize("direction", [1, -1], ids=["rising", "falling"])
def test_first_order_settling_from_arrays(direction):
    t, v = first_order_step()
    v = 0.9 + direction * (v - 0.9)
    result = settling_time(t, v, 1e-6, 30e-6, BAND, 0.9, 0.015)
    assert result == pytest.approx(TAU * np.log(STEP / BAND), abs=0.01 * TAU)


def test_first_order_settling_from_deck(rc_plot):
    t, v = vector(rc_plot, "time"), vector(rc_plot, "v(out)")
    result = settling_time(t, v, 1e-6, 30e-6, BAND, 0.9, 0.015)
    assert result == pytest.approx(TAU * np.log(STEP / BAND), abs=0.01 * TAU)


def test_settling_band_matters():
    t, v = first_order_step()
    wide = settling_time(t, v, 1e-6, 30e-6, 2 * BAND, 0.9, 0.015)
    assert wide == pytest.approx(TAU * np.log(STEP / (2 * BAND)), abs=0.01 * TAU)


def test_final_value_is_mean_of_last_two_percent():
    t = np.linspace(0, 30e-6, 30001)
    v = 0.9 + np.where(t > 20e-6, 4e-3 * (t - 20e-6) / 10e-6, 0.0)
    final = 0.9 + 4e-3 * (30e-6 - 0.01 * 29e-6 - 20e-6) / 10e-6
    entry = 20e-6 + (final - BAND - 0.9) / 4e-3 * 10e-6
    result = settling_time(t, v, 1e-6, 30e-6, BAND, 0.9, 0.015)
    assert result == pytest.approx(entry - 1e-6, abs=0.01 * TAU)


def test_flat_waveform_not_settled():
    t = np.linspace(0, 30e-6, 3001)
    with pytest.raises(NotSettled, match="final value 0 is not within 0.015 of the expected 0.9"):
        settling_time(t, np.zeros(t.size), 1e-6, 30e-6, BAND, 0.9, 0.015)


def test_last_entry_into_band_counts():
    t, v = first_order_step()
    glitch = (t > 12e-6) & (t < 13e-6)
    v = v + np.where(glitch, 5e-3, 0.0)
    result = settling_time(t, v, 1e-6, 30e-6, BAND, 0.9, 0.015)
    assert result == pytest.approx(13e-6 - 1e-6, abs=0.01 * TAU)


def test_outside_band_at_stop_not_settled():
    t, v = first_order_step()
    v = v + np.where(t > 29.9e-6, 4e-3, 0.0)
    with pytest.raises(NotSettled, match="outside the band"):
        settling_time(t, v, 1e-6, 30e-6, BAND, 0.9, 0.015)


def test_sparse_window_not_settled():
    t, v = first_order_step(points=40)
    with pytest.raises(NotSettled, match="fewer than"):
        settling_time(t, v, 25e-6, 30e-6, BAND, 0.9, 0.015)


def test_window_outside_run_refused():
    t, v = first_order_step()
    with pytest.raises(MeasureError, match="outside the run"):
        settling_time(t, v, 1e-6, 40e-6, BAND, 0.9, 0.015)


# Crossings

def test_crossings_of_a_pulse():
    t = np.linspace(0, 4e-6, 4001)
    v = np.interp(t, [0, 1e-6, 1.1e-6, 3e-6, 3.2e-6, 4e-6], [0, 0, 1.8, 1.8, 0, 0])
    np.testing.assert_allclose(crossings(t, v, 0.9, "rise"), [1.05e-6], rtol=1e-9)
    np.testing.assert_allclose(crossings(t, v, 0.9, "fall"), [3.1e-6], rtol=1e-9)


def test_crossings_of_rc_output(rc_plot):
    t, v = vector(rc_plot, "time"), vector(rc_plot, "v(out)")
    rise = crossings(t, v, STEP / 2, "rise")
    assert rise.size == 1
    assert rise[0] == pytest.approx(1e-6 + TAU * np.log(2), abs=0.01 * TAU)
    assert crossings(t, v, STEP / 2, "fall").size == 0


def test_crossings_refuse_unknown_edge():
    t, v = first_order_step()
    with pytest.raises(MeasureError, match="edge must be"):
        crossings(t, v, 0.45, "up")


# Window measures

def test_value_at_and_extremes():
    t, v = first_order_step()
    assert value_at(t, v, 1e-6 + TAU) == pytest.approx(STEP * (1 - np.exp(-1)), rel=1e-6)
    assert minimum(t, v, 0, 30e-6) == 0.0
    assert maximum(t, v, 0, 2e-6) == pytest.approx(STEP * (1 - np.exp(-1)), rel=1e-6)
    with pytest.raises(MeasureError, match="outside the run"):
        value_at(t, v, 31e-6)


def test_average_of_supply_current(rc_plot):
    t, current = vector(rc_plot, "time"), vector(rc_plot, "i(vin)")
    charge = 1e-9 * STEP
    assert average(t, current, 1e-6, 30e-6) == pytest.approx(-charge / 29e-6, rel=1e-3)


def test_average_is_trapezoidal():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, 2.0])
    assert average(t, v, 0.0, 3.0) == pytest.approx(5.0 / 3.0)
    assert average(t, v, 0.5, 1.0) == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="empty"):
        average(t, v, 2.0, 2.0)


def test_integral_is_trapezoidal():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, 2.0])
    assert integral(t, v, 0.0, 3.0) == pytest.approx(5.0)
    assert integral(t, v, 0.5, 2.0) == pytest.approx(0.75 + 2.0)


@pytest.mark.parametrize("first, second, expected", [(6e-3, -4e-3, 6e-3), (-4e-3, 6e-3, 6e-3),
                                                     (-8e-3, 3e-3, -8e-3), (3e-3, -8e-3, -8e-3)])
def test_excursion_keeps_the_larger_side(first, second, expected):
    t = np.linspace(0, 4e-6, 4001)
    v = 0.6 + np.where((t > 1e-6) & (t < 1.1e-6), first, 0.0) + np.where((t > 2e-6) & (t < 2.1e-6), second, 0.0)
    assert excursion(t, v, 0.5e-6, 3e-6, 0.6) == pytest.approx(expected, rel=1e-9)
    assert excursion(t, v, 1.5e-6, 3e-6, 0.6) == pytest.approx(second, rel=1e-9)


# Overshoot

def moves(points, begin, tau=50e-9):
    """A waveform from begin that approaches each (moment, level) with tau from that moment on."""
    t = np.linspace(0, 3e-6, 30001)
    v = np.full_like(t, begin)
    value = begin
    for (moment, level), (end, _) in zip(points, points[1:] + [(np.inf, None)]):
        inside = (t >= moment) & (t < end)
        v[inside] = level + (value - level) * np.exp(-(t[inside] - moment) / tau)
        value = level + (value - level) * np.exp(-(min(end, t[-1]) - moment) / tau)
    return t, v


def test_overshoot_of_a_start_held_high():
    # held 5 mV high, peaks at 0.96 V and settles from above
    t, v = moves([(1.1e-6, 0.96), (1.5e-6, 0.9)], 0.905)
    assert overshoot(t, v, 1e-6, 3e-6, 0.1e-6, 0.9, 0.015) == pytest.approx(55e-3, rel=0.01)


def test_overshoot_of_a_clean_fall_from_above():
    t, v = moves([(1.1e-6, 0.9)], 0.99)
    assert overshoot(t, v, 1e-6, 3e-6, 0.1e-6, 0.9, 0.015) == 0.0


def test_overshoot_of_a_start_from_below():
    t, v = moves([(1.1e-6, 0.93), (1.8e-6, 0.9)], 0.0)
    assert overshoot(t, v, 1e-6, 3e-6, 0.1e-6, 0.9, 0.015) == pytest.approx(30e-3, rel=0.01)
    assert overshoot(t, v, 2e-6, 3e-6, 0.1e-6, 0.9, 0.015) < 1e-6


def test_overshoot_of_a_dead_output_is_refused():
    t = np.linspace(0, 3e-6, 3001)
    with pytest.raises(NotSettled, match="final value 0 is not within"):
        overshoot(t, np.zeros(t.size), 1e-6, 3e-6, 0.1e-6, 0.9, 0.015)
    with pytest.raises(MeasureError, match="outside the run"):
        overshoot(t, np.full(t.size, 0.9), 1e-6, 4e-6, 0.1e-6, 0.9, 0.015)
