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
which is the bench code that the sign-off runs. "CI of this release" is `signoff run signoff/crobit.toml` on the
clean clone of commit 394e079, read from its run folders.

| row | limit | tt | ss_hot | ff_cold | source and run |
|---|---|---|---|---|---|
| lowest frequency of the bands (GHz) | ≤ 3.0 | 2.403 | 2.193 | 2.739 | transistor schematic, `tuning`, CI of this release |
| highest frequency of the bands (GHz) | ≥ 6.0 | 6.979 | 6.825 | 6.927 | same |
| least overlap of adjacent bands (%) | ≥ 5 | 10.6 | 8.7 | 10.7 | same |
| Kv on the band of 6.0 GHz (GHz/V) | ≤ 2.5 (plan, tt) | 2.35 | 2.80 | 1.92 | same, mean over the vtune range |
| locked at N = 24 | 1 | 0 | 0 | not reached | split run on the present cells; tt standalone with 140 settling cycles and in CI, ss_hot in CI; the ff_cold CI run had not ended at the stop |
| locked at N = 12 | 1 | 1 (0 in CI) | 0 | not reached | split run; tt 1 standalone on the earlier bias, 0 in CI on the present cells (settling spread 1.67 ps after 67 cycles), ss_hot in CI |
| static phase error, N = 12 (ps) | ≤ 5 | 4.39 | | | whole-deck slice of the split run, standalone on the earlier bias |
| reference spur, N = 12 (dBc) | | -61.4 | | | same |
| power at 3.0 GHz (mW) | | 1.15 | | | same |
| settling static error, N = 24 (ps) | | 1.97 | | | split run's settling, standalone, 140 cycles |
| capture reach, N = 24 and 12 (ppm) | | 269, 495 | | | split run, from measured Kpd, end-to-end Kcp, Kv and linear range |
| preset error, N = 24 and 12 (ppm) | ≤ 100 | 10.0, 37.1 | 9.3 (N = 24, earlier bias) | | preset runs of the whole deck, standalone |
| lock time over N = 12 to 24 (µs) | ≤ 3 | 2.81 | 3.25 | 2.93 | model, `make model`, standalone before the bias filter landed |
| closed-loop bandwidth (MHz) | 4 to 20 | 7.38 to 9.61 | 4.42 to 5.98 | 11.62 to 17.34 | same |
| peaking (dB) | ≤ 2 | 0.94 | 1.13 | 0.98 | same |
| closed-loop bandwidth, present cells (MHz) | 4 to 20 | not reached | 4.82 to 6.09 | stops | model, CI of this release; ff_cold stops in its pump fit, and tt had not ended at the stop |
| jitter, 10 kHz to 100 MHz at 6.0 GHz (ps) | ≤ 5 | 2.63 | 2.57 | 2.59 | estimate, `make jitter` on the present cells at the design crossover (note on bias noise) |
| logic bench failures | 0 | 0 | | | controller through d_cosim around the behavioural loop, `make logic` |
| unknown outputs after reset | 0 | 0 | | | controller in Icarus, `make logic` |
| duty-cycle monitor, setup and hold slack, routing | | not built | | | |

`make lock`, the whole transistor deck at tt and N = 24 from a fifth of a period, was run once on the previous
release's loop bench, before the transconductor was rescaled and the bias filter landed, and was not repeated on
this release. In 47 reference cycles the error fell from 32.0 ps to a static -3.6 ps with no cycle slip, and the
last 16 errors spread by 0.45 ps, inside the lock criterion. The point still read unlocked, because act stayed
high from 3.5 ns to the end: in that deck the divider leaves reset at an arbitrary phase against the reference and
the helper's pump is off, so nothing aligns it, which the helper does before the handoff in the product. The run
took 2013 s of ngspice CPU.

The split run of this release locks at tt and N = 12 (`make loop CORNER=tt NDIV=12`, standalone, code 7, static
error 4.39 ps, spur -61.4 dBc, 1.15 mW). At tt and N = 24 it does not lock. Three runs are recorded in the note on
the slice: on the earlier bias the settling run drifted to -11 and -13 ps, and on the present bias it settles to
1.97 ps with a 0.38 ps spread, but in the slice the transistor ring's frequency still rises by about 150 ppm over
the four cycles before the step at a held vtune and bias node, so the error keeps rising after the 3 ps step and
the correction check fails. The previous release's bench locked this point on the earlier transconductor, whose
block benches had read its gain wrongly (note on the transconductor's ff_cold stall). The preset now reads the
ring's frequency in lock from four sampled cycles with the ring's bias held, which brought the ss_hot N = 24
preset from 379 ppm off to 9.3 ppm.

The figure below is drawn from the record (loop.json) of the standalone split run at tt and N = 24 on the previous
release's bench and cells, the last run of that point that locked.

![Split run at tt, N = 24: settling run and whole-deck slice](doc/plots/lock_tt.png)

The tuning curves come from `python3 -m benches.tuning --corner tt --plot doc/plots/tuning_tt.png` on the
transistor schematic of the ring before the bias filter landed, which widened the ring's feet; the table's tt
column holds the present figures.

![Tuning curves at tt](doc/plots/tuning_tt.png)

Figures not yet met or parts not yet built stand in `signoff/pending` with their reasons, and CI prints that list.
`.ci/run` was started on a clean clone of commit 394e079 and had not finished when this release was closed (about
50 minutes in, still in the ff_cold loop points, before the faults). The figures marked CI above are read from its
run folders. That run will end in SIGNOFF FAIL, because its pending list did not yet cover bandwidth, peaking and
jitter, which the present cells no longer give at every corner (the model bench stops at ff_cold in its pump fit,
and its jitter probe stops at ss_hot); the pending list that follows it covers them. The previous release's CI took
1966 s of wall time on 8 cores (157 CPU minutes). This release's loop points take 1300 to 2700 s of ngspice CPU
standalone, the longer preset and a settling run of twice the model's count of cycles included, so CI's wall time
will be well above the 60 minutes that this configuration allows.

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
