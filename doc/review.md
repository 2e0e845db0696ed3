# Design-review findings

The design review of the plan lists thirteen findings, R1 to R13, the review of the revised plan five more, R14 to R18, and later reviews R19 to R33. The table gives, for each, the test or run that covers it now, or the step of the plan where it will be covered. A finding with a planned step is not covered yet.

| Id | Finding | Covered by |
|---|---|---|
| R1 | fault patches never reach the running tool | `tests/test_tree.py`: the tool refuses to run from a copy of the package outside the project root, and runs from the tree. The Makefile runs `python3 -m asaru_pulse` with `PYTHONPATH=.`, and `.ci/run` installs only the dependencies. `tests/test_model.py` applies the `delay_coefficient` patch to a copy of the tree and checks that the step term of the predicted FWHM halves; the pulse bench's post script runs `python3 -m asaru_pulse pulse-post` from the project root. |
| R2 | retention model has the wrong leakage form | `data/characterisation/hvt_leakage.csv` splits the off-current of pfet_01v8_hvt at 0.42 um and 4 um into a gmin junction term and a channel term per micron, with gmin stated in the deck; `tests/test_characterise.py` holds the junction term to gmin times the junction voltage. `data/characterisation/gaincell_leakage.csv` gives the hold current into the storage node at the cell's own bias and widths, split the same way, at every corner; `asaru_pulse/gaincell/retention.py` integrates dV/dt = I(V)/C(V) from each corner's stored level (`tests/test_gaincell_retention.py` against hand cases). `signoff/edram.toml` sets `gmin=1e-12` in its `[spice]` options, as the characterisation decks do, and `signoff run signoff/edram.toml` holds the model to the retention bench on the extracted cell at all 19 corners (retention_prediction, 0.22 % to 0.77 %) | |
| R3 | a zero cannot be written through the hvt write device | `data/characterisation/gaincell_levels.csv` gives the stored levels at every corner with wwl at -0.5 V and rwl at 0.3 V; `asaru_pulse/gaincell/scheme.py` holds the gate-to-well voltage within the 1.95 V rating (`tests/test_gaincell_scheme.py`); the read scheme and its margins per corner are in `doc/gaincell.md`. The retention bench writes each level with wwl at -0.5 V at every corner of `signoff run signoff/edram.toml`; the pattern bench, which is to print both levels and the write time, waits for the array | |
| R4 | without an array layout the eDRAM rows cannot clear | `layout/edram8x8.tcl` tiles the gain cell's drawing procedure 8 by 8 with its precharge and sense periphery; `signoff run signoff/edram.toml` passes drc, lvs and pex on `gaincell` and `edram8x8` and the pattern row after extraction at all 19 corners, and `edram:spec:pattern` is off the pending list |
| R5 | the lvt write-device fault cannot simulate below L = 0.35 um | the gain cell's sizing keeps the write device at L of 0.35 um or more, and the rendered netlist and the layout draw that L; `tests/test_gaincell_render.py` refuses a write device at L = 0.3 um. `tests/test_write_lvt.py` applies the `write_lvt` patch to a copy of the tree, renders the array with pfet_01v8_lvt at W = 0.42 um and L = 0.35 um and simulates a write and a 2 us hold at tt_27_1v20; `signoff run` catches the fault in `spec:pattern` at 13 of 19 corners |
| R6 | long benches have no step limit | `tests/test_benches.py` fails any `tran` in `benches/` without a maximum step. The ook bench holds an 8-bit frame and states a 2 ns maximum step over its 9 us transient, leaving each pulse to the error control and the breakpoints of the bridge that drives `in`. `make ook-step` held its pulse count in every bit, and the peak of every one bit within 1.2 %, against a 5 ps step with `in` driven by a pwl source of the same edges, at tt_27_1v20 on the extracted layout (OOK bench, section Maximum step). Costs are in the budget table. |
| R7 | characterisation sits inside `make` | `make characterise` is its own target and no prerequisite of `all`; CI regenerates only tt_27_1v20 with `make characterise-check` and compares it with the committed tables within 1 % |
| R8 | project tests repeat the sign-off benches at every corner | `tests/test_benches.py` runs each bench once, at tt_27_1v20, for its units; the corners are run by `signoff` only |
| R9 | energy and idle current are not modelled | the energy and idle benches measure both at every corner; the off-current of both lvt devices against W, L and Vds is in `data/characterisation/off_current.csv` at every corner; `asaru_pulse/pulsegen/model.py` models energy per pulse with leakage over the period, and idle current, from those tables; `tests/test_model.py` holds the idle current to a sum by hand |
| R10 | FWHM model misses junction, slope and shielding effects | the rendered netlist and every characterisation deck carry the diffusion areas and perimeters that the kit's generator draws (`tests/test_render.py` checks one case by hand, `tests/test_characterise.py` checks the decks); switching resistance comes from a stage driven by an identical stage, and the delay cell's load from a transient at the real edge rate; `make wiring` fits a capacitance per micron of route of each kind of node to `signoff extract` of the built layout, and the model adds the estimate for its own sizing; `tests/test_wiring.py` holds it against the extracted wiring of six other sizings, and `pulse-post` adds it only on a run of the extracted layout |
| R11 | optimiser rows with no model | the driver's Id(Vgs, Vds, Vsb) is in `data/characterisation/driver_current.csv`, held against a follower into 50 ohm; `asaru_pulse/pulsegen/optimise.py` maps every row of the limits file to a model or to sign-off only and fails on an unknown figure (`tests/test_optimise.py`); the area row is the estimate of `asaru_pulse/pulsegen/area.py`, held to the drawn box in `tests/test_area.py` |
| R12 | nfet_01v8_lvt width floor stated wrongly | `data/characterisation/width_floor.csv` reads 0.42 um for both lvt devices at L = 0.35 um from the kit's bins at every corner, and `tests/test_characterise.py` simulates 0.42 um and fails at 0.415 um; the sizing check uses the same floor, with cases at both widths in `tests/test_render.py` |
| R13 | opening one shunt does not fail the tuning row | the layout draws each delay stage, with its shunt connection, in one procedure, and the `shunt_open` fault opens that connection there; `signoff run` catches it in `spec:tuning_ratio` (1.24 at ss_m40_1v32 in the run that checked the patch) |
| R14 | the corners that set the FWHM window depend on the sizing | the pulse bench's window is sized from the widest predicted 1.2 V pulse over all corners of the limits file, widened by the model's recorded error and three times the model's own mismatch term (`asaru_pulse/pulsegen/window.py`, `tests/test_window.py`, with the wide-cell case whose pulse ends at 10.7 ns at ss_m40_1v08 inside a 15.9 ns window); `make validate` runs ss_m40_1v08 and ff_85_1v32 beside ss_85_1v08, ff_m40_1v32 and tt_27_1v20; the optimiser's margin holds the mismatch term at every corner; the fwhm_mismatch row of `signoff/pulsegen.toml` runs 30 samples at the four extreme corners |
| R15 | the delay-coefficient fault is undone by the optimiser | the `delay_coefficient` fault has no build, so the sizing and window that were built stay and the patched model predicts the block that is simulated; the stage tables hold their correction as characterisation output that never reads the model's coefficient; `tests/test_model.py` applies the patch to a copy and checks that the step term of the predicted FWHM halves and that the FWHM falls by that much |
| R16 | a stored one never reaches the trip at the cold corners | `asaru_pulse/gaincell/retention.py` reports a level whose current changes sign before its trip as not limiting, with the level where it settles (`tests/test_gaincell_retention.py`: a one above vdd, a sign change just before and just past the trip). `benches/retention.sp` runs one transient per stored level, each stopped at its trip with a 1 us maximum step and a ceiling of three times the predicted retention; its post script prints the settling level of a level that does not reach its trip and takes the error on the limiting level only (`tests/test_retention_post.py`). In `signoff run signoff/edram.toml` the one settled at 1.077 V to 1.340 V and never reached its trip, at every corner | |
| R17 | the write_lvt fault voids the pattern runs | the pattern bench reads the array's ports (`q`, `rbl`, the word and bit lines) and two storage nodes labelled `xr7c0_sn` and `xr7c1_sn` on metal1 in the array's top cell; under the `write_lvt` fault every one of the 19 runs gave figures (0 to 80 errors); the pulse bench and the ook bench probe only the block's ports, and the ook bench writes only v(out) and drives in and vctrl from bench parts |
| R18 | the FWHM margin covers mismatch but not the accepted model error | superseded by R26: `make validate` still records the worst FWHM error of the set at each of its corners in `data/model_error.json`, which now chooses the check's corners, and the check on the extracted layout covers the model's error where the margin no longer does |
| R19 | the model reads a runt as a full pulse | `model.trace` gives the swing of each NAND and buffer node before its trailing edge turns it back, and the optimiser holds every one at 97.5 % of the supply at every corner; `make validate` tabulates the model's and the simulated swing node by node (`build/validate/nodes.csv`) and gives each run a verdict at the driver's gate, failing on a runt read as a pulse (`tests/test_validate.py`, with a runt log and each verdict just either side of its bounds); the set holds the box's corners and runt_small_buffer, and its run on the working tree of this change (the document "Model validation", section "Results") gave 21 runts, every one predicted, and no runt read as a pulse |
| R20 | a sizing right by the model misses after extraction | `asaru_pulse/pulsegen/check.py`: `size` simulates its sizing with the wiring estimate at tt_27_1v20 and the four extreme corners at both vctrl settings, corrects the model where a row misses and sizes again, at most three rounds, and keeps the corrections and each round's figures in `sizing.json`; `tests/test_check.py` covers a round with no miss, unequal differences at two corners in both orders, an overshooting correction, the round limit, a runt, and a missing or garbled run. On the default specification and the four specification cases that the model sizes, the first round missed no row |
| R21 | fault builds re-size, so the check sizes around a planted fault | every fault build of `signoff/pulsegen.toml` and `signoff/edram.toml` holds the built sizing as old with `make -o`; `tests/test_fault_builds.py` dry-runs each fault build in a patched copy and finds no size run, and a build without `-o` does size; `signoff run signoff/pulsegen.toml` caught all five faults, `driver_quarter` by the peak at 45 mV and `delay_coefficient` by fwhm_prediction at 46 % to 89 % |
| R22 | width variants cannot span the locked FWHM window | `python3 -m asaru_pulse taps` derives the band of typical widths from the spread over the corners of the tool's own sizing with the optimiser's margins, prints it and refuses a width outside it with the nearest width inside; the window row is never changed (`tests/test_taps.py`: the band by hand, the binding corner in either order, widths just inside and just past each edge, an empty band). The band and the variants are in the document "Width variants" |
| R23 | variants run as `-D` runs of the pulse generator's configuration inherit its faults, paths and cost | each variant is a cell of its own name with its own sizing, netlist, layout, window, benches and build folder under `build/variants/NAME/`, signed off from `signoff/variants.toml`, which includes the locked limits, names every file through `$variant` and carries only the `tap_two_off` fault; `signoff/pulsegen.toml` and its faults are unchanged. CI builds the committed variant sizings and signs each off; the costs are in the document "CI budget" |
| R24 | the check's corrections steer into sizings that fail fwhm_prediction | the check takes the uncorrected model's FWHM error at each simulated corner and setting against the extracted layout and refuses the pair where it exceeds the limits file's fwhm_prediction bound less 1 %; no wiring allowance is taken off, since the extracted layout is what sign-off judges (`tests/test_check.py`, and R29 for the hand-over) |
| R25 | generated views are checked where CI has no run to hold them to | `make all` writes the LEF of the three cells (`make lef`), and a `[[rebuilt]]` entry in each configuration holds `views/*.lef` to them. After both sign-off runs `.ci/run` runs `make views-check`, which writes the Verilog timing files again from the runs just made and fails on a value more than half its printed rounding away, a missing corner or function, or a garbled line (`tests/test_views.py`), then holds the models against ngspice at tt_27_1v20 (the document "Views"). It then runs `make datasheet-check`, which writes both datasheets again from the same runs and fails on a table cell more than half its printed rounding away, a row or table found on one side only, or a garbled record (`tests/test_datasheet.py`) |
| R27 | the check on the rendered netlist is blind to the layout | the resistance part: the wiring estimate carries each device's source, drain and gate resistance and each route's, fitted from `signoff extract` (`asaru_pulse/pulsegen/wiring.py`, `tests/test_wiring.py` recovers known coefficients from a miniature extraction and holds the gate coefficient against the poly sheet resistance), and the rendered netlist and the model both use it (`tests/test_check.py`, `tests/test_model.py`). NAND and buffer devices over 2 um are drawn in two fingers at least (`tests/test_optimise.py`). The R27 sizing is `large_front_large_driver` of the validation set, with two more large-front cases; `make validate` on bdd2e10 with its working tree put the rendered netlist with the estimate within 4.4 % of the extracted layout in FWHM and 1.4 % in peak at ff_m40_1v32 and ss_85_1v08 with both settings, and the model within 15.7 % (the document "Model validation", section "Results"). The check lays out and extracts each round's sizing and simulates the extracted netlist (`asaru_pulse/pulsegen/check.py`, `tests/test_check.py`: a failed extraction stops with its path) |
| R26 | stacked margins refuse specifications that a search signs off | the optimiser's margin is the design margin, 3 % by default, with three times the mismatch term on the fwhm row only; the recorded model error chooses the check's corners and leaves the margins (`tests/test_optimise.py`: the tuning ratio and the peak just past the design margin alone, only the fwhm row takes the spread, a margin below the recorded error is sized) |
| R28 | the check's five corners miss rows that bind elsewhere | each round simulates tt_27_1v20, the four extreme corners and every corner within the recorded error of each row's least slack, and energy per pulse with the energy bench at its own nearest corners (`tests/test_check.py`: the corner choice with unequal slacks in both orders, the energy deck and its correction); on the default specification the check ran the pulse at 18 corners and energy at 4 (the document "Sizing model and optimiser", section "Results on the default specification") |
| R29 | a refusal by the prediction guard ends the search | the guard holds the uncorrected model against the extracted layout within fwhm_prediction less 1 %, and a pair refused by it, still missing a row after the last round or no longer held by the model hands over to the next pair by area (`tests/test_check.py`: the guard at 23.9 % and 24.1 %, the hand-over with unequal areas in both orders) |
| R30 | mismatch decks in every check round take CI past its budget | the check draws only once a round meets every nominal row and the guard, one ngspice run a sample at 5 ps maximum step; its cost on 2 cores is in the document "CI budget" |
| R31 | corners and draws chosen by a model that no margin covers | the draw corners come from the simulated FWHM's slack, and every simulated extreme corner holds three times the larger of the model's term and the sampled sigma over mean, which the next round's sizing then carries (`tests/test_check.py`: acceptance just past the 1 % margin, the three-sigma bound, a drawn copy 0.1 ps outside the window, a wide draw sized again) |
| R32 | a tap one stage off voids the pulse runs | the `tap_two_off` fault draws the delay line two stages short in the netlist and the layout alike, so the NAND takes it at the neighbouring odd tap, and it must fail the typical_width row, whose 5 % tolerance lies far below the step of more than 60 % that the model gives for a tap two stages off (`tests/test_taps.py`); `tests/test_fault_builds.py` dry-runs its build and finds no size or taps run |
| R33 | the check's cases depend on the layout that the resistance repair changes | the R27 sizing's case `tests/cases/check/large_front_large_driver.toml`: the check's own layout, extraction and run at ff_m40_1v32 with vctrl at 0 V give its FWHM within 2 % of `signoff sim` on the same build (239.68 ps), and the case states that the check does not return that sizing and why (`tests/test_check.py`) |
