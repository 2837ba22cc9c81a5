# Pump: off-state leakage into vtune

## Symptom

With en low and every source gate at its rail, the pump still drove 38 nA into out at ss_hot (vdd/2 on out). The whole vtune node may take 50 nA, and the pump's share was to be a few nA.

## Cause

At 125 °C an off LVT fin at l = 42 nm leaks about 0.8 nA (NMOS) and 2.1 nA (PMOS) at vdd/2, and about 1.7 nA and 4.4 nA at l = 21 nm. The output then held 104 PMOS and 52 NMOS source fins behind 16- and 14-fin switches, and the switches have since grown to 96 and 72 fins. Stacking the off switch on the off source helps only by a small factor, because the node between them floats to where the two leakages meet.

## Fix

While en is low, mu (between the up sources and the up switch) is pulled to vss and md (between the down switch and the sinks) to vdd, each by a one-fin device. The up switch then has out as its source and its gate at vdd, about vdd/2 beyond it, and the down switch likewise. Both are reverse biased by about 0.33 V, several decades below their zero-bias leakage. The sources now leak into mu and md, where the one-fin devices take the current to the rails, not into out.

| corner | current into out with en low, vdd/2 on out |
|---|---|
| tt | −0.033 nA |
| ss_hot | −0.045 nA |
| ff_cold | −0.055 nA |

These come from crobit.pump_bench.leakage_off, with the fixed mismatch draw, and count gate tunnelling of the switches (igcmod is on). A negative value pulls vtune down.
