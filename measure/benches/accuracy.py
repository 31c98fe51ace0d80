"""Settled output error and saturation margins."""

from measure import transient
from measure.benches.common import run, vectors

GAIN = 1.5
WINDOW = (4.8e-6, 5e-6)
PAIR = "@m.xpair.msky130_fd_pr__pfet_01v8_lvt"
TAIL = "@m.xtail.msky130_fd_pr__pfet_01v8"


def margin(time, vds, vdsat):
    return (abs(transient.average(time, vds, *WINDOW)) - abs(transient.average(time, vdsat, *WINDOW))) * 1e3


def figures(chosen):
    time, out, vref = vectors(chosen, "time", "v(out)", "v(vref)")
    error = transient.average(time, out, *WINDOW) - GAIN * transient.average(time, vref, *WINDOW)
    pair = vectors(chosen, f"v({PAIR}[vds])", f"v({PAIR}[vdsat])")
    tail = vectors(chosen, f"v({TAIL}[vds])", f"v({TAIL}[vdsat])")
    return {"error_mv": error * 1e3, "pair_margin_mv": margin(time, *pair), "tail_margin_mv": margin(time, *tail)}


def main():
    run("accuracy.raw", "Transient Analysis", figures)


if __name__ == "__main__":
    main()
