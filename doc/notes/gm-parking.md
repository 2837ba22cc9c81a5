# Transconductor: gating and the output between windows

## Gating

The transconductor is gated at its input and at its output rails, and its core stays biased between windows.

- Between windows both pair gates are reset to vb and both coupling plates sit on fixed levels, so the pair carries its bias current and no signal.
- The PMOS source units and the sink groups are cut at their rails by the window switches. out sees only their drains, and no node between the mirrors and out is left to store charge.

## Symptom in the weak-inversion cell

The earlier transconductor parked its pair on vr between windows and cut its output node x from out with a transmission gate. With x open between windows, the transient bench (crobit_sspd on a 250 MHz reference, out held at vdd/2, fixed draw) gave an offset of 11.7 mV at code 15, where the DC sweep of the same draw gave 5.0 mV. The output current showed a spike of about −160 aC each time the window opened.

## Cause

With the inputs parked, the mirrors still carried the offset current of the pair and mirrors. On an open x that current charged about 1.5 fF for 2 ns, and the charge reached out when the window opened. The offset current thus acted for the whole reference period while the signal current acted only in the window, which doubled the input-referred offset.

## Fix

That cell parked x on a follower of out. The coupled-input cell has no x. Its output units stop conducting when their rail switch opens, so the offset current of the mirrors is not stored anywhere between windows and acts only in the window, as the signal does.

What a window still hands to out by itself comes from the output units turning on and off at their gates and rails. The transient bench measures it as the charge per cycle at (vr − vs) = 0 with no mismatch, from a line through cycles at 0 and ±50 mV (`zero_charge` in `python3 -m crobit.gm_report`). At ss_hot it is +94 aC at code 15. The runs at tt and ff_cold did not finish (see the run cost in the transconductor design note). A fixed charge per cycle acts on the loop like a leakage current of the same average, here 23 nA, or like an input offset of that charge over Kcp·T, here about 4.6 mV.

That is more than the earlier cell handed over (21 aC a cycle at code 1), so on this count the parking behaviour is not kept, and it stays open. The charge is the same at every code, so it weighs more at low codes.
