`timescale 1ns/1ps

module gleak_digital (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               wake,
    input  logic               y1,
    input  logic               y2,
    input  logic               bypass,
    output logic               en,
    output logic               rst_int,
    output logic               cal,
    output logic               dith,
    output logic               ready,
    output logic signed [11:0] k,
    output logic signed [12:0] offset,
    output logic signed [19:0] dout
);

    localparam int RESET_CLOCKS = 24;
    localparam int CAL_CLOCKS = 8192;
    localparam int UPDATE_START = 512;
    localparam int FILTER_WIDTH = 28;
    localparam int ACC_WIDTH = 18;
    localparam int ACC_MAX = 2 ** (ACC_WIDTH - 1) - 1;
    localparam int ACC_MIN = -(2 ** (ACC_WIDTH - 1));
    localparam int RAMP_WIDTH = 31;
    localparam int MEAN_WIDTH = 42;
    localparam int WORD_MAX = 2 ** 11 - 1;
    localparam int WORD_MIN = -(2 ** 11);
    localparam int OFFSET_MAX = 2 ** 12 - 1;
    localparam int OFFSET_MIN = -(2 ** 12);

    // nominal CAL imbalance Ccal (VREFP - VCM) / (Cs1 FS) at tt, LSB 2^-16
    localparam int CAL_INPUT = 365;

    // wake synchroniser
    // wake low clears en with no clock, so stopping clk as wake falls still powers
    // the blocks down; en then rises only on a clock edge and resets the sequence
    logic wake_rst_n;
    logic wake_meta;

    assign wake_rst_n = rst_n & wake;

    always_ff @(posedge clk or negedge wake_rst_n) begin
        if (!wake_rst_n) begin
            wake_meta <= 1'b0;
            en <= 1'b0;
        end else begin
            wake_meta <= 1'b1;
            en <= wake_meta;
        end
    end

    // dither source, free running so that every wake-up sees a new sequence
    logic [22:0] lfsr;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lfsr <= 23'h5a5a5a;
        else
            lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
    end

    // wake-up sequence
    logic [4:0] reset_count;
    logic [12:0] cal_count;
    logic cal_next;
    logic cal_last;

    assign cal_last = cal && cal_count == 13'(CAL_CLOCKS - 1);
    assign cal_next = (cal && !cal_last) || (!cal && !ready && reset_count == 5'(RESET_CLOCKS - 2));

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            reset_count <= '0;
            rst_int <= 1'b1;
            cal <= 1'b0;
            dith <= 1'b0;
            ready <= 1'b0;
            cal_count <= '0;
        end else begin
            if (rst_int)
                reset_count <= reset_count + 5'd1;
            if (reset_count == 5'(RESET_CLOCKS - 1))
                rst_int <= 1'b0;

            cal <= cal_next;
            dith <= cal_next & lfsr[22];
            if (cal)
                cal_count <= cal_count + 13'd1;
            if (cal_last)
                ready <= 1'b1;
        end
    end

    // decision history
    logic y1_0, y1_1;
    logic y2_0, y2_1, y2_2;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            {y1_0, y1_1} <= '0;
            {y2_0, y2_1, y2_2} <= '0;
        end else begin
            y1_0 <= y1;
            y1_1 <= y1_0;
            y2_0 <= y2;
            y2_1 <= y2_0;
            y2_2 <= y2_1;
        end
    end

    // cancellation and correction, LSB 2^-16
    logic signed [ACC_WIDTH-1:0] acc;
    logic signed [11:0] k_held;
    logic signed [19:0] y_sum;
    logic signed [19:0] correction;
    logic signed [19:0] y_corrected;

    assign k_held = acc[ACC_WIDTH-1 -: 12];
    assign k = bypass ? 12'sd0 : k_held;

    function automatic logic signed [19:0] unit(input logic bit_value);
        return bit_value ? 20'sd65536 : -20'sd65536;
    endfunction

    assign y_sum = unit(y1_1) + unit(y2_0) - unit(y2_1);
    assign correction = y2_2 ? 20'(k) : -20'(k);
    assign y_corrected = y_sum + correction;

    always_ff @(posedge clk or negedge en) begin
        if (!en)
            dout <= '0;
        else if (ready && !bypass)
            dout <= y_corrected - 20'(offset);
        else
            dout <= y_corrected;
    end

    // offset estimate, the mean of Yc over the second half of cal in a triangular window
    // Yc and not y1, because near zero loop input the leak holds y1's mean at zero and only
    // k z^-2 Y2 carries the input. ramp sums Yc and ramp_sum sums ramp; at the midpoint
    // 2048 ramp - ramp_sum turns the falling weights of the first half into rising ones, so
    // the weights run 0 to 2047 and 2048 down to 1 and add up to 2^22.
    logic window, midpoint;
    logic signed [RAMP_WIDTH-1:0] ramp, ramp_next;
    logic signed [MEAN_WIDTH-1:0] ramp_sum, ramp_sum_next;
    logic signed [MEAN_WIDTH-1:0] mean_rounded;
    logic signed [12:0] offset_held;

    assign window = cal && cal_count[12];
    assign midpoint = cal_count[11:0] == 12'h800;
    assign ramp_next = midpoint ? RAMP_WIDTH'(y_corrected) : ramp + RAMP_WIDTH'(y_corrected);
    assign ramp_sum_next = midpoint ? (MEAN_WIDTH'(ramp) <<< 11) - ramp_sum + MEAN_WIDTH'(y_corrected)
                                    : ramp_sum + MEAN_WIDTH'(ramp_next);
    assign mean_rounded = (ramp_sum_next + MEAN_WIDTH'(2 ** 21)) >>> 22;
    assign offset = bypass ? 13'sd0 : offset_held;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            ramp <= '0;
            ramp_sum <= '0;
            offset_held <= '0;
        end else begin
            if (window) begin
                ramp <= ramp_next;
                ramp_sum <= ramp_sum_next;
            end
            if (cal_last) begin
                if (mean_rounded - MEAN_WIDTH'(CAL_INPUT) > MEAN_WIDTH'(OFFSET_MAX))
                    offset_held <= 13'(OFFSET_MAX);
                else if (mean_rounded - MEAN_WIDTH'(CAL_INPUT) < MEAN_WIDTH'(OFFSET_MIN))
                    offset_held <= 13'(OFFSET_MIN);
                else
                    offset_held <= 13'(mean_rounded - MEAN_WIDTH'(CAL_INPUT));
            end
        end
    end

    // band-pass filters, LSB 2^-24
    // one high-pass section near 6.4 kHz and three low-pass sections near 25 kHz (13 kHz
    // together). A high-pass corner at 1.6 kHz let the slow pattern at the edges of the first
    // loop's dead zone, within 1 mV of zero loop input, bias k to either sign. Low-pass
    // sections near 52 kHz let the shaped stage-2 error, which follows E1, pull k below the
    // leak by up to 1.2e-3 at large loop inputs, and a single section leaves that error in
    // charge of both signs.
    logic signed [FILTER_WIDTH-1:0] error_in, error_dc, error_hp;
    logic signed [FILTER_WIDTH-1:0] error_lp1, error_lp2, error_lp3;
    logic signed [FILTER_WIDTH-1:0] ref_in, ref_dc, ref_hp;
    logic signed [FILTER_WIDTH-1:0] ref_lp1, ref_lp2, ref_lp3;

    assign error_in = FILTER_WIDTH'(y_corrected) <<< 8;
    assign ref_in = y2_2 ? (FILTER_WIDTH'(1) <<< 24) : -(FILTER_WIDTH'(1) <<< 24);
    assign error_hp = error_in - error_dc;
    assign ref_hp = ref_in - ref_dc;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            {error_dc, error_lp1, error_lp2, error_lp3} <= '0;
            {ref_dc, ref_lp1, ref_lp2, ref_lp3} <= '0;
        end else begin
            error_dc <= error_dc + (error_hp >>> 7);
            error_lp1 <= error_lp1 + ((error_hp - error_lp1) >>> 5);
            error_lp2 <= error_lp2 + ((error_lp1 - error_lp2) >>> 5);
            error_lp3 <= error_lp3 + ((error_lp2 - error_lp3) >>> 5);

            ref_dc <= ref_dc + (ref_hp >>> 7);
            ref_lp1 <= ref_lp1 + ((ref_hp - ref_lp1) >>> 5);
            ref_lp2 <= ref_lp2 + ((ref_lp1 - ref_lp2) >>> 5);
            ref_lp3 <= ref_lp3 + ((ref_lp2 - ref_lp3) >>> 5);
        end
    end

    // sign-sign update, LSB 2^-22
    // the step halves every 1024 clocks, 2^-14 from clock 512 of cal to 2^-21 at the end
    logic [2:0] step_level;
    logic signed [ACC_WIDTH-1:0] step;
    logic signed [ACC_WIDTH:0] acc_next;
    logic update;
    logic same_sign;

    assign step_level = cal_count[12:10];
    assign step = ACC_WIDTH'(256) >>> step_level;
    assign update = cal && !bypass && cal_count >= 13'(UPDATE_START);
    assign same_sign = error_lp3[FILTER_WIDTH-1] == ref_lp3[FILTER_WIDTH-1];
    assign acc_next = same_sign ? (ACC_WIDTH+1)'(acc) - (ACC_WIDTH+1)'(step)
                                : (ACC_WIDTH+1)'(acc) + (ACC_WIDTH+1)'(step);

    // saturate rather than wrap, so that a far leak parks k at full scale
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            acc <= '0;
        else if (update) begin
            if (acc_next > ACC_MAX)
                acc <= ACC_WIDTH'(ACC_MAX);
            else if (acc_next < ACC_MIN)
                acc <= ACC_WIDTH'(ACC_MIN);
            else
                acc <= acc_next[ACC_WIDTH-1:0];
        end
    end

endmodule
