"""Bias start-up after power-up, after EN rises and after a supply dip."""

import numpy as np

from measure import MeasureError, NotSettled, transient
from measure.benches.burst import GAIN, start_overshoot
from measure.benches.common import run, vectors

# Every PMOS of the core is a pbias unit, so its supply current is a fixed multiple of the bias current.
DESIGN_CURRENT = 140e-6
# iref_ratio is refused unless the forced operating point draws at least half the design current.
LEAST_REFERENCE = 0.5 * DESIGN_CURRENT
SETTLE_SHARE = 0.1
END_WINDOW = 0.2e-6
# The start net is a port of the core's bias and clamp, so it has this name in the schematic and the extraction.
START_GATE = "v(xcore.start)"
# The power-up is judged from the supply's floor on, since below it the pair has no headroom and OUT follows VDD.
# A corner whose supply is the floor itself is judged from just short of its level.
SUPPLY_FLOOR = 1.62
FLOOR_SHARE = 0.999
# VDD - OUT is read from this share of the supply's level on, since both start at 0 V.
MARGIN_FROM = 0.1
STARTS = ("power-up with EN high, from VDD reaching 1.62 V", "EN rising after the supply", "supply dip with EN high")


def starts(time, supply, enable):
    """(trigger, end) of each start: the supply ramp, EN rising after it, and the supply's return from a dip."""
    level = float(supply.max())
    rises = transient.crossings(time, supply, 0.9 * level, "rise")
    # End the second start where the dip begins, so the window holds no falling supply.
    dips = transient.crossings(time, supply, 0.999 * level, "fall")
    enable_rises = transient.crossings(time, enable, 0.5 * level, "rise")
    enable_falls = transient.crossings(time, enable, 0.5 * level, "fall")
    if len(rises) != 2 or len(dips) != 1 or len(enable_falls) != 1:
        raise MeasureError("expected a supply ramp, one dip and one EN fall")
    later = [moment for moment in enable_rises if rises[0] + 1e-6 < moment < dips[0]]
    if len(later) != 1 or not rises[0] < enable_falls[0] < later[0]:
        raise MeasureError("expected one EN fall and one EN rise between the supply ramp and the dip")
    return [(rises[0], enable_falls[0]), (later[0], dips[0]), (rises[1], float(time[-1]))]


def floor_time(time, supply):
    """First moment the supply reaches SUPPLY_FLOOR, or FLOOR_SHARE of its level where that is lower."""
    level = float(supply.max())
    moments = transient.crossings(time, supply, min(SUPPLY_FLOOR, FLOOR_SHARE * level), "rise")
    if moments.size == 0:
        raise MeasureError("the supply never reaches its floor")
    return float(moments[0])


def out_windows(time, supply, enable):
    """(start, end) over which OUT is watched in each start: from the supply's floor, from EN rising, and from the supply's return."""
    (_, first_end), (later, second_end), (_, third_end) = starts(time, supply, enable)
    floor = floor_time(time, supply)
    if not floor < first_end:
        raise MeasureError("EN falls before the supply reaches its floor")

    # Begin at the dip's bottom, so that a kick while the supply falls is not counted.
    level = float(supply.max())
    dip = transient.crossings(time, supply, 0.999 * level, "fall")[0]
    low = transient.minimum(time, supply, dip, third_end)
    back = [moment for moment in transient.crossings(time, supply, low + 0.1 * (level - low), "rise") if moment > dip]
    if not back:
        raise MeasureError("the supply does not return after its dip")
    return [(floor, first_end), (later, second_end), (back[0], third_end)]


def powerup(time, supply, out):
    """Peak of OUT in V before the supply's floor, the supply in V at that peak, and the least VDD - OUT in mV."""
    floor = floor_time(time, supply)
    before = time <= floor
    peak = int(np.argmax(np.where(before, out, -np.inf)))
    counted = before & (supply >= MARGIN_FROM * float(supply.max()))
    if not counted.any():
        raise MeasureError("the supply ramp holds no samples between a tenth of its level and its floor")
    margin = float(np.min(supply[counted] - out[counted]))
    return float(out[peak]), float(supply[peak]), margin * 1e3


def figures(chosen):
    time, enable, supply, forced, started, out, vref = vectors(chosen, "time", "v(en)", "v(vdd)", "iforced", "i(vcore_op)",
                                                               "v(out)", "v(vref)")
    if START_GATE not in chosen.vectors:
        raise MeasureError(f"expected {START_GATE} in the plot")
    gate = chosen.vectors[START_GATE]
    reference = -transient.average(time, forced, float(time[0]), float(time[-1]))
    found = {"icore_ua": [reference * 1e6], "iref_ratio": [], "t_start_us": [], "start_gate_mv": [], "overshoot_mv": []}
    for trigger, end in starts(time, supply, enable):
        current = -transient.average(time, started, end - END_WINDOW, end)
        ratio = current / reference if reference >= LEAST_REFERENCE else float("nan")
        found["iref_ratio"].append(ratio)
        try:
            if current <= 0:
                raise NotSettled("the started core draws no current")
            settle = transient.settling_time(time, -started, trigger, end, SETTLE_SHARE * current,
                                             reference, 0.02 * reference)
        except NotSettled:
            settle = float("nan")
        found["t_start_us"].append(settle * 1e6)

        # injection gate once started
        found["start_gate_mv"].append(transient.average(time, gate, end - END_WINDOW, end) * 1e3)

    # overshoot of OUT
    for start, end in out_windows(time, supply, enable):
        target = GAIN * transient.value_at(time, vref, end)
        found["overshoot_mv"].append(start_overshoot(time, out, start, end, target))

    # excursion below the supply's floor
    found["powerup_peak_v"], found["powerup_peak_vdd_v"], found["powerup_margin_mv"] = powerup(time, supply, out)
    return found


def main():
    print(f"overshoot_mv starts, in order: {', '.join(STARTS)}")
    run("startup.raw", "Transient Analysis", figures)


if __name__ == "__main__":
    main()
