"""Model bench and long-record measures on waveforms with known answers."""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.benches import model, records
from measure.raw import Plot

STEP = 0.5e-9


def plot_of(kind, columns):
    first = next(iter(columns.values()))
    return Plot("test", kind, "real", list(columns), len(first), columns)


def ramp(time, start, stop, low, high):
    """Straight ramp from low to high between start and stop, flat on both sides."""
    return low + (high - low) * np.clip((time - start) / (stop - start), 0, 1)


# gain-bandwidth product

def two_pole(freq, gain, first, second):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def test_gbw_read_on_the_slope():
    freq = np.logspace(0, 9, 181)
    product, where = model.gain_bandwidth(freq, two_pole(freq, 1e4, 500, 50e6))
    assert product == pytest.approx(5e6, rel=0.02)
    assert 500 < where < 50e6


def test_gbw_follows_the_first_pole():
    freq = np.logspace(0, 9, 181)
    low, _ = model.gain_bandwidth(freq, two_pole(freq, 1e4, 250, 50e6))
    high, _ = model.gain_bandwidth(freq, two_pole(freq, 1e4, 500, 50e6))
    assert high / low == pytest.approx(2, rel=0.02)


def test_gbw_refuses_a_flat_gain():
    freq = np.logspace(0, 9, 181)
    with pytest.raises(MeasureError, match="end of the sweep"):
        model.gain_bandwidth(freq, np.full(freq.size, 100, dtype=complex))


# slew

def test_steepest_slope_of_each_edge():
    time = np.arange(0, 3e-6, STEP)
    rising = ramp(time, 1e-6, 1.2e-6, 0.0, 1.0)
    assert model.steepest(time, rising, (0.5e-6, 2e-6), "rise") == pytest.approx(5e6, rel=0.01)
    falling = 1.0 - rising
    assert model.steepest(time, falling, (0.5e-6, 2e-6), "fall") == pytest.approx(5e6, rel=0.01)


@pytest.mark.parametrize("order", [(5e6, 2e6), (2e6, 5e6)])
def test_steepest_picks_the_faster_ramp_in_either_order(order):
    time = np.arange(0, 4e-6, STEP)
    first, second = order
    out = ramp(time, 1e-6, 1e-6 + 0.5 / first, 0.0, 0.5) + ramp(time, 2e-6, 2e-6 + 0.5 / second, 0.0, 0.5)
    assert model.steepest(time, out, (0.5e-6, 3.5e-6), "rise") == pytest.approx(5e6, rel=0.01)


def test_steepest_refuses_the_wrong_edge():
    time = np.arange(0, 3e-6, STEP)
    falling = ramp(time, 1e-6, 1.2e-6, 1.0, 0.0)
    with pytest.raises(MeasureError, match="never rises"):
        model.steepest(time, falling, (0.5e-6, 2e-6), "rise")


def test_mid_swing_current_of_each_edge():
    time = np.arange(10e-6, 16e-6, STEP)
    window = (13e-6, 15e-6)

    # 0.45 to 0.9 V in 100 ns with 45 uA into the rail
    out = ramp(time, 13.1e-6, 13.2e-6, 0.45, 0.9)
    rail = np.where((time > 13.1e-6) & (time < 13.2e-6), 45e-6, 0.0)
    slope, current = model.mid_swing(time, out, rail, window, 90e3, 2.8e-12, "rise")
    assert slope == pytest.approx(4.5e6, rel=0.01)
    assert current == pytest.approx(45e-6 + 0.675 / 90e3 + 2.8e-12 * 4.5e6, rel=0.01)

    # the same fall, where the divider helps the output stage
    slope, current = model.mid_swing(time, 1.35 - out, -rail, window, 90e3, 2.8e-12, "fall")
    assert slope == pytest.approx(4.5e6, rel=0.01)
    assert current == pytest.approx(45e-6 - 0.675 / 90e3 + 2.8e-12 * 4.5e6, rel=0.01)


def test_mid_swing_refuses_a_missing_edge():
    time = np.arange(10e-6, 16e-6, STEP)
    out = ramp(time, 13.1e-6, 13.2e-6, 0.9, 0.45)
    with pytest.raises(MeasureError):
        model.mid_swing(time, out, np.zeros_like(time), (13e-6, 15e-6), 90e3, 2.8e-12, "rise")


# small step

def test_step_settling_and_overshoot():
    time = np.arange(4e-6, 8.1e-6, STEP)
    tau = 30e-9
    out = 0.9 + 0.1 * np.where(time > 5e-6, 1 - np.exp(-(time - 5e-6) / tau), 0)
    settle, overshoot = model.step_response(time, out, (5e-6, 8e-6), 0.1)
    assert settle == pytest.approx(tau * math.log(0.1 / model.SETTLE_BAND), rel=0.02)
    assert overshoot == pytest.approx(0, abs=0.01)

    # a 2 mV bump after the step reads as 2 % overshoot
    bumped = out + 2e-3 * np.exp(-(((time - 5.3e-6) / 20e-9) ** 2))
    assert model.step_response(time, bumped, (5e-6, 8e-6), 0.1)[1] == pytest.approx(2, rel=0.05)


def test_step_that_stops_halfway_fails():
    time = np.arange(4e-6, 8.1e-6, STEP)
    out = 0.9 + 0.05 * np.clip((time - 5e-6) / 0.1e-6, 0, 1)
    with pytest.raises(MeasureError, match="did not settle"):
        model.step_response(time, out, (5e-6, 8e-6), 0.1)


# deck copies

@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name.lower()).write_text("* stand-in\n")
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path


def test_copy_takes_the_corner_supply_and_its_own_raw_name(run_folder):
    text = model.compose("steps.sp", "model_steps", model.MODEL_LEVELS, {"gbw": 6e6}).read_text()
    assert ".param vdd=" not in text
    assert "hulra_blocks.spice" not in text
    assert "write model_steps.raw " in text
    assert text.index("signoff_header") < text.index(".param gbw=6e+06") < text.index("hulra_model.spice")


def test_copy_drops_the_defaults_that_params_replace(run_folder):
    params = {"on_time": 1e-6, "off_time": 5e-6, "bursts": 3}
    text = model.compose("long_bursts.sp", "record", model.MODEL_LEVELS, params).read_text()
    assert ".param on_time=2u" not in text
    assert ".param on_time=1e-06" in text


def test_copy_of_a_deck_without_a_raw_file_fails(run_folder, tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "silent.sp").write_text("Silent deck\n.tran 1n 1u\n.end\n")
    monkeypatch.setattr(model, "ROOT", root)
    with pytest.raises(MeasureError, match="writes no raw file"):
        model.compose("silent.sp", "silent", model.MODEL_LEVELS)


# long records

def test_burst_record_figures():
    time = np.arange(0, 20e-6, 1e-9)
    enable = np.zeros_like(time)
    pulses = [(2e-6, 6e-6), (10e-6, 14e-6)]
    for rise, fall in pulses:
        enable[(time >= rise) & (time < fall)] = 1.8

    # first burst from 0 V, then a warm start from the 40 mV that the rail lost while off
    # The rail drops 10 ns after EN falls, as it does behind the switches, so the edge is not on a sample.
    tau = 50e-9
    out = np.zeros_like(time)
    first = (time >= 2e-6) & (time < 10e-6)
    out[first] = 0.9 * (1 - np.exp(-(time[first] - 2e-6) / tau))
    out[(time >= 6.01e-6) & (time < 10e-6)] = 0.86
    warm = time >= 10e-6
    out[warm] = 0.9 - 0.04 * np.exp(-(time[warm] - 10e-6) / tau)
    chosen = plot_of("Transient Analysis", {"time": time, "v(en)": enable, "v(out)": out, "v(vref)": np.full_like(time, 0.6)})

    found = records.burst_figures(chosen)
    assert found["t_wake"][0] == pytest.approx(tau * math.log(0.9 / records.BAND), rel=0.02)
    assert found["t_wake"][1] == pytest.approx(tau * math.log(0.04 / records.BAND), rel=0.02)
    assert found["start"][1] == pytest.approx(0.86, abs=1e-3)
    assert np.all(found["error"] < 1e-3)


def test_burst_record_needs_a_train():
    time = np.arange(0, 20e-6, 1e-9)
    chosen = plot_of("Transient Analysis", {"time": time, "v(en)": np.zeros_like(time), "v(out)": np.zeros_like(time),
                                            "v(vref)": np.full_like(time, 0.6)})
    with pytest.raises(MeasureError, match="train of EN pulses"):
        records.burst_figures(chosen)


def test_ramp_ready_supply():
    time = np.linspace(0, 1.2e-3, 12001)
    vdd = np.clip(time / 1e-3, 0, 1) * 1.8
    out = np.where(vdd > 1.3, 0.9, 0.5 * vdd)
    chosen = plot_of("Transient Analysis", {"time": time, "v(vdd)": vdd, "v(out)": out, "v(vref)": np.full_like(time, 0.6)})
    found = records.ramp_figures(chosen)
    assert found["ready_v"] == pytest.approx(1.3, abs=0.01)
    assert found["peak_mv"] == pytest.approx(0, abs=0.1)


def test_ramp_that_never_settles_fails():
    time = np.linspace(0, 1.2e-3, 12001)
    vdd = np.clip(time / 1e-3, 0, 1) * 1.8
    chosen = plot_of("Transient Analysis", {"time": time, "v(vdd)": vdd, "v(out)": 0.4 * vdd, "v(vref)": np.full_like(time, 0.6)})
    with pytest.raises(MeasureError, match="never settles"):
        records.ramp_figures(chosen)


def miller_plot(freq, current):
    columns = {"frequency": np.array(freq, dtype=complex), "i(vcc)": np.array(current, dtype=complex)}
    return Plot("test", "AC Analysis", "complex", list(columns), len(freq), columns)


def test_miller_capacitance_from_one_point():
    omega = 2 * np.pi * 10e3
    chosen = miller_plot([10e3], [-1j * omega * 2.8e-12])
    assert model.miller_capacitance(chosen) == pytest.approx(2.8e-12, rel=1e-9)


def test_miller_capacitance_refuses_a_sweep_or_a_far_value():
    omega = 2 * np.pi * 10e3
    with pytest.raises(MeasureError, match="exactly one frequency"):
        model.miller_capacitance(miller_plot([10e3, 20e3], [1j * omega * 2.8e-12] * 2))
    with pytest.raises(MeasureError, match="far from"):
        model.miller_capacitance(miller_plot([10e3], [1j * omega * 28e-12]))
