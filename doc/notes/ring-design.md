# Ring oscillator

The ring is three single-ended inverter stages. Each stage pulls up through an unstarved PMOS and pulls down through a wide NMOS into a foot, which sets the fall. The foot holds a fixed path mirrored from the bias (ibn, filtered in crobit_bias and again inside the ring) and a tuning mirror whose current rises with vtune. Five binary band capacitors hang on every stage output, each through an NMOS switch to ground, and a set band bit turns its switch off. Code 0 is the slowest band.

vtune does not drive the feet directly. It sets the split of a 20 µA tail, mirrored from the bias, in a PMOS pair whose other gate sits at mid-supply. The mid-supply side feeds the diode of the tuning mirror, so every foot draws twelve times that side's current. The fine range is then a share of bias current at every corner, which keeps it nearly equal across corners (see Ring: fine range that followed the devices).

Devices that set the frequency (pull-up, pull-down, foot) are at l = 42 nm. The band switches and decode inverters are at l = 21 nm, and so is the tuning pair, where the shorter device needs less gate voltage in weak inversion and leaves the tails their headroom at 0.665 V. The pair's own noise acts like noise on vtune and reaches the ring through the tuning gain, so it belongs in the jitter estimate beside the loop filter's.

| port | use |
|---|---|
| vdd, vss | supply |
| vtune | fine tuning, frequency rises with vtune |
| ibn | bias gate line, 5 µA per l = 42 nm fin at tt |
| b0 to b4 | band code, b0 the LSB, a set bit removes its capacitor |
| ph0 | stage 0 output, to the buffer |
| ph1 | stage 1 output, the node the sampler reads |
| ph2 | stage 2 output, to the divider |

## Sizing

Each device is picked from the gm/ID tables at the current it carries at mid vtune at tt (the comment on its line gives the pick). Matched devices of the tuning path are repeated instances, because each device draws its own 15 mV offset.

| device | instances × fins | gm/ID, current of one instance | reason |
|---|---|---|---|
| pull-up PMOS, each stage | 1 × 384 | 3, 7.12 mA | strong and unstarved, so the rise adds little corner spread and ph1 rises fast |
| pull-down NMOS, each stage | 1 × 384 | 20, 676 µA | wide, so the foot sets the fall |
| fixed path, each stage | 4 × 39 | 12, 207 µA | about 780 µA from the bias at tt |
| tuning mirror, each stage | 4 × 12 | 18, 27.6 µA | twelve times the mid-supply side of the pair, 0 to about 230 µA |
| band switches | 6, 12, 23, 46, 93 | 4, 145 µA to 2.25 mA | on-resistance well below the band capacitor's reactance |
| tail reference from ibf | 4 × 1 | 12, 5.3 µA | 20 µA into the PMOS diode |
| PMOS diode for the tails | 4 × 6 | 20, 5.03 µA | weak inversion, matched to the tails |
| tail, each side | 4 × 3 | 20, 2.52 µA | 10 µA a side, weak inversion for headroom |
| pair, each side | 8 × 16 (l = 21 nm) | 34, 1.28 µA | deep weak inversion for headroom, σ of about 5 mV a side |
| tuning mirror diode | 4 × 1 | 18, 2.3 µA | sets the 1:12 ratio into each stage |
| band decode inverters | 2 + 2 | 4, 39.4 µA and 48.3 µA | one inverter a bit, drives the switch gates of three stages |

| passive | value | use |
|---|---|---|
| band capacitors, each stage | 4.35, 8.7, 17.4, 34.8, 69.6 fF (cscale) | 32 bands |
| fixed output capacitor, each stage | 20 fF (cscale) | slows the top band to what the corners need |
| plate hold resistors | 2 MΩ down to 125 kΩ (rscale) | hold off plates at vdd (see Ring: drift from floating band-capacitor plates) |
| tail degeneration, between the two tails | 4 kΩ (rscale) | widens the steering so the local gain does not peak |
| mid-supply divider | 20 kΩ + 20 kΩ, 2 pF (cscale) | gate of the pair's second side, settled in 0.1 µs |
| bias filter | 20 Ω, 4 pF (rscale, cscale) | keeps ring kick-back off the shared ibn line, which is the 40 Ω output diode of crobit_bias (see Bias: a ring bias line that the running ring cannot pull) |

The band plan follows from the corner spread of a band. From ss_hot to ff_cold a band speeds up by 1.36 at code 0, where the band capacitors (cscale 1.2 against 0.8) dominate, and by 1.08 at code 31. Reaching 6.6 GHz at ss_hot and 2.8 GHz at ff_cold then needs a ratio near 2.8 between the fastest and slowest band at one corner. The fixed output capacitor sets the top band, and the band capacitors were scaled to that ratio. The largest band step, near 6 GHz, is then 4.5 % at tt and 4.8 % at ss_hot, and the fine range must cover that step plus the overlap.

The fine range and Kv trade against each other. Kv on the 6.0 GHz band at tt is (fine range × 6.0 GHz)/0.385 V, and the overlap at ss_hot is the fine range there less the band step. With the ss_hot fine range at about 0.9 of that at tt, 8 % overlap at ss_hot puts Kv at about 2.2 GHz/V at tt. Scaling the fine range from these runs, Kv near 2.0 GHz/V would leave about 7 % overlap at ss_hot, or it would need a narrower band range than the corners allow.

## Results

Tuning bench, transistor schematic with bias, buffer and loads, fixed mismatch draw, vtune limits from the transconductor and pump compliance at each corner (`python3 -m benches.tuning --corner NAME`), on the bias with its output filter and the feet of 4 × 39 and 4 × 12 fins.

| figure | tt | ss_hot | ff_cold | required |
|---|---|---|---|---|
| vtune limits (V) | 0.155 to 0.550 | 0.1822 to 0.4875 | 0.1425 to 0.6025 | |
| f_low_ghz | 2.401 | 2.180 | 2.739 | ≤ 3.0 (specification) |
| f_high_ghz | 6.979 | 6.832 | 6.927 | ≥ 6.0 (specification) |
| overlap_min_pct (worst pair) | 10.7 (29, 30) | 9.3 (30, 31) | 10.7 (29, 30) | ≥ 5 (specification), 8 planned |
| fine range over the bands (%) | 15.2 to 17.8 | 13.9 to 16.7 | 14.5 to 17.1 | |
| kv_6g_ghz_per_v (band) | 2.20 (29) | 2.62 (29) | 1.81 (29) | ≤ 2.5 at tt (plan) |
| kv_min_ghz_per_v | 1.14 | 1.43 | 0.99 | ≥ 0.7 (plan) |
| kv_max_ghz_per_v | 2.27 | 2.73 | 1.86 | |
| div_margin | 2.29 | 2.34 | 2.31 | > 1.1 (plan) |

The feet were widened from 4 × 33 and 4 × 10 fins when the bias gained its output filter, because with the fixed draw the bias of the 2 MΩ line, which has since been replaced, sat 13 mV lower on ibf and the old feet lost about 10 % at every band. The present line's levels are in Bias: a ring bias line that the running ring cannot pull. The margin on range_high is now 14 % at ss_hot (6.83 GHz against 6.0 GHz) and on range_low 9 % at ff_cold (2.74 GHz against 3.0 GHz). An extracted ring, which runs at 0.45 to 0.8 of its schematic on this kit, would not be covered. Nothing analog is drawn on ASAP7, and the doubled wire loads stand in for the layout (see Margins).

The fastest band at ff_cold runs at 6.93 GHz, so the divider counts with a margin of 2.31.

## Margins

Two further checks cover margins that the rows do not hold directly. Both were made on the earlier bias and feet and have not been repeated.

The transconductor and pump compliance, and with it the vtune limits, may narrow by up to 30 mV at each end. With the limits narrowed by that much (`python3 -m benches.tuning --corner NAME --vtune-limits LOW HIGH`):

| figure | tt, 0.190 to 0.515 V | ss_hot, 0.2075 to 0.4525 V |
|---|---|---|
| overlap_min_pct | 10.2 | 7.4 |
| f_low_ghz, f_high_ghz | 2.404, 6.938 | 2.097, 6.497 |
| kv_6g_ghz_per_v (band) | 2.58 (29) | 2.81 (30) |

The overlap keeps more than 5 %, because the pair steers most of its tail inside the narrower range. For the same reason the average Kv rises as the limits close in, and on the 6.0 GHz band at tt it passes 2.5 GHz/V by 3 % at the full 30 mV. The local gain in the middle of the range does not change.

Doubled wire loads were run at every corner with a header that sets wire_scale = 2 (`SIGNOFF_HEADER=HEADER python3 -m benches.tuning --corner NAME`):

| figure, wire_scale = 2 | tt | ss_hot | ff_cold |
|---|---|---|---|
| vtune limits (V) | 0.160 to 0.545 | 0.1852 to 0.4825 | 0.1475 to 0.6025 |
| f_low_ghz | 2.402 | 2.085 | 2.840 |
| f_high_ghz | 6.891 | 6.474 | 7.081 |
| overlap_min_pct | 10.4 | 8.8 | 10.6 |
| kv_6g_ghz_per_v | 2.19 | 2.56 | 1.82 |
| div_margin | 2.32 | 2.47 | 2.26 |

The doubled loads lower f_high_ghz by 0.6 to 1.0 % and move the overlap by less than 0.4 point, so 5 % holds with more than 3.7 points to spare. The low limit at ss_hot is the transconductor's, and it gives 0.1847 V with single wire loads too.

## Leakage into vtune

The only gates on vtune are the eight instances of the pair's vtune side (128 fins at l = 21 nm). Their net current from an operating point at ss_hot (125 °C), ring held at its metastable point, every band capacitor switched in (`crobit.ring_bench.leakage` at each level):

| vtune (V) | current drawn from vtune (pA) |
|---|---|
| 0.1775 | −5.1 |
| 0.330 | −1.4 |
| 0.4825 (high limit) | 3.7 |
| 0.665 | 7.6 |

A negative current flows out of the ring into vtune. The ring's share stays under 10 pA, far below its 15 nA share of the 50 nA allowed on vtune. The figures include the 1 TΩ convergence shunt on the node (under 1 pA).

## Power

At tt near 6.0 GHz the ring draws 0.85 mW (band 31 at the low limit, 6.06 GHz) to 0.99 mW (band 28 at the high limit, 6.18 GHz), and the buffer with its spine up to 0.15 mW, each from its own supply (tt tuning run above). The tuning current adds to the fall current, so power rises with vtune, and over every band it is 0.85 to 1.01 mW at tt, 0.76 to 0.91 mW at ss_hot and 1.00 to 1.17 mW at ff_cold.

## Sampled node

The sampler reads ph1. Its rise is fast and its fall is starved, so the phase-detector gain depends on which edge the loop locks to. Kpd = S/ωvco with S the slope at vdd/2, at the points of the tuning runs nearest 6.0 GHz:

| corner | band, vtune | frequency (GHz) | rising slope (V/ns) | falling slope (V/ns) | Kpd rising (V/rad) | Kpd falling (V/rad) |
|---|---|---|---|---|---|---|
| tt | 31, 0.155 V | 6.06 | 27.1 | 6.2 | 0.71 | 0.16 |
| ss_hot | 31, 0.1822 V | 6.00 | 22.0 | 6.8 | 0.58 | 0.18 |
| ff_cold | 27, 0.6025 V | 6.04 | 32.1 | 6.0 | 0.85 | 0.16 |

Only the rising edge gives a Kpd inside the plan's 0.3 to 1 V/rad.

## Tuning curves

Every band rose monotonically with vtune at tt on the earlier bias and feet (`python3 -m benches.tuning --corner tt --vtune-limits 0.16 0.545 --plot doc/plots/tuning_tt.png`, five levels per band, with the limits that the tt run measured). The plot was not made again on the present cells. The pair saturates toward both limits, so the local gain is highest in the middle half of the range and low in the outer quarters. On band 29, which holds 6.0 GHz, the gain over the four quarters is 0.70, 3.88, 3.61 and 0.62 GHz/V against an average of 2.20 GHz/V, and every band has the same shape (1.75 times the average in the middle). The band search counts at mid vtune and keeps the band closer to the target, so the loop locks in the middle half, where the local gain is about 3.9 GHz/V at 6.0 GHz. That local gain, not the average, sets the loop gain and the ripple allowance for the spur, and the model's fit in vtune must carry it.

![Tuning curves at tt](../plots/tuning_tt.png)
