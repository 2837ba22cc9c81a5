# Sub-sampling phase detector

crobit_sspd samples the ring node ph1 once per reference cycle onto a hold capacitor, gives the average of the same node as the comparison level, and opens the transconductor's window once the sample is held.

| port | use |
|---|---|
| vdd, vss | supply |
| ref | reference, from kit inverters |
| vin | ring node ph1 |
| vs | held sample, 5 fF (cscale) plus the switch and wire |
| vr | RC average of vin |
| gate | window, high from just after the sample to the reference falling edge |

## Design

The reference passes a chain of six l = 42 nm inverters, the first three loaded by 0.5 fF each. A NAND of ref and the third tap gives pb, low for about three stage delays after each rising edge. The NMOS switch (20 fins) is driven by one inverter from pb (the net pulse) and the PMOS switch (12 fins) by two, through the net pulseb with 0.75 fF on its predriver. The PMOS switch therefore opens a few picoseconds after the pulse edge, and its tracking lag brings the effective sampling instant back to that edge (Sampler: aperture and charge injection).

The hold capacitor is 5 fF, so the transconductor's switched input (about 0.44 fF, estimated from the gm/ID tables in Sampling transconductor) takes under a tenth of the sample. The first sampler held 2 fF against 32 switched PMOS gates of about 2 fF, which halved the sample. The switches, the pulse and pulseb drivers, the predriver and its capacitor are 2.5 times those of the first sampler and the pulse NAND twice as wide, so the tracking time constant and the timing of the two switches stay close to what they were.

The sampling instant is the falling edge of pulse, and the aperture is that edge minus the instant at which a rising input had the held value. A positive aperture adds to the static phase error.

vr is vin through 1.5 MΩ onto 100 fF (both spread), a time constant of 96 to 216 ns over the corners, with under 0.7 mV of ripple from a rail-to-rail node at 3 GHz. Benches must start vr at the mean of ph1, because it takes about a microsecond to settle from zero. The resistor draws under 0.3 µA from ph1.

The window is a NAND of ref and the sixth tap, so it opens three stage delays after the pulse closes and closes with the reference falling edge.

## Results

`crobit.gm_bench.sampler`, run by `python3 -m crobit.gm_report --corner ss_hot FOLDER` on the transistor schematic, with the reference through two kit inverters, the transconductor disabled on vs and vr, and values read 20 ps after each pulse. The ramps cross vdd/2 at the pulse edge. The runs at tt and ff_cold were not made for the resized sampler, because the transconductor decks at those corners ran too slowly to leave time for them.

| figure, ss_hot | value |
|---|---|
| ref edge to pulse falling edge (ps) | 114.3 |
| pulse width (ps) | 102.5 |
| pulse edge to window opening (ps) | 56.3 |
| window (ns) | 1.843 |
| injection at vdd/2 − 50 mV, vdd/2, vdd/2 + 50 mV (mV) | −0.8, +3.1, +6.6 |
| aperture at 5.65 mV/ps (ps) | +2.8 |
| aperture at 35 mV/ps (ps) | +1.3 |

The slope of 5.65 mV/ps is that of Kpd = 0.3 V/rad at 3.0 GHz, and 35 mV/ps is the steepest slope of ph1 on the 6.0 GHz band.

The resized sampler is about 7 ps slower from the reference edge and 7 ps wider than the first one. Its aperture at ss_hot moved later (+2.8 ps at 5.65 mV/ps, against +0.9 ps before the resize), more than the 1 ps that the static error budget gives the sampler. The predriver capacitor was scaled with the switches and not retuned, and retuning it is the first step to bring the aperture back. The injection rises with the level, so it depends on where the mean of ph1 sits in each band.

## Charge sharing with the transconductor

The end-to-end bench (`crobit.gm_bench.end_to_end`) measures the held value against a ramp on vin with the transconductor enabled, so its ratio in Sampling transconductor includes the sharing. Each cycle both plates of the switched input also hand vr a charge, at the window opening and at its close. That acts like a resistor of T/(2 × 0.44 fF), about 4.5 MΩ, from vs to vr, against the 1.5 MΩ that feeds vr from vin, so vr moves toward vs by about a quarter of their difference while they differ (during pull-in). In lock they are equal and nothing moves.

## Kick-back

The reference spur from the sampler's kick-back on the ring (`crobit.gm_bench.kickback`) has not been measured for the resized sampler, whose switches are 2.5 times wider and inject that much more charge into ph1 at each pulse.
