// picoskew_track: the tracking filter of the loop (architecture.md, Loop, step 4).
//
// At each ck_upd rising edge:
//   e   = popcount(tdc) - 4                       (-4 ... +4; bubbles decode by popcount)
//   e = 0: no update (the zero bin)
//   else acc <- sat(acc - g*e/Kf)                 g = 2^-gain_sh, Kf = preset_kf
//        then the hand-over, in the same update:
//        F < 8  and C > 0: C - 1, acc + Ncs
//        F > 55 and C < 7: C + 1, acc - Ncs       (Ncs = preset_ncs, in fine codes)
//   preset = 1: C <- preset_c, acc <- preset_f (fraction cleared); the reading is kept in e only.
// F is the integer part of acc. Nothing wraps: acc saturates at 0 and 63 + 15/16 after the step
// and again after the hand-over; C saturates at 0 and 7.
//
// Fixed-point formats
//   acc        10 bits unsigned, 6 integer + 4 fractional bits: F + n/16, 0 ... 63 + 15/16.
//   preset_kf  8 bits unsigned, 1 integer + 7 fractional bits: Kf = preset_kf / 128,
//              0 ... 1.99 TDC steps per fine code (the line's gain is 0.4 ... 0.6); LSB 1/128.
//              preset_kf = 0 is read as 1 (the smallest gain), so the divider never divides by 0.
//   preset_ncs 7 bits unsigned, whole fine codes (0 ... 127).
//   gain_sh    2 bits: g = 2^-gain_sh; the loop uses 2 (1/4) and 3 (1/8).
//   the step   |d| = round(|e| * 2^(11 - gain_sh) / preset_kf) in acc LSBs (1/16 fine code),
//              i.e. |e| * g / Kf fine codes rounded to the nearest 1/16, halves away from zero;
//              applied with the sign of -e.
//
// preset_kf, preset_ncs and gain_sh are read as they stand at each update: the register block
// that drives them holds them. The word register changes only on ck_upd; rst_n (asynchronous,
// active low) clears C, F, acc and e.
//
// Word (doc/blocks.md): word[2:0] = C binary; word[3] = F[0]; word[4] = F[1];
// word[5+i] = ((F >> 2) > i), i = 0 ... 14.
module picoskew_track (
    input  logic              ck_upd,
    input  logic              rst_n,
    input  logic [7:0]        tdc,
    input  logic              preset,
    input  logic [2:0]        preset_c,
    input  logic [5:0]        preset_f,
    input  logic [7:0]        preset_kf,
    input  logic [6:0]        preset_ncs,
    input  logic [1:0]        gain_sh,
    output logic [19:0]       word,
    output logic signed [3:0] e,
    output logic [2:0]        c,
    output logic [5:0]        f
);
    localparam int ACC_W = 10;              // 6.4 unsigned
    localparam logic signed [14:0] ACC_MAX = 15'sd1023;   // 63 + 15/16

    logic [ACC_W-1:0] acc_q, acc_d;
    logic [2:0]       c_q, c_d;
    logic signed [3:0] e_d;

    // Reading: the number of ones, less the middle of the chain.
    logic [3:0] ones;
    always_comb begin
        ones = 4'd0;
        for (int i = 0; i < 8; i++) ones = ones + {3'd0, tdc[i]};
    end
    assign e_d = $signed(ones) - 4'sd4;

    // Step magnitude |e| * 2^(11 - gain_sh) / Kf, rounded (14-bit numerator, 8-bit divisor;
    // wide enough for gain_sh = 0, so no setting wraps).
    logic        e_neg;
    logic [2:0]  e_mag;
    logic [13:0] num;
    logic [7:0]  kf;
    logic [13:0] step;
    assign e_neg = e_d[3];
    assign e_mag = e_neg ? 3'(4'd0 - e_d) : e_d[2:0];
    assign num   = {e_mag, 11'd0} >> gain_sh;        // |e| * 2^(11 - gain_sh)
    assign kf    = (preset_kf == 8'd0) ? 8'd1 : preset_kf;
    assign step  = (num + 14'(kf >> 1)) / 14'(kf);

    // acc - g*e/Kf, saturated; signed 15-bit arithmetic so nothing wraps.
    logic signed [14:0] acc1_raw, acc2_raw;
    logic [ACC_W-1:0]   acc1, acc2;
    logic [5:0]         f1;
    logic               hand_dn, hand_up;
    assign acc1_raw = e_neg ? $signed({5'd0, acc_q}) + $signed({1'b0, step})
                            : $signed({5'd0, acc_q}) - $signed({1'b0, step});
    assign acc1 = (acc1_raw < 15'sd0) ? '0 : (acc1_raw > ACC_MAX) ? ACC_W'(ACC_MAX) : acc1_raw[ACC_W-1:0];
    assign f1   = acc1[9:4];

    // Hand-over at the fixed thresholds: one word change, C by one, acc by Ncs the other way.
    assign hand_dn  = (f1 < 6'd8)  && (c_q > 3'd0);
    assign hand_up  = (f1 > 6'd55) && (c_q < 3'd7);
    assign acc2_raw = hand_dn ? $signed({5'd0, acc1}) + $signed({4'd0, preset_ncs, 4'd0})
                    : hand_up ? $signed({5'd0, acc1}) - $signed({4'd0, preset_ncs, 4'd0})
                    :           $signed({5'd0, acc1});
    assign acc2 = (acc2_raw < 15'sd0) ? '0 : (acc2_raw > ACC_MAX) ? ACC_W'(ACC_MAX) : acc2_raw[ACC_W-1:0];

    // Next state: preset first, then the zero bin (no update), then the step.
    always_comb begin
        if (preset) begin
            c_d   = preset_c;
            acc_d = {preset_f, 4'd0};
        end else if (e_d == 4'sd0) begin
            c_d   = c_q;
            acc_d = acc_q;
        end else begin
            c_d   = hand_dn ? c_q - 3'd1 : hand_up ? c_q + 3'd1 : c_q;
            acc_d = acc2;
        end
    end

    // Pre-decoded word of the next state: C binary, F as two binary units and a thermometer.
    logic [19:0] word_d;
    logic [5:0]  f_d;
    assign f_d = acc_d[9:4];
    assign word_d[2:0] = c_d;
    assign word_d[4:3] = f_d[1:0];
    genvar gi;
    generate
        for (gi = 0; gi < 15; gi++) begin : g_therm
            assign word_d[5+gi] = (f_d[5:2] > 4'(gi));
        end
    endgenerate

    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) begin
            acc_q <= '0;
            c_q   <= '0;
            word  <= '0;
            e     <= '0;
        end else begin
            acc_q <= acc_d;
            c_q   <= c_d;
            word  <= word_d;
            e     <= e_d;
        end
    end

    assign c = c_q;
    assign f = acc_q[9:4];
endmodule
