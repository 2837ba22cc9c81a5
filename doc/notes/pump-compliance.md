# Pump: output compliance and the switch drop

## Symptom

The first pump mirrored ibn at 5 µA per fin (gm/ID about 12 at l = 42 nm) and had 10- to 16-fin switches between the sources and out. At ss_hot its largest code stayed within 10 % of its vdd/2 value only from 0.21 to 0.43 V, while the loop needs about 0.33 V of vtune and so a window near 0.17 to 0.50 V at 0.665 V.

## Cause

Two drops added up on each side. The sources ran near 0.2 V of saturation voltage at gm/ID 12, and the switches, whose source sits on the current source's drain and so sees only about 0.45 V of gate drive, dropped another 0.14 to 0.17 V at 130 µA.

## What was tried

- Mirrors moved to gm/ID 17 (2.5 µA per fin NMOS, 1.25 µA per fin PMOS), from a local NMOS and PMOS diode fed by a four-fin copy of ibn. This gave 0.21 to 0.46 V.
- Switches moved to the rail side, so that each switch has full gate drive. The switch drop then became source degeneration of a current source in weak inversion, and 50 to 60 mV of it halved the current (59 µA instead of 126 µA at code 3). Moved back.
- Switches at the out side made wide: 96 fins PMOS and 72 fins NMOS at l = 21 nm. The drop at 130 µA fell to about 30 mV.

## Result

| corner | compliance at code 3, V |
|---|---|
| tt | 0.160 to 0.545 |
| ss_hot | 0.177 to 0.482 |
| ff_cold | 0.147 to 0.603 |

These come from crobit.pump_bench.compliance with the fixed mismatch draw and crobit_bias as the ibn source. The wide switches add capacitance at mu and md, and the charge it holds shows in the dead-zone note.
