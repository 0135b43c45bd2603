// ------------------------------------------------------------------------------------------------
// settle_watch.v  Settling run's logic and line with a lock flag
// ------------------------------------------------------------------------------------------------
// din and dout as settle_cosim's, with one more output bit below them: settled, set at a falling
// ck_upd edge once the last RUN readings, the preset edge's excepted, hold |e| <= 1 and the words
// set at their updates lie within SPREAD fine codes of joint code, the loop bench's rule for lock.
// The loop bench stops the settling run on it and judges the run's own readings afterwards.
`timescale 1ps/1fs
module settle_watch #(
    parameter int PRESET_C   = 3,
    parameter int PRESET_F   = 32,
    parameter int PRESET_KF  = 64,
    parameter int PRESET_NCS = 24,
    parameter int GAIN_SH    = 3,
    parameter int RUN        = 16,
    parameter int SPREAD     = 2
) (
    input  wire [10:0] din,
    output wire [29:0] dout
);
    wire [28:0] inner;
    wire        rst_n  = din[10];
    wire        ck_upd = din[9];
    wire signed [3:0] e = inner[28:25];
    wire [19:0] word   = inner[24:5];

    settle_cosim #(
        .PRESET_C(PRESET_C), .PRESET_F(PRESET_F), .PRESET_KF(PRESET_KF),
        .PRESET_NCS(PRESET_NCS), .GAIN_SH(GAIN_SH)
    ) u_settle (
        .din(din), .dout(inner)
    );

    // joint code
    wire       near = (e >= -4'sd1) && (e <= 4'sd1);
    integer    fine, joint, b;
    always @* begin
        fine = word[3] + 2 * word[4];
        for (b = 5; b < 20; b = b + 1)
            fine = fine + 4 * word[b];
        joint = word[2:0] * PRESET_NCS + fine;
    end

    // the filter's registered reading, judged with the word it leaves at the falling edge
    reg preset_edge, judge, settled;
    always @(posedge ck_upd or negedge rst_n)
        if (!rst_n) begin
            preset_edge <= 1'b1;
            judge       <= 1'b0;
        end else begin
            preset_edge <= 1'b0;
            judge       <= !preset_edge;
        end

    // the last RUN judged updates
    reg     ok_hist [0:RUN-1];
    integer joint_hist [0:RUN-1];
    integer filled, k, lo, hi;
    reg     all_near;
    always @(negedge ck_upd or negedge rst_n)
        if (!rst_n) begin
            filled  = 0;
            settled <= 1'b0;
        end else if (judge) begin
            for (k = RUN - 1; k > 0; k = k - 1) begin
                ok_hist[k]    = ok_hist[k - 1];
                joint_hist[k] = joint_hist[k - 1];
            end
            ok_hist[0]    = near;
            joint_hist[0] = joint;
            if (filled < RUN)
                filled = filled + 1;
            all_near = 1'b1;
            lo = joint;
            hi = joint;
            for (k = 0; k < RUN; k = k + 1)
                if (k < filled) begin
                    all_near = all_near && ok_hist[k];
                    if (joint_hist[k] < lo) lo = joint_hist[k];
                    if (joint_hist[k] > hi) hi = joint_hist[k];
                end
            if (filled >= RUN && all_near && hi - lo <= SPREAD)
                settled <= 1'b1;
        end

    assign dout = {inner, settled};
endmodule
