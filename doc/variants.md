# Width variants

A tag family takes pulse generators of different typical widths from one design. `python3 -m asaru_pulse taps signoff/pulsegen.limits.toml --widths W1 W2 ...` takes typical FWHMs at vctrl = 0 V and tt_27_1v20, and sizes for each a variant whose NAND takes the delay line at the odd tap that gives it, under every row of the locked limits at every corner. Each variant is drawn by the same procedures as the pulse generator and signed off from `signoff/variants.toml`.

## Band

The devices set the FWHM's spread over the corners whatever the tap, so only a band of typical widths can hold the locked window of 150 ps to 700 ps at every corner. The command sizes the default specification by the model, takes the ratio of each corner's FWHM to the typical one, and scales the window's bounds by it with the optimiser's margins at that corner (3 % and three times the mismatch term). The band is the greatest of the lower bounds and the least of the upper ones. A width outside it is refused with the nearest width inside, and the window is never changed.

On the committed tables the tool's sizing runs at 0.65 to 1.54 times its typical FWHM over the corners, and the band is 257.4 ps (set at ff_m40_1v32) to 385.1 ps (set at ss_85_1v08). `taps --widths 200 290 400 --no-check` refused 200 ps with the nearest width of 258 ps and 400 ps with 385 ps.

## Sizing a variant

Inside the band, the command writes the locked limits with one more row, typical_width, which holds the FWHM at tt_27_1v20 within 5 % of the width asked for, and sizes it with the size command and its check on the extracted layout. The row is held at nominal, with the design margin and no mismatch term, and the check holds it at tt_27_1v20 only and not on the draws. The sizing names the variant (`w` and the width in ps), carries the width and the tolerance, and the model's typical FWHM with the delay line two stages shorter and two longer. The command refuses a variant whose step to a neighbouring odd tap is not larger than the tolerance, so that the tap fault below is always caught.

The band bounds what the window allows, not what the devices reach. With three delay stages the model reaches no typical width below about 310 ps with every node's swing held at 97.5 % of the supply, so 290 ps inside the band was refused by the model-only step (peak, reach and typical_width). A width that the model holds can still be refused by the check: 360 ps was sized, corrected twice and then held by the model at no sizing in its third round.

| Width asked | Result | Rounds of the check | Typical FWHM on the extracted layout | Area |
|---|---|---|---|---|
| 200 ps, 400 ps | refused, outside the band | | | |
| 290 ps | refused by the model: peak, reach, typical_width | | | |
| 310 ps | sized, shipped as w310 | 3 | 306.2 ps | 346.3 um2 |
| 325 ps | sized, shipped as w325 | 3 | 324.9 ps | 348.4 um2 |
| 345 ps | sized, not shipped | 2 | 346.0 ps | 312.2 um2 |
| 360 ps | refused by the check in round 3 | 3 | | |

The default sizing, at 344.7 ps and 308.1 um2, sits where the area is least, so a narrower pulse costs area: its delay cells are sized up (0.8 um inverters and a 2.68 um capacitor for w325 against 0.66 um and 1.44 um) to hold the tuning ratio with a faster line. w345 came within 4 um2 of the default and is not shipped.

## Build and sign-off

The variants' sizings are committed in `data/variants/NAME.json`, written by `make variants-size` (`taps` with `VARIANT_WIDTHS`). Each names the command that wrote it. `make variants` builds every committed sizing into `build/variants/NAME/`: its netlist and schematic, the pulse bench's window for its sizing, the pulse bench reading that window, and its layout. CI builds and signs off the committed sizings and does not size them again, since the checked sizing of a variant took 10 to 15 minutes on three cores.

The locked area row names the cell `pulsegen`, so every variant keeps that name in its own files. A design that holds two variants renames them at the level above.

`signoff/variants.toml` includes the locked limits and names every file through `$variant`: the cell's layout and netlist, the pulse bench, its window and the post script's sizing and schematic. The energy, idle and OOK benches are the pulse generator's own. It adds the typical_width row, the FWHM's error against the variant's width at tt_27_1v20 (`pulse.typical_width_error_pct`, printed by the pulse bench's post script) within 5 %, and the mismatch row of the pulse generator's configuration. Its only fault is `tap_two_off`, which draws the delay line two stages short in the netlist, the schematic and the layout alike, so that the NAND takes it at the neighbouring odd tap and LVS still matches. A tap one stage off would give an even number of inversions and a pulse that never ends in the bench's window, so its runs would be void (design review R32). The pulse generator's own configuration, files and faults are unchanged (design review R23).

`signoff run signoff/variants.toml -D variant=NAME` on the committed sizings:

| Row | w310 | w325 | Default sizing | Limit |
|---|---|---|---|---|
| typical_width | 306.2 ps, 1.22 % from 310 ps | 324.9 ps, 0.02 % from 325 ps | 344.1 ps | within 5 % |
| fwhm | 198 ps (ff_m40_1v32) to 469 ps | 214 ps (ff_m40_1v32) to 493 ps | 220 ps to 538 ps | 150 ps to 700 ps |
| tuning_ratio | 1.84 (ss_85_1v32) | 1.84 (ss_85_1v32) | 1.63 (tt_85_1v32) | at least 1.5 |
| peak | 115 mV (ss_85_1v08) | 117 mV (ss_85_1v08) | 117 mV | at least 100 mV |
| energy | 8.01 pJ (ff_85_1v32) | 8.16 pJ (ff_85_1v32) | 7.56 pJ | at most 20 pJ |
| area | 346.3 um2 | 348.4 um2 | 308.1 um2 | at most 6000 um2 |
| fwhm_prediction | 12.1 % to 20.6 % (ff_m40_1v20) | 7.9 % to 16.8 % (ff_m40_1v08) | 8.4 % to 14.3 % | at most 25 % |
| fwhm_mismatch | 179 ps (ff_m40_1v32) to 546 ps | 201 ps (ff_m40_1v32) to 528 ps | 206 ps to 592 ps | 150 ps to 700 ps on every sample |
| fwhm_spread | 0.045 | 0.030 | 0.041 | at most 0.10 (stretch) |
| tap_two_off | caught, typical_width at 93.5 % | caught, at 93.8 % | | must fail typical_width |

Both variants and the default sizing ended SIGNOFF PASS in runs on the working tree of the commit that adds this document, w325 on two cores, w310 with `-j 2` and the default with `-j 3`. The variants' OOK rows and idle current are met as the default's are. Their wider tuning ratio comes from the larger capacitor behind a faster line. The model reads them wider than the extracted layout, by up to 20.6 % on w310, closer to the fwhm_prediction bound than on the default sizing.

## Open items

- The band is taken from the spread of the default sizing. A variant's own spread differs a little, so a width near the band's edge may still be refused by the size command.
- The reachable widths, about 306 ps to 346 ps on the extracted layout, are a third of the band. For 310 ps, 325 ps, 345 ps and 360 ps the model-only step held no line of five delay stages (least slack -1.3 % to -3.7 % with three buffers), so every variant has three.
- The variants have no LEF or Verilog view of their own, and no datasheet.
