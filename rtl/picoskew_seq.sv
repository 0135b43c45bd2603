// ------------------------------------------------------------------------------------------------
// picoskew_seq.sv  Start-up sequencer, gain estimate and lock detection
// ------------------------------------------------------------------------------------------------
//
// Arithmetic of the gain estimate (step 3)
//   The probe holds 17 fine codes s, s+1 ... s+16 in turn at one coarse code and keeps the points
//   whose reading lies in the TDC's linear range, -3 ... +3; e = +-4 may be saturated. The points
//   end at the first e = +-4 after a kept one, because the codes beyond it can bring the line's
//   falling edge into the TDC, whose readings have the opposite slope. With
//   d = F - s (0 ... 16) the sums are n (5 bits), Sd (8), Sdd (11), Se (7, signed), Sde (11,
//   signed), and the least-squares slope is
//     Kf = (n*Sde - Sd*Se) / (n*Sdd - Sd*Sd)      TDC steps per fine code
//   For 17 points 0 < num, den < 2^15. num and den take eight updates of shift and add in the
//   divider's own registers; the restoring divider, one quotient bit an update, then gives
//   kf = round(128*num/den) in Q1.7 (the format of GAIN.kf).
//   The same divider gives the derived coarse step Ncs = round(1024/kf), that is Ncs = 8/Kf: a
//   coarse step is 2 t_TDC by design and Kf is counted over the four segments. Last, it gives the
//   filter's gain gain_kf = round(2^(15 - gain_sh)/kf), g/Kf in Q2.8, so the update path
//   multiplies and never divides.
//   Crossings are tracked with steps of 2|e| fine codes (the default Kf = 0.5 at g = 1), halved to
//   |e| from the first change of sign.
//
// A derived Ncs is measured in step 4 at the first upward hand-over: F before it (F after it plus
// Ncs) less F at the first zero reading that belongs to the new coarse code.

module picoskew_seq #(
    parameter logic [7:0]  KF_DEFAULT  = 8'd64,     // 0.5
    parameter logic [9:0]  GKF_DEFAULT = 10'd64,    // 0.25: g = 1/8 over the default Kf
    parameter logic [6:0]  NCS_DEFAULT = 7'd16,
    parameter logic [7:0]  KF_MIN      = 8'd32,     // 0.25
    parameter logic [7:0]  KF_MAX      = 8'd127,    // 0.99: the zero bin must hold a code
    parameter logic [6:0]  NCS_MIN     = 7'd8,
    parameter logic [6:0]  NCS_MAX     = 7'd40,
    parameter logic [11:0] NCS_RATIO   = 12'd1024,  // 128 * 4 * (designed dc / t_TDC = 2)
    parameter logic [1:0]  CODE_HOLD   = 2'd3,      // updates a search or crossing code is held
    parameter logic [1:0]  PROBE_HOLD  = 2'd2       // updates a probe code is held
) (
    input  logic       ck_upd,
    input  logic       rst_n,
    input  logic signed [3:0] e,           // the reading registered at the last edge
    input  logic       restart,
    input  logic [3:0] restart_cause,
    input  logic       freeze,              // hold: every register kept, the word too
    input  logic       park,                // bypass or override: step 1 kept, the word at park_c, park_f
    input  logic [2:0] park_c,
    input  logic [5:0] park_f,
    input  logic [4:0] lock_run,
    input  logic [4:0] loss_run,
    input  logic [1:0] gain_sh,
    input  logic [2:0] c,
    input  logic [5:0] f,
    output logic       preset,
    output logic [2:0] preset_c,
    output logic [5:0] preset_f,
    output logic [7:0] kf,
    output logic [9:0] gain_kf,
    output logic [6:0] ncs,
    output logic       ncs_derived,
    output logic       locked,
    output logic       failed,
    output logic [2:0] step,
    output logic [3:0] cause,
    output logic       lock_event,          // one update wide at each lock
    output logic       loss_event           // one update wide at each loss of lock after lock
);
    // ---------------------------------------------------------------------------------------------
    // States and causes
    // ---------------------------------------------------------------------------------------------
    localparam logic [2:0] S_RESET  = 3'd0;
    localparam logic [2:0] S_SEARCH = 3'd1;
    localparam logic [2:0] S_CROSS  = 3'd2;
    localparam logic [2:0] S_PROBE  = 3'd3;
    localparam logic [2:0] S_DIVIDE = 3'd4;
    localparam logic [2:0] S_TRACK  = 3'd5;
    localparam logic [2:0] S_FAIL   = 3'd6;

    localparam logic [3:0] CAUSE_LOSS    = 4'd1;
    localparam logic [3:0] CAUSE_MODE    = 4'd7;
    localparam logic [3:0] CAUSE_RANGE   = 4'd8;
    localparam logic [3:0] CAUSE_KF      = 4'd9;
    localparam logic [3:0] CAUSE_NCS     = 4'd10;
    localparam logic [3:0] CAUSE_NOCROSS = 4'd11;

    localparam logic [4:0] CROSS_LIMIT = 5'd24;

    // divider phases
    localparam logic [2:0] D_MUL  = 3'd0;
    localparam logic [2:0] D_LOAD = 3'd3;
    localparam logic [2:0] D_KF   = 3'd1;
    localparam logic [2:0] D_NCS  = 3'd2;
    localparam logic [2:0] D_GKF  = 3'd4;

    // ---------------------------------------------------------------------------------------------
    // Reading
    // ---------------------------------------------------------------------------------------------
    logic              early, zero, linear, saturated;
    logic [2:0]        mag;

    assign early     = e[3];
    assign zero      = (e == 4'sd0);
    assign mag       = early ? 3'(4'd0 - e) : e[2:0];
    assign linear    = (mag != 3'd4);
    assign saturated = (mag == 3'd4);

    // ---------------------------------------------------------------------------------------------
    // State
    // ---------------------------------------------------------------------------------------------
    logic [2:0]  state, state_d;
    logic [4:0]  cnt, cnt_d;            // step 1 updates, crossing evaluations, probe index
    logic [1:0]  hold, hold_d;          // updates the code is still held before its reading is used
    logic        seen_early, seen_early_d;
    logic        pass, pass_d;          // crossing being tracked: 0 F1, 1 F2
    logic        side_up, side_up_d;    // F2 at C1 + 1 (else C1 - 1)
    logic        tried, tried_d;        // both sides of F2 tried
    logic        coarse_step, coarse_step_d;   // 1: tracking steps 2|e|, 0: |e|
    logic        last_early, last_early_d;
    logic [2:0]  c1, c1_d, cc, cc_d;
    logic [5:0]  f1, f1_d, f2, f2_d, fc, fc_d, s, s_d;
    logic        have2, have2_d;
    logic        beyond, beyond_d;      // the probe has left the linear range

    logic [4:0]         n, n_d;
    logic [7:0]         sd, sd_d;
    logic [10:0]        sdd, sdd_d;
    logic signed [6:0]  se, se_d;
    logic signed [10:0] sde, sde_d;

    logic [2:0]  dphase, dphase_d;
    logic [23:0] rem, rem_d;
    logic [23:0] dsh, dsh_d;
    logic [9:0]  quo, quo_d;
    logic [3:0]  dbits, dbits_d;

    logic [2:0]  c_last, c_last_d;      // C at the last update, while a derived Ncs waits
    logic        armed, armed_d;        // upward hand-over seen, no zero reading since
    logic [5:0]  mark, mark_d;          // F before that hand-over

    logic [7:0]  kf_d;
    logic [9:0]  gain_kf_d;
    logic [6:0]  ncs_d;
    logic        ncs_derived_d, locked_d;
    logic [5:0]  run_lock, run_lock_d, run_sat, run_sat_d;
    logic [3:0]  cause_d;
    logic        lock_event_d, loss_event_d;

    // code set at this update (loaded into the word by picoskew_track's preset)
    logic        finish;
    logic        preset_d;
    logic [2:0]  code_c;
    logic [5:0]  code_f;

    // ---------------------------------------------------------------------------------------------
    // Helpers
    // ---------------------------------------------------------------------------------------------
    function automatic logic [5:0] edge_distance(input logic [5:0] x);
        return (x < 6'd32) ? x : 6'd63 - x;
    endfunction

    function automatic logic [5:0] probe_start(input logic [5:0] x);
        if (x < 6'd8)  return 6'd0;
        if (x > 6'd55) return 6'd47;
        return x - 6'd8;
    endfunction

    // crossing-track step: F moves by 2|e| or |e| toward the crossing, saturating at 0 and 63
    logic        reversal;
    logic [3:0]  stride;
    logic [6:0]  f_up, f_dn;
    logic [5:0]  f_next;
    assign reversal = (cnt != 5'd0) && (early != last_early);
    assign stride   = (coarse_step && !reversal) ? {mag, 1'b0} : {1'b0, mag};
    assign f_up     = {1'b0, f} + {3'd0, stride};
    assign f_dn     = {1'b0, f} - {3'd0, stride};
    assign f_next   = early ? (f_up > 7'd63 ? 6'd63 : f_up[5:0]) : (f_dn[6] ? 6'd0 : f_dn[5:0]);

    // start of the second crossing: one coarse step over, F moved by the default Ncs
    logic [6:0]  f_side_up, f_side_dn, f1_side_dn;
    logic [5:0]  f_second_up, f_second_dn, f1_second_up, f1_second_dn;
    assign f_side_dn    = {1'b0, f} + {1'b0, NCS_DEFAULT};
    assign f_side_up    = {1'b0, f} - {1'b0, NCS_DEFAULT};
    assign f_second_dn  = f_side_dn[6] ? 6'd63 : f_side_dn[5:0];
    assign f_second_up  = f_side_up[6] ? 6'd0 : f_side_up[5:0];
    assign f1_side_dn   = {1'b0, f1} + {1'b0, NCS_DEFAULT};
    assign f1_second_dn = f1_side_dn[6] ? 6'd63 : f1_side_dn[5:0];
    assign f1_second_up = (f1 < 6'(NCS_DEFAULT)) ? 6'd0 : 6'(f1 - 6'(NCS_DEFAULT));

    // least squares: num and den by shift and add in the divider's registers, MSB first over the
    // eight bits of n and Sd (rem <- 2 rem + n[i] Sde - Sd[i] Se, dsh <- 2 dsh + n[i] Sdd - Sd[i] Sd)
    logic [7:0]  n_sh, sd_sh;
    logic        n_bit, sd_bit;
    logic [23:0] rem_mac, dsh_mac, num, den;
    assign n_sh    = {3'd0, n} >> (dbits - 4'd1);
    assign sd_sh   = sd >> (dbits - 4'd1);
    assign n_bit   = n_sh[0];
    assign sd_bit  = sd_sh[0];
    assign rem_mac = {rem[22:0], 1'b0} + (n_bit ? {{13{sde[10]}}, sde} : 24'd0)
                   - (sd_bit ? {{17{se[6]}}, se} : 24'd0);
    assign dsh_mac = {dsh[22:0], 1'b0} + (n_bit ? {13'd0, sdd} : 24'd0)
                   - (sd_bit ? {16'd0, sd} : 24'd0);
    logic        ls_invalid;
    assign num        = rem;
    assign den        = dsh;
    assign ls_invalid = (n < 5'd3) || num[23] || (num == 24'd0) || den[23] || (den == 24'd0);

    // probe point
    logic [4:0]         k;
    logic signed [7:0]  k_e;
    assign k   = cnt;
    assign k_e = $signed({3'd0, k}) * $signed({{4{e[3]}}, e});

    // divider: loads, one step, results
    logic        take;
    logic [23:0] rem_sub, rem_kf, dsh_kf, rem_ncs, dsh_ncs, rem_gkf, dsh_gkf, dsh_next;
    logic [9:0]  quo_next;
    logic [7:0]  kf_q;
    logic [6:0]  ncs_q;
    assign take     = (rem >= dsh);
    assign rem_sub  = rem - dsh;
    assign dsh_next = {1'b0, dsh[23:1]};
    assign quo_next = {quo[8:0], take};
    assign rem_kf   = {1'b0, num[15:0], 7'd0} + {10'd0, den[14:1]};     // 128 num + den/2
    assign dsh_kf   = {den[14:0], 9'd0};
    assign kf_q     = (quo > 10'd255) ? 8'd255 : quo[7:0];
    assign rem_ncs  = {12'd0, NCS_RATIO} + {17'd0, kf_q[7:1]};      // NCS_RATIO + kf/2
    assign dsh_ncs  = {7'd0, kf_q, 9'd0};
    assign ncs_q    = (quo > 10'd127) ? 7'd127 : quo[6:0];
    logic [7:0] kf_new;
    assign kf_new   = (dphase == D_KF) ? kf_q : kf;
    assign rem_gkf  = (24'd1 << (5'd15 - {3'd0, gain_sh})) + {17'd0, kf_new[7:1]};   // 2^(15 - gain_sh) + kf/2
    assign dsh_gkf  = {7'd0, kf_new, 9'd0};

    // Ncs across the hand-over
    logic [6:0] ncs_meas;
    logic       ncs_fits;
    assign ncs_meas = {1'b0, mark} - {1'b0, f};
    assign ncs_fits = !ncs_meas[6] && ncs_meas >= NCS_MIN && ncs_meas <= NCS_MAX;

    // run targets: 0 reads as 32
    logic [5:0] lock_target, loss_target;
    assign lock_target = (lock_run == 5'd0) ? 6'd32 : {1'b0, lock_run};
    assign loss_target = (loss_run == 5'd0) ? 6'd32 : {1'b0, loss_run};

    // ---------------------------------------------------------------------------------------------
    // Next state
    // ---------------------------------------------------------------------------------------------
    always_comb begin
        state_d        = state;
        cnt_d          = cnt;
        hold_d         = (hold == 2'd0) ? 2'd0 : hold - 2'd1;
        seen_early_d   = seen_early;
        pass_d         = pass;
        side_up_d      = side_up;
        tried_d        = tried;
        coarse_step_d  = coarse_step;
        last_early_d   = last_early;
        c1_d           = c1;
        f1_d           = f1;
        f2_d           = f2;
        have2_d        = have2;
        beyond_d       = beyond;
        cc_d           = cc;
        fc_d           = fc;
        s_d            = s;
        n_d            = n;
        sd_d           = sd;
        sdd_d          = sdd;
        se_d           = se;
        sde_d          = sde;
        dphase_d       = dphase;
        rem_d          = rem;
        dsh_d          = dsh;
        quo_d          = quo;
        dbits_d        = dbits;
        c_last_d       = c_last;
        armed_d        = armed;
        mark_d         = mark;
        kf_d           = kf;
        gain_kf_d      = gain_kf;
        ncs_d          = ncs;
        ncs_derived_d  = ncs_derived;
        locked_d       = locked;
        run_lock_d     = run_lock;
        run_sat_d      = run_sat;
        cause_d        = cause;
        lock_event_d   = 1'b0;
        loss_event_d   = 1'b0;
        preset_d       = 1'b1;
        finish         = 1'b0;
        code_c         = c;
        code_f         = f;

        if (restart) begin
            state_d       = S_RESET;
            cause_d       = restart_cause;
        end else if (park) begin
            state_d       = S_RESET;
            cause_d       = CAUSE_MODE;
        end else if (freeze) begin
            hold_d        = hold;
            preset_d      = 1'b0;
        end else begin
            case (state)
                // ---- step 1: C = 0, F = 0 for four updates
                S_RESET: begin
                    code_c = 3'd0;
                    code_f = 6'd0;
                    cnt_d  = cnt + 5'd1;
                    if (cnt == 5'd3) begin
                        state_d = S_SEARCH;
                        cnt_d   = 5'd0;
                    end
                end

                // ---- step 2: coarse search from C = 0 at F = 0; a zero reading counts as late
                S_SEARCH: if (hold == 2'd0) begin
                    if (!early && seen_early) begin
                        c1_d    = c - 3'd1;
                        code_c  = c - 3'd1;
                        code_f  = 6'd0;
                        state_d = S_CROSS;
                        hold_d    = CODE_HOLD - 2'd1;
                    end else if (c == 3'd7) begin
                        c1_d    = 3'd7;
                        state_d = S_CROSS;
                    end else begin
                        seen_early_d = seen_early | early;
                        code_c       = c + 3'd1;
                        code_f       = 6'd0;
                        hold_d         = CODE_HOLD - 2'd1;
                    end
                end

                // ---- step 3: track a crossing at a fixed coarse code
                S_CROSS: if (hold == 2'd0) begin
                    cnt_d        = cnt + 5'd1;
                    last_early_d = early;
                    if (reversal) coarse_step_d = 1'b0;
                    if (zero) begin
                        cnt_d         = 5'd0;
                        coarse_step_d = 1'b1;
                        if (!pass) begin
                            f1_d   = f;
                            pass_d = 1'b1;
                            hold_d   = CODE_HOLD - 2'd1;
                            if (c1 != 3'd0) begin
                                side_up_d = 1'b0;
                                code_c    = c1 - 3'd1;
                                code_f    = f_second_dn;
                            end else begin
                                side_up_d = 1'b1;
                                code_c    = c1 + 3'd1;
                                code_f    = f_second_up;
                            end
                        end else begin
                            f2_d    = f;
                            have2_d = 1'b1;
                            state_d = S_PROBE;
                        end
                    end else if ((early && f == 6'd63) || (!early && f == 6'd0)) begin
                        // the crossing lies outside 0 ... 63 at this coarse code
                        cnt_d         = 5'd0;
                        coarse_step_d = 1'b1;
                        if (!pass) begin
                            state_d = S_FAIL;
                            cause_d = CAUSE_RANGE;
                        end else if (!tried && (side_up ? c1 != 3'd0 : c1 != 3'd7)) begin
                            tried_d   = 1'b1;
                            side_up_d = !side_up;
                            hold_d      = CODE_HOLD - 2'd1;
                            if (side_up) begin
                                code_c = c1 - 3'd1;
                                code_f = f1_second_dn;
                            end else begin
                                code_c = c1 + 3'd1;
                                code_f = f1_second_up;
                            end
                        end else begin
                            have2_d = 1'b0;
                            state_d = S_PROBE;
                        end
                    end else if (cnt == CROSS_LIMIT - 5'd1) begin
                        state_d = S_FAIL;
                        cause_d = CAUSE_NOCROSS;
                    end else begin
                        code_f = f_next;
                        hold_d   = CODE_HOLD - 2'd1;
                    end

                    // probe setup: beside the crossing farther from the ends of the fine range
                    if (state_d == S_PROBE) begin
                        if (have2_d && edge_distance(f2_d) > edge_distance(f1)) begin
                            cc_d = c;
                            fc_d = f2_d;
                        end else begin
                            cc_d = c1;
                            fc_d = f1;
                        end
                        s_d    = probe_start(fc_d);
                        code_c = cc_d;
                        code_f = probe_start(fc_d);
                        cnt_d  = 5'd0;
                        n_d    = '0;
                        sd_d   = '0;
                        sdd_d  = '0;
                        se_d   = '0;
                        sde_d  = '0;
                        beyond_d = 1'b0;
                        hold_d = PROBE_HOLD - 2'd1;
                    end
                end

                // ---- step 3: 17 probe points, sums over the linear range
                S_PROBE: if (hold == 2'd0) begin
                    if (saturated && n != 5'd0) beyond_d = 1'b1;
                    if (linear && !beyond) begin
                        n_d   = n + 5'd1;
                        sd_d  = sd + {3'd0, k};
                        sdd_d = sdd + 11'({6'd0, k} * {6'd0, k});
                        se_d  = se + 7'(e);
                        sde_d = sde + 11'(k_e);
                    end
                    if (k == 5'd16) begin
                        state_d  = S_DIVIDE;
                        dphase_d = D_MUL;
                        rem_d    = '0;
                        dsh_d    = '0;
                        dbits_d  = 4'd8;
                        code_c   = cc;
                        code_f   = fc;
                    end else begin
                        cnt_d  = cnt + 5'd1;
                        code_f = s + 6'(k) + 6'd1;
                    end
                    hold_d = PROBE_HOLD - 2'd1;
                end

                // ---- step 3: Kf = num/den, then Ncs; one quotient bit an update
                S_DIVIDE: begin
                    case (dphase)
                        D_MUL: begin
                            rem_d   = rem_mac;
                            dsh_d   = dsh_mac;
                            dbits_d = dbits - 4'd1;
                            if (dbits == 4'd1) dphase_d = D_LOAD;
                        end
                        D_LOAD: begin
                            // num < 2^15 and den < 2^15 for 17 points
                            if (ls_invalid) begin
                                state_d = S_FAIL;
                                cause_d = CAUSE_KF;
                            end else begin
                                rem_d    = rem_kf;
                                dsh_d    = dsh_kf;
                                quo_d    = '0;
                                dbits_d  = 4'd10;
                                dphase_d = D_KF;
                            end
                        end
                        default: begin
                            if (dbits != 4'd0) begin
                                if (take) rem_d = rem_sub;
                                quo_d   = quo_next;
                                dsh_d   = dsh_next;
                                dbits_d = dbits - 4'd1;
                            end else begin
                                if (dphase == D_KF) begin
                                    // an overflow (Kf >= 8) sets every quotient bit
                                    kf_d = kf_q;
                                    if (kf_d < KF_MIN || kf_d > KF_MAX) begin
                                        state_d = S_FAIL;
                                        cause_d = CAUSE_KF;
                                    end else if (have2) begin
                                        ncs_d         = (f2 > f1) ? 7'(f2 - f1) : 7'(f1 - f2);
                                        ncs_derived_d = 1'b0;
                                        rem_d         = rem_gkf;
                                        dsh_d         = dsh_gkf;
                                        quo_d         = '0;
                                        dbits_d       = 4'd10;
                                        dphase_d      = D_GKF;
                                    end else begin
                                        rem_d    = rem_ncs;
                                        dsh_d    = dsh_ncs;
                                        quo_d    = '0;
                                        dbits_d  = 4'd10;
                                        dphase_d = D_NCS;
                                    end
                                end else if (dphase == D_NCS) begin
                                    ncs_d         = ncs_q;
                                    ncs_derived_d = 1'b1;
                                    rem_d         = rem_gkf;
                                    dsh_d         = dsh_gkf;
                                    quo_d         = '0;
                                    dbits_d       = 4'd10;
                                    dphase_d      = D_GKF;
                                end else begin
                                    gain_kf_d = quo;
                                    finish    = 1'b1;
                                end
                            end

                            if (finish) begin
                                if (ncs_d < NCS_MIN || ncs_d > NCS_MAX) begin
                                    state_d = S_FAIL;
                                    cause_d = CAUSE_NCS;
                                end else begin
                                    state_d    = S_TRACK;
                                    run_lock_d = '0;
                                    run_sat_d  = '0;
                                    c_last_d   = c;
                                end
                            end
                        end
                    endcase
                end

                // ---- step 4: picoskew_track runs; lock and loss of lock
                S_TRACK: begin
                    preset_d = 1'b0;

                    // derived Ncs: the reading one update after a hand-over still belongs to the
                    // old coarse code, so the zero is taken from the update after that
                    if (ncs_derived) begin
                        c_last_d = c;
                        if (c > c_last) begin
                            armed_d = 1'b1;
                            mark_d  = 6'(f + 6'(ncs));
                        end else if (c != c_last) begin
                            armed_d = 1'b0;
                        end else if (armed && zero) begin
                            armed_d = 1'b0;
                            if (ncs_fits) begin
                                ncs_d         = ncs_meas;
                                ncs_derived_d = 1'b0;
                            end
                        end
                    end

                    if (!locked) begin
                        if (mag <= 3'd1) begin
                            run_lock_d = run_lock + 6'd1;
                            if (run_lock + 6'd1 == lock_target) begin
                                locked_d      = 1'b1;
                                lock_event_d  = 1'b1;
                            end
                        end else begin
                            run_lock_d = '0;
                        end
                    end
                    if (saturated) begin
                        run_sat_d = run_sat + 6'd1;
                        if (run_sat + 6'd1 == loss_target) begin
                            state_d  = S_RESET;
                            cause_d  = CAUSE_LOSS;
                            preset_d = 1'b1;
                            if (locked) loss_event_d = 1'b1;
                        end
                    end else begin
                        run_sat_d = '0;
                    end
                end

                // ---- calibration failed: the word is held until a restart
                default: ;
            endcase
        end

        // every entry to step 1: C = 0, F = 0, acc cleared, default gains; bypass and override stay
        // at this entry and so restart at step 1 when they end
        if (state_d == S_RESET && (restart || park || state != S_RESET)) begin
            code_c        = 3'd0;
            code_f        = 6'd0;
            preset_d      = 1'b1;
            cnt_d         = 5'd0;
            hold_d        = 2'd0;
            seen_early_d  = 1'b0;
            pass_d        = 1'b0;
            tried_d       = 1'b0;
            have2_d       = 1'b0;
            armed_d       = 1'b0;
            coarse_step_d = 1'b1;
            kf_d          = KF_DEFAULT;
            gain_kf_d     = GKF_DEFAULT;
            ncs_d         = NCS_DEFAULT;
            ncs_derived_d = 1'b0;
            locked_d      = 1'b0;
            run_lock_d    = '0;
            run_sat_d     = '0;
        end
        if (park) begin
            code_c = park_c;
            code_f = park_f;
        end
    end

    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) begin
            state      <= S_RESET;
            hold       <= 2'd0;
            locked     <= 1'b0;
            run_lock   <= '0;
            run_sat    <= '0;
            cause      <= '0;
            lock_event <= 1'b0;
            loss_event <= 1'b0;
        end else begin
            state      <= state_d;
            hold       <= hold_d;
            locked     <= locked_d;
            run_lock   <= run_lock_d;
            run_sat    <= run_sat_d;
            cause      <= cause_d;
            lock_event <= lock_event_d;
            loss_event <= loss_event_d;
        end
    end

    // The calibration registers keep their values in step 4, after a failure and in hold, so their
    // clock is gated off there. In step 4 it opens only while a derived Ncs waits for a hand-over
    // and its zero reading. The enable is formed off the divider's path.
    logic bank_en, ck_bank, loss, measuring;
    assign loss      = saturated && (run_sat + 6'd1 == loss_target);
    assign measuring = ncs_derived && (c != c_last || armed);
    assign bank_en   = restart || park || !(freeze || state == S_FAIL || (state == S_TRACK && !loss && !measuring));

    picoskew_clkgate u_bank_gate (.ck(ck_upd), .enable(bank_en), .gck(ck_bank));

    always_ff @(posedge ck_bank or negedge rst_n) begin
        if (!rst_n) begin
            cnt         <= '0;
            seen_early  <= 1'b0;
            pass        <= 1'b0;
            side_up     <= 1'b0;
            tried       <= 1'b0;
            coarse_step <= 1'b1;
            last_early  <= 1'b0;
            c1          <= '0;
            f1          <= '0;
            f2          <= '0;
            have2       <= 1'b0;
            beyond      <= 1'b0;
            c_last      <= '0;
            armed       <= 1'b0;
            mark        <= '0;
            cc          <= '0;
            fc          <= '0;
            s           <= '0;
            n           <= '0;
            sd          <= '0;
            sdd         <= '0;
            se          <= '0;
            sde         <= '0;
            dphase      <= D_MUL;
            rem         <= '0;
            dsh         <= '0;
            quo         <= '0;
            dbits       <= '0;
            kf          <= KF_DEFAULT;
            gain_kf     <= GKF_DEFAULT;
            ncs         <= NCS_DEFAULT;
            ncs_derived <= 1'b0;
        end else begin
            cnt         <= cnt_d;
            seen_early  <= seen_early_d;
            pass        <= pass_d;
            side_up     <= side_up_d;
            tried       <= tried_d;
            coarse_step <= coarse_step_d;
            last_early  <= last_early_d;
            c1          <= c1_d;
            f1          <= f1_d;
            f2          <= f2_d;
            have2       <= have2_d;
            beyond      <= beyond_d;
            c_last      <= c_last_d;
            armed       <= armed_d;
            mark        <= mark_d;
            cc          <= cc_d;
            fc          <= fc_d;
            s           <= s_d;
            n           <= n_d;
            sd          <= sd_d;
            sdd         <= sdd_d;
            se          <= se_d;
            sde         <= sde_d;
            dphase      <= dphase_d;
            rem         <= rem_d;
            dsh         <= dsh_d;
            quo         <= quo_d;
            dbits       <= dbits_d;
            kf          <= kf_d;
            gain_kf     <= gain_kf_d;
            ncs         <= ncs_d;
            ncs_derived <= ncs_derived_d;
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------------------------------------
    assign preset   = preset_d;
    assign preset_c = code_c;
    assign preset_f = code_f;
    assign failed   = (state == S_FAIL);

    always_comb begin
        case (state)
            S_RESET:  step = 3'd1;
            S_SEARCH: step = 3'd2;
            S_TRACK:  step = 3'd4;
            S_FAIL:   step = 3'd0;
            default:  step = 3'd3;
        endcase
    end
endmodule
