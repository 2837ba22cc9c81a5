# Divider: charge sharing in the TSPC input stage

## Symptom

The first transistor version of crobit_mmd never produced an output edge at tt and 6 GHz. Cell 0 toggled, but cell 1's output fell back low on every falling edge of its clock, so the modulus signal never reached cell 0.

## Cause

In the first version the clock PMOS of each flop's input stage sat at the top of the pull-up stack, next to vdd, with the data PMOS between it and node x. With the clock high, the node between the two PMOS stayed charged to vdd. When the flop's own output then changed the data input, the data PMOS turned on and shared that charge with x, which rose from 0 to about 0.27 V. That is above the LVT threshold, so the evaluate NMOS of the second stage slowly discharged the dynamic node y over the rest of the high phase, and the output flipped without a clock edge.

## Fix

The clock PMOS now sits next to x, with the data devices between it and vdd, as in the usual TSPC flop. With the clock high, x is cut off from the stack and keeps its level. The divider then divided by 12 and 24 at 6 GHz at the first try, and later counted at 16 GHz at tt in the prototype sweep.
