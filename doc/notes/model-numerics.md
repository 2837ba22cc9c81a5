# Behavioural model: simulator pitfalls

These are the failures we met while bringing up the behavioural loop in ngspice-45 with OpenVAF, with the fix that each got. The decks are built by `python3 -m benches.model_loop`.

## Loading the ring

The ring is compiled by the bench from model/crobit_ring_va.va into build/model/CORNER/crobit_ring_va.osdi on every run, so no compiled model is kept in the repository.

- A plain `osdi FILE` line in the deck's .control block runs after the netlist has been read, so ngspice reports `Unknown model type crobit_ring_va` and stops on the N line. We load it with `pre_osdi FILE` in the .control block, which ngspice runs before it reads the circuit. This needs no change to the start-up file that the runner writes, and it works under the start-up folder that signoff supplies too.
- The ring's parameters are declared as instance parameters, so the SPICE wrapper passes its own subcircuit parameters straight to the N line.

## Phase node at the operating point

The ring integrates its phase on an internal node with only a `ddt` contribution. At the operating point that node has no equation, and ngspice fails with `singular matrix: check node n1#phase` through every gmin and source step. `analysis("static")` does not help, because it never returns true in ngspice's operating point through OSDI (checked with a `$strobe`). The decks therefore run `tran ... uic`, with `.ic` on vtune, the C1 node and the sampler's vs and vr, and every other node starts from zero.

The node holds only the phase beyond f0·t, in cycles. A node that grew by f0·t would reach 1.7·10^4 cycles in 2.8 µs, and ngspice judges node voltages with a relative tolerance, which at that size is far coarser than the picoseconds the loop settles to.

## Sampler aperture against the time step

The first sampler switched a 50 mS conductance onto 5 fF through a 5 mV-wide tanh of the delayed reference. With a 4 ps step limit the held value drifted against the ring's phase (with the loop open and the ring sliding past the reference, the sampled time moved by 0.6 ps over 50 cycles), and even at 1 ps the loop gain read about 2% high against a 0.1 ps run. A short closed-loop run (34 reference cycles, 5 ps step on cycle 25) showed the error at each setting:

| sampler (gon, vlogic) | step limit | static error (ps) | first four response samples against the 0.1 ps run of the same sampler |
|---|---|---|---|
| 50 mS, 5 mV | 1 ps | -0.60 | +1.8 to +2.0% |
| 50 mS, 5 mV | 0.1 ps | -0.49 | |
| 10 mS, 10 mV | 2 ps | -0.44 | +0.2 to +0.6% |
| 10 mS, 10 mV | 1 ps | -0.25 | +0.1% |
| 10 mS, 10 mV | 0.1 ps | -0.21 | |

The fix was a gentler switch (gon 10 mS, vlogic 10 mV, tracking time constant 0.5 ps) and a 1 ps step limit. The held value then belongs to an instant about 0.25 ps after the reported sampling instant, which shows up as the static error of the behavioural loop. That offset belongs to the behavioural sampler and says nothing about the transistor one.
