"""Active supply current."""

from measure import transient
from measure.benches.common import plot, report, vectors

# Average over the last 2 us, well after EN has risen at 1 us.
WINDOW = (6e-6, 8e-6)


def figures(chosen):
    time, current = vectors(chosen, "time", "i(vvdd)")
    return {"idd_ua": -transient.average(time, current, *WINDOW) * 1e6}


def main():
    for name, value in figures(plot("supply.raw", "Transient Analysis")).items():
        report(name, value)


if __name__ == "__main__":
    main()
