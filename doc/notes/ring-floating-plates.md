# Ring: drift from floating band-capacitor plates

## Symptom

In the first ring, with band capacitors switched to ground by NMOS devices and nothing else on the plate, the fastest band drifted by 0.1 to 0.3 % over the first few nanoseconds, and the period kept moving after 6 ns. The drift was largest at the low vtune limit.

## Cause

When a band switch is off its plate floats. It starts at whatever the operating point left there (near ground), so the ring swing drives it below ground and the off switch conducts in reverse on every low half cycle. The plate then pumps itself upward slowly, through the switch leakage and the reverse conduction, and the capacitance that the ring sees changes with it.

## Fix

Each plate has a resistor to vdd, scaled with its capacitor so every plate has the same time constant (2 MΩ for the 4.35 fF plate, 8.7 ns). The plate of an off switch then sits at vdd from the operating point on and swings between about vdd/2 and 3vdd/2, so the switch never turns on. With the switch on the resistor draws at most 5.6 µA (the 69.6 fF plate, 125 kΩ), about 23 µW for all fifteen plates when every switch is on. The time constant is 20 to 60 ring periods, so at the ring frequency each resistor is about a hundred times its capacitor's reactance or more and does not load it.

## Settling after a start

The resistors first gave every plate 8.7 ns. In the operating point each stage output sits at a rail and the off
plates at vdd. Once the ring runs, the outputs average near mid supply, the plates follow them through their
capacitors and then relax back through the resistors. In the whole-deck preset run of the loop bench at tt and
N = 24 (band 29, vtune forced, bias node held) the plates of stage 0 averaged 0.49, 0.56, 0.61 and 0.64 V over
four reference cycles, and the ring ran -101, -29, +23 and +56 ppm off the channel. The loop bench's preset
measured a ring that was still speeding up, and after the slice's phase step the error kept rising by 0.15 to
0.26 ps a cycle at tt and ss_hot. The same settling follows every band change of the band search, whose counts then
read a ring that is still moving.

Each resistor is now a tenth of its first value (200 kΩ for the 4.35 fF plate), so every plate settles in
0.87 ns, within the 4 ns lead-in of the loop bench's runs and well inside a reference cycle after a band change.
Each resistor stays 16 times its capacitor's reactance at 3 GHz. An off capacitor then adds C/257 to the stage
(0.5 fF with every switch off), and an off plate loads the stage with about 1/R, at most 155 µS a stage with
every switch off. With every switch on (band 0) the resistors draw 326 µA from the supply for the three stages,
0.23 mW against the 13 mW power limit; at band 29, which holds 6.0 GHz at tt, they draw 21 µA.
