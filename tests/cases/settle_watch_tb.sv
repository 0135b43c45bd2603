// ------------------------------------------------------------------------------------------------
// settle_watch_tb.sv  Readings fed to the settling run's lock flag
// ------------------------------------------------------------------------------------------------
// +late=N: readings of +1 up to update N, then 0; +bad=M: a reading of -2 at update M (0: none).
// Each update prints its number, reading, joint code and the flag after the falling edge.
`timescale 1ps/1fs
module settle_watch_tb;
    reg         rst_n = 1'b1;
    reg         ck    = 1'b0;
    reg  [7:0]  tdc;
    wire [29:0] dout;
    integer     late, bad, n;

    settle_watch #(.PRESET_C(0), .PRESET_F(30), .PRESET_KF(57), .PRESET_NCS(20)) dut (
        .din({rst_n, ck, tdc, 1'b1}), .dout(dout)
    );

    initial begin
        if (!$value$plusargs("late=%d", late)) late = 30;
        if (!$value$plusargs("bad=%d", bad)) bad = 0;
        tdc = 8'h1f;
        #1000 rst_n = 1'b0;
        #2000 rst_n = 1'b1;
        for (n = 1; n <= 80; n = n + 1) begin
            tdc = (n == bad) ? 8'h03 : (n <= late) ? 8'h1f : 8'h0f;
            #5000 ck = 1'b1;
            #5000 ck = 1'b0;
            #1 $display("update %0d e %0d joint %0d settled %0d", n, $countones(tdc) - 4, dut.joint, dout[0]);
        end
        $finish;
    end
endmodule
