# Device characterisation

`make characterise` runs `python3 -m asaru_pulse characterise`, which simulates the devices of the pulse generator with the kit's models at each corner of `signoff/pulsegen.limits.toml` and writes the tables in `data/characterisation/`. The same command with `--limits signoff/edram.limits.toml` characterises the gain cell instead, into the `gaincell_*` tables of the same folder, which the gain-cell document describes in its section Characterisation. The tables are committed and the build reads them. Characterisation is never a prerequisite of `make`. CI regenerates tt_27_1v20 with `make characterise-check` and fails when any row is missing or differs from the committed one by more than 1 %.

The device decks that both blocks share (switching resistance, capacitance, off-current, the hvt leakage and the width floor) are in `asaru_pulse/characterise.py`. The pulse generator's own, the driver, the delay cell's capacitor, the mismatch and the stage tables, are in `asaru_pulse/pulsegen/characterise.py` with their decks in `asaru_pulse/pulsegen/decks/`, as the gain cell's are in `asaru_pulse/gaincell/`. `--tables NAME ...` remakes only the named tables of the first phase at every chosen corner and leaves the others as they are.

The characterisation runs in two phases. The first gives the device tables. Each of its decks is one corner, one device and one quantity, with the W and L sweep inside it (`alterparam` and `reset`). The second gives the stage tables, whose decks hold one copy of a stage for each point of the table, and which are normalised by each stage's R C from the first phase's tables. Each runs in its own folder under `build/runs/characterise/`, with one ngspice thread, `.option gmin=1e-12 seed=1`, the kit's `hsa` compatibility mode and a stated maximum step. Devices carry the diffusion areas and perimeters that the layout generator draws. A run that fails, prints no value or prints a non-finite value stops the characterisation with the deck's path. `--workers` sets the pool size and `--corners` a subset.

## Tables

| Table | Quantity | Unit | Method |
|---|---|---|---|
| switching_resistance | switching resistance per um, nfet and pfet lvt | ohm um | t50 of a stage driven by an identical stage, at two loads, from the slope |
| capacitance | gate and drain capacitance per um | fF/um | charge over a 0 to vdd step, the drain with the gate off |
| capacitance | c_cap, gate capacitance of the square MOS capacitor of the delay cell (1, 2.5 and 5 um sides) | fF/um2 | charge over a 0 to vdd gate step |
| off_current | off-current against W, L and Vds | A | DC with the gate at the source |
| driver_current | driver Id(Vgs, Vds, Vsb) of nfet_01v8_lvt at L = 0.35 um | A/um | DC grid |
| stage_delay | excess, a stage's t50 over its R C less 0.7, and slew, its 20 % to 80 % output slew over R C | | transient of the stage driven by a straight ramp into a plain load, or by an identical stage (line) |
| stage_delay | dwell, the share of vdd where a delay stage's falling output dwells | | the same runs, three times its 80 % to 50 % time after its 50 % point |
| mismatch | t50_sigma, sigma over mean of an inverter's t50 (nMOS 1 um, pMOS 2 um, L = 0.35 um, 12 fF/um) over 40 copies on a 50 ps input edge, each a sample of the kit's mismatch; slew_sigma, the sigma per second of 20 % to 80 % input slew that 40 more copies on a 1 ns edge add in quadrature | | transient with the kit's `_mm` section, fixed seed |
| hvt_leakage | off-current of pfet_01v8_hvt against Vds at W = 0.42 um and 4 um, split into a gmin junction term and a channel term per um | A | DC, gmin stated in the deck |
| width_floor | least W of the model bins that cover L = 0.35 um | um | read from the kit's model files |
| shunt | r_on, i_leak, c_gate and c_junction of the delay cell's shunt, nfet_01v8_lvt at L = 0.35 um and nfet_03v3_nvt at L = 0.5 um (its least), W = 0.42, 1 and 2.5 um | ohm, A, fF | r_on by DC with the gate at 1.2 V and 50 mV across; i_leak by DC with the gate at 0 V and vdd across, as the capacitor's side is discharged while the stage output is high; c_gate from the charge over a 0 to 1.2 V gate step; c_junction from the charge over a 0 to vdd step of drain and source together, halved, so that no current crosses the channel |
| nvt_stage_delay | the delay and line tables of stage_delay with the native shunt in every delay cell | | as stage_delay |

W runs over 0.42, 0.7, 1, 2, 4, 6 and 8 um (one width in each width bin of the kit) and L over 0.35, 0.5 and 1.0 um.

The stage tables are characterised at L = 0.35 um, with the pMOS at twice the nMOS (a NAND's pMOS at the nMOS, since its series nMOS pair is twice an inverter's). R is the switching resistance of the device that drives the edge and C the node's capacitance, as the sizing model computes them. The input slew axis x is the input's 20 % to 80 % time over the R C of the plain node (without the MOS capacitor), and the load is given per micron of nMOS width.

| Stage | Edges | Axes |
|---|---|---|
| inverter | rise, fall | nMOS 0.42, 1 and 4 um; load 3, 12 and 48 fF/um; x 0.1, 0.3, 1, 3 and 8 |
| nand | fall (upper nMOS driven); rise (lower nMOS and its pMOS driven, input ramping to a floor of 0 %, 15 % or 30 % of vdd) | nMOS 0.84, 2 and 5 um; load and x as the inverter |
| delay | fall, at vctrl 0 V and 1.2 V | nMOS 0.42, 1 and 2 um; shunt 0.42, 1 and 2.5 um; capacitor side 1, 2.5 and 5 um; load 3 and 12 fF/um; x 0.1, 0.2, 0.4, 1 and 2.5 |
| line, a delay stage driven by an identical one whose input is a 50 ps ramp | rise, fall, at vctrl 0 V and 1.2 V | the delay stage's sizes; load beyond the next stage's gates 0.3, 3 and 15 fF/um |

The front stage of a line carries 3 fF per um of nMOS width beyond the measured stage's gates, about the wiring of a delay node.

The tables of the native shunt (`nvt_stage_delay`) hold the same grid with the shunt at L = 0.5 um, and the model reads them for a sizing whose shunt is `nvt`. With vctrl low such a stage's plain node carries the shunt's `c_junction` from the shunt table in place of the lvt drain capacitance. `--tables shunt nvt_stage_delay` remakes both at every chosen corner and normalises the stage tables by the committed device tables.

## Values at three corners

From `make characterise WORKERS=7`, which wrote the committed tables, and for the shunt from `characterise --tables shunt nvt_stage_delay --workers 4`. The stage figures are the tables read through the sizing model at the point named.

| Quantity | tt_27_1v20 | ss_85_1v08 | ff_m40_1v32 |
|---|---|---|---|
| switching resistance, nfet, W = 1 um, L = 0.35 um | 8281 ohm um | 13120 ohm um | 5297 ohm um |
| switching resistance, nfet, W = 0.42 um, L = 0.35 um | 9154 ohm um | 15920 ohm um | 5484 ohm um |
| switching resistance, pfet, W = 1 um, L = 0.35 um | 15900 ohm um | 23910 ohm um | 10710 ohm um |
| switching resistance, nfet and pfet, L = 1.0 um | 23470 and 56520 ohm um | 36840 and 85760 ohm um | 14400 and 36190 ohm um |
| gate capacitance, nfet and pfet, L = 0.35 um | 2.184 and 2.050 fF/um | 2.105 and 1.932 fF/um | 2.248 and 2.129 fF/um |
| drain capacitance, nfet and pfet | 0.687 and 0.507 fF/um | 0.768 and 0.558 fF/um | 0.606 and 0.454 fF/um |
| off-current, nfet, W = 1 um, Vds = vdd | 1.77 pA | 7.53 pA | 1.33 pA |
| off-current, pfet, W = 1 um, Vds = vdd | 2.40 nA | 3.57 nA | 0.617 nA |
| driver current, Vgs = Vds = vdd, Vsb = 0 | 139 uA/um | 82.0 uA/um | 230 uA/um |
| capacitor c_cap, 2.5 um x 2.5 um | 5.87 fF/um2 | 5.73 fF/um2 | 5.97 fF/um2 |
| line stage t50, rising output, vctrl 0 V and 1.2 V (nMOS, shunt 1 um, capacitor 2.5 um, 3 fF/um beyond the next gates) | 120 and 240 ps | 180 and 450 ps | 79 and 135 ps |
| the same, falling output | 142 and 177 ps | 224 and 301 ps | 89 and 105 ps |
| dwell of that falling output at vctrl 1.2 V | 16 % of vdd | 21 % | 12 % |
| inverter t50 sigma over mean, falling and rising output | 0.022 and 0.016 | 0.028 and 0.019 | 0.018 and 0.013 |
| hvt off-current at 0.42 um and 4 um, Vds = vdd | 1.204 and 1.203 pA | 1.40 and 2.44 pA | 1.34 and 1.32 pA |
| hvt junction term | 1.205 pA | 1.276 pA | 1.337 pA |

| shunt at W = 1 um, r_on, lvt (L = 0.35 um) and nvt (L = 0.5 um) | 2492 and 2087 ohm | 3387 and 2898 ohm | 1717 and 1359 ohm |
| shunt at W = 1 um, i_leak with the gate at 0 V and vdd across, lvt and nvt | 1.77 pA and 22.0 uA | 7.40 pA and 16.8 uA | 1.33 pA and 28.0 uA |
| shunt at W = 1 um, c_gate and c_junction, nvt | 1.67 and 0.76 fF | 1.63 and 0.84 fF | 1.71 and 0.68 fF |

The width floor is 0.42 um for nfet_01v8_lvt and pfet_01v8_lvt at every corner.

The delay cell loads the rising edge of its stage far more than the falling one. With vctrl at 1.2 V the capacitor's node charges only to about vctrl - Vth through the nMOS shunt, and on a falling output it stays hidden until after the 50 % point. The tuning of the pulse width therefore comes from the stages whose output rises. After the 50 % point of a falling output the capacitor drains into the node through the shunt and holds it at the dwell level, so the next stage's pMOS is held at a reduced drive. At ss_m40_1v08 the dwell of a stage of the default sizing's size lasted about 800 ps, longer than the next stage's rise.

The off-current per micron of the lvt devices is not the same across width bins (pfet at tt_27_1v20: 5.8, 2.4 and 1.5 nA/um at 0.42, 1 and 4 um), so a model of leakage takes the table at the drawn width and not a per-micron figure. At the cold and typical corners the channel term of the hvt device is below what the split resolves, and all its leakage is the gmin term.

## Second methods

Each is a case of `tests/test_characterise.py` at tt_27_1v20.

| Quantity | Table | Second method | Tolerance |
|---|---|---|---|
| switching resistance, nfet, W = 1 um | 8281 ohm um | 7341 ohm um, average of Vds/Id over the output swing | factor 1.5 |
| switching resistance, pfet, W = 1 um | 15898 ohm um | 15635 ohm um | factor 1.5 |
| gate capacitance, nfet and pfet | 2.184 and 2.050 fF/um | 2.185 and 2.051 fF/um, admittance at 100 MHz averaged over bias 0 to vdd | 10 % |
| drain capacitance, nfet and pfet | 0.687 and 0.507 fF/um | 0.694 and 0.509 fF/um | 10 % |
| off-current at 2 um, nfet and pfet | 2.74 pA and 5.90 nA | 2.35 pA and 4.80 nA, scaled by hand from 1 um inside one width bin | factor 1.5 |
| follower into 50 ohm | 162.6 mV, solved from the driver table | 162.2 mV, transient | 10 % |
| capacitor, 2.5 um x 2.5 um | 5.875 fF/um2 | 5.874 fF/um2, admittance at 100 MHz averaged over gate bias 0 to vdd | 10 % |
| inverter stage t50, one and two stages behind a front stage driven by in's edge (nMOS 0.6 um, 1.5 fF between stages, 4.8 fF at the end) | 97.9 and 113.9 ps, the tables chained as the model chains them | 106.0 and 130.0 ps, the line simulated | factor 1.2 |
| delay stage t50 at vctrl 1.2 V, two and three stages behind the front (shunt 0.84 um, capacitor 2.5 um) | 200.6 and 372.2 ps | 225.9 and 366.6 ps | factor 1.2 |
| delay stage t50 at vctrl 0 V, three stages behind the front | 115.0 ps | 117.4 ps | factor 1.2 |
| inverter t50 sigma over mean, falling output | 0.0220 from 40 samples | 0.0206, the t50 change for a 10 mV gate offset times the kit's sigma of Vth at the device's area | factor 1.5 |
| the same, rising output | 0.0156 | 0.0246, a factor of 1.58; a listed miss of the tests, not explained yet | factor 1.5 |
| inverter t50 sigma per second of input slew, falling output | 0.0115 from 40 samples on each edge | 0.0117, the same estimate on the 50 ps and the 1 ns edge, taken in quadrature over the 600 ps slew | factor 1.5 |
| the same, rising output | 0.0099 | 0.0161, a factor of 1.63, beside the rising miss above; a listed miss of the tests | factor 1.5 |
| hvt junction term | | gmin times Vds, within 5 % at every Vds | 5 % |

The native shunt's figures at W = 1 um and L = 0.5 um are cases of `tests/test_shunt.py`, and its line cases are in `tests/test_characterise.py` beside the lvt ones.

| Quantity | Table | Second method | Tolerance |
|---|---|---|---|
| nvt r_on | 2087 ohm | 2260 ohm, the time constant of 200 fF discharged from 50 mV through it | 10 % |
| nvt i_leak, gate at 0 V, 1.2 V across | 22.0 uA | 20.7 uA, the slope of 50 fF held at vdd and discharged through it between 20 ps and 220 ps | 10 % |
| nvt c_gate | 1.672 fF | 1.672 fF, admittance at 100 MHz averaged over gate bias 0 to 1.2 V | 10 % |
| nvt c_junction | 0.765 fF | 0.766 fF, admittance of drain and source together, halved, averaged over bias 0 to vdd | 10 % |
| delay stage t50 with the nvt shunt, three stages behind the front, vctrl 1.2 V and 0 V | 584.7 and 126.0 ps | 585.1 and 129.4 ps | factor 1.2 |

The native device conducts with its gate at 0 V. At W = 1 um it passes 7.0 uA (ss_m40_1v08) to 39.2 uA (ff_85_1v32) with the supply across it, one to twenty million times the lvt shunt's leakage over the 19 corners, so with vctrl low the capacitor is never hidden. The discharge of the leakage case is timed from 20 ps, because the device's own capacitance takes a share of the capacitor's charge at once, which read 13 % high when timed from zero. At L = 0.5 um the native shunt's on-resistance is 11 % (ff_85_1v32) to 23 % (ss_m40_1v08) below that of the lvt shunt at 0.35 um.
