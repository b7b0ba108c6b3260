`timescale 1ns/1ps

module logic_tb;

    localparam real HALF_PERIOD = 97.65625;
    localparam int RESET_CLOCKS = 24;
    localparam int CAL_LIMIT = 8192;
    localparam int WAKE_LIMIT = 9000;
    localparam int WINDOW_START = CAL_LIMIT / 2;
    localparam int WORD_MAX = 2047;
    localparam int WORD_MIN = -2048;
    localparam int OFFSET_MAX = 4095;
    localparam int OFFSET_MIN = -4096;

    // stimulus
    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic rst_n = 1'b1;
    logic wake = 1'b0;
    logic bypass = 1'b0;

    logic en, rst_int, cal, dith, ready;
    logic signed [11:0] k;
    logic signed [12:0] offset;
    logic signed [19:0] dout;
    logic y1, y2;

    real mu;
    integer seed;
    integer random_state;
    integer idle_clocks;
    integer bypass_arg;

    always #(HALF_PERIOD) if (clock_on) clk = ~clk;

    gleak_digital dut (
        .clk(clk), .rst_n(rst_n), .wake(wake), .y1(y1), .y2(y2), .bypass(bypass),
        .en(en), .rst_int(rst_int), .cal(cal), .dith(dith), .ready(ready),
        .k(k), .offset(offset), .dout(dout));

    gleak_model modulator (
        .VDD(1.8), .VSS(0.0), .VINP(0.9), .VINM(0.9), .VCM(0.9), .VCMI(0.5),
        .VREFP(1.3), .VREFN(0.5), .IBIAS(10e-6),
        .CLK(clk), .EN(en), .RST(rst_int), .CAL(cal), .DITH(dith),
        .Y1(y1), .Y2(y2));

    // failure log
    integer failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("check failed: %s at %0t ns", what, $time);
    endtask

    // unknown outputs from the assertion of rst_n on
    logic counting_unknowns = 1'b0;
    integer unknown_bits = 0;

    function automatic integer unknowns(input logic [48:0] bits);
        return $countbits(bits, 1'bx, 1'bz);
    endfunction

    always @(negedge clk)
        if (counting_unknowns)
            unknown_bits += unknowns({en, rst_int, cal, dith, ready, k, offset, dout});

    // clock index and the inputs that each rising edge takes
    integer cycle = 0;
    logic y1_taken [0:3];
    logic y2_taken [0:3];
    logic signed [11:0] k_taken [0:3];
    logic signed [12:0] offset_taken;
    logic ready_taken;

    // offset estimate recomputed here: Yc as dout takes it, weighted by a triangle over the
    // last half of cal
    integer cal_edges = 0;
    integer weight, y_taken;
    longint weighted = 0, offset_reference;

    always @(posedge clk) begin
        cycle++;
        for (int i = 3; i > 0; i--) begin
            y1_taken[i] = y1_taken[i-1];
            y2_taken[i] = y2_taken[i-1];
            k_taken[i] = k_taken[i-1];
        end
        y1_taken[0] = y1;
        y2_taken[0] = y2;
        k_taken[0] = k;
        offset_taken = offset;
        ready_taken = ready;

        if (!en) begin
            cal_edges = 0;
            weighted = 0;
        end else if (cal) begin
            if (cal_edges >= WINDOW_START) begin
                weight = cal_edges - WINDOW_START;
                if (weight >= WINDOW_START / 2)
                    weight = CAL_LIMIT - cal_edges;
                y_taken = level(y1_taken[2]) + level(y2_taken[1]) - level(y2_taken[2])
                          + (y2_taken[3] ? k_taken[0] : -k_taken[0]);
                weighted += longint'(weight) * y_taken;
            end
            if (cal_edges == CAL_LIMIT - 1) begin
                offset_reference = (weighted + 2 ** 21) >>> 22;
                offset_reference -= dut.CAL_INPUT;
                if (offset_reference > OFFSET_MAX) offset_reference = OFFSET_MAX;
                if (offset_reference < OFFSET_MIN) offset_reference = OFFSET_MIN;
            end
            cal_edges++;
        end
    end

    // wake-up sequence, read between edges
    logic awake = 1'b0;
    integer wake_cycle = -1, en_rise = -1, rst_fall = -1, cal_rise = -1, cal_fall = -1;
    integer ready_rise = -1;
    integer dither_high = 0, dither_clocks = 0;
    logic signed [11:0] k_final;
    logic signed [12:0] offset_final;
    logic en_before = 1'b0, rst_before = 1'b1, cal_before = 1'b0, ready_before = 1'b0;

    always @(negedge clk) if (awake) begin
        if (en && !en_before) begin
            if (en_rise >= 0)
                fail("en rose twice");
            en_rise = cycle;
        end
        if (!en && en_before)
            fail("en fell with wake high");
        if (!rst_int && rst_before) begin
            if (rst_fall >= 0)
                fail("rst_int fell twice");
            rst_fall = cycle;
        end
        if (rst_int && !rst_before)
            fail("rst_int rose with wake high");
        if (cal && !cal_before) begin
            if (cal_rise >= 0)
                fail("cal rose twice");
            cal_rise = cycle;
        end
        if (!cal && cal_before)
            cal_fall = cycle;
        if (ready && !ready_before) begin
            ready_rise = cycle;
            k_final = k;
            offset_final = offset;
            if (cal_fall < 0 || cal)
                fail("ready rose before cal fell");
        end
        if (!ready && ready_before)
            fail("ready fell with wake high");

        if (!en && (rst_int !== 1'b1 || cal !== 1'b0 || dith !== 1'b0 || ready !== 1'b0))
            fail("outputs not at rest before en");
        if (cal) begin
            dither_clocks++;
            dither_high += dith;
        end else if (dith !== 1'b0)
            fail("dith high outside cal");
        if (ready && k !== k_final)
            fail("k moved after ready");
        if (ready && offset !== offset_final)
            fail("offset moved after ready");
        if (!ready && offset !== 13'sd0)
            fail("offset away from 0 before ready");

        en_before = en;
        rst_before = rst_int;
        cal_before = cal;
        ready_before = ready;
    end

    // dout against the cancellation and correction computed here, two edges behind
    integer dout_misses = 0;
    integer bypass_misses = 0;
    integer dout_checked = 0;

    function automatic integer level(input logic bit_value);
        return bit_value ? 65536 : -65536;
    endfunction

    always @(negedge clk) if (awake && en && en_rise >= 0 && cycle >= en_rise + 4) begin
        integer y_sum, y_corrected;

        y_sum = level(y1_taken[2]) + level(y2_taken[1]) - level(y2_taken[2]);
        y_corrected = y_sum + (y2_taken[3] ? k_taken[0] : -k_taken[0]);
        if (ready_taken && !bypass)
            y_corrected -= offset_taken;
        dout_checked++;
        if (bypass) begin
            if (dout !== y_sum) begin
                if (bypass_misses < 4)
                    $display("dout %0d against Y %0d in bypass, clock %0d", dout, y_sum, cycle);
                bypass_misses++;
            end
            if (k !== 12'sd0)
                bypass_misses++;
        end else if (dout !== y_corrected) begin
            if (dout_misses < 4)
                $display("dout %0d against Yc %0d, clock %0d", dout, y_corrected, cycle);
            dout_misses++;
        end
    end

    task automatic clocks(input integer count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        real k_fs, tolerance, offset_expected;

        if (!$value$plusargs("mu=%f", mu))
            $fatal(1, "plusarg mu missing");
        if (!$value$plusargs("gleak_seed=%d", seed))
            $fatal(1, "plusarg gleak_seed missing");
        if (!$value$plusargs("bypass=%d", bypass_arg))
            bypass_arg = 0;
        bypass = bypass_arg != 0;
        // the first draws of $random follow the seed almost linearly
        random_state = seed;
        repeat (8) idle_clocks = $random(random_state);
        idle_clocks = 16 + ({idle_clocks} >> 8) % 2048;

        // reset with wake low, then idle clocks that move the dither sequence
        clocks(3);
        #40 rst_n = 1'b0;
        counting_unknowns = 1'b1;
        clocks(8);
        #40 rst_n = 1'b1;
        clocks(idle_clocks);
        if (en !== 1'b0 || rst_int !== 1'b1 || cal !== 1'b0 || ready !== 1'b0 || dith !== 1'b0)
            fail("outputs not at rest with wake low");

        // wake-up and calibration
        #61 wake = 1'b1;
        awake = 1'b1;
        wake_cycle = cycle;
        for (int i = 0; i < WAKE_LIMIT && !ready; i++)
            clocks(1);
        clocks(64);

        if (en_rise < 0 || en_rise > wake_cycle + 3)
            fail($sformatf("en rose %0d clocks after wake", en_rise - wake_cycle));
        if (rst_fall - en_rise != RESET_CLOCKS)
            fail($sformatf("rst_int held %0d clocks after en", rst_fall - en_rise));
        if (cal_rise < 0 || cal_rise > rst_fall - 1)
            fail($sformatf("cal rose %0d clocks before rst_int fell", rst_fall - cal_rise));
        if (cal_rise < 0 || cal_fall < 0)
            fail("cal did not rise and fall");
        else if (cal_fall - cal_rise > CAL_LIMIT)
            fail($sformatf("cal lasted %0d clocks", cal_fall - cal_rise));
        if (ready_rise < 0)
            fail("ready never rose");
        if (dither_clocks == 0 || dither_high < 0.4 * dither_clocks || dither_high > 0.6 * dither_clocks)
            fail($sformatf("dith high %0d of %0d clocks", dither_high, dither_clocks));
        if (dout_checked < CAL_LIMIT)
            fail($sformatf("dout checked on %0d clocks only", dout_checked));
        if (dout_misses > 0)
            fail($sformatf("dout differs from Yc on %0d clocks", dout_misses));
        if (bypass_misses > 0)
            fail($sformatf("dout differs from Y or k is not 0 on %0d clocks in bypass", bypass_misses));

        // offset: the arithmetic exactly, and the loop input less the nominal imbalance within
        // 0.3 mV, clamped to the word as the logic clamps it
        offset_expected = modulator.offset1 + modulator.cal_input - dut.CAL_INPUT / 65536.0;
        if (offset_expected > OFFSET_MAX / 65536.0) offset_expected = OFFSET_MAX / 65536.0;
        if (offset_expected < OFFSET_MIN / 65536.0) offset_expected = OFFSET_MIN / 65536.0;
        if (bypass) begin
            if (offset_final !== 13'sd0)
                fail($sformatf("offset %0d in bypass", offset_final));
        end else begin
            if (offset_final !== offset_reference)
                fail($sformatf("offset %0d against %0d recomputed", offset_final, offset_reference));
            if (offset_final / 65536.0 - offset_expected > 3.75e-4 || offset_expected - offset_final / 65536.0 > 3.75e-4)
                fail($sformatf("offset %.6f FS against %.6f FS", offset_final / 65536.0, offset_expected));
        end

        // clock stopped low, then wake falls: en must clear without a clock
        awake = 1'b0;
        @(negedge clk);
        clock_on = 1'b0;
        #500 wake = 1'b0;
        #20;
        if (en !== 1'b0)
            fail("en still high with clk stopped and wake low");
        if (unknowns({en, rst_int, cal, dith, ready, k, offset, dout}) != 0)
            fail("unknown outputs with clk stopped");
        #1000;
        if (en !== 1'b0)
            fail("en rose with clk stopped and wake low");

        // clock back with wake low
        clock_on = 1'b1;
        clocks(8);
        if (en !== 1'b0 || rst_int !== 1'b1 || cal !== 1'b0 || ready !== 1'b0)
            fail("outputs not at rest after wake fell");

        k_fs = k_final / 65536.0;
        tolerance = 0.25 * mu > 8e-4 ? 0.25 * mu : 8e-4;
        $display("mu = %g", mu);
        $display("seed = %0d", seed);
        $display("bypass = %0d", bypass);
        $display("idle_clocks = %0d", idle_clocks);
        $display("cal_clocks = %0d", cal_fall - cal_rise);
        $display("k_lsb = %0d", k_final);
        $display("k_fs = %.6e", k_fs);
        $display("offset_lsb = %0d", offset_final);
        $display("offset_expected_fs = %.6e", offset_expected);
        $display("landed = %0d", (k_fs - mu <= tolerance && mu - k_fs <= tolerance) ? 1 : 0);
        $display("sequence_failures = %0d", failures);
        $display("reset_unknowns = %0d", unknown_bits);
        $display("end of run");
        $finish;
    end

endmodule
