# Bias: the running ring pulls its bias line

The ring's fall current is a copy of the bias current, so its frequency follows the gate voltage of its feet with a gain of f·(gm/ID) times the fixed path's share. At 6.0 GHz and gm/ID 12 that is about 50 GHz/V, and the tuning bench measures 52 GHz/V. A gain within three times Kv (about 7 GHz/V) would need gm/ID near 1.2 per volt at the feet, an overdrive or a degeneration drop of well over 0.6 V, which a stack of foot and pull-down at 0.665 V cannot give. We therefore keep the gain and ask that the node which carries it cannot be pulled.

## Cause

With the 2 MΩ output filter on ibn the line is held only by that resistor. Once the ring runs, its feet take about 3 nA less gate current at tt (4.5 nA at ss_hot) than with the ring held, so ibf climbs towards a new level several millivolts away with a time constant near 9 µs. Figures from the drift deck of `crobit.ring_bench.drift_run` (band 29, vtune forced through 10 Ω, transistor schematic, fixed draw), on the cells as they are in spice/:

| corner | vtune (V) | ibf at the operating point (mV) | ibf, 40 to 60 ns (mV) | drift, 10 to 60 ns (ppm/ns) | CPU (s) |
|---|---|---|---|---|---|
| tt | 0.35 | 368.77 | 369.09 | 4.33 | 156 |
| ss_hot | 0.33 | 383.36 | 383.63 | 6.59 | 104 |

Both exceed the 1.5 ppm/ns that the loop's integral path can follow.

## Limits on a fix

Three demands meet on this node:
- The drift rate is the change in gate current over the node's capacitance, so a filtered line needs about 16 pF at tt for 1.5 ppm/ns.
- Settling within 100 ppm of the final frequency means about 12 µV on ibf. The gate current times the resistance that holds the line must stay under that, so under about 4 kΩ.
- The bias term of the jitter estimate comes almost entirely from the 2 MΩ resistor's own noise (99.6 % of the bias devices' density at 1 MHz, ss_hot). Its density above the corner falls as 1/(√R·C), so 4 kΩ would need about 100 pF for the same noise, and the core's own noise, no longer filtered at 18 kHz, needs more.

## Low-impedance line tried

One scratch version moved the 2 MΩ filter onto a copy of ibp that only PMOS output sources load, and made ibn the gate line of an output diode fed by those sources. Runs on the transistor schematic with the fixed draw:

| version, run | figure |
|---|---|
| 480 µA output, 10 pF, `crobit.jitter` tt | total 2.64 ps, bias 1.44 ps (now 2.62 and 0.96) |
| 1.34 mA output, 15 pF, `benches.tuning` tt | f_low 2.49 GHz, f_high 7.38 GHz, overlap 10.7 %, Kv 2.36 GHz/V, bias gain 52.2 GHz/V, drift 0.22 ppm/ns |
| 480 µA output, drift deck ss_hot | drift 0.14 ppm/ns |
| 1.34 mA output, operating point ss_hot | the output sources' gate current drops 1.44 mV across 2 MΩ |

The output line settles within 5 ns of a ring start and the drift is gone. The unfiltered output stage needs about 1.3 mA (0.9 mW) to bring its noise under the present bias term. The gate current of its sources still offsets the filtered line by about 1.4 mV at ss_hot, about 1.7 % of frequency reached over 36 µs after the bypass opens. The 15 pF on the filtered line also slowed the start from enable: at ss_hot the ring ran at 1.8 to 5.1 GHz 128 ns after en, and a start-up helper tried on it either switched off too early or never. These cells were not kept.

## Open

- The cells in spice/ are unchanged, so the loop bench still needs its hold on ibf.
- The jitter of the first low-impedance version was run at tt only, and its start-up was not made to work.
- A second version (a fast copy of the core for start-up, a 50 kΩ, 37 pF filter on a copy that only the output
  sources load, 2 mA of PMOS sources into an 384-fin NMOS diode as ibn, a charge dummy on the bypass switch, and
  20 Ω in place of the ring's 500 Ω) started at every corner and passed the tuning rows: drift 0.27, 0.15 and
  0.40 ppm/ns, offset −13.7, −12.5 and +23.7 ppm 128 ns after en, bias gain 53, 38 and 70 GHz/V at tt, ss_hot and
  ff_cold, jitter 2.49 ps at tt and 2.53 ps at ss_hot by `crobit.jitter`, about 2 mW. With it tt, N = 12 locked in
  CI with no hold on ibf. The model bench failed on it at every corner in the same CI run: the pump's dead-zone
  passes did not converge (the up zone moved by 3 to 8.5 ps between the last two passes), one ring-gain operating
  point failed at tt, and bandwidth_low read 3.56 MHz at ss_hot. It is therefore not in spice/, and why the pump's
  zone moves with it was not found.
- `crobit.ring_bench` has the drift and bias-gain runs with their tests, but the tuning bench does not call them. Called from the tuning bench on an intermediate commit they read 71.3 GHz/V and 7.68 ppm/ns at ff_cold on the present cells, and the sensitivity deck stopped with a time step too small at ff_cold on the ring of the planted band fault, which voided the bench's figures there. They come back into the bench once that deck converges on a faulty ring too.
