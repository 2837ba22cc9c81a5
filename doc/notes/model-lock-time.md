# Model: lock time

The specification asks for lock within 3 µs of reset on every channel at every corner, judged on the model. The model bench times it from reset release to the first cycle whose STATUS reads locked (see the note Model bench). At tt every channel locks within 3 µs, and at ss_hot six channels do not. No change to the sequence was made for this, because no step that can be shortened without weakening the design brings the worst channel under 3 µs (see Options).

## Where the time goes

The controller's states were read once a cycle from the event dump of every lock run of `python3 -m benches.model` at tt and ss_hot. Every step but the helper's pull-in takes the same number of cycles on every channel.

| step | cycles | µs |
|---|---|---|
| reset synchronisers | 2 | 0.01 |
| HOLD, bias and ring off, preset on | 32 | 0.13 |
| SETTLE, bias and vmid settling | 32 | 0.13 |
| search, five trials of 64 counted cycles and about 9 for the band switch and the count's handshake | 366 to 370 | 1.47 |
| HELPER, pull-in until the last act | 40 to 146 at tt, 20 to 296 at ss_hot | 0.08 to 1.18 |
| HELPER, quiet count | 64 | 0.26 |
| LOCKING, the opening window and two 32-cycle windows | 70 | 0.28 |

The fixed steps take 566 cycles (2.26 µs), which leaves 184 cycles (0.74 µs) for the pull-in. The plan's budget (Crobit architecture, section Budgets) booked one 32-cycle start-up, 16 quiet cycles and 0.41 µs of pull-in. The RTL spends 32 cycles more at start-up and 48 more in the quiet count, and the search costs about what the budget gave it.

At ss_hot the pull-in runs past 184 cycles on N = 18 and 20 to 24, the channels on bands 24 to 30, where the pump runs at 80 µA (code 0), and those six lock in 3.12 to 3.45 µs. On N = 18, vtune reaches its final level within about 0.2 µs of the helper's start, but act keeps firing for about 1 µs after that. The phase error creeps down into the act threshold. The fitted pump delivers I·(error − zone), and at ss_hot only 36 ps separate its zone (44 ps) from the narrow act threshold (80 ps), so the correction near the threshold is weak. Neither the frequency error left at the preset nor the transconductor table sets this time. At tt the pull-in shows no trend with the preset's frequency error (0.06 to 1.8%), and the new table moved no tt lock time by more than 0.03 µs.

## Options

- The search's 64-cycle trial sets the count resolution (one count is 1.6% of the frequency, against 2.3% between bands at 3 GHz). A shorter trial would blur the band choice and the cal_fail test, so it is kept.
- HOLD keeps the bias off for 32 cycles before the 32-cycle SETTLE. Raising en in HOLD and starting the first search after it would save 0.13 µs, as the plan's budget assumes. It was not made, because on its own it leaves the worst channel over 3 µs.
- The quiet count cannot shrink. The capture argument in the note Controller logic asks for more cycles, not fewer.
- The two lock windows are the lock detection and stay.
- A faster helper helps only a little. A variant of the controller with pump code 3 (130 µA) on every band, run once through the same lock decks on one set of ss_hot fits, gave 3.35 µs on N = 18, 3.13 µs on N = 21 and 3.06 µs on N = 24, against 3.49, 3.25 and 3.23 µs with the shipped pump table on those fits. With the shorter hold, N = 18 would still need about 3.2 µs.

## Open

The helper's settling into the act threshold sets the lock time at ss_hot. The model runs the pump's act thresholds at their design values (80 ps), while the note Pump: dead zone and act threshold gives about 120 ps for the transistor pump at ss_hot, so the model's helper is stricter than the transistors there. The thresholds must be fitted in the model before a helper change (a narrower zone, or a divider restarted in phase with the reference as the helper starts) is picked and judged.
