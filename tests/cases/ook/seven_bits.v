module ook_modulator;
    localparam [7:0] FRAME = 8'b0110_010;
endmodule
