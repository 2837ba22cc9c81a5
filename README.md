# Crobit

Crobit is a sub-sampling PLL that clocks the cores of a many-core accelerator. It takes a 250 MHz reference and
gives 3.0 to 6.0 GHz in 250 MHz steps (N = 12 to 24). The reference samples a node of a three-stage ring
oscillator directly, so no divider sits in the locked path. A frequency-locked helper (divider, PFD and a pump with
a dead zone) pulls the ring to the right harmonic and then goes quiet. A controller clocked by the reference runs
the reset sequence, a binary band search, the handoff to the sampling loop, lock detection and the registers.
Crobit is a pre-layout design on the ASAP7 low-threshold FinFET models at 0.7 V ±5% and -40 to 125 °C.

This release holds every analog block in transistors, the controller in SystemVerilog and the behavioural model.
The ring's bias node is driven by a low-impedance line, so the transistor runs hold no node of any block. At every
loop point the loop bench measures the loop gain in situ on the whole transistor deck, and a model step built on
those figures follows the transistor loop's step response. The model bench itself still runs on the block
benches' figures. The duty-cycle monitor, the doubled wire loads and the logic's flow follow.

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
| locked at N = 12 | 1 | 0 (settling spread 1.12 ps) | 1 | 1 | same |
| static phase error (ps) | ≤ 5 | 3.09 (N = 24) | 1.71 (N = 24), 3.95 (N = 12) | 2.72 (N = 24), 0.73 (N = 12) | twin of the slice, same runs; printed only for a locked point |
| reference spur at N = 24 (dBc) | ≤ −32 | −53.6 | −54.5 | −65.9 | same |
| power at N = 24 (mW) | ≤ 13 | 3.14 | 2.79 | 3.53 | same, every analog block with the bias line's 2 mA output stage |
| settling static error and spread, N = 24 (ps) | | 3.32, 0.66 | 0.21, 0.44 | 2.04, 0.08 | split run's settling, same runs |
| slice decay a cycle, transistor and model in situ, N = 24 | above its fit error | 0.055 ± 0.010, 0.060 | 0.284 ± 0.018, 0.331 | 0.106 ± 0.016, 0.070 | slice minus its twin, and the model's step, same runs |
| model agreement, N = 24, in situ and on block figures (%) | ≤ 20 | 2.72, 13.8 | 6.20, 55.1 | 17.3, 12.5 | same |
| Kpd·Kcp and Kv in situ against the model's figures, N = 24 | | 0.70, 1.03 | 0.73, 1.01 | 0.81, 1.10 | in-situ runs, same runs |
| sampler's pull against the loop's correction, N = 24 | ≤ 0.1 (plan) | −0.03 | 3.50 | −0.35 | same |
| capture reach, N = 24 and 12 (ppm) | | 244, 357 | 275, 371 | 183, 298 | split run, from measured Kpd, end-to-end Kcp, Kv and linear range |
| preset error, N = 24 and 12 (ppm) | ≤ 100 | 65.9, 71.0 | 67.4, 53.4 | 27.5, 40.8 | preset runs of the whole deck, same runs |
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
fitted ring's. A model step built on the in-situ figures follows the transistor slice within 2.7 % (tt), 6.2 % (ss_hot) and 17.3 % (ff_cold) at N = 24,
where the model on the block figures is 12.5 to 55 % off. The model bench still runs on the block figures. The
sampler's pull is small at tt but 3.5 times the loop's own correction at ss_hot, N = 24 (`sampler_pull`).

The settling run lasts three times the model's count of cycles to lock, at most 240 cycles, because the transistor
loop's integral tail runs at about 0.7 of the model's gain. The split deck's fitted ring bounds the time step to
3 ps only around the reference edges and through the track windows, with a 30 ps limit between them, which cut a
settling cycle's CPU to about a third with the sampled errors within 0.01 ps of the 3 ps run (note on the loop
bench's run time). With the cap at 240, tt, N = 12 runs 179 cycles and locks (note on the split run).

`make lock`, the whole transistor deck at tt and N = 24 from a fifth of a period, was not run on this release.

The figure below is drawn from the record (loop.json) of a standalone split run at tt and N = 24 on an earlier
release's bench and cells.

![Split run at tt, N = 24: settling run and whole-deck slice](doc/plots/lock_tt.png)

The tuning curves come from `python3 -m benches.tuning --corner tt --plot doc/plots/tuning_tt.png` on the
transistor schematic of the ring before the bias filter landed and before the plate resistors were lowered; the
table's tt column holds the present figures.

![Tuning curves at tt](doc/plots/tuning_tt.png)

Figures not yet met or parts not yet built stand in `signoff/pending` with their reasons, and CI prints that list.
`.ci/run` ran whole on a clean clone with an empty HOME on this release's cells and benches (commit 6c1d645, which
differs from the final commit only by the tuning bench's side-by-side runs, the pending list and the docs). It took
113 minutes of wall time on 8 cores, with a standalone loop point of 4 processes beside it for its last 50 minutes:
4486 s for the specification rows and 2282 s for the three planted faults, each of which failed its row. Its
verdict was FAIL only because model_agreement and reference_spur, met at every point, were still listed as
pending, and both rows are removed; every other failure is listed in `signoff/pending`. The ring's planted fault
reran the tuning bench, whose run at ff_cold took 19 minutes and ended the stage. Its drift, bias-gain, start and
divider runs, about 11 minutes of it, now run side by side. On the final commit `signoff sim signoff/crobit.toml tuning --corner ff_cold`
gave every tuning figure of that run to the printed digit, in 795 s of wall time on an otherwise idle machine. CI's wall time is over the 45 minutes planned (pending `loop_cost`).

CPU of each bench in that run, ngspice's own for the loop and every process's for the model bench:

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop, N = 24 (ngspice s) | 2782 (settling 1009, slice and twin 582) | 3213 (1107, 637) | 4272 (1067, 1025) |
| loop, N = 12 (ngspice s) | 2602 (1124, 545) | 3062 (1107, 574) | 3716 (1087, 1061) |
| model (s, its own and every child's) | 846 (step part 416) | 813 (403) | 826 (408) |
| tuning (wall s, one ngspice process at a time) | 1128 | 1003 | 1159 |

Every loop point is over the 1200 CPU seconds planned and the model bench over its 480 s (pending `loop_cost` and
`model`). At ff_cold the whole-deck runs after the first fall back to the 1.5 ps step limit (note on the slice).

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
