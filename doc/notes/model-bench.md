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

The controller's table (gm_code_of, see the note Controller logic) was picked on this model: code 3 on bands 0 to 7 and code 2 on every band above. Kcp of codes 1 to 6 came from crobit.gm_bench.kcp_table run on its own at each corner, in one run of the six codes in rising order.

| code | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| Kcp, tt (µA/V) | 0.597 | 1.132 | 1.628 | 2.157 | 2.643 | 3.186 |
| Kcp, ss_hot (µA/V) | 0.539 | 1.068 | 1.490 | 1.886 | 2.281 | 2.695 |
| Kcp, ff_cold (µA/V) | 0.653 | 1.303 | 1.893 | 2.541 | 3.122 | 3.784 |

Every table with one code for each quarter of the bands, never rising towards the fast bands, was scored by crobit.loopeq (1 ns charge delay) on the band of every channel at tt and ss_hot, with the model's Kpd and Kv at each lock point and the Kcp above. The pick keeps the worst channel furthest inside 4 to 20 MHz in ratio, and among equal picks it has the lowest estimate at ff_cold. The loop equation predicts the step runs within 2.5% at both corners (23.2 against 22.8 MHz at N = 24 at tt, and 12.1 against 12.3 MHz at ss_hot, with the old table).

| table, bands 0–7, 8–15, 16–23, 24–31 | tt (MHz) | ss_hot (MHz) | ff_cold estimate (MHz) |
|---|---|---|---|
| 3, 2, 2, 2 (picked) | 9.49 to 15.63 | 5.25 to 10.22 | 16.0 to 25.2 |
| 2, 2, 2, 2 | 8.82 to 15.63 | 5.25 to 10.22 | 13.8 to 25.2 |
| 3, 3, 2, 2 | 11.03 to 15.63 | 6.09 to 10.22 | 20.2 to 29.3 |
| 4, 2, 2, 2 | 9.49 to 18.49 | 5.25 to 10.22 | 16.0 to 33.2 |

The fast bands set both ends. Code 2 puts them at 15.6 MHz at tt, and code 1 would take them to 4.1 to 4.8 MHz at ss_hot, because that step nearly halves Gm. The ff_cold estimate takes the ring fit and the ph1 waveform of a ring sweep at ff_cold (the gain-check runs of the note Model: ring gain at the lock point) and the ff_cold Kcp above. Every table that holds tt and ss_hot inside the rows puts the fast bands above 20 MHz at ff_cold, because on a band that holds a channel at both corners the bandwidth spreads by 2.8 to 3.4 times from ss_hot to ff_cold, against the factor of five between the rows and nearly two between codes 1 and 2.

The earlier tables (12 down to 6, then 6 down to 3 by quarter) were picked on a ring fit whose Kv was half the transistor ring's at the lock point. With the true gain the second one gave 20.6 to 27.2 MHz at tt and 9.6 to 13.7 MHz at ss_hot.

## Results

Every figure below comes from the model, fitted to the transistor schematic by the same run, and was printed by `python3 -m benches.model --corner tt` and `python3 -m benches.model --corner ss_hot` with the transconductor table above. The jitter is an estimate from simulated sensitivities and device noise (crobit.jitter), with flicker from the BSIM-CMG defaults. There is no ff_cold column, because the bench was not run at ff_cold with this table.

| figure | specification | tt | ss_hot |
|---|---|---|---|
| lock_time_us | at most 3 µs | 2.802 (N = 23) | 3.278 (N = 18) |
| bandwidth_min_mhz | at least 4 MHz | 9.44 (N = 13) | 5.25 (N = 12) |
| bandwidth_max_mhz | at most 20 MHz | 15.30 (N = 23) | 10.36 (N = 24) |
| peaking_max_db | at most 2 dB | 0.82 (N = 13) | 0.88 (N = 12) |
| jitter_ps | at most 5 ps | 7.32 | 7.50 |
| ring_gain_error_max_pct | | 1.21 (N = 24) | 2.05 (N = 18) |

### ff_cold

An earlier run at ff_cold stopped in crobit.gm_bench.kcp_table with "Timestep too small" on the kit inverter that drives the transconductor's enable. With the present Kcp deck the Kcp of codes 1 to 6 above ran at ff_cold, and so did the compliance, ring sweep and gain pairs of this bench (Kv within 4.2% of the transistor ring). The step, lock and jitter runs at ff_cold were not made with this table, and the estimate above puts the fast bands over 20 MHz.

### Lock time

At ss_hot six channels lock later than 3 µs (N = 12, 18, 20, 21, 23 and 24, 3.04 to 3.28 µs). The helper's pull-in sets it, and the note Model: lock time gives the breakdown and the options that were weighed.

### Jitter

The estimate is 7.32 ps at tt and 7.50 ps at ss_hot. It was 9.47 and 8.28 ps on the earlier fit with half the ring's Kv and the table 6 down to 3, and 5.44 and 6.63 ps with the true Kv and that table, whose bandwidth was about twice the present one. Nearly all of it comes from noise on the ring's bias line (note Jitter estimate).

### Per channel, tt

| N | band, step | band, lock | code | vtune (V) | Kv (GHz/V) | Kpd (V/rad) | bandwidth (MHz) | peaking (dB) | lock (µs) |
|---|---|---|---|---|---|---|---|---|---|
| 12 | 7 | 7 | 3 | 0.355 | 2.704 | 0.828 | 13.26 | 0.64 | 2.538 |
| 13 | 10 | 10 | 2 | 0.358 | 2.884 | 0.828 | 9.44 | 0.82 | 2.766 |
| 14 | 13 | 13 | 2 | 0.364 | 3.030 | 0.826 | 9.90 | 0.77 | 2.602 |
| 15 | 16 | 16 | 2 | 0.335 | 3.293 | 0.826 | 10.93 | 0.74 | 2.642 |
| 16 | 18 | 18 | 2 | 0.347 | 3.517 | 0.826 | 11.74 | 0.70 | 2.310 |
| 17 | 20 | 20 | 2 | 0.347 | 3.704 | 0.826 | 12.49 | 0.68 | 2.314 |
| 18 | 22 | 22 | 2 | 0.343 | 3.887 | 0.826 | 13.16 | 0.65 | 2.514 |
| 19 | 23 | 23 | 2 | 0.374 | 3.753 | 0.826 | 12.64 | 0.67 | 2.350 |
| 20 | 25 | 25 | 2 | 0.336 | 4.209 | 0.787 | 13.63 | 0.64 | 2.346 |
| 21 | 26 | 26 | 2 | 0.347 | 4.416 | 0.787 | 14.41 | 0.62 | 2.642 |
| 22 | 27 | 27 | 2 | 0.364 | 4.439 | 0.787 | 14.45 | 0.62 | 2.790 |
| 23 | 28 | 28 | 2 | 0.359 | 4.665 | 0.787 | 15.30 | 0.60 | 2.802 |
| 24 | 29 | 29 | 2 | 0.368 | 4.668 | 0.787 | 15.27 | 0.60 | 2.630 |

### Per channel, ss_hot

| N | band, step | band, lock | code | vtune (V) | Kv (GHz/V) | Kpd (V/rad) | bandwidth (MHz) | peaking (dB) | lock (µs) |
|---|---|---|---|---|---|---|---|---|---|
| 12 | 12 | 12 | 2 | 0.338 | 2.029 | 0.596 | 5.25 | 0.88 | 3.042 |
| 13 | 15 | 15 | 2 | 0.358 | 2.079 | 0.596 | 5.42 | 0.88 | 2.794 |
| 14 | 17 | 17 | 2 | 0.337 | 2.329 | 0.596 | 6.13 | 0.79 | 2.978 |
| 15 | 19 | 19 | 2 | 0.356 | 2.367 | 0.596 | 6.27 | 0.79 | 2.838 |
| 16 | 21 | 21 | 2 | 0.351 | 2.542 | 0.596 | 6.79 | 0.74 | 2.350 |
| 17 | 23 | 23 | 2 | 0.345 | 2.710 | 0.596 | 7.32 | 0.70 | 2.986 |
| 18 | 24 | 24 | 2 | 0.313 | 2.902 | 0.602 | 8.01 | 0.65 | 3.278 |
| 19 | 25 | 25 | 2 | 0.354 | 2.906 | 0.602 | 8.05 | 0.66 | 2.398 |
| 20 | 27 | 26 | 2 | 0.315 | 3.168 | 0.602 | 8.87 | 0.61 | 3.050 |
| 21 | 28 | 27 | 2 | 0.293 | 3.172 | 0.602 | 8.90 | 0.61 | 3.186 |
| 22 | 29 | 29 | 2 | 0.315 | 3.420 | 0.602 | 9.68 | 0.58 | 2.910 |
| 23 | 30 | 29 | 2 | 0.297 | 3.441 | 0.602 | 9.76 | 0.58 | 3.162 |
| 24 | 31 | 30 | 2 | 0.308 | 3.630 | 0.602 | 10.36 | 0.56 | 3.214 |

At tt the controller kept the band of the step run on every channel. At ss_hot it kept the band below it for N = 20, 21, 23 and 24, where the fitted ring puts the target nearly half-way between two bands. Both bands hold the channel within the vtune limits and take the same transconductor code, but the step on the band that the controller kept was not run, so those channels are judged on the neighbouring band.

## Fitted parameters

From the same runs. The ring's kv and ksteer belong to band 0, and vtune scales each band's period less tfix. Kcp is the average over the reference cycle, and the model's Gm is Kcp over 0.4925. The bench measures only the codes that the table gives the channels' bands and their neighbours.

| parameter | tt | ss_hot |
|---|---|---|
| vtune limits (V) | 0.160 to 0.545 | 0.185 to 0.482 |
| ring f0 at vdd/2, band 0 (GHz) | 2.6092 | 2.2666 |
| ring kv, band 0 (GHz/V) | -0.5040 | -1.6989 |
| ring ksteer, band 0 (GHz/V) | 3.1117 | 3.4066 |
| ring vsteer, wsteer (V) | 0.3505, 0.1113 | 0.3304, 0.2080 |
| ring tfix (ps) | 30.47 | 32.13 |
| tb0 to tb4 (ps) | -6.06, -13.75, -28.50, -59.46, -120.10 | -5.98, -15.69, -33.56, -73.09, -148.69 |
| largest residual of the ring fit (%) | 0.36 | 0.77 |
| ph1 mean and half swing, band 28 (share of vdd) | 0.607, 0.405 | 0.601, 0.403 |
| ph1 rising slope over a sine's, band 28 | 2.777 | 2.245 |
| Kcp, code 2 (µA/V) | 1.130 | 1.061 |
| Kcp, code 3 (µA/V) | 1.623 | not measured |
| linear range (V) | 0.218 (code 2) | 0.327 (code 2) |
| pump ibase, istep (µA) | 79.0, 18.7 | 76.6, 17.7 |
| pump zone, charge-line intercept (ps) | 15.1 | 44.1 |
| vtune leakage (nA) | 0.26 | 13.05 |
| of which the parked transconductor (nA) | 0.24 | 13.01 |

## CPU

CPU of the child processes by part (ngspice_cpu_PART_s), and of the bench with them (cpu_s), in seconds, from the same runs on a shared machine. The plan gives the bench 8 minutes a corner, and it takes 13 to 14 minutes. The ring part and its gain pairs take about 45 s more than the three-level sweep did (27 and 38 s), and the transconductor part 27 to 49 s more, with the present Kcp deck. The step run is the largest part, and its 2 ps step limit and 274 cycles are what the figures need (see Loop runs).

| part | tt | ss_hot |
|---|---|---|
| compliance | 11 | 7 |
| ring | 58 | 56 |
| transconductor | 106 | 87 |
| pump | 27 | 26 |
| leakage | 3 | 1 |
| ring gain | 25 | 18 |
| step | 278 | 292 |
| lock | 183 | 195 |
| jitter | 108 | 94 |
| all child processes | 799 | 777 |
| bench with them | 813 | 797 |

## Not modelled

- The act thresholds of the behavioural pump keep their design values (80 ps narrow, 350 ps wide). The threshold searches of crobit.pump_bench cost several CPU minutes each at every corner. The note Pump: dead zone and act threshold gives about 120 and 480 ps at ss_hot, so there the model's helper is stricter than the transistors.
- The sampler is the behavioural one with no kick-back or charge sharing, and the filter preset keeps its 1 mS conductance.
- The transconductor's input offset is not modelled. It moves the lock point but not the loop dynamics.
- The ring form gives every band the same vtune shape, scaled by its period less tfix. The tuned bands fit within 0.1%, and the single-bit bands at vdd/2 within 0.8%, since the bit periods do not add exactly.
