// Behavioural model of the Demtra analog core, with the calibrated transfers and first-order lags.
`include "constants.vams"
`include "disciplines.vams"

module demtra_model(avdd, avss, power_on, axis, in1, in2, in3, in4, ref, out);
    inout avdd, avss, power_on, axis, in1, in2, in3, in4, ref, out;
    electrical avdd, avss, power_on, axis, in1, in2, in3, in4, ref, out;
    electrical settled, blend;

    // TRANSFER, FITTED AT EACH CORNER
    parameter real gain = 0.45;                 // V
    parameter real offset = 0.0;                // V, against ref
    parameter real a2 = 0.0;                    // V
    parameter real a3 = 0.0;                    // V
    parameter real tau = 5e-6 from (0:inf);     // s, wake-up lag
    parameter real v_off = 0.0;                 // V, output while powered down

    // Y TRANSFER AND AXIS LAG, FITTED AT EACH CORNER
    parameter real gain_y = 0.45;               // V
    parameter real offset_y = 0.0;              // V, against ref
    parameter real a2_y = 0.0;                  // V
    parameter real a3_y = 0.0;                  // V
    parameter real tau_axis = 2e-6 from (0:inf);    // s, lag after the axis edge

    // PINS
    parameter real v_pin = 0.65;                // V, input pins at one V_GS
    parameter real r_pin = 1e3 from (0:inf);    // ohm
    parameter real r_out = 1e3 from (0:inf);    // ohm, while powered
    parameter real r_off = 1e12 from (0:inf);   // ohm, released output
    parameter real v_edge = 0.02 from (0:inf);  // V, width of the power_on and axis thresholds
    parameter real i_dark = 1e-9 from (0:inf);  // A, keeps x and y defined with every input dark

    real i1, i2, i3, i4, x, y, target, target_y, on, goal, goal_y, phase;

    analog begin
        // INPUT CURRENTS
        I(in1, avss) <+ (V(in1, avss) - v_pin) / r_pin;
        I(in2, avss) <+ (V(in2, avss) - v_pin) / r_pin;
        I(in3, avss) <+ (V(in3, avss) - v_pin) / r_pin;
        I(in4, avss) <+ (V(in4, avss) - v_pin) / r_pin;
        i1 = max(V(in1, avss) - v_pin, 0.0) / r_pin;
        i2 = max(V(in2, avss) - v_pin, 0.0) / r_pin;
        i3 = max(V(in3, avss) - v_pin, 0.0) / r_pin;
        i4 = max(V(in4, avss) - v_pin, 0.0) / r_pin;

        // BARYCENTER AND TRANSFER
        x = ((i1 - i4) + (i2 - i3)) / max(i1 + i2 + i3 + i4, i_dark);
        y = ((i1 - i2) + (i4 - i3)) / max(i1 + i2 + i3 + i4, i_dark);
        target = V(ref, avss) + offset + gain * x + a2 * x * x + a3 * x * x * x;
        target_y = V(ref, avss) + offset_y + gain_y * y + a2_y * y * y + a3_y * y * y * y;

        // WAKE-UP
        // settled follows target with time constant tau while powered, and v_off otherwise
        on = 0.5 * (1 + tanh((V(power_on, avss) - 0.5 * V(avdd, avss)) / v_edge));
        goal = on * target + (1 - on) * v_off;
        I(settled, avss) <+ V(settled, avss) - goal;
        I(settled, avss) <+ ddt(tau * V(settled, avss));

        // AXIS
        // blend follows axis with time constant tau_axis and moves the output from the settled x
        // to the y target. The y phase only ever follows a settled x phase, so y has no wake-up
        // lag of its own. With axis low, phase and blend are exactly 0 and the output is x alone.
        phase = 0.5 * (1 + tanh((V(axis, avss) - 0.5 * V(avdd, avss)) / v_edge));
        I(blend, avss) <+ V(blend, avss) - phase;
        I(blend, avss) <+ ddt(tau_axis * V(blend, avss));
        goal_y = on * target_y + (1 - on) * v_off;

        // OUTPUT
        I(out, avss) <+ (V(out, avss) - ((1 - V(blend, avss)) * V(settled, avss) + V(blend, avss) * goal_y))
            * (on / r_out + (1 - on) / r_off);
    end
endmodule
