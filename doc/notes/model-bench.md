# Model bench

The model bench fits the behavioural loop of model/ to block runs that it makes itself on the transistor schematic at one corner, and reads the model's rows from that loop: lock time over every channel, bandwidth and peaking on the band of every channel, and the jitter estimate at 6.0 GHz. It is run as `python3 -m benches.model --corner NAME`. Under sign-off the corner, header, cell netlist and run folder come from SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. Outside it the header and netlist are written into build/model_bench/CORNER/, as the loop bench does. No number is taken from another bench, and nothing is cached between runs.

## Block runs and fits

| block | run on the transistor schematic | fitted | model block |
|---|---|---|---|
| vtune range | crobit.gm_bench.compliance and crobit.pump_bench.compliance | the narrower of the two output ranges | limits of every tuning point |
| ring | crobit.ring_bench.sweep, ring with its loads, bias and buffer: bands 8 and 28 at both limits and at vdd/2, and bands 0, 1, 2, 4 and 16 at vdd/2 (11 transients) | base period, one period term per band bit, and a quadratic in vtune, by least squares on the relative frequency error; mean level, swing and rising slope of ph1 | crobit_ring_va |
| transconductor | crobit.gm_bench.kcp_table at the codes of every channel's band and both its neighbours, and crobit.gm_bench.transfer at the code of the 6.0 GHz band | Kcp per code, and the linear range as the smaller side at 10% compression | crobit_gm_table_beh (lock run), crobit_gm_beh (step run) |
| helper pump | crobit.pump_bench.currents, and four comparisons (±60 and ±100 ps) through crobit.pump_bench.comparisons | a straight line through the mean of the up and dn currents at codes 0 to 3, and the zone of each side as the intercept of its charge line | crobit_pump_beh |
| vtune leakage | crobit.ring_bench.leakage, crobit.gm_bench.leakage (transconductor parked, filter) and crobit.pump_bench.leakage_off, at vdd/2 | net current out of vtune | current source on vtune (lock run) |

The ring form is the one that crobit_ring_va computes, so the same fit serves every band. Bands 8 and 28 carry the vtune polynomial because they lie near both ends of the channels (3.10 and 5.74 GHz at vdd/2 at tt). On the transistor ring Kv over frequency falls towards the fast bands, while the form holds it constant, so the polynomial is fitted where the channels are.

The transconductor code of each band is the controller's own table, read from gm_code_of in rtl/crobit_logic.sv, so the model runs the shipped design. The behavioural transconductor opens for the reference high phase less the 30 ps sampler pulse (duty 0.4925), so its Gm is the measured Kcp over that duty. Codes that no channel can reach are not measured. crobit_gm_table_beh gives them no current, so a controller that picked one would fail to lock visibly.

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

The controller's table (gm_code_of, see the note Controller logic) was picked on this model. For each band the code was chosen whose asymptotic crossover, Kpd·Kcp·R·Kv·C1/(C1 + C2), has its geometric mean over tt and ss_hot nearest the 6 MHz of the loop plan, with the model's own Kpd and Kv at the band's channel (or at vdd/2 on a band that no channel uses) and the Kcp of each code. Kcp at codes 1 to 8 came from crobit.gm_bench.kcp_table run on its own at both corners, in the joint run of all eight codes.

| code | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Kcp, tt (µA/V) | 0.592 | 1.044 | 1.639 | 1.916 | 2.665 | 3.117 | 3.709 | 3.711 |
| Kcp, ss_hot (µA/V) | 0.536 | 1.026 | 1.529 | 1.732 | 2.329 | 2.672 | 3.143 | 3.111 |

The pick came out as one code per quarter of the bands, 6 on bands 0 to 7 down to 3 on bands 24 to 31 (band 31 alone would have taken code 2, and keeps 3). With the Kcp that the bench itself measures, the crossovers run from 5.8 to 7.3 MHz at tt and from 4.7 to 6.0 MHz at ss_hot. crobit.loopeq with a 1 ns charge delay predicts the step runs' bandwidth within 1% (8.23 to 10.79 MHz at tt against 8.19 to 10.71 MHz measured, and 23.5 against 23.4 MHz at N = 21 with the first table), so the pick needed no loop runs of its own. At ss_hot the equation with the bench's Kcp reads 1 to 3% under the step runs. Its peaking agrees within 0.06 dB at both corners (0.89 dB on N = 15 at tt in both).

Kcp of a code depends on the joint run it is measured in at ss_hot. Code 3 read 1.53 µA/V in the run of codes 1 to 8 and 1.24 µA/V in the bench's run of codes 3 to 5, so the ss_hot bandwidths came out about 20% under the pick's estimate. They still lie 1.7 times above the 4 MHz row.

The first table (12 down to 6), a first cut from the loop plan, gave about 2.4 times the design crossover on the fast bands and 23.4 MHz at tt. ff_cold has no fits yet (see Results). At tt the widest bandwidth is 10.7 MHz, so a rise of up to 1.8 times at ff_cold would still meet 20 MHz.

## Results

Every figure below comes from the model, fitted to the transistor schematic by the same run, and was printed by `python3 -m benches.model --corner tt` and `python3 -m benches.model --corner ss_hot` with the transconductor table above. The jitter is an estimate from simulated sensitivities and device noise (crobit.jitter), with flicker from the BSIM-CMG defaults. There is no ff_cold column, because `python3 -m benches.model --corner ff_cold` stops in its block runs (see ff_cold below).

| figure | specification | tt | ss_hot |
|---|---|---|---|
| lock_time_us | at most 3 µs | 2.850 (N = 23) | 3.454 (N = 18) |
| bandwidth_min_mhz | at least 4 MHz | 8.19 (N = 15) | 6.84 (N = 18) |
| bandwidth_max_mhz | at most 20 MHz | 10.71 (N = 12) | 9.27 (N = 23) |
| peaking_max_db | at most 2 dB | 0.89 (N = 15) | 0.73 (N = 14) |
| jitter_ps | at most 5 ps | 9.47 | 8.28 |

### ff_cold

`python3 -m benches.model --corner ff_cold` stops in its block runs and exits with an error. Compliance and the ring sweep run, and crobit.gm_bench.kcp_table (the joint run of codes 3 to 6) fails with "Timestep too small" at 15.5 ns on the kit inverter that drives the transconductor's enable (node xhigh.n_m0_d). No step, lock or jitter run follows, so the model rows at ff_cold stay open until that deck runs.

### Lock time

At ss_hot six channels lock later than 3 µs (N = 18 and 20 to 24, 3.12 to 3.45 µs). The helper's pull-in sets it, and the note Model: lock time gives the breakdown and the options that were weighed. The transconductor table does not move the lock time, and the tt lock times stayed within 0.03 µs of those with the first table.

### Jitter

The jitter estimate now runs the loop at the design crossover, and the ring's noise is filtered less than at the 22 MHz of the first table (5.53 ps at tt and 5.16 ps at ss_hot then). With the design's loop numbers the estimate was already 8 to 13 ps, nearly all from noise on the ring's bias line (note Jitter estimate).

### Per channel, tt

| N | band, step | band, lock | code | Kv (GHz/V) | Kpd (V/rad) | bandwidth (MHz) | peaking (dB) | lock (µs) |
|---|---|---|---|---|---|---|---|---|
| 12 | 7 | 7 | 6 | 1.173 | 0.827 | 10.71 | 0.73 | 2.586 |
| 13 | 10 | 10 | 5 | 1.266 | 0.827 | 9.81 | 0.80 | 2.758 |
| 14 | 13 | 13 | 5 | 1.354 | 0.826 | 10.52 | 0.75 | 2.634 |
| 15 | 16 | 16 | 4 | 1.507 | 0.826 | 8.19 | 0.89 | 2.822 |
| 16 | 18 | 18 | 4 | 1.582 | 0.826 | 8.61 | 0.85 | 2.798 |
| 17 | 20 | 20 | 4 | 1.682 | 0.826 | 9.24 | 0.82 | 2.694 |
| 18 | 22 | 22 | 4 | 1.790 | 0.826 | 9.88 | 0.78 | 2.838 |
| 19 | 23 | 23 | 4 | 1.818 | 0.826 | 10.06 | 0.78 | 2.494 |
| 20 | 24 | 24 | 3 | 1.921 | 0.787 | 8.45 | 0.86 | 2.810 |
| 21 | 26 | 26 | 3 | 2.080 | 0.787 | 9.24 | 0.82 | 2.430 |
| 22 | 27 | 27 | 3 | 2.134 | 0.787 | 9.49 | 0.80 | 2.534 |
| 23 | 28 | 28 | 3 | 2.245 | 0.787 | 10.05 | 0.78 | 2.850 |
| 24 | 29 | 29 | 3 | 2.317 | 0.787 | 10.39 | 0.76 | 2.786 |

### Per channel, ss_hot

| N | band, step | band, lock | code | Kv (GHz/V) | Kpd (V/rad) | bandwidth (MHz) | peaking (dB) | lock (µs) |
|---|---|---|---|---|---|---|---|---|
| 12 | 12 | 12 | 5 | 1.403 | 0.596 | 8.33 | 0.64 | 2.982 |
| 13 | 15 | 15 | 5 | 1.486 | 0.595 | 8.97 | 0.63 | 2.702 |
| 14 | 17 | 17 | 4 | 1.642 | 0.595 | 6.86 | 0.73 | 2.542 |
| 15 | 19 | 19 | 4 | 1.722 | 0.595 | 7.28 | 0.71 | 2.890 |
| 16 | 21 | 21 | 4 | 1.849 | 0.595 | 7.89 | 0.66 | 2.806 |
| 17 | 23 | 23 | 4 | 1.978 | 0.595 | 8.55 | 0.64 | 2.346 |
| 18 | 24 | 24 | 3 | 2.166 | 0.603 | 6.84 | 0.73 | 3.454 |
| 19 | 25 | 25 | 3 | 2.186 | 0.603 | 6.94 | 0.73 | 2.882 |
| 20 | 26 | 26 | 3 | 2.282 | 0.603 | 7.27 | 0.70 | 3.210 |
| 21 | 28 | 27 | 3 | 2.582 | 0.603 | 8.39 | 0.64 | 3.234 |
| 22 | 29 | 28 | 3 | 2.644 | 0.603 | 8.61 | 0.62 | 3.162 |
| 23 | 30 | 29 | 3 | 2.817 | 0.603 | 9.27 | 0.60 | 3.122 |
| 24 | 30 | 30 | 3 | 2.732 | 0.603 | 8.95 | 0.60 | 3.202 |

At tt the controller kept the band of the step run on every channel. At ss_hot it kept the band below it for N = 21, 22 and 23, where the fitted ring puts the target nearly half-way between two bands. Both bands hold the channel within the vtune limits and take the same transconductor code, but the step on the band that the controller kept was not run, so those three channels are judged on the neighbouring band.

## Fitted parameters

From the same runs. The ring's kv and kv2 belong to band 0 and scale with each band's frequency. Kcp is the average over the reference cycle, and the model's Gm is Kcp over 0.4925. The bench measures only the codes that the table gives the channels' bands and their neighbours.

| parameter | tt | ss_hot |
|---|---|---|
| vtune limits (V) | 0.160 to 0.545 | 0.185 to 0.482 |
| ring f0 at vdd/2, band 0 (GHz) | 2.6203 | 2.2716 |
| ring kv, band 0 (GHz/V) | 1.0255 | 1.0646 |
| ring kv2, band 0 (GHz/V²) | -0.0897 | -0.1812 |
| tb0 to tb4 (ps) | -6.00, -13.69, -28.39, -59.25, -119.79 | -6.01, -15.72, -33.61, -72.81, -148.64 |
| largest residual of the ring fit (%) | 0.39 | 0.77 |
| ph1 mean and half swing, band 28 (share of vdd) | 0.607, 0.405 | 0.601, 0.404 |
| ph1 rising slope over a sine's, band 28 | 2.773 | 2.246 |
| Kcp, code 3 (µA/V) | 1.634 | 1.236 |
| Kcp, code 4 (µA/V) | 1.918 | 1.663 |
| Kcp, code 5 (µA/V) | 2.667 | 2.306 |
| Kcp, code 6 (µA/V) | 3.120 | not measured |
| linear range (V) | 0.209 (code 3) | 0.327 (code 3) |
| pump ibase, istep (µA) | 79.0, 18.7 | 76.6, 17.7 |
| pump zone, charge-line intercept (ps) | 15.1 | 44.1 |
| vtune leakage (nA) | 0.26 | 13.05 |
| of which the parked transconductor (nA) | 0.24 | 13.01 |

## CPU

CPU of the child processes by part (ngspice_cpu_PART_s), and of the bench with them (cpu_s), in seconds, from the same runs. The plan gives the bench 8 minutes a corner. It now takes 12 to 13 minutes on a shared machine, against 23 to 25 minutes before, and about 10.6 minutes (638 s) in an earlier tt run of the same code with less load on the machine. The step run is the largest part, and its 2 ps step limit and 274 cycles are what the figures need (see Loop runs).

| part | tt | ss_hot |
|---|---|---|
| compliance | 6 | 9 |
| ring | 27 | 38 |
| transconductor | 57 | 60 |
| pump | 27 | 23 |
| leakage | 2 | 1 |
| step | 294 | 286 |
| lock | 209 | 197 |
| jitter | 104 | 90 |
| all child processes | 726 | 704 |
| bench with them | 763 | 737 |

## Not modelled

- The act thresholds of the behavioural pump keep their design values (80 ps narrow, 350 ps wide). The threshold searches of crobit.pump_bench cost several CPU minutes each at every corner. The note Pump: dead zone and act threshold gives about 120 and 480 ps at ss_hot, so there the model's helper is stricter than the transistors.
- The sampler is the behavioural one with no kick-back or charge sharing, and the filter preset keeps its 1 mS conductance.
- The transconductor's input offset is not modelled. It moves the lock point but not the loop dynamics.
- The ring form keeps Kv over frequency the same on every band. A term per band bit in crobit_ring_va would remove that error.
