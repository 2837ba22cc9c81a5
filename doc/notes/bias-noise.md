# Bias noise

The ring's fall current comes mostly from the fixed path in each foot, which mirrors ibf into 156 fins per stage, and ibf is ibn behind 20 Ω. Noise on the line therefore reaches all three stages at once, and the ring gains about 50 GHz/V from it at 6.0 GHz (37.5 to 69.9 GHz/V over the corners on the tuning bench), ten times Kv. Between the loop's 0.8 MHz zero and its 6 MHz crossover the loop suppresses such noise by only 20 dB a decade, while below the zero it removes it by 40 dB a decade. The bias line must therefore be quiet from well below the zero upwards.

## Design

The core's noise is filtered before it reaches ibn, by the 50 kΩ, 37 pF filter between the fast copy and the output sources (Bias and mid-supply buffer). Three sources of noise are left at the ring:
- The filter resistor. Above the filter's corner its noise at the ring scales as (gm/ID of the sources)/(√R·C). With the sources at gm/ID 10, √R·C near 8·10⁻⁹ gives the bias term of the earlier 2 MΩ line again once the output stage is added.
- The output stage. The sources and the diode are not filtered, so their current is set by noise. At 1.5 mA the stage alone gave 0.89 ps of bias jitter at tt (with the filter capacitor raised to 2 nF to remove everything else), and 2 mA brings the whole bias term back to about its earlier value.
- The ring's own resistor between ibn and ibf. With ibn at about 40 Ω nothing filters its thermal noise on the way to the feet, so it is 20 Ω.

| element | value | reason |
|---|---|---|
| Rfilt, Cfilt (crobit_bias) | 50 kΩ, 37 pF from quiet to vdd (rscale, cscale) | noise, leakage offset and settling |
| output sources | 16 × 20 fins, PMOS l = 21 nm, gm/ID 10, 2.0 mA at tt | noise of the unfiltered stage |
| output diode | 16 × 24 fins, NMOS l = 42 nm, gm/ID 12, 2.0 mA at tt | ibn at 5 µA per fin |
| Rfilt (crobit_ring) | 20 Ω (rscale) | its noise reaches the feet unfiltered |
| Cfilt (crobit_ring) | 4 pF (cscale) | keeps the ring's kick-back off ibn |

The filter resistor is also held to 50 kΩ to limit its DC offset. The sources' gate current flows through it once the bypass switch opens and moves quiet by about 3 µV at tt and 14 µV at ss_hot, about 120 ppm of frequency at ss_hot.

## Estimate

`python3 -m crobit.jitter --corner NAME` on the transistor schematic with the fixed mismatch draw, flicker from the BSIM-CMG defaults, integrated from 10 kHz to 100 MHz at the ring's frequency. These runs were made on cells with a 56-fin charge dummy, which differ from the committed cells only in that dummy, a device with no current in operation.

| corner | total (ps rms) | bias (ps) | CPU (s) |
|---|---|---|---|
| tt | 2.49 | 1.02 | 243 |
| ss_hot | 2.53 | 0.86 | 231 |

Both meet the specification's 5 ps and the stretch figure of 3.5 ps. ff_cold was not run with this command on the present line. The model bench's estimate at every corner is in Bias: a ring bias line that the running ring cannot pull, section Model bench on this line. The breakdown by source on the earlier 2 MΩ line, where the bias term was largest at ff_cold (1.25 ps), is in Jitter estimate, section Results.

## Limits

- The estimate holds the ring nodes and runs .noise at the locked operating point, so it takes the filter as settled.
- The timer restarts only when en falls. If the core stops while en stays high, quiet recovers through 50 kΩ over about 2 µs.
- The transconductor, pump and monitor share ibn with the ring, so their kick-back lands on the output diode and, through 20 Ω, on the ring's 4 pF.
