# asaru-pulse

asaru-pulse sizes the front end of a battery-free UWB vital-sign tag on SKY130. It takes a pulse specification and returns the smallest-area sizing on nfet_01v8_lvt and pfet_01v8_lvt at the 1.2 V rail of the tag's LDO. The sizing drives a rendered SPICE netlist and a Magic layout, and each block is signed off against its locked limits file in `signoff/`.

The first block is an impulse-radio pulse generator. A rising edge at `in` reaches a NAND directly and through a delay line of inverters, each loaded by a MOS capacitor behind a shunt gated by `vctrl`. The NAND's short low pulse is buffered by a tapered inverter chain onto the gate of an nMOS source follower, which drives the 50 ohm load of the off-chip filter and antenna. The second block is a gain-cell eDRAM frame buffer. Its 2T cell is characterised and sized by the tool, as `doc/gaincell.md` describes, and its array is not built yet.

## Set-up

On a machine with ngspice, Magic, netgen, KLayout, tcllib, the sky130A kit under `$PDK_ROOT` and `signoff` on the PATH, from the project root:

    python3 -m pip install jinja2 numpy scipy scikit-rf && make signoff
    python3 -m pip install jinja2 numpy scipy scikit-rf pytest && make test

The first sizes the pulse generator for its default specification, builds its netlist and layout and signs it off. The second runs the tests. `bash .ci/run` does both and runs every configuration.

The tool runs from the tree as `PYTHONPATH=. python3 -m asaru_pulse`, never from an installed copy, and it refuses to run when the package it imports lies outside the project root.

## Sign-off

The project needs `signoff`, the sign-off command of this machine. `signoff run signoff/pulsegen.toml` runs DRC, LVS, extraction, the specification's benches on the extracted netlist at every corner, and the faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which names each figure not met yet and each part of the specification that is not built.

## Flow

| Step | Command | Writes |
|---|---|---|
| characterise | `make characterise` (never part of `make`) | `data/characterisation/*.csv` |
| size | `python3 -m asaru_pulse size signoff/pulsegen.limits.toml` | `build/pulsegen/sizing.json` and a table on the terminal |
| render | `python3 -m asaru_pulse render build/pulsegen/sizing.json` | `build/pulsegen/pulsegen.spice`, `build/pulsegen/pulsegen.sch` |
| window | `python3 -m asaru_pulse window build/pulsegen/sizing.json` | `build/pulsegen/pulse_window.spice`, the pulse bench's stop time for this sizing |
| lay out | `make layout` (Magic, `layout/pulsegen.tcl`) | `build/gds/pulsegen.gds` |
| wiring | `make wiring` | `data/wiring.json`, the capacitance per micron of route of each kind of node, from the layout just built |
| sign off | `signoff run signoff/pulsegen.toml` | `build/signoff/pulsegen/report.json` |
| validate | `make validate` (never part of `make`) | `build/validate/report.md`, `build/validate/nodes.csv`, `data/model_error.json` |
| characterise the gain cell | `make characterise-gaincell` (never part of `make`) | `data/characterisation/gaincell_*.csv` |
| size the gain cell | `python3 -m asaru_pulse size signoff/edram.limits.toml`, or `make gaincell` | `build/gaincell/sizing.json` and a table on the terminal |

`make` runs size, render, window and lay out from the committed tables. `make SIZING=data/pulsegen-hand.json` builds the hand sizing of `doc/hand-sizing.md` instead. The model and the optimiser are described in `doc/model.md`, the characterisation in `doc/characterisation.md`, and the model's validation against ngspice in `doc/validation.md`.

## Pulse generator ports

| Port | Direction | Description |
|---|---|---|
| in | input | data edges from the OOK modulator, 1.2 V logic; each rising edge gives one pulse |
| vctrl | input | pulse-width control, 0 V (narrow) to 1.2 V (wide) |
| out | output | source of the driver, to the 50 ohm load to ground |
| vdd | supply | 1.2 V from the LDO |
| vss | supply | ground |

## Benches

| Bench | Prints |
|---|---|
| `benches/pulse.sp` | fwhm0_ps, tuning_ratio and peak_mv, with vctrl at 0 V and at 1.2 V, and rest1_mv, the output at the end of the window; its post script prints fwhm_error_pct, wiring_ff (the wiring it added, 0 on a schematic run) and band_share (through the 3 GHz to 10 GHz filter model of `asaru_pulse/spectrum.py`) |
| `benches/energy.sp` | energy_pj over one 1 us period holding one pulse, the higher of the two vctrl settings |
| `benches/idle.sp` | idle_ua, the highest supply current of the four rest states of in and vctrl |

The benches hold vctrl at 1.2 V for its high setting at every corner, as the specification states it, and not at the corner's supply. The pulse bench's window follows the sizing and is described in `doc/model.md`.
