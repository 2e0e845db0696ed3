# Model validation

The sizing model (the document "Sizing model and optimiser") is held against ngspice on a fixed set of sizings that spans the optimiser's space. Each sizing is rendered, laid out, extracted with rc parasitics and simulated at tt_27_1v20, ss_m40_1v08, ss_85_1v08, ff_m40_1v32 and ff_85_1v32, with vctrl at 0 V and at 1.2 V. The model's trace is compared with the simulation node by node, so that an error shows at the stage where it arises. The FWHM must be predicted within 25 % at every corner and both settings on every sizing of the set. `make validate` runs the whole set, and `make validate-short` runs two sizings at two corners for CI.

## Validation set

The set is every sizing in `tests/cases/validation/`, the tool's sizing of the default specification (`build/pulsegen/sizing.json`, which `make validate` builds first with `make netlist`) and the hand sizing `data/pulsegen-hand.json`.

| Sizing | Delay stages | Delay inverter nMOS | Delay cell shunt and capacitor | Buffer stages, first nMOS | Driver |
|---|---|---|---|---|---|
| default, as sized for the run below | 3 | 0.52 um, L = 0.36 um | 0.84 um, 2.5 um x 2.5 um | 3, 1.07 um | 41.58 um in 9 fingers |
| hand | 3 | 0.6 um | 0.84 um, 2.5 um x 2.5 um | 3, 1.26 um | 40 um in 8 fingers |
| three_one_small_driver | 3 | 0.42 um | 0.42 um, 1 um x 1 um | 1, 0.84 um | 4 um |
| three_three_small_driver | 3 | 0.42 um | 0.42 um, 1 um x 1 um | 3, 0.42 um | 4 um |
| three_three_large_driver | 3 | 0.42 um | 2.5 um, 5 um x 5 um | 3, 2 um | 150 um in 30 fingers |
| five_one_large_cell | 5 | 0.6 um | 2.5 um, 5 um x 5 um | 1, 3 um | 20 um in 4 fingers |
| five_three_large_driver | 5 | 0.6 um | 0.42 um, 1 um x 1 um | 3, 1 um | 150 um in 30 fingers |
| five_three_long_delay | 5 | 0.6 um, L = 0.6 um | 0.84 um, 2.5 um x 2.5 um | 3, 1 um | 40 um in 8 fingers |

Every device is at L = 0.35 um unless the table gives another L, and the capacitor is an nfet_01v8_lvt with W = L. The six cases were built by the optimiser's own sizing rule from the free sizes given in their `origin` field, with the delay cell then set. Every pMOS follows equation (1) at its L (1.92 times the nMOS at L = 0.35 um and 2.30 times at L = 0.6 um, from the tt_27_1v20 tables). The NAND's series nMOS are twice the width of the inverter it stands for and its pMOS equal that inverter's pMOS. Three buffer stages are tapered by equation (2) towards the driver's gate. `tests/test_validate.py` checks each of these rules, the `sizing.check` of every case and the span of the set.

Every case gives a full swing at every probed node and a pulse at out at both settings and all five corners, since a run stops otherwise. The first version of three_three_large_driver, with a 0.6 um delay nMOS and a 1 um first buffer nMOS, left b2 above 20 % of vdd at ff_85_1v32 with vctrl at 0 V. Its delay line was made slower and its buffer stronger to give the present case.

## Runs

Each sizing is built in its own folder `build/validate/NAME/` as the project's own build makes it. The netlist is rendered by `asaru_pulse.pulsegen.render`, and the layout is drawn by Magic with the command line of the Makefile's layout rule. A configuration `build/validate/NAME/pulsegen.toml` copies the `[[cell]]` entry and the include of `signoff/pulsegen.toml`, with the layout and schematic pointed at the folder, and `signoff extract` writes the extracted netlist into `build/validate/NAME/extracted/`. The sign-off configuration is not changed.

Each corner and vctrl setting is one ngspice run in its own folder, `build/validate/NAME/runs/CORNER_vctrl_0v0/` or `..._vctrl_1v2/`, with one thread. A pool runs the builds and then the runs, with `--workers` of them at once. The deck has the following parts.

| Part | Setting |
|---|---|
| models | `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` at the corner's process, `.temp`, `.param vdd=` and `.option seed=1` |
| `.spiceinit` | `set num_threads=1`, `set ng_nomodcheck`, `set norefvalue`, `set numdgt=10`, `set ngbehavior=hsa` and the `sourcepath` line, as `signoff sim` writes them |
| load and supplies | 50 ohm from out to ground, vdd from `{vdd}`, vctrl held at 0 V or 1.2 V |
| stimulus | in rises from 0 to vdd at 200 ps in 50 ps and stays high |
| transient | maximum step 1 ps over the window |

The window is 225 ps plus twice the latest half-peak fall at out that the model predicts at vctrl = 1.2 V over the run's corners, plus 2 ns, rounded up to 0.1 ns. Note that the pulse bench lowers in again at 5.25 ns, which would cut the widest pulses of the set, so these decks keep it high.

A run is repeated with the window doubled, at most three times, when some probed node has not reached its final level within 20 % of the rails by the end of the window. Any other failed measure, any ngspice error and any missing, repeated or unreadable value stops validation with the deck's path. In the full run four runs needed one doubling, all at the two ss corners with vctrl at 1.2 V on the two sizings with the largest delay cell, where the model reads about 80 % low.

## Measurements

Every time is taken from in's 50 % crossing, 225 ps into the run.

| Figure | Definition |
|---|---|
| t50 | time of the 50 % of vdd crossing of `v(xdut.NODE)`, one edge on each delay node (d1 falls, d2 rises, ...), both edges on nd and on each buffer node (b1, b2, g) |
| slew | twice the time between 50 % of vdd and the 20 % or 80 % level on the side of the rail that the node leaves (leading edge) or goes to (trailing edge), which a straight ramp gives as its 20 % to 80 % time and which a runt pulse on a buffer node still has |
| peak | greatest `v(out)` after 200 ps |
| out rise and fall | the half-peak crossings of `v(out)` |
| FWHM | out fall less out rise |

The model's figures come from `model.trace` at the same corner and vctrl, with the wiring estimate of `data/wiring.json`. The t50 and slew differences are the model less ngspice, in ps. The FWHM and peak errors are the model less ngspice over ngspice, in %, so a negative error is a model that reads low. A sizing's FWHM error is the one of greatest magnitude over its corners and both settings.

## Outputs

| File | Contents |
|---|---|
| `build/validate/report.md` | one row per sizing: worst FWHM error at each vctrl setting with its corner, and worst peak error |
| `build/validate/nodes.csv` | every node and edge of every run, model and ngspice t50 and slew, and out's two crossings |
| `build/validate/figures.csv` | FWHM and peak of every run, model and ngspice, with the run's window |
| `data/model_error.json` | the worst FWHM error magnitude over the set at each of the five corners, the model error that the optimiser's margin must cover (design review R18), written only by a run of the whole set at all five corners |

`tests/cases/validation/misses.toml` lists the sizings that miss 25 %, each with `name`, the measured `fwhm_error_pct` and a `reason`. Validation exits non-zero when a sizing misses 25 % and is not listed. It prints each listed miss with its figure now, and each listed miss that came within 25 %, so that the list can be narrowed after a run at every corner.

## Results

`make validate WORKERS=5` on commit 5a67213 with the changes that follow it in the same working tree (the runt bound of the optimiser and the peak record), ran 80 ngspice runs and gave the table below (`build/validate/report.md`). The default sizing is the tool's sizing of the default specification as `make netlist` built it for that run, three delay stages and three buffer stages in 366.5 um2.

| Sizing | Delay stages | Buffer stages | Driver | FWHM error at 0 V | Corner | FWHM error at 1.2 V | Corner | Peak error | Corner |
|---|---|---|---|---|---|---|---|---|---|
| default | 3 | 3 | 54.96 um | +7.2 % | ss_85_1v08 | -3.5 % | ss_85_1v08 | -12.5 % | ss_m40_1v08, 1.2 V |
| hand | 3 | 3 | 40 um | +6.9 % | ss_85_1v08 | -6.9 % | ff_m40_1v32 | -13.8 % | ss_m40_1v08, 1.2 V |
| five_one_large_cell | 5 | 1 | 20 um | -7.3 % | ff_85_1v32 | -12.2 % | ff_m40_1v32 | -9.9 % | ss_m40_1v08, 0 V |
| five_three_large_driver | 5 | 3 | 150 um | -7.2 % | ss_m40_1v08 | -12.8 % | ff_m40_1v32 | -11.0 % | ss_m40_1v08, 0 V |
| five_three_long_delay | 5 | 3 | 40 um | -6.3 % | ff_m40_1v32 | -33.4 % | ff_m40_1v32 | -12.8 % | ss_m40_1v08, 0 V |
| three_one_small_driver | 3 | 1 | 4 um | -8.5 % | ff_85_1v32 | +14.0 % | ss_m40_1v08 | -9.3 % | ss_m40_1v08, 1.2 V |
| three_three_large_driver | 3 | 3 | 150 um | -6.9 % | ss_m40_1v08 | -18.7 % | ss_m40_1v08 | -12.7 % | ss_m40_1v08, 0 V |
| three_three_small_driver | 3 | 3 | 4 um | -2.2 % | ff_m40_1v32 | +7.4 % | ss_m40_1v08 | -16.2 % | ss_m40_1v08, 1.2 V |

Every sizing within the optimiser's space is within 25 % at its five corners and both settings. five_three_long_delay stays in the set as a listed miss at 33.4 %. Its delay inverters are at L = 0.6 um, while the stage tables are characterised at L = 0.35 um and the optimiser now holds every L there, so it lies outside the space and its error is kept out of the record. The recorded model error is 11.0 % at tt_27_1v20, 18.7 % at ss_m40_1v08, 12.2 % at ss_85_1v08, 12.8 % at ff_m40_1v32 and 11.0 % at ff_85_1v32, and the model read the peak high by at most 4.1 % (ff_85_1v32).

Earlier runs of the same day show why the optimiser is bounded as it is. Sizings with one buffer stage behind a 42 um to 54 um driver, which the optimiser returned before the runt bound, left the driver's gate at 80 % to 89 % of the supply at vctrl = 0 V, where the model read 95 % to 97 %, and the peak 27 % to 127 % high. A sizing with a 1.94 um shunt behind a 1.8 um capacitor read 37 % high at ss_m40_1v08 with vctrl at 1.2 V, because its last delay node's dwell ended long before the NAND had risen, while the NAND's table holds the dwell for the whole edge. Before the delay cell was characterised over its sizes, every sizing of the set missed 25 %, by 33 % to 92 %.

On the default sizing the largest difference of any node's t50 is 27 ps on d1 at ss_85_1v08 with vctrl at 1.2 V, which is 20 % of that node's arrival time, and the largest in picoseconds is 208 ps, on the fall of g at 2.82 ns in the same run.

## Cost

| Command | Runs | Wall time | CPU time |
|---|---|---|---|
| `make validate WORKERS=3` | 8 builds and 80 runs, with the sizing step of `make netlist` | 18 min 58 s | 52 min |
| `make validate-short WORKERS=2` | default and three_one_small_driver at tt_27_1v20 and ss_85_1v08, 8 runs | 76 s | 139 s |

Both were measured with other work on the machine's remaining cores. A run of either 150 um driver took 50 s to 90 s, because the extracted driver has 30 fingers, and the doubled windows of three_three_large_driver took up to 180 s.

## Mismatch

The model's mismatch term, the sigma over mean of the FWHM at vctrl = 0 V (the document "Sizing model and optimiser", section "Equations"), is held against a sampled sigma. `make validate-mismatch` runs `python3 -m asaru_pulse spread` on every sizing of the validation set with 30 samples at ss_m40_1v08, ss_85_1v08, ff_m40_1v32 and ff_85_1v32. It is not part of CI. Other sizings can be given to the command as sizing JSON files, each named by its file's stem, and `--set` adds the validation set to them.

Each sizing's netlist is rendered but not laid out or extracted, to keep the cost down, so the model term is taken without the wiring estimate. For each corner one deck holds 30 copies of the cell (xdut0 to xdut29), each with its own 50 ohm load and all sharing in and vctrl, with vctrl at 0 V. The deck loads the corner's `_mm` section of the kit's combined library, which draws every device instance's own mismatch, so each copy is one sample. The seed is fixed by `.option seed=1`. Stimulus, maximum step, window and the half-peak measurement of each copy's FWHM are those of the runs above. Each deck is one ngspice run with one thread in its own folder, `build/spread/NAME/CORNER/`.

The sampled figure is the sample sigma (ddof = 1) of the 30 widths over their mean. The term must read at least the sampled figure, so the ratio of the model term to the sampled figure must be 1 or more. The command exits non-zero for any sizing and corner below 1 that `tests/cases/validation/spread_misses.toml` does not list, where each entry gives `name`, `corner`, the measured `ratio` and a `reason`. A failed run, a missing or unreadable value, or a copy without a pulse stops the command with the deck's path. A sizing and corner where the model reads a runt pulse (a swing reach below the optimiser's bound of 0.97, or no pulse) is not run, and both the command's output and `build/spread/report.md` name it with the reason. The table is written to `build/spread/spread.csv` and `build/spread/report.md`.

### Results

`make validate-mismatch WORKERS=3` on commit 8929316 gave the table below. Each cell gives the model term, the sampled figure and their ratio. The default sizing is the tool's sizing as `make netlist` built it, which is the sizing of the fwhm_mismatch samples in the document "Sizing model and optimiser", section "Results on the default specification".

| Sizing | ss_m40_1v08 | ss_85_1v08 | ff_m40_1v32 | ff_85_1v32 |
|---|---|---|---|---|
| default | 0.0422, 0.0474, 0.89 | 0.0301, 0.0356, 0.85 | 0.0215, 0.0273, 0.78 | 0.0201, 0.0276, 0.73 |
| hand | 0.0405, 0.0569, 0.71 | 0.0314, 0.0469, 0.67 | 0.0213, 0.0327, 0.65 | 0.0217, 0.0457, 0.47 |
| five_one_large_cell | 0.0217, 0.0309, 0.70 | 0.0172, 0.0224, 0.77 | 0.0112, 0.0149, 0.75 | 0.0109, 0.0133, 0.82 |
| five_three_large_driver | 0.0337, 0.0604, 0.56 | 0.0250, 0.0436, 0.57 | 0.0180, 0.0333, 0.54 | 0.0170, 0.0312, 0.54 |
| five_three_long_delay | 0.0157, 0.0246, 0.64 | 0.0123, 0.0170, 0.73 | 0.0082, 0.0122, 0.67 | 0.0077, 0.0105, 0.74 |
| three_one_small_driver | 0.0445, 0.0614, 0.73 | 0.0351, 0.0477, 0.74 | 0.0226, 0.0302, 0.75 | 0.0226, 0.0276, 0.82 |
| three_three_large_driver | 0.0360, 0.0493, 0.73 | 0.0282, 0.0392, 0.72 | 0.0199, 0.0316, 0.63 | 0.0205, 0.0385, 0.53 |
| three_three_small_driver | 0.0504, 0.0616, 0.82 | 0.0372, 0.0428, 0.87 | 0.0258, 0.0306, 0.84 | 0.0243, 0.0275, 0.88 |

No sizing and corner was skipped. The term reads below the sampled figure everywhere, by ratios of 0.47 to 0.89, so the command fails on all 32 and the misses file lists none of them. A sigma from 30 samples carries a standard error of about 13 %. Part of the shortfall lies in the mean. Without wiring the model's FWHM reads 4 % to 25 % above the mean of the copies, and in picoseconds the model's sigma is 0.59 to 1.03 of the sampled one.

The default sizing's figure at ss_85_1v08 was checked against the 30 fwhm_mismatch samples of sign-off on its extracted layout (`tests/cases/mismatch/samples.csv`). Those give 0.0341 (mean 540 ps, sigma 18.4 ps) against 0.0356 here (mean 413 ps, sigma 14.7 ps), which agree within 5 %. Against the sign-off samples the term with the wiring estimate reads 0.0302, a ratio of 0.89, beside 0.85 on the rendered netlist.

### Cost

| Command | Runs | Wall time | ngspice time |
|---|---|---|---|
| `make validate-mismatch WORKERS=3` | 32 decks of 30 copies, with the sizing step of `make netlist` | 9 min 26 s | 27 min |

A deck took 20 s (three_one_small_driver) to 103 s (five_three_long_delay at ss_m40_1v08, with an 8 ns window). The run was measured with other work on the machine's remaining cores.
