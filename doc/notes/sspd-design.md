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

The reference passes a chain of six l = 42 nm inverters, the first three loaded by 0.5 fF each. A NAND of ref and the third tap gives pb, low for about three stage delays after each rising edge. The NMOS switch (20 fins) is driven by one inverter from pb (the net pulse) and the PMOS switch (12 fins) by two, through the net pulseb with 0.75 fF on its predriver. The PMOS switch therefore opens a few picoseconds after the pulse edge, and its tracking lag brings the effective sampling instant back to that edge. How this was reached is in the note on aperture and charge injection.

The hold capacitor is 5 fF, so the transconductor's switched input (about 0.44 fF, estimated in the transconductor design note) takes under a tenth of the sample. The switches, the pulse and pulseb drivers, the predriver and its capacitor are 2.5 times those of the first sampler, which held 2 fF, and the pulse NAND is twice as wide, so the time constant of the tracking and the timing of the two switches stay close to what they were.

The sampling instant is the falling edge of pulse. We quote the sampler's error against it as the aperture: the pulse edge minus the instant at which a rising input had the value that was held. A positive aperture adds to the static phase error that the loop measures from the pulse edge.

vr is vin through 1.5 MΩ onto 100 fF (both spread), a time constant of 150 ns at tt, 216 ns at ss_hot and 96 ns at ff_cold. The ripple on vr from a rail-to-rail node at 3 GHz is below 0.7 mV at ff_cold. Benches must start vr from an initial condition at the mean of ph1, because it takes about a microsecond to settle from zero. The resistor draws under 0.3 µA from ph1.

The window is a NAND of ref and the sixth tap, so it opens three stage delays after the pulse closes and closes with the reference falling edge.

## Results

From `crobit.gm_bench.sampler`, run by `python3 -m crobit.gm_report --corner CORNER FOLDER` on the transistor schematic, with the reference through two kit inverters, the transconductor disabled on vs and vr, and values read 20 ps after each pulse. The still input sits at vdd/2 and 50 mV either side, and the ramps cross vdd/2 at the pulse edge.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ref edge to pulse falling edge (ps) | not run | 114.3 | not run |
| pulse width (ps) | not run | 102.5 | not run |
| pulse edge to window opening (ps) | not run | 56.3 | not run |
| window (ns) | not run | 1.843 | not run |
| injection at vdd/2 − 50 mV (mV) | not run | -0.8 | not run |
| injection at vdd/2 (mV) | not run | +3.1 | not run |
| injection at vdd/2 + 50 mV (mV) | not run | +6.6 | not run |
| aperture at 5.65 mV/ps (ps) | not run | +2.8 | not run |
| aperture at 35 mV/ps (ps) | not run | +1.3 | not run |

The slope of 5.65 mV/ps is that of Kpd = 0.3 V/rad at 3.0 GHz, and 35 mV/ps is the steepest slope of ph1 on the 6.0 GHz band. The sampler runs at tt and ff_cold were not made for the resized sampler, because the transconductor decks at those corners ran too slowly to leave time for them.

The resized sampler is about 7 ps slower from the reference edge and 7 ps wider than the first one. Its aperture moved later at ss_hot (+2.8 ps at 5.65 mV/ps, against +0.9 ps before the resize), which is more than the 1 ps share that the static error budget gives the sampler. The predriver capacitor was scaled with the switches and not retuned, and retuning it is the first step to bring the aperture back. The injection still rises with the level, so it depends on where the mean of ph1 sits in each band.

## Charge sharing with the transconductor

The transconductor's switched input is about 0.44 fF (estimated from the gm/ID tables in the transconductor design note), against 5 fF of hold capacitor, a ratio of 11. The first sampler held 2 fF against 32 switched PMOS gates of about 2 fF, which halved the sample. The end-to-end bench (`crobit.gm_bench.end_to_end`) measures the held value against a ramp on vin with the transconductor enabled, and its ratio in the transconductor design note includes the sharing. Each cycle both plates also hand vr the charge of the switched input, one when it leaves vs for vr at the window opening and the other when it returns to vr at the window close. That acts like a resistor of T/(2 × 0.44 fF), about 4.5 MΩ, from vs to vr, against the 1.5 MΩ that feeds vr from vin, so vr moves toward vs by about a quarter of their difference while they differ (during pull-in). In lock they are equal and nothing moves.

## Kick-back

The reference spur from the sampler's kick-back on the ring (`crobit.gm_bench.kickback`) has not been measured for the resized sampler, whose switches are 2.5 times wider and inject that much more charge into ph1 at each pulse. It stays open.
