# Bias noise

The ring's fall current comes mostly from the fixed path in each foot, which mirrors ibn into 132 fins per stage. Noise on ibn reaches all three stages at once, and the ring's gain from its bias line is about 48 GHz/V, eleven times Kv (see Jitter estimate, section Bias noise). With the ring's old 10 kΩ, 2 pF filter (8 MHz) that noise passed straight into the band between the loop's 0.8 MHz zero and its 6 MHz crossover, where the loop suppresses it by only 20 dB a decade. It made 92 to 97 % of the estimated jitter.

The fix below filters ibn at a corner near 18 kHz, far below the loop's zero, where the loop removes a bias disturbance by 40 dB a decade. The ring's own filter stays, with a small resistor whose noise no longer matters.

The fix is a candidate and is not in spice/ yet. It moves the ring's bands (6.0 GHz moves from band 29 to band 31 at tt), its start-up from en low was not shown at ff_cold, and the tuning and loop benches have not been rerun on it. The bias cell of the candidate is kept as a patch against the cell in spice/ (bias-noise-candidate.patch beside this note), and the ring's lines are given below. The jitter row stays open until the two cells land together and the benches pass on them.

## Design

crobit_bias keeps its ports and its currents. Its beta multiplier drives an internal line (core), and ibn is that line behind a 2 MΩ resistor, which sets the corner with the ring's capacitor on ibf. Such a filter would need tens of microseconds to settle after enable. An NMOS switch therefore shorts the resistor until a timer on en runs out, and the core charges the capacitance directly. The timer is an RC (2 MΩ, 110 fF) squared by three inverters, so the switch opens within a nanosecond. The RC tracks rscale·cscale, and so does the core's charging time, because the core current follows 1/Rset and the capacitance follows cscale.

With the switch closed the core's own speed sets the settling, so we scaled every device row of the beta multiplier by four and Rset to a quarter (1.3 kΩ). The reference diode is now 16 l = 42 nm fins at 80 µA. Every instance keeps the gm/ID and current that it had, so a mirror fin still draws 5 µA at tt. The mirror ratio from the diode into one stage's feet falls from 33 to 8.3.

| element | value | reason |
|---|---|---|
| Rfilt (crobit_bias) | 2 MΩ (rscale) | sets the corner with the ring's 4 pF |
| Cfilt (crobit_bias) | 0.5 pF (cscale) | holds ibn for the other blocks on the line |
| Nbypass | 16 fins, l = 21 nm | shorts Rfilt while fast is high, low resistance with its source near 0.37 V |
| Rtimer, Ctimer | 2 MΩ, 110 fF (rscale, cscale) | opens the switch about 150 ns after en at tt |
| beta multiplier | 16 × 1, 32 × 4, 24 × 1 and 24 × 1 fins, Rset 1.3 kΩ | four times the current at the same densities, so the core charges the filter in time |
| Rfilt (crobit_ring) | 500 Ω (rscale) | keeps ring kick-back off ibn, with a quarter of the old 10 kΩ's noise voltage |
| Cfilt (crobit_ring) | 4 pF (cscale) | the filter's capacitance |

For a fixed corner the filter resistor's own noise in the band that the loop passes falls as 1/(R·C²), so R and C are both as large as start-up and the operating point allow. At 4 MΩ the operating point failed at ff_cold in some decks, and a transmission gate in place of the single NMOS switch did the same at 2 MΩ. The noise of the ring's 500 Ω is divided by the capacitors on its two sides (0.5 pF against 4 pF), so it adds little.

### Ring bias filter

The ring's BIAS FILTER section becomes these lines, and nothing else in crobit_ring changes:

```
* BIAS FILTER
* The slow filter of the bias line is in crobit_bias. This RC only keeps the ring's kick-back off the shared ibn
* line, so its resistor is kept small to hold its own thermal noise well under that of the bias filter. The
* capacitor is large next to the feet's gate capacitance, so the start of oscillation barely moves ibf.
Rfilt ibn ibf {500*rscale}
Cfilt ibf vss {4p*cscale}
```

The two cells must change together. The new bias with the old ring filter keeps the 10 kΩ resistor's noise, which was the largest single term at 1 MHz, and the new ring filter with the old bias passes the core's noise up to 80 MHz.

## Estimate

All figures are estimates from the transistor schematic with the fixed mismatch draw, made by `python3 -m crobit.jitter --corner NAME` on a cells netlist built from the new crobit_bias and the ring of 2026-12-22 with its BIAS FILTER lines replaced as above. Flicker comes from the BSIM-CMG defaults. Jitter is integrated from 10 kHz to 100 MHz at the ring's frequency. The figures before the change are those of the Jitter estimate, section Results, and the tt run was repeated on the same netlists with the same 11.11 ps.

| corner | before (ps rms) | after (ps rms) |
|---|---|---|
| tt | 11.11 | 2.57 (Rfilt 4 MΩ, see below) |
| ss_hot | 8.07 | not run |
| ff_cold | 12.82 | 2.76 |

| figure | tt, before | tt, after, Rfilt 4 MΩ | ff_cold, after |
|---|---|---|---|
| band, vtune (V) | 29, 0.356 | 31, 0.397 | 31, 0.424 |
| ring frequency (GHz) | 6.003 | 6.026 | 6.044 |
| Kv (GHz/V) | 4.38 | 3.56 | 4.06 |
| **jitter, total (ps rms)** | **11.11** | **2.57** | **2.76** |
| ring devices (ps) | 2.23 | 2.46 | 2.46 |
| bias (ps) | 10.88 | 0.69 | 1.21 |
| sampler (ps) | 0.013 | 0.013 | 0.013 |
| transconductor (ps) | 0.101 | 0.089 | 0.079 |
| filter resistor (ps) | 0.385 | 0.312 | 0.282 |
| buffer (ps) | 0.033 | 0.035 | 0.030 |
| bias share of the variance (%) | 95.8 | 7.2 | 19.2 |
| free-running L(1 MHz), bias (dBc/Hz) | -61.0 | -82.5 | -75.5 |
| free-running L(1 MHz), ring devices (dBc/Hz) | -78.9 | -78.2 | -78.1 |
| ring power (mW) | 0.93 | 0.85 | 1.00 |
| ngspice CPU (s) | 338 | 695 | 610 |

The tt column after the change was run with Rfilt at 4 MΩ and a transmission gate as the switch, the version before the operating-point fix. The resistor's own noise is twice as large at 2 MΩ, so the bias term at tt can rise from 0.69 ps toward 0.98 ps and the total toward 2.65 ps. The tt run on the final cell and every ss_hot run after the change are still to be made. At ff_cold, on the final cell, the bias term falls from 12.64 ps to 1.21 ps, and the ring's own devices (2.46 ps) now set the total. The worst corner run meets the specification's 5 ps and the stretch figure of 3.5 ps.

## Settling after enable

Transient on the transistor schematic from en rising, made by a scratch deck on `crobit.ring_bench.body` outside the project's commands, with the ring, its loads and the fixed draw, ring held still and band 31. The error is that of ibf against its operating point, and the frequency error is that error times the ring's 48 GHz/V from its bias line.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| switch opens after en (ns) | 156 | 232 | operating point failed |
| ibf error at 128 ns (mV) | −0.26 | −7.8 | |
| frequency error at 128 ns (%) | −0.20 | −6.3 | |
| last time outside 0.2 mV (ns) | 131 | 193 | |
| bias supply current (µA) | 262 | 261 | |

The logic gives the bias 32 reference cycles (128 ns) after en before the first search count. At tt the ring's frequency sits within 0.2 % of its final value by then, and at ss_hot it is still 6 % low, because the core charges the filter more slowly and the timer runs 1.44 times longer. SETTLE_CYCLES in the logic should therefore rise to 64 (256 ns), which adds 128 ns to the lock time (2.49 to 2.62 µs against 3 µs) and leaves 24 ns between the switch opening at ss_hot and the first count. The frequency error is inferred from ibf and the measured bias gain, and was not measured on an oscillating ring.

The deck that starts from en low did not find its operating point at ff_cold with the new cell, while the old cell's did. Start-up at ff_cold is therefore not shown. The decks that start with en high found theirs at all three corners once the switch was a single NMOS.

## Operating point

The nominal current per mirror fin is unchanged, but the fixed draw now averages over four times as many instances. With the ring, its loads and the draw, ibf at tt sits at 0.369 V against 0.382 V with the old cell, and at ff_cold and ss_hot at 0.356 V and 0.383 V. That 13 mV at tt lowers the ring by about 10 % at a given band and vtune. The 6.0 GHz channel moved from band 29 to band 31 at tt and at ff_cold, so the top of the tuning range has less margin than the Ring oscillator note shows, and the tuning bench must be run again on the new cell at every corner.

The bias now draws about 262 µA at tt with the draw, against 117 µA before (about 0.1 mW more).

## Limits

- The estimate holds the ring nodes and runs .noise at the locked operating point, so it takes the filter as settled.
- ibn has a DC resistance of 2 MΩ. Gate leakage of the ring alone moves it by 0.08 mV at tt and 0.23 mV at ss_hot, and a block or bench that draws DC from ibn, or a node shunt near 1 GΩ, moves it further.
- The transconductor, pump and monitor share ibn, so their kick-back now lands on 0.5 pF and, through 500 Ω, on the ring's 4 pF instead of on the core's diode. Their effect on the reference spur has not been run.
- The timer restarts only when en falls. If the core stops while en stays high, the filter recovers through 2 MΩ.
