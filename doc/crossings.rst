Crossings and mismatch
======================

Hulra is signed off at three corners: tt, ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot
(ff, 1.98 V, 85 C, low resistors and capacitors). Each extreme moves the supply, the temperature and the passives
the way that usually goes with its transistors. The crossings move them against each other, and the mismatch runs
repeat the burst and loop benches over 30 fixed-seed samples at each of the three corners. Every figure in this
guide comes from the schematic netlists of hulra_core, hulra_div and hulra_pd, because ``signoff/hulra.toml`` gives
hulra_core no layout yet, and every run was made on 2026-12-25.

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

Both are set at 85 C and 1.98 V, the harder case for the two benches that are run at the crossings. With ss
transistors, the low Miller capacitor and nulling resistor raise the loop's crossover (6.5 MHz against 3.9 MHz at
ss_cold, both at -40 C and 1.62 V), and the phase margin is lowest hot at the high supply. With ff transistors and
high passives, the margin stays near 75 degrees at every temperature and supply, so the off current decides the
case, and leakage is largest hot at the high supply. The choice was made from this sweep, run with
``signoff sim crossings/hulra_crossings.toml loop powerdown --corner ss_low_rc,ff_high_rc --at temp=-40,85 --at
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

Note that the slow wake-up case (ss transistors cold at the low supply) is not one of these two corners, because
the burst bench is not run at the crossings.

The configuration also adds eight rows with ``samples = 30`` at tt, ss_cold and ff_hot, one for each figure in the
mismatch tables below. The specification sets no limit on ``overshoot_mv`` or ``warm_peak_mv``, so
overshoot_mismatch and warm_peak_mismatch are stretch rows without a limit, which are printed and gate nothing.

Running
-------

.. list-table::
   :header-rows: 1
   :widths: 26 54 20

   * - Command
     - What it runs
     - Time here
   * - ``make crossings``
     - loop and powerdown at five crossings, one run and one folder under ``build/sim/`` each
     - 16 s
   * - ``make mismatch``
     - burst and loop, the nominal run and 30 samples, at tt, ss_cold and ff_hot, with ``-j 3``
     - 9 min 13 s
   * - ``python3 -m crossings.report``
     - prints the tables of the two result sections from those folders
     - under 1 s

Every line of both targets starts with ``-``, so each run is printed and made even when an earlier one misses a
row. Keep to three cores. The crossing runs take one each and the mismatch runs ``-j 3``.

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
     -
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
   * - hulra_pd
     - powerdown
     - supply_off
     - Shortest bench with EN low. hold, hold_b and the open divider and compensation switches set the off current,
       and the div_low switch is held open.

Note that loop also contains hulra_pd, but with EN held high it only keeps the switches closed, so it does not
exercise power-down.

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

These are all the figures that a row judged in those runs:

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
     - 79.55
     - at least 55 deg
     - schematic
     - met
   * - ss_cold_1v98
     - loop
     - phase_margin
     - 76.54
     - at least 55 deg
     - schematic
     - met
   * - ff_hot_1v62
     - loop
     - phase_margin
     - 64.06
     - at least 55 deg
     - schematic
     - met
   * - ss_low_rc
     - loop
     - phase_margin
     - 61.8
     - at least 55 deg
     - schematic
     - met
   * - ff_high_rc
     - loop
     - phase_margin
     - 75.14
     - at least 55 deg
     - schematic
     - met
   * - ss_cold
     - powerdown
     - supply_off
     - 0.09536
     - at most 500 nA
     - schematic
     - met
   * - ss_cold_1v98
     - powerdown
     - supply_off
     - 0.1405
     - at most 500 nA
     - schematic
     - met
   * - ff_hot_1v62
     - powerdown
     - supply_off
     - 10.48
     - at most 500 nA
     - schematic
     - met
   * - ss_low_rc
     - powerdown
     - supply_off
     - 0.9016
     - at most 500 nA
     - schematic
     - met
   * - ff_high_rc
     - powerdown
     - supply_off
     - 18.07
     - at most 500 nA
     - schematic
     - met

Every crossing meets its row. The lowest phase margin is 61.8 degrees at ss_low_rc, below the 63.3 degrees of
ff_hot (nominal run of ``make mismatch``) and 6.8 degrees above the 55 degree limit. The highest off current is
18.1 nA at ff_high_rc, against 500 nA.

These benches were not run at any of the five crossings:

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - Reason
   * - burst
     - Longer than loop and powerdown (16.5 s at tt), and no block needs it as its shortest bench. It was run at
       tt, ss_cold and ff_hot in the mismatch runs only.
   * - supply, openloop
     - Longer than loop and powerdown, and no block needs them as its shortest bench.
   * - startup, accuracy
     - Longer than loop and powerdown, and no block needs them as its shortest bench. accuracy's only row is a
       mismatch row, so ``--samples 0`` would leave it with nothing to judge.

Note that the EN-rising sequence of hulra_pd (hold released, then sw_cc closed after hb_rise) and the bias start-up
are exercised only by supply, burst and startup, so no crossing covers them.

Mismatch
--------

Sample N runs with ``.option seed=N`` at every corner, so a sample number names the same draw of device mismatch
at tt, ss_cold and ff_hot. The kit's mismatch switch is on, and global process variation stays off. Note that the
kit gives copies made with ``m`` one shared mismatch draw. The Hulra netlists use no ``m``. Every unit (each half of
the input pair, each mirror and load unit, each divider resistor) is its own instance, so each unit takes its own
draw.

Where the burst bench prints a figure more than once a run, the tables keep each position apart:

.. list-table::
   :header-rows: 1
   :widths: 20 28 32 20

   * - Figure
     - #1
     - #2
     - #3
   * - t_wake_us, overshoot_mv
     - burst 1, the first start after the supply ramp
     - burst 2, from the rail pulled to 0 V with the Miller charge held
     -
   * - error_mv
     - burst 1
     - burst 2
     - burst 3, the warm start

Nominal is the run without mismatch in the same folder. Sigma is the sample standard deviation (n - 1) of the 30
values. Worst is the sample with the least margin, which is the largest value for a row with a maximum or no limit
and the smallest for a row with a minimum.

tt
~~

``signoff sim crossings/hulra_crossings.toml burst loop --samples 30 --corner tt -j 3 --out build/sim/mismatch_tt``
(schematic netlists, 30 samples):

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
   * - wakeup_mismatch
     - t_wake_us #1
     - at most 1.5 us
     - 0.2315
     - 0.2323
     - 0.00213
     - 0.2282
     - 0.2371
     - 0.2371 (sample 13)
     - met
   * - wakeup_mismatch
     - t_wake_us #2
     - at most 1.5 us
     - 0.2587
     - 0.2543
     - 0.0117
     - 0.2247
     - 0.2743
     - 0.2743 (sample 13)
     - met
   * - wakeup_warm_mismatch
     - t_wake_warm_us
     - at most 1.5 us
     - 0.2026
     - 0.2029
     - 0.00201
     - 0.1967
     - 0.2066
     - 0.2066 (sample 9)
     - met
   * - function_mismatch
     - error_mv #1
     - at most 15 mV
     - 0.1235
     - 2.145
     - 1.24
     - 0.03048
     - 4.88
     - 4.88 (sample 11)
     - met
   * - function_mismatch
     - error_mv #2
     - at most 15 mV
     - 0.1216
     - 2.145
     - 1.24
     - 0.03117
     - 4.881
     - 4.881 (sample 11)
     - met
   * - function_mismatch
     - error_mv #3
     - at most 15 mV
     - 0.1217
     - 2.145
     - 1.24
     - 0.03164
     - 4.881
     - 4.881 (sample 11)
     - met
   * - hold_droop_mismatch
     - hold_droop_mv
     - at most 20 mV
     - 4.857
     - 4.855
     - 0.00614
     - 4.846
     - 4.869
     - 4.869 (sample 9)
     - met
   * - warm_dip_mismatch
     - warm_dip_mv
     - at most 200 mV
     - 125.9
     - 125.4
     - 4.39
     - 116.9
     - 133
     - 133 (sample 15)
     - met
   * - overshoot_mismatch
     - overshoot_mv #1
     - none
     - 0.00214
     - 0.000448
     - 0.000523
     - 6.628e-05
     - 0.002031
     - 0.002031 (sample 19)
     - printed only
   * - overshoot_mismatch
     - overshoot_mv #2
     - none
     - 189.1
     - 191.5
     - 11.2
     - 172.8
     - 217.9
     - 217.9 (sample 24)
     - printed only
   * - warm_peak_mismatch
     - warm_peak_mv
     - none
     - 156.5
     - 155.6
     - 4.45
     - 146.9
     - 163.8
     - 163.8 (sample 15)
     - printed only
   * - phase_margin_mismatch
     - pm_deg
     - at least 55 deg
     - 70.18
     - 70.29
     - 0.395
     - 69.47
     - 71.15
     - 69.47 (sample 7)
     - met

ss_cold
~~~~~~~

``signoff sim crossings/hulra_crossings.toml burst loop --samples 30 --corner ss_cold -j 3 --out
build/sim/mismatch_ss_cold`` (schematic netlists, 30 samples):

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
   * - wakeup_mismatch
     - t_wake_us #1
     - at most 1.5 us
     - 0.3191
     - 0.3195
     - 0.00312
     - 0.3139
     - 0.3295
     - 0.3295 (sample 18)
     - met
   * - wakeup_mismatch
     - t_wake_us #2
     - at most 1.5 us
     - 0.4118
     - 0.4194
     - 0.0215
     - 0.3744
     - 0.4687
     - 0.4687 (sample 24)
     - met
   * - wakeup_warm_mismatch
     - t_wake_warm_us
     - at most 1.5 us
     - 0.276
     - 0.2771
     - 0.0026
     - 0.2716
     - 0.2836
     - 0.2836 (sample 18)
     - met
   * - function_mismatch
     - error_mv #1
     - at most 15 mV
     - 0.1166
     - 2.161
     - 1.26
     - 0.001383
     - 4.928
     - 4.928 (sample 11)
     - met
   * - function_mismatch
     - error_mv #2
     - at most 15 mV
     - 0.12
     - 2.161
     - 1.26
     - 0.0007008
     - 4.928
     - 4.928 (sample 11)
     - met
   * - function_mismatch
     - error_mv #3
     - at most 15 mV
     - 0.1178
     - 2.161
     - 1.26
     - 0.001406
     - 4.928
     - 4.928 (sample 11)
     - met
   * - hold_droop_mismatch
     - hold_droop_mv
     - at most 20 mV
     - 4.349
     - 4.346
     - 0.00659
     - 4.335
     - 4.36
     - 4.36 (sample 3)
     - met
   * - warm_dip_mismatch
     - warm_dip_mv
     - at most 200 mV
     - 119.9
     - 116.3
     - 11.4
     - 92.05
     - 140.5
     - 140.5 (sample 15)
     - met
   * - overshoot_mismatch
     - overshoot_mv #1
     - none
     - 7.609e-05
     - 0.0003591
     - 0.000517
     - 1.87e-05
     - 0.001858
     - 0.001858 (sample 13)
     - printed only
   * - overshoot_mismatch
     - overshoot_mv #2
     - none
     - 255.3
     - 256.5
     - 8.69
     - 241
     - 274.4
     - 274.4 (sample 24)
     - printed only
   * - warm_peak_mismatch
     - warm_peak_mv
     - none
     - 145.5
     - 143.3
     - 11.3
     - 120.3
     - 168
     - 168 (sample 15)
     - printed only
   * - phase_margin_mismatch
     - pm_deg
     - at least 55 deg
     - 79.55
     - 79.53
     - 0.703
     - 78.02
     - 81.25
     - 78.02 (sample 10)
     - met

ff_hot
~~~~~~

``signoff sim crossings/hulra_crossings.toml burst loop --samples 30 --corner ff_hot -j 3 --out
build/sim/mismatch_ff_hot`` (schematic netlists, 30 samples):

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
   * - wakeup_mismatch
     - t_wake_us #1
     - at most 1.5 us
     - 0.1671
     - 0.1676
     - 0.00249
     - 0.1637
     - 0.1728
     - 0.1728 (sample 13)
     - met
   * - wakeup_mismatch
     - t_wake_us #2
     - at most 1.5 us
     - 0.2088
     - 0.211
     - 0.0066
     - 0.1975
     - 0.2272
     - 0.2272 (sample 24)
     - met
   * - wakeup_warm_mismatch
     - t_wake_warm_us
     - at most 1.5 us
     - 0.2112
     - 0.2123
     - 0.00361
     - 0.2038
     - 0.22
     - 0.22 (sample 10)
     - met
   * - function_mismatch
     - error_mv #1
     - at most 15 mV
     - 0.04857
     - 2.119
     - 1.25
     - 0.01675
     - 4.636
     - 4.636 (sample 11)
     - met
   * - function_mismatch
     - error_mv #2
     - at most 15 mV
     - 0.05191
     - 2.119
     - 1.25
     - 0.01623
     - 4.636
     - 4.636 (sample 11)
     - met
   * - function_mismatch
     - error_mv #3
     - at most 15 mV
     - 0.05203
     - 2.119
     - 1.25
     - 0.01659
     - 4.631
     - 4.631 (sample 11)
     - met
   * - hold_droop_mismatch
     - hold_droop_mv
     - at most 20 mV
     - 5.468
     - 5.47
     - 0.00605
     - 5.458
     - 5.486
     - 5.486 (sample 9)
     - met
   * - warm_dip_mismatch
     - warm_dip_mv
     - at most 200 mV
     - 169.2
     - 167.7
     - 5.47
     - 156.5
     - 179.3
     - 179.3 (sample 15)
     - met
   * - overshoot_mismatch
     - overshoot_mv #1
     - none
     - 1.178
     - 1.179
     - 0.231
     - 0.6698
     - 1.547
     - 1.547 (sample 18)
     - printed only
   * - overshoot_mismatch
     - overshoot_mv #2
     - none
     - 122.6
     - 125.5
     - 11
     - 104.6
     - 151.1
     - 151.1 (sample 24)
     - printed only
   * - warm_peak_mismatch
     - warm_peak_mv
     - none
     - 206.5
     - 204.9
     - 5.63
     - 194.5
     - 216.1
     - 216.1 (sample 15)
     - printed only
   * - phase_margin_mismatch
     - pm_deg
     - at least 55 deg
     - 63.34
     - 63.46
     - 0.397
     - 62.75
     - 64.25
     - 62.75 (sample 9)
     - met

Every sample meets every row that has a limit, at all three corners. These are the closest cases:

* warm_dip_mv reaches 179.3 mV at ff_hot in sample 15, 10 % under its 200 mV limit. Sample 15 also has the largest
  warm dip at tt and ss_cold, so the margin is set by that draw as much as by the corner.
* error_mv reaches 4.93 mV at ss_cold in sample 11, against 15 mV. It is the output offset of that draw, and sample
  11 is the worst at every corner.
* overshoot_mv #2, the start from 0 V with the Miller charge held, reaches 274 mV at ss_cold in sample 24. No row
  limits it.

hold_droop_mv hardly moves with mismatch (sigma under 0.01 mV at every corner), so its spread comes from the
corners alone.

The tables of the two result sections were generated by ``python3 -m crossings.report`` from the ten runs of ``make
crossings`` and the three runs of ``make mismatch`` named in them, all of 2026-12-25.
