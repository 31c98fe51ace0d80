"""Supply and reference current while powered down."""

from measure import transient
from measure.benches.common import run, supply_current, vectors

# Average over the last 10 us of 20 us with EN low, after the supply ramp has settled.
WINDOW = (10e-6, 20e-6)


def figures(chosen):
    time, reference = vectors(chosen, "time", "i(vvref)")
    # A positive ipd_vref_na is current that VREF supplies into the buffer.
    return {"ipd_na": supply_current(chosen, WINDOW) * 1e9,
            "ipd_vref_na": -transient.average(time, reference, *WINDOW) * 1e9}


def main():
    run("powerdown.raw", "Transient Analysis", figures)


if __name__ == "__main__":
    main()
