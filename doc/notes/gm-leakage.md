# Transconductor: leakage into vtune at ss_hot

## Symptom

The coupled-input transconductor first cut its output units at their rails only, with 16-fin window switches at l = 21 nm. At ss_hot `crobit.gm_bench.leakage` gave 48 nA out of vtune between windows (en high, gate low) and 21 nA with en low, against 5 nA allowed for the block. The weak-inversion cell that it replaced leaked about 0.01 nA.

## Cause

At ss_hot an LVT fin that is off still carries about 1 nA with a few hundred millivolts across it, at l = 42 nm as well as at l = 21 nm. The open rail switch passed its own leakage through the output units, whose gates were still on their diodes. Turning the units off at their gates instead (rails left on) gave 28 nA, from the 31 unit fins that sit on vtune at zero Vgs. The earlier cell had only a small transmission gate on vtune, with its other side parked on a follower of vtune, so nothing on vtune saw more than millivolts.

## Fix, and what remains

The output units are now off at their gates and at their rails between windows, with the rail switches at l = 42 nm. The leakage at ss_hot is then 12 to 14 nA between windows and about the same with en low, over vtune from 0.15 to 0.55 V. A second rail switch in series brought it only to 11 nA, because at 125 °C a stack of two off devices leaks about half as much as one, so it was not kept. At tt the leakage is about 1 nA.

This is still above the 5 nA target, and stays open. It uses about a quarter of the 50 nA that the static error budget allows on vtune at ss_hot. The fix that we know works is the earlier one: put the output units on a node of their own, joined to vtune by a small transmission gate and parked between windows on a follower of vtune. It costs about 20 devices, and the follower's offset times the node capacitance is then handed to vtune at every window.
