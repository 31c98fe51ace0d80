"""Open-loop gain and PSRR+, output-stimulated and large-RC."""

import numpy as np

from measure import ac
from measure.benches.common import run, vectors


def db(value):
    return 20 * np.log10(abs(value))


def figures(chosen):
    names = ("frequency", "v(out_g)", "v(vos_g)", "v(vdd_p)", "v(vos_p)", "v(out_gr)", "v(vref_gr)", "v(out_pr)", "v(vdd_pr)")
    freq, out_g, vos_g, vdd_p, vos_p, out_gr, vref_gr, out_pr, vdd_pr = vectors(chosen, *names)
    freq = freq.real

    # output-stimulated method
    gain = ac.open_loop_gain(out_g, vos_g)
    rejection = ac.psrr(vdd_p, vos_p)

    # large-RC method
    gain_rc = out_gr / vref_gr
    rejection_rc = gain_rc / (out_pr / vdd_pr)

    found = {
        "gain_db": db(gain[0]),
        "gbw_mhz": ac.unity_gain_frequency(freq, gain) / 1e6,
        "psrr_10k_db": db(ac.at_frequency(freq, rejection, 1e4)),
        "psrr_1meg_db": db(ac.at_frequency(freq, rejection, 1e6)),
        "gain_rc_db": db(gain_rc[0]),
        "psrr_10k_rc_db": db(ac.at_frequency(freq, rejection_rc, 1e4)),
    }
    found["gain_agree_db"] = found["gain_db"] - found["gain_rc_db"]
    found["psrr_agree_db"] = found["psrr_10k_db"] - found["psrr_10k_rc_db"]
    return found


def main():
    run("openloop.raw", "AC Analysis", figures)


if __name__ == "__main__":
    main()
