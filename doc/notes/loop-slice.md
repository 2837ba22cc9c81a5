# Loop bench: the whole-deck slice

The slice runs the whole transistor deck for twelve reference cycles, six in lock and six with the reference
delayed by 3 ps. It starts at the transistor loop's own equilibrium as the in-situ runs find it, not at the state
of the behavioural settling run:

- vtune and C1 start at the value where the transistor ring runs on the channel. That value comes from the last
  preset run's frequency in lock (sampled as in lock, vtune forced) and the fitted ring's local gain.
- The first reference edge falls on the divider's first rising edge, as in lock, and is placed on the free-running
  ring's crossings so that the first sample lands at the in-situ charge zero. The charge zero is the sampling error
  at which the charge into vtune over a whole reference cycle is zero: the window's charge against the sample's own
  and the last sample's phase, plus the low-phase leakage times the reference period (`crobit.insitu.charge_zero`).
  It comes from the gain run, which holds vtune forced at the same value, so every point runs that one in-situ run
  and N = 24 runs the other three beside it for the loop-gain figures.
- clr is held high until half a cycle after the first reference edge and then released through a kit inverter,
  as the controller does when it starts watching act. The transistor act latch is read from 0.2 ns after clr
  falls, and a set act fails locked.

The first sample meets a hold capacitor and a transconductor started from the operating point, so the trend of the
loop is the straight line through samples 1 to 5. Its slope and standard error are printed
(`slice_trend_ps_per_cycle`). Where the slope is within 0.01 ps a cycle the loop sits at its own equilibrium, the
mean of samples 1 to 5 is printed as static_error_ps, and the step response is read against the trend line. Where
it is not, no static error is printed, and a twin of the same deck without the step runs after the slice, so the
response is the difference of the two. The reason for the 0.01 ps limit is the loop's integral tail: at a time
constant of 50 to 72 cycles, a larger slope hides 3 to 4.5 ps of static error.

The test of the step fits the per-cycle decay of the response, d(k) − d(k+1) = rate·d(k), by least squares
(`crobit.measure.step_decay`) and asks for a positive jump and a rate above its own standard error. The divider must
count N on every cycle. Spur and power are read over the five cycles ahead of the step. model_agreement is the
largest gap between the response and the model of record's step (block figures), as a share of the step; the model
on the in-situ figures is printed beside it (`step_error_insitu_pct`).

## Results

Split run in CI on this release (`.ci/run` on a clean clone, the README's run), transistor schematic for the slice
and its twin. Every point's trend lay beyond 0.01 ps a cycle, so the twin ran at every point and no static error
was printed.

| point | charge zero (ps) | slice, samples 1 to 5 (ps) | trend (ps a cycle) | settling run's static, magnitude (ps) | decay a cycle | act | locked | slice and twin CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt, N = 24 | −1.10 | −1.17 | 0.032 ± 0.008 | 3.31 | 0.036 ± 0.009 | low | 1 | 755 |
| ss_hot, N = 24 | 1.72 | −1.43 | −0.371 ± 0.064 | 0.24 | 0.294 ± 0.017 | low | 1 | 719 |
| ff_cold, N = 24 | −2.40 | −2.94 | −0.084 ± 0.017 | 2.03 | 0.102 ± 0.013 | low | 1 | 1179 |
| tt, N = 12 | 0.97 | 0.97 | 0.045 ± 0.007 | 0.06 | 0.036 ± 0.008 | low | 1 | 653 |
| ss_hot, N = 12 | 7.06 | 6.33 | 0.093 ± 0.012 | 8.65 | 0.015 ± 0.004 | low | 1 | 647 |
| ff_cold, N = 12 | −1.31 | −1.47 | 0.035 ± 0.014 | 0.22 | 0.101 ± 0.013 | low | 1 | 1075 |

The loop does not hold at the charge zero. At tt, N = 24 the standalone twin of the same point rose from −1.14 to
−0.71 ps over eleven cycles, slowing from 0.065 to 0.055 ps a cycle, and `make lock` at that point was still at
−4.68 ps and rising 0.034 ps a cycle after 149 cycles (README). At ss_hot, N = 24, whose loop corrects 0.29 of an
error a cycle, the slice fell from 1.72 ps to about −1.4 ps within its first cycles. So the in-situ charge zero,
read with vtune forced, is not the closed loop's equilibrium. With vtune forced the window's charge flows into a
fixed voltage, while in lock the filter's resistor moves vtune during the window, and the sampler's pull on the
ring changes with the sampling phase. Neither enters the charge zero. The static error stays open
(`static_phase_error`).

## Failures and fixes

- The earlier slice started from the behavioural settling run's state and ran seven cycles beside its twin. Its
  twin moved by 0.026 to 0.227 ps a cycle, so none of its static errors was a settled figure.
- The benches held clr low, so in the whole deck the divider, released before the first reference edge, set act
  at 3.47 ns and failed `make lock`. Every whole-deck run now drives clr as the controller does, and the first
  reference edge falls on the divider's first edge.
- At ff_cold the 3 ps step limit stopped on a collapsed step at 3.38 ns, so every whole-deck run after the first
  preset fell back to the 1.5 ps limit. A step bound at the divider's falling output edge now keeps them at 3 ps
  (note on the loop bench's run time).
