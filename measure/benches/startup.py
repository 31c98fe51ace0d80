"""Bias start-up after power-up and after EN rises."""

from measure import MeasureError, NotSettled, transient
from measure.benches.common import run, vectors

DESIGN_CURRENT = 20e-6
# iref_ratio is refused unless the forced copy carries at least half the design current.
LEAST_REFERENCE = 0.5 * DESIGN_CURRENT
SETTLE_SHARE = 0.1
END_WINDOW = 0.2e-6
STARTUP_DEVICE = "i(@m.xbias_s.xstartup.msky130_fd_pr__nfet_01v8[id])"


def starts(time, supply, enable):
    """(trigger, end) of each start: the supply ramp reaching 90%, then EN rising after the supply."""
    level = float(supply.max())
    ramp = transient.crossings(time, supply, 0.9 * level, "rise")
    rises = transient.crossings(time, enable, 0.5 * level, "rise")
    falls = transient.crossings(time, enable, 0.5 * level, "fall")
    later = [moment for moment in rises if len(ramp) == 1 and moment > ramp[0] + 1e-6]
    if len(ramp) != 1 or len(falls) != 1 or len(later) != 1:
        raise MeasureError("expected one supply ramp, one EN fall and one EN rise after the supply")
    return [(ramp[0], falls[0]), (later[0], float(time[-1]))]


def figures(chosen):
    time, enable, supply, forced, started, startup = vectors(
        chosen, "time", "v(en_s)", "v(vdd_s)", "i(vbias_f)", "i(vbias_s)", STARTUP_DEVICE)
    reference = -transient.average(time, forced, float(time[0]), float(time[-1]))
    found = {"iref_ua": [reference * 1e6], "iref_ratio": [], "t_start_us": [], "startup_na": []}
    for trigger, end in starts(time, supply, enable):
        current = -transient.average(time, started, end - END_WINDOW, end)
        ratio = current / reference if reference >= LEAST_REFERENCE else float("nan")
        found["iref_ratio"].append(ratio)
        try:
            if current <= 0:
                raise NotSettled("the started bias carries no current")
            settle = transient.settling_time(time, -started, trigger, end, SETTLE_SHARE * current,
                                             reference, 0.02 * reference)
        except NotSettled:
            settle = float("nan")
        found["t_start_us"].append(settle * 1e6)
        found["startup_na"].append(abs(transient.average(time, startup, end - END_WINDOW, end)) * 1e9)
    return found


def main():
    run("startup.raw", "Transient Analysis", figures)


if __name__ == "__main__":
    main()
