# Jitter estimate

The integrated jitter of Crobit at 6.0 GHz is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. We build it from three parts, as in the Crobit architecture, section Model and estimates:

- the ring's impulse sensitivity function (ISF), measured by charge kicks in one transient on the transistor schematic;
- device noise from ngspice .noise at bias points through one cycle of the same schematic;
- the linear loop equations of `crobit.loopeq`, which shape each source on its way to the output.

The ASAP7 model cards have empty noise sections, so every flicker density below comes from the BSIM-CMG default noise parameters and not from the kit. The reference is taken as noiseless. `python3 -m crobit.jitter --corner NAME --plot PATH` runs the whole estimate at one corner and prints `jitter_ps` with the share of each source.

## Operating point

The ring carries the loads of the tuning bench (`crobit.ring_bench`): the buffer into 30 fF of spine, the sampler on ph1, a kit inverter on ph2, vtune through 2.5 kΩ with 2 pF, crobit_bias on ibn and the fixed mismatch draw. The band is found by successive approximation on the band bits at mid vtune, then the closer of the result and its faster neighbour is kept, as the logic's search does. Five vtune levels of that band give a cubic spline, whose root at 6.0 GHz is the operating vtune and whose slope there is Kv. The search covers 0.25 to 0.75 of vdd unless `--vtune-limits` is given.

The probe run holds ph0 at 0.1 V for its operating point, as the tuning bench does. Where that operating point fails, the probe starts again with ph0 at vdd − 0.1 V, and the kick run then starts the same way. At ss_hot the low start failed on band 30 at 0.298 V (timestep too small at xbias.enb) and the high one ran.

## ISF

One transient carries 40 kicks on ph1, one every four cycles after ten cycles of settling. Successive kicks step by the golden ratio of a cycle, so they stay spread over the cycle while the ring drifts. Each kick is a 1 ps trapezoid of current carrying 1 % of C·vdd, where C is the mean capacitance of ph1 from .ac at 1 GHz with the ring nodes held.

The phase step of a kick comes from a least-squares fit of the rising and falling crossings of all three ring nodes between its neighbours. The fit has one period, one offset per edge series and one step, and it skips the first edge of each series after the kick. Γ(x) = Δφ·q_max/Δq, with q_max equal to C times the swing of ph1 and phase 0 at the rising crossing of ph1 at vdd/2.

The kick run uses 100 steps a cycle, half of the 200 that the Kit and tool notes (section ngspice) give for jitter, to keep the estimate near 5 CPU minutes a corner. At that step the kicks scatter about a fit of eight harmonics by 0.04 to 0.16 in Γ (rms), against a Γrms of 1.37 to 1.71, so the scatter inflates Γrms by under 0.5 %.

Note that the ring's period still rises for a few nanoseconds after it starts, with a time constant near 1.5 ns on the present bias line. The probe therefore runs 6 ns and takes its period from the edges after 3 ns. Read from 1 to 3 ns, as before, it was 0.33 % (tt) and 0.43 % (ss_hot) short of the kick run's, and at ss_hot the kicks stepped by about 3/5 of a cycle and bunched into five groups, which the check on their spread refused. The measured kick phases are used, so a small drift only spreads the kicks unevenly.

## Device noise

We take 24 bias points evenly spaced through the last whole cycle of the probe run at the operating point. At each point the three ring nodes and the three buffer nodes are held by sources at their levels in the probe, and two .noise analyses run:

- the current into ph1, read through a 1 Ω CCVS;
- the summed current into the buffer nodes.

Both keep the spectrum of every device, in total and its flicker part. The noise decks use the default sparse solver, because KLU breaks .noise. The tuning deck's start switch is left out, and the vtune resistor's own noise is left to the loop. Every analysis finds its own operating point, which is most of the cost, so the other two ring nodes are not measured. They follow from ph1 by the delay of their edges, the three stages being alike.

For a device whose current density into the held node is a(x, f)² at bias phase x, with g(x) = Γ(x)/q_max, the free-running phase noise is

S_φ(f) = [var_x g·a(x, f0) + (mean_x g·a(x, f))²] / (2πf)²

The first term is the noise near the carrier and its harmonics, taken at f0. The second is baseband noise (flicker, and the bias noise under its filter) that the ISF's mean turns into frequency noise. For a white density that does not change over the cycle it is the Γrms²·i²/(2·q_max²·Δω²) of `crobit.fom`, per sideband, and a unit test holds it to that. Devices count as follows:

| device | counts |
|---|---|
| a stage's own devices (pull-up, pull-down, foot, band switches) | three times in power, one copy per stage |
| devices that reach every stage at once (crobit_bias, the ring's bias filter and tuning reference, band decode, kit drivers) | once, with the three stages' paths added coherently, each at its own node's delay |
| loads of ph1 alone (sampler) | once |

The bias devices and the ring's bias filter resistor are the "bias" source. Everything else that reaches the ring nodes is the "ring" source.

The buffer is a driven chain, so its noise adds to each output edge without accumulating. Its sensitivity is not kicked but taken from the probe's slopes: a charge q on a buffer node moves that node's crossing by q/(C·|dv/dt|) while the node is between 20 and 80 % of vdd on the edge that leads to the output's rise. The phase density it adds is T² times the same bracket as above, with T the period.

## Corner of the 1/f³ region

Three figures describe the flicker region of the ring's own devices:

- device_corner, the ISF²-weighted 1/f corner of the stage devices' densities;
- flicker_corner, (Γdc/Γrms)² times device_corner, by `crobit.fom.flicker_corner`;
- spectral_corner, where the upconverted flicker term of the stage devices meets their white term in the weighted spectra.

The last one differs from the second because the devices' densities change over the cycle, so their own weighted mean and rms replace Γdc and Γrms.

## gm/ID form

The white noise of the switching devices is also written in gm/ID form. At every bias point each pull-up and pull-down of the stage on ph1 contributes 4kT·γ(IC)·(gm/ID)·ID, with gm and ID from the operating point, IC from gm/ID by `crobit.fom.inversion` and γ by `crobit.fom.noise_factor`. The same ISF weighting then gives white_1mhz_gmid_dbc, which is printed beside white_1mhz_noise_dbc from the .noise thermal densities of the same devices. The gm/ID form reads 4.3 to 6.0 dB higher. Its γ is that of a saturated device, while through much of the cycle one of the two devices is in triode, and the pull-down's own noise is partly returned through the foot. We have not separated the two.

## Loop shaping

| source | density | transfer to the output phase |
|---|---|---|
| ring, bias | free-running S_φ above | 1/(1 + L) |
| sampler | kT/C of the hold capacitor, sampled once a reference cycle (2kT/(C·f_ref)·sinc²), plus 4kT·R of the RC average that sets vr | H/Kpd |
| transconductor | .noise of crobit_gm at code 15 with its window held open, scaled by Kcp/Gm, with the window's duty (0.5) on the white part and its square on the flicker part | H/(Kpd·Kcp) |
| filter resistor | 4kT·R | C1/(C1 + C2 + sR·C1·C2) · Kv/s · 1/(1 + L) |
| buffer | as above | none |

L is the open-loop gain of `crobit.loopeq` with the 1 ns delay, and H = L/(1 + L). The transconductor's Gm is read at 10 MHz, where its capacitively coupled input passes. For its noise the pair's gates, which are reset before every window, are held by 1 F, so the 1 GΩ bleed resistors add no low-frequency noise that the reset would remove. The reset's own kT/C is not included.

The loop numbers are arguments. These runs used Kpd = 0.7 V/rad, R = 2.5 kΩ·rscale, C1 = 80 pF·cscale, C2 = 2 pF·cscale, the measured Kv, and the Kcp that puts the crossover of the loop equations at 6 MHz with the C2 pole.

## Results

All figures are estimates from the transistor schematic with the fixed mismatch draw, made by `python3 -m crobit.jitter --corner NAME --folder FOLDER --plot PATH` on the cells with the bias filter of the note on bias noise. Its Kv at the 6.0 GHz band (3.5 to 4.9 GHz/V) is the local slope of the spline at the operating point, above the plan's 2.5 GHz/V average, and the figures will move with the ring's gain. Flicker comes from the BSIM-CMG defaults. Jitter is integrated from 10 kHz to 100 MHz at the ring's frequency.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vtune (V) | 29, 0.353 | 29, 0.363 | 29, 0.363 |
| ring frequency (GHz) | 6.003 | 6.004 | 5.993 |
| Kv (GHz/V) | 4.67 | 3.51 | 4.87 |
| Kcp for a 6 MHz crossover (µA/V) | 0.759 | 0.860 | 0.890 |
| closed-loop bandwidth (MHz), peaking (dB) | 8.61, 0.86 | 9.11, 0.64 | 8.34, 1.23 |
| **jitter, total (ps rms)** | **2.63** | **2.57** | **2.59** |
| ring devices (ps) | 2.40 | 2.43 | 2.24 |
| bias (ps) | 1.00 | 0.73 | 1.25 |
| sampler (ps) | 0.013 | 0.014 | 0.013 |
| transconductor (ps) | 0.102 | 0.109 | 0.088 |
| filter resistor (ps) | 0.410 | 0.385 | 0.341 |
| buffer (ps) | 0.033 | 0.043 | 0.028 |
| bias share of the variance (%) | 14.3 | 8.0 | 23.3 |
| ring devices' share (%) | 83.1 | 89.5 | 74.8 |
| Γrms, Γdc of ph1 | 1.55, −0.58 | 1.39, −0.46 | 1.71, −0.65 |
| q_max (fC) | 64.6 | 57.0 | 73.5 |
| device 1/f corner (MHz) | 0.395 | 0.390 | 0.325 |
| 1/f³ corner, (Γdc/Γrms)² × device corner (kHz) | 54.4 | 43.1 | 47.3 |
| 1/f³ corner from the weighted spectra (kHz) | 76.9 | 77.0 | 57.7 |
| free-running L(1 MHz), ring devices (dBc/Hz) | −78.3 | −78.4 | −78.9 |
| free-running L(1 MHz), bias (dBc/Hz) | −79.1 | −83.3 | −75.3 |
| ring power (mW) | 0.93 | 0.84 | 1.07 |
| white L(1 MHz) of the switching devices, .noise / gm/ID form (dBc/Hz) | −90.8 / −85.4 | −89.4 / −85.1 | −92.2 / −85.7 |
| ngspice CPU (s) | 227 | 258 | 548 |
| CPU with Python (s) | 249 | 288 | 579 |

The worst corner is tt, at 2.63 ps against the specification's 5 ps and the stretch figure of 3.5 ps. The split of the architecture's budget now holds for every source. The ring's own devices give 2.2 to 2.4 ps against 3.0 ps, the sampler, transconductor and filter resistor together under 0.45 ps against 1.0 ps, and the buffer under 0.05 ps against 0.5 ps. With the earlier bias line (the ring's 10 kΩ, 2 pF filter alone) the same command gave 11.11, 8.07 and 12.82 ps, nearly all of it from the bias.

At ff_cold the noise decks' operating points failed with 1 TΩ node shunts, and the run went on with a lower shunt (1 GΩ for the table above, 10 GΩ in the model bench's present runs). The other corners ran at 1 TΩ. The 1 TΩ deck fails late at ff_cold, after about 170 s of CPU. Starting every corner at 10 GΩ was tried and moved the waste to tt, whose 10 GΩ deck failed as late and ran at 1 GΩ, so the order was kept.

![Phase noise by source at ff_cold, estimate](../plots/phase_noise_ff_cold.png)

## Bias noise

The ring's fall is set by the fixed path in each foot, four 39-fin devices mirrored from ibn. Every current fluctuation of the bias is therefore copied into each stage, and into all three at once, and below the corner of the bias line's filter it reaches the ring as frequency noise. The line is now filtered inside crobit_bias at a corner near 18 kHz, so its noise sits far below the loop's 0.8 MHz zero, where the loop removes it by 40 dB a decade (see Bias noise). The bias term fell from 7.7 to 12.6 ps to 0.7 to 1.3 ps.

We checked this part of the estimate once by a second route at tt, on the earlier bias line, with two 6 ns ring runs and one .noise run made outside the module, so no project command repeats it. A DC current of ±0.5 µA into ibf moved it by 16.7 mV and the ring from 5.595 to 6.399 GHz, so the ring's gain from its bias gate line is about 48 GHz/V, eleven times Kv. Multiplying the square of that gain by the .noise voltage density of ibf (ring nodes held at the first bias point) gave a free-running bias phase noise of −5.9, −35.0, −60.4 and −88.8 dBc/Hz at 10 kHz, 100 kHz, 1 MHz and 10 MHz. The ISF route gave −6.5, −35.6, −61.0 and −89.4 dBc/Hz at the same offsets. The check was not repeated on the new filter.

## Figure of merit

`crobit.fom.figure_of_merit` at 1 MHz gives 149.0 to 153.5 dB for the free-running ring with its bias, and about 154 dB for the ring's own devices alone (−78.3 dBc/Hz at 0.93 mW, tt), which is typical of inverter rings. With the earlier bias line the first figure was 136 to 140 dB.

## Limits

- The stages are taken as alike. Only ph1 is kicked and only the current into ph1 is analysed, and ph0 and ph2 follow by their edge delays. Their loads differ (buffer, sampler, divider inverter).
- The transconductor's noise is scaled from code 15 by Kcp/Gm, which assumes that the bias slice and mirrors scale with the code. The window's kT/C on the pair's gates is not included.
- The sampler term is the hold capacitor's kT/C and the averaging resistor. The sampling switch's charge injection and the reference's noise are not included.
- Kv is the slope of a five-level spline, and Kcp follows from it, so a Kv error moves the filter resistor's term and the loop's suppression of the bias.
- The loop is linear. A loop that slews or sits at a transconductor code away from the solved Kcp shapes the noise differently.
