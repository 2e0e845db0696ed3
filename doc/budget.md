# CI budget

CI must finish within 60 minutes on a 2-core machine, and the benches together stay under 45 minutes. The rows below were measured with every run held to two of the build machine's cores by `taskset`, while other work ran on its other cores. A bench's cost is its part of `signoff run signoff/pulsegen.toml` on the extracted netlist, over the 19 corners and, where a row asks for it, the mismatch samples.

| Step | Runs | Wall time on 2 cores | CPU time |
|---|---|---|---|
| `.ci/run` on a fresh clone of 2c6ee21 with an empty HOME, `taskset -c 0,1` | install, build, typical characterisation of both blocks, tests, short validation, both sign-off runs | 2074 s | |
| `.ci/run` on a fresh clone of 83cefad with an empty HOME, `taskset -c 0,1`, with a second CI run and a validation run on other cores | the same steps, with the check of `size` in the build | 1172 s | |
| `.ci/run` on a fresh clone of 542d89b with an empty HOME, `taskset -c 6,7`, with 300-sample draws on six other cores | the same steps; spec and faults of the pulse generator's sign-off 489 s and 162 s, of the gain cell's 56 s and 49 s | 1214 s | |
| `.ci/run` on a fresh clone of 161dc65 with an empty HOME, `taskset -c 0,1`, with nothing else running | the same steps with `make variants`, the sign-off of both width variants, `make views-check` and `make datasheet-check`; spec and faults of the pulse generator 476 s and 156 s, of the gain cell 63 s and 58 s, of w310 542 s and 8 s and of w325 541 s and 8 s, 1852 s of benches in all | 2718 s | |
| `.ci/run` on a fresh clone of 50bd788 with an empty HOME, `taskset -c 0,1`, with nothing else running, stopped in the sign-off runs | install 2 s, `make clean all` 477 s (with the check of `size`), `make variants` 8 s, `make nvt` 3 s, `make characterise-check` 219 s, the gain cell's check 34 s, `make test` 429 s, `make validate-short` 65 s, and the spec group of the pulse generator's sign-off 637 s | 1874 s to that point | |
| spec and faults of `signoff run signoff/pulsegen.toml` in that run | as below, on the sizing of 352.7 um2 | 508 s and 157 s | |
| spec and faults of `signoff run signoff/edram.toml` in that run | as below | 60 s and 55 s | |
| spec of `signoff run signoff/pulsegen.toml` in that run | the pulse bench at 19 corners, 30 samples at tt_27_1v20 and 120 at the four extreme corners (169 runs, two transients each, 5 ps maximum step), the energy, idle and ook benches | 730 s | |
| faults of the same run | five faults, each with its own build and the rows it names | 191 s | |
| spec of `signoff run signoff/edram.toml` in that run | the retention and pattern benches at 19 corners | 117 s | |
| faults of the same run | `write_lvt`, with its build and the pattern bench at 19 corners | 128 s | |
| `make test` in that run | pytest, with the second methods of the characterisation at tt_27_1v20 and one run of each bench at tt_27_1v20 | 458 s | |
| `make characterise-check WORKERS=2` | tt_27_1v20, 24 decks in two phases, compared with the committed tables | 207 s | 397 s |
| `make characterise-gaincell-check WORKERS=2` | the gain cell at tt_27_1v20, 8 decks, compared with the committed tables, without `taskset` on a shared machine | 50 s | 88 s |
| `python3 -m asaru_pulse size` on the default specification, one core | 399 model evaluations | 19.7 s | |
| `python3 -m asaru_pulse size --no-check` on the default specification, `taskset -c 6,7`, with a sign-off run on six other cores | 415 model evaluations, no simulation | 9.0 s | 8.7 s |
| `python3 -m asaru_pulse size --workers 2` on the default specification, the same way | the same search and one round of the check: 10 ngspice runs on the rendered netlist with the wiring estimate, 41.1 s of ngspice time | 31.8 s | 48.4 s |
| `python3 -m asaru_pulse size --no-check` on the default specification, `taskset -c 6,7`, with the margins of design review R26, while a sign-off run used six other cores | 341 model evaluations in the last of the model-only searches, no simulation | 15.5 s | 15.7 s |
| `python3 -m asaru_pulse size --workers 2` on the default specification, the same way | the model-only search of every pair, then one round on the extracted layout: layout, extraction, 36 pulse runs at 18 corners, 4 energy runs and 60 draw runs at two corners, accepted in the first round | 7 min 25 s | 858 s |
| retention bench | 19 corners, two transients each with a 1 us maximum step through holds of 2 ms to 7 ms, and the post script, on the extracted gain cell; `taskset -c 6,7 signoff run signoff/edram.toml --only spec` on a shared machine, with pytest running on other cores | 28 s | 33 s |
| ook bench | 19 corners, two 9 us transients each with the modulator in `d_cosim`, and the post script, on the extracted layout of the sizing of 5a67213 | 181 s | 335 s |
| `make ook` | `ngspice vlnggen` of the modulator, Verilator and g++ on one core | 16 s | 16 s |
| pattern bench | 19 corners, one 78 us transient each with the row controller in `d_cosim`, and the post script, on the extracted array; `taskset -c 4,5 signoff sim signoff/edram.toml pattern` on a shared machine | 260 s | 258 s |
| `make array` after `make gaincell` | the array's netlist, Magic on `layout/edram8x8.tcl` and `ngspice vlnggen -- --timing` of the row controller, on a shared machine | 17.1 s | 17.1 s |
| `taskset -c 4,5 signoff run signoff/variants.toml -D variant=w325`, with sizing runs on other cores | one width variant: drc, lvs and pex, the pulse bench at 19 corners with 30 samples at tt_27_1v20 and 120 at the four extreme corners, the energy, idle and OOK benches, and the `tap_two_off` fault | about 660 s (spec 623 s, faults 12 s) | |
| `taskset -c 0,1 signoff run signoff/nvt.toml` in a copy of the working tree, with `make test` and a sizing run on other cores | the native-shunt variant: drc, lvs and pex, the pulse bench at 19 corners with 30 samples at tt_27_1v20 and 120 at the four extreme corners, the energy, idle and OOK benches, and the `shunt_lvt` fault | 782 s (spec 706 s, faults 75 s) | |
| `python3 -m asaru_pulse characterise --tables shunt nvt_stage_delay --workers 4`, not part of CI | both shunts' figures and the native shunt's stage tables at all 19 corners: 38 shunt decks and 114 stage decks, with two sizing runs on the machine | 12.5 min | |
| `make nvt-size WORKERS=3`, not part of CI | the model-only search of every pair with the native shunt and one round of the check on the extracted layout | 5 min | |
| `python3 -m asaru_pulse taps --workers 3` for one width, not part of CI | the model-only search of every pair and two or three rounds of the check on the extracted layout | 10 min to 15 min | |
| `.ci/run` on a fresh clone of caa1167, the same way, stopped in the sign-off runs | `make clean all` 526 s, characterise-check 211 s, the gain cell's check 30 s, `make test` 478 s, validate-short 72 s; sign-off of the pulse generator 660 s (spec 513 s, faults 146 s), of the gain cell 140 s and of w310 584 s | 2532 s to that point | |
| `.ci/run` on a fresh clone of 8a26609, the same way | install 3 s, `make clean all` 422 s, `make variants` 6 s, `make nvt` 3 s, `make characterise-check WORKERS=1` 422 s, then the gain cell's check 53 s and validate-short 144 s, all on one core while `make test` took 468 s on the other; sign-off of the pulse generator 492 s (spec 396 s, faults 96 s), of the gain cell 155 s (79 s, 75 s), of w310 513 s (505 s, 7 s), of w325 456 s (449 s, 7 s) and of nvt 512 s (475 s, 37 s), 2128 s of sign-off in all; the views, datasheet and study checks 4 s | 3185 s | |
| `.ci/run` on a fresh clone of 74f64e2, the same way, with `make validate WORKERS=5` on five other cores | install 2 s, `make clean all` 394 s, `make variants` 6 s, `make nvt` 3 s, `make characterise-check WORKERS=2` 156 s, then the gain cell's check 38 s and validate-short 103 s on one core while `make test` took 345 s on the other; sign-off of the pulse generator 466 s (spec 374 s, faults 92 s), of the gain cell 133 s (66 s, 67 s), of w310 441 s (433 s, 7 s), of w325 433 s (426 s, 7 s) and of nvt 513 s (474 s, 38 s), 1986 s of sign-off in all; the views, datasheet and study checks 5 s | 2901 s | |
| `python3 -m asaru_pulse pulse-post` on the run folder of one mismatch sample, `taskset -c 7` | at 50bd788, at caa1167, and with the filter's ceiling and one corner's rows | 4.1 s, 2.3 s, then 0.7 s | |
| `make datasheet`, after both sign-off runs | both datasheets with their nine plots | 6.2 s | 4.7 s |
| `make lef`, forced, `taskset -c 6,7` with a sign-off run on other cores | Magic's `lef write` of the three cells from their built layouts | 1.5 s | 1.5 s |
| `make verilog-check`, the same way | each model's testbench at every corner: 38 runs of the pulse generator's, 19 of each of the array's two | 2.1 s | 2.0 s |
| `make views-check`, the same way, after both sign-off runs | the timing files written again and compared, and the two models against ngspice at tt_27_1v20 | 1.1 s | 1.2 s |

The pulse bench holds a 5 ps maximum step, which at ss_85_1v08 on the extracted tool sizing ran one bench in 3.0 s against 11.0 s with the same FWHM, peak and band share within 0.3 %, so the spec part should fall to about a third. The CI run of 2c6ee21 took 730 s for the spec group, against 1610 s for the run of 35020bb with a 1 ps step and without the ook bench. No bench sets `minutes`, so each run has the default time-out of `signoff`. The energy bench holds a 0.2 ns maximum step over its 1 us period, where the error control shortens the step through each pulse. Over the first 10 ns of the period the 0.2 ns limit gave a supply charge within 0.8 % of a run with a 1 ps limit, at tt_27_1v20. The ook bench states a 2 ns maximum step over its 9 us frame, so each vctrl setting holds about 4,900 time points at a corner. A 0.2 ns step gave about 45,000 time points and took 150 s for both settings at tt_27_1v20, against 26 s with 2 ns, in one ngspice run of `asaru_pulse.spice.run_deck` each.

The ook bench row is `taskset -c 4,5 signoff sim signoff/pulsegen.toml ook` on the extracted layout of the tool's sizing that `make` built at 5a67213, on a build machine shared with other jobs. The slower of two runs is given. The other, before the deck's `save v(out)` line was added and with a load average of 5 to 7 on the 8 cores, took 146 s and 275 s of CPU time, with the same figures. A corner takes 14 s to 18 s of CPU time. The `make ook` row is the rebuild that `make` runs when `rtl/ook_modulator.v` is newer than the library, and `make clean all` in `.ci/run` always runs it.

Outside CI, `make characterise WORKERS=7`, all 19 corners (456 decks in two phases), took about 29 minutes with other work on the machine, and `make validate WORKERS=6`, seven specifications sized with their check, 18 sizings built and 230 runs (each sizing at five corners and both settings, and the tool's own five again with the wiring estimate), 10 min 26 s. The check adds 23 s on 2 cores to the `make clean all` of CI, which sizes once; no fault build sizes. `python3 -m asaru_pulse specs --workers 3 --jobs 2` signed off high_tuning in 804 s and wide_window in 731 s, and each candidate of `--search` took 682 s to 1091 s, on a machine loaded with about ten runs for eight cores. A draw deck of 30 copies of the extracted layout took 470 s to 510 s at ff_m40_1v32 and 740 s to 860 s at ss_85_1v08 on high_tuning, six at a time. `make characterise-gaincell WORKERS=3`, all 19 corners (152 decks), took 9 min 24 s and 27 min of CPU time, without `taskset` on a shared machine.

The pattern bench runs twice in `signoff run signoff/edram.toml`, once in the spec group and once under the `write_lvt` fault after its build. A whole `taskset -c 0,1,2 signoff run signoff/edram.toml` on 3 cores took 107 s for the spec group (retention and pattern benches) and 104 s for the faults. In the CI run of 2c6ee21 both groups took 245 s together on 2 cores. The pattern bench sets no `minutes`. `python3 -m asaru_pulse sense-trip --workers 2` (19 DC sweeps, not part of CI) took 176 s on 2 cores.

The benches of both sign-off runs took 1166 s together in the CI run of 2c6ee21, under the 45 minutes of the budget, and the whole run 2074 s of its 60 minutes. With the two width variants the benches of the four sign-off runs took 1852 s in the CI run of 161dc65 and the whole run 2718 s, so a third variant at about 560 s would leave the whole run some 5 minutes under its 60. The native-shunt variant costs more than a width variant, since its pulse at vctrl = 1.2 V is up to 1.6 ns long and the pulse bench's window follows it: 782 s on two cores against about 660 s. The first CI run with it, on 50bd788, was on course for about 65 minutes and was stopped. The pulse bench's post script runs after each of the 169 runs of every configuration that carries the bench, some 700 times in CI with the faults, and it took 4.1 s on one core: 0.7 s to import scipy.stats for one confidence bound, 0.55 s to import scipy.optimize for a fit that the post script never makes, 0.75 s to read the stage tables of both shunts for a sizing that uses one, and 1.1 s for the scikit-rf network of the filter. The first three are now read only where they are used, and the post script took 2.3 s with the same printed figures. The CI run of caa1167 then measured the pulse generator's spec group at 513 s against 637 s, and was still on course for about 66 minutes on a slower day of the build machine, so it was stopped too. Two more changes bring the post script to 0.7 s with the same printed figures. The filter's scikit-rf network is built only up to 200 GHz, above which its fifth-order skirt passes less than 1e-13 of the power, and `tests/test_spectrum.py` holds the share to the whole grid's within 1e-9. A post script reads only its own corner's rows of the tables. In the CI run of 8a26609, with both changes, the five sign-off runs took 2128 s and the whole run 3185 s. That run also ran `make test` on one core beside the three other checks on the other, and the typical characterisation, at one worker, took 422 s, past the 5 minutes that its step is given. It runs alone at two workers again, and only the gain cell's check and the short validation run beside the tests. In the CI run of 74f64e2 the typical characterisation took 156 s, the sign-off runs 1986 s and the whole run 2901 s, on what looks a faster day of the build machine, since the build, the tests and four of the five sign-off runs were quicker than in the run before it. A variant's checked sizing, 10 to 15 minutes on three cores, is the reason CI builds the committed sizings and does not size them. Two runs of `make ook-step` were on other cores of the machine at the same time. `make ook-step` is not part of CI: its two 5 ps runs took about 52 minutes each on one core.
