Crossings and mismatch
======================

Hulra is signed off at three corners: tt, ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot
(ff, 1.98 V, 85 C, low resistors and capacitors). Each extreme moves the supply, the temperature and the passives
the way that usually goes with its transistors. The crossings move them against each other, and the mismatch runs
repeat the burst, loop and startup benches over 30 fixed-seed samples at each of the three corners. Every figure in the
result sections below comes from the extracted core (hulra_core as Magic extracted it from the layout) with
hulra_div and hulra_pd as schematics. The crossing runs were made on 2026-12-26 and the mismatch runs on
2026-12-25.

Configuration
-------------

The crossings have their own configuration, ``crossings/hulra_crossings.toml``. It includes
``signoff/hulra.toml``, which in turn includes the locked limits, so it holds every bench, corner and row of the
sign-off and adds its own. ``signoff validate crossings/hulra_crossings.toml`` accepts the nested include, and the
locked corners can be named with ``--corner``. The file lies outside ``signoff/``, so neither ``make signoff`` nor
CI runs it.

It adds two corners in which the passives go against the transistors:

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 14 14 14

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors
     - Capacitors
   * - ss_low_rc
     - ss
     - 1.98 V
     - 85 C
     - low
     - low
   * - ff_high_rc
     - ff
     - 1.98 V
     - 85 C
     - high
     - high

Both are set at 85 C and 1.98 V, the harder case for loop and powerdown. With ss transistors, the low Miller
capacitor and nulling resistor raise the loop's crossover (6.5 MHz against 3.9 MHz at ss_cold, both at -40 C and
1.62 V), and the phase margin is lowest hot at the high supply. With ff transistors and high passives, the margin
stays near 75 degrees at every temperature and supply, so the off current decides the case, and leakage is largest
hot at the high supply. The choice was made from this sweep, run on the schematic netlists before the core was
drawn, with ``signoff sim crossings/hulra_crossings.toml loop powerdown --corner ss_low_rc,ff_high_rc --at temp=-40,85 --at
vdd=1.62,1.98 --samples 0 -j 2 --out build/sim/cross_passive_sweep``:

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 22 22

   * - Corner
     - Temperature
     - Supply
     - phase_margin (deg)
     - supply_off (nA)
   * - ss_low_rc
     - -40 C
     - 1.62 V
     - 73.40
     - 0.0957
   * - ss_low_rc
     - -40 C
     - 1.98 V
     - 64.67
     - 0.1405
   * - ss_low_rc
     - 85 C
     - 1.62 V
     - 64.65
     - 0.6106
   * - ss_low_rc
     - 85 C
     - 1.98 V
     - 61.80
     - 0.9016
   * - ff_high_rc
     - -40 C
     - 1.62 V
     - 76.86
     - 0.0976
   * - ff_high_rc
     - -40 C
     - 1.98 V
     - 76.70
     - 0.1454
   * - ff_high_rc
     - 85 C
     - 1.62 V
     - 75.32
     - 10.48
   * - ff_high_rc
     - 85 C
     - 1.98 V
     - 75.14
     - 18.07

Note that the slow wake-up case (ss transistors cold at the low supply) is not one of these two corners. The
startup bench covers the bias start there at ss_cold itself.

The configuration also adds rows with ``samples = 30`` at tt, ss_cold and ff_hot, one for each figure in the
mismatch tables below. start_overshoot_mismatch and dip_overshoot_mismatch hold the overshoot of every start of the
burst and startup benches to the 30 mV of the project rows start_overshoot and dip_overshoot, in every sample. The
specification sets no limit on ``warm_peak_mv``, so warm_peak_mismatch is a stretch row without a limit, which is
printed and gates nothing.

Running
-------

.. list-table::
   :header-rows: 1
   :widths: 26 54 20

   * - Command
     - What it runs
     - Time here
   * - ``make crossings``
     - loop, powerdown and startup at five crossings, and burst and enable at the two supply crossings, one run
       and one folder under ``build/sim/`` each
     - about 10 min
   * - ``make mismatch``
     - burst, loop and startup, the nominal run and 30 samples, at tt, ss_cold and ff_hot, with ``-j 3``
     - about 25 min, with other runs on the same cores
   * - ``python3 -m crossings.report``
     - prints the tables of the two result sections from those folders
     - under 1 s

Every line of both targets starts with ``-``, so each run is printed and made even when an earlier one misses a
row. The crossing runs take one core each and the mismatch runs three. Run ``make layout`` first, since both
simulate the extracted core.

The report script reads the ``spec/values.csv`` that each crossing run leaves in its folder, which holds the value
of every row that the run judged. For the mismatch runs it reads each sample's
``spec/BENCH/CORNER_sample_N/post.log`` instead, because ``values.csv`` keeps one copy of values that are equal
within a run. At ss_cold, sample 3 printed error_mv = 3.00643 mV for bursts 1 and 3, and ``values.csv`` holds 89
values of function_mismatch where the bench printed 90.

Benches and blocks
------------------

Each block was crossed with its shortest bench. The benches were timed once at tt with ``signoff sim
signoff/hulra.toml BENCH --corner tt -j 1 --out build/sim/cross_time_BENCH``, three at a time on separate cores:

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - Bench
     - Time at tt
     - Note
   * - loop
     - 1.7 s
     -
   * - powerdown
     - 2.0 s
     -
   * - supply
     - 3.0 s
     -
   * - openloop
     - 4.0 s
     -
   * - burst
     - 16.5 s
     -
   * - startup
     - 42.0 s
     - Timed with a second, forced copy of the circuit. The bench now forces the same instance first and takes
       about 20 s.
   * - accuracy
     - 55.2 s, failed, then 47.5 s
     - Its only row, output_error, has ``samples = 30``, so the command runs 30 samples and no nominal run. The
       first run met the bench and its script while they were being changed, and 9 of 30 samples failed because the
       script asked for a replica vector that the deck did not save yet. The same command run again later passed.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 56

   * - Block
     - Bench
     - Row judged
     - Reason
   * - hulra_core
     - loop
     - phase_margin
     - Shortest bench. Both OTA stages, the Miller compensation and the bias current set the loop gain.
   * - hulra_div
     - loop
     - phase_margin
     - The divider and its feed-forward capacitor are the feedback path, with the div_low switch closed.
   * - hulra_core (bias start-up), hulra_pd (EN rising)
     - startup
     - bias_startup
     - The three starts of the bias, with hulra_pd releasing hold and closing the compensation switch.
   * - hulra_pd
     - powerdown
     - supply_off
     - Shortest bench with EN low. hold, hold_b and the open divider and compensation switches set the off current,
       and the div_low switch is held open.

Note that loop also contains hulra_pd, but with EN held high it only keeps the switches closed, so it does not
exercise power-down.

The start-up of the bias and the EN-rising sequence of hulra_pd are what the loop bench cannot show, and they fail
first when the transistors are slow or the supply is low. The startup bench (power-up with EN high, EN rising after
the supply, and a supply dip to 0.3 V with EN high) is therefore run at every crossing as well, although it is not
the shortest bench of any block.

Crossing results
----------------

Every crossing run uses ``--samples 0``, which leaves out the mismatch rows, so each is one simulation:

.. list-table::
   :header-rows: 1
   :widths: 14 10 26 50

   * - Crossing
     - Bench
     - Conditions
     - Command
   * - ss_cold
     - loop
     - ss, 1.62 V, -40 C, R high, C high
     - ``signoff sim crossings/hulra_crossings.toml loop --corner ss_cold --samples 0 -j 1 --out build/sim/cross_loop_ss_cold``
   * - ss_cold_1v98
     - loop
     - ss, 1.98 V, -40 C, R high, C high
     - ``signoff sim crossings/hulra_crossings.toml loop --corner ss_cold --at vdd=1.98 --samples 0 -j 1 --out build/sim/cross_loop_ss_cold_1v98``
   * - ff_hot_1v62
     - loop
     - ff, 1.62 V, 85 C, R low, C low
     - ``signoff sim crossings/hulra_crossings.toml loop --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out build/sim/cross_loop_ff_hot_1v62``
   * - ss_low_rc
     - loop
     - ss, 1.98 V, 85 C, R low, C low
     - ``signoff sim crossings/hulra_crossings.toml loop --corner ss_low_rc --samples 0 -j 1 --out build/sim/cross_loop_ss_low_rc``
   * - ff_high_rc
     - loop
     - ff, 1.98 V, 85 C, R high, C high
     - ``signoff sim crossings/hulra_crossings.toml loop --corner ff_high_rc --samples 0 -j 1 --out build/sim/cross_loop_ff_high_rc``
   * - ss_cold
     - powerdown
     - ss, 1.62 V, -40 C, R high, C high
     - ``signoff sim crossings/hulra_crossings.toml powerdown --corner ss_cold --samples 0 -j 1 --out build/sim/cross_powerdown_ss_cold``
   * - ss_cold_1v98
     - powerdown
     - ss, 1.98 V, -40 C, R high, C high
     - ``signoff sim crossings/hulra_crossings.toml powerdown --corner ss_cold --at vdd=1.98 --samples 0 -j 1 --out build/sim/cross_powerdown_ss_cold_1v98``
   * - ff_hot_1v62
     - powerdown
     - ff, 1.62 V, 85 C, R low, C low
     - ``signoff sim crossings/hulra_crossings.toml powerdown --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out build/sim/cross_powerdown_ff_hot_1v62``
   * - ss_low_rc
     - powerdown
     - ss, 1.98 V, 85 C, R low, C low
     - ``signoff sim crossings/hulra_crossings.toml powerdown --corner ss_low_rc --samples 0 -j 1 --out build/sim/cross_powerdown_ss_low_rc``
   * - ff_high_rc
     - powerdown
     - ff, 1.98 V, 85 C, R high, C high
     - ``signoff sim crossings/hulra_crossings.toml powerdown --corner ff_high_rc --samples 0 -j 1 --out build/sim/cross_powerdown_ff_high_rc``
   * - ss_cold
     - startup
     - ss, 1.62 V, -40 C, R high, C high
     - ``signoff sim crossings/hulra_crossings.toml startup --corner ss_cold --samples 0 -j 1 --out build/sim/cross_startup_ss_cold``
   * - ss_cold_1v98
     - startup
     - ss, 1.98 V, -40 C, R high, C high
     - ``signoff sim crossings/hulra_crossings.toml startup --corner ss_cold --at vdd=1.98 --samples 0 -j 1 --out build/sim/cross_startup_ss_cold_1v98``
   * - ff_hot_1v62
     - startup
     - ff, 1.62 V, 85 C, R low, C low
     - ``signoff sim crossings/hulra_crossings.toml startup --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out build/sim/cross_startup_ff_hot_1v62``
   * - ss_low_rc
     - startup
     - ss, 1.98 V, 85 C, R low, C low
     - ``signoff sim crossings/hulra_crossings.toml startup --corner ss_low_rc --samples 0 -j 1 --out build/sim/cross_startup_ss_low_rc``
   * - ff_high_rc
     - startup
     - ff, 1.98 V, 85 C, R high, C high
     - ``signoff sim crossings/hulra_crossings.toml startup --corner ff_high_rc --samples 0 -j 1 --out build/sim/cross_startup_ff_high_rc``
   * - ss_cold_1v98
     - burst
     - ss, 1.98 V, -40 C, R high, C high
     - ``signoff sim crossings/hulra_crossings.toml burst --corner ss_cold --at vdd=1.98 --samples 0 -j 1 --out build/sim/cross_burst_ss_cold_1v98``
   * - ff_hot_1v62
     - burst
     - ff, 1.62 V, 85 C, R low, C low
     - ``signoff sim crossings/hulra_crossings.toml burst --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out build/sim/cross_burst_ff_hot_1v62``
   * - ss_cold_1v98
     - enable
     - ss, 1.98 V, -40 C, R high, C high
     - ``signoff sim crossings/hulra_crossings.toml enable --corner ss_cold --at vdd=1.98 --samples 0 -j 1 --out build/sim/cross_enable_ss_cold_1v98``
   * - ff_hot_1v62
     - enable
     - ff, 1.62 V, 85 C, R low, C low
     - ``signoff sim crossings/hulra_crossings.toml enable --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out build/sim/cross_enable_ff_hot_1v62``

Every figure that the runs judged, with its row's limit:

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 10 18 12 10

   * - Crossing
     - Bench
     - Row
     - Value
     - Limit
     - Netlist
     - Status
   * - ss_cold
     - loop
     - phase_margin
     - 75.62
     - at least 55 deg
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - loop
     - phase_margin
     - 74.31
     - at least 55 deg
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - loop
     - phase_margin
     - 65.65
     - at least 55 deg
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_low_rc
     - loop
     - phase_margin
     - 64.68
     - at least 55 deg
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_high_rc
     - loop
     - phase_margin
     - 75.01
     - at least 55 deg
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold
     - powerdown
     - supply_off
     - 0.133
     - at most 500 nA
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - powerdown
     - supply_off
     - 0.1767
     - at most 500 nA
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - powerdown
     - supply_off
     - 10.54
     - at most 500 nA
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_low_rc
     - powerdown
     - supply_off
     - 0.9833
     - at most 500 nA
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_high_rc
     - powerdown
     - supply_off
     - 18.16
     - at most 500 nA
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold
     - startup
     - bias_startup
     - 1
     - at least 0.98, at most 1.02
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold
     - startup
     - bias_startup
     - 0.9999
     - at least 0.98, at most 1.02
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold
     - startup
     - dip_overshoot
     - 0.02468
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold
     - startup
     - dip_overshoot
     - 7.707
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold
     - startup
     - dip_overshoot
     - 0.1116
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - startup
     - bias_startup
     - 1
     - at least 0.98, at most 1.02
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - startup
     - bias_startup
     - 0.9999
     - at least 0.98, at most 1.02
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - startup
     - dip_overshoot
     - 0
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - startup
     - dip_overshoot
     - 8.549
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - startup
     - dip_overshoot
     - 0.1266
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - startup
     - bias_startup
     - 1
     - at least 0.98, at most 1.02
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - startup
     - bias_startup
     - 1
     - at least 0.98, at most 1.02
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - startup
     - dip_overshoot
     - 0.07128
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - startup
     - dip_overshoot
     - 13
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - startup
     - dip_overshoot
     - 1.735
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_low_rc
     - startup
     - bias_startup
     - 1
     - at least 0.98, at most 1.02
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_low_rc
     - startup
     - bias_startup
     - 1
     - at least 0.98, at most 1.02
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_low_rc
     - startup
     - dip_overshoot
     - 0
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_low_rc
     - startup
     - dip_overshoot
     - 15.77
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_low_rc
     - startup
     - dip_overshoot
     - 2.359
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_high_rc
     - startup
     - bias_startup
     - 1
     - at least 0.98, at most 1.02
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_high_rc
     - startup
     - bias_startup
     - 0.9999
     - at least 0.98, at most 1.02
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_high_rc
     - startup
     - dip_overshoot
     - 0
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_high_rc
     - startup
     - dip_overshoot
     - 14.64
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_high_rc
     - startup
     - dip_overshoot
     - 0.5092
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - wakeup
     - 0.4508
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - wakeup
     - 0.4448
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - wakeup_fast
     - 0.4508
     - at most 0.8 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - wakeup_fast
     - 0.4448
     - at most 0.8 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - function_tt
     - 0.008449
     - at most 15 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - function_tt
     - 0.007912
     - at most 15 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - function_tt
     - 0.007395
     - at most 15 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - function_tt
     - 0.005989
     - at most 15 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - function
     - 0.008449
     - at most 15 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - function
     - 0.007912
     - at most 15 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - function
     - 0.007395
     - at most 15 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - function
     - 0.005989
     - at most 15 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - hold_droop
     - 0.09553
     - at most 20 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - wakeup_warm
     - 0.4397
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - warm_dip
     - 56.65
     - at most 200 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - start_overshoot
     - 0.1269
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - start_overshoot
     - 0.1271
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - start_overshoot
     - 9.496
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - start_overshoot
     - 19.01
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - off_step
     - 4.085
     - at least -10, at most 10 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - off_step
     - 4.085
     - at least -10, at most 10 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - off_step
     - 4.086
     - at least -10, at most 10 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - burst
     - off_step
     - 4.086
     - at least -10, at most 10 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - wakeup
     - 0.2935
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - wakeup
     - 0.2945
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - wakeup_fast
     - 0.2935
     - at most 0.8 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - wakeup_fast
     - 0.2945
     - at most 0.8 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - function_tt
     - 0.2437
     - at most 15 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - function_tt
     - 0.2436
     - at most 15 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - function_tt
     - 0.2587
     - at most 15 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - function_tt
     - 0.2564
     - at most 15 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - function
     - 0.2437
     - at most 15 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - function
     - 0.2436
     - at most 15 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - function
     - 0.2587
     - at most 15 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - function
     - 0.2564
     - at most 15 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - hold_droop
     - 1.833
     - at most 20 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - wakeup_warm
     - 0.2931
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - warm_dip
     - 69.14
     - at most 200 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - start_overshoot
     - 0.4216
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - start_overshoot
     - 0.4229
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - start_overshoot
     - 12.99
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - start_overshoot
     - 14.07
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - off_step
     - 10.88
     - at least -10, at most 10 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - **missed**
   * - ff_hot_1v62
     - burst
     - off_step
     - 9.889
     - at least -10, at most 10 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - burst
     - off_step
     - 10.88
     - at least -10, at most 10 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - **missed**
   * - ff_hot_1v62
     - burst
     - off_step
     - 9.633
     - at least -10, at most 10 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_overshoot
     - 1.65e-05
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_overshoot
     - 2.785
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_overshoot
     - 3.927
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_overshoot
     - 4.174
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_overshoot
     - 7.532
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_overshoot
     - 6.378
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_overshoot
     - 6.26
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_overshoot
     - 6.269
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_overshoot
     - 6.295
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_wakeup
     - 0
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_wakeup
     - 0.4298
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_wakeup
     - 0.4391
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_wakeup
     - 0.4388
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_wakeup
     - 0.4394
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_wakeup
     - 0.44
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_wakeup
     - 0.4386
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_wakeup
     - 0.4393
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_wakeup
     - 0.4392
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ss_cold_1v98
     - enable
     - pulse_miller_shift
     - -0.003628
     -  mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - printed only
   * - ss_cold_1v98
     - enable
     - pulse_miller_shift
     - 0.0002811
     -  mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - printed only
   * - ss_cold_1v98
     - enable
     - pulse_miller_shift
     - 0.0001457
     -  mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - printed only
   * - ss_cold_1v98
     - enable
     - pulse_miller_shift
     - 0.0005479
     -  mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - printed only
   * - ss_cold_1v98
     - enable
     - pulse_miller_shift
     - -0.001098
     -  mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - printed only
   * - ss_cold_1v98
     - enable
     - pulse_miller_shift
     - 37.62
     -  mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - printed only
   * - ss_cold_1v98
     - enable
     - pulse_miller_shift
     - 40.11
     -  mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - printed only
   * - ss_cold_1v98
     - enable
     - pulse_miller_shift
     - 52.89
     -  mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - printed only
   * - ss_cold_1v98
     - enable
     - pulse_miller_shift
     - 13.41
     -  mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - printed only
   * - ff_hot_1v62
     - enable
     - pulse_overshoot
     - 0.0008361
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - enable
     - pulse_overshoot
     - 10.13
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - enable
     - pulse_overshoot
     - 13.14
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - enable
     - pulse_overshoot
     - 13.18
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - enable
     - pulse_overshoot
     - 14.34
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - enable
     - pulse_overshoot
     - 7.274
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - enable
     - pulse_overshoot
     - 7.366
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - enable
     - pulse_overshoot
     - 7.369
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - enable
     - pulse_overshoot
     - 7.319
     - at most 30 mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - enable
     - pulse_wakeup
     - 0
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - enable
     - pulse_wakeup
     - 0.2722
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - enable
     - pulse_wakeup
     - 0.2919
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - enable
     - pulse_wakeup
     - 0.292
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - enable
     - pulse_wakeup
     - 0.2925
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - enable
     - pulse_wakeup
     - 0.2925
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - enable
     - pulse_wakeup
     - 0.2926
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - enable
     - pulse_wakeup
     - 0.2926
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - enable
     - pulse_wakeup
     - 0.2923
     - at most 1.5 us
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - met
   * - ff_hot_1v62
     - enable
     - pulse_miller_shift
     - 0.004448
     -  mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - printed only
   * - ff_hot_1v62
     - enable
     - pulse_miller_shift
     - -0.000136
     -  mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - printed only
   * - ff_hot_1v62
     - enable
     - pulse_miller_shift
     - 0.0005398
     -  mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - printed only
   * - ff_hot_1v62
     - enable
     - pulse_miller_shift
     - 0.001067
     -  mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - printed only
   * - ff_hot_1v62
     - enable
     - pulse_miller_shift
     - 0.002307
     -  mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - printed only
   * - ff_hot_1v62
     - enable
     - pulse_miller_shift
     - 13.77
     -  mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - printed only
   * - ff_hot_1v62
     - enable
     - pulse_miller_shift
     - 16.81
     -  mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - printed only
   * - ff_hot_1v62
     - enable
     - pulse_miller_shift
     - 16.76
     -  mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - printed only
   * - ff_hot_1v62
     - enable
     - pulse_miller_shift
     - 28.17
     -  mV
     - hulra_core extracted; hulra_div, hulra_pd schematic
     - printed only

The loop and powerdown rows and bias_startup are met at every crossing, and so are dip_overshoot, now judged from
the moment VDD reaches 1.62 V, and the enable bench's pulse_overshoot and pulse_wakeup. The burst bench meets every
row at ss_cold with 1.98 V, and misses off_step at ff_hot with 1.62 V: OUT steps 9.6 to 10.9 mV as EN falls there,
against 6.8 to 6.9 mV at ff_hot itself. The turn-off there leaves more of load_supply's charge in the rail; the
share of each cause at the low supply was not run down. The miss is listed in ``signoff/pending`` with
the attempts of the design notes (section Two-phase enable sequence, entries Turn-off step from the floating m7
sources, Margin lost in m7's source cut and Longer wait between the cut and hold).

These benches were not run at any of the five crossings:

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - Reason
   * - burst, enable
     - Run only at ss_cold with 1.98 V and at ff_hot with 1.62 V, the supply crossings of the warm start.
   * - supply, openloop
     - Longer than loop and powerdown, and no block needs them as its shortest bench.
   * - accuracy
     - Its only row is a mismatch row, so ``--samples 0`` would leave it with nothing to judge.

Mismatch
--------

Sample N runs with ``.option seed=N`` at every corner, so a sample number names the same draw of device mismatch
at tt, ss_cold and ff_hot. The kit's mismatch switch is on, and global process variation stays off. Note that the
kit gives copies made with ``m`` one shared mismatch draw. The Hulra netlists use no ``m``. Every unit (each half of
the input pair, each mirror and load unit, each divider resistor) is its own instance, so each unit takes its own
draw.

Where a bench prints a figure more than once a run, the tables keep each position apart:

.. list-table::
   :header-rows: 1
   :widths: 20 28 32 20

   * - Figure
     - #1
     - #2
     - #3
   * - t_wake_us
     - burst 1, the first start after the supply ramp
     - burst 2, from the rail pulled to 0 V with the Miller charge held
     -
   * - error_mv, burst overshoot_mv
     - burst 1
     - burst 2
     - burst 3, the warm start
   * - startup overshoot_mv, iref_ratio
     - power-up with EN high
     - EN rising after the supply
     - the supply's return from a dip to 0.3 V with EN high

Sample numbers name draws of the extracted netlist, whose devices come in another order than the schematic's,
so a sample number here is not the same draw as in a run on the schematic. Nominal is the run without mismatch in
the same folder. Sigma is the sample standard deviation (n - 1) of the 30
values. Worst is the sample with the least margin, which is the largest value for a row with a maximum or no limit
and the smallest for a row with a minimum.

tt
~~

``signoff sim crossings/hulra_crossings.toml burst loop startup --samples 30 --corner tt -j 3 --out build/sim/mismatch_tt``
(hulra_core extracted; hulra_div, hulra_pd schematic, 30 samples):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 8 8 8 8 8 14 10

   * - Row
     - Figure
     - Limit
     - Nominal
     - Mean
     - Sigma
     - Min
     - Max
     - Worst
     - Status
   * - bias_startup_mismatch
     - iref_ratio #1
     - at least 0.98, at most 1.02
     - 1
     - 1
     - 1.23e-06
     - 1
     - 1
     - 1 (sample 1)
     - met
   * - bias_startup_mismatch
     - iref_ratio #2
     - at least 0.98, at most 1.02
     - 1
     - 1
     - 3.04e-06
     - 1
     - 1
     - 1 (sample 9)
     - met
   * - bias_startup_mismatch
     - iref_ratio #3
     - at least 0.98, at most 1.02
     - 1
     - 1
     - 1.28e-06
     - 1
     - 1
     - 1 (sample 1)
     - met
   * - wakeup_mismatch
     - t_wake_us #1
     - at most 1.5 us
     - 0.2744
     - 0.2758
     - 0.00707
     - 0.2568
     - 0.2876
     - 0.2876 (sample 1)
     - met
   * - wakeup_mismatch
     - t_wake_us #2
     - at most 1.5 us
     - 0.2781
     - 0.2794
     - 0.00747
     - 0.2589
     - 0.2915
     - 0.2915 (sample 1)
     - met
   * - wakeup_warm_mismatch
     - t_wake_warm_us
     - at most 1.5 us
     - 0.263
     - 0.2645
     - 0.00713
     - 0.2452
     - 0.2762
     - 0.2762 (sample 1)
     - met
   * - function_mismatch
     - error_mv #1
     - at most 15 mV
     - 0.7427
     - 1.942
     - 1.4
     - 0.3688
     - 5.27
     - 5.27 (sample 16)
     - met
   * - function_mismatch
     - error_mv #2
     - at most 15 mV
     - 0.7429
     - 1.942
     - 1.4
     - 0.3688
     - 5.271
     - 5.271 (sample 16)
     - met
   * - function_mismatch
     - error_mv #3
     - at most 15 mV
     - 0.7432
     - 1.942
     - 1.4
     - 0.3679
     - 5.273
     - 5.273 (sample 16)
     - met
   * - hold_droop_mismatch
     - hold_droop_mv
     - at most 20 mV
     - 5.165
     - 5.166
     - 0.00459
     - 5.158
     - 5.176
     - 5.176 (sample 25)
     - met
   * - warm_dip_mismatch
     - warm_dip_mv
     - at most 200 mV
     - 102.7
     - 102
     - 8.33
     - 88.31
     - 126.6
     - 126.6 (sample 25)
     - met
   * - start_overshoot_mismatch
     - overshoot_mv #1
     - at most 30 mV
     - 0.2677
     - 0.2654
     - 0.00876
     - 0.2394
     - 0.2841
     - 0.2841 (sample 3)
     - met
   * - start_overshoot_mismatch
     - overshoot_mv #2
     - at most 30 mV
     - 19.2
     - 18.18
     - 6.34
     - 2.36
     - 28.72
     - 28.72 (sample 17)
     - met
   * - start_overshoot_mismatch
     - overshoot_mv #3
     - at most 30 mV
     - 38.49
     - 38.19
     - 3.9
     - 29.61
     - 46.55
     - 46.55 (sample 25)
     - **missed by 29**
   * - dip_overshoot_mismatch
     - overshoot_mv #1
     - at most 30 mV
     - 185.3
     - 183.8
     - 8.83
     - 163.8
     - 200.9
     - 200.9 (sample 28)
     - **missed by 30**
   * - dip_overshoot_mismatch
     - overshoot_mv #2
     - at most 30 mV
     - 37.31
     - 37.05
     - 3.9
     - 31.16
     - 47.21
     - 47.21 (sample 8)
     - **missed by 30**
   * - dip_overshoot_mismatch
     - overshoot_mv #3
     - at most 30 mV
     - 0.3441
     - 0.3278
     - 0.0232
     - 0.2831
     - 0.373
     - 0.373 (sample 23)
     - met
   * - warm_peak_mismatch
     - warm_peak_mv
     - none
     - 139.5
     - 138.7
     - 8.22
     - 126.5
     - 163.5
     - 163.5 (sample 25)
     - printed only
   * - phase_margin_mismatch
     - pm_deg
     - at least 55 deg
     - 72.32
     - 72.24
     - 0.454
     - 71.12
     - 73.37
     - 71.12 (sample 5)
     - met

ss_cold
~~~~~~~

``signoff sim crossings/hulra_crossings.toml burst loop startup --samples 30 --corner ss_cold -j 3 --out build/sim/mismatch_ss_cold``
(hulra_core extracted; hulra_div, hulra_pd schematic, 30 samples):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 8 8 8 8 8 14 10

   * - Row
     - Figure
     - Limit
     - Nominal
     - Mean
     - Sigma
     - Min
     - Max
     - Worst
     - Status
   * - bias_startup_mismatch
     - iref_ratio #1
     - at least 0.98, at most 1.02
     - 1
     - 1
     - 9.68e-07
     - 1
     - 1
     - 1 (sample 2)
     - met
   * - bias_startup_mismatch
     - iref_ratio #2
     - at least 0.98, at most 1.02
     - 1
     - 1
     - 3.86e-06
     - 1
     - 1
     - 1 (sample 13)
     - met
   * - bias_startup_mismatch
     - iref_ratio #3
     - at least 0.98, at most 1.02
     - 1
     - 1
     - 1.04e-06
     - 1
     - 1
     - 1 (sample 2)
     - met
   * - wakeup_mismatch
     - t_wake_us #1
     - at most 1.5 us
     - 0.3641
     - 0.3664
     - 0.0109
     - 0.3401
     - 0.3837
     - 0.3837 (sample 4)
     - met
   * - wakeup_mismatch
     - t_wake_us #2
     - at most 1.5 us
     - 0.3558
     - 0.3587
     - 0.0122
     - 0.3274
     - 0.3783
     - 0.3783 (sample 4)
     - met
   * - wakeup_warm_mismatch
     - t_wake_warm_us
     - at most 1.5 us
     - 0.3461
     - 0.349
     - 0.0126
     - 0.3181
     - 0.3695
     - 0.3695 (sample 4)
     - met
   * - function_mismatch
     - error_mv #1
     - at most 15 mV
     - 0.4509
     - 1.926
     - 1.5
     - 0.07428
     - 5.639
     - 5.639 (sample 26)
     - met
   * - function_mismatch
     - error_mv #2
     - at most 15 mV
     - 0.451
     - 1.926
     - 1.5
     - 0.07448
     - 5.638
     - 5.638 (sample 26)
     - met
   * - function_mismatch
     - error_mv #3
     - at most 15 mV
     - 0.4508
     - 1.926
     - 1.5
     - 0.07412
     - 5.639
     - 5.639 (sample 26)
     - met
   * - hold_droop_mismatch
     - hold_droop_mv
     - at most 20 mV
     - 4.612
     - 4.613
     - 0.00551
     - 4.603
     - 4.625
     - 4.625 (sample 25)
     - met
   * - warm_dip_mismatch
     - warm_dip_mv
     - at most 200 mV
     - 57.24
     - 56.71
     - 5.75
     - 49.75
     - 75.52
     - 75.52 (sample 25)
     - met
   * - start_overshoot_mismatch
     - overshoot_mv #1
     - at most 30 mV
     - 0.08388
     - 0.4231
     - 1.07
     - 0.01348
     - 5.089
     - 5.089 (sample 6)
     - met
   * - start_overshoot_mismatch
     - overshoot_mv #2
     - at most 30 mV
     - 21.73
     - 21.48
     - 5.66
     - 10.09
     - 33.75
     - 33.75 (sample 17)
     - **missed by 4**
   * - start_overshoot_mismatch
     - overshoot_mv #3
     - at most 30 mV
     - 37.03
     - 36.82
     - 3.28
     - 30.37
     - 44.57
     - 44.57 (sample 25)
     - **missed by 30**
   * - dip_overshoot_mismatch
     - overshoot_mv #1
     - at most 30 mV
     - 238.4
     - 232.8
     - 13.3
     - 204.6
     - 252.9
     - 252.9 (sample 9)
     - **missed by 30**
   * - dip_overshoot_mismatch
     - overshoot_mv #2
     - at most 30 mV
     - 36.2
     - 36.05
     - 3.29
     - 31.1
     - 45.2
     - 45.2 (sample 8)
     - **missed by 30**
   * - dip_overshoot_mismatch
     - overshoot_mv #3
     - at most 30 mV
     - 0.1191
     - 0.1193
     - 0.0191
     - 0.0591
     - 0.141
     - 0.141 (sample 18)
     - met
   * - warm_peak_mismatch
     - warm_peak_mv
     - none
     - 87.89
     - 87.47
     - 5.46
     - 80.28
     - 104.9
     - 104.9 (sample 25)
     - printed only
   * - phase_margin_mismatch
     - pm_deg
     - at least 55 deg
     - 77.81
     - 77.8
     - 0.528
     - 76.83
     - 78.72
     - 76.83 (sample 22)
     - met

ff_hot
~~~~~~

``signoff sim crossings/hulra_crossings.toml burst loop startup --samples 30 --corner ff_hot -j 3 --out build/sim/mismatch_ff_hot``
(hulra_core extracted; hulra_div, hulra_pd schematic, 30 samples):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 8 8 8 8 8 14 10

   * - Row
     - Figure
     - Limit
     - Nominal
     - Mean
     - Sigma
     - Min
     - Max
     - Worst
     - Status
   * - bias_startup_mismatch
     - iref_ratio #1
     - at least 0.98, at most 1.02
     - 1
     - 0.9999
     - 0.000198
     - 0.9993
     - 1
     - 1 (sample 6)
     - met
   * - bias_startup_mismatch
     - iref_ratio #2
     - at least 0.98, at most 1.02
     - 1
     - 0.9999
     - 0.000198
     - 0.9992
     - 1
     - 1 (sample 9)
     - met
   * - bias_startup_mismatch
     - iref_ratio #3
     - at least 0.98, at most 1.02
     - 1
     - 0.9999
     - 0.000198
     - 0.9993
     - 1
     - 1 (sample 6)
     - met
   * - wakeup_mismatch
     - t_wake_us #1
     - at most 1.5 us
     - 0.2111
     - 0.212
     - 0.00605
     - 0.1948
     - 0.2216
     - 0.2216 (sample 1)
     - met
   * - wakeup_mismatch
     - t_wake_us #2
     - at most 1.5 us
     - 0.2252
     - 0.2258
     - 0.00639
     - 0.2082
     - 0.236
     - 0.236 (sample 1)
     - met
   * - wakeup_warm_mismatch
     - t_wake_warm_us
     - at most 1.5 us
     - 0.2031
     - 0.2037
     - 0.00582
     - 0.1888
     - 0.2126
     - 0.2126 (sample 1)
     - **missed by 7**
   * - function_mismatch
     - error_mv #1
     - at most 15 mV
     - 1.675
     - 2.179
     - 1.48
     - 0.02687
     - 6.145
     - 6.145 (sample 16)
     - met
   * - function_mismatch
     - error_mv #2
     - at most 15 mV
     - 1.675
     - 2.18
     - 1.48
     - 0.02832
     - 6.146
     - 6.146 (sample 16)
     - met
   * - function_mismatch
     - error_mv #3
     - at most 15 mV
     - 1.674
     - 1.567
     - 1.01
     - 0.02659
     - 3.832
     - 3.832 (sample 26)
     - **missed by 7**
   * - hold_droop_mismatch
     - hold_droop_mv
     - at most 20 mV
     - 5.852
     - 5.854
     - 0.00397
     - 5.845
     - 5.861
     - 5.861 (sample 25)
     - met
   * - warm_dip_mismatch
     - warm_dip_mv
     - at most 200 mV
     - 151.5
     - 152.1
     - 10.9
     - 135.3
     - 179.9
     - 179.9 (sample 25)
     - **missed by 7**
   * - start_overshoot_mismatch
     - overshoot_mv #1
     - at most 30 mV
     - 0.4591
     - 0.4579
     - 0.0351
     - 0.4106
     - 0.5782
     - 0.5782 (sample 25)
     - met
   * - start_overshoot_mismatch
     - overshoot_mv #2
     - at most 30 mV
     - 3.047
     - 5.036
     - 4.56
     - 0.414
     - 14.67
     - 14.67 (sample 6)
     - met
   * - start_overshoot_mismatch
     - overshoot_mv #3
     - at most 30 mV
     - 34.31
     - 35.07
     - 4.26
     - 28.44
     - 43.67
     - 43.67 (sample 25)
     - **missed by 28**
   * - dip_overshoot_mismatch
     - overshoot_mv #1
     - at most 30 mV
     - 147.4
     - 147.3
     - 1.47
     - 144.6
     - 150.1
     - 150.1 (sample 18)
     - **missed by 30**
   * - dip_overshoot_mismatch
     - overshoot_mv #2
     - at most 30 mV
     - 32.8
     - 32.75
     - 4.93
     - 25.4
     - 45.28
     - 45.28 (sample 8)
     - **missed by 19**
   * - dip_overshoot_mismatch
     - overshoot_mv #3
     - at most 30 mV
     - 0.2031
     - 0.3086
     - 0.165
     - 0.02393
     - 0.5722
     - 0.5722 (sample 27)
     - met
   * - warm_peak_mismatch
     - warm_peak_mv
     - none
     - 197.9
     - 198.1
     - 11.3
     - 180.5
     - 226.6
     - 226.6 (sample 25)
     - printed only
   * - phase_margin_mismatch
     - pm_deg
     - at least 55 deg
     - 67.72
     - 67.63
     - 0.541
     - 66.41
     - 68.88
     - 66.41 (sample 5)
     - met

Every sample meets wakeup, function, hold_droop, warm_dip, phase_margin and bias_startup wherever the warm start
is measured. These are the closest cases and the misses:

* start_overshoot_mismatch is missed by the warm start (#3) in 29 samples at tt, every sample at ss_cold and 28 at
  ff_hot, up to 46.6 mV (tt, sample 25). The start from 0 V with the Miller charge held (#2) reaches 28.7 mV at tt
  and 14.7 mV at ff_hot, and misses in 4 samples at ss_cold, up to 33.8 mV (sample 17). The start with no charge
  held stays under 5.1 mV. signoff/pending lists the row.
* dip_overshoot_mismatch is missed by the power-up with EN high (#1, 145 to 253 mV) in every sample and by EN rising
  after the supply (#2, up to 47.2 mV) in every sample at tt and ss_cold and 19 at ff_hot. The start after a supply
  dip (#3) stays under 0.6 mV. signoff/pending lists the row.
* At ff_hot, 7 samples give no warm-start figure, so wakeup_warm_mismatch, function_mismatch #3 and
  warm_dip_mismatch count them as missed. In those samples the rail sits more than 50 mV below 1.5 VREF when EN
  rises (0.8482 V in sample 16, against 0.8518 V in sample 1), and the burst measure then refuses burst 3 as a
  warm start. The nominal ff_hot run starts burst 3 48 mV low.
* error_mv reaches 6.15 mV at ff_hot in sample 16, against 15 mV. It is the output offset of that draw.
* The phase margin is lowest at ff_hot, 66.4 degrees in sample 5.

hold_droop_mv hardly moves with mismatch (sigma under 0.01 mV at every corner), so its spread comes from the
corners alone.

The crossing tables were generated by ``python3 -m crossings.report`` from the nineteen runs of ``make crossings``
named in them, all of 2026-12-26, on the core with the two-phase enable sequence as drawn now. The mismatch tables
above come from the three runs of ``make mismatch`` on the core before the sequence (the start clamp as first
drawn), also of 2026-12-25. ``make mismatch`` was not rerun on the sequence, which takes about 25 minutes here, and
its rerun is listed in ``signoff/pending``.

Earlier runs
------------

The same runs were made on the core before the start clamp, the wider tail and second stage and the 2.8 pF Miller
capacitor. They met every row that had a limit then. Burst 2 overshot by up to 280 mV at ss_cold, which no row
limited, and the repair above was made for it. Those tables are in the project's history.

The crossings and mismatch runs were first made on the schematic netlists, with one start-up detector unit and
before the startup bench was crossed. They met every row as well. The mismatch run of the startup bench on that
circuit then found the latch held untripped in a forced operating point at ss_cold, which the design notes
describe, and the detector was doubled before the runs above were made.
