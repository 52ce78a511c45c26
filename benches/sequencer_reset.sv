// Reset test of the logic: every flop starts unknown and en alone must clear it.
`timescale 1ns / 1ps

module sequencer_reset;

    logic clk, en, tick, both, adc, decision, dark_raw;
    logic power_on, wake, sample, busy, axis, adc_on, track, top_track, latch_en, ready, dark;
    logic [13:0] vr_sel, gnd_sel;
    logic [11:0] x_code, y_code;
    int unknown_outputs = 0;

    demtra_logic dut (
        .clk, .en, .tick, .both, .adc, .decision, .dark_raw,
        .power_on, .wake, .sample, .busy, .axis, .adc_on, .track, .top_track, .latch_en,
        .vr_sel, .gnd_sel, .x_code, .y_code, .ready, .dark
    );

    task automatic check_output(input string name, input logic [13:0] value, input string moment);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("unknown: %s is %b %s, at %0d ns", name, value, moment, $time);
        end
    endtask

    task automatic check_outputs(input string moment);
        check_output("power_on", power_on, moment);
        check_output("wake", wake, moment);
        check_output("sample", sample, moment);
        check_output("busy", busy, moment);
        check_output("axis", axis, moment);
        check_output("adc_on", adc_on, moment);
        check_output("track", track, moment);
        check_output("top_track", top_track, moment);
        check_output("latch_en", latch_en, moment);
        check_output("vr_sel", vr_sel, moment);
        check_output("gnd_sel", gnd_sel, moment);
        check_output("x_code", x_code, moment);
        check_output("y_code", y_code, moment);
        check_output("ready", ready, moment);
        check_output("dark", dark, moment);
    endtask

    // An internal register that is still unknown once en is low counts like an output.
    task automatic check_register(input string name, input logic unknown, input string moment);
        if (unknown) begin
            unknown_outputs++;
            $display("unknown: register %s %s, at %0d ns", name, moment, $time);
        end
    endtask

    task automatic check_registers(input string moment);
        check_register("tick_sync", $isunknown(dut.sequencer.tick_sync), moment);
        check_register("both_sync", $isunknown(dut.sequencer.both_sync), moment);
        check_register("adc_sync", $isunknown(dut.sequencer.adc_sync), moment);
        check_register("count", $isunknown(dut.sequencer.count), moment);
        check_register("two_axis", $isunknown(dut.sequencer.two_axis), moment);
        check_register("converting", $isunknown(dut.sequencer.converting), moment);
        check_register("code", $isunknown(dut.sar.code), moment);
        check_register("trial", $isunknown(dut.sar.trial), moment);
        check_register("y_conversion", $isunknown(dut.sar.y_conversion), moment);
        check_register("last_conversion", $isunknown(dut.sar.last_conversion), moment);
        check_register("x_result", $isunknown(dut.sar.x_result), moment);
    endtask

    task automatic clock_edges(input int count, input string moment);
        repeat (count) begin
            #500 clk = 1;
            #1 check_outputs(moment);
            #499 clk = 0;
        end
    endtask

    function automatic logic output_value(input string name);
        if (name == "busy") return busy;
        if (name == "axis") return axis;
        if (name == "ready") return ready;
        return 1'bx;
    endfunction

    // Clocks until the output reaches the level, at most limit edges. The run stops short of its
    // closing line if it never does, so that the count is void.
    task automatic clock_until(input string name, input logic level, input int limit, input string moment);
        int edges = 0;
        while (output_value(name) !== level) begin
            if (edges == limit) begin
                $display("%s never went to %b %s, after %0d clock edges", name, level, moment, limit);
                $finish;
            end
            clock_edges(1, moment);
            edges++;
        end
    endtask

    initial begin
        // UNKNOWN START
        // Without unknown outputs here the test would prove nothing, so it stops short of its closing line.
        #50;
        if (!$isunknown({power_on, wake, sample, busy, axis, adc_on, track, top_track, latch_en,
                         vr_sel, gnd_sel, x_code, y_code, ready, dark})) begin
            $display("the outputs were known before en fell, so the flops did not start unknown");
            $finish;
        end

        // EN LOW, NO CLOCK
        en = 1'b0;
        #1 check_outputs("once en is low, before any clock");
        check_registers("once en is low, before any clock");

        // EN LOW, CLOCK RUNNING, INPUTS STILL UNKNOWN
        #49 clk = 1'b0;
        clock_edges(3, "with en low and every other input unknown");
        check_registers("with en low and every other input unknown");
        tick = 1'b0;
        both = 1'b0;
        adc = 1'b0;
        dark_raw = 1'b0;
        clock_edges(2, "with en low");

        // EN HIGH, IDLE
        #250 en = 1'b1;
        #1 check_outputs("once en is high");
        #249;
        clock_edges(4, "idle");

        // ONE X-ONLY FRAME
        tick = 1'b1;
        clock_edges(5, "after a tick");
        tick = 1'b0;
        clock_until("busy", 1'b0, 100, "in an x-only frame");
        clock_edges(2, "idle");

        // ONE TWO-AXIS FRAME
        both = 1'b1;
        tick = 1'b1;
        clock_edges(5, "after a tick with both high");
        tick = 1'b0;
        clock_until("axis", 1'b1, 100, "in a two-axis frame");
        clock_until("busy", 1'b0, 100, "in a two-axis frame");
        clock_edges(2, "idle");

        // CONVERTING TWO-AXIS FRAME
        // decision stays unknown until the first trial, as the comparator's latch does before it
        // first fires.
        adc = 1'b1;
        dark_raw = 1'b1;
        tick = 1'b1;
        clock_edges(5, "after a tick with adc and both high");
        tick = 1'b0;
        clock_until("axis", 1'b1, 100, "in a converting frame");
        decision = 1'b1;
        clock_edges(6, "in the x conversion");
        decision = 1'b0;
        clock_until("ready", 1'b1, 100, "in a converting frame");
        clock_until("busy", 1'b0, 100, "in a converting frame");
        clock_edges(2, "idle");

        // EN FALLING MID-CONVERSION
        tick = 1'b1;
        clock_until("axis", 1'b1, 100, "in a second converting frame");
        clock_edges(4, "in a second converting frame");
        #250 en = 1'b0;
        #1 check_outputs("once en fell during a conversion");
        check_registers("once en fell during a conversion");
        #249 clock_edges(2, "with en low");
        #250 en = 1'b1;
        adc = 1'b0;
        #250 clock_edges(3, "idle");

        // EN FALLING WITH AXIS HIGH
        tick = 1'b1;
        clock_until("axis", 1'b1, 100, "in a second two-axis frame");
        clock_edges(2, "in a second two-axis frame");
        #250 en = 1'b0;
        #1 check_outputs("once en fell with axis high");
        check_registers("once en fell with axis high");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset test done");
        $finish;
    end

endmodule
