module ook_modulator;
    localparam [7:0] FRAME = 8'b0101_0101;
endmodule
