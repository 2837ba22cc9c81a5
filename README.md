# Crobit

Crobit is a sub-sampling PLL that clocks the cores of a many-core accelerator. It takes a 250 MHz reference and
gives 3.0 to 6.0 GHz in 250 MHz steps (N = 12 to 24). The reference samples a node of a three-stage ring
oscillator directly, so no divider sits in the locked path. A frequency-locked helper (divider, PFD and a pump with
a dead zone) pulls the ring to the right harmonic and then goes quiet. Crobit is a pre-layout design on the ASAP7
low-threshold FinFET models at 0.7 V ±5% and -40 to 125 °C.

This release is the first closed loop: every analog block in transistors, locked at 6.0 GHz at the typical corner
from a preset band with a phase error. The logic, the model, the duty-cycle monitor and the doubled wire loads
follow.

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

Every figure below comes from the transistor schematic, and names the run that made it. Runs are the project's
benches at one corner each (`make lock CORNER=... NDIV=...`, `make tuning CORNER=...`), or the sign-off run in CI.

RESULTS_TABLE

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
