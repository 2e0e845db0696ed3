`timescale 1ns / 1ps

module edram8x8_x_tb;
    parameter CORNER = "tt_27_1v20";
    localparam real SETUP_NS = 50.0;
    localparam real FLOAT_NS = 50.0;
    localparam real PRECHARGE_NS = 100.0;
    localparam [7:0] NONE = 8'bx;
    localparam [7:0] IDLE = 8'hff;

    reg [7:0] wwl, rwl, wbl;
    reg pre, vdd, vss;
    wire [7:0] q, rbl;
    real write, retention, open, close, fall, written_at, hold_start;
    integer failures;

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
        .vdd(vdd), .vss(vss)
    );

    task check(input [8*48-1:0] name, input [7:0] due_q, input [7:0] due_rbl);
        if (q === due_q && rbl === due_rbl) begin
            $display("ok   %0s: q %b rbl %b", name, q, rbl);
        end else begin
            $display("FAIL %0s: q %b rbl %b, due q %b rbl %b", name, q, rbl, due_q, due_rbl);
            failures = failures + 1;
        end
    endtask

    task write_row(input integer row, input [7:0] value, input real low_ns);
        begin
            wbl = value;
            #(SETUP_NS) wwl[row] = 1'b0;
            #(low_ns) wwl[row] = 1'b1;
            written_at = $realtime;
            #(SETUP_NS) wbl = ~value;
        end
    endtask

    task open_read(input [7:0] rows);
        begin
            pre = 1'b1;
            #(FLOAT_NS) rwl = ~rows;
            fall = $realtime;
        end
    endtask

    task after_fall(input real ns);
        #(fall + ns - $realtime);
    endtask

    task close_read;
        begin
            rwl = 8'hff;
            #(FLOAT_NS) pre = 1'b0;
            #(PRECHARGE_NS);
        end
    endtask

    initial begin
        failures = 0;
        write = array.write_ns(CORNER);
        retention = array.retention_us(CORNER) * 1000.0;
        open = array.READ_OPEN_NS;
        close = array.READ_CLOSE_NS;
        wwl = 8'hff;
        rwl = 8'hff;
        wbl = 8'h00;
        pre = 1'b0;
        vdd = 1'b1;
        vss = 1'b0;
        #10;

        // writes
        write_row(0, 8'h5a, write);
        write_row(1, 8'ha5, write - 1.0);
        write_row(3, 8'hc3, write);
        write_row(4, 8'h96, write);
        hold_start = written_at;

        // rows 5 and 6 at once
        wbl = 8'h0f;
        #(SETUP_NS) wwl[6:5] = 2'b00;
        #(write) wwl[6:5] = 2'b11;
        #(SETUP_NS);

        // row 2: columns 0 to 3 turn write_ns before wwl rises, columns 4 to 7 1 ns later
        wbl = 8'hc3;
        #(SETUP_NS) wwl[2] = 1'b0;
        #(write) wbl[3:0] = 4'hc;
        #1.0 wbl[7:4] = 4'h3;
        #(write - 1.0) wwl[2] = 1'b1;
        #(SETUP_NS);

        // idle
        check("no row read", NONE, IDLE);

        // read window
        open_read(8'h01);
        after_fall(open - 0.001);
        check("1 ps before the window opens", NONE, NONE);
        after_fall(open + 0.001);
        check("1 ps after the window opens", 8'h5a, 8'ha5);
        after_fall(close - 0.001);
        check("1 ps before the window closes", 8'h5a, 8'ha5);
        after_fall(close + 0.001);
        check("1 ps after the window closes", NONE, NONE);
        close_read;

        // write time
        open_read(8'h01);
        after_fall(open + 0.001);
        check("write of exactly write_ns", 8'h5a, 8'ha5);
        close_read;
        open_read(8'h02);
        after_fall(open + 0.001);
        check("write 1 ns shorter than write_ns", NONE, NONE);
        close_read;
        open_read(8'h04);
        after_fall(open + 0.001);
        check("bit lines stable write_ns and 1 ns less", {4'bx, 4'hc}, {4'bx, 4'h3});
        close_read;
        open_read(8'h80);
        after_fall(open + 0.001);
        check("row never written", NONE, NONE);
        close_read;
        open_read(8'h20);
        after_fall(open + 0.001);
        check("row 5, written with row 6", 8'h0f, 8'hf0);
        close_read;
        open_read(8'h40);
        after_fall(open + 0.001);
        check("row 6, written with row 5", 8'h0f, 8'hf0);
        close_read;

        // selection
        open_read(8'h09);
        after_fall(open + 0.001);
        check("rows 0 and 3 at once", NONE, NONE);
        close_read;
        open_read(8'h08);
        after_fall(open + 0.001);
        check("row 3 alone", 8'hc3, 8'h3c);
        close_read;
        open_read(8'h08);
        pre = 1'b0;
        after_fall(open + 0.001);
        check("row 3 with pre low", NONE, NONE);
        pre = 1'b1;
        after_fall(2.0 * open);
        check("row 3, 1 ps before the window after pre", NONE, NONE);
        after_fall(2.0 * open + 0.002);
        check("row 3, 1 ps inside the window after pre", 8'hc3, 8'h3c);
        close_read;
        open_read(8'h08);
        vdd = 1'b0;
        after_fall(open + 0.001);
        check("row 3 with vdd low", NONE, NONE);
        vdd = 1'b1;
        close_read;

        // retention of row 4, read across its end and after it
        if ($realtime > hold_start + retention - 2000.0 - FLOAT_NS)
            $fatal(1, "edram8x8 %0s: retention of %0.1f ns too short for the cases before it", CORNER, retention);
        #(hold_start + retention - 2000.0 - FLOAT_NS - $realtime);
        open_read(8'h10);
        #(hold_start + retention - 1.0 - $realtime);
        check("held 1 ns less than retention_us", 8'h96, 8'h69);
        #2.0;
        check("held 1 ns more than retention_us", NONE, NONE);
        close_read;
        open_read(8'h10);
        after_fall(open + 0.001);
        check("read opened after retention_us", NONE, NONE);
        close_read;

        if (failures == 0)
            $display("PASS edram8x8 x cases %0s", CORNER);
        else
            $fatal(1, "edram8x8 x cases %0s: %0d failures", CORNER, failures);
        $finish(0);
    end
endmodule
