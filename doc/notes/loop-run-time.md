# Loop bench: run time of the transistor loop

The closed loop on transistors places 752 BSIM-CMG devices (crobit_top with every block, the kit flip-flops of the
PFD and the kit inverters of the bench). Each device costs about 4.7 µs per Newton iteration, and ngspice takes
about 3.3 iterations per time point, so one time point of the whole deck costs about 15 ms.

## Split run

The behavioural loop settles to within 1 ps about 360 ns after a phase error of 0.225 of a period at tt, because
the zero near 0.8 MHz leaves a slow tail of about a tenth of the step. At a 2 to 3 ps step the whole deck would take
60 to 70 minutes a point for that, and the first release, which ran the whole deck for 200 to 240 ns, locked at no
point. The loop bench therefore settles on the split deck (note on the split run) and runs the whole deck only for
the slice, its twin and the in-situ runs. `make lock` runs the whole deck from a fifth of a period. The whole-deck
runs use a 3 ps limit, 55 points a cycle at 6 GHz, and the presets are measured at the same limit.

Leaving blocks out of a 22 ns split deck at tt (scratch decks, not kept) gave 217 s with every block, 147 s without
the PFD, 143 s without the pump and 78 s without both, so the settling run takes the model's PFD and pump.

## Step bound of the split deck

A larger limit on the whole split deck gave no gain. At 6 ps and 10 ps the transient stopped with a time step too
small on the kit inverters, at the reference and divider-reset edges. With a tighter gmin, abstol and chgtol it ran
at 10 ps, but took 163 s against 184 s for 20 ns. KLU was slower than the default solver.

The split deck's fitted ring therefore bounds the step itself (`$bound_step` in crobit_ring_va): 3 ps from the
start until 0.25 ns past the first reference edge, from 0.03 ns before to 0.25 ns after every edge of the
reference, and through every track window, with a 30 ps limit between them. Between those windows only the ring's
phase, vtune and the bias move. Scratch runs of the settling decks of the previous CI, 41 cycles from the same
start:

| point | step | CPU | largest change of a sampled error |
|---|---|---|---|
| tt, N = 12 | 3 ps throughout | 299 s | |
| tt, N = 12 | bounded, 30 ps between | 105 s | 0.009 ps |
| tt, N = 12 | bounded, 60 ps between | 100 s | 0.15 ps |
| tt, N = 12 | bounded at the rising edges only | stopped at 8.11 ns (time step too small) | |
| tt, N = 12 | bounded at the start and in the windows only | stopped at 6.14 ns (time step too small) | |
| ff_cold, N = 24 | 3 ps throughout | 303 s | |
| ff_cold, N = 24 | bounded, 30 ps between | 113 s | 0.18 ps at one sample, 0.03 ps after it |

The one sample at ff_cold that moved by 0.18 ps is read from a track pulse whose falling edge was interpolated
across a different pair of time points, so its size is that of the 3 ps grid itself. The settling run and its
calibration run take this bound. The whole-deck runs keep the 3 ps limit, because the transistor ring runs through
every step.

## The 1.5 ps fallback at ff_cold

Without a step bound at the divider, the whole-deck runs at ff_cold after the first preset fell back to a 1.5 ps
limit, which doubled their CPU. Only one run has to fail for that, because every later run of the point starts from the preset's Start and keeps its
limit. We reran the failing preset of a standalone `python3 -m benches.loop --corner ff_cold --ndiv 24` (preset1:
band 27, vtune 0.4452 V forced, reference delay 3.848 ns, 10 GΩ shunt, stop 16.15 ns) by hand in scratch
folders. At 3 ps it stops at 7.3787 ns after 64.7 s, and the bench's rerun at 1.5 ps took 227.6 s.

The fixed instant is the divider's output edge, not the reference. At N = 24 the divider's period is the reference
period, and its output edges fall at 3.379, 7.379 and 11.379 ns, counted from the reset release and so the same
whatever the reference delay. At the last accepted point the retiming flops of crobit_mmd (qr, qs) are switching and
div has overshot to 0.787 V before its falling edge. The 3 ps step across that edge fails, and so does every shorter
retry. The reported step of 3.75e-24 s is the least step (1e-11 of the limit) divided by 8, so the try at the least
step failed as well. After the failure `show` reads nan for the drain current of every BSIM-CMG device. The Newton
iteration of that step diverges to nan, and the OSDI devices start each retry from the last iterate, not from a
predicted one, so no step cut recovers. The node that ngspice names is only the first node of the matrix: the kit
inverter's drain at the head of the deck, or the level net once that inverter is replaced by a source. That is why the
level nets' capacitance made no difference.

| change to the failing deck, 3 ps limit | result |
|---|---|
| none | stops at 7.3787 ns |
| no .nodeset lines | stops at 7.3787 ns |
| KLU in place of the default solver | stops at 7.3787 ns |
| Gear integration in place of trapezoidal | stops at 3.3832 ns, the first divider edge |
| trtol = 1 in place of 7, run to 8 ns | runs through in 122.8 s |
| a breakpoint source at 7.3797 ns, 1 ps before the edge, run to 8 ns | runs through in 76.6 s |
| reference delay 3.500 ns or 3.848 ns + 0.1 ps | stops at 7.3785 ns or 7.3788 ns |
| reference delay 4.000 ns (the first preset's), run to 8 ns | runs through |
| PFD's div input tied low | stops at 3.3785 ns, the first divider edge |
| PFD's ref input tied low | stops at 7.3787 ns |

The reference delay enters only through the phase of the 3 ps grid at the divider edge, which is set after the
reference's falling-edge breakpoint, and three delays of four failed. The first preset stops at 4.3 ns, after one
divider edge, which the grid from t = 0 crosses. A lighter div net (PFD disconnected) fails at that first edge as
well. The PFD's flip-flops are not the cause.

The device whose evaluation first returns nan is not identified. ngspice 45 reports neither the instance nor the
iterate, and with `set ngdebug` it names only the first node again. The breakpoint run shows that the failure is the
size of the first try across the edge: after a breakpoint ngspice cuts the integration order and starts with a short
step, and from there the Newton iteration converges. A tighter trtol also shrinks the step at the edge, but it costs
more than the 1.5 ps limit (the run to 8 ns at reference delay 4 ns took 69.7 s at trtol 7, and the 1.5 ps rerun about
113 s for the same span, pro rata) and moves the figures at every corner.

The whole preset1 deck with such a breakpoint 1 ps ahead of each of its three divider edges ran through at 3 ps in
131.2 s, against 227.6 s for its rerun at 1.5 ps. Its first sample agrees with that of the failed run within 0.001 ps.
Its drift reads the ring 25 ppm fast, where the rerun at 1.5 ps read 505 ppm. The step limit alone therefore moves the
whole deck's ring by about 480 ppm at ff_cold, N = 24, which is over five times the preset tolerance, so a point that
fell back is preset and measured on a ring that differs by that much from the one the other points run at 3 ps. In the
deck that runs through at a reference delay of 4 ns, the same breakpoint moves the later rising crossings of ph1 by up
to 0.08 ps with alternating sign, which is the interpolation noise of the 3 ps grid.

### Divider probe

A breakpoint needs the edge's time before the run, which only the preset's ring crossings give, so we let the deck
find the edge itself. Every deck around the transistor crobit_top holds a Verilog-A probe (crobit_div_probe), compiled
with OpenVAF and loaded by `pre_osdi` ahead of the netlist. It senses three nodes of crobit_mmd and bounds the step to
1 ps while all three conditions hold:

| node | condition | reason |
|---|---|---|
| ck | above 0.2 vdd | the clock edge has started |
| x of the stretch flop (Xst) | above vdd/2 | qs will rise on this edge |
| div | above 0.1 vdd | div has not fallen yet |

The probe has no contribution, so it draws no current and loads no node. x is high on a rising clock with div high
only on the edge that takes div low. On the edge before it, which raises qr, x is still low from the cycle before, so
the bound covers only the clock edge and the fall of div, about 25 time points a divider edge. The bench's rerun at
1.5 ps stays as a safety net.

A first probe bounded the step from the rise of qr, one ring cycle (167 ps) ahead of the edge. At tt it moved the
later crossings of ph1 by up to 0.45 ps with a steady trend (the ring ran 27 ppm fast), because the transistor ring's
period depends on the step, so we narrowed the bound to the clock edge.

We compared decks of the preset's form (transconductor code from the controller's table, VR and VS started at vdd/2)
with and without the probe, one run each, started side by side on a shared machine:

| deck | probe | result | ngspice CPU | rows | ph1 rising crossings against no probe |
|---|---|---|---|---|---|
| tt, band 28, vtune 0.431711 V, reference at 4 ns, 16.3 ns | none | runs through | 118.3 s | 5492 | |
| | qr window | runs through | 126.1 s | 5961 | up to 0.45 ps, mean -0.20 ps |
| | clock edge | runs through | 135.8 s | 5599 | up to 0.089 ps, mean 0.035 ps |
| ff_cold, band 27, vtune 0.4452 V, reference at 3.848 ns, 8 ns | none | runs through | 67.0 s | 2700 | |
| | qr window | runs through | 80.4 s | 2932 | up to 0.13 ps, mean -0.05 ps |
| | clock edge | runs through | 74.9 s | 2740 | up to 0.022 ps, mean 0.008 ps |

The falling sampler pulse moved by under 0.002 ps in every run with the clock-edge probe. div itself falls 0.5 to
0.75 ps earlier, because its edge is resolved at 1 ps where it was interpolated across 3 ps. The CPU of these runs
is not a clean figure, because other benches ran on the machine. The rows, which count the accepted time points,
rise by 2 % at tt. Note that the ff_cold deck of this table ran through without the probe too: it starts the sampler
from vdd/2 and without the preset's nodeset, so it is not the failing deck of the bench.

We ran a standalone `python3 -m benches.loop --corner ff_cold --ndiv 24` with the probe (three ngspice runs at
most side by side). Its preset1 is the failing deck above (band 27, vtune 0.4452 V forced, reference delay
3.848 ns, stop 16.15 ns). It ran through at 3 ps in one run, and every whole-deck run of the point kept the 3 ps
limit:

| run | limit | ngspice CPU | before the probe |
|---|---|---|---|
| preset0 | 3 ps | 46.1 s | |
| preset1 | 3 ps | 131.6 s | 64.7 s to the stop at 7.3787 ns, then 227.6 s at 1.5 ps |
| insitu_kv_low, insitu_kv_high | 3 ps | 29.4 s, 27.1 s | |
| insitu_gain, insitu_kick | 3 ps | 132.7 s, 154.0 s | |
| slice | 3 ps | 345.1 s | |
| leak | 3 ps | 34.8 s | |

The point took 1557 ngspice CPU s (tuning runs 381, presets 177, settling 222, in-situ 343, slice 345, other 89 s),
against 3226 s in this release's CI on a loaded machine (table below). The preset read the ring 26.5 ppm off after
preset1, where the rerun at 1.5 ps had read 505 ppm. The slice's trend was 0.005 ps a cycle, so no twin ran, and
the point locked with a static error of 2.18 ps.

In CI the probe kept every whole-deck run at N = 24 and at ff_cold, N = 24 at 3 ps, but at ff_cold, N = 12 preset2
stopped at 3.3625 ns and preset2, preset3, insitu_gain and the slice fell back to 1.5 ps. There the step failed on
the rising clock edge that raises qr, with x still low and div high, which the first condition leaves alone. The
probe therefore also bounds the step through every clock transition (ck between 0.2 and 0.8 of the supply) while div
is high. Scratch runs of CI's own decks, one run each:

| deck | probe | result | ngspice CPU | rows |
|---|---|---|---|---|
| ff_cold, N = 12, preset2, 16.0 ns | falling edge only, 3 ps | stops at 3.3625 ns | 32.6 s | |
| | falling edge only, 1.5 ps (CI's rerun) | runs through | 217.6 s | 10781 |
| | every clock transition with div high, 3 ps | runs through | 110.5 s | 5562 |
| tt, N = 24, preset1, 16.3 ns | falling edge only, 3 ps | runs through | 110.2 s | 5593 |
| | every clock transition with div high, 3 ps | runs through | 113.9 s | 5670 |

At tt the wider bound moved the rising crossings of ph1 by at most 0.053 ps (mean 0.021 ps) and the sampler's
falling edges by under 0.003 ps. At ff_cold, N = 12 the ring read 3.000118 GHz at 3 ps against 3.000436 GHz at 1.5 ps
over the same span, 106 ppm apart.

### Reference probe

In the next two CI runs every whole-deck run kept 3 ps but one, the in-situ gain run at ff_cold, N = 12, which fell
back to 1.5 ps both times (84 s to the stop and 207 s at 1.5 ps in the second). Its deck, rerun by hand at 3 ps
with the divider's output, clock and stretch node and the reference saved, stopped at 11.0826 ns with the step
collapsed. At the last accepted point the reference source was halfway up its 20 ps ramp (0.50 of 0.735 V), the
reference behind the two kit inverters had not moved yet, and div and the divider's clock were high and still: the
step failed where the reference's edge meets the PFD with div high, so its flops reset, and the divider probe's
conditions do not hold there. A second probe (crobit_ref_probe) senses the reference's first stage (ref_a), its
last stage (ref) and div, and bounds the step to 1 ps while either stage lies between 5 % and 95 % of the supply and
div is above a tenth of it.

| deck | probes | result | ngspice CPU | rows |
|---|---|---|---|---|
| ff_cold, N = 12, insitu_gain, 17.3 ns | divider, 3 ps | stops at 11.0826 ns | 104.3 s | 3822 |
| | divider, 1.5 ps (CI's rerun) | runs through | 206.5 s | 11678 |
| | divider and reference, 3 ps | runs through | 117.7 s | 6062 |
| tt, N = 24, preset1 of the same CI, 16.3 ns | divider, 3 ps | runs through | 138.0 s | 5669 |
| | divider and reference, 3 ps | runs through | 145.6 s | 5669 |

At tt the reference probe bounded no step (the same accepted points, and every crossing of ph1 and sampler edge the
same), and the CPU differs by the load of the machine. At ff_cold, N = 12 the crossings of ph1 at 3 ps with both
probes lie up to 1.73 ps (mean 0.85 ps) before those of the 1.5 ps rerun over 17 ns, the step-dependence of the
ring's period noted above, and the run now has the step limit of every other run of its point, from which the slice
starts at the charge zero that it gives.

## Transconductor decks, failed operating points and runs side by side

A standalone ss_hot, N = 24 point of the previous release (`python3 -m benches.loop --corner ss_hot --ndiv 24`,
beside other runs) took 1992 ngspice CPU s against 1863 s in CI, with every printed figure as in CI. Its stage
"tune" (band search, tuning curve, three whole-deck free runs, the transconductor's end-to-end gain with its pulse
delay, and the linear range) took 349 s, 68 s of it in two failed operating points of the first free run.

The transconductor decks of the point (end-to-end gain, pulse delay, linear range) placed the bias's 183 devices in
row form, as block benches. They now place the lumped rows that the ring's decks of the same point take (solved
once a point at path xbias), and start the bias at the row form's levels. At ss_hot, N = 24, band 30, code 3:

| deck | rows (s) | lumped (s) | figure, rows | figure, lumped |
|---|---|---|---|---|
| end-to-end gain, 24.7 ns | 46.2 | 22.3 | Kpd·Kcp 0.3909042 µA/rad, sampler gain 1.3668301 | 0.3909106 µA/rad, 1.3668301 |
| pulse delay, 12.7 ns | 19.0 | 12.5 | | |
| linear range, 64.7 ns | 106.8 | 60.9 | 0.2898927 V | 0.2898838 V |

The lumped run took the ring's slope as printed to five digits (20.121 V/ns against 20.1208), so the end-to-end gain
differs by 16 ppm, and the linear range, which takes no slope, by 31 ppm.

The linear range needs only the band's transconductor code, so it runs beside the tuning of the band, and the
leakage run with the loops open needs only the settling run's end, so it runs beside the in-situ runs, its CPU
kept apart from theirs. Both shorten a point's wall time and leave its CPU.

The preset at ss_hot, N = 24 needs three sampled runs (read again from the runs' waveforms). The first, at the
vtune where the free-running whole deck meets the channel (0.3567 V), reads the ring 1438 ppm fast, because the
sampler pulls it (3.6 times the loop's own correction there). The step on the ring deck's Kv (3.68 GHz/V, 614 ppm/mV)
to 0.3544 V leaves 341 ppm, so the whole deck's slope under sampling is 468 ppm/mV, and the secant step leaves
−40 ppm. The free runs of the band search give 561 ppm/mV over their last 1.55 mV, which would leave about 240 ppm
after the first step, so no slope at hand before the first sampled run brings the preset within its 90 ppm in two.

### Tried and not kept

- A failed operating point tried again from the deck's own operating point without its `.ic` lines. The first
  whole-deck run of a point has no earlier run whose operating point it can take. At ss_hot, N = 24 its operating
  point failed at 1 TΩ with both kicks (31.9 and 36.0 s) and converged at 10 GΩ (22.0 s with the transient), and
  every later run of the point then ran at 10 GΩ. A hand run of the same deck at 1 TΩ without its `.ic` lines
  converged in 6.7 s, and with that operating point as the nodeset the deck with its `.ic` lines converged in
  6.3 s. In the bench, a run without a start whose operating point failed was tried once more at the same start
  with that nodeset. At ss_hot, N = 24 the first run then took 22.0 s to fail, 8.3 s for the free operating point
  and 23.3 s at 1 TΩ, the point kept 1 TΩ, and its figures moved by the shunt (step_error_pct 57.43 to 57.26 %,
  charge zero 1.71 to 1.78 ps, vtune_leak_na 9.33 to 11.90). But in a CI run that was stopped early, the free
  operating point itself failed at ss_hot, N = 12 at 1 TΩ with both kicks (42.2 and 48.4 s), a third took 31.3 s
  at 10 GΩ, and the stage took 586 s against 430 s in the CI before, so the change was taken out.
- A snapshot of the slice at the step, to start its twin from it. ngspice 45 has `snsave` and `snload`. Stopping the
  tt, N = 24 slice at 6 ns with `stop when`, saving, and resuming in the same process moved the crossings of ph1
  after 6 ns by up to 0.059 ps against the uninterrupted run, and `snload` in a new process stopped with a
  segmentation fault on the deck with BSIM-CMG and the divider probe loaded through OSDI.

## CPU of a point

ngspice CPU in seconds of each loop point in this release's CI (`.ci/run` on a clean clone, on a machine with no
other load), from the bench's `ngspice_cpu_*` lines, failed runs included. Other is the block runs, the model's
settling run, the model steps and the leakage run. The machine ran 11 to 16 processes on 8 cores in the first half
of the run (eight signoff commands, each with up to four runs side by side); the same 2.5 ns whole-deck run took
26.3 to 27.6 CPU s with eight copies at once and 29.9 to 31.9 s with sixteen.

| point | settling cycles | tuning runs | presets | settling | in-situ | slice and twin | other | all |
|---|---|---|---|---|---|---|---|---|
| tt, N = 24 | 149 | 268 | 318 | 234 | 332 | 715 | 93 | 1961 |
| ss_hot, N = 24 | 164 | 332 | 436 | 240 | 298 | 749 | 128 | 2182 |
| ff_cold, N = 24 | 146 | 318 | 183 | 214 | 323 | 395 | 79 | 1511 |
| tt, N = 12 | 179 | 244 | 178 | 257 | 130 | 631 | 80 | 1521 |
| ss_hot, N = 12 | 239 | 402 | 274 | 334 | 106 | 643 | 69 | 1828 |
| ff_cold, N = 12 | 240 | 337 | 267 | 344 | 122 | 667 | 74 | 1810 |

Against the CI of the release before (1542 s at tt, N = 12 to 3226 s at ff_cold, N = 24) the probes keep every
whole-deck run at ff_cold at 3 ps, and the transconductor decks take the lumped rows. Every point is still over the
1200 s planned, and four are over the 1800 s allowed (pending `loop_cost`). What a point spends beyond its runs:

- The first whole-deck run of a point (a free run of the band search) has no earlier run to start from. At ss_hot
  and ff_cold its operating point failed at 1 TΩ with both kicks, and at ss_hot, N = 12 at 10 GΩ with the first
  kick as well, before a start converged: 75 to 155 s a point (tune stage). In a failed start ngspice tries
  dynamic and true gmin stepping, source stepping (about 7.5 s of a 38.4 s failure at ff_cold, N = 12) and the
  transient operating point, and names the internal node t of the widest devices (the ring's pull-up, 384 fins, and
  the bias's charge dummy, 80 fins) as singular. Not traced further.
- The twin ran at five points, where the slice's trend lay beyond 0.01 ps a cycle (about 300 s each).
- ss_hot, N = 24 needs three sampled preset runs (above), 436 s.
- At ss_hot, N = 24 the leakage run ran twice, its first try failing (75 s against about 30 s elsewhere).
