# First closed loop on behavioural blocks

The sampling loop was closed at 6.0 GHz (N = 24) on the behavioural blocks in model/, before any transistor block takes their place. Each block has the ports of its transistor cell, so the blocks can be swapped one at a time. The bench is `python3 -m benches.model_loop --corner tt`, which writes into build/model/CORNER/.

## Blocks

| cell | ports | behaviour |
|---|---|---|
| crobit_ring_beh | vdd vss vtune ibn b0..b4 ph0 ph1 ph2 | Verilog-A phase integrator (crobit_ring_va). f = fband·(1 + (kv·dv + kv2·dv² + kv3·dv³)/f0) with dv = vtune − v0 and 1/fband = 1/f0 + Σ bi·tbi. Each phase is vdd/2·(1 + sin), or a tanh-shaped sine when sharp > 0, and each lags the one before by 240°. |
| crobit_sspd_beh | vdd vss ref vin vs vr gate | Tracks vin onto 5 fF (10 mS, 0.5 ps) from the reference rising edge until a copy of the reference delayed by an RC (tpulse = 30 ps) crosses vdd/2. vr is vin through 100 kΩ into 1 pF. gate is the reference high phase after the sample. |
| crobit_gm_beh | vdd vss vs vr gate en ibn g0..g3 out | Sources (gm + gmstep·code)·(vr − vs) into out while gate and en are high, with a soft limit at vlinear (10 V by default, so linear). |
| crobit_filter_beh | vdd vss vtune vmid preset | R in series with C1, C2 across both, and a 1 mS preset path to vmid. |
| crobit_gm_fixed_beh | vdd vss vs vr gate out | crobit_gm_beh at one code with en high, for the loops of crobit.behavioural.loop_body. |
| crobit_filter_rc_beh | vtune vss | crobit_filter_beh without the preset path, for the same loops. |

The bias input ibn is not used by any behavioural block, and the bench ties it to vss. The band bits were held at zero in this loop. A separate check of the ring (tb0 = −10 ps, kv2 = 1 GHz/V², vtune 0.45 V) gave 6.5532 GHz against the 6.5532 GHz that the expression predicts, and the tanh shaping with sharp = 3 raised the crossing slope by 3.013 against 3/tanh 3 = 3.015.

## Bench

The loop is opened first for eight reference cycles with the ring at exactly 6.0 GHz, which must give the same sampling error on every cycle. The reference is then delayed so that the first closed-loop sample lands 0.225 of a VCO period (37.5 ps) after a rising crossing of ph1. vtune and the C1 node start at vdd/2 by `.ic`, which is where the ring runs at 6.0 GHz. The closed loop runs for 300 reference cycles, the reference then steps 5 ps later, and the run goes on for 400 more cycles.

The sampling instant is the falling crossing of the sampler's track signal, and the error is that instant minus the nearest rising crossing of ph1 at vdd/2. Lock is read over the last 50 cycles before the step with a 1 ps tolerance. The slow tail of the lock is still decaying when the step comes (0.007 ps at tt, 0.047 ps at ss_hot), so the exponential fitted to it is taken off the later errors. The closed-loop response is read from the step by transforming the discrete derivative of the normalised output phase. It is compared with the linear loop equations for the loop as simulated, that is, with the measured Kpd, Kcp = Gm times the measured gate duty, and the delay of the gate's centre after the sample.

## Results

The ring, Kv (1.5 GHz/V) and f0 (6.0 GHz at vdd/2) are nominal at every corner, so the ss_hot and ff_cold columns move only the supply (hence Kpd), R and C. Gm is set for a 6 MHz asymptotic crossover with Kcp = Gm/2 and divided by rscale, as the bias resistor would do.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| static error (ps) | 0.29 | 0.41 | 0.22 |
| settling to within 1 ps (ns) | 360 | 392 | 292 |
| undershoot after the first approach (ps) | 3.73 | 2.92 | 5.02 |
| vtune excursion (mV) | 3.0 | 3.1 | 2.8 |
| Gm (µS) | 9.37 | 8.22 | 11.16 |
| Kpd measured (V/rad) | 0.350 | 0.332 | 0.367 |
| closed-loop bandwidth, step (MHz) | 8.367 | 8.625 | 8.330 |
| closed-loop bandwidth, equations (MHz) | 8.379 | 8.648 | 8.326 |
| peaking, step (dB) | 0.875 | 0.662 | 1.228 |
| peaking, equations (dB) | 0.875 | 0.665 | 1.228 |
| crossover, equations (MHz) | 5.87 | 5.75 | 5.99 |
| slow tail, measured (ns) | 169 | 258 | 94 |
| slowest closed-loop pole, equations (ns) | 169 | 259 | 92 |
| CPU per corner (s) | 100 | 100 | 99 |

The static error is the behavioural sampler's own aperture, which lies about 0.25 ps after the reported instant (see the note Behavioural model: simulator pitfalls). It is not a property of the loop.

## What the loop showed

- A Gm of 9.4 µS gives the 6 MHz crossover at tt. The sampler's 30 ps pulse leaves the gate high for 0.492 of the cycle, so Kcp is 1.5% under Gm/2, and the crossover lands at 5.87 MHz. The design values in Crobit architecture (section Loop), Kcp = Gm/2 and a 1 ns delay, predict 8.53 MHz, and the loop as built reads 8.37 MHz.
- Bandwidth and peaking agree with the equations within 0.3% and 0.003 dB at all three corners once the Kcp and delay of the built loop are used. The closed-loop bandwidth is 1.43 times the crossover at tt (1.39 at ff_cold and 1.50 at ss_hot), close to the 1.45 assumed in the architecture.
- The step response taken at the samples leads the continuous equation by about half a reference cycle. At the same instants the two differ by up to 6.1% of the step, and with the equation read 2 ns later by 0.35%. Fitting the equation read that way gives a gain of 0.999 and a delay of 1.01 ns, against 0.985 ns for the centre of the gate. We take the lead to be the sampled nature of the loop, because each cycle's charge has arrived in full by the next sample. Magnitude figures are not affected.
- The 37.5 ps error is gone in 60 ns. The error then undershoots by about a tenth of the initial error and returns with the slow closed-loop pole, which sits a little above the zero (169 ns against 1/(2π·0.8 MHz) = 199 ns). That tail sets the settling time: the fitted tail, carried back to the first sample, is 8.5 ps at tt, so settling to 1 ps takes 169 ns·ln 8.5 = 360 ns.
- The lock transient stays within 4.4 ps of the linear equation (read half a cycle later), and the gap is largest in the first 30 ns. The sine detector has only 70% of its small-signal gain at 0.225 of a period, so the first approach is a little slower than the equation's.

## Length of the transistor run

The transistor run needs the settling time plus the 50-cycle lock window, and its static error should be read once the tail has fallen under 0.1 ps. From a T/5 error at 6.0 GHz this gives:

| purpose | tt | ss_hot |
|---|---|---|
| settled within 1 ps | 0.36 µs | 0.39 µs |
| settled, plus the 50-cycle window | 0.56 µs | 0.59 µs |
| tail under 0.1 ps | 0.75 µs | 1.0 µs |

These figures scale with the transistor ring's own Kv and the Gm code through the crossover, and with R·C through the slow pole (258 ns at ss_hot against 169 ns at tt, for an R·C 1.44 times larger). A smaller starting error shortens only the tail term, by τ·ln of the ratio. The behavioural loop takes 36 s of CPU per simulated microsecond at a 1 ps step.
