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


def first_order(time, moves, begin=0.0):
    """OUT from begin, approaching the level of each (moment, level) with TAU from that moment on."""
    out = np.full_like(time, begin)
    value = begin
    for (moment, level), (end, _) in zip(moves, list(moves[1:]) + [(np.inf, None)]):
        inside = (time >= moment) & (time < end)
        out[inside] = level + (value - level) * np.exp(-(time[inside] - moment) / TAU)
        value = level + (value - level) * math.exp(-(end - moment) / TAU) if math.isfinite(end) else level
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


def overshooting(first, second, warm):
    """Bursts 1 and 2 rise past 0.9 V by first and second, and burst 3 dips 30 mV and rises past by warm."""
    moves = [(12e-6 + LAG, 0.9 + first), (12.6e-6, 0.9), (16e-6 + LAG, 0.0),
             (21e-6 + LAG, 0.9 + second), (21.6e-6, 0.9),
             (30e-6 + LAG, 0.87), (30.4e-6, 0.9 + warm), (31e-6, 0.9)]
    return lambda time: first_order(time, moves)


def test_burst_overshoot_of_every_start():
    found = burst.figures(burst_plot(overshooting(0.04, 0.025, 0.01)))
    assert found["overshoot_mv"] == pytest.approx([40, 25, 10], rel=0.01)
    assert found["warm_dip_mv"] == [pytest.approx(30, rel=0.01)]

    # the same starts the other way round
    found = burst.figures(burst_plot(overshooting(0.025, 0.04, 0.06)))
    assert found["overshoot_mv"] == pytest.approx([25, 40, 60], rel=0.01)


def test_burst_starts_without_overshoot():
    found = burst.figures(burst_plot(rail))
    assert len(found["overshoot_mv"]) == 3
    assert all(0 <= value < 1e-3 for value in found["overshoot_mv"])

    # a warm dip that recovers from below is no overshoot
    found = burst.figures(burst_plot(overshooting(0, 0, 0)))
    assert found["warm_dip_mv"] == [pytest.approx(30, rel=0.01)]
    assert all(0 <= value < 1e-3 for value in found["overshoot_mv"])


def test_burst_warm_overshoot_counts_from_the_dip():
    # held rail above its final value, then a 10 mV rise after the dip
    moves = [(12e-6 + LAG, 0.9), (16e-6 + LAG, 0.0), (21e-6 + LAG, 0.9), (25e-6 + LAG, 0.93),
             (30e-6 + LAG, 0.87), (30.4e-6, 0.91), (31e-6, 0.9)]
    found = burst.figures(burst_plot(lambda time: first_order(time, moves)))
    assert found["overshoot_mv"][2] == pytest.approx(10, rel=0.01)

    # ringing: a rise between two dips counts
    moves = [(12e-6 + LAG, 0.9), (16e-6 + LAG, 0.0), (21e-6 + LAG, 0.9),
             (30e-6 + LAG, 0.85), (30.4e-6, 0.95), (30.8e-6, 0.8), (31.2e-6, 0.9)]
    found = burst.figures(burst_plot(lambda time: first_order(time, moves)))
    assert found["overshoot_mv"][2] == pytest.approx(50, rel=0.01)


def test_burst_overshoot_of_a_dead_or_discharged_output_is_refused():
    found = burst.figures(burst_plot(np.zeros_like))
    assert all(math.isnan(value) for value in found["overshoot_mv"][:2])
    found = burst.figures(burst_plot(lambda time: rail(time, hold=False)))
    assert math.isnan(found["overshoot_mv"][2])


def test_burst_refuses_a_missing_output():
    time = np.arange(0, 35e-6, STEP)
    chosen = plot_of(time, {"v(en)": enable(time, PULSES), "v(vref)": np.full_like(time, 0.6)})
    with pytest.raises(MeasureError):
        burst.figures(chosen)


def startup_plot(forced, started, moves=((1e-6, 0.9),)):
    """Supply and EN ramp to 10 us, EN is low from 15 to 20 us, and the supply dips to 0.3 V from 30 to 35.5 us.

    OUT makes the first-order moves given, and by default settles to 0.9 V once and stays there.
    """
    time = np.arange(0, 50e-6, 5 * STEP)
    supply_level = np.interp(time, [0, 10e-6, 30e-6, 30.5e-6, 35e-6, 35.5e-6], [0, VDD, VDD, 0.3, 0.3, VDD])
    en = np.where((time > 15e-6) & (time < 20e-6), 0, np.clip(time / 10e-6, 0, 1) * VDD)
    current = np.full_like(time, float(started))
    for start, stop in ((20e-6, 30e-6), (35.5e-6, 50e-6)):
        inside = (time >= start) & (time < stop)
        current[inside] = started * (1 - np.exp(-(time[inside] - start) / 20e-9))
    current[((time > 15.01e-6) & (time < 20e-6)) | ((time > 30.1e-6) & (time < 35.5e-6))] = 0
    return plot_of(time, {"v(en)": en, "v(vdd)": supply_level, "iforced": np.full_like(time, -forced),
                          "i(vcore_op)": -current, startup.START_GATE: np.zeros_like(time),
                          "v(out)": first_order(time, moves), "v(vref)": np.full_like(time, 0.6)})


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


def test_startup_overshoot_of_every_start():
    moves = [(1e-6, 0.935), (8e-6, 0.9), (20e-6, 0.87), (20.4e-6, 0.95), (21e-6, 0.9),
             (30.5e-6, 0.3), (35.5e-6, 0.92), (36.5e-6, 0.9)]
    found = startup.figures(startup_plot(140e-6, 140e-6, moves))
    assert found["overshoot_mv"] == pytest.approx([35, 50, 20], rel=0.01)

    # dip start alone
    moves = [(1e-6, 0.9), (30.5e-6, 0.3), (35.5e-6, 0.96), (36.5e-6, 0.9)]
    found = startup.figures(startup_plot(140e-6, 140e-6, moves))
    assert found["overshoot_mv"][:2] == [pytest.approx(0, abs=1e-3)] * 2
    assert found["overshoot_mv"][2] == pytest.approx(60, rel=0.01)


def test_startup_kick_while_the_supply_falls_is_not_counted():
    moves = [(1e-6, 0.9), (30.05e-6, 0.94), (30.3e-6, 0.3), (35.1e-6, 0.92), (36e-6, 0.9)]
    found = startup.figures(startup_plot(140e-6, 140e-6, moves))
    assert found["overshoot_mv"][2] == pytest.approx(20, rel=0.01)


def test_startup_dip_start_without_overshoot():
    moves = [(1e-6, 0.9), (30.5e-6, 0.3), (35.5e-6, 0.9)]
    found = startup.figures(startup_plot(140e-6, 140e-6, moves))
    assert all(0 <= value < 1e-3 for value in found["overshoot_mv"])


def test_startup_output_dead_after_the_dip_is_refused():
    found = startup.figures(startup_plot(140e-6, 140e-6, [(1e-6, 0.9), (30.5e-6, 0.0)]))
    assert found["overshoot_mv"][:2] == [pytest.approx(0, abs=1e-3)] * 2
    assert math.isnan(found["overshoot_mv"][2])


@pytest.mark.parametrize("missing", ["v(out)", "v(vref)"])
def test_startup_refuses_a_missing_vector(missing):
    plot = startup_plot(140e-6, 140e-6)
    del plot.vectors[missing]
    with pytest.raises(MeasureError):
        startup.figures(plot)


def test_supply_current_sign_and_scale():
    time = np.linspace(0, 8e-6, 801)
    found = supply.figures(plot_of(time, {"i(vvdd)": np.full_like(time, -140e-6)}))
    assert found["idd_ua"] == pytest.approx(140)
