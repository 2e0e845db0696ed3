`timescale 1ns / 1ps

module pulsegen_tb;
    parameter CORNER = "tt_27_1v20";
    parameter VCTRL = 0;

    `include "pulsegen_timing.vh"

    reg clk, reset;
    wire data_edge, out;
    reg in;
    integer bit_index, pulses, failures;
    integer count [0:7];
    realtime rise_at, in_at;
    real width, delay, expected, expected_delay;

    ook_modulator modulator (.clk(clk), .reset(reset), .data_edge(data_edge));
    pulsegen #(.CORNER(CORNER)) dut (.in(in), .vctrl(VCTRL[0]), .vdd(1'b1), .vss(1'b0), .out(out));

    // the ook bench's clock, whose 1 ns ramps cross 0.5 V half way, and its bridges' delays: 1 ns in the adc
    // bridge, 1 ns at the modulator's output and 25 ps to the middle of the dac bridge's ramp
    always @(data_edge) in <= #1.025 data_edge;
    always @(posedge in) in_at = $realtime;

    initial begin
        clk = 1'b1;
        reset = 1'b1;
        #201.5 reset = 1'b0;
    end
    initial begin
        #501.5 clk = 1'b0;
        forever begin
            #501.0 clk = 1'b1;
            #499.0 clk = 1'b0;
        end
    end

    initial begin
        pulses = 0;
        failures = 0;
        for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1)
            count[bit_index] = 0;
        if (VCTRL) begin
            expected = width1_ps(CORNER);
            expected_delay = delay1_ps(CORNER);
        end else begin
            expected = width0_ps(CORNER);
            expected_delay = delay0_ps(CORNER);
        end
    end

    always @(posedge out) rise_at = $realtime;
    always @(negedge out) begin
        width = ($realtime - rise_at) * 1000.0;
        delay = (rise_at - in_at) * 1000.0;
        bit_index = $rtoi($floor(rise_at / 1000.0)) - 1;
        $display("pulse %0d %0.4f %0.4f %0.4f", bit_index, in_at, rise_at, $realtime);
        pulses = pulses + 1;
        if (bit_index < 0 || bit_index > 7) begin
            $display("FAIL pulse outside the frame at %0.3f ns", rise_at);
            failures = failures + 1;
        end else
            count[bit_index] = count[bit_index] + 1;
        if (width < expected - 0.5 || width > expected + 0.5) begin
            $display("FAIL width %0.3f ps, the timing file gives %0.3f ps", width, expected);
            failures = failures + 1;
        end
        if (delay < expected_delay - 0.5 || delay > expected_delay + 0.5) begin
            $display("FAIL delay %0.3f ps from the rise of in, the timing file gives %0.3f ps", delay, expected_delay);
            failures = failures + 1;
        end
    end
    always @(out) if (out === 1'bx || out === 1'bz) begin
        $display("FAIL out is %b at %0.3f ns", out, $realtime);
        failures = failures + 1;
    end

    initial begin
        #9000.0;
        for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1)
            if (count[bit_index] != modulator.FRAME[7 - bit_index]) begin
                $display("FAIL bit %0d gave %0d pulses, the frame sends %0d", bit_index, count[bit_index],
                         modulator.FRAME[7 - bit_index]);
                failures = failures + 1;
            end
        if (failures == 0)
            $display("PASS pulsegen %0s vctrl %0d: %0d pulses of %0.1f ps, %0.1f ps after in", CORNER, VCTRL, pulses,
                     expected, expected_delay);
        else
            $fatal(1, "pulsegen %0s vctrl %0d: %0d failures", CORNER, VCTRL, failures);
        $finish;
    end
endmodule
