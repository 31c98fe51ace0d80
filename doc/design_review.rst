Design review
=============

The Hulra architecture was reviewed before any design work by readers who had only the specification and the
architecture. They worked concrete cases through it by hand (headroom, range, stability and start-up at the worst
corner, the enable sequence, the CPU time of the longest run) and reported each fault with its failing case. A
second reading of the architecture added case R2-1. The table keeps each case, what was changed, and the bench, row or test that would show the fault again.
Figures in the failing-case column are the readers' hand estimates, since nothing was simulated in the review.
Rows named in the last column are rows of ``signoff/hulra.toml`` and its included limits, judged at tt, ss_cold and
ff_hot unless noted.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - A transmission gate at OUT (0.9 V) as the compensation switch is off at ss_cold. Its 18 to 90 kOhm in series
       with the nulling resistor takes the phase margin from about 74 degrees to between 47 and -10.
     - The switch is an NMOS from vo1 to cc_in in hulra_pd (W = 20 um, L = 0.15 um), where vo1 sits near 0.7 V and
       the gate sees the full supply. The OUT-side plate of the Miller capacitor stays on OUT.
     - phase_margin and wakeup at ss_cold
   * - DR2
     - serious
     - A Tian probe at the OUT pin sees only the passive rail, so T is zero and phase_margin can never be met. A probe
       on the internal out net opens the Miller loop as well.
     - hulra_amp brings FB and INN out separately and hulra ties them. The loop bench breaks the loop there, at a
       gate, with voltage and current injection in two copies of the circuit.
     - loop bench (phase_margin); ``tests/test_ac.py`` recovers a known two-pole loop; the planted fault
       ``bypass_nulling_resistor`` fails load_phase_margin
   * - DR3
     - moderate
     - A dead bias passes iref_ratio (leakage over leakage is near 1), and OUT stuck at 0 V passes "within 2 mV of
       final" with a wake-up time of zero.
     - iref_ratio divides by a copy forced into the working state by .nodeset and is nan below half the design
       current. t_wake_us is nan unless the final value of OUT is within 15 mV of 1.5 VREF. The startup bench prints
       the start-up device's current once started (startup_na).
     - bias_startup and wakeup; ``tests/test_transient.py`` refuses a flat waveform
   * - DR4
     - moderate
     - A mirror sized for a 0.6 mV offset share needs 0.5 V of overdrive, which lifts VGS3 above the pair's common
       source at ff_hot and takes the pair out of saturation.
     - m3 and m4 (2 x 4/4) run at the current density of m6 (4 x 9/2), 5 uA a square, so VGS3 equals VGS6 and the
       systematic offset cancels. The pair keeps 200 um2 a side. Both were resized in the third round (R4-2), to
       2 x 10/4 and ten 6.75/1.5 fingers.
     - output_error (30 samples a corner); the accuracy bench prints pair_margin_mv and tail_margin_mv
   * - DR5
     - moderate
     - A warm wake-up cannot stay within a 100 mV dip. The divider drains the rail while the bias starts, and the
       second stage sinks current until vo1 follows.
     - The warm dip is budgeted at 200 mV and must recover within the wake-up limit. The bias starts in under
       100 ns at ss_cold.
     - warm_dip (project row, at most 200 mV) and function (OUT 1.5 us after every EN rise)
   * - DR6
     - moderate
     - The rising slew at ss_cold is lower than first planned, because the bias current falls to 0.53 to 0.70 of
       typical there.
     - The wake-up budget uses the lower current. The second stage keeps its 100 uA load.
     - wakeup at ss_cold; the burst bench prints slew_v_per_us
   * - DR7
     - moderate
     - From a 0 V rail the held charge is lost during the slew, the Miller capacitor must recover through the tail
       current, and OUT overshoots by about 0.3 V, which puts the 0.8 us stretch row at risk.
     - The wake-up budget holds the recovery term. A clamp on the low swing of vo1 remains an option.
     - wakeup and wakeup_fast; the burst bench prints overshoot_mv
   * - R2-1
     - moderate
     - If the divider switch stays closed while EN is low, the floating rail discharges through the 90 kOhm divider
       with a time constant near 1 us, burst 3 becomes another start from 0 V and still meets its limits, and supply_off passes because the
       charge comes from the rail. No row notices that OUT is not high impedance.
     - The burst bench measures the change of OUT across the floating off interval (hold_droop_mv), from 0.5 us after
       EN falls to the next EN rise, and refuses burst 3 (its error and warm_dip_mv become nan) when OUT has moved
       more than 50 mV from 1.5 VREF before EN rises.
     - hold_droop (project row, at most 20 mV), warm_dip and function at every corner

Second round
------------

The first circuit was then read as netlists and waveforms at the three corners, and two scratch testbenches tried a
supply dip and short EN pulses on it (R3-1 to R3-3). Every figure of those cases and of this paragraph is from the schematic
netlists. The plans for the layout and the macromodel were read by
hand, with nothing simulated (R3-4 to R3-8). EN pulses of 2, 10 and 50 ns low and 20, 100 and 300 ns high recovered to within 0.2 mV
at every corner, and ff at 1.62 V and 85 C gave 63.4 dB of gain, 64.1 degrees of phase margin and a wake-up of
0.28 us, so neither needed a change.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - serious
     - VDD dips from 1.62 V to 0.3 V for 4.5 us with EN high at ss_cold. After it returns, OUT is 0.1 mV and the
       supply current 92 nA, because the start-up latch is armed only by hold and never fires again.
     - A re-arm pull-down (five 0.42/8 NMOS in series, gates on VDD) drains the detector node whenever the detector
       unit stops conducting, so the latch fires again. It draws 1.15 to 1.4 uA while the bias runs and nothing
       while EN is low.
     - bias_startup, with the dip as the startup bench's third start, at every corner, and bias_startup_mismatch
       (project row, 30 samples at ss_cold and ff_hot)
   * - R3-2
     - moderate
     - The warm start settles to 2 mV in 0.22 us at tt against 0.26 us from 0 V, with a dip and a rise of about
       80 mV, and no figure shows it.
     - The burst bench prints t_wake_warm_us and warm_peak_mv. The causes are in the design notes, and improving
       the warm start is later work.
     - wakeup_warm (project row, at most 1.5 us) at every corner; ``tests/test_benches.py`` recovers a known warm
       dip
   * - R3-3
     - moderate
     - Burst 2 (0 V rail, Miller charge held) overshoots by 206 to 275 mV, while burst 1 (0 V rail, no charge held)
       has none and settles sooner.
     - No change. Both starts meet wakeup, and the datasheet states the overshoot.
     - wakeup at every corner; the burst bench prints overshoot_mv
   * - R3-4
     - serious
     - Capacitance-only extraction leaves every DC figure equal to the schematic's, so a DC row on the core cannot
       fail for any layout that passes LVS. A pair drawn A A over B B with no dummies passes every check, since
       mismatch has no position.
     - The core's row is core_phase_margin, a Tian probe on the core alone with cc_in tied to vo1, which parasitics
       move. A test reads the written GDS and checks the pair's gate-area centroids and the dummies.
     - core_phase_margin in ``signoff/hulra_core.toml``; ``tests/test_layout.py``; the planted layout fault
       pair_gate_swap fails LVS
   * - R3-5
     - serious
     - Once hulra_core is the leaf cell, a bench that instantiates hulra_bias or hulra_ota by name keeps their
       schematic copies, so the startup bench would never start the drawn bias. The accuracy bench probed @m
       devices inside the core, which extraction renumbers.
     - The startup bench is built on hulra_core and reads the core's supply current. The accuracy bench takes the
       saturation margins from bench replicas of a pair half and a tail unit held at the core's node voltages. No
       bench names a block below hulra_core or probes a device inside it.
     - bias_startup and output_error judged on the extracted core
   * - R3-6
     - serious
     - With GBW read as the unity-gain frequency, the model holds the second pole twice. Its margin comes out near
       72 degrees against 70 on the transistors, and with a 1 % band settle_error_pct lands near -25 %, because a
       two-pole loop overshoots exactly 1 % near 71 degrees.
     - GBW is the peak of \|A\| f, checked to sit on a -20 dB/decade slope. The second pole is fitted so that the
       model's gain-1.5 loop matches the Tian crossover and phase margin together. The settling band is 5 mV
       (5 % of the 0.1 V step), above the overshoot of either side, and the bench prints both overshoots.
     - model_settling at tt, printed at every corner
   * - R3-7
     - moderate
     - With the divider as two resistors and OUT released, the model's rail drains through 90 kOhm while off, so
       every burst after a few microseconds off is a cold start. Fixed clamps let the model drive 0.9 V from a
       1.0 V supply.
     - The model has a div_low port that opens with its enable state, and its output stage fades at swing limits
       taken from V(VDD). The model decks use the kit's divider block.
     - model_wake (cold, charge-held and warm starts against the burst bench at tt); the long records
   * - R3-8
     - moderate
     - A planted slip that changes the circuit moves the model's parameters and the transistors together, so
       model_settling can't catch it.
     - The model's own rising slew from 0 V (model_wake_slew) is judged against the 3.6 V/us of the wake-up budget.
       The planted fault half_load_units ties ten of the twenty m7 units off, in the schematic and the layout.
       settle_error_pct stays within 20 % under it, as the finding predicts.
     - model_wake_slew; the planted fault half_load_units

Third round
-----------

The signed-off circuit was then run in the cases a receiver meets and no bench had tried (starts of every kind, DC
load, charge kicks), and the drawn core was read as a layout reviewer would (R4-1 to R4-5, R4-11). A reading of
the repair plan found two faults that the repair itself would cause (R4-12, R4-13) and three checks that would
misjudge (R4-14). The failing-case figures are the review's own runs. The covering rows are judged at tt, ss_cold
and ff_hot. R4-6 to R4-10 and R4-15 to R4-17 concern the macromodel and the blocks not yet drawn, and are listed in
``signoff/pending`` until they are built.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R4-1
     - serious
     - Burst 2 (0 V rail, charge held) overshoots 235, 258 and 202 mV by slew wind-up of the first stage.
     - hulra_clamp pulls vo1 up toward a replica of m6's gate voltage during a timed window after each start, so
       the Miller voltage stays at its working value while OUT slews (-0.22 V against -0.61 V without the clamp,
       burst 2 at tt on the schematic). The tail doubles to 40 uA and Cc grows to 2.8 pF, so the first stage slews at over twice OUT's rate.
       The burst and startup benches print the overshoot of every start.
     - start_overshoot (bursts 1 to 3) and dip_overshoot (the three starts of the startup bench), at most 30 mV;
       ``make mismatch`` with 30 samples a corner. The warm burst and the power-up with EN high miss and are in
       ``signoff/pending``.
   * - R4-2
     - serious
     - With current pushed into OUT at ss_cold, vo1 rises, the compensation switch loses its overdrive and the
       loop oscillates.
     - A stated load range, 30 uA sourced to 100 uA sunk. m6 is 2.5 times wider, so vo1 stays low across it, and
       m3 and m4 grow with it.
     - load_phase_margin (at least 55 degrees at both ends); the planted fault weak_compensation_switch fails it
   * - R4-3
     - serious
     - The class-A output leaves the 2 mV band at 37 uA sourced at ss_cold, and no range is stated.
     - The load range above. The kick bench prints the dip, the recovery and the highest rate of a 1 pF charge
       kick at which OUT keeps 2 mV.
     - load_shift (within 2 mV at every level of the range); kick bench, printed only
   * - R4-4
     - serious
     - The dummies of the mirror load and the bias NMOS were separate islands, so their end fingers saw other
       stress than the inner ones, and the GDS test accepted it.
     - Every matched group keeps its dummies on its own diffusion. The mirror load is A A B B B B A A in 5 um
       fingers between vss dummies, and the bias NMOS is B B A B B on three diffusions with equal edge distances.
     - ``tests/test_layout.py`` compares each device's mean stress term 1/(sa + L/2) + 1/(sb + L/2) within 0.1 per
       um across each group, and refuses the planted case ``tests/cases/dummy_island.patch``
   * - R4-5
     - serious
     - pbias ran beside nbias, vss and out, and psrr_1meg fell from 63 to 54.5 dB at tt.
     - pbias runs between vdd shields and nbias between vss shields, away from out, with the pbias bus next to vdd
       and vdd n-wells under both. Drains beside pbias gates are contacted at one end only, and the mirror's dummies
       are tied to vss. psrr_1meg is 67.0, 57.3 and 66.5 dB extracted against 68.8, 58.9 and 67.9 dB on the
       schematic.
     - psrr_1meg, extracted against schematic within 2 dB at every corner (openloop bench, both netlists)
   * - R4-11
     - minor
     - The shortest EN pulse and the supply current at every corner are not published, 85 fF of fringe from out to
       ccm may be counted twice, the pair's n-well has no p-tap ring, and joins hang on single vias.
     - The layout gets the ring and double vias on supply and output joins, and the fringe is read against the MIM
       model (Design notes, section Layout of the core). The datasheet items come with the macromodel's
       repair and are in ``signoff/pending``.
     - DRC and LVS of hulra_core; ``tests/test_layout.py``
   * - R4-12
     - serious
     - A fixed vo1 clamp either leaks into the load row or clamps nothing.
     - The clamp's supply is switched by a window that opens as hold falls or the bias re-arms and closes about
       0.15 us later, so it is open in steady operation.
     - start_overshoot, dip_overshoot and load_shift together, with the clamp drawn in the core
   * - R4-13
     - serious
     - Doubling I5 at a fixed Cc takes the phase margin at ff_hot toward 52 degrees at the sourcing end.
     - Cc scales with the tail (two 26.5 x 26.5 um MIM units, 2.84 pF at tt) and Rz is shortened to 12 um.
     - phase_margin, core_phase_margin and load_phase_margin at ff_hot
   * - R4-14
     - serious
     - Equal sa and sb for every finger fails a correct A B B A row on one diffusion.
     - The GDS test compares each device's mean stress term within 0.1 per um. The divider and sequencer rows of
       this finding come with those blocks' layouts.
     - ``tests/test_layout.py``

Fourth round
------------

The repaired circuit was read again in the starts that a receiver gives it and that no bench ran: the first start
after a long power-down, EN gaps and pulses, the warm start node by node, and the supply crossings (R5-1 to R5-5,
R5-9, R5-10, R5-12 to R5-14). The plan for a two-phase enable sequence was then reviewed and tried with ideal
timing in scratch decks (R5-15 to R5-18, R5-20 to R5-22). The failing-case figures are the review's own runs. The
covering rows are judged on the extracted core at tt, ss_cold and ff_hot. R5-6 to R5-8, R5-11 and R5-19 concern
the core's matching and the macromodel, and are listed in ``signoff/pending`` until they are built.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R5-1
     - serious
     - The warm start sags 37 mV while off, falls 80 mV, rises 38.5 mV at 43 ns and dips 140 mV at 89 ns, and
       settles in 0.263 us (extracted, tt). The rise comes before the dip, so earlier attempts aimed at the dip
       missed it.
     - A two-phase enable sequence: FB pinned to VREF and R1 cut while off, the output stage cut at m6's and
       m7's sources, vo1 preset in phase 1, and the output stage, FB and the divider released together in
       phase 2 (README, section on the enable sequence; design notes, section Two-phase enable sequence).
     - start_overshoot, off_step and warm_dip
   * - R5-2
     - serious
     - EN gaps of 3 to 30 ns spike a settled rail by up to 82 mV, and a 30 ns EN pulse leaves the next start at
       up to 92 mV.
     - hulra_pd ignores an EN gap of a few ns (3 ns at every corner, 10 ns at ss_cold), and a start that has
       closed the compensation switch completes phase 1 before a turn-off opens it.
     - The enable bench (gaps of 3 to 300 ns, pulses of 30 to 200 ns): pulse_overshoot and pulse_wakeup
   * - R5-3
     - serious
     - The burst bench never ran at the supply crossings; at ss_cold with 1.98 V the warm start rose 76.3 mV.
     - ``make crossings`` runs burst and enable at ss_cold with 1.98 V and at ff_hot with 1.62 V.
     - doc/crossings.rst
   * - R5-4
     - moderate
     - OUT sags 31 mV in the first 0.5 us after EN falls, as the opened divider and the pair's gate take charge
       from the rail.
     - FB pinned and R1 cut while off, so the divider draws nothing from the rail.
     - off_step, at most 10 mV (burst bench, each EN fall)
   * - R5-5
     - moderate
     - The power-up with EN high is judged below the supply range, where the pair has no headroom.
     - The startup bench judges it from the moment VDD reaches 1.62 V and prints the excursion below that
       (powerup_peak_v, powerup_peak_vdd_v, powerup_margin_mv).
     - dip_overshoot
   * - R5-9
     - moderate
     - The overshoot measure counts only a rise after OUT first falls below its final value, so a warm start
       held 5 mV high that peaks at 0.96 V reads 0.
     - Every start's overshoot is read above the higher of OUT at the edge and its final value.
     - ``tests/test_transient.py`` (that waveform reads 55 mV, a clean fall from above reads 0)
   * - R5-10
     - moderate
     - Worst-of picks are tested in one order, the startup window test passes by rounding, and the kick measure
       prints clean figures when no kick reaches OUT.
     - Tests with unequal values in both orders, final levels of 0.899, 0.9 and 0.901 V, and a kick run
       refused when a kick moves OUT by under 10 mV.
     - ``tests/test_load.py``, ``tests/test_benches.py``
   * - R5-12
     - minor
     - The design notes' header and several figures were stale, and two texts placed the warm rise after the dip.
     - Corrected, with the runs named.
     - the documents
   * - R5-13
     - serious
     - The first start after a long power-down (OUT at 0.99 V, cc_in empty) overshoots 525, 576 and 478 mV.
     - The phase-1 preset is a follower from OUT to vo1, so the charge that it puts on cc_in returns to OUT
       through Cc and the floating rail does not rise while the Miller capacitor is charged. Phase 1 lasts long
       enough for the preset to finish.
     - start_overshoot (burst 4 of the burst bench)
   * - R5-14
     - moderate
     - The pair kicks VREF by +24 to +31 and -15 to -35 mV through the bench's 1 kOhm at each start and stop.
     - The burst bench prints the charge that VREF supplies and its largest excursion at each start and stop, and
       the powerdown bench its current while off.
     - printed figures (vref_start_charge_pc and the others); the datasheet follows with the macromodel's repair
   * - R5-15
     - serious
     - Switching m7's gate line between vdd and pbias collapses the bias.
     - m7's gates stay on pbias, and m7 is cut at its sources by an 80 um PMOS with its gate on run_b.
     - start_overshoot, pulse_overshoot
   * - R5-16
     - serious
     - Released at VREF, FB gives the first stage nothing to correct, so vo1's charge-sharing deficit reaches OUT.
     - vo1 is preset to a replica of m6's gate voltage in phase 1 with the output stage cut.
     - start_overshoot, warm_dip
   * - R5-17
     - serious
     - Ending phase 1 on the bias latch's ready node kicks FB at ss_cold, and a clamp window timed from hold lets
       a cold start overshoot.
     - Phase 1 ends on a pbias-timed MIM timer (EN to phase 2 in about 100, 145 and 80 ns at tt, ss_cold and
       ff_hot on the extracted core), and the clamp's timer is held in reset until phase 2.
     - start_overshoot and wakeup at ss_cold, bursts 1 and 2
   * - R5-18
     - moderate
     - Closing the compensation switch as the vo1 pull-down lets go drains the Miller charge.
     - The compensation switch closes one chain delay after hold falls (hb_rise), as before.
     - start_overshoot; pd_hold_charge once hulra_pd is drawn
   * - R5-20
     - serious
     - The cut nodes swing back at phase 2, pulling pbias down 48 mV and vo1 down 134 mV.
     - m7's cut node is its source, which returns to vdd and lifts pbias as m7's channel forms; a 5 x 5 um MIM
       from pbias to run_b takes that charge back. m6's channel and the preset's gate take about 60 mV off vo1; a
       5 x 5 um MIM from a short boost pulse in hulra_pd returns it.
     - start_overshoot, pulse_overshoot
   * - R5-21
     - moderate
     - The replica of m6's gate sat 35 to 40 mV above vo1's working level and stored a wrong Miller charge.
     - On this circuit the replica ref sits 10 mV (tt) and 2 mV (ss_cold) above vo1's working level on the
       schematic. The preset follower itself ends above ref as its current falls (48 mV at ss_cold on the
       schematic after 110 ns), which the warm start's dip shows; the dip stays within warm_dip.
     - warm_dip, start_overshoot
   * - R5-22
     - moderate
     - With FB pinned, the tail's start kicks VREF by up to 46 mV through the bench's 1 kOhm.
     - The burst bench prints the kick at each start; the datasheet states it with the macromodel's repair.
     - vref_start_excursion_mv (printed)
