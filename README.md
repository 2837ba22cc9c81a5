# Crobit

Crobit is a sub-sampling PLL that clocks the cores of a many-core accelerator. It takes a 250 MHz reference and
gives 3.0 to 6.0 GHz in 250 MHz steps (N = 12 to 24). The reference samples a node of a three-stage ring
oscillator directly, so no divider sits in the locked path. A frequency-locked helper (divider, PFD and a pump with
a dead zone) pulls the ring to the right harmonic and then goes quiet. A controller clocked by the reference runs
the reset sequence, a binary band search, the handoff to the sampling loop, lock detection and the registers.
Crobit is a pre-layout design on the ASAP7 low-threshold FinFET models at 0.7 V ±5% and -40 to 125 °C.

This release holds every analog block in transistors, the controller in SystemVerilog and the behavioural model.
The transistor loop locks at 6.0 GHz at the typical corner on the split run. It does not lock yet at 3.0 GHz or at
the other corners, and the model's agreement with the transistors, the jitter and the lock time at ss_hot are
still open (see the results). The duty-cycle monitor, the doubled wire loads and the logic's flow follow.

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
run. "Standalone" runs are `make loop CORNER=... NDIV=...` or `make model CORNER=...` on the code of this release,
which is the bench code that the sign-off runs. "CI, previous release" is `signoff run signoff/crobit.toml` on
the previous commit's CI run, for figures whose blocks have not changed since.

| row | limit | tt | ss_hot | ff_cold | source and run |
|---|---|---|---|---|---|
| lowest frequency of the bands (GHz) | ≤ 3.0 | 2.401 | 2.084 | 2.838 | transistor schematic, `tuning`, CI, previous release |
| highest frequency of the bands (GHz) | ≥ 6.0 | 6.943 | 6.533 | 7.121 | same |
| least overlap of adjacent bands (%) | ≥ 5 | 10.4 | 8.6 | 11.0 | same |
| Kv on the band of 6.0 GHz (GHz/V) | ≤ 2.5 (plan) | 2.20 | 2.53 | 1.82 | same, mean over the vtune range |
| locked at N = 24 | 1 | 1 | stops | stops | split run, standalone; ss_hot stops in its preset, ff_cold in the transconductor's Kcp deck |
| locked at N = 12 | 1 | 0 | 0 | stops | same |
| static phase error, N = 24 (ps) | ≤ 5 | 1.88 |  | | whole-deck slice of the split run, standalone |
| reference spur, N = 24 (dBc) | ≤ -32 | -52.3 |  | | same |
| power at 6.0 GHz (mW) | ≤ 13 | 1.19 | | | same |
| model agreement, N = 24 (%) | ≤ 20 | 102 |  | | slice against the model's loop on the same step, standalone |
| capture reach, N = 24 and 12 (ppm) | | 335, 873 | not reached, 828 | | split run, from measured Kpd, end-to-end Kcp, Kv and linear range |
| preset error, N = 24 and 12 (ppm) | ≤ 100 | 90.5, 81.4 | -379 (stops), 8.5 | | preset runs of the whole deck |
| vtune leakage, loop open, N = 24 (nA) | | 0.057 | 11.9 (N = 12) | | whole deck, standalone |
| lock time over N = 12 to 24 (µs) | ≤ 3 | 2.81 | 3.25 | 2.93 | model, `make model`, standalone |
| closed-loop bandwidth (MHz) | 4 to 20 | 7.38 to 9.61 | 4.42 to 5.98 | 11.62 to 17.34 | same |
| peaking (dB) | ≤ 2 | 0.94 | 1.13 | 0.98 | same |
| jitter, 10 kHz to 100 MHz at 6.0 GHz (ps) | ≤ 5 | 11.18 | 11.31 | 9.19 | estimate on the model's loop, same runs |
| logic bench failures | 0 | 0 | | | controller through d_cosim around the behavioural loop, `make logic` |
| unknown outputs after reset | 0 | 0 | | | controller in Icarus, `make logic` |
| duty-cycle monitor, setup and hold slack, routing | | not built | | | |

`make lock`, the whole transistor deck at tt and N = 24 from a fifth of a period, was run once on this release's
loop bench, with one change to the transconductor's block benches that was still in the working tree (a 3 ps step
limit in place of 5 ps), which read the sampler's end-to-end gain as 2.01 where the committed bench reads 1.24.
The picked code (2) and the preset (90.5 ppm) were the same. In 47 reference cycles the error fell from 32.0 ps to
a static -3.6 ps with no cycle slip, and the last 16 errors spread by 0.45 ps, inside the lock criterion. The point
still reads unlocked, because act stayed high from 3.5 ns to the end. In this deck the divider leaves reset at an
arbitrary phase against the reference and the helper's pump is off, so nothing aligns it, which the helper does
before the handoff in the product. The run took 2013 s of ngspice CPU, 1402 s of it in the whole deck, and its gap
to the model on this large step was 59 %. The run before it, on the previous release's bench, ended 5.6 ps from its
crossing with a last-16 spread of 1.11 ps after 50 cycles.

At tt and N = 24 the split run settles from 32.7 ps to a static error of 3.2 ps in 55 cycles, and the slice of the
whole deck keeps the divider at 24 ring cycles, act low and corrects the 3 ps step in the right direction. The
transistor loop is not in its steady state in the slice, though: its error moves by 0.8 ps a cycle toward zero
before the step, and its response to the step is not the model's (102 % gap). At N = 12 the slice's error drifts
by 0.6 to 1 ps a cycle through the step at tt and at ss_hot, so the correction check fails. At ss_hot and N = 24
the preset does not come within its tolerance in three steps. The note on the slice gives what was
measured and what is not explained yet.

The figure below is drawn from the record (loop.json) of the standalone split run at tt and N = 24 on the code of
this release.

![Split run at tt, N = 24: settling run and whole-deck slice](doc/plots/lock_tt.png)

The tuning curves come from `python3 -m benches.tuning --corner tt --plot doc/plots/tuning_tt.png` on the
transistor schematic of the ring as it is now (the same figures as the table's tt column).

![Tuning curves at tt](doc/plots/tuning_tt.png)

Figures not yet met or parts not yet built stand in `signoff/pending` with their reasons, and CI prints that list.
`.ci/run` on a clean clone of this release took 1966 s of wall time on 8 cores (157 CPU minutes), with every
bench and both faults. A loop point took 1322 s of ngspice CPU there at tt and N = 24, 1219 s at tt and N = 12 and
1523 s at ss_hot and N = 12, and the model bench 775 s at tt and 747 s at ss_hot. The ss_hot N = 24 point and
every ff_cold run stop early.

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
