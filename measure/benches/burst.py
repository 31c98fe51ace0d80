"""Wake-up and burst figures."""

import numpy as np

from measure import MeasureError, NotSettled, transient
from measure.benches.common import run, vectors

GAIN = 1.5
BAND = 2e-3
# t_wake is refused unless OUT settles within this of 1.5 VREF, so a dead output can't pass.
EXPECTED_BAND = 15e-3
CHECK_DELAY = 1.5e-6
# The bench starts bursts 1 and 2 from a 0 V rail and burst 3 from the rail left floating.
KINDS = ("cold", "cold", "warm")
COLD_LIMIT = 50e-3
# A warm start is refused when the rail has lost more than this while off.
WARM_LIMIT = 50e-3
DROOP_DELAY = 0.5e-6
FINAL_WINDOW = 0.1e-6
STARTS = ("burst 1 from 0 V with no charge held", "burst 2 from 0 V with the charge held", "burst 3 warm")


def bursts(time, enable):
    level = 0.5 * float(enable.max())
    rises = transient.crossings(time, enable, level, "rise")
    falls = transient.crossings(time, enable, level, "fall")
    if len(rises) != len(KINDS) or len(falls) != len(KINDS) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise MeasureError(f"expected {len(KINDS)} EN pulses, found {len(rises)} rises and {len(falls)} falls")
    return list(zip(rises, falls))


def settled_final(time, out, stop, target):
    """Mean of OUT over the last FINAL_WINDOW before stop, or None unless it lies within EXPECTED_BAND of target."""
    final = transient.average(time, out, stop - FINAL_WINDOW, stop)
    return final if abs(final - target) <= EXPECTED_BAND else None


def peak_above(time, out, begin, stop, final):
    """Peak of OUT above final between begin and stop, in mV, held at zero against rounding."""
    return max(transient.maximum(time, out, begin, stop) - final, 0.0) * 1e3


def rise_above_final(time, out, start, stop, target):
    """Peak of OUT in mV above its final value, from the moment OUT first stands at or below that value after start.

    A held rail that begins above its final value is not counted until the start's dip has taken OUT below it. The
    window always holds the final samples, so the figure is never negative. It is nan unless OUT settles within
    EXPECTED_BAND of target, so an output that never moved can't read as a clean start.
    """
    final = settled_final(time, out, stop, target)
    if final is None:
        return float("nan")
    below = (time >= start) & (time <= stop) & (out <= final)
    begin = min(float(time[below][0]), stop - FINAL_WINDOW) if below.any() else stop - FINAL_WINDOW
    return peak_above(time, out, begin, stop, final)


def figures(chosen):
    time, enable, out, vref = vectors(chosen, "time", "v(en)", "v(out)", "v(vref)")
    found = {"t_wake_us": [], "error_mv": [], "overshoot_mv": [], "slew_v_per_us": [], "warm_dip_mv": [], "hold_droop_mv": [],
             "t_wake_warm_us": [], "warm_peak_mv": []}
    pulses = bursts(time, enable)
    for index, (kind, (rise, fall)) in enumerate(zip(KINDS, pulses)):
        target = GAIN * transient.value_at(time, vref, rise + CHECK_DELAY)
        start = transient.value_at(time, out, rise)
        error = abs(transient.value_at(time, out, rise + CHECK_DELAY) - target) * 1e3

        # cold start from 0 V
        if kind == "cold":
            if abs(start) > COLD_LIMIT:
                raise MeasureError(f"burst {index + 1} should start from 0 V and starts from {start:.4g} V")
            try:
                found["t_wake_us"].append(transient.settling_time(time, out, rise, fall, BAND, target, EXPECTED_BAND) * 1e6)
            except NotSettled:
                found["t_wake_us"].append(float("nan"))
            final = settled_final(time, out, fall, target)
            found["overshoot_mv"].append(peak_above(time, out, rise, fall, final) if final is not None else float("nan"))
            low, high = (transient.crossings(time, out, share * target, "rise") for share in (0.1, 0.9))
            low, high = [moment for moment in low if moment > rise], [moment for moment in high if moment > rise]
            slew = 0.8 * target / (high[0] - low[0]) * 1e-6 if low and high else float("nan")
            found["slew_v_per_us"].append(slew)

        # warm start from the floating rail
        else:
            before = pulses[index - 1][1] + DROOP_DELAY
            found["hold_droop_mv"].append(abs(transient.value_at(time, out, before) - start) * 1e3)
            if abs(start - target) > WARM_LIMIT:
                for name in ("warm_dip_mv", "t_wake_warm_us", "warm_peak_mv", "overshoot_mv"):
                    found[name].append(float("nan"))
                error = float("nan")
            else:
                found["warm_dip_mv"].append((start - transient.minimum(time, out, rise, fall)) * 1e3)
                try:
                    found["t_wake_warm_us"].append(transient.settling_time(time, out, rise, fall, BAND, target, EXPECTED_BAND) * 1e6)
                except NotSettled:
                    found["t_wake_warm_us"].append(float("nan"))

                # largest excursion from the final value either way
                final = transient.average(time, out, fall - 0.1e-6, fall)
                high, low = transient.maximum(time, out, rise, fall), transient.minimum(time, out, rise, fall)
                found["warm_peak_mv"].append(max(high - final, final - low) * 1e3)

                # rise above final after the dip
                found["overshoot_mv"].append(rise_above_final(time, out, rise, fall, target))
        found["error_mv"].append(error)
    return found


def main():
    print(f"overshoot_mv starts, in order: {', '.join(STARTS)}")
    run("burst.raw", "Transient Analysis", figures)


if __name__ == "__main__":
    main()
