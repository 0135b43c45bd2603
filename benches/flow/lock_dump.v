// ------------------------------------------------------------------------------------------------
// lock_dump.v  VCD of picoskew_ctrl from its locked output's rise
// ------------------------------------------------------------------------------------------------
`timescale 1ps / 1ps
module lock_dump;
    initial begin
        @(posedge picoskew_ctrl.locked);
        $dumpfile("lock.vcd");
        $dumpvars(0, picoskew_ctrl);
    end
endmodule
