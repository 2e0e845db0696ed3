# Sizing model and optimiser

The sizing model predicts the pulse generator's figures at each corner from the characterisation tables (`docs/characterisation.md`) and the equations of "Ultra Wide Band transmitter design for a vital sign monitoring passive tag", section II. Its fitted quantities are device parameters from those tables only. No parameter is fitted to a simulation of the pulse generator. The optimiser, `python3 -m asaru_pulse size LIMITS`, searches the sizes that hold every binding row of a limits file at every corner with the smallest layout bounding box.

## Equations

Every pMOS is sized by equation (1), (W/L)n / (W/L)p = mu_p / mu_n, with mu_n / mu_p taken as the ratio of the characterised switching resistances per micron of the two lvt devices at the device's L (1.92 at L = 0.35 um and tt_27_1v20). In the NAND, the series nMOS pair is twice as wide as the inverter it stands for. The buffer follows equation (2), A = (Cload / Cin1)^(1/N), from the first buffer stage's input capacitance to the driver's gate capacitance.

Equation (3), Delay = 0.7 N (Rn1 + Rp1)(Cout1 + A^N Cin1), is the sum of the rising and falling delays of a chain of equal stages. The model applies it stage by stage with N = 1 and splits it by edge, so a falling output takes 0.7 Rn C and a rising one 0.7 Rp C, where C is the node's whole load: the drains of the stage, the gates it drives and, on a delay node, the delay cell. R is the characterised switching resistance at the device's finger width and L. To this step delay each stage adds the characterised slope gain times the step delay of the edge that drives it, which accounts for the driving stage's ramp (R10).

The delay cell's load at each vctrl is taken from the characterised t50 of a stage in a line of cells. It is the load that gives that t50 in the stage equation above, with the characterisation's own coefficient, so it holds the capacitor's charge that trails the node and slows the following stage.

Every node of the NAND and the buffer moves as a straight ramp whose 10 % to 90 % time is that of an RC edge, 2.2 RC, so its full swing lasts 3.9 times its step delay. A node whose pulse is shorter than its two ramps turns back below the supply, and the next stage then sees only the part of the pulse above its threshold, so a runt pulse narrows from stage to stage. The output follows the driver's gate through the characterised Id(Vgs, Vds, Vsb), solved against the 50 ohm load. The peak is the output at the gate's highest level, and the FWHM is the time for which the gate stands above the level that holds half the peak.

Each node also carries the wiring capacitance that the estimate below gives for its sizing (R10).

Energy per pulse is C vdd^2 over every switched node, plus vdd times the load current integrated over a Gaussian pulse of the predicted peak and FWHM, plus the leakage of both rest states times vdd over the 1 us period (R9). The idle current is the greater of the summed off-currents of the two rest states, taken from the table at each device's finger width, W, L and Vds.

## Optimiser

The free sizes are the delay-line nMOS width and L, the NAND nMOS width, the first buffer nMOS width and the driver width. Every pMOS follows from equation (1) and every other buffer stage from equation (2). The shunt and capacitor keep the characterised delay-cell geometry, because the delay cell is characterised at that geometry only. The delay stage count is searched over 3 and 5 and the buffer stage count over 1 and 3. For each pair SciPy's COBYLA minimises the estimated bounding box of `asaru_pulse/area.py` from the hand sizing, in the logarithm of each size within its bound, for at most 400 iterations. Each binding row is a constraint at each of its corners, with the design margin (`--margin`, 0.10 by default) taken off every bound. The area row is the objective and is judged on the result. Widths are split into fingers of at most 5 um and every finger width and L is rounded up to 10 nm, because the kit's generator draws a size on an odd 5 nm step 5 nm larger. The smallest sizing that holds every row wins, and a specification that no pair holds names its failing rows and exits with 1.

The area estimate repeats the placement arithmetic of `layout/pulsegen.tcl`. Over the sizings of `tests/cases/area/` and the hand sizing it agrees with the drawn box within 0.02 %.

| Row | Figure | Judged by |
|---|---|---|
| fwhm, tuning_ratio, peak | pulse bench | the pulse model |
| energy | energy bench | the energy model |
| idle_current | idle bench | the leakage model at tt_27_1v20 |
| area | layout bounding box | the area estimate |
| fwhm_prediction | the model against ngspice | sign-off only |
| ook | OOK bench | sign-off only |
| fwhm_spread, band_share | stretch rows | sign-off only |

On the default specification with the former per-net wiring table, `python3 -m asaru_pulse size signoff/pulsegen.limits.toml` took 20 s with 291 model evaluations of the 19 corners. It returned three delay stages and three buffer stages in 328.6 um2, with a predicted FWHM of 179 ps at ff_m40_1v32 to 495 ps at ss_85_1v08, a tuning ratio of at least 1.90 and a peak of at least 110 mV.

`signoff run signoff/pulsegen.toml` on the layout of that sizing gave these figures after extraction, beside those of the hand sizing of `docs/hand-sizing.md`.

| Row | Tool sizing | Hand sizing | Limit |
|---|---|---|---|
| fwhm | 259 ps to 675 ps (ss_85_1v08) | 241 ps to 553 ps | 150 ps to 700 ps |
| tuning_ratio | 2.11 (ss_85_1v32) | 2.10 | at least 1.5 |
| peak | 122 mV (ss_85_1v08) | 118 mV | at least 100 mV |
| energy | 8.6 pJ (ff_85_1v32) | 7.8 pJ | at most 20 pJ |
| idle_current | 0.027 uA | 0.023 uA | at most 2 uA |
| area | 328.6 um2 | 387.4 um2 | at most 6000 um2 |
| fwhm_spread | 0.038 | 0.028 | at most 0.10 (stretch) |
| band_share | 0.44 to 0.88 | | stretch |

The FWHM of 675 ps at ss_85_1v08 is within 4 % of its limit, where the model predicted 495 ps, so the design margin of 0.10 was consumed by the model's error. A first version of the model, without the runt narrowing, sized three delay stages and one buffer stage whose pulse collapsed at the hot ff corners (peak 55 mV at ff_85_1v08, against 132 mV predicted), because its first buffer stage was too small to complete the NAND's pulse.

With the per-kind wiring estimate and the committed coefficients, the same command took 36 s with 300 model evaluations and returned three delay stages and one buffer stage in 255.6 um2, with a predicted FWHM of 212 ps at ff_m40_1v32 to 519 ps at ss_85_1v08 and a peak of at least 110 mV. On its extracted layout (`signoff run signoff/pulsegen.toml -j 3`) the FWHM reached 930 ps at ss_85_1v08 and passed 700 ps at five corners, because the model read 40 % to 54 % low on that sizing, so the run ended in SIGNOFF FAIL. The tuning ratio (2.01 at ss_85_1v32), peak (112 mV at ss_85_1v08), energy (7.9 pJ) and idle current (0.022 uA) rows were met. The choice between one and three buffer stages turns on a slack of a few thousandths, and refitting the coefficients to each new layout with `make wiring` moved the result between three delay stages with one or three buffer stages and five delay stages with one, without settling.

## Prediction against ngspice

The pulse bench's post script, `python3 -m asaru_pulse pulse-post`, predicts both FWHMs of the built sizing at the run's corner and prints the error against the simulated ones, the worse of the two vctrl settings.

On the rendered netlist of the tool sizing (`signoff sim signoff/pulsegen.toml pulse --schematic --samples 0`), the post script gave 12 % to 27 % over the 19 corners, within 25 % at 15 of them and worst at ss_m40_1v32. These figures were taken with the wiring estimate added, which the post script no longer does on a schematic run. At tt_27_1v20 the model gave 297 ps and 735 ps against 309 ps and 917 ps. On the hand sizing at tt_27_1v20 the model gives 128 ps and 502 ps against 257 ps and 749 ps, because the ramps of its runt test are long enough to narrow that pulse; the case stays in `tests/test_model.py` as a listed miss. Ramps of twice the step delay predicted that case within 5 %, and the tool sizing's widest FWHM within 2 %, but did not see the collapse at ff_85_1v08 and sized the block that failed there again.

On the extracted layout of the tool sizing (`signoff run signoff/pulsegen.toml`), with the wiring estimate added, the error was 26 % to 43 %, worst at ss_m40_1v32, where the model gave 279 ps and 529 ps against 417 ps and 929 ps. The model is low at every corner and at both settings, by about 30 % at vctrl = 0 V and more at 1.2 V. Two causes are known. The slope term is linear in the driving step delay, which the characterisation fits at one edge rate, and the tail of the last delay cell at the NAND is not modelled. The row `pulsegen:spec:fwhm_prediction` stays pending with this worst figure, and with it the `delay_coefficient` fault, which can only be caught once the row passes on a clean copy.

## Wiring estimate

The wiring of a node is its routed length times a capacitance per micron of its kind, plus the coupling of the gate fingers that it drives to their contact strips. `asaru_pulse/wiring.py` computes the routed length of every node from the placement arithmetic of `asaru_pulse/area.py`, which repeats that of `layout/pulsegen.tcl`. It counts the contact strips of the node's drains, the drain bars, the strap across the channel, the link to the next stage and the gate bars and joiner of the stage that the node drives. The lines of in and vctrl on metal3, with their drops to each gate, and the route from the last buffer down the strap and along the bottom track to the driver's gate bar are counted in the same way. The model reads the sum as the node's grounded load, with every coupling capacitor counted in full on both of its nets.

| Kind | Nodes | fF per um of route |
|---|---|---|
| delay | d1 to dN | 0.136 |
| capacitor | c1 to cN | 0.399 |
| nd | nd | 0.199 |
| nm | nm | 0.145 |
| buffer | b1 to b(k-1) | 0.169 |
| g | g | 0.175 |
| out | out | 0.344 |
| in | in | 0.121 |
| vctrl | vctrl | 0.119 |
| gate finger, every kind | micron of gate width driven | 0.0945 |

`make wiring` runs `signoff extract` on the layout just built and `python3 -m asaru_pulse wiring`, which fits these coefficients and writes them to `data/wiring.json` with the command, the sizing, and each node's route, gate width and extracted wiring. The gate-finger coefficient is twice the coupling between g and out per micron of driver width, because no wire of g runs near out and each finger has a contact strip on both sides. Each kind's coefficient is its nodes' extracted wiring, less the finger term, over their routed length. A kind that the layout lacks takes the coefficient of the kind routed in the same way, and the table names it (a layout with one buffer stage has no b nodes and gives buffer the coefficient of nd). A netlist whose nets are not those of the sizing is refused. The committed table was fitted to the layout of a three-stage, three-buffer tool sizing.

`make wiring-cases` lays out and extracts other sizings, each in its own copy of the project, writes the wiring of each net to `tests/cases/wiring/`, and prints the table below with `python3 -m asaru_pulse wiring-check`. Each entry is the estimate over the extracted wiring at the node of its kind farthest from 1, and the last column is the ratio summed over all nodes. `tests/test_wiring.py` requires every node within a factor of 1.5 and the sum within 1.15, and checks that doubling or halving the coefficients fails it.

| Sizing | delay | capacitor | nd | nm | buffer | g | out | in | vctrl | all nodes |
|---|---|---|---|---|---|---|---|---|---|---|
| five_stages | 1.03 | 1.04 | 1.02 | 1.17 | 0.98 | 1.01 | 0.95 | 1.06 | 1.08 | 1.02 |
| wide_driver (240 um) | 1.03 | 1.06 | 1.02 | 1.41 | 0.98 | 1.18 | 0.92 | 1.03 | 1.17 | 1.03 |
| wide_cell (2.5 um shunt, 5 um capacitor) | 1.03 | 0.92 | 1.02 | 1.32 | 0.98 | 1.05 | 0.95 | 1.10 | 1.02 | 1.00 |
| floor (one buffer stage) | 0.91 | 0.93 | 1.03 | 0.94 | | 1.24 | 1.35 | 0.85 | 0.92 | 0.95 |
| long_devices (L = 1 um) | 0.92 | 1.03 | 1.02 | 1.43 | 0.82 | 0.79 | 1.08 | 0.94 | 0.90 | 0.92 |
| large_capacitor (24 um x 8 um) | 1.28 | 0.75 | 1.02 | 1.54 | 0.98 | 1.12 | 0.95 | 1.14 | 0.86 | 0.96 |

The terms of the route were written from the layout generator and then compared with these extractions, so the table is not an independent test of them. Two terms were added after the comparison: the gate-finger coupling, without which g of the 240 um driver read 0.56, and the strips of nm down to the bottom track, which grow with the depth of the n row. nm is the worst node of most sizings, because its strips cost about half as much per micron as the series bar that dominates its fit. The model does not read nm. large_capacitor stays in the test as a listed miss at nm. Its capacitor nodes read low because the vctrl drops run over the 16 um capacitor, and its delay nodes read high because their link across the capacitor's 16 um tail costs less per micron than the rest of the node. long_devices reads low on the buffer nodes and g, most likely because the gate poly beyond each finger grows with L and is not counted. The capacitor and long-L sizings lie outside the optimiser's space, which keeps the characterised delay cell and L of at most 0.6 um.

## Pulse bench window

The pulse bench runs each transient to a stop time that `python3 -m asaru_pulse window` writes for the built sizing to `build/pulsegen/pulse_window.spice`, as `.csparam pulse_stop`, and the deck reads it through `.include $ROOT/build/pulsegen/pulse_window.spice` (R14). `make netlist` remakes the file whenever the sizing, the limits file, the tables, the wiring coefficients, the recorded model error or the tool changes, so every fault build that remakes the netlist remakes the window too. signoff inlines the included file into each run's deck, which was seen in `signoff run` and in `signoff sim` with and without `--schematic`, and `signoff sim --schematic` stopped with an error when the file was missing. `asaru_pulse.spice.run_deck` reads `$ROOT` as its `root` argument and refuses a missing include in the same way, and a file without `pulse_stop` makes ngspice fail the run. The deck keeps a 1 ps maximum step over the whole window.

The stop time is in's 50 % crossing (225 ps) plus the latest predicted fall of out at vctrl = 1.2 V over the corners of the limits file, from `model.trace` with the wiring estimate, plus a 0.5 ns tail for out's fall from half its peak to rest. Each corner's fall is first widened by the model's error bound at that corner and by a mismatch spread of 15 % (three sigma at a sigma over mean of 0.05, `MISMATCH_SPREAD`). The error bound is taken from `data/model_error.json` when that file exists, as `{"written_by": ..., "fwhm_error_pct": {corner: percent}}`, with the worst recorded error at any corner that it does not list. While no such file exists the bound is the fwhm_prediction row's 25 %. The stop time is rounded up to 10 ps. in stays high for 1 us, so that in's falling edge never ends a long pulse inside the window.

The deck also prints `rest1_mv`, the output at the end of the vctrl = 1.2 V transient, which shows that the pulse has ended inside the window.

| Sizing | Window | Simulated fall of out at 1.2 V | Run |
|---|---|---|---|
| tool sizing (three delay stages, one buffer stage) | 4.68 ns | 4.05 ns at ss_85_1v08, the latest of 19 corners, and rest1_mv within 0.23 mV of 0 in all 49 runs with the 30 samples | `signoff run signoff/pulsegen.toml -j 3`, extracted |
| `tests/cases/slow_line.json` | 13.2 ns | 8.49 ns, fwhm1 7416 ps, rest1_mv 0 | `tests/test_window.py`, rendered netlist at ss_m40_1v08 |
| `tests/cases/wide_cell.json` | 5.88 ns | 10.68 ns, fwhm1 9611 ps | `run_deck` of `benches/pulse.sp` with a 20 ns window, rendered netlist at ss_m40_1v08 |

The tool sizing's pulse ran past the former fixed 4 ns window at ss_85_1v08. The window of wide_cell misses its pulse because the model reads the characterised delay cell (0.84 um shunt, 2.5 um x 2.5 um capacitor) for every sizing and predicts the fall at 3.58 ns. The case stays in `tests/test_window.py` as a listed miss. The window is only as long as the model and its recorded error make it, so a sizing whose delay cell the model does not know needs a recorded error for that cell before its window can be trusted.

