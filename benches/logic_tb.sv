// Testbench of demtra_logic against a clock-by-clock model of the frame and an ideal converter.
`timescale 1ns / 1ps

module logic_tb;

    // FRAME IN CLOCKS
    localparam int WAKE_END        = 10;
    localparam int ADC_WAKE        = 40;
    localparam int X_SAMPLE        = 50;
    localparam int X_HOLD          = 53;
    localparam int AXIS_START      = 54;
    localparam int Y_SAMPLE        = 65;
    localparam int X_FRAME_END     = 54;
    localparam int Y_FRAME_END     = 69;
    localparam int X_TRIAL         = 54;
    localparam int X_PARK          = 66;
    localparam int ADC_X_FRAME_END = 67;
    localparam int ADC_Y_SAMPLE    = 67;
    localparam int Y_HOLD          = 70;
    localparam int Y_TRIAL         = 71;
    localparam int Y_PARK          = 83;
    localparam int ADC_Y_FRAME_END = 84;
    localparam int SAMPLE_CYCLES   = 3;
    localparam int BITS            = 12;

    // DEVICE UNDER TEST
    logic        clk = 1'b0;
    logic        en = 1'b0;
    logic        tick = 1'b0;
    logic        both = 1'b0;
    logic        adc = 1'b0;
    logic        decision = 1'b0;
    logic        dark_raw = 1'b0;
    logic        power_on, wake, sample, busy, axis, adc_on, track, top_track, latch_en;
    logic [13:0] vr_sel, gnd_sel;
    logic [11:0] x_code, y_code;
    logic        ready, dark;

    demtra_logic dut (
        .clk, .en, .tick, .both, .adc, .decision, .dark_raw,
        .power_on, .wake, .sample, .busy, .axis, .adc_on, .track, .top_track, .latch_en,
        .vr_sel, .gnd_sel, .x_code, .y_code, .ready, .dark
    );

    always #500 clk = ~clk;

    int failures = 0;
    int printed = 0;

    task automatic fail(input string message);
        failures++;
        if (printed < 200) begin
            printed++;
            $display("failed: %s, at %0.1f us", message, $realtime/1000.0);
        end
    endtask

    // ANALOG SIDE
    // out carries x, or y once axis is high. The array holds out when top_track falls, and the
    // comparator decides on the latch edge from the held value and the plates, with their weights
    // in LSB: 2^k for the bits, 1 for the terminating unit and 2048 for the offset capacitor.
    real x_value = 0.0;
    real y_value = 0.0;
    real held = 0.0;
    int  latches = 0;

    always @(negedge top_track) begin
        held = axis ? y_value : x_value;
    end

    always @(negedge clk) begin
        if (latch_en === 1'b1) begin
            int weight;
            logic open_plate;
            weight = 0;
            open_plate = 1'b0;
            for (int k = 0; k < 14; k++) begin
                if (vr_sel[k] === gnd_sel[k] || $isunknown(vr_sel[k]) || $isunknown(gnd_sel[k])) begin
                    open_plate = 1'b1;
                end
                if (vr_sel[k] === 1'b1) begin
                    weight += k < BITS ? 1 << k : (k == BITS ? 1 : 2048);
                end
            end
            if (open_plate || track !== 1'b0 || top_track !== 1'b0) begin
                fail($sformatf("latch with the array not in a conversion state (vr_sel %b, gnd_sel %b, track %b)",
                               vr_sel, gnd_sel, track));
                decision <= #50 1'bx;
            end else begin
                decision <= #50 (held + 2048.0 > weight);
            end
            latches++;
        end
    end

    // IDEAL CONVERTER
    function automatic logic [11:0] ideal(input real value);
        if (value <= 0.0) return 12'd0;
        if (value > 4095.0) return 12'd4095;
        return 12'(int'($ceil(value)) - 1);
    endfunction

    // MODEL
    // Frame state after each rising edge, from the timing of the frames alone.
    logic [2:0]  model_tick;
    logic [1:0]  model_both;
    logic [1:0]  model_adc;
    logic        model_busy;
    logic        model_two;
    logic        model_convert;
    int          model_count;
    logic [11:0] model_x_code;
    logic [11:0] model_y_code;
    logic        model_dark;
    logic [11:0] frame_x;
    logic [11:0] frame_y;
    real         frame_start;

    task automatic model_clear();
        model_tick    = '0;
        model_both    = '0;
        model_adc     = '0;
        model_busy    = 1'b0;
        model_two     = 1'b0;
        model_convert = 1'b0;
        model_count   = 0;
        model_x_code  = '0;
        model_y_code  = '0;
        model_dark    = 1'b0;
    endtask

    function automatic int frame_end();
        if (model_convert) return model_two ? ADC_Y_FRAME_END : ADC_X_FRAME_END;
        return model_two ? Y_FRAME_END : X_FRAME_END;
    endfunction

    always @(negedge en) begin
        model_clear();
    end

    always @(posedge clk) begin
        if (en) begin
            if (model_tick[1] && !model_tick[2] && !model_busy) begin
                model_busy    = 1'b1;
                model_count   = 0;
                model_two     = model_both[1];
                model_convert = model_adc[1];
                frame_x       = ideal(x_value);
                frame_y       = ideal(y_value);
                frame_start   = $realtime;
            end else if (model_busy) begin
                model_count++;
                if (model_count == X_HOLD) begin
                    model_dark = dark_raw;
                end
                if (model_convert && model_count == (model_two ? Y_PARK : X_PARK)) begin
                    model_x_code = frame_x;
                    if (model_two) begin
                        model_y_code = frame_y;
                    end
                end
                if (model_count == frame_end()) begin
                    model_busy = 1'b0;
                end
            end
            model_tick = {model_tick[1:0], tick};
            model_both = {model_both[0], both};
            model_adc  = {model_adc[0], adc};
        end
    end

    // EXPECTED OUTPUTS
    typedef struct packed {
        logic        power_on, wake, sample, busy, axis, adc_on, track, top_track, latch_en;
        logic [13:0] vr_sel, gnd_sel;
        logic [11:0] x_code, y_code;
        logic        ready, dark;
    } outputs_t;

    // The array during a conversion: bits above the trial as decided, the trial bit at vr.
    // Result: vr_sel then gnd_sel.
    function automatic logic [27:0] trial_plates(input logic [11:0] code, input int trial);
        logic [11:0] bits;
        int bit_index;
        bit_index = BITS - 1 - trial;
        bits = (code >> bit_index << bit_index) | 12'(1) << bit_index;
        return {2'b10, bits, 2'b01, ~bits};
    endfunction

    function automatic outputs_t expected_outputs();
        outputs_t expected;
        int c;
        logic x_sample, y_sample;
        c = model_count;
        expected = '0;
        expected.vr_sel = '1;
        expected.x_code = model_x_code;
        expected.y_code = model_y_code;
        expected.dark   = model_dark;
        if (!model_busy) return expected;

        expected.power_on = 1'b1;
        expected.busy     = 1'b1;
        expected.wake     = c < WAKE_END;
        expected.axis     = model_two && c >= AXIS_START;
        x_sample = c >= X_SAMPLE && c < X_SAMPLE + SAMPLE_CYCLES;
        y_sample = model_two && c >= (model_convert ? ADC_Y_SAMPLE : Y_SAMPLE)
                   && c < (model_convert ? ADC_Y_SAMPLE : Y_SAMPLE) + SAMPLE_CYCLES;
        expected.sample = x_sample || y_sample;
        if (!model_convert) return expected;

        expected.adc_on    = c >= ADC_WAKE;
        expected.track     = expected.sample;
        expected.top_track = expected.sample;
        expected.latch_en  = (c >= X_TRIAL && c < X_PARK) || (model_two && c >= Y_TRIAL && c < Y_PARK);
        expected.ready     = c == (model_two ? Y_PARK : X_PARK);
        if (expected.track) begin
            expected.vr_sel  = '0;
            expected.gnd_sel = 14'b10_0000_0000_0000;
        end else if (c == X_HOLD || (model_two && c == Y_HOLD)) begin
            expected.vr_sel = '0;
        end else if (c >= X_TRIAL && c < X_PARK) begin
            {expected.vr_sel, expected.gnd_sel} = trial_plates(frame_x, c - X_TRIAL);
        end else if (model_two && c >= Y_TRIAL && c < Y_PARK) begin
            {expected.vr_sel, expected.gnd_sel} = trial_plates(frame_y, c - Y_TRIAL);
        end
        return expected;
    endfunction

    // COMPARISON
    task automatic compare(input string moment);
        outputs_t expected;
        outputs_t actual;
        string where;
        expected = expected_outputs();
        actual = {power_on, wake, sample, busy, axis, adc_on, track, top_track, latch_en,
                  vr_sel, gnd_sel, x_code, y_code, ready, dark};
        if (model_busy) begin
            string kind;
            kind = model_two ? "two-axis" : "x-only";
            if (model_convert) kind = {"converting ", kind};
            where = $sformatf("clock %0d of the %s frame from %0.1f us", model_count, kind, frame_start/1000.0);
        end else begin
            where = "idle";
        end
        where = {where, moment};
        `define COMPARE(name) \
            if (actual.name !== expected.name) \
                fail($sformatf("%s is %0h, expected %0h (%s)", `"name`", actual.name, expected.name, where));
        `COMPARE(power_on)
        `COMPARE(wake)
        `COMPARE(sample)
        `COMPARE(busy)
        `COMPARE(axis)
        `COMPARE(adc_on)
        `COMPARE(track)
        `COMPARE(top_track)
        `COMPARE(latch_en)
        `COMPARE(vr_sel)
        `COMPARE(gnd_sel)
        `COMPARE(x_code)
        `COMPARE(y_code)
        `COMPARE(ready)
        `COMPARE(dark)
        `undef COMPARE

        // the array never connects a plate to two things at once
        for (int k = 0; k < 13; k++) begin
            if (int'(vr_sel[k]) + int'(gnd_sel[k]) + int'(track) > 1) begin
                fail($sformatf("plate %0d has more than one switch closed (%s)", k, where));
            end
        end
        if (vr_sel[13] && gnd_sel[13]) begin
            fail($sformatf("plate 13 has both switches closed (%s)", where));
        end
    endtask

    always @(posedge clk) begin
        #1 compare("");
    end

    always @(negedge en) begin
        #1 compare(", en low");
    end

    // COVERAGE
    int conversions_x = 0;
    int conversions_y = 0;
    int conversions_x_only = 0;
    int analog_frames = 0;
    int ignored_ticks = 0;
    int cuts_in_x = 0;
    int cuts_in_y = 0;
    int dark_highs = 0;
    int dark_lows = 0;
    int mode_changes = 0;

    always @(posedge clk) begin
        #2;
        if (model_busy && model_convert && model_count == X_PARK) begin
            if (model_two) conversions_x++;
            else conversions_x_only++;
        end
        if (model_busy && model_convert && model_two && model_count == Y_PARK) conversions_y++;
        if (model_busy && !model_convert && model_count == X_HOLD) analog_frames++;
        if (model_busy && model_count == X_HOLD) begin
            if (model_dark) dark_highs++;
            else dark_lows++;
        end
        if (model_busy && model_tick[1] && !model_tick[2]) ignored_ticks++;
    end

    // The model clears on the same edge of en, so the frame it was in is kept here.
    logic converting_before_cut = 1'b0;
    int   cut_count = 0;
    logic cut_two = 1'b0;

    always @(posedge clk) begin
        #3;
        converting_before_cut = model_busy && model_convert;
        cut_count = model_count;
        cut_two = model_two;
    end

    always @(negedge en) begin
        if (converting_before_cut && cut_count >= X_TRIAL && cut_count < X_PARK) cuts_in_x++;
        if (converting_before_cut && cut_two && cut_count >= Y_TRIAL && cut_count < Y_PARK) cuts_in_y++;
    end

    // STIMULUS
    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Inputs move 200 ns after a falling edge, clear of every rising edge.
    task automatic settle_inputs();
        @(negedge clk);
        #200;
    endtask

    task automatic until_idle();
        int limit;
        limit = 0;
        while (model_busy && limit < 200) begin
            @(negedge clk);
            limit++;
        end
        clocks(3);
    endtask

    // One frame: the mode and the analog values are set while idle, then a tick of four clocks.
    // An extra tick, when asked, rises at the given clock of the frame.
    task automatic frame(input real x, input real y, input logic two, input logic convert,
                         input logic dark_level, input int extra_tick = -1);
        settle_inputs();
        x_value  = x;
        y_value  = y;
        both     = two;
        adc      = convert;
        dark_raw = dark_level;
        clocks(2);
        #200 tick = 1'b1;
        clocks(4);
        #200 tick = 1'b0;
        if (extra_tick >= 0) begin
            while (model_busy && model_count < extra_tick) @(negedge clk);
            #200 tick = 1'b1;
            clocks(4);
            #200 tick = 1'b0;
        end
        until_idle();
    endtask

    // A frame whose mode inputs and dark_raw all change at the given clock, after the start.
    task automatic frame_with_changes(input real x, input real y, input logic two, input logic convert,
                                      input int change_at);
        settle_inputs();
        x_value  = x;
        y_value  = y;
        both     = two;
        adc      = convert;
        dark_raw = 1'b0;
        clocks(2);
        #200 tick = 1'b1;
        clocks(4);
        #200 tick = 1'b0;
        while (model_busy && model_count < change_at) @(negedge clk);
        #200;
        both     = !two;
        adc      = !convert;
        dark_raw = 1'b1;
        mode_changes++;
        until_idle();
    endtask

    // A converting frame cut by en at the given clock, then one clock of en low.
    task automatic cut_frame(input real x, input real y, input int cut_at);
        settle_inputs();
        x_value = x;
        y_value = y;
        both    = 1'b1;
        adc     = 1'b1;
        clocks(2);
        #200 tick = 1'b1;
        clocks(4);
        #200 tick = 1'b0;
        while (model_busy && model_count < cut_at) @(negedge clk);
        #300 en = 1'b0;
        clocks(2);
        #200 en = 1'b1;
        clocks(3);
    endtask

    // HELD VALUES
    // Each bit's thresholds from both sides: 2^k and 4096 - 2^k, a quarter LSB off, plus both ends.
    real values[$];

    initial begin
        for (int k = 0; k < BITS; k++) begin
            values.push_back((1 << k) - 0.25);
            values.push_back((1 << k) + 0.25);
            values.push_back(4096 - (1 << k) - 0.25);
            values.push_back(4096 - (1 << k) + 0.25);
        end
        values.push_back(-40.0);
        values.push_back(0.25);
        values.push_back(2047.75);
        values.push_back(2048.25);
        values.push_back(4095.75);
        values.push_back(4150.0);
    end

    // A stimulus that waits forever ends the run here, without its closing line.
    initial begin
        repeat (100000) @(posedge clk);
        $display("the stimulus did not end within 100000 clocks");
        $finish;
    end

    initial begin
        model_clear();

        // RESET
        clocks(3);
        #200 en = 1'b1;
        clocks(3);

        // ANALOG-ONLY FRAMES
        frame(1000.5, 3000.5, 1'b0, 1'b0, 1'b1);
        frame(1100.5, 3100.5, 1'b1, 1'b0, 1'b0);
        frame(1200.5, 3200.5, 1'b1, 1'b0, 1'b1, 60);
        frame(1300.5, 3300.5, 1'b0, 1'b0, 1'b0, 51);

        // CODES, EACH VALUE ON BOTH AXES
        foreach (values[i]) begin
            frame(values[i], values[(i + 7) % values.size()], 1'b1, 1'b1, i % 3 == 0);
        end

        // X-ONLY CONVERSIONS
        frame(511.75, 100.0, 1'b0, 1'b1, 1'b1);
        frame(3584.25, 200.0, 1'b0, 1'b1, 1'b0, 60);
        frame(64.25, 300.0, 1'b1, 1'b1, 1'b0, 75);
        frame(63.75, 400.0, 1'b0, 1'b1, 1'b1);

        // MODE CHANGES BETWEEN AND WITHIN FRAMES
        frame_with_changes(1500.25, 2500.75, 1'b1, 1'b1, 20);
        frame_with_changes(1600.25, 2600.75, 1'b0, 1'b0, 50);
        frame_with_changes(1700.25, 2700.75, 1'b1, 1'b0, 60);
        frame_with_changes(1800.25, 2800.75, 1'b0, 1'b1, 5);
        frame(1900.25, 2900.75, 1'b0, 1'b1, 1'b0);
        frame(2000.25, 3000.75, 1'b1, 1'b1, 1'b1);

        // EN FALLING MID-CONVERSION
        cut_frame(2100.25, 3100.75, 58);
        frame(2200.25, 3200.75, 1'b1, 1'b1, 1'b0);
        cut_frame(2300.25, 3300.75, 76);
        frame(2400.25, 3400.75, 1'b1, 1'b1, 1'b1);

        // CASES THAT MUST HAVE HAPPENED
        if (conversions_x < values.size()) fail($sformatf("unproven: %0d x conversions in two-axis frames", conversions_x));
        if (conversions_y < values.size()) fail($sformatf("unproven: %0d y conversions", conversions_y));
        if (conversions_x_only < 3) fail($sformatf("unproven: %0d x-only conversions", conversions_x_only));
        if (analog_frames < 4) fail($sformatf("unproven: %0d analog-only frames", analog_frames));
        if (ignored_ticks < 3) fail($sformatf("unproven: %0d ticks while busy", ignored_ticks));
        if (cuts_in_x < 1) fail("unproven: en never fell during an x conversion");
        if (cuts_in_y < 1) fail("unproven: en never fell during a y conversion");
        if (dark_highs < 3 || dark_lows < 3) fail("unproven: dark was not latched both high and low");
        if (mode_changes < 4) fail("unproven: the mode inputs did not change inside frames");

        $display("conversions = %0d", conversions_x + conversions_y + conversions_x_only);
        $display("latches = %0d", latches);
        $display("failures = %0d", failures);
        $display("logic testbench done");
        $finish;
    end

endmodule
