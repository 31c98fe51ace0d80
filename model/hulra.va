// Hulra macromodel

`include "constants.vams"
`include "disciplines.vams"

module hulra_model(VDD, VSS, EN, INP, INN, OUT, DIV_LOW);
    inout VDD, VSS, EN, INP, INN, OUT, DIV_LOW;
    electrical VDD, VSS, EN, INP, INN, OUT, DIV_LOW;
    electrical switched, compensated, starting, ready, timed, vo1, cc_in;

    // small signal
    parameter real dc_gain = 5000 from (1:inf);
    parameter real gbw = 7e6 from (0:inf);
    parameter real second_pole = 7e6 from (0:inf);
    parameter real load_capacitance = 10e-12 from (0:inf);
    parameter real divider_resistance = 90e3 from (0:inf);
    parameter real miller_capacitance = 2e-12 from (0:inf);
    // the pair's capacitance from gate to gate, as INN sees it on the transistors (about 0.04 to 0.09 pF)
    parameter real input_capacitance = 0.1e-12 from [0:inf);

    // large signal
    parameter real stage1_slew = 5e6 from (0:inf);
    parameter real rise_current = 90e-6 from (0:inf);
    parameter real fall_current = 50e-6 from (0:inf);
    parameter real out_low = 0.15 from [0:inf);
    parameter real out_headroom = 0.02 from [0:inf);

    // enable
    parameter real start_time = 25e-9 from (0:inf);
    parameter real switch_time = 2e-9 from (0:inf);
    parameter real supply_minimum = 1.2 from [0:inf);
    parameter real div_switch_resistance = 100 from (0:inf);
    parameter real quiescent_current = 130e-6 from [0:inf);
    parameter real leakage = 1e-12 from [0:inf);
    parameter real off_conductance = 1e-9 from [0:inf);

    // internal scale
    // The vo1 level and output resistance are fixed near the design's, so the fitted figures set gm1, gm6 and R1.
    localparam real cc = miller_capacitance;
    localparam real c_vo1 = 0.1e-12;
    localparam real vo1_bias = 0.7;
    localparam real r_out = 200e3;
    localparam real gm1 = 2 * `M_PI * gbw * cc;
    localparam real gm2 = 2 * `M_PI * second_pole * load_capacitance;
    localparam real r_load = r_out * divider_resistance / (r_out + divider_resistance);
    localparam real r1 = dc_gain / (gm1 * gm2 * r_load);
    localparam real stage1_current = stage1_slew * cc;
    localparam real v_linear = stage1_current / gm1;

    // Two equal lags reach 90 % at 3.89 time constants.
    localparam real tau_start = start_time / 3.89;
    localparam real clamp_conductance = 1e-3;
    // start clamp: vo1 is kept from falling more than this below its level for about the window after each bias
    // start. It stands for the transistors' clamp, which keeps the Miller voltage from winding up; both are fixed,
    // not measured.
    localparam real clamp_depth = 0.12;
    localparam real window_time = 0.15e-6;
    localparam real pulldown_conductance = 1e-3;
    localparam real logic_width = 0.05;
    localparam real swing_width = 0.02;
    localparam real limit = rise_current + fall_current;
    localparam real corner = 0.05 * rise_current;

    real vdd, enable, supply_ok, speed, state, released, closed, holding, drive;
    real out_high, sink, source;

    analog begin
        vdd = V(VDD, VSS);

        // enable sequence
        // EN releases hold and closes the divider switch at once, and the compensation switch closes one switch
        // time later. Going off, hold comes on only as the compensation switch is well open, so the held charge
        // stays on Cc, and it stops the bias and pulls vo1 down together.
        supply_ok = 0.5 * (1 + tanh((vdd - supply_minimum) / logic_width));
        enable = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * vdd) / logic_width)) * supply_ok;
        I(switched) <+ V(switched) - enable;
        I(switched) <+ switch_time * ddt(V(switched));
        I(compensated) <+ V(compensated) - V(switched);
        I(compensated) <+ switch_time * ddt(V(compensated));
        released = min(max(V(switched), 0), 1);
        closed = min(max(V(compensated), 0), 1);
        holding = (1 - released) * pow(1 - closed, 4);

        // bias start after hold falls, fast stop
        // The rate changes with direction and the capacitance stays, because a node-dependent factor on ddt stalled
        // ngspice's time step at the first breakpoint in a trial.
        speed = 1 + (tau_start / switch_time - 1) * 0.5 * (1 - tanh((1 - holding - V(starting)) / 0.01));
        I(starting) <+ (V(starting) - 1 + holding) * speed;
        I(starting) <+ tau_start * ddt(V(starting));
        speed = 1 + (tau_start / switch_time - 1) * 0.5 * (1 - tanh((V(starting) - V(ready)) / 0.01));
        I(ready) <+ (V(ready) - V(starting)) * speed;
        I(ready) <+ tau_start * ddt(V(ready));
        state = min(max(V(ready), 0), 1);

        // start window, open while the timer lags the bias state
        I(timed) <+ V(timed) - state;
        I(timed) <+ window_time * ddt(V(timed));

        // first stage, its slew limit set by the current into Cc
        drive = state * stage1_current * tanh(V(INP, INN) / v_linear);
        I(vo1, VSS) <+ drive + (V(vo1, VSS) - vo1_bias) / r1;
        I(vo1, VSS) <+ c_vo1 * ddt(V(vo1, VSS));

        // vo1 pulled down while off, and kept within its swing
        I(vo1, VSS) <+ holding * pulldown_conductance * V(vo1, VSS);
        I(vo1, VSS) <+ clamp_conductance * (max(V(vo1, VSS) - vdd, 0) - max(-0.3 - V(vo1, VSS), 0));

        // start clamp against wind-up
        I(vo1, VSS) <+ -clamp_conductance * max(state - V(timed), 0) * max(vo1_bias - clamp_depth - V(vo1, VSS), 0);

        // compensation switch with the nulling resistance 1/gm6, then Cc, which holds its charge while open
        I(vo1, cc_in) <+ V(vo1, cc_in) * (gm2 * closed + leakage);
        I(cc_in, OUT) <+ cc * ddt(V(cc_in, OUT));

        // second stage
        // The PMOS load sources rise_current once the bias is up, and the NMOS sinks by vo1 alone, which the
        // compensation switch restores at once, so a warm start dips as the bias comes up.
        out_high = vdd - out_headroom;
        sink = rise_current + gm2 * (V(vo1, VSS) - vo1_bias);
        sink = 0.5 * (sink + sqrt(sink * sink + corner * corner));
        sink = sink / pow(1 + pow(sink / limit, 8), 0.125);
        source = state * (1 - holding) * rise_current * 0.5 * (1 + tanh((out_high - V(OUT, VSS)) / swing_width));
        sink = (1 - holding) * sink * 0.5 * (1 + tanh((V(OUT, VSS) - out_low) / swing_width)) + state * V(OUT, VSS) / r_out;
        I(VDD, OUT) <+ source;
        I(OUT, VSS) <+ sink + (holding * off_conductance + leakage) * V(OUT, VSS);

        // input pair, gate to gate
        // The pair's gates couple through its common source, so the capacitance sits between INP and INN. A
        // grounded one at each input adds a pole at FB that the transistors don't have.
        I(INP, INN) <+ input_capacitance * ddt(V(INP, INN));

        // supply and divider switch
        I(VDD, VSS) <+ state * quiescent_current + leakage * vdd;
        I(DIV_LOW, VSS) <+ V(DIV_LOW, VSS) * ((1 - holding) / div_switch_resistance + leakage);
    end
endmodule
