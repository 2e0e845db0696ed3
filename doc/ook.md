# OOK bench

The tag sends its payload by on-off keying at 1 Mb/s, where a one bit is one pulse and a zero bit is none. The ook bench drives the pulse generator's `in` from a modulator written in Verilog and run by ngspice as a `d_cosim` model, and counts the pulses that reach the 50 ohm load in each bit of a fixed frame. It runs at both vctrl settings and at every corner of the limits file, and its figure is judged by the ook row (`ook.bit_errors`, at most 0).

## Modulator

`rtl/ook_modulator.v` holds the frame as the 8-bit constant FRAME, 01100101, sent most significant bit first. It holds the transitions 0 to 1, 1 to 1, 1 to 0 and 0 to 0, so two pulses 1 us apart appear in bits 1 and 2. The next bit is taken into a register on each falling edge of the 1 MHz bit clock, while the clock holds the output low, and the output data_edge is that bit ANDed with the clock. A one bit therefore gives one rising edge at the start of its period, and data_edge returns low at mid-bit. Reset holds the frame at its first bit and data_edge low. The ports are listed in the README.

`make ook` compiles the source with `ngspice vlnggen` (ngspice's Verilator front end) in `build/ook/` and writes `build/ook/ook_modulator.so`. It is a prerequisite of `make all`, rebuilt when the source is newer, and `.ci/run` builds it from source after `make clean`. vlnggen returns 0 even when Verilator fails, so the rule removes the old build folder first and then checks that the library exists. The deck loads the library through `$ROOT`, the project root of the run.

## Deck

`benches/ook.sp` holds the block and its bench parts. The modulator and the bridges are bench parts and never part of the block.

| Part | Instance | Setting |
|---|---|---|
| bit clock | `vclock`, bridged by `aclock` (adc_bridge, 0.5 V threshold) | 1 V in the first half of each 1 us bit, first rising edge at 1 us |
| reset | `vreset`, bridged by `aclock` | high until 0.2 us |
| modulator | `amodulator` (d_cosim) | `$ROOT/build/ook/ook_modulator.so`, the model's default 1 ns output delay |
| bridge to `in` | `adrive` (dac_bridge) | 0 V and vdd, 50 ps edges |
| load | `rload` | 50 ohm from out to ground |
| supply | `vsupply` | `{vdd}` of the corner |
| pulse-width control | `vcontrol` | 0 V, then 1.2 V |

The bridge drives `in` between 0 V and the corner's vdd, which is 1.2 V at the nominal supply. The pulse bench's source does the same, because the modulator is fed from the block's own rail. Bit k of the frame occupies the period from (k + 1) us to (k + 2) us, so the frame fills 1 us to 9 us.

The deck saves v(out) alone, so that a run with a fine step does not hold every node of the extracted netlist. It runs a 9 us transient at vctrl = 0 V and writes v(out) to `ook_out0.txt` with `wrdata`, then sets vctrl to 1.2 V and writes the second transient to `ook_out1.txt`. The first file is written before the second transient starts, because v(out) then names the vector of the new run. The deck drives in and vctrl and reads only out, so it runs unchanged under a layout fault, where only the top cell's labels can be probed (R17).

## Measurement

`python3 -m asaru_pulse ook-post`, the bench's post script, reads the two waveforms from the run folder (`$SIGNOFF_DIR`), the frame from the Verilog source, and the threshold from the limits file. The threshold is half of the peak row's minimum, 50 mV for the 100 mV row. A pulse is an excursion of v(out) above the threshold, from its first point above to its last. A pulse counts in every bit period that it reaches, so one that runs across a bit boundary also counts in the next bit. A bit is in error when its count is not its value.

| Figure | Description |
|---|---|
| bit_errors_vctrl0, bit_errors_vctrl1 | bits in error at each vctrl setting |
| bit_errors | the sum of the two, judged by the ook row |
| pulses_outside_frame | pulses that start before 1 us or end after 9 us |
| one_peak_mv | the lowest peak of v(out) over the one bits of both settings |
| zero_peak_mv | the highest v(out) in a zero bit of either setting |

The script also prints the count of each bit at each setting as a note, which `signoff` does not judge. A missing, truncated or garbled waveform, a record that does not cover the frame, a limits file without a positive peak minimum in mV, and a source without a FRAME that holds the four transitions each stop the script with an error, so the run fails and is never read as zero errors. `tests/test_ook.py` covers these cases and the count on waveforms written for it in `tests/cases/ook/`: a pulse just under and just over the threshold in a one bit and in a zero bit, two pulses in one bit, a pulse across a bit boundary and a pulse before the frame.

The count is compared with a second method in `tests/test_benches.py`. The deck is run at tt_27_1v20 on the rendered netlist of `tests/cases/valid.json` with 16 lines of `meas tran ... when v(out)=0.05 rise=N` after each `wrdata`. Each rising crossing that meas finds is placed in its bit, and every bit must hold the same number as the post script's count on the waveforms of that run, and the frame's own bit. The meas lines past the last crossing fail, and the test expects exactly those to fail. A separate run of the unchanged deck at tt_27_1v20 checks that the figures fall in their units (R8).

## Maximum step

ngspice holds one maximum step for a whole transient. The deck states 2 ns over its 9 us frame. Every edge of the dac_bridge is a breakpoint, and the error control shortens the step through the pulse that follows, so the pulses are resolved without a fine step over the idle time between them (R6).

`make ook-step` holds the deck against the same deck with a 5 ps maximum step, the pulse bench's own, on the extracted layout at tt_27_1v20 (`python3 -m asaru_pulse ook-step build/extracted/pulsegen.spice --corner tt_27_1v20 --fine 5p --source`). In the fine deck `in` is driven by a pwl source with the modulator's edges (a rising edge 2.5 ns into each one bit and a falling edge 1.5 ns after mid-bit, each 50 ps long) in place of the modulator, its clock and its bridges. The fine deck is split at its `alter` line, so each vctrl setting runs as its own ngspice process. The command fails when a bit's count differs between the two runs or a peak of a one bit differs by more than 5 %.

With the modulator in the fine deck, ngspice stopped with "timestep too small" at 2.0035 us, 1 ns after the first pulse, at a 5 ps and a 10 ps maximum step, at 6.0035 us with 20 ps at vctrl = 1.2 V, and at 2.5025 us with 5 ps and gear integration at vctrl = 1.2 V. Where those runs went on, the record held up to 73 points at one time where the event-driven part of ngspice iterated. The runs at vctrl = 0 V that reached 9 us (20 ps with trap integration, 5 ps with gear) gave the same count in every bit as the bench, and one-bit peaks within 0.2 % of it. The pwl source removes those events from the reference.

The run on the extracted layout of the tool's sizing, with the coarse deck on the modulator and each fine deck on one core of a shared machine, took about 52 minutes for each fine setting:

| Setting | Bits in error, 2 ns | Bits in error, 5 ps | One-bit peak, 2 ns | One-bit peak, 5 ps | Largest difference | Time points, 2 ns and 5 ps |
|---|---|---|---|---|---|---|
| vctrl = 0 V | 0 | 0 | 173.9 mV | 174.2 mV | -0.17 % | 4,933 and 1,800,053 |
| vctrl = 1.2 V | 0 | 0 | 185.0 mV to 186.2 mV | 187.1 mV to 187.2 mV | -1.16 % (bit 2) | 4,964 and 1,800,053 |

Every bit held the same number of pulses in both runs.

## Results

`signoff run signoff/pulsegen.toml` in `.ci/run` on a fresh clone of 6c72242 ran the ook bench on the extracted layout of the tool's sizing that `make` builds. It gave no bit error at any of the 19 corners, and no pulse outside the frame.

| Corner | bit_errors | one_peak_mv | zero_peak_mv |
|---|---|---|---|
| tt_27_1v20 | 0 | 173.9 | 0.057 |
| tt_m40_1v08 | 0 | 139.6 | 0.002 |
| tt_m40_1v20 | 0 | 187.9 | 0.049 |
| tt_m40_1v32 | 0 | 235.4 | 0.015 |
| tt_85_1v08 | 0 | 124.4 | 0.040 |
| tt_85_1v20 | 0 | 159.7 | 0.059 |
| tt_85_1v32 | 0 | 198.5 | 0.019 |
| ss_m40_1v08 | 0 | 129.2 | 0.034 |
| ss_m40_1v20 | 0 | 177.5 | 0.030 |
| ss_m40_1v32 | 0 | 224.7 | 0.045 |
| ss_85_1v08 | 0 | 117.6 | 0.061 |
| ss_85_1v20 | 0 | 154.9 | 0.052 |
| ss_85_1v32 | 0 | 192.1 | 0.033 |
| ff_m40_1v08 | 0 | 152.8 | 0.042 |
| ff_m40_1v20 | 0 | 195.1 | 0.034 |
| ff_m40_1v32 | 0 | 239.5 | 0.034 |
| ff_85_1v08 | 0 | 128.6 | 0.037 |
| ff_85_1v20 | 0 | 164.1 | 0.037 |
| ff_85_1v32 | 0 | 199.7 | 0.043 |

The lowest peak of a one bit is 117.6 mV at ss_85_1v08, above the 50 mV threshold by more than a factor of two, and the highest level in a zero bit is below 0.1 mV at every corner. The pulse bench of the same run gives 120.0 mV at ss_85_1v08, so the ook bench follows the pulse bench's peak within 2 %.
