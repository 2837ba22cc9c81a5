# Transconductor: gating and the parked output

## First gating

We gate the transconductor at its input and output and keep the core biased, so no mirror has to restart each cycle. Between windows the pair sees vr on both gates, so it carries no signal current, and the output node x (the joined drains of the output mirrors) is cut from out by a transmission gate.

## Symptom

With x left open between windows, the transient bench (crobit_sspd on a 250 MHz reference, out held at vdd/2, fixed draw) gave an offset of 11.7 mV at code 15, where the DC sweep of the same draw gave 5.0 mV. The charge per cycle at zero input was −0.36 fC, and the output current showed a spike of about −160 aC each time the window opened.

## Cause

With the inputs parked, the mirrors still carry the offset current of the pair and mirrors. On an open x that current charges about 1.5 fF for 2 ns, and the charge reaches out when the window opens. The offset current thus flows for the whole reference period while the signal current flows only in the window, which doubles the input-referred offset. Gating the tail instead was rejected, because the sink path (one mirror) and the source path (two mirrors) would restart from zero current at different rates every cycle.

## Fix

Between windows x is switched to p, the output of a follower of out, which absorbs the offset current and holds x within a few millivolts of vtune. The follower has a PMOS-input half for the low part of the range and an NMOS-input half for the high part, with outputs joined. Its pairs are built from four units each and its loads are degenerated, because its own offset sets the charge that x hands to out when the window opens (about 1.9 fF times the follower offset).

After the fix the transient offset of the same kind of draw follows the DC offset within about 0.5 mV at code 15 (−3.2 mV against −2.9 mV at tt, seed 1). The follower costs 16 devices and about 1.5 µA.

## What remains

The handover charge C_x·(p − out) is the same at every code, so it weighs more at low codes: at code 1 without mismatch the transient offset is −12 mV, of which the DC systematic offset is 3.8 mV. The rest is the handover and the switch charges at the window edges, 21 aC a cycle in all. A fixed charge per cycle acts on the loop like a leakage current of the same average (21 aC in 4 ns is 5 nA), so it is counted against the vtune leakage budget rather than the offset.
