`timescale 1ns / 1ps

module edram8x8 #(
    parameter CORNER = "tt_27_1v20"
) (
    input  wire wwl0, wwl1, wwl2, wwl3, wwl4, wwl5, wwl6, wwl7,
    input  wire rwl0, rwl1, rwl2, rwl3, rwl4, rwl5, rwl6, rwl7,
    input  wire wbl0, wbl1, wbl2, wbl3, wbl4, wbl5, wbl6, wbl7,
    input  wire pre,
    output wire q0, q1, q2, q3, q4, q5, q6, q7,
    output wire rbl0, rbl1, rbl2, rbl3, rbl4, rbl5, rbl6, rbl7,
    input  wire vdd,
    input  wire vss
);
    `include "edram8x8_timing.vh"

    // times are kept in whole picoseconds, so that a write of exactly write_ns is not lost to rounding
    localparam [63:0] OPEN_PS = READ_OPEN_NS * 1000.0;
    localparam [63:0] CLOSE_PS = READ_CLOSE_NS * 1000.0;
    localparam [63:0] WRITE_PS = write_ns(CORNER) * 1000.0;
    localparam [63:0] RETENTION_PS = retention_us(CORNER) * 1.0e6;

    // ports as vectors
    wire [7:0] wwl = {wwl7, wwl6, wwl5, wwl4, wwl3, wwl2, wwl1, wwl0};
    wire [7:0] rwl = {rwl7, rwl6, rwl5, rwl4, rwl3, rwl2, rwl1, rwl0};
    // a floating bit line writes x, not z
    wire [7:0] wbl = {wbl7, wbl6, wbl5, wbl4, wbl3, wbl2, wbl1, wbl0} & 8'hff;

    reg [7:0] q, rbl;
    assign {q7, q6, q5, q4, q3, q2, q1, q0} = q;
    assign {rbl7, rbl6, rbl5, rbl4, rbl3, rbl2, rbl1, rbl0} = rbl;

    // rows and their timing
    reg [7:0] data [0:7];
    reg [63:0] wwl_fall [0:7];
    reg [63:0] write_end [0:7];
    reg [63:0] wbl_turn [0:7];
    reg [7:0] wwl_last, wbl_last;
    reg [63:0] now, read_start, wake;
    integer read_row, selected, r, c;
    reg several;

    function [63:0] picoseconds(input real ns);
        picoseconds = ns * 1000.0;
    endfunction

    function [7:0] stored(input integer row);
        if (wwl[row] === 1'b0)
            stored = wbl;
        else if (now - write_end[row] > RETENTION_PS)
            stored = 8'bx;
        else
            stored = data[row];
    endfunction

    initial begin
        if (write_ns(CORNER) < 0.0 || retention_us(CORNER) < 0.0)
            $fatal(1, "edram8x8: no timing for corner %0s", CORNER);
        for (r = 0; r < 8; r = r + 1) begin
            data[r] = 8'bx;
            wwl_fall[r] = 0;
            write_end[r] = 0;
            wbl_turn[r] = 0;
        end
        read_row = -1;
        read_start = 0;
    end

    // one process for every input, so that a write is complete before the same step's read is evaluated;
    // wake only brings it back at the window's edges and at the end of a row's retention
    always @(wwl or rwl or wbl or pre or vdd or vss or wake) begin
        now = picoseconds($realtime);

        // bit lines
        for (c = 0; c < 8; c = c + 1)
            if (wbl[c] !== wbl_last[c]) begin
                wbl_turn[c] = now;
                // a bit line that turns in the step its word line rises gives x in either order of the two
                for (r = 0; r < 8; r = r + 1)
                    if (wwl[r] === 1'b1 && write_end[r] == now)
                        data[r][c] = 1'bx;
            end

        // word lines
        for (r = 0; r < 8; r = r + 1)
            if (wwl[r] !== wwl_last[r]) begin
                if (wwl[r] === 1'b0) begin
                    wwl_fall[r] = now;
                end else if (wwl[r] === 1'b1) begin
                    if (wwl_last[r] === 1'b0) begin
                        for (c = 0; c < 8; c = c + 1)
                            data[r][c] = now - wwl_fall[r] >= WRITE_PS && now - wbl_turn[c] >= WRITE_PS ? wbl[c] : 1'bx;
                        write_end[r] = now;
                        wake <= #((RETENTION_PS + 1) / 1000.0) now + RETENTION_PS + 1;
                    end
                end else begin
                    data[r] = 8'bx;
                    write_end[r] = now;
                end
            end
        wwl_last = wwl;
        wbl_last = wbl;

        // selection
        selected = -1;
        several = 1'b0;
        for (r = 0; r < 8; r = r + 1)
            if (rwl[r] === 1'b0) begin
                if (selected >= 0)
                    several = 1'b1;
                selected = r;
            end else if (rwl[r] !== 1'b1) begin
                several = 1'b1;
            end
        if (selected < 0 || several || pre !== 1'b1) begin
            read_row = -1;
        end else if (selected != read_row) begin
            // start the window when one row alone is read with pre released, not at the fall of its rwl:
            // the bit line is only known from then, after a late release of pre or a second row dropped
            read_row = selected;
            read_start = now;
            wake <= #(READ_OPEN_NS) now + OPEN_PS;
            wake <= #(READ_CLOSE_NS) now + CLOSE_PS;
        end

        // outputs
        if (vdd !== 1'b1 || vss !== 1'b0) begin
            q = 8'bx;
            rbl = 8'bx;
        end else if (rwl === 8'hff) begin
            q = 8'bx;
            rbl = 8'hff;
        end else if (read_row < 0 || now - read_start < OPEN_PS || now - read_start >= CLOSE_PS) begin
            q = 8'bx;
            rbl = 8'bx;
        end else begin
            q = stored(read_row);
            rbl = ~q;
        end
    end
endmodule
