# Ring: fine range that followed the devices

## Symptom

The first ring tuned its feet with an NMOS and a PMOS whose gates sat on vtune, beside a fixed path mirrored from the bias. Its fine range was 26 to 33 % at tt, 14 to 18 % at ss_hot and 48 to 61 % at ff_cold (tuning bench of that ring, `python3 -m benches.tuning --corner NAME`). Two goals could not then be met together:

- Kv at most 2.5 GHz/V on the band that holds 6.0 GHz at tt, which caps the fine range there near 16 %.
- At least 8 % overlap at ss_hot, which needs a fine range of the band step plus 8 %.

With ss_hot giving 0.55 of the tt fine range, the band step at ss_hot would have had to stay under 1 %, far below what 32 bands need to span the corners.

## Cause

Two effects add up. The tuning devices saw vtune directly, so their current moved with threshold, mobility and supply while the fixed path did not. And the vtune limits are narrowest at ss_hot (0.305 V against 0.385 V at tt and 0.455 V at ff_cold), because they come from the output compliance of the transconductor and pump at the lowest supply.

## Fix

vtune now steers a tail current that is mirrored from the bias, against a mid-supply level made inside the ring. The side on mid-supply feeds an NMOS diode, and four mirror devices in each foot copy it, so the fall current rises with vtune. The fine range is then a share of bias current at every corner, and the pair steers most of its tail inside the narrow ss_hot range. A 4 kΩ resistor between the two tails widens the steering, so the local gain at mid-range stays near 1.75 times the average over the range at tt (see Ring oscillator, section Tuning curves).

The fine range at ss_hot is now 0.90 to 0.93 of that at tt, band by band, and ff_cold is within a few percent of tt (see Ring oscillator, section Results).

## Headroom of the first pair

The first pair used 3-fin devices at l = 42 nm. At tt its sources sat within about 50 mV of vdd, so the tails fell out of saturation and the pair steered only part of its tail current (DC sweep of vtune on that prototype, not kept as a bench). The pair was moved to l = 21 nm in deep weak inversion (eight instances of 16 fins a side, gm/ID 34) and the tails to gm/ID 20 at l = 42 nm, which leaves the tails about 0.1 V at ss_hot. A 2-fin tail in strong inversion still lost 30 % of its current at the ends of the sweep, so each tail is four 3-fin instances.
