# Loop bench: starting the transistor loop

The loop bench starts crobit_top from an operating point, presets vtune and the C1 node from its own tuning runs,
and closes the sampling loop with a known phase error. Five things went wrong on the way.

## Ring settles after the operating point

- Symptom: the first closed run at tt drifted from 6.005 to 5.975 GHz over 50 ns with vtune nearly still, and the
  loop slipped cycles.
- Cause: the tuning runs measure 2.5 ns after the operating point, where the ring is held in one state. The bias
  line inside the ring (then 10 kΩ, 2 pF) and the floating band plates settle to their running values over tens of
  nanoseconds, so the short runs read fast. The sampling loop pulls in only a few MHz.
- Fix, first release: every closed run held the reference low for its first 40 ns, and two probe runs of the
  same deck measured the settled frequency and the error of the first sample.
- Later: a 40 ns free run of the whole deck at tt with vtune forced through 10 Ω read 6.1369 GHz over 1 to 3 ns
  and 6.1381 to 6.1387 GHz over every later window up to 40 ns, so with vtune held the ring settles within about
  60 ppm in 2.5 ns (a scratch deck of the loop bench's body, not kept). The drift of the first
  closed runs came with vtune free. The split run now uses a 4 ns lead-in and measures the preset in the same
  deck (note on the split run).

## Divider has no operating point while running

- Symptom: the operating point of the whole deck failed.
- Cause: the TSPC divider's dynamic nodes have no DC solution with the reset released.
- Fix: the bench holds divrst high through the operating point and releases it after 0.3 ns through a kit
  inverter, as the logic will.

## Transconductor off has no operating point

- Symptom: with en low (or code 0) the operating point failed, because the disabled slices leave nodes with no
  DC path.
- Fix in the bench: the transconductor stays enabled at its code in every run, and the open-loop runs hold vtune
  through 10 Ω (tuning) or a source (leakage). The leakage run keeps the reference low, so the transconductor sits
  in its gated-off state between windows, which is its state in lock. The disabled state itself is left as found
  and is not simulated by the loop bench.

## Operating point with the mismatch draw

- Symptom: with the fixed draw applied the operating point failed for some band codes, though it converged with no
  draw and with the draw of any one block.
- Fix: every run shunts each node with 1 TΩ and holds ph0 high through the operating point. Where that fails, the
  bench tries ph0 low, then shunts of 10 GΩ and 1 GΩ, in that fixed order. The shunt adds at most 0.7 nA to any node
  at 1 GΩ.

## Kit inverter node at ff_cold

- Symptom: at ff_cold the transient stopped at 1.34 ns with a time step too small on the drain of the kit
  inverter that drives the static control pins, with trap and with gear.
- Fix: 20 fF on each of the two control nets, which stand for the wiring of the logic's outputs. 2 fF cleared one band code at ff_cold and not the next.
