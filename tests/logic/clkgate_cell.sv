// ------------------------------------------------------------------------------------------------
// clkgate_cell.sv  The kit's sg13g2_lgcp_1 function, for netlist simulation
// ------------------------------------------------------------------------------------------------
module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);
    logic open;

    always_latch begin
        if (!CLK) open = GATE;
    end

    assign GCLK = CLK && open;
endmodule
