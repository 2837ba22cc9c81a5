# Sampler: aperture and charge injection

## Symptom

The first sampler drove its NMOS switch from an inverter and its PMOS switch from the same node through an idle pass gate, to line up the two gate edges. With a 2 fF hold capacitor and 8-fin switches, a ramp of 5.65 mV/ps through vdd/2 was held at the value it had 7.4 ps before the falling edge of the pulse (tt), and a still input at mid-rail was held 10 mV low. The loop measures its static phase error from the falling edge of the pulse, so the aperture alone would have used 7 of the 5 ps allowed.

## Cause

The pass gate delays pb by a slow RC edge, and the PMOS switch opens when pulseb has risen only to vin − |Vtp|, about 0.15 V. That point comes before pb reaches the inverter threshold, so the PMOS switch opened about 5 ps before the NMOS switch and well before the pulse crossed vdd/2. Shrinking the hold capacitor or the pass gate moved the aperture by less than a picosecond, which showed that tracking lag was the smaller part.

## Fix

The PMOS switch was then driven through two inverters, one stage after the NMOS switch, with 0.3 fF on the predriver output. The PMOS switch opens last, a few picoseconds after the pulse edge, and its own tracking lag brings the effective instant back to that edge. The switch that opens last decides the injected charge, so the PMOS switch was cut to 5 fins against 8 for the NMOS. Each fin of PMOS moved the injection by about 6 mV, and the delay of pulseb moved the aperture by about 2 ps per step, so the pair was chosen for the smallest aperture over the corners.

| variant (tt unless named) | injection at 0.35 V | aperture at 5.65 mV/ps |
|---|---|---|
| pass gate, N8 P8 | −10.3 mV | 7.4 ps |
| two inverters, N8 P6 | +7.1 mV | 0.6 ps |
| two inverters, N8 P5 | +0.8 mV | 2.2 ps, 3.9 ps at ss_hot |
| two inverters and 0.3 fF, N8 P5 (kept) | +4.1 mV | 0.4 ps, 1.4 ps at ss_hot, −1.2 ps at ff_cold |

These come from scratch scripts that swapped the sampler text and ran the still and ramp inputs with the transconductor disabled, on the transistor schematic. The scripts are not kept, so no project command repeats these runs. `crobit.gm_bench.sampler` measures the same figures for the sampler in spice/, and its results for the resized sampler are in the note on the sub-sampling phase detector.

## Residual

The injection rises with the input level, by about 130 mV/V at tt and 270 mV/V at ff_cold, because both channels hold more charge on the side where they are strong. The loop locks at the mean of ph1, so the injection there is what counts, and the loop bench reads that level from the ring.

## Resized sampler

For a 5 fF hold capacitor the switches, their drivers, the predriver and its capacitor were scaled by 2.5 and the pulse NAND by two, so the switches are now 20 fins NMOS and 12 fins PMOS and the predriver carries 0.75 fF. The predriver capacitor was not retuned, and the aperture at ss_hot moved to +2.8 ps at 5.65 mV/ps. The figures are in the note on the sub-sampling phase detector.
