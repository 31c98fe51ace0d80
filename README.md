# Hulra

Hulra is a duty-cycled reference buffer on SKY130. It takes a 0.6 V reference (VREF) and drives 1.5 times that, a
0.9 V common-mode rail, into 10 pF of distributed sampling capacitance, from a single 1.62 to 1.98 V supply over
-40 to 85 C. The receiver powers it down between bursts with EN, so wake-up time is its main figure.

The core is a two-stage Miller OTA with a PMOS input pair (pfet_01v8_lvt), an NMOS common-source second stage with
a PMOS current-source load, a nulling resistor in series with the Miller capacitor, and a beta-multiplier bias.
A start clamp (hulra_clamp) keeps vo1 within about 0.12 V of a replica of the second stage's gate voltage for a
short timed window after EN rises or the bias re-arms, so a start from a discharged rail does not wind up the
first stage and overshoot. Its supply is switched off outside the window. Hulra holds OUT within 2 mV over its
load range, 30 uA sourced to 100 uA sunk. While EN is low, a switch cuts the Miller capacitor from the first stage so that it keeps its operating charge, the
bias and both stages are off, and the divider is opened so that OUT is high impedance and the rail keeps its charge.

```
  VDD ─────────┬──────────────────┬───────────────────────────────────┐
               │                  │                                   │
  EN ──► hulra_pd ─hold, hold_b─► hulra_bias ─pbias─► hulra_ota ──────┴── OUT ──┬──► 10 pF rail
           │  │                                      ▲    │ vo1   ▲            │
           │  └── vo1 pull-down, vo1 to cc_in switch ┼────┴── cc_in            │
           │                                         │ INN                     │
           └──── div_low to VSS switch ◄── hulra_div ┴ FB ◄────────────────────┘
  VREF ───────────────────────────────────────► inp (hulra_ota)
  VSS ──────────────────────────────────────────────────────────────────────────
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | 0 V |
| EN | input | CMOS, high enables |
| VREF | input | 0.6 V reference, a gate input |
| OUT | output | 1.5 VREF into 10 pF, high impedance while EN is low |

## Results

The core (hulra_ota with hulra_bias and hulra_clamp) is drawn, and every row is simulated twice at the three corners of the
specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff,
1.98 V, 85 C, low resistors and capacitors). The schematic columns come from `signoff sim signoff/hulra.toml burst
openloop loop accuracy supply powerdown startup -j 4 --schematic --out build/sim/schematic`, with kit devices,
junction areas and the estimated loads of the routes between blocks. vo1 and OUT carry no estimated load there,
since the drawn core now holds most of their wiring, so the schematic columns read those two nets light. The
extracted columns come from the same command without `--schematic`
(`--out build/sim/extracted`), which simulates the core as Magic extracted it from the layout, with its wiring
capacitance, and hulra_div and hulra_pd as schematics. Both were run on 2026-12-25 with signoff 1.6c, and the
table was generated from their values by `python3 -m measure.table signoff/hulra.toml
build/sim/schematic/spec/values.csv --extracted build/sim/extracted/spec/values.csv`. Each cell is the value with
the least margin at that corner. output_error is mean plus or minus 3 sigma over 30 fixed-seed mismatch samples at
each corner, and bias_startup_mismatch holds every start of 30 samples at ss_cold and ff_hot.

| Row | Limit | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted | Worst corner, extracted |
|---|---|---|---|---|---|---|---|---|
| wakeup | at most 1.5 us | 0.3048 | 0.3141 | 0.4586 | 0.4516 | 0.25 | 0.254 | ss_cold |
| dc_gain | at least 60 dB | 74.34 | 74.35 | 76.49 | 76.49 | 63.62 | 63.63 | ff_hot |
| phase_margin | at least 55 deg | 70.46 | 69.75 | 79.83 | 79.02 | 63.64 | 63.02 | ff_hot |
| output_error | at least -15, at most 15 mV | 7.81 | 7.779 | 7.889 | 7.977 | 7.832 | 7.652 | ss_cold |
| psrr_10k | at least 40 dB | 103.3 | 102.7 | 83.55 | 83.43 | 88.25 | 88.26 | ss_cold |
| supply_active | at most 200 uA | 141.6 | 141.6 | not run | not run | not run | not run | tt |
| supply_off | at most 500 nA | not run | not run | not run | not run | 18.07 | 18.02 | ff_hot |
| model_settling | at least -20, at most 20 % | | -16.65 (model) | | -16.26 (model, printed) | | -8.426 (model, printed) | tt |
| psrr_1meg (stretch) | at least 25 dB | 62.98 | 54.47 | 57.6 | 51.3 | 64.33 | 56.4 | ss_cold |
| wakeup_fast (stretch) | at most 0.8 us | 0.3048 | 0.3141 | 0.4586 | 0.4516 | 0.25 | 0.254 | ss_cold |
| function_tt | at most 15 mV | 0.1236 | 0.1219 | not run | not run | not run | not run | tt |
| function | at most 15 mV | 0.1236 | 0.1219 | 0.1179 | 0.1197 | 0.05039 | 0.04907 | tt |
| bias_startup | at least 0.98, at most 1.02 | 1 | 1 | 1 | 1 | 0.9998 | 1 | ss_cold |
| gain_crosscheck | at least -0.5, at most 0.5 dB | 0.0004855 | 0.0004824 | -0.0007228 | -0.00073 | 0.01506 | 0.01503 | ff_hot |
| psrr_crosscheck | at least -1, at most 1 dB | 0.8505 | 0.8363 | 0.02243 | 0.02317 | 0.05308 | 0.05906 | tt |
| hold_droop | at most 20 mV | 4.881 | 5.121 | 4.368 | 4.575 | 5.495 | 5.77 | ff_hot |
| wakeup_warm | at most 1.5 us | 0.2261 | 0.2273 | 0.2848 | 0.2888 | 0.1709 | 0.2159 | ss_cold |
| warm_dip | at most 200 mV | 66.6 | 68.88 | 40.54 | 44.9 | 95.63 | 101.1 | ff_hot |
| bias_startup_mismatch | at least 0.98, at most 1.02 | not run | not run | 1 | 1 | 0.9993 | 0.9992 | ff_hot |

The rows from gain_crosscheck down are the project's own. model_settling compares the macromodel with the
extracted core, and its row holds at tt only; its figures, and those of the model's own rows below, come from
`signoff sim signoff/hulra.toml model model_burst --corner tt,ss_cold,ff_hot -j 4 --out build/sim/model_all` of
2026-12-25. signoff/pending lists every open item, and is empty now that every row is met.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model_wake (model against the burst bench: cold, cold with the charge held, warm) | at least -20, at most 20 % at tt | -9.13, 9.77, -6.55 | 48.9, 18.6, no warm figure (printed only) | 7.34, 7.52, -19.6 (printed only) |
| model_wake_slew (the model's rising slew from 0 V) | at least 3.6 V/us | 9.198 | 5.491 | 13.62 |

The [datasheet](doc/datasheet.rst) is the user guide: pins, operating conditions, the electrical characteristics
with the source of each figure, enable timing, the macromodel and its limits, and the layout.

The drawn core measures 88.38 by 142.68 um (12610 um2). Its own row, core_phase_margin (at least 55 degrees, the
core alone in the gain-1.5 loop with cc_in tied to vo1), gave these figures in `signoff sim signoff/hulra_core.toml
core --corner CORNER` on 2026-12-25, with `--schematic` for the schematic column:

| Corner | Schematic (deg) | Extracted (deg) |
|---|---|---|
| tt | 71.58 | 70.80 |
| ss_cold | 77.83 | 76.99 |
| ff_hot | 64.89 | 64.19 |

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
picture of EN and OUT to build/burst_tt.png and printing where.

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
