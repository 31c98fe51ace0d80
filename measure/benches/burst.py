"""Wake-up and burst figures."""

from measure import MeasureError, NotSettled, transient
from measure.benches.common import run, vectors

GAIN = 1.5
BAND = 2e-3
# t_wake is refused unless OUT settles within this of 1.5 VREF, so a dead output can't pass.
EXPECTED_BAND = 15e-3
CHECK_DELAY = 1.5e-6
# The bench starts bursts 1 and 2 from a 0 V rail, burst 3 from the rail left floating, and burst 4 from the level
# that a long power-down leaves, with cc_in emptied.
KINDS = ("cold", "cold", "warm", "long")
COLD_LIMIT = 50e-3
# A warm start is refused when the rail has lost more than this while off.
WARM_LIMIT = 50e-3
# The bench holds the rail at this level before burst 4, which must start within LONG_LIMIT of it.
LONG_LEVEL = 0.99
LONG_LIMIT = 50e-3
DROOP_DELAY = 0.5e-6
FINAL_WINDOW = 0.1e-6
# OUT and VREF are read this long before an EN edge, ahead of the edge's 1 ns ramp.
EDGE_LEAD = 2e-9
OFF_STEP_DELAY = 0.5e-6
VREF_WINDOW = 0.5e-6
# The bench's rail switches close above this control level.
SWITCH_LEVEL = 0.5
STARTS = ("burst 1 from 0 V with no charge held", "burst 2 from 0 V with the charge held", "burst 3 warm",
          "burst 4 from 0.99 V after a long power-down with no charge held")
NAMES = ("t_wake_us", "error_mv", "overshoot_mv", "slew_v_per_us", "warm_dip_mv", "hold_droop_mv", "t_wake_warm_us",
         "warm_peak_mv", "t_wake_long_us", "off_step_mv", "vref_start_charge_pc", "vref_stop_charge_pc",
         "vref_start_excursion_mv", "vref_stop_excursion_mv")


def bursts(time, enable):
    level = 0.5 * float(enable.max())
    rises = transient.crossings(time, enable, level, "rise")
    falls = transient.crossings(time, enable, level, "fall")
    if len(rises) != len(KINDS) or len(falls) != len(KINDS) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise MeasureError(f"expected {len(KINDS)} EN pulses, found {len(rises)} rises and {len(falls)} falls")
    return list(zip(rises, falls))


def check_rail_switches(time, pulses, pull, hold):
    """Refuse a run whose rail switches close during a burst, or don't close ahead of bursts 2 and 4."""
    for index, (rise, fall) in enumerate(pulses):
        for name, control in (("pull", pull), ("long", hold)):
            if transient.maximum(time, control, rise, fall + OFF_STEP_DELAY) > SWITCH_LEVEL:
                raise MeasureError(f"the bench's {name} switch closes during burst {index + 1}")
    for name, control, before in (("pull", pull, 1), ("long", hold, 3)):
        if transient.maximum(time, control, pulses[before - 1][1], pulses[before][0]) <= SWITCH_LEVEL:
            raise MeasureError(f"the bench's {name} switch never closes ahead of burst {before + 1}")


def start_overshoot(time, out, start, stop, target):
    """Peak of OUT in mV over [start, stop] above the higher of OUT at start and its final value.

    The final value is OUT's mean over the last FINAL_WINDOW before stop. The figure is nan unless that lies within
    EXPECTED_BAND of target, so an output that never moved can't read as a clean start.
    """
    try:
        return transient.overshoot(time, out, start, stop, FINAL_WINDOW, target, EXPECTED_BAND) * 1e3
    except NotSettled:
        return float("nan")


def wake_time(time, out, rise, fall, target):
    """Settling time in us to BAND of the final value, nan if OUT does not settle near target."""
    try:
        return transient.settling_time(time, out, rise, fall, BAND, target, EXPECTED_BAND) * 1e6
    except NotSettled:
        return float("nan")


def reference_kick(time, vref, supplied, edge):
    """Charge in pC that VREF supplies from just before an EN edge to VREF_WINDOW after it, and its excursion in mV."""
    begin, end = edge - EDGE_LEAD, edge + VREF_WINDOW
    charge = -transient.integral(time, supplied, begin, end)
    swing = transient.excursion(time, vref, begin, end, transient.value_at(time, vref, begin))
    return charge * 1e12, swing * 1e3


def figures(chosen):
    time, enable, out, vref, pull, hold, supplied = vectors(chosen, "time", "v(en)", "v(out)", "v(vref)", "v(pull)",
                                                            "v(long)", "i(vvref)")
    found = {name: [] for name in NAMES}
    pulses = bursts(time, enable)
    check_rail_switches(time, pulses, pull, hold)
    for index, (kind, (rise, fall)) in enumerate(zip(KINDS, pulses)):
        target = GAIN * transient.value_at(time, vref, rise + CHECK_DELAY)
        start = transient.value_at(time, out, rise)
        error = abs(transient.value_at(time, out, rise + CHECK_DELAY) - target) * 1e3
        overshoot = start_overshoot(time, out, rise, fall, target)

        # cold start from 0 V
        # The bench pulls the rail to 0 V just before each cold start, so a rail that has left 0 V was driven by
        # the buffer while off. The start's figures are then nan, which fails their rows.
        if kind == "cold":
            if abs(start) > COLD_LIMIT:
                print(f"burst {index + 1} starts from {start:.4g} V, not from 0 V")
                found["t_wake_us"].append(float("nan"))
                found["slew_v_per_us"].append(float("nan"))
                overshoot = float("nan")
            else:
                found["t_wake_us"].append(wake_time(time, out, rise, fall, target))
                low, high = (transient.crossings(time, out, share * target, "rise") for share in (0.1, 0.9))
                low, high = [moment for moment in low if moment > rise], [moment for moment in high if moment > rise]
                slew = 0.8 * target / (high[0] - low[0]) * 1e-6 if low and high else float("nan")
                found["slew_v_per_us"].append(slew)

        # warm start from the floating rail
        elif kind == "warm":
            before = pulses[index - 1][1] + DROOP_DELAY
            found["hold_droop_mv"].append(abs(transient.value_at(time, out, before) - start) * 1e3)
            if abs(start - target) > WARM_LIMIT:
                for name in ("warm_dip_mv", "t_wake_warm_us", "warm_peak_mv"):
                    found[name].append(float("nan"))
                overshoot = error = float("nan")
            else:
                found["warm_dip_mv"].append((start - transient.minimum(time, out, rise, fall)) * 1e3)
                found["t_wake_warm_us"].append(wake_time(time, out, rise, fall, target))

                # largest excursion from the final value either way
                final = transient.average(time, out, fall - FINAL_WINDOW, fall)
                high, low = transient.maximum(time, out, rise, fall), transient.minimum(time, out, rise, fall)
                found["warm_peak_mv"].append(max(high - final, final - low) * 1e3)

        # first start after a long power-down
        elif abs(start - LONG_LEVEL) > LONG_LIMIT:
            print(f"burst {index + 1} starts from {start:.4g} V, not from {LONG_LEVEL:g} V")
            found["t_wake_long_us"].append(float("nan"))
            overshoot = float("nan")
        else:
            found["t_wake_long_us"].append(wake_time(time, out, rise, fall, target))
        found["error_mv"].append(error)
        found["overshoot_mv"].append(overshoot)

        # step of OUT as EN falls
        settled = transient.value_at(time, out, fall + OFF_STEP_DELAY)
        found["off_step_mv"].append((settled - transient.value_at(time, out, fall - EDGE_LEAD)) * 1e3)

        # charge and excursion of VREF at both edges
        for edge, side in ((rise, "start"), (fall, "stop")):
            charge, swing = reference_kick(time, vref, supplied, edge)
            found[f"vref_{side}_charge_pc"].append(charge)
            found[f"vref_{side}_excursion_mv"].append(swing)
    return found


def main():
    print(f"error_mv, overshoot_mv and vref_start figures by start, in order: {', '.join(STARTS)}")
    print("off_step_mv and vref_stop figures by stop, in order: the EN fall that ends each of bursts 1 to 4")
    run("burst.raw", "Transient Analysis", figures)


if __name__ == "__main__":
    main()
