// Reset test of the sequencer: every flop starts unknown and en alone must clear it.
`timescale 1ns / 1ps

module sequencer_reset;

    logic clk, en, tick, both;
    logic power_on, wake, sample, busy, axis;
    int unknown_outputs = 0;

    demtra_sequencer dut (.clk, .en, .tick, .both, .power_on, .wake, .sample, .busy, .axis);

    task automatic check_output(input string name, input logic value, input string moment);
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
    endtask

    // An internal register that is still unknown once en is low counts like an output.
    task automatic check_register(input string name, input logic unknown, input string moment);
        if (unknown) begin
            unknown_outputs++;
            $display("unknown: register %s %s, at %0d ns", name, moment, $time);
        end
    endtask

    task automatic check_registers(input string moment);
        check_register("tick_sync", $isunknown(dut.tick_sync), moment);
        check_register("both_sync", $isunknown(dut.both_sync), moment);
        check_register("count", $isunknown(dut.count), moment);
        check_register("two_axis", $isunknown(dut.two_axis), moment);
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
        if (!$isunknown({power_on, wake, sample, busy, axis})) begin
            $display("the outputs were known before en fell, so the flops did not start unknown");
            $finish;
        end

        // EN LOW, NO CLOCK
        en = 1'b0;
        #1 check_outputs("once en is low, before any clock");
        check_registers("once en is low, before any clock");

        // EN LOW, CLOCK RUNNING, TICK AND BOTH STILL UNKNOWN
        #49 clk = 1'b0;
        clock_edges(3, "with en low and tick and both unknown");
        check_registers("with en low and tick and both unknown");
        tick = 1'b0;
        both = 1'b0;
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
