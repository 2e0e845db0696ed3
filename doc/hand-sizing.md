# Hand sizing of the pulse generator

The first cut of the pulse generator is sized by hand from equations (1) to (3) of "Ultra Wide Band transmitter design for a vital sign monitoring passive tag" (section II), with textbook device values, and then adjusted on the schematic over the 19 corners of the specification. The result is `data/pulsegen-hand.json`. `make` now builds the optimiser's sizing, and `make SIZING=data/pulsegen-hand.json` builds this one.

## Device values

These are generic textbook values for a 4 nm oxide process, not taken from the kit. The tool replaces them with characterised values.

| Quantity | Value |
|---|---|
| mobility ratio mu_n / mu_p | 2 |
| nMOS switching resistance, W = L | 12.5 kohm |
| pMOS switching resistance, W = L | 25 kohm |
| gate capacitance | 8.5 fF/um2 |
| diffusion capacitance | 1 fF per um of width |
| nMOS mu Cox | 250 uA/V2 |

## Ratio

Equation (1) gives (W/L)n / (W/L)p = mu_p / mu_n = 1/2, so every inverter has Wp = 2 Wn at equal L. In the NAND the two nMOS devices are in series and the two pMOS devices in parallel, so both are drawn at twice the width of an inverter with Wn = 0.63 um, which gives 1.26 um for each.

## Delay line

The line has three stages, the fewest that give an odd number of inversions and a useful range, each with Wn = 0.6 um and Wp = 1.2 um at L = 0.35 um. With A = 1, equation (3) reads 0.7 N (Rn + Rp)(Cout + Cin). With Rn = Rp = 7.3 kohm, Cin = 5.4 fF (the next stage's gates) and Cout = 2.6 fF (both drains and the shunt's drain), the sum of the rising and falling delays of three stages is 0.7 x 3 x 14.6 kohm x 8.0 fF = 245 ps, and one edge takes 122 ps. This is the width of the NAND's output pulse at Vctrl = 0 V.

The capacitor of each stage is an nMOS gate of 2.5 um by 2.5 um (53 fF by the table above), behind a shunt of W = 0.84 um and L = 0.35 um. Equation (3) with the whole capacitor on each node would give seven times the delay at Vctrl = 1.2 V. The shunt passes the node only up to about Vctrl - Vth, and the capacitor is in inversion only above its threshold, so it loads a part of the swing through the shunt's resistance. The hand equations can't give the tuning ratio, and it was set by simulation.

## Buffer and driver

The driver must hold 100 mV across 50 ohm, so 2 mA. At ss_85_1v08 the follower's gate reaches 1.08 V with its source near 0.1 V, and with a threshold of about 0.55 V the overdrive is 0.43 V. The square law with the value above gives 0.5 x 250 uA/V2 x (40 / 0.35) x 0.43^2 = 2.6 mA, or 132 mV, for W = 40 um at L = 0.35 um.

The buffer drives the driver's gate, 8.5 fF/um2 x 0.35 um x 40 um = 119 fF, from a first stage of 1.26 um and 2.52 um (11.2 fF). It needs an odd number of stages so that the NAND's negative pulse reaches the driver as a positive one. With N = 3, equation (2) gives A = (119 / 11.2)^(1/3) = 2.2, so the stages have 3.78 um, 8.4 um and 18.6 um of total width (Wn of 1.26 um, 2.8 um and 6.2 um). Applied stage by stage, equation (3) gives about 140 ps for the rising and falling delays of each stage.

## Adjustment by simulation

The sizes were adjusted with `signoff sim signoff/pulsegen.toml pulse --samples 0` and the same for `energy`, over the 19 corners, first on the rendered netlist (`--schematic`) and then on the extracted one.

On the schematic, a delay line of Wn = 0.42 um at L = 0.35 um gave a NAND pulse too short at the fast corners to switch the buffer fully, and the pulse at the load collapsed (peak 7 mV at ff_85_1v08 at L = 0.40 um). At L = 0.38 um the schematic met every row, with a FWHM of 217 ps to 570 ps. The extracted layout adds about 1.6 fF of wiring to each delay node, which these weak inverters feel strongly, and its FWHM reached 815 ps at ss_85_1v08. The delay inverters were then widened to 0.6 um and 1.2 um at L = 0.35 um, so that the wiring is a smaller share of each node, and the shunt was widened to 0.84 um to restore the tuning ratio, which had fallen to 1.57 at ss_85_1v32 with a 0.42 um shunt. The figures below are from `signoff run signoff/pulsegen.toml` on the layout of this sizing, at the 19 corners on the extracted netlist.

| Row | Least | Greatest | Limit |
|---|---|---|---|
| fwhm | 241 ps (ff_m40_1v32) | 553 ps (ss_85_1v08) | 150 ps to 700 ps |
| tuning_ratio | 2.10 (ss_85_1v32) | 3.52 | at least 1.5 |
| peak | 118 mV (ss_85_1v08) | 241 mV | at least 100 mV |
| energy | 3.6 pJ | 7.8 pJ (ff_85_1v32) | at most 20 pJ |
| idle_current | 0.023 uA at tt_27_1v20 | | at most 2 uA |
| area | 387 um2 | | at most 6000 um2 |
| fwhm_spread | 0.028 at tt_27_1v20, 30 samples | | at most 0.10 (stretch) |

The hand estimate of the line's edge delay, 122 ps, is about a third of the 360 ps FWHM that the extracted block shows at tt_27_1v20. The textbook resistances suit a larger overdrive than the lvt devices have at 1.2 V, which is why the tool sizes from characterised devices.
