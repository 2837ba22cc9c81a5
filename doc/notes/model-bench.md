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

Phase step. For each channel the band is the one that the controller's search keeps on the fitted ring at vdd/2, and vtune is where that band runs at N × 250 MHz. The ring is linearised there (crobit.split.RingFit with Kv at the lock point) and closed by crobit.behavioural.loop_body with the band's Kcp, the linear range and the corner's R, C1 and C2. An open-loop run finds the sampling instant and the ring is placed on it. The loop then runs 24 reference cycles in lock, the reference steps 2 ps later, and 150 cycles follow, at a 2 ps step limit. benches.model_loop.step_response gives bandwidth and peaking from the samples. The leakage source is left out of this run, because a constant current moves only the lock point of the linear loop.

Lock from reset. The deck is the logic bench's (benches.logic.body) with its ring, divider, transconductor and pump lines replaced by the fitted blocks and the leakage source added. The controller is rtl/crobit_logic.sv, verilated by `ngspice vlnggen` behind model/crobit_logic_wrap.v and run through d_cosim. Every channel runs 1000 reference cycles (4 µs) from reset. Lock time is taken from reset release (the falling reference edge after the third cycle) to the first cycle whose STATUS reads locked.

Jitter. crobit.jitter.estimate runs at the band and vtune of the 6.0 GHz channel with the model's Kpd, Kcp, Kv, R, C1 and C2. A failure of that module leaves jitter_ps unprinted and the bench exits with an error.

Each worst figure names its channel (bandwidth_min_channel and so on), and model.json in the run folder holds every fit and every channel.

## Results

Every figure below comes from the model, fitted to the transistor schematic by the same run, and was printed by `python3 -m benches.model --corner tt` and `python3 -m benches.model --corner ss_hot`. The jitter is an estimate from simulated sensitivities and device noise (crobit.jitter), with flicker from the BSIM-CMG defaults. There is no ff_cold column, because `python3 -m benches.model --corner ff_cold` stops in its block runs and exits with an error. crobit.gm_bench.kcp_table fails there with "Timestep too small" on the kit inverter that drives the transconductor's enable (node xhigh.n_m0_d), in the joint run of codes 6 to 9 and in a run of code 9 alone. The model rows at ff_cold stay open until that deck runs.

| figure | specification | tt | ss_hot |
|---|---|---|---|
| lock_time_us | at most 3 µs | 2.858 (N = 23) | 3.446 (N = 18) |
| bandwidth_min_mhz | at least 4 MHz | 17.457 (N = 15) | 12.022 (N = 13) |
| bandwidth_max_mhz | at most 20 MHz | 23.386 (N = 21) | 18.628 (N = 20) |
| peaking_max_db | at most 2 dB | 0.621 (N = 15) | 0.823 (N = 20) |
| jitter_ps | at most 5 ps | 5.528 | 5.161 |

Figures outside the specification's limits:

- At tt the bandwidth exceeds 20 MHz on six channels (N = 14 and 18 to 24). With the Kpd, Kcp and Kv of N = 24 below, the loop equation puts the crossover at about 14 MHz, 2.4 times the 6 MHz design, past the 1.8 of the gain window (Crobit architecture, section Loop). The controller's table would need lower codes on the fast bands.
- At ss_hot lock takes more than 3 µs on six channels (N = 18 and 20 to 24).
- The jitter estimate exceeds 5 ps at tt and at ss_hot.

Peaking stays under 1 dB on every channel at both corners.

At tt the controller kept the band of the step run on every channel. At ss_hot it kept the band below it for N = 21, 22 and 23, where the fitted ring puts the target nearly half-way between two bands. Both bands hold the channel within the vtune limits, but the step on the band that the controller kept was not run, so those three channels are judged on the neighbouring band.

### Per channel, tt

| N | band, step | band, lock | code | Kv (GHz/V) | Kpd (V/rad) | bandwidth (MHz) | peaking (dB) | lock (µs) |
|---|---|---|---|---|---|---|---|---|
| 12 | 7 | 7 | 10 | 1.173 | 0.827 | 19.12 | 0.57 | 2.586 |
| 13 | 10 | 10 | 9 | 1.266 | 0.827 | 18.88 | 0.60 | 2.754 |
| 14 | 13 | 13 | 9 | 1.354 | 0.826 | 20.18 | 0.56 | 2.634 |
| 15 | 16 | 16 | 8 | 1.507 | 0.826 | 17.46 | 0.62 | 2.850 |
| 16 | 18 | 18 | 8 | 1.582 | 0.826 | 18.38 | 0.59 | 2.798 |
| 17 | 20 | 20 | 7 | 1.682 | 0.826 | 19.78 | 0.58 | 2.694 |
| 18 | 22 | 22 | 7 | 1.790 | 0.826 | 21.06 | 0.55 | 2.838 |
| 19 | 23 | 23 | 7 | 1.818 | 0.826 | 21.43 | 0.56 | 2.486 |
| 20 | 24 | 24 | 7 | 1.921 | 0.787 | 21.55 | 0.56 | 2.826 |
| 21 | 26 | 26 | 7 | 2.080 | 0.787 | 23.39 | 0.58 | 2.430 |
| 22 | 27 | 27 | 6 | 2.134 | 0.787 | 20.52 | 0.56 | 2.534 |
| 23 | 28 | 28 | 6 | 2.245 | 0.787 | 21.64 | 0.56 | 2.858 |
| 24 | 29 | 29 | 6 | 2.317 | 0.787 | 22.30 | 0.56 | 2.790 |

### Per channel, ss_hot

| N | band, step | band, lock | code | Kv (GHz/V) | Kpd (V/rad) | bandwidth (MHz) | peaking (dB) | lock (µs) |
|---|---|---|---|---|---|---|---|---|
| 12 | 12 | 12 | 9 | 1.403 | 0.596 | 14.64 | 0.48 | 2.974 |
| 13 | 15 | 15 | 8 | 1.486 | 0.595 | 12.02 | 0.56 | 2.702 |
| 14 | 17 | 17 | 8 | 1.642 | 0.595 | 13.42 | 0.50 | 2.542 |
| 15 | 19 | 19 | 8 | 1.722 | 0.595 | 14.23 | 0.51 | 2.930 |
| 16 | 21 | 21 | 7 | 1.849 | 0.595 | 15.21 | 0.49 | 2.854 |
| 17 | 23 | 23 | 7 | 1.978 | 0.595 | 16.39 | 0.51 | 2.346 |
| 18 | 24 | 24 | 7 | 2.166 | 0.603 | 18.15 | 0.58 | 3.446 |
| 19 | 25 | 25 | 7 | 2.186 | 0.603 | 17.92 | 0.73 | 2.898 |
| 20 | 26 | 26 | 7 | 2.282 | 0.603 | 18.63 | 0.82 | 3.166 |
| 21 | 28 | 27 | 6 | 2.582 | 0.603 | 15.73 | 0.60 | 3.254 |
| 22 | 29 | 28 | 6 | 2.644 | 0.603 | 16.09 | 0.60 | 3.142 |
| 23 | 30 | 29 | 6 | 2.817 | 0.603 | 17.08 | 0.66 | 3.126 |
| 24 | 30 | 30 | 6 | 2.732 | 0.603 | 16.59 | 0.62 | 3.198 |

## Fitted parameters

From the same runs. The ring's kv and kv2 belong to band 0 and scale with each band's frequency. Kcp is the average over the reference cycle, and the model's Gm is Kcp over 0.4925. Codes 7 and 8 read almost alike at both corners.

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
| Kcp, code 6 (µA/V) | 3.205 | 2.242 |
| Kcp, code 7 (µA/V) | 3.721 | 3.023 |
| Kcp, code 8 (µA/V) | 3.704 | 3.051 |
| Kcp, code 9 (µA/V) | 4.706 | 3.882 |
| Kcp, code 10 (µA/V) | 5.160 | not measured |
| linear range (V) | 0.204 (code 6) | 0.327 (code 6) |
| pump ibase, istep (µA) | 79.0, 18.7 | 76.6, 17.7 |
| pump zone, charge-line intercept (ps) | 15.1 | 44.1 |
| vtune leakage (nA) | 0.21 | 13.05 |
| of which the parked transconductor (nA) | 0.19 | 13.01 |

## CPU

CPU of the bench and its child processes, by part, in seconds (from the same runs). At tt and ss_hot the bench takes about three times the 8 minutes that the plan gives it, most of it in the 13 step runs and the 13 lock runs.

| part | tt | ss_hot |
|---|---|---|
| compliance | 16 | 18 |
| ring | 65 | 68 |
| transconductor | 172 | 153 |
| pump | 71 | 56 |
| leakage | 4 | 3 |
| step | 386 | 358 |
| lock | 522 | 477 |
| jitter | 258 | 247 |
| total | 1494 | 1380 |

## Not modelled

- The act thresholds of the behavioural pump keep their design values (80 ps narrow, 350 ps wide). The threshold searches of crobit.pump_bench cost several CPU minutes each at every corner. The note Pump: dead zone and act threshold gives about 120 and 480 ps at ss_hot, so there the model's helper is stricter than the transistors.
- The sampler is the behavioural one with no kick-back or charge sharing, and the filter preset keeps its 1 mS conductance.
- The transconductor's input offset is not modelled. It moves the lock point but not the loop dynamics.
- The ring form keeps Kv over frequency the same on every band. A term per band bit in crobit_ring_va would remove that error.
