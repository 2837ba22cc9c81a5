# Transconductor: Kcp deck stopped at ff_cold

The Kcp deck (`crobit.gm_bench.kcp_table`) runs crobit_sspd and crobit_gm on a 250 MHz reference with out held at vdd/2 and changes the code between windows. Each code bit comes from a PWL source through a kit INVx1, and en is held high by another kit INVx1 (xhigh).

## Symptom

At ff_cold the deck stopped with "Timestep too small ... trouble with node xhigh.n_m0_d", both for codes 6 to 9 in one run and for code 9 alone. A 20 fF or 1 pF load on the inverter output, gear integration and step limits of 1 and 2 ps had not helped. The same deck was also slow. The fifteen-code table was stopped after 14 CPU minutes at tt and after 26 at ff_cold.

## Cause

The kit inverter is not the cause. With `set ngdebug`, ngspice reports that the solution is nan. It then names the last node that failed an earlier convergence test, which is the first free node of the matrix. That is the inverter's drain when xhigh is the first instance in the deck, and crobit_bias's enb when the inverters are moved to the end. The run still stopped with ideal sources in place of every kit inverter.

The nan comes from the Newton iterations at fast edges. We wrapped the kit's OSDI model in a scratch library (not kept) that checks every evaluation, and found the following:

- At the failing time points the iterates of the sampler's pulse drivers, or of the code bits, the sink code switches and the sink rail vwn, reach several volts within a few iterations and then megavolts. The model then returns nan in its Jacobian.
- The kit's BSIM-CMG limits none of its Newton steps, unlike the built-in SPICE MOSFETs. ngspice evaluates an OSDI device at the last iterate, so every retry after a nan starts from it, and the step is cut until it is too small.
- The overshoot grows with the step taken across an edge. In the Kcp runs of codes 8, 2, 8, 15 and of code 9 alone, a thousand or more evaluations saw more than 2 V at a 4 or 5 ps step limit, a few dozen at 3.5 ps and none at 3 ps or less. The run of codes 6 to 9 saw none at 3 ps either.
- At 3 ps the fifteen-code table still stopped at the change from code 12 to 11. There the kit inverters switch up to 32 fins of code switch in about 10 ps while the sink rails float.

The slowness has a second cause. In quiet parts of the cycle, Newton ran to its iteration limit although no device node moved by more than its tolerance and no device asked for limiting. Only the current unknowns of the sources were left. The model's fixed 1 mΩ source and drain resistances (1000 S) put more roundoff on the near-zero source currents, for example that of out between windows, than the default 1 pA abstol allows. The step then collapsed to about 1e-20 s for thousands of points. One 2 ps run spent 53 of its 72 million device evaluations in 10 ps in which nothing moved.

Neither the uic start nor the floating rails of crobit_gm caused the stop. The same deck started from its operating point stopped at the same code change. It also stopped with the window switches held on, and with 100 kΩ from every rail and code-group node to its supply.

## Fix

The cause lies in the deck, so crobit/gm_bench.py changes and the circuit does not:

- The transient benches of the sampling path use a 3 ps step limit instead of 5 ps.
- Their abstol is 10 pA. This is a tolerance on the solver's current unknowns. The currents measured are microamperes, and no measurement's own checks change.
- The code sources ramp over 200 ps instead of 20 ps, from 1.5 ns before the reference edge, so the code switches turn over several steps. The code is static in the loop, so this edge is part of the bench only.

With these changes no evaluation saw more than 2 V in the ff_cold runs that we checked with the wrapper (codes 8, 2, 8, 15, codes 5 to 7, the transfer at code 6 and the fifteen-code table).

The runs also showed a fault in the measurement itself. With two cycles per code, a low code read far too low after a large change, because its side-A mirror was still settling in the first window: code 2 read 0.58 µS after code 8 at ff_cold and 1.32 µS on its own. Each code now has one cycle at zero input before its pair, and code 2 then reads 1.32 µS after code 8.

## Results

Transistor schematic with crobit_bias and the fixed mismatch draw. Each figure was made by calling the function named from Python with the header of `crobit.corners.header_path` and the cells of `crobit.netlist.netlist_path`. CPU is that of the ngspice runs.

| call | ff_cold | CPU (s) | tt | CPU (s) |
|---|---|---|---|---|
| `kcp_table` at codes 8, 2, 8, 15 (µS) | 15: 9.23, 8: 4.96, 2: 1.32 | 49.7 | 15: 7.72, 8: 4.18, 2: 1.14 | 51.8 |
| `kcp_table` at codes 5, 6, 7 (µS) | 5: 3.15, 6: 3.79, 7: 4.38 | 37.2 | 5: 2.64, 6: 3.19, 7: 3.68 | 40.4 |
| `kcp_table` at codes 15 to 1 | see the design note | 181 | see the design note | 179 |
| `linear_range` at code 6 (V) | 0.174 | 60.7 | 0.215 | 61.6 |
| `transfer` at code 6: Kcp (µS), offset (mV), range below and above zero (V) | 3.81, −55.5, 0.285, 0.174 | | 3.18, −52.1, 0.304, 0.215 | |
| `compliance` (V) | 0.132 to 0.626 | 2.6 | 0.152 to 0.567 | 2.5 |

The same calls at tt with the earlier deck gave the transfer at code 6 and the compliance to within 0.5 %. In the Kcp tables every code that follows another one moved, by 1 to 2 % after a small change and by up to a factor of three after a large one. Code 2 after code 8 read 0.39 µS with the earlier deck against 1.14 µS now. The two-cycle pattern with a 1 ps step gave 0.42 µS, so most of that error came from the pattern and the 5 ps step added 7 %.

A window run costs about 4 CPU seconds a cycle at tt with the 3 ps limit, against about 2.7 s with the 5 ps limit when no stall occurs. With the zero-input cycle the four-code table now takes 13 cycles instead of 10. The fifteen-code table finishes in about 3 minutes at both corners, where the earlier deck was stopped after 14 and 26 minutes.
