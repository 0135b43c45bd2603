// ------------------------------------------------------------------------------------------------
// tb_ctrl.sv  Self-checking Icarus bench of picoskew_ctrl
// ------------------------------------------------------------------------------------------------
`timescale 1ps/1ps
module tb_ctrl;
    // ---------------------------------------------------------------------------------------------
    // Clocks and ports
    // ---------------------------------------------------------------------------------------------
    logic        ck_upd = 1'b0, pclk = 1'b0;
    logic        rst_n, presetn;
    logic [7:0]  tdc;
    logic [19:0] word;
    logic        locked, cal_fail;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = 8'h00;
    logic [31:0] pwdata = 32'h0;
    logic [31:0] prdata;
    logic        pready;

    logic        hold = 1'b0;

    picoskew_ctrl dut (.*);

    real t_upd   = 20000.0;      // ck_upd period, ps
    bit  ck_on   = 1'b1;

    always #5000 pclk = !pclk;   // 100 MHz

    always begin
        if (ck_on) begin
            #(t_upd / 2.0) ck_upd = 1'b1;
            #(t_upd / 2.0) ck_upd = 1'b0;
        end else begin
            #1000;
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Line and TDC model
    // ---------------------------------------------------------------------------------------------
    // Segment delay D(C, F) = d0 + C dc + F df (ps); the TDC compares the line's output (4 D after
    // the input) with the reference edge at eight points (j - 3.5) t_tdc around it; tap j reads 1
    // while the output is still low there. The reading is loaded half an update after the word
    // moved, so the logic reads at update n the word it set at n - 1.
    real d0 = 190.0, dc = 95.0, df = 5.9375, t_tdc = 47.5;
    real skew[8] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};   // tap offsets, in t_tdc
    real pulse_extra = 0.0;            // the output's high time beyond half a period, ps
    bit          stale = 1'b0;         // readings one more update late
    bit          force_en = 1'b0;
    logic [7:0]  force_val = 8'hFF;
    logic [19:0] word_prev = '0;

    `include "tb_word.svh"

    function automatic real line_ps(input int cc, input int ff);
        return 4.0 * (d0 + cc * dc + ff * df);
    endfunction

    function automatic real period_ps();
        return t_upd / 8.0;
    endfunction

    function automatic logic [7:0] tdc_of(input real line);
        logic [7:0] q;
        real t, x, m;
        t = period_ps();
        for (int j = 0; j < 8; j++) begin
            x = (j - 3.5 + skew[j]) * t_tdc - line;
            m = x - t * $floor(x / t);
            q[j] = (m >= t / 2.0 + pulse_extra);
        end
        return q;
    endfunction

    // Scripted readings: e = script[F - Fz(C) + 8] within 8 codes of the crossing Fz(C) =
    // script_f1 + (script_c1 - C) script_n, saturated beyond; sets K^f and N^cs exactly.
    bit script_on = 1'b0;
    int script[17];
    int script_f1 = 20, script_c1 = 4, script_n = 24;

    function automatic int script_e(input int cc, input int ff);
        int dd;
        dd = ff - (script_f1 + (script_c1 - cc) * script_n);
        if (dd < -8) return -4;
        if (dd > 8) return 4;
        return script[dd + 8];
    endfunction

    function automatic logic [7:0] therm(input int ev);
        logic [7:0] q;
        for (int i = 0; i < 8; i++) q[i] = (i < ev + 4);
        return q;
    endfunction

    function automatic int ones_minus4(input logic [7:0] q);
        int n;
        n = 0;
        for (int i = 0; i < 8; i++) n += q[i];
        return n - 4;
    endfunction

    // phase error of a line against the nearest period, in TDC steps
    function automatic real phase_steps(input real line);
        real t, p;
        t = period_ps();
        p = line - t * $floor(line / t + 0.5);
        return p / t_tdc;
    endfunction

    always @(negedge ck_upd) begin
        if (force_en)   tdc <= force_val;
        else if (script_on) tdc <= therm(script_e(word_c(word), word_f(word)));
        else if (stale) tdc <= tdc_of(line_ps(word_c(word_prev), word_f(word_prev)));
        else            tdc <= tdc_of(line_ps(word_c(word), word_f(word)));
        word_prev <= word;
    end

    // ---------------------------------------------------------------------------------------------
    // Checks and monitors
    // ---------------------------------------------------------------------------------------------
    int n_pass = 0, n_fail = 0;

    // CODE read with psel held: every change must come with a pclk rising edge (5 ns + k 10 ns)
    bit code_watch = 1'b0;
    int code_changes = 0, code_off_edge = 0;
    always @(prdata) if (code_watch) begin
        code_changes++;
        if ($time % 10000 != 5000) code_off_edge++;
    end

    // the calibration registers' clock gate closes only where none of them would load a new value
    int gate_misses = 0, gate_closed = 0;
    always @(posedge ck_upd) if (rst_n && !dut.u_seq.bank_en) begin
        gate_closed++;
        if ({
                dut.u_seq.cnt_d, dut.u_seq.seen_early_d, dut.u_seq.pass_d, dut.u_seq.side_up_d,
                dut.u_seq.tried_d, dut.u_seq.coarse_step_d, dut.u_seq.last_early_d, dut.u_seq.c1_d,
                dut.u_seq.f1_d, dut.u_seq.f2_d, dut.u_seq.have2_d, dut.u_seq.beyond_d,
                dut.u_seq.cc_d, dut.u_seq.fc_d, dut.u_seq.s_d, dut.u_seq.n_d, dut.u_seq.sd_d,
                dut.u_seq.sdd_d, dut.u_seq.se_d, dut.u_seq.sde_d, dut.u_seq.dphase_d,
                dut.u_seq.rem_d, dut.u_seq.dsh_d, dut.u_seq.quo_d, dut.u_seq.dbits_d,
                dut.u_seq.kf_d, dut.u_seq.gain_kf_d, dut.u_seq.ncs_d, dut.u_seq.ncs_derived_d,
                dut.u_seq.c_last_d, dut.u_seq.armed_d, dut.u_seq.mark_d
            } !== {
                dut.u_seq.cnt, dut.u_seq.seen_early, dut.u_seq.pass, dut.u_seq.side_up,
                dut.u_seq.tried, dut.u_seq.coarse_step, dut.u_seq.last_early, dut.u_seq.c1,
                dut.u_seq.f1, dut.u_seq.f2, dut.u_seq.have2, dut.u_seq.beyond, dut.u_seq.cc,
                dut.u_seq.fc, dut.u_seq.s, dut.u_seq.n, dut.u_seq.sd, dut.u_seq.sdd, dut.u_seq.se,
                dut.u_seq.sde, dut.u_seq.dphase, dut.u_seq.rem, dut.u_seq.dsh, dut.u_seq.quo,
                dut.u_seq.dbits, dut.u_seq.kf, dut.u_seq.gain_kf, dut.u_seq.ncs,
                dut.u_seq.ncs_derived, dut.u_seq.c_last, dut.u_seq.armed, dut.u_seq.mark
            }) gate_misses++;
    end

    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAIL: %s", what);
        end
    endtask

    localparam int S_RESET = 0, S_SEARCH = 1, S_CROSS = 2, S_PROBE = 3, S_DIVIDE = 4, S_TRACK = 5,
                   S_FAIL = 6;

    // Reference of the lock rules, the hold rules and step 1 on every restart, checked at every
    // update against the sequencer. The sequencer acts on the reading registered at the edge before.
    int  ref_run_lock = 0, ref_run_sat = 0, ev_registered = 0;
    bit  ref_locked = 1'b0;
    int  lock_mismatch = 0, hold_violations = 0, restart_bad = 0, restarts = 0;
    int  held = 0, prev_state = S_RESET;
    logic [19:0] word_before;
    int  ev, state_now, target_lock, target_loss;
    bit  restart_now;

    always @(posedge ck_upd) begin
        ev            = ev_registered;
        ev_registered = ones_minus4(tdc);
        state_now   = int'(dut.u_seq.state);
        word_before = word;
        restart_now = dut.u_seq.restart;
        target_lock = (dut.cfg_u[9:5] == 0) ? 32 : int'(dut.cfg_u[9:5]);
        target_loss = (dut.cfg_u[4:0] == 0) ? 32 : int'(dut.cfg_u[4:0]);
        #1;
        // lock and loss of lock
        if (state_now == S_TRACK && !restart_now) begin
            if (!ref_locked) begin
                if (ev >= -1 && ev <= 1) ref_run_lock++; else ref_run_lock = 0;
                if (ref_run_lock == target_lock) ref_locked = 1'b1;
            end
            if (ev == 4 || ev == -4) ref_run_sat++; else ref_run_sat = 0;
            if (ref_run_sat == target_loss) ref_locked = 1'b0;
        end else begin
            ref_locked = 1'b0;
            ref_run_lock = 0;
            ref_run_sat = 0;
        end
        if (ref_locked !== dut.u_seq.locked) begin
            lock_mismatch++;
            if (lock_mismatch <= 3)
                $display("lock rule mismatch at %0t ns: reference %0d, sequencer %0d, state %0d, e %0d, run %0d",
                         $time / 1000, ref_locked, dut.u_seq.locked, state_now, ev, ref_run_lock);
        end
        // steps 2 and 3 hold a search or crossing code three updates, a probe code two
        if (word !== word_before) begin
            if (((state_now == S_SEARCH || state_now == S_CROSS) && held < 3)
                || (state_now == S_PROBE && held != 2)) begin
                hold_violations++;
                if (hold_violations <= 3)
                    $display("hold: code held %0d updates in state %0d at %0t ns", held, state_now, $time / 1000);
            end
            held = 1;
        end else begin
            held++;
        end
        // every restart enters step 1 with the reset word
        if (int'(dut.u_seq.state) == S_RESET && (prev_state != S_RESET || restart_now)) begin
            restarts++;
            if (word !== 20'd0 || dut.u_seq.kf !== 8'd64 || dut.u_seq.locked !== 1'b0) restart_bad++;
        end
        prev_state = int'(dut.u_seq.state);
    end

    // ---------------------------------------------------------------------------------------------
    // APB
    // ---------------------------------------------------------------------------------------------
    localparam logic [7:0] A_CTRL = 8'h00, A_STATUS = 8'h04, A_CODE = 8'h08, A_GAIN = 8'h0C,
                           A_TDC = 8'h10, A_LOCK_CFG = 8'h14, A_CLKWIN = 8'h18, A_COUNTS = 8'h1C;

    task automatic apb_write(input logic [7:0] a, input logic [31:0] d);
        @(posedge pclk);
        #1 psel = 1'b1; pwrite = 1'b1; paddr = a; pwdata = d; penable = 1'b0;
        @(posedge pclk);
        #1 penable = 1'b1;
        @(posedge pclk);
        #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] a, output logic [31:0] d);
        @(posedge pclk);
        #1 psel = 1'b1; pwrite = 1'b0; paddr = a; penable = 1'b0;
        @(posedge pclk);
        #1 penable = 1'b1;
        #3000;
        d = prdata;
        @(posedge pclk);
        #1 psel = 1'b0; penable = 1'b0;
    endtask

    // ---------------------------------------------------------------------------------------------
    // Scenario helpers
    // ---------------------------------------------------------------------------------------------
    task automatic set_line(input real d0_, input real dc_, input real t_, input real k_);
        d0 = d0_; dc = dc_; t_tdc = t_; df = k_ * t_ / 4.0;
    endtask

    task automatic set_clock_mhz(input real f_clk);
        t_upd = 8.0e6 / f_clk;
    endtask

    task automatic wait_updates(input int n);
        repeat (n) @(posedge ck_upd);
        #2;
    endtask

    task automatic wait_ns(input int n);
        #(n * 1000);
    endtask

    task automatic reset_all();
        rst_n = 1'b0; presetn = 1'b0;
        force_en = 1'b0; stale = 1'b0; script_on = 1'b0;
        #50000;
        presetn = 1'b1;
        if (ck_on) begin
            @(posedge ck_upd);
            #(t_upd / 4.0);
        end
        rst_n = 1'b1;
        lock_mismatch = 0; hold_violations = 0; restart_bad = 0; restarts = 0;
    endtask

    // Count of updates from now until the sequencer locks (max if it does not).
    task automatic run_to_lock(input int max, output int n);
        n = 0;
        while (!dut.u_seq.locked && n < max && !dut.u_seq.failed) begin
            @(posedge ck_upd);
            n++;
        end
        #2;
    endtask

    // expected stop of the search from the model: first late reading after an early one
    function automatic int model_search_stop();
        bit seen;
        int ee;
        seen = 0;
        for (int cc = 0; cc < 8; cc++) begin
            ee = ones_minus4(tdc_of(line_ps(cc, 0)));
            if (ee >= 0 && seen) return cc;
            if (ee <= -1) seen = 1;
        end
        return 8;
    endfunction

    // One cold start; checks lock, the period, the search stop and the gain estimate.
    real kf_err_worst = 0.0;
    int  lock_upd_worst = 0, lock_upd_best = 1000;
    int  gain_cases = 0, gain_within = 0;

    bit quiet = 1'b0;

    task automatic cold_start(input string name, input real f_clk, input int max_upd,
                              input bit check_kf);
        int  n, cstop, fails0;
        real k_true, kf_hat, ncs_true, ph, err;
        set_clock_mhz(f_clk);
        reset_all();
        cstop = model_search_stop();
        fails0 = n_fail;
        run_to_lock(max_upd, n);
        k_true   = 4.0 * df / t_tdc;
        ncs_true = dc / df;
        kf_hat   = dut.u_seq.kf / 128.0;
        ph       = phase_steps(line_ps(word_c(word), word_f(word)));
        err      = kf_hat / k_true - 1.0;
        check(dut.u_seq.locked === 1'b1 && n <= max_upd,
              $sformatf("%s: locks within %0d updates (took %0d, cause %0d)", name, max_upd, n,
                        dut.u_seq.cause));
        check(line_ps(word_c(word), word_f(word)) / period_ps() > 0.95
              && line_ps(word_c(word), word_f(word)) / period_ps() < 1.05,
              $sformatf("%s: line = %.3f T at lock", name,
                        line_ps(word_c(word), word_f(word)) / period_ps()));
        check(cstop < 8 ? int'(dut.u_seq.c1) == cstop - 1 : int'(dut.u_seq.c1) == 7,
              $sformatf("%s: search stop C* = %0d gives C1 = %0d", name, cstop, dut.u_seq.c1));
        if (check_kf) begin
            gain_cases++;
            if (err <= 0.15 && err >= -0.15) gain_within++;
            check(err <= 0.15 && err >= -0.15,
                  $sformatf("%s: Kf %.3f against %.3f (%+.1f %%)", name, kf_hat, k_true, 100 * err));
            check(dut.u_seq.ncs >= ncs_true * 0.85 - 1.0 && dut.u_seq.ncs <= ncs_true * 1.15 + 1.0,
                  $sformatf("%s: Ncs %0d against %.1f (derived %0d)", name, dut.u_seq.ncs, ncs_true,
                            dut.u_seq.ncs_derived));
        end
        if ((err < 0 ? -err : err) > kf_err_worst) kf_err_worst = (err < 0 ? -err : err);
        if (n > lock_upd_worst) lock_upd_worst = n;
        if (n < lock_upd_best) lock_upd_best = n;
        if (!quiet || n_fail != fails0)
        $display("lock %-18s %5.1f MHz: %3d updates, C1 %0d F1 %2d, C %0d F %2d, phase %+.2f t_TDC, Kf %.3f/%.3f, Ncs %0d/%.1f%s",
                 name, f_clk, n, dut.u_seq.c1, dut.u_seq.f1, word_c(word), word_f(word), ph, kf_hat,
                 k_true, dut.u_seq.ncs, ncs_true, dut.u_seq.ncs_derived ? " derived" : "");
    endtask

    // ---------------------------------------------------------------------------------------------
    // Scenarios
    // ---------------------------------------------------------------------------------------------
    int          unknown, n, r0;
    logic [31:0] d;

    initial begin
        // ---- reset: every output known
        rst_n = 1'b0; presetn = 1'b0; tdc = 8'h0F;
        #20000;
        unknown = 0;
        for (int i = 0; i < 20; i++) if (word[i] !== 1'b0 && word[i] !== 1'b1) unknown++;
        for (int i = 0; i < 32; i++) if (prdata[i] !== 1'b0 && prdata[i] !== 1'b1) unknown++;
        if (locked !== 1'b0 && locked !== 1'b1) unknown++;
        if (cal_fail !== 1'b0 && cal_fail !== 1'b1) unknown++;
        if (pready !== 1'b0 && pready !== 1'b1) unknown++;
        $display("reset_unknown_outputs = %0d", unknown);
        check(unknown == 0, "reset: no unknown output");
        check(word == 20'd0 && locked == 1'b0 && cal_fail == 1'b0 && pready == 1'b1,
              "reset: word 0, locked 0, cal_fail 0, pready 1");

        // ---- register reset values (APB up, sequencer held in reset)
        presetn = 1'b1;
        #20000;
        apb_read(A_CTRL, d);     check(d == 32'h0, $sformatf("reset value CTRL %h", d));
        apb_read(A_STATUS, d);   check(d == 32'h10, $sformatf("reset value STATUS %h", d));
        apb_read(A_CODE, d);     check(d == 32'h0, $sformatf("reset value CODE %h", d));
        apb_read(A_GAIN, d);     check(d == 32'h1_1040, $sformatf("reset value GAIN %h", d));
        apb_read(A_TDC, d);      check(d == 32'h0F00, $sformatf("reset value TDC %h", d));
        apb_read(A_LOCK_CFG, d); check(d == 32'h1010, $sformatf("reset value LOCK_CFG %h", d));
        apb_read(A_CLKWIN, d);   check(d == 32'h032001E0, $sformatf("reset value CLKWIN %h", d));
        apb_read(A_COUNTS, d);   check(d == 32'h0, $sformatf("reset value COUNTS %h", d));
        apb_read(8'h20, d);      check(d == 32'h0, "unmapped address 0x20 reads 0");
        rst_n = 1'b1;
        wait_updates(3);
        unknown = 0;
        for (int i = 0; i < 20; i++) if (word[i] !== 1'b0 && word[i] !== 1'b1) unknown++;
        for (int i = 0; i < 32; i++) if (prdata[i] !== 1'b0 && prdata[i] !== 1'b1) unknown++;
        if (locked !== 1'b0 && locked !== 1'b1) unknown++;
        if (cal_fail !== 1'b0 && cal_fail !== 1'b1) unknown++;
        if (pready !== 1'b0 && pready !== 1'b1) unknown++;
        check(unknown == 0, $sformatf("reset: no unknown output after release (%0d)", unknown));

        // ---- cold starts across the band in 2 MHz steps at five line corners
        for (int corner = 0; corner < 6; corner++) begin
            gain_cases = 0; gain_within = 0; kf_err_worst = 0.0; lock_upd_worst = 0; lock_upd_best = 1000;
            quiet = 1'b1;
            for (int fi = 400; fi <= 600; fi += 2) begin
                case (corner)
                    0: set_line(190.0, 95.0, 47.5, 0.50);
                    1: set_line(270.0, 131.0, 65.5, 0.45);
                    2: set_line(140.0, 72.0, 36.0, 0.60);
                    3: set_line(190.0, 95.0, 47.5, 0.40);
                    4: set_line(205.0, 101.0, 50.5, 0.55);
                    default: begin
                        set_line(190.0, 95.0, 47.5, 0.50);
                        skew = '{0.25, 0.4, 0.15, 0.35, 0.2, 0.45, 0.1, 0.3};
                    end
                endcase
                cold_start($sformatf("corner%0d_%0d", corner, fi), fi, 150, 1);
            end
            quiet = 1'b0;
            skew = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
            $display("gain corner %0d (d0 %.0f, dc %.0f, t_TDC %.1f ps, K %.2f%s): %0d of %0d cold starts with Kf within 15 %%, worst |error| %.1f %%, lock in %0d to %0d updates",
                     corner, d0, dc, t_tdc, 4.0 * df / t_tdc,
                     corner == 5 ? ", TDC taps off by 0.10 ... 0.45 t_TDC" : "", gain_within, gain_cases,
                     100 * kf_err_worst, lock_upd_best, lock_upd_worst);
        end
        check(lock_mismatch == 0, $sformatf("lock rule: sequencer agrees with the reference (%0d mismatches)", lock_mismatch));
        check(hold_violations == 0, $sformatf("steps 2 and 3 hold each code three updates, a probe code two (%0d violations)", hold_violations));

        // ---- short end: lock at C = 0 with F1 < Ncs, Ncs derived from Kf
        for (int k = 0; k < 5; k++) begin
            set_line(380.0 + 6.0 * k, 95.0, 47.5, 0.42 + 0.04 * k);
            cold_start($sformatf("short_end_%0d", k), 600.0, 150, 1);
        end
        check(dut.u_seq.ncs_derived === 1'b1 && dut.u_seq.c1 == 3'd0,
              "short end: C1 = 0 and STATUS says Ncs is derived");
        apb_read(A_STATUS, d);
        check(d[3] == 1'b1, $sformatf("short end: STATUS.ncs_derived read %h", d));

        // ---- short end with a coarse step of 20.2 fine codes against the 16 derived from Kf, then the
        //      clock falls from 600 MHz until C = 0, F = 60 is one period: the first upward hand-over
        //      measures Ncs
        set_line(358.0, 120.0, 47.5, 0.50);
        cold_start("short_end_handover", 600.0, 150, 0);
        check(dut.u_seq.ncs_derived === 1'b1 && dut.u_seq.ncs == 7'd16 && word_c(word) == 0,
              $sformatf("short end before the fall: C %0d, Ncs %0d, derived %0d", word_c(word), dut.u_seq.ncs,
                        dut.u_seq.ncs_derived));
        r0 = restarts;
        for (int i = 1; i <= 600; i++) begin
            t_upd = 8.0e6 / 600.0 + (32.0 * (d0 + 60.0 * df) - 8.0e6 / 600.0) * (i < 500 ? i : 500) / 500.0;
            @(posedge ck_upd);
        end
        #2;
        check(!dut.u_seq.ncs_derived && dut.u_seq.ncs >= 7'd18 && dut.u_seq.ncs <= 7'd21 && word_c(word) == 1
              && dut.u_seq.locked && restarts == r0,
              $sformatf("short end, clock falling: Ncs %0d (derived %0d) against 20.2 at C %0d, locked %0d, %0d restarts",
                        dut.u_seq.ncs, dut.u_seq.ncs_derived, word_c(word), dut.u_seq.locked, restarts - r0));
        $display("gain short_end_handover: Ncs %0d measured across C 0 to 1 against 20.2 (16 derived)", dut.u_seq.ncs);
        apb_read(A_STATUS, d);
        check(d[3] == 1'b0, $sformatf("short end, clock falling: STATUS.ncs_derived read %h", d));

        // ---- short end with the output high 400 ps over half a period: the probe's last codes read
        //      the falling edge (e = +3, +2 after the +4s), which must stay out of the slope
        set_line(410.0, 95.0, 47.5, 0.50);
        pulse_extra = 400.0;
        cold_start("falling_edge_in_probe", 600.0, 150, 1);
        pulse_extra = 0.0;

        // ---- no stop by C = 7: step 3 at C = 7; the pair does not fit below, Ncs is derived
        set_line(120.0, 50.0, 25.0, 0.50);
        cold_start("no_stop_c7", 400.0, 150, 1);
        check(dut.u_seq.c1 == 3'd7 && dut.u_seq.ncs_derived && word_c(word) == 7,
              $sformatf("no stop: step 3 at C = 7, Ncs derived (C1 %0d, derived %0d)", dut.u_seq.c1,
                        dut.u_seq.ncs_derived));

        // ---- a long coarse step: neither side fits, both are tried, Ncs is derived
        set_line(190.0, 95.0, 47.5 / 2.8, 0.50);
        cold_start("both_sides", 450.0, 150, 0);
        check(dut.u_seq.tried && dut.u_seq.ncs_derived && dut.u_seq.ncs == 7'd16,
              $sformatf("both sides tried, Ncs = 8/Kf = %0d derived", dut.u_seq.ncs));

        // ---- a zero reading at a coarse code counts as late (4 D(3, 0) = T exactly)
        set_line(190.0, 95.0, 47.5, 0.50);
        cold_start("zero_at_c3", 8.0e6 / (8.0 * 1900.0), 150, 1);
        check(dut.u_seq.c1 == 3'd2, $sformatf("zero reading: search stops at C* = 3 (C1 = %0d)", dut.u_seq.c1));

        // ---- the search at 600 MHz: C = 0 reads late before any early reading and is passed
        set_line(190.0, 95.0, 47.5, 0.50);
        set_clock_mhz(600.0);
        check(ones_minus4(tdc_of(line_ps(0, 0))) >= 0, "search case: C = 0 reads late at 600 MHz");
        cold_start("search_600", 600.0, 150, 1);
        check(dut.u_seq.c1 != 3'd0 && dut.u_seq.c1 == 3'd2,
              $sformatf("search: no stop at the first late reading without an early one (C1 = %0d)", dut.u_seq.c1));

        // ---- readings one more update late: the second reading of each code is still its own
        set_line(190.0, 95.0, 47.5, 0.50);
        set_clock_mhz(500.0);
        reset_all();
        stale = 1'b1;
        r0 = model_search_stop();
        n = 0;
        while (dut.u_seq.state != S_CROSS && n < 100) begin @(posedge ck_upd); n++; end
        #2;
        check(int'(dut.u_seq.c1) == r0 - 1,
              $sformatf("late readings: search still stops at C* = %0d (C1 = %0d)", r0, dut.u_seq.c1));
        stale = 1'b0;

        // ---- lock, then loss of lock after 16 saturated readings, restart at step 1
        set_line(190.0, 95.0, 47.5, 0.50);
        cold_start("before_loss", 500.0, 150, 0);
        wait_ns(500);
        apb_read(A_COUNTS, d);
        check(d == 32'h0000_0001, $sformatf("COUNTS after one lock: %h", d));
        // e = +4 and -4 in turn: saturated readings that leave the line where it is
        saturate(15);
        force_val = 8'h0F;
        wait_updates(1);
        check(dut.u_seq.state == S_TRACK && dut.u_seq.locked, "loss: 15 saturated readings keep lock");
        saturate(15);
        force_en = 1'b0;
        wait_updates(2);
        check(dut.u_seq.state == S_TRACK && dut.u_seq.locked,
              "loss: a run of 15 broken by one zero reading, then 15 more, keeps lock");
        r0 = restarts;
        saturate(16);
        wait_updates(1);
        check(restarts == r0 + 1 && dut.u_seq.state == S_RESET && word == 20'd0 && !dut.u_seq.locked,
              "loss: 16 saturated readings in a row restart at step 1 with C = 0, F = 0");
        force_en = 1'b0;
        run_to_lock(150, n);
        check(dut.u_seq.locked && dut.u_seq.cause == 4'd1, $sformatf("loss: relocks in %0d updates, cause 1", n));
        wait_ns(500);
        apb_read(A_COUNTS, d);
        check(d == 32'h0001_0002, $sformatf("COUNTS after a loss and relock: %h (losses 1, locks 2)", d));
        apb_read(A_STATUS, d);
        check(d[11:8] == 4'd1 && d[6:4] == 3'd4 && d[0] == 1'b1,
              $sformatf("STATUS after relock: %h (cause 1, step 4, locked)", d));
        check(restart_bad == 0, $sformatf("every restart entered step 1 with the reset word (%0d bad)", restart_bad));

        // ---- calibration that cannot succeed: a line too short for the clock
        set_line(100.0, 20.0, 47.5, 0.085);
        set_clock_mhz(400.0);
        reset_all();
        n = 0;
        while (!dut.u_seq.failed && n < 300) begin @(posedge ck_upd); n++; end
        wait_ns(500);
        check(dut.u_seq.failed && dut.u_seq.cause == 4'd8 && cal_fail && !locked,
              $sformatf("short line: cal_fail after %0d updates, cause %0d", n, dut.u_seq.cause));
        apb_read(A_STATUS, d);
        check(d[1] == 1'b1 && d[6:4] == 3'd0 && d[11:8] == 4'd8,
              $sformatf("short line: STATUS %h (cal_fail, step 0, cause 8)", d));
        r0 = restarts;
        apb_write(A_STATUS, 32'h2);
        wait_ns(200);
        check(cal_fail == 1'b0, "short line: writing STATUS.cal_fail clears it");
        n = 0;
        while (!dut.u_seq.failed && n < 300) begin @(posedge ck_upd); n++; end
        wait_ns(500);
        check(restarts == r0 + 1 && dut.u_seq.failed && cal_fail,
              "short line: the retry passes step 1 and fails again");

        // ---- a line early at every code: F reaches 63 still early at C = 7
        set_line(190.0, 40.0, 47.5, 0.10);
        cold_start_fail("early_to_63", 400.0, 4'd8);
        check(word_c(word) == 7 && word_f(word) == 63, $sformatf("early to the end: word held at C = %0d, F = %0d",
              word_c(word), word_f(word)));

        // ---- gain outside its window
        set_line(190.0, 95.0, 47.5, 0.15);
        cold_start_fail("low_gain", 500.0, 4'd9);
        set_line(190.0, 95.0, 47.5 / 2.8, 0.50);
        cold_start_fail("long_coarse_step", 505.0, 4'd10);

        // ---- APB: every register
        set_line(190.0, 95.0, 47.5, 0.50);
        cold_start("apb", 500.0, 150, 0);
        wait_ns(500);
        apb_read(A_CODE, d);
        check(d[2:0] == word_c(word) && d[13:8] == word_f(word), $sformatf("CODE %h against the word", d));
        apb_read(A_GAIN, d);
        check(d[7:0] == dut.u_seq.kf && d[14:8] == dut.u_seq.ncs && d[16] == 1'b1, $sformatf("GAIN %h", d));
        check(dut.u_seq.gain_kf == 10'((4096 + dut.u_seq.kf / 2) / dut.u_seq.kf),
              $sformatf("gain: g/Kf = %0d/256 for g = 1/8 and Kf = %0d/128", dut.u_seq.gain_kf, dut.u_seq.kf));
        apb_write(A_GAIN, 32'h0000_FFFF);
        apb_read(A_GAIN, d);
        check(d[16] == 1'b0 && d[7:0] == dut.u_seq.kf && d[14:8] == dut.u_seq.ncs,
              $sformatf("GAIN.g written 0, Kf and Ncs read-only: %h", d));
        wait_updates(8);
        check(dut.u_seq.gain_sh == 2'd2, "GAIN.g = 0 reaches the sequencer as g = 1/4");
        apb_read(A_TDC, d);
        check($signed(d[3:0]) >= -1 && $signed(d[3:0]) <= 1 && d[15:8] != 8'h00,
              $sformatf("TDC in lock %h", d));
        apb_write(A_TDC, 32'hFFFF_FFFF);
        apb_read(A_CODE, d);
        check(d[2:0] == word_c(word), "TDC and CODE are read-only");
        apb_write(A_LOCK_CFG, 32'h0000_0C08);
        apb_read(A_LOCK_CFG, d);
        check(d == 32'h0000_0C08, $sformatf("LOCK_CFG written 0x0C08 reads %h", d));
        wait_updates(8);
        check(dut.cfg_u[9:5] == 5'd8 && dut.cfg_u[4:0] == 5'd12, "LOCK_CFG reaches the sequencer");
        apb_write(A_CTRL, 32'h1);
        apb_read(A_CTRL, d);
        check(d == 32'h0, "CTRL reads 0");
        wait_updates(6);
        check(dut.u_seq.cause == 4'd5, $sformatf("CTRL.restart restarts the sequencer (cause %0d)", dut.u_seq.cause));
        run_to_lock(150, n);
        check(dut.u_seq.locked, "relock with a lock run of 8");
        check(dut.u_seq.gain_kf == 10'((8192 + dut.u_seq.kf / 2) / dut.u_seq.kf),
              $sformatf("gain: g/Kf = %0d/256 for g = 1/4 and Kf = %0d/128 after step 3", dut.u_seq.gain_kf,
                        dut.u_seq.kf));
        apb_write(A_GAIN, 32'h0001_0000);
        check(lock_mismatch == 0, "lock run of 8 agrees with the reference");
        apb_write(A_LOCK_CFG, 32'h0000_1010);
        apb_write(A_CLKWIN, 32'h0456_0123);
        apb_read(A_CLKWIN, d);
        check(d == 32'h0456_0123, $sformatf("CLKWIN written 0x04560123 reads %h", d));
        apb_write(A_CLKWIN, 32'h0320_01E0);
        apb_read(A_COUNTS, d);
        check(d[15:0] != 16'd0, "COUNTS nonzero before clearing");
        apb_write(A_COUNTS, 32'h0);
        apb_read(A_COUNTS, d);
        check(d == 32'h0, $sformatf("COUNTS cleared by a write: %h", d));
        apb_write(A_STATUS, 32'hFFFF_FFFD);
        apb_read(A_STATUS, d);
        check(d[0] == 1'b1 && d[6:4] == 3'd4, $sformatf("STATUS read-only bits ignore writes: %h", d));
        check(pready === 1'b1, "pready is 1");

        // ---- directed cases of the review's slips ----------------------------------------------

        // gain window: scripted probes give K^f codes 31, 32, 126 and 128 (127 is not reachable by the
        // least-squares slope of whole readings), and crossings N^cs 7, 8, 40 and 41 apart
        set_clock_mhz(500.0);
        script = '{-1, -1, -1, -1, -1, -1, -1, -1, 0, 1, 1, 1, 1, 2, 2, 2, 2};
        script_case("kf_31", 20, 24, 8'd31, 7'd24, 4'd9);
        script = '{-1, -1, -1, -1, -1, -1, -1, -1, 0, 1, 1, 1, 1, 1, 1, 3, 3};
        script_case("kf_32", 20, 24, 8'd32, 7'd24, 4'd0);
        script = '{-4, -4, -4, -4, -3, -3, -2, -2, 0, 1, 3, 3, 4, 4, 4, 4, 4};
        script_case("kf_126", 20, 24, 8'd126, 7'd24, 4'd0);
        script = '{-4, -4, -4, -4, -4, -2, -1, -1, 0, 2, 3, 4, 4, 4, 4, 4, 4};
        script_case("kf_128", 20, 24, 8'd128, 7'd24, 4'd9);
        script = '{-4, -4, -3, -3, -2, -2, -1, -1, 0, 1, 1, 2, 2, 3, 3, 4, 4};
        script_case("ncs_7", 12, 7, 8'd70, 7'd7, 4'd10);
        script_case("ncs_8", 12, 8, 8'd70, 7'd8, 4'd0);
        script_case("ncs_40", 12, 40, 8'd70, 7'd40, 4'd0);
        script_case("ncs_41", 12, 41, 8'd70, 7'd41, 4'd10);

        // crossing limit: readings of -1 and +1 beside a crossing with no zero bin; cal_fail at the
        // 24th reading of the first crossing
        script = '{-4, -4, -3, -3, -2, -2, -1, -1, 1, 1, 1, 2, 2, 3, 3, 4, 4};
        script_f1 = 20; script_c1 = 4; script_n = 24;
        reset_all();
        script_on = 1'b1;
        n = 0;
        r0 = 0;
        while (!dut.u_seq.failed && n < 400) begin
            @(posedge ck_upd);
            if (dut.u_seq.state == S_CROSS && dut.u_seq.hold == 2'd0 && !dut.u_seq.pass) r0++;
            n++;
        end
        #2;
        check(dut.u_seq.failed && dut.u_seq.cause == 4'd11 && r0 == 24,
              $sformatf("crossing limit: cal_fail cause 11 at the 24th reading (cause %0d after %0d readings)",
                        dut.u_seq.cause, r0));
        script_on = 1'b0;

        // loss of lock before lock: 16 saturated readings in step 4 restart at step 1 (cause 1), and
        // COUNTS counts no loss
        set_line(190.0, 95.0, 47.5, 0.50);
        set_clock_mhz(500.0);
        reset_all();
        n = 0;
        while (dut.u_seq.state != S_TRACK && n < 300) begin @(posedge ck_upd); n++; end
        #2;
        r0 = restarts;
        check(!dut.u_seq.locked, "loss before lock: step 4 entered unlocked");
        saturate(16);
        wait_updates(1);
        check(restarts == r0 + 1 && dut.u_seq.state == S_RESET && dut.u_seq.cause == 4'd1,
              $sformatf("loss before lock: restart at step 1 with cause 1 (cause %0d)", dut.u_seq.cause));
        force_en = 1'b0;
        run_to_lock(200, n);
        wait_ns(500);
        apb_read(A_COUNTS, d);
        check(dut.u_seq.locked && d == 32'h0000_0001, $sformatf("loss before lock: no loss counted, COUNTS %h", d));

        // a zero reading below F = 8 or above F = 55 in step 4 makes no hand-over
        force_val = 8'h0F;
        force_en = 1'b1;
        wait_updates(3);
        r0 = word_c(word);
        @(negedge ck_upd);
        force dut.u_track.acc_q = 10'(5 * 16);
        #1 release dut.u_track.acc_q;
        wait_updates(3);
        check(int'(dut.u_track.c) == r0 && dut.u_track.f == 6'd5,
              $sformatf("zero reading at F = 5: no hand-over (C %0d -> %0d, F %0d)", r0, dut.u_track.c, dut.u_track.f));
        @(negedge ck_upd);
        force dut.u_track.acc_q = 10'(59 * 16);
        #1 release dut.u_track.acc_q;
        wait_updates(3);
        check(int'(dut.u_track.c) == r0 && dut.u_track.f == 6'd59,
              $sformatf("zero reading at F = 59: no hand-over (C %0d -> %0d, F %0d)", r0, dut.u_track.c, dut.u_track.f));
        force_en = 1'b0;

        // rst_n alone (presetn high): COUNTS unchanged, then one more lock
        set_line(190.0, 95.0, 47.5, 0.50);
        cold_start("rst_n_alone", 500.0, 150, 0);
        wait_ns(500);
        apb_write(A_COUNTS, 32'h0);
        apb_read(A_COUNTS, d);
        check(d == 32'h0, $sformatf("rst_n alone: COUNTS cleared (%h)", d));
        run_to_lock(150, n);
        wait_ns(500);
        @(negedge ck_upd);
        rst_n = 1'b0;
        wait_ns(200);
        rst_n = 1'b1;
        wait_ns(500);
        apb_read(A_COUNTS, d);
        check(d == 32'h0, $sformatf("rst_n alone: COUNTS still 0 after rst_n (%h)", d));
        run_to_lock(150, n);
        wait_ns(500);
        apb_read(A_COUNTS, d);
        check(d == 32'h0000_0001, $sformatf("rst_n alone: one lock after it, COUNTS %h", d));

        // the status reaches pclk through its handshake: CODE changes only at pclk edges while
        // ck_upd's edges (400 MHz, every 10 ns from 0) fall between them
        set_clock_mhz(400.0);
        reset_all();
        @(posedge pclk);
        #1 psel = 1'b1; pwrite = 1'b0; paddr = A_CODE; penable = 1'b0;
        code_watch = 1'b1; code_changes = 0; code_off_edge = 0;
        run_to_lock(200, n);
        code_watch = 1'b0;
        #1 psel = 1'b0;
        check(code_changes >= 10 && code_off_edge == 0,
              $sformatf("status handshake: CODE read changed %0d times, %0d of them off a pclk edge",
                        code_changes, code_off_edge));

        // ---- clock watch: in range, out of range, stopped, changed
        clock_case("ck_upd_50", 50.0, 0);
        clock_case("ck_upd_62.5", 62.5, 0);
        clock_case("ck_upd_75", 75.0, 0);
        clock_case("ck_upd_45", 45.0, 1);
        clock_case("ck_upd_80", 80.0, 1);
        clock_case("ck_upd_125", 125.0, 1);

        // no clock at all
        set_clock_mhz(400.0);
        ck_on = 1'b0;
        reset_all();
        wait_ns(25000);
        apb_read(A_STATUS, d);
        check(cal_fail && d[2] == 1'b1 && !locked, $sformatf("ck_upd_0: cal_fail and clk_stopped (STATUS %h)", d));
        ck_on = 1'b1;

        // started inside the first window after reset: that window is discarded
        set_clock_mhz(400.0);
        ck_on = 1'b0;
        reset_all();
        wait_ns(5000);
        ck_on = 1'b1;
        wait_ns(27000);
        check(!cal_fail && locked && dut.u_clkwatch.count >= 12'd480,
              $sformatf("clock started 5 us after reset: no cal_fail, locked (count %0d)", dut.u_clkwatch.count));

        // stopped and started inside one window: discarded, no cal_fail, no restart
        set_line(190.0, 95.0, 47.5, 0.50);
        cold_start("stop_short", 400.0, 150, 0);
        wait_ns(25000);
        r0 = restarts;
        ck_on = 1'b0;
        wait_ns(3000);
        check(!locked, "short stop: locked falls while the clock is stopped");
        ck_on = 1'b1;
        wait_ns(25000);
        check(!cal_fail && restarts == r0 && dut.u_seq.locked && locked,
              $sformatf("short stop: no cal_fail, no restart, locked again (cal_fail %0d, restarts %0d)",
                        cal_fail, restarts - r0));

        // stopped for more than a window: cal_fail, restart at step 1 when edges return
        ck_on = 1'b0;
        wait_ns(25000);
        apb_read(A_STATUS, d);
        check(cal_fail && d[2] == 1'b1 && !locked, $sformatf("long stop: cal_fail and clk_stopped (STATUS %h)", d));
        r0 = restarts;
        ck_on = 1'b1;
        wait_updates(8);
        check(restarts == r0 + 1 && dut.u_seq.cause == 4'd3, $sformatf("long stop: restart at step 1 when edges return (cause %0d)", dut.u_seq.cause));
        run_to_lock(150, n);
        wait_ns(25000);
        check(dut.u_seq.locked && cal_fail, "long stop: relocks, cal_fail stays until written");
        apb_write(A_STATUS, 32'h2);
        wait_ns(100);
        check(!cal_fail && locked, "long stop: cal_fail cleared by a write, locked");

        // a clock that keeps stopping: four returns with no window judged
        set_line(190.0, 95.0, 47.5, 0.50);
        set_clock_mhz(400.0);
        reset_all();
        for (int i = 0; i < 5; i++) begin
            wait_ns(2000);
            ck_on = 1'b0;
            wait_ns(1000);
            ck_on = 1'b1;
        end
        wait_ns(1000);
        check(cal_fail && !locked, "clock stopping every 3 us: cal_fail after four returns");
        apb_write(A_STATUS, 32'h2);
        wait_ns(25000);
        check(!cal_fail && locked, "clock running again: locked, cal_fail stays clear");

        // clock changed by more than 15 % in lock: restart, no cal_fail
        set_clock_mhz(400.0);
        wait_ns(25000);
        r0 = restarts;
        set_clock_mhz(500.0);
        wait_ns(25000);
        check(restarts >= r0 + 1 && !cal_fail, $sformatf("clock +25 %%: restart without cal_fail (%0d restarts)", restarts - r0));
        run_to_lock(150, n);
        wait_ns(25000);
        check(dut.u_seq.locked && locked, "clock +25 %: relocked");
        r0 = restarts;
        set_clock_mhz(540.0);
        wait_ns(30000);
        check(restarts == r0 && locked && !cal_fail, $sformatf("clock +8 %%: no restart (%0d restarts)", restarts - r0));
        check(restart_bad == 0, $sformatf("every restart entered step 1 with the reset word (%0d bad)", restart_bad));
        check(gate_misses == 0 && gate_closed > 1000,
              $sformatf("calibration registers unchanged at the %0d edges with their gate closed (%0d would load)",
                        gate_closed, gate_misses));

        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish;
    end

    // A scripted cold start: the K^f and N^cs it must reach, and the failure cause (0: lock).
    task automatic script_case(input string name, input int f1, input int ncs_true, input logic [7:0] kf_want,
                               input logic [6:0] ncs_want, input logic [3:0] cause);
        int n;
        script_f1 = f1; script_c1 = 4; script_n = ncs_true;
        reset_all();
        script_on = 1'b1;
        n = 0;
        while (!dut.u_seq.failed && !dut.u_seq.locked && n < 400) begin @(posedge ck_upd); n++; end
        #2;
        if (cause == 4'd0)
            check(dut.u_seq.locked && dut.u_seq.kf == kf_want && dut.u_seq.ncs == ncs_want,
                  $sformatf("%s: locks with Kf %0d/128 and Ncs %0d (locked %0d, Kf %0d, Ncs %0d)", name, kf_want,
                            ncs_want, dut.u_seq.locked, dut.u_seq.kf, dut.u_seq.ncs));
        else
            check(dut.u_seq.failed && dut.u_seq.cause == cause && (cause == 4'd9 ? dut.u_seq.kf == kf_want
                                                                                 : dut.u_seq.ncs == ncs_want),
                  $sformatf("%s: cal_fail cause %0d (failed %0d, cause %0d, Kf %0d, Ncs %0d)", name, cause,
                            dut.u_seq.failed, dut.u_seq.cause, dut.u_seq.kf, dut.u_seq.ncs));
        script_on = 1'b0;
    endtask

    // n saturated readings, +4 and -4 in turn
    task automatic saturate(input int n);
        force_en = 1'b1;
        for (int i = 0; i < n; i++) begin
            force_val = (i % 2) ? 8'h00 : 8'hFF;
            @(negedge ck_upd);
            #2;
        end
        @(posedge ck_upd);
        #2;
    endtask

    // A calibration that must fail with a given cause.
    task automatic cold_start_fail(input string name, input real f_clk, input logic [3:0] cause);
        int n;
        set_clock_mhz(f_clk);
        reset_all();
        n = 0;
        while (!dut.u_seq.failed && !dut.u_seq.locked && n < 300) begin @(posedge ck_upd); n++; end
        wait_ns(500);
        check(dut.u_seq.failed && cal_fail && !locked && dut.u_seq.cause == cause,
              $sformatf("%s: cal_fail with cause %0d (failed %0d, cause %0d, Kf %.3f, Ncs %0d)",
                        name, cause, dut.u_seq.failed, dut.u_seq.cause, dut.u_seq.kf / 128.0,
                        dut.u_seq.ncs));
    endtask

    // ck_upd at f_upd MHz (pclk 100 MHz) over three windows: cal_fail expected or not.
    task automatic clock_case(input string name, input real f_upd, input bit expect_fail);
        set_line(190.0, 95.0, 47.5, 0.50);
        t_upd = 1.0e6 / f_upd;
        reset_all();
        wait_ns(32000);
        check(cal_fail == expect_fail && (expect_fail ? !locked : 1'b1),
              $sformatf("%s MHz: cal_fail %0d (expected %0d), last count %0d, locked %0d",
                        name, cal_fail, expect_fail, dut.u_clkwatch.count, locked));
        if (!expect_fail) begin
            check(dut.u_clkwatch.count >= 12'd480 && dut.u_clkwatch.count <= 12'd800,
                  $sformatf("%s MHz: count %0d inside 480 ... 800", name, dut.u_clkwatch.count));
            check(locked, $sformatf("%s MHz: locked", name));
        end else begin
            check(dut.u_seq.cause == 4'd2, $sformatf("%s MHz: restart with cause 2 (%0d)", name, dut.u_seq.cause));
        end
    endtask
endmodule
