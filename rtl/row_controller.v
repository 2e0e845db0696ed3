`timescale 1ns / 1ps

module row_controller (
    input  wire       reset,
    output reg  [7:0] wwl,
    output reg  [7:0] rwl,
    output reg  [7:0] wbl,
    output reg        pre
);
    // row r is DATA[8 * r +: 8], bit c for column c: column 0 all ones, column 1 all zeros, the rest a checkerboard
    localparam [63:0] DATA = 64'h55a9_55a9_55a9_55a9;

    // in ns
    localparam integer SETUP     = 50;
    localparam integer WRITE     = 100;
    localparam integer SLOT      = 2 * SETUP + WRITE;
    localparam integer HOLD      = 10050;
    localparam integer FLOAT     = 50;
    localparam integer SELECT    = 8050;
    localparam integer PRECHARGE = 100;

    integer pass, row;

    initial begin
        wwl = 8'hff;
        rwl = 8'hff;
        wbl = 8'h00;
        pre = 1'b0;
        @(negedge reset);

        // write the opposite data, then the data, so that every cell is written from the other level
        for (pass = 0; pass < 2; pass = pass + 1) begin
            for (row = 0; row < 8; row = row + 1) begin
                wbl = pass == 0 ? ~DATA[8 * row +: 8] : DATA[8 * row +: 8];
                #SETUP wwl[row] = 1'b0;
                #WRITE wwl[row] = 1'b1;
                #SETUP;
            end
        end

        // hold with every bit line at the opposite of the last row's data; HOLD runs from the end of row 0's
        // write to the fall of its rwl, and rows written later are read later still
        wbl = ~DATA[63:56];
        #(HOLD - FLOAT - 7 * SLOT - SETUP);

        // read, each row after its own precharge
        for (row = 0; row < 8; row = row + 1) begin
            pre = 1'b1;
            #FLOAT rwl[row] = 1'b0;
            #SELECT rwl[row] = 1'b1;
            #FLOAT pre = 1'b0;
            #PRECHARGE;
        end
    end
endmodule
