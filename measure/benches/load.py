"""Load range figures."""

import math

import numpy as np

from measure import MeasureError, ac, raw, transient
from measure.benches.burst import EXPECTED_BAND, GAIN
from measure.benches.common import folder, report, vectors

# ends of the load range in uA, positive into OUT
SOURCING_END = -30.0
SINKING_END = 100.0
# A level is a plateau of the load within this many uA of its extreme.
LOAD_TOLERANCE = 0.01
REFERENCE_WINDOW = 0.3e-6
LEVEL_WINDOW = 0.5e-6
# An operating point further than this from the transient at the same load was solved into another state.
OPERATING_BAND = 2e-3


def levels(time, load):
    """(start, plateau_end, level) of each load pulse: where it leaves zero, where its plateau ends, its value in uA."""
    time, load = np.asarray(time, dtype=float), np.asarray(load, dtype=float)
    loaded = np.abs(load) > LOAD_TOLERANCE
    edges = np.diff(loaded.astype(int))
    starts, ends = np.nonzero(edges == 1)[0] + 1, np.nonzero(edges == -1)[0] + 1
    if loaded[0] or loaded[-1] or len(starts) != len(ends):
        raise MeasureError("every load pulse must start and end at no load inside the run")
    found = []
    for start, end in zip(starts, ends):
        pulse = load[start:end]
        level = float(pulse[np.argmax(np.abs(pulse))])
        plateau = np.nonzero(np.abs(pulse - level) <= LOAD_TOLERANCE)[0]
        found.append((float(time[start - 1]), float(time[start + plateau[-1]]), level))
    if not found:
        raise MeasureError("the load never leaves zero")
    values = [level for _, _, level in found]
    if abs(min(values) - SOURCING_END) > LOAD_TOLERANCE or abs(max(values) - SINKING_END) > LOAD_TOLERANCE:
        raise MeasureError(f"the load steps span {min(values):g} to {max(values):g} uA, not the range "
                           f"{SOURCING_END:g} to {SINKING_END:g} uA")
    return found


def shifts(chosen):
    """Shift of OUT in mV at each load level, and OUT's mean and peak-to-peak at each level, keyed by the level in uA."""
    time, enable, out, vref, load = vectors(chosen, "time", "v(en)", "v(out)", "v(vref)", "v(load)")
    enable_rise = transient.crossings(time, enable, 0.5 * float(enable.max()), "rise")
    if len(enable_rise) != 1:
        raise MeasureError(f"expected one EN rise, found {len(enable_rise)}")
    shift, loaded = {}, {}
    for start, plateau_end, level in levels(time, load):
        if start - REFERENCE_WINDOW < enable_rise[0]:
            raise MeasureError(f"the load step to {level:g} uA comes before the buffer has started")
        if plateau_end - LEVEL_WINDOW < start:
            raise MeasureError(f"the load plateau at {level:g} uA is shorter than {LEVEL_WINDOW * 1e6:g} us")
        if level in shift:
            raise MeasureError(f"the load level {level:g} uA appears twice")

        # Refuse a dead output
        reference = transient.average(time, out, start - REFERENCE_WINDOW, start)
        target = GAIN * transient.value_at(time, vref, start)
        if abs(reference - target) > EXPECTED_BAND:
            print(f"load {level:g} uA: unloaded OUT {reference:.4f} V is not within {EXPECTED_BAND * 1e3:g} mV "
                  f"of {target:.4f} V")
            shift[level], loaded[level] = float("nan"), (float("nan"), float("nan"))
            continue

        # Read the settled shift
        begin = plateau_end - LEVEL_WINDOW
        shift[level] = transient.excursion(time, out, begin, plateau_end, reference) * 1e3
        spread = transient.maximum(time, out, begin, plateau_end) - transient.minimum(time, out, begin, plateau_end)
        loaded[level] = (transient.average(time, out, begin, plateau_end), spread)
    return shift, loaded


def probe_groups(plots):
    """(operating point, voltage run, current run) for each end, in the order the deck wrote them."""
    points = [plot for plot in plots if plot.plotname.lower() == "operating point"]
    sweeps = [plot for plot in plots if plot.plotname.lower() == "ac analysis"]
    if len(points) != 2 or len(sweeps) != 4:
        raise MeasureError(f"expected 2 operating points and 4 AC runs, found {len(points)} and {len(sweeps)}")
    groups = [(points[0], sweeps[0], sweeps[1]), (points[1], sweeps[2], sweeps[3])]

    # Check the ends and the probe runs
    for (point, voltage_run, current_run), end in zip(groups, (SOURCING_END, SINKING_END)):
        level = float(raw.vector(point, "v(load)")[0].real)
        if abs(level - end) > LOAD_TOLERANCE:
            raise MeasureError(f"the probe at {level:g} uA should be at {end:g} uA (sourcing end first)")
        for sweep, injected in ((voltage_run, 1), (current_run, 0)):
            across = raw.vector(sweep, "v(inn)") - raw.vector(sweep, "v(fb)")
            if not np.allclose(across, injected, atol=1e-6):
                raise MeasureError(f"the probe at {end:g} uA has its voltage and current runs out of order")
    return groups


def phase_margin(point, voltage_run, current_run, settled):
    """Phase margin in degrees of the loop at one operating point, nan unless that point is the working state.

    settled is OUT's mean and peak-to-peak in the transient at the same load. The operating point must match
    the mean where the transient is steady; where it oscillates, the mean is not the equilibrium, and the point
    is held to 1.5 VREF only.
    """
    out, vref, level = (float(raw.vector(point, name)[0].real) for name in ("v(out)", "v(vref)", "v(load)"))
    mean, spread = settled
    if not math.isfinite(mean):
        print(f"probe at {level:g} uA: the transient gives no working state to check the operating point against")
        return float("nan")
    if spread <= OPERATING_BAND and abs(out - mean) > OPERATING_BAND:
        print(f"probe at {level:g} uA: operating point OUT {out:.4f} V is not the transient's {mean:.4f} V")
        return float("nan")
    if spread > OPERATING_BAND:
        print(f"probe at {level:g} uA: the transient swings {spread * 1e3:.3g} mV peak to peak, so the operating "
              "point is checked against 1.5 VREF only")
    if abs(out - GAIN * vref) > EXPECTED_BAND:
        print(f"probe at {level:g} uA: OUT {out:.4f} V is not within {EXPECTED_BAND * 1e3:g} mV of {GAIN * vref:.4f} V")
        return float("nan")
    freq, feedback = vectors(voltage_run, "frequency", "v(fb)")
    loop = ac.tian_loop_gain(feedback, raw.vector(current_run, "i(vinj)"))
    try:
        margin, crossover, _ = ac.phase_margin(freq.real, loop)
    except MeasureError as error:
        print(f"probe at {level:g} uA: {error}")
        return float("nan")
    print(f"probe at {level:g} uA: crossover {crossover / 1e6:.3f} MHz")
    return margin


def figures(plots):
    transients = [plot for plot in plots if plot.plotname.lower() == "transient analysis"]
    if len(transients) != 1:
        raise MeasureError(f"expected one transient run, found {len(transients)}")
    shift, loaded = shifts(transients[0])
    margins = [phase_margin(point, voltage_run, current_run, loaded[end])
               for (point, voltage_run, current_run), end in zip(probe_groups(plots), (SOURCING_END, SINKING_END))]
    return {"load_shift_mv": shift, "pm_deg": margins}


def main(file_name="load.raw"):
    found = figures(raw.read_raw(folder() / file_name))
    order = ", ".join(f"{level:g}" for level in found["load_shift_mv"])
    print(f"load_shift_mv levels, in order, uA into OUT (negative is sourced): {order}")
    print(f"pm_deg ends, in order: {-SOURCING_END:g} uA sourced, {SINKING_END:g} uA sunk")
    for value in found["load_shift_mv"].values():
        report("load_shift_mv", value)
    for value in found["pm_deg"]:
        report("pm_deg", value)


if __name__ == "__main__":
    main()
