// ------------------------------------------------------------------------------------------------
// tb_track.sv  Self-checking Icarus bench of picoskew_track
// ------------------------------------------------------------------------------------------------
// A reading is registered at one edge and applied at the next, so most cases take two updates.
`timescale 1ns/1ps
module tb_track;
    logic        ck_upd = 1'b0, rst_n, preset = 1'b0;   // rst_n unknown until the bench pulls it low
    logic        freeze = 1'b0;
    logic [7:0]  tdc = 8'h0F;
    logic [2:0]  preset_c = 3'd0;
    logic [5:0]  preset_f = 6'd0;
    logic [9:0]  gain_kf = 10'd128;
    logic [6:0]  preset_ncs = 7'd24;
    logic [19:0] word;
    logic signed [3:0] e;
    logic [2:0]  c;
    logic [5:0]  f;

    picoskew_track dut (.*);

    int n_pass = 0, n_fail = 0;

    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAIL: %s", what);
        end
    endtask

    // One ck_upd period (20 ns, 50 MHz); outputs are looked at 1 ns after the rising edge.
    task automatic upd();
        #9 ck_upd = 1'b1;
        #1;
        #10 ck_upd = 1'b0;
    endtask

    // 1 when no bit is x or z (the reduction of any unknown bit is unknown).
    function automatic bit known(input logic [63:0] v);
        return (^v) !== 1'bx;
    endfunction

    // TDC pattern for a reading e: (e + 4) ones from q0 up (a clean thermometer).
    function automatic logic [7:0] therm(input int ev);
        logic [7:0] t;
        t = 8'h00;
        for (int i = 0; i < 8; i++) t[i] = (i < ev + 4);
        return t;
    endfunction

    // g/Kf in Q2.8 as the sequencer's divider forms it: round(2^(15 - gs) / kf)
    function automatic int gkf_of(input int kf_raw, input int gs);
        return ((1 << (15 - gs)) + kf_raw / 2) / kf_raw;
    endfunction

    // The expected step in acc LSBs (1/16 fine code): round(|e| gain_kf / 16), halves up.
    function automatic int step_lsb(input int ev, input int gkf);
        return ((ev < 0 ? -ev : ev) * gkf + 8) / 16;
    endfunction

    // Word decode, independent of the RTL: C, F and "is a thermometer from t0 up".
    `include "tb_word.svh"
    function automatic bit word_therm_ok(input logic [19:0] w);
        bit seen0, ok;
        seen0 = 0;
        ok = 1;
        for (int i = 5; i < 20; i++) begin
            if (!w[i]) seen0 = 1;
            else if (seen0) ok = 0;
        end
        return ok;
    endfunction
    function automatic logic [19:0] word_of(input int cc, input int ff);
        logic [19:0] w;
        w[2:0] = cc[2:0];
        w[3] = ff[0];
        w[4] = ff[1];
        for (int i = 0; i < 15; i++) w[5+i] = ((ff >> 2) > i);
        return w;
    endfunction

    // Load C, F with one preset update (the reading at that update is a zero).
    task automatic load(input int cc, input int ff);
        preset = 1'b1; preset_c = 3'(cc); preset_f = 6'(ff); tdc = 8'h0F;
        upd();
        preset = 1'b0;
    endtask

    // One update with reading ev.
    task automatic upd_e(input int ev);
        tdc = therm(ev);
        upd();
    endtask

    // Reading ev, then a zero reading: ev alone is applied, at the second edge.
    task automatic apply(input int ev);
        upd_e(ev);
        upd_e(0);
    endtask

    int     acc0, acc1, st, exp_acc, j0, j1, c0;
    logic [19:0] w0;
    int     kfs[4];
    int     fl[20];
    logic [7:0] z[4];
    int     cc, n_cases;

    // Closed loop against the line model.
    task automatic closed_loop(input string name, input int c_0, input int f_0, input int ncs_l,
                               input int ncs_h, input real k_l, input int kf_h, input int gs,
                               input real dj, input int max_upd);
        real jt, jv, x;
        int  ev, run, first, n_upd;
        bit  settled, no_x, stayed;
        preset_ncs = 7'(ncs_h); gain_kf = 10'(gkf_of(kf_h, gs));
        load(c_0, f_0);
        jt = c_0 * ncs_l + f_0 + dj;
        run = 0; first = -1; settled = 0; no_x = 1; stayed = 1;
        for (n_upd = 0; n_upd < max_upd + 16; n_upd++) begin
            // The line reads the word set at the last update; the filter applies that reading one
            // update later (the line sees the integer word only).
            jv = word_c(word) * ncs_l + word_f(word);
            x = k_l * (jv - jt);
            ev = (x >= 0) ? $rtoi(x + 0.5) : -$rtoi(-x + 0.5);
            if (ev > 4) ev = 4;
            if (ev < -4) ev = -4;
            upd_e(ev);
            if (!known(word)) no_x = 0;
            if (ev >= -1 && ev <= 1) run++; else begin
                run = 0;
                if (settled) stayed = 0;
            end
            if (run == 16 && !settled) begin settled = 1; first = n_upd - 15; end
        end
        check(settled && first <= max_upd, $sformatf("%s: |e| <= 1 for 16 updates from update %0d (limit %0d)",
              name, first, max_upd));
        check(stayed, $sformatf("%s: stays within |e| <= 1 once settled", name));
        check(no_x, $sformatf("%s: word never unknown", name));
        $display("loop %-12s settled from update %0d, J = %0d (target %.2f), C = %0d F = %0d",
                 name, first, word_c(word) * ncs_l + word_f(word), jt, c, f);
    endtask

    initial begin
        int fd, r;
        string line, name;
        int c_0, f_0, ncs_l, ncs_h, kf_h, gs, mx;
        real k_l, dj;

        kfs = '{51, 64, 77, 128};
        fl = '{0, 1, 2, 3, 4, 5, 6, 7, 8, 15, 16, 17, 31, 32, 33, 55, 56, 59, 62, 63};
        z = '{8'b0000_1111, 8'b1111_0000, 8'b0101_0101, 8'b1001_1001};

        // ---- reset: rst_n pulled low at time 0 (from unknown), no unknown output, then C = 0, F = 0
        rst_n = 1'b0;
        #1;
        check(known({word, e, c, f}), "reset: no unknown output while rst_n is low");
        check(word == 20'd0 && c == 0 && f == 0 && e == 0, "reset: word 0, C = 0, F = 0, e = 0");
        upd();
        check(word == 20'd0 && known(word), "reset: ck_upd in reset leaves word 0");
        #5 rst_n = 1'b1;
        upd_e(0);
        check(known({word, e, c, f}) && word == 20'd0, "reset: no unknown output after release");

        // ---- preset loads exactly, every update while held; the reading shows on e only
        gain_kf = 10'd128; preset_ncs = 7'd24;
        preset = 1'b1; preset_c = 3'd5; preset_f = 6'd41; tdc = therm(3);
        upd();
        check(c == 5 && f == 41 && dut.acc_q == 41 * 16, "preset: C = 5, F = 41, fraction 0");
        check(word == word_of(5, 41), "preset: word of (5, 41)");
        upd(); upd();
        check(c == 5 && f == 41 && dut.acc_q == 41 * 16, "preset: held, no update from e = +3");
        check(e == 3, "preset: e shows the reading (+3)");
        preset_c = 3'd2; preset_f = 6'd9;
        upd();
        check(c == 2 && f == 9 && word == word_of(2, 9), "preset: new values load on the next update");
        preset = 1'b0;

        // ---- the word of several F values (and C values)
        for (int k = 0; k < 20; k++) begin
            cc = k % 8;
            load(cc, fl[k]);
            check(word == word_of(cc, fl[k]) && word_f(word) == fl[k] && word_c(word) == cc
                  && word_therm_ok(word) && f == fl[k] && c == cc,
                  $sformatf("word: C = %0d, F = %0d gives %b", cc, fl[k], word));
        end
        load(7, 63);
        check(word == 20'hFFFFF, "word: (7, 63) is all ones");
        load(0, 0);
        check(word == 20'h00000, "word: (0, 0) is all zeros");

        // ---- a reading is registered at its edge and applied exactly at the next
        gain_kf = 10'd128;
        load(3, 32);
        upd_e(2);
        check(dut.acc_q == 32 * 16 && e == 2, "latency: a reading of +2 is registered, acc still 32");
        upd_e(0);
        check(dut.acc_q == 31 * 16 && e == 0, "latency: the next edge applies it, acc 31");
        upd_e(0);
        check(dut.acc_q == 31 * 16, "latency: applied once");

        // ---- a step of e gives the exact acc change, for each Kf, g and e
        foreach (kfs[i]) for (int gs2 = 2; gs2 <= 3; gs2++) for (int ev = -4; ev <= 4; ev++) begin
            if (ev == 0) continue;
            gain_kf = 10'(gkf_of(kfs[i], gs2)); preset_ncs = 7'd24;
            load(3, 32);
            acc0 = dut.acc_q;
            apply(ev);
            st = step_lsb(ev, gkf_of(kfs[i], gs2));
            exp_acc = (ev > 0) ? acc0 - st : acc0 + st;
            check(dut.acc_q == exp_acc && c == 3,
                  $sformatf("step: Kf = %0d/128, g = 1/%0d, e = %0d: acc %0d -> %0d, expected %0d",
                            kfs[i], 1 << gs2, ev, acc0, dut.acc_q, exp_acc));
        end
        // known figures typed in
        gain_kf = 10'd128;          // Kf = 0.5, g = 1/4
        load(3, 32);
        apply(1);
        check(dut.acc_q == 32 * 16 - 8, "step: Kf = 0.5, g = 1/4, e = +1 moves acc by -0.5 code");
        gain_kf = 10'd64;           // Kf = 0.5, g = 1/8
        load(3, 32);
        apply(-4);
        check(dut.acc_q == 32 * 16 + 16, "step: Kf = 0.5, g = 1/8, e = -4 moves acc by +1 code");
        gain_kf = 10'd33;           // 33/256 * 3 = 0.387 code = 6.19 LSB
        load(3, 32);
        apply(3);
        check(dut.acc_q == 32 * 16 - 6, "step: g/Kf = 33/256, e = +3 moves acc by -6/16 code");
        gain_kf = 10'd40;           // 40/256 = 0.156 code = 2.5 LSB, rounded up
        load(3, 32);
        apply(-1);
        check(dut.acc_q == 32 * 16 + 3, "step: g/Kf = 40/256, e = -1 moves acc by +3/16 code");

        // ---- bubbles: popcount is the decode
        gain_kf = 10'd128;
        load(3, 32);
        tdc = 8'b0110_1111; upd();   // six ones with a bubble: e = +2
        tdc = 8'b0000_1011; upd();   // three ones with a bubble: e = -1
        check(e == -1 && dut.acc_q == 32 * 16 - 16, "bubble: 01101111 reads e = +2, acc -1 code");
        upd_e(0);
        check(dut.acc_q == 32 * 16 - 16 + 8, "bubble: 00001011 reads e = -1, acc +0.5 code");

        // ---- e = 0: no change, whatever the pattern
        load(4, 20);
        upd_e(1);
        upd_e(0);
        acc0 = dut.acc_q; w0 = word;
        begin
            foreach (z[i]) begin
                tdc = z[i]; upd();
                check(dut.acc_q == acc0 && word == w0 && c == 4 && e == 0,
                      $sformatf("zero bin: tdc = %b makes no update", z[i]));
            end
        end

        // ---- a zero reading below F = 8 or above F = 55 makes no hand-over
        load(3, 5);
        upd_e(0); upd_e(0);
        check(c == 3 && f == 5 && dut.acc_q == 5 * 16, "zero bin: F = 5 at C = 3 stays, no hand-over");
        load(3, 59);
        upd_e(0); upd_e(0);
        check(c == 3 && f == 59 && dut.acc_q == 59 * 16, "zero bin: F = 59 at C = 3 stays, no hand-over");

        // ---- saturation at both ends, never wrapping
        gain_kf = 10'd640;          // Kf = 0.2, g = 1/4: e = 4 is a 10-code step
        load(0, 0);
        upd_e(4); upd_e(4); upd_e(0);
        check(dut.acc_q == 0 && c == 0 && word == 20'd0, "saturation: C = 0, F = 0 stays at 0 with e = +4");
        load(0, 3);
        apply(4);
        check(dut.acc_q == 0 && c == 0, "saturation: F = 3 with a 10-code step down ends at 0, C = 0");
        load(7, 63);
        upd_e(-4); upd_e(-4); upd_e(0);
        check(dut.acc_q == 1023 && c == 7 && word == 20'hFFFFF, "saturation: C = 7, F = 63 stays at 63 + 15/16");
        load(7, 60);
        apply(-4);
        check(dut.acc_q == 1023 && c == 7, "saturation: F = 60 with a 10-code step up ends at 63 + 15/16, C = 7");
        gain_kf = 10'd1023;         // the largest gain: e = 4 is a 16-code step, nothing wraps
        load(0, 10);
        apply(4);
        check(dut.acc_q == 0 && c == 0, "saturation: the largest step down from F = 10 at C = 0 ends at 0");
        load(7, 50);
        apply(-4);
        check(dut.acc_q == 1023 && c == 7, "saturation: the largest step up from F = 50 at C = 7 ends at 63 + 15/16");
        gain_kf = 10'd128;
        load(0, 5);
        apply(1);
        check(c == 0 && f == 4, "saturation: F < 8 at C = 0 makes no hand-over");
        load(7, 58);
        apply(-1);
        check(c == 7 && f == 58, "saturation: F > 55 at C = 7 makes no hand-over");

        // ---- hand-over both ways: one word change, C by one, J within one fine code
        gain_kf = 10'd128; preset_ncs = 7'd24;
        load(4, 8);
        j0 = word_c(word) * 24 + word_f(word);
        upd_e(1);
        check(c == 4 && word == word_of(4, 8), "hand-over down: not before the reading is applied");
        upd_e(0);                               // acc 8 - 0.5 = 7.5 -> C = 3, acc 31.5
        j1 = word_c(word) * 24 + word_f(word);
        check(c == 3 && dut.acc_q == 7 * 16 + 8 + 24 * 16, "hand-over down: C 4 -> 3, acc 7.5 + 24");
        check(j1 - j0 >= -1 && j1 - j0 <= 1, $sformatf("hand-over down: J %0d -> %0d", j0, j1));
        load(2, 55);
        apply(-1);                              // 55.5: no hand-over yet
        check(c == 2 && f == 55, "hand-over up: F = 55.5 stays at C = 2");
        j0 = word_c(word) * 24 + word_f(word);
        apply(-1);                              // 56.0 -> C = 3, acc 32
        j1 = word_c(word) * 24 + word_f(word);
        check(c == 3 && dut.acc_q == 32 * 16, "hand-over up: C 2 -> 3, acc 56 - 24");
        check(j1 - j0 >= -1 && j1 - j0 <= 1, $sformatf("hand-over up: J %0d -> %0d", j0, j1));

        // ---- the word register moves only on ck_upd; rst_n acts at once
        load(3, 30);
        w0 = word;
        tdc = therm(4); preset = 1'b1; preset_c = 3'd6; preset_f = 6'd1;
        #3;
        check(word == w0 && c == 3 && f == 30, "word: input changes between updates leave it still");
        preset = 1'b0;
        #2 rst_n = 1'b0;
        #1;
        check(word == 20'd0 && c == 0 && f == 0 && known({word, e}), "reset: asynchronous, between updates");
        #2 rst_n = 1'b1;

        // ---- closed loops against the line model
        fd = $fopen("tests/cases/track_loop.csv", "r");
        check(fd != 0, "closed loop: tests/cases/track_loop.csv opens");
        if (fd != 0) begin
            n_cases = 0;
            while (!$feof(fd)) begin
                r = $fgets(line, fd);
                if (r == 0 || line.len() < 2 || line[0] == "#") continue;
                r = $sscanf(line, "%s %d %d %d %d %f %d %d %f %d", name, c_0, f_0, ncs_l, ncs_h,
                            k_l, kf_h, gs, dj, mx);
                if (r != 10) begin
                    check(0, $sformatf("closed loop: malformed case line: %s", line));
                    continue;
                end
                closed_loop(name, c_0, f_0, ncs_l, ncs_h, k_l, kf_h, gs, dj, mx);
                n_cases++;
            end
            $fclose(fd);
            check(n_cases >= 6, $sformatf("closed loop: %0d cases read", n_cases));
        end

        // freeze: readings registered but never applied, the fraction kept; preset still loads
        preset_ncs = 7'd24; gain_kf = 10'd77;
        load(3, 30);
        apply(3);
        w0 = word;
        freeze = 1'b1;
        for (int i = 0; i < 6; i++) upd_e(-4 + (i % 9));
        check(word === w0 && dut.acc_q[3:0] !== 4'd0, "freeze: word and acc's fraction kept over 6 updates");
        check(e == 4'sd1, "freeze: the reading register still loads");
        load(5, 12);
        check(word === word_of(5, 12), "freeze: a preset still loads");
        freeze = 1'b0;
        upd_e(-4);
        upd_e(0);
        check(word === word_of(5, 13), "freeze released: the reading is applied");

        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish;
    end
endmodule
