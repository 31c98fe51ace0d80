"""Enable bench script on waveforms with known answers."""

import math
import sys

import numpy as np
import pytest

from measure import MeasureError
from measure.benches import common, enable
from measure.raw import Plot

STEP = 0.5e-9
EDGE = 1e-9
VDD = 1.8
TAU = 50e-9
# Each response follows its EN edge by LAG and a spike lasts SPIKE.
LAG = 20e-9
SPIKE = 0.4e-6
GAPS = (3e-9, 10e-9, 30e-9, 100e-9, 300e-9)
PULSES = (30e-9, 50e-9, 100e-9, 200e-9)
# the peak of each case above 0.9 V, and the step of the held Miller voltage in each case
GAP_PEAKS = (10e-3, 20e-3, 30e-3, 40e-3, 50e-3)
PULSE_PEAKS = (45e-3, 35e-3, 25e-3, 15e-3)
GAP_SHIFTS = (-10e-3, -20e-3, -30e-3, 5e-3, 2e-3)
PULSE_SHIFTS = (-220e-3, -150e-3, -90e-3, -40e-3)
# The rail floats this high while the buffer is off, and the first pulse alone lifts it to 0.96 V for a while.
OFF_LEVEL = 0.905
PULSE_BUMPS = (60e-3, 0.0, 0.0, 0.0)
HELD = -0.3


def sequence(gaps=GAPS, pulses=PULSES, off_time=1e-6):
    """EN high intervals (start of the rising edge, start of the falling edge), as the bench drives them."""
    intervals = [(3e-6, 5e-6)]
    fall = 5e-6
    for gap in gaps:
        intervals.append((fall + gap, fall + gap + 1.6e-6))
        fall = intervals[-1][1]
    for pulse in pulses:
        rise = fall + off_time
        intervals.append((rise, rise + pulse))
        intervals.append((rise + pulse + off_time, rise + pulse + off_time + 1.6e-6))
        fall = intervals[-1][1]
    return intervals


def enable_level(time, intervals):
    corners_time, corners_level = [0.0], [0.0]
    for rise, fall in intervals:
        corners_time += [rise, rise + EDGE, fall, fall + EDGE]
        corners_level += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners_time, corners_level)


def first_order(time, moves, begin=0.0):
    """A waveform from begin, approaching the level of each (moment, level) with TAU from that moment on."""
    out = np.full_like(time, begin)
    value = begin
    for (moment, level), (end, _) in zip(moves, list(moves[1:]) + [(np.inf, None)]):
        inside = (time >= moment) & (time < end)
        out[inside] = level + (value - level) * np.exp(-(time[inside] - moment) / TAU)
        value = level + (value - level) * math.exp(-(end - moment) / TAU) if math.isfinite(end) else level
    return out


def steps(time, changes, begin):
    """A waveform from begin that steps by each (moment, change)."""
    level = np.full_like(time, begin)
    for moment, change in changes:
        level[time >= moment] += change
    return level


def responses():
    """OUT's moves and the held Miller voltage's steps for the bench's sequence, each timed from an edge's midpoint.

    Each gap spikes OUT by its peak and steps the Miller voltage. Each pulse steps the Miller voltage and may bump
    the floating rail, and the full start after it spikes OUT and steps the Miller voltage half back.
    """
    middle = [(rise + EDGE / 2, fall + EDGE / 2) for rise, fall in sequence()]
    moves, changes = [(middle[0][0] + LAG, 0.9)], []
    for index, peak in enumerate(GAP_PEAKS):
        fall = middle[index][1]
        moves += [(fall + LAG, 0.9 + peak), (fall + LAG + SPIKE, 0.9)]
        changes.append((fall + LAG, GAP_SHIFTS[index]))
    moves.append((middle[len(GAPS)][1] + LAG, OFF_LEVEL))
    for index, peak in enumerate(PULSE_PEAKS):
        (pulse, _), (start, stop) = middle[len(GAPS) + 1 + 2 * index], middle[len(GAPS) + 2 + 2 * index]
        if PULSE_BUMPS[index]:
            moves += [(pulse + LAG, 0.9 + PULSE_BUMPS[index]), (pulse + LAG + SPIKE, OFF_LEVEL)]
        moves += [(start + LAG, 0.9 + peak), (start + LAG + SPIKE, 0.9), (stop + LAG, OFF_LEVEL)]
        changes += [(pulse + LAG, PULSE_SHIFTS[index]), (start + LAG, -PULSE_SHIFTS[index] / 2)]
    return moves, changes


def enable_plot(intervals=None, out=None):
    """The enable bench's vectors, with EN driven through intervals and the responses of the bench's sequence."""
    intervals = intervals or sequence()
    time = np.arange(0, intervals[-1][1] + 0.6e-6, STEP)
    moves, changes = responses()
    rail = first_order(time, moves) if out is None else out(time)
    columns = {"time": time, "v(en)": enable_level(time, intervals), "v(out)": rail,
               "v(vref)": np.full_like(time, 0.6), enable.MILLER_NODE: rail + steps(time, changes, HELD)}
    return Plot("test", "Transient Analysis", "real", list(columns), len(time), columns)


def wake(peak, lag):
    """Wake-up in us of a spike of peak that starts lag after its EN rise."""
    return (lag + SPIKE + TAU * math.log(peak / 2e-3)) * 1e6


def test_enable_figures_of_every_case():
    found = enable.figures(enable_plot())

    # A pulse's case is read from the pulse on, above the rail held high, the higher of OUT at the pulse and the
    # final value.
    pulse_peaks = [(0.9 + max(peak, bump) - OFF_LEVEL) * 1e3 for peak, bump in zip(PULSE_PEAKS, PULSE_BUMPS)]
    peaks = [peak * 1e3 for peak in GAP_PEAKS] + pulse_peaks
    assert found["overshoot_mv"] == pytest.approx(peaks, rel=0.01)

    # A gap's wake-up counts from the EN rise that ends it, and a pulse's from its full start.
    wakes = [wake(peak, LAG - gap) for peak, gap in zip(GAP_PEAKS, GAPS)] + [wake(peak, LAG) for peak in PULSE_PEAKS]
    assert found["t_wake_us"] == pytest.approx(wakes, rel=0.01)

    shifts = [shift * 1e3 for shift in GAP_SHIFTS + PULSE_SHIFTS]
    assert found["miller_shift_mv"] == pytest.approx(shifts, rel=1e-6)


def test_enable_quiet_buffer_reads_zero():
    found = enable.figures(enable_plot(out=lambda time: np.where(time > 3.2e-6, 0.9, 0.0)))
    assert found["overshoot_mv"] == pytest.approx([0] * 9, abs=1e-9)
    assert found["t_wake_us"] == pytest.approx([0] * 9, abs=1e-9)


def test_enable_dead_output_is_nan():
    found = enable.figures(enable_plot(out=np.zeros_like))
    assert all(math.isnan(value) for value in found["overshoot_mv"] + found["t_wake_us"])
    assert len(found["miller_shift_mv"]) == 9


@pytest.mark.parametrize("intervals, message", [
    (sequence(gaps=GAPS[:4]), "expected 14 EN rises"),
    (sequence(pulses=PULSES + (400e-9,)), "expected 14 EN rises"),
    (sequence(gaps=(3e-9, 10e-9, 50e-9, 100e-9, 300e-9)), "at gap 3"),
    (sequence(gaps=GAPS[::-1]), "at gap 1"),
    (sequence(pulses=PULSES[::-1]), "at pulse 1"),
    (sequence(off_time=0.5e-6), "off interval before pulse 1"),
], ids=["four_gaps", "five_pulses", "wrong_gap", "gaps_reversed", "pulses_reversed", "short_off"])
def test_enable_refuses_edges_off_the_sequence(intervals, message):
    with pytest.raises(MeasureError, match=message):
        enable.figures(enable_plot(intervals))


def test_enable_refuses_en_that_starts_high():
    chosen = enable_plot()
    chosen.vectors["v(en)"][:10] = VDD
    with pytest.raises(MeasureError):
        enable.figures(chosen)


@pytest.mark.parametrize("missing", ["v(out)", enable.MILLER_NODE])
def test_enable_refuses_a_missing_vector(missing):
    chosen = enable_plot()
    del chosen.vectors[missing]
    with pytest.raises(MeasureError):
        enable.figures(chosen)


def test_enable_prints_one_value_a_case(monkeypatch, capsys, tmp_path):
    chosen = enable_plot()
    monkeypatch.setattr(common.raw, "read_plot", lambda path, plotname: chosen)
    monkeypatch.setattr(sys, "argv", ["enable", str(tmp_path)])
    enable.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ("enable cases, in order: EN low for 3 ns while running, EN low for 10 ns while running, "
                        "EN low for 30 ns while running, EN low for 100 ns while running, "
                        "EN low for 300 ns while running, EN high for 30 ns while off, EN high for 50 ns while off, "
                        "EN high for 100 ns while off, EN high for 200 ns while off")
    names = [line.split(" = ")[0] for line in lines[1:]]
    assert names == ["overshoot_mv"] * 9 + ["t_wake_us"] * 9 + ["miller_shift_mv"] * 9
