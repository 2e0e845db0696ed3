# Model validation

The sizing model (the document "Sizing model and optimiser") is held against ngspice on a fixed set of sizings that spans the optimiser's space. Each sizing is rendered, laid out, extracted with rc parasitics and simulated at tt_27_1v20, ss_m40_1v08, ss_85_1v08, ff_m40_1v32 and ff_85_1v32, with vctrl at 0 V and at 1.2 V. The model's trace is compared with the simulation node by node, so that an error shows at the stage where it arises. The FWHM must be predicted within 25 % at every corner and both settings on every sizing of the set. `make validate` runs the whole set, and `make validate-short` runs two sizings at two corners for CI.

## Validation set

The set is every sizing in `tests/cases/validation/`, the tool's sizing of the default specification (`build/pulsegen/sizing.json`, which `make validate` builds first with `make netlist`), the hand sizing `data/pulsegen-hand.json`, and the tool's own answer to each specification of `tests/cases/specs/`. Those are sized at the start of the run by `python3 -m asaru_pulse size`, with its check, each in `build/validate/spec_NAME/`, and join the set as `spec_NAME`. A specification that the tool refuses joins nothing, and the report prints the refusal's last line.

| Specification | Changed rows of the locked file |
|---|---|
| narrow_window | fwhm 200 ps to 650 ps |
| wide_window | fwhm 100 ps to 1000 ps |
| high_peak | peak at least 150 mV |
| low_peak | peak at least 60 mV |
| high_tuning | tuning_ratio at least 2.5 |
| low_energy | energy at most 6 pJ |
| narrow_high_peak | fwhm 200 ps to 650 ps and peak at least 140 mV |

Six cases stand at the corners of the box of free sizes that the optimiser searches (the document "Sizing model and optimiser", section "Optimiser"), and one is a runt in simulation.

| Case | What it stands for |
|---|---|
| box_runt | the largest driver, 200 um, behind the smallest NAND nMOS, 0.84 um, and first buffer nMOS, 0.42 um |
| box_wide_front | the widest NAND and first buffer nMOS, 6 um, three buffer stages to a 200 um driver |
| box_wide_front_one | the same 6 um NAND and first buffer as the one buffer stage before a 200 um driver, five delay stages |
| box_short_line | the shortest delay line: three stages of the widest delay nMOS, 2 um, with the smallest delay cell |
| box_long_line | the longest delay line: five stages of the narrowest delay nMOS, 0.42 um, with the largest delay cell |
| runt_small_buffer | a 1.4 um first buffer nMOS behind a 150 um driver, as in the runt candidates of design review R19 |

Three cases stand for a large front behind a large driver, where the extracted layout's resistance shortened the pulse by a quarter (design review R27). Each draws its NAND and buffer devices over 2 um in two fingers at least, as the size command now does.

| Case | What it stands for |
|---|---|
| large_front_large_driver | the sizing of R27: three 0.82 um delay stages, a 2.74 um NAND, a 2.6 um first buffer and three buffer stages to a 142.97 um driver in 29 fingers |
| large_front_five_stages | five of the same delay stages, a 3 um NAND and a 3.6 um first buffer, three buffer stages to a 125 um driver |
| large_front_one_buffer | three of the same delay stages, a 3.5 um NAND and a single 4 um buffer stage before a 110 um driver |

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
| swing | on each NAND and buffer node, its furthest excursion from the rail that it leaves, after 200 ps, as a share of vdd |

The model's figures come from `model.trace` at the same corner and vctrl, with the wiring estimate of `data/wiring.json`. The t50 and slew differences are the model less ngspice, in ps. The FWHM and peak errors are the model less ngspice over ngspice, in %, so a negative error is a model that reads low. A sizing's FWHM error is the one of greatest magnitude over its corners and both settings.

The model's swing of a node is the share of the supply that its leading edge reaches before the trailing edge turns it back (R19). Each run gets a verdict from the least swing over the NAND and buffer nodes.

| Verdict | When |
|---|---|
| runt | the simulated swing is under 90 % and the model's is under the optimiser's bound of 97 % |
| runt read as a pulse | the simulated swing is under 90 % and the model's is not: a failure of the model, which stops validation unless listed |
| outside | the model's swing is under 97 %, or some stage's load or input slew lies past its table, so the optimiser never goes there |
| judged | every other run, held to 25 % |

Only judged runs enter the FWHM and peak errors and the record. A node that swings less than 55 % may never cross 50 %, so its missing crossings are allowed, and the run's other values are still read.

## Outputs

| File | Contents |
|---|---|
| `build/validate/report.md` | one row per sizing: worst FWHM error at each vctrl setting with its corner, and worst peak error |
| `build/validate/nodes.csv` | every node and edge of every run, model and ngspice t50, slew and swing, and out's two crossings, with the t50 of the same edge on the rendered netlist with the wiring estimate and its difference from the extracted layout's |
| `build/validate/figures.csv` | FWHM, peak and least swing of every run, model and ngspice, with the verdict and the run's window |
| `build/validate/wiring.csv` | the FWHM of every sizing on the rendered netlist with the wiring estimate, capacitance and resistance, as the size command's check simulates the tool's own, beside the extracted run, and their difference; `report.md` ends with the greatest difference over the set |
| `data/model_error.json` | the worst FWHM error magnitude over the set at each of the five corners, with `peak_high_pct` and `wiring_fwhm_pct`, the greatest difference of `wiring.csv` over the tool's own sizings (default and spec_NAME), both kept as measurements; the check chooses its corners with the FWHM error and no longer takes anything off a bound (R26, R24); written only by a run of the whole set at all five corners |

`tests/cases/validation/misses.toml` lists the sizings that miss 25 %, each with `name`, the measured `fwhm_error_pct` and a `reason`. Validation exits non-zero when a sizing misses 25 % and is not listed. It prints each listed miss with its figure now, and each listed miss that came within 25 %, so that the list can be narrowed after a run at every corner.

## Results

`make validate WORKERS=7` on commit bdd2e10 with the changes of this working tree (resistance in the wiring estimate and the model, NAND and buffer devices over 2 um in two fingers, the three large-front cases) ran 380 runs in 17 minutes and gave the table below (`build/validate/report.md`). The default sizing is the tool's sizing as `make netlist` built it for that run, three delay stages and three buffer stages in 386.6 um2, sized against the record of the run before. The spec cases were sized in the same run, and five of the seven were refused by the optimiser's margins (design review R26): high_peak, high_tuning, low_energy and narrow_high_peak on the FWHM or tuning bound with margins of 25 % to 37 %, narrow_window on the peak.

| Sizing | Delay stages | Buffer stages | Driver | FWHM error at 0 V | Corner | FWHM error at 1.2 V | Corner | Peak error | Corner | Runs judged | Outside | Runts predicted | Runts read as pulses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| default | 3 | 3 | 50.05 um | +16.5 % | ss_m40_1v08 | +11.5 % | ff_85_1v32 | -16.1 % | ss_m40_1v08, 1.2 V | 10 | 0 | 0 | 0 |
| hand | 3 | 3 | 40 um | +9.9 % | tt_27_1v20 | +8.1 % | ss_m40_1v08 | -16.4 % | ss_m40_1v08, 1.2 V | 10 | 0 | 0 | 0 |
| box_long_line | 5 | 3 | 40 um | -9.7 % | ss_m40_1v08 | -8.4 % | ss_85_1v08 | -15.2 % | ss_m40_1v08, 0 V | 7 | 3 | 0 | 0 |
| box_runt | 3 | 3 | 200 um | - | - | +6.5 % | ss_85_1v08 | -9.0 % | ss_m40_1v08, 1.2 V | 2 | 0 | 8 | 0 |
| box_short_line | 3 | 3 | 40 um | - | - | - | - | - | - | 0 | 4 | 6 | 0 |
| box_wide_front | 3 | 3 | 200 um | - | - | - | - | - | - | 0 | 10 | 0 | 0 |
| box_wide_front_one | 5 | 1 | 200 um | - | - | - | - | - | - | 0 | 9 | 1 | 0 |
| five_one_large_cell | 5 | 1 | 20 um | -0.7 % | ss_m40_1v08 | -5.7 % | ss_85_1v08 | -13.5 % | ss_m40_1v08, 0 V | 9 | 1 | 0 | 0 |
| five_three_large_driver | 5 | 3 | 150 um | -5.0 % | ss_m40_1v08 | -6.8 % | tt_27_1v20 | -12.4 % | ss_m40_1v08, 0 V | 10 | 0 | 0 | 0 |
| five_three_long_delay | 5 | 3 | 40 um | -0.9 % | ss_m40_1v08 | -11.8 % | ss_m40_1v08 | -15.4 % | ss_m40_1v08, 0 V | 2 | 8 | 0 | 0 |
| large_front_five_stages | 5 | 3 | 125 um | +3.5 % | ff_m40_1v32 | +10.5 % | ss_m40_1v08 | -16.4 % | ss_m40_1v08, 0 V | 10 | 0 | 0 | 0 |
| large_front_large_driver | 3 | 3 | 142.97 um | +12.4 % | ff_m40_1v32 | +15.7 % | ss_m40_1v08 | -14.7 % | ss_m40_1v08, 0 V | 10 | 0 | 0 | 0 |
| large_front_one_buffer | 3 | 1 | 110 um | - | - | - | - | - | - | 0 | 5 | 5 | 0 |
| runt_small_buffer | 3 | 3 | 150 um | - | - | +29.0 % | ss_m40_1v08 | -11.8 % | ss_m40_1v08, 1.2 V | 3 | 1 | 6 | 0 |
| three_one_small_driver | 3 | 1 | 4 um | +5.3 % | ff_m40_1v32 | +16.1 % | ss_m40_1v08 | -14.1 % | ss_m40_1v08, 1.2 V | 9 | 1 | 0 | 0 |
| three_three_large_driver | 3 | 3 | 150 um | -4.8 % | ss_m40_1v08 | -8.8 % | ss_85_1v08 | -13.9 % | ss_m40_1v08, 0 V | 7 | 3 | 0 | 0 |
| three_three_small_driver | 3 | 3 | 4 um | +3.3 % | ff_85_1v32 | +9.4 % | ss_m40_1v08 | -20.7 % | ss_m40_1v08, 0 V | 10 | 0 | 0 | 0 |
| spec_low_peak | 3 | 3 | 30.03 um | +18.7 % | ss_m40_1v08 | +15.5 % | ff_m40_1v32 | -15.7 % | ss_m40_1v08, 1.2 V | 10 | 0 | 0 | 0 |
| spec_wide_window | 3 | 3 | 48.3 um | +4.1 % | ff_85_1v32 | +9.9 % | ss_m40_1v08 | -14.7 % | ss_m40_1v08, 0 V | 10 | 0 | 0 | 0 |

Of 190 runs of the set on the extracted layouts, 119 were judged, 45 lay outside the optimiser's space and 26 were runts that the model predicted as runts; no runt was read as a pulse. Every judged run of a sizing that the optimiser can return is within 25 %. runt_small_buffer is a listed miss at 29.0 % (ss_m40_1v08, vctrl at 1.2 V), outside the optimiser's space as before. large_front_one_buffer has no judged run: its single 4 um buffer stage leaves the 110 um driver's gate short of the rail with vctrl at 0 V, which the model reads as a runt, and its runs at 1.2 V lie past the stage tables. box_short_line lost its two judged runs of the run before to the same swing bound. The worst judged error at each corner, before (the record of the run on fd2d090, on which 2e0b400 was sized) and after:

| Corner | Before | Sizing | After | Sizing |
|---|---|---|---|---|
| tt_27_1v20 | 13.5 % | not kept | +14.7 % | spec_low_peak, 0 V |
| ss_m40_1v08 | 16.8 % | spec_high_peak, 0 V | +18.7 % | spec_low_peak, 0 V |
| ss_85_1v08 | 13.6 % | not kept | +13.2 % | default, 0 V |
| ff_m40_1v32 | 15.9 % | not kept | +16.1 % | spec_low_peak, 0 V |
| ff_85_1v32 | 15.1 % | not kept | +14.6 % | spec_low_peak, 1.2 V |

The run before kept only each sizing's worst, so the sizing behind a corner's worst is named only where that table shows it. The model no longer reads the peak high anywhere in the set (`peak_high_pct` is 0 at every corner, against up to 16.3 % before), because the follower's source and drain resistance now lowers its peak.

The rendered netlist with the wiring estimate, capacitance and resistance, came within 11.4 % of the extracted layout in FWHM over the tool's own sizings (spec_low_peak at ss_m40_1v08 with vctrl at 0 V; 11.7 % before) and within 27.0 % over the whole set (runt_small_buffer at ff_m40_1v32 with vctrl at 1.2 V, where its driver's gate reaches 0.94 of the supply). The three large-front cases came within 5.5 %. On the sizing of R27 at the corners of design review R27's table:

| Corner, vctrl | Extracted FWHM | Wired FWHM | Difference | Extracted peak | Wired peak | Difference |
|---|---|---|---|---|---|---|
| ff_m40_1v32, 0 V | 239.7 ps | 250.4 ps | +4.4 % | 413.6 mV | 419.4 mV | +1.4 % |
| ff_m40_1v32, 1.2 V | 519.4 ps | 525.9 ps | +1.3 % | 433.9 mV | 433.3 mV | -0.1 % |
| ss_85_1v08, 0 V | 560.0 ps | 577.5 ps | +3.1 % | 234.2 mV | 236.5 mV | +1.0 % |
| ss_85_1v08, 1.2 V | 1783.4 ps | 1766.3 ps | -1.0 % | 241.1 mV | 241.3 mV | +0.1 % |

At 2e0b400, with the NAND and first buffer in one finger and no resistance in the estimate, the same deck gave 184.5 ps extracted against 250.7 ps wired at ff_m40_1v32 with vctrl at 0 V. The R27 sizing's layout was also signed off against the locked limits on a configuration of its own, made as `python3 -m asaru_pulse specs` makes a case's (`asaru_pulse.pulsegen.specs.build` on this sizing in `build/specs/r27/`, then `signoff run build/specs/r27/r27.toml -j 2`). It gave SIGNOFF PASS with fwhm_prediction at 7.6 % to 15.7 % (ss_m40_1v08) over the 19 corners, where 2e0b400 failed it at 18.9 % to 38.6 %, FWHM 240 ps to 560 ps, peak at least 234 mV, energy at most 18.0 pJ and an area of 602.2 um2 (586.9 um2 in one finger). On the default sizing the estimate still reads the pulse wide by up to 9.3 % (ss_m40_1v08, vctrl at 0 V); where that difference arises was not traced.

## Cost

| Command | Runs | Wall time | CPU time |
|---|---|---|---|
| `make validate WORKERS=3` | 8 builds and 80 runs, with the sizing step of `make netlist` | 18 min 58 s | 52 min |
| `make validate WORKERS=7`, on commit bdd2e10 with the working tree of the results above | seven spec cases sized with their check, 19 builds and 380 runs (190 extracted, 190 on the rendered netlist with the wiring estimate) | 17 min | |
| `make validate-short WORKERS=2` | default and three_one_small_driver at tt_27_1v20 and ss_85_1v08, 8 runs | 76 s | 139 s |

Both were measured with other work on the machine's remaining cores. A run of either 150 um driver took 50 s to 90 s, because the extracted driver has 30 fingers, and the doubled windows of three_three_large_driver took up to 180 s.

## Specification cases

`make specs` (never part of `make` or CI) runs `python3 -m asaru_pulse specs` on every case of `tests/cases/specs/`. Each case runs in its own folder `build/specs/NAME/`: `size` with its check sizes it into `size/`, and a returned sizing is rendered, given its bench window and laid out by Magic there. A configuration `build/specs/NAME/NAME.toml` includes the case's limits, names that folder's layout and netlist, carries the fwhm_mismatch row of `signoff/pulsegen.toml` with the case's FWHM window, the four benches, with the pulse bench's window and post script pointed at the case, and no fault, and `signoff run` signs it off into `build/signoff/spec_NAME/`. Since it includes no locked limits file, signoff takes its limits as its own. `--workers` cases run at once, each sign-off with `--jobs` ngspice runs. The report `build/specs/report.md` gives each case's changed rows, the tool's answer, the verdict, the area and the row nearest its bound with its corner, read from the sign-off report.

`--draw NAME ...` draws mismatch samples of returned sizings, 300 by default, at the two corners that set the window: where the sizing's predicted FWHM at vctrl = 0 V is narrowest and widest. Each sample is one ngspice run of the extracted netlist that the case's sign-off wrote, with its own seed, at the pulse bench's 5 ps maximum step, as the check draws; decks of 30 copies, which the first runs used, share one time step among all their edges and took 470 s to 860 s. The score is the count of samples inside the case's FWHM window.

### Results of the cases

`python3 -m asaru_pulse specs --workers 3 --jobs 2` on commit 2a375ad, with every case sized by `size` with its check on the extracted layout (2 ngspice runs at once) and signed off on its own configuration, gave the answers below (`build/specs/report.md`). Each case was also searched by `python3 -m asaru_pulse specs --search NAME --workers 1 --jobs 2 --out build/search/NAME` on the same code, which signs off the model's three nearest sizings of different stage counts with no design margin, the mismatch term alone. The ratio is the tool's area over the smallest area that the search signed off. The draws ran with `--draw narrow_window high_peak --draw-only --workers 1 --jobs 2`, 1200 runs in 70 minutes on two cores.

| Case | Changed rows | Tool's answer | Verdict | Area | Smallest area the search signed off | Ratio | Mismatch draw, 300 samples |
|---|---|---|---|---|---|---|---|
| high_peak | peak at least 150 mV | sized in one round; row nearest its bound fwhm_prediction, 4.9 % inside | SIGNOFF PASS | 422.0 um2 | none: 516.9 um2, 421.9 um2 and 467.9 um2 failed the tuning ratio, the peak and fwhm_mismatch | | ff_m40_1v32: 300 of 300 inside, 198 ps to 250 ps; ss_85_1v08: 300 of 300, 465 ps to 637 ps |
| high_tuning | tuning_ratio at least 2.5 | sized in one round; tuning_ratio 2.4 % inside | SIGNOFF PASS | 397.7 um2 | none: 322.3 um2 failed fwhm_prediction (39.8 % at ss_m40_1v08), 685.9 um2 and 262.1 um2 the tuning ratio | | |
| low_peak | peak at least 60 mV | sized in one round; tuning_ratio 14.9 % inside | SIGNOFF PASS | 239.3 um2 | 238.9 um2, the only candidate signed off before the search was stopped for time | 1.00 | |
| narrow_window | fwhm 200 ps to 650 ps | sized in two rounds, the first missing the FWHM minimum at ff_m40_1v32 (214.5 ps); fwhm_mismatch 6.0 % inside | SIGNOFF PASS | 335.9 um2 | 307.8 um2 (two more candidates failed the tuning ratio) | 1.09 | ff_m40_1v32: 300 of 300 inside, 204 ps to 243 ps against 200 ps; ss_85_1v08: 300 of 300, 414 ps to 543 ps |
| wide_window | fwhm 100 ps to 1000 ps | sized in one round; fwhm_mismatch 16.3 % inside | SIGNOFF PASS | 284.5 um2 | not searched, for time | | |
| high_peak_high_tuning | tuning_ratio at least 2.5 and peak at least 150 mV | sized in one round; tuning_ratio 9.7 % inside | SIGNOFF PASS | 531.0 um2 | not searched, for time | | |
| low_energy | energy at most 6 pJ | refused by the model: a stage's load or input slew past its table at ff_85_1v32 | refused, with its search | | none: 240.2 um2, 294.5 um2 and 305.4 um2 failed the peak, and two of them energy | | |
| narrow_high_peak | fwhm 200 ps to 650 ps and peak at least 140 mV | refused by the model: peak 143.5 mV at ss_85_1v08 against 144.2 mV with the 3 % margin | refused, with its search | | none: 386.8 um2 met every spec row but failed DRC (nsdm.1), 458.9 um2 and 401.6 um2 failed the tuning ratio | | |
| wide_window_low_energy | fwhm 100 ps to 1000 ps and energy at most 6 pJ | refused by the model: energy 5.93 pJ at ff_85_1v32 against 5.82 pJ with the 3 % margin | refused, with its search | | none: 238.5 um2, 282.3 um2 and 311.3 um2 failed the peak, and two of them energy | | |

No case is a listed miss now, and `tests/cases/spec_misses.toml` is empty. At 2e0b400 two of the seven cases were signed off; the tool now signs off six of nine and refuses three, each with a search that signed off no candidate. narrow_window, high_peak and low_peak, listed misses before, are answered: the margins that refused narrow_window are gone, and the check's guard of 13.3 % that refused high_peak and low_peak is now fwhm_prediction's 25 % less 1 % on the extracted layout, where sign-off read their answers at most 23.8 % (high_peak at ff_m40_1v32, the row nearest its bound) and 14.9 %. The two cases of two changed rows split: high_peak_high_tuning was sized in one round, and wide_window_low_energy was refused by the model on energy, which every candidate of its search also failed, with the peak.

Where a search signed off a candidate, the tool's answer is within 9 % of it (narrow_window, 335.9 um2 against 307.8 um2, where the check's second round corrected the model's FWHM minimum at ff_m40_1v32) or equal (low_peak). On high_peak and high_tuning the search signed off no candidate, so the tool's answer has nothing to be held against. narrow_high_peak's nearest candidate, 386.8 um2 with three delay and three buffer stages, met every row of the case and failed only DRC: the GDS holds nsdm shapes in the top cell that fill the 0.36 um gap between the last delay stage's capacitor implant and the NAND's nMOS implant, and that fill lies 0.19 um from the corner of the shunt's implant, against nsdm.1's 0.38 um. The layout procedures drew that gap for a small NAND behind a capacitor that reaches under it. The layout now keeps the full implant spacing there (the document "Sizing model and optimiser", section "Optimiser"); the candidate was not laid out again. The search of low_peak was stopped after its first candidate and those of wide_window and high_peak_high_tuning were not run, to leave the machine to the draws and CI, so their ratios are not measured.

## Mismatch

The model's mismatch term, the sigma over mean of the FWHM at vctrl = 0 V (the document "Sizing model and optimiser", section "Equations"), is held against a sampled sigma. `make validate-mismatch` runs `python3 -m asaru_pulse spread` on every sizing of the validation set with 30 samples at ss_m40_1v08, ss_85_1v08, ff_m40_1v32 and ff_85_1v32. It is not part of CI. Other sizings can be given to the command as sizing JSON files, each named by its file's stem, and `--set` adds the validation set to them.

Each sizing's netlist is rendered but not laid out or extracted, to keep the cost down, so the model term is taken without the wiring estimate. For each corner one deck holds 30 copies of the cell (xdut0 to xdut29), each with its own 50 ohm load and all sharing in and vctrl, with vctrl at 0 V. The deck loads the corner's `_mm` section of the kit's combined library, which draws every device instance's own mismatch, so each copy is one sample. The seed is fixed by `.option seed=1`. Stimulus, maximum step, window and the half-peak measurement of each copy's FWHM are those of the runs above. Each deck is one ngspice run with one thread in its own folder, `build/spread/NAME/CORNER/`.

The sampled figure is the sample sigma (ddof = 1) of the 30 widths over their mean. The term must read at least the sampled figure, so the ratio of the model term to the sampled figure must be 1 or more. The command exits non-zero for any sizing and corner below 1 that `tests/cases/validation/spread_misses.toml` does not list, where each entry gives `name`, `corner`, the measured `ratio` and a `reason`. A failed run, a missing or unreadable value, or a copy without a pulse stops the command with the deck's path. A sizing and corner where the model reads a runt pulse (a swing reach below the optimiser's bound of 0.975, or no pulse) is not run, and both the command's output and `build/spread/report.md` name it with the reason. The table is written to `build/spread/spread.csv` and `build/spread/report.md`.

### Results

`make validate-mismatch WORKERS=3` with the mismatch term of this working tree (its delay share, its slew share with a buffer stage's two edges added, and the 95 % bound of a sigma from 40 samples) gave the rows of the set below. The default row is a second run, `python3 -m asaru_pulse spread` with `--workers 2` on the default sizing that was then signed off, since that sizing changed after the run. Each cell gives the model term, the sampled figure and their ratio.

| Sizing | ss_m40_1v08 | ss_85_1v08 | ff_m40_1v32 | ff_85_1v32 |
|---|---|---|---|---|
| default | 0.0420, 0.0404, 1.04 | 0.0325, 0.0298, 1.09 | 0.0230, 0.0213, 1.08 | 0.0215, 0.0208, 1.04 |
| hand | 0.0518, 0.0569, 0.91 | 0.0417, 0.0469, 0.89 | 0.0291, 0.0327, 0.89 | 0.0298, 0.0457, 0.65 |
| box_long_line | 0.0361, 0.0414, 0.87 | 0.0291, 0.0313, 0.93 | 0.0206, 0.0219, 0.94 | 0.0197, 0.0207, 0.95 |
| box_wide_front | 0.0279, 0.0285, 0.98 | 0.0236, 0.0232, 1.02 | 0.0154, 0.0156, 0.99 | 0.0149, 0.0151, 0.99 |
| five_one_large_cell | 0.0275, 0.0309, 0.89 | 0.0224, 0.0224, 1.00 | 0.0150, 0.0149, 1.01 | 0.0146, 0.0133, 1.10 |
| five_three_large_driver | 0.0429, 0.0604, 0.71 | 0.0328, 0.0436, 0.75 | 0.0242, 0.0333, 0.73 | 0.0228, 0.0312, 0.73 |
| five_three_long_delay | 0.0201, 0.0246, 0.82 | 0.0162, 0.0170, 0.96 | 0.0111, 0.0122, 0.91 | 0.0104, 0.0105, 0.99 |
| three_one_small_driver | 0.0568, 0.0614, 0.93 | 0.0464, 0.0477, 0.97 | 0.0307, 0.0302, 1.02 | 0.0309, 0.0276, 1.12 |
| three_three_large_driver | 0.0457, 0.0493, 0.93 | 0.0368, 0.0392, 0.94 | 0.0265, 0.0316, 0.84 | 0.0275, 0.0385, 0.71 |
| three_three_small_driver | 0.0649, 0.0616, 1.05 | 0.0497, 0.0428, 1.16 | 0.0357, 0.0306, 1.17 | 0.0337, 0.0275, 1.23 |

The term reads at least the sampled figure at 14 of 40 sizings and corners, and on the default sizing at all four; it reads 0.65 to 0.99 of it at the other 26, which `tests/cases/validation/spread_misses.toml` lists with their ratios and reasons, so the command passes. A sigma from 30 samples carries a standard error of about 13 %. Before the slew share and the bound, the same sizings gave ratios of 0.47 to 0.89 (commit 8929316). The box corners box_runt, box_short_line and box_wide_front_one and runt_small_buffer were not run at any of the four corners, since the model reads a runt pulse there.

Part of the remaining shortfall lies in the mean. Without wiring the model's FWHM reads 4 % to 25 % above the mean of the copies, which lowers the term as a share. The rest lies behind the large drivers. A probe on five_three_large_driver at ff_m40_1v32 moved each device's threshold by 10 mV in turn, on the kit's nominal models, and took the root of the sum of squares of each FWHM change times the kit's sigma of Vth at the device's area: 10.3 ps, a sigma over mean of 0.040, beside 0.033 from the 30 copies and 0.024 from the term. The first buffer's pMOS alone gave 6.5 ps per sigma, where the model gives its edge 1.7 ps. The pulse at b1 there is not much wider than its edges, so the stage amplifies a change of width, which the model does not have.

The term was also held against the 30 fwhm_mismatch samples of sign-off on the extracted layout of the former default sizing (`tests/cases/mismatch/`) by `tests/test_model.py`: it reads 1.12 to 1.22 of the sampled figure at the four corners, within the test's bound of 1.5.

### Cost

| Command | Runs | Wall time | ngspice time |
|---|---|---|---|
| `make validate-mismatch WORKERS=3` on commit 8929316 | 32 decks of 30 copies, with the sizing step of `make netlist` | 9 min 26 s | 27 min |
| `make validate-mismatch WORKERS=3` with this working tree, beside a validation run on five other cores | 40 decks of 30 copies, with the sizing and check of `make netlist` | about 11 min 30 s | 33 min |

A deck took 20 s (three_one_small_driver) to 103 s (five_three_long_delay at ss_m40_1v08, with an 8 ns window). The run was measured with other work on the machine's remaining cores.
