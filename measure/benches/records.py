"""Long records on the macromodel."""

import sys

import numpy as np

from measure import MeasureError, NotSettled, transient
from measure.benches import model
from measure.benches.common import report

GAIN = 1.5
BAND = 2e-3
EXPECTED_BAND = 15e-3

# on time, off time and count of each burst record
RECORDS = [(2e-6, 2e-6, 70), (2e-6, 20e-6, 70), (4e-6, 100e-6, 70)]

# The transistors take the short ramp, which sets the model's supply_minimum and is compared with it.
SHORT_RAMP = 20e-6
LONG_RAMP = 1e-3


def burst_figures(chosen):
    """Start level, wake-up, dip and end error of every burst in a record."""
    time, enable, out, vref = model.vectors(chosen, "time", "v(en)", "v(out)", "v(vref)")
    level = 0.5 * float(enable.max())
    rises = transient.crossings(time, enable, level, "rise")
    falls = transient.crossings(time, enable, level, "fall")
    if len(rises) < 2 or len(falls) < len(rises) - 1:
        raise MeasureError(f"expected a train of EN pulses, found {len(rises)} rises and {len(falls)} falls")
    found = {"start": [], "t_wake": [], "dip": [], "error": []}
    for rise, fall in zip(rises, falls):
        target = GAIN * transient.value_at(time, vref, rise)
        start = transient.value_at(time, out, rise)
        try:
            settle = transient.settling_time(time, out, rise, fall, BAND, target, EXPECTED_BAND)
        except NotSettled:
            settle = float("nan")
        found["start"].append(start)
        found["t_wake"].append(settle)
        found["dip"].append(start - transient.minimum(time, out, rise, fall))
        found["error"].append(abs(transient.value_at(time, out, fall) - target))
    return {name: np.array(values) for name, values in found.items()}


def bursts_main():
    _, params, _ = model.parameters()
    for on_time, off_time, count in RECORDS:
        label = f"on {on_time * 1e6:g} us, off {off_time * 1e6:g} us"
        print(f"record: {count} bursts, {label}")
        name = f"long_bursts_{on_time * 1e6:g}_{off_time * 1e6:g}"
        extra = {"on_time": on_time, "off_time": off_time, "bursts": count}
        found = burst_figures(model.simulate("long_bursts.sp", name, model.MODEL_LEVELS, "Transient Analysis", params | extra))
        warm = slice(1, None)

        # every burst against the wake-up and function limits
        for value in found["t_wake"]:
            report("t_wake_us", value * 1e6)
        for value in found["error"]:
            report("error_mv", value * 1e3)

        # drift of the rail over the record
        starts = found["start"][warm] * 1e3
        print(f"  first burst from {found['start'][0] * 1e3:.2f} mV settles in {found['t_wake'][0] * 1e6:.4g} us")
        print(f"  warm starts from {starts.min():.2f} to {starts.max():.2f} mV, last {starts[-1]:.2f} mV")
        print(f"  warm wake-up {np.nanmin(found['t_wake'][warm]) * 1e6:.4g} to {np.nanmax(found['t_wake'][warm]) * 1e6:.4g} us,"
              f" dip up to {found['dip'][warm].max() * 1e3:.3g} mV, end error up to {found['error'].max() * 1e3:.3g} mV")
        report("drift_mv", starts[-1] - starts[0])


def ramp_figures(chosen):
    """Supply at which OUT last enters its 2 mV band, and its peak above the target."""
    time, vdd, out, vref = model.vectors(chosen, "time", "v(vdd)", "v(out)", "v(vref)")
    target = GAIN * vref[-1]
    outside = np.nonzero(np.abs(out - target) > BAND)[0]
    if outside.size == 0 or outside[-1] == len(out) - 1:
        raise MeasureError("OUT never settles within 2 mV on the supply ramp")
    return {"ready_v": float(vdd[outside[-1] + 1]), "peak_mv": float((out.max() - target) * 1e3)}


def ramp_main():
    _, params, _ = model.parameters()

    # short ramp on the transistors, for the model's supply_minimum
    chosen = model.simulate("supply_ramp.sp", "ramp_transistors", model.TRANSISTOR_LEVELS, "Transient Analysis", {"ramp_time": SHORT_RAMP})
    time, vdd, supply = model.vectors(chosen, "time", "v(vdd)", "i(vvdd)")
    current = -supply
    half = [moment for moment in transient.crossings(time, current, 0.5 * current[-1], "rise")]
    if not half:
        raise MeasureError("the supply current never reaches half its final value on the ramp")
    params = params | {"supply_minimum": float(np.interp(half[0], time, vdd))}
    report("supply_minimum_v", params["supply_minimum"])
    transistors = ramp_figures(chosen)

    # same ramp on the model, then the long one
    short = ramp_figures(model.simulate("supply_ramp.sp", "ramp_model", model.MODEL_LEVELS, "Transient Analysis", params | {"ramp_time": SHORT_RAMP}))
    long = ramp_figures(model.simulate("supply_ramp.sp", "ramp_model_long", model.MODEL_LEVELS, "Transient Analysis", params | {"ramp_time": LONG_RAMP}))
    for name in ("ready_v", "peak_mv"):
        report(f"short_{name}", transistors[name])
        report(f"model_short_{name}", short[name])
        report(f"model_long_{name}", long[name])


def main():
    try:
        ramp_main() if sys.argv[1:] == ["ramp"] else bursts_main()
    except MeasureError as error:
        raise SystemExit(f"records: {error}")


if __name__ == "__main__":
    main()
