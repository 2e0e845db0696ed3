`timescale 1ns / 1ps

module edram8x8_tb;
    parameter CORNER = "tt_27_1v20";
    localparam real EARLY_NS = 50.0;
    localparam real LATE_NS = 8000.0;

    reg reset;
    wire [7:0] wwl, rwl, wbl, q, rbl;
    wire pre;
    integer row, column, wrong, failures;
    reg [7:0] expected;

    row_controller controller (.reset(reset), .wwl(wwl), .rwl(rwl), .wbl(wbl), .pre(pre));
    edram8x8 #(.CORNER(CORNER)) array (
        .wwl0(wwl[0]), .wwl1(wwl[1]), .wwl2(wwl[2]), .wwl3(wwl[3]),
        .wwl4(wwl[4]), .wwl5(wwl[5]), .wwl6(wwl[6]), .wwl7(wwl[7]),
        .rwl0(rwl[0]), .rwl1(rwl[1]), .rwl2(rwl[2]), .rwl3(rwl[3]),
        .rwl4(rwl[4]), .rwl5(rwl[5]), .rwl6(rwl[6]), .rwl7(rwl[7]),
        .wbl0(wbl[0]), .wbl1(wbl[1]), .wbl2(wbl[2]), .wbl3(wbl[3]),
        .wbl4(wbl[4]), .wbl5(wbl[5]), .wbl6(wbl[6]), .wbl7(wbl[7]),
        .pre(pre),
        .q0(q[0]), .q1(q[1]), .q2(q[2]), .q3(q[3]), .q4(q[4]), .q5(q[5]), .q6(q[6]), .q7(q[7]),
        .rbl0(rbl[0]), .rbl1(rbl[1]), .rbl2(rbl[2]), .rbl3(rbl[3]),
        .rbl4(rbl[4]), .rbl5(rbl[5]), .rbl6(rbl[6]), .rbl7(rbl[7]),
        .vdd(1'b1), .vss(1'b0)
    );

    // one line a sample, column 0 first, as the comparison with ngspice reads it
    task sample(input integer after);
        begin
            expected = controller.DATA[8 * row +: 8];
            wrong = 0;
            for (column = 0; column < 8; column = column + 1)
                if (q[column] !== expected[column])
                    wrong = wrong + 1;
            failures = failures + wrong;
            $display("read %0d %0d %b%b%b%b%b%b%b%b", row, after, q[0], q[1], q[2], q[3], q[4], q[5], q[6], q[7]);
            if (wrong != 0)
                $display("FAIL row %0d at %0d ns: q %b, written %b (column 7 first)", row, after, q, expected);
        end
    endtask

    initial begin
        reset = 1'b1;
        #11 reset = 1'b0;
    end

    // sample 1 ps inside the window: at its edges q turns in the same step as the sample, in either order
    initial begin
        failures = 0;
        for (row = 0; row < 8; row = row + 1) begin
            @(negedge rwl[row]);
            #(EARLY_NS + 0.001) sample(EARLY_NS);
            #(LATE_NS - EARLY_NS - 0.002) sample(LATE_NS);
        end

        if (failures == 0)
            $display("PASS edram8x8 %0s", CORNER);
        else
            $fatal(1, "edram8x8 %0s: %0d of 128 samples wrong", CORNER, failures);
        $finish(0);
    end

    initial begin
        #100000;
        $fatal(1, "edram8x8 %0s: row %0d never read by 100 us", CORNER, row);
    end
endmodule
