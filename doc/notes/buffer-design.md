# Buffer: ph0 to the clock spine

The buffer is a chain of three inverters at l = 21 nm that takes ph0 from the ring and drives the 30 fF clock spine. It tapers by about four per stage, so the ring sees only the first stage (13 fins of gate, a few tenths of a femtofarad against about 100 fF on the ring node).

| stage | PMOS fins | NMOS fins | load |
|---|---|---|---|
| 1 | 10 | 3 | stage 2 |
| 2 | 24 | 16 | stage 3 |
| 3 | 64 | 48 | 30 fF spine (cscale) |

## Duty cycle

The figures of this note come from the transistor schematic with the first ring, before its tuning devices were replaced by the steering pair (see Ring: fine range that followed the devices). The duty and edge figures come from decks that are not kept in the project, so no project command repeats them, and they have not been taken again on the present ring.

The ring's fall is starved and its rise is not, so ph0 falls at about 6 V/ns and rises at about 25 V/ns at 6 GHz (tt). An inverter with its threshold below vdd/2 crosses late on the slow fall, and with a first stage of 6 and 4 fins the output duty was 42.5 % near 5.6 GHz at tt. Raising the first stage's threshold with a 10-fin PMOS against a 3-fin NMOS brought it to 48.9 % at the same point. At the 6 GHz band of each corner the output duty is 48.5 % at tt, 51.9 % at ss_hot and 48.4 % at ff_cold, and the spine edges (20 to 80 %) take 8.8 ps, 15.2 ps and 5.3 ps.

## Power

At 6 GHz the buffer and spine draw about 0.13 mW at every corner from their own supply in the tuning bench of that time (`python3 -m benches.tuning --corner NAME`, buffer_power of each point in tuning.json), against 1.0 mW in the budget. The spine alone accounts for about 0.09 mW of it.
