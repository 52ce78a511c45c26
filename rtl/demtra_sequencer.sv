// Frame sequencer: wakes the analog on each tick, strobes the sample and powers it down.
`timescale 1ns / 1ps

module demtra_sequencer #(
    parameter int SETTLE_CYCLES = 50,
    parameter int SAMPLE_CYCLES = 3,  // the third lets out recover from the host capacitor at ss_cold
    parameter int WAKE_CYCLES   = 10
) (
    input  logic clk,
    input  logic en,        // low clears everything at once, with no clock
    input  logic tick,      // asynchronous frame start
    output logic power_on,
    output logic wake,
    output logic sample,
    output logic busy
);

    localparam int SAMPLE_START = SETTLE_CYCLES;
    localparam int SAMPLE_END   = SETTLE_CYCLES + SAMPLE_CYCLES;
    localparam int FRAME_END    = SAMPLE_END + 1;
    localparam int WIDTH        = $clog2(FRAME_END + 1);

    // TICK SYNCHRONISER
    logic [2:0] tick_sync;

    always_ff @(posedge clk or negedge en) begin
        if (!en) tick_sync <= '0;
        else     tick_sync <= {tick_sync[1:0], tick};
    end

    wire start = tick_sync[1] && !tick_sync[2] && !busy;

    // FRAME COUNTER
    logic [WIDTH-1:0] count;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            count    <= '0;
            busy     <= 1'b0;
            power_on <= 1'b0;
            wake     <= 1'b0;
            sample   <= 1'b0;
        end else if (start) begin
            count    <= '0;
            busy     <= 1'b1;
            power_on <= 1'b1;
            wake     <= 1'b1;
        end else if (busy) begin
            count  <= count + 1'b1;
            wake   <= (count + 1 < WAKE_CYCLES);
            sample <= (count + 1 >= SAMPLE_START) && (count + 1 < SAMPLE_END);

            // power_on falls one cycle after sample, so the host's hold edge sees a live amplifier
            if (count + 1 == FRAME_END) begin
                busy     <= 1'b0;
                power_on <= 1'b0;
            end
        end
    end

endmodule
