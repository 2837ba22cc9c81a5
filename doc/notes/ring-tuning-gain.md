# Ring: gain that vanished at low vtune

## Symptom

With only an NMOS on vtune in each foot, the tuning curves were flat from the low vtune limit (0.17 V) up to about 0.26 V at tt and steep above it. On band 16 at tt the local gain rose from 0.44 GHz/V in the lowest fifth of the range to 4.5 GHz/V in the highest, a ratio of ten, and the ratio was larger at ff_cold, where the threshold is higher.

## Cause

Below about 0.3 V the NMOS is in weak inversion and its current is a few percent of the fixed path's, so vtune has almost no effect there.

## Fix

A PMOS with its gate on vtune, source on vdd and drain on the foot was added to every stage. At low vtune it feeds current into the foot, which the fixed path must then also sink, so the fall slows. It turns off as vtune rises, where the NMOS takes over. Both devices are on the same vtune line and the frequency rises with vtune throughout.

| band 16 at tt, local Kv over each fifth of the range (GHz/V) | 1st | 2nd | 3rd | 4th |
|---|---|---|---|---|
| NMOS only (14 fins) | 0.44 | 2.22 | 4.02 | 4.50 |
| NMOS 14 fins, PMOS 4 fins | 1.39 | 2.93 | 4.37 | 4.58 |
| NMOS 14 fins, PMOS 8 fins | 2.36 | 3.66 | 4.73 | 4.66 |
| NMOS 11 fins, PMOS 5 fins | 1.54 | 2.64 | 3.63 | 3.71 |

That stage had 12 NMOS fins and 6 PMOS fins with a fixed path of 132 fins. The PMOS cost a static current into the foot at low vtune (about 80 µA a stage at 0.17 V at tt, from the device's DC curve) and added its gate to vtune. It also widened the corner spread of Kv, because the PMOS carries 2.8 times more current at ff_cold than at ss_hot, so a larger PMOS was not used.

Both devices were later removed from the feet. vtune now steers a bias current in a pair, which tunes over the whole range without a dead zone (see Ring: fine range that followed the devices).
