// ------------------------------------------------------------------------------------------------
// settle_watch.v  Settling run's logic and line with a lock flag
// ------------------------------------------------------------------------------------------------
// din and dout as settle_cosim's, with one more output bit below them: settled, set at the first
// falling ck_upd edge after RUN readings in a row, the preset edge's excepted, hold |e| <= 1. The
// loop bench stops the settling run on it; the run's own readings are judged afterwards.
`timescale 1ps/1fs
module settle_watch #(
    parameter int PRESET_C   = 3,
    parameter int PRESET_F   = 32,
    parameter int PRESET_KF  = 64,
    parameter int PRESET_NCS = 24,
    parameter int GAIN_SH    = 3,
    parameter int RUN        = 16
) (
    input  wire [10:0] din,
    output wire [29:0] dout
);
    wire [28:0] inner;
    wire        rst_n  = din[10];
    wire        ck_upd = din[9];
    wire [7:0]  tdc    = din[8:1];

    settle_cosim #(
        .PRESET_C(PRESET_C), .PRESET_F(PRESET_F), .PRESET_KF(PRESET_KF),
        .PRESET_NCS(PRESET_NCS), .GAIN_SH(GAIN_SH)
    ) u_settle (
        .din(din), .dout(inner)
    );

    // readings in a row with |e| <= 1
    wire [3:0] ones = 4'(tdc[0]) + 4'(tdc[1]) + 4'(tdc[2]) + 4'(tdc[3])
                    + 4'(tdc[4]) + 4'(tdc[5]) + 4'(tdc[6]) + 4'(tdc[7]);
    wire       near = (ones >= 4'd3) && (ones <= 4'd5);
    reg        preset_edge;
    reg [7:0]  count;
    reg        settled;

    always @(posedge ck_upd or negedge rst_n)
        if (!rst_n) begin
            preset_edge <= 1'b1;
            count       <= 8'd0;
        end else begin
            preset_edge <= 1'b0;
            if (!preset_edge)
                count <= near ? ((count == 8'hff) ? count : count + 8'd1) : 8'd0;
        end

    always @(negedge ck_upd or negedge rst_n)
        if (!rst_n) settled <= 1'b0;
        else        settled <= settled || (count >= 8'(RUN));

    assign dout = {inner, settled};
endmodule
