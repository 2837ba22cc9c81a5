# Ring: drift from floating band-capacitor plates

## Symptom

In the first ring, with band capacitors switched to ground by NMOS devices and nothing else on the plate, the fastest band drifted by 0.1 to 0.3 % over the first few nanoseconds, and the period kept moving after 6 ns. The drift was largest at the low vtune limit.

## Cause

When a band switch is off its plate floats. It starts at whatever the operating point left there (near ground), so the ring swing drives it below ground and the off switch conducts in reverse on every low half cycle. The plate then pumps itself upward slowly, through the switch leakage and the reverse conduction, and the capacitance that the ring sees changes with it.

## Fix

Each plate has a resistor to vdd, scaled with its capacitor so every plate has the same time constant (2 MΩ for the 4.35 fF plate, 8.7 ns). The plate of an off switch then sits at vdd from the operating point on and swings between about vdd/2 and 3vdd/2, so the switch never turns on. With the switch on the resistor draws at most 5.6 µA (the 69.6 fF plate, 125 kΩ), about 23 µW for all fifteen plates when every switch is on. The time constant is 20 to 60 ring periods, so at the ring frequency each resistor is about a hundred times its capacitor's reactance or more and does not load it.
