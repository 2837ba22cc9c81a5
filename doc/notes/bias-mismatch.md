# Bias: core current lost to the fixed mismatch draw

## Symptom

With single devices in the beta multiplier (a four-fin reference diode against a sixteen-fin degenerated device, K = 4, 3.9 kΩ), the bias gave 20 µA at every corner with no mismatch. In the tuning bench, with the fixed draw applied, the core settled at about 4 µA (ibn at 0.257 V instead of 0.371 V at tt). The start-up node then stayed high, because the sense device could no longer sink the start-up resistor's current, and the ring ran at a fraction of its frequency.

## Cause

The core current is set by the difference in gate-source voltage between the two NMOS sides, which is I·R, about 78 mV at 20 µA. Every device takes its own 15 mV threshold draw whatever its size, so the difference between the two sides has a σ of 21 mV, and the PMOS mirror adds its own ratio error. The draw of this seed took most of the 78 mV away.

## Fix

- K raised to 8, so the core has more gate-source difference to lose.
- Every core device built from repeated instances: the reference diode from four one-fin devices, the degenerated side from eight four-fin devices, and each PMOS side from six one-fin devices. The offset between the NMOS sides drops to about 9 mV (σ), and the mirror ratio error to about 9 mV as well.
- Rset set to 5.2 kΩ for 20 µA at tt. Every row was later made four times as long, with Rset at 1.3 kΩ for 80 µA, when the 2 MΩ filter was added for the bias noise.

With the draw applied the core now sits within a few percent of its nominal current, and the start-up node is pulled to about 6 mV at every corner.

## Lumped rows in the loop deck

The whole deck of the loop bench places 950 BSIM-CMG devices (crobit_top's 936 and the bench's kit inverters), 183
of them in crobit_bias. 160 of those sit in eight rows of parallel units whose currents are static once the bias
has started:

| row | units | fins a unit | part |
|---|---|---|---|
| Nref | 16 | 1 | reference diode |
| Nbig | 32 | 4 | degenerated side |
| Npref | 24 | 1 | PMOS mirror into the reference |
| Npdio | 24 | 1 | PMOS reference diode |
| Ncopy | 16 | 10 | fast copy |
| Nfastdio | 16 | 8 | diode of the fast copy |
| Nsource | 16 | 20 | output sources |
| Nout | 16 | 24 | output diode |

A row can run as one instance of all its fins only if that instance takes a threshold offset (delvtrand) that gives
the row's current at the row's terminal voltages. The mean of the units' draws does not. The current is convex in the
offset, so the units together carry more than one instance at their mean. With the mean draw ibn moved by 1.19 mV on
average over seeds 1 to 8 at tt, about 60 MHz at the ring's bias gain, and by up to 3.36 mV at ff_cold (seed 8), about
230 MHz. The kit's device is also not exactly linear in nfin. With equal draws, one instance of the two longest rows
(Nsource, Nout) carries about 2e-5 less than its units, which is worth about 2 µV of offset.

We therefore solve the offset of every row at each corner and seed (crobit.lumping):

- The bias alone is run to its operating point with the loop deck's draw, placed as xtop.xbias so that every unit
  takes the same offset as in the loop deck.
- A fixture forces each row's four terminals to those voltages and holds the units at their own draws beside one
  lumped instance, and beside a second instance 0.1 mV above it for the slope.
- Newton steps on the offset start from the units' mean. A row is solved when its current is within 1e-7 of the
  units' sum, and the solve fails after 8 fixture runs. Every corner and seed below took 4.
- The lumped bias is run to its operating point, and the solve fails if any node of the bias lies more than 10 µV
  from the row form.
- Every operating point of the bias alone is solved twice: at ngspice's default tolerances, and again at reltol
  1e-6, vntol 1e-10 and abstol 1e-16 with the first solution as nodeset. At the default tolerances the row form at
  ff_cold, seed 5 (ring bench placement) stopped 4.8 µV short of its own solution on ibn and 16 µV on gn, and the
  check failed on the row form's error. From the usual hints alone the tight solve fails at tt.

The loop bench places the bias at xtop.xbias and the ring's decks (tuning bench, the loop bench's band search and
tuning curves) at xbias, so each placement takes its own draw and is solved on its own. The largest node difference
over seeds 1 to 8, against the row form, with the solved offsets and with the mean draw
(`python3 -m crobit.lumping build/lumping --workers 2`, and `--path xbias` for the ring's decks):

| corner | placement | largest difference, solved (µV) | node, seed | largest shift of ibn, mean draw (mV) | CPU of operating points, solve, check (s) |
|---|---|---|---|---|---|
| tt | xtop.xbias | 0.16 | quiet, 7 | −2.18 | 0.37 to 0.90, 0.12 to 0.17, 0.09 to 0.23 |
| ss_hot | xtop.xbias | 0.11 | quiet, 1 | −0.73 | 0.37 to 0.97, 0.11 to 0.18, 0.08 to 0.23 |
| ff_cold | xtop.xbias | −0.07 | quiet, 4 | −3.36 | 0.43 to 0.90, 0.14 to 0.18, 0.15 to 0.25 |
| tt | xbias | 0.16 | quiet, 1 | −2.25 | 0.42 to 1.00, 0.15 to 0.18, 0.10 to 0.25 |
| ss_hot | xbias | 0.12 | quiet, 6 | −0.80 | 0.32 to 2.97, 0.14 to 0.18, 0.11 to 0.21 |
| ff_cold | xbias | −0.09 | fastp, 4 | −3.52 | 0.38 to 1.85, 0.10 to 0.17, 0.11 to 0.20 |

Every node of the bias is compared: its ports (ibn, ibp, vmid) and every internal node. Every row met its current
in 4 fixture runs.

The whole deck was checked at tt, seed 1, N = 24 with a preset run of the loop bench's form (band 28, transconductor
code 3, vtune forced at 0.431711 V, reference edge at 4 ns and three further cycles, 16.3 ns at the 3 ps limit),
once with the rows and once lumped:

| figure | rows | lumped |
|---|---|---|
| ibn at the operating point (V) | 0.36135169 | 0.36135160 |
| ring frequency before the first edge (GHz) | 6.0026611 | 6.0026571 |
| sampled errors (ps) | 19.928, 22.043, 24.569, 27.191 | 19.924, 22.036, 24.559, 27.177 |
| time points | 5492 | 5492 |
| ngspice CPU, mean and range of six runs (s) | 139 (128 to 149) | 124 (109 to 142) |

The lumped ring runs 0.66 ppm slow, about what the 0.09 µV on ibn gives at the ring's bias gain, and its sampled
error gains 3.4 fs a cycle on the row form's. Both are far inside the 90 ppm tolerance of the preset. The solve
and its check cost under 1 CPU s a point.

The twelve runs alternated between the two forms on a machine loaded with 4 to 8 processes on 8 cores, so a single
run scatters by about 8 %. Lumped, the whole deck saves about 11 % of its CPU with 16 % fewer devices, at the same
time points. Every run of one form gave the same figures.

In the split deck, where the ring, divider, PFD and pump are models, the bias holds 183 of 430 devices, so lumping
removes 35 % of them. A split deck in the settling run's form at the same point (the ring fitted to five points of
band 28 and to the preset run above, 10 reference cycles from 2 ns) took 31 CPU s with the rows and 20 s lumped
(means of three runs each, 29 to 34 s and 19 to 22 s), at the same time points and with every sampled error within
0.0001 ps. The fitted ring does not follow ibn, so this run checks the transconductor's and the pump's bias only.

The loop bench places the lumped bias in every deck of a point, the whole and the split decks alike (its setup
takes `lumped_bias=True` and solves the rows once a seed). Its transconductor decks (end-to-end gain with its
pulse delay, and the linear range) place the lumped rows of the ring's decks, whose path is the same, and start the
bias at the row form's levels; at ss_hot, N = 24 they read Kpd·Kcp and the linear range within 31 ppm of the row form
at about half the CPU (note on the loop bench's run time). The compliance decks and the model bench keep the rows. A standalone loop bench at tt, N = 24 gave the same figures
lumped as with the rows to within 0.1 % of the step (model_agreement 23.00 against 23.05 %, trend 0.0316 against
0.0323 ps a cycle, slice −1.174 against −1.171 ps), and its stages took 219 against 329 s (settling), 261 against
420 s (in-situ runs) and 595 against 735 s (slice and twin), on a machine loaded by five to eight processes.

## Ring decks

The tuning bench's sweep, drift and bias gain runs and the loop bench's band search and tuning curves place the
lumped bias (`crobit.ring_bench.lumped_bias`). The tuning bench at tt, run once in each form side by side
(`python3 -m benches.tuning --corner tt`):

| part | rows (s) | lumped (s) |
|---|---|---|
| sweep, 64 points | 405 | 208 |
| drift, 61 ns | 174 | 90 |
| bias gain | 43 | 32 |
| start from enable (rows in both) | 335 | 336 |
| whole bench | 993 | 698 |

The 59 sweep points that both runs started from the same side agree within 3.2 ppm (median 1.6 ppm), and the drift
run's frequency within 1.6 ppm. f_low_ghz, f_high_ghz and overlap_min_pct agree to their printed digits (overlap
10.0768 and 10.0769 %). The row form needed the retry from the other start at four points and the lumped form at one,
and a retried point reads up to 0.7 % off its neighbours in the band (note on the ring's tuning bench), so
kv_6g_ghz_per_v read 2.4286 with the rows and 2.3242 GHz/V lumped, where band 29's low point was retried in the row
run only.

The start from enable keeps the rows, because the solved draws hold at the running operating point only. Lumped, it
read −7.7 against −12.1 ppm. The model bench keeps the rows as well. Lumped, its ring points agreed within 2.4 ppm,
but one point of band 8 took the retry and read 3040 ppm fast, which moved lock_time by 16 ns and the least
bandwidth by 0.15 %.
