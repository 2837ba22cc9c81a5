# Model: lock time

The specification asks for lock within 3 µs of reset on every channel at every corner, judged on the model. The model bench times it from reset release to the first cycle whose STATUS reads locked (Model bench). On this release the model bench gives 2.778 µs at tt, 3.478 µs at ss_hot (N = 12) and 2.710 µs at ff_cold (the run is in Bias: a ring bias line that the running ring cannot pull, section Model bench on this line). ss_hot is over the row. No change to the sequence was made, because no step that can be shortened without weakening the design brings the worst channel under 3 µs.

## Where the time goes

The controller's states were read once a cycle from the event dumps of the lock runs of `python3 -m benches.model` at tt and ss_hot, on the model of an earlier release (before the present transconductor table and bias line). Every step but the helper's pull-in takes the same number of cycles on every channel, and those counts still stand.

| step | cycles | µs |
|---|---|---|
| reset synchronisers | 2 | 0.01 |
| HOLD, bias and ring off, preset on | 32 | 0.13 |
| SETTLE, bias and vmid settling | 32 | 0.13 |
| search, five trials of 64 counted cycles and about 9 for the band switch and the count's handshake | 366 to 370 | 1.47 |
| HELPER, pull-in until the last act | 40 to 146 at tt, 20 to 296 at ss_hot | 0.08 to 1.18 |
| HELPER, quiet count | 64 | 0.26 |
| LOCKING, the opening window and two 32-cycle windows | 70 | 0.28 |

The fixed steps take 566 cycles (2.26 µs), which leaves 184 cycles (0.74 µs) for the pull-in. Against the plan's budget (Crobit architecture, section Budgets) the RTL spends 32 cycles more at start-up and 48 more in the quiet count, and the budget booked 0.41 µs of pull-in.

## Cause

The helper's pull-in into the act threshold sets the lock time at ss_hot. In those runs, on N = 18 vtune reached its final level within about 0.2 µs of the helper's start, but act kept firing for about 1 µs after that while the phase error crept down into the threshold. The fitted pump delivers I·(error − zone), and at ss_hot only 36 ps separated its zone (44 ps) from the narrow act threshold (80 ps), so the correction near the threshold is weak. Neither the frequency error left at the preset nor the transconductor table set this time. At tt the pull-in showed no trend with the preset's frequency error (0.06 to 1.8 %), and a new transconductor table moved no tt lock time by more than 0.03 µs.

## Options

- The 64-cycle trial sets the count resolution (1.6 % a count, against 2.3 % between bands at 3 GHz). A shorter trial would blur the band choice and the cal_fail test.
- Raising en in HOLD and starting the first search after it would save 0.13 µs, as the plan's budget assumes. On its own it leaves the worst channel over 3 µs, so it was not made.
- The quiet count cannot shrink. The capture argument in Controller logic asks for more cycles, not fewer.
- The two lock windows are the lock detection and stay.
- A faster helper helps only a little. A controller with pump code 3 (130 µA) on every band, run once through the same lock decks on one set of ss_hot fits, gave 3.35 µs on N = 18, 3.13 µs on N = 21 and 3.06 µs on N = 24, against 3.49, 3.25 and 3.23 µs with the shipped pump table. With the shorter hold, N = 18 would still need about 3.2 µs.

## Open

The model runs the pump's act thresholds at their design values (80 ps), while Pump: dead zone and act threshold gives about 120 ps for the transistor pump at ss_hot, so the model's helper is stricter than the transistors there. The thresholds must be fitted in the model before a helper change (a narrower zone, or a divider restarted in phase with the reference as the helper starts) is picked and judged.
