# Model bench

The model bench fits the behavioural loop of model/ to block runs that it makes itself on the transistor schematic at one corner, and reads the model's rows from that loop: lock time over every channel, bandwidth and peaking on the band of every channel, and the jitter estimate at 6.0 GHz. It is run as `python3 -m benches.model --corner NAME`. Under sign-off the corner, header, cell netlist and run folder come from SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. Outside it the header and netlist are written into build/model_bench/CORNER/, as the loop bench does. No number is taken from another bench, and nothing is cached between runs.

## Block runs and fits

| block | run on the transistor schematic | fitted | model block |
|---|---|---|---|
| vtune range | crobit.gm_bench.compliance and crobit.pump_bench.compliance | the narrower of the two output ranges | limits of every tuning point |
| ring | crobit.ring_bench.sweep, ring with its loads, bias and buffer, ph0 held high for the operating point: bands 8 and 28 at both limits, at vdd/2 and 50 and 100 mV either side of it, and bands 0, 1, 2, 4 and 16 at vdd/2 (19 transients) | base period, one period term per band bit, the untuned part of the period, and a linear and a tanh term in vtune, by least squares on the relative frequency error; mean level, swing and rising slope of ph1 | crobit_ring_va |
| ring gain | crobit.ring_bench.sweep on the band of N = 12, 18 and 24, 5 mV either side of the lock point (6 transients) | none, the slope of each pair is compared with the fitted Kv | |
| transconductor | crobit.gm_bench.kcp_table at the codes of every channel's band and both its neighbours, and crobit.gm_bench.transfer at the code of the 6.0 GHz band | Kcp per code, and the linear range as the smaller side at 10% compression | crobit_gm_table_beh (lock run), crobit_gm_beh (step run) |
| helper pump | crobit.pump_bench.currents, and four comparisons (±60 and ±100 ps) through crobit.pump_bench.comparisons | a straight line through the mean of the up and dn currents at codes 0 to 3, and the zone of each side as the intercept of its charge line | crobit_pump_beh |
| vtune leakage | crobit.ring_bench.leakage, crobit.gm_bench.leakage (transconductor parked, filter) and crobit.pump_bench.leakage_off, at vdd/2 | net current out of vtune | current source on vtune (lock run) |

The ring form is the one that crobit_ring_va computes, so the same fit serves every band. vtune scales the band's period less a fixed part (tfix, about 30 ps), which lowers Kv over frequency on the fast bands as on the transistor ring. The tuning is a tanh with a linear term, because the tuning pair flattens the curve near both limits and the channels lock near vdd/2, where it is steepest. A quadratic through the limits and vdd/2 gave the average gain over the range, half the local gain at the lock points, and the note Model: ring gain at the lock point gives the figures. Bands 8 and 28 carry the vtune levels because they lie near both ends of the channels (3.09 and 5.71 GHz at vdd/2 at tt).

The ring gain runs check the fit on every run. For N = 12, 18 and 24 the bench sweeps the transistor ring on the step run's band 5 mV either side of the lock point, and ring_gain_error_max_pct is the largest gap between that slope and the model's Kv, with its channel. It is printed for the record and sets no limit.

The sweeps hold ph0 at vdd − 0.1 V for the operating point. From the low side the ring's bias filter is still settling when the count ends, and every point reads about 0.5% fast.

The transconductor code of each band is the controller's own table, read from gm_code_of in rtl/crobit_logic.sv, so the model runs the shipped design. At ss_hot the first code of a Kcp run read about 17% low (code 2 gave 0.899 µA/V alone and 1.049 µA/V after code 3), so kcp_table now gives the first code a second cycle at zero input before its own. The behavioural transconductor opens for the reference high phase less the 30 ps sampler pulse (duty 0.4925), so its Gm is the measured Kcp over that duty. Codes that no channel can reach are not measured. crobit_gm_table_beh gives them no current, so a controller that picked one would fail to lock visibly.

The helper pump's zone is the intercept of a line through the charge at 60 and 100 ps, which is what the behavioural pump (charge I·(error − zone)) needs in order to deliver the transistor charge above its threshold. It is smaller than the pump's hard threshold, because the transistor pump delivers its first 3 to 5 fC at once (see the note Pump: dead zone and act threshold).

## Loop runs

Phase step. For each channel the band is the one that the controller's search keeps on the fitted ring at vdd/2, and vtune is where that band runs at N × 250 MHz. The ring is linearised there (crobit.split.RingFit with Kv at the lock point) and closed by crobit.behavioural.loop_body with the band's Kcp, the linear range and the corner's R, C1 and C2. The 13 loops share one deck and one reference, each with its own ring, sampler, transconductor and filter. The sampler's track pulse follows the reference alone, so a short open-loop run of one loop finds the sampling instant for all, and every ring is placed on it. The loops then run 24 reference cycles in lock, the reference steps 2 ps later, and 250 cycles follow, at a 2 ps step limit. benches.model_loop.step_response gives bandwidth and peaking from each loop's samples. The leakage source is left out of this run, because a constant current moves only the lock point of the linear loop.

The step record is long because of the closed-loop pole near the filter zero (0.8 MHz at tt, 0.55 MHz at ss_hot), whose tail decays with a time constant of 40 to 65 reference cycles and carries the low-frequency part of the peaking. At the design crossover it still held 2.6% of the step after 150 cycles at tt, over the 2% that step_response accepts.

The held value of the behavioural sampler belongs to an instant about 0.4 ps off the sampling instant, so a ring placed with its crossing on the sample settled by that much during the lead, with the same slow tail. At ss_hot that drift still ran 3% of the step after 250 cycles and failed the settling check. A second open run of 1.5 cycles, with every ring placed on the sample, now reads the held level of each loop, and the step run starts each ring where its crossing passes that level (benches.model.aperture). The loops then move by about 0.02 ps over the lead (about 0.5 ps before).

One deck of 13 loops took 11% less CPU than 13 decks of one loop, and gave the same figures to the printed digits. The step limit sets the cost. A limit of 10 ps away from the sampler's pulse, with breakpoints every 2 ps about each reference edge, was stopped after it had used more CPU than the plain 2 ps run needs for the whole record, so it was dropped.

Lock from reset. The deck is the logic bench's (benches.logic.body) with its ring, divider, transconductor and pump lines replaced by the fitted blocks and the leakage source added. The controller is rtl/crobit_logic.sv, verilated by `ngspice vlnggen` behind model/crobit_logic_wrap.v and run through d_cosim. Every channel runs from reset for at most 1000 reference cycles (4 µs). A stop condition ends the transient two cycles after STATUS first reads locked, armed after the early CTRL write, which also drives the read bit. Lock time is taken from reset release (the falling reference edge after the third cycle) to the first cycle whose STATUS reads locked, and the band and code are read from the controller's outputs in the last cycle read. Stopping after lock cut the lock runs' CPU by a third to a half. Each channel keeps its own deck. The shim that vlnggen builds keeps the previous outputs of its model in one static array, so several d_cosim instances of the same library would share it.

Jitter. crobit.jitter.estimate runs at the band and vtune of the 6.0 GHz channel with the model's Kpd, Kcp, Kv, R, C1 and C2. A failure of that module leaves jitter_ps unprinted and the bench exits with an error.

Each worst figure names its channel (bandwidth_min_channel and so on), and model.json in the run folder holds every fit and every channel. The bench prints the CPU of its child processes by part (ngspice_cpu_PART_s, with openvaf and the Verilator build in the step and lock parts) and cpu_s for the bench with them.

## Transconductor table

The controller's table (gm_code_of, see the note Controller logic) was picked on this model: code 5 on bands 0 to 15, code 4 on bands 16 to 23 and code 3 on bands 24 to 31. Kcp per code is the fifteen-code table of the note Sampling transconductor (section Kcp per code) at each corner. At ss_hot code 15 was the first code of that run and read low, so its value comes from the seven-code run of the same note (2.51 µA/V).

Every table made of runs of adjacent bands, with codes 2 to 14 so that each pick has a code on both sides and never rising towards the fast bands, was scored by crobit.loopeq (1 ns charge delay) on the band of every channel at tt, ss_hot and ff_cold, with the model's Kpd and Kv at each lock point. The score is the worst channel's distance inside 4 to 20 MHz, as a ratio, over all three corners. The ring fits at tt and ss_hot are those of the previous model bench runs, and at ff_cold those of the gain-check runs (note Model: ring gain at the lock point), each with the vtune limits that the new transconductor's compliance gives. Three runs of bands reach the best score, 1.134, and neither more runs nor one code for each eighth of the bands raises it. A table free to rise and fall from band to band reaches 1.160, so we kept the simple one.

| table, code on bands | score | tt (MHz) | ss_hot (MHz) | ff_cold (MHz) |
|---|---|---|---|---|
| 5 on 0–15, 4 on 16–23, 3 on 24–31 (picked) | 1.134 | 7.41 to 9.73 | 4.56 to 5.91 | 11.69 to 17.63 |
| 5 on 0–15, 4 on 16–27, 3 on 28–31 | 1.123 | 8.07 to 10.72 | 4.56 to 6.44 | 12.88 to 17.81 |
| 6 on 0–7, 5 on 8–15, 4 on 16–23, 3 on 24–31 | 1.114 | 7.41 to 10.02 | 4.56 to 5.91 | 11.69 to 17.95 |
| 5 on 0–15, 4 on 16–31 | 1.092 | 8.07 to 11.36 | 4.56 to 7.51 | 12.88 to 18.31 |
| 5 on 0–15, 4 on 16–19, 3 on 20–31 | 1.003 | 6.81 to 9.22 | 4.01 to 5.91 | 11.50 to 17.63 |
| 5 on 0–11, 4 on 12–23, 3 on 24–31 | 0.991 | 7.37 to 9.73 | 3.97 to 5.91 | 11.69 to 16.62 |
| 3 on 0–7, 2 on 8–31 (previous) | 0.625 | 3.80 to 5.73 | 2.50 to 4.40 | 6.01 to 8.67 |

Both ends are set by bands that hold different channels at different corners. Band 14 holds N = 16 at ff_cold (17.63 MHz at code 5), and its neighbours 12 and 15 hold N = 12 and 13 at ss_hot. Band 17 holds N = 14 at ss_hot (4.56 MHz at code 4) and shares its run with band 16, which holds N = 17 at ff_cold. Bands 19, 21 and 23 hold a channel at both corners, and at one code their bandwidth spreads by 2.9 to 3.5 times from ss_hot to ff_cold (codes 3 to 5). A run of bands adds the spread between its own bands, against the factor of five between the rows, so about 13% is left at either end. The previous table is 2.5 times too weak on the present transconductor and leaves the 4 MHz row at tt and ss_hot.

With each run's own fits and Kcp, the loop equation gives the step runs' bandwidth within 2% at tt (the runs read 0.6 to 1.9% lower) and within 8% at ss_hot (0.4% lower to 7.7% higher). The ss_hot Kcp that the bench measures at code 3 is 0.629 µA/V, 4.5% under the fifteen-code table, which puts N = 18 at 4.42 MHz against 4.65 MHz in the score.

## Results

Every figure below comes from the model, fitted to the transistor schematic by the same run, and was printed by `python3 -m benches.model --corner tt`, `--corner ss_hot` and `--corner ff_cold` with the transconductor table above, one core each. The jitter is an estimate from simulated sensitivities and device noise (crobit.jitter), with flicker from the BSIM-CMG defaults.

| figure | specification | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lock_time_us | at most 3 µs | 2.810 (N = 22) | 3.246 (N = 18) | 2.926 (N = 12) |
| bandwidth_min_mhz | at least 4 MHz | 7.38 (N = 20) | 4.42 (N = 18) | 11.62 (N = 21) |
| bandwidth_max_mhz | at most 20 MHz | 9.61 (N = 18) | 5.98 (N = 24) | 17.34 (N = 16) |
| peaking_max_db | at most 2 dB | 0.94 (N = 20) | 1.13 (N = 14) | 0.98 (N = 21) |
| jitter_ps | at most 5 ps | 11.18 | 11.31 | 9.19 |
| ring_gain_error_max_pct | | 1.69 (N = 24) | 2.09 (N = 18) | 4.14 (N = 24) |

The bandwidth rows hold at all three corners, with 10.6% to spare at the 4 MHz row (ss_hot, N = 18) and 15.3% at the 20 MHz row (ff_cold, N = 16).

### ff_cold

The first ff_cold run of this table stopped in the lock run of N = 14, 46 ns after the start, with no lock read. The probe that ends a lock run delays r0 by two cycles with a d_buffer whose fall delay was 1 ps. The CTRL write drives r0 high for one cycle at 32 ns, and in that run the rise queued for 40 ns survived the fall at 36 ns. The probe then stayed high, and the stop condition fired as soon as it was armed. The same deck with the fall delay equal to the rise delay ran past 200 ns with the probe high only from 40 to 44 ns, before the condition opens. The bench now uses equal delays, and the ff_cold figures above come from the run after that change. The tt and ss_hot runs started before it and were not affected, since their probes fell with r0.

### Lock time

At ss_hot seven channels lock later than 3 µs (N = 12, 18, 20, 21, 22, 23 and 24, 3.05 to 3.25 µs). The helper's pull-in sets it, and the note Model: lock time gives the breakdown and the options that were weighed.

### Jitter

The estimate is 11.18 ps at tt, 11.31 ps at ss_hot and 9.19 ps at ff_cold. With the previous table it was 7.32 and 7.50 ps at tt and ss_hot. The bandwidth at 6.0 GHz is now 8.3 MHz at tt against 15.3 MHz, and noise on the ring's bias line, 96% of the total at tt, is suppressed over a narrower band (note Jitter estimate).

### Per channel, tt

| N | band, step | band, lock | code | vtune (V) | Kv (GHz/V) | Kpd (V/rad) | bandwidth (MHz) | peaking (dB) | lock (µs) |
|---|---|---|---|---|---|---|---|---|---|
| 12 | 7 | 7 | 5 | 0.355 | 2.714 | 0.828 | 8.07 | 0.88 | 2.550 |
| 13 | 10 | 10 | 5 | 0.359 | 2.895 | 0.828 | 8.70 | 0.86 | 2.750 |
| 14 | 13 | 13 | 5 | 0.364 | 3.043 | 0.826 | 9.13 | 0.82 | 2.626 |
| 15 | 16 | 16 | 4 | 0.335 | 3.296 | 0.826 | 8.02 | 0.90 | 2.694 |
| 16 | 18 | 18 | 4 | 0.347 | 3.526 | 0.826 | 8.61 | 0.85 | 2.310 |
| 17 | 20 | 20 | 4 | 0.347 | 3.714 | 0.826 | 9.14 | 0.83 | 2.314 |
| 18 | 22 | 22 | 4 | 0.343 | 3.895 | 0.826 | 9.61 | 0.79 | 2.518 |
| 19 | 23 | 23 | 4 | 0.374 | 3.779 | 0.826 | 9.29 | 0.82 | 2.366 |
| 20 | 25 | 25 | 3 | 0.336 | 4.214 | 0.787 | 7.38 | 0.94 | 2.366 |
| 21 | 26 | 26 | 3 | 0.347 | 4.427 | 0.787 | 7.79 | 0.92 | 2.610 |
| 22 | 27 | 27 | 3 | 0.364 | 4.458 | 0.787 | 7.83 | 0.91 | 2.810 |
| 23 | 28 | 28 | 3 | 0.359 | 4.683 | 0.787 | 8.26 | 0.88 | 2.786 |
| 24 | 29 | 29 | 3 | 0.368 | 4.690 | 0.787 | 8.25 | 0.88 | 2.634 |

### Per channel, ss_hot

| N | band, step | band, lock | code | vtune (V) | Kv (GHz/V) | Kpd (V/rad) | bandwidth (MHz) | peaking (dB) | lock (µs) |
|---|---|---|---|---|---|---|---|---|---|
| 12 | 12 | 12 | 5 | 0.338 | 2.029 | 0.596 | 5.01 | 1.10 | 3.046 |
| 13 | 15 | 15 | 5 | 0.358 | 2.080 | 0.596 | 5.24 | 1.09 | 2.786 |
| 14 | 17 | 17 | 4 | 0.337 | 2.328 | 0.596 | 4.57 | 1.13 | 2.962 |
| 15 | 19 | 19 | 4 | 0.356 | 2.367 | 0.596 | 4.76 | 1.12 | 2.862 |
| 16 | 21 | 21 | 4 | 0.351 | 2.542 | 0.596 | 5.31 | 1.05 | 2.350 |
| 17 | 23 | 23 | 4 | 0.345 | 2.709 | 0.596 | 5.74 | 1.01 | 2.990 |
| 18 | 24 | 24 | 3 | 0.313 | 2.900 | 0.602 | 4.42 | 1.12 | 3.246 |
| 19 | 25 | 25 | 3 | 0.354 | 2.906 | 0.602 | 4.46 | 1.12 | 2.398 |
| 20 | 27 | 26 | 3 | 0.315 | 3.167 | 0.602 | 5.13 | 1.04 | 3.062 |
| 21 | 28 | 27 | 3 | 0.293 | 3.171 | 0.602 | 5.14 | 1.04 | 3.150 |
| 22 | 29 | 29 | 3 | 0.315 | 3.418 | 0.602 | 5.63 | 0.98 | 3.062 |
| 23 | 30 | 29 | 3 | 0.297 | 3.440 | 0.602 | 5.67 | 0.96 | 3.154 |
| 24 | 31 | 30 | 3 | 0.308 | 3.629 | 0.602 | 5.98 | 0.92 | 3.222 |

### Per channel, ff_cold

| N | band, step | band, lock | code | vtune (V) | Kv (GHz/V) | Kpd (V/rad) | bandwidth (MHz) | peaking (dB) | lock (µs) |
|---|---|---|---|---|---|---|---|---|---|
| 12 | 0 | 0 | 5 | 0.355 | 3.389 | 1.090 | 12.71 | 0.91 | 2.926 |
| 13 | 4 | 3 | 5 | 0.362 | 3.755 | 1.077 | 14.16 | 0.87 | 2.350 |
| 14 | 8 | 8 | 5 | 0.358 | 3.955 | 1.065 | 14.75 | 0.83 | 2.462 |
| 15 | 11 | 11 | 5 | 0.367 | 4.287 | 1.065 | 16.25 | 0.80 | 2.526 |
| 16 | 14 | 14 | 5 | 0.364 | 4.522 | 1.070 | 17.34 | 0.76 | 2.262 |
| 17 | 16 | 16 | 4 | 0.371 | 4.770 | 1.070 | 14.56 | 0.85 | 2.506 |
| 18 | 19 | 19 | 4 | 0.358 | 4.912 | 1.070 | 15.00 | 0.83 | 2.482 |
| 19 | 21 | 20 | 4 | 0.359 | 5.148 | 1.070 | 15.85 | 0.81 | 2.590 |
| 20 | 23 | 22 | 4 | 0.356 | 5.297 | 1.070 | 16.33 | 0.79 | 2.450 |
| 21 | 24 | 24 | 3 | 0.368 | 5.694 | 0.983 | 11.62 | 0.98 | 2.514 |
| 22 | 26 | 25 | 3 | 0.355 | 5.713 | 0.983 | 11.63 | 0.97 | 2.378 |
| 23 | 27 | 27 | 3 | 0.369 | 6.122 | 0.983 | 12.55 | 0.93 | 2.634 |
| 24 | 28 | 28 | 3 | 0.375 | 6.271 | 0.983 | 12.86 | 0.91 | 2.454 |

At tt the controller kept the band of the step run on every channel. At ss_hot it kept the band below it for N = 20, 21, 23 and 24, and at ff_cold for N = 19, 20 and 22, where the fitted ring puts the target nearly half-way between two bands. Those bands hold the channel within the vtune limits, but the step on them was not run, so those channels are judged on the neighbouring band. With the run's own fits and Kcp the loop equation gives 4.51, 3.86, 4.33 and 5.13 MHz on the ss_hot lock bands of N = 20, 21, 23 and 24, and 15.7, 16.7 and 11.4 MHz on the ff_cold ones.

## Fitted parameters

From the same runs. The ring's kv and ksteer belong to band 0, and vtune scales each band's period less tfix. Kcp is the average over the reference cycle, and the model's Gm is Kcp over 0.4925. The bench measures only the codes that the table gives the channels' bands and their neighbours.

| parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| vtune limits (V) | 0.185 to 0.545 | 0.208 to 0.476 | 0.176 to 0.596 |
| ring f0 at vdd/2, band 0 (GHz) | 2.6092 | 2.2666 | 3.0454 |
| ring kv, band 0 (GHz/V) | -0.5155 | -2.0533 | -0.1715 |
| ring ksteer, band 0 (GHz/V) | 3.1316 | 3.7606 | 4.1176 |
| ring vsteer, wsteer (V) | 0.3512, 0.1107 | 0.3305, 0.2199 | 0.3715, 0.0719 |
| ring tfix (ps) | 30.48 | 32.17 | 30.55 |
| tb0 to tb4 (ps) | -6.07, -13.76, -28.51, -59.42, -120.11 | -5.98, -15.69, -33.56, -73.09, -148.69 | -5.24, -11.05, -22.51, -45.71, -92.14 |
| largest residual of the ring fit (%) | 0.36 | 0.77 | 0.12 |
| ph1 mean and half swing, band 28 (share of vdd) | 0.607, 0.405 | 0.601, 0.403 | 0.622, 0.392 |
| ph1 rising slope over a sine's, band 28 | 2.777 | 2.245 | 3.412 |
| Kcp, codes 3, 4, 5 (µA/V) | 0.658, 0.859, 1.048 | 0.629, 0.812, 0.977 | 0.752, 1.000, 1.224 |
| linear range (V) | 0.274 (code 3) | 0.327 (code 3) | 0.228 (code 3) |
| pump ibase, istep (µA) | 79.0, 18.7 | 76.6, 17.7 | 81.6, 19.9 |
| pump zone, charge-line intercept (ps) | 15.1 | 44.1 | 2.1 |
| vtune leakage (nA) | 0.26 | 12.99 | 0.02 |
| of which the parked transconductor (nA) | 0.24 | 12.96 | -0.02 |

## CPU

CPU of the child processes by part (ngspice_cpu_PART_s), and of the bench with them (cpu_s), in seconds, from the same runs on a shared machine. The plan gives the bench 8 minutes a corner, and it takes 13 to 15 minutes. The step run is the largest part, and its 2 ps step limit and 274 cycles are what the figures need (see Loop runs).

| part | tt | ss_hot | ff_cold |
|---|---|---|---|
| compliance | 6 | 5 | 7 |
| ring | 47 | 46 | 50 |
| transconductor | 96 | 97 | 95 |
| pump | 27 | 22 | 25 |
| leakage | 1 | 1 | 65 |
| ring gain | 17 | 16 | 18 |
| step | 268 | 281 | 297 |
| lock | 181 | 191 | 197 |
| jitter | 90 | 89 | 94 |
| all child processes | 733 | 747 | 848 |
| bench with them | 767 | 785 | 888 |

## Not modelled

- The act thresholds of the behavioural pump keep their design values (80 ps narrow, 350 ps wide). The threshold searches of crobit.pump_bench cost several CPU minutes each at every corner. The note Pump: dead zone and act threshold gives about 120 and 480 ps at ss_hot, so there the model's helper is stricter than the transistors.
- The sampler is the behavioural one with no kick-back or charge sharing, and the filter preset keeps its 1 mS conductance.
- The transconductor's input offset is not modelled. It moves the lock point but not the loop dynamics.
- The ring form gives every band the same vtune shape, scaled by its period less tfix. The tuned bands fit within 0.1%, and the single-bit bands at vdd/2 within 0.8%, since the bit periods do not add exactly.

## Open

- At ss_hot the controller locks N = 21 on band 27, where the loop equation gives 3.86 MHz with the run's fits, under the 4 MHz row. The rows are judged on the step run's band (5.15 MHz), and the step on band 27 was not run. The table with code 4 on bands 16 to 27 scores 1.123 on the step bands (8.07 to 10.72, 4.56 to 6.44 and 12.88 to 17.81 MHz at tt, ss_hot and ff_cold) and with the scoring's inputs puts N = 21 on band 27 at 5.03 MHz against 4.03 MHz. It has not been run on the bench.
- The jitter estimate rose to 11.2 ps at tt with the lower bandwidth, against 5 ps in the specification.
- The ff_cold inputs of the scoring came from the gain-check runs, not from this bench. The step runs at ff_cold (11.62 to 17.34 MHz) came within 2% of the score's 11.69 to 17.63 MHz.
