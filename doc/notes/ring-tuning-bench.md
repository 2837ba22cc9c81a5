# Ring: tuning bench

The tuning bench runs every band code at both vtune limits with the ring loaded as in the loop, and reports coverage, band overlap and Kv. One ngspice process runs all 64 transients of a corner.

## Setup

| item | setting |
|---|---|
| bias | crobit_bias, en driven high through a kit inverter |
| band bits | b0 to b4 through kit inverters (INVx1_ASAP7_75t_L) from DC levels |
| vtune | source at the limit through 2.5 kΩ (rscale), 2 pF (cscale) on the node |
| ph0 | crobit_buffer into 30 fF (cscale) of spine |
| ph1 | crobit_sspd vin, reference held low, so the sampling switch stays open |
| ph2 | INVx1_ASAP7_75t_L in place of the crobit_mmd clock input (a 2 + 2 fin inverter); `--divider-cell` places the whole divider at N = 24, held in reset |
| supplies | separate sources for the ring, the buffer with spine, and everything else |
| transient | 2.2 ns, trap, 2 ps maximum step for codes 16 to 31 and 3 ps below, measured from 0.5 ns |
| mismatch | the fixed draw on every transistor, reapplied after each reset |

The vtune limits are the larger of the two low compliance limits and the smaller of the two high ones, from the transconductor and helper pump characterisations at the same corner. The option `--vtune-limits LOW HIGH` replaces them for characterisation runs outside signoff.

## Figures

- f_low_ghz is the lowest frequency of any band at the low limit and f_high_ghz the highest of any band at the high limit.
- overlap_min_pct is the least of (f_max(k) − f_min(k+1))/f_min(k+1) × 100 over adjacent codes. A pair counts when the span between f_max(k) and f_min(k+1) touches 3.0 to 6.0 GHz, so every pair whose ranges both meet the window counts, and so does a gap that straddles either end of it.
- Kv is (f_max − f_min)/(v_high − v_low) for every band whose range meets the window, in GHz/V (multiply by 2π for rad/s/V).
- div_margin is the divider's highest counting frequency at the same corner over the fastest band's frequency at the high limit.

## Run time

The sweep takes 80 to 140 s of CPU a corner on this machine, and the whole bench 190 to 215 s with the compliance and divider characterisations that it calls. With `--plot` every band is also run at three inner vtune levels (160 transients, 420 s at tt).

## Numerical problems met

- An operating point sought right after a transient, from the end state of the oscillation, failed to converge after about 60 runs in one process. Each run now starts with reset, and the fixed mismatch draw is applied again after it because reset clears every alter.
- At ff_cold the operating point failed at some codes, first with gmin and source stepping both giving up, later with NaN node voltages. Three changes cleared most cases: a 1 TΩ shunt on every node (rshunt), ph0 held at 0.1 V for the operating point by a bench switch that opens 5 ps into the run (in place of .ic), and the divider's dynamic nodes kept out of the deck (see below). A point that still fails is run once more on its own with ph0 held at vdd − 0.1 V, and a second failure stops the bench.
- Releasing the divider's reset during the run stopped the transient (timestep too small), so the divider, when placed, stays in reset. Its clock input loads ph2 in the same way.
- The whole divider held static more than doubled the CPU time of every run (about 7 s against 3 s a point at ff_cold) and slowed every operating point. By default ph2 is loaded with a kit inverter slightly larger than the divider's input stage. On an earlier version of the ring at ff_cold the two loads gave f_low 2.6643 against 2.6668 GHz and f_high 9.967 against 9.989 GHz, so the inverter reads low by 0.1 to 0.2 %.
- With the bias filter in the ring at 100 kΩ and 200 fF, the start of oscillation kicked ibf by about 4 mV through the feet's gate capacitance, and the frequency then drifted by 3.5 % over 40 ns as the filter recovered. The filter is now 10 kΩ with 2 pF, which keeps the same corner (8 MHz) and leaves a drift of 0.15 % over 20 ns.
