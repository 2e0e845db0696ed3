module ook_modulator (
    input  wire clk,
    input  wire reset,
    output wire data_edge
);
    localparam [7:0] FRAME = 8'b0110_0101;

    reg [2:0] position;
    reg       current;

    // the next bit is taken on the falling edge, while the clock gates the output low
    always @(negedge clk or posedge reset) begin
        if (reset) begin
            position <= 3'd0;
            current  <= 1'b0;
        end else begin
            current  <= FRAME[3'd7 - position];
            position <= position + 3'd1;
        end
    end

    assign data_edge = current & clk & ~reset;
endmodule
