# Delay-cell shunt

Each delay stage hides or shows its MOS capacitor through a shunt nMOS gated by `vctrl`. The tool draws the shunt as nfet_01v8_lvt at L = 0.35 um by default. `python3 -m asaru_pulse size LIMITS --shunt nvt` sizes the pulse generator with the native nfet_03v3_nvt instead, at its least L of 0.5 um. The model reads that shunt through stage tables of its own, and the layout draws it with the kit's generator inside a thick-oxide region. This document compares the two shunts on the default specification, each sized by the tool, laid out and signed off.

## The devices

Both shunts are characterised at every corner at the widths of the delay cell's tables (`shunt` and `nvt_stage_delay` in the device characterisation document, where the second methods are listed). At W = 1 um:

| Quantity | lvt, L = 0.35 um | nvt, L = 0.5 um |
|---|---|---|
| on-resistance, gate at 1.2 V, tt_27_1v20 | 2492 ohm | 2087 ohm |
| leakage, gate at 0 V, vdd across, over the 19 corners | 1.1 pA to 34 pA | 7.0 uA (ss_m40_1v08) to 39.2 uA (ff_85_1v32) |
| gate capacitance, tt_27_1v20 | 2.18 fF | 1.67 fF |
| junction capacitance per terminal, tt_27_1v20 | 0.69 fF | 0.76 fF |

The native device has a threshold near zero. With vctrl at 0 V it still conducts tens of microamps, so the capacitor is never hidden and the narrow pulse carries part of its load. With vctrl at 1.2 V it passes the capacitor up to nearly the full rail, where the lvt shunt stops about a threshold below vctrl. The native shunt therefore stores more charge behind each stage and widens the pulse more.

## The native-shunt variant

`make nvt-size` ran `size signoff/pulsegen.limits.toml --shunt nvt --variant nvt` with the check on the extracted layout and wrote `data/shunt/nvt.json`. The model-only step held three delay stages with three buffer stages at 315.9 um2, and the check accepted that sizing in its first round with no row missed. The delay inverters are 0.76 um and 1.45 um, the shunt 0.92 um at L = 0.5 um, the capacitor 1.64 um square, the NAND's nMOS 1.64 um, the buffer's nMOS 1.16 um, 2.74 um and 6.46 um, and the driver 40.5 um in 9 fingers. Its draws of 30 samples gave 188.6 ps to 226.7 ps at ff_m40_1v32 and 459.4 ps to 587.3 ps at ss_85_1v08.

The layout places each shunt's thick-oxide region 0.18 um from the inverter's diffusion and 0.7 um from the n-well, as the sizing model document describes under the area estimate. On this sizing the drawn box is 315.86 um2, and the estimate is 315.86 um2.

`make nvt` builds the committed sizing into `build/nvt/`, and `signoff/nvt.toml` signs it off. It includes the locked limits, names the variant's layout, netlist, pulse bench, window, sizing and schematic, and adds the pulse generator's mismatch row. The locked area row names the cell `pulsegen`, so the variant keeps that name, as the width variants do. Its one fault, `shunt_lvt`, renders and draws the shunts as nfet_01v8_lvt at the variant's sizes while the model still predicts the native shunt. LVS matches and fwhm_prediction must fail.

## Comparison

From `signoff run signoff/pulsegen.toml -j 3` and `signoff run signoff/nvt.toml -j 4`, both SIGNOFF PASS on the working tree of the commit that adds this document. Each corner's figures are in `doc/shunt/corners.md`, which `make study` generates from these two runs and `make study-check` holds to the runs that CI makes.

| Row | lvt shunt (default sizing) | nvt shunt (variant) | Limit |
|---|---|---|---|
| fwhm, vctrl 0 V | 220.3 ps (ff_m40_1v32) to 537.6 ps (ss_85_1v08) | 209.9 ps to 529.0 ps, at the same corners | 150 ps to 700 ps |
| FWHM at vctrl 1.2 V | 371.9 ps to 1153.7 ps | 623.4 ps to 1572.3 ps | none |
| tuning_ratio | 1.627 (tt_85_1v32) to 2.146 | 2.623 (ff_85_1v32) to 3.494 | at least 1.5 |
| peak | 117.2 mV (ss_85_1v08) | 116.6 mV (ss_85_1v08) | at least 100 mV |
| energy | 7.56 pJ (ff_85_1v32) | 9.20 pJ (ff_85_1v32) | at most 20 pJ |
| idle_current, tt_27_1v20 | 0.029 uA | 0.030 uA | at most 2 uA |
| area | 308.1 um2 | 315.9 um2 | at most 6000 um2 |
| fwhm_prediction | 8.4 % to 14.3 % (ss_m40_1v08) | 6.0 % to 18.0 % (ss_m40_1v20) | at most 25 % |
| ook | 0 bit errors | 0 bit errors | 0 |
| fwhm_spread, tt_27_1v20 | 0.041 | 0.047 | at most 0.10 (stretch) |
| band_share, tt_27_1v20 | 0.829 | 0.809 | none (stretch) |
| fwhm_mismatch | 206.2 ps to 591.6 ps | 188.6 ps to 587.3 ps | 150 ps to 700 ps on every sample |
| faults | five caught | `shunt_lvt` caught, fwhm_prediction at 38.8 % to 74.4 % at all 19 corners | |

The native shunt more than doubles the tuning range. The lvt shunt's ratio falls with the supply (1.63 at 1.32 V against 2.1 at 1.08 V), because its capacitor charges only to about vctrl less a threshold while the stage swings to vdd. The native shunt's ratio stays at 2.6 or more at every corner. The wider 1.2 V pulse costs energy, 22 % more at ff_85_1v32, since each stage charges its capacitor to nearly the rail. Both sizings hold every locked row, and the native one is 2.5 % larger.

## Default shunt

The tool keeps nfet_01v8_lvt as its default shunt. On the default specification it gives the smaller sizing, which is what the tool is asked for, and its tuning ratio of at least 1.63 already holds the specification's 1.5. The native shunt brings a 3.3 V thick-oxide device and its layers into a block otherwise built of 1.2 V lvt devices. It also makes the narrow pulse depend on a leakage that spans a factor of 5.6 over the corners, and the model reads that pulse less closely (18.0 % against 14.3 % at worst, against a bound of 25 %). A designer who needs a wider tuning range asks for it with `--shunt nvt`, or with `--shunt any`, which searches each pair of stage counts with each shunt and checks the candidates on their extracted layouts in order of area, so that it returns the native shunt only where its sizing is the smaller one that holds.

The choice depends on the specification. The model-only step of `size --no-check` on the project's specification cases of `tests/cases/specs/`, with each shunt, gave these areas. None of them was checked by simulation or signed off with the native shunt.

| Specification | lvt shunt | nvt shunt |
|---|---|---|
| default (the locked limits) | 308.1 um2 | 315.9 um2 |
| high_tuning | 405.2 um2 | 318.2 um2 |
| high_peak_high_tuning | 533.4 um2 | 420.2 um2 |
| narrow_high_peak | refused (peak, reach) | 385.3 um2 |
| narrow_window | 329.3 um2 | 321.3 um2 |
| high_peak | 422.0 um2 | 420.2 um2 |
| wide_window | 290.7 um2 | 291.2 um2 |
| low_peak | 238.4 um2 | 243.5 um2 |
| low_energy, wide_window_low_energy | refused | refused |

Where the tuning ratio binds, the native shunt reaches it with a smaller capacitor, and the sizing is about a fifth smaller. `size tests/cases/specs/high_tuning.toml --shunt nvt --workers 3`, with the check, accepted the native sizing of 318.2 um2 in its first round with no row missed (its draws 193.9 ps to 218.9 ps at ff_m40_1v32 and 477.0 ps to 561.2 ps at ss_85_1v08). It was not signed off. The lvt sizing of that case was signed off at 397.7 um2 in the run that the validation document's section on the specification cases names.

## Open items

- `--shunt any` was run on the extracted layout for one specification only. `size tests/cases/specs/high_tuning.toml --shunt any --workers 3` searched every pair with both shunts, found three stages with three buffers feasible with each (405.2 um2 lvt, 318.2 um2 nvt), checked the native one first and accepted it in its first round with the same draws as the `--shunt nvt` run above, in 5.1 minutes on three cores. Its other paths, where the smaller sizing misses in the check and the next is tried, were run only by the tests, on the model (`tests/test_optimise.py`) and on a scripted check (`tests/test_check.py`).
- The wiring estimate still places the native shunt as the lvt one, 0.055 um closer to the inverter and without its drop in the row, which moves its route lengths by less than 0.1 um a stage.
- The variant has no LEF, Verilog model or datasheet of its own.
