// ------------------------------------------------------------------------------------------------
// picoskew_ctrl.sv  Control logic of the DLL
// ------------------------------------------------------------------------------------------------
//
// Two clock domains: ck_upd (sequencer, tracking filter, reset rst_n) and pclk (APB, clock watch,
// reset presetn). Every crossing goes through picoskew_cdc_bus, picoskew_cdc_req or the clock
// watch's Gray counter; no other signal passes between the domains. The hold pin belongs to
// neither and is synchronised into each.
module picoskew_ctrl (
    input  logic        ck_upd,
    input  logic        rst_n,
    input  logic [7:0]  tdc,
    input  logic        hold,                 // asynchronous, synchronised into both domains
    output logic [19:0] word,
    output logic        locked,
    output logic        cal_fail,

    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready
);
    localparam logic [7:0] KF_DEFAULT    = 8'd64;
    localparam logic [6:0] NCS_DEFAULT   = 7'd16;
    localparam logic [1:0] MODE_HOLD     = 2'd1;
    localparam logic [1:0] MODE_BYPASS   = 2'd2;
    localparam logic [1:0] MODE_OVERRIDE = 2'd3;
    localparam int         CFG_W         = 23;

    // ---------------------------------------------------------------------------------------------
    // ck_upd domain
    // ---------------------------------------------------------------------------------------------
    logic              preset, seq_locked, seq_failed, ncs_derived, lock_event, loss_event;
    logic [2:0]        preset_c, c, step;
    logic [5:0]        preset_f, f;
    logic [7:0]        kf;
    logic [9:0]        gain_kf;
    logic [6:0]        ncs;
    logic [3:0]        cause;
    logic signed [3:0] e;
    logic              restart;
    logic [3:0]        restart_cause;
    logic [CFG_W-1:0]  cfg_u;                 // hold, mode, override C and F, g, lock_run, loss_run
    logic [7:0]        tdc_last;

    // modes
    // The pin holds from its own synchroniser, CTRL.mode and a stop in hold through the configuration
    // crossing. Four more updates are held after a release.
    logic       hold_pin_u, hold_u, freeze, park, pin_unseen;
    logic [1:0] mode_u;
    logic [2:0] release_wait, park_c;
    logic [4:0] unseen_wait;
    logic [5:0] park_f;

    picoskew_sync u_hold_sync_u (.ck(ck_upd), .rst_n, .d(hold), .q(hold_pin_u));

    assign mode_u = cfg_u[21:20];
    assign hold_u = hold_pin_u || cfg_u[22] || pin_unseen;
    assign freeze = hold_u || (release_wait != 3'd0);
    assign park   = (mode_u == MODE_BYPASS) || (mode_u == MODE_OVERRIDE);
    assign park_c = (mode_u == MODE_OVERRIDE) ? cfg_u[19:17] : 3'd0;
    assign park_f = (mode_u == MODE_OVERRIDE) ? cfg_u[16:11] : 6'd0;

    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n)                    release_wait <= 3'd0;
        else if (hold_u)               release_wait <= 3'd4;
        else if (release_wait != 3'd0) release_wait <= release_wait - 3'd1;
    end

    // The pin's hold is kept until the crossing shows it, because the clock may stop a few updates
    // after the pin rises and the crossing's first transfer after the return can be older than the
    // pin. A pulse too short to cross is let go after 32 updates.
    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) begin
            pin_unseen  <= 1'b0;
            unseen_wait <= '0;
        end else if (cfg_u[22] || (pin_unseen && unseen_wait == 5'd31)) begin
            pin_unseen  <= 1'b0;
            unseen_wait <= '0;
        end else if (hold_pin_u) begin
            pin_unseen  <= 1'b1;
            unseen_wait <= '0;
        end else if (pin_unseen) begin
            unseen_wait <= unseen_wait + 5'd1;
        end
    end

    picoskew_seq #(.KF_DEFAULT(KF_DEFAULT), .NCS_DEFAULT(NCS_DEFAULT)) u_seq (
        .ck_upd, .rst_n, .e,
        .restart, .restart_cause, .freeze, .park, .park_c, .park_f,
        .lock_run(cfg_u[9:5]), .loss_run(cfg_u[4:0]), .gain_sh({1'b1, cfg_u[10]}),
        .c, .f,
        .preset, .preset_c, .preset_f, .kf, .gain_kf, .ncs, .ncs_derived,
        .locked(seq_locked), .failed(seq_failed), .step, .cause, .lock_event, .loss_event
    );

    picoskew_track u_track (
        .ck_upd, .rst_n, .tdc,
        .preset, .freeze, .preset_c, .preset_f, .gain_kf, .preset_ncs(ncs),
        .word, .e, .c, .f
    );

    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) tdc_last <= 8'h0F;
        else        tdc_last <= tdc;
    end

    // ---------------------------------------------------------------------------------------------
    // Crossings
    // ---------------------------------------------------------------------------------------------
    localparam int ST_W = 46;
    logic [ST_W-1:0] st_u, st_p;
    logic            p_locked, p_failed, p_ncs_derived, p_lock_event, p_loss_event;
    logic [2:0]      p_step, p_c;
    logic [3:0]      p_cause, p_e;
    logic [5:0]      p_f;
    logic [7:0]      p_kf, p_tdc;
    logic [6:0]      p_ncs;

    assign st_u = {seq_locked, seq_failed, step, cause, ncs_derived, c, f, kf, ncs, e, tdc_last};
    assign {p_locked, p_failed, p_step, p_cause, p_ncs_derived, p_c, p_f, p_kf, p_ncs, p_e, p_tdc} = st_p;

    picoskew_cdc_bus #(
        .W(ST_W),
        .RESET({1'b0, 1'b0, 3'd1, 4'd0, 1'b0, 3'd0, 6'd0, KF_DEFAULT, NCS_DEFAULT, 4'd0, 8'h0F})
    ) u_status_cdc (
        .ck_a(ck_upd), .rst_a_n(rst_n), .d_a(st_u),
        .ck_b(pclk), .rst_b_n(presetn), .q_b(st_p)
    );

    logic        gain_g;
    logic [4:0]  lock_run, loss_run;
    logic [11:0] win_lo, win_hi;

    logic       hold_pin_p, hold_p, awaiting;
    logic [1:0] mode;
    logic [3:0] override_c;
    logic [2:0] override_c_clamped;
    logic [5:0] override_f;

    picoskew_sync u_hold_sync_p (.ck(pclk), .rst_n(presetn), .d(hold), .q(hold_pin_p));

    assign hold_p             = hold_pin_p || (mode == MODE_HOLD);
    assign override_c_clamped = (override_c > 4'd7) ? 3'd7 : override_c[2:0];

    picoskew_cdc_bus #(.W(CFG_W), .RESET({1'b0, 2'd0, 3'd0, 6'd0, 1'b1, 5'd16, 5'd16})) u_cfg_cdc (
        .ck_a(pclk), .rst_a_n(presetn),
        .d_a({hold_p || awaiting, mode, override_c_clamped, override_f, gain_g, lock_run, loss_run}),
        .ck_b(ck_upd), .rst_b_n(rst_n), .q_b(cfg_u)
    );

    // lock and loss events: a request acts on its rising edge only, so rst_n alone counts nothing
    picoskew_cdc_req #(.W(1)) u_lock_cdc (
        .ck_a(ck_upd), .rst_a_n(rst_n), .send_a(lock_event), .data_a(1'b1),
        .ck_b(pclk), .rst_b_n(presetn), .pulse_b(p_lock_event), .data_b()
    );

    picoskew_cdc_req #(.W(1)) u_loss_cdc (
        .ck_a(ck_upd), .rst_a_n(rst_n), .send_a(loss_event), .data_a(1'b1),
        .ck_b(pclk), .rst_b_n(presetn), .pulse_b(p_loss_event), .data_b()
    );

    logic       restart_send;
    logic [3:0] restart_cause_p;

    picoskew_cdc_req #(.W(4)) u_restart_cdc (
        .ck_a(pclk), .rst_a_n(presetn), .send_a(restart_send), .data_a(restart_cause_p),
        .ck_b(ck_upd), .rst_b_n(rst_n), .pulse_b(restart), .data_b(restart_cause)
    );

    // ---------------------------------------------------------------------------------------------
    // pclk domain
    // ---------------------------------------------------------------------------------------------
    logic clk_ok, clk_stopped, ev_no_count, ev_out_of_window, ev_changed;
    logic [11:0] clk_count;

    picoskew_clkwatch u_clkwatch (
        .ck_upd, .rst_n, .pclk, .presetn,
        .win_lo, .win_hi, .seq_locked(p_locked), .hold(hold_p),
        .active(), .clk_ok, .clk_stopped, .awaiting,
        .ev_no_count, .ev_out_of_window, .ev_changed, .count(clk_count)
    );

    picoskew_regs u_regs (
        .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .st_locked(p_locked), .st_failed(p_failed), .st_step(p_step), .st_cause(p_cause),
        .st_ncs_derived(p_ncs_derived), .st_c(p_c), .st_f(p_f), .st_kf(p_kf), .st_ncs(p_ncs),
        .st_e(p_e), .st_tdc(p_tdc), .lock_event(p_lock_event), .loss_event(p_loss_event),
        .clk_ok, .clk_stopped, .ev_no_count, .ev_out_of_window, .ev_changed,
        .gain_g, .lock_run, .loss_run, .win_lo, .win_hi, .mode, .override_c, .override_f,
        .restart_send, .restart_cause(restart_cause_p),
        .locked, .cal_fail
    );
endmodule
