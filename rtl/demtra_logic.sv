// Converter logic: the frame sequencer and the successive approximation register.
`timescale 1ns / 1ps

module demtra_logic #(
    parameter int SETTLE_CYCLES = 50,
    parameter int ADC_WAKE      = 40
) (
    input  logic        clk,
    input  logic        en,
    input  logic        tick,
    input  logic        both,
    input  logic        adc,
    input  logic        decision,
    input  logic        dark_raw,
    output logic        power_on,
    output logic        wake,
    output logic        sample,
    output logic        busy,
    output logic        axis,
    output logic        adc_on,
    output logic        track,
    output logic        top_track,
    output logic        latch_en,
    output logic [13:0] vr_sel,
    output logic [13:0] gnd_sel,
    output logic [11:0] x_code,
    output logic [11:0] y_code,
    output logic        ready,
    output logic        dark
);

    logic track_next;
    logic hold_next;
    logic convert_next;
    logic convert_y;
    logic convert_last;

    demtra_sequencer #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .ADC_WAKE(ADC_WAKE)
    ) sequencer (
        .clk, .en, .tick, .both, .adc, .dark_raw,
        .power_on, .wake, .sample, .busy, .axis, .adc_on, .dark,
        .track_next, .hold_next, .convert_next, .convert_y, .convert_last
    );

    demtra_sar sar (
        .clk, .en, .track_next, .hold_next, .convert_next, .convert_y, .convert_last, .decision,
        .track, .top_track, .latch_en, .vr_sel, .gnd_sel, .x_code, .y_code, .ready
    );

endmodule
