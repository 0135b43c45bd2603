// ------------------------------------------------------------------------------------------------
// line_model.v  Event-driven master line fitted to the block runs
// ------------------------------------------------------------------------------------------------
// line_table.vh is written by the loop bench from its own block runs at the corner: START_WORD (the
// registers' word at time 0, as the transistor runs set it by .ic), n0's period, first rise and high
// time, and rise[] and fall[] of one segment for every code (index C * 64 + F), all in ps. Each edge
// takes the code that its segment's register holds when the edge enters. Every register loads the
// logic's word on its segment's falling input edge while its enable is high; the enable is the
// segment's enable input taken on that edge, and passes to the next segment's input while the
// segment's input is high, so reg(k) loads a period after reg(k-1).
//
// n0 is made here, at the pad clock's period, and not taken from rx's output through a bridge: a
// bridge input moves when ngspice rejects a time point after the co-simulation has advanced, and
// in the settling run at tt, 400 MHz that moved n0's edges by up to 22 ps and once swallowed a pulse.
`timescale 1ps/1fs
module line_model (
    input  wire        eni,
    input  wire [19:0] word,
    output reg         n0,
    output reg         n1,
    output reg         n2,
    output reg         n3,
    output reg         n4
);
    real period, first_rise, high_time;
    real rise [0:511];
    real fall [0:511];
    `include "line_table.vh"

    reg [19:0] reg1 = START_WORD;
    reg [19:0] reg2 = START_WORD;
    reg [19:0] reg3 = START_WORD;
    reg [19:0] reg4 = START_WORD;

    initial begin
        n0 = 1'b0; n1 = 1'b0; n2 = 1'b0; n3 = 1'b0; n4 = 1'b0;
    end

    // pre-decoded word to C * 64 + F
    function automatic integer code(input [19:0] w);
        integer ones, i;
        begin
            ones = 0;
            for (i = 5; i < 20; i = i + 1) ones = ones + w[i];
            code = w[2:0] * 64 + w[3] + 2 * w[4] + 4 * ones;
        end
    endfunction

    // n0
    initial begin
        #(first_rise);
        forever begin
            n0 = 1'b1;
            #(high_time);
            n0 = 1'b0;
            #(period - high_time);
        end
    end

    // four segments
    always @(posedge n0) n1 <= #(rise[code(reg1)]) 1'b1;
    always @(negedge n0) n1 <= #(fall[code(reg1)]) 1'b0;
    always @(posedge n1) n2 <= #(rise[code(reg2)]) 1'b1;
    always @(negedge n1) n2 <= #(fall[code(reg2)]) 1'b0;
    always @(posedge n2) n3 <= #(rise[code(reg3)]) 1'b1;
    always @(negedge n2) n3 <= #(fall[code(reg3)]) 1'b0;
    always @(posedge n3) n4 <= #(rise[code(reg4)]) 1'b1;
    always @(negedge n3) n4 <= #(fall[code(reg4)]) 1'b0;

    // registers on the word bus, their enables and the enable latches
    reg en1 = 1'b0, en2 = 1'b0, en3 = 1'b0, en4 = 1'b0;
    reg eno1 = 1'b0, eno2 = 1'b0, eno3 = 1'b0;
    always @(negedge n0) begin if (en1) reg1 <= word; en1 <= eni;  end
    always @(negedge n1) begin if (en2) reg2 <= word; en2 <= eno1; end
    always @(negedge n2) begin if (en3) reg3 <= word; en3 <= eno2; end
    always @(negedge n3) begin if (en4) reg4 <= word; en4 <= eno3; end
    always @(posedge n0) eno1 <= en1;
    always @(posedge n1) eno2 <= en2;
    always @(posedge n2) eno3 <= en3;
endmodule
