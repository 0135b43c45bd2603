// ------------------------------------------------------------------------------------------------
// settle_cosim.v  Tracking filter and fitted line for the settling run
// ------------------------------------------------------------------------------------------------
// One input and one output vector, each listed MSB first in the d_cosim element:
//   din  = {rst_n, ck_upd, tdc[7:0], eni}                       (11 bits)
//   dout = {e[3:0], word[19:0], n0, n1, n2, n3, n4}             (29 bits)
`timescale 1ps/1fs
module settle_cosim #(
    parameter int PRESET_C   = 3,
    parameter int PRESET_F   = 32,
    parameter int PRESET_KF  = 64,
    parameter int PRESET_NCS = 24,
    parameter int GAIN_SH    = 3
) (
    input  wire [10:0] din,
    output wire [28:0] dout
);
    wire [23:0] logic_out;
    wire        n0, n1, n2, n3, n4;

    track_cosim #(
        .PRESET_C(PRESET_C), .PRESET_F(PRESET_F), .PRESET_KF(PRESET_KF),
        .PRESET_NCS(PRESET_NCS), .GAIN_SH(GAIN_SH)
    ) u_logic (
        .din(din[10:1]), .dout(logic_out)
    );

    line_model u_line (
        .eni(din[0]), .word(logic_out[19:0]),
        .n0(n0), .n1(n1), .n2(n2), .n3(n3), .n4(n4)
    );

    assign dout = {logic_out, n0, n1, n2, n3, n4};
endmodule
