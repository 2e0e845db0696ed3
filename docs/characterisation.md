# Device characterisation

`make characterise` runs `python3 -m asaru_pulse characterise`, which simulates the devices of the pulse generator with the kit's models at each corner of `signoff/pulsegen.limits.toml` and writes the tables in `data/characterisation/`. The tables are committed and the build reads them. Characterisation is never a prerequisite of `make`. CI regenerates tt_27_1v20 with `make characterise-check` and fails when any row is missing or differs from the committed one by more than 1 %.

Each deck is one corner, one device and one quantity, with the W and L sweep inside it (`alterparam` and `reset`). Each runs in its own folder under `build/runs/characterise/`, with one ngspice thread, `.option gmin=1e-12 seed=1`, the kit's `hsa` compatibility mode and a stated maximum step. Devices carry the diffusion areas and perimeters that the layout generator draws. A run that fails, prints no value or prints a non-finite value stops the characterisation with the deck's path. `--workers` sets the pool size and `--corners` a subset.

## Tables

| Table | Quantity | Unit | Method |
|---|---|---|---|
| switching_resistance | switching resistance per um, nfet and pfet lvt | ohm um | t50 of a stage driven by an identical stage, at two loads, from the slope |
| switching_resistance | t_zero, t50 extrapolated to no external load, and t_drive, the t50 of the driving stage | s | the same runs |
| switching_resistance | slope_gain, the share of a slower driving edge that the stage adds to its own t50 | | a third copy whose driving stage carries four times the load |
| capacitance | gate and drain capacitance per um | fF/um | charge over a 0 to vdd step, the drain with the gate off |
| off_current | off-current against W, L and Vds | A | DC with the gate at the source |
| driver_current | driver Id(Vgs, Vds, Vsb) of nfet_01v8_lvt at L = 0.35 um | A/um | DC grid |
| delay_load | effective load of the delay cell against vctrl, rising and falling edge | fF | transient at the real edge rate, as the plain capacitor that gives the same t50 |
| delay_load | t_stage and t_front, the t50 of a stage loaded by the cell and of the stage before it, both in a line of cells | s | the same transient |
| hvt_leakage | off-current of pfet_01v8_hvt against Vds at W = 0.42 um and 4 um, split into a gmin junction term and a channel term per um | A | DC, gmin stated in the deck |
| width_floor | least W of the model bins that cover L = 0.35 um | um | read from the kit's model files |

W runs over 0.42, 0.7, 1, 2, 4, 6 and 8 um (one width in each width bin of the kit) and L over 0.35, 0.5 and 1.0 um. The delay cell takes the delay-stage sizes of `data/pulsegen-hand.json`, so a change of those sizes must be followed by `make characterise`.

## Values at three corners

From `make characterise WORKERS=5`, which wrote the committed tables.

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
| delay cell load, rising edge, vctrl 0 V and 1.2 V | 0.64 and 13.08 fF | 0.72 and 17.33 fF | 0.56 and 9.63 fF |
| delay cell load, falling edge, vctrl 0 V and 1.2 V | 0.56 and 0.76 fF | 0.62 and 0.95 fF | 0.50 and 0.60 fF |
| slope gain, nfet and pfet, W = 1 um, L = 0.35 um | 0.55 and 0.34 | 0.66 and 0.31 | 0.47 and 0.37 |
| stage t50 in the line, rising edge, vctrl 0 V and 1.2 V | 96 and 320 ps | 148 and 685 ps | 62 and 161 ps |
| stage t50 in the line, falling edge, vctrl 0 V and 1.2 V | 108 and 155 ps | 174 and 280 ps | 67 and 87 ps |
| hvt off-current at 0.42 um and 4 um, Vds = vdd | 1.204 and 1.203 pA | 1.40 and 2.44 pA | 1.34 and 1.32 pA |
| hvt junction term | 1.205 pA | 1.276 pA | 1.337 pA |

The width floor is 0.42 um for nfet_01v8_lvt and pfet_01v8_lvt at every corner.

The delay cell loads the rising edge of its stage far more than the falling one. With vctrl at 1.2 V the capacitor's node charges only to about vctrl - Vth through the nMOS shunt, and on a falling output it stays hidden until after the 50 % point. The tuning of the pulse width therefore comes from the stages whose output rises.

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
| delay cell load, rising edge, vctrl 1.2 V | 13.08 fF | 13.23 fF, from the shunt's R_on (DC, 4.3 kohm) and C_mos (charge, 21.2 fF) | factor 1.5 |
| hvt junction term | | gmin times Vds, within 5 % at every Vds | 5 % |
