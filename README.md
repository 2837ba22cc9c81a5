# Crobit

Crobit is a sub-sampling PLL that clocks the cores of a many-core accelerator. It takes a 250 MHz reference and
gives 3.0 to 6.0 GHz in 250 MHz steps (N = 12 to 24). The reference samples a node of a three-stage ring
oscillator directly, so no divider sits in the locked path. A frequency-locked helper (divider, PFD and a pump with
a dead zone) pulls the ring to the right harmonic and then goes quiet. A controller clocked by the reference runs
the reset sequence, a binary band search, the handoff to the sampling loop, lock detection and the registers.
Crobit is a pre-layout design on the ASAP7 low-threshold FinFET models at 0.7 V ±5% and -40 to 125 °C.

This release holds every analog block in transistors, the controller in SystemVerilog and the behavioural model.
At every loop point the loop bench measures the loop gain in situ on the whole transistor deck, and a model step
built on those figures follows the transistor loop's step response. The model bench itself still runs on the block
benches' figures, and the ring's bias node is still held by a bench element in the transistor runs. The
duty-cycle monitor, the doubled wire loads and the logic's flow follow.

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
for the settling, then ten reference cycles of the whole transistor deck) is described in the note on the split
run. "Standalone" runs are `python3 -m benches.<bench> --corner C` (and `--ndiv N` for the loop) on the code of this
release, which is the bench code that the sign-off runs, each with the bench's own run folder.

| row | limit | tt | ss_hot | ff_cold | source and run |
|---|---|---|---|---|---|
| lowest frequency of the bands (GHz) | ≤ 3.0 | 2.403 | 2.193 | 2.739 | transistor schematic, `tuning`, standalone |
| highest frequency of the bands (GHz) | ≥ 6.0 | 7.157 | 6.992 | 7.111 | same |
| least overlap of adjacent bands (%) | ≥ 5 | 10.1 | 8.2 | 10.5 | same |
| Kv on the band of 6.0 GHz (GHz/V) | ≤ 2.5 (plan, tt) | 2.27 | 2.79 | 1.85 | same, mean over the vtune range; 4.07 local at the lock point in situ (tt, N = 24) |
| ring's gain from its bias node, 6.0 GHz band (GHz/V) | near Kv (plan) | | | 71.3 | transistor schematic, `crobit.ring_bench.sensitivity_run` at ff_cold on an intermediate commit; tt and ss_hot not run on these cells |
| ring's drift at constant vtune, 10 to 60 ns (ppm/ns) | ≤ 1.5 (plan) | 4.33 | 6.59 | 7.68 | drift deck of `crobit.ring_bench`, standalone |
| locked at N = 24 | 1 | 1 | 1 | 0 | split run, standalone with the bench's hold on ibf |
| locked at N = 12 | 1 | not rerun | 1 | 1 | same; ff_cold now takes coarse preset steps |
| static phase error (ps) | ≤ 5 | 4.55 (N = 24) | 1.64 (N = 24), 6.27 (N = 12) | 0.14 (N = 12) | twin of the slice, same runs; printed only for a locked point |
| reference spur at N = 24 (dBc) | ≤ -32 | -53.2 | -52.6 | | same |
| power at N = 24 (mW) | ≤ 13 | 1.33 | | | same |
| settling static error and spread, N = 24 (ps) | | 4.84, 0.81 | 0.58, 0.34 | 3.08, 1.19 | split run's settling, same runs |
| slice decay a cycle, transistor, model in situ and on block figures, N = 24 | above its fit error | 0.081 ± 0.010, 0.101, 0.142 | 0.266 ± 0.015, 0.308, 0.104 | 0.0058 ± 0.0023, −0.002, 0.126 | slice minus its twin, and the model's steps, same runs |
| model agreement, N = 24, in situ and on block figures (%) | ≤ 20 | 5.23, 19.5 | 5.7, 40.7 | 11.9, 41.1 | same; tt from a standalone run of the final commit |
| capture reach, N = 24 and 12 (ppm) | | 337, not rerun | 463, 805 | 133, 310 | split run, from measured Kpd, end-to-end Kcp, Kv and linear range |
| preset error, N = 24 and 12 (ppm) | ≤ 100 | 70.9, not rerun | 12.4, 1.4 | 13.3, 96.3 | preset runs of the whole deck, same runs |
| lock time over N = 12 to 24 (µs) | ≤ 3 | 2.75 | 3.11 | 2.65 | model, `model`, standalone |
| closed-loop bandwidth (MHz) | 4 to 20 | 7.53 to 10.43 | 4.16 to 5.81 | 11.83 to 18.32 | same, on the block benches' gain |
| peaking (dB) | ≤ 2 | 0.94 | 1.07 | 0.97 | same |
| jitter, 10 kHz to 100 MHz at 6.0 GHz (ps) | ≤ 5 | 2.46 | 3.24 | 2.07 | estimate, `model`, standalone |
| logic bench failures | 0 | 0 | | | controller through d_cosim around the behavioural loop, `make logic` |
| unknown outputs after reset | 0 | 0 | | | controller in Icarus, `make logic` |
| duty-cycle monitor, setup and hold slack, routing | | not built | | | |

The slice's step response is the difference between the slice and a twin run of the same deck without the step,
run side by side, so the start transient and any drift cancel (note on the slice). Beside them the loop bench
runs the whole deck at the slice's state with vtune forced, and prints Kpd·Kcp, the sampler's loss and pull and
the local Kv against the figures that the model takes from the block benches (note on the loop gain in situ).
Standalone, with the bench's hold on ibf, Kpd·Kcp in situ was 0.47 to 0.71 of the block
bench's end-to-end figure and the sampler pulled the ring by 0.35 (tt) to 3.7 (ss_hot) times the loop's own
correction. A model step built on the in-situ figures followed the transistor slice within 5.2 % (tt), 5.7 %
(ss_hot) and 11.9 % (ff_cold) at N = 24, where the model on the block figures was 19.5 to 41 % off. So the loop and
its parts now agree, while the model bench still runs on the block figures and reads a loop about twice as fast
as the transistor one. The sampler's pull, over the tenth that the plan allows, stays open (`sampler_pull`).

The ring's bias node ibf is still held by a bench switch and 1 nF through the presets, slices and in-situ runs.
Without it the ring drifts 4.3 to 7.7 ppm/ns at constant vtune, against about 1.5 ppm/ns that the integral path
can follow, because its feet draw a few nanoamperes less gate current once it runs and that current flows through
the 2 MΩ bias filter (note on the ring pulling its bias line). A bias cell that drives ibn from a 2 mA output diode,
fed by sources on a 50 kΩ, 37 pF filtered line, was built and brought the drift to 0.15 to 0.40 ppm/ns with every
tuning row met, but on a clean clone's CI run the model bench failed on it at every corner (the pump's dead-zone
passes did not converge, one ring-gain operating point failed, and bandwidth_low read 3.56 MHz at ss_hot), so it
was taken back and stays open in `signoff/pending` (loop_bias_hold).

`make lock`, the whole transistor deck at tt and N = 24 from a fifth of a period, was not rerun on this release. On
the second release's cells, which this release keeps, it did not lock, because of the bias drift above.

The figure below is drawn from the record (loop.json) of the standalone split run at tt and N = 24 on the previous
release's bench and cells, the last run of that point that locked.

![Split run at tt, N = 24: settling run and whole-deck slice](doc/plots/lock_tt.png)

The tuning curves come from `python3 -m benches.tuning --corner tt --plot doc/plots/tuning_tt.png` on the
transistor schematic of the ring before the bias filter landed and before the plate resistors were lowered; the
table's tt column holds the present figures.

![Tuning curves at tt](doc/plots/tuning_tt.png)

Figures not yet met or parts not yet built stand in `signoff/pending` with their reasons, and CI prints that list.
`.ci/run` was not run whole on this release's final commit. It was started on a clean clone with an empty HOME on
the commit that still held the low-impedance bias line (bd7104d with the block bench's placement fix taken back,
commit 6a78d81), and its figures up to the time of writing are these: the tuning rows passed at every corner with
the drift at 0.15 to 0.40 ppm/ns; tt, N = 12 locked without any hold on ibf (static error 5.97 ps, spur −61.8 dBc,
power 3.22 mW, 1972 CPU s) and ss_hot, N = 12 locked (2.13 ps, 2590 CPU s), but tt, N = 24 did not (its settling run
spread 1.13 ps over the last 16 cycles against 1.0; model_agreement 8.6 %); the model bench failed at every corner
as described above. Its verdict is therefore a
FAIL on that commit, and it was not awaited. An earlier start of the same run on commit bd7104d had stopped on the
block bench's placement fix at ff_cold, which was then taken back.

CPU of each bench, standalone runs of this release's bench code on a machine shared with other runs (so the
figures read high; the same settling run took 387 s alone and 560 s shared):

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop, N = 24 (ngspice s) | 1983 on the final commit, of which in situ 351 | 2101, in situ 330 | 3511, in situ 496 |
| loop, N = 12 (ngspice s) | not rerun | 2095, in situ 327 | 4096, in situ 648 |
| model (s, its own and every child's) | 635 | 742 | 627 to 763 |

Every loop point is over the 1200 CPU seconds planned (pending `loop_cost`). At ff_cold every whole-deck run after
the first falls back to the 1.5 ps step limit (note on the slice).

## Using it

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make lock` | builds the netlist, presets the loop at 6.0 GHz at tt and runs the whole transistor deck from a fifth of a period, printing its figures (`CORNER=ss_hot NDIV=12` for others) |
| `make check` | installs the Python packages, builds the gm/ID tables and runs the tests (pytest) |

Other jobs of the Makefile:

| command | what it does |
|---|---|
| `make loop` | the split run of the loop bench at one point (`CORNER`, `NDIV`), as the sign-off runs it |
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
