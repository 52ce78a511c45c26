// Frame sequencer: wakes the analog on each tick, strobes the samples and powers it down.
`timescale 1ns / 1ps

module demtra_sequencer #(
    parameter int SETTLE_CYCLES = 50,
    parameter int SAMPLE_CYCLES = 3,  // the third lets out recover from the host capacitor at ss_cold
    parameter int WAKE_CYCLES   = 10,
    parameter int AXIS_SETTLE   = 11  // the worst axis settle, 8.9 us at ss_cold, with 20% margin
) (
    input  logic clk,
    input  logic en,        // low clears everything at once, with no clock
    input  logic tick,      // asynchronous frame start
    input  logic both,      // asynchronous, read at the frame start
    output logic power_on,
    output logic wake,
    output logic sample,
    output logic busy,
    output logic axis
);

    localparam int SAMPLE_START = SETTLE_CYCLES;
    localparam int SAMPLE_END   = SETTLE_CYCLES + SAMPLE_CYCLES;
    localparam int FRAME_END    = SAMPLE_END + 1;
    localparam int AXIS_START   = SAMPLE_END + 1;
    localparam int Y_START      = AXIS_START + AXIS_SETTLE;
    localparam int Y_END        = Y_START + SAMPLE_CYCLES;
    localparam int Y_FRAME_END  = Y_END + 1;
    localparam int WIDTH        = $clog2(Y_FRAME_END + 1);

    // INPUT SYNCHRONISERS
    logic [2:0] tick_sync;
    logic [1:0] both_sync;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            tick_sync <= '0;
            both_sync <= '0;
        end else begin
            tick_sync <= {tick_sync[1:0], tick};
            both_sync <= {both_sync[0], both};
        end
    end

    wire start = tick_sync[1] && !tick_sync[2] && !busy;

    // FRAME COUNTER
    logic [WIDTH-1:0] count;
    logic             two_axis;

    wire [WIDTH-1:0] next = count + 1'b1;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            count    <= '0;
            two_axis <= 1'b0;
            busy     <= 1'b0;
            power_on <= 1'b0;
            wake     <= 1'b0;
            sample   <= 1'b0;
            axis     <= 1'b0;
        end else if (start) begin
            count    <= '0;
            two_axis <= both_sync[1];
            busy     <= 1'b1;
            power_on <= 1'b1;
            wake     <= 1'b1;
        end else if (busy) begin
            count  <= next;
            wake   <= (next < WAKE_CYCLES);
            sample <= (next >= SAMPLE_START && next < SAMPLE_END) ||
                      (two_axis && next >= Y_START && next < Y_END);
            axis   <= two_axis && next >= AXIS_START && next < Y_FRAME_END;

            // power_on falls one cycle after the last sample, so the host's hold edge sees a live amplifier
            if (next == (two_axis ? Y_FRAME_END : FRAME_END)) begin
                busy     <= 1'b0;
                power_on <= 1'b0;
            end
        end
    end

endmodule
