# Crobit

Crobit is a sub-sampling PLL that clocks the cores of a many-core accelerator. It takes a 250 MHz reference and
gives 3.0 to 6.0 GHz in 250 MHz steps (N = 12 to 24). The reference samples a node of a three-stage ring
oscillator directly, so no divider sits in the locked path. A frequency-locked helper (divider, PFD and a pump with
a dead zone) pulls the ring to the right harmonic and then goes quiet. A controller clocked by the reference runs
the reset sequence, a binary band search, the handoff to the sampling loop, lock detection and the registers.
Crobit is a pre-layout design on the ASAP7 low-threshold FinFET models at 0.7 V ±5% and -40 to 125 °C.

This release holds every analog block in transistors, the controller in SystemVerilog and the behavioural model.
The ring's bias node is driven by a low-impedance line, so the transistor runs hold no node of any block. The loop
bench ends every point with twelve reference cycles of the whole transistor deck, started at the charge zero that
its in-situ runs find, with clr released as the controller does and the transistor act latch judged. The model of
record, the model bench's, still runs on the block benches' figures, whose Kpd·Kcp is 0.70 to 0.81 of the loop's
own, so its bandwidth, peaking and lock time are not yet those of the transistor loop. The duty-cycle monitor, the
doubled wire loads and the logic's flow follow.

## Block diagram

```
                        +-----------------------------------------------------------+
  ref 250 MHz --+------>| crobit_sspd  pulse, TG sampler ---vs,vr,gate--> crobit_gm  |--+
                |       |      ^ ph1                                   (16x units)   |  |
                |       |      |                                                     |  | vtune
                |       | crobit_ring  3 starved stages, 5-bit band <--------------------+--- crobit_filter
                |       |   ph0 |   ph2 |                                            |  |   R, C1, C2, preset
                |       |       v       v                                            |  |
                |       | crobit_buffer crobit_mmd (N = 12..24) --div--+             |  |
                |       |       |                                      v             |  |
                +-------|-------|------------------------------> crobit_pfd --> crobit_pump (dead zone, act)
                |       |       v                                                    |      |
                |       | crobit_bias  constant-gm, ibn, ibp, vmid                   |      |
                |       +-------|---------------------------------------------------+      |
                |               v out (30 fF spine)                                         |
                |       +------------------------------------------------------------+     |
                +------>| crobit_logic  reset, band search, handoff, lock detect,    |<----+ act, div
                        |               registers (CTRL, STATUS, BAND, MONITOR)      |
                        +---- band, gm code, pump code, N, preset, enables ---------->  to the analog top
```

## Results

Every figure names the run that made it and whether it comes from the transistor schematic, the split run, the
model or an estimate. The split run (transistor schematic with the ring and divider as fitted behavioural blocks
for the settling, then seven reference cycles of the whole transistor deck) is described in the note on the split
run. "CI" figures come from `.ci/run` on a clean clone of this release with an empty HOME (`signoff run
signoff/crobit.toml`, one run folder a point); "standalone" runs are `python3 -m benches.<bench> --corner C`.

| row | limit | tt | ss_hot | ff_cold | source and run |
|---|---|---|---|---|---|
| lowest frequency of the bands (GHz) | ≤ 3.0 | 2.383 | 2.085 | 2.793 | transistor schematic, `tuning`, CI |
| highest frequency of the bands (GHz) | ≥ 6.0 | 7.108 | 6.728 | 7.230 | same |
| least overlap of adjacent bands (%) | ≥ 5 | 10.1 | 8.2 | 10.6 | same |
| Kv on the band of 6.0 GHz (GHz/V) | ≤ 2.5 (plan, tt) | 2.43 | 2.76 | 1.91 | same, mean over the vtune range; 3.42 local at the lock point in situ (tt, N = 24) |
| ring's gain from its bias node, 6.0 GHz band (GHz/V) | near Kv (plan) | 53.3 | 37.5 | 69.9 | same |
| ring's drift at constant vtune, 10 to 60 ns (ppm/ns) | ≤ 1.5 (plan) | 0.27 | 0.15 | 0.40 | same |
| locked at N = 24 | 1 | 1 | 1 | 1 | split run, CI |
| locked at N = 12 | 1 | 1 | 1 | 1 | same |
| static phase error (ps) | ≤ 5 | 3.08 (N = 24), 0.04 (N = 12) | 1.70 (N = 24), **7.65** (N = 12) | 2.70 (N = 24), 0.57 (N = 12) | twin of the slice, same runs; printed only for a locked point |
| reference spur at N = 24 (dBc) | ≤ −32 | −53.6 | −54.4 | −65.9 | same |
| power at N = 24 (mW) | ≤ 13 | 3.14 | 2.79 | 3.53 | same, every analog block with the bias line's 2 mA output stage |
| settling static error and spread, N = 24 (ps) | | 3.32, 0.66 | 0.19, 0.45 | 2.03, 0.08 | split run's settling, same runs |
| slice decay a cycle, transistor and model in situ, N = 24 | above its fit error | 0.055 ± 0.010, 0.060 | 0.284 ± 0.018, 0.331 | 0.106 ± 0.015, 0.071 | slice minus its twin, and the model's step, same runs |
| model agreement, N = 24, in situ and on block figures (%) | ≤ 20 | 2.71, 13.8 | 6.15, 55.1 | 16.8, 12.8 | same |
| Kpd·Kcp and Kv in situ against the model's figures, N = 24 | | 0.70, 1.03 | 0.73, 1.01 | 0.81, 1.10 | in-situ runs, same runs |
| sampler's pull against the loop's correction, N = 24 | ≤ 0.1 (plan) | −0.03 | 3.50 | −0.35 | same |
| capture reach, N = 24 and 12 (ppm) | | 244, 357 | 275, 371 | 183, 298 | split run, from measured Kpd, end-to-end Kcp, Kv and linear range |
| preset error, N = 24 and 12 (ppm) | ≤ 90 | 65.9, 71.0 | 67.4, 53.4 | 27.5, 40.8 | preset runs of the whole deck, same runs |
| lock time over N = 12 to 24 (µs) | ≤ 3 | 2.78 | 3.48 | 2.71 | model, `model`, CI |
| closed-loop bandwidth (MHz) | 4 to 20 | 7.48 to 10.20 | 4.34 to 6.16 | 11.28 to 18.13 | same, on the block benches' gain |
| peaking (dB) | ≤ 2 | 0.94 | 1.02 | 1.00 | same |
| jitter, 10 kHz to 100 MHz at 6.0 GHz (ps) | ≤ 5 | 2.52 | 2.96 | 1.95 | estimate, `model`, CI |
| logic bench failures | 0 | 0 | | | controller through d_cosim around the behavioural loop, `make logic` |
| unknown outputs after reset | 0 | 0 | | | controller in Icarus, `make logic` |
| duty-cycle monitor, setup and hold slack, routing | | not built | | | |

The ring's bias node is the gate line of a 2 mA output diode fed by PMOS sources on a 50 kΩ, 37 pF filtered copy of
the bias core, so the running ring cannot pull it and no bench puts an element inside a block. The ring's drift at
constant vtune fell from 4.3 to 7.7 ppm/ns on the earlier 2 MΩ line to 0.15 to 0.40 ppm/ns. The block decks of the
model bench now start the bias at its running levels, because the filtered line takes 50 to 100 ns to charge from
0 V, which the logic's 32-cycle wait after enable covers but the short block decks did not (note on the ring
pulling its bias line).

The slice's step response is the difference between the slice and a twin run of the same deck without the step,
run side by side, so the start transient and any drift cancel (note on the slice). Beside them the loop bench
runs the whole deck at the slice's state with vtune forced, and prints Kpd·Kcp, the sampler's loss and pull and
the local Kv against the figures that the model takes from the block benches (note on the loop gain in situ).
Kpd·Kcp in situ is 0.70 to 0.81 of the block bench's end-to-end figure and the local Kv within 10 % of the
fitted ring's. A model step built on the in-situ figures follows the transistor slice within 2.7 % (tt), 6.2 % (ss_hot) and 16.8 % (ff_cold) at N = 24,
where the model on the block figures is 12.8 to 55 % off. The model bench still runs on the block figures. The
sampler's pull is small at tt but 3.5 times the loop's own correction at ss_hot, N = 24 (`sampler_pull`).

The settling run lasts three times the model's count of cycles to lock, at most 240 cycles, because the transistor
loop's integral tail runs at about 0.7 of the model's gain. The split deck's fitted ring bounds the time step to
3 ps only around the reference edges and through the track windows, with a 30 ps limit between them, which cut a
settling cycle's CPU to about a third with the sampled errors within 0.01 ps of the 3 ps run (note on the loop
bench's run time). With the cap at 240, tt, N = 12 runs 179 cycles and locks (note on the split run).

`make lock`, the whole transistor deck at tt and N = 24 from a fifth of a period (149 cycles), was run once on a
clean clone of this release's cells and whole-deck bench (commit ec9509e, before the split deck's step bound, which
the whole deck does not use). It prints locked = 0. The sampled error fell from 32.5 ps through zero at about
cycle 50, undershot to −7.7 ps at cycle 70 and came back on the integral tail at 0.04 ps a cycle to −4.68 ps at
cycle 149, with no cycle slip and a spread of 0.57 ps over the last 16 cycles, which the lock criterion accepts.
The point fails on act, which went high at 3.47 ns, inside the 4 ns lead-in: the transistor divider runs from
reset before the first reference edge, so the PFD sees divided edges alone, and the bench holds clr low, so the
flag stays set. The split run places its behavioural divider on the reference edge and does not meet this. The
run took 7480 s of ngspice CPU (6622 s of it the whole deck) and 2 h 23 min of wall time.

The figure below is drawn from the record (loop.json) of a standalone split run at tt and N = 24 on an earlier
release's bench and cells.

![Split run at tt, N = 24: settling run and whole-deck slice](doc/plots/lock_tt.png)

The tuning curves come from `python3 -m benches.tuning --corner tt --plot doc/plots/tuning_tt.png` on the
transistor schematic of the ring before the bias filter landed and before the plate resistors were lowered; the
table's tt column holds the present figures.

![Tuning curves at tt](doc/plots/tuning_tt.png)

Figures not yet met or parts not yet built stand in `signoff/pending` with their reasons, and CI prints that list.
`.ci/run` ran whole on a clean clone with an empty HOME on commit e9fdcb9, which differs from the final commit by the
pending list, the docs, the test of the ring's step bound and one code change that keeps every deck as it was: the
ring, transconductor and pump benches now pass the levels of an earlier bias run through crobit.bias_bench.levels
instead of each choosing them itself. After that change `make check` passed on the final commit; `.ci/run` was not
repeated on it. It took 122 minutes of wall time on 8 cores, 2 minutes over the 120 that CI allows, with one
`make lock` process beside it for its first hour: 5220 s for the specification rows and 2089 s for the three planted faults,
each of which failed its row (the faults' stage starts only when every row has run). Its verdict was FAIL only because
static_phase_error, which reads 7.65 ps at ss_hot, N = 12 on that run, had been taken out of the pending list; it is
back in it. Every other failure is listed in `signoff/pending`. In that run signoff started eight commands at once,
and ff_cold, N = 24, the dearest point, started 23 minutes in, when a tuning run ended, and ran 64 minutes, so it set
the end of the rows' stage. CI's wall time is over the 45 minutes planned (pending `loop_cost`).

CPU of each bench in that run, ngspice's own for the loop, every process's for the model bench and ngspice's for
the tuning bench. The machine ran up to 14 processes on 8 cores through most of it, and the same whole-deck runs
took about 1.5 times the CPU of the run before, so only the settling run's figure shows the change (its CPU before
the split deck's step bound in brackets):

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop, N = 24 (ngspice s) | 3142 (settling 509 [1009], slice and twin 909) | 3534 (554 [1107], 863) | 4847 (457 [1067], 1420) |
| loop, N = 12 (ngspice s) | 2600 (563 [1124], 722) | 3446 (795 [1107], 748) | 4383 (719 [1087], 1443) |
| model (s, its own and every child's) | 859 (step part 383) | 804 (356) | 868 (366) |
| tuning (ngspice s, four runs side by side) | 1556 | 1410 | 1589 |

Every loop point is over the 1200 CPU seconds planned and the model bench over its 480 s (pending `loop_cost` and
`model`). At ff_cold the whole-deck runs after the first fall back to the 1.5 ps step limit (note on the loop
bench's run time). The model bench's 13 step decks take the split deck's step bound too (2 ps about the reference
edges and track windows, 10 ps between) and cost 41 to 45 s a corner in CI, against 125 to 152 s in standalone
runs before the bound, with every figure of the bench within 0.02 % (note on the model bench's cost).

## Using it

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make loop` | builds the netlist, presets the loop at 6.0 GHz at tt and runs the split run as the sign-off does, with a line of progress on stderr for every run and stage (`CORNER=ss_hot NDIV=12` for others) |
| `make check` | installs the Python packages, builds the gm/ID tables and runs the tests (pytest) |

Other jobs of the Makefile:

| command | what it does |
|---|---|
| `make lock` | the whole transistor deck at one point from a fifth of a period, with clr released as the controller does, printing its figures and the trend of its last sixteen cycles (about two hours of wall time at tt, N = 24) |
| `make tuning` | every band at both vtune limits at one corner |
| `make model` | the model bench at one corner: lock time over every channel, bandwidth, peaking and the jitter estimate |
| `make logic` | the controller's reset test in Icarus and its closed-loop bench through d_cosim |
| `make jitter` | the jitter estimate with its phase noise by source |
| `make gmid` | the gm/ID tables in build/gmid |
| `make signoff` | the whole sign-off |
| `make pending` | what is still open |

## Sign-off

The project needs the `signoff` command, which judges what the project has built against the specification's
locked limits in `signoff/crobit.limits.toml`. `signoff run signoff/crobit.toml` runs every bench at the corners of
the limits file and plants the faults of the configuration in copies of the project. Its last line gives the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints with each reason. `.ci/run` installs what it uses, runs `make check` and the
whole sign-off, prints the pending list and its own wall time.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and crobit_top.sp that joins them |
| rtl/ | the controller in SystemVerilog |
| benches/ | the sign-off benches (tuning, loop, model, logic) |
| crobit/ | Python: gm/ID tables and picks, block benches, measurements, loop equations, figure of merit, mismatch draw, deck runner, jitter estimate |
| model/ | behavioural blocks (Verilog-A ring and divider, helper, transconductor and sampler) and the controller's d_cosim wrapper |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and plots |
| tests/ | unit tests, with test inputs in tests/cases/ and planted faults in tests/faults/ |
