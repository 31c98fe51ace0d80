Design notes
============

Each entry is a failure met while the circuit was designed, with its cause and the fix that is now in the netlist,
layout or bench. ``signoff run signoff/hulra.toml`` simulates the core as Magic extracted it from the layout, with
hulra_div and hulra_pd as schematics, and a figure that names it comes from that run. Other figures come from the
``signoff sim`` run named beside them, which says whether it simulated the schematic or the extracted core, or from
ngspice runs of a block alone in scratch testbenches on the schematic netlists, which were not kept. All runs are
of 2026-12-25, except those of the two-phase sequence, which ran into 2026-12-26. An entry's figures are those of
the circuit at the time of the entry; the README gives today's.

OTA and divider
---------------

DC gain at ff_hot
   With the input pair at L = 2 um, the loop gain at ff, 1.98 V, 85 C was 57 dB, about 61 dB open loop, against
   the 60 dB limit. The lvt pair has only about 0.36 V across it there, and its output conductance (3.7 uS a side)
   set the first-stage gain. The pair was lengthened to L = 4 um (two 25/4 halves a side) and m6 to L = 2 um, which
   gave 63.6 dB at ff_hot in the openloop bench of the first circuit.

Tail headroom at ss_cold
   Narrower pairs (12.5/4 and 8.5/6 halves) raised VSG of the pair at ss, 1.62 V, -40 C until the tail had no more
   VDS than its VDSAT, and the 8.5/6 version left the tail in triode. The 25 um halves were kept. The accuracy bench
   prints the tail's margin (tail_margin_mv).

Phase margin and the feedback node
   The loop bench gave 56 degrees at tt although a voltage-injection estimate in a scratch testbench gave 69
   degrees. The divider's 20 kOhm source impedance and the pair's input capacitance form a pole near the crossover,
   and voltage injection alone reads the loop too high when the load side is not much larger in impedance than the
   source side. The Tian probe is the measure, and a 0.97 pF MIM across R1 (xcff in hulra_div) keeps the divider
   flat past the crossover. The first circuit's margin was then 70 degrees at tt and 63 at ff_hot.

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

Bias dead after a supply dip
   With EN held high, VDD falling from 1.62 V to 0.3 V in 0.5 us, staying there 4.5 us and returning in 0.5 us
   left the bias off at ss_cold (OUT 0.1 mV, 91 nA from VDD after the supply had returned) in a scratch testbench.
   The latch was armed only by hold, so once the detector node had been charged it stayed high through the dip and
   the injection never fired again. A re-arm pull-down on the detector node (xrearma to xrearme) now drains it
   whenever the detector unit stops conducting. It draws about 1.4 uA at tt and 1.15 uA at ss_cold while the bias
   runs, and nothing while EN is low, because hold then holds the node at VSS. OUT returned to 0.8999 V at every
   corner in the same testbench, and the startup bench now keeps the dip as its third start (iref_ratio 1.000 at
   tt, ss_cold and ff_hot in ``signoff sim signoff/hulra.toml startup`` on the schematic netlists, with one
   detector unit).

Latch held untripped under mismatch
   With one detector unit, 2 of 30 mismatch samples of the startup bench at ss_cold read iref_ratio 0.754 and
   0.758 (``signoff sim signoff/hulra.toml startup --corner ss_cold --samples 30`` on the schematic netlists). Every start of those samples
   ended in the working state, but the forced operating point had found a second state with ready at 0.72 V, the
   latch untripped and the injection half on, drawing 114 uA against 86 uA. There the detector's 3.8 uA was
   matched by the keeper (2.7 uA) and the re-arm pull-down (1.1 uA). At ss, 1.62 V and -40 C the keeper's full-VDD
   gate makes it almost as strong as one working pbias unit, so the start had relied on the injection's current
   overshoot to trip the latch, and the re-arm current took the rest of the margin. A second detector unit now
   doubles what the detector can source, and all 30 samples read 1.000. The earlier trip lowers the rising slew
   in the first 0.2 us at ss_cold from 7.2 to 5.2 V/us and lengthens the slower cold wake-up there from 0.41 to
   0.46 us, and it lowers the warm dip from 120 to 41 mV (``signoff sim signoff/hulra.toml burst --corner
   ss_cold --schematic``).

Re-arm device length
   The re-arm pull-down was first one 0.42/20 device. As with the keeper, the transient then stopped at its first
   time point at ss_cold. Five 0.42/8 devices in series give the same weak current and run at every corner.

Second start window
   The second start of the startup bench first ended where the supply had fallen to 90% of its level. At ss_cold,
   where the level is 1.62 V, the averaging window then held 60 ns of falling supply, and iref_ratio read 0.985 on
   the schematic netlists. The start now ends where the supply leaves its level, and reads 1.000.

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

Layout of the core
------------------

The failures below were met while layout/hulra_core.py was brought to a clean ``signoff run signoff/hulra_core.toml
--only drc,lvs``. The first drawn core measured 88.38 by 142.68 um. The repaired core, with the start clamp, the
8-unit tail, the wider m6 and two MIM units for Cc, measured 105.95 by 173.86 um. With the output stage's cuts, the
phase timer and the vo1 preset it measures 149.38 by 190.46 um.

Resistor implant spacing
   Each res_high_po strip had its own rpm, and at a 2.41 um strip pitch the rpm shapes were 0.6 um apart (rpm.2
   asks for 0.84 um). One rpm, psdm and npc now cover the group of four strips.

Implant spacing between islands
   Islands in a row were 0.6 um apart, and the 0.125 um implant enclosure left 0.35 um between nsdm or psdm shapes
   (nsdm.1 and psdm.1 ask for 0.38 um). The islands are now 0.7 um apart.

Met1 notches at the n-tap
   The vdd n-tap was tied every 3 um, and some ties landed 0.02 to 0.07 um beside a vdd column, which left met1
   notches and two overlapping via1 cuts. The tap is now tied under the vdd columns.

Short met3 buses
   The cc_in and hold_b buses reach a single track and were 0.5 um long, under the 0.24 um2 met3 area rule. Every
   bus now runs 0.4 um past its end vias.

inp shorted to inn
   With the middle channel of the pair ordered cs, inn, inp, cs, gate wires of the two rows at the same x crossed
   on met1, and LVS found inp and inn shorted. Each row now has its own inn and inp track, which also gives both
   inputs the same neighbours (12.43 fF each to cs).

Latch-up spacing in the bias row
   Once the keeper, the re-arm chain and the latch logic shared one row, the middle of the bias NMOS row lay about
   16 um from the vss ring, over Magic's 15 um limit (LU.2). A vss p-tap strip now runs under the bias row, and it
   starts 0.2 um further in to clear the ring's psdm.

Miller capacitor size
   Cc was first one 31.6 by 31.6 um MIM, larger than the 30 um that Magic's own cap_mim_m3_1 generator allows. The
   repaired Cc is two equal 26.5 by 26.5 um units, within that size.

Dummies on their own islands
   In the first core the dummies of the mirror load and the bias NMOS were separate islands, so m3 and xm1 sat at
   the ends of their diffusions (0.29 um) while m4 and xm2 sat inside, and single devices differed by 2.9 % in the
   kit's stress model. Magic writes no sa or sb, so no simulation saw it. Every matched group now keeps its
   dummies on its own diffusion, and ``tests/test_layout.py`` reads sa and sb for each finger from the GDS and
   holds each device's mean of 1/(sa + L/2) + 1/(sb + L/2) within 0.1 per um across its group. The mirror load
   gives 0.098 and 0.151, the pair and the bias NMOS are equal, and the pbias units spread by 0.070 per um (as
   the test prints them on the GDS of ``make layout``). The
   planted ``tests/cases/dummy_island.patch`` moves one mirror dummy back to its own island, which spreads the
   mirror to 0.112 and 0.239 per um, and the test refuses it.

Dummies dropped by LVS
   A dummy with its gate on a rail and both sides on a signal net (d1) failed LVS. A dummy is now drawn with its
   gate, source and drain on one net (vdd, vss, cs, nbias, source or lift), which LVS drops.

Supply rejection lost in the wiring
   The first drawing of the repaired core gave psrr_1meg 3.3 dB (ss_cold) and 3.8 dB (ff_hot) below the
   schematic. With every wiring capacitor inside the core deleted from a copy of the extracted netlist, the
   figure came back to the schematic's, so the loss was wiring capacitance. Deleting chosen capacitors from such
   copies ranked the causes, and four changes were made. The mirror load is now A A B B B B A A, each half two
   5 um fingers on a shared drain, between vss dummies, since dummies tied to d1 loaded the mirror pole. Drain
   columns beside the pbias gates are contacted only at the end where their metal leaves, which took pbias to out
   from 5.5 to 1.2 fF; the added diffusion resistance is in series with current sources of 5 uA a unit. The
   clamp's window switch ends the pbias row, so its floating drain runs little wire. N-wells tied to vdd lie
   under the pbias track and bus and their shields. psrr_1meg is now 67.0, 57.3 and 66.5 dB extracted against
   68.8, 58.9 and 67.9 dB on the schematic (``signoff sim signoff/hulra.toml openloop --corner tt,ss_cold,ff_hot``,
   ``--out build/sim/layout3_openloop`` and, with ``--schematic``, ``build/sim/layout2_openloop_schematic``),
   within 2 dB at every corner, with 0.24 dB to spare at tt.

Clamp replica at a diffusion end
   The pbias row had 35 units, so not every unit could share a drain with a neighbour. The single clamp replica
   xrefp ended its diffusion, and dummies tied to lift beyond it brought its stress term within 0.1 per um of the
   tail's. Those dummies loaded lift (entry Lift slowed by its dummies), and the replica is now a pair of units on a
   shared lift drain with vdd dummies beyond it.

Bias NMOS on three diffusions
   xm1 and xm2 share no net, so the B B A B B row is three diffusions with equal edge distances for every finger,
   and the gap before xm1 is widened so that its gate sits on the centroid of xm2.

Latch node slowed by its wiring
   On the first drawing of the repaired core the warm start rose 63.5, 54.8 and 66.5 mV on the extracted core
   against 30.8, 27.9 and 28.9 mV on the schematic, and woke 70 ns slower at tt. Deleting groups of wiring
   capacitors from a copy of the extracted netlist and rerunning the warm start at tt traced it to ready, the
   node of the bias start-up latch, which carried 46 fF of wiring beside its own 8 fF MIM. Without those
   capacitors the rise was 28.3 mV, and without every wiring capacitor 25.1 mV. The slower latch keeps the
   start-up injection on longer, so pbias overshoots and m7 lifts OUT before the dip. A weaker injection device
   (L = 4 or 8 um rather than 2) cut the rise to 37 and 8 mV but slowed every wake-up to 0.34 and 0.41 us at tt,
   so it was not taken. The latch devices now sit together beside the detector units, ready joins its short
   tracks with one strap, and its capacitor and the timer's sit between the PMOS and NMOS rows. ready carries
   12.2 fF, and the warm start rises 38.5, 37.0 and 34.3 mV (``signoff sim signoff/hulra.toml burst --corner
   tt,ss_cold,ff_hot --out build/sim/layout3_burst``), which stays listed in signoff/pending. A fit through the
   three points puts 30 mV near 3 to 4 fF on ready. The timer net carries 12.6 fF of wiring beside its 4 x 4 um
   MIM of about 35 fF, so the clamp's window is longer on the extracted core than on the schematic. A 3 x 3 um MIM
   in a scratch copy of the extracted core woke 22 to 40 ns sooner at the first drawing, with the same rise, but
   let burst 2 overshoot by 53 mV at ss_cold on the schematic, so the 4 x 4 um MIM stays.

Out-to-ccm fringe counted twice
   Magic extracts 122 fF from out to ccm beside the two MIM devices (the extracted netlist of ``signoff run
   signoff/hulra.toml``). Its met4-over-met3 coefficients (84.03 aF/um2
   and 70.52 aF/um at the sides) over the two 26.11 um top plates give 114.6 plus 14.7 fF, which matches. The kit's
   MIM model already counts the plate capacitance in its area and perimeter terms (2.00 fF/um2 and 0.19 fF/um at
   typical, 1424.6 fF a unit), and the top plate shields met4 from met3, so the 122 fF is counted twice. It
   overstates Cc by 4.3 %. Deleting it from the ss_cold netlist raised GBW from 6.11 to 6.29 MHz and moved
   psrr_1meg by 0.1 dB, so it is left in the extraction, which errs toward the slower loop.

Load units cut from vdd
   The m7 units shared their source columns with the tail and bias units, and their sources now sit on
   load_supply. Each m7 group is an island of its own between dummies tied wholly to load_supply, which LVS
   drops. Gate-isolation devices between a vdd column and a load_supply column would have kept one diffusion, but
   the GDS test does not count such a device as a dummy beside a matched unit.

Phase MIM floating
   The phase MIM's bottom-plate tie to vss missed the NMOS ring, which ended at the NMOS rows' width, and LVS found
   vss short of a MIM plate. The ring and its p-taps now run to the end of the PMOS row.

Phase MIM beside its strap
   The phase MIM sat 1.0 um from its own met3 strap, where capm.2b_a asks for 1.2 um and Magic's capm.11 for
   1.34 um. It now sits 1.8 um from the strap's centre.

Strap across the timer capacitor
   Moving xpresetpass took the preset_gate strap across the timer MIM's bottom-plate tie, which gave met3 spacing
   errors and shorted preset_gate to vss. The move was undone, and the script asserts that no strap passes over a
   capacitor.

Margin lost to bus wiring
   With the wider core, d1 and ref ran beside vo1 to buses further right, which cost about 0.8 degrees of
   core_phase_margin. Both now join on local straps over the mirror row.

lift beside run
   On a bus running beside run, lift carried 82 fF of wiring, 11 fF of it to run, and burst 4 overshot 109 mV on
   the extracted core. lift now joins on a local strap with its track next to the PMOS row, at 28 fF.

Benches
-------

make burst stopped on a listed row
   On a clean clone, ``make setup burst`` stopped once start_overshoot was missed at tt, because ``signoff sim``
   exits with an error on any missed row, and .ci/run runs that command first. The target now goes on past the
   simulation, reads the run again with the burst measure script and draws the picture, so a run without a raw
   file or figures still stops it. signoff run judges the rows against signoff/pending.

Alternating supply currents
   At ss_cold the bias supply current in the startup bench alternated between about 11 and 15 uA from one time
   point to the next, the trapezoidal rule ringing on the supply's capacitive load. The average was right, but the
   start time could not be read. The startup bench integrates with gear.

Planted fault that missed the drawn core
   The planted fault bypass_nulling_resistor patched only spice/hulra_ota.spice. Once hulra_core had its layout
   in signoff/hulra.toml, every bench simulated the extracted core, the patch changed nothing that was simulated,
   and the clean-clone CI run reported that no item of phase_margin went from pass to fail. The patch now makes the
   same slip in the schematic and in the layout (Cc's top plate on cc_in, and a met1 strap across Rz), so LVS still
   matches, and it is rebuilt with ``make layout``. The phase margin at ff_hot then falls to 50.3 degrees on the
   extracted core (``signoff sim signoff/hulra.toml loop --corner ff_hot`` in a patched copy).

Macromodel
----------

The figures of this section come from ``signoff sim signoff/hulra.toml model model_burst --corner CORNER`` runs
of 2026-12-25 on the extracted core, made on each version of the model while it was written (the last of them,
``--out build/sim/model_all``, is the datasheet's), except where a scratch deck is named. signoff labels these runs
"schematic" because hulra_div and hulra_pd have no layout.

Time step stalled on a changing time constant
   The first model scaled ``ddt`` by a time constant that switched with the direction of the enable state, so the
   bias starts slowly and stops fast. ngspice then stalled at the first breakpoint after EN rose and never
   finished a 6 us run of a scratch deck (the model as a follower with ideal resistors, not kept). The capacitance
   of each state node is now fixed and its conductance changes instead, which gives the same rates, and the same
   deck ran in 30 ms.

Ground-referenced integrator
   The first model had the textbook first-stage node tied to ground. On a start from 0 V it had to slew that node
   up from 0 V at the first stage's rate, so its wake-up slew was 5.2 V/us against 9.1 V/us on the transistors at
   tt, where vo1 sits at VSS after power-down and the second stage is off from the first instant. Clamping that
   node to within 0.2 V of OUT left the model_burst wake-ups at tt 18 % slow, 15 % fast and 23 % fast (cold,
   cold with the charge held, warm). The model now has the Miller form of the same two poles: gm1 into vo1 with R1, Cc from vo1 to OUT through a
   switch with the nulling resistance 1/gm6, and the second pole at OUT, gm6 over the 10 pF rail. vo1 is pulled
   to VSS while off and the switch holds Cc's charge, as on the transistors. The wake-up slew is then 9.2 V/us,
   and the cold wake-up times come within 10 %.

Warm start with the wrong rail level
   Before the model carried the pair's gate capacitance (0.5 pF, two thirds of W L Cox for one 25/4 side) and the
   wire loads of hulra_amp, its rail sagged by 5 mV when EN fell, against 28 mV on the transistors, and its warm
   wake-up was 29 % faster (0.16 us against 0.23 us at tt). With both, and with the off leakage taken from the
   transistors, the model's rail falls by 38 mV in the first 0.5 us after EN falls against 23 mV on the
   transistors, and its warm wake-up is 6.5 % faster. The model's warm dip stays smaller (10 mV against 69 mV at tt), because its bias comes up in
   one smooth lag while the transistors' OUT first falls, then rises by 95 mV and falls again within 100 ns.
   model_wake does not judge the dip, so the model is not trusted for it.

Turn-off order lost the held charge
   With one enable state for every switch, the vo1 pull-down came on while the compensation switch was still
   closing, which drained Cc, and the output stage's source outlasted its sink by a few nanoseconds, which lifted
   the rail by up to 46 mV before a warm start. The model now orders it as hulra_pd does: hold comes on only once
   the compensation switch is well open, and it stops the source, the bias and vo1 together.

First stage's limit softened twice
   The first stage's slew was first read as the mean slope across the middle of a 0.45 V fall, which the pair's
   own soft limit already lowers, and the model's tanh lowered it again, so the model's step slewed at 4.1 V/us
   against 5.7 V/us at tt. The limit is now the steepest slope over 10 ns.

Transistor waveforms overwritten
   The bench first named each raw file after its deck, so the model's run of steps.sp overwrote the transistors'
   before they were read. Each copy of a deck now writes a raw file named after its run.

Model drove OUT to 15 kV while off
   At ss_cold the smooth upper limit of the output stage's sink current dipped below zero while off, by about
   31 nA as worked out from its formula, into a node held only by a 1e-12 S leakage, so OUT floated to 15 kV
   before EN rose. The sink current is now scaled by the hold state and
   limited with a form that can't go below zero. ``tests/test_model.py`` checks that OUT is released while off.

Bench held every corner at 1.8 V
   The model bench copies the project's decks, and the copies kept their own ``.param vdd=1.8`` after signoff's
   header, so every corner ran at 1.8 V. The ss_cold out_headroom then came out negative and OpenVAF refused the
   model. The copies now drop the deck's supply line.

Start-up time read from a ringing supply current
   The supply current rings around 90 % of its settled value for about 0.5 us after EN rises at ss_cold, so its
   last crossing gave a start-up time of 516 ns. The start is now where the current averaged over the next 20 ns
   reaches 90 %, which gives 17, 23 and 14 ns at tt, ss_cold and ff_hot.

Second pole cannot match crossover and margin together
   With GBW fixed by the |A| f reading, the second pole is the one free parameter, and the fit leaves the model's
   margin 1.7 to 3.5 degrees high and its crossover 4 to 5 % low. The model's 0.1 V step then settles 8 to 17 %
   sooner than the transistors' at the 5 mV band, within model_settling.

Starts and load range
---------------------

The figures of this section come from ``signoff sim --schematic`` runs of 2026-12-25 at tt, ss_cold and ff_hot.
Where an entry names no run folder, the run was of a scratch copy of the burst bench that also saves vo1, cc_in
and cs, and its folders were not kept. Figures are given in the order tt, ss_cold, ff_hot.

Slew wind-up on a start from 0 V
   Burst 2 (0 V rail, Miller charge held) overshot by 253, 274 and 216 mV. While OUT slews, the first stage sees
   FB far below VREF and pulls current out of the Miller capacitor, so the Miller voltage (cc_in - OUT) winds up
   beyond its working value. Once OUT arrives, it must unwind at the first stage's slew before m6 takes over, and
   OUT runs past in the meantime. Two runs separate the causes. The repaired OTA sizes alone (8 tail units,
   2.8 pF, m6 2.5 times wider) with no clamp still overshoot by 266, 303 and 202 mV in burst 2, and by 89, 219
   and 0 mV in burst 1. The clamp alone on the old OTA sizes takes both bursts below 5 mV. The wind-up is
   therefore the cause, and the faster first stage does not remove it. The fix is the clamp of hulra_clamp. A
   pbias unit into a replica of m6 (xref, at m6's length) gives vo1's working level, and one VGS higher drives
   the gate of a 1/1 NMOS from a switched supply to vo1. While OUT slews, vo1 sits far below that level (it
   follows OUT up from about -0.16 V in burst 2, since the held charge couples it), so the clamp sources its
   full current into vo1 and cc_in and cancels the first stage's pull. At tt on the schematic the Miller voltage
   then stays at its final -0.22 V through burst 2, where without the clamp it winds to -0.61 V (-0.35 V in burst
   1). A pbias-fed timer opens the clamp's supply switch for about 0.15 us after hold falls or the bias re-arms,
   so the clamp is open in steady operation and can't leak into the load row. Bursts 1 and 2 now overshoot by
   under 1 mV at tt and ff_hot and 6.5 mV at ss_cold on the schematic (``--out build/sim/schematic``), and by up
   to 21.7 mV on the extracted core (``signoff run signoff/hulra.toml``).

Clamp too weak
   A clamp device of 0.5/2 left burst 2 at 123, 132 and 70 mV, because it could not hold vo1 against the first
   stage's full tail current. The device is 1/1.

Warm start overshoot after the repair
   With the OTA as planned (m6 ten 9/2 fingers) and the clamp, the warm start (burst 3) rose 54, 45 and 61 mV
   above its final value (the rise comes before the dip, as the entry Warm start read node by node shows), and
   its wake-up slowed from 0.227, 0.289 and 0.171 us to 0.257, 0.330 and
   0.192 us. Two charge movements drive it. FB starts at OUT, since the divider floats while off and the
   feed-forward capacitor holds FB there, so the loop first sinks (the dip). vo1 starts at 0 V and shares charge
   with cc_in, and the wider m6's gate capacitance lowers the level it reaches (0.50 V at tt), so m7 comes up
   with the bias before m6 can sink and OUT rises past its value. Four changes were tried against it:

   * A shallower clamp (device 4/1) gave 43, 37 and 47 mV, but a warm dip of 196 mV at ff_hot and a slower start.
   * A compensated divider (a 22 x 22 um MIM from FB to div_low, the feed-forward MIM 36 x 36 um) gave 33, 19 and
     44 mV, with a slow tail (0.42 us to 2 mV at tt).
   * A 0.25 pF MIM from hold to FB, to step FB down by a third of OUT as EN rises, made it worse: 64, 54 and
     70 mV, and burst 2 came back to 40 mV.
   * A shorter m6 at the same density. With L = 1 um (ten 4.5/1 fingers) the warm start rose 7, 12 and 1 mV, but
     its dip reached 222 mV at ff_hot, beyond warm_dip. With L = 1.5 um (ten 6.75/1.5 fingers, replica 3.75/1.5)
     it rises 30.2, 28.0 and 28.6 mV, with dips of 142, 88 and 198 mV.

   L = 1.5 um is kept as the best balance of the two rows. With it the warm start rose 30.2, 28.0 and 28.6 mV
   and woke in 0.260, 0.330 and 0.194 us, still slower than before the repair. Without the clamp the same OTA
   starts warm in 0.229, 0.279 and 0.179 us. A 0.25 pF MIM on the clamp's lift node, to delay the clamp, and a
   deeper clamp (xrefshift 8/1 and 16/1) changed neither the warm speed nor the rise by more than 5 ns or 6 mV.
   The cost is the clamp's hold on vo1 while the loop recovers from the warm dip, since recovering needs vo1
   below the clamp level. The timer's MIM was therefore cut from 6 x 6 to 4 x 4 um, which shortens the window
   from about 0.3 to about 0.15 us. The warm start then wakes in 0.227, 0.283 and 0.174 us and rises 30.8, 27.9
   and 28.9 mV, and burst 2 overshoots by 6.5 mV at ss_cold (``--out build/sim/starts_timer``). A 3 x 3 um MIM
   let burst 2 overshoot by 53 mV at ss_cold. Rz at 8 um woke faster (0.211 us warm at tt) but rose 32.1 mV and
   dipped 202 mV at ff_hot, and Rz at 18 um rose 29.7 mV at tt but dipped 204 mV at ff_hot. A feed-forward MIM of
   18 x 18 or 15 x 15 um settles FB sooner but lowers the phase margin (64.4 and 61.0 degrees at ff_hot), and
   bursts 1 and 2 overshoot again (33 and 48 mV at ss_cold). The rise at tt and 3 ns of the warm wake-up at
   ff_hot stay open in signoff/pending.

Power-up with EN high
   The startup bench's first start, a 10 us supply ramp with EN already high, overshoots by 244, 233 and 145 mV
   (``--out build/sim/starts_timer``; 152 mV at tt with the longer clamp window). Below about 1.2 V of supply the
   pair has no headroom at VREF = 0.6 V, so the first stage can't hold vo1, and m7 lifts OUT with the supply to
   about 1.1 V before the loop takes over. This happens below the 1.62 V of the supply range, and the clamp can't
   help, since no slew is involved. The fix would be a supply detector in hulra_pd that holds the buffer off
   until the supply is in range. Worked by hand, a detector of two diode-connected PMOS into a skewed inverter
   trips near 1.25 V at tt but near 1.7 V at ss_cold, above the lowest supply, so it was not simulated. The case
   stays in dip_overshoot, which holds every start of the bench, and is listed in signoff/pending. The start after
   a supply dip overshoots by under 0.2 mV, and EN rising after the supply by 29.5, 26.5 and 26.8 mV.

Operating point lost in the openloop bench
   With the clamp and the wider m6, gmin and source stepping found no operating point for the four copies of
   hulra_amp, first on the schematic at tt, then with a .nodeset of pbias on the extracted core at tt and, with
   1 TOhm from every node to ground, at ss_cold. ngspice then ran the AC analysis on a point where the auxiliary
   amplifier sat at its limit, and the measure refused the zero that it read. The bench now sets pbias near its
   working level, adds the 1 TOhm shunts and gives the auxiliary amplifier a gain of 1e5 rather than 1e6, and the
   operating point is found at every corner on both netlists (scratch copies of the project, ``signoff sim
   signoff/hulra.toml openloop`` with and without ``--schematic``, folders not kept). The gain is read as OUT over
   the auxiliary output, so the auxiliary gain does not enter it (76.1, 77.1 and 71.9 dB on both netlists).

Model settling after the repair
   With the Miller capacitance taken from the circuit (2.84 pF at tt in a run of benches/miller.sp) and the
   model's input capacitance still 0.5 pF to ground at each input, the model's 0.1 V step settled 22 % sooner
   than the transistors' at tt, against model_settling's 20 %. The grounded capacitance at INN adds a pole at FB
   with the divider that the transistors don't have. Placed between INP and INN, where the pair has it, at 0.1 pF,
   the error is 2.4 % at tt and 13.3 % at ss_cold (``--out build/sim/model_input``).

Model overshoot on a start from 0 V
   Once the transistors stopped overshooting, the model did not: it rose 399 and 445 mV past its value in bursts
   1 and 2 at tt, and its cold wake-ups were 51 and 53 % slow (``--out build/sim/model_input``). The model now
   keeps its vo1 node from falling more than 0.12 V below its level while a timer lags the bias state. This
   stands for the transistors' clamp, which keeps the Miller voltage from winding up; the depth is a fixed
   constant, not measured.
   Its cold wake-ups are then within 16 % at every corner, with a 0.3 us and with a 0.15 us timer
   (``--out build/sim/model_clamp`` and ``build/sim/model_window``). Its warm start stays 21.8 % fast at tt,
   because it dips 11 mV where the transistors dip 143 mV. A vo1 capacitance of 0.9 pF, near the gate of the
   wider m6, made it 25.3 % fast (``--out build/sim/model_vo1``), so the model keeps 0.1 pF. model_wake is listed
   in signoff/pending.

Load range
   With a tenth of the compensation switch (w = 2 um), the sinking end at ss_cold has -17.0 degrees of phase margin
   on the extracted core (the fault run of ``signoff run signoff/hulra.toml``), and on an earlier drawing of the
   core the rail swung 195 mV peak to peak at 100 uA (the load bench in a patched copy), as the design review found
   for the old m6 at 150 uA. With
   the wider m6, vo1 stays low enough across the range that the switch keeps its overdrive, and the margins at
   the two ends are 67.2 and 80.7, 64.0 and 95.5, 65.5 and 73.6 degrees on the schematic (``signoff sim
   signoff/hulra.toml load --schematic`` at each corner, ``--out build/sim/load_sch_CORNER``). The planted fault
   weak_compensation_switch keeps this case.

Planted fault near its limit
   With the repaired loop, bypassing the nulling resistor (the planted fault bypass_nulling_resistor) left the
   unloaded phase margin at 58.3, 63.1 and 54.5 degrees on the extracted core, so phase_margin caught it at ff_hot
   only, by 0.5 degrees. At the ends of the load range the same fault gives 53.1, 49.9 and 51.9 degrees, so the
   fault is now judged by load_phase_margin, which it fails at every corner (``signoff sim signoff/hulra.toml loop
   load`` in a patched copy, folder not kept).

Two-phase enable sequence
-------------------------

The figures of this section come from ``signoff sim signoff/hulra.toml burst --corner tt,ss_cold,ff_hot
--schematic`` (and ``startup``, ``enable`` or ``load`` where named) on the netlists of each trial, in scratch
copies of the project whose run folders were not kept, except where an entry names the extracted core. Figures
are given in the order tt, ss_cold, ff_hot. The sequence that they led to is described in the README; the datasheet
follows with the macromodel's repair. In short, FB is pinned to VREF and R1 cut
from it while off, the output stage is cut at m6's sources and m7's sources, phase 1 presets vo1 with the output
stage still cut, and phase 2 closes the output stage and releases FB together.

Warm start read node by node
   On the circuit before the sequence, the warm start (burst 3) first fell, then rose 38.5 mV at 43 ns, then
   dipped 140 mV, all on the extracted core at tt. The rise comes before the dip: m7 sources from about 31 ns,
   when pbias arrives, while vo1 sits at 0.54 to 0.58 V after sharing its charge with cc_in. The attempts listed
   in the entry Warm start overshoot after the repair aimed at the dip, and so missed it. Those notes first placed
   the rise after the dip. The sequence removes both causes, since FB is held at VREF and vo1 is preset before the
   output stage conducts.

No PMOS switch at out's level
   A series switch between m7's drains and out can't conduct at ss_cold. A 40 um pfet_01v8 with its gate at
   0 V passes 10 uA with 50 mV across it at 0.9 V (about 5 kOhm), and a 40 um nfet_01v8 with its gate at 1.62 V
   passes 0.54 uA (``.op`` of the two devices at ss, -40 C in a scratch deck). m7 is therefore cut at its sources,
   where the PMOS switch sees the full supply, and its gates stay on pbias.

Latch powered up on
   In the first cut, the term that keeps a start going once the compensation switch has closed (sw_cc and not
   run) powered up set, and the buffer ran on the rising supply with EN low until run reset it. OUT stood at
   0.14 V before burst 1. A 2 x 2 um MIM from keep_b to vdd, and the EN filter's MIM moved to vdd, make both
   power up off.

Rail lifted by the series switch while off
   With FB pinned, the open series switch leaks from VREF into R1's lower end, and OUT crept from 0 to 77 mV
   during the 10 us supply ramp at tt. The rail is no longer held at 0 V while off by anything in the buffer, so
   the burst bench now pulls it to 0 V before burst 1 as it already did before burst 2. A start from a rail that
   the receiver leaves floating is the warm or the long power-down case.

Turn-off step from the floating m7 sources
   With the output stage cut only when hold rose, OUT stepped up 8.2 mV at every turn-off at tt. pbias rose to
   vdd while load_supply floated, so load_supply rode up to 2.17 V through m7's gate capacitance, then drained
   through m7 into the rail for 0.5 us. The phase timer is now reset as soon as the compensation switch opens
   (cc_b), so the output stage is cut while the bias still runs and hold follows four gate delays later. The step
   fell to 3.45 mV. Reset from hold again, as a planted fault in ``signoff run`` on the finished design, the step at
   ff_hot is 8.96 mV on the extracted core against 6.93 mV, inside off_step, so that slip is not a planted fault. The planted fault
   pin_released_at_phase_1 lets FB go as EN rises instead, and the warm start and burst 4 then overshoot 96 to
   118 mV in an edited copy of the extracted netlist.

Preset too slow for an empty Miller capacitor
   The first start after a long power-down (burst 4, cc_in at 0 V and OUT at 0.99 V) needs the preset to raise
   vo1 and cc_in by about 0.68 V, 2.4 pC, before phase 2. With a 1/1 follower and a 2 x 2 um phase MIM the
   preset reached 0.37 V when phase 2 began, and OUT rose 184 mV at tt. A 4/1 follower gave 130 mV, and an 8/1
   follower with a 3 x 3 um MIM 63 mV. A 16/1 follower gave 75 mV, because its larger gate capacitance pulled
   vo1 down when its gate fell at phase 2. The preset draws its current from out, so the charge that it puts on
   cc_in returns to out through Cc and the floating rail does not move.

Clamp window too short for a cold start
   Once the clamp window began at phase 2 rather than at hold's fall, it closed before OUT reached its level at
   ss_cold, and bursts 1 and 2 overshot 86 and 77 mV. A 6 x 6 um timer MIM lengthens the window to about
   0.23 us at ss_cold and took the overshoot to 11.9 mV. A deeper clamp (xrefshift 16/1) instead let bursts 1
   and 2 overshoot 44, 41 and 35 mV and burst 4 142, 128 and 146 mV, so it was not taken.

pbias lifted at phase 2
   When load_supply returns to vdd at phase 2, m7's channel forms from pbias, which rose 72 mV at tt and weakened
   m7 and the tail for about 10 ns. A 5 x 5 um MIM from pbias to run_b takes that charge back as run_b falls. The
   cold wake-up at tt went from 0.311 to 0.285 us and the rising slew from 5.9 to 6.8 V/us.

Phase 1 lengthened
   With the pbias repair, burst 4 rose 82, 84 and 68 mV, because the preset had not finished. A 4 x 4 um phase MIM
   made EN to phase 2 about 110 ns at ss_cold (read from the warm start's run node), and burst 4 rose 34, 38 and
   34 mV. A 3 x 3 um MIM, tried later on the schematic with the vo1 kick latch of the next entry, still gave 42.5 mV
   at ss_cold. The MIM sizes of the drawn core are those of the entry Timers slowed by their wiring.

Supply dip with the output stage live
   The startup bench's third start (VDD dips to 0.3 V with EN high) overshot 38.1, 34.2 and 18.1 mV, because run
   stayed high through the dip and the output stage restarted with the bias. The phase timer is now reset by start
   as well, so a restart after a dip runs the whole sequence, and the overshoot fell to 1.2, 0.1 and 1.1 mV.

Margin lost in m7's source cut
   With a 40 um source cut the sourcing end of the load range lost 8 degrees at ss_cold (56.0 against 64.0 before
   the sequence, ``load``), and the supply current at tt fell from 166.1 to 156.5 uA. The cut's drop degenerates
   m7, and 10 mV across it costs m7 about 10 % of its current, so m6 runs lighter at the sourcing end. Shorting
   the sink cut or the series switch in a scratch copy moved the margin by under 0.5 degrees. An 80 um cut gives
   59.6 degrees and a 160 um cut 61.3, but a wider cut leaves more charge on load_supply, which reaches the rail at
   turn-off (off_step 4.2 to 5.9 mV at 80 um, 6.0 to 8.5 mV at 160 um). The cut is 80 um.

vo1 drop at phase 2
   As phase 2 begins, m6's channel forms from vo1 and the preset's gate falls, which takes about 60 mV off vo1 at
   ss_cold. With vo1 short of its level, m7 lifted OUT, and burst 4 rose 29.7 mV at ss_cold. A MIM from vo1 to a
   signal that rises with run returns that charge. Driven by run itself it kicked vo1 down again at turn-off
   while the output stage was still closing, and off_step reached 11.4 mV at ff_hot with a 4 x 4 um MIM. Driven
   by a latch in hulra_pd that rises with run and falls only with hold, after the output stage is cut, a
   5 x 5 um MIM held every start under 7.7, 9.4 and 13.1 mV, but the latch held its plate on vdd in operation, and
   psrr_1meg fell from 60.2, 53.8 and 63.2 dB to 52.6, 49.4 and 53.9 dB (``openloop``, the MIM's plate moved to
   vss in a scratch copy for the first figures). The plate (boost) is now pulled up only for the few ns that a
   slow inverter lags run, then floats until hold pulls it down. On the schematic of that time psrr_1meg is back to
   60.5, 54.0 and 63.2 dB, every start stays under 17.6 mV and off_step is at most 6.9 mV.

Supply rejection of the source cut
   Before the sequence psrr_1meg was 68.8, 58.9 and 67.9 dB on the schematic. m7's source cut puts its
   on-resistance and load_supply's capacitance between vdd and m7, and psrr_1meg is now 60.5, 54.0 and 63.2 dB,
   still far above the 25 dB stretch limit.

Series switch in the divider
   The series switch adds its on-resistance to R1. Replacing it with a short in a scratch copy moves OUT by 0.75,
   1.50 and 0.68 mV (``accuracy --samples 0``), inside the 2 mV that the sequence allows it.

Lift slowed by its dummies
   On the first drawing of the sequence, the single replica unit xrefp ended its diffusion under four dummies
   tied to lift, and lift carried 28 fF of wiring besides. lift then took about 60 ns to rise at tt on the
   extracted core, the preset came too late, and burst 4 rose 31.2, 36.5 and 23.4 mV (``signoff sim
   signoff/hulra.toml burst``). In copies of that extracted netlist edited by hand, deleting the four dummies
   gave 18.0 mV at tt, a wider xrefshift (8/1) gave 56 mV, and a detector that held the phase timer until lift had
   risen gave 65 to 150 mV. The replica is now two pbias units sharing their lift drain, with vdd dummies beyond
   them and xrefshift and xref doubled, so lift charges twice as fast and carries no dummy. Burst 4 then rose
   15.6, 15.9 and 17.1 mV on the extracted core.

Timers slowed by their wiring
   The phase and timer nets carry 13 and 17 fF of wiring on the extracted core, beside MIMs of about 35 and
   75 fF, so phase 1 and the clamp window ran about 40 % longer than on the schematic and the cold wake-up took
   0.42, 0.60 and 0.31 us. In edited copies of the extracted netlist, a 3 x 3 um phase MIM with a 5 x 5 um timer
   MIM gave 0.362, 0.509 and 0.269 us with every start under 16.8 mV and off_step under 7.7 mV, where a
   5 x 5 um phase MIM alone gave 0.44 us at tt and off_step 10.9 mV at ff_hot. The core now has the 3 x 3 and
   5 x 5 um MIMs.

Longer wait between the cut and hold
   With the output stage cut while the bias still runs, load_supply drains into the rail through m7 until hold
   stops the bias. A slower chain between the compensation switch and hold (its four stages at l = 2 and 4 um
   rather than 0.8 um) raised off_step to 12.0 and 14.6 mV at tt and 16.6 and 19.0 mV at ff_hot on the extracted
   core, so the chain is unchanged. A 4 x 4 um MIM from OUT to a node that falls as run falls, charged slowly in
   phase 2, took only 0.4 mV off the step at ff_hot, and was not kept.

Observations
------------

The bias current spreads less over the corners than the budgets of the Hulra architecture (section Budgets)
assumed. With ss transistors and high resistors at 1.62 V and -40 C it is 0.65 of typical (the budget gives 0.53
to 0.70), and at ff_hot it is 1.16 times typical rather than 1.5 times. The wake-up and slew figures above are simulated with the real bias, so they already include this.

Before the two-phase sequence, OUT fell by about 25 mV in the first 0.5 us after EN fell, as charge shared with
the rail once the divider floated. With FB pinned and R1 cut while off, OUT moves by off_step_mv at each EN fall
(5.7 to 7.6 mV on the extracted core, mostly charge that load_supply hands to the rail as m7 is cut) and then by
0.1 to 1.8 mV over the 5 us off interval (hold_droop_mv).

The warm start is no faster than a start from 0 V: 0.349, 0.488 and 0.266 us against 0.359, 0.506 and 0.267 us on
the extracted core (``signoff run signoff/hulra.toml``). EN to phase 2 takes about 100, 145 and 80 ns of it, and the
clamp's window (about 170, 240 and 127 ns, read from the same run folders with run and the window's gate saved)
most of the rest, because the clamp holds vo1 a few mV from its level until the window closes. Making the warm start
faster is later work, and it is listed in signoff/pending.

The device comments in the SPICE files sit on their own lines, because Netgen warns on inline comments.
