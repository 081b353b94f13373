// ---------------------------------------------------------------------------
// tsense.va: behavioural model of the tsense macro
// ---------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

module tsense_model(vdd, vss, en, trim5, trim4, trim3, trim2, trim1, trim0, vout);
    inout vdd, vss, en, trim5, trim4, trim3, trim2, trim1, trim0, vout;
    electrical vdd, vss, en, trim5, trim4, trim3, trim2, trim1, trim0, vout;
    electrical core, tap, wake, ready;

    // PTAT pair
    parameter real area_ratio           = 8.0;
    parameter real emission_coefficient = 1.018;
    parameter real emission_tc1         = 0.0;         // 1/K
    parameter real emission_tc2         = 0.0;         // 1/K^2

    // R1 as the core sees it, with the mirror ratio folded in
    parameter real r1_ohm               = 4.7e3;
    parameter real r1_tc1               = 0.0;
    parameter real r1_tc2               = 0.0;

    // string
    parameter real unit_ohm             = 230.0;
    parameter real unit_tc1             = 0.0;
    parameter real unit_tc2             = 0.0;
    parameter real fixed_units          = 414.0;

    // buffer
    parameter real offset_volts         = 0.0;
    parameter real offset_tc1           = 0.0;         // V/K
    parameter real offset_tc2           = 0.0;         // V/K^2
    parameter real buffer_gm            = 1.0e-3;      // S, sets the small-signal settling with the bus
    parameter real source_current       = 100.0e-6;    // A, sets the rising slew rate
    parameter real sink_current         = 100.0e-6;    // A, sets the falling slew rate
    parameter real output_capacitance   = 0.4e-12;
    parameter real off_conductance      = 1.0e-12;     // S, disabled output

    // enable sequence
    parameter real startup_delay        = 50.0e-9;     // s, en to the core current
    parameter real core_tau             = 0.5e-6;
    parameter real run_delay            = 0.1e-6;      // s, en to the core's run flag
    parameter real buffer_delay         = 1.0e-6;      // s, run to the buffer's enable
    parameter real wake_gm              = 0.2e-3;      // S, the buffer's drive just after its enable
    parameter real wake_time            = 0.3e-6;      // s, how long that drive lasts
    parameter real timer_tau            = 10.0e-6;
    parameter real timer_reset          = 10.0e-9;
    parameter real timer_width          = 5.0e-9;      // s, softness of a timer's threshold

    // supply
    parameter real active_current       = 150.0e-6;
    parameter real active_tc1           = 0.0;
    parameter real active_tc2           = 0.0;
    parameter real off_current          = 20.0e-9;

    // operating point of the fit
    parameter real reference_kelvin     = 333.15;
    parameter real logic_width          = 0.05;        // V, softness of the static inputs

    real kelvin, delta, thermal_volts, emission, delta_vbe, r1, unit, string_current;
    real supply, enabled, code, offset, target, error, limit, drive;
    real started, running, buffered, waking;

    // a static CMOS input as 0 to 1, continuous so that the model has no events
    analog function real level;
        input pin, supply, width;
        real pin, supply, width;
        level = 0.5 * (1.0 + tanh((pin - 0.5 * supply) / width));
    endfunction

    // A timer charged from 0 as 1 - exp(-t / tau) has run for delay once it
    // passes 1 - exp(-delay / tau). The threshold is softened over width in
    // time, so the timer switches without an event.
    analog function real after;
        input charge, delay, tau, width;
        real charge, delay, tau, width;
        after = 0.5 * (1.0 + tanh((charge - 1.0 + exp(-delay / tau)) * tau * exp(delay / tau) / width));
    endfunction

    analog begin
        kelvin        = $temperature;
        delta         = kelvin - reference_kelvin;
        thermal_volts = `P_K * kelvin / `P_Q;

        // dVbe of the pair, emission coefficient rising with temperature
        emission  = emission_coefficient * (1.0 + emission_tc1 * delta + emission_tc2 * delta * delta);
        delta_vbe = emission * thermal_volts * ln(area_ratio);

        // PTAT current through R1, copied into the string
        r1             = r1_ohm * (1.0 + r1_tc1 * delta + r1_tc2 * delta * delta);
        string_current = delta_vbe / r1;

        // trim code from the six static pins
        supply  = V(vdd, vss);
        enabled = level(V(en, vss), supply, logic_width);
        code    = 32.0 * level(V(trim5, vss), supply, logic_width)
                + 16.0 * level(V(trim4, vss), supply, logic_width)
                +  8.0 * level(V(trim3, vss), supply, logic_width)
                +  4.0 * level(V(trim2, vss), supply, logic_width)
                +  2.0 * level(V(trim1, vss), supply, logic_width)
                +  1.0 * level(V(trim0, vss), supply, logic_width);

        // enable sequence: en starts the wake timer, the core's run flag the ready timer
        I(wake, vss)  <+ timer_tau * ddt(V(wake, vss));
        I(wake, vss)  <+ -enabled * (1.0 - V(wake, vss)) + (1.0 - enabled) * V(wake, vss) * timer_tau / timer_reset;
        started  = after(V(wake, vss), startup_delay, timer_tau, timer_width);
        running  = after(V(wake, vss), run_delay, timer_tau, timer_width);
        I(ready, vss) <+ timer_tau * ddt(V(ready, vss));
        I(ready, vss) <+ -running * (1.0 - V(ready, vss)) + (1.0 - running) * V(ready, vss) * timer_tau / timer_reset;
        buffered = after(V(ready, vss), buffer_delay, timer_tau, timer_width);
        waking   = buffered - after(V(ready, vss), buffer_delay + wake_time, timer_tau, timer_width);

        // core start-up: the share of the PTAT current that flows, 0 to 1
        I(core, vss) <+ V(core, vss) - started;
        I(core, vss) <+ core_tau * ddt(V(core, vss));

        // tap voltage, V = I_PTAT * R_unit * (fixed units + code)
        unit = unit_ohm * (1.0 + unit_tc1 * delta + unit_tc2 * delta * delta);
        I(tap, vss) <+ V(tap, vss) - V(core, vss) * string_current * unit * (fixed_units + code);

        // buffer: high impedance until enabled, then a linear drive for
        // wake_time, then a transconductor with a slew limit
        offset = offset_volts + offset_tc1 * delta + offset_tc2 * delta * delta;
        target = V(tap, vss) + offset;
        error  = target - V(vout, vss);
        if (error > 0.0)
            limit = source_current;
        else
            limit = sink_current;
        drive  = waking * wake_gm * error + (buffered - waking) * limit * tanh(buffer_gm * error / limit);
        I(vout, vss) <+ -drive;
        I(vout, vss) <+ off_conductance * V(vout, vss);
        I(vout, vss) <+ output_capacitance * ddt(V(vout, vss));

        // supply current
        I(vdd, vss) <+ off_current + enabled * active_current * (1.0 + active_tc1 * delta + active_tc2 * delta * delta);
    end
endmodule
