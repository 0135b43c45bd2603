// ------------------------------------------------------------------------------------------------
// picoskew_sync.sv  Two-flop synchroniser
// ------------------------------------------------------------------------------------------------
module picoskew_sync #(
    parameter int   W     = 1,
    parameter logic RESET = 1'b0
) (
    input  logic         ck,
    input  logic         rst_n,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);
    logic [W-1:0] meta;

    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n) begin
            meta <= {W{RESET}};
            q    <= {W{RESET}};
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule
