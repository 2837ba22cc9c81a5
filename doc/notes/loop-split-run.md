# Loop bench: the split run

The whole transistor deck costs about 14 s of ngspice CPU per simulated nanosecond at tt (a 40 ns free run of the
first loop's deck, 3 ps steps), and the loop needs 200 to 450 ns to meet its lock criterion from a fifth of a
period. The loop bench therefore splits each point into the runs below. The whole deck from a fifth of a period is
the make target `make lock`, whose result is recorded in the README.

## Runs of one point

| run | deck | what it gives |
|---|---|---|
| block measurements | crobit_gm and crobit_pump compliance decks, the disabled pump's leakage, then at the controller's transconductor code for the band the end-to-end gain from a ramp of the ring's slope and the transfer | vtune limits, Kpd·Kcp, the linear range |
| band | the ring with its loads (the tuning bench's deck) at mid vtune, one short deck for each band that the logic's successive approximation reads | the band |
| vtune | the ring deck at five levels of that band, then the whole deck with vtune forced through 10 Ω, 2.5 ns a run, by secant steps | vtune for N × 250 MHz, Kv there, the ring's waveform, the tuning points of the fit |
| preset | whole deck, vtune forced and the ring's bias filter held, the ring free for 4 ns, every run after the first on the first run's kick, shunt, step limit and operating point; a placement run meets one reference edge and places the edge, and up to five more sample the ring on its rising crossing for four cycles, with secant steps of vtune over runs at one step limit; a ring more than 2000 ppm off in its lead-in first takes up to three steps on its free-running frequency, each with a new placement run | the drift of the sampling error from the second sample on, so the frequency in lock with the kicks in it (preset_error_ppm), the sampler delay, and the crossings that place later reference edges |
| model | the model's loop around the fitted ring, from the same preset and first error | how many cycles the long run needs, and a large-step transient to compare with |
| calibration | split deck, loop open | the sampling instant of the split deck |
| settling | split deck from the preset and a fifth of a period | lock, the settled error, and the end state |
| slice and twin | whole deck started in the settling run's end state, on the last preset run's kick, shunt, step limit and operating point: one cycle in lock, then a reference 3 ps later for 6 cycles; the twin keeps the reference on its grid | the step response as their difference, the divider's count; the twin gives static error, spur and power |
| in situ | whole deck at the same state with vtune forced at its lock value through 10 Ω (note on the loop gain in situ), beside the slice | Kpd·Kcp, the sampler's loss and pull, local Kv, each against the model's figure |
| model step (N = 24) | the model's loop in lock, given the same step, once on the in-situ figures and once on the end-to-end ones | step_error_pct, step_error_e2e_pct |
| leakage | whole deck, both loops open | vtune_leak_na |

The split deck is crobit_top with four blocks in behavioural form: the ring (crobit_ring_va), the divider
(crobit_div_va), and the helper's PFD and pump (crobit_pfd_beh, crobit_pump_beh). Every other block is the
transistor cell. The helper is idle in lock (its pump sources are off), but the kit flip-flops of the PFD and the
pump's delay lines still switch at every reference edge and took 64% of the split deck's CPU (a 22 ns run took
217 s with them and 76 s without). A current source on vtune carries the disabled transistor pump's measured
leakage in their place, and the slice runs both cells in transistors, where act must stay low.

No run puts an element inside a block. The ring's bias node is driven by the low-impedance line of the bias
cell, so the running ring cannot pull it (note on the ring pulling its bias line). The model's loop takes the
end-to-end Kcp at the pick, and its linear range divided by the sampler's held-value gain.

The fitted ring is a cubic in vtune through the band's tuning points, raised to the preset run's frequency in lock.
Each sample and window delays the transistor ring by a fraction of a picosecond (about 0.45 ps a cycle at tt), which
the loop must hold as a frequency offset, so the preset counts it. The model ring's sampled node has the transistor
ring's mean level, swing and rising slope at the crossing, so the sampler sees the same Kpd. The divider counts the
model ring's phase and puts its rising edge on the reference edge, where the helper leaves it.

## Lock

A point is locked when all of these hold:

- the settling run's last 16 errors spread by at most 1 ps and its last half moves by less than 0.5 ps from its
  first half;
- no cycle slips (no step of more than a quarter of a VCO period between samples) and act stays low under the wide
  zone;
- in the slice, every whole divided period holds exactly N ring cycles;
- the slice's difference from its twin jumps by the step and decays, at a rate per cycle above its own fit error.

Static error, spur and power are printed only for a locked point. The static error is the mean of the twin's seven
samples, and spur and power come from its six whole reference cycles. The settling run lasts three times the count
of cycles that the model needed to meet the lock criterion, plus 8, and at most 240 cycles. At 1.25 times the count
the settling runs ended still moving (tt, N = 12 spread 1.67 ps after 67 cycles), because the transistor loop
slews more slowly than the model.

The model meets the criterion first at the bottom of its undershoot, so its count runs short of the tail that
follows, and in situ the transistor loop runs at about 0.75 of the model's gain. At twice the count tt, N = 24
ended with a spread of 1.13 ps in CI. At three times the count it locked (0.66 ps), but tt, N = 12 reached the
160-cycle cap of that release still on its tail (1.12 ps). The split deck's ring now bounds the time step only
around the reference edges and the track windows (note on the loop bench's run time), so a settling cycle costs
about a third of what it did and the cap was raised to 240. tt, N = 12 then runs 179 cycles and locks
(`signoff sim signoff/crobit.toml loop --corner tt --at ndiv=12`: settling spread 0.58 ps, static error 0.04 ps,
spur −67.9 dBc, 447 CPU s of settling against 1124 s for 160 cycles in the last CI, 2064 s of ngspice CPU for
the point).

## Model comparison

At N = 24 the model's loop (behavioural sampler, the transconductor's linear range, the corner's R and C) runs
around the same fitted ring in lock and gets the slice's reference step. step_error_pct is the largest gap between
the slice's response and the model's over the six cycles after the step, as a share of the step. The model of
record takes Kpd·Kcp and Kv from the in-situ runs of the point, and its ring carries the sampler's pull (kick on
the sample's own phase and on the last one's). The model on the end-to-end Kcp and the fitted Kv, which the model
bench still uses, gives step_error_e2e_pct. The large-step
gap between the settling run and the model's transient from the same start is printed too (large_step_gap_pct),
and `make lock` prints the same gap for the whole deck.

## The whole deck from a fifth of a period

`make lock` on this release's cells (tt, N = 24, 149 cycles, 7480 s of ngspice CPU) settles without a slip: the
error falls from 32.5 ps through zero near cycle 50, undershoots to −7.7 ps and returns on the integral tail to
−4.68 ps at cycle 149, spreading 0.57 ps over the last 16 cycles. It still prints locked = 0, because act went
high at 3.47 ns and stayed high. The transistor divider runs from reset through the 4 ns lead-in before the
first reference edge, so the PFD sees divided edges alone, and the bench holds clr low. A clr pulse after the
lead-in, as the controller gives before its handoff, is the fix; it has not been run, because one run of this
deck takes over two hours. The large-step gap to the model from the same start is 64.8 %.
