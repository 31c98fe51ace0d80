"""Bench scripts on waveforms with known answers."""

import math
import sys

import numpy as np
import pytest

from measure import MeasureError
from measure.benches import burst, common, powerdown, startup, supply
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


PULSES = [(12e-6, 16e-6), (21e-6, 25e-6), (30e-6, 34e-6), (39e-6, 43e-6)]
RUN_END = 43.6e-6
# the bench's rail switches: OUT pulled to 0 V before burst 2, held at 0.99 V with cc_in emptied before burst 4
PULL = (16.6e-6, 20.5e-6)
HOLD = (34.6e-6, 38.5e-6)
TAU = 50e-9
# Each change follows its EN edge by LAG, as the switches do, so no edge falls on a sampled instant.
LAG = 0.1e-6
# VREF's kicks are Gaussian current pulses of this width, so that their charge is known exactly.
KICK_WIDTH = 20e-9


def first_order(time, moves, begin=0.0):
    """OUT from begin, approaching the level of each (moment, level) with TAU from that moment on."""
    out = np.full_like(time, begin)
    value = begin
    for (moment, level), (end, _) in zip(moves, list(moves[1:]) + [(np.inf, None)]):
        inside = (time >= moment) & (time < end)
        out[inside] = level + (value - level) * np.exp(-(time[inside] - moment) / TAU)
        value = level + (value - level) * math.exp(-(end - moment) / TAU) if math.isfinite(end) else level
    return out


def switch(time, window):
    return np.where((time >= window[0]) & (time < window[1]), 1.0, 0.0) if window else np.zeros_like(time)


def kicks(time, pulses):
    """Current into the VREF source: a Gaussian pulse of each (moment, amplitude in A)."""
    current = np.zeros_like(time)
    for moment, amplitude in pulses:
        current += amplitude * np.exp(-(((time - moment) / KICK_WIDTH) ** 2))
    return current


def kick_charge(amplitude):
    """Charge in pC that VREF supplies for a current pulse of amplitude into its source."""
    return -amplitude * KICK_WIDTH * math.sqrt(math.pi) * 1e12


# OUT of a working buffer: cold starts in bursts 1 and 2, a warm start on the held rail, and a clean fall from 0.99 V
CLEAN = [(12e-6 + LAG, 0.9), (PULL[0], 0.0), (21e-6 + LAG, 0.9), (HOLD[0], 0.99), (39e-6 + LAG, 0.9)]


def burst_plot(moves=CLEAN, pulses=PULSES, pull=PULL, hold=HOLD, supplied=()):
    """The burst bench's vectors, with OUT making the first-order moves given and VREF kicked by supplied.

    VREF sits behind the bench's 1 kOhm, so it moves by 1 kOhm times the current into its source.
    """
    time = np.arange(0, RUN_END, STEP)
    current = kicks(time, supplied)
    return plot_of(time, {"v(en)": enable(time, pulses), "v(out)": first_order(time, moves),
                          "v(vref)": 0.6 + 1e3 * current, "v(pull)": switch(time, pull),
                          "v(long)": switch(time, hold), "i(vvref)": current})


def with_moves(*added):
    return sorted(CLEAN + list(added))


def test_burst_wake_time_of_first_order_starts():
    found = burst.figures(burst_plot())
    assert found["t_wake_us"] == pytest.approx([(LAG + TAU * math.log(0.9 / 2e-3)) * 1e6] * 2, rel=0.01)
    assert found["t_wake_long_us"] == [pytest.approx((LAG + TAU * math.log(0.09 / 2e-3)) * 1e6, rel=0.01)]
    assert found["t_wake_warm_us"] == [pytest.approx(0, abs=1e-9)]
    assert len(found["error_mv"]) == 4 and max(found["error_mv"]) < 0.01
    assert found["warm_dip_mv"] == [pytest.approx(0, abs=1e-6)]
    assert found["hold_droop_mv"] == [pytest.approx(0, abs=1e-6)]


def test_burst_warm_start_with_a_dip():
    chosen = burst_plot()
    time, out = chosen.vectors["time"], chosen.vectors["v(out)"]
    dip = (time >= PULSES[2][0] + LAG) & (time < PULSES[2][1])
    out[dip] -= 0.03 * np.exp(-(time[dip] - PULSES[2][0] - LAG) / TAU)

    found = burst.figures(chosen)
    assert found["t_wake_warm_us"] == [pytest.approx((LAG + TAU * math.log(0.03 / 2e-3)) * 1e6, rel=0.01)]
    assert found["warm_peak_mv"] == [pytest.approx(30, rel=0.01)]
    assert found["warm_dip_mv"] == [pytest.approx(30, rel=0.01)]


def test_burst_dead_output_is_refused():
    # OUT moves only where the bench holds it
    found = burst.figures(burst_plot([(HOLD[0], 0.99)]))
    assert all(math.isnan(value) for value in found["t_wake_us"] + found["t_wake_long_us"] + found["overshoot_mv"])
    assert found["error_mv"][:2] == pytest.approx([900, 900])
    assert math.isnan(found["error_mv"][2])
    assert found["error_mv"][3] == pytest.approx(90, rel=1e-3)


def test_burst_refuses_a_discharged_rail():
    found = burst.figures(burst_plot(with_moves((26e-6, 0.0))))
    assert found["hold_droop_mv"][0] > 500
    assert math.isnan(found["warm_dip_mv"][0]) and math.isnan(found["error_mv"][2])
    assert math.isnan(found["t_wake_warm_us"][0]) and math.isnan(found["warm_peak_mv"][0])
    assert math.isnan(found["overshoot_mv"][2])


@pytest.mark.parametrize("pulses", [PULSES[:3], PULSES + [(43.2e-6, 43.4e-6)]], ids=["three", "five"])
def test_burst_wrong_number_of_pulses(pulses):
    with pytest.raises(MeasureError, match="expected 4 EN pulses"):
        burst.figures(burst_plot(pulses=pulses))


def test_burst_long_start_off_its_level_reads_nan():
    moves = [move for move in CLEAN if move[0] != HOLD[0]]
    found = burst.figures(burst_plot(moves))
    assert math.isnan(found["t_wake_long_us"][0]) and math.isnan(found["overshoot_mv"][3])
    assert found["t_wake_us"][0] > 0 and not math.isnan(found["overshoot_mv"][0])
    moves = [(moment, 1.03 if moment == HOLD[0] else level) for moment, level in CLEAN]
    assert burst.figures(burst_plot(moves))["t_wake_long_us"][0] > 0


def test_burst_cold_start_off_0_v_reads_nan():
    # the buffer lifts the rail to 0.3 V after the bench has pulled it to 0 V
    found = burst.figures(burst_plot(with_moves((11.8e-6, 0.3))))
    assert math.isnan(found["t_wake_us"][0]) and math.isnan(found["slew_v_per_us"][0])
    assert math.isnan(found["overshoot_mv"][0])
    assert found["t_wake_us"][1] > 0 and found["slew_v_per_us"][1] > 0


def test_burst_refuses_rail_switches_out_of_place():
    with pytest.raises(MeasureError, match="pull switch closes during burst 1"):
        burst.figures(burst_plot(pull=(16.3e-6, 20.5e-6)))
    with pytest.raises(MeasureError, match="long switch closes during burst 4"):
        burst.figures(burst_plot(hold=(34.6e-6, 39.5e-6)))
    with pytest.raises(MeasureError, match="long switch never closes ahead of burst 4"):
        burst.figures(burst_plot(hold=None))


def overshooting(first, second, warm, long):
    """Bursts 1 and 2 rise past 0.9 V, burst 3 dips 30 mV and rises past it, and burst 4 rises past 0.99 V."""
    return [(12e-6 + LAG, 0.9 + first), (12.6e-6, 0.9), (PULL[0], 0.0),
            (21e-6 + LAG, 0.9 + second), (21.6e-6, 0.9),
            (30e-6 + LAG, 0.87), (30.4e-6, 0.9 + warm), (31e-6, 0.9),
            (HOLD[0], 0.99), (39e-6 + LAG, 0.99 + long), (39.6e-6, 0.9)]


def test_burst_overshoot_of_every_start():
    found = burst.figures(burst_plot(overshooting(0.04, 0.025, 0.01, 0.06)))
    assert found["overshoot_mv"] == pytest.approx([40, 25, 10, 60], rel=0.01)
    assert found["warm_dip_mv"] == [pytest.approx(30, rel=0.01)]

    # the same starts in another order
    found = burst.figures(burst_plot(overshooting(0.06, 0.01, 0.04, 0.025)))
    assert found["overshoot_mv"] == pytest.approx([60, 10, 40, 25], rel=0.01)


def test_burst_starts_without_overshoot():
    found = burst.figures(burst_plot())
    assert len(found["overshoot_mv"]) == 4
    assert all(0 <= value < 1e-3 for value in found["overshoot_mv"])

    # a warm dip that recovers from below is no overshoot
    found = burst.figures(burst_plot(overshooting(0, 0, 0, 0)))
    assert found["warm_dip_mv"] == [pytest.approx(30, rel=0.01)]
    assert all(0 <= value < 1e-3 for value in found["overshoot_mv"])


def test_burst_warm_start_held_high_counts_from_its_own_level():
    # held 5 mV high, then a peak at 0.96 V that settles from above
    found = burst.figures(burst_plot(with_moves((25e-6 + LAG, 0.905), (30e-6 + LAG, 0.96), (30.5e-6, 0.9))))
    assert found["overshoot_mv"][2] == pytest.approx(55, rel=0.01)

    # held 20 mV high, then a clean fall
    found = burst.figures(burst_plot(with_moves((25e-6 + LAG, 0.92), (30e-6 + LAG, 0.9))))
    assert found["overshoot_mv"][2] == pytest.approx(0, abs=1e-6)


def test_burst_ringing_counts():
    moves = [(12e-6 + LAG, 0.9), (PULL[0], 0.0), (21e-6 + LAG, 0.9),
             (30e-6 + LAG, 0.85), (30.4e-6, 0.95), (30.8e-6, 0.8), (31.2e-6, 0.9), (HOLD[0], 0.99), (39e-6 + LAG, 0.9)]
    found = burst.figures(burst_plot(moves))
    assert found["overshoot_mv"][2] == pytest.approx(50, rel=0.01)


def test_burst_off_step_of_every_stop():
    found = burst.figures(burst_plot(with_moves((16e-6 + LAG, 0.897), (25e-6 + LAG, 0.902), (30e-6 + LAG, 0.9),
                                                (34e-6 + LAG, 0.893), (43e-6 + LAG, 0.905))))
    assert found["off_step_mv"] == pytest.approx([-3, 2, -7, 5], rel=0.01)

    # a clean rail holds still
    assert burst.figures(burst_plot())["off_step_mv"] == pytest.approx([0] * 4, abs=1e-6)


def test_burst_reference_charge_and_excursion_at_every_edge():
    # The pair pushes current into VREF at each start and draws it at each stop.
    starts, stops = (30e-6, 24e-6, 36e-6, 28e-6), (-15e-6, -20e-6, -25e-6, -35e-6)
    supplied = [(rise + LAG, amplitude) for (rise, _), amplitude in zip(PULSES, starts)]
    supplied += [(fall + LAG, amplitude) for (_, fall), amplitude in zip(PULSES, stops)]
    found = burst.figures(burst_plot(supplied=supplied))
    assert found["vref_start_charge_pc"] == pytest.approx([kick_charge(value) for value in starts], rel=1e-3)
    assert found["vref_stop_charge_pc"] == pytest.approx([kick_charge(value) for value in stops], rel=1e-3)
    assert found["vref_start_excursion_mv"] == pytest.approx([30, 24, 36, 28], rel=1e-3)
    assert found["vref_stop_excursion_mv"] == pytest.approx([-15, -20, -25, -35], rel=1e-3)
    assert found["t_wake_us"] == pytest.approx([(LAG + TAU * math.log(0.9 / 2e-3)) * 1e6] * 2, rel=0.01)


def test_burst_reference_excursion_keeps_the_larger_side():
    # burst 2 starts with a small dip before a larger rise, and burst 3 stops with a small rise before a larger dip
    supplied = [(21e-6 + LAG, -10e-6), (21e-6 + LAG + 0.15e-6, 25e-6),
                (34e-6 + LAG, 10e-6), (34e-6 + LAG + 0.15e-6, -25e-6)]
    found = burst.figures(burst_plot(supplied=supplied))
    assert found["vref_start_excursion_mv"] == pytest.approx([0, 25, 0, 0], abs=0.1)
    assert found["vref_stop_excursion_mv"] == pytest.approx([0, 0, -25, 0], abs=0.1)
    assert found["vref_start_charge_pc"][1] == pytest.approx(kick_charge(15e-6), rel=1e-3)
    assert found["vref_stop_charge_pc"][2] == pytest.approx(kick_charge(-15e-6), rel=1e-3)


@pytest.mark.parametrize("missing", ["v(out)", "i(vvref)", "v(long)"])
def test_burst_refuses_a_missing_vector(missing):
    chosen = burst_plot()
    del chosen.vectors[missing]
    with pytest.raises(MeasureError):
        burst.figures(chosen)


def test_burst_prints_one_value_a_case(monkeypatch, capsys, tmp_path):
    chosen = burst_plot()
    monkeypatch.setattr(common.raw, "read_plot", lambda path, plotname: chosen)
    monkeypatch.setattr(sys, "argv", ["burst", str(tmp_path)])
    burst.main()
    lines = capsys.readouterr().out.splitlines()
    assert "burst 4 from 0.99 V after a long power-down with no charge held" in lines[0]
    names = [line.split(" = ")[0] for line in lines if " = " in line]
    assert list(dict.fromkeys(names)) == list(burst.NAMES)
    counts = {"t_wake_us": 2, "slew_v_per_us": 2, "warm_dip_mv": 1, "hold_droop_mv": 1, "t_wake_warm_us": 1,
              "warm_peak_mv": 1, "t_wake_long_us": 1}
    assert {name: names.count(name) for name in burst.NAMES} == {name: counts.get(name, 4) for name in burst.NAMES}


def startup_plot(forced, started, moves=((1e-6, 0.9),), level=VDD):
    """Supply and EN ramp to 10 us, EN is low from 15 to 20 us, and the supply dips to 0.3 V from 30 to 35.5 us.

    OUT makes the first-order moves given, and by default settles to 0.9 V once and stays there.
    """
    time = np.arange(0, 50e-6, 5 * STEP)
    supply_level = np.interp(time, [0, 10e-6, 30e-6, 30.5e-6, 35e-6, 35.5e-6], [0, level, level, 0.3, 0.3, level])
    en = np.where((time > 15e-6) & (time < 20e-6), 0, np.clip(time / 10e-6, 0, 1) * level)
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
    # OUT stands at 0.5 V as the supply reaches 1.62 V at 9 us
    moves = [(1e-6, 0.5), (9.2e-6, 0.935), (12e-6, 0.9), (20e-6, 0.87), (20.4e-6, 0.95), (21e-6, 0.9),
             (30.5e-6, 0.3), (35.5e-6, 0.92), (36.5e-6, 0.9)]
    found = startup.figures(startup_plot(140e-6, 140e-6, moves))
    assert found["overshoot_mv"] == pytest.approx([35, 50, 20], rel=0.01)

    # dip start alone
    moves = [(1e-6, 0.9), (30.5e-6, 0.3), (35.5e-6, 0.96), (36.5e-6, 0.9)]
    found = startup.figures(startup_plot(140e-6, 140e-6, moves))
    assert found["overshoot_mv"][:2] == [pytest.approx(0, abs=1e-3)] * 2
    assert found["overshoot_mv"][2] == pytest.approx(60, rel=0.01)


def test_startup_start_from_above_its_final_value():
    # EN rises on a rail held 10 mV high, which rises 15 mV more before it settles
    moves = [(1e-6, 0.9), (15.1e-6, 0.91), (20.1e-6, 0.925), (20.6e-6, 0.9)]
    found = startup.figures(startup_plot(140e-6, 140e-6, moves))
    assert found["overshoot_mv"][1] == pytest.approx(15, rel=0.01)

    # the same rail falling cleanly
    moves = [(1e-6, 0.9), (15.1e-6, 0.91), (20.1e-6, 0.9)]
    found = startup.figures(startup_plot(140e-6, 140e-6, moves))
    assert found["overshoot_mv"][1] == pytest.approx(0, abs=1e-6)


def powerup_out(time, supply):
    """OUT following 65 mV under the supply until it peaks at 1.085 V, then falling to 0.9 V and staying there."""
    out = np.clip(supply - 0.065, 0, None)
    peak = int(np.argmax(out >= 1.085))
    out[peak:] = 0.9 + (out[peak] - 0.9) * np.exp(-(time[peak:] - time[peak]) / TAU)
    return out


def test_startup_powerup_is_judged_from_the_supply_floor():
    chosen = startup_plot(140e-6, 140e-6)
    time, supply = chosen.vectors["time"], chosen.vectors["v(vdd)"]
    chosen.vectors["v(out)"] = powerup_out(time, supply)
    found = startup.figures(chosen)
    assert found["overshoot_mv"][0] == pytest.approx(0, abs=1e-3)
    assert found["powerup_peak_v"] == pytest.approx(1.085, abs=1e-3)
    assert found["powerup_peak_vdd_v"] == pytest.approx(1.15, abs=2e-3)
    assert found["powerup_margin_mv"] == pytest.approx(65, rel=1e-3)


def test_startup_powerup_above_the_supply_reads_a_negative_margin():
    chosen = startup_plot(140e-6, 140e-6)
    time, supply = chosen.vectors["time"], chosen.vectors["v(vdd)"]
    chosen.vectors["v(out)"] = powerup_out(time, supply) + np.where((time > 4e-6) & (time < 5e-6), 0.1, 0.0)
    assert startup.figures(chosen)["powerup_margin_mv"] == pytest.approx(-35, rel=1e-3)


@pytest.mark.parametrize("level", [1.62, 1.8, 1.98])
def test_startup_floor_follows_the_supply_level(level):
    chosen = startup_plot(140e-6, 140e-6, level=level)
    time, supply, en = (chosen.vectors[name] for name in ("time", "v(vdd)", "v(en)"))
    begin = startup.out_windows(time, supply, en)[0][0]
    assert begin == pytest.approx(10e-6 * min(1.62, 0.999 * level) / level, abs=1e-9)
    assert startup.figures(chosen)["overshoot_mv"] == pytest.approx([0, 0, 0], abs=1e-3)


@pytest.mark.parametrize("final", [0.899, 0.9, 0.901])
def test_startup_kick_while_the_supply_falls_is_not_counted(final):
    # The rail kicks to 0.94 V while the supply falls, and rises to 0.92 V on its return.
    moves = [(1e-6, 0.9), (30.05e-6, 0.94), (30.3e-6, 0.3), (35.1e-6, 0.92), (36e-6, final)]
    chosen = startup_plot(140e-6, 140e-6, moves)
    time, supply, en = (chosen.vectors[name] for name in ("time", "v(vdd)", "v(en)"))
    assert startup.out_windows(time, supply, en)[2][0] > 35e-6
    assert startup.figures(chosen)["overshoot_mv"][2] == pytest.approx((0.92 - final) * 1e3, rel=0.01)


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


def test_startup_prints_every_figure(monkeypatch, capsys, tmp_path):
    chosen = startup_plot(140e-6, 140e-6)
    monkeypatch.setattr(common.raw, "read_plot", lambda path, plotname: chosen)
    monkeypatch.setattr(sys, "argv", ["startup", str(tmp_path)])
    startup.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("overshoot_mv starts, in order: power-up with EN high, from VDD reaching 1.62 V")
    names = [line.split(" = ")[0] for line in lines if " = " in line]
    expected = ["icore_ua"] + ["iref_ratio", "t_start_us", "start_gate_mv", "overshoot_mv"]
    assert list(dict.fromkeys(names)) == expected + ["powerup_peak_v", "powerup_peak_vdd_v", "powerup_margin_mv"]
    assert [names.count(name) for name in expected] == [1, 3, 3, 3, 3]


def test_supply_current_sign_and_scale():
    time = np.linspace(0, 8e-6, 801)
    found = supply.figures(plot_of(time, {"i(vvdd)": np.full_like(time, -140e-6)}))
    assert found["idd_ua"] == pytest.approx(140)


def test_powerdown_currents_sign_window_and_scale():
    time = np.linspace(0, 20e-6, 2001)
    supply = np.where(time < 10e-6, -5e-6, -18e-9)
    reference = np.where(time < 10e-6, 3e-9, -2e-12)
    found = powerdown.figures(plot_of(time, {"i(vvdd)": supply, "i(vvref)": reference}))
    assert found["ipd_na"] == pytest.approx(18, rel=1e-3)
    assert found["ipd_vref_na"] == pytest.approx(0.002, rel=1e-3)


def test_powerdown_refuses_a_missing_reference_current():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError):
        powerdown.figures(plot_of(time, {"i(vvdd)": np.full_like(time, -18e-9)}))
