# Sub-sampling phase detector

crobit_sspd samples the ring node ph1 once per reference cycle onto a hold capacitor, gives the average of the same node as the comparison level, and opens the transconductor's window once the sample is held.

| port | use |
|---|---|
| vdd, vss | supply |
| ref | reference, from kit inverters |
| vin | ring node ph1 |
| vs | held sample, 2 fF (cscale) plus the switch and wire |
| vr | RC average of vin |
| gate | window, high from just after the sample to the reference falling edge |

## Design

The reference passes a chain of six l = 42 nm inverters, the first three loaded by 0.5 fF each. A NAND of ref and the third tap gives pb, low for about three stage delays after each rising edge. The NMOS switch (8 fins) is driven by one inverter from pb (the net pulse) and the PMOS switch (5 fins) by two, through the net pulseb with 0.3 fF on its predriver. The PMOS switch therefore opens a few picoseconds after the pulse edge, and its tracking lag brings the effective sampling instant back to that edge. How this was reached is in the note on aperture and charge injection.

The sampling instant is the falling edge of pulse. We quote the sampler's error against it as the aperture: the pulse edge minus the instant at which a rising input had the value that was held. A positive aperture adds to the static phase error that the loop measures from the pulse edge.

vr is vin through 1.5 MΩ onto 100 fF (both spread), a time constant of 150 ns at tt, 216 ns at ss_hot and 96 ns at ff_cold. The ripple on vr from a rail-to-rail node at 3 GHz is below 0.7 mV at ff_cold. Benches must start vr from an initial condition at the mean of ph1, because it takes about a microsecond to settle from zero. The resistor draws under 0.3 µA from ph1.

The window is a NAND of ref and the sixth tap, so it opens three stage delays after the pulse closes and closes with the reference falling edge.

## Results

From `crobit.gm_bench.sampler` (script `build/sampling/proto/samp.py`), with the reference through two kit inverters, the transconductor disabled on vs and vr, and values read 20 ps after each pulse. The still input sits at vdd/2 and 50 mV either side, and the ramps cross vdd/2 at the pulse edge.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ref edge to pulse falling edge (ps) | 67.3 | 107.1 | 43.1 |
| pulse width (ps) | 58.8 | 95.4 | 36.6 |
| pulse edge to window opening (ps) | 31.1 | 48.5 | 20.5 |
| window (ns) | 1.909 | 1.855 | 1.942 |
| injection at vdd/2 − 50 mV (mV) | −2.0 | −0.4 | −2.2 |
| injection at vdd/2 (mV) | +5.7 | +4.1 | +11.1 |
| injection at vdd/2 + 50 mV (mV) | +12.1 | +8.0 | +21.0 |
| aperture at 5.65 mV/ps (ps) | −0.3 | +0.9 | −2.0 |
| aperture at 20 mV/ps (ps) | +0.3 | +0.8 | −0.5 |

The slope of 5.65 mV/ps is that of Kpd = 0.3 V/rad at 3.0 GHz. The tracking time constant at mid-rail is about 3 ps at tt, so the held value settles within the pulse at every corner.

The injection alone is above the 1 ps share at ff_cold (11 mV, 2.0 ps at 5.65 mV/ps). Against the pulse edge it is partly offset by the tracking lag, so the aperture is the figure that reaches the static error: −2.0 to +0.9 ps at 3.0 GHz over the corners, and within ±0.8 ps at the steeper slopes of the fast bands. The injection rises with the level (130 to 270 mV/V), so it depends on where the mean of ph1 sits in each band.

KICKBACK_SECTION
