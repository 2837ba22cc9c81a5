# Loop bench: run time of the transistor loop

The whole deck (crobit_top with every block, the PFD's kit flip-flops and the bench's kit inverters) places 752
BSIM-CMG devices. A Newton iteration costs about 4.7 µs a device and ngspice takes about 3.3 a time point, so a
time point costs about 15 ms, and at the 3 ps limit (55 points a cycle at 6 GHz) a simulated ns about 7 to 8 CPU s.
Earlier figures, runs and tables of this note are in git log.

## Design

- **Split run.** The behavioural loop needs about 360 ns to settle within 1 ps at tt, 60 to 70 minutes a point on
  the whole deck. The bench settles on the split deck (behavioural ring, divider, PFD and pump around the
  transistor sampler, transconductor, filter and bias; note on the split run) and runs the whole deck only for presets, in-situ runs, slice and
  twin. `make lock` runs the whole deck from a fifth of a period.
- **Step bound of the split deck.** The fitted ring bounds the step to 3 ps at the start, from 0.03 ns before to
  0.25 ns after each reference edge and through each track window, and to 30 ps between (`$bound_step` in
  crobit_ring_va). A settling run at tt, N = 12 took 105 s against 299 s at 3 ps throughout, its sampled errors
  within 0.009 ps; 60 ps between moved them by 0.15 ps. A larger limit on the whole deck stopped with a time step
  too small at the kit inverters' edges.
- **Lumped bias.** Every deck of a point places the bias's static rows as one instance each with a draw solved to
  give the row form's currents (note on the bias's mismatch), the transconductor decks too.
- **Runs side by side.** The band search, tuning curve, linear range and end-to-end gain; the in-situ runs with the
  leakage run; the slice with its twin. Each run's CPU comes from its own process (cpu.txt).

## Failure: the 1.5 ps fallback at ff_cold

**Cause.** At ff_cold a whole-deck run at 3 ps stopped with the step collapsed where div falls (preset1 at N = 24
stopped at 7.3787 ns; 64.7 s, then 227.6 s for the rerun at 1.5 ps), and every later run of the point kept the
fallen limit. The kit's BSIM-CMG iteration goes to nan on the first 3 ps try across the edge, and the OSDI devices
retry from that iterate, so no step cut recovers. KLU, Gear, dropped nodesets and other reference delays did not
help; trtol = 1 and a breakpoint 1 ps ahead of the edge did, and the 1.5 ps limit itself moved the ring by about
480 ppm against the 3 ps run, five times the preset tolerance.

**Fix.** Two Verilog-A probes with no contribution, compiled with OpenVAF and loaded ahead of the netlist, bound the
step to 1 ps where the failures were:

| probe | bounds the step while | found on |
|---|---|---|
| crobit_div_probe | the divider's clock is between 0.2 and 0.8 of the supply, or rising with the stretch node high, with div high | preset1, ff_cold, N = 24; preset2, ff_cold, N = 12 |
| crobit_ref_probe | the reference's first or last stage is between 5 % and 95 % of the supply with div above a tenth | insitu_gain, ff_cold, N = 12 (stopped at 11.0826 ns) |

| deck | before | with the probes | what moved |
|---|---|---|---|
| ff_cold, N = 24, preset1 | stop at 7.3787 ns, then 227.6 s at 1.5 ps | 131.6 s at 3 ps | preset 26.5 ppm off, where the 1.5 ps rerun read 505 ppm |
| ff_cold, N = 12, preset2 | stop at 3.3625 ns, then 217.6 s at 1.5 ps | 110.5 s at 3 ps | |
| ff_cold, N = 12, insitu_gain | stop at 11.0826 ns, then 206.5 s at 1.5 ps | 117.7 s at 3 ps | ph1 crossings up to 1.73 ps before the 1.5 ps run's over 17 ns |
| tt, N = 24, preset1 | runs through at 3 ps | runs through at 3 ps | ph1 crossings by at most 0.089 ps (divider probe); the reference probe bounded no step |

A first probe that bounded the step from the rise of qr, a ring cycle ahead of the edge, moved the later crossings
of ph1 at tt by up to 0.45 ps, because the transistor ring's period depends on the step, so the bound is held to
the edges. The rerun at 1.5 ps stays as a safety net; no run of this release's CI used it.

## Transconductor decks

The loop bench's transconductor decks place the lumped rows of the ring's decks. At ss_hot, N = 24, band 30,
code 3 (standalone runs):

| deck | rows | lumped | figure, rows | figure, lumped |
|---|---|---|---|---|
| end-to-end gain, 24.7 ns | 46.2 s | 22.3 s | Kpd·Kcp 0.3909042 µA/rad | 0.3909106 µA/rad |
| pulse delay, 12.7 ns | 19.0 s | 12.5 s | | |
| linear range, 64.7 ns | 106.8 s | 60.9 s | 0.2898927 V | 0.2898838 V |

## The preset at ss_hot, N = 24

It needs three sampled runs. The first, at the vtune where the free-running whole deck meets the channel
(0.3567 V), reads the ring 1438 ppm fast, because the sampler pulls it. The step on the ring deck's Kv
(614 ppm/mV) leaves 341 ppm, so the whole deck's slope under sampling is 468 ppm/mV, and the secant step leaves
−40 ppm. No slope at hand before the first sampled run brings it within 90 ppm in two (the band search's free runs
give 561 ppm/mV, which would leave about 240 ppm).

## Tried and not kept

| change | result |
|---|---|
| a failed first operating point tried again from the deck's free operating point as nodeset | at ss_hot, N = 24 it converged at 1 TΩ and moved figures by the shunt (step_error_pct 57.43 to 57.26 %); in CI the free operating point itself failed at ss_hot, N = 12 (42.2 and 48.4 s) and the stage took 586 s against 430 s |
| a snapshot of the slice at the step (`snsave`) to start the twin | resuming moved ph1's crossings by up to 0.059 ps; `snload` in a new process stopped with a segmentation fault on the OSDI deck |

## CPU of a point

ngspice CPU in seconds of each loop point in this release's CI (`.ci/run` on a clean clone, commit 2b72104, on a
machine with no other load), from the bench's `ngspice_cpu_*` lines, failed runs included. Other is the block
runs, the model's settling run, the model steps and the leakage run. The CI run before it, on benches that are the
same, printed every other figure alike and took 10 to 17 % more CPU a point. The machine ran 11 to 16 processes on
8 cores in the first half of the run (eight signoff commands, each with up to four runs side by side); the same
2.5 ns whole-deck run took 26.3 to 27.6 CPU s with eight copies at once and 29.9 to 31.9 s with sixteen.

| point | settling cycles | tuning runs | presets | settling | in-situ | slice and twin | other | all |
|---|---|---|---|---|---|---|---|---|
| tt, N = 24 | 149 | 225 | 248 | 236 | 284 | 632 | 84 | 1708 |
| ss_hot, N = 24 | 164 | 273 | 373 | 225 | 313 | 646 | 121 | 1950 |
| ff_cold, N = 24 | 146 | 304 | 156 | 213 | 281 | 330 | 74 | 1357 |
| tt, N = 12 | 179 | 208 | 134 | 240 | 114 | 539 | 71 | 1305 |
| ss_hot, N = 12 | 239 | 326 | 242 | 313 | 108 | 599 | 68 | 1657 |
| ff_cold, N = 12 | 240 | 268 | 237 | 311 | 115 | 599 | 70 | 1600 |

Against the CI of the release before (1542 s at tt, N = 12 to 3226 s at ff_cold, N = 24) the probes keep every
whole-deck run at ff_cold at 3 ps, and the transconductor decks take the lumped rows. Every point is still over the
1200 s planned, and ss_hot, N = 24 over the 1800 s allowed (pending `loop_cost`). What a point spends beyond its
runs, in both CI runs:

- The first whole-deck run of a point (a free run of the band search) has no earlier run to start from. At ss_hot
  and ff_cold its operating point failed at 1 TΩ with both kicks, and at ss_hot, N = 12 at 10 GΩ with the first
  kick as well, before a start converged: 60 to 155 s a point in the last two CI runs (tune stage). In a failed start ngspice tries
  dynamic and true gmin stepping, source stepping (about 7.5 s of a 38.4 s failure at ff_cold, N = 12) and the
  transient operating point, and names the internal node t of the widest devices (the ring's pull-up, 384 fins, and
  the bias's charge dummy, 80 fins) as singular. Not traced further.
- The twin ran at five points, where the slice's trend lay beyond 0.01 ps a cycle (about 300 s each).
- ss_hot, N = 24 needs three sampled preset runs (above), 373 s.
- At ss_hot, N = 24 the leakage run ran twice, its first try failing (about 37 s a try).
