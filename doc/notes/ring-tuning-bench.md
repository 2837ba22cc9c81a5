# Ring: tuning bench

The tuning bench runs every band code at both vtune limits with the ring loaded as in the loop, and reports coverage, band overlap and Kv. One ngspice process runs all 64 transients of a corner.

## Setup

| item | setting |
|---|---|
| bias | crobit_bias, en driven high through a kit inverter |
| band bits | b0 to b4 through kit inverters (INVx1_ASAP7_75t_L) from DC levels |
| vtune | source at the limit through 2.5 kΩ (rscale), 2 pF (cscale) on the node |
| ph0 | crobit_buffer into 30 fF (cscale) of spine |
| ph1 | crobit_sspd vin, reference held low, so the sampling switch stays open |
| ph2 | INVx1_ASAP7_75t_L in place of the crobit_mmd clock input (a 2 + 2 fin inverter); `--divider-cell` places the whole divider at N = 24, held in reset |
| supplies | separate sources for the ring, the buffer with spine, and everything else |
| transient | 2.2 ns, trap, 2 ps maximum step for codes 16 to 31 and 3 ps below, measured from 0.5 ns |
| mismatch | the fixed draw on every transistor, reapplied after each reset |

The vtune limits are the larger of the two low compliance limits and the smaller of the two high ones, from the transconductor and helper pump characterisations at the same corner. The option `--vtune-limits LOW HIGH` replaces them for characterisation runs outside signoff.

## Figures

- f_low_ghz is the lowest frequency of any band at the low limit and f_high_ghz the highest of any band at the high limit.
- overlap_min_pct is the least of (f_max(k) − f_min(k+1))/f_min(k+1) × 100 over adjacent codes. A pair counts when the span between f_max(k) and f_min(k+1) touches 3.0 to 6.0 GHz, so every pair whose ranges both meet the window counts, and so does a gap that straddles either end of it.
- Kv is (f_max − f_min)/(v_high − v_low) in GHz/V (multiply by 2π for rad/s/V). kv_min_ghz_per_v and kv_max_ghz_per_v are the least and largest over the bands that hold a channel (N × 250 MHz for N = 12 to 24).
- kv_6g_ghz_per_v is the Kv of the band that holds 6.0 GHz with the centre of its range nearest 6.0 GHz, the band that the search would pick from a count at mid vtune. Its code is printed as kv_6g_code. The figure fails when no band holds 6.0 GHz.
- div_margin is the divider's highest counting frequency at the same corner over the fastest band's frequency at the high limit.

## Run time

The bench took 928 s of ngspice CPU at tt before the change below (`python3 -m benches.tuning --corner tt`, the four runs after the sweep two side by side, on a machine shared with four other simulations). The CPU of each run is read from the cpu.txt of its folder.

| part | ngspice runs | CPU (s) |
|---|---|---|
| transconductor and pump compliance | 6 | 15 |
| sweep, 64 transients of 2.2 ns | 1, and 4 retries | 355 + 25 |
| drift, 61 ns | 1 | 145 |
| start from enable, 129 ns | 1 | 296 |
| bias gain, two transients of 6 ns | 1 | 35 |
| divider search at 11, 14 and 16 GHz | 3 | 58 |

Every transient deck places 326 transistors, 183 of them in the bias. A Newton iteration costs about 1.3 ms and ngspice takes about 3.1 of them a time point. The step sits at its limit through every transient (753 points at 3 ps and 1118 at 2 ps in a sweep point), so the cost follows the simulated time over the step. That gives 83 to 140 points a cycle in codes 0 to 15, 70 to 124 in codes 16 to 31, and 81 in the drift, start and bias gain runs, which run the 6.15 GHz band. In the start run the ring stands still until the bias comes up (its first edge is at 18 ns at tt).

A sweep point's operating point takes about 1000 iterations (1.0 to 1.6 s), 22 to 30 % of the point, because direct Newton fails at every point and dynamic gmin stepping follows. At tt four points (codes 2 and 29 at the low limit, 15 and 26 at the high one) fail every stepping method from ph0 at 0.1 V. Each costs 5 to 7 s in the main run and 4 to 10 s in its retry.

The sweep, drift and bias gain runs place the bias's rows as one instance each with solved draws (note on the bias's
mismatch, Ring decks). At tt that took the bench from 993 to 698 CPU s (sweep 405 to 208 s, drift 174 to 90 s), with
the start from enable, which keeps the rows, now the largest run at 336 s.

A point that takes the retry reads 0.3 to 0.7 % away from the same point started from the first side (six points
in the runs of that comparison, 2725 to 6835 ppm), because the bias's filtered line is still settling from the
operating point of the held ring through the 2.2 ns run. Which points fail their first operating point changes
with any change to the deck, so kv_6g_ghz_per_v can move by a few percent between runs. The range and overlap rows
did not move in those runs. A start that does not depend on the side is not built.

With `--plot` every band is also run at three inner vtune levels (160 transients).

### Divider search

The divider search now tries 16 GHz, the top of its list, and bisects the rest only when that fails. The divider counts at 16 GHz at every corner (Divider: design and measured figures, section Measured), so one run takes the place of three. Every other deck of the bench is unchanged to the character.

| corner | divider search before (s) | after (s) | bench before (s) | after (s) |
|---|---|---|---|---|
| tt | 58 (3 runs) | 16 (1 run) | 928 | 888 |
| ss_hot | 67 | 20 | 894 | 847 |
| ff_cold | 69 | 27 | 992 | 950 |

At tt both columns are whole runs, and the unchanged decks took 0.82 to 1.06 times their CPU before (1.00 in sum), because the load on the machine changed. At ss_hot and ff_cold one run of the bench supplied the unchanged parts of both columns, and the start run and divider search of the earlier code ran beside it.

Every printed figure is the same before and after at all three corners, since the sweep, drift, bias gain and start decks are unchanged and both searches read 16 GHz:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_ghz | 2.3827 | 2.0848 | 2.7934 |
| f_high_ghz | 7.1084 | 6.7278 | 7.2297 |
| overlap_min_pct | 10.0768 | 8.2410 | 10.6076 |
| kv_6g_ghz_per_v (code) | 2.4286 (29) | 2.7577 (30) | 1.9084 (28) |
| kv_min_ghz_per_v | 1.2337 | 1.5102 | 1.0796 |
| kv_max_ghz_per_v | 2.4286 | 2.8097 | 1.9550 |
| div_margin | 2.2509 | 2.3782 | 2.2131 |
| bias_sensitivity_ghz_per_v | 53.3240 | 37.4655 | 69.9036 |
| drift_ppm_per_ns | 0.2699 | 0.1487 | 0.3961 |
| start_offset_ppm | 13.67 | 12.46 | 23.68 |

The bench is still over the 600 s a corner planned.

### Saved vectors and a sweep in two halves

The drift, bias gain and start runs and the divider search kept every node and branch of their decks at every time
point. Each now saves only the vectors that it writes (`save v(ph1) v(ibn)`, and `save v(div) i(vmmd)` in the
divider's count). The written files are the same to the byte (`cmp`) for the bias gain, drift and divider decks of
a bench run at tt, rerun by hand with the save line beside other work on the machine:

| deck at tt | bench run (s) | with the save line (s) |
|---|---|---|
| bias gain, two transients of 6 ns | 22.6 | 15.6 |
| drift, 61 ns | 92.0 | 81.4 |
| divider count at 16 GHz | 21.8 | 15.8 |

The sweep runs as three ngspice processes side by side, codes 24 to 31, 16 to 23 and 0 to 15 (the upper codes run at
2 ps), each in a folder of its own, beside the divider search, and then the drift, bias gain and start runs run side
by side, at most four processes at once. Each point of the sweep starts from reset and its own draw in either form.
This shortens the bench's wall time, which the ring fault pays at every corner, and leaves its CPU. A run at ff_cold
with the sweep in two halves (`python3 -m benches.tuning --corner ff_cold`, beside two loop points) printed the
figures of the previous CI to every digit that the README holds (f_low 2.7934 GHz, f_high 7.2297 GHz, overlap
10.6076 %, Kv 1.9084 GHz/V on code 28, bias gain 69.90 GHz/V, drift 0.399 ppm/ns, start offset 23.15 ppm) and took
547 s of wall time for 807 s of ngspice CPU: sweep 105 and 139 s with one retry of 4 s, drift 108 s, start 13 s for
the operating point that failed from 0.1 V and 363 s from the other rail, bias gain 23 s, divider 27 s, compliance
17 s. A run at tt in three groups printed every figure of the one-process run at tt to the digit, with the same
five points retried, in 420 s of wall time against 595 s. The same machine gave 1.1 to 1.5 times the CPU of a quiet
one for the same deck in these runs, so CI's figure decides.

### Tried and not kept

- 50 points a cycle (3.2 ps) in the drift, start and bias gain runs at tt. They took 97, 207 and 24 s against 145, 296 and 35 s, but the drift read 0.207 against 0.270 ppm/ns, the start offset −7.1 against −13.7 ppm and the bias gain 53.22 against 53.32 GHz/V.
- The same step in the start run alone, up to 1 ns ahead of its measured span and 2 ps from there, through a Verilog-A element that bounds the step from a set instant. The run took 243 to 257 s against 296 s at tt, and the start offset read −13.55 against −13.67 ppm there, but −15.23 against −12.46 ppm at ss_hot and +4.40 against +23.68 ppm at ff_cold. The lead-in's step reaches the measured span through a slow state of the deck, which was not traced (vr of the sampler settles with a time constant of 96 to 216 ns).
- The same bound once more at tt on this release's cells: −13.25 against −12.12 ppm, 227 against 303 s.
- The drift, bias gain and start runs started as soon as the group of codes 24 to 31 gave a band of 6.0 GHz, and
  repeated on the whole sweep's band where it differed. Under the ring fault of the sign-off (band bit 4's switch on
  bit 3) codes 8 to 15 run near codes 24 to 31, the whole sweep's band differed, and the three runs ran twice at tt
  and ss_hot in CI, so the bench under the fault took about twice its wall time. They now wait for the whole sweep.
- Larger steps in the sweep. Against 3 ps, code 0 at the low limit moved −73 ppm at 4 ps for 9 % less CPU, −180 ppm at 5 ps, and stopped with a time step too small at 8 ps. Against 2 ps, code 31 at the high limit moved −480 ppm at 2.8 ps. The error grows with the square of step times frequency, while the CPU falls far more slowly than the number of points, so a larger step buys little for the frequency it moves.
- `.option noopiter` in the sweep, to skip the direct Newton that fails at every point. Frequencies moved by up to 1.6 ppm, and code 2 at the low limit, which falls back to the other rail in the bench, converged from 0.1 V and read 0.145 % higher. Nodesets of every node from a solved point did the same.
- A shorter sweep transient or a later window. A sweep point's frequency is read while the ring still slows by up to 0.3 % a cycle (code 20 at the low limit runs 0.9 % fast in its first measured cycle and 0.24 % slow in its last, against the mean), so the figure depends on the window and on the start state. For the same reason any change to the operating point that lets a different set of points fall back moves a band by up to 0.15 %.

At tt the sweep alone takes about 380 s and the drift and start runs about 440 s, and none of them was made cheaper here without moving its figures. The bench can therefore come under 600 s only with new definitions of those figures (for example a sweep read on a settled ring), which were not tried.

## Numerical problems met

- An operating point sought right after a transient, from the end state of the oscillation, failed to converge after about 60 runs in one process. Each run now starts with reset, and the fixed mismatch draw is applied again after it because reset clears every alter.
- At ff_cold the operating point failed at some codes, first with gmin and source stepping both giving up, later with NaN node voltages. Three changes cleared most cases: a 1 TΩ shunt on every node (rshunt), ph0 held at 0.1 V for the operating point by a bench switch that opens 5 ps into the run (in place of .ic), and the divider's dynamic nodes kept out of the deck (see below). A point that still fails is run once more on its own with ph0 held at vdd − 0.1 V, and a second failure stops the bench.
- Releasing the divider's reset during the run stopped the transient (timestep too small), so the divider, when placed, stays in reset. Its clock input loads ph2 in the same way.
- The whole divider held static more than doubled the CPU time of every run (about 7 s against 3 s a point at ff_cold) and slowed every operating point. By default ph2 is loaded with a kit inverter slightly larger than the divider's input stage. On an earlier version of the ring at ff_cold the two loads gave f_low 2.6643 against 2.6668 GHz and f_high 9.967 against 9.989 GHz, so the inverter reads low by 0.1 to 0.2 %.
- With the bias filter in the ring at 100 kΩ and 200 fF, the start of oscillation kicked ibf by about 4 mV through the feet's gate capacitance, and the frequency then drifted by 3.5 % over 40 ns as the filter recovered. The filter then became 10 kΩ with 2 pF, which kept the same corner (8 MHz) and left a drift of 0.15 % over 20 ns. It was then 500 Ω with 4 pF behind a 2 MΩ output filter in crobit_bias, and is now 20 Ω with 4 pF on the bias cell's low-impedance output diode (see Bias: a ring bias line that the running ring cannot pull).
