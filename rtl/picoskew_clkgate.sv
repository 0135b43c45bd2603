// ------------------------------------------------------------------------------------------------
// picoskew_clkgate.sv  Clock gate for registers that seldom load
// ------------------------------------------------------------------------------------------------
//
// Synthesis takes the kit's latch-based gate sg13g2_lgcp_1 as it stands, so the flow never builds a
// gate from a loose latch and an AND. enable is sampled while ck is low and must settle before the
// rising edge, like the data of a flop.
module picoskew_clkgate (
    input  logic ck,
    input  logic enable,
    output logic gck
);
`ifdef SYNTHESIS
    sg13g2_lgcp_1 u_gate (.CLK(ck), .GATE(enable), .GCLK(gck));
`else
    logic open;

    always_latch begin
        if (!ck) open = enable;
    end

    assign gck = ck && open;
`endif
endmodule
