module ook_modulator;
endmodule
