# Gain cell

The cell stores a bit on the gate of its read device, an nfet_01v8_lvt, at the storage node sn. Its write device, a pfet_01v8_hvt in an n-well at vdd, connects sn to the write bit line wbl while the write word line wwl is low. The read device's source is the read word line rwl, which rests at vdd and falls to read, so the read bit line rbl, precharged to vdd, falls only when sn holds a one. An nfet_01v8_lvt MOS capacitor from sn to vss keeps the one that the rising wwl pushes above vdd within 50 mV of it.

The cell is driven below ground on wwl during a write and pulled only down to a raised level on rwl during a read. The first brings a written zero below the read device's threshold, and the second keeps that zero off while the row is read.

The sizes and every figure below come from `python3 -m asaru_pulse size signoff/edram.limits.toml`, which writes `build/gaincell/sizing.json` from the committed tables of `make characterise-gaincell`.

## Ports

| Port | Direction | Description |
|---|---|---|
| wwl | input | write word line: vdd in hold, vwl during a write |
| wbl | input | write bit line: the value to write, 0 V or vdd |
| rwl | input | read word line: vdd in hold, vrl during a read |
| rbl | output | read bit line, precharged to vdd by the array and pulled down by a stored one |
| vdd | supply | 1.2 V, and the write device's n-well |
| vss | supply | ground, the body of the read device and the capacitor's source, drain and body |
| vwl | supply | -0.5 V, the write word line's low level, driven onto wwl by the row driver |
| vrl | supply | 0.3 V, the read word line's low level, driven onto rwl by the row driver |

vwl and vrl reach the cell through wwl and rwl, so the cell itself has no terminal for them. The array has none either, because the pattern bench drives its word lines between these levels and vdd (array document, section Ports).

## Sizes

| Device | Model | W | L |
|---|---|---|---|
| write | sky130_fd_pr__pfet_01v8_hvt | 0.42 um | 0.35 um |
| read | sky130_fd_pr__nfet_01v8_lvt | 0.84 um | 0.35 um |
| storage capacitor | sky130_fd_pr__nfet_01v8_lvt, gate on sn | 1.25 um | 1.25 um |

The estimated bounding box of these sizes is 3.43 um by 4.365 um (14.97 um2), the `box` that the size command writes into the sizing. It equals the box that the layout draws.

## Levels and timing

| Quantity | Value |
|---|---|
| wwl low level, vwl | -0.5 V |
| rwl low level, vrl | 0.3 V |
| write time, wwl at vwl | 100 ns |
| earliest time after rwl falls at which q is valid | 50 ns |
| latest time after rwl falls at which q is valid | 8 us |
| sense inverter trip | between 0.55 vdd and 0.70 vdd |
| highest stored one | vdd + 50 mV |
| gate-to-well voltage of the write device, at vdd = 1.32 V | 1.82 V |
| rating of the write device's gate and drain voltages | 1.95 V |

The rating is that of the SkyWater SKY130 PDK documentation, "Device Details", section "1.8V high-VT PMOS FET", under "Operating Voltages where SPICE models are valid": VDS and VGS from 0 V to -1.95 V, and VBS from -0.1 V to 1.95 V.

`asaru_pulse.gaincell.scheme.gate_to_well` holds vdd less vwl at the corner of highest vdd within the rating. The characterisation and the sizing call it and stop when it fails. Its tests cover a case at the rating, one 1 mV past it, the corners in both orders, and a missing or unreadable vdd or level.

## Write and hold

With wwl at 0 V a written zero stays between 0.82 V and 0.99 V over the corners (design review, R3), because |Vth| of pfet_01v8_hvt is near 1 V. Driving wwl to vwl = -0.5 V for 100 ns brings it to 0.25 V to 0.55 V. A lower vwl would lower the zero further, but vwl = -0.63 V already puts 1.95 V from gate to well at vdd = 1.32 V, and -0.5 V keeps 0.13 V of that rating in hand.

The rising wwl pushes a stored one above vdd through the write device's gate overlap. With both devices at 0.42 um by 0.35 um and no capacitor, the one reaches 1.54 V at tt_27_1v20 and 1.66 V at ff_m40_1v32, beyond the 0.1 V that the models allow the source above the well. The next write of a zero then puts that level less vwl (2.2 V) from gate to source, and the falling rwl of a read pulls the one down by 0.4 V to 0.5 V through the read device's gate. The sizing therefore holds every stored one within vdd + 50 mV and within vwl + 1.95 V, and the capacitor is sized for that. Retention alone would need no capacitor, since the same cell without one holds a zero for 197 us at ff_85_1v32.

In hold, wwl is at vdd and wbl may rest at either level. A stored zero then sees wbl at vdd and a stored one sees wbl at 0 V, the worse case for each.

Stored levels of the sized cell, in hold 50 ns after wwl has risen and the bit line has turned to the opposite level, and during a read 50 ns after rwl has fallen to vrl (rbl held at vdd):

| Corner | Zero, hold | Zero, read | One, hold | One, read |
|---|---|---|---|---|
| tt_27_1v20 | 0.408 V | 0.387 V | 1.240 V | 1.186 V |
| tt_m40_1v08 | 0.512 V | 0.495 V | 1.112 V | 1.074 V |
| tt_m40_1v20 | 0.531 V | 0.513 V | 1.236 V | 1.186 V |
| tt_m40_1v32 | 0.550 V | 0.530 V | 1.360 V | 1.299 V |
| tt_85_1v08 | 0.292 V | 0.270 V | 1.120 V | 1.073 V |
| tt_85_1v20 | 0.312 V | 0.288 V | 1.244 V | 1.185 V |
| tt_85_1v32 | 0.331 V | 0.305 V | 1.369 V | 1.298 V |
| ss_m40_1v08 | 0.514 V | 0.497 V | 1.110 V | 1.075 V |
| ss_m40_1v20 | 0.532 V | 0.514 V | 1.235 V | 1.188 V |
| ss_m40_1v32 | 0.550 V | 0.529 V | 1.359 V | 1.301 V |
| ss_85_1v08 | 0.315 V | 0.294 V | 1.118 V | 1.074 V |
| ss_85_1v20 | 0.334 V | 0.310 V | 1.243 V | 1.187 V |
| ss_85_1v32 | 0.352 V | 0.326 V | 1.367 V | 1.300 V |
| ff_m40_1v08 | 0.474 V | 0.457 V | 1.113 V | 1.072 V |
| ff_m40_1v20 | 0.493 V | 0.474 V | 1.237 V | 1.184 V |
| ff_m40_1v32 | 0.512 V | 0.491 V | 1.362 V | 1.297 V |
| ff_85_1v08 | 0.246 V | 0.223 V | 1.121 V | 1.071 V |
| ff_85_1v20 | 0.266 V | 0.240 V | 1.245 V | 1.184 V |
| ff_85_1v32 | 0.285 V | 0.257 V | 1.370 V | 1.296 V |

At ss_m40_1v08 the pattern bench is to print a zero of 0.514 V, a one of 1.110 V and the write time of 100 ns.

## Read

A read pulls rwl from vdd to vrl = 0.3 V. A stored zero then holds its read device's gate between 0.08 V below and 0.23 V above its source, and the zero's read current is 1.1 pA to 4.3 pA over the corners, mostly the conduction of the drain junction. With rwl pulled to 0 V, the same zeros would draw 1.1 nA to 40 nA (the current table at a gate 0.3 V higher), which takes a bit line of about 13 fF below 0.70 vdd within 0.12 us to 3.8 us, inside the read window at every corner. A write word line below ground alone is therefore not enough. The two together leave a margin at every corner, so the cell needs no read-select device.

The raised level costs the one some of its drive. The one's read current at its read level is 5 uA at ss_m40_1v08 and 55 uA at ff_85_1v32, and a fresh one takes its bit line below the sense band within 0.9 ns.

### Sense trip against the all-ones column

The column is taken as eight read devices of the sized cell on a bit line of 8 fF beyond their own drains (wiring, precharge device and sense inverter). When every cell of a column holds a one, the unselected read devices, whose sources rest at vdd, turn on as the bit line falls and clamp it (second review of the plan, case 1). The column is characterised with its unselected ones at vdd + 50 mV, the highest that a sized cell holds, so the clamp below is the highest that the array can see.

The sense inverter's trip must lie at each corner between the band's low edge, 0.55 vdd, and its high edge, 0.70 vdd. The low edge is above the clamp by at least 85 mV (at ff_85_1v32). The trips of the table below are the stored levels at which a read fails with a sense trip at the band's edges and q sampled at the read window's edges. A one below its trip leaves the bit line above 0.55 vdd 50 ns after rwl falls, with the other seven cells holding ones. A zero above its trip takes the bit line below 0.70 vdd within 8 us, with the other seven holding zeros. The trips are given in hold terms, raised by the difference between the hold and read levels of the table above.

| Corner | Band low edge | All-ones clamp | Band high edge | Fresh one below the low edge | One's trip | Zero's trip |
|---|---|---|---|---|---|---|
| tt_27_1v20 | 0.660 V | 0.528 V | 0.840 V | 0.40 ns | 0.989 V | 0.634 V |
| tt_m40_1v08 | 0.594 V | 0.434 V | 0.756 V | 0.62 ns | 0.925 V | 0.724 V |
| tt_m40_1v20 | 0.660 V | 0.497 V | 0.840 V | 0.38 ns | 0.963 V | 0.727 V |
| tt_m40_1v32 | 0.726 V | 0.567 V | 0.924 V | 0.30 ns | 1.029 V | 0.730 V |
| tt_85_1v08 | 0.594 V | 0.485 V | 0.756 V | 0.59 ns | 0.946 V | 0.549 V |
| tt_85_1v20 | 0.660 V | 0.551 V | 0.840 V | 0.41 ns | 1.018 V | 0.554 V |
| tt_85_1v32 | 0.726 V | 0.622 V | 0.924 V | 0.34 ns | 1.104 V | 0.558 V |
| ss_m40_1v08 | 0.594 V | 0.419 V | 0.756 V | 0.89 ns | 0.952 V | 0.758 V |
| ss_m40_1v20 | 0.660 V | 0.479 V | 0.840 V | 0.43 ns | 0.969 V | 0.762 V |
| ss_m40_1v32 | 0.726 V | 0.548 V | 0.924 V | 0.33 ns | 1.019 V | 0.766 V |
| ss_85_1v08 | 0.594 V | 0.470 V | 0.756 V | 0.69 ns | 0.937 V | 0.584 V |
| ss_85_1v20 | 0.660 V | 0.534 V | 0.840 V | 0.47 ns | 1.003 V | 0.589 V |
| ss_85_1v32 | 0.726 V | 0.604 V | 0.924 V | 0.38 ns | 1.079 V | 0.594 V |
| ff_m40_1v08 | 0.594 V | 0.449 V | 0.756 V | 0.49 ns | 0.904 V | 0.692 V |
| ff_m40_1v20 | 0.660 V | 0.514 V | 0.840 V | 0.33 ns | 0.970 V | 0.696 V |
| ff_m40_1v32 | 0.726 V | 0.586 V | 0.924 V | 0.28 ns | 1.043 V | 0.699 V |
| ff_85_1v08 | 0.594 V | 0.501 V | 0.756 V | 0.49 ns | 0.958 V | 0.513 V |
| ff_85_1v20 | 0.660 V | 0.569 V | 0.840 V | 0.37 ns | 1.038 V | 0.519 V |
| ff_85_1v32 | 0.726 V | 0.641 V | 0.924 V | 0.30 ns | 1.137 V | 0.524 V |

On the bare column of the second review, with rwl pulled to 0 V and ones at 1.55 V and 1.65 V, the clamp was 0.64 V at tt_27_1v20 and 0.75 V at ff_85_1v32. With the capacitor holding the ones near vdd the clamp falls to 0.53 V and 0.64 V, although vrl raises it.

### Read window

q is valid from 50 ns to 8 us after rwl falls, at every corner, for every one above its trip and every zero below its trip. The least distance of a fresh level from its trip is 0.18 V for a zero (tt_m40_1v32) and 0.16 V for a one (ss_m40_1v08), and the sizing holds both above 50 mV. The window covers eight bits shifted out of q over 8 us from one selected row (second review, case 2). The pattern bench is to sample q at 50 ns and at 8 us.

## Retention

Retention is the hold time from the stored level to the level's trip. The tool integrates dV/dt = I(V)/C(V) over the storage node's level, for each stored value with wbl at the opposite level:

- I(V) is the write device's hold current into sn, a term per device plus a term per micron of write-device width, each interpolated in the write device's L and in V.
- C(V) is the sum of the read device's gate capacitance at hold bias (source and drain at vdd), the capacitor's capacitance per um2 and the write device's capacitance at sn, each interpolated in its sizes and in V.

A level is limiting at a corner only where its current keeps one sign from the stored level to the trip. Otherwise it is reported as not limiting, with the level where it settles, and the retention is that of the limiting levels alone.

In these models the term per device is the simulator's minimum conductance across the write device's drain junction (at tt_27_1v20, gmin times vdd less V to 5 % wherever vdd less V is at least 0.2 V). The term per micron is carried at the hot corners by the drawn drain junction, whose area and perimeter the diffusion makes proportional to W, and not by the channel. It keeps its sign with wbl at either level (0.28 pA/um at tt_85_1v20 with wbl at vdd, 0.30 pA/um with wbl at 0 V, at sn = 0.3 V). Both terms pull sn toward vdd. A stored zero is therefore limiting at every corner, and a stored one settles within 5 mV of vdd and is never limiting.

| Corner | Zero | Its trip | C at the zero | Zero's retention | One settles at |
|---|---|---|---|---|---|
| tt_27_1v20 | 0.408 V | 0.634 V | 9.2 fF | 3568 us | 1.200 V |
| tt_m40_1v08 | 0.512 V | 0.724 V | 10.3 fF | 5384 us | 1.080 V |
| tt_m40_1v20 | 0.531 V | 0.727 V | 10.6 fF | 4018 us | 1.200 V |
| tt_m40_1v32 | 0.550 V | 0.730 V | 10.9 fF | 3111 us | 1.320 V |
| tt_85_1v08 | 0.292 V | 0.549 V | 8.1 fF | 2609 us | 1.079 V |
| tt_85_1v20 | 0.312 V | 0.554 V | 8.4 fF | 2232 us | 1.199 V |
| tt_85_1v32 | 0.331 V | 0.558 V | 8.6 fF | 1923 us | 1.318 V |
| ss_m40_1v08 | 0.514 V | 0.758 V | 10.0 fF | 6477 us | 1.080 V |
| ss_m40_1v20 | 0.532 V | 0.762 V | 10.2 fF | 4860 us | 1.200 V |
| ss_m40_1v32 | 0.550 V | 0.766 V | 10.5 fF | 3809 us | 1.320 V |
| ss_85_1v08 | 0.315 V | 0.584 V | 8.1 fF | 2830 us | 1.077 V |
| ss_85_1v20 | 0.334 V | 0.589 V | 8.3 fF | 2429 us | 1.196 V |
| ss_85_1v32 | 0.352 V | 0.594 V | 8.5 fF | 2104 us | 1.315 V |
| ff_m40_1v08 | 0.474 V | 0.692 V | 10.1 fF | 5115 us | 1.080 V |
| ff_m40_1v20 | 0.493 V | 0.696 V | 10.4 fF | 3882 us | 1.200 V |
| ff_m40_1v32 | 0.512 V | 0.699 V | 10.7 fF | 3043 us | 1.320 V |
| ff_85_1v08 | 0.246 V | 0.513 V | 7.8 fF | 2512 us | 1.076 V |
| ff_85_1v20 | 0.266 V | 0.519 V | 8.1 fF | 2177 us | 1.196 V |
| ff_85_1v32 | 0.285 V | 0.524 V | 8.3 fF | 1900 us | 1.316 V |

The least retention at the nine 85 C corners is 1900 us at ff_85_1v32, 190 times the 10 us of the retention row. The retention bench's transient, which ends at three times the limiting level's prediction, therefore runs to about 6 ms to 20 ms with its 1 us step limit.

`tests/test_gaincell_characterise.py` holds the model against ngspice at tt_85_1v20 on the sized cell, with a transient that writes a zero, turns wbl to vdd, holds with a 1 us maximum step and stops when sn reaches the trip. It gave 2257 us against 2232 us predicted, an error of 1.1 %. The retention bench holds the model against ngspice at every corner, as the section Sign-off gives.

## Sizing

`python3 -m asaru_pulse size` reads the block from the limits file's figures (`retention.*` and `gaincell.*` name the gain cell) and writes `build/gaincell/sizing.json` with the sizes, the levels, the gate-to-well voltage, the bounding box and the predicted figures at every corner. The pulse generator's path is unchanged.

| Row | Treatment |
|---|---|
| retention | held at its nine corners with a margin of 25 %, the bound of the prediction row, so that a model within that bound of ngspice meets the row |
| cell_area | the objective |
| pattern | judged by sign-off only (the array's pattern bench) |
| retention_prediction | judged by sign-off only (the model's own error against ngspice) |

The tool also holds, at every corner, the fresh zero at least 50 mV below its trip, the fresh one at least 50 mV above its trip, the stored one at most 50 mV above vdd and the stored one less vwl within 1.95 V. The search runs over write W and read W of 0.42 um, 0.63 um and 0.84 um and write L and read L of 0.35 um, 0.425 um and 0.5 um. At each of these points it first tries a cell without a capacitor and then finds the least capacitor side between 0.6 um and 3 um by bisection, rounded up to 10 nm. The cell of least area is kept. On the committed tables the bound that sets the capacitor is the stored one at ff_85_1v32, 1.370 V against 1.37 V. The read device's width of 0.84 um costs no area, since the capacitor sets the height, and its gate adds enough capacitance to sn to meet that bound with a side of 1.25 um (0.42 um needs 1.29 um).

The search takes about 900 model evaluations and 16 s.

### Area estimate

`asaru_pulse/gaincell/area.py` estimates the box of the GDS that `layout/gaincell.tcl` writes, which is the box that `signoff` reads as `gaincell.area_um2`. It places the devices by the floor plan of `gaincell::setup` (section Layout), in the same order and with the same spacings, and takes each device's extents from the kit's generator as measured in Magic:

| Extent of a generated device, one finger | nfet_01v8_lvt | pfet_01v8_hvt |
|---|---|---|
| W and L as drawn | rounded up to 0.01 um | rounded up to 0.01 um |
| diffusion beyond the gate, each side | 0.29 um | 0.29 um |
| source and drain contact centres from the diffusion's ends | 0.145 um | 0.145 um |
| gate contact centre above the diffusion | 0.275 um | 0.32 um |
| poly above the diffusion | 0.44 um | 0.485 um |
| poly below the diffusion | 0.13 um | 0.13 um |
| n-well below the diffusion | | 0.31 um |

The width is set by the longer of the two rows. The lower row is the read device 0.2 um from the left edge and the capacitor 0.27 um to its right. The write device is right-aligned with the lower row, unless the bit lines push it further right. wbl must lie 0.455 um right of rwl's contact, and the wwl landing over the write device's source 0.455 um right of rbl. The cell ends 0.2 um beyond the longer row.

The height is set by the lower row's taller device and the write device's W. The lower row's diffusion tops lie 0.7 um plus the taller device's W above the bottom edge. The write device stands 0.21 um of poly spacing above the lower row's poly, which on every sizing in the search's bounds is higher than the n-well's place and the implant term of `gaincell::setup`. The vdd rail starts 0.3 um above the centre of the write device's gate contact (wwl) and is 0.48 um high. The GDS box adds the n-well 0.085 um above the rail and the tap implant 0.03 um below the vss rail.

A half-grid L such as 0.425 um is drawn as 0.43 um and is estimated so. The optimiser's bisection asks for capacitor sides off the grid, and those are estimated as drawn, rounded up to 0.01 um.

`PYTHONPATH=. python3 -m pytest -s tests/test_gaincell_area.py -k drawn` lays out each sizing of the table below in Magic with `layout/gaincell.tcl`, reads the box of its GDS with KLayout and holds the estimate to it within 1 %. Every case agreed to the 0.001 um that the test prints.

| Case | Write W / L | Read W / L | Capacitor side | Estimate | Drawn box |
|---|---|---|---|---|---|
| cell (the sizing) | 0.42 / 0.35 um | 0.84 / 0.35 um | 1.25 um | 3.430 x 4.365 um | 3.430 x 4.365 um |
| no_capacitor | 0.42 / 0.35 um | 0.84 / 0.35 um | none | 1.785 x 3.955 um | 1.785 x 3.955 um |
| wide_read | 0.42 / 0.35 um | 0.63 / 0.35 um | 1.25 um | 3.430 x 4.365 um | 3.430 x 4.365 um |
| least | 0.42 / 0.35 um | 0.42 / 0.35 um | none | 1.785 x 3.535 um | 1.785 x 3.535 um |
| largest | 0.84 / 0.5 um | 0.84 / 0.5 um | 3 um | 5.330 x 6.535 um | 5.330 x 6.535 um |
| least_capacitor | 0.42 / 0.5 um | 0.63 / 0.35 um | 0.6 um | 2.780 x 3.745 um | 2.780 x 3.745 um |
| long_write | 0.84 / 0.5 um | 0.42 / 0.35 um | none | 1.935 x 3.955 um | 1.935 x 3.955 um |
| half_grid | 0.63 / 0.425 um | 0.63 / 0.425 um | 1.29 um | 3.550 x 4.615 um | 3.550 x 4.615 um |

The estimate follows the Tcl and not the design rules, so a change to the floor plan of `gaincell::setup` needs the same change in `area.py`.

## Netlist and schematic

`python3 -m asaru_pulse render build/gaincell/sizing.json` (or `make gaincell`) writes `build/gaincell/gaincell.spice` and the xschem schematic `build/gaincell/gaincell.sch` from the templates in `asaru_pulse/gaincell/templates/`. The render command chooses the block by the sizing's `cell` field. The subcircuit is `gaincell` with its ports in the order of the port table (wwl wbl rwl rbl vdd vss), and the storage node is the internal net sn.

| Instance | Drain | Gate | Source | Body |
|---|---|---|---|---|
| Xmwrite | wbl | wwl | sn | vdd |
| Xmread | rbl | sn | rwl | vss |
| Xmcap | vss | sn | vss | vss |

Every device carries the ad, as, pd and ps of one finger with 0.29 um of diffusion on either side, as the layout draws it. `tests/test_gaincell_render.py` netlists the schematic with xschem and matches it to the SPICE netlist in netgen, holds each instance's sizes, fails a schematic without the capacitor in netgen, and refuses a write device below L = 0.35 um.

## Layout

`layout/gaincell.tcl` draws the cell in Magic from the sizing JSON, with the kit's device generators for the three devices (`magic::gencell_makecell sky130::...`, one finger each, gate contact above the diffusion). `make gaincell` runs it on `build/gaincell/sizing.json` and writes `build/gds/gaincell.gds`. The read device stands at the left of the lower row and the capacitor at its right, both with their tops on one line, so that one metal1 bar over their gate contacts is the storage node sn. The bar rises to the write device's source. The write device stands right-aligned in the upper row, inside an n-well that runs across the whole cell.

The array draws its cells with two procedures of the same file. It sets `gaincell_procedures_only` before it sources the file, so that the lone cell is not drawn.

| Procedure | Arguments | Action |
|---|---|---|
| `gaincell::setup` | sizing JSON path, name of the edit cell | generates the device cells, fixes the floor plan and returns the cell's width and height in um |
| `gaincell::cell` | x and y of the lower left corner in um, mirror (0, or 1 for upside down), tag appended to the instance names | draws one cell into the edit cell and returns the label rectangle of each net in um |

Cells abut in x at a pitch of the cell's width. In y every other row is drawn with mirror 1 at a pitch of the height less one rail (0.48 um), so that neighbouring rows draw the same rail and tap shapes on top of each other. The vdd rail is shared between a row and the mirrored row above it, and the vss rail between a mirrored row and the row above that. Every horizontal shape (rails, taps, word lines and n-well) runs from side to side and every bit line from edge to edge, so abutting cells connect and the n-wells merge. The n-well runs 0.085 um above the vdd rail to enclose the tap, and the mirrored neighbour covers it.

For the committed sizing the cell is 3.43 um by 4.25 um, and the pitch is 3.43 um in x and 3.77 um in y. The positions below are those of an unmirrored cell and follow the sizing.

| Net | Layer | Direction | Place in the cell |
|---|---|---|---|
| vss | metal1 rail, 0.48 um, over a substrate tap | horizontal | bottom edge, y 0 to 0.48 um |
| vdd | metal1 rail, 0.48 um, over an n-well tap | horizontal | top edge, y 3.77 um to 4.25 um |
| rwl | metal3, 0.33 um | horizontal | centred at y 1.53 um |
| wwl | metal3, 0.33 um | horizontal | centred at y 3.47 um |
| rbl | metal2, 0.26 um | vertical | centred at x 0.345 um |
| wbl | metal2, 0.26 um | vertical | centred at x 3.085 um |
| n-well | | horizontal | y 2.29 um to 4.335 um |
| sn | metal1 | inside the cell | bar at y 2.225 um over the gate contacts |

The lone cell's top script labels the six ports on those layers, in the port order of the table above, and labels sn on its metal1 bar. The retention bench probes sn through that label. Each cell carries its own taps in its rails, so the lone cell meets DRC as it stands.

The gap between the rows is set by the poly spacing of 0.21 um between the lower row's poly and the write device's poly. `gaincell::setup` also keeps the write device's hvtp implant 0.74 um from the lower row's lvtn implant (lvtn.9), but Magic has no lvtn or hvtp layer, so the extents that `gaincell::device` reads for them are a 5 nm box at each device's origin, and that term never sets the gap. The drawn box, which `signoff` reads as `gaincell.area_um2`, is 3.43 um by 4.365 um (14.97 um2), including the n-well above the vdd rail and the tap implant 0.03 um below the vss rail. `signoff run signoff/edram.toml` gave 14.97 um2 in its cell_area row and passed DRC (KLayout and Magic) and LVS on this box. The estimate of section Area estimate gives the same box.

`signoff run signoff/edram.toml --only drc,lvs` passes DRC (KLayout and Magic) and LVS (3 devices and 6 ports) on the lone cell. `tests/test_gaincell_layout.py` tiles two columns by three rows, with the middle row mirrored, and finds no error in Magic's full rules, and finds errors when the columns are pulled 0.2 um together. The tile's connectivity has not been extracted.

## Retention bench

`benches/retention.sp` instantiates the cell as `xdut wwl wbl rwl rbl vdd vss gaincell`. It writes a zero with wwl at vwl (-0.5 V) for 100 ns, turns wbl to vdd 20 ns after wwl has risen, and holds with wwl, rwl and rbl at vdd. It then resets and does the same for a one, with wbl turned to 0 V. The hold starts when wwl is back at vdd, 101.4 ns into the run. vwl and vrl are sources of the bench, and rwl never falls.

Each transient states a 1 us maximum step and stops when sn crosses the level's trip. The deck probes sn through its label in the cell's top, so that it runs on the schematic and on the extracted layout alike. The deck does not know the process corner of its run, only its supply and temperature. `python3 -m asaru_pulse retention-window build/gaincell/sizing.json` (part of `make gaincell`) therefore writes `build/gaincell/retention_window.spice`, which gives, at each supply and temperature of the limits file, the zero's highest trip and the one's lowest trip over the process corners there, and a ceiling of three times their longest predicted retention of a limiting level. Every corner's own trip is crossed before the run stops, and no run is longer than three times the longest prediction at its supply and temperature. A level that settles short of its trip runs to the ceiling.

The post script, `python3 -m asaru_pulse retention-post`, reads the two waveforms of sn and finds where each level crosses the trip of the run's corner. It prints:

| Figure | Meaning |
|---|---|
| retention_us | the shorter hold time of the levels that reached their trip |
| retention_error_pct | the model's retention of its limiting level against that level's simulated hold time, absolute difference over the simulated time, in percent |
| predicted_us | the model's retention of its limiting level |
| zero_settles_v, one_settles_v | the level at the end of the run, for a level that did not reach its trip |
| wiring_ff | the extracted wiring on sn that the model added, 0 on a schematic run |

A limiting level that stops short of its trip is compared with the length of its hold, a lower bound, so the error is at least 67 % and the row fails.

The characterisation tables come from bare devices, so the model takes the storage node's wiring from the extracted netlist that the run simulated, and adds none on a schematic run, as the pulse generator's post script does. The wiring to every net is added to C(V). The wiring to wwl and wbl also couples the step of each line after the write into sn: wwl rises by vdd less vwl, and wbl turns by vdd. Each stored level is raised (a zero) or moved (a one) by that charge over the node's capacitance, before the hold is integrated. On the drawn cell sn carries 1.37 fF, of which 0.13 fF is to wwl and 0.10 fF to wbl. At ff_85_1v32 that raised the simulated zero by 36 mV after the write, and the model's shift is 38 mV. A run of the extracted cell with the wiring added to C(V) alone missed by 8.9 % to 17.6 %. The extra 7 mV of the simulated zero is the slower write of the larger node, which the model does not hold.

## Sign-off

`signoff/edram.toml` lists the cell with `parasitics = "c"`, because the node's hold current is picoamperes and the wire resistance carries no current of note. Its `[spice]` options set `gmin=1e-12`, as the characterisation decks do (design review, R2), and one ngspice thread.

`signoff run signoff/edram.toml` passed lock, DRC, LVS and extraction on the cell and the retention_prediction row at all 19 corners after extraction, and ended SIGNOFF OPEN with only the pattern row failing, on the pending list until the array exists. The figures of that run:

| Corner | Retention, ngspice | Retention, model | Error | One settles at |
|---|---|---|---|---|
| tt_27_1v20 | 3555 us | 3578 us | 0.66 % | 1.220 V |
| tt_m40_1v08 | 5424 us | 5449 us | 0.45 % | 1.089 V |
| tt_m40_1v20 | 3936 us | 3962 us | 0.65 % | 1.214 V |
| tt_m40_1v32 | 2958 us | 2981 us | 0.77 % | 1.339 V |
| tt_85_1v08 | 2659 us | 2679 us | 0.74 % | 1.079 V |
| tt_85_1v20 | 2230 us | 2245 us | 0.67 % | 1.199 V |
| tt_85_1v32 | 1881 us | 1891 us | 0.55 % | 1.320 V |
| ss_m40_1v08 | 6658 us | 6673 us | 0.22 % | 1.089 V |
| ss_m40_1v20 | 4887 us | 4905 us | 0.37 % | 1.214 V |
| ss_m40_1v32 | 3746 us | 3762 us | 0.43 % | 1.339 V |
| ss_85_1v08 | 2907 us | 2923 us | 0.57 % | 1.078 V |
| ss_85_1v20 | 2452 us | 2464 us | 0.52 % | 1.197 V |
| ss_85_1v32 | 2087 us | 2093 us | 0.31 % | 1.317 V |
| ff_m40_1v08 | 5164 us | 5188 us | 0.45 % | 1.089 V |
| ff_m40_1v20 | 3818 us | 3842 us | 0.62 % | 1.214 V |
| ff_m40_1v32 | 2912 us | 2930 us | 0.62 % | 1.340 V |
| ff_85_1v08 | 2572 us | 2590 us | 0.69 % | 1.077 V |
| ff_85_1v20 | 2191 us | 2203 us | 0.53 % | 1.197 V |
| ff_85_1v32 | 1872 us | 1883 us | 0.56 % | 1.318 V |

The zero is limiting at every corner and the one never reaches its trip. The retention stretch row is met at the nine 85 C corners, with 1872 us at ff_85_1v32 the least. The cell_area row reads 14.97 um2 and extraction finds 4.99 fF of wiring over all nets. The model's retention here is that of the extracted cell with its wiring, which differs from the sizing's prediction for the bare devices (1883 us against 1900 us at ff_85_1v32). The one settles up to 20 mV above vdd at -40 C, where the model puts it within 5 mV, and neither is near the one's trip. On the schematic, `signoff sim signoff/edram.toml retention --schematic` gave errors of 0.78 % to 1.24 %.

## Characterisation

`make characterise-gaincell` runs `python3 -m asaru_pulse characterise --limits signoff/edram.limits.toml` through the pool of the device characterisation: one deck per corner and quantity, each in its own folder under `build/runs/gaincell/`, with one ngspice thread, `.option gmin=1e-12`, the kit's `hsa` mode and a stated maximum step. A second phase runs the column decks, which take the first phase's stored zeros. The 19 corners (152 decks) ran in 9 min 24 s with 3 workers and 27 min of CPU time, and gave the committed tables again to within 1 %. `make characterise-gaincell-check` regenerates tt_27_1v20 (34 s with 3 workers) and fails when any row differs from the committed one by more than 1 %.

| Table | Quantity | Method |
|---|---|---|
| gaincell_levels | stored level of each value in hold and during a read, over write W 0.42 um and 0.84 um, write L 0.35 um and 0.5 um, read W 0.42 um and 0.84 um, read L 0.35 um and 0.5 um, and capacitor side 0 (none), 0.6, 1.2, 2 and 3 um | transient of one cell per point: the cell holds the opposite value, wwl at vwl for 100 ns, wbl turned to the opposite level 20 ns after wwl rises, sn read 50 ns after that and 50 ns after rwl falls to vrl |
| gaincell_leakage | hold current into sn at write W 0.42 um and 0.84 um and L 0.35 um and 0.5 um, with its split into a term per device (i_junction) and a term per micron (i_channel), sn from 0 V to vdd + 0.15 V | DC with wwl and the well at vdd and wbl at the opposite level |
| gaincell_capacitance | capacitance at sn of the read device (source and drain at vdd), of the capacitor (source, drain and body at 0 V) and of the write device (gate and well at vdd, wbl at either level), against the level of sn | admittance at 100 MHz |
| gaincell_current | read device current with its source at vrl and its drain at vdd, against its gate | DC |
| gaincell_column | rbl 50 ns after rwl falls against the selected cell's level with the other seven holding ones at vdd + 50 mV, and 8 us after it with them holding zeros at the highest stored zero of the corner, the time a one at vdd + 50 mV takes the bit line below 0.55 vdd, and the clamp | transient of a column of read devices, the stored levels as sources |

Each quantity is compared at one point with a hand calculation or a second simulation in `tests/test_gaincell_characterise.py`:

| Quantity | Table | Second method | Tolerance |
|---|---|---|---|
| stored zero less vwl, tt_27_1v20 | 0.904 V | 1.112 V, the write device's threshold at the end of the write (the zero lies below it because the device conducts below threshold for the rest of the write) | factor 1.3 |
| term per device, tt_27_1v20 | | gmin times vdd less V, at every level with vdd less V of at least 0.2 V | 5 % |
| hold current of a 4 um write device at sn = 0.4 V, tt_85_1v20 | 2.118 pA from the terms per device and per micron | 2.165 pA, a DC run of the 4 um device | 10 % |
| capacitance of the cell with a 1.2 um capacitor, 0.3 V to 0.8 V, tt_27_1v20 | 469.2 ns at 10 nA | 468.8 ns, a transient charging sn with 10 nA | 10 % |
| read current at a 1.2 V gate, tt_27_1v20 | 14.35 uA | 3.50 ns to pull 1 pF down by 50 mV, against 3.49 ns by hand | 10 % |
| zero's trip, tt_27_1v20 | read current of 0.491 nA at the trip | 0.464 nA drains the bit line from vdd to 0.70 vdd in 8 us by hand | factor 2 |
| retention, tt_85_1v20 | 2232 us | 2257 us, the sized cell's transient | 25 % |

## Open items

- The array has no row driver. The pattern bench drives the word lines at the levels of the table above.
- The column is characterised on read devices alone, with 8 fF of bit line beyond their drains. The wiring of the drawn array is not known yet.
- The read levels were taken with rbl held at vdd. A one that pulls rbl down is coupled a few millivolts lower still through the read device's gate-drain capacitance.
- The levels are those of the schematic without mismatch. Mismatch of the write device's threshold moves the zero, and of the read device the trips.
- The bound of 50 mV on the stored one is met with no margin at ff_85_1v32 (1.370 V against 1.37 V), on levels interpolated between characterised capacitor sides of 1.2 um and 2 um.
- The tile of `tests/test_gaincell_layout.py` is checked for DRC only. Its connectivity across cells has not been extracted.
- The retention model leaves out the slower write of a storage node with wiring, 7 mV on the zero at ff_85_1v32.
