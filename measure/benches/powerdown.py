"""Supply current while powered down."""

from measure.benches.common import run, supply_current

# Average over the last 10 us of 20 us with EN low, after the supply ramp has settled.
WINDOW = (10e-6, 20e-6)


def figures(chosen):
    return {"ipd_na": supply_current(chosen, WINDOW) * 1e9}


def main():
    run("powerdown.raw", "Transient Analysis", figures)


if __name__ == "__main__":
    main()
