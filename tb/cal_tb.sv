`timescale 1ns/1ps

module cal_tb;

    localparam real PERIOD = 195.3125;
    localparam real PI = 3.14159265358979;
    localparam int WAKE_LIMIT = 8192 + 200;

    real vin_wake, amplitude, x, vinp, vinm, weight, weight_sum, weighted_sum;
    integer bypass_run, tone_clocks, tone_bin, settle_clocks, idle_clocks, hold_clocks;
    integer n, file, trace, cal_clocks, clocks_to_ready, random_state;
    string out_path, trace_path;
    logic clk, rst_n, wake, bypass;
    wire en, rst_int, cal, dith, ready, y1, y2;
    wire signed [11:0] k;
    wire signed [12:0] offset;
    wire signed [19:0] dout;

    gleak_model model (
        .VDD(1.8), .VSS(0.0), .VINP(vinp), .VINM(vinm), .VCM(0.9), .VCMI(0.5),
        .VREFP(1.3), .VREFN(0.5), .IBIAS(10.0e-6),
        .CLK(clk), .EN(en), .RST(rst_int), .CAL(cal), .DITH(dith), .Y1(y1), .Y2(y2));

    gleak_digital digital (
        .clk(clk), .rst_n(rst_n), .wake(wake), .y1(y1), .y2(y2), .bypass(bypass),
        .en(en), .rst_int(rst_int), .cal(cal), .dith(dith), .ready(ready), .k(k), .offset(offset),
        .dout(dout));

    initial begin
        clk = 1'b1;
        forever #(PERIOD / 2) clk = ~clk;
    end

    task automatic drive(input real value);
        vinp = 0.9 + value * 0.8 / 2;
        vinm = 0.9 - value * 0.8 / 2;
    endtask

    // count the clocks that cal is high, and trace k while it is
    always @(posedge clk)
        if (cal) begin
            cal_clocks += 1;
            if (trace != 0) $fdisplay(trace, "%0d", k);
        end

    initial begin
        if (!$value$plusargs("vin_wake=%f", vin_wake)) $fatal(1, "cal_tb: no +vin_wake=FS");
        if (!$value$plusargs("bypass=%d", bypass_run)) $fatal(1, "cal_tb: no +bypass=0|1");
        if (!$value$plusargs("tone_clocks=%d", tone_clocks)) tone_clocks = 0;
        if (!$value$plusargs("tone_bin=%d", tone_bin)) tone_bin = 127;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.5;
        if (!$value$plusargs("settle_clocks=%d", settle_clocks)) settle_clocks = 64;
        if (!$value$plusargs("idle_clocks=%d", idle_clocks)) begin
            // from the noise seed, as the logic bench draws them
            if (!$value$plusargs("gleak_seed=%d", random_state)) $fatal(1, "cal_tb: no +gleak_seed=N");
            repeat (8) idle_clocks = $random(random_state);
            idle_clocks = 16 + ({idle_clocks} >> 8) % 2048;
        end
        if (!$value$plusargs("hold_clocks=%d", hold_clocks)) hold_clocks = 0;
        if (tone_clocks > 0 && !$value$plusargs("out=%s", out_path))
            $fatal(1, "cal_tb: a tone run needs +out=FILE");

        trace = 0;
        if ($value$plusargs("k_trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0) $fatal(1, "cal_tb: cannot write %s", trace_path);
        end

        // power-down, then wake with the input away from common mode; the idle clocks
        // move the dither sequence, since the LFSR runs from rst_n
        cal_clocks = 0;
        bypass = bypass_run[0];
        drive(vin_wake);
        wake = 1'b0;
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (idle_clocks) @(posedge clk);
        #1 wake = 1'b1;

        clocks_to_ready = 0;
        while (!ready) begin
            @(posedge clk);
            clocks_to_ready += 1;
            if (clocks_to_ready > WAKE_LIMIT)
                $fatal(1, "cal_tb: ready still low after %0d clocks", WAKE_LIMIT);
        end

        $display("cal_clocks = %0d", cal_clocks);
        $display("idle_clocks = %0d", idle_clocks);
        $display("ready_clocks = %0d", clocks_to_ready);
        $display("k = %.7f", k / 65536.0);
        $display("offset = %.7f", offset / 65536.0);
        $display("loop_input = %.7f", model.cal_input + model.offset1);
        $display("mu = %.7f", model.v1_square_cal > 0 ? model.leak_v1_square_cal / model.v1_square_cal : -1.0);
        $display("mu_mean = %.7f", model.clocks_cal > 0 ? model.leak_sum_cal / model.clocks_cal : -1.0);
        $display("v1_peak_fs = %.5f", model.v1_peak_cal);
        $display("v2_peak_fs = %.5f", model.v2_peak_cal);
        if (trace != 0) $fclose(trace);

        // offset left at zero input, mean of dout over a triangular window so that the
        // shaped noise at the window's ends does not count
        if (hold_clocks > 0) begin
            drive(0.0);
            repeat (settle_clocks) @(posedge clk);
            weight_sum = 0.0;
            weighted_sum = 0.0;
            for (n = 0; n < hold_clocks; n++) begin
                @(posedge clk);
                weight = n < hold_clocks / 2 ? n + 1 : hold_clocks - n;
                weight_sum += weight;
                weighted_sum += weight * dout / 65536.0;
            end
            $display("residual_fs = %.8f", weighted_sum / weight_sum);
        end

        // tone, coherent in the record
        if (tone_clocks > 0) begin
            file = $fopen(out_path, "w");
            if (file == 0) $fatal(1, "cal_tb: cannot write %s", out_path);
            for (n = -settle_clocks; n < tone_clocks; n++) begin
                x = amplitude * $sin(2.0 * PI * tone_bin * n / tone_clocks);
                @(posedge clk);
                #1 drive(x);
                if (n >= 0) $fdisplay(file, "%0d", dout);
            end
            $fclose(file);
            $display("tone_clocks = %0d", tone_clocks);
        end
        $finish;
    end

endmodule
