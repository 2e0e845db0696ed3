# Sizing model and optimiser

The sizing model predicts the pulse generator's figures at each corner from the characterisation tables (`docs/characterisation.md`) and the equations of "Ultra Wide Band transmitter design for a vital sign monitoring passive tag", section II. Its fitted quantities are device parameters from those tables only. No parameter is fitted to a simulation of the pulse generator. The optimiser, `python3 -m asaru_pulse size LIMITS`, searches the sizes that hold every binding row of a limits file at every corner with the smallest layout bounding box.

## Equations

Every pMOS is sized by equation (1), (W/L)n / (W/L)p = mu_p / mu_n, with mu_n / mu_p taken as the ratio of the characterised switching resistances per micron of the two lvt devices at the device's L (1.92 at L = 0.35 um and tt_27_1v20). In the NAND, the series nMOS pair is twice as wide as the inverter it stands for. The buffer follows equation (2), A = (Cload / Cin1)^(1/N), from the first buffer stage's input capacitance to the driver's gate capacitance.

Equation (3), Delay = 0.7 N (Rn1 + Rp1)(Cout1 + A^N Cin1), is the sum of the rising and falling delays of a chain of equal stages. The model applies it stage by stage with N = 1 and splits it by edge, so a falling output takes 0.7 Rn C and a rising one 0.7 Rp C, where C is the node's whole load: the drains of the stage, the gates it drives and, on a delay node, the delay cell. R is the characterised switching resistance at the device's finger width and L. To this step delay each stage adds the characterised slope gain times the step delay of the edge that drives it, which accounts for the driving stage's ramp (R10).

The delay cell's load at each vctrl is taken from the characterised t50 of a stage in a line of cells. It is the load that gives that t50 in the stage equation above, with the characterisation's own coefficient, so it holds the capacitor's charge that trails the node and slows the following stage.

The driver's gate moves as a ramp over twice its own step delay, so a pulse shorter than its ramps turns back below vdd. The output follows the gate through the characterised Id(Vgs, Vds, Vsb) of the driver, solved against the 50 ohm load. The peak is the output at the gate's highest level, and the FWHM is the time for which the gate stands above the level that holds half the peak.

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

On the default specification, `python3 -m asaru_pulse size signoff/pulsegen.limits.toml` took 20 s with 370 model evaluations of the 19 corners, and returned three delay stages and one buffer stage in 247 um2, with the least FWHM 217 ps at ff_m40_1v32, the greatest 615 ps at ss_85_1v08, a tuning ratio of at least 2.0 and a peak of at least 110 mV, all as predicted. The hand sizing takes 387 um2.

## Prediction against ngspice

The pulse bench's post script, `python3 -m asaru_pulse fwhm-error`, predicts both FWHMs of the built sizing at the run's corner and prints the error against the simulated ones, the worse of the two vctrl settings.

On the rendered netlist of the hand sizing (`signoff sim signoff/pulsegen.toml pulse --schematic --samples 0`), the error was 12 % to 32 % over the 19 corners, within 25 % at 12 of them and worst at ss_m40_1v32. At tt_27_1v20 the model gave 246 ps and 596 ps against 254 ps and 746 ps. The error lies in the wide setting: with vctrl at 1.2 V the last delay node falls slowly while its capacitor's charge trails it, and that tail holds the NAND's pMOS near its threshold. The line's own cells take this effect from their characterisation, but the NAND is not a cell, and the model gives it only the slope gain. The error is largest at -40 C, where the shunt's threshold is highest and the tail longest.

On the extracted layout (`signoff run signoff/pulsegen.toml`) the error was 27 % to 48 %, worst at ss_m40_1v32, where the model gave 214 ps and 411 ps against 371 ps and 797 ps. The model does not yet add the wiring capacitance of the layout, about 1.6 fF on each delay node, which these small inverters feel strongly. The per-node wiring estimate from `signoff extract` comes with the tool-sized layout. The row `pulsegen:spec:fwhm_prediction` stays pending with this worst figure.
