// Frame sequencer: wakes the analog on each tick, strobes the samples, times the conversions and powers it down.
`timescale 1ns / 1ps

module demtra_sequencer #(
    parameter int SETTLE_CYCLES = 50,
    parameter int SAMPLE_CYCLES = 3,  // the third lets out recover from the host capacitor at ss_cold
    parameter int WAKE_CYCLES   = 10,
    parameter int AXIS_SETTLE   = 11, // the worst axis settle, 8.9 us at ss_cold, with 20% margin
    parameter int ADC_WAKE      = 40, // reference buffer and comparator bias, ten clocks ahead of the x sample
    parameter int BITS          = 12
) (
    input  logic clk,
    input  logic en,        // low clears everything at once, with no clock
    input  logic tick,      // asynchronous frame start
    input  logic both,      // asynchronous, read at the frame start
    input  logic adc,       // asynchronous, read at the frame start
    input  logic dark_raw,
    output logic power_on,
    output logic wake,
    output logic sample,
    output logic busy,
    output logic axis,
    output logic adc_on,
    output logic dark,
    output logic track_next,    // array commands for the coming clock
    output logic hold_next,
    output logic convert_next,
    output logic convert_y,
    output logic convert_last
);

    // ANALOG-ONLY FRAME
    localparam int SAMPLE_START = SETTLE_CYCLES;
    localparam int SAMPLE_END   = SETTLE_CYCLES + SAMPLE_CYCLES;
    localparam int FRAME_END    = SAMPLE_END + 1;
    localparam int AXIS_START   = SAMPLE_END + 1;
    localparam int Y_START      = AXIS_START + AXIS_SETTLE;
    localparam int Y_END        = Y_START + SAMPLE_CYCLES;
    localparam int Y_FRAME_END  = Y_END + 1;

    // CONVERTING FRAME
    // The y sample waits for one parking clock after the last x decision as well as for the axis.
    localparam int X_CONVERT          = SAMPLE_END + 1;
    localparam int X_PARK             = X_CONVERT + BITS;
    localparam int ADC_FRAME_END      = X_PARK + 1;
    localparam int ADC_Y_START        = Y_START > X_PARK + 1 ? Y_START : X_PARK + 1;
    localparam int ADC_Y_END          = ADC_Y_START + SAMPLE_CYCLES;
    localparam int Y_CONVERT          = ADC_Y_END + 1;
    localparam int ADC_Y_FRAME_END    = Y_CONVERT + BITS + 1;
    localparam int WIDTH              = $clog2(ADC_Y_FRAME_END + 1);

    // INPUT SYNCHRONISERS
    logic [2:0] tick_sync;
    logic [1:0] both_sync;
    logic [1:0] adc_sync;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            tick_sync <= '0;
            both_sync <= '0;
            adc_sync  <= '0;
        end else begin
            tick_sync <= {tick_sync[1:0], tick};
            both_sync <= {both_sync[0], both};
            adc_sync  <= {adc_sync[0], adc};
        end
    end

    wire start = tick_sync[1] && !tick_sync[2] && !busy;

    // FRAME COUNTER
    logic [WIDTH-1:0] count;
    logic             two_axis;
    logic             converting;

    wire [WIDTH-1:0] next = count + 1'b1;

    wire [WIDTH-1:0] frame_end = converting ? (two_axis ? WIDTH'(ADC_Y_FRAME_END) : WIDTH'(ADC_FRAME_END))
                                            : (two_axis ? WIDTH'(Y_FRAME_END) : WIDTH'(FRAME_END));
    wire [WIDTH-1:0] y_start   = converting ? WIDTH'(ADC_Y_START) : WIDTH'(Y_START);

    wire x_window = next >= SAMPLE_START && next < SAMPLE_END;
    wire y_window = two_axis && next >= y_start && next < y_start + SAMPLE_CYCLES;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            count      <= '0;
            two_axis   <= 1'b0;
            converting <= 1'b0;
            busy       <= 1'b0;
            power_on   <= 1'b0;
            wake       <= 1'b0;
            sample     <= 1'b0;
            axis       <= 1'b0;
            adc_on     <= 1'b0;
            dark       <= 1'b0;
        end else if (start) begin
            count      <= '0;
            two_axis   <= both_sync[1];
            converting <= adc_sync[1];
            busy       <= 1'b1;
            power_on   <= 1'b1;
            wake       <= 1'b1;
        end else if (busy) begin
            count  <= next;
            wake   <= (next < WAKE_CYCLES);
            sample <= x_window || y_window;
            axis   <= two_axis && next >= AXIS_START && next < frame_end;
            adc_on <= converting && next >= ADC_WAKE && next < frame_end;

            // dark_raw has been steady since the wake, so it is taken without a synchroniser
            if (next == SAMPLE_END) begin
                dark <= dark_raw;
            end

            // power_on falls one cycle after the last sample or decision, so the host's hold edge sees a live amplifier
            if (next == frame_end) begin
                busy     <= 1'b0;
                power_on <= 1'b0;
            end
        end
    end

    // ARRAY COMMANDS
    assign track_next   = busy && converting && (x_window || y_window);
    assign hold_next    = busy && converting && (next == SAMPLE_END || two_axis && next == ADC_Y_END);
    assign convert_next = busy && converting && (next == X_CONVERT || two_axis && next == Y_CONVERT);
    assign convert_y    = next == Y_CONVERT;
    assign convert_last = !two_axis || next == Y_CONVERT;

endmodule
