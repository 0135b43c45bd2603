// ------------------------------------------------------------------------------------------------
// picoskew_cdc_req.sv  Request with a payload by four-phase handshake
// ------------------------------------------------------------------------------------------------
//
// A request raised while the handshake is busy waits in pend and goes next; two waiting requests
// merge into one with the later payload. The destination acts on the rising edge of req only, so
// a reset of either side alone never makes a request. A request waits for as long as the
// destination's clock is stopped and is delivered on its first edges.
module picoskew_cdc_req #(
    parameter int W = 4
) (
    input  logic         ck_a,
    input  logic         rst_a_n,
    input  logic         send_a,
    input  logic [W-1:0] data_a,
    input  logic         ck_b,
    input  logic         rst_b_n,
    output logic         pulse_b,
    output logic [W-1:0] data_b
);
    logic         pend, req, ack, req_b, ack_a;
    logic [W-1:0] pend_data, hold;

    // source
    always_ff @(posedge ck_a or negedge rst_a_n) begin
        if (!rst_a_n) begin
            pend      <= 1'b0;
            pend_data <= '0;
            hold      <= '0;
            req       <= 1'b0;
        end else begin
            if (!req && !ack_a && (pend || send_a)) begin
                req  <= 1'b1;
                hold <= send_a ? data_a : pend_data;
                pend <= 1'b0;
            end else begin
                if (req && ack_a) req <= 1'b0;
                if (send_a) begin
                    pend      <= 1'b1;
                    pend_data <= data_a;
                end
            end
        end
    end

    picoskew_sync u_ack_sync (.ck(ck_a), .rst_n(rst_a_n), .d(ack), .q(ack_a));

    // destination
    picoskew_sync u_req_sync (.ck(ck_b), .rst_n(rst_b_n), .d(req), .q(req_b));

    always_ff @(posedge ck_b or negedge rst_b_n) begin
        if (!rst_b_n) begin
            ack     <= 1'b0;
            pulse_b <= 1'b0;
            data_b  <= '0;
        end else begin
            pulse_b <= req_b && !ack;
            if (req_b && !ack) data_b <= hold;
            ack <= req_b;
        end
    end
endmodule
