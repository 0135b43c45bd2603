// ------------------------------------------------------------------------------------------------
// picoskew_ctrl.sv  Control logic of the DLL
// ------------------------------------------------------------------------------------------------
//
// Two clock domains: ck_upd (sequencer, tracking filter, reset rst_n) and pclk (APB, clock watch,
// reset presetn). Every crossing goes through picoskew_cdc_bus, picoskew_cdc_req or the clock
// watch's Gray counter; no other signal passes between the domains.
module picoskew_ctrl (
    input  logic        ck_upd,
    input  logic        rst_n,
    input  logic [7:0]  tdc,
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
    localparam logic [7:0] KF_DEFAULT  = 8'd64;
    localparam logic [6:0] NCS_DEFAULT = 7'd16;

    // ---------------------------------------------------------------------------------------------
    // ck_upd domain
    // ---------------------------------------------------------------------------------------------
    logic              preset, seq_locked, seq_failed, ncs_derived, lock_toggle, loss_toggle;
    logic [2:0]        preset_c, c, step;
    logic [5:0]        preset_f, f;
    logic [7:0]        kf;
    logic [9:0]        gain_kf;
    logic [6:0]        ncs;
    logic [3:0]        cause;
    logic signed [3:0] e;
    logic              restart;
    logic [3:0]        restart_cause;
    logic [10:0]       cfg_u;                 // g, lock_run, loss_run
    logic [7:0]        tdc_last;

    picoskew_seq #(.KF_DEFAULT(KF_DEFAULT), .NCS_DEFAULT(NCS_DEFAULT)) u_seq (
        .ck_upd, .rst_n, .tdc,
        .restart, .restart_cause,
        .lock_run(cfg_u[9:5]), .loss_run(cfg_u[4:0]), .gain_sh({1'b1, cfg_u[10]}),
        .c, .f,
        .preset, .preset_c, .preset_f, .kf, .gain_kf, .ncs, .ncs_derived,
        .locked(seq_locked), .failed(seq_failed), .step, .cause, .lock_toggle, .loss_toggle
    );

    picoskew_track u_track (
        .ck_upd, .rst_n, .tdc,
        .preset, .preset_c, .preset_f, .gain_kf, .preset_ncs(ncs),
        .word, .e, .c, .f
    );

    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) tdc_last <= 8'h0F;
        else        tdc_last <= tdc;
    end

    // ---------------------------------------------------------------------------------------------
    // Crossings
    // ---------------------------------------------------------------------------------------------
    localparam int ST_W = 48;
    logic [ST_W-1:0] st_u, st_p;
    logic            p_locked, p_failed, p_ncs_derived, p_lock_toggle, p_loss_toggle;
    logic [2:0]      p_step, p_c;
    logic [3:0]      p_cause, p_e;
    logic [5:0]      p_f;
    logic [7:0]      p_kf, p_tdc;
    logic [6:0]      p_ncs;

    assign st_u = {seq_locked, seq_failed, step, cause, ncs_derived, c, f, kf, ncs, e, tdc_last,
                   lock_toggle, loss_toggle};
    assign {p_locked, p_failed, p_step, p_cause, p_ncs_derived, p_c, p_f, p_kf, p_ncs, p_e, p_tdc,
            p_lock_toggle, p_loss_toggle} = st_p;

    picoskew_cdc_bus #(
        .W(ST_W),
        .RESET({1'b0, 1'b0, 3'd1, 4'd0, 1'b0, 3'd0, 6'd0, KF_DEFAULT, NCS_DEFAULT, 4'd0, 8'h0F,
                1'b0, 1'b0})
    ) u_status_cdc (
        .ck_a(ck_upd), .rst_a_n(rst_n), .d_a(st_u),
        .ck_b(pclk), .rst_b_n(presetn), .q_b(st_p)
    );

    logic        gain_g;
    logic [4:0]  lock_run, loss_run;
    logic [11:0] win_lo, win_hi;

    picoskew_cdc_bus #(.W(11), .RESET({1'b1, 5'd16, 5'd16})) u_cfg_cdc (
        .ck_a(pclk), .rst_a_n(presetn), .d_a({gain_g, lock_run, loss_run}),
        .ck_b(ck_upd), .rst_b_n(rst_n), .q_b(cfg_u)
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
        .win_lo, .win_hi, .seq_locked(p_locked),
        .active(), .clk_ok, .clk_stopped,
        .ev_no_count, .ev_out_of_window, .ev_changed, .count(clk_count)
    );

    picoskew_regs u_regs (
        .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .st_locked(p_locked), .st_failed(p_failed), .st_step(p_step), .st_cause(p_cause),
        .st_ncs_derived(p_ncs_derived), .st_c(p_c), .st_f(p_f), .st_kf(p_kf), .st_ncs(p_ncs),
        .st_e(p_e), .st_tdc(p_tdc), .st_lock_toggle(p_lock_toggle),
        .st_loss_toggle(p_loss_toggle),
        .clk_ok, .clk_stopped, .ev_no_count, .ev_out_of_window, .ev_changed,
        .gain_g, .lock_run, .loss_run, .win_lo, .win_hi,
        .restart_send, .restart_cause(restart_cause_p),
        .locked, .cal_fail
    );
endmodule
