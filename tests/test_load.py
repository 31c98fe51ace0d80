"""Load range and charge-kick measures on handmade waveforms."""

import math
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import MeasureError
from measure.benches import kick, load
from measure.raw import Plot

STEP = 2e-9
VDD = 1.8
ENABLE_RISE = 0.2e-6
TAU = 30e-9

# load steps as in the bench, uA into OUT
LEVELS = (-30, -20, -10, 10, 25, 50, 75, 100)
FIRST_STEP = 3e-6
LEVEL_PERIOD = 3.2e-6
RAMP = 0.2e-6
PLATEAU = 2e-6
# OUT rises by this many volts for each uA pushed in
SLOPE = 1e-5

# two-pole amplifier behind the Tian probe
DC_GAIN, FIRST_POLE, SECOND_POLE = 1000.0, 1e3, 1.5e6
RSOURCE, RLOAD = 1e3, 4e3


def plot_of(plotname, columns, flags="real"):
    return Plot("test", plotname, flags, list(columns), len(next(iter(columns.values()))), columns)


def enable(time):
    return np.where(time > ENABLE_RISE, VDD, 0.0)


def load_current(time, levels=LEVELS):
    corners_time, corners_load = [0.0, FIRST_STEP], [0.0, 0.0]
    for index, level in enumerate(levels):
        start = FIRST_STEP + index * LEVEL_PERIOD
        corners_time += [start + RAMP, start + RAMP + PLATEAU, start + 2 * RAMP + PLATEAU, start + LEVEL_PERIOD]
        corners_load += [level, level, 0.0, 0.0]
    return np.interp(time, corners_time, corners_load)


def load_transient(slope=SLOPE, unloaded=0.9, levels=LEVELS, ringing=None):
    """OUT following the load with a first-order lag, with an optional (level, amplitude) oscillation."""
    end = FIRST_STEP + len(levels) * LEVEL_PERIOD
    time = np.arange(0, end + STEP / 2, STEP)
    current = load_current(time, levels)
    target = unloaded + slope * current
    out = np.empty_like(time)
    out[0] = unloaded
    decay = math.exp(-STEP / TAU)
    for index in range(1, time.size):
        out[index] = target[index] + (out[index - 1] - target[index]) * decay
    if ringing is not None:
        level, amplitude = ringing
        out += np.where(np.isclose(current, level), amplitude * np.sin(2 * np.pi * 20e6 * time), 0.0)
    return plot_of("Transient Analysis", {"time": time, "v(en)": enable(time), "v(out)": out,
                                          "v(vref)": np.full_like(time, 0.6), "v(load)": current})


def amplifier(freq):
    s = 2j * np.pi * freq
    return DC_GAIN / ((1 + s / (2 * np.pi * FIRST_POLE)) * (1 + s / (2 * np.pi * SECOND_POLE)))


def tian_run(freq, voltage, current):
    """v(fb), v(inn) and i(vinj) of an inverting amplifier with output resistance RSOURCE driving RLOAD."""
    gain = amplifier(freq)
    fb = (gain * voltage / RSOURCE + voltage / RLOAD - current) / (-(gain + 1) / RSOURCE - 1 / RLOAD)
    inn = fb + voltage
    return plot_of("AC Analysis", {"frequency": freq, "v(fb)": fb, "v(inn)": inn, "i(vinj)": -inn / RLOAD},
                   flags="complex")


def expected_margin():
    loop = lambda f: amplifier(f) * RLOAD / (RSOURCE + RLOAD)
    crossover = brentq(lambda f: np.log(abs(loop(f))), 1e3, 1e9, xtol=1e-6)
    return 180 + np.degrees(np.angle(loop(crossover)))


def operating_point(level, out):
    return plot_of("Operating Point", {"v(out)": np.array([out]), "v(vref)": np.array([0.6]),
                                       "v(load)": np.array([float(level)])})


def probe_plots(ends=(-30, 100), outs=None, swap_runs=False):
    freq = np.logspace(1, 9, 401)
    plots = []
    for end, out in zip(ends, outs or [0.9 + SLOPE * end for end in ends]):
        runs = [tian_run(freq, 1, 0), tian_run(freq, 0, 1)]
        plots += [operating_point(end, out)] + (runs[::-1] if swap_runs else runs)
    return plots


# load bench

def test_load_levels_and_windows():
    chosen = load_transient()
    found = load.levels(chosen.vectors["time"], chosen.vectors["v(load)"])
    assert [level for _, _, level in found] == list(LEVELS)
    start, plateau_end, _ = found[0]
    assert start == pytest.approx(FIRST_STEP, abs=STEP)
    assert plateau_end == pytest.approx(FIRST_STEP + RAMP + PLATEAU, abs=STEP)


def test_load_shift_of_a_known_slope():
    shift, loaded = load.shifts(load_transient())
    assert list(shift) == list(LEVELS)
    for level in LEVELS:
        assert shift[level] == pytest.approx(SLOPE * level * 1e3, rel=1e-3)
        assert loaded[level][0] == pytest.approx(0.9 + SLOPE * level, abs=1e-6)


def test_load_shift_counts_ringing():
    shift, loaded = load.shifts(load_transient(ringing=(100, 5e-3)))
    assert abs(shift[100]) == pytest.approx(5 + SLOPE * 100 * 1e3, rel=0.05)
    assert loaded[100][1] > 9e-3
    assert shift[75] == pytest.approx(SLOPE * 75 * 1e3, rel=1e-3)


@pytest.mark.parametrize("bumps, expected", [
    (((0.1e-6, 6e-3), (0.3e-6, -4e-3)), 7),
    (((0.1e-6, -4e-3), (0.3e-6, 6e-3)), 7),
    (((0.1e-6, -8e-3), (0.3e-6, 3e-3)), -7),
    (((0.1e-6, 3e-3), (0.3e-6, -8e-3)), -7),
], ids=["high_first", "high_last", "low_first", "low_last"])
def test_load_shift_keeps_the_larger_side(bumps, expected):
    # Bumps of 50 ns sit in the last 0.5 us of the 100 uA plateau, on a settled shift of 1 mV.
    chosen = load_transient()
    time, out = chosen.vectors["time"], chosen.vectors["v(out)"]
    plateau_end = FIRST_STEP + (len(LEVELS) - 1) * LEVEL_PERIOD + RAMP + PLATEAU
    for offset, height in bumps:
        moment = plateau_end - load.LEVEL_WINDOW + offset
        out[(time > moment) & (time < moment + 50e-9)] += height
    shift, _ = load.shifts(chosen)
    assert shift[100] == pytest.approx(expected, rel=1e-3)
    assert shift[75] == pytest.approx(SLOPE * 75 * 1e3, rel=1e-3)


def test_load_dead_output_is_nan():
    shift, _ = load.shifts(load_transient(slope=0, unloaded=0.0))
    assert all(math.isnan(value) for value in shift.values())


def test_load_refuses_a_range_short_of_its_ends():
    with pytest.raises(MeasureError, match="not the range"):
        load.shifts(load_transient(levels=(-20, -10, 10, 50, 100)))
    with pytest.raises(MeasureError, match="not the range"):
        load.shifts(load_transient(levels=(-30, -10, 10, 50, 75)))


def test_load_refuses_a_step_before_the_start():
    chosen = load_transient()
    chosen.vectors["v(en)"] = np.where(chosen.vectors["time"] > FIRST_STEP - 0.1e-6, VDD, 0.0)
    with pytest.raises(MeasureError, match="before the buffer has started"):
        load.shifts(chosen)


def test_load_phase_margin_of_a_two_pole_loop():
    found = load.figures([load_transient()] + probe_plots())
    assert found["pm_deg"] == pytest.approx([expected_margin()] * 2, abs=0.2)
    assert 40 < found["pm_deg"][0] < 80


def test_load_operating_point_away_from_the_transient_is_nan():
    found = load.figures([load_transient()] + probe_plots(outs=[0.9 - 3e-4, 0.905]))
    assert not math.isnan(found["pm_deg"][0])
    assert math.isnan(found["pm_deg"][1])


def test_load_operating_point_under_oscillation_is_held_to_the_target():
    found = load.figures([load_transient(ringing=(100, 5e-3))] + probe_plots(outs=[0.9 - 3e-4, 0.905]))
    assert found["pm_deg"][1] == pytest.approx(expected_margin(), abs=0.2)
    found = load.figures([load_transient(ringing=(100, 5e-3))] + probe_plots(outs=[0.9 - 3e-4, 0.5]))
    assert math.isnan(found["pm_deg"][1])


def test_load_refuses_probes_in_the_wrong_order():
    with pytest.raises(MeasureError, match="sourcing end first"):
        load.figures([load_transient()] + probe_plots(ends=(100, -30)))
    with pytest.raises(MeasureError, match="out of order"):
        load.figures([load_transient()] + probe_plots(swap_runs=True))
    with pytest.raises(MeasureError, match="2 operating points"):
        load.figures([load_transient()] + probe_plots()[:3])


def test_load_prints_one_value_a_case(monkeypatch, capsys, tmp_path):
    plots = [load_transient(unloaded=0.0, slope=0)] + probe_plots(outs=[0.0, 0.0])
    monkeypatch.setattr(load.raw, "read_raw", lambda path: plots)
    monkeypatch.setattr(sys, "argv", ["load", str(tmp_path)])
    load.main()
    lines = capsys.readouterr().out.splitlines()
    assert "load_shift_mv levels, in order, uA into OUT (negative is sourced): -30, -20, -10, 10, 25, 50, 75, 100" in lines
    assert lines.count("load_shift_mv = nan") == len(LEVELS)
    assert lines.count("pm_deg = nan") == 2


# charge kicks

KICK_DROP = 0.1
KICK_WIDTH = 20e-9
KICK_START = 3e-6
KICKS = 5
TAIL = 3e-6


def kick_run(rate, tau=TAU, unloaded=0.9, times=None, drops=None):
    """OUT dropping by KICK_DROP, or by each of drops, at each kick and recovering with tau."""
    period = 1 / rate
    moments = times if times is not None else KICK_START + period * np.arange(KICKS)
    time = np.arange(0, moments[-1] + TAIL, STEP / 4)
    share = np.zeros_like(time)
    out = np.full_like(time, unloaded)
    for moment, drop in zip(moments, drops or [KICK_DROP] * len(moments)):
        share[(time >= moment) & (time < moment + KICK_WIDTH)] = 1.0
        after = time >= moment
        out[after] -= drop * np.exp(-(time[after] - moment) / tau)
    return plot_of("Transient Analysis", {"time": time, "v(en)": enable(time), "v(out)": out,
                                          "v(vref)": np.full_like(time, 0.6), "v(share)": share})


def test_kick_rate_dip_and_recovery():
    found = kick.train(kick_run(1e6))
    assert found["rate_mhz"] == pytest.approx(1, rel=1e-3)
    assert found["dip_mv"] == pytest.approx(KICK_DROP * 1e3, rel=0.01)
    assert found["recovery_us"] == pytest.approx(TAU * math.log(KICK_DROP / 2e-3) * 1e6, rel=0.01)
    assert found["error_mv"] < 1e-6


def test_kick_error_of_a_fast_train():
    rate = 10e6
    found = kick.train(kick_run(rate))
    single = KICK_DROP * math.exp(-1 / rate / TAU)
    # the residue of every earlier kick adds up ahead of the last one, read LEAD before it
    residue = sum(single * math.exp(-count / rate / TAU) for count in range(KICKS - 1))
    assert found["error_mv"] == pytest.approx(residue * math.exp(kick.LEAD / TAU) * 1e3, rel=0.01)
    assert found["dip_mv"] > KICK_DROP * 1e3


def test_kick_highest_rate():
    trains = [{"rate_mhz": rate, "error_mv": error} for rate, error in ((0.1, 0.01), (1, 0.5), (5, 3.0), (10, 1.0))]
    assert kick.highest_rate(trains) == 1
    assert kick.highest_rate(trains[::-1]) == 1
    assert math.isnan(kick.highest_rate([{"rate_mhz": 0.1, "error_mv": 2.5}]))
    assert math.isnan(kick.highest_rate([{"rate_mhz": 0.1, "error_mv": float("nan")}, {"rate_mhz": 1, "error_mv": 0.1}]))


@pytest.mark.parametrize("drops", [(0.12, 0.1, 0.1, 0.1, 0.08), (0.08, 0.1, 0.1, 0.1, 0.12), (0.1, 0.1, 0.12, 0.08, 0.1)],
                         ids=["first", "last", "middle"])
def test_kick_dip_is_the_deepest_kick(drops):
    found = kick.train(kick_run(1e6, drops=list(drops)))
    assert found["dip_mv"] == pytest.approx(120, rel=0.01)


@pytest.mark.parametrize("errors", [(1.5e-3, 0.7e-3), (0.7e-3, 1.5e-3)], ids=["early", "late"])
def test_kick_error_is_the_worst_ahead_of_a_kick(errors):
    chosen = kick_run(1e6)
    time, out = chosen.vectors["time"], chosen.vectors["v(out)"]
    for moment, error in zip(KICK_START + np.array([1e-6, 3e-6]), errors):
        out[(time > moment - 50e-9) & (time < moment)] += error
    assert kick.train(chosen)["error_mv"] == pytest.approx(1.5, rel=1e-3)


def test_kick_refuses_a_train_that_never_reaches_out():
    with pytest.raises(MeasureError, match="kick 1 at 1 MHz moves OUT by 0 mV"):
        kick.train(kick_run(1e6, drops=[0.0] * KICKS))
    with pytest.raises(MeasureError, match="kick 3 at 1 MHz"):
        kick.train(kick_run(1e6, drops=[0.1, 0.1, 0.0, 0.1, 0.1]))
    with pytest.raises(MeasureError, match="kick 5 at 20 MHz"):
        kick.train(kick_run(20e6, drops=[0.1, 0.1, 0.1, 0.1, 0.005]))


def test_kick_dead_output_is_nan():
    found = kick.train(kick_run(1e6, unloaded=0.0))
    assert math.isnan(found["dip_mv"]) and math.isnan(found["recovery_us"]) and math.isnan(found["error_mv"])


def test_kick_never_back_is_nan():
    chosen = kick_run(1e6)
    chosen.vectors["v(out)"][chosen.vectors["time"] > KICK_START + 4e-6] -= 0.01
    assert math.isnan(kick.train(chosen)["recovery_us"])


def test_kick_refuses_a_wrong_train():
    with pytest.raises(MeasureError, match="evenly spaced"):
        kick.train(kick_run(1e6, times=np.array([3e-6, 4e-6, 5.5e-6])))
    with pytest.raises(MeasureError, match="train of kicks"):
        kick.train(kick_run(1e6, times=np.array([3e-6])))
    chosen = kick_run(1e6)
    chosen.vectors["v(en)"] = np.where(chosen.vectors["time"] > KICK_START - 0.1e-6, VDD, 0.0)
    with pytest.raises(MeasureError, match="ahead of the kicks"):
        kick.train(chosen)


def test_kick_refuses_rates_out_of_order():
    with pytest.raises(MeasureError, match="slowest rate to the fastest"):
        kick.figures([kick_run(2e6), kick_run(1e6)])
    with pytest.raises(MeasureError, match="no transient run"):
        kick.figures([])


def test_kick_prints_one_value_a_rate(monkeypatch, capsys, tmp_path):
    plots = [kick_run(rate) for rate in (1e6, 5e6, 20e6)]
    monkeypatch.setattr(kick.raw, "read_raw", lambda path: plots)
    monkeypatch.setattr(sys, "argv", ["kick", str(tmp_path)])
    kick.main()
    lines = capsys.readouterr().out.splitlines()
    assert "kick figures by rate, in order: 1, 5, 20 MHz" in lines
    for name in ("kick_dip_mv", "kick_recovery_us", "kick_error_mv"):
        assert sum(line.startswith(f"{name} = ") for line in lines) == 3
    assert "kick_rate_max_mhz = 5" in lines
