# Ring oscillator

The ring is three single-ended inverter stages. Each stage pulls up through an unstarved PMOS and pulls down through a wide NMOS into a foot, which sets the fall. The foot holds a fixed path mirrored from the bias (ibn, filtered inside the ring), an NMOS with its gate on vtune, and a PMOS with its gate on vtune that feeds current into the foot at low vtune. Five binary band capacitors hang on every stage output, each through an NMOS switch to ground, and a set band bit turns its switch off. Code 0 is the slowest band. Devices that set the frequency (pull-up, pull-down, foot) are at l = 42 nm, and the band switches and decode inverters are at l = 21 nm.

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

| device, each stage | fins | role |
|---|---|---|
| pull-up PMOS | 256 | fast, unstarved rise |
| pull-down NMOS | 384 | wide, so the foot sets the fall |
| fixed path | 4 × 33 | about 660 µA in saturation at tt, mirrored from ibn |
| vtune NMOS | 12 | fine tuning over the upper part of the range |
| vtune PMOS | 6 | fine tuning over the lower part of the range |
| band capacitors | 4.5, 9, 18, 36, 72 fF (cscale) | switched by 6, 12, 24, 48 and 96 fins |

The band plates of off switches are held at vdd by resistors (2 MΩ down to 125 kΩ, rscale), as described in the note on floating plates. The bias line passes an RC filter (10 kΩ, 2 pF, 8 MHz) that keeps ring kick-back off the shared ibn line.

The fixed path carries most of the fall current, so the ring is more starved than a flicker-first design would be. Doing so holds the ratio of a band's frequency at ff_cold to that at ss_hot to 0.87 to 1.27 at the low vtune limits and 1.14 to 1.73 at the high ones, where a lightly starved ring spread by 1.9 to 3.2 (see the note on corner spread).

## Results

Tuning bench, transistor schematic with bias, buffer and loads, fixed mismatch draw, vtune limits from the transconductor and pump compliance at each corner (`python3 -m benches.tuning --corner NAME`).

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| vtune limits (V) | 0.160 to 0.545 | 0.178 to 0.483 | 0.148 to 0.603 | |
| f_low_ghz (slowest band, low limit) | 2.287 | 2.008 | 2.548 | ≤ 3.0 |
| f_high_ghz (fastest band, high limit) | 9.867 | 9.181 | 10.461 | ≥ 6.0 |
| overlap_min_pct | 23.6 | 9.7 | 46.5 | ≥ 5 |
| fine range over the bands (%) | 26 to 33 | 14 to 18 | 48 to 61 | |
| kv_min_ghz_per_v | 1.98 | 1.50 | 3.39 | |
| kv_max_ghz_per_v | 4.48 | 3.14 | 6.62 | |
| div_margin | 1.42 | 1.31 | 1.34 | |

The margin on range_high is 53 % at ss_hot (9.18 GHz against 6.0 GHz), so an extracted ring still reaches 6.0 GHz down to 0.65 of its schematic speed. The extracted ring is expected at 0.45 to 0.8 of the schematic, so the lower part of that range is not covered. Doubled wire loads add 0.15 fF to nets that carry about 100 fF (ring outputs) or sit behind a switch, so they move the ring by far less than that margin. The margin on range_low is 15 % at ff_cold (2.55 GHz against 3.0 GHz).

The fastest band at ff_cold runs at 10.46 GHz at the high vtune limit, so the divider must count at 11.5 GHz there.

Kv is above the plan's 0.7 to 2.3 GHz/V on the faster bands at every corner, and for the same output frequency it is 1.6 to 2.3 times larger at ff_cold than at ss_hot. The cause is that the tuning devices see vtune directly while the fixed path follows the bias, so their share of the foot current moves with process and temperature. The loop gain table has to cover this spread.

| Kv of the bands that hold the channel (GHz/V, average over the vtune range) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 3.0 GHz | 2.0 to 2.6 (bands 0 to 10) | 1.5 to 1.7 (bands 9 to 12) | 3.4 to 3.9 (bands 0 to 7) |
| 6.0 GHz | 3.8 to 4.5 (bands 22 to 26) | 3.0 to 3.1 (bands 25, 26) | 4.8 to 6.6 (bands 16 to 27) |

## Power

At tt near 6.0 GHz (band 27 at the low limit, 6.05 GHz) the ring draws 0.84 mW and the buffer with its spine 0.13 mW, each from its own supply. Power changes little with the band, because the foot sets the current: 0.84 to 0.91 mW over the bands that reach 6.0 GHz at tt, and 1.2 mW at ff_cold.

## Sampled node

The sampler reads ph1. Its rise is fast and its fall is starved, so the phase-detector gain depends on which edge the loop locks to. Kpd = S/ωvco with S the slope at vdd/2, near 6.0 GHz:

| corner | band, vtune | frequency (GHz) | rising slope (V/ns) | falling slope (V/ns) | Kpd rising (V/rad) | Kpd falling (V/rad) |
|---|---|---|---|---|---|---|
| tt | 27, 0.160 V | 6.05 | 26.7 | 6.0 | 0.70 | 0.16 |
| ss_hot | 24, 0.483 V | 5.95 | 19.7 | 7.0 | 0.53 | 0.19 |
| ff_cold | 16, 0.603 V | 6.02 | 32.8 | 7.0 | 0.87 | 0.19 |

Only the rising edge gives a Kpd inside the plan's 0.3 to 1 V/rad.

## Leakage into vtune

The ring puts two gates on vtune in every stage, six in all: the vtune NMOS (12 fins) and PMOS (6 fins) of each foot. Their net current from an operating point at ss_hot (125 °C), ring held at its metastable point, every band capacitor switched in (`crobit.ring_bench.leakage`):

| vtune (V) | current drawn from vtune (pA) |
|---|---|
| 0.178 (low limit) | −28 |
| 0.333 | −15 |
| 0.483 (high limit) | 13 |
| 0.665 | 65 |

A negative current flows out of the ring into vtune, from the PMOS gates. The ring's share stays under 0.1 nA, far below its 15 nA share of the 50 nA allowed on vtune. The figures include the 1 TΩ convergence shunt on the node (under 1 pA). The leakage of a running ring was not separated from the settling of the bench's vtune source, and the loop bench measures the net leakage of the whole node.

## Tuning curves

Every band rises monotonically with vtune at tt (`python3 -m benches.tuning --corner tt --plot doc/plots/tuning_tt.png`, five levels per band). The local gain over each quarter of the vtune range rises from the bottom quarter to the third and then flattens, by a factor of 2.2 on every band, for example 2.6, 4.4, 5.9 and 5.8 GHz/V on band 27. A cubic spline through the five levels matches four intermediate levels on bands 0 and 27 within 0.18 %, and straight lines between the levels within 0.46 %, so five points per band are enough for the model's fit. The curves of the other corners were sampled at five levels on bands 0, 16, 27 and 31 during sizing and have the same shape.

![Tuning curves at tt](../plots/tuning_tt.png)
