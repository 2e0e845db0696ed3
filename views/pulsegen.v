`timescale 1ns / 1ps

module pulsegen #(
    parameter CORNER = "tt_27_1v20"
) (
    input  wire in,
    input  wire vctrl,
    input  wire vdd,
    input  wire vss,
    output reg  out
);
    `include "pulsegen_timing.vh"

    // out is high for the pulse's full width at half maximum across the 50 ohm load
    real delay_ns, width_ns;
    realtime pulse_end;
    reg pulse_vctrl;
    integer pulse_id;

    initial begin
        out = 1'b0;
        pulse_end = 0.0;
        pulse_id = 0;
        if (delay0_ps(CORNER) < 0.0 || delay1_ps(CORNER) < 0.0 || width0_ps(CORNER) < 0.0 || width1_ps(CORNER) < 0.0)
            $fatal(1, "pulsegen: no timing for corner %0s", CORNER);
    end

    always @(posedge in) begin
        pulse_id = pulse_id + 1;
        pulse_vctrl = vctrl;
        if (vdd !== 1'b1 || vss !== 1'b0 || (vctrl !== 1'b0 && vctrl !== 1'b1)) begin
            out <= 1'bx;
        end else if ($realtime < pulse_end) begin
            // an edge before the last pulse has ended finds the delay line still switching
            $display("pulsegen: rising edge of in at %0.3f ns, before the last pulse ended", $realtime);
            out <= 1'bx;
        end else begin
            // if and else, since vvp 13 crashes on a conditional operator between two real function calls
            if (vctrl) begin
                delay_ns = delay1_ps(CORNER) / 1000.0;
                width_ns = width1_ps(CORNER) / 1000.0;
            end else begin
                delay_ns = delay0_ps(CORNER) / 1000.0;
                width_ns = width0_ps(CORNER) / 1000.0;
            end
            pulse_end = $realtime + delay_ns + width_ns;
            fire(pulse_id, delay_ns, width_ns);
        end
    end

    // in or vctrl moving before the pulse ends cuts or changes it
    always @(negedge in) if ($realtime < pulse_end) cut("in fell");
    always @(vctrl) if ($realtime < pulse_end && vctrl !== pulse_vctrl) cut("vctrl moved");
    always @(vdd or vss) if (vdd !== 1'b1 || vss !== 1'b0) out <= 1'bx;

    task cut(input [8*12-1:0] reason);
        begin
            $display("pulsegen: %0s at %0.3f ns, before the pulse ended", reason, $realtime);
            pulse_id = pulse_id + 1;
            out <= 1'bx;
            #(pulse_end - $realtime) out <= 1'b0;
        end
    endtask

    task fire(input integer id, input real delay, input real width);
        fork
            begin
                #(delay) if (id == pulse_id) out <= 1'b1;
                #(width) if (id == pulse_id) out <= 1'b0;
            end
        join_none
    endtask
endmodule
