// ------------------------------------------------------------------------------------------------
// picoskew_track.sv  Tracking filter and word register
// ------------------------------------------------------------------------------------------------
//
// The reading is registered at one ck_upd edge (e) and applied at the next, so the update path
// holds a small multiply by gain_kf and no divide. A zero reading makes no update, and a hand-over
// only follows a step.
//
// Fixed-point formats
//   acc      10 bits unsigned, 6.4: F + n/16, 0 ... 63 + 15/16
//   gain_kf  10 bits unsigned, 2.8: g/K^f in fine codes per TDC step, LSB 1/256
//   step     round(|e| * gain_kf / 16) acc LSBs, halves up, applied against the sign of e
//
// Word: word[2:0] = C, word[4:3] = F[1:0], word[5+i] = (F[5:2] > i), i = 0 ... 14.
module picoskew_track (
    input  logic              ck_upd,
    input  logic              rst_n,
    input  logic [7:0]        tdc,
    input  logic              preset,
    input  logic              freeze,
    input  logic [2:0]        preset_c,
    input  logic [5:0]        preset_f,
    input  logic [9:0]        gain_kf,
    input  logic [6:0]        preset_ncs,
    output logic [19:0]       word,
    output logic signed [3:0] e,
    output logic [2:0]        c,
    output logic [5:0]        f
);
    localparam int ACC_W = 10;
    localparam logic signed [14:0] ACC_MAX = 15'sd1023;

    logic [ACC_W-1:0] acc_q, acc_d;
    logic [2:0]       c_q, c_d;

    // reading of this edge, registered
    logic [3:0]        ones;
    logic signed [3:0] e_d;
    always_comb begin
        ones = 4'd0;
        for (int i = 0; i < 8; i++) ones = ones + {3'd0, tdc[i]};
    end
    assign e_d = $signed(ones) - 4'sd4;

    // step from the registered reading
    logic        e_neg;
    logic [2:0]  e_mag;
    logic [12:0] product;
    logic [8:0]  step;
    assign e_neg   = e[3];
    assign e_mag   = e_neg ? 3'(4'd0 - e) : e[2:0];
    assign product = e_mag * gain_kf;
    assign step    = 9'((product + 13'd8) >> 4);

    // saturating step
    logic signed [14:0] acc1_raw, acc2_raw;
    logic [ACC_W-1:0]   acc1, acc2;
    logic [5:0]         f1;
    logic               hand_dn, hand_up;
    assign acc1_raw = e_neg ? $signed({5'd0, acc_q}) + $signed({6'd0, step})
                            : $signed({5'd0, acc_q}) - $signed({6'd0, step});
    assign acc1 = (acc1_raw < 15'sd0) ? '0 : (acc1_raw > ACC_MAX) ? ACC_W'(ACC_MAX) : acc1_raw[ACC_W-1:0];
    assign f1   = acc1[9:4];

    // hand-over: C by one, acc by N^cs the other way, in one word
    assign hand_dn  = (f1 < 6'd8)  && (c_q > 3'd0);
    assign hand_up  = (f1 > 6'd55) && (c_q < 3'd7);
    assign acc2_raw = hand_dn ? $signed({5'd0, acc1}) + $signed({4'd0, preset_ncs, 4'd0})
                    : hand_up ? $signed({5'd0, acc1}) - $signed({4'd0, preset_ncs, 4'd0})
                    :           $signed({5'd0, acc1});
    assign acc2 = (acc2_raw < 15'sd0) ? '0 : (acc2_raw > ACC_MAX) ? ACC_W'(ACC_MAX) : acc2_raw[ACC_W-1:0];

    // next state: preset, else hold or the zero bin, else the step
    always_comb begin
        if (preset) begin
            c_d   = preset_c;
            acc_d = {preset_f, 4'd0};
        end else if (freeze || e == 4'sd0) begin
            c_d   = c_q;
            acc_d = acc_q;
        end else begin
            c_d   = hand_dn ? c_q - 3'd1 : hand_up ? c_q + 3'd1 : c_q;
            acc_d = acc2;
        end
    end

    // pre-decoded word of the next state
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
