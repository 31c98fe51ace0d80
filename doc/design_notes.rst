Design notes
============

Each entry is a failure met while the first whole circuit was designed, with its cause and the fix that is now in
the netlist or bench. A figure that names a bench comes from ``signoff run signoff/hulra.toml`` of 2026-12-25 on
the schematic netlists. The other figures come from ngspice runs of the block alone in scratch testbenches, which
were not kept.

OTA and divider
---------------

DC gain at ff_hot
   With the input pair at L = 2 um, the loop gain at ff, 1.98 V, 85 C was 57 dB, about 61 dB open loop, against
   the 60 dB limit. The lvt pair has only about 0.36 V across it there, and its output conductance (3.7 uS a side)
   set the first-stage gain. The pair was lengthened to L = 4 um (two 25/4 halves a side) and m6 to L = 2 um, which
   gives 63.6 dB at ff_hot in the openloop bench.

Tail headroom at ss_cold
   Narrower pairs (12.5/4 and 8.5/6 halves) raised VSG of the pair at ss, 1.62 V, -40 C until the tail had no more
   VDS than its VDSAT, and the 8.5/6 version left the tail in triode. The 25 um halves were kept. The accuracy bench
   prints the tail's margin (tail_margin_mv).

Phase margin and the feedback node
   The loop bench gave 56 degrees at tt although a voltage-injection estimate in a scratch testbench gave 69
   degrees. The divider's 20 kOhm source impedance and the pair's input capacitance form a pole near the crossover,
   and voltage injection alone reads the loop too high when the load side is not much larger in impedance than the
   source side. The Tian probe is the measure, and a 0.97 pF MIM across R1 (xcff in hulra_div) keeps the divider
   flat past the crossover. The margin is now 70 degrees at tt and 63 at ff_hot.

Latched operating point in the openloop bench
   At ss_cold the output-stimulated fixtures converged to a state with the auxiliary amplifier's output near -889 kV
   and INN near -888 V, where the pair's mobility model gives no current, so the gain had the wrong sign. A
   .nodeset on OUT, INN and the auxiliary output did not help, and made tt converge to the same state. The
   auxiliary amplifier's swing is now limited to 50 V about VREF with a tanh, which keeps INN within 50 mV of VREF.

Bias
----

Slow start at ss_cold
   The first start-up injected current from pbias into nbias and was switched off by a detector on nbias. It cut
   off near nbias = 0.4 V before pbias had fallen, and the core then charged the 1 pF on pbias with its own small
   current, which took 730 ns. The injection now pulls pbias to VSS directly, and the start takes 67 ns at ss_cold
   in the startup bench.

Overshoot and static current of the start-up
   A weak static pull-up on the detector node, with its gate on nbias, coupled nbias onto that node, kept the
   injection on for 44 ns, and gave a current overshoot of 5 to 9 times and 60 nA of static current at ff_hot. It
   was replaced by a latch that hold arms and a pbias unit trips, so only leakage flows after the start
   (startup_na is under 3 pA at every corner).

Time step too small
   With the latch keeper as one 0.42/20 device, the transient stopped at its first time point. The cause was not
   found. Two 0.42/8 devices in series work at every corner, with and without uic.

Injection overshoot
   With the injection device at L = 1 um, the bias current overshot to about 2 times its final value after hold
   fell. L = 2 um brings the peak down to 1.4 to 1.5 times at the three corners.

Power-down sequencer
--------------------

PMOS leakage at ff_hot
   The first cut drew 445 nA from VDD with EN low at ff, 85 C, because a pfet_01v8 at L = 0.15 um leaks about
   52 nA/um with 1.98 V across it. Every PMOS is now at L of at least 0.25 um and every logic NMOS at 0.18 um, which
   gives 99 pA for the block.

Charge injection of the compensation switch
   Opening the 20 um switch left about -9 fC on cc_in (-4.6 mV on 2 pF). A 7 um dummy on cc_in, driven by cc_dly1
   so that it turns on only after the switch is off, brings this to between -2.4 and +1.6 fC. A 10 um dummy
   overshot to +6 fC.

Short EN pulses
   An EN-low pulse of 3 to 4 ns let sw_cc close about 50 ps before hold fell, at tt and ff, because the hold_b delay
   chain still held its old level. sw_cc is now gated by a chain (hb_rise) whose every stage hold and hold_b reset at
   once, and pulses of 1 to 4 ns showed no overlap at any corner.

Benches
-------

Alternating supply currents
   At ss_cold the bias supply current in the startup bench alternated between about 11 and 15 uA from one time
   point to the next, the trapezoidal rule ringing on the supply's capacitive load. The average was right, but the
   start time could not be read. The startup bench integrates with gear.

Observations
------------

The bias current spreads less over the corners than the budgets of the Hulra architecture (section Budgets)
assumed. With ss transistors and high resistors at 1.62 V and -40 C it is 0.65 of typical (the budget gives 0.53
to 0.70), and at ff_hot it is 1.16 times typical rather than 1.5 times. The wake-up and slew figures above are simulated with the real bias, so they already include this.

OUT falls by about 25 mV in the first 0.5 us after EN falls (0.900 V to 0.874 V at tt in the burst bench), and
then by about 5 mV over the rest of the 5 us off interval. The fast part is charge shared with the rail once the
divider floats: the feed-forward capacitor across R1 and the divider's own nodes move toward OUT. The warm start
therefore begins near 0.87 V, and warm_dip_mv is taken from that level. This is not fixed yet.

The device comments in the SPICE files sit on their own lines, because Netgen warns on inline comments.
