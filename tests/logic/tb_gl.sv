// ------------------------------------------------------------------------------------------------
// tb_gl.sv  Yosys netlist of picoskew_ctrl against its RTL
// ------------------------------------------------------------------------------------------------
`timescale 1ps/1ps
module tb_gl;
    logic        ck_upd = 1'b0, pclk = 1'b0;
    logic        rst_n, presetn;
    logic [7:0]  tdc = 8'h0F;
    logic        hold = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = 8'h00;
    logic [31:0] pwdata = 32'h0;
    logic [19:0] word, word_gl;
    logic        locked, locked_gl, cal_fail, cal_fail_gl, pready, pready_gl;
    logic [31:0] prdata, prdata_gl;

    picoskew_ctrl dut (
        .ck_upd, .rst_n, .tdc, .hold, .word, .locked, .cal_fail,
        .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready
    );
    picoskew_ctrl_gl gl (
        .ck_upd, .rst_n, .tdc, .hold, .word(word_gl), .locked(locked_gl), .cal_fail(cal_fail_gl),
        .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata(prdata_gl),
        .pready(pready_gl)
    );

    real t_upd = 20000.0;
    bit  ck_on = 1'b1;
    always #5000 pclk = !pclk;
    always begin
        if (ck_on) begin
            #(t_upd / 2.0) ck_upd = 1'b1;
            #(t_upd / 2.0) ck_upd = 1'b0;
        end else begin
            #1000;
        end
    end

    // line and TDC model as in tb_ctrl.sv, driven by the RTL's word
    real d0 = 190.0, dc = 95.0, df = 5.9375, t_tdc = 47.5;
    bit         force_en = 1'b0;
    logic [7:0] force_val = 8'hFF;

    function automatic logic [7:0] tdc_of(input logic [19:0] w);
        logic [7:0] q;
        real t, x, m, line;
        int  ff;
        ff = w[3] + 2 * w[4];
        for (int i = 5; i < 20; i++) ff += 4 * w[i];
        line = 4.0 * (d0 + int'(w[2:0]) * dc + ff * df);
        t = t_upd / 8.0;
        for (int j = 0; j < 8; j++) begin
            x = (j - 3.5) * t_tdc - line;
            m = x - t * $floor(x / t);
            q[j] = (m >= t / 2.0);
        end
        return q;
    endfunction

    always @(negedge ck_upd) tdc <= force_en ? force_val : tdc_of(word);

    // ---- comparison after every edge of either clock
    int n_pass = 0, n_fail = 0, mismatches = 0, compared = 0;

    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAIL: %s", what);
        end
    endtask

    always @(posedge ck_upd or posedge pclk) begin
        #1500;
        compared++;
        if ({word, locked, cal_fail, prdata, pready} !== {word_gl, locked_gl, cal_fail_gl, prdata_gl, pready_gl}) begin
            mismatches++;
            if (mismatches <= 5)
                $display("mismatch at %0t ns: word %h/%h locked %b/%b cal_fail %b/%b prdata %h/%h",
                         $time / 1000, word, word_gl, locked, locked_gl, cal_fail, cal_fail_gl,
                         prdata, prdata_gl);
        end
    end

    task automatic apb(input bit wr, input logic [7:0] a, input logic [31:0] d);
        @(posedge pclk);
        #1 psel = 1'b1; pwrite = wr; paddr = a; pwdata = d; penable = 1'b0;
        @(posedge pclk);
        #1 penable = 1'b1;
        @(posedge pclk);
        #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic reset_all();
        rst_n = 1'b0; presetn = 1'b0;
        #50000;
        presetn = 1'b1;
        #12345;
        rst_n = 1'b1;
    endtask

    task automatic read_all();
        for (int a = 0; a < 9; a++) apb(1'b0, 8'(4 * a), 32'h0);
    endtask

    initial begin
        rst_n = 1'b0; presetn = 1'b0;
        #20000;
        check({word_gl, locked_gl, cal_fail_gl, prdata_gl, pready_gl} === {word, locked, cal_fail, prdata, pready}
              && ^{word_gl, locked_gl, cal_fail_gl, prdata_gl, pready_gl} !== 1'bx,
              "netlist: outputs in reset equal the RTL's and are known");

        // cold starts, register reads and writes
        for (int k = 0; k < 3; k++) begin
            t_upd = 8.0e6 / (400.0 + 100.0 * k);
            reset_all();
            #3000000;
            read_all();
            check(locked && locked_gl, $sformatf("netlist: locked at %0d MHz", 400 + 100 * k));
        end
        apb(1'b1, 8'h0C, 32'h0001_0000);
        apb(1'b1, 8'h14, 32'h0000_0A0C);
        apb(1'b1, 8'h18, 32'h0300_0200);
        apb(1'b1, 8'h00, 32'h1);
        #3000000;
        read_all();
        apb(1'b1, 8'h1C, 32'h0);
        apb(1'b1, 8'h18, 32'h0320_01E0);

        // loss of lock
        force_en = 1'b1;
        #(25 * t_upd);
        force_en = 1'b0;
        #3000000;
        read_all();

        // a calibration that fails, then a retry
        df = 0.5;
        dc = 20.0;
        apb(1'b1, 8'h00, 32'h1);
        #3000000;
        read_all();
        check(cal_fail && cal_fail_gl, "netlist: cal_fail on a line too short");
        apb(1'b1, 8'h04, 32'h2);
        #3000000;
        df = 5.9375;
        dc = 95.0;
        apb(1'b1, 8'h04, 32'h2);

        // modes: hold by the pin, override above the lock code, bypass, hold by CTRL.mode, track
        #3000000;
        hold = 1'b1;
        #1000000;
        hold = 1'b0;
        apb(1'b1, 8'h20, 32'h0000_1F0B);
        apb(1'b1, 8'h00, 32'h30);
        #500000;
        read_all();
        apb(1'b1, 8'h00, 32'h20);
        #500000;
        apb(1'b1, 8'h00, 32'h10);
        #500000;
        read_all();
        apb(1'b1, 8'h00, 32'h00);
        #3000000;
        read_all();
        check(locked && locked_gl, "netlist: locked again after the modes");

        // clock stopped for a window, then out of window
        #3000000;
        ck_on = 1'b0;
        #25000000;
        ck_on = 1'b1;
        #15000000;
        read_all();
        t_upd = 1.0e6 / 80.0;
        #25000000;
        read_all();
        check(cal_fail && cal_fail_gl, "netlist: cal_fail at 80 MHz");

        $display("netlist: %0d mismatches in %0d comparisons", mismatches, compared);
        check(mismatches == 0 && compared > 10000, "netlist: outputs equal the RTL's after every edge");
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish;
    end
endmodule
