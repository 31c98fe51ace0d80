"""Small-signal measures."""

import numpy as np

from measure import MeasureError, StimulusSignError


def _frequency(freq):
    freq = np.asarray(freq)
    if np.iscomplexobj(freq):
        if np.any(freq.imag != 0):
            raise MeasureError("frequency vector has an imaginary part")
        freq = freq.real
    freq = freq.astype(float)
    if freq.ndim != 1 or freq.size < 2:
        raise MeasureError(f"frequency sweep needs at least 2 points, got {freq.size}")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency sweep must be positive and strictly increasing")
    return freq


def _response(freq, values):
    values = np.asarray(values, dtype=complex)
    if values.shape != freq.shape:
        raise MeasureError(f"response has {values.size} points, frequency sweep has {freq.size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("response holds non-finite values")
    if np.any(values == 0):
        raise MeasureError("response is exactly zero at some frequency")
    return values


def _ratio(numerator, denominator, what):
    numerator = np.asarray(numerator, dtype=complex)
    denominator = np.asarray(denominator, dtype=complex)
    if numerator.shape != denominator.shape or numerator.size == 0:
        raise MeasureError(f"{what}: vectors differ in length or are empty")
    if np.any(denominator == 0):
        raise MeasureError(f"{what}: divisor is exactly zero at some frequency")
    return numerator / denominator


def _phase_deg(values):
    return np.degrees(np.unwrap(np.angle(values)))


def _falling_unity(freq, values):
    """Return the index before the first fall of |values| through 1, and the interpolated frequency."""
    magnitude_db = 20 * np.log10(np.abs(values))
    if magnitude_db[0] < 0:
        raise MeasureError(f"magnitude starts below 1 ({magnitude_db[0]:.2f} dB at {freq[0]:.4g} Hz)")
    falls = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if falls.size == 0:
        raise MeasureError(f"magnitude never falls through 1 up to {freq[-1]:.4g} Hz")
    index = falls[0]
    log_freq = np.log10(freq[index:index + 2])
    fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    return index, 10 ** (log_freq[0] + fraction * (log_freq[1] - log_freq[0]))


def at_frequency(freq, values, f0):
    """Complex value at f0, interpolating dB magnitude and unwrapped phase against log frequency."""
    freq = _frequency(freq)
    values = _response(freq, values)
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"{f0:.4g} Hz is outside the sweep ({freq[0]:.4g} to {freq[-1]:.4g} Hz)")

    log_freq = np.log10(freq)
    magnitude_db = np.interp(np.log10(f0), log_freq, 20 * np.log10(np.abs(values)))
    phase = np.interp(np.log10(f0), log_freq, np.unwrap(np.angle(values)))
    return 10 ** (magnitude_db / 20) * np.exp(1j * phase)


def open_loop_gain(vout, vos, ratio=1000.0):
    """Avd by the output-stimulated method, from the output and the auxiliary amplifier's output.

    The method is that of Lecture 250, Simulation and Measurement of Op Amps,
    section "A general method of measuring Avd, CMRR and PSRR". The bench holds
    the output at the stimulus and feeds vos into the inverting input through a
    ratio:1 divider, so Avd = -ratio * vout / vos. The arrays must be in sweep
    order, lowest frequency first.
    """
    gain = -ratio * _ratio(vout, vos, "open-loop gain")
    if gain[0].real <= 0:
        raise StimulusSignError(
            f"open-loop gain has phase {np.degrees(np.angle(gain[0])):.1f} deg at the lowest frequency, "
            "so the stimulus sign looks swapped"
        )
    return gain


def psrr(vdd, vos, ratio=1000.0):
    """PSRR+ by the output-stimulated method, ratio * vdd / vos."""
    return ratio * _ratio(vdd, vos, "PSRR")


def tian_loop_gain(voltage_run_vx, current_run_ivinj):
    """Loop gain from the two runs of a Tian probe with unit injections.

    The probe is that of Tian, Kolaric, Sutcliffe and Shakouri, "Striving for
    small-signal stability" (IEEE Circuits and Devices Magazine, 2001). It is
    `vinj inn x dc 0 ac 1` with `iinj 0 x dc 0 ac 0` in the voltage run, and
    the amplitudes are exchanged in the current run. Node x is the driving side
    (fb) and inn the load side. Takes v(x) of the voltage run and i(vinj) of
    the current run, lowest frequency first, and returns T, which is positive
    at low frequency for negative feedback.
    """
    vx = np.asarray(voltage_run_vx, dtype=complex)
    ivinj = np.asarray(current_run_ivinj, dtype=complex)

    # Combine the two runs
    # With this orientation Tv = -v(x) / (v(x) + 1) and Ti = -(1 + i(vinj)) / i(vinj).
    # Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2) then reduces to the line below.
    loop = _ratio(vx - ivinj, ivinj - vx - 1, "Tian loop gain")
    if loop[0].real <= 0:
        raise StimulusSignError(
            f"loop gain has phase {np.degrees(np.angle(loop[0])):.1f} deg at the lowest frequency, "
            "so the probe or stimulus sign looks swapped"
        )
    return loop


def phase_margin(freq, loop):
    """Return (pm_deg, crossover_hz, gm_db or None) of a loop gain T."""
    freq = _frequency(freq)
    loop = _response(freq, loop)
    index, crossover = _falling_unity(freq, loop)

    # Interpolate the phase at crossover
    log_freq = np.log10(freq)
    phase = _phase_deg(loop)
    margin = 180 + np.interp(np.log10(crossover), log_freq, phase)

    # Find the -180 degree crossing beyond crossover
    falls = np.nonzero((phase[index:-1] > -180) & (phase[index + 1:] <= -180))[0]
    if falls.size == 0:
        return margin, crossover, None
    before = index + falls[0]
    after = before + 1
    fraction = (phase[before] + 180) / (phase[before] - phase[after])
    log_f180 = log_freq[before] + fraction * (log_freq[after] - log_freq[before])
    magnitude_db = np.interp(log_f180, log_freq, 20 * np.log10(np.abs(loop)))
    return margin, crossover, -magnitude_db


def unity_gain_frequency(freq, gain):
    """Frequency where |gain| falls through 1."""
    freq = _frequency(freq)
    gain = _response(freq, gain)
    return _falling_unity(freq, gain)[1]
