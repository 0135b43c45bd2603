// ------------------------------------------------------------------------------------------------
// replay_tb.sv  track_cosim driven by a loop run's recorded TDC bytes
// ------------------------------------------------------------------------------------------------
`timescale 1ns/1ps
module replay_tb #(
    parameter int PRESET_C   = 3,
    parameter int PRESET_F   = 32,
    parameter int PRESET_KF  = 64,
    parameter int PRESET_NCS = 24,
    parameter int GAIN_SH    = 3,
    parameter int ROWS       = 1
);
    logic        rst_n, ck_upd;
    logic [7:0]  tdc;
    logic [23:0] dout;
    logic [7:0]  readings [ROWS];
    string       path;

    track_cosim #(
        .PRESET_C(PRESET_C), .PRESET_F(PRESET_F), .PRESET_KF(PRESET_KF),
        .PRESET_NCS(PRESET_NCS), .GAIN_SH(GAIN_SH)
    ) u_logic (
        .din({rst_n, ck_upd, tdc}), .dout(dout)
    );

    // ngspice's shim starts every input at 0, so reset is asserted at time 0.
    // Edge k rises at 20 (k + 1) ns, and its byte is applied 15 ns before it.
    initial begin
        rst_n  = 1'b0;
        ck_upd = 1'b0;
        tdc    = 8'h00;

        if (!$value$plusargs("readings=%s", path))
            $fatal(1, "no +readings=FILE");
        $readmemh(path, readings);

        #5 rst_n = 1'b1;
        for (int k = 0; k < ROWS; k++) begin
            if ($isunknown(readings[k]))
                $fatal(1, "reading %0d is missing from %s", k, path);
            tdc = readings[k];
            #15 ck_upd = 1'b1;
            #2 $display("word %0d %05h", k, dout[19:0]);
            #3 ck_upd = 1'b0;
        end
        $display("done %0d", ROWS);
    end
endmodule
