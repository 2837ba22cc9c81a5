# Crobit

Crobit is a sub-sampling PLL that clocks the cores of a many-core accelerator. It takes a 250 MHz reference and
gives 3.0 to 6.0 GHz in 250 MHz steps (N = 12 to 24). The reference samples a node of a three-stage ring
oscillator directly, so no divider sits in the locked path. A frequency-locked helper (divider, PFD and a pump with
a dead zone) pulls the ring to the right harmonic and then goes quiet. A controller clocked by the reference runs
the reset sequence, a binary band search, the handoff to the sampling loop, lock detection and the registers.
Crobit is a pre-layout design on the ASAP7 low-threshold FinFET models at 0.7 V ±5% and -40 to 125 °C.

This release holds every analog block in transistors, the controller in SystemVerilog and the behavioural model. The
ring's bias node is driven by a low-impedance line, so the transistor runs hold no node of any block. The loop bench
ends every point with twelve reference cycles of the whole transistor deck, started at the charge zero that its in-
situ runs find, with clr released as the controller does and the transistor act latch judged. The model of record,
the model bench's, still runs on the block benches' figures, so its bandwidth, peaking and lock time are not yet
those of the transistor loop. The transconductor table is picked on the loop's own gain, which a bench of its own
measures on the whole transistor deck, and on that gain the least bandwidth at ss_hot stays a little under 4 MHz on
every table. The duty-cycle monitor, the doubled wire loads and the logic's flow follow.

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

Every figure names the run that made it and whether it comes from the transistor schematic, the split run, the model
or an estimate. Every transistor figure is taken with the fixed mismatch draw of its corner: one threshold offset
(delvtrand) a transistor, normal with the corner's vt_sigma (15 mV), drawn from the SHA-256 of vt_seed (1) and the
device's flattened name. A deck that names a device otherwise draws another sample for it. The split run (transistor
schematic with the ring and divider as fitted behavioural blocks for the settling, then twelve reference cycles of
the whole transistor deck) is described in the note on the split run. "CI" figures come from `.ci/run` on a clean
clone of this release with an empty HOME (`signoff run signoff/crobit.toml`, one run folder a point); "standalone"
runs are `python3 -m benches.<bench> --corner C`.

| row | limit | tt | ss_hot | ff_cold | source and run |
|---|---|---|---|---|---|
| lowest frequency of the bands (GHz) | ≤ 3.0 | 2.383 | 2.085 | 2.793 | transistor schematic, `tuning`, CI; with no mismatch band 0 at the low vtune limit (0.170 V) runs at 3.06 GHz at ff_cold, so the margin there rests on the draw (the bench's deck, standalone) |
| highest frequency of the bands (GHz) | ≥ 6.0 | 7.108 | 6.728 | 7.230 | same |
| least overlap of adjacent bands (%) | ≥ 5 | 10.1 | 8.2 | 10.6 | same |
| Kv on the band of 6.0 GHz (GHz/V) | ≤ 2.5 (plan, tt) | 2.32 | 2.76 | 1.91 | same, mean over the vtune range |
| ring's gain from its bias node, 6.0 GHz band (GHz/V) | near Kv (plan) | 53.3 | 37.5 | 69.9 | same |
| ring's drift at constant vtune, 10 to 60 ns (ppm/ns) | ≤ 1.5 (plan) | 0.21 | 0.15 | 0.40 | same |
| ring's offset just before the band search, from enable (ppm) |  | 12.1 | 12.0 | 23.1 | same |
| locked at N = 24 | 1 | 1 | 1 | 1 | split run, CI; act of the transistor latch low in every slice |
| locked at N = 12 | 1 | 1 | 1 | 1 | same |
| slice's trend over samples 1 to 5, N = 24 and 12 (ps a cycle) | within ±0.01 for a static error | 0.021, 0.075 | −0.294, 0.111 | 0.003, −0.015 | whole-deck slice from the in-situ charge zero, same runs |
| static phase error (ps) | ≤ 5 | not printed: trend over 0.01 at both N | not printed: trend over 0.01 at both N | 2.17 (N = 24); N = 12 not printed, trend −0.015 | same; printed only for a locked point whose trend is within 0.01 ps a cycle |
| charge zero and slice's mean of samples 1 to 5, N = 24 (ps) |  | −1.08, −1.24 | 1.69, −1.30 | −1.95, −2.17 | in-situ gain run and slice, same runs |
| charge zero and slice's mean of samples 1 to 5, N = 12 (ps) |  | 0.91, 0.65 | 6.86, 6.49 | −1.34, −2.22 | in-situ gain run and slice, same runs |
| settling run's static error and spread, N = 24 and 12 (ps) |  | 3.32, 0.66; 0.04, 0.57 | 0.46, 0.39; 8.36, 0.48 | 2.05, 0.10; 0.22, 0.00 | split run's settling (behavioural ring, divider, PFD and pump), magnitude, same runs |
| reference spur at N = 24 (dBc) | ≤ −32 | met | met | met | slice, five cycles ahead of the step, same runs; five cycles do not resolve the spur's level, so no figure is given |
| power at N = 24 (mW) | ≤ 13 | 3.14 | 2.79 | 3.53 | same, every analog block with the bias line's 2 mA output stage |
| slice decay a cycle, transistor, model of record and model in situ, N = 24 | above its fit error | 0.037 ± 0.011, 0.099, 0.067 | 0.297 ± 0.011, 0.069, 0.334 | 0.123 ± 0.046, 0.157, 0.051 | slice minus its twin (or its trend line), and the models' steps, same runs |
| model agreement, N = 24, model of record and in situ (%) | ≤ 20 | 19.4, 7.3 | **55.3**, 7.4 | 9.1, 31.2 | same; the model of record takes the block benches' figures, as the model bench |
| Kpd·Kcp and Kv in situ against the model's figures, N = 24 |  | 0.69, 1.03 | 0.76, 1.01 | 0.66, 1.08 | in-situ runs, same runs |
| sampler's pull against the loop's correction, N = 24 | ≤ 0.1 (plan) | 0.04 | 3.53 | −0.38 | same |
| capture reach, N = 24 and 12 (ppm) |  | 244, 357 | 277, 380 | 183, 298 | split run, from measured Kpd, end-to-end Kcp, Kv and linear range |
| preset error, N = 24 and 12 (ppm) | ≤ 90 | 65.7, 57.9 | 40.2, 9.2 | 20.3, 27.8 | preset runs of the whole deck, same runs |
| lock time over N = 12 to 24 (µs) | ≤ 3 | 2.78 | 3.48 | 2.71 | model, `model`, CI |
| closed-loop bandwidth (MHz) | 4 to 20 | 7.48 to 10.20 | 4.34 to 6.16 | 11.28 to 18.13 | same, on the block benches' gain |
| least bandwidth on the loop's own gain, N = 12 and each code's first band (MHz) | ≥ 4 (project's row) | | **3.72** | | transistor schematic, whole deck, `loop_gain`, standalone |
| bandwidth on the loop's own gain over every channel, previous table (MHz) | 4 to 20 | 7.40 to 9.62 | **3.54** to 4.77 | 12.02 to 17.96 | transistor schematic, whole deck, `loop_gain --channels 12 … 24`, standalone |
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

The slice starts the whole transistor deck at the in-situ charge zero, the sampling error at which the charge into
vtune over a cycle, leakage included, is zero with vtune forced where the ring runs on the channel (note on the
whole-deck slice). Its trend over samples 1 to 5 decides what it prints. Within 0.01 ps a cycle the loop sits at its
own equilibrium and the mean of those samples is the static error. Beyond it no static error is printed, and a twin
of the same deck without the step gives the step response as the difference of the two. In this CI only ff_cold,
N = 24 stayed within it (0.003 ps a cycle), so it printed the static error, 2.17 ps, and ran no twin; the twin ran
at the other five points, and their static errors stay in the pending list (`static_phase_error`). The loop does
not hold at the charge zero. At tt it rises from it by 0.021 (N = 24) and 0.075 ps a cycle (N = 12), and at
ss_hot, N = 12 by 0.111. At ff_cold, N = 12 it falls by 0.015 ps a cycle, and at ss_hot, N = 24, whose loop
corrects 0.30 of an error a cycle, by 0.29 ps a cycle, from
1.69 ps to about −1.3 ps. With vtune forced the window's
charge flows into a fixed voltage, while in lock the filter's resistor moves vtune during the window and the
sampler's pull follows the sampling phase, and neither enters the charge zero.

model_agreement is read on the model of record, the model bench's loop on the block benches' figures. Its step is
19.4 % (tt), 55.3 % (ss_hot) and 9.1 % (ff_cold) off the slice at N = 24 in this CI, so the row stays open
(`model_agreement`). The model on the in-situ figures (Kpd·Kcp, Kv and the sampler's kick measured on the whole deck
of the same point) is printed beside it as the check on those figures and follows the slice within 7.3 %, 7.4 % and
31.2 %. The model's bandwidth, peaking and lock time rest on block figures. The sampler's pull is small at tt (0.04)
but 3.5 times the loop's own correction at ss_hot, N = 24 (`sampler_pull`).

`python3 -m benches.loop_gain --corner C` measures the bandwidth that the transistor loop itself has. It runs the
controller's band search on the whole deck at vmid, and at N = 12 and on the first band of each code of the table
it presets the whole deck on the channel and reads Kpd·Kcp and Kv as the in-situ runs do (note on the bandwidth on
the loop's own gain). At ss_hot the model's Kpd·Kcp stands 1.18 to 1.39 times above the loop's own at every
channel, so the table picked on the model left the loop's own bandwidth at 3.54 MHz there. The table is now picked
on the loop's own gain at every channel and corner (`python3 -m crobit.gm_table`), with the model's rows as bounds:
code 5 on bands 0 to 17, 4 on 18 to 26 and 3 on 27 to 31. The bench reads 3.72 MHz at ss_hot on it
(`bandwidth_low_loop_gain`). No code table reaches 4 MHz there. At one code the loop's bandwidth on one band
spreads by up to 4.5 times between ss_hot and ff_cold, and a code step moves it by 16 to 35 %, so such a band
cannot sit inside 4 to 20 MHz at both corners.

Why the block bench reads more gain than the loop is traced by `python3 -m benches.gain_ladder POINT`, which reruns
the block bench on a finished loop point with one change a step (note on the loop gain in situ; transistor
schematic, on this CI's points at N = 24). The largest cause is the amplitude: the block bench reads the gain over
±0.8 ps of a 25 ps ramp, the in-situ runs over ±3 ps of the ring's waveform, and from the one to the other the
block figure falls by 13 to 22 %. The loop deck's own draws take another 19 % off at ff_cold. With the ring's
waveform, ±3 ps, the loop's draws and alternating offsets, the loop's own Kpd·Kcp is 0.89 (tt), 0.86 (ss_hot) and
0.99 (ff_cold) of the block figure, against 0.69, 0.76 and 0.66 before. Driven by the transistor ring itself (the
ring bench's deck with the transconductor on vtune, windows at the in-situ placements), the block run reads 0.469,
0.320 and 0.794 µA/rad, and the loop's own figure is 0.94, 0.93 and 0.91 of it, within a tenth at every corner, for
114 to 136 CPU s a corner. The model bench does not use it yet.

The settling run lasts three times the model's count of cycles to lock, at most 240 cycles, because the transistor
loop's integral tail runs at about 0.7 of the model's gain. The split deck's fitted ring bounds the time step to
3 ps only around the reference edges and through the track windows, with a 30 ps limit between them, which cut a
settling cycle's CPU to about a third with the sampled errors within 0.01 ps of the 3 ps run (note on the loop
bench's run time). With the cap at 240, tt, N = 12 runs 179 cycles and locks (note on the split run).

`make lock`, the whole transistor deck at tt and N = 24 from a fifth of a period, was run once on this release's
bench before the bias rows were lumped (commit 86ab4f5, unlumped bias, 3 ps limit), to its cap of 149 cycles.
It prints locked = 1. clr is held high until half a cycle after the first reference edge, which falls on the
divider's first edge, and the transistor act latch stayed low. The sampled error fell from 32.5 ps through zero
at about cycle 50, undershot to −7.7 ps at cycle 70 and came back on the integral tail to −4.68 ps at cycle 149,
still rising 0.034 ps a cycle over the last 16 cycles, with no cycle slip and a spread of 0.52 ps. So the run did
not reach its own settled end (a trend within 0.01 ps a cycle) within the cap, and its −4.9 ps (mean of the last
16 cycles) is not a settled static error. The slice of the same point starts at the in-situ charge zero (−1.10 ps)
and rises from it, and the split run's settling ended at −3.31 ps. The run took 5525 s of ngspice CPU (4843 s of
it the whole deck) and 1 h 41 min of wall time on a machine loaded by five to sixteen processes.

![make lock at tt, N = 24: the whole transistor deck from a fifth of a period](doc/plots/lock_whole_tt.png)

The figure below is drawn from the record (loop.json) of a standalone split run at tt and N = 24 on an earlier
release's bench and cells.

![Split run at tt, N = 24: settling run and whole-deck slice](doc/plots/lock_tt.png)

The tuning curves come from `python3 -m benches.tuning --corner tt --plot doc/plots/tuning_tt.png` on the
transistor schematic of the ring before the bias filter landed and before the plate resistors were lowered; the
table's tt column holds the present figures.

![Tuning curves at tt](doc/plots/tuning_tt.png)

Figures not yet met or parts not yet built stand in `signoff/pending` with their reasons, and CI prints that list.
`.ci/run` ran whole on a clean clone with an empty HOME on commit 2b72104 (the code of this release; the commits
after it change only the docs and the pending list), on a machine with 8 cores and no other load but the gain
ladder's runs (above) during the faults' stage. It took 3126 s (52.1 minutes) of wall time: 2024 s for the
specification rows and 1073 s for the three planted faults, each of which failed its row (the faults' stage starts
only when every row has run). Its verdict was SIGNOFF OPEN: everything that failed is listed in `signoff/pending`.
Every figure that CI printed, but the CPU, came out as in the CI run before it on commit 7696ac9, whose benches are
the same; that run took 57.6 minutes and 3 to 24 % more CPU a bench on the same kind of machine, so the CPU of a
bench varies by that much from run to run here. CI's wall time is over the 45 minutes planned and its CPU over the
14,400 s planned for every configuration and fault (pending `loop_cost`, `tuning_cost` and `model`).

After a refactor of the end-to-end benches that leaves every deck as it was (one helper for their cells and
draws), `.ci/run` ran again whole on a clean clone on commit bdfd6bc (the commits after it change only the docs and
the pending list): 3002 s (50.0 minutes), 2048 s for the rows and 926 s for the faults, SIGNOFF OPEN, each fault
caught, and every printed figure but the CPU as in the run on commit 2b72104 (loop points 1378 to 1942 CPU s).

CPU of each bench in that run, ngspice's own for the loop and tuning benches (cpu.txt of every run, failed ones
included), every process's for the model and logic benches:

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop, N = 24 (ngspice s) | 1708 | 1950 | 1357 |
| loop, N = 12 (ngspice s) | 1305 | 1657 | 1600 |
| tuning (ngspice s) | 638 (sweep 230, start run 277, drift 78) | 561 (191, 252, 72) | 656 (217, 303, 83) |
| model (s) | 688 (step part 294) | 662 (277) | 728 (303) |
| logic (s, once, no corner) | 242 | | |
| planted faults (s) | ring fault 1857 (tuning at three corners), transconductor fault 2022 (model at three corners), logic fault 233 | | |

The rows took about 13,750 CPU s and the faults about 4,100, so about 17,900 in all. Every loop point is within the
1800 s allowed but ss_hot, N = 24, and every one is over the 1200 s planned (the stages of each point are in the
note on the loop bench's run time). The first whole-deck run of a point failed its operating point at 1 TΩ at
ss_hot and ff_cold and ran at 10 GΩ, which cost 60 to 155 s a point in the last two CI runs. The tuning bench is within its 600 s at ss_hot
only; its start run alone (a ring started from the disabled state, 129 ns at 2 ps) costs more than its 64-point
sweep. The model's step part is within its 300 s at tt and ss_hot and 3 s over at ff_cold, and the transconductor
fault reruns the whole model bench, because the locked limits read bandwidth and peaking from it.

The CPU of one deck depends on how many processes share the cores. The same 2.5 ns whole-deck run took 20.0 to
28.8 CPU s alone (three runs), 24.6 s with four copies at once, 26.3 and 27.6 s with eight, 29.5 s with twelve and
29.9 and 31.9 s with sixteen on this machine. signoff starts eight commands at once and the benches run up to four
ngspice processes side by side, so the machine ran 11 to 16 processes in the first half of CI, which costs about a
seventh more CPU than eight would.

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
| `make loop_gain` | the closed-loop bandwidth on the loop's own gain at one corner, from whole-deck runs at N = 12 and the first band of each transconductor code |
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
| benches/ | the sign-off benches (tuning, loop, loop_gain, model, logic) |
| crobit/ | Python: gm/ID tables and picks, block benches, measurements, loop equations, figure of merit, mismatch draw, deck runner, jitter estimate |
| model/ | behavioural blocks (Verilog-A ring and divider, helper, transconductor and sampler) and the controller's d_cosim wrapper |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and plots |
| tests/ | unit tests, with test inputs in tests/cases/ and planted faults in tests/faults/ |
