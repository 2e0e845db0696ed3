# CI budget

CI must finish within 60 minutes on a 2-core machine, and the benches together stay under 45 minutes. The figures below were measured on this project's build machine with every run held to two of its cores by `taskset -c 6,7` (`taskset -c 4,5` for the CI run), on the hand sizing of `data/pulsegen-hand.json` for the three benches and the first `signoff run` row. The `make`, spec and faults, `make test` and `.ci/run` rows are from the CI run on the tool's sizing that `make` now builds. A bench's cost is the whole `signoff sim signoff/pulsegen.toml BENCH` on the extracted netlist, over the 19 corners and, where a row asks for it, 30 mismatch samples.

| Step | Runs | Wall time on 2 cores | CPU time |
|---|---|---|---|
| pulse bench | 19 corners and 30 samples, two 4 ns transients each | 93 s | 176 s |
| energy bench | 19 corners, two 1 us transients each | 53 s | 96 s |
| idle bench | 19 corners, four operating points each | 2 s | 2 s |
| ook bench | 19 corners, two 9 us transients each with the modulator in `d_cosim`, and the post script | 181 s | 335 s |
| `signoff run signoff/pulsegen.toml` | DRC, LVS, extraction, the three benches and two faults | 230 s | 371 s |
| `make` | size (291 model evaluations), render and lay out | about 21 s, of which size 20 s | |
| `make ook` | `ngspice vlnggen` of the modulator, Verilator and g++ on one core | 16 s | 16 s |
| spec and faults of `signoff run signoff/pulsegen.toml` | the three benches with the post script, and five faults | 246 s and 306 s | |
| `signoff run signoff/edram.toml` | lock only, nothing built yet | under 1 s | |
| `make characterise-check WORKERS=2` | tt_27_1v20, 11 decks, compared with the committed tables | 39 s | 65 s |
| `make test` | pytest, with the second methods of the characterisation at tt_27_1v20 | 81 s | |
| `make validate-short WORKERS=2` | the default sizing and three_one_small_driver laid out, extracted and run at tt_27_1v20 and ss_85_1v08, 8 runs | 76 s | 139 s |
| `.ci/run` on a fresh clone, empty HOME | install, build, typical characterisation, tests, both sign-off runs | 681 s | 1078 s |

The ook bench row is `taskset -c 4,5 signoff sim signoff/pulsegen.toml ook` on the extracted layout of the tool's sizing that `make` builds now, on a build machine shared with other jobs. The slower of two runs is given. The other, before the deck's `save v(out)` line was added and with a load average of 5 to 7 on the 8 cores, took 146 s and 275 s of CPU time, with the same figures. A corner takes 14 s to 18 s of CPU time. The `make ook` row is the rebuild that `make` runs when `rtl/ook_modulator.v` is newer than the library, and `make clean all` in `.ci/run` always runs it. The ook bench, `make ook` and the two ook tests of `tests/test_benches.py` (about 20 s) are not yet in the `signoff run`, spec and faults, `make test` and `.ci/run` rows, which were not measured again.

No bench sets `minutes`, so each run has the default time-out of `signoff`. The pulse bench holds a 1 ps maximum step over its window, which was 4 ns when the costs above were measured and now follows the sizing (4.68 ns for the tool sizing that `make` builds, whose cost has not been measured again), and the energy bench a 0.2 ns maximum step over its 1 us period, where the error control shortens the step through each pulse. Over the first 10 ns of the period the 0.2 ns limit gave a supply charge within 0.8 % of a run with a 1 ps limit, at tt_27_1v20. The ook bench states a 2 ns maximum step over its 9 us frame, so each vctrl setting holds about 4,900 time points at a corner. A 0.2 ns step gave about 45,000 time points and took 150 s for both settings at tt_27_1v20, against 26 s with 2 ns, in one ngspice run of `asaru_pulse.spice.run_deck` each.

`make characterise WORKERS=5`, all 19 corners (209 decks), took 4 min 30 s on five cores. It is not part of CI.

The `make validate-short` row was measured with two workers and without `taskset`, and the `.ci/run` row predates it. `make validate WORKERS=3`, eight sizings at five corners (80 runs), took 18 min 58 s and 52 min of CPU time. It is not part of CI.
