"""EN gap and pulse figures."""

from measure import MeasureError, transient
from measure.benches.burst import EDGE_LEAD, GAIN, start_overshoot, wake_time
from measure.benches.common import run, vectors

# EN low gaps on the running buffer, then EN high pulses in an off interval, in the bench's order
GAPS = (3e-9, 10e-9, 30e-9, 100e-9, 300e-9)
PULSES = (30e-9, 50e-9, 100e-9, 200e-9)
# EN stays high this long after each gap and in the full start after each pulse, and low this long on either
# side of a pulse.
RUN_TIME = 1.6e-6
OFF_TIME = 1e-6
# An EN interval matches its nominal length within this share, or within EDGE_SLACK where that is wider.
WIDTH_TOLERANCE = 0.1
EDGE_SLACK = 1e-9
MILLER_NODE = "v(xdut.xamp.cc_in)"


def matches(measured, nominal):
    return abs(measured - nominal) <= max(WIDTH_TOLERANCE * nominal, EDGE_SLACK)


def case_names():
    gaps = [f"EN low for {gap * 1e9:g} ns while running" for gap in GAPS]
    return gaps + [f"EN high for {pulse * 1e9:g} ns while off" for pulse in PULSES]


def edges(time, enable):
    """EN rises and falls, refused unless they form the first start, the gaps and the pulses with their starts."""
    level = 0.5 * float(enable.max())
    rises = list(transient.crossings(time, enable, level, "rise"))
    falls = list(transient.crossings(time, enable, level, "fall"))
    count = 1 + len(GAPS) + 2 * len(PULSES)
    if len(rises) != count or len(falls) != count:
        raise MeasureError(f"expected {count} EN rises and {count} falls, found {len(rises)} and {len(falls)}")
    order = sorted([(moment, "rise") for moment in rises] + [(moment, "fall") for moment in falls])
    if [kind for _, kind in order] != ["rise", "fall"] * count:
        raise MeasureError("EN must start low and alternate between rises and falls")

    # Check every interval against the sequence
    high = [fall - rise for rise, fall in zip(rises, falls)]
    low = [rise - fall for fall, rise in zip(falls, rises[1:])]
    expected = [("the first start", high[0] >= RUN_TIME)]
    for index, gap in enumerate(GAPS):
        expected.append((f"gap {index + 1}", matches(low[index], gap)))
        expected.append((f"the run after gap {index + 1}", matches(high[index + 1], RUN_TIME)))
    for index, pulse in enumerate(PULSES):
        first = len(GAPS) + 1 + 2 * index
        expected.append((f"the off interval before pulse {index + 1}", matches(low[first - 1], OFF_TIME)))
        expected.append((f"pulse {index + 1}", matches(high[first], pulse)))
        expected.append((f"the off interval after pulse {index + 1}", matches(low[first], OFF_TIME)))
        expected.append((f"the start after pulse {index + 1}", matches(high[first + 1], RUN_TIME)))
    wrong = [name for name, good in expected if not good]
    if wrong:
        raise MeasureError(f"EN does not follow the enable sequence at {', '.join(wrong)}")
    return rises, falls


def cases(rises, falls):
    """(begin, rise, end, shift_from, shift_to) of each case, gaps first.

    The peak is read from begin to end, the wake-up from rise to end, and the Miller voltage's shift from
    shift_from to shift_to, each ahead of its EN edge.
    """
    found = []
    for index in range(len(GAPS)):
        fall, rise, end = falls[index], rises[index + 1], falls[index + 1]
        found.append((fall, rise, end, fall - EDGE_LEAD, end - EDGE_LEAD))
    for index in range(len(PULSES)):
        first = len(GAPS) + 1 + 2 * index
        pulse, rise, end = rises[first], rises[first + 1], falls[first + 1]
        found.append((pulse, rise, end, pulse - EDGE_LEAD, rise - EDGE_LEAD))
    return found


def figures(chosen):
    time, enable, out, vref, miller = vectors(chosen, "time", "v(en)", "v(out)", "v(vref)", MILLER_NODE)
    held = miller - out
    found = {"overshoot_mv": [], "t_wake_us": [], "miller_shift_mv": []}
    for begin, rise, end, shift_from, shift_to in cases(*edges(time, enable)):
        target = GAIN * transient.value_at(time, vref, end - EDGE_LEAD)
        found["overshoot_mv"].append(start_overshoot(time, out, begin, end, target))
        found["t_wake_us"].append(wake_time(time, out, rise, end, target))
        shift = transient.value_at(time, held, shift_to) - transient.value_at(time, held, shift_from)
        found["miller_shift_mv"].append(shift * 1e3)
    return found


def main():
    print(f"enable cases, in order: {', '.join(case_names())}")
    run("enable.raw", "Transient Analysis", figures)


if __name__ == "__main__":
    main()
