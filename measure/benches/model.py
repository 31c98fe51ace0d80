"""Macromodel parameters from the transistors, and the model against them."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from measure import MeasureError, NotSettled, ac, raw, transient
from measure.benches import burst, loop
from measure.benches.common import report

ROOT = Path(__file__).resolve().parents[2]
TRANSISTOR_LEVELS = ("spice/hulra_amp.spice", "spice/hulra.spice")
MODEL_LEVELS = ("model/hulra_model.spice",)

# steps bench timing, as benches/steps.sp drives it
ENABLE_RISE = 3e-6
SMALL_STEP = (5e-6, 8e-6)
FALL = (11e-6, 13e-6)
RISE = (13e-6, 15e-6)
HIGH = (15e-6, 17e-6)
LOW = (17e-6, 19e-6)
FLOATING = (22e-6, 26e-6)
SMALL_STEP_SIZE = 0.1
FINAL_WINDOW = 0.2e-6

# The two-pole loop overshoots 1 % near 71 degrees, where the settling time to a 1 % band jumps by a quarter for a
# degree of margin. Both sides overshoot by 0.6 to 1.6 % at tt, so the band is set above that, at 5 % of the step.
SETTLE_BAND = 5e-3

RAIL_CAPACITANCE = 10e-12

# Slew currents are read between these shares of a large step, away from its corners.
SLEW_SHARES = (0.3, 0.7)

# The first stage's limit is the steepest slope over 10 ns, read on a 1 ns grid, because the model's own tanh
# softens it again.
SLEW_STEP = 1e-9
SLEW_POINTS = 10
START_POINTS = 20


def environment():
    """The run folder and the files that signoff provides."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"run under signoff: {', '.join(missing)} not set")
    return Path(os.environ["SIGNOFF_DIR"])


def compose(deck, name, levels, params=None):
    """Write a runnable copy of a bench deck with the corner's header, the cells and the levels above them.

    The deck's own supply level is dropped, since the header sets the corner's, and so is a .param line whose
    names are all given in params.

    The copy writes its raw file under its own name, so runs of one deck on both sides keep apart.
    """
    folder = environment()
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.strip() == ".include hulra_blocks.spice" or line.startswith(".param vdd="):
            continue
        if line.startswith(".param ") and params and all(word.split("=")[0] in params for word in line.split()[1:]):
            continue
        if line.strip() == ".include rail.spice":
            line = f".include {ROOT / 'benches' / 'rail.spice'}"
        if line.startswith("write "):
            line = " ".join(["write", f"{name}.raw"] + line.split()[2:])
        body.append(line)
    if not any(line.startswith("write ") for line in body):
        raise MeasureError(f"{deck} writes no raw file")
    head = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    head += [f".param {key}={value:.6g}" for key, value in (params or {}).items()]
    head += [f".include {ROOT / level}" for level in levels]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(head + body) + "\n")
    return path


def simulate(deck, name, levels, plotname, params=None):
    """Run one deck in ngspice and return the plot that it wrote."""
    folder = environment()
    path = compose(deck, name, levels, params)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {path.name} with code {result.returncode}; see {name}.log")
    return raw.read_plot(folder / f"{name}.raw", plotname)


def vectors(chosen, *names):
    return [np.real(raw.vector(chosen, name)) for name in names]


def gain_bandwidth(freq, gain):
    """|A| f where the gain falls at 20 dB a decade.

    The product peaks on that slope, above the first pole and below the second; the local slope is checked there.
    """
    product = np.abs(gain) * freq
    peak = int(np.argmax(product))
    if peak == 0 or peak == len(freq) - 1:
        raise MeasureError("|A| f peaks at an end of the sweep, so the -20 dB/decade slope is not in it")
    slope = np.diff(20 * np.log10(np.abs(gain[peak - 1:peak + 2]))) / np.diff(np.log10(freq[peak - 1:peak + 2]))
    if np.any(np.abs(slope + 20) > 2):
        raise MeasureError(f"gain slope at the |A| f peak is {slope.mean():.3g} dB/decade, not -20")
    return float(product[peak]), float(freq[peak])


def mean_between(time, values, start, stop):
    return transient.average(time, values, start, stop)


def steepest(time, out, window, edge):
    """Steepest slope of OUT over SLEW_POINTS steps of SLEW_STEP inside a window."""
    grid = np.arange(window[0], window[1], SLEW_STEP)
    if grid.size < 3 * SLEW_POINTS:
        raise MeasureError(f"slew window {window[0]:.3g} to {window[1]:.3g} s is too short")
    level = np.interp(grid, time, out)
    slope = (level[SLEW_POINTS:] - level[:-SLEW_POINTS]) / (SLEW_POINTS * SLEW_STEP)
    slope = slope if edge == "rise" else -slope
    if slope.max() <= 0:
        raise MeasureError(f"OUT never {edge}s between {window[0]:.3g} and {window[1]:.3g} s")
    return float(slope.max())


def mid_swing(time, out, rail, window, resistance, capacitance, edge):
    """Slope of OUT across the middle of a large step, and the output stage's current there.

    The current is the rail's, with the divider's at that level and the Miller capacitance charged at that slope.
    """
    start = mean_between(time, out, window[0] - FINAL_WINDOW, window[0])
    stop = mean_between(time, out, window[1] - FINAL_WINDOW, window[1])
    low, high = sorted(start + share * (stop - start) for share in SLEW_SHARES)
    moments = []
    for level in (low, high) if edge == "rise" else (high, low):
        found = [moment for moment in transient.crossings(time, out, level, edge) if window[0] < moment < window[1]]
        if not found:
            raise MeasureError(f"OUT never {edge}s through {level:.4g} V between {window[0]:.3g} and {window[1]:.3g} s")
        moments.append(found[0])
    if moments[1] <= moments[0]:
        raise MeasureError(f"the {edge} edge crosses its levels out of order")
    slope = (high - low) / (moments[1] - moments[0])
    current = mean_between(time, rail, *moments) + 0.5 * (low + high) / resistance
    current = current if edge == "rise" else -current
    return slope, current + capacitance * slope


def step_response(time, out, window, size):
    """Settling time to SETTLE_BAND and overshoot in percent of a small step that starts at window[0]."""
    before = mean_between(time, out, window[0] - FINAL_WINDOW, window[0])
    try:
        settle = transient.settling_time(time, out, window[0], window[1], SETTLE_BAND, before + size, 0.1 * size)
    except NotSettled as error:
        raise MeasureError(f"the {size * 1e3:.0f} mV step did not settle: {error}") from error
    final = mean_between(time, out, window[1] - FINAL_WINDOW, window[1])
    peak = transient.maximum(time, out, window[0], window[1]) if size > 0 else transient.minimum(time, out, *window)
    return settle, 100 * (peak - final) / (final - before)


def miller_capacitance(chosen):
    """Capacitance into cc_in with OUT at AC ground, from the current of a 1 V source at one frequency."""
    freq, current = raw.vector(chosen, "frequency").real, raw.vector(chosen, "i(vcc)")
    if freq.size != 1 or current.size != 1 or not freq[0] > 0:
        raise MeasureError("the Miller capacitance run must hold exactly one frequency above 0 Hz")
    capacitance = abs(float(current[0].imag)) / (2 * math.pi * float(freq[0]))
    if not 0.5e-12 < capacitance < 10e-12:
        raise MeasureError(f"the Miller capacitance reads {capacitance:.4g} F, far from the drawn MIM units")
    return capacitance


def transistor_parameters():
    """Parameters of the macromodel from the block simulations at this corner."""
    found = {}

    # Miller capacitance, as the core has it at this corner
    found["miller_capacitance"] = miller_capacitance(simulate("miller.sp", "miller", (), "AC Analysis"))

    # gain and GBW, output-stimulated
    chosen = simulate("openloop.sp", "openloop", TRANSISTOR_LEVELS, "AC Analysis")
    freq, out_g, vos_g = vectors(chosen, "frequency")[0], raw.vector(chosen, "v(out_g)"), raw.vector(chosen, "v(vos_g)")
    gain = ac.open_loop_gain(out_g, vos_g)
    found["dc_gain"] = float(abs(gain[0]))
    found["gbw"], found["gbw_read_at"] = gain_bandwidth(freq, gain)

    # loop bench figures, for the second pole's fit
    found.update(loop.figures(simulate("loop.sp", "loop", TRANSISTOR_LEVELS, "AC Analysis")))

    # large-signal figures from the steps bench
    chosen = simulate("steps.sp", "steps", TRANSISTOR_LEVELS, "Transient Analysis")
    found.update(large_signal(chosen, found["miller_capacitance"]))
    return found, chosen


def large_signal(chosen, capacitance):
    time, out, rail, supply, divider, divider_fb = vectors(chosen, "time", "v(out)", "i(vrail)", "i(vvdd)", "i(vdivider)", "v(divider_fb)")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD is not set")
    found = {}

    # divider resistance at this corner, from 1 V across it
    resistance = -1 / mean_between(time, divider, ENABLE_RISE, SMALL_STEP[0])
    if not 30e3 < resistance < 300e3:
        raise MeasureError(f"divider reads {resistance:.4g} Ohm, far from its 90 kOhm")
    found["divider_resistance"] = resistance

    # slew of the large steps
    found["rise_slew"] = mid_swing(time, out, rail, RISE, resistance, capacitance, "rise")[0]
    found["fall_current"] = mid_swing(time, out, rail, FALL, resistance, capacitance, "fall")[1]
    found["stage1_slew"] = steepest(time, out, FALL, "fall")

    # swing limits
    found["out_headroom"] = vdd - mean_between(time, out, HIGH[1] - FINAL_WINDOW, HIGH[1])
    found["out_low"] = mean_between(time, out, LOW[1] - FINAL_WINDOW, LOW[1])

    # leakage that drains the floating rail while off, after the divider nodes have settled
    start, stop = (np.interp(moment, time, out) for moment in FLOATING)
    found["off_conductance"] = max(start - stop, 0.0) / (FLOATING[1] - FLOATING[0]) * RAIL_CAPACITANCE / (0.5 * (start + stop))

    # start-up time, EN rising until the supply current over the next 20 ns averages 90 % of its settled value
    # The average rides over the ringing of the supply current, which crosses any one level many times.
    current = -supply
    settled = mean_between(time, current, SMALL_STEP[0] - FINAL_WINDOW, SMALL_STEP[0])
    grid = np.arange(ENABLE_RISE, SMALL_STEP[0], SLEW_STEP)
    ahead = np.convolve(np.interp(grid, time, current), np.ones(START_POINTS) / START_POINTS, mode="valid")
    started = np.nonzero(ahead >= 0.9 * settled)[0]
    if started.size == 0:
        raise MeasureError("the supply current never reaches 90 % of its settled value after EN rises")
    found["start_time"] = started[0] * SLEW_STEP
    output = mean_between(time, out, SMALL_STEP[0] - FINAL_WINDOW, SMALL_STEP[0])
    found["quiescent_current"] = settled - output / resistance

    # rising slew from 0 V after EN rises, where the second stage is off
    found["wake_slew"], found["rise_current"] = mid_swing(time, out, rail, (ENABLE_RISE, SMALL_STEP[0]), resistance, capacitance, "rise")

    # 0.1 V step
    found["settle"], found["overshoot_pct"] = step_response(time, out, SMALL_STEP, SMALL_STEP_SIZE)
    return found


def model_params(found, second_pole):
    names = ("dc_gain", "gbw", "stage1_slew", "rise_current", "fall_current", "out_low", "out_headroom", "start_time",
             "quiescent_current", "divider_resistance", "off_conductance")
    params = {name: found[name] for name in names}
    params["second_pole"] = second_pole
    params["miller_capacitance"] = found["miller_capacitance"]

    # Only the records' supply ramp sets this, from a ramp of the transistors; every other deck holds VDD.
    params["supply_minimum"] = 1.2
    return params


def model_loop(found, second_pole, name="model_loop"):
    chosen = simulate("loop.sp", name, MODEL_LEVELS, "AC Analysis", model_params(found, second_pole))
    return loop.figures(chosen)


def fit_second_pole(found):
    """Second pole that makes the model's gain-1.5 loop match both the crossover and the phase margin.

    One degree of margin weighs as much as one percent of crossover.
    """
    def mismatch(log_pole):
        figures = model_loop(found, 10 ** log_pole)
        crossover = 100 * (figures["crossover_mhz"] / found["crossover_mhz"] - 1)
        return (figures["pm_deg"] - found["pm_deg"]) ** 2 + crossover ** 2

    low, high = math.log10(0.5 * found["gbw"]), math.log10(50 * found["gbw"])
    result = optimize.minimize_scalar(mismatch, bounds=(low, high), method="bounded", options={"xatol": 1e-3})
    if not result.success:
        raise MeasureError(f"the second-pole fit failed: {result.message}")
    pole = 10 ** result.x
    if min(abs(result.x - low), abs(result.x - high)) < 0.01:
        raise MeasureError(f"the second pole ran to a bound of its fit ({pole:.4g} Hz)")
    return pole, model_loop(found, pole)


def print_parameters(found, pole, fitted):
    report("dc_gain_db", 20 * math.log10(found["dc_gain"]))
    report("gbw_mhz", found["gbw"] / 1e6)
    report("gbw_read_at_mhz", found["gbw_read_at"] / 1e6)
    report("second_pole_mhz", pole / 1e6)
    report("pm_deg", found["pm_deg"])
    report("model_pm_deg", fitted["pm_deg"])
    report("crossover_mhz", found["crossover_mhz"])
    report("model_crossover_mhz", fitted["crossover_mhz"])
    report("miller_pf", found["miller_capacitance"] * 1e12)
    report("stage1_slew_v_per_us", found["stage1_slew"] / 1e6)
    report("rise_current_ua", found["rise_current"] * 1e6)
    report("fall_current_ua", found["fall_current"] * 1e6)
    report("out_low_mv", found["out_low"] * 1e3)
    report("out_headroom_mv", found["out_headroom"] * 1e3)
    report("start_time_ns", found["start_time"] * 1e9)
    report("quiescent_ua", found["quiescent_current"] * 1e6)
    report("divider_kohm", found["divider_resistance"] / 1e3)
    report("off_leakage_na", found["off_conductance"] * 0.9 * 1e9)


def parameters():
    """Everything that the model needs at this corner, with the transistors' own figures."""
    found, steps = transistor_parameters()
    pole, fitted = fit_second_pole(found)
    print_parameters(found, pole, fitted)
    return found, model_params(found, pole), steps


def steps_main():
    found, params, _ = parameters()
    chosen = simulate("steps.sp", "model_steps", MODEL_LEVELS, "Transient Analysis", params)
    modelled = large_signal(chosen, params["miller_capacitance"])

    # 0.1 V step, both sides
    report("settle_ns", found["settle"] * 1e9)
    report("model_settle_ns", modelled["settle"] * 1e9)
    report("overshoot_pct", found["overshoot_pct"])
    report("model_overshoot_pct", modelled["overshoot_pct"])
    report("settle_error_pct", 100 * (modelled["settle"] / found["settle"] - 1))

    # rising slew, both sides
    report("rise_slew_v_per_us", found["rise_slew"] / 1e6)
    report("model_rise_slew_v_per_us", modelled["rise_slew"] / 1e6)
    report("wake_slew_v_per_us", found["wake_slew"] / 1e6)
    report("model_wake_slew_v_per_us", modelled["wake_slew"] / 1e6)


def burst_main():
    found, params, _ = parameters()
    transistors = burst.figures(simulate("burst.sp", "burst", TRANSISTOR_LEVELS, "Transient Analysis"))
    modelled = burst.figures(simulate("burst.sp", "model_burst", MODEL_LEVELS, "Transient Analysis", params))

    # each wake-up, cold then warm
    pairs = list(zip(transistors["t_wake_us"], modelled["t_wake_us"]))
    pairs += list(zip(transistors["t_wake_warm_us"], modelled["t_wake_warm_us"]))
    for measured, model in pairs:
        report("t_wake_us", measured)
        report("model_t_wake_us", model)
        report("wake_error_pct", 100 * (model / measured - 1))
    for name in ("warm_dip_mv", "hold_droop_mv", "overshoot_mv"):
        for measured, model in zip(transistors[name], modelled[name]):
            report(name, measured)
            report(f"model_{name}", model)


def main():
    try:
        burst_main() if sys.argv[1:] == ["burst"] else steps_main()
    except MeasureError as error:
        raise SystemExit(f"model bench: {error}")


if __name__ == "__main__":
    main()
