# Hulra

Hulra is a duty-cycled reference buffer on SKY130. It takes a 0.6 V reference (VREF) and drives 1.5 times that, a
0.9 V common-mode rail, into 10 pF of distributed sampling capacitance, from a single 1.62 to 1.98 V supply over
-40 to 85 C. The receiver powers it down between bursts with EN, so wake-up time is its main figure.

The core is a two-stage Miller OTA with a PMOS input pair (pfet_01v8_lvt), an NMOS common-source second stage with
a PMOS current-source load, a nulling resistor in series with the Miller capacitor, and a beta-multiplier bias.
A start clamp (hulra_clamp) pulls vo1 up toward a replica of the second stage's gate voltage for a short timed
window after EN rises or the bias re-arms. While OUT slews it supplies the current that the first stage would draw
out of the Miller capacitor, so the Miller voltage stays at its working value and a start from a discharged rail
does not overshoot. Its supply is switched off outside the window. Hulra holds OUT within 2 mV over its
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

The core (hulra_ota with hulra_bias and hulra_clamp) is drawn, and every row is simulated twice at the three
corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and
ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors). The schematic columns come from `signoff sim
signoff/hulra.toml burst openloop loop accuracy supply powerdown startup load model model_burst -j 2 --schematic
--out build/sim/schematic`, with kit devices, junction areas and the estimated loads of the routes between blocks.
vo1 and OUT carry no estimated load there, since the drawn core holds most of their wiring, so the schematic
columns read those two nets light. The extracted columns come from `signoff run signoff/hulra.toml`, which
simulates the core as Magic extracted it from the layout, with its wiring capacitance, and hulra_div and hulra_pd
as schematics. Both were run on 2026-12-25 with signoff 1.6c, and the table was generated from their values by
`python3 -m measure.table signoff/hulra.toml build/sim/schematic/spec/values.csv --extracted
build/signoff/hulra/spec/values.csv`. Each cell is the value with the least margin at that corner. output_error
is mean plus or minus 3 sigma over 30 fixed-seed mismatch samples at each corner, and bias_startup_mismatch holds
every start of 30 samples at ss_cold and ff_hot.

| Row | Limit | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted | Worst corner, extracted |
|---|---|---|---|---|---|---|---|---|
| wakeup | at most 1.5 us | 0.2421 | 0.2781 | 0.323 | 0.3641 | 0.1891 | 0.2252 | ss_cold |
| dc_gain | at least 60 dB | 76.1 | 76.22 | 77.11 | 77.17 | 71.92 | 72.06 | ff_hot |
| phase_margin | at least 55 deg | 73.08 | 72.32 | 78.65 | 77.81 | 68.4 | 67.72 | ff_hot |
| output_error | at least -15, at most 15 mV | -6.16 | -7.564 | -5.96 | -7.499 | -6.881 | -8.228 | ff_hot |
| psrr_10k | at least 40 dB | 85.17 | 84.73 | 73.44 | 73.07 | 77 | 76.65 | ss_cold |
| supply_active | at most 200 uA | 166.1 | 166.1 | not run | not run | not run | not run | tt |
| supply_off | at most 500 nA | not run | not run | not run | not run | 18.11 | 18.1 | ff_hot |
| model_settling | at least -20, at most 20 % | 2.491 | 1.795 | not run | not run | not run | not run | tt |
| psrr_1meg (stretch) | at least 25 dB | 68.83 | 67.04 | 58.87 | 57.31 | 67.88 | 66.49 | ss_cold |
| wakeup_fast (stretch) | at most 0.8 us | 0.2421 | 0.2781 | 0.323 | 0.3641 | 0.1891 | 0.2252 | ss_cold |
| function_tt | at most 15 mV | 0.694 | 0.7432 | not run | not run | not run | not run | tt |
| function | at most 15 mV | 0.694 | 0.7432 | 0.39 | 0.451 | 1.626 | 1.675 | ff_hot |
| bias_startup | at least 0.98, at most 1.02 | 1 | 1 | 1 | 1 | 1 | 1 | ss_cold |
| gain_crosscheck | at least -0.5, at most 0.5 dB | -0.003097 | -0.003519 | -0.001183 | -0.001443 | -0.03628 | -0.03845 | ff_hot |
| psrr_crosscheck | at least -1, at most 1 dB | -0.01043 | -0.0127 | -0.006164 | -0.007428 | -0.03727 | -0.03973 | ff_hot |
| hold_droop | at most 20 mV | 4.882 | 5.165 | 4.367 | 4.612 | 5.54 | 5.852 | ff_hot |
| wakeup_warm | at most 1.5 us | 0.2273 | 0.263 | 0.2829 | 0.3461 | 0.1736 | 0.2031 | ss_cold |
| warm_dip | at most 200 mV | 143.2 | 102.7 | 87.96 | 57.24 | 198.7 | 151.5 | ff_hot |
| start_overshoot | at most 30 mV | 30.81 | 38.49 | 27.88 | 37.03 | 28.95 | 34.31 | tt |
| dip_overshoot | at most 30 mV | 243.5 | 185.3 | 233.1 | 238.4 | 144.5 | 147.4 | ss_cold |
| load_shift | at least -2, at most 2 mV | 0.9147 | 0.9033 | 0.7997 | 0.7946 | 1.474 | 1.453 | ff_hot |
| load_phase_margin | at least 55 deg | 67.21 | 66.5 | 63.96 | 63.25 | 65.46 | 64.8 | ss_cold |
| bias_startup_mismatch | at least 0.98, at most 1.02 | not run | not run | 1 | 1 | 0.9996 | 0.9992 | ff_hot |
| model_wake | at least -20, at most 20 % | -21.74 | -32.67 | not run | not run | not run | not run | tt |
| model_wake_slew | at least 3.6 V/us | 6.104 | 5.84 | 4.568 | 4.659 | 6.728 | 5.61 | ss_cold |

The rows from gain_crosscheck down are the project's own. model_settling compares the macromodel with the core,
and it and model_wake hold at tt only. Three project rows are missed and listed, with their best figures and the
attempts made, in `signoff/pending`:

- start_overshoot: the warm start (burst 3) rises 34 to 38 mV past its final value after its dip on the extracted
  core. The starts from 0 V, with and without the Miller charge held, stay under 22 mV.
- dip_overshoot: the power-up with EN high overshoots by up to 238 mV while the supply passes 1.2 V, below its
  range, and EN rising after the supply is a warm start, as in burst 3. The start after a supply dip overshoots by
  under 0.4 mV.
- model_wake: the model's warm start is 33 % fast on the extracted core, because it lacks the transistors' warm
  dip. Its cold starts are within 11 %.

The load bench steps OUT's load from 30 uA sourced to 100 uA sunk with EN high, and the kick bench shares a 1 pF
sampler precharged to 0 V with OUT at rates from 0.1 to 20 MHz and prints the dip, the recovery and the highest
rate at which OUT keeps 2 mV. No row limits the kick yet, so `signoff run` skips it; run it with `make bench
BENCH=kick`.

The [datasheet](doc/datasheet.rst) is the user guide: pins, operating conditions, the electrical characteristics
with the source of each figure, enable timing, the macromodel and its limits, and the layout. Its figures were
made before the start clamp and the load range, and its rerun is listed in `signoff/pending`.

The drawn core measures 105.95 by 173.86 um (18420 um2 by signoff's count). Its own row, core_phase_margin (at
least 55 degrees, the core alone in the gain-1.5 loop with cc_in tied to vo1), gave these figures on 2026-12-25,
the schematic column from `signoff sim signoff/hulra_core.toml core --corner tt,ss_cold,ff_hot --schematic --out
build/sim/core_schematic` and the extracted column from `signoff run signoff/hulra_core.toml`:

| Corner | Schematic (deg) | Extracted (deg) |
|---|---|---|
| tt | 73.83 | 73.03 |
| ss_cold | 77.49 | 76.63 |
| ff_hot | 69.28 | 68.54 |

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
picture of EN and OUT to build/burst_tt.png and printing where. A row that the burst misses (start_overshoot at tt
today) is printed and does not stop it, since `signoff run` judges the rows against `signoff/pending`. A run that
writes no raw file or no figures does stop it.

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
