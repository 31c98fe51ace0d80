"""Charge kicks of a sampler on OUT."""

import math

import numpy as np

from measure import MeasureError, raw, transient
from measure.benches.burst import BAND, EXPECTED_BAND, GAIN
from measure.benches.common import folder, report, vectors

REFERENCE_WINDOW = 0.3e-6
# OUT is read this long before each kick, ahead of the share switch's threshold on the 1 ns edge.
LEAD = 2e-9
# Kicks whose spacing differs by more than this share from the mean are not one rate.
SPACING_TOLERANCE = 0.01
# A 1 pF sampler at 0 V takes about 80 mV from the 10 pF rail, so a kick that moves OUT by less than this never
# reached it.
LEAST_KICK = 10e-3


def kick_times(time, share):
    """Moments the sampler is connected, checked to be evenly spaced, and the rate in Hz."""
    kicks = transient.crossings(time, share, 0.5 * float(share.max()), "rise")
    if len(kicks) < 2:
        raise MeasureError(f"expected a train of kicks, found {len(kicks)}")
    spacing = np.diff(kicks)
    if np.ptp(spacing) > SPACING_TOLERANCE * spacing.mean():
        raise MeasureError("the kicks are not evenly spaced")
    return kicks, 1 / float(spacing.mean())


def back_within(time, out, start, reference, band):
    """Time after start at which OUT last enters band around reference, or nan if it is outside at the end."""
    inside = (time > start)
    error = np.abs(out[inside] - reference)
    if error.size == 0 or error[-1] > band:
        return float("nan")
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    times, values = time[inside], out[inside] - reference
    last = outside[-1]
    boundary = band if values[last] > 0 else -band
    fraction = (boundary - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def train(chosen):
    """Rate in MHz, dip in mV, recovery after the last kick in us and worst error before a kick in mV of one run."""
    time, enable, out, vref, share = vectors(chosen, "time", "v(en)", "v(out)", "v(vref)", "v(share)")
    kicks, rate = kick_times(time, share)
    enable_rise = transient.crossings(time, enable, 0.5 * float(enable.max()), "rise")
    if len(enable_rise) != 1 or enable_rise[0] > kicks[0] - LEAD - REFERENCE_WINDOW:
        raise MeasureError("the buffer must be started once, ahead of the kicks")
    found = {"rate_mhz": rate / 1e6, "dip_mv": float("nan"), "recovery_us": float("nan"), "error_mv": float("nan")}

    # Refuse a dead output
    reference = transient.average(time, out, kicks[0] - LEAD - REFERENCE_WINDOW, kicks[0] - LEAD)
    target = GAIN * transient.value_at(time, vref, kicks[0])
    if abs(reference - target) > EXPECTED_BAND:
        print(f"kicks at {rate / 1e6:g} MHz: unloaded OUT {reference:.4f} V is not within "
              f"{EXPECTED_BAND * 1e3:g} mV of {target:.4f} V")
        return found

    # Refuse a kick that never reached OUT
    ends = [kick - LEAD for kick in kicks[1:]] + [float(time[-1])]
    for number, (kick, end) in enumerate(zip(kicks, ends), start=1):
        drop = transient.value_at(time, out, kick - LEAD) - transient.minimum(time, out, kick, end)
        if drop < LEAST_KICK:
            raise MeasureError(f"kick {number} at {rate / 1e6:g} MHz moves OUT by {drop * 1e3:.3g} mV, "
                               f"less than {LEAST_KICK * 1e3:g} mV, so the sampler never reached OUT")

    # Read the dip, the recovery and the error ahead of each later kick
    found["dip_mv"] = (reference - transient.minimum(time, out, kicks[0], float(time[-1]))) * 1e3
    found["recovery_us"] = back_within(time, out, kicks[-1], reference, BAND) * 1e6
    errors = [abs(transient.value_at(time, out, kick - LEAD) - reference) for kick in kicks[1:]]
    found["error_mv"] = max(errors) * 1e3
    return found


def highest_rate(trains):
    """Highest rate in MHz up to which OUT is within BAND ahead of every kick, nan if the slowest rate misses."""
    highest = float("nan")
    for found in sorted(trains, key=lambda found: found["rate_mhz"]):
        if not found["error_mv"] <= BAND * 1e3:
            break
        highest = found["rate_mhz"]
    return highest


def figures(plots):
    runs = [plot for plot in plots if plot.plotname.lower() == "transient analysis"]
    if not runs:
        raise MeasureError("the raw file holds no transient run")
    trains = [train(chosen) for chosen in runs]
    rates = [found["rate_mhz"] for found in trains]
    if any(later <= earlier for earlier, later in zip(rates, rates[1:])):
        raise MeasureError("the runs must go from the slowest rate to the fastest")
    return trains


def main(file_name="kick.raw"):
    trains = figures(raw.read_raw(folder() / file_name))
    rates = ", ".join(f"{found['rate_mhz']:.3g}" for found in trains)
    print(f"kick figures by rate, in order: {rates} MHz")
    for name in ("dip_mv", "recovery_us", "error_mv"):
        for found in trains:
            report(f"kick_{name}", found[name])
    highest = highest_rate(trains)
    if math.isfinite(highest) and highest == trains[-1]["rate_mhz"]:
        print("OUT is within the band ahead of every kick at every rate tried, so the highest rate is a lower bound")
    report("kick_rate_max_mhz", highest)


if __name__ == "__main__":
    main()
