// track_cosim: picoskew_track inside ngspice's d_cosim (simulation="ivlng").
// One input vector and one output vector; d_cosim lists every vector MSB first, so the element
// reads  a<name> [rst_n ck_upd tdc7 ... tdc0] [e3 e2 e1 e0 w19 ... w0] <model>.
//   din  = {rst_n, ck_upd, tdc[7:0]}       (10 bits)
//   dout = {e[3:0] (two's complement), word[19:0]}   (24 bits)
// Preset codes and gains are parameters, set at compile time with iverilog -P track_cosim.NAME=V.
// Preset scheme: a flag, set by rst_n low and cleared by the first ck_upd edge after it, drives
// the filter's preset input, so that edge loads PRESET_C and PRESET_F; while the flag is set the
// output word is the preset word, so the line sees the preset codes from time 0 and the first
// update does not move them. PRESET_NCS and the gain feed the filter throughout; the wrapper forms
// g/K^f from PRESET_KF and GAIN_SH at elaboration, as the sequencer's divider does in step 3.
// e on dout is the registered reading, which the next edge applies.
// ngspice's shim writes 0 to every input at start, so rst_n is low at time 0.
`timescale 1ps/1ps
module track_cosim #(
    parameter int PRESET_C   = 3,    // coarse code at start, 0 ... 7
    parameter int PRESET_F   = 32,   // fine code at start, 0 ... 63
    parameter int PRESET_KF  = 64,   // K^f in 1/128 TDC step per fine code (64 = 0.5)
    parameter int PRESET_NCS = 24,   // N^cs, the coarse step in fine codes
    parameter int GAIN_SH    = 3     // g = 2^-GAIN_SH
) (
    input  wire [9:0]  din,
    output wire [23:0] dout
);
    wire        rst_n  = din[9];
    wire        ck_upd = din[8];
    wire [7:0]  tdc    = din[7:0];

    // g/K^f in Q2.8, round(2^(15 - GAIN_SH) / K^f code), as the sequencer's divider gives it
    localparam int KF_CODE = (PRESET_KF == 0) ? 1 : PRESET_KF;
    localparam int GKF_RAW = ((1 << (15 - GAIN_SH)) + KF_CODE / 2) / KF_CODE;
    localparam int GAIN_KF = (GKF_RAW > 1023) ? 1023 : GKF_RAW;

    wire [19:0]       word;
    wire signed [3:0] e;
    wire [2:0]        c;
    wire [5:0]        f;
    reg               pend;

    always @(posedge ck_upd or negedge rst_n)
        if (!rst_n) pend <= 1'b1;
        else        pend <= 1'b0;

    picoskew_track u_track (
        .ck_upd(ck_upd), .rst_n(rst_n), .tdc(tdc),
        .preset(pend), .freeze(1'b0), .preset_c(3'(PRESET_C)), .preset_f(6'(PRESET_F)),
        .gain_kf(10'(GAIN_KF)), .preset_ncs(7'(PRESET_NCS)),
        .word(word), .e(e), .c(c), .f(f)
    );

    // The preset word, in the format of doc/blocks.md.
    wire [5:0]  pf = 6'(PRESET_F);
    wire [19:0] preset_word;
    assign preset_word[2:0] = 3'(PRESET_C);
    assign preset_word[4:3] = pf[1:0];
    genvar i;
    generate
        for (i = 0; i < 15; i = i + 1) begin : g_pw
            assign preset_word[5+i] = (pf[5:2] > i);
        end
    endgenerate

    assign dout = pend ? {4'd0, preset_word} : {e, word};
endmodule
