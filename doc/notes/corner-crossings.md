# Corner crossings

The sign-off corners pair slow devices with high temperature, low supply and high passives, and fast devices with low temperature, high supply and low passives. The specification's ranges (0.665 to 0.735 V, −40 to 125 °C, ±20 % on every resistor and capacitor) also allow the crossings below. Each block's shortest bench was run once at each of them, outside CI, on the transistor schematic with the fixed mismatch draw (vt_sigma 15 mV, vt_seed 1) and the single wire loads.

| crossing | process | vdd (V) | temp (°C) | rscale, cscale |
|---|---|---|---|---|
| ss_cold | ss | 0.665 | −40 | 1.2 |
| ff_hot | ff | 0.665 | 125 | 0.8 |
| tt_rc_low | tt | 0.700 | 27 | 0.8 |
| tt_rc_high | tt | 0.700 | 27 | 1.2 |
| ss_hot_rc_low | ss | 0.665 | 125 | 0.8 |
| ff_cold_rc_high | ff | 0.735 | −40 | 1.2 |

rscale and cscale move together. The crossings are built by `crobit.crossings` from the corners in the limits file, which stays as it is. Every figure below comes from `python3 -m crobit.crossings NAME --folder FOLDER --parts ...`, one process a crossing, which writes FOLDER/crossing.json with each part's figures and CPU seconds. The three sign-off corners were run through the same command for reference, so each table compares like with like.

## Benches

| block | bench | judged against |
|---|---|---|
| crobit_bias | operating point, one l = 42 nm fin on ibn and one on ibp at 0.35 V drain, without mismatch | 5 µA per NMOS fin, the unit every mirror was sized at |
| crobit_ring, crobit_buffer | `crobit.ring_bench.sweep` at codes 0, 1, 29, 30 and 31, both vtune limits, loaded as in the tuning bench | range_low, range_high and band_overlap, on these codes only |
| crobit_gm | `crobit.gm_bench.compliance`, and `transconductance` at code 15 behind crobit_sspd | compliance sets the vtune limits; Kcp against the sign-off corners |
| crobit_sspd | `crobit.gm_bench.pulse_delay`, reference source edge to the pulse's falling edge | a pulse every cycle; delay against the sign-off corners |
| crobit_filter | `crobit.gm_bench.filter_preset`, from empty capacitors with vmid from crobit_bias | within 1 mV of vmid by the release at 121 ns, inside the 32 reference cycles of the preset |
| crobit_mmd | `crobit.mmd_bench.max_count_hz`, and `count` at N = 24 and 12 at the fastest frequency that the ring reached | counts correctly at the ring's fastest frequency |
| crobit_pfd, crobit_pump | `crobit.pump_bench.compliance`, `currents` and `reset_overlap` | a full overlap pulse and a 5 ps error seen with the right sign; currents against the sign-off corners |

The vtune limits are taken as the tuning bench takes them, the narrower of the transconductor's and the pump's compliance. Codes 0 and 1 show the slow end of the range and codes 29 to 31 the fast end. A pair counts for overlap by the tuning bench's rule, when the span between the two bands touches 3.0 to 6.0 GHz, so the pairs in the middle of the code range, which hold the window's ends at most crossings, were not run. The ring transient is 2.2 ns long and measured from 0.5 ns. A band too slow for three rising edges in that window is given as an upper bound, (edges + 1)/1.7 ns.

## Results

### Bias

| corner | NMOS fin (µA) | PMOS fin (µA) | vmid − vdd/2 (mV) | against 5 µA |
|---|---|---|---|---|
| tt | 5.05 | 3.41 | +4.8 | on target |
| ss_hot | 5.00 | 3.46 | −5.8 | on target |
| ff_cold | 5.15 | 3.45 | +12.2 | on target |
| ss_cold | 3.29 | 2.22 | +5.6 | misses, −34 % |
| ff_hot | 7.74 | 5.28 | −0.1 | misses, +55 % |
| tt_rc_low | 6.79 | 4.70 | +5.1 | misses, +36 % |
| tt_rc_high | 3.94 | 2.63 | +4.5 | misses, −21 % |
| ss_hot_rc_low | 6.92 | 5.15 | −5.0 | misses, +38 % |
| ff_cold_rc_high | 2.92 | 1.92 | +11.7 | misses, −42 % |

The sign-off corners reproduce the bias note. At the crossings the unit current runs from 2.92 to 7.74 µA, against 5.00 to 5.15 µA at the sign-off corners. The beta multiplier's current rises with temperature and falls with Rset, and the sign-off corners pair high temperature with high rscale and low temperature with low rscale, so the two cancel there and add at the crossings. Every other block takes its currents from ibn, and the ring's fall current with them.

### Ring and buffer

| corner | vtune limits (V) | f_low, code 0 (GHz) | f_high, code 31 (GHz) | least overlap (%), pair | ring power at f_high (mW) | buffer and spine (mW) | rows |
|---|---|---|---|---|---|---|---|
| tt | 0.160 to 0.545 | 2.401 | 6.943 | 10.4 (29, 30) | 0.98 | 0.15 | pass |
| ss_hot | 0.185 to 0.482 | 2.084 | 6.533 | 8.6 (30, 31) | 0.83 | 0.14 | pass |
| ff_cold | 0.147 to 0.603 | 2.838 | 7.121 | 14.5 (0, 1) | 1.19 | 0.16 | pass |
| ss_cold | 0.138 to 0.537 | under 1.77 | **5.041** | 8.4 (30, 31) | 0.56 | 0.11 | fails range_high |
| ff_hot | 0.189 to 0.482 | **3.945** | 9.067 | 13.0 (0, 1) | 1.34 | 0.17 | fails range_low |
| tt_rc_low | 0.165 to 0.535 | **3.452** | 8.748 | 14.5 (0, 1) | 1.18 | 0.16 | fails range_low |
| tt_rc_high | 0.150 to 0.555 | 1.743 | **5.625** | 9.7 (30, 31) | 0.83 | 0.14 | fails range_high |
| ss_hot_rc_low | 0.188 to 0.468 | **3.375** | 8.528 | 12.1 (0, 1) | 0.98 | 0.14 | fails range_low |
| ff_cold_rc_high | 0.138 to 0.613 | 1.360 | **4.332** | 8.5 (30, 31) | 0.77 | 0.13 | fails range_high |

Bold figures miss range_low (at most 3.0 GHz) or range_high (at least 6.0 GHz). At tt the five codes give the same figures as the whole tuning bench (`signoff sim signoff/crobit.toml tuning --corner tt`: 2.4013 GHz, 6.943 GHz, 10.37 % at pair 29), and at ss_hot and ff_cold the range figures of the ring design note. The overlap holds 8.4 % or more on every pair that was run. The buffer's output edges were not measured, only its supply.

The ring misses a range row at every crossing. Its frequency follows the fall current over the band capacitance, and the fall current follows the bias, so the band set moves with the bias current over cscale. At the top band it spans a factor of 2.09 between ff_cold_rc_high and ff_hot (4.33 against 9.07 GHz), where the band plan allows for 1.09 between ss_hot and ff_cold. This is a circuit matter and was not mended here. Either the ring's fixed current must stop following temperature and Rset, or the band range must cover that spread, and the crossings should then be kept as corners of the tuning rows.

### Sampler, filter and divider

| corner | pulse delay (ps) | filter preset error at release (mV) | divider max count (GHz) | count at f_high |
|---|---|---|---|---|
| tt | 94.7 | 26.2 | 16 | correct at 6.94 GHz |
| ss_hot | 137.9 | 54.7 | 16 | correct at 6.53 GHz |
| ff_cold | 66.1 | 5.5 | 16 | correct at 7.12 GHz |
| ss_cold | 119.4 | 55.8 | 16 | correct at 5.04 GHz |
| ff_hot | 84.8 | 10.2 | 16 | correct at 9.07 GHz |
| tt_rc_low | 85.9 | 15.2 | 16 | correct at 8.75 GHz |
| tt_rc_high | 101.6 | 37.5 | 16 | correct at 5.62 GHz |
| ss_hot_rc_low | 114.6 | 28.2 | 16 | correct at 8.53 GHz |
| ff_cold_rc_high | 76.5 | 20.4 | 16 | correct at 4.33 GHz |

The sampler passes, with one pulse a cycle everywhere and the delay inside the span of the sign-off corners. The divider passes. It counts N = 24 and 12 at the ring's fastest frequency at every crossing, and 16 GHz, the top of its search list, at all of them.

The filter preset fails its 1 mV at every corner, the sign-off corners included, so this is not an effect of the crossings. The bench starts the bias and vmid from zero together with the empty capacitors, and vmid itself is still 30 mV under its unloaded level at the release at ss_cold. The bias note's settling runs drove the capacitor straight from vmid, without the preset switch.

### PFD and pump

| corner | pump compliance (V) | code 0 up / dn (µA) | code 3 up / dn (µA) | up / dn width at 0 ps (ps) | width difference at +5 and −5 ps (ps) |
|---|---|---|---|---|---|
| tt | 0.160 to 0.545 | 81.8 / 77.1 | 126.0 / 143.1 | 94.6 / 93.6 | +6.2, −4.2 |
| ss_hot | 0.177 to 0.482 | 79.3 / 74.7 | 123.7 / 134.5 | 132.5 / 131.2 | +6.5, −4.0 |
| ff_cold | 0.147 to 0.603 | 84.6 / 79.5 | 128.3 / 153.2 | 69.4 / 68.4 | +6.2, −4.3 |
| ss_cold | 0.138 to 0.537 | 52.5 / 48.0 | 79.8 / 92.5 | 115.5 / 114.3 | +6.4, −3.9 |
| ff_hot | 0.177 to 0.482 | 122.8 / 117.2 | 191.3 / 210.8 | 89.4 / 88.4 | +6.3, −4.4 |
| tt_rc_low | 0.165 to 0.535 | 107.5 / 101.6 | 166.4 / 185.3 | 93.5 / 92.4 | +6.2, −4.3 |
| tt_rc_high | 0.150 to 0.555 | 64.6 / 60.8 | 99.2 / 114.6 | 95.8 / 94.7 | +6.2, −4.3 |
| ss_hot_rc_low | 0.188 to 0.468 | 103.8 / 97.4 | 162.2 / 172.7 | 129.2 / 127.9 | +6.5, −4.1 |
| ff_cold_rc_high | 0.138 to 0.613 | 48.3 / 44.7 | 72.3 / 90.2 | 71.0 / 70.0 | +6.2, −4.3 |

The PFD passes. It keeps a full overlap pulse and turns a 5 ps error into a width difference of the right sign at every crossing. The pump's compliance is narrowest at ss_hot_rc_low (0.188 to 0.468 V), where it sets the ring's high limit. Its currents follow the bias, from 0.57 to 1.53 times their tt values against 0.94 to 1.07 at the sign-off corners. The helper's pull-in and handoff were not run with these currents.

### Transconductor

| corner | compliance (V) | Kcp at code 15 (µS) | Kcp × rscale (µS) |
|---|---|---|---|
| tt | 0.152 to 0.567 | 7.76 | 7.76 |
| ss_hot | 0.185 to 0.494 | 5.90 | 7.08 |
| ff_cold | 0.132 to 0.626 | 9.33 | 7.46 |
| ss_cold | 0.114 to 0.565 | 6.61 | 7.93 |
| ff_hot | 0.189 to 0.494 | 8.63 | 6.90 |
| tt_rc_low | 0.158 to 0.558 | 9.34 | 7.47 |
| tt_rc_high | 0.148 to 0.573 | 6.56 | 7.87 |
| ss_hot_rc_low | 0.188 to 0.484 | 8.24 | 6.59 |
| ff_cold_rc_high | 0.119 to 0.636 | 6.55 | 7.86 |

The transconductor passes at every crossing. Its compliance sets the low vtune limit at the hot corners with the low supply (ss_hot, ff_hot, ss_hot_rc_low), and the pump's sets it elsewhere. Kcp spans 6.55 to 9.34 µS, against 5.90 to 9.33 µS at the sign-off corners. Gm follows 1/R as designed, so Kcp × rscale, the product that sets the loop gain with the filter resistor, moves from 6.59 to 7.93 µS against 7.08 to 7.76 µS at the sign-off corners. The loop gain also carries Kv, which the ring's spread moves, and it was not recomputed for the crossings.

## Run cost

CPU seconds of ngspice for each part at one corner, from the same runs (user time of the children, as crossing.json records it). The Kcp run took 986 s at tt and 76 to 235 s at the tt crossings, against 20 to 30 s elsewhere, which is the slowness at tt that the transconductor design note describes. All runs together took about 3200 s.

| corner | all parts but Kcp (s) | Kcp part (s) |
|---|---|---|
| tt | 156 | 994 |
| ss_hot | 152 | 28 |
| ff_cold | 159 | 40 |
| ss_cold | 118, then 141 for the ring and divider again | 31 |
| ff_hot | 147 | 28 |
| tt_rc_low | 156 | 83 |
| tt_rc_high | 162 | 242 |
| ss_hot_rc_low | 143 | 148 |
| ff_cold_rc_high | 118, then 146 for the ring and divider again | 33 |

These are the user times of each process with its ngspice children (`/usr/bin/time -v`). The ring and divider were run again at ss_cold and ff_cold_rc_high after the slow-band bound was added, because their first ring runs stopped on a band with too few edges. Each Kcp process also ran both compliance sweeps again.

| part | least | most |
|---|---|---|
| bias | under 0.1 | 0.1 |
| gm compliance | 2.1 | 3.0 |
| pump compliance | 2.9 | 5.1 |
| ring, 10 transients | 24.3 | 31.3 |
| pulse delay | 6.1 | 7.4 |
| filter preset | 2.8 | 3.3 |
| divider max count | 48.0 | 53.9 |
| divider count at f_high | 34.2 | 61.4 |
| pump currents | 4.5 | 6.3 |
| PFD overlap | 10.9 | 12.3 |
| Kcp at code 15 | 20.1 | 985.9 |

## Open

- The ring misses range_low or range_high at every crossing, because its band set follows the bias current over cscale (see Ring and buffer). The crossings are not kept as rows yet.
- The filter preset misses 1 mV at the release at every corner, the sign-off corners included.
- Overlap was judged on codes 0, 1 and 29 to 31 only, and the buffer's output edges, the sampler's aperture, the pump's dead zone and the divider at every N were not run at the crossings.
- Supply and temperature were not crossed with the passives beyond the pairs in the table, and rscale and cscale were not split.
