# Bias: core current lost to the fixed mismatch draw

## Symptom

With single devices in the beta multiplier (a four-fin reference diode against a sixteen-fin degenerated device, K = 4, 3.9 kΩ), the bias gave 20 µA at every corner with no mismatch. In the tuning bench, with the fixed draw applied, the core settled at about 4 µA (ibn at 0.257 V instead of 0.371 V at tt). The start-up node then stayed high, because the sense device could no longer sink the start-up resistor's current, and the ring ran at a fraction of its frequency.

## Cause

The core current is set by the difference in gate-source voltage between the two NMOS sides, which is I·R, about 78 mV at 20 µA. Every device takes its own 15 mV threshold draw whatever its size, so the difference between the two sides has a σ of 21 mV, and the PMOS mirror adds its own ratio error. The draw of this seed took most of the 78 mV away.

## Fix

- K raised to 8, so the core has more gate-source difference to lose.
- Every core device built from repeated instances: the reference diode from four one-fin devices, the degenerated side from eight four-fin devices, and each PMOS side from six one-fin devices. The offset between the NMOS sides drops to about 9 mV (σ), and the mirror ratio error to about 9 mV as well.
- Rset set to 5.2 kΩ for 20 µA at tt. Every row was later made four times as long, with Rset at 1.3 kΩ for 80 µA, when the 2 MΩ filter was added for the bias noise.

With the draw applied the core now sits within a few percent of its nominal current, and the start-up node is pulled to about 6 mV at every corner.
