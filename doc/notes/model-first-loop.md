# First closed loop on behavioural blocks

The sampling loop was closed at 6.0 GHz (N = 24) on the behavioural blocks in model/ before any transistor block took their place. Each block has the ports of its transistor cell, so the blocks can be swapped one at a time. The bench is `python3 -m benches.model_loop --corner tt`, which writes into build/model/CORNER/.

## Blocks

- crobit_ring_beh, a Verilog-A phase integrator (crobit_ring_va), runs at f = fband·(1 + (kv·dv + kv2·dv² + kv3·dv³)/f0) with dv = vtune − v0 and 1/fband = 1/f0 + Σ bi·tbi. Its three phases are sines (tanh-shaped when sharp > 0) 240° apart. Terms added later (steered tanh, untuned period, track input) default to no effect.
- crobit_sspd_beh tracks vin onto 5 fF (10 mS) from the reference rising edge until an RC-delayed copy of the reference (tpulse = 30 ps) crosses vdd/2. vr is vin through 100 kΩ into 1 pF, and gate is the reference high phase after the sample.
- crobit_gm_beh sources (gm + gmstep·code)·(vr − vs) into out while gate and en are high, limited softly at vlinear (10 V by default). crobit_gm_fixed_beh is the same at one code.
- crobit_filter_beh is R in series with C1, C2 across both, and a 1 mS preset path to vmid, which crobit_filter_rc_beh leaves out.

The bias input ibn is unused and tied to vss, and the band bits are held at zero. A check of the ring (tb0 = −10 ps, kv2 = 1 GHz/V², vtune 0.45 V) gave the 6.5532 GHz that the expression predicts.

## Bench

The loop is first opened for eight reference cycles with the ring at exactly 6.0 GHz, which must give the same sampling error on every cycle. The reference is then delayed so that the first closed-loop sample lands 0.225 of a VCO period (37.5 ps) after a rising crossing of ph1. vtune and the C1 node start at vdd/2 by `.ic`. The closed loop runs for 300 reference cycles, the reference then steps 5 ps later, and the run goes on for 400 more cycles.

The error is the falling crossing of the sampler's track signal minus the nearest rising crossing of ph1. Lock is read over the last 50 cycles before the step with a 1 ps tolerance. The closed-loop response is the transform of the discrete derivative of the step response, with the fitted slow tail taken off, and is compared with the loop equations for the loop as simulated (measured Kpd, Kcp = Gm times the measured gate duty, and the delay of the gate's centre after the sample).

## Results

The ring (Kv 1.5 GHz/V, 6.0 GHz at vdd/2) is nominal at every corner, so the corners move only the supply (hence Kpd), R and C. Gm is set for a 6 MHz asymptotic crossover with Kcp = Gm/2 and divided by rscale.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| static error (ps) | 0.29 | 0.41 | 0.22 |
| settling to within 1 ps (ns) | 360 | 392 | 292 |
| Gm (µS) | 9.37 | 8.22 | 11.16 |
| Kpd measured (V/rad) | 0.350 | 0.332 | 0.367 |
| closed-loop bandwidth, step and equations (MHz) | 8.367, 8.379 | 8.625, 8.648 | 8.330, 8.326 |
| peaking, step and equations (dB) | 0.875, 0.875 | 0.662, 0.665 | 1.228, 1.228 |
| crossover, equations (MHz) | 5.87 | 5.75 | 5.99 |
| slow tail, measured and slowest pole of the equations (ns) | 169, 169 | 258, 259 | 94, 92 |
| CPU per corner (s) | 100 | 100 | 99 |

The static error is the behavioural sampler's own aperture, which lies about 0.25 ps after the reported instant (Behavioural model: simulator pitfalls), and not a property of the loop.

## What the loop showed

- The sampler's 30 ps pulse leaves the gate high for 0.492 of the cycle, so Kcp is 1.5 % under Gm/2 and the crossover lands at 5.87 MHz. The design values in Crobit architecture (section Loop) predict 8.53 MHz of closed-loop bandwidth against 8.37 MHz built, and the ratio of bandwidth to crossover (1.39 to 1.50) is close to the 1.45 assumed there.
- The step response at the samples leads the continuous equation by about half a reference cycle, because each cycle's charge has arrived in full by the next sample. Read 2 ns later the equation agrees within 0.35 % of the step.
- The 37.5 ps error is gone in 60 ns. The error then undershoots by about a tenth and returns with the slow closed-loop pole, a little above the zero (169 ns against 199 ns for 0.8 MHz). That tail sets the settling time, 169 ns·ln 8.5 = 360 ns at tt from a tail of 8.5 ps carried back to the first sample.
