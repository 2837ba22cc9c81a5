# Bias noise

The ring's fall current comes mostly from the fixed path in each foot, which mirrors ibn into 156 fins per stage. Noise on ibn reaches all three stages at once, and the ring gained about 48 GHz/V from its bias line in the check of the Jitter estimate (section Bias noise), eleven times Kv. With the ring's earlier 10 kΩ, 2 pF filter (8 MHz) that noise passed straight into the band between the loop's 0.8 MHz zero and its 6 MHz crossover, where the loop suppresses it by only 20 dB a decade, and it made 92 to 97 % of the estimated jitter.

The bias line is now filtered inside crobit_bias at a corner near 18 kHz, far below the loop's zero, where the loop removes a bias disturbance by 40 dB a decade. The ring keeps a small RC of its own against kick-back, whose resistor adds little noise. The estimate at 6.0 GHz is now 2.57 to 2.63 ps at the three corners, and the ring's own devices set it.

## Design

crobit_bias keeps its ports and its unit current, so a mirror fin at l = 42 nm still draws 5 µA at tt. Its beta multiplier drives an internal line (core), and ibn is that line behind a 2 MΩ resistor. The resistor sets the corner with the capacitance on the line, mostly the ring's 4 pF on ibf. Such a filter would need about 9 µs to settle after enable, so an NMOS switch shorts the resistor until a timer on en runs out, and the core charges the capacitance directly. The timer is an RC (2 MΩ, 110 fF) squared by three inverters, so the switch opens within a nanosecond. The RC tracks rscale·cscale, and so does the core's charging time, because the core current follows 1/Rset and the capacitance follows cscale.

With the switch closed the core's own speed sets the settling, so every device row of the beta multiplier is four times as long and Rset is a quarter (1.3 kΩ). The reference diode is 16 fins at l = 42 nm carrying 80 µA. Every instance keeps the gm/ID and current that it had. The start-up kick and the bypass switch were sized for the larger core and its 4.5 pF (see Bias: start-up from enable with the output filter).

| element | value | reason |
|---|---|---|
| Rfilt (crobit_bias) | 2 MΩ (rscale) | sets the corner with the ring's 4 pF |
| Cfilt (crobit_bias) | 0.5 pF (cscale) | holds ibn for the other blocks on the line |
| Nbypass | 32 fins, l = 21 nm | shorts Rfilt while fast is high, low resistance with only about 0.28 V of gate drive at ss_hot |
| Rtimer, Ctimer | 2 MΩ, 110 fF (rscale, cscale) | opens the switch about 150 ns after en at tt |
| beta multiplier | 16 × 1, 32 × 4, 24 × 1 and 24 × 1 fins, Rset 1.3 kΩ | four times the current at the same densities, so the core charges the filter in time |
| Nkick, Rstart | 8 fins at l = 21 nm, 250 kΩ (rscale) | keeps the kick on until the core is near 0.28 V |
| Nmidoff, Nvmidoff | 1 fin each | hold the string's middle and vmid low while disabled, so the operating point with en low converges |
| Rfilt (crobit_ring) | 500 Ω (rscale) | keeps ring kick-back off ibn, with under a quarter of the old 10 kΩ's noise voltage |
| Cfilt (crobit_ring) | 4 pF (cscale) | most of the filter's capacitance |

For a fixed corner the filter resistor's own noise in the band that the loop passes falls as 1/(R·C²), so R and C are both as large as start-up and the operating point allow. An earlier version at 4 MΩ lost its operating point at ff_cold in some decks. The noise of the ring's 500 Ω is divided by the capacitors on its two sides (0.5 pF against 4 pF), so it adds little.

The two cells change together. The new bias with the old ring filter would keep the 10 kΩ resistor's noise, which was the largest single term at 1 MHz, and the new ring filter with the old bias would pass the core's noise up to 80 MHz.

### Ring feet

With the fixed draw the new core puts ibf at 0.369 V at tt, 3.5 mV under its value without mismatch (0.3725 V), while the earlier cell's draw had run about 9.5 mV high (0.382 V), and the ring's band plan had been set on it. In the tuning deck at ss_hot and band 30 the operating points gave 0.383 V on the new cell against 0.394 V on the earlier one. On the new bias with the old feet the ring lost about 10 % at every band, and range_high kept only 3.7 % at tt (f_high 6.22 GHz). The fixed path of each foot therefore went from 4 × 33 to 4 × 39 fins and the tuning mirror from 4 × 10 to 4 × 12, which at the feet's gm/ID of 12 gives back the current lost to the 13 mV. The tuning bench at tt then read within 0.5 % of its figures before the change (see Tuning).

## Start-up from enable

Transient on the transistor schematic from en low, made by a scratch deck on `crobit.ring_bench.body` outside the project's commands: the ring with its loads and the fixed draw, band 31, vtune at vdd/2, en rising 1 ns into the run, and ph0 held by the start switch until a release time. One run releases the ring 128 ns after en and one 400 ns after en, and the ring's frequency is read over the 2.2 ns after its first 0.8 ns of oscillation. The reference is a run of the same deck with en high from the operating point. Every run used 3 ps as the largest step, because at 5 ps the deck with en high stopped at ff_cold (time step too small on enb).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| switch opens after en (ns) | 158 | 235 | 99 |
| ibf error at 128 ns (mV) | +0.09 | −0.44 | −0.07 |
| last time outside 0.2 mV before 128 ns (ns) | 95 | still outside | 57 |
| frequency error, ring released 128 ns after en (%) | +0.05 | −0.22 | −0.08 |
| ibf error, 400 ns after en (mV) | +0.03 | +0.24 | −0.06 |
| frequency error, ring released 400 ns after en (%) | +0.03 | +0.14 | −0.08 |
| bias supply current with en high (µA) | 262 | 259 | 284 |
| CPU with Python (s) | 402 | 412 | 331 and one unrecorded run |

The logic gives the bias 32 reference cycles (128 ns) after en before the first band count, and the ring then runs within 0.22 % of its final frequency at every corner, under a seventh of one count of the search (1.6 %). The first version of this cell left the ring 4.3 % slow at ss_hot at that moment (see Bias: start-up from enable with the output filter).

While the switch is closed ibf follows the core. Once it opens, ibf moves by the gate leakage on the line times 2 MΩ, with a time constant of about 9 µs at tt and 13 µs at ss_hot. That is the +0.24 mV and +0.14 % still left at ss_hot 400 ns after en, and the loop follows a drift that slow.

The operating point with en low stays fragile at ff_cold in the whole deck, although the bias alone now converges at every corner. The two ff_cold runs found it only because a separate .op in the same deck ran first and failed, after which the transient's own operating point converged by gmin stepping. The same deck without that .op failed, and so does this deck with the cells from before the change (see Bias: start-up from enable with the output filter, section Open).
## Tuning

Tuning bench, transistor schematic with bias, buffer and loads, fixed mismatch draw (`SIGNOFF_DIR=FOLDER python3 -m benches.tuning --corner NAME`, one corner a core).

| figure | tt | ss_hot | ff_cold | before the change (tt, ss_hot, ff_cold) | required |
|---|---|---|---|---|---|
| vtune limits (V) | 0.155 to 0.550 | 0.1822 to 0.4875 | 0.1425 to 0.6025 | 0.160 to 0.545, 0.1847 to 0.4825, 0.1475 to 0.6025 | |
| f_low_ghz | 2.401 | 2.180 | 2.739 | 2.402, 2.084, 2.838 | ≤ 3.0 |
| f_high_ghz | 6.979 | 6.832 | 6.927 | 6.943, 6.533, 7.121 | ≥ 6.0 |
| overlap_min_pct (worst pair) | 10.7 (29, 30) | 9.3 (30, 31) | 10.7 (29, 30) | 10.4, 8.6, 11.0 | ≥ 5 |
| kv_6g_ghz_per_v (band) | 2.20 (29) | 2.62 (29) | 1.81 (29) | 2.20 (29), 2.53 (30), 1.82 (28) | ≤ 2.5 at tt (plan) |
| kv_min_ghz_per_v | 1.14 | 1.43 | 0.99 | 1.17, 1.41, 1.03 | |
| kv_max_ghz_per_v | 2.27 | 2.73 | 1.86 | 2.27, 2.58, 1.87 | |
| div_margin | 2.29 | 2.34 | 2.31 | 2.30, 2.45, 2.25 | > 1.1 (plan) |
| CPU with Python (s) | 403 | 361 | 399 | | |

The vtune limits moved by a few millivolts because the transconductor and the pump, which set them, draw on the new bias too. With the old feet the bench gave f_low 2.109 GHz, f_high 6.222 GHz, overlap 10.2 % and Kv 2.06 GHz/V on band 31 at tt. At ss_hot it stopped at band 30, where the operating point failed in the main run and in its retry. The bench's operating-point hint sat on ibn alone, which is no longer the diode line of the bias. With the hint on xbias.core as well, the failed deck found its operating point at once, and the runs in the table use it.

## Estimate

All figures are estimates from the transistor schematic with the fixed mismatch draw, made by `python3 -m crobit.jitter --corner NAME` on the final cells. Flicker comes from the BSIM-CMG defaults. Jitter is integrated from 10 kHz to 100 MHz at the ring's frequency.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vtune (V) | 29, 0.353 | 29, 0.363 | 29, 0.363 |
| ring frequency (GHz) | 6.003 | 6.004 | 5.993 |
| Kv (GHz/V) | 4.67 | 3.51 | 4.87 |
| Kcp for a 6 MHz crossover (µA/V) | 0.759 | 0.860 | 0.890 |
| closed-loop bandwidth (MHz), peaking (dB) | 8.61, 0.86 | 9.11, 0.64 | 8.34, 1.23 |
| **jitter, total (ps rms)** | **2.63** | **2.57** | **2.59** |
| ring devices (ps) | 2.40 | 2.43 | 2.24 |
| bias (ps) | 1.00 | 0.73 | 1.25 |
| sampler (ps) | 0.013 | 0.014 | 0.013 |
| transconductor (ps) | 0.102 | 0.109 | 0.088 |
| filter resistor (ps) | 0.410 | 0.385 | 0.341 |
| buffer (ps) | 0.033 | 0.043 | 0.028 |
| bias share of the variance (%) | 14.3 | 8.0 | 23.3 |
| free-running L(1 MHz), ring devices (dBc/Hz) | −78.3 | −78.4 | −78.9 |
| free-running L(1 MHz), bias (dBc/Hz) | −79.1 | −83.3 | −75.3 |
| ring power (mW) | 0.93 | 0.84 | 1.07 |
| ngspice CPU (s) | 227 | 258 | 548 |
| CPU with Python (s) | 249 | 288 | 579 |

Before the change the same command gave 11.11, 8.07 and 12.82 ps, with the bias at 10.88, 7.73 and 12.64 ps. The worst corner is now tt at 2.63 ps, which meets the specification's 5 ps and the stretch figure of 3.5 ps. The bias term is largest at ff_cold (1.25 ps). There the noise decks' operating points failed with the 1 TΩ node shunts and the run used 1 GΩ, as the module allows. On the new bias with the old feet the estimate was 2.65, 2.57 and 2.75 ps, on band 31 at every corner.

## Loop bench

The loop bench holds the ring's node xtop.xring.ibf with 1 nF through a switch until shortly before the first reference edge. The node keeps its name and is still the gate line of the feet and of the tuning pair's tail reference, so the bench is unchanged. The hold matters more than before. The start of oscillation moves charge onto ibf through the feet's gate capacitance. With the old filter that charge drained back within about 35 ns, while now it is shared with the bias cell's 0.5 pF through 500 Ω in about 0.2 ns and then leaves through 2 MΩ with a time constant near 9 µs, so an unheld start would keep its offset for the whole run. With the hold the start lands on the 1 nF, and ibf leaves the hold at its operating point. The loop bench was not run on the new cells.

## Limits

- The estimate holds the ring nodes and runs .noise at the locked operating point, so it takes the filter as settled.
- ibn has a DC resistance of 2 MΩ, so gate leakage on the line moves it by a few tenths of a millivolt (see Start-up from enable), and a block or bench that draws DC from ibn, or a node shunt near 1 GΩ, moves it further.
- The transconductor, pump and monitor share ibn, so their kick-back now lands on 0.5 pF and, through 500 Ω, on the ring's 4 pF instead of on the core's diode. Their effect on the reference spur has not been run, and neither have their own benches on the new bias.
- The timer restarts only when en falls. If the core stops while en stays high, the filter recovers through 2 MΩ.
- The bias draws about 260 µA at tt with the draw, against 117 µA before (about 0.1 mW more), and the ring 0.85 to 1.01 mW.
