// Successive approximation register: one bit a clock, MSB first, on the plate switches of the array.
`timescale 1ns / 1ps

module demtra_sar (
    input  logic        clk,
    input  logic        en,             // low parks the array and clears the codes, with no clock
    input  logic        track_next,
    input  logic        hold_next,
    input  logic        convert_next,
    input  logic        convert_y,
    input  logic        convert_last,
    input  logic        decision,       // high keeps the bit under trial
    output logic        track,
    output logic        top_track,
    output logic        latch_en,
    output logic [13:0] vr_sel,
    output logic [13:0] gnd_sel,
    output logic [11:0] x_code,
    output logic [11:0] y_code,
    output logic        ready
);

    localparam int TERMINATION = 12;
    localparam int OFFSET      = 13;

    // SEARCH
    logic [11:0] code;
    logic [11:0] trial;             // one-hot, the bit under trial, zero outside a conversion
    logic        y_conversion;
    logic        last_conversion;
    logic [11:0] x_result;

    logic [11:0] decided;
    logic [11:0] code_next;
    logic [11:0] trial_next;

    wire finished = trial[0];

    always_comb begin
        decided    = decision ? code : code & ~trial;
        code_next  = code;
        trial_next = '0;
        if (convert_next) begin
            code_next  = 12'h800;
            trial_next = 12'h800;
        end else if (trial != '0) begin
            code_next  = decided | trial >> 1;
            trial_next = trial >> 1;
        end
    end

    // PLATES FOR THE COMING CLOCK
    // Parked is every plate at vr. The clock of the hold leaves every plate open, so that no
    // bottom plate is switched while an input switch may still conduct.
    logic [13:0] vr_next;
    logic [13:0] gnd_next;

    always_comb begin
        vr_next  = '1;
        gnd_next = '0;
        if (track_next) begin
            vr_next          = '0;
            gnd_next[OFFSET] = 1'b1;
        end else if (hold_next) begin
            vr_next = '0;
        end else if (trial_next != '0) begin
            vr_next               = {2'b00, code_next};
            gnd_next              = {2'b00, ~code_next};
            vr_next[OFFSET]       = 1'b1;
            gnd_next[TERMINATION] = 1'b1;
        end
    end

    // REGISTERS
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            code            <= '0;
            trial           <= '0;
            y_conversion    <= 1'b0;
            last_conversion <= 1'b0;
            x_result        <= '0;
            x_code          <= '0;
            y_code          <= '0;
            ready           <= 1'b0;
            track           <= 1'b0;
            top_track       <= 1'b0;
            latch_en        <= 1'b0;
            vr_sel          <= '1;
            gnd_sel         <= '0;
        end else begin
            code      <= code_next;
            trial     <= trial_next;
            track     <= track_next;
            top_track <= track_next;
            latch_en  <= trial_next != '0;
            vr_sel    <= vr_next;
            gnd_sel   <= gnd_next;
            ready     <= 1'b0;

            if (convert_next) begin
                y_conversion    <= convert_y;
                last_conversion <= convert_last;
            end

            // both codes load together at the end of the frame's last conversion
            if (finished) begin
                if (!y_conversion) begin
                    x_result <= decided;
                end
                if (last_conversion) begin
                    x_code <= y_conversion ? x_result : decided;
                    if (y_conversion) begin
                        y_code <= decided;
                    end
                    ready <= 1'b1;
                end
            end
        end
    end

endmodule
