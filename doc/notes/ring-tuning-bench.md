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
- Kv is (f_max − f_min)/(v_high − v_low) in GHz/V (multiply by 2π for rad/s/V). kv_min_ghz_per_v and kv_max_ghz_per_v are the least and largest over the bands that hold a channel (N × 250 MHz for N = 12 to 24).
- kv_6g_ghz_per_v is the Kv of the band that holds 6.0 GHz with the centre of its range nearest 6.0 GHz, the band that the search would pick from a count at mid vtune. Its code is printed as kv_6g_code. The figure fails when no band holds 6.0 GHz.
- div_margin is the divider's highest counting frequency at the same corner over the fastest band's frequency at the high limit.

## Run time

With the ring that steers a bias current, the whole bench took 530 to 680 s of CPU a corner (`/usr/bin/time -v python3 -m benches.tuning --corner NAME`, user time with the ngspice children), nearly all of it in the sweep at 7 to 10 s a transient. The machine was shared with other simulations at the time. Run side by side at tt, the bench took 558 s with the earlier ring, which had vtune on its feet, and 675 s with the present one, so the added tuning path costs about a fifth more. With `--plot` every band is also run at three inner vtune levels (160 transients, 1160 s at tt).

A larger maximum step does not help (2.5 ps for codes 16 to 31 and 4 ps below, still 50 steps a cycle at the fastest band). A `crobit.ring_bench.sweep` of eight points at ff_cold with the larger steps took 47 s against 44 s and moved no frequency by more than 0.02 %, because ngspice's own error control sets the step at the edges. The time goes into the device evaluations of the whole loaded deck.

## Numerical problems met

- An operating point sought right after a transient, from the end state of the oscillation, failed to converge after about 60 runs in one process. Each run now starts with reset, and the fixed mismatch draw is applied again after it because reset clears every alter.
- At ff_cold the operating point failed at some codes, first with gmin and source stepping both giving up, later with NaN node voltages. Three changes cleared most cases: a 1 TΩ shunt on every node (rshunt), ph0 held at 0.1 V for the operating point by a bench switch that opens 5 ps into the run (in place of .ic), and the divider's dynamic nodes kept out of the deck (see below). A point that still fails is run once more on its own with ph0 held at vdd − 0.1 V, and a second failure stops the bench.
- Releasing the divider's reset during the run stopped the transient (timestep too small), so the divider, when placed, stays in reset. Its clock input loads ph2 in the same way.
- The whole divider held static more than doubled the CPU time of every run (about 7 s against 3 s a point at ff_cold) and slowed every operating point. By default ph2 is loaded with a kit inverter slightly larger than the divider's input stage. On an earlier version of the ring at ff_cold the two loads gave f_low 2.6643 against 2.6668 GHz and f_high 9.967 against 9.989 GHz, so the inverter reads low by 0.1 to 0.2 %.
- With the bias filter in the ring at 100 kΩ and 200 fF, the start of oscillation kicked ibf by about 4 mV through the feet's gate capacitance, and the frequency then drifted by 3.5 % over 40 ns as the filter recovered. The filter then became 10 kΩ with 2 pF, which kept the same corner (8 MHz) and left a drift of 0.15 % over 20 ns. It was then 500 Ω with 4 pF behind a 2 MΩ output filter in crobit_bias, and is now 20 Ω with 4 pF on the bias cell's low-impedance output diode (see Bias: a ring bias line that the running ring cannot pull).
