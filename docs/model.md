# Sizing model and optimiser

The sizing model predicts the pulse generator's figures at each corner from the characterisation tables (`docs/characterisation.md`) and the equations of "Ultra Wide Band transmitter design for a vital sign monitoring passive tag", section II. Its fitted quantities are device parameters from those tables only. No parameter is fitted to a simulation of the pulse generator. The optimiser, `python3 -m asaru_pulse size LIMITS`, searches the sizes that hold every binding row of a limits file at every corner with the smallest layout bounding box.

## Equations

Every pMOS is sized by equation (1), (W/L)n / (W/L)p = mu_p / mu_n, with mu_n / mu_p taken as the ratio of the characterised switching resistances per micron of the two lvt devices at the device's L (1.92 at L = 0.35 um and tt_27_1v20). In the NAND, the series nMOS pair is twice as wide as the inverter it stands for. The buffer follows equation (2), A = (Cload / Cin1)^(1/N), from the first buffer stage's input capacitance to the driver's gate capacitance.

Equation (3), Delay = 0.7 N (Rn1 + Rp1)(Cout1 + A^N Cin1), is the sum of the rising and falling delays of a chain of equal stages. The model applies it stage by stage with N = 1 and splits it by edge, so a falling output takes 0.7 Rn C and a rising one 0.7 Rp C, where C is the node's whole load: the drains of the stage, the gates it drives and, on a delay node, the delay cell. R is the characterised switching resistance at the device's finger width and L. To this step delay each stage adds the characterised slope gain times the step delay of the edge that drives it, which accounts for the driving stage's ramp (R10).

The delay cell's load at each vctrl is taken from the characterised t50 of a stage in a line of cells. It is the load that gives that t50 in the stage equation above, with the characterisation's own coefficient, so it holds the capacitor's charge that trails the node and slows the following stage.

Every node of the NAND and the buffer moves as a straight ramp whose 10 % to 90 % time is that of an RC edge, 2.2 RC, so its full swing lasts 3.9 times its step delay. A node whose pulse is shorter than its two ramps turns back below the supply, and the next stage then sees only the part of the pulse above its threshold, so a runt pulse narrows from stage to stage. The output follows the driver's gate through the characterised Id(Vgs, Vds, Vsb), solved against the 50 ohm load. The peak is the output at the gate's highest level, and the FWHM is the time for which the gate stands above the level that holds half the peak.

Each node also carries its wiring capacitance from `data/wiring.json`, which `make wiring` writes from `signoff extract` of the layout just built (R10). A node that the extracted layout lacks, such as a fifth delay stage, takes the mean of its kind. The committed table comes from the first tool-sized layout, three delay stages and one buffer stage, and gives about 1.8 fF on each delay node, 3.8 fF on nd and 6.7 fF on the driver's gate.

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

On the default specification with the committed wiring, `python3 -m asaru_pulse size signoff/pulsegen.limits.toml` took 20 s with 291 model evaluations of the 19 corners. It returned three delay stages and three buffer stages in 328.6 um2, with a predicted FWHM of 179 ps at ff_m40_1v32 to 495 ps at ss_85_1v08, a tuning ratio of at least 1.90 and a peak of at least 110 mV.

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

## Prediction against ngspice

The pulse bench's post script, `python3 -m asaru_pulse pulse-post`, predicts both FWHMs of the built sizing at the run's corner and prints the error against the simulated ones, the worse of the two vctrl settings.

On the rendered netlist of the tool sizing (`signoff sim signoff/pulsegen.toml pulse --schematic --samples 0`), the post script gave 12 % to 27 % over the 19 corners, within 25 % at 15 of them and worst at ss_m40_1v32. The post script adds the layout's wiring estimate in either case, since the row is judged after extraction. At tt_27_1v20 the model gave 297 ps and 735 ps against 309 ps and 917 ps. On the hand sizing at tt_27_1v20 the model gives 128 ps and 502 ps against 257 ps and 749 ps, because the ramps of its runt test are long enough to narrow that pulse; the case stays in `tests/test_model.py` as a listed miss. Ramps of twice the step delay predicted that case within 5 %, and the tool sizing's widest FWHM within 2 %, but did not see the collapse at ff_85_1v08 and sized the block that failed there again.

On the extracted layout of the tool sizing (`signoff run signoff/pulsegen.toml`), with the wiring estimate added, the error was 26 % to 43 %, worst at ss_m40_1v32, where the model gave 279 ps and 529 ps against 417 ps and 929 ps. The model is low at every corner and at both settings, by about 30 % at vctrl = 0 V and more at 1.2 V. Two causes are known. The slope term is linear in the driving step delay, which the characterisation fits at one edge rate, and the tail of the last delay cell at the NAND is not modelled. The row `pulsegen:spec:fwhm_prediction` stays pending with this worst figure, and with it the `delay_coefficient` fault, which can only be caught once the row passes on a clean copy.
