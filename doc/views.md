# Views

Each block is handed over with a LEF abstract and a behavioural Verilog model, committed in `views/`. The LEF is written from the built layout by `make lef`, which `make all` runs, and the models take their timing from the last sign-off run of their block through a generated parameter file.

## LEF

`layout/lef.tcl` reads the built GDS into Magic, makes a port of each label named in the `ports` key of the cell's `[[cell]]` table, in that order, and writes the cell with `lef write -hide`. Labels that are not ports, such as the array's `xr7c0_sn` and `xr7c1_sn`, give no pin. A port without its label stops the script. vdd is USE POWER and vss USE GROUND, both INOUT, and the other ports take the directions of their port tables. With `-hide`, each routing layer is one obstruction over the whole cell, less a spacing gap around each pin, so a pin is reached from its own layer at the cell's edge or from a free layer above.

| Cell | Size | Pins | Obstructions |
|---|---|---|---|
| pulsegen | 25.36 um by 12.155 um | in, vctrl on metal3; out on metal2; vdd, vss on metal1 | nwell, li1, metal1, metal2, metal3 |
| gaincell | 3.43 um by 4.37 um | wwl, rwl on metal3; wbl, rbl on metal2; vdd, vss on metal1 | nwell, li1, metal1, metal2, metal3 |
| edram8x8 | 30.64 um by 42.335 um | wwl0 to wwl7, rwl0 to rwl7, pre on metal3; wbl0 to wbl7, q0 to q7, rbl0 to rbl7, vdd, vss on metal2 | nwell, li1, metal1, metal2, metal3 |

A pin is the rectangle of its label, not the whole net. The gain cell's vdd and vss pins are 0.37 um by 0.48 um at the left end of its 3.43 um rails. The gain cell's size includes the n-well's overhang, so it is 5 nm taller than the row pitch of the array.

`signoff run` passes `lef` on both configurations (every pin on its own net's metal, no metal outside a pin or an obstruction) and `rebuilt`, which holds `views/*.lef` equal to the LEF just built.

## Pulse generator model

`views/pulsegen.v` has the block's ports, with the supplies and vctrl as logic inputs. The string parameter `CORNER` selects a corner of the limits file, and an unknown corner stops the simulation at time 0.

| Port | Direction | Model |
|---|---|---|
| in | input | each rising edge starts one pulse |
| vctrl | input | 0 for 0 V, 1 for 1.2 V, sampled at the rising edge of in |
| out | output | 1 while the pulse across the 50 ohm load is above half its peak |
| vdd | input | must be 1 |
| vss | input | must be 0 |

A rising edge of `in` raises `out` after the delay of the selected vctrl setting and corner and lowers it after the FWHM. A rising edge of `in` before the previous pulse has ended, and a fall of `in` or a change of vctrl before the pulse ends, make `out` x until the time the pulse would have ended, and 0 from then. A supply going wrong, and a rising edge of `in` while a supply is wrong or vctrl is neither 0 nor 1, make `out` x with nothing to return it to 0: it stays x, after the supplies are right again, until a later rising edge of `in` with the supplies right and vctrl 0 or 1 gives a pulse. A bench that turns the supply off and on therefore sees x on `out` until the first pulse after it, while the block itself rests at 0 V. A pulse whose rising edge of `in` came before a supply went wrong still rises and falls at its own times. The delay runs from the middle of the input edge to the pulse's rising half maximum.

## Array model

`views/edram8x8.v` has the array's ports in the order of its subcircuit, with the supplies as logic inputs, and the same `CORNER` parameter. Word lines and `pre` are active low, as in the array document (section Ports).

- A write stores `wbl` into every cell of a row when its `wwl` rises, provided `wwl` was low and the bit line stable for at least the write time. Otherwise the cell stores x. Two rows written at once both store the data.
- A cell read later than the retention after its last write reads x.
- When exactly one `rwl` is low and `pre` is high, `q` is x until the read window opens 50 ns later, then holds the stored bit until 8 us, then turns x again. `rbl` is the inverse of `q` during a read and 1 when no row is read.
- `q` is x when no row is read, when two rows are read at once, and when `pre` is low during a read. A wrong supply makes `q` and `rbl` x.

## Timing files

`python3 -m asaru_pulse timing` (`make timing`) writes `views/pulsegen_timing.vh` and `views/edram8x8_timing.vh` from `build/signoff/pulsegen` and `build/signoff/edram`, and refuses a run that did not end SIGNOFF PASS. Each file says that it is generated and from which run. It holds one Verilog function per figure, a case over the 19 corners that returns -1 for any other corner, and each value is rounded as the table gives.

| Function | Figure | Source in the run | Rounding |
|---|---|---|---|
| delay0_ps, delay1_ps | delay of the pulse at vctrl 0 V and 1.2 V | `delay0_ps`, `delay1_ps` of the pulse bench's log | 1 ps |
| width0_ps, width1_ps | FWHM at vctrl 0 V and 1.2 V | `fwhm0_ps`, `fwhm1_ps` of the pulse bench's log | 1 ps |
| write_ns | shortest write the pattern row passed | `write_ns` of the pattern bench's post script | 1 ns |
| retention_us | retention of the limiting level | `retention_us` of the retention bench's post script, at every corner | 1 us |
| READ_OPEN_NS, READ_CLOSE_NS | read window | the pattern bench's sample times, 50 ns and 8 us | 1 ns |

The write time is the write that the pattern bench gives and sign-off passes, 100 ns at every corner, and not the shortest write the cell could take, so the model makes any shorter write x. The retention row judges only the nine 85 C corners, but the retention bench runs at all 19, and the model takes each corner's own figure.

After both sign-off runs, `.ci/run` runs `make views-check`. It writes the timing files again into `build/views/` from the runs just made and fails on any value that lies more than half its rounding from the committed one, on a corner or function found on one side only, and on any line that the generator does not write. `tests/test_views.py` covers each of these, with values 0.01 ps either side of the bound.

## Icarus runs

`make verilog-check`, which `make test` runs, compiles each testbench with `iverilog -g2012 -I views` and runs it in `vvp` at every corner of its limits file. A run passes only when it exits 0 and its last verdict line is PASS.

| Testbench | Stimulus | Must give |
|---|---|---|
| `tests/verilog/pulsegen_tb.v` | `rtl/ook_modulator.v` with the OOK bench's clock and reset, at each vctrl setting | one pulse in each one bit of the frame and none elsewhere, each with the delay and width of the timing file within 0.5 ps |
| `tests/verilog/edram8x8_tb.v` | `rtl/row_controller.v`, as in the pattern bench | the controller's data in all 128 samples, 1 ps inside each edge of the read window |
| `tests/verilog/edram8x8_x_tb.v` | its own | x for a read after the retention, a write 1 ns shorter than the write time, a bit line that turned within the write time, a sample 1 ps before the window opens or after it closes, two rows read at once, and a read with `pre` low or vdd low, each beside a case that gives the data |

`tests/test_verilog_models.py` runs each testbench on a copy of the model with one change and expects it to fail: the 1.2 V width at 0 V, a pulse on the falling edge, a doubled delay, a read window opening at 60 ns, and an array that never loses a bit.

vvp 13 crashed on a conditional operator between two real function calls, so the models choose between the timing functions with `if` and `else`.

## Against ngspice

`make views-check` then runs `python3 -m asaru_pulse verilog-compare`. It runs the pulse generator's testbench at tt_27_1v20 and reads the OOK bench's waveforms of `out` and `in` from the same corner of the sign-off run, on the extracted layout. Each pulse is timed from the rise of `in` that starts it, because the bench's bridges place that rise 0.2 ns later than the testbench does, and both edges must lie within a tenth of the simulated FWHM. The array's testbench under the row controller is held sample by sample against the pattern bench's `q` at tt_27_1v20, read the way the pattern bench's post script reads it.

From `make views-check` on the sign-off runs of both configurations made for this change, at tt_27_1v20:

| vctrl | Pulses | Rise after in, model | Rise after in, ngspice | Fall after in, model | Fall after in, ngspice | Bound |
|---|---|---|---|---|---|---|
| 0 V | bits 1, 2, 5 and 7 in both | 754 ps | 757.8 ps | 1098 ps | 1104.5 ps | 34.7 ps |
| 1.2 V | bits 1, 2, 5 and 7 in both | 768 ps | 773.0 ps to 773.9 ps | 1416 ps | 1387.2 ps to 1422.3 ps | 61.4 ps to 64.9 ps |

All 128 samples of the pattern read alike. The OOK bench's 1.2 V pulses are 614 ps to 649 ps wide, against 648 ps in the pulse bench, whose maximum step is 5 ps against the OOK bench's 2 ns, and the first pulse after the start is the widest.
