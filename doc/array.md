# Gain-cell array

The array `edram8x8` holds the tag's 64-bit payload in 8 rows by 8 columns of the gain cell. The cells of a row share their write and read word lines, and the cells of a column share their write and read bit lines. Each read bit line has a precharge pfet to vdd, gated by `pre`, and a sense inverter whose output is `q`. A stored one pulls its read bit line down while its row is read, so `q` is high for a one. The array has no keeper or latch, and `q` is valid from 50 ns to 8 us after `rwl` falls, as the gain-cell document states under Read.

The array contains no row driver. The pattern bench drives `wwl` between vwl (-0.5 V) and vdd and `rwl` between vrl (0.3 V) and vdd through its own bridges, so vwl and vrl reach the array only on the word lines and are not ports of the array. A row driver placed later in the block would take them as ports.

`python3 -m asaru_pulse array build/gaincell/sizing.json` renders `build/edram8x8/edram8x8.spice`, which holds the gain cell's subcircuit ahead of the array's, and the schematic `build/edram8x8/edram8x8.sch` with the cell's schematic and symbol beside it. `make array` runs it, draws the layout and builds the row controller.

## Ports

| Port | Direction | Description |
|---|---|---|
| wwl0 to wwl7 | input | write word line of each row: vdd in hold, vwl during a write |
| rwl0 to rwl7 | input | read word line of each row: vdd in hold, vrl during a read |
| wbl0 to wbl7 | input | write bit line of each column, 0 V or vdd |
| pre | input | precharge of every read bit line, active low |
| q0 to q7 | output | sensed read data of each column, high for a stored one |
| rbl0 to rbl7 | output | read bit line of each column, for observation |
| vdd | supply | 1.2 V, the n-wells of the cells and of the periphery |
| vss | supply | ground |

The ports are listed in the order of the subcircuit and of `signoff/edram.toml`. `rbl0` to `rbl7` are ports so that a bench can measure the read margin at the array's own pins.

## Periphery

| Device | Model | W | L | Drain, gate, source |
|---|---|---|---|---|
| precharge, one per column | sky130_fd_pr__pfet_01v8_lvt | 0.84 um | 0.35 um | rbl, pre, vdd |
| sense pull-up, one per column | sky130_fd_pr__pfet_01v8_lvt | 4 um | 0.35 um | q, rbl, vdd |
| sense pull-down, one per column | sky130_fd_pr__nfet_01v8_lvt | 0.42 um | 0.35 um | q, rbl, vss |

The sizes are constants of `asaru_pulse/array/render.py`, which also writes them to `build/edram8x8/periphery.json` for the layout.

### Sense trip

The sense inverter must trip between 0.55 vdd and 0.70 vdd at every corner. The wide pull-up raises the trip, but the pull-up's threshold caps it at ss_m40_1v32, where vdd less the trip is close to the threshold of pfet_01v8_lvt. A wider pull-up raises the trip at ff_85_1v08 faster than at ss_m40_1v32, so 4 um leaves about the same margin at both ends of the band. In one-off DC sweeps at the 19 corners, a 3.5 um pull-up gave 0.553 vdd to 0.686 vdd and a 4.25 um one 0.555 vdd to 0.697 vdd. A longer pull-up narrows the spread but lowers the trip below the band.

`python3 -m asaru_pulse sense-trip` sweeps `rbl` at each corner of `signoff/edram.limits.toml` and fails when a trip lies outside the band. The table is its output.

| Corner | Trip | Share of vdd | Margin to the band |
|---|---|---|---|
| tt_27_1v20 | 0.749 V | 0.624 | 0.074 |
| tt_m40_1v08 | 0.637 V | 0.590 | 0.040 |
| tt_m40_1v20 | 0.699 V | 0.582 | 0.032 |
| tt_m40_1v32 | 0.766 V | 0.580 | 0.030 |
| tt_85_1v08 | 0.724 V | 0.670 | 0.030 |
| tt_85_1v20 | 0.795 V | 0.662 | 0.038 |
| tt_85_1v32 | 0.868 V | 0.658 | 0.042 |
| ss_m40_1v08 | 0.610 V | 0.565 | 0.015 |
| ss_m40_1v20 | 0.669 V | 0.557 | 0.007 |
| ss_m40_1v32 | 0.732 V | 0.554 | 0.004 |
| ss_85_1v08 | 0.693 V | 0.642 | 0.058 |
| ss_85_1v20 | 0.763 V | 0.636 | 0.064 |
| ss_85_1v32 | 0.837 V | 0.634 | 0.066 |
| ff_m40_1v08 | 0.664 V | 0.615 | 0.065 |
| ff_m40_1v20 | 0.729 V | 0.607 | 0.057 |
| ff_m40_1v32 | 0.797 V | 0.604 | 0.054 |
| ff_85_1v08 | 0.749 V | 0.694 | 0.006 |
| ff_85_1v20 | 0.820 V | 0.683 | 0.017 |
| ff_85_1v32 | 0.893 V | 0.676 | 0.024 |

The least margin is 0.004 vdd (5.5 mV) at ss_m40_1v32, and 0.006 vdd (6.9 mV) at ff_85_1v08. Both are met without mismatch only. `tests/test_sense.py` holds the band check with trips just inside and just past each edge, the least margin in either order of two corners, and missing or unreadable values, and runs the sweep at tt_27_1v20.

## Layout

`layout/edram8x8.tcl` sets `gaincell_procedures_only`, sources `layout/gaincell.tcl` and tiles `gaincell::cell` 8 by 8 at a pitch of 3.43 um in x and 3.77 um in y, with every odd row upside down, as the gain-cell document describes under Layout. The periphery is placed below row 0 and is drawn with the kit's device generators. From the top, it holds the precharge row, a vdd rail with its n-well tap, the pull-up row, the pull-down row and a vss rail with its substrate tap. One n-well covers both pfet rows. Each precharge pfet stands with its drain contacts under its column's `rbl`, which continues on metal2 down to the joined gates of the sense inverter. `q` runs on metal2 from the two drains to the bottom edge. `pre` runs on local interconnect over every precharge gate to a pad at the left, where a via stack takes it up to metal3.

The cells' vdd rails are carried on metal1 past the left edge to a vertical metal2 strap, and their vss rails past the right edge to another. The straps also take the periphery's rails.

| Net | Layer | Place of the label |
|---|---|---|
| wwl0 to wwl7, rwl0 to rwl7 | metal3 | left end of each row's word line |
| wbl0 to wbl7, rbl0 to rbl7 | metal2 | on the bit line inside the cell of row 7 |
| q0 to q7 | metal2 | bottom end of each column's output |
| pre | metal3 | over the via stack on the pad at the left of the precharge row |
| vdd | metal2 | left strap |
| vss | metal2 | right strap |
| xr7c0_sn, xr7c1_sn | metal1 | storage-node bar of the cells at row 7, columns 0 and 1 (labels, not ports) |

The drawn box, which `signoff` reads as `edram8x8.area_um2`, is 30.64 um by 42.3 um (1297 um2). The cells take 27.44 um by 30.64 um of it.

## Pattern bench

`benches/pattern.sp` writes the whole array twice, holds it and reads every row. The row controller `rtl/row_controller.v` is timed by delays in its Verilog, so `make array` builds it with `ngspice vlnggen -- --timing` into `build/array/row_controller.so`, and the deck loads it through `d_cosim`. A dac bridge for each group of lines drives the array: `wwl` between vwl and vdd, `rwl` between vrl and vdd, and `wbl` and `pre` between 0 V and vdd, each with 1 ns edges. The controller and the bridges are bench parts and are not placed in the array.

Row r holds bits 8r to 8r + 7 of the controller's constant DATA (55a9_55a9_55a9_55a9 in hex), so column 0 holds ones, column 1 zeros and columns 2 to 7 a checkerboard. The sequence starts when reset falls at 11 ns.

| Phase | Action | Time |
|---|---|---|
| first write | each row written with the opposite of its data: wbl set, wwl at vwl for 100 ns, 50 ns of set-up and of hold | 1.6 us |
| second write | the same with the data, so every cell is written from the other level | 1.6 us |
| hold | every wbl at the opposite of row 7's data, pre asserted | until 10.05 us after the end of row 0's second write |
| read, each row in turn | pre released, rwl at vrl 50 ns later for 8.05 us, rwl released, pre asserted 50 ns later and held for 100 ns | 8.25 us a row |

Every column of a row is read at once. The rows share the bit lines, so no two rows can share a read window, and the transient ends at 78 us. Each row is held for at least 10.05 us, the retention row's 10 us and a margin of 50 ns. Rows written later are read later still.

The deck writes the ports and the two labelled storage nodes to `pattern.txt`, and `python3 -m asaru_pulse pattern-post` reads it:

- The written data of a row are the `wbl` levels when its `wwl` last rose before the read.
- Each read starts when `rwl` falls through the middle of its swing. `q` is sampled 50 ns and 8 us later and is a one above vdd / 2.
- The margin of a sample is 0.55 vdd less `rbl` for a written one, and `rbl` less 0.70 vdd for a written zero.
- A stored level is the storage node 50 ns after its column's `wbl` turns following the last write of its row. The cell of column 0 holds a one and that of column 1 a zero.

The post script fails when a row is never written or never read, when a read comes less than the retention row's minimum after the write, when `rwl` rises before the late sample, when the data read lack an all-ones column, an all-zeros column or a checkerboard of two adjacent columns, and when the record is missing, garbled or lacks a line. `tests/test_pattern.py` covers each of these, a `q` just either side of vdd / 2, and the worst margin in either order of two rows.

| Figure | Meaning |
|---|---|
| errors | samples whose `q` differs from the written bit, of 128 |
| worst_margin_mv | least margin of all samples |
| one_mv, zero_mv | stored one and stored zero of row 7 |
| write_ns | shortest `wwl` pulse, at the middle of its swing |

The deck states a 100 ns maximum step, and the bridge edges are breakpoints. On the extracted array at tt_27_1v20, the same deck with a 5 ns maximum step gave the same errors (0), a worst margin of 148.02 mV against 147.78 mV, a one of 1234.2 mV against 1233.8 mV and a zero of 444.7 mV against 444.5 mV. It held 16,775 time points against 2,358 and ran in 186 s against 45 s on one core, with `asaru_pulse.spice.run_deck` and the probes renamed to the extracted nets.

## Results

`signoff run signoff/edram.toml` passes drc, lvs and pex on both cells, and the pattern row after extraction at all 19 corners:

| Corner | Errors | Worst margin | One | Zero |
|---|---|---|---|---|
| tt_27_1v20 | 0 | 147.8 mV | 1233.8 mV | 444.5 mV |
| tt_m40_1v08 | 0 | 168.4 mV | 1110.4 mV | 540.9 mV |
| tt_m40_1v20 | 0 | 178.8 mV | 1232.2 mV | 561.9 mV |
| tt_m40_1v32 | 0 | 176.9 mV | 1355.4 mV | 582.9 mV |
| tt_85_1v08 | 0 | 119.1 mV | 1114.3 mV | 328.0 mV |
| tt_85_1v20 | 0 | 123.8 mV | 1237.6 mV | 350.3 mV |
| tt_85_1v32 | 0 | 122.0 mV | 1357.8 mV | 370.5 mV |
| ss_m40_1v08 | 0 | 179.2 mV | 1110.3 mV | 543.6 mV |
| ss_m40_1v20 | 0 | 194.5 mV | 1232.4 mV | 564.2 mV |
| ss_m40_1v32 | 0 | 195.1 mV | 1354.5 mV | 583.0 mV |
| ss_85_1v08 | 0 | 132.5 mV | 1115.3 mV | 351.7 mV |
| ss_85_1v20 | 0 | 140.7 mV | 1236.9 mV | 372.2 mV |
| ss_85_1v32 | 0 | 138.3 mV | 1360.6 mV | 391.7 mV |
| ff_m40_1v08 | 0 | 156.5 mV | 1109.6 mV | 504.0 mV |
| ff_m40_1v20 | 0 | 162.4 mV | 1231.9 mV | 524.5 mV |
| ff_m40_1v32 | 0 | 158.4 mV | 1354.3 mV | 544.4 mV |
| ff_85_1v08 | 0 | 104.7 mV | 1113.1 mV | 283.8 mV |
| ff_85_1v20 | 0 | 107.9 mV | 1234.9 mV | 305.5 mV |
| ff_85_1v32 | 0 | 103.8 mV | 1356.7 mV | 326.3 mV |

The write time is 100 ns at every corner. The worst margin lies on a one at 50 ns in every corner, so it is the all-ones clamp and the early sample that set it. The extracted zeros are 30 mV to 40 mV above the schematic's (0.514 V at ss_m40_1v08 on the schematic).

The `write_lvt` fault (`tests/faults/write_lvt.patch`) draws and netlists the write device as pfet_01v8_lvt at the same W and L. `signoff` caught it in `spec:pattern`, with errors at 13 of the 19 corners and 80 at ff_85_1v08, while the cold corners read without error. `tests/test_write_lvt.py` applies the patch to a copy of the tree, renders the array and simulates a write and a 2 us hold at tt_27_1v20.

## Open items

- The sense trip is within 5.5 mV of the band's low edge at ss_m40_1v32 and 6.9 mV of its high edge at ff_85_1v08. Mismatch has not been simulated.
- During the hold every `wbl` rests at the opposite of row 7's data, so only the cells of row 7 see the worse level of their own bit.
- The read margin is taken against the band's edges, not against the trip of each corner.
