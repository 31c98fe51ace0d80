# Hulra

Hulra is a duty-cycled reference buffer on SKY130. It takes a 0.6 V reference (VREF) and drives 1.5 times that, a
0.9 V common-mode rail, into 10 pF of distributed sampling capacitance, from a single 1.62 to 1.98 V supply over
-40 to 85 C. The receiver powers it down between bursts with EN, so wake-up time is its main figure.

The core is a two-stage Miller OTA with a PMOS input pair (pfet_01v8_lvt), an NMOS common-source second stage with
a PMOS current-source load, a nulling resistor in series with the Miller capacitor, and a beta-multiplier bias.
Hulra holds OUT within 2 mV over its load range, 30 uA sourced to 100 uA sunk.

While EN is low the buffer draws only leakage and OUT is high impedance, so the rail keeps its charge. A switch
cuts the Miller capacitor from the first stage so that it keeps its operating charge, vo1 is pulled down, the bias
is off, and the output stage is cut from its supplies by two switches, one at m6's sources and one at m7's
sources (m7's gates stay on pbias). The feedback node FB is pinned to VREF, R1 is cut from FB by a series switch,
and the divider's bottom switch is open, so the divider neither drains the rail nor holds FB at the rail's level.

EN starts the buffer in two phases:

| Phase | Starts when | What happens |
|---|---|---|
| 1 | EN rises | The bias and the first stage start with FB still pinned. The vo1 pull-down lets go, and the compensation switch closes one step later. A follower from OUT presets vo1 to a replica of m6's gate voltage, so the Miller capacitor holds its working charge while the output stage is still cut. |
| 2 | a pbias-timed delay after the compensation switch closes (EN to phase 2 takes about 100, 145 and 80 ns at tt, ss_cold and ff_hot on the extracted core, read from the burst runs of `signoff run signoff/hulra.toml` with run saved) | The pin opens, the series and divider switches close, and both output-stage switches close, so m6 and m7 start together with vo1 at its working level. The start clamp's window begins. |
| turn-off | EN has stayed low for several ns (a 3 ns gap is ignored at every corner, a 10 ns gap at ss_cold only) | The compensation switch opens with the loop still closed, the output stage is cut and FB pinned while the bias still runs, and then the bias stops and vo1 is pulled down. |

A start that has closed the compensation switch completes phase 1 before a turn-off opens the switch again, so a
short EN pulse can't store a wrong Miller charge. The start clamp (hulra_clamp) then pulls vo1 up toward the
replica level for a timed window, so that a start from a discharged rail does not wind up the Miller voltage.

```
  VDD ──────────┬──────────────────┬──────────────────────────────────────────┐
                │                  │                                          │
  EN ──► hulra_pd ─hold, hold_b──► hulra_bias ─pbias─► hulra_ota, hulra_clamp ─┴ OUT ─┬──► 10 pF rail
           │ │ │◄─── run (phase 2) ──────────────────  m6 and m7 cuts    ▲            │
           │ │ └── cc_b, vo1 pull-down, vo1 to cc_in switch ─────── vo1, cc_in         │
           │ │                                             INN ─┐                      │
           │ └── FB pin to VREF, R1 to FB series switch ─ FB ───┴── hulra_div ◄────────┘
           └──── div_low to VSS switch ◄─────────────────────────── hulra_div
  VREF ────────────────────────────────────────────────► inp (hulra_ota), FB pin
  VSS ────────────────────────────────────────────────────────────────────────────────
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | 0 V |
| EN | input | CMOS, high enables; a low gap of a few ns is ignored |
| VREF | input | 0.6 V reference. It drives the pair's gate, and FB through the pin switch while EN is low and in phase 1, so it moves 0.4 to 1.3 pC, either way, at each start and stop (vref_start_charge_pc and vref_stop_charge_pc of the burst bench, extracted) and the open switches' leakage while off |
| OUT | output | 1.5 VREF into 10 pF, high impedance while EN is low |

## Results

The core (hulra_ota with hulra_bias and hulra_clamp) is drawn, and every row is simulated twice at the three
corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and
ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors). The schematic columns come from `signoff sim
signoff/hulra.toml burst openloop loop accuracy supply powerdown startup load enable model model_burst -j 4
--schematic --out build/sim/schematic`, with kit devices, junction areas and the estimated loads of the routes between blocks.
vo1 and OUT carry no estimated load there, since the drawn core holds most of their wiring, so the schematic
columns read those two nets light. The extracted columns come from `signoff run signoff/hulra.toml`, which
simulates the core as Magic extracted it from the layout, with its wiring capacitance, and hulra_div and hulra_pd
as schematics. Both were run on 2026-12-26 with signoff 1.6c, and the table was generated from their values by
`python3 -m measure.table signoff/hulra.toml build/sim/schematic/spec/values.csv --extracted
build/signoff/hulra/spec/values.csv`. Each cell is the value with the least margin at that corner. output_error
is mean plus or minus 3 sigma over 30 fixed-seed mismatch samples at each corner, and bias_startup_mismatch holds
every start of 30 samples at ss_cold and ff_hot.

| Row | Limit | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted | Worst corner, extracted |
|---|---|---|---|---|---|---|---|---|
| wakeup | at most 1.5 us | 0.2603 | 0.3585 | 0.3211 | 0.5056 | 0.221 | 0.2669 | ss_cold |
| dc_gain | at least 60 dB | 75.83 | 75.95 | 76.82 | 76.88 | 71.69 | 71.81 | ff_hot |
| phase_margin | at least 55 deg | 70.79 | 70.19 | 76.28 | 75.62 | 66.08 | 65.52 | ff_hot |
| output_error | at least -15, at most 15 mV | 6.254 | -5.148 | 7.484 | 5.878 | -6.702 | -6.043 | ff_hot |
| psrr_10k | at least 40 dB | 87.56 | 86.76 | 74.44 | 74.01 | 77.87 | 77.33 | ss_cold |
| supply_active | at most 200 uA | 165.9 | 165.8 | not run | not run | not run | not run | tt |
| supply_off | at most 500 nA | not run | not run | not run | not run | 18.21 | 18.16 | ff_hot |
| model_settling | at least -20, at most 20 % | 5.376 | 4.6 | not run | not run | not run | not run | tt |
| psrr_1meg (stretch) | at least 25 dB | 60.44 | 58.75 | 53.58 | 52.4 | 63.19 | 61.22 | ss_cold |
| wakeup_fast (stretch) | at most 0.8 us | 0.2603 | 0.3585 | 0.3211 | 0.5056 | 0.221 | 0.2669 | ss_cold |
| function_tt | at most 15 mV | 0.04005 | 0.0233 | not run | not run | not run | not run | tt |
| function | at most 15 mV | 0.04005 | 0.0233 | 1.083 | 1.018 | 0.9926 | 1.023 | ff_hot |
| bias_startup | at least 0.98, at most 1.02 | 1 | 1 | 1 | 0.9999 | 1 | 0.9997 | ff_hot |
| gain_crosscheck | at least -0.5, at most 0.5 dB | -0.002737 | -0.003166 | 0.0004114 | 0.0001738 | -0.03752 | -0.03959 | ff_hot |
| psrr_crosscheck | at least -1, at most 1 dB | -0.005709 | -0.01274 | -0.00553 | -0.006845 | -0.03867 | -0.04138 | ff_hot |
| hold_droop | at most 20 mV | 1.323 | 0.3592 | 0.8041 | 0.09729 | 1.417 | 1.83 | ff_hot |
| wakeup_warm | at most 1.5 us | 0.2379 | 0.3488 | 0.3002 | 0.4883 | 0.1892 | 0.2663 | ss_cold |
| warm_dip | at most 200 mV | 65.36 | 60.45 | 33.98 | 34.48 | 94.97 | 84.12 | ff_hot |
| start_overshoot | at most 30 mV | 36.92 | 15.81 | 42.09 | 16.15 | 25.4 | 16.82 | ff_hot |
| dip_overshoot | at most 30 mV | 9.061 | 12.76 | 5.094 | 7.707 | 13.59 | 15.65 | ff_hot |
| off_step | at least -10, at most 10 mV | 4.412 | 7.639 | 4.42 | 5.66 | 5.828 | 6.926 | tt |
| pulse_overshoot | at most 30 mV | 6.041 | 12.28 | 4.649 | 6.084 | 9.769 | 12.91 | ff_hot |
| pulse_wakeup | at most 1.5 us | 0.2374 | 0.3483 | 0.3042 | 0.4889 | 0.1896 | 0.2665 | ss_cold |
| load_shift | at least -2, at most 2 mV | 0.9751 | 0.9637 | 0.8583 | 0.8542 | 1.586 | 1.573 | ff_hot |
| load_phase_margin | at least 55 deg | 64.34 | 63.8 | 59.59 | 59.06 | 62.89 | 62.36 | ss_cold |
| bias_startup_mismatch | at least 0.98, at most 1.02 | not run | not run | 1 | 0.9999 | 0.9998 | 0.9993 | ff_hot |
| model_wake | at least -20, at most 20 % | -29.12 | -43.72 | not run | not run | not run | not run | tt |
| model_wake_slew | at least 3.6 V/us | 5.327 | 4.576 | 4.23 | 3.832 | 5.873 | 5.192 | ss_cold |

The rows from gain_crosscheck down are the project's own. model_settling compares the macromodel with the core,
and it and model_wake hold at tt only. psrr_10k and psrr_1meg are the OTA's PSRR+ by the output-stimulated
method, with FB outside the loop; in the closed buffer the supply also reaches OUT through the series and divider
switches of hulra_pd, whose gates follow VDD, so the supply rejection at OUT is lower, most at ss_cold. The MIMs
of the phase timer and the clamp window are sized for the drawn core, whose wiring adds 13 to 17 fF to each of
those nets. Without it, on the schematic, phase 1 is shorter, the vo1 preset is not done when the start after a
long power-down reaches phase 2, and that start overshoots 36.9 and 42.1 mV at tt and ss_cold. Every row is met
on the extracted core at every corner but model_wake: the macromodel still follows the enable before the
two-phase sequence, so its warm start is 43.7 % fast at tt. It is listed in `signoff/pending` with its figures
and attempts, beside two aims of the sequence that are not reached: the warm start (0.349, 0.488 and 0.266 us
extracted) is no faster than a cold one, against an aim of 0.15 us at ss_cold, and the cold wake-up is 81, 142
and 42 ns slower than before the sequence, against an aim of 60 ns. `make crossings` (doc/crossings.rst) meets
every row but off_step at ff_hot with 1.62 V, where OUT steps up to 10.9 mV as EN falls, and that miss is listed
too.

The burst bench starts the buffer four ways: from a 0 V rail with no Miller charge, from a 0 V rail with the charge
held, warm from the rail left floating, and from a rail at 0.99 V with cc_in emptied, as a long power-down leaves
them. It prints each start's overshoot above the higher of OUT at the edge and its final value, and the step of OUT
0.5 us after each EN fall (off_step). The enable bench gives a settled rail EN gaps of 3, 10, 30, 100 and 300 ns,
and an off interval EN pulses of 30, 50, 100 and 200 ns, each followed by a full start, and prints the overshoot,
the next start's wake-up and the held Miller voltage's shift for each. The startup bench judges the power-up with EN
high from the moment VDD reaches 1.62 V and prints the excursion below that (OUT follows the supply there).

The load bench steps OUT's load from 30 uA sourced to 100 uA sunk with EN high, and the kick bench shares a 1 pF
sampler precharged to 0 V with OUT at rates from 0.1 to 20 MHz and prints the dip, the recovery and the highest
rate at which OUT keeps 2 mV. No row limits the kick yet, so `signoff run` skips it; run it with `make bench
BENCH=kick`.

The [datasheet](doc/datasheet.rst) is the user guide: pins, operating conditions, the electrical characteristics
with the source of each figure, enable timing, the macromodel and its limits, and the layout. Its figures were
made before the start clamp, the load range and the two-phase sequence, and its rerun is listed in
`signoff/pending`.

The drawn core measures 149.38 by 190.46 um (28451 um2 by signoff's count). It holds the OTA, the bias, the start
clamp, the phase timer and the vo1 preset, and the output stage's two cuts. Each group of load units (m7) sits on an
island of its own, since its sources are cut from vdd, and the clamp replica is a pair of units that share their
lift drain. hulra_div and hulra_pd are not drawn yet and are simulated as schematics. The core's own row,
core_phase_margin (at least 55 degrees, the core alone in the gain-1.5 loop with cc_in tied to vo1), gave these
figures on 2026-12-26, the schematic column from `signoff sim signoff/hulra_core.toml core --corner
tt,ss_cold,ff_hot --schematic --out build/sim/core_schematic` and the extracted column from `signoff run
signoff/hulra_core.toml`:

| Corner | Schematic (deg) | Extracted (deg) |
|---|---|---|
| tt | 72.54 | 71.87 |
| ss_cold | 76.03 | 75.32 |
| ff_hot | 67.94 | 67.29 |

![Layout of hulra_core](doc/img/hulra_core_layout.png)

The picture is drawn by `make layout-png` from the GDS that `make layout` writes.

## Use

Two commands on a fresh machine of this kind (ngspice 45, OpenVAF, the SKY130 PDK under $PDK_ROOT, and signoff on the PATH):

| What | Command |
|---|---|
| set up and run the main job, the burst bench at tt | `make setup burst` |
| run the measurement, model and layout tests | `make test` |
| redraw the core (build/gds/hulra_core.gds) | `make layout` |
| compile the macromodel (build/model/hulra.osdi) | `make model` |

Every target that simulates or tests draws the core and compiles the macromodel first, whenever either is missing
or older than its source, so the first two commands are all that a fresh clone needs. `make layout` always
redraws.

`make bench BENCH=loop CORNER=ss_cold` runs any other bench at one corner, and `make signoff` runs the whole
sign-off of both configurations. `make layout-png` redraws the layout picture in doc/img/ from the GDS.
`make crossings` and `make mismatch` run the corner crossings and the mismatch runs recorded in doc/crossings.rst,
outside CI. `make records` runs the long records on the macromodel (doc/records.rst), and `make datasheet` runs
the simulations behind the datasheet's plots and redraws them with doc/plots.py. `make burst` ends by writing a
picture of EN and OUT to build/burst_tt.png and printing where. A row that the burst misses is printed and does
not stop it, since `signoff run` judges the rows against `signoff/pending`. A run that writes no raw file or no
figures does stop it.

The sign-off command `signoff` is a required tool. It runs the benches in `benches/` at every corner and holds each
figure to the limits of `signoff/hulra.limits.toml`, a copy of the locked limits that `signoff/hulra.toml`
includes. `signoff/hulra_core.toml` checks the drawn core (DRC, LVS and its phase margin on the extracted netlist)
against `signoff/hulra_core.limits.toml`, and hulra.toml simulates the extracted core in every bench. The GDS and
the compiled model are never committed. `make signoff` builds both first, and if you call `signoff run` yourself,
run `make layout` and `make model` before it. The last line of a run is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`. `make lock` copies the
locked limits into signoff/, including those of hulra_div, hulra_pd and hulra_amp, which no configuration includes
yet.

Hulra has no clocked logic. EN is sequenced by transistor-level gates in hulra_pd, which the burst, startup and
powerdown benches simulate with the rest of the circuit, so no synthesis, OpenROAD flow, Icarus reset test or
memory pattern test applies, and none is run.

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block (hulra_ota, hulra_bias, hulra_clamp, hulra_div, hulra_pd) and the levels above (hulra_core, hulra_amp, hulra) |
| layout/ | the klayout.db script that draws hulra_core, and the script that renders it to doc/img/hulra_core_layout.png |
| benches/ | plain ngspice decks, one a bench |
| measure/ | the Python measurement code that reads each bench's raw file and prints its figures, and the model and record command benches |
| model/ | the Verilog-A macromodel for OpenVAF and its SPICE wrapper with the divider |
| records/ | the configuration of the long records on the macromodel, which CI does not run |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases, and planted faults in tests/faults |
| signoff/ | the sign-off configurations (hulra and hulra_core), their locked limits and the pending list |
| crossings/ | the configuration of the crossing and mismatch runs, which CI does not run, and its report script |
| doc/ | the datasheet, the design review table, the design notes, the crossing, mismatch and long-record records, the plot script and its pictures |
