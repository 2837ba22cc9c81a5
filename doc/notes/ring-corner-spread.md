# Ring: corner spread of a lightly starved ring

## Symptom

A ring starved only a little, with a foot much stronger than the pull-down it feeds, ran 1.9 times faster at ff_cold than at ss_hot in its fastest band and 3.2 times faster in its slowest band (the slowest band carries most of its load in band capacitors, which move by cscale 0.8 against 1.2). To keep the slowest band under 3.0 GHz at ff_cold and the fastest over 6.0 GHz at ss_hot, the five bits would have had to cover a capacitance ratio near 7. The top band step would then have been near 19 %, which needs more than 24 % of fine range at ss_hot and gives a Kv several times the plan's.

| foot of each stage (prototype, unit size) | ff_cold / ss_hot, code 31 | ff_cold / ss_hot, code 0 |
|---|---|---|
| 200-fin fixed path, nearly unstarved | 1.93 | 3.16 |
| 64-fin fixed path | 1.57 | 2.50 |
| 32-fin fixed path | 1.27 | 1.92 |
| 16-fin fixed path | 1.11 | 1.63 |

These come from the prototype sweeps at unit size with the rise unstarved, frequencies taken at vtune = 0.17 V.

## Cause

An unstarved inverter's current follows the devices, and the LVT devices carry 2 to 2.8 times more current at ff_cold than at ss_hot for the same gate drive. The band capacitors add the cscale ratio of 1.5 on top.

## Fix

The fall of every stage is set mostly by the fixed path, which mirrors the constant-gm bias. Its current moves by less than 2 % over the three corners, so the fall time follows only the capacitance. The tuning devices add a smaller share beside it, and the rise stays unstarved for speed. At mid vtune at tt the fixed path holds about 93 % of the foot's saturation current.

The price was in the fine range. The tuning devices of that ring were driven straight from vtune, so their current at the ends of the vtune range moved by 2 to 3 times from ss_hot to ff_cold while the fixed path did not. The fine range was 14 to 18 % at ss_hot and 42 to 54 % at ff_cold, and Kv followed. The tuning devices were later replaced by a pair that steers a bias current (see Ring: fine range that followed the devices). The fixed path is still 132 fins per stage at l = 42 nm, split into four instances, and the bias line is filtered inside the ring (10 kΩ, 2 pF, 8 MHz).
