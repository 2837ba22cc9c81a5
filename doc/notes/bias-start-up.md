# Bias: start-up from enable with the output filter

After en rises the logic waits 32 reference cycles (128 ns) before its first band count, and the bias line must have settled by then. The core starts with the help of its kick device, and the fast copy charges the 37 pF filter capacitor through the closed bypass switch, with a time constant near 9 ns at ss_hot. The timer (2 MΩ and 57 fF on en, squared by an inverter) opens the switch at about 80 ns at tt, 120 ns at ss_hot and 50 ns at ff_cold. It is an RC like the filter, so it tracks the filter over the corners. The charge dummy on quiet cancels the step that the switch leaves as it opens. The ring's frequency just before the band search, against a start at the operating point, is the tuning bench's start offset (Bias: a ring bias line that the running ring cannot pull, section Results).

Two faults found on the earlier 2 MΩ line shaped the enable path and the core's start-up, and both fixes are in the present cell. They were found with scratch decks on `crobit.ring_bench.body` (not kept), with en low for the operating point and raised 1 ns into the run, and the ring held at band 31 and mid vtune.

## No operating point at ff_cold with en low

- Symptom: with en low the operating point failed at ff_cold, with the bias alone and in the whole deck, with every node at NaN under every stepping method. Changes to the filter, its switch and the timer did not help.
- Cause: while disabled, the middle of the mid-supply string (mid) and vmid had no driven path. The string switches and both followers are off, so the two nodes were held only by leakage and the 1 TΩ convergence shunts, which at −40 °C leaves the solver almost nothing to work with. Tying either node low through 1 MΩ made the bias alone converge.
- Fix: two one-fin NMOS switches gated by enb hold mid and vmid at ground while disabled. The bias alone with en low then converged directly at tt, ss_hot and ff_cold. With en high the switches' leakage moved vmid by under 2 µV at tt and ff_cold and by 39 µV at ss_hot. The filter preset then starts from an empty vtune, which the preset's settling run covers (Bias and mid-supply buffer, section Mid-supply buffer).

## Slow start at ss_hot

- Symptom: from en rising, ibf was still 7.8 mV low at ss_hot after 128 ns. A ring released at that moment ran 4.3 % slow, more than two counts of the search.
- Cause: the start-up device sized for the old 20 µA core injected too little, and its sense device shut it off when the core had reached only about 0.2 V. From there the beta multiplier regenerates by itself, but from a few microamperes, and on that line the core charged the filter capacitance directly.
- Fix: the kick device was raised from one fin to eight and the start-up resistor lowered from 1 MΩ to 250 kΩ, so the kick stays on until the core is near 0.28 V. The present core drives only gates, but the beta multiplier alone still starts too slowly from a small current to settle before the band search at ss_hot, so the kick is kept.

Measured on the 2 MΩ line at ss_hot with the ring held still, each step from the one before, as the error of ibf against its operating point with en high:

| change, ss_hot | ibf error at 128 ns (mV) | last time outside 0.2 mV (ns) |
|---|---|---|
| cell as first built | −7.82 | 193 |
| kick device 8 fins | −3.89 | 178 |
| and start-up resistor 250 kΩ | −1.62 | 160 |

A kick device of 16 fins was tried and not kept. At the operating point the sense device held the kick node at 22 to 27 mV, so the kick was off at every corner.

## Open: whole deck with en low at ff_cold

At ff_cold the operating point of the whole deck with en low does not converge on some bands, because the ring's nodes float with no bias. The start deck of the tuning bench retries with ph0 held at the other rail, and if that fails too it starts from 0 V on every node with en low for 20 ns before en rises. The fallback from 0 V has been exercised only on a short deck of a faulty ring, and no tuning bench run of this release needed it.
