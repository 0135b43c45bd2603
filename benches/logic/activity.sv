// ------------------------------------------------------------------------------------------------
// activity.sv  VCD of picoskew_ctrl in lock, for the power flow
// ------------------------------------------------------------------------------------------------
module picoskew_activity;
    string path;

    // the dump opens 32 updates after lock and runs to the end of the simulation
    initial if ($value$plusargs("activity=%s", path)) begin
        @(posedge picoskew_ctrl.u_seq.locked);
        repeat (32) @(posedge picoskew_ctrl.ck_upd);
        $dumpfile(path);
        $dumpvars(0, picoskew_ctrl);
    end
endmodule
