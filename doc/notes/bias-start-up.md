# Bias: start-up from enable with the output filter

Two faults showed up when crobit_bias gained its 2 MΩ output filter, its bypass switch and a core four times as large (see Bias noise). Both were found with scratch decks built on `crobit.ring_bench.body`, with en driven low through its kit inverter for the operating point and raised 1 ns into the run, and the ring held still at band 31 and mid vtune. The decks are not kept in the project.

## No operating point at ff_cold with en low

- Symptom: with en low the operating point failed at ff_cold. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all gave up, with every node at NaN. It failed with the bias alone and in the whole deck. In the whole deck it failed just the same with the previous bias cell, with the bypass switch held off, with a 2 kΩ filter resistor, with the ring's old 10 kΩ filter and with the timer removed, so the filter was not the cause.
- Cause: while disabled, the middle of the mid-supply string (mid) and vmid had no driven path. The string switches and both followers are off, so the two nodes were held only by leakage and the 1 TΩ convergence shunts, which at −40 °C leaves the solver almost nothing to work with. The previous cell has the same two floating nodes. With the bias alone its gmin and source stepping failed too, and only the transient operating point rescued it. Tying either node low through 1 MΩ made the bias alone converge.
- Fix: two one-fin NMOS switches gated by enb hold mid and vmid at ground while disabled. With the bias alone the operating point with en low now converges directly at tt, ss_hot and ff_cold. In the whole deck it converged at every corner with the feet of 4 × 33 fins, after dynamic gmin stepping. With en high the switches are off and their leakage moves vmid by under 2 µV at tt and ff_cold, and by 39 µV at ss_hot. The filter preset then starts from an empty vtune, which is the case that the preset's settling run already covers (see Bias and mid-supply buffer, section Mid-supply buffer).

## Slow start at ss_hot

- Symptom: from en rising, ibf was still 7.8 mV low at ss_hot after the 128 ns that the logic waits before its first band count. With the ring released at that moment it ran 4.3 % slow, more than two counts of the search.
- Cause: the start-up device sized for the old 20 µA core injected too little, and its sense device shut it off when the core had reached only about 0.2 V. From there the beta multiplier regenerates by itself, but from a few microamperes, and it had 5.4 pF to charge at ss_hot (the bias and ring filter capacitors with cscale). The bypass switch, 16 fins with only about 0.28 V of gate drive at the end of the charge, added its own time constant.
- Fix: the kick device was raised from one fin to eight and the start-up resistor lowered from 1 MΩ to 250 kΩ, so the kick stays on until the core is near 0.28 V, and the bypass switch was doubled to 32 fins. At the operating point the sense device still holds the kick node at 22 to 27 mV, so the kick is off at every corner.

The steps, each from the one before it, with the ring held still and measured as the error of ibf against its operating point with en high:

| change, ss_hot | ibf error at 128 ns (mV) | last time outside 0.2 mV (ns) |
|---|---|---|
| cell as first built | −7.82 | 193 |
| kick device 8 fins | −3.89 | 178 |
| and start-up resistor 250 kΩ | −1.62 | 160 |
| and bypass switch 32 fins | −0.47 | 199 |

A kick device of 16 fins gave −0.40 mV and was not kept. At ff_cold the same change moved the error at 128 ns from −0.04 to −0.07 mV, and ibf settled within 0.2 mV by 57 ns instead of 77 ns. The results with the ring running are in the note on bias noise, section Start-up from enable. The last row stays outside 0.2 mV until the held run's end because, with the switch still closed, ibf sits at the core's voltage, 0.2 mV above its final value, which the gate leakage through 2 MΩ sets once the switch opens.

## Open: whole deck with en low at ff_cold

With the final feet (4 × 39 and 4 × 12 fins) the whole deck with en low failed again at ff_cold, with every stepping method and the transient operating point giving up and ngspice naming enb. The same deck converged when a separate .op ran first and failed, after which the transient's own operating point was found by gmin stepping, and the start-up figures at ff_cold come from such runs. The previous bias and ring filter fail this whole deck at ff_cold too, so the fault is older than the output filter. The disabled ring still holds nodes that only leakage defines (the feet, the stage that follows the held node, and the tuning pair's bias), which is the next suspect. It has not been probed.
