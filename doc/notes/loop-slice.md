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

Runs of this release's loop bench on the transistor schematic, standalone (`python3 -m benches.loop`), one run
folder a point:

| point | charge zero (ps) | slice, samples 1 to 5 (ps) | trend (ps a cycle) | twin's last sample (ps) | settling run's static (ps) | act | locked |
|---|---|---|---|---|---|---|---|
| tt, N = 24 | −1.10 | −1.17 | 0.032 ± 0.008 | −0.71 | −3.31 | low | 1 |
| ss_hot, N = 12 | 5.64 | 5.08 | 0.075 ± 0.014 | 6.10 | 8.20 | low | 1 |

Neither point holds at the charge zero. At tt, N = 24 the twin rises from −1.14 to −0.71 ps over eleven cycles,
slowing from 0.065 to 0.055 ps a cycle, and at ss_hot, N = 12 it rises faster toward the end (0.14 ps a cycle),
toward the settling run's 8.2 ps. So the in-situ charge zero, read with vtune forced, is not the closed loop's
equilibrium, and the static error stays unprinted at both points (pending `static_phase_error`). With vtune forced
the window's charge flows into a fixed voltage, while in lock the filter's resistor moves vtune during the window,
and the sampler's pull on the ring changes with the sampling phase. Neither enters the charge zero. CI's figures at
every point are in the README.

## Failures and fixes

- The earlier slice started from the behavioural settling run's state and ran seven cycles beside its twin. Its
  twin moved by 0.026 to 0.227 ps a cycle, so none of its static errors was a settled figure.
- The benches held clr low, so in the whole deck the divider, released before the first reference edge, set act
  at 3.47 ns and failed `make lock`. Every whole-deck run now drives clr as the controller does, and the first
  reference edge falls on the divider's first edge.
- At ff_cold the 3 ps step limit stopped on a collapsed step at 3.38 ns, so every whole-deck run after the first
  preset falls back to the 1.5 ps limit (note on the loop bench's run time).
