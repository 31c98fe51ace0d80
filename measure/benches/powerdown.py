"""Supply current while powered down."""

from measure import transient
from measure.benches.common import plot, report, vectors

# Average over the last 10 us of 20 us with EN low, after the supply ramp has settled.
WINDOW = (10e-6, 20e-6)


def figures(chosen):
    time, current = vectors(chosen, "time", "i(vvdd)")
    return {"ipd_na": -transient.average(time, current, *WINDOW) * 1e9}


def main():
    for name, value in figures(plot("powerdown.raw", "Transient Analysis")).items():
        report(name, value)


if __name__ == "__main__":
    main()
