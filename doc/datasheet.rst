Hulra reference buffer
======================

Hulra buffers a 0.6 V reference (VREF) to 1.5 times its value, a 0.9 V common-mode rail, and drives 10 pF of
distributed sampling capacitance. It runs from a single 1.62 to 1.98 V supply on SKY130 over -40 to 85 C. You power
it down between bursts with EN: while EN is low it draws only leakage, its output is high impedance, and the rail
keeps its charge, so the next burst starts warm. Its main figure is the wake-up time after EN rises.

The amplifier is a two-stage Miller OTA with a PMOS input pair, an NMOS common-source second stage, a nulling
resistor in series with the Miller capacitor, and a beta-multiplier bias with a start-up circuit. A res_high_po
divider sets the gain of 1.5. While EN is low, a switch cuts the Miller capacitor from the first stage so that it
keeps its operating charge, the bias and both stages are off, and the divider is opened. Hulra has no clocked logic.

.. note::

   The figures, plots and tables of this datasheet were made on the circuit before the start clamp, the wider
   tail and second stage, and the 2.8 pF Miller capacitor. They have not been rerun on the present circuit. The
   README's results table gives the present figures, and ``signoff/pending`` lists the datasheet's rerun.

Block diagram
-------------

::

  VDD ─────────┬──────────────────┬───────────────────────────────────┐
               │                  │                                   │
  EN ──► hulra_pd ─hold, hold_b─► hulra_bias ─pbias─► hulra_ota ──────┴── OUT ──┬──► 10 pF rail
           │  │                                      ▲    │ vo1   ▲            │
           │  └── vo1 pull-down, vo1 to cc_in switch ┼────┴── cc_in            │
           │                                         │ INN                     │
           └──── div_low to VSS switch ◄── hulra_div ┴ FB ◄────────────────────┘
  VREF ───────────────────────────────────────► inp (hulra_ota)
  VSS ──────────────────────────────────────────────────────────────────────────

hulra_ota and hulra_bias form hulra_core, the drawn part. hulra_div and hulra_pd are placed beside it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - 0 V
   * - EN
     - input
     - CMOS level from the same supply, high enables
   * - VREF
     - input
     - 0.6 V reference, a gate input
   * - OUT
     - output
     - 1.5 VREF into 10 pF, high impedance while EN is low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - VREF
     - 0.6 V, driven through up to 1 kOhm
   * - Load on OUT
     - 10 pF of distributed capacitance (five 2 pF sections joined by 5 Ohm in the testbenches)
   * - EN edges
     - 1 ns, driven through 50 Ohm in the testbenches

Electrical characteristics
--------------------------

Every figure is from simulation at the three corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors). The source
column says which netlists made it:

* extracted: the core as Magic extracted it from the layout, with its wiring capacitance, and hulra_div and
  hulra_pd as schematics, in ``signoff sim signoff/hulra.toml burst openloop loop accuracy supply powerdown startup
  -j 4 --out build/sim/extracted`` of 2026-12-25 (signoff 1.6c).
* model: the macromodel of this datasheet with the parameters taken at that corner, in ``signoff sim
  signoff/hulra.toml model model_burst --corner tt,ss_cold,ff_hot -j 4 --out build/sim/model_all`` of 2026-12-25.
  Its transistor-side figures (GBW, crossover, slew) are of the extracted core in the same run.

Each cell is the value with the least margin at that corner. Elsewhere in this datasheet, "extracted" and
"model" name these same two runs unless another run is given. The same rows on the schematic netlists are in the
README.

.. list-table::
   :header-rows: 1
   :widths: 30 14 11 11 11 23

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Wake-up from 0 V to within 2 mV (slower of two cold bursts)
     - at most 1.5 us
     - 0.314 us
     - 0.452 us
     - 0.254 us
     - extracted
   * - Wake-up from the held rail to within 2 mV
     - at most 1.5 us
     - 0.227 us
     - 0.289 us
     - 0.216 us
     - extracted
   * - DC open-loop gain
     - at least 60 dB
     - 74.3 dB
     - 76.5 dB
     - 63.6 dB
     - extracted
   * - Phase margin, gain-1.5 loop at 10 pF
     - at least 55 deg
     - 69.7 deg
     - 79.0 deg
     - 63.0 deg
     - extracted
   * - Loop crossover
     -
     - 4.32 MHz
     - 3.78 MHz
     - 5.06 MHz
     - extracted (model run)
   * - GBW, \|A\| f on the -20 dB/decade slope
     -
     - 6.78 MHz
     - 5.58 MHz
     - 8.34 MHz
     - extracted (model run)
   * - Output error, \|mean\| + 3 sigma over 30 mismatch samples
     - at most 15 mV
     - 7.78 mV
     - 7.98 mV
     - 7.65 mV
     - extracted
   * - PSRR+ of the OTA (output-stimulated) at 10 kHz
     - at least 40 dB
     - 102.7 dB
     - 83.4 dB
     - 88.3 dB
     - extracted
   * - PSRR+ of the OTA (output-stimulated) at 1 MHz (stretch)
     - at least 25 dB
     - 54.5 dB
     - 51.3 dB
     - 56.4 dB
     - extracted
   * - Supply current, EN high
     - at most 200 uA at tt
     - 141.6 uA
     - not run
     - not run
     - extracted
   * - Supply current, EN low
     - at most 500 nA at ff_hot
     - not run
     - not run
     - 18.0 nA
     - extracted
   * - Rising slew from 0 V after EN rises
     -
     - 9.14 V/us
     - 6.12 V/us
     - 12.9 V/us
     - extracted (model run)
   * - Slew of a 0.45 V output step with EN high, rising
     -
     - 5.69 V/us
     - 3.82 V/us
     - 7.31 V/us
     - extracted (model run)
   * - Model against transistors, settling of a 0.1 V output step to 5 mV
     - within 20 % at tt
     - -16.6 %
     - -16.3 %
     - -8.4 %
     - model
   * - Model's rising slew from 0 V after EN rises
     - at least 3.6 V/us
     - 9.20 V/us
     - 5.49 V/us
     - 13.6 V/us
     - model

Enable timing
-------------

.. image:: img/wakeup.png

When EN rises, hulra_pd releases hold and closes the divider switch at once, and closes the compensation switch one
gate delay later. The supply current reaches 90 % of its settled value within 17, 23 and 14 ns at tt, ss_cold and
ff_hot (extracted, model run). The output then slews up, with the second stage off, at the rising slew above, and settles
linearly. The plot shows the first burst of the burst testbench from a 0 V rail at each corner (extracted, ``make
datasheet`` of 2026-12-25). Its wake-up times (0.264, 0.359 and 0.208 us) are those of a start with no Miller charge
held. The limit row above takes the slower of the two cold bursts, which is the second. The plots of this datasheet are
generated by doc/plots.py, which ``make datasheet`` runs after its simulations, and the layout picture by
layout/plot.py.

The second cold burst starts from a 0 V rail with the Miller charge held from the burst before, which drives vo1
below VSS when the compensation switch closes (Hulra architecture, section Enable sequence). OUT then overshoots by
235 mV at tt, 258 mV at ss_cold and 202 mV at ff_hot before it settles (extracted, overshoot_mv). How the held
charge causes the overshoot was not studied by simulation. A start with no charge held
overshoots by less than 1 mV. You should therefore expect this overshoot whenever the rail has been discharged
externally while Hulra was off.

In normal use the rail floats between bursts. When EN falls, OUT sags by about 25 mV as the divider's nodes share
charge with the rail, and then droops by about 1 mV/us from leakage (hold_droop 5.1, 4.6 and 5.8 mV over the last
4.5 us of a 5 us off interval, extracted). The next start is warm: OUT dips by 69, 45 and 101 mV while the bias starts (warm_dip,
extracted) and settles within the warm wake-up time above.

While EN is low the buffer draws 18.0 nA at ff_hot (extracted, supply_off), and its output is high impedance.

Loop and supply rejection
-------------------------

.. image:: img/loop.png

The loop gain is measured with a Tian probe between FB and INN, where the loop meets a gate, so the Miller loop
inside stays closed (extracted, ``make datasheet`` of 2026-12-25).

.. image:: img/psrr.png

PSRR+ is taken by the output-stimulated method: an auxiliary loop holds OUT, and the input error is read through a
1000:1 divider (extracted, same run). This is the OTA's PSRR+ between INP and INN, with FB outside the loop. In the
closed buffer the supply also reaches OUT through the series and divider switches of hulra_pd, whose gates follow
VDD, so the supply rejection at OUT is lower than PSRR+, most at ss_cold. A plain .ac testbench with a large-RC DC
feedback path, which also leaves FB outside, agrees with the output-stimulated PSRR+ within 0.9 dB at 10 kHz at
every corner.

Accuracy
--------

.. image:: img/output_error.png

OUT differs from 1.5 VREF by the input-referred offset of the pair and mirror times 1.5, the divider's mismatch and
the finite gain. The plot shows the signed error over the 30 fixed-seed mismatch samples at each corner
(extracted, same run). No trim is provided.

Macromodel
----------

model/hulra.va is a Verilog-A macromodel for OpenVAF. You compile it with ``make model`` (it writes
build/model/hulra.osdi) and load it in ngspice with ``osdi`` in your .spiceinit. model/hulra_model.spice wraps it
with the kit's divider block as hulra_amp and hulra, with the same pins as the transistor circuit, and takes its
parameters from .param lines ahead of it.

The model has the two poles of a Miller OTA. gm1 drives vo1, which has a resistance to ground for the DC gain and
a Miller capacitor to OUT through a switch whose resistance is 1/gm6. The second pole is at OUT, gm6 over the
10 pF rail. The first stage's current is limited by a tanh, and the output stage sources at most rise_current and
sinks at most rise_current plus fall_current, fading at the swing limits, which follow VDD. The enable is a
continuous state with no events. EN releases hold and closes the divider switch (the div_low pin) at once, closes
the compensation switch one switch time later, and starts the bias through two lags that reach 90 % at start_time.
While EN is low, vo1 is pulled to VSS, Cc keeps its charge, OUT is released to its leakage and div_low floats.

The model bench takes the parameters from the extracted core at each corner:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Taken from
   * - dc_gain
     - 74.3 dB
     - 76.5 dB
     - 63.6 dB
     - output-stimulated gain at 1 Hz
   * - gbw
     - 6.78 MHz
     - 5.58 MHz
     - 8.34 MHz
     - peak of \|A\| f, on the -20 dB/decade slope
   * - second_pole
     - 15.4 MHz
     - 25.7 MHz
     - 14.3 MHz
     - fitted to the loop's crossover and phase margin together
   * - stage1_slew
     - 6.45 V/us
     - 10.1 V/us
     - 6.33 V/us
     - steepest fall of a 0.45 V step
   * - rise_current
     - 115 uA
     - 78.1 uA
     - 161 uA
     - rail, divider and Cc current in the rise from 0 V
   * - fall_current
     - 56.7 uA
     - 33.3 uA
     - 50.9 uA
     - the same in the 0.45 V fall
   * - out_low, out_headroom
     - 158, 20 mV
     - 74, 52 mV
     - 241, 33 mV
     - OUT with VREF at 0 and 1.3 V
   * - start_time
     - 17 ns
     - 23 ns
     - 14 ns
     - supply current at 90 % after EN rises
   * - off_conductance
     - 9.7 nS
     - 8.6 nS
     - 11.2 nS
     - droop of the floating rail

The phase margin of the model's loop is 72.0, 80.7 and 66.5 degrees against 69.7, 79.0 and 63.0 on the
transistors, and its crossover is 4 to 5 % lower, because one pole can't match both. Both the model's and the
transistors' 0.1 V steps settle to a 5 mV band (5 % of the step). This band lies above the overshoot of either
side (at most 1.2 % at tt, and 2.8 % and 4.3 % at ff_hot), so neither settling time sits on the jump that a 1 %
band would give near 71 degrees of margin.

Against the burst testbench at tt, the model's wake-up is 9.1 % faster for the first cold burst, 9.8 % slower for
the cold burst with the charge held, and 6.5 % faster for the warm burst (model_wake). At ss_cold its cold
wake-up is 49 % and 19 % slower, and its warm burst gives no figure, because its rail sags by 60 mV while off, more than the 50 mV
that the burst testbench accepts for a warm start. Its
warm dip is about 10 mV at tt and ff_hot against 69 and 101 mV, and it overshoots by 220 mV at tt on a start with no
charge held, where the transistors don't. You should trust the model for settling and wake-up timing at tt, and for
the trend of a long record, but not for the warm dip or for timing at ss_cold. The long records made on it are in
doc/records.rst.

Layout
------

.. image:: img/hulra_core_layout.png

hulra_core (the OTA with its bias) is drawn by layout/hulra_core.py and measures 88.38 by 142.68 um (12610 um2),
with 723 fF of extracted wiring. The input pair is a 2 x 2 common centroid of 25/4 halves with a row of dummies on
every side, the mirror load is interdigitated, and the 1:4 bias NMOS has a common centroid. The Miller capacitor is
one 31.6 um MIM over no device. It passes DRC (the KLayout deck and Magic) and LVS in ``signoff run
signoff/hulra_core.toml``.

Changes from Example 250-1
--------------------------

Hulra starts from the two-stage op amp of Example 250-1 in Lecture 250, Simulation and Measurement of Op Amps
(10 pF, 5 MHz, 60 degrees, +-2.5 V supplies).

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Change
     - Reason
   * - PMOS input pair (pfet_01v8_lvt, 25/4 halves)
     - A 0.6 V common mode must fit under 1.62 V at -40 C. An NMOS pair would need the common mode above its
       threshold plus the tail's headroom. The lvt device and 4 um length give the gain and matching.
   * - NMOS common-source second stage with a PMOS current-source load
     - This follows from the PMOS pair, whose mirror load is NMOS. The load shares pbias with the tail.
   * - Single 1.8 V supply
     - The chip has one supply, so VSS is ground and the output sits at mid-supply.
   * - Nulling resistor in series with the Miller capacitor
     - It moves the right-half-plane zero of Cc onto the second pole, which gives 63 to 79 degrees of margin into
       10 pF. The compensation switch's on-resistance is part of it.
   * - Second-stage current sized for the rising slew (20 load units, 100 uA)
     - The second stage is off while OUT rises from 0 V, so the load current alone charges the rail and Cc. It
       sets the wake-up from 0 V.
   * - Charge hold of the Miller capacitor, power-down switches and a switched divider
     - While EN is low, Cc keeps its operating charge, OUT is released and the divider is open, so the rail keeps
       its level between bursts and the next start needs no recharge of the compensation.
