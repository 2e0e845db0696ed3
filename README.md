# asaru-pulse

asaru-pulse sizes the front end of a battery-free UWB vital-sign tag on SKY130. It takes a pulse specification and returns the smallest-area sizing on nfet_01v8_lvt and pfet_01v8_lvt at the 1.2 V rail of the tag's LDO, or on request with the native nfet_03v3_nvt as the delay cell's shunt (`doc/shunt.md`). The sizing drives a rendered SPICE netlist and a Magic layout, and each block is signed off against its locked limits file in `signoff/`.

The first block is an impulse-radio pulse generator. A rising edge at `in` reaches a NAND directly and through a delay line of inverters, each loaded by a MOS capacitor behind a shunt gated by `vctrl`. The NAND's short low pulse is buffered by a tapered inverter chain onto the gate of an nMOS source follower, which drives the 50 ohm load of the off-chip filter and antenna. The second block is a gain-cell eDRAM frame buffer. Its 2T cell is characterised, sized, rendered, laid out and signed off for retention, as `doc/gaincell.md` describes. Its 8x8 array, with a precharge pfet and a sense inverter on each read bit line, is laid out from the cell's drawing procedure and signed off with the pattern bench, as `doc/array.md` describes.

## Set-up

On a machine with ngspice, Verilator and a C++ compiler, Icarus Verilog, Magic, netgen, KLayout, tcllib, the sky130A kit under `$PDK_ROOT` and `signoff` on the PATH, from the project root:

    python3 -m pip install jinja2 numpy scipy scikit-rf matplotlib klayout && make signoff
    python3 -m pip install jinja2 numpy scipy scikit-rf matplotlib klayout pytest && make test

The first sizes the pulse generator for its default specification, builds its netlist and layout and signs it off. The second runs the tests, with the behavioural models in Icarus. `bash .ci/run` does both, runs every configuration and then holds the views to the runs it made.

The tool runs from the tree as `PYTHONPATH=. python3 -m asaru_pulse`, never from an installed copy, and it refuses to run when the package it imports lies outside the project root.

The package is arranged by block. The device tables, their characterisation and the SPICE runner are shared, and each block has its own model and optimiser beside them.

| Part | Holds |
|---|---|
| `asaru_pulse/` | the command line, the dispatch of a limits file to its block, the SPICE runner, the device geometry, the characterisation pool and the device tables read at every corner |
| `asaru_pulse/pulsegen/` | the pulse generator: model, optimiser, area and wiring estimates, netlist templates, pulse window, validation and the OOK bit count |
| `asaru_pulse/gaincell/` | the gain cell: its characterisation decks, read scheme, retention model, optimiser and area |
| `asaru_pulse/array/` | the 8x8 array: netlist and schematic templates, the periphery's sizes, the sense trip check and the pattern bench's post script |
| `asaru_pulse/views/` | the timing files of the behavioural models, their Icarus runs and their comparison with ngspice |

## Sign-off

The project needs `signoff`, the sign-off command of this machine. `signoff run signoff/pulsegen.toml` runs DRC, LVS, extraction, the specification's benches on the extracted netlist at every corner, and the faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which names each figure not met yet and each part of the specification that is not built.

## Flow

| Step | Command | Writes |
|---|---|---|
| characterise | `make characterise` (never part of `make`); `python3 -m asaru_pulse characterise --tables mismatch` remakes one table of the first phase | `data/characterisation/*.csv` |
| size | `python3 -m asaru_pulse size signoff/pulsegen.limits.toml`, checked on its extracted layout before it returns: the pulse at the corners nearest each row's bound, the energy at its own, and 30 mismatch samples at two corners (`--workers`, `--no-check` to skip, `--shunt nvt` for the native shunt, `--shunt any` for the smaller of the two) | `build/pulsegen/sizing.json`, its check runs in `build/pulsegen/check/`, and a table on the terminal; exit code 3 with the bounds to relax when no sizing holds |
| render | `python3 -m asaru_pulse render build/pulsegen/sizing.json`, or a gain-cell sizing, chosen by its `cell` field | `build/pulsegen/pulsegen.spice`, `build/pulsegen/pulsegen.sch` (or `build/gaincell/gaincell.spice`, `build/gaincell/gaincell.sch`) |
| window | `python3 -m asaru_pulse window build/pulsegen/sizing.json` | `build/pulsegen/pulse_window.spice`, the pulse bench's stop time for this sizing |
| lay out | `make layout` (Magic, `layout/pulsegen.tcl`) | `build/gds/pulsegen.gds` |
| modulator | `make ook` (`ngspice vlnggen rtl/ook_modulator.v`, run in `build/ook/`) | `build/ook/ook_modulator.so`, the OOK bench's `d_cosim` library |
| wiring | `make wiring` | `data/wiring.json`, the capacitance per micron of route of each kind of node, from the layout just built |
| sign off | `signoff run signoff/pulsegen.toml` | `build/signoff/pulsegen/report.json` |
| validate | `make validate` (never part of `make`) | `build/validate/report.md`, `build/validate/nodes.csv`, `build/validate/wiring.csv`, `data/model_error.json`; the specifications of `tests/cases/specs/` are sized into `build/validate/specs/` |
| specification cases | `make specs` (never part of `make`), `DRAW="NAME ..."` for mismatch draws of returned sizings | `build/specs/NAME/`, `build/signoff/spec_NAME/` and `build/specs/report.md`: each case of `tests/cases/specs/` sized, laid out and signed off on a configuration of its own |
| mismatch | `make validate-mismatch` (never part of `make`), or `python3 -m asaru_pulse spread SIZING.json ...` | `build/spread/spread.csv`, `build/spread/report.md`, the model's mismatch term against 30 copies of each rendered sizing at the four extreme corners |
| ook step | `make ook-step` (never part of `make`) | `build/ook-step/`, the ook bench's pulses and peaks with its own maximum step and with 5 ps and gear integration, at tt_27_1v20 |
| characterise the gain cell | `make characterise-gaincell` (never part of `make`) | `data/characterisation/gaincell_*.csv` |
| size the gain cell | `python3 -m asaru_pulse size signoff/edram.limits.toml` | `build/gaincell/sizing.json` and a table on the terminal |
| build the gain cell | `make gaincell` (part of `make`): size, render, `retention-window` and Magic on `layout/gaincell.tcl` | `build/gaincell/`, `build/gaincell/retention_window.spice`, `build/gds/gaincell.gds` |
| build the array | `make array` (part of `make`): `python3 -m asaru_pulse array`, Magic on `layout/edram8x8.tcl` and `ngspice vlnggen -- --timing rtl/row_controller.v` in `build/array/` | `build/edram8x8/edram8x8.spice`, `build/gds/edram8x8.gds`, `build/array/row_controller.so` |
| sense trip | `python3 -m asaru_pulse sense-trip` (never part of `make`) | `build/sense/`, the sense inverter's trip at every corner against 0.55 vdd to 0.70 vdd |
| sign off the gain cell | `signoff run signoff/edram.toml` | `build/signoff/edram/report.json` |
| width variants | `python3 -m asaru_pulse taps signoff/pulsegen.limits.toml --widths W1 W2 ...` (`make variants-size` for `VARIANT_WIDTHS`, never part of `make`): the band of typical widths, and a checked sizing for each width inside it | `data/variants/NAME.json`, refused widths with the nearest inside or the rows that missed |
| build the variants | `make variants` (`python3 -m asaru_pulse variant` and Magic on `layout/pulsegen.tcl` for each committed sizing) | `build/variants/NAME/` |
| sign off a variant | `signoff run signoff/variants.toml -D variant=NAME` | `build/signoff/variant-NAME/report.json` |
| native-shunt variant | `make nvt-size` (`python3 -m asaru_pulse size signoff/pulsegen.limits.toml --shunt nvt --variant nvt` with its check, never part of `make`) | `data/shunt/nvt.json` |
| build the native-shunt variant | `make nvt` (`python3 -m asaru_pulse variant` and Magic on `layout/pulsegen.tcl`) | `build/nvt/` |
| sign off the native-shunt variant | `signoff run signoff/nvt.toml` | `build/signoff/nvt/report.json` |
| shunt study | `make study` (`python3 -m asaru_pulse shunt-study`), after the sign-off runs of the pulse generator and the native-shunt variant; `make study-check` writes the tables again into `build/study/` and compares them with the committed ones | `doc/shunt/corners.md` |
| LEF | `make lef` (part of `make`, Magic on `layout/lef.tcl`) | `build/lef/pulsegen.lef`, `build/lef/gaincell.lef`, `build/lef/edram8x8.lef`, committed as `views/*.lef` |
| timing files | `make timing` (`python3 -m asaru_pulse timing`), after both sign-off runs | `views/pulsegen_timing.vh`, `views/edram8x8_timing.vh` |
| Verilog models | `make verilog-check` (part of `make test`) | `build/verilog/`, each model's testbench at every corner |
| views check | `make views-check`, after both sign-off runs | `build/views/`, the timing files regenerated and compared with `views/`, and the models against ngspice at tt_27_1v20 |
| datasheet | `make datasheet` (`python3 -m asaru_pulse datasheet`), after both sign-off runs; `--pulsegen`, `--edram`, `--pulsegen-sizing`, `--gaincell-sizing`, `--periphery` and `--gds` read the runs and build of another tree | `doc/datasheet/pulsegen.md`, `doc/datasheet/edram.md` and their plots, from `report.json`, `spec/values.csv` and `spec/table.md` of each run, its waveforms and logs, the sizings and the layouts; a run whose verdict is not PASS is refused |
| datasheet check | `make datasheet-check`, after both sign-off runs | `build/datasheet/`, the datasheets and plots written again from the runs and every table compared with `doc/datasheet/` cell by cell, a number within half a unit of its last printed digit |

`make` runs size, render, window and lay out from the committed tables, and builds the modulator's library from its Verilog source whenever the source is newer. `make SIZING=data/pulsegen-hand.json` builds the hand sizing of `doc/hand-sizing.md` instead. The model and the optimiser are described in `doc/model.md`, the characterisation in `doc/characterisation.md`, the model's validation against ngspice in `doc/validation.md`, the OOK bench in `doc/ook.md`, the width variants in `doc/variants.md`, the study of the native shunt in `doc/shunt.md`, the LEF and Verilog views in `doc/views.md`, and the datasheets in `doc/datasheet/`.

## Pulse generator ports

| Port | Direction | Description |
|---|---|---|
| in | input | data edges from the OOK modulator, 1.2 V logic; each rising edge gives one pulse; every figure holds for a 50 ps rise from 0 V to vdd, and a slower rise widens the pulse |
| vctrl | input | pulse-width control, 0 V (narrow) to 1.2 V (wide) |
| out | output | source of the driver, to the 50 ohm load to ground |
| vdd | supply | 1.2 V from the LDO |
| vss | supply | ground |

The OOK modulator of the ook bench is `rtl/ook_modulator.v`, run by ngspice as a `d_cosim` model. It is a bench part and is not placed in the block.

| Port | Direction | Description |
|---|---|---|
| clk | input | 1 MHz bit clock, high in the first half of each bit |
| reset | input | active high, holds the frame at its first bit and data_edge low |
| data_edge | output | the bit ANDed with clk, so each one bit gives one rising edge at `in`, low again at mid-bit |

The frame is the 8-bit constant FRAME, 01100101, sent most significant bit first and repeated. It holds the transitions 0 to 1, 1 to 1, 1 to 0 and 0 to 0, so that two pulses 1 us apart appear. The bit is taken on the falling edge of clk, while the output is low.

## Benches

| Bench | Prints |
|---|---|
| `benches/pulse.sp` | fwhm0_ps, tuning_ratio and peak_mv, with vctrl at 0 V and at 1.2 V, fwhm1_ps, delay0_ps and delay1_ps (from the middle of the input edge to the pulse's half maximum), and rest1_mv, the output at the end of the window; its post script prints fwhm_error_pct, wiring_ff (the wiring it added, 0 on a schematic run) and band_share (through the 3 GHz to 10 GHz filter model of `asaru_pulse/pulsegen/spectrum.py`) |
| `benches/energy.sp` | energy_pj over one 1 us period holding one pulse, the higher of the two vctrl settings |
| `benches/idle.sp` | idle_ua, the highest supply current of the four rest states of in and vctrl |
| `benches/ook.sp` | nothing itself; it writes v(out) and v(in) over the 8-bit frame at each vctrl setting, and its post script `python3 -m asaru_pulse ook-post` prints bit_errors, the bits whose period does not hold exactly their number of pulses, summed over both vctrl settings |
| `benches/retention.sp` | nothing itself; it writes sn over the write and hold of each stored level of the gain cell, and its post script `python3 -m asaru_pulse retention-post` prints retention_us and retention_error_pct (`doc/gaincell.md`, section Retention bench) |
| `benches/pattern.sp` | nothing itself; it writes the array's ports and two labelled storage nodes over two writes, a hold and a read of every row, and its post script `python3 -m asaru_pulse pattern-post` prints errors, worst_margin_mv, one_mv, zero_mv and write_ns |

The benches hold vctrl at 1.2 V for its high setting at every corner, as the specification states it, and not at the corner's supply. The pulse bench's window follows the sizing and is described in `doc/model.md`.
