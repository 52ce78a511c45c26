// Behavioural model of the Demtra analog core, with the calibrated transfer and a first-order wake-up.
`include "constants.vams"
`include "disciplines.vams"

module demtra_model(avdd, avss, power_on, in1, in2, in3, in4, ref, out);
    inout avdd, avss, power_on, in1, in2, in3, in4, ref, out;
    electrical avdd, avss, power_on, in1, in2, in3, in4, ref, out;
    electrical settled;

    // TRANSFER, FITTED AT EACH CORNER
    parameter real gain = 0.45;                 // V
    parameter real offset = 0.0;                // V, against ref
    parameter real a2 = 0.0;                    // V
    parameter real a3 = 0.0;                    // V
    parameter real tau = 5e-6 from (0:inf);     // s, wake-up lag
    parameter real v_off = 0.0;                 // V, output while powered down

    // PINS
    parameter real v_pin = 0.65;                // V, input pins at one V_GS
    parameter real r_pin = 1e3 from (0:inf);    // ohm
    parameter real r_out = 1e3 from (0:inf);    // ohm, while powered
    parameter real r_off = 1e12 from (0:inf);   // ohm, released output
    parameter real v_edge = 0.02 from (0:inf);  // V, width of the power_on threshold
    parameter real i_dark = 1e-9 from (0:inf);  // A, keeps x defined with every input dark

    real i1, i2, i3, i4, x, target, on, goal;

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
        target = V(ref, avss) + offset + gain * x + a2 * x * x + a3 * x * x * x;

        // WAKE-UP
        // settled follows target with time constant tau while powered, and v_off otherwise
        on = 0.5 * (1 + tanh((V(power_on, avss) - 0.5 * V(avdd, avss)) / v_edge));
        goal = on * target + (1 - on) * v_off;
        I(settled, avss) <+ V(settled, avss) - goal;
        I(settled, avss) <+ ddt(tau * V(settled, avss));

        // OUTPUT
        I(out, avss) <+ (V(out, avss) - V(settled, avss)) * (on / r_out + (1 - on) / r_off);
    end
endmodule
