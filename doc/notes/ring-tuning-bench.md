# Ring: tuning bench

The tuning bench runs every band code at both vtune limits with the ring loaded as in the loop and reports coverage,
band overlap and Kv, and on the band of 6.0 GHz the ring's drift, its gain from the bias node and its offset at the
band search after enable. Earlier run times, figures and tables of this note are in git log.

## Setup

| item | setting |
|---|---|
| bias | crobit_bias, en driven high through a kit inverter; its rows as one instance each with solved draws (note on the bias's mismatch), but in the start run |
| band bits | b0 to b4 through kit inverters (INVx1_ASAP7_75t_L) from DC levels |
| vtune | at each limit through 2.5 kΩ (rscale) with 2 pF (cscale) on the node; through 10 Ω at mid vtune in the drift, bias gain and start runs |
| loads | ph0: crobit_buffer into 30 fF of spine; ph1: crobit_sspd with the reference held low; ph2: a kit inverter in place of the divider's clock input (`--divider-cell` places the divider, held in reset) |
| transient | sweep 2.2 ns, measured from 0.5 ns, 2 ps limit for codes 16 to 31 and 3 ps below; drift 61 ns; bias gain 2 × 6 ns; start 129 ns from enable |
| mismatch | the fixed draw on every transistor, applied again after each reset |

The vtune limits are the narrower of the transconductor's and the helper pump's output compliance at the corner
(`--vtune-limits LOW HIGH` replaces them outside signoff).

## Figures

- f_low_ghz and f_high_ghz: the lowest frequency of any band at the low limit and the highest at the high one.
- overlap_min_pct: the least (f_max(k) − f_min(k+1))/f_min(k+1) over adjacent codes whose span touches 3.0 to
  6.0 GHz.
- Kv = (f_max − f_min)/(v_high − v_low); kv_min and kv_max over the bands that hold a channel; kv_6g on the band
  that holds 6.0 GHz with its centre nearest it (kv_6g_code), which fails if no band holds it.
- div_margin: the divider's highest counting frequency (one run at 16 GHz, bisected only if it fails) over the
  fastest band at the high limit.
- drift_ppm_per_ns (10 to 60 ns), bias_sensitivity_ghz_per_v (±2 mV on the bias line) and start_offset_ppm (the
  ring just before the band search, 128 ns after enable, against the drift run) are figures of the plan that no
  locked row reads.

## Run time

Each process runs its transients after a reset and the draw. The sweep runs as three processes side by side (codes
24 to 31, 16 to 23 and 0 to 15) beside the divider search, then the drift, bias gain and start runs side by side,
at most four processes at once; each run saves only the vectors that it writes. Every printed figure is the same
as in one process. ngspice CPU in this release's CI (commit 2b72104, quiet machine; the CI before it, on the same
benches, took 18 to 24 % more):

| part | tt (s) | ss_hot (s) | ff_cold (s) |
|---|---|---|---|
| sweep, 64 transients in three groups | 230 | 191 | 217 |
| start from enable, 129 ns at 2 ps | 277 | 252 | 303 |
| drift, 61 ns | 78 | 72 | 83 |
| bias gain, divider search, compliance | 53 | 46 | 53 |
| bench | 638 | 561 | 656 |

A deck places 326 transistors, 183 of them in the bias in row form. The step sits at its limit through every
transient, so the cost follows the simulated time. A sweep point's operating point takes 22 to 30 % of the point,
because direct Newton fails at every point and dynamic gmin stepping follows; a point whose stepping fails from
ph0 at 0.1 V runs again with ph0 at vdd − 0.1 V and reads 0.3 to 0.7 % away from a start on the first side, so
which points retry (any change to the deck can move that) moves kv_6g by a few percent; the range and overlap rows
did not move. The bench is over the 600 s a corner allowed at tt and ff_cold (pending `tuning_cost`): the start run alone is
about half of it, and the ring fault reruns the whole bench at every corner.

## Tried and not kept

| change | result |
|---|---|
| 50 points a cycle (3.2 ps) in the drift, start and bias gain runs, tt | drift 0.207 against 0.270 ppm/ns, start offset −7.1 against −13.7 ppm |
| a 2 ps step only from 1 ns ahead of the start run's measured span (Verilog-A step bound) | 243 to 257 s against 296 s at tt, but start offset −15.23 against −12.46 ppm at ss_hot and +4.40 against +23.68 ppm at ff_cold; repeated at tt on this release's cells, −13.25 against −12.12 ppm |
| drift, bias gain and start runs started on the band of the top sweep group | under the ring fault the whole sweep's band differed, and the three runs ran twice at tt and ss_hot in CI |
| larger sweep steps | code 0 at the low limit −73 ppm at 4 ps for 9 % less CPU, −180 ppm at 5 ps; code 31 −480 ppm at 2.8 ps against 2 ps |
| `.option noopiter`, or nodesets from a solved point, in the sweep | up to 1.6 ppm, and code 2 at the low limit, which retries in the bench, read 0.145 % higher |
| a shorter sweep transient or later window | the ring still slows by up to 0.3 % a cycle through the window, so the figure moves with it |

So the bench comes under 600 s only with the start and drift runs on a bench that the ring fault does not rerun,
or with new definitions of those figures; signoff runs no bench that no row reads.

## Numerical problems met

- An operating point sought right after a transient failed after about 60 runs in one process; each run starts
  with reset, and the draw is applied again after it.
- At ff_cold operating points failed at some codes. A 1 TΩ shunt on every node, ph0 held at 0.1 V by a bench
  switch that opens 5 ps into the run, and the divider's dynamic nodes kept out of the deck cleared most; a point
  that still fails runs once more with ph0 at vdd − 0.1 V, and a second failure stops the bench.
- The divider released from reset stopped the transient, and held static it doubled the CPU of every run; the
  inverter that stands in for it reads 0.1 to 0.2 % low against the divider's load.
- The bias filter in the ring recovered from the start's kick over tens of ns; the ring now runs on the bias
  cell's low-impedance output (note on the ring bias line that the running ring cannot pull).
