"""Bench scripts on waveforms with known answers."""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.benches import burst, startup, supply
from measure.raw import Plot

STEP = 1e-9
VDD = 1.8


def plot_of(time, columns):
    named = {"time": time} | columns
    return Plot("test", "Transient Analysis", "real", list(named), len(time), named)


def enable(time, pulses):
    level = np.zeros_like(time)
    for rise, fall in pulses:
        level[(time >= rise) & (time < fall)] = VDD
    return level


PULSES = [(12e-6, 16e-6), (21e-6, 25e-6), (30e-6, 34e-6)]
TAU = 50e-9


LAG = 0.1e-6


def rail(time, hold=True):
    """OUT of a buffer: first-order starts from 0 V in bursts 1 and 2, then the floating rail before burst 3.

    Each change follows its EN edge by LAG, as the switches do, so no edge falls on the sampled instant.
    """
    out = np.zeros_like(time)
    for rise, fall in PULSES[:2]:
        inside = (time >= rise) & (time < fall + LAG)
        out[inside] = 0.9 * (1 - np.exp(-(time[inside] - rise) / TAU))
    floating = (time >= PULSES[1][1] + LAG) & (time < PULSES[2][0] + LAG)
    out[floating] = 0.9 if hold else 0.9 * np.exp(-(time[floating] - PULSES[1][1]) / 1e-6)
    last = time >= PULSES[2][0] + LAG
    low = 0.9 if hold else 0.9 * np.exp(-(PULSES[2][0] - PULSES[1][1]) / 1e-6)
    out[last] = 0.9 - (0.9 - low) * np.exp(-(time[last] - PULSES[2][0] - LAG) / TAU)
    return out


def burst_plot(out):
    time = np.arange(0, 35e-6, STEP)
    return plot_of(time, {"v(en)": enable(time, PULSES), "v(out)": out(time), "v(vref)": np.full_like(time, 0.6)})


def test_burst_wake_time_of_a_first_order_start():
    found = burst.figures(burst_plot(rail))
    assert found["t_wake_us"] == pytest.approx([TAU * math.log(0.9 / 2e-3) * 1e6] * 2, rel=0.01)
    assert max(found["error_mv"]) < 0.01
    assert found["warm_dip_mv"] == [pytest.approx(0, abs=1e-6)]


def test_burst_warm_start_with_a_dip():
    def dipping(time):
        out = rail(time)
        last = time >= PULSES[2][0] + LAG
        out[last] -= 0.03 * np.exp(-(time[last] - PULSES[2][0] - LAG) / TAU)
        return out

    found = burst.figures(burst_plot(dipping))
    assert found["t_wake_warm_us"] == [pytest.approx((LAG + TAU * math.log(0.03 / 2e-3)) * 1e6, rel=0.01)]
    assert found["warm_peak_mv"] == [pytest.approx(30, rel=0.01)]
    assert found["warm_dip_mv"] == [pytest.approx(30, rel=0.01)]


def test_burst_dead_output_is_refused():
    found = burst.figures(burst_plot(np.zeros_like))
    assert all(math.isnan(value) for value in found["t_wake_us"])
    assert found["error_mv"][:2] == pytest.approx([900, 900])


def test_burst_refuses_a_discharged_rail():
    found = burst.figures(burst_plot(lambda time: rail(time, hold=False)))
    assert found["hold_droop_mv"][0] > 500
    assert math.isnan(found["warm_dip_mv"][0]) and math.isnan(found["error_mv"][2])
    assert math.isnan(found["t_wake_warm_us"][0]) and math.isnan(found["warm_peak_mv"][0])


def test_burst_wrong_number_of_pulses():
    time = np.arange(0, 35e-6, STEP)
    chosen = plot_of(time, {"v(en)": enable(time, PULSES[:2]), "v(out)": rail(time), "v(vref)": np.full_like(time, 0.6)})
    with pytest.raises(MeasureError):
        burst.figures(chosen)


def startup_plot(forced, started):
    """Supply and EN ramp to 10 us, EN is low from 15 to 20 us, and the supply dips to 0.3 V from 30 to 35.5 us."""
    time = np.arange(0, 50e-6, 5 * STEP)
    supply_level = np.interp(time, [0, 10e-6, 30e-6, 30.5e-6, 35e-6, 35.5e-6], [0, VDD, VDD, 0.3, 0.3, VDD])
    en = np.where((time > 15e-6) & (time < 20e-6), 0, np.clip(time / 10e-6, 0, 1) * VDD)
    current = np.full_like(time, float(started))
    for start, stop in ((20e-6, 30e-6), (35.5e-6, 50e-6)):
        inside = (time >= start) & (time < stop)
        current[inside] = started * (1 - np.exp(-(time[inside] - start) / 20e-9))
    current[((time > 15.01e-6) & (time < 20e-6)) | ((time > 30.1e-6) & (time < 35.5e-6))] = 0
    return plot_of(time, {"v(en)": en, "v(vdd)": supply_level, "iforced": np.full_like(time, -forced),
                          "i(vcore_op)": -current, startup.START_GATES[1]: np.zeros_like(time)})


def test_startup_ratio_and_time():
    found = startup.figures(startup_plot(140e-6, 140e-6))
    assert found["iref_ratio"] == pytest.approx([1, 1, 1], abs=1e-3)
    assert found["t_start_us"][1] == pytest.approx(20e-3 * math.log(10), abs=5e-3)

    # The third start counts from the supply crossing 90% at 35.44 us.
    assert found["t_start_us"][2] == pytest.approx(0.06 + 20e-3 * math.log(10), abs=5e-3)


def test_startup_dead_reference_is_refused():
    found = startup.figures(startup_plot(40e-6, 40e-6))
    assert all(math.isnan(value) for value in found["iref_ratio"])


def test_startup_dead_after_the_dip():
    plot = startup_plot(140e-6, 140e-6)
    time, current = plot.vectors["time"], plot.vectors["i(vcore_op)"]
    current[time > 30.1e-6] = -90e-9
    found = startup.figures(plot)
    assert found["iref_ratio"][:2] == pytest.approx([1, 1], abs=1e-3)
    assert found["iref_ratio"][2] < 0.01 and math.isnan(found["t_start_us"][2])


def test_supply_current_sign_and_scale():
    time = np.linspace(0, 8e-6, 801)
    found = supply.figures(plot_of(time, {"i(vvdd)": np.full_like(time, -140e-6)}))
    assert found["idd_ua"] == pytest.approx(140)
