// Reset test of the sequencer: every flop starts unknown and en alone must clear it.
`timescale 1ns / 1ps

module sequencer_reset;

    logic clk, en, tick;
    logic power_on, wake, sample, busy;
    int unknown_outputs = 0;

    demtra_sequencer dut (.clk, .en, .tick, .power_on, .wake, .sample, .busy);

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
    endtask

    task automatic clock_edges(input int count, input string moment);
        repeat (count) begin
            #500 clk = 1;
            #1 check_outputs(moment);
            #499 clk = 0;
        end
    endtask

    initial begin
        // UNKNOWN START
        // Without unknown outputs here the test would prove nothing, so it stops short of its closing line.
        #50;
        if (!$isunknown({power_on, wake, sample, busy})) begin
            $display("the outputs were known before en fell, so the flops did not start unknown");
            $finish;
        end

        // EN LOW, NO CLOCK
        en = 1'b0;
        #1 check_outputs("once en is low, before any clock");

        // EN LOW, CLOCK RUNNING, TICK STILL UNKNOWN
        #49 clk = 1'b0;
        clock_edges(3, "with en low and tick unknown");
        tick = 1'b0;
        clock_edges(2, "with en low");

        // EN HIGH, IDLE
        #250 en = 1'b1;
        #1 check_outputs("once en is high");
        #249;
        clock_edges(4, "idle");

        // ONE FRAME
        tick = 1'b1;
        clock_edges(5, "after a tick");
        tick = 1'b0;
        clock_edges(55, "in the frame");

        // EN FALLING MID-FRAME
        tick = 1'b1;
        clock_edges(20, "in a second frame");
        #250 en = 1'b0;
        #1 check_outputs("once en fell mid-frame");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset test done");
        $finish;
    end

endmodule
