# Model bench

The model bench fits the behavioural loop of model/ to block runs that it makes itself on the transistor schematic at one corner, and reads the model's rows from that loop: lock time over every channel, bandwidth and peaking on the band of every channel, and the jitter estimate at 6.0 GHz. It is run as `python3 -m benches.model --corner NAME`. With `--step-only` it runs only the block runs that the phase steps need and the steps themselves, and prints the bandwidth and peaking rows, which are the same as those of the whole bench. Under sign-off the corner, header, cell netlist and run folder come from SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. Outside it the header and netlist are written into build/model_bench/CORNER/, as the loop bench does. No number is taken from another bench, and nothing is cached between runs.

## Block runs and fits

| block | run on the transistor schematic | fitted | model block |
|---|---|---|---|
| vtune range | crobit.gm_bench.compliance and crobit.pump_bench.compliance | the narrower of the two output ranges | limits of every tuning point |
| ring | crobit.ring_bench.sweep, ring with its loads, bias and buffer, ph0 held high for the operating point: bands 8 and 28 at both limits, at vdd/2 and 50 and 100 mV either side of it, and bands 0, 1, 2, 4 and 16 at vdd/2 (19 transients) | base period, one period term per band bit, the untuned part of the period, and a linear and a tanh term in vtune, by least squares on the relative frequency error; mean level, swing and rising slope of ph1 | crobit_ring_va |
| ring gain | crobit.ring_bench.sweep on the band of N = 12, 18 and 24, 5 mV either side of the lock point (6 transients) | none, the slope of each pair is compared with the fitted Kv | |
| transconductor | crobit.gm_bench.kcp_table at the codes of every channel's band and both its neighbours, and crobit.gm_bench.transfer at the code of the 6.0 GHz band | Kcp per code, and the linear range as the smaller side at 10% compression | crobit_gm_table_beh (lock run), crobit_gm_beh (step run) |
| helper pump | crobit.pump_bench.currents, and four comparisons (±60 and ±100 ps) through crobit.pump_bench.comparisons, four times over in one run | a straight line through the mean of the up and dn currents at codes 0 to 3, and the zone of each side as the intercept of its charge line in the last pass | crobit_pump_beh |
| vtune leakage | crobit.ring_bench.leakage, crobit.gm_bench.leakage (transconductor parked, filter) and crobit.pump_bench.leakage_off, at vdd/2 | net current out of vtune | current source on vtune (lock run) |

The ring form is the one that crobit_ring_va computes, so the same fit serves every band. vtune scales the band's period less a fixed part (tfix, about 30 ps), which lowers Kv over frequency on the fast bands as on the transistor ring. The tuning is a tanh with a linear term, because the tuning pair flattens the curve near both limits and the channels lock near vdd/2, where it is steepest. A quadratic through the limits and vdd/2 gave the average gain over the range, half the local gain at the lock points, and the note Model: ring gain at the lock point gives the figures. Bands 8 and 28 carry the vtune levels because they lie near both ends of the channels (3.09 and 5.71 GHz at vdd/2 at tt).

The ring gain runs check the fit on every run. For N = 12, 18 and 24 the bench sweeps the transistor ring on the step run's band 5 mV either side of the lock point, and ring_gain_error_max_pct is the largest gap between that slope and the model's Kv, with its channel. It is printed for the record and sets no limit.

The sweeps hold ph0 at vdd − 0.1 V for the operating point. From the low side the ring's bias filter is still settling when the count ends, and every point reads about 0.5% fast.

The transconductor code of each band is the controller's own table, read from gm_code_of in rtl/crobit_logic.sv, so the model runs the shipped design. At ss_hot the first code of a Kcp run read about 17% low (code 2 gave 0.899 µA/V alone and 1.049 µA/V after code 3), so kcp_table now gives the first code a second cycle at zero input before its own. The behavioural transconductor opens for the reference high phase less the 30 ps sampler pulse (duty 0.4925), so its Gm is the measured Kcp over that duty. Codes that no channel can reach are not measured. crobit_gm_table_beh gives them no current, so a controller that picked one would fail to lock visibly.

The helper pump's zone is the intercept of a line through the charge at 60 and 100 ps, which is what the behavioural pump (charge I·(error − zone)) needs in order to deliver the transistor charge above its threshold. It is smaller than the pump's hard threshold, because the transistor pump delivers its first 3 to 5 fC at once (see the note Pump: dead zone and act threshold).

The comparisons start the bias at its running levels on a supply of its own, while the pump and the PFD ramp up from 0 V (see Bias: a ring bias line that the running ring cannot pull, section Model bench on this line). The four comparisons run four times over in one deck, the bench fits the last pass, and it fails when a side's zone moves by more than 1 ps from the third pass to the fourth. At tt the first pass put the up zone at 19.77 ps and every later pass at 19.30 ps, with the dn zone at 8.13 ps throughout.

At ff_cold the settled dn line (8.01 fC at 60 ps, 13.17 fC at 100 ps) crosses zero charge 2.2 ps below zero error, and the up line crosses 1.5 ps above it. The transistor pump's charge there grows steeply just past its hard threshold (none at 20 ps and 4.95 fC at 40 ps on the dn side, in a further check with 20 and 40 ps comparisons) and at the pump current from there, so the line through the two comparisons runs through the origin. The behavioural pump cannot deliver charge without an error, so a line that crosses up to 5 ps below zero error is read as a zone of zero, which leaves the model's dn charge 0.28 fC (3.5%) under the transistor's at 60 ps. A line that crosses further below fails the fit.

## Loop runs

Phase step. For each channel the band is the one that the controller's search keeps on the fitted ring at vdd/2, and vtune is where that band runs at N × 250 MHz. The ring is linearised there (crobit.split.RingFit with Kv at the lock point) and closed by crobit.behavioural.loop_body with the band's Kcp, the linear range and the corner's R, C1 and C2. Each loop runs in a deck of its own on the same reference, and its own sampler's track pulse gives its sampling instants. The sampler's track pulse follows the reference alone, so a short open-loop run of one loop finds the sampling instant for all, and every ring is placed on it. The loops then run 24 reference cycles in lock, the reference steps 2 ps later, and 250 cycles follow. The ring bounds the time step to 2 ps through every track window and over a span of whole ring periods about each reference edge, and the transient's limit is 10 ps between them (see the note Model: bench cost). benches.model_loop.step_response gives bandwidth and peaking from each loop's samples. The leakage source is left out of this run, because a constant current moves only the lock point of the linear loop.

The step record is long because of the closed-loop pole near the filter zero (0.8 MHz at tt, 0.55 MHz at ss_hot), whose tail decays with a time constant of 40 to 65 reference cycles and carries the low-frequency part of the peaking. At the design crossover it still held 2.6% of the step after 150 cycles at tt, over the 2% that step_response accepts.

The held value of the behavioural sampler belongs to an instant about 0.4 ps off the sampling instant, so a ring placed with its crossing on the sample settled by that much during the lead, with the same slow tail. At ss_hot that drift still ran 3% of the step after 250 cycles and failed the settling check. A second open run of 1.5 cycles for each loop, with its ring placed on the sample, now reads the held level, and the step run starts each ring where its crossing passes that level (benches.model.aperture). The loops then move by about 0.02 ps over the lead (about 0.5 ps before).

The 13 loops once shared one deck, which took 11% less CPU than 13 decks of one loop. At tt that deck stalled for ever at the first reference edge (1.99 ns) with no error. Every channel alone ran, and so did every set of up to 9 channels, while every set of 12 or 13 stalled. With one deck a channel, a channel that fails is reported alone and the others keep their figures, but bandwidth and peaking are printed only when every channel has them.

The figures moved with the change, mostly in peaking. At ss_hot N = 15 read 5.473 MHz and 1.095 dB in the shared deck and 5.293 MHz and 0.891 dB in a deck of its own, on the same fits. The sampling errors of the two runs agree within 3 fs until 22 cycles after the step, where the error of the shared run bends, and it bends again 72 cycles after the step. The run of its own shows no bend, and N = 24 bends at the same cycle 72 in the shared deck. Gaussian noise of 2 fs rms on the errors moves the figures by under 0.03 MHz and 0.003 dB, so the bends account for the difference. Their cause in the shared deck was not traced.

The step decks place crobit_gm_fixed_beh and crobit_filter_rc_beh, the transconductor without its code inputs and enable and the filter without its preset. ngspice evaluates every B source at every iteration, and the idle code decoder and preset took about 30% of a step run's CPU. The sampler's delay copy of the reference is a VCVS in place of a B source. In a check outside the bench, a 100 ns run of one loop at tt gave the same waveforms to every printed digit with the lean blocks and with the full ones, in 62% of the CPU. The step limit sets the rest of the cost. Breakpoints every 2 ps about each reference edge with a 10 ps limit elsewhere had cost more CPU than the plain 2 ps run, while the ring's own step bound gives the same samples within 0.2 fs at about a third of the time points.

Lock from reset. The deck is the logic bench's (benches.logic.body) with its ring, divider, transconductor and pump lines replaced by the fitted blocks and the leakage source added. The controller is rtl/crobit_logic.sv, verilated by `ngspice vlnggen` behind model/crobit_logic_wrap.v and run through d_cosim. Every channel runs from reset for at most 1500 reference cycles (6 µs), so a channel that locks past the 3 µs row is still timed and the row gets its worst figure. The run ends soon after lock, so the longer limit costs only on a channel that locks late. At ss_hot N = 21 had not locked within the earlier 1000 cycles. The last eight cycles read BAND, whose bit 0 can also set the stop condition, so a run with no lock read in its record fails. A channel that fails is reported alone and the others still run. A stop condition ends the transient two cycles after STATUS first reads locked, armed after the early CTRL write, which also drives the read bit. Lock time is taken from reset release (the falling reference edge after the third cycle) to the first cycle whose STATUS reads locked, and the band and code are read from the controller's outputs in the last cycle read. Stopping after lock cut the lock runs' CPU by a third to a half. Each channel keeps its own deck. The shim that vlnggen builds keeps the previous outputs of its model in one static array, so several d_cosim instances of the same library would share it.

Jitter. crobit.jitter.estimate runs at the band and vtune of the 6.0 GHz channel with the model's Kpd, Kcp, Kv, R, C1 and C2. At ss_hot its probe needed the high start of the note Jitter estimate (section Operating point). A failure of that module leaves jitter_ps unprinted and the bench exits with an error.

Each worst figure names its channel (bandwidth_min_channel and so on), and model.json in the run folder holds every fit and every channel. The bench prints the CPU of its child processes by part (ngspice_cpu_PART_s, with openvaf and the Verilator build in the step and lock parts) and cpu_s for the bench with them.

## Transconductor table

The controller's table (gm_code_of, see the note Controller logic) gives code 5 to bands 0 to 17, code 4 to bands 18 to 26 and code 3 to bands 27 to 31. It was picked on the transistor loop's own gain, with this model's bandwidth and peaking as bounds that every pick must hold (note Bandwidth on the loop's own gain). With that table the model's least and largest bandwidth are 8.14 and 10.20 MHz at tt, 5.12 and 6.73 MHz at ss_hot and 12.19 and 19.31 MHz at ff_cold (N = 17 on band 16 at code 5), with peaking at most 0.95 dB and lock time and jitter as on the table before (`python3 -m benches.model --corner C`, standalone, this release's cells). With each run's own fits and Kcp, the loop equation gives the step runs' bandwidth within 2 % at tt, 2.5 % at ff_cold and 3 % at ss_hot.

## Results

Every figure below comes from the model, fitted to the transistor schematic by the same run, and was printed by `python3 -m benches.model --corner tt`, `--corner ss_hot` and `--corner ff_cold` with the transconductor table above, the three run at once, one core each. The jitter is an estimate from simulated sensitivities and device noise (crobit.jitter), with flicker from the BSIM-CMG defaults.

| figure | specification | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lock_time_us | at most 3 µs | 2.890 (N = 15) | 3.622 (N = 16) | 2.650 (N = 22) |
| bandwidth_min_mhz | at least 4 MHz | 7.72 (N = 20) | 4.73 (N = 14) | 12.58 (N = 22) |
| bandwidth_max_mhz | at most 20 MHz | 10.39 (N = 19) | 6.03 (N = 23) | 18.98 (N = 16) |
| peaking_max_db | at most 2 dB | 0.92 (N = 20) | 1.09 (N = 20) | 0.93 (N = 22) |
| jitter_ps | at most 5 ps | 2.56 | 2.90 | 2.01 |
| ring_gain_error_max_pct |  | 1.70 (N = 24) | 3.96 (N = 18) | 4.81 (N = 24) |

The bandwidth rows hold at all three corners, with 18% to spare at the 4 MHz row (ss_hot, N = 14) and 5.1% at the 20 MHz row (ff_cold, N = 16). The lock time row fails at ss_hot.

### ff_cold

An earlier ff_cold run stopped in the lock run of N = 14, 46 ns after the start, with no lock read. The probe that ends a lock run delays r0 by two cycles with a d_buffer whose fall delay was 1 ps. The CTRL write drives r0 high for one cycle at 32 ns, and in that run the rise queued for 40 ns survived the fall at 36 ns. The probe then stayed high, and the stop condition fired as soon as it was armed. The same deck with the fall delay equal to the rise delay ran past 200 ns with the probe high only from 40 to 44 ns, before the condition opens. The bench now uses equal delays.

The pump fit of the run before the present one stopped at ff_cold with a dn zone of −0.70 ps, from a first pass of comparisons that had not settled (see Block runs and fits).

### Lock time

At ss_hot seven channels lock later than 3 µs (N = 12, 14, 16, 17, 20, 21 and 22, 3.03 to 3.62 µs). The helper's pull-in sets it, and the note Model: lock time gives the breakdown and the options that were weighed. The settled pump zone at ss_hot (43.8 ps) lies 36 ps under the 80 ps narrow act threshold, as before. tt and ff_cold lock within 2.89 and 2.65 µs.

### Jitter

The estimate is 2.56 ps at tt, 2.90 ps at ss_hot and 2.01 ps at ff_cold, against 5 ps in the specification. The bench's earlier runs, on earlier cells, gave 9.2 to 11.3 ps.

### Per channel, tt

| N | band, step | band, lock | code | vtune (V) | Kv (GHz/V) | Kpd (V/rad) | bandwidth (MHz) | peaking (dB) | lock (µs) |
|---|---|---|---|---|---|---|---|---|---|
| 12 | 7 | 7 | 5 | 0.352 | 2.978 | 0.831 | 8.75 | 0.83 | 2.294 |
| 13 | 10 | 10 | 5 | 0.355 | 3.186 | 0.831 | 9.49 | 0.81 | 2.374 |
| 14 | 13 | 13 | 5 | 0.359 | 3.366 | 0.829 | 10.03 | 0.77 | 2.490 |
| 15 | 16 | 16 | 4 | 0.333 | 3.550 | 0.829 | 8.55 | 0.87 | 2.890 |
| 16 | 18 | 18 | 4 | 0.344 | 3.843 | 0.829 | 9.31 | 0.81 | 2.458 |
| 17 | 20 | 20 | 4 | 0.343 | 4.046 | 0.829 | 9.89 | 0.79 | 2.646 |
| 18 | 22 | 22 | 4 | 0.340 | 4.226 | 0.829 | 10.35 | 0.76 | 2.470 |
| 19 | 23 | 23 | 4 | 0.368 | 4.236 | 0.829 | 10.39 | 0.76 | 2.590 |
| 20 | 24 | 24 | 3 | 0.366 | 4.455 | 0.787 | 7.72 | 0.92 | 2.762 |
| 21 | 26 | 26 | 3 | 0.343 | 4.823 | 0.787 | 8.43 | 0.87 | 2.402 |
| 22 | 27 | 27 | 3 | 0.358 | 4.950 | 0.787 | 8.65 | 0.85 | 2.798 |
| 23 | 28 | 28 | 3 | 0.354 | 5.173 | 0.787 | 9.09 | 0.83 | 2.582 |
| 24 | 29 | 29 | 3 | 0.362 | 5.242 | 0.787 | 9.21 | 0.82 | 2.546 |

### Per channel, ss_hot

| N | band, step | band, lock | code | vtune (V) | Kv (GHz/V) | Kpd (V/rad) | bandwidth (MHz) | peaking (dB) | lock (µs) |
|---|---|---|---|---|---|---|---|---|---|
| 12 | 10 | 11 | 5 | 0.342 | 2.190 | 0.590 | 5.08 | 0.90 | 3.034 |
| 13 | 14 | 13 | 5 | 0.316 | 2.389 | 0.589 | 5.61 | 0.86 | 2.870 |
| 14 | 16 | 15 | 4 | 0.297 | 2.454 | 0.589 | 4.73 | 0.96 | 3.062 |
| 15 | 18 | 18 | 4 | 0.318 | 2.712 | 0.589 | 5.29 | 0.89 | 2.770 |
| 16 | 20 | 20 | 4 | 0.315 | 2.859 | 0.589 | 5.60 | 0.84 | 3.622 |
| 17 | 22 | 22 | 4 | 0.314 | 3.007 | 0.589 | 5.96 | 0.82 | 3.126 |
| 18 | 23 | 23 | 4 | 0.363 | 2.903 | 0.589 | 5.73 | 0.83 | 2.926 |
| 19 | 24 | 24 | 3 | 0.323 | 3.317 | 0.596 | 5.10 | 0.91 | 2.434 |
| 20 | 25 | 26 | 3 | 0.361 | 3.198 | 0.596 | 5.08 | 1.09 | 3.446 |
| 21 | 27 | 27 | 3 | 0.322 | 3.598 | 0.596 | 5.82 | 0.98 | 3.422 |
| 22 | 28 | 28 | 3 | 0.297 | 3.579 | 0.596 | 5.75 | 0.98 | 3.390 |
| 23 | 29 | 29 | 3 | 0.317 | 3.857 | 0.596 | 6.03 | 0.80 | 2.538 |
| 24 | 30 | 29 | 3 | 0.298 | 3.840 | 0.596 | 5.99 | 0.79 | 2.982 |

### Per channel, ff_cold

| N | band, step | band, lock | code | vtune (V) | Kv (GHz/V) | Kpd (V/rad) | bandwidth (MHz) | peaking (dB) | lock (µs) |
|---|---|---|---|---|---|---|---|---|---|
| 12 | 1 | 1 | 5 | 0.369 | 3.865 | 1.104 | 14.50 | 0.84 | 2.374 |
| 13 | 5 | 6 | 5 | 0.375 | 4.115 | 1.097 | 15.55 | 0.82 | 2.486 |
| 14 | 9 | 9 | 5 | 0.370 | 4.431 | 1.081 | 16.59 | 0.78 | 2.422 |
| 15 | 12 | 12 | 5 | 0.373 | 4.687 | 1.081 | 17.77 | 0.76 | 2.434 |
| 16 | 15 | 15 | 5 | 0.373 | 4.961 | 1.084 | 18.98 | 0.72 | 2.326 |
| 17 | 17 | 17 | 4 | 0.378 | 5.141 | 1.084 | 15.60 | 0.82 | 2.606 |
| 18 | 20 | 20 | 4 | 0.361 | 5.398 | 1.084 | 16.46 | 0.78 | 2.330 |
| 19 | 22 | 22 | 4 | 0.361 | 5.654 | 1.084 | 17.38 | 0.76 | 2.594 |
| 20 | 23 | 23 | 4 | 0.382 | 5.768 | 1.084 | 17.73 | 0.75 | 2.462 |
| 21 | 25 | 25 | 3 | 0.369 | 6.241 | 1.002 | 12.78 | 0.92 | 2.538 |
| 22 | 27 | 26 | 3 | 0.355 | 6.172 | 1.002 | 12.58 | 0.93 | 2.650 |
| 23 | 28 | 28 | 3 | 0.362 | 6.626 | 1.002 | 13.62 | 0.88 | 2.606 |
| 24 | 29 | 29 | 3 | 0.371 | 6.927 | 1.002 | 14.29 | 0.85 | 2.390 |

At tt the controller kept the band of the step run on every channel. At ss_hot it kept another band for N = 12, 13, 14, 20 and 24, and at ff_cold for N = 13 and 22, where the fitted ring puts the target nearly half-way between two bands. Those bands hold the channel within the vtune limits, but the step on them was not run, so those channels are judged on the step run's band.

## Fitted parameters

From the same runs. The ring's kv and ksteer belong to band 0, and vtune scales each band's period less tfix. Kcp is the average over the reference cycle, and the model's Gm is Kcp over 0.4925. The bench measures only the codes that the table gives the channels' bands and their neighbours.

| parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| vtune limits (V) | 0.181 to 0.550 | 0.206 to 0.479 | 0.168 to 0.603 |
| ring f0 at vdd/2, band 0 (GHz) | 2.6163 | 2.3834 | 2.9450 |
| ring kv, band 0 (GHz/V) | -0.3543 | -0.7349 | -0.0945 |
| ring ksteer, band 0 (GHz/V) | 3.2159 | 2.6865 | 4.2971 |
| ring vsteer, wsteer (V) | 0.3519, 0.0974 | 0.3307, 0.1536 | 0.3721, 0.0636 |
| ring tfix (ps) | 30.20 | 31.74 | 31.08 |
| tb0 to tb4 (ps) | -6.07, -13.74, -28.47, -59.33, -119.91 | -5.38, -14.62, -31.64, -69.33, -141.07 | -5.47, -11.51, -23.41, -47.54, -95.76 |
| largest residual of the ring fit (%) | 0.35 | 0.76 | 0.11 |
| ph1 mean and half swing, band 28 (share of vdd) | 0.607, 0.405 | 0.596, 0.408 | 0.624, 0.389 |
| ph1 rising slope over a sine's, band 28 | 2.775 | 2.197 | 3.504 |
| Kcp, codes 3, 4, 5 (µA/V) | 0.648, 0.842, 1.025 | 0.622, 0.804, 0.966 | 0.734, 0.973, 1.189 |
| linear range (V) | 0.278 (code 3) | 0.327 (code 3) | 0.206 (code 3) |
| pump ibase, istep (µA) | 67.1, 16.1 | 66.3, 15.4 | 66.4, 16.5 |
| pump zone, charge-line intercept (ps) | 13.8 | 43.8 | 0.7 |
| vtune leakage (nA) | 0.26 | 12.99 | 0.01 |
| of which the parked transconductor (nA) | 0.24 | 12.95 | -0.03 |

## CPU

The bench prints the CPU of each part's own worker processes (cpu_PART_s), of the step and lock parts, and of the bench with them (cpu_s). The runs in the tables above used 991 to 1286 s a corner, three at once on a shared machine. The note Model: bench cost gives what was changed to bring that down, the figures before and after, and where the CPU still goes.

## Workers

Every block run and every loop run is a task in a worker process forked from the bench, with its own run folder (SIGNOFF_DIR/TASK) and one ngspice thread, started as soon as the results it needs exist. At most four run at once (`--workers`). A worker that fails, is killed or leaves a result that cannot be read fails its own figures and every task that needs it, and the bench exits with an error naming the missing figures. Worker CPU is read with wait4, so it includes its ngspice and compilers. The bench prints cpu_PART_s, cpu_step_part_s (bias, compliance, ring, transconductor and step), cpu_lock_part_s (pump, leakage and lock), cpu_s and wall_s.

The step and lock decks place lean copies of the sampler, transconductor, pump and filter, whose B sources read the supply as a parameter and every node against ground. The noise decks of the jitter estimate hold three bias points each, and each deck tries the lower shunts in turn, so a failed operating point reruns three points alone.

| part, tt (s) | before, one process | two workers |
|---|---|---|
| compliance | 10 | 11 |
| ring | 74 | 80 |
| transconductor | 118 | 120 |
| pump | 87 | 75 |
| leakage | 5 | 7 |
| ring gain | 29 | 28 |
| step | 204 | 125 |
| lock | 199 | 116 |
| jitter | 465 | 269 |
| all | 1248 | 830 |
| wall | 1214 | 397 |

Both columns are single tt runs on a shared machine. Bandwidth and peaking were the same to every printed digit (7.4567 to 10.3699 MHz, 0.9423 dB). Lock times moved by up to one or two reference cycles (worst 2.786 to 2.782 µs, N = 23). The jitter went from 2.437 to 2.463 ps (+1.1%), because most noise decks now run at 1 TΩ where the old run ended at 1 GΩ for all points after two failed decks. The step part costs 335 s and the bench 830 s, over the 300 s and 480 s aimed at. The ss_hot and ff_cold runs with this code were not made.

## Not modelled

- The act thresholds of the behavioural pump keep their design values (80 ps narrow, 350 ps wide). The threshold searches of crobit.pump_bench cost several CPU minutes each at every corner. The note Pump: dead zone and act threshold gives about 120 and 480 ps at ss_hot, so there the model's helper is stricter than the transistors.
- The sampler is the behavioural one with no kick-back or charge sharing, and the filter preset keeps its 1 mS conductance.
- The transconductor's input offset is not modelled. It moves the lock point but not the loop dynamics.
- The ring form gives every band the same vtune shape, scaled by its period less tfix. The tuned bands fit within 0.1%, and the single-bit bands at vdd/2 within 0.8%, since the bit periods do not add exactly.

## Open

- At ss_hot the lock time is 3.62 µs (N = 16), over the 3 µs row (see Lock time).
- Seven channels lock on a band next to the step run's (see Per channel), and the rows are judged on the step run's band.
- The ff_cold inputs of the scoring came from the gain-check runs, not from this bench.
- The bench is still over the plan's 8 minutes of CPU a corner (see the note Model: bench cost).
