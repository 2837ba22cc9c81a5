# Transconductor: Kcp deck stopped at ff_cold

The Kcp deck (`crobit.gm_bench.kcp_table`) runs crobit_sspd and crobit_gm on a 250 MHz reference with out held at vdd/2 and changes the code between windows. Each code bit comes from a PWL source through a kit INVx1, and en is held high by another kit INVx1 (xhigh).

## Symptom

At ff_cold the deck stopped with "Timestep too small ... trouble with node xhigh.n_m0_d", for codes 6 to 9 and for code 9 alone. A 20 fF or 1 pF load on the inverter output, gear integration and step limits of 1 and 2 ps did not help. The deck was also slow (Results).

## Cause

The kit inverter is not the cause. With `set ngdebug`, ngspice reports that the solution is nan and then names the first free node of the matrix, which moves to crobit_bias's enb when the inverters are placed last. The run still stopped with ideal sources in place of every kit inverter.

The nan comes from the Newton iterations at fast edges. A scratch library (not kept) that wrapped the kit's OSDI model and checked every evaluation showed the following:
- At the failing time points the iterates of the sampler's pulse drivers, or of the code bits, code switches and sink rail vwn, reach megavolts within a few iterations, and the model returns nan in its Jacobian.
- The kit's BSIM-CMG limits none of its Newton steps, unlike the built-in SPICE MOSFETs. ngspice evaluates an OSDI device at the last iterate, so every retry after a nan starts from it, and the step is cut until it is too small.
- The overshoot grows with the step taken across an edge. In the runs of codes 8, 2, 8, 15 and of code 9 alone, a thousand or more evaluations saw more than 2 V at a 4 or 5 ps step limit, a few dozen at 3.5 ps and none at 3 ps or less.
- At 3 ps the fifteen-code table still stopped at the change from code 12 to 11, where the kit inverters switch up to 32 fins of code switch in about 10 ps while the sink rails float.

The slowness has a second cause. In quiet parts of the cycle Newton ran to its iteration limit on the current unknowns of the sources alone. The model's fixed 1 mΩ source and drain resistances put more roundoff on the near-zero source currents (that of out between windows, for example) than the default 1 pA abstol allows, and the step collapsed to about 1e-20 s for thousands of points. One 2 ps run spent 53 of its 72 million device evaluations in 10 ps in which nothing moved.

Neither the uic start nor the floating rails of crobit_gm caused the stop. The deck stopped at the same code change from its operating point, with the window switches held on, and with 100 kΩ from every rail and code-group node to its supply.

## Fix

The cause lies in the deck, so only crobit/gm_bench.py changes:
- The transient benches of the sampling path use a 3 ps step limit instead of 5 ps.
- Their abstol is 10 pA, a tolerance on the solver's current unknowns, against measured currents of microamperes.
- The code sources ramp over 200 ps instead of 20 ps, from 1.5 ns before the reference edge, so the code switches turn over several steps. The code is static in the loop.

With these changes no evaluation saw more than 2 V in the ff_cold runs checked with the wrapper (codes 8, 2, 8, 15, codes 5 to 7, the transfer at code 6 and the fifteen-code table).

The runs also showed a fault in the measurement. With two cycles per code, a low code read far too low after a large change, because its side-A mirror was still settling in the first window. Code 2 read 0.58 µS after code 8 at ff_cold and 1.32 µS on its own. Each code now has one cycle at zero input before its pair, and code 2 then reads 1.32 µS after code 8.

## Results

Kcp deck with the fix, transistor schematic with crobit_bias and the fixed mismatch draw, called from Python with the header of `crobit.corners.header_path`, on the transconductor before its Kcp per code was rescaled. Kcp per code on the present cell is in Sampling transconductor, section Kcp per code, measured on this deck.

| run | tt | ff_cold |
|---|---|---|
| `kcp_table`, codes 15 to 1, ngspice CPU (s) | 179 | 181 |
| the same on the earlier deck | stopped after 14 CPU minutes | stopped after 26 CPU minutes |
| window run, CPU a cycle (s) | about 4 at 3 ps, against about 2.7 at 5 ps without a stall | |

With the zero-input cycle the four-code table takes 13 cycles instead of 10.
