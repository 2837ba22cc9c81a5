# Loop bench: the split run

The whole transistor deck costs about 14 s of ngspice CPU per simulated nanosecond at tt (752 BSIM-CMG devices,
3 ps steps, measured on a 40 ns free run of the first transconductor's deck), and the loop needs 250 to 450 ns to
settle from a fifth of a period. The loop bench therefore splits each point into the runs below, and the whole deck
from a fifth of a period stays a recorded make target (`make lock`).

## Runs of one point

| run | deck | what it gives |
|---|---|---|
| block measurements | crobit_gm and crobit_pump compliance decks, the transconductor's Kcp per code and its transfer | vtune limits, the code table, the linear range |
| band and vtune | whole deck with vtune forced through 10 Ω, 2.5 ns each | the band by successive approximation, vtune for N × 250 MHz by secant steps, Kv and the ring's waveform |
| preset | whole deck, vtune forced, the ring free-running for 4 ns and one reference edge | the settled frequency at the preset (preset_error_ppm), the sampler delay, and the crossings that place later reference edges |
| calibration | split deck, loop open | the sampling instant of the split deck |
| settling | split deck: crobit_ring_va and crobit_div_va fitted at the corner, every other block in transistors | lock from a fifth of a period, the settled error, and the end state |
| slice | whole deck started in the settling run's end state: 4 cycles in lock, then a 3 ps later reference for 10 cycles | static error, spur and power on transistors, the divider's count, the sign of the correction |
| model (N = 24) | the model's loop around the same fitted ring | the model's response to the same step, for step_error_pct |
| leakage | whole deck, both loops open | vtune_leak_na |

The fitted ring is a cubic in vtune through the band's tuning points, raised to the frequency that the preset run
measured at the preset vtune, so the settling run starts with the transistor ring's own preset error. Its sampled
node has the transistor ring's mean level, swing and rising slope at the crossing, so the sampler sees the same
Kpd. The divider counts the model ring's phase and puts its rising edge on the reference edge, where the helper
leaves it.

## Lock

A point is locked when all of these hold:

- the settling run's last 16 errors spread by at most 1 ps and its last half moves by less than 0.5 ps from its
  first half;
- no cycle slips (no step of more than a quarter of a VCO period between samples) and act stays low under the wide
  zone;
- in the slice, every whole divided period holds exactly N ring cycles;
- after the reference step the error returns toward the lock point and ends between zero and 0.9 of the step.

Static error, spur and power are printed only for a locked point. The static error is the mean of the slice's four
cycles in lock, and spur and power come from the same four whole reference cycles.
