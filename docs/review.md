# Design-review findings

The design review of the plan lists thirteen findings, R1 to R13. The table gives, for each, the test or run that covers it now, or the step of the plan where it will be covered. A finding with a planned step is not covered yet.

| Id | Finding | Covered by |
|---|---|---|
| R1 | fault patches never reach the running tool | `tests/test_tree.py`: the tool refuses to run from a copy of the package outside the project root, and runs from the tree. The Makefile runs `python3 -m asaru_pulse` with `PYTHONPATH=.`, and `.ci/run` installs only the dependencies. The test that applies `delay_coefficient` to a copy comes with the sizing model. |
| R2 | retention model has the wrong leakage form | planned with the gain cell: hold leakage at the cell's bias, gmin set equally in decks and `[spice]` |
| R3 | a zero cannot be written through the hvt write device | planned with the gain cell: stored levels characterised at every corner before sizing |
| R4 | without an array layout the eDRAM rows cannot clear | planned: the cell and the 8x8 array are laid out in one step; `edram:spec:pattern` stays pending |
| R5 | the lvt write-device fault cannot simulate below L = 0.35 um | planned with the gain cell: write device at L of 0.35 um or more, and a test that simulates the patched netlist |
| R6 | long benches have no step limit | `tests/test_benches.py` fails any `tran` in `benches/` without a maximum step. Costs are in the budget table. |
| R7 | characterisation sits inside `make` | planned with characterisation: its own target, never a prerequisite of `make` |
| R8 | project tests repeat the sign-off benches at every corner | `tests/test_benches.py` runs each bench once, at tt_27_1v20, for its units; the corners are run by `signoff` only |
| R9 | energy and idle current are not modelled | the energy and idle benches measure both at every corner now; the model and the lvt off-current characterisation are planned |
| R10 | FWHM model misses junction, slope and shielding effects | the rendered netlist carries the diffusion areas and perimeters that the kit's generator draws (`tests/test_render.py` checks one case by hand); the characterisation and the wiring estimate are planned |
| R11 | optimiser rows with no model | planned with the optimiser |
| R12 | nfet_01v8_lvt width floor stated wrongly | the sizing check takes 0.42 um as the floor of both devices, with cases at 0.415 um and at 0.42 um in `tests/test_render.py`; the floor from the model bins is planned with characterisation |
| R13 | opening one shunt does not fail the tuning row | the layout draws each delay stage, with its shunt connection, in one procedure; the `shunt_open` fault is planned |
