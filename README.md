# Crobit

Crobit is a sub-sampling PLL that clocks the cores of a many-core accelerator. It takes a 250 MHz reference and
gives 3.0 to 6.0 GHz in 250 MHz steps (N = 12 to 24). The reference samples a node of a three-stage ring
oscillator directly, so no divider sits in the locked path. A frequency-locked helper (divider, PFD and a pump with
a dead zone) pulls the ring to the right harmonic and then goes quiet. Crobit is a pre-layout design on the ASAP7
low-threshold FinFET models at 0.7 V ±5% and -40 to 125 °C.

This release holds every analog block in transistors and the first closed loop at 6.0 GHz at the typical corner,
started from a preset band with a phase error. The loop closes in the right direction but has not locked within
its run yet (see the results). The logic, the model, the duty-cycle monitor and the doubled wire loads follow.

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
                        |       v                                                    |
                        | crobit_bias  constant-gm, ibn, ibp, vmid                   |
                        +-------|---------------------------------------------------+
                                v out (30 fF spine)
```

## Results

Rows of the specification on the transistor schematic. The tuning figures come from the `tuning` bench, the loop
figures from the `loop` bench. "Sign-off" names the run of `signoff run signoff/crobit.toml` in CI on this commit;
"standalone" names `make tuning CORNER=...` or `make lock CORNER=... NDIV=...`, which run the same bench code.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| lowest frequency of the bands (GHz) | ≤ 3.0 | 2.287 | 2.008 | 2.548 | tuning, sign-off (ff_cold standalone) |
| highest frequency of the bands (GHz) | ≥ 6.0 | 9.867 | 9.182 | 10.462 | tuning, sign-off (ff_cold standalone) |
| least overlap of adjacent bands (%) | ≥ 5 | 23.6 | 9.7 | 46.5 | tuning, sign-off (ff_cold standalone) |
| vtune limits from gm and pump compliance (V) | | 0.160 to 0.545 | 0.178 to 0.483 | 0.148 to 0.603 | tuning |
| Kv over the bands (GHz/V) | | 2.0 to 4.5 | 1.5 to 3.1 | 3.4 to 6.6 | tuning |
| divider's highest count over the fastest band | > 1.1 | 1.62 | 1.74 | 1.53 | tuning |
| transistor loop at 6.0 GHz locked | 1 | 0 after 130 ns, pulling in | | | loop, standalone (`python3 -m benches.loop --corner tt --ndiv 24 --closed-ns 130`) |
| error at the end of that run (ps) | | 8.7, falling 1.4 ps a cycle | | | same run |
| preset error of the settled ring (ppm) | | 12 | | | same run |
| net vtune leakage, loop open (nA) | 50 budget | 0.66 | | | same run |
| reference spur while pulling in (dBc) | ≤ -32 in lock | -56 | | | same run, not a locked figure |
| supply power while pulling in (mW) | ≤ 13 in lock | 1.03 | | | same run, not a locked figure |
| ngspice CPU of the loop bench (s) | | 3031 | | | same run |
| transistor loop locked, 200 ns of loop | 1 | 0, error 36.6 to -10.2 ps | 0, error 36.7 to 49.8 ps | | loop, sign-off run in CI on the previous commit |
| ngspice CPU of one loop point (s) | | 3879 | 3883 | | same sign-off run |

The transistor loop at 6.0 GHz starts from the band and vtune that the bench finds by its own search at that
corner, with the ring settled for 40 ns, then closes the sampling loop with a first sampling error of 0.22 of a VCO
period and runs for 200 ns (240 ns at N = 12). The loop closes in the right direction but slews, because the transconductor's
linear range covers only about 2.6 ps of error at 6.0 GHz, so the loop has not locked within the run. The rows of
lock, static error, spur and power therefore stand open, and the cause and the fix are in the note on loop pull-in.
At ss_hot and ff_cold the loop figures come from the sign-off run, whose points are listed as open too.

![Sampling-instant error at tt, N = 24](doc/plots/lock_tt.png)

![Tuning curves at tt](doc/plots/tuning_tt.png)

Figures not yet given (the model's bandwidth, peaking, lock time and jitter, the monitor, the logic) stand in
`signoff/pending` with their reasons, and CI prints that list.


## Using it

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make lock` | builds the netlist, runs the closed loop at 6.0 GHz at tt on transistors and prints its figures (`CORNER=ss_hot NDIV=12` for others) |
| `make check` | installs the Python packages, builds the gm/ID tables and runs the tests (pytest) |

Other jobs of the Makefile: `make tuning` (every band at both vtune limits at one corner), `make gmid` (the gm/ID
tables in build/gmid), `make signoff` (the whole sign-off), `make pending` (what is still open).

## Sign-off

The project needs the `signoff` command, which judges what the project has built against the specification's
locked limits in `signoff/crobit.limits.toml`. `signoff run signoff/crobit.toml` runs every bench at the corners of
the limits file, and its last line gives the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which CI prints with each reason.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and crobit_top.sp that joins them |
| benches/ | the sign-off benches (tuning, loop) and the behavioural loop |
| crobit/ | Python: gm/ID tables and picks, measurements, loop equations, figure of merit, mismatch draw, deck runner |
| model/ | behavioural blocks (Verilog-A ring, sampler, transconductor) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and plots |
| tests/ | unit tests, with test inputs in tests/cases/ |
