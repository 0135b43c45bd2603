// ------------------------------------------------------------------------------------------------
// picoskew_cdc_bus.sv  Bus crossing by a continuous two-phase handshake
// ------------------------------------------------------------------------------------------------
//
// The source copies its bus into a holding register only while no transfer is in flight and then
// toggles req; the destination loads the holding register two of its edges after the toggle and
// answers with ack. The holding register is therefore still for the whole transfer, and the one
// timing exception is hold -> q_b, a path of at most one destination period. Transfers repeat for
// as long as both clocks run, so a reset of either side alone is mended by the next transfer.
module picoskew_cdc_bus #(
    parameter int           W     = 8,
    parameter logic [W-1:0] RESET = '0
) (
    input  logic         ck_a,
    input  logic         rst_a_n,
    input  logic [W-1:0] d_a,
    input  logic         ck_b,
    input  logic         rst_b_n,
    output logic [W-1:0] q_b
);
    logic [W-1:0] hold;
    logic         req, ack, req_b, ack_a;

    // source, clocked only to start a transfer
    logic ck_a_load;
    picoskew_clkgate u_gate_a (.ck(ck_a), .enable(req == ack_a), .gck(ck_a_load));

    always_ff @(posedge ck_a_load or negedge rst_a_n) begin
        if (!rst_a_n) begin
            hold <= RESET;
            req  <= 1'b0;
        end else begin
            hold <= d_a;
            req  <= !req;
        end
    end

    picoskew_sync u_ack_sync (.ck(ck_a), .rst_n(rst_a_n), .d(ack), .q(ack_a));

    // destination
    picoskew_sync u_req_sync (.ck(ck_b), .rst_n(rst_b_n), .d(req), .q(req_b));

    logic ck_b_load;
    picoskew_clkgate u_gate_b (.ck(ck_b), .enable(req_b != ack), .gck(ck_b_load));

    always_ff @(posedge ck_b_load or negedge rst_b_n) begin
        if (!rst_b_n) begin
            q_b <= RESET;
            ack <= 1'b0;
        end else begin
            q_b <= hold;
            ack <= req_b;
        end
    end
endmodule
