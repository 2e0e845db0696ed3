# Sizing model and optimiser

The sizing model predicts the pulse generator's figures at each corner from the characterisation tables (`doc/characterisation.md`) and the equations of "Ultra Wide Band transmitter design for a vital sign monitoring passive tag", section II. Its fitted quantities are device parameters from those tables only. No parameter is fitted to a simulation of the pulse generator. The optimiser, `python3 -m asaru_pulse size LIMITS`, searches the sizes that hold every binding row of a limits file at every corner with the smallest layout bounding box.

## Equations

Every pMOS is sized by equation (1), (W/L)n / (W/L)p = mu_p / mu_n, with mu_n / mu_p taken as the ratio of the characterised switching resistances per micron of the two lvt devices at the device's L (1.92 at L = 0.35 um and tt_27_1v20). In the NAND, the series nMOS pair is twice as wide as the inverter it stands for. The buffer follows equation (2), A = (Cload / Cin1)^(1/N), from the first buffer stage's input capacitance to the driver's gate capacitance.

Equation (3), Delay = 0.7 N (Rn1 + Rp1)(Cout1 + A^N Cin1), is the sum of the rising and falling delays of a chain of equal stages. The model applies it stage by stage with N = 1 and splits it by edge, so the step term of a falling output is 0.7 Rn C and that of a rising one 0.7 Rp C. R is the characterised switching resistance at the device's finger width and L, twice that of one device for the NAND's series pair. C is the node's whole capacitance: the stage's own drains, the gates that it drives, the wiring estimate and, on a delay node, the shunt's drain and, with vctrl high, the whole MOS capacitor.

Each stage's t50 is the step term plus a correction, and its output slew (20 % to 80 %) is a second figure, both read from per-corner stage tables in the manner of a cell library's delay tables (`doc/characterisation.md`). The tables hold the correction and the slew in units of the stage's own R C, against the input slew over the R C of the stage's plain capacitance (without the MOS capacitor) and against the load per micron of nMOS width, so that one table serves every width. The step term carries the coefficient 0.7 of equation (3) and the correction is characterisation output that never reads it, so a changed coefficient moves every prediction by its share.

| Stage | Table | Input edge |
|---|---|---|
| first delay stage | delay stage driven by a ramp, against the delay inverter, shunt and capacitor sizes | in, a 50 ps edge from the bench |
| later delay stages | delay stage driven by an identical delay stage at the same vctrl | the previous delay node |
| NAND, falling output | NAND driven by a ramp on its upper nMOS | in |
| NAND, rising output | NAND driven by a ramp on its lower nMOS and its pMOS that stops short of ground | the last delay node |
| buffer stages | inverter driven by a ramp | nd or the previous buffer node |

With vctrl at 1.2 V the MOS capacitor of a delay stage charges to about vctrl less a threshold, and when the node falls the capacitor drains back into it through the shunt. The falling node therefore dwells at 10 % to 35 % of vdd for as long as the capacitor holds charge, and the next stage's pMOS is held at a reduced drive. A ramp from the rail cannot stand for such an edge, so the later delay stages are characterised in a line, driven by an identical stage, and the tables give the level where a falling delay node dwells. The NAND's rising output is characterised with inputs that ramp down to 0 %, 15 % and 30 % of vdd and stay there. Its correction and slew are interpolated as their reciprocals along that axis, because the pMOS drive falls about linearly with the input's floor while the delay grows as one over it.

The output follows the driver's gate through the characterised Id(Vgs, Vds, Vsb), solved against the 50 ohm load. The gate's edges are straight ramps through their t50 with their tabulated slews, so the half-peak crossings of out lie where the ramps pass the gate level that holds half the peak. The level that a node of the NAND or the buffer reaches before its trailing edge turns it back is taken from an exponential leading edge, with ln 4 time constants in its tabulated 20 % to 80 % time, because a heavily loaded node such as the driver's gate approaches the rail far slower than a straight ramp. The trailing edge starts ln 2 of its own time constants before its t50. A node that turns back below the supply hands the next stage its pulse narrowed about its middle in proportion to the share of the swing that it missed, so a runt pulse narrows from stage to stage. The peak is the output at the gate's highest level.

Each node also carries the wiring capacitance that the estimate below gives for its sizing (R10). The capacitor nodes' wiring is not read, because it is small beside the MOS capacitor.

The FWHM's spread from mismatch is its own term. The characterisation gives, at each corner, the sigma over mean of an inverter's t50 over 40 samples of the kit's mismatch on a 50 ps input edge, and the sigma per second of input slew that a 1 ns input edge adds to it, which is the spread of the switching threshold seen through the input's slope. Each edge of each stage varies with the gate area of the device that drives it, by the square root of the area ratio, by the first share of its delay and the second share of its input's 20 % to 80 % slew. The delay shares vary alone. A buffer stage's threshold moves both edges of the pulse that passes it, one earlier and one later, so its two slew shares add before they are squared. The FWHM's variance is the sum. Since 40 samples leave the sigma uncertain, the term is the sigma's one-sided 95 % upper bound from the chi-square distribution with 39 degrees of freedom, 1.232 times the estimate.

The term was held against 30 copies of each sizing of the validation set, each with its own mismatch, at the four extreme corners (the document "Model validation", section "Mismatch"). It reads at least the sampled figure on most of the set, but below it by up to 35 % on the sizings with a 150 um driver and on the hand sizing, all listed. A probe that moved each device's threshold by 10 mV in turn on five_three_large_driver at ff_m40_1v32 found the first buffer stage's pMOS moving the FWHM by 6.5 ps per sigma where the model gives its edge 1.7 ps: there the pulse at b1 is not much wider than its edges, and the stage amplifies a change of width. The model has no such gain. The driver's own threshold is left out; at 40 um and more its sigma is under 2 mV.

Energy per pulse is C vdd^2 over every switched node, plus vdd times the load current integrated over a Gaussian pulse of the predicted peak and FWHM, plus the leakage of both rest states times vdd over the 1 us period (R9). The idle current is the greater of the summed off-currents of the two rest states, taken from the table at each device's finger width, W, L and Vds.

The model is written over arrays of corners with NumPy, so one evaluation predicts every corner of the limits file at once.

## Optimiser

The free sizes are the delay-line nMOS width, the shunt width, the side of the square MOS capacitor, the NAND nMOS width, the first buffer nMOS width and the driver width. Every L is 0.35 um, where the stage tables are characterised. The shunt's device is a choice of the size command (`--shunt`): nfet_01v8_lvt by default, or the native nfet_03v3_nvt at its least L of 0.5 um, which the model reads through the native shunt's own stage tables. With `--shunt any` every pair of stage counts is searched with each shunt, and the check takes the candidates in order of area. The study in `doc/shunt.md` compares the two. Every pMOS follows from equation (1) and every other buffer stage from equation (2). The delay stage count is searched over 3 and 5 and the buffer stage count over 1 and 3. For each pair SciPy's COBYLA minimises the estimated bounding box of `asaru_pulse/pulsegen/area.py` from the hand sizing, in the logarithm of each size within its bound, for at most 400 iterations.

| Size | Bound |
|---|---|
| delay inverter nMOS | 0.42 um to 2 um |
| shunt | 0.42 um to 2.5 um |
| capacitor side | 1 um to 5 um |
| NAND nMOS | 0.84 um to 6 um |
| first buffer nMOS | 0.42 um to 6 um |
| driver | 4 um to 200 um |

Each binding row is a constraint at each of its corners with a margin taken off its bound. The margin is the design margin (`--margin`, 0.03 by default), and on the fwhm row also three times the FWHM's sigma over mean from mismatch. The tuning ratio carries no mismatch term, since the specification holds it at nominal. The model error recorded by `make validate` is no longer a margin (design review R26, which supersedes the margin rule of R18): stacked on the design margin and the mismatch term it refused specifications that a search by simulation signed off. It chooses the check's corners instead. Three further constraints keep the search where validation holds the model. Each stage's load and input slew stay within its stage table at every corner. Every node of the NAND and the buffer reaches 97.5 % of the supply at every corner, because the model reads a runt pulse's peak high (a one-stage buffer behind a 75 um driver gave 58 mV after extraction where it read 130 mV). The bound was 97 % until the validation run of the whole box, where runt_small_buffer at ff_85_1v32 with vctrl at 1.2 V read a swing of 0.971 and its driver's gate reached 0.868 of the supply; no run that the model read at 0.975 or more gave a runt (R19). The capacitor area per micron of shunt is at least that of the smallest validated cell (1 um square behind 0.42 um), because the NAND's table holds its falling input at the dwell level for the whole edge, which a small capacitor behind a wide shunt drains before the NAND has risen. The area row is the objective and is judged on the result. Widths are split into fingers of at most 5 um, a NAND or buffer device wider than 2 um takes two fingers at least (section "Resistance" below), and every finger width is rounded to the nearest 10 nm, because the kit's generator draws a size on an odd 5 nm step 5 nm larger. The search keeps a slack of 0.01 on every row so that the rounding does not undo it, and where the rounded sizing still misses a row by more than 0.001 the widths are rounded up instead. The smallest sizing that holds every row wins.

A specification that no pair holds is refused with exit code 3, and nothing is written over an earlier sizing. The refusal names each bound that the nearest sizing misses, once per row at its worst corner, with the figure that it reached and the margin that it carried, split into the design margin and the mismatch term. The three constraints above are named by what they stand for, such as "the swing of every NAND and buffer node, at least 97 % of the supply".

### Check by simulation

Before it returns a sizing, `size` checks it on its extracted layout (R20, R27). The model-only step ranks the pairs of stage counts that it holds by area, and the check takes them in that order. For a pair, each round sizes by the model with the corrections found so far, lays the sizing out with the Magic command line of `make layout`, extracts it with `signoff extract` as validation does, and simulates the extracted netlist, `--workers` ngspice runs at once, each in its own folder under `check/STAGES_BUFFERS_roundN/` beside the sizing. Progress lines name the round, the pair, the step (layout, extraction, corner, energy, draw) and the time of each.

| Step | Corners | Runs |
|---|---|---|
| pulse | tt_27_1v20, the four extreme corners, and for every pulse row each corner whose corrected slack lies within the recorded model error at that corner of the row's least slack (R28, R31) | the pulse stimulus of the document "Model validation" at both vctrl settings, 1 ps maximum step |
| energy | for the energy row, each corner within the recorded error of its least slack | the energy bench, both vctrl settings in one deck |
| draw | once a round meets every nominal row and the guard: the two simulated corners where the FWHM lies nearest its minimum and its maximum | 30 mismatch samples of the extracted netlist, seeds 1 to 30, one ngspice run a sample at vctrl = 0 V with the pulse bench's 5 ps maximum step (R30) |

A sizing is accepted when every simulated row meets its bound with a 1 % margin, the FWHM at every simulated extreme corner also clears three times the larger of the model's mismatch term and the sampled sigma over mean there, and every drawn sample lies inside the FWHM window. A row that misses has the model's figure at each corner where it missed corrected by the relative difference of simulation and model, energy as the pulse rows, and the next round sizes the pair again with the corrected figures and with each drawn corner's sampled sigma where it is the larger, at most three rounds after the first. The corrections are kept in `sizing.json` under `check`, with each round's model, corrected and simulated figures and each draw's range and sigma; they steer the sizing only.

The guard takes the uncorrected model's FWHM error at each simulated corner and setting against the extracted layout, once a round meets every nominal row. Where the worst exceeds the limits file's fwhm_prediction bound less 1 % (24 % on the locked limits) the pair is refused (R24, R29); a limits file without that row has no guard. A pair refused by the guard, one still missing a row after the last round and one that the model no longer holds with its corrections each hand over to the next pair in order of area. Only when every pair is refused does `size` refuse, naming for each pair the guard's figure or the simulated figures that missed. A runt in the check counts as an error of 100 %. A failed layout or extraction, a run that fails, a missing or unreadable value and a deck that ngspice rejects stop the command with the path. `--no-check` returns the model's sizing unsimulated and says so in the sizing.

The validation set spans the box of the bounds table with its corners (the document "Model validation", section "Validation set"). The box that remains searched is that table narrowed by the three constraints: the widest NAND and first buffer, 6 um behind a 200 um driver, lie past the stage tables; the largest driver behind the smallest NAND and first buffer, and a 1.4 um first buffer behind a 150 um driver, read a swing below 97.5 % at some corner; and the shortest line of 2 um delay inverters with the smallest cell reads a swing below it with vctrl at 0 V. Every judged run of a sizing inside that box was within 25 %, the worst 18.7 % in the run of the document "Model validation", section "Results". The large-front cases of design review R27 lie inside it.

The area estimate repeats the placement arithmetic of `layout/pulsegen.tcl`. Over the sizings of `tests/cases/area/` and the hand sizing it agrees with the drawn box within 0.02 %. Where the NAND's nMOS implant and the last capacitor's overlap by less than the 0.38 um implant spacing, the layout moves the NAND right until the two implants are that far apart, and the estimate adds the same step. Without it Magic filled the diagonal gap between them with a patch whose corner came within nsdm.1 of the shunt's implant. The step is 0.32 um on the hand sizing and on a width variant of 360 ps, and zero on the default sizing. A native shunt is drawn with the kit's nfet_03v3_nvt generator, and Magic writes its thick-oxide marker 0.185 um past its diffusion and at least 0.84 um across. The marker keeps 0.18 um from the inverter's diffusion (diff/tap.23), so the shunt sits 0.055 um further from the inverter than an lvt shunt, and 0.7 um from the n-well (hvi.5), so it hangs 0.185 um (0.21 um at 0.42 um wide) below the top of the n row, which lowers the capacitor and deepens the row only where the shunt and capacitor set it. Both rules are held as written, a little wider than Magic's own checks. The estimate adds the same steps and agrees with the drawn box within 0.09 % on the six native cases of `tests/cases/area/`.

| Row | Figure | Judged by |
|---|---|---|
| fwhm, tuning_ratio, peak | pulse bench | the pulse model |
| energy | energy bench | the energy model |
| idle_current | idle bench | the leakage model at tt_27_1v20 |
| area | layout bounding box | the area estimate |
| fwhm_prediction | the model against ngspice | sign-off only |
| ook | OOK bench | sign-off only |
| fwhm_spread, band_share | stretch rows | sign-off only |
| fwhm_mismatch | the project's own row, 30 samples at the four extreme corners | sign-off only, held by the mismatch term of the margin |

## Results on the default specification

`python3 -m asaru_pulse size signoff/pulsegen.limits.toml` with the committed tables, wiring coefficients and validation record returned three delay stages and three buffer stages in 308.1 um2, accepted in the first round of the check on its extracted layout. The model-only step held 3 stages with 3 buffers at 308.1 um2 and 5 with 3 at 496.5 um2, and held neither pair with one buffer stage. The delay inverters are 0.66 um and 1.27 um, the shunt 0.82 um and the capacitor 1.44 um square, the NAND's nMOS 1.95 um, the buffer's nMOS 1.14 um, 2.7 um and 6.42 um, and the driver 40.59 um in 9 fingers. The model predicted a FWHM of 247 ps at ff_m40_1v32 to 587 ps at ss_85_1v08, a tuning ratio of at least 1.57 and a peak of at least 104 mV. The check simulated the pulse at 18 corners and the energy at four, and its extracted FWHM ran from 220 ps to 538 ps with the uncorrected model within 14.3 % against the guard's 24 %. Its draws gave 206 ps to 236 ps at ff_m40_1v32 (sigma over mean 0.036 against the model's 0.028) and 490 ps to 592 ps at ss_85_1v08 (0.049 against 0.040). The sizing before the layout's implant clearance (section Optimiser) had the same area with a 1.5 um capacitor and a 0.88 um shunt. The clearance changed the estimate of other candidates on the search's path, and so where the search settled.

`signoff run signoff/pulsegen.toml -j 3` on its layout gave SIGNOFF PASS with these figures after extraction, beside those of the sizing of the resistance repair, which the former margins and the check on the rendered netlist returned, and of 2e0b400.

| Row | Tool sizing | Resistance repair | 2e0b400 | Limit |
|---|---|---|---|---|
| fwhm | 220 ps (ff_m40_1v32) to 538 ps | 203 ps (ff_m40_1v32) to 439 ps | 193 ps to 461 ps | 150 ps to 700 ps |
| tuning_ratio | 1.63 (tt_85_1v32) | 1.90 (tt_85_1v32) | 1.98 | at least 1.5 |
| peak | 117 mV (ss_85_1v08) | 120 mV (ss_85_1v08) | 128 mV | at least 100 mV |
| energy | 7.56 pJ (ff_85_1v32) | 8.33 pJ (ff_85_1v32) | 9.67 pJ | at most 20 pJ |
| idle_current | 0.029 uA | 0.030 uA | 0.047 uA | at most 2 uA |
| area | 308.1 um2 | 389.4 um2 | 352.7 um2 | at most 6000 um2 |
| fwhm_prediction | 8.4 % to 14.3 % (ss_m40_1v08) | 7.3 % to 14.7 % | 11.3 % to 16.5 % | at most 25 % |
| fwhm_mismatch, 30 samples at each of the four extreme corners | 206 ps (ff_m40_1v32) to 592 ps | 190 ps to 481 ps | 183 ps to 492 ps | 150 ps to 700 ps on every sample |
| fwhm_spread | 0.041 | 0.036 | 0.032 | at most 0.10 (stretch) |
| band_share | 0.38 to 0.86 | 0.51 to 0.80 | 0.53 to 0.83 | stretch |

The area fell by 20.9 % against the resistance repair's sizing and by 12.6 % against 2e0b400's: with the recorded error out of the margins the delay cell shrank (a 1.44 um capacitor against 2.9 um) and the pulse widened towards the window's maximum. The narrowest sample lies 37 % above the FWHM minimum and the widest 15 % below its maximum. The check's narrowest draw at ff_m40_1v32, 206.15 ps, equals sign-off's sample 28 there. All five planted faults were caught in the same run, `delay_coefficient` by fwhm_prediction at up to 61 %, `driver_quarter` by the peak at 39 mV, `shunt_open` by the tuning ratio at 1.19 and `metal_spacing` by DRC.

On the rendered netlist of the sizing of 2e0b400, 30 copies with their own mismatch at each extreme corner (`python3 -m asaru_pulse spread`) gave a sigma over mean of 0.0404, 0.0298, 0.0213 and 0.0208 at ss_m40_1v08, ss_85_1v08, ff_m40_1v32 and ff_85_1v32, against 0.0420, 0.0325, 0.0230 and 0.0215 from the mismatch term without wiring. On the former sizing's extracted layout the term gives 0.0530, 0.0402, 0.0294 and 0.0274 against 0.0436, 0.0341, 0.0244 and 0.0245 from the 30 samples of its fwhm_mismatch row (`tests/test_model.py`, with the samples in `tests/cases/mismatch/`).

## Sizing run

`python3 -m asaru_pulse size signoff/pulsegen.limits.toml`, held to one core with `taskset -c 7` while other work ran on the machine's other cores:

| Version | Model evaluations | Wall time on one core |
|---|---|---|
| before the stage tables (commit 8a15f9d), a loop over the corners | 291 | 33.4 s |
| now, NumPy over the corners | 399 | 19.7 s |

An evaluation fell from 115 ms to 44 ms, but the new model reads five dimensional tables and the search has one more free size, so the run is not yet under 10 s. Reading and arranging the tables takes about 2.3 s of it.

## Wiring estimate

The wiring of a node is its routed length times a capacitance per micron of its kind, plus the coupling of the gate fingers that it drives to their contact strips. `asaru_pulse/pulsegen/wiring.py` computes the routed length of every node from the placement arithmetic of `asaru_pulse/pulsegen/area.py`, which repeats that of `layout/pulsegen.tcl`. It counts the contact strips of the node's drains, the drain bars, the strap across the channel, the link to the next stage and the gate bars and joiner of the stage that the node drives. The lines of in and vctrl on metal3, with their drops to each gate, and the route from the last buffer down the strap and along the bottom track to the driver's gate bar are counted in the same way. The model reads the sum as the node's grounded load, with every coupling capacitor counted in full on both of its nets.

| Kind | Nodes | fF per um of route |
|---|---|---|
| delay | d1 to dN | 0.136 |
| capacitor | c1 to cN | 0.402 |
| nd | nd | 0.182 |
| nm | nm | 0.175 |
| buffer | b1 to b(k-1) | 0.178 |
| g | g | 0.185 |
| out | out | 0.345 |
| in | in | 0.120 |
| vctrl | vctrl | 0.120 |
| gate finger, every kind | micron of gate width driven | 0.0941 |

`make wiring` runs `signoff extract` on the layout just built and `python3 -m asaru_pulse wiring`, which fits these coefficients and writes them to `data/wiring.json` with the command, the sizing, and each node's route, gate width and extracted wiring. The gate-finger coefficient is twice the coupling between g and out per micron of driver width, because no wire of g runs near out and each finger has a contact strip on both sides. Each kind's coefficient is its nodes' extracted wiring, less the finger term, over their routed length. A kind that the layout lacks takes the coefficient of the kind routed in the same way, and the table names it (a layout with one buffer stage has no b nodes and gives buffer the coefficient of nd). A netlist whose nets are not those of the sizing is refused. The committed table was fitted to the layout of a three-stage, three-buffer tool sizing of the run before the one of section "Results on the default specification".

`make wiring-cases` lays out and extracts other sizings, each in its own copy of the project, writes the wiring of each net to `tests/cases/wiring/`, and prints the table below with `python3 -m asaru_pulse wiring-check`. Each entry is the estimate over the extracted wiring at the node of its kind farthest from 1, and the last column is the ratio summed over all nodes. `tests/test_wiring.py` requires every node within a factor of 1.5 and the sum within 1.15, and checks that doubling or halving the coefficients fails it.

| Sizing | delay | capacitor | nd | nm | buffer | g | out | in | vctrl | all nodes |
|---|---|---|---|---|---|---|---|---|---|---|
| five_stages | 1.03 | 1.04 | 0.95 | 1.41 | 1.01 | 1.04 | 0.96 | 1.06 | 1.09 | 1.03 |
| wide_driver (240 um) | 1.03 | 1.07 | 0.95 | 1.70 | 1.01 | 1.19 | 0.93 | 1.02 | 1.17 | 1.04 |
| wide_cell (2.5 um shunt, 5 um capacitor) | 1.03 | 0.93 | 0.95 | 1.59 | 1.02 | 1.08 | 0.96 | 1.09 | 1.03 | 1.02 |
| floor (one buffer stage) | 0.91 | 0.94 | 0.94 | 1.13 | | 1.31 | 1.35 | 0.85 | 0.92 | 0.96 |
| long_devices (L = 1 um) | 0.92 | 1.04 | 0.94 | 1.71 | 0.85 | 0.82 | 1.09 | 0.94 | 0.91 | 0.94 |
| large_capacitor (24 um x 8 um) | 1.28 | 0.76 | 0.95 | 1.85 | 1.02 | 1.16 | 0.96 | 1.13 | 0.86 | 0.97 |

The table was fitted on a default sizing whose NAND nMOS is drawn in two fingers, and its nm coefficient (0.175 fF per um, against 0.145 fF per um from the single-finger NAND of the table before) reads the single-finger NANDs of wide_driver, wide_cell and long_devices 1.59 to 1.71 high, past the factor of 1.5. `tests/test_wiring.py` lists the three as misses with large_capacitor, and the model does not read nm.

The terms of the route were written from the layout generator and then compared with these extractions, so the table is not an independent test of them. Two terms were added after the comparison: the gate-finger coupling, without which g of the 240 um driver read 0.56, and the strips of nm down to the bottom track, which grow with the depth of the n row. nm is the worst node of most sizings, because its strips cost about half as much per micron as the series bar that dominates its fit. The model does not read nm. large_capacitor stays in the test as a listed miss at nm. Its capacitor nodes read low because the vctrl drops run over the 16 um capacitor, and its delay nodes read high because their link across the capacitor's 16 um tail costs less per micron than the rest of the node. long_devices reads low on the buffer nodes and g, most likely because the gate poly beyond each finger grows with L and is not counted. The capacitor and long-L sizings lie outside the optimiser's space, which keeps the characterised delay cell and L of at most 0.6 um.

### Resistance

The estimate carries the resistance that `signoff extract` gives the layout. Magic models each diffusion contact column as a ladder of 185 ohm (n) or 585 ohm (p) cuts joined by the diffusion, fed from one point at the middle of the gate edge, so a terminal's resistance falls with the finger's width and not with the metal over it. The coefficients are fitted per micron of device width, and a device of width W and nf fingers gets the following resistors in the rendered netlist.

| Resistor | Value | Fitted from |
|---|---|---|
| source or drain on vdd, vss | rail coefficient of its type / W | each device's terminals to the port, all fingers tied |
| source or drain on a switched node | node coefficient of its type / W | each driving device's terminals to every gate finger the node drives, by least squares with the two terms below |
| route of the node | route coefficient x routed length | the same least squares; the gates hang from the route's far end |
| gate | gate coefficient x (W / nf) / L / nf | the same least squares, per square of one finger |
| driver drain and source | driver coefficients / W | the driver's terminals to the vdd and out ports |

`python3 -m asaru_pulse wiring` writes them under `resistance` in `data/wiring.json`, with the number of pairs fitted and the worst relative misfit. The fit holds every coefficient at zero or above (SciPy's `nnls`), because on one layout the route and the terminals part poorly, and only the route may end at zero. The committed table was fitted on the layout of the default sizing of the run before the one below, and gives 142.9 ohm um (n) and 384.3 ohm um (p) on the rails, 261.5 ohm um and 602.1 ohm um on switched nodes, 156.3 ohm um and 150.9 ohm um at the driver's drain and source, 40.89 ohm per square of gate and no route resistance, over 23 pairs with a worst misfit of 16.2 %. Source and drain together are 404 ohm um (n) and 986 ohm um (p), 5 % and 6 % of the characterised switching resistance at tt_27_1v20 (8.0 kohm um and 15.7 kohm um at 2 um).

By hand, a driver finger of 4.93 um at L = 0.35 um is 14.1 squares of the kit's 48.2 ohm per square poly. Contacted at one end with the extraction's gate terminal at the middle, it is 340 ohm of poly plus half of a 152 ohm poly contact shared by the pad's two cuts, 416 ohm against 576 ohm from the fitted coefficient (`tests/test_wiring.py` holds the two within a factor of 1.5).

The model adds the same resistance to each edge: the driving device's source and drain (both devices of the NAND's series pair on its falling edge), the node's route, and the parallel gate resistance of the stage it drives, weighted by the gate's share of the node's load. The follower's source and drain resistance enter its balance with the 50 ohm load. A route of no resistance is left out of the netlist, because a zero-ohm resistor stalled ngspice in the check.

On the sizing of design review R27 (`tests/cases/validation/large_front_large_driver.json`), the rendered netlist with the estimate came within 2 % of the extracted layout in FWHM and within 1.4 % in peak at ff_m40_1v32 and ss_85_1v08 with both vctrl settings. The figures of the validation run are in the document "Model validation", section "Results".

#### Layout choices

Each choice was measured on the R27 sizing with its pulse deck at ff_m40_1v32 and vctrl at 0 V, on variants of its extracted netlist. The rendered netlist without resistance gave 246.0 ps and 438 mV.

| Choice | FWHM after extraction | Peak | Area | Taken |
|---|---|---|---|---|
| as drawn at 2e0b400, NAND and first buffer in one finger | 184.6 ps | 376 mV | 43.70 um x 13.43 um, 586.9 um2 | |
| NAND and first buffer in two fingers | 239.7 ps | 414 mV | 45.62 um x 13.17 um, 600.8 um2 | yes |
| also the delay pMOS in two fingers | 259.9 ps | 420 mV | | no, the delay line slows by 20 ps |
| also the second and third buffers in fingers of 2.5 um at most | 242.5 ps | 412 mV | 52.66 um x 10.93 um, 575.6 um2 | no, no gain in peak |
| the driver's gate contacted at both ends, measured by shorting its gate resistors | 243.4 ps | 419 mV | a second gate bar over the drains' metal1, not drawn | no, 5 mV |
| the driver's source and drain as drawn, measured by shorting their resistors | 239.3 ps | 421 mV | | the rails stand, 7 mV |

In two fingers the NAND's nMOS pair falls from 97 ohm at its vss terminal to 61 ohm and from 326 ohm to 138 ohm between its drains and the first buffer's gates, and the first buffer's pMOS from 198 ohm at its vdd terminal to 96 ohm and from 303 ohm to 154 ohm at its drains. A single finger over 2 um lost most against that ladder: at 5 um the pMOS source read 198 ohm where the same ladder over several fingers reads about 51 ohm per 4.74 um finger. The first buffer's nMOS rose from 40 ohm to 77 ohm at vss, the one place where the split costs.

## Pulse bench window

The pulse bench runs each transient to a stop time that `python3 -m asaru_pulse window` writes for the built sizing to `build/pulsegen/pulse_window.spice`, as `.csparam pulse_stop`, and the deck reads it through `.include $ROOT/build/pulsegen/pulse_window.spice` (R14). `make netlist` remakes the file whenever the sizing, the limits file, the tables, the wiring coefficients, the recorded model error or the tool changes, so every fault build that remakes the netlist remakes the window too. signoff inlines the included file into each run's deck, which was seen in `signoff run` and in `signoff sim` with and without `--schematic`, and `signoff sim --schematic` stopped with an error when the file was missing. `asaru_pulse.spice.run_deck` reads `$ROOT` as its `root` argument and refuses a missing include in the same way, and a file without `pulse_stop` makes ngspice fail the run. The deck holds a 5 ps maximum step over the whole window.

The stop time is in's 50 % crossing (225 ps) plus the latest predicted fall of out at vctrl = 1.2 V over the corners of the limits file, from `model.trace` with the wiring estimate, plus a 0.5 ns tail for out's fall from half its peak to rest. Each corner's fall is first widened by the model's error bound at that corner and by three times the FWHM's sigma over mean from the model's mismatch term at vctrl = 1.2 V. The error bound is taken from `data/model_error.json` when that file exists, as `{"written_by": ..., "fwhm_error_pct": {corner: percent}}`, with the worst recorded error at any corner that it does not list. While no such file exists the bound is the fwhm_prediction row's 25 %. The stop time is rounded up to 10 ps. in stays high for 1 us, so that in's falling edge never ends a long pulse inside the window.

The deck also prints `rest1_mv`, the output at the end of the vctrl = 1.2 V transient, which shows that the pulse has ended inside the window.

| Sizing | Window | Simulated fall of out at 1.2 V | Run |
|---|---|---|---|
| tool sizing (three delay stages, three buffer stages, 322.3 um2) | 3.77 ns | 2.90 ns, the latest of 169 runs (19 corners, 30 samples at tt_27_1v20 and 120 at the four extreme corners), and rest1_mv within 0.2 mV of 0 in every run | `signoff run signoff/pulsegen.toml -j 5`, extracted |
| `tests/cases/slow_line.json` | 13.2 ns | 8.49 ns, fwhm1 7416 ps, rest1_mv 0 | `tests/test_window.py`, rendered netlist at ss_m40_1v08 |
| `tests/cases/wide_cell.json` | 15.91 ns | 10.68 ns | `tests/test_window.py`, rendered netlist at ss_m40_1v08 |

The tool sizing's pulse ran past the former fixed 4 ns window at ss_85_1v08. Before the delay cell was characterised over its sizes, the model read the one characterised cell for every sizing, gave wide_cell a 5.88 ns window and cut its pulse; with the cell's tables its window is 15.91 ns. The window is only as long as the model and its recorded error make it.

