// ------------------------------------------------------------------------------------------------
// picoskew_regs.sv  APB register block
// ------------------------------------------------------------------------------------------------
module picoskew_regs #(
    parameter logic [11:0] CLKWIN_LO = 12'd480,
    parameter logic [11:0] CLKWIN_HI = 12'd800
) (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,

    // sequencer status, already in pclk
    input  logic        st_locked,
    input  logic        st_failed,
    input  logic [2:0]  st_step,
    input  logic [3:0]  st_cause,
    input  logic        st_ncs_derived,
    input  logic [2:0]  st_c,
    input  logic [5:0]  st_f,
    input  logic [7:0]  st_kf,
    input  logic [6:0]  st_ncs,
    input  logic [3:0]  st_e,
    input  logic [7:0]  st_tdc,

    // lock and loss events, one pclk period each
    input  logic        lock_event,
    input  logic        loss_event,

    // clock watch
    input  logic        clk_ok,
    input  logic        clk_stopped,
    input  logic        ev_no_count,
    input  logic        ev_out_of_window,
    input  logic        ev_changed,

    // configuration
    output logic        gain_g,
    output logic [4:0]  lock_run,
    output logic [4:0]  loss_run,
    output logic [11:0] win_lo,
    output logic [11:0] win_hi,
    output logic [1:0]  mode,
    output logic [3:0]  override_c,
    output logic [5:0]  override_f,

    // restart request to the sequencer
    output logic        restart_send,
    output logic [3:0]  restart_cause,

    output logic        locked,
    output logic        cal_fail
);
    // ---------------------------------------------------------------------------------------------
    // Map
    // ---------------------------------------------------------------------------------------------
    localparam logic [5:0] A_CTRL     = 6'h00;
    localparam logic [5:0] A_STATUS   = 6'h01;
    localparam logic [5:0] A_CODE     = 6'h02;
    localparam logic [5:0] A_GAIN     = 6'h03;
    localparam logic [5:0] A_TDC      = 6'h04;
    localparam logic [5:0] A_LOCK_CFG = 6'h05;
    localparam logic [5:0] A_CLKWIN   = 6'h06;
    localparam logic [5:0] A_COUNTS   = 6'h07;
    localparam logic [5:0] A_OVERRIDE = 6'h08;

    localparam logic [3:0] CAUSE_WINDOW   = 4'd2;
    localparam logic [3:0] CAUSE_NO_COUNT = 4'd3;
    localparam logic [3:0] CAUSE_CHANGED  = 4'd4;
    localparam logic [3:0] CAUSE_CTRL     = 4'd5;
    localparam logic [3:0] CAUSE_RETRY    = 4'd6;

    logic       wr;
    logic [5:0] word_addr;
    assign wr        = psel && penable && pwrite;
    assign word_addr = paddr[7:2];
    assign pready    = 1'b1;

    logic wr_ctrl, wr_status, wr_gain, wr_lock_cfg, wr_clkwin, wr_counts, wr_override;
    assign wr_ctrl     = wr && word_addr == A_CTRL;
    assign wr_status   = wr && word_addr == A_STATUS;
    assign wr_gain     = wr && word_addr == A_GAIN;
    assign wr_lock_cfg = wr && word_addr == A_LOCK_CFG;
    assign wr_clkwin   = wr && word_addr == A_CLKWIN;
    assign wr_counts   = wr && word_addr == A_COUNTS;
    assign wr_override = wr && word_addr == A_OVERRIDE;

    // ---------------------------------------------------------------------------------------------
    // Configuration
    // ---------------------------------------------------------------------------------------------
    // clocked only by a write
    logic ck_write;
    picoskew_clkgate u_write_gate (.ck(pclk), .enable(wr), .gck(ck_write));

    always_ff @(posedge ck_write or negedge presetn) begin
        if (!presetn) begin
            gain_g     <= 1'b1;
            lock_run   <= 5'd16;
            loss_run   <= 5'd16;
            win_lo     <= CLKWIN_LO;
            win_hi     <= CLKWIN_HI;
            mode       <= 2'd0;
            override_c <= 4'd0;
            override_f <= 6'd0;
        end else begin
            if (wr_ctrl) mode <= pwdata[5:4];
            if (wr_override) begin
                override_c <= pwdata[3:0];
                override_f <= pwdata[13:8];
            end
            if (wr_gain) gain_g <= pwdata[16];
            if (wr_lock_cfg) begin
                lock_run <= pwdata[4:0];
                loss_run <= pwdata[12:8];
            end
            if (wr_clkwin) begin
                win_lo <= pwdata[11:0];
                win_hi <= pwdata[27:16];
            end
        end
    end

    // ---------------------------------------------------------------------------------------------
    // cal_fail, restart requests, locked
    // ---------------------------------------------------------------------------------------------
    logic failed_prev, retry, clear_fail, ctrl_restart;
    assign clear_fail   = wr_status && pwdata[1];
    assign retry        = clear_fail && st_failed;
    assign ctrl_restart = wr_ctrl && pwdata[0];

    always_comb begin
        restart_send  = 1'b1;
        restart_cause = CAUSE_CTRL;
        if (ev_no_count)                restart_cause = CAUSE_NO_COUNT;
        else if (ev_out_of_window)      restart_cause = CAUSE_WINDOW;
        else if (ev_changed)            restart_cause = CAUSE_CHANGED;
        else if (retry)                 restart_cause = CAUSE_RETRY;
        else if (ctrl_restart)          restart_cause = CAUSE_CTRL;
        else                            restart_send  = 1'b0;
    end

    logic [15:0] locks, losses;

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            cal_fail    <= 1'b0;
            failed_prev <= 1'b0;
            locked      <= 1'b0;
        end else begin
            failed_prev <= st_failed;
            locked      <= st_locked && clk_ok;

            // sticky until written; a new failure in the same cycle wins
            if (ev_no_count || ev_out_of_window || (st_failed && !failed_prev)) cal_fail <= 1'b1;
            else if (clear_fail) cal_fail <= 1'b0;
        end
    end

    // counts, clocked only by an event or a write
    logic ck_count;
    picoskew_clkgate u_count_gate (.ck(pclk), .enable(wr_counts || lock_event || loss_event), .gck(ck_count));

    always_ff @(posedge ck_count or negedge presetn) begin
        if (!presetn) begin
            locks  <= '0;
            losses <= '0;
        end else begin
            if (wr_counts) begin
                locks  <= '0;
                losses <= '0;
            end else begin
                if (lock_event && locks != 16'hFFFF) locks <= locks + 16'd1;
                if (loss_event && losses != 16'hFFFF) losses <= losses + 16'd1;
            end
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Read
    // ---------------------------------------------------------------------------------------------
    always_comb begin
        prdata = '0;
        if (psel && !pwrite) begin
            case (word_addr)
                A_CTRL:     prdata = {26'd0, mode, 4'd0};
                A_STATUS:   prdata = {20'd0, st_cause, 1'b0, st_step, st_ncs_derived, clk_stopped,
                                      cal_fail, locked};
                A_CODE:     prdata = {18'd0, st_f, 5'd0, st_c};
                A_GAIN:     prdata = {15'd0, gain_g, 1'b0, st_ncs, st_kf};
                A_TDC:      prdata = {16'd0, st_tdc, 4'd0, st_e};
                A_LOCK_CFG: prdata = {19'd0, loss_run, 3'd0, lock_run};
                A_CLKWIN:   prdata = {4'd0, win_hi, 4'd0, win_lo};
                A_COUNTS:   prdata = {losses, locks};
                A_OVERRIDE: prdata = {18'd0, override_f, 4'd0, override_c};
                default:    prdata = '0;
            endcase
        end
    end
endmodule
