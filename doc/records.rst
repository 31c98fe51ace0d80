Long records
============

Records too long for CI run on the macromodel (model/hulra.va), with its parameters taken from the extracted core
at each corner by the same block simulations as the model bench. ``make records`` runs them::

  signoff sim records/hulra_records.toml long_bursts supply_ramp --corner tt,ss_cold,ff_hot -j 3 --out build/sim/records

.. note::

   The records below were made on the circuit and model before the start clamp and the load-range repair, and
   have not been rerun since. ``signoff/pending`` lists their rerun.

The figures below are from that run of 2026-12-25, which took about 10 minutes on 3 cores. Its rows are judged by
signoff as in CI, and each one was met. Note that signoff labels the run "schematic" because hulra_div and
hulra_pd have no layout, but the core is the extracted one in every transistor simulation here. The model is
trusted only as far as its comparisons with the transistors reach (see the datasheet, section Macromodel). Its
timing agrees within 10 % at tt and is 19 to 49 % slow on a cold start at ss_cold, and it does not reproduce the
warm dip.

Burst records
-------------

Each record is 70 bursts on the burst testbench's fixture (1 kOhm on VREF, 50 Ohm on EN, the 10 pF rail), after
the supply has ramped with EN low. The rail floats between bursts, so every burst after the first is a warm start.
The first burst starts from 0 V with no Miller charge held.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 18 16 12 12

   * - Record (on, off)
     - Corner
     - First burst wake-up
     - Warm starts from
     - Warm wake-up
     - Largest dip
     - Drift
   * - 2 us, 2 us
     - tt
     - 0.240 us
     - 862.2 to 862.3 mV
     - 0.212 us
     - 10.3 mV
     - 0.11 mV
   * - 2 us, 20 us
     - tt
     - 0.240 us
     - 848.1 to 848.2 mV
     - 0.212 us
     - 10.0 mV
     - 0.00 mV
   * - 4 us, 100 us
     - tt
     - 0.240 us
     - 788.3 to 788.4 mV
     - 0.211 us
     - 8.7 mV
     - 0.09 mV
   * - 2 us, 2 us
     - ss_cold
     - 0.534 us
     - 840.9 to 841.0 mV
     - 0.260 us
     - 11.0 mV
     - 0.12 mV
   * - 2 us, 20 us
     - ss_cold
     - 0.534 us
     - 828.8 to 828.9 mV
     - 0.259 us
     - 10.7 mV
     - 0.00 mV
   * - 4 us, 100 us
     - ss_cold
     - 0.534 us
     - 776.8 to 776.9 mV
     - 0.251 us
     - 9.2 mV
     - 0.10 mV
   * - 2 us, 2 us
     - ff_hot
     - 0.224 us
     - 870.8 to 870.9 mV
     - 0.173 us
     - 9.6 mV
     - 0.12 mV
   * - 2 us, 20 us
     - ff_hot
     - 0.224 us
     - 854.5 to 854.6 mV
     - 0.173 us
     - 9.2 mV
     - 0.00 mV
   * - 4 us, 100 us
     - ff_hot
     - 0.224 us
     - 785.6 to 785.7 mV
     - 0.174 us
     - 7.6 mV
     - 0.10 mV

Drift is the start level of the last burst less that of the second. The rail does not drift across warm starts:
each burst restores OUT to within 1.4 mV of 1.5 VREF before EN falls (record_function), so every off interval
starts from the same level, and the start level depends only on the off time. With 100 us off, the rail droops by
about 110 mV before the next start, and the warm wake-up is still 0.17 to 0.25 us. Every one of the 630 bursts
settled within the wake-up limit (record_wakeup, at most 0.534 us, the first burst at ss_cold).

Slow supply ramp
----------------

The supply ramps from 0 to its corner value in 1 ms with EN tied to it through 50 Ohm and VREF at 0.6 V. The
model's supply_minimum, the supply below which its bias is off, is not known from the CI benches, so the record
first ramps the transistors over 20 us and takes supply_minimum as the supply at which their current reaches half
its final value. The same 20 us ramp on the model is then compared with the transistors before the 1 ms ramp.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 18 16 16

   * - Corner
     - supply_minimum
     - OUT within 2 mV from, transistors, 20 us
     - The same, model, 20 us
     - The same, model, 1 ms
     - Peak above 0.9 V, transistors, model 20 us, model 1 ms
   * - tt
     - 1.202 V
     - 1.373 V
     - 1.242 V
     - 1.239 V
     - 196, 313, 302 mV
   * - ss_cold
     - 1.271 V
     - 1.484 V
     - 1.314 V
     - 1.309 V
     - 283, 345, 334 mV
   * - ff_hot
     - 1.167 V
     - 1.272 V
     - 1.204 V
     - 1.201 V
     - 98, 266, 256 mV

On the 1 ms ramp the model settles to 2 mV once the supply passes 1.20 to 1.31 V, well below the 1.62 V of the
specification (record_ramp_ready). On the 20 us ramp the transistors settle 0.07 to 0.17 V later than the model,
at 1.27 to 1.48 V, which is still below 1.62 V. Both overshoot while the supply comes up, the transistors by 98 to
283 mV and the model by more. The model's ramp figures therefore bound the supply at which OUT is ready only from
below. The transistors were not run on the 1 ms ramp, which takes too long.
