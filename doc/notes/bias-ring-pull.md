# Bias: a ring bias line that the running ring cannot pull

The ring's fall current is a mirror from ibf, so its frequency follows that line with a gain of f·(gm/ID) times the fixed path's share, about 50 GHz/V at 6.0 GHz and ten times Kv. A gain near Kv would need gm/ID near 1.2 per volt at the feet, an overdrive or degeneration drop of well over 0.6 V that a stack of foot and pull-down at 0.665 V cannot give. We keep the gain and drive the line from a low impedance instead, so the ring's own gate current cannot move it.

Before this change ibn was the core's diode line behind a 2 MΩ filter. Once the ring ran, its feet took a few nA less gate current, and ibf crept through the 2 MΩ with a time constant near 9 µs, 4.3 to 7.7 ppm/ns at constant vtune against the 1.5 ppm/ns that the loop's integral path can follow.

## Design

crobit_bias now has four parts in a chain:
- the beta multiplier core (80 µA at tt), unchanged, with its own start-up kick;
- a fast copy, an NMOS mirror from the core at ten times its current into a PMOS diode (fastp);
- the output filter, 50 kΩ from fastp to quiet and 37 pF from quiet to vdd, with an NMOS switch that shorts the resistor until the enable timer runs out;
- the output stage, PMOS sources on quiet into an NMOS diode whose gate line is ibn.

The filter carries only the gate current of the output sources, which does not change when the ring starts, so the ring no longer sees a high-impedance node. ibn itself is a diode line of about 40 Ω at 2 mA. In crobit_ring the resistor between ibn and ibf drops from 500 Ω to 20 Ω, because with a low-impedance ibn nothing filters its thermal noise on the way to the feet. ibn keeps its density of 5 µA per l = 42 nm fin (368.2 mV at tt against 368.8 mV before), so the transconductor, the pump and the ring's band plan see the same mirror ratio.

| part | devices | current at tt | why |
|---|---|---|---|
| fast copy mirror | 16 × 10 fins, NMOS l = 42 nm, gm/ID 12 | 800 µA | charges the filter capacitor within the enable window |
| fast copy diode | 16 × 8 fins, PMOS l = 21 nm, gm/ID 10 | 800 µA | same density as the output sources, so quiet equals fastp |
| filter | 50 kΩ, 37 pF (rscale, cscale) | | noise, leakage offset and settling, see below |
| bypass switch | NMOS 192 fins, l = 21 nm, gate on running | | on from en until the timer runs out |
| charge dummy | NMOS 80 fins, source and drain on quiet, gate on stopped | | cancels the switch's step on quiet |
| output sources | 16 × 20 fins, PMOS l = 21 nm, gm/ID 10 | 2.0 mA | noise of the unfiltered stage |
| output diode | 16 × 24 fins, NMOS l = 42 nm, gm/ID 12 | 2.0 mA | ibn at 5 µA per fin |
| ring resistor | 20 Ω (was 500 Ω) | | its own noise reaches the feet unfiltered |

## Sizes and why

Three demands meet on the filter:
- Noise. Above its corner the resistor's noise at the ring scales as (gm/ID of the sources)/(√R·C). With the sources at gm/ID 10 and the 2 MΩ filter as the reference, √R·C near 8·10⁻⁹ gives the old bias term again once the output stage is added.
- Leakage offset. The sources' gate current (about 0.2 nA at tt and 0.3 nA at ss_hot) flows through the resistor only once the switch opens. 50 kΩ keeps that step at about 14 µV on quiet at ss_hot (3 µV at tt), about 120 ppm of frequency. An off PMOS that held quiet high while disabled leaked 4.3 nA at ss_hot and moved quiet by 0.26 mV, so quiet is now left on the switch while disabled and the sources are off because the core is.
- Settling. With the switch closed the capacitor charges through the fast copy's diode (about 125 Ω at tt) and the switch, a time constant near 9 ns at ss_hot. The fast copy's current is set by that, and the timer opens the switch at about 80 ns at tt, 120 ns at ss_hot and 50 ns at ff_cold, because it is an RC like the filter and tracks it over the corners.

The output stage is not filtered, so its current is set by noise. At 1.5 mA it alone gave 0.89 ps of bias jitter at tt (filter capacitor raised to 2 nF to remove everything else), and 2 mA brings the whole bias term back to about its old value.

The switch's gate falls over a few nanoseconds, so most of its channel charge returns through fastp and a dummy of half its size overcorrects. The dummy was sized on the start offset at the band search (below), which was +264, +49 and +542 ppm at tt, ss_hot and ff_cold without a dummy, +73, +6 and +175 ppm with 56 fins, and is −14, −12 and +24 ppm with 80 fins.

## Results

All runs are on the transistor schematic with the fixed mismatch draw, one ngspice thread each. The tuning bench runs the drift, gain and start decks on the band that holds 6.0 GHz at mid vtune, forced through 10 Ω.

Tuning bench, `python3 -m benches.tuning --corner NAME`, on the cells as committed:

| corner | f_low (GHz) | f_high (GHz) | least overlap (%) | Kv at 6.0 GHz (GHz/V), code | bias gain (GHz/V) | drift (ppm/ns) | start offset (ppm) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.383 | 7.108 | 10.08 | 2.43, 29 | 53.3 | 0.27 | −13.7 | 859 |
| ss_hot | 2.085 | 6.728 | 8.24 | 2.76, 30 | 37.5 | 0.15 | −12.5 | 724 |
| ff_cold | 2.793 | 7.230 | 10.61 | 1.91, 28 | 69.9 | 0.40 | +23.7 | 1154 |

The drift is the slope of the ring's frequency over 10 to 60 ns after a start from the operating point, at constant vtune, against 4.33 (tt), 6.59 (ss_hot) and 7.68 ppm/ns (ff_cold) on the 2 MΩ line. The start offset is the ring's frequency over the 8 ns before the band search (128 ns after en rises from the disabled state) against its frequency in the drift run. The start decks took 281 s (tt), 238 s (ss_hot) and 439 s (ff_cold, where the first operating point failed and the retry converged) of CPU, the drift decks 130 s, 120 s and 175 s, the gain decks 29 s, 25 s and 36 s.

The bias gain is unchanged (53 GHz/V at tt against 52 before), as expected for a copy at the same density. The line no longer moves, so the gain matters only for the noise that reaches ibf.

Jitter estimate, `python3 -m crobit.jitter --corner NAME` (flicker from BSIM-CMG defaults). The runs after the change were made on the cells with the 56-fin dummy, which differ from the committed ones only in that dummy, a device with no current in operation:

| corner | total before (ps) | bias before (ps) | total after (ps) | bias after (ps) | CPU before, after (s) |
|---|---|---|---|---|---|
| tt | 2.62 | 0.96 | 2.49 | 1.02 | 288, 243 |
| ss_hot | 2.48 | 0.72 | 2.53 | 0.86 | 230, 231 |

The bias term rises by 0.06 ps at tt and by 0.14 ps at ss_hot, and the totals stay about half the 5 ps row. The ring's own term moved with the lock point the estimate picked (band 29 against 28 at tt).

Power: at the operating point at tt the supply of the bias and the bench's drivers carries 2.86 mA (2.0 mW), of which 2.0 mA is the output stage and 0.8 mA the fast copy. That run had an earlier, smaller bypass switch and dummy, which carry no current. The old cell's draw was not measured in the same deck.

Faulty ring (tests/faults/ring_msb_on_bit3.patch on a copy of the tree), tuning bench at ff_cold: the sweep gives a least overlap of −25.0 % (band_overlap fails as it should) and picks code 12 for 6.0 GHz, and the bench ran to its end. On that code the drift deck gave 0.36 ppm/ns (189 s of CPU), the gain deck 69.9 GHz/V (39 s) and the start deck +10.8 ppm (381 s, its first operating point failed and the retry converged).

## Limits and open points

- The loop bench still holds ibf through its ideal switch and 1 nF. With these cells it no longer needs to, but the hold is not removed here.
- At ff_cold the operating point with en low does not converge on some bands, because the ring's nodes float with no bias. The start deck then retries with ph0 held at the other rail, and if that fails too it starts from 0 V on every node with en low for 20 ns before en rises.
- The start offset depends on the dummy's charge at each corner. It was tuned on these three corners and the fixed draw only.
- Bias sensitivity near Kv was not reached. The gain is set by the feet's gm/ID, as explained at the top.
- The notes Bias and mid-supply buffer, Bias noise and Bias start-up still describe the 2 MΩ output filter.

## Not run

- The start deck's fallback from 0 V was exercised on a short 30 ns deck of the faulty ring at ff_cold (it converged, 47 s of CPU) but was not needed in any bench run above.
- The jitter estimate at ff_cold, and any jitter run on the committed 80-fin dummy.
- The loop, model and crossing benches, the doubled wire loads and sign-off.
- tests/test_logic.py and tests/test_spice.py, which start the simulators. The rest of tests/ passes.
