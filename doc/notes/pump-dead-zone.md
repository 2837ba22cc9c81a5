# Pump: dead zone and act threshold

## Design

The pump looks only at the interval in which exactly one of up and dn is high (x), so the PFD's reset overlap never reaches the output. x runs down one delay line of l = 42 nm inverters:

- xp, two plain stages behind x, opens the pump. The up switch conducts while x, up alone and xp are high, so a pulse delivers charge only once it outlasts the two stages and the switch driver's own minimum pulse.
- xa, four more plain stages behind xp, is the narrow act tap.
- xw, eight loaded stages behind xa, is the wide act tap, chosen under dzw.

act is an SR latch set by x and the selected tap and cleared by clr. Because both act taps sit behind the pump tap on the same line, the act threshold tracks the pump's dead zone from above over corners and mismatch. This closes the hazard of a helper that settles just outside its dead zone, pushed there by vtune leakage, with act never going quiet. The loaded stages use the gate of a seven-fin inverter as their load, so they follow the transistors and not the capacitor spread (wire loads aside).

## First pulse charge

The dead zone is a hard threshold, not the intercept of a straight line. While a switch is off, its current source pulls mu to vdd (or md to vss), and when the switch opens, that node's charge goes to out first. A pulse just past the threshold therefore delivers 3 to 5 fC at once (about 30 ps of the largest current), and the charge grows at the pump current from there. The figures below take the threshold as the smallest phase error that delivers at least 0.3 fC in one comparison.

## First version

The pump tap was four stages behind x at first, with xa two stages behind it, and both switch drivers were a NAND3 followed by inverters. At tt the dead zone fell between 50 and 60 ps (up) and between 60 and 70 ps (dn). The pump tap moved to two stages, and the dn driver became a NOR3 (four-fin PMOS) that opens from the stage ahead of xp and closes on dnxb, one gate ahead of upx, so both windows open and close one stage apart.

With xa two stages behind xp, the act margin over the pump at ff_cold was 8 ps (up: 32.5 ps against 40.8 ps). Two more stages raised it to 20 ps.

## Measured

crobit.pump_bench.dead_zone and act_threshold, through crobit_pfd with ref and div from kit inverters, crobit_bias as the ibn source, out held at vdd/2, the largest current code and the fixed mismatch draw. act is measured with en low, as after the handoff. Each figure is the midpoint of a 1.7 ps bracket (8.3 ps for the wide zone). The wide zone must exceed half the slowest VCO period (167 ps) plus the narrow act threshold.

| corner | pump dead zone up / dn, ps | act narrow up / dn, ps | act wide up / dn, ps | 167 ps + narrow act, ps |
|---|---|---|---|---|
| tt | 44.2 / 35.8 | 77.5 / 80.8 | 345.8 / 354.2 | 248 |
| ss_hot | 59.2 / 50.8 | 117.5 / 120.8 | 479.2 / 487.5 | 288 |
| ff_cold | 32.5 / 27.5 | 52.5 / 57.5 | 262.5 / 262.5 | 225 |

At ff_cold, where the margin is smallest, two more mismatch seeds give the following.

| ff_cold, seed | pump dead zone up / dn, ps | act narrow up / dn, ps |
|---|---|---|
| 1 (the fixed draw) | 32.5 / 27.5 | 52.5 / 57.5 |
| 2 | 32.5 / 27.5 | 52.5 / 55.8 |
| 3 | 35.8 / 25.8 | 57.5 / 54.2 |

The narrow act threshold exceeds the pump dead zone by 20 to 30 ps at ff_cold (at least 16.7 ps between the smallest act threshold and the largest dead zone over the three seeds), 33 to 45 ps at tt and 58 to 70 ps at ss_hot. The wide zone exceeds half the slowest VCO period plus the narrow act threshold by 37 ps at ff_cold, its worst corner, and the 207 ps of half the 3.0 GHz period plus a 40 ps zone by 55 ps. A harmonic lock slips 160 ps a reference cycle at 6.25 GHz, so the widest zone (488 ps at ss_hot) is left within four cycles.
