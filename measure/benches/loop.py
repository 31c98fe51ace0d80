"""Phase margin of the gain-1.5 loop from a Tian probe."""

import numpy as np

from measure import ac
from measure.benches.common import plot, report, vectors


def figures(chosen):
    freq, fb_voltage_run, current_run = vectors(chosen, "frequency", "v(fb_v)", "i(vinj_i)")
    loop = ac.tian_loop_gain(fb_voltage_run, current_run)
    margin, crossover, gain_margin = ac.phase_margin(freq.real, loop)
    found = {"pm_deg": margin, "crossover_mhz": crossover / 1e6, "loop_gain_db": 20 * np.log10(abs(loop[0]))}
    if gain_margin is not None:
        found["gm_db"] = gain_margin
    return found


def main(file_name="loop.raw"):
    found = figures(plot(file_name, "AC Analysis"))
    if "gm_db" not in found:
        print("gain margin: the phase never reaches -180 degrees in the sweep")
    for name, value in found.items():
        report(name, value)


if __name__ == "__main__":
    main()
