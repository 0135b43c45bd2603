// ------------------------------------------------------------------------------------------------
// picoskew_clkwatch.sv  Update-clock frequency watch
// ------------------------------------------------------------------------------------------------
//
// The count crosses as a Gray code: a pclk sample taken while one bit moves is the value before or
// after that edge, so every sample is a valid count even with ck_upd faster than pclk. The counter
// wraps every 32 updates, enough for 31 ck_upd edges in one pclk period.
module picoskew_clkwatch (
    input  logic        ck_upd,
    input  logic        rst_n,
    input  logic        pclk,
    input  logic        presetn,
    input  logic [11:0] win_lo,
    input  logic [11:0] win_hi,
    input  logic        seq_locked,      // sequencer locked, in pclk
    input  logic        hold,            // hold mode, in pclk
    output logic        active,          // an edge within the last 64 pclk cycles
    output logic        clk_ok,          // running, last window good, no stop since
    output logic        clk_stopped,     // last window saw no edge
    output logic        awaiting,        // stopped in hold: the release waits for a count in CLKWIN
    output logic        ev_no_count,
    output logic        ev_out_of_window,
    output logic        ev_changed,
    output logic [11:0] count            // last judged window
);
    // ---------------------------------------------------------------------------------------------
    // Gray counter on ck_upd
    // ---------------------------------------------------------------------------------------------
    logic [4:0] bin_u, bin_u_d, gray_u;
    assign bin_u_d = bin_u + 5'd1;

    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) begin
            bin_u  <= '0;
            gray_u <= '0;
        end else begin
            bin_u  <= bin_u_d;
            gray_u <= bin_u_d ^ (bin_u_d >> 1);
        end
    end

    // ---------------------------------------------------------------------------------------------
    // pclk side: synchronise, back to binary, edges since the last cycle
    // ---------------------------------------------------------------------------------------------
    logic [4:0] gray_p, bin_p, bin_prev, delta;

    picoskew_sync #(.W(5)) u_gray_sync (.ck(pclk), .rst_n(presetn), .d(gray_u), .q(gray_p));

    genvar gi;
    generate
        for (gi = 0; gi < 5; gi++) begin : g_bin
            assign bin_p[gi] = ^(gray_p >> gi);
        end
    endgenerate
    assign delta = bin_p - bin_prev;

    // ---------------------------------------------------------------------------------------------
    // Activity and windows of 1,024 pclk cycles
    // ---------------------------------------------------------------------------------------------
    logic [5:0]  idle;
    logic        active_d, returned, stopping;
    logic [9:0]  wcnt;
    logic [11:0] acc, acc_sum;
    logic        began_running, window_end;
    logic [1:0]  returns;
    logic        clock_bad, unconfirmed;
    logic [11:0] ref_count;
    logic        ref_valid;

    assign active_d   = (delta != 5'd0) ? 1'b1 : (idle == 6'd63) ? 1'b0 : active;
    assign returned   = active_d && !active;
    assign stopping   = !active_d && active;
    assign window_end = (wcnt == 10'd1023);
    assign acc_sum    = ({1'b0, acc} + {8'd0, delta} > 13'd4095) ? 12'd4095 : acc + {7'd0, delta};

    // judgement of a full window that began and ended with the clock running; edges that
    // return start a fresh window, so a stop inside a window is never judged
    logic        judged, in_window, far;
    logic [11:0] diff;
    logic [16:0] diff20, ref3;
    assign judged    = window_end && began_running && active_d;
    assign in_window = (acc_sum >= win_lo) && (acc_sum <= win_hi);
    assign diff      = (acc_sum > ref_count) ? acc_sum - ref_count : ref_count - acc_sum;
    assign diff20    = {1'b0, diff, 4'd0} + {3'd0, diff, 2'd0};
    assign ref3      = {4'd0, ref_count, 1'b0} + {5'd0, ref_count};
    assign far       = (diff20 > ref3);       // |count - ref| > 15 % of ref

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            bin_prev         <= '0;
            idle             <= '0;
            active           <= 1'b0;
            wcnt             <= '0;
            acc              <= '0;
            began_running    <= 1'b0;
            returns          <= '0;
            clk_stopped      <= 1'b0;
            clock_bad        <= 1'b0;
            unconfirmed      <= 1'b0;
            ref_valid        <= 1'b0;
            ev_no_count      <= 1'b0;
            ev_out_of_window <= 1'b0;
            ev_changed       <= 1'b0;
            awaiting         <= 1'b0;
        end else begin
            bin_prev         <= bin_p;
            active           <= active_d;
            idle             <= (delta != 5'd0) ? 6'd0 : (idle == 6'd63) ? idle : idle + 6'd1;
            ev_no_count      <= 1'b0;
            ev_out_of_window <= 1'b0;
            ev_changed       <= 1'b0;
            if (!seq_locked) ref_valid <= 1'b0;
            if (stopping) unconfirmed <= 1'b1;
            if (stopping && hold) awaiting <= 1'b1;

            if (returned) begin
                // edges are back: a fresh window
                wcnt          <= '0;
                acc           <= {7'd0, delta};
                began_running <= 1'b1;
                clk_stopped   <= 1'b0;
                if (returns == 2'd3) begin
                    // four returns with no window judged: a clock that keeps stopping
                    returns          <= '0;
                    clock_bad        <= 1'b1;
                    ev_out_of_window <= 1'b1;
                end else begin
                    returns <= returns + 2'd1;
                end
            end else if (window_end) begin
                wcnt          <= '0;
                acc           <= '0;
                began_running <= active_d;
                if (!began_running) begin
                    returns     <= '0;
                    clk_stopped <= 1'b1;
                    clock_bad   <= 1'b1;
                    ev_no_count <= !hold;
                end else if (judged) begin
                    returns <= '0;
                    if (in_window) awaiting <= 1'b0;
                    if (!in_window) begin
                        clock_bad        <= 1'b1;
                        ev_out_of_window <= 1'b1;
                    end else if (seq_locked && ref_valid && far) begin
                        ev_changed <= 1'b1;
                        ref_valid  <= 1'b0;
                    end else begin
                        clock_bad   <= 1'b0;
                        unconfirmed <= 1'b0;
                        if (seq_locked && !ref_valid) ref_valid <= 1'b1;
                    end
                end
            end else begin
                wcnt <= wcnt + 10'd1;
                acc  <= acc_sum;
            end
        end
    end

    // judged count and the count stored in lock, clocked only at the end of a window
    logic ck_judge;
    picoskew_clkgate u_judge_gate (.ck(pclk), .enable(window_end && !returned), .gck(ck_judge));

    always_ff @(posedge ck_judge or negedge presetn) begin
        if (!presetn) begin
            count     <= '0;
            ref_count <= '0;
        end else if (judged) begin
            count <= acc_sum;
            if (in_window && seq_locked && !ref_valid) ref_count <= acc_sum;
        end
    end

    assign clk_ok = active && !clock_bad && !unconfirmed;
endmodule
