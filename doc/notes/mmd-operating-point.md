# Divider: no DC operating point at ff_cold

## Symptom

Any deck holding crobit_mmd stopped at ff_cold before its transient began, with "Transient op failed, timestep too small", gmin and source stepping both giving up, and NaN on every node, kit cells included. The same deck ran at tt and ss_hot, though at tt it also failed whenever reset was low.

## Cause

The TSPC flops leave nodes that only leakage defines while the clock is static: x while the clock is high and its pull-down is off, y during evaluation with x low, and the output while the clock is low. At -40 °C the LVT leakage is so small that these nodes drive gates from almost no conductance, and Newton iterations on the BSIM-CMG cards diverge. A floating node between two off devices that drives a single inverter is enough to reproduce it at ff_cold (gmin and source stepping fail, only the transient operating point converges), while the same node without the inverter converges.

## What was tried

| change | result at ff_cold |
|---|---|
| weak keeper on every flop output | 8 of 8 static states still fail |
| keepers on x, y and the output | 2 of 8 still fail |
| .option gmin=1e-10, gminsteps, srcsteps, klu, gear | fail |
| .option rshunt=1e12 | fail |
| .option rshunt=1e9 | converges |

Keepers would also slow the first cell and cost a third more devices, so they were taken out again.

## Fix

crobit_mmd stays dynamic. Its own bench (crobit.mmd_bench) starts the transient from uic with reset held high for the first 150 ps, which sets every flop through its reset pull-down on y. Any other deck that holds the divider needs the same treatment, or a shunt of 1 GΩ on every node if it must have an operating point. The tuning bench keeps the divider in reset and gives its operating point a 1 TΩ shunt, as its own note records.

At ff_cold a maximum step above 2 ps also stops the count transient, at a kit inverter's drain ("timestep too small"), so the bench keeps the step at or under 2 ps.
