"""Active supply current."""

from measure.benches.common import run, supply_current

# Average over the last 2 us, well after EN has risen at 1 us.
WINDOW = (6e-6, 8e-6)


def figures(chosen):
    return {"idd_ua": supply_current(chosen, WINDOW) * 1e6}


def main():
    run("supply.raw", "Transient Analysis", figures)


if __name__ == "__main__":
    main()
