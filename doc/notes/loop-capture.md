# Loop: capture reach, preset tolerance and quiet count

The sampling loop is linear only while the held sample stays inside the transconductor's linear range. Outside it
the transconductor gives its whole charge every window, and the proportional path can hold a frequency error of
at most fc·φlin, where φlin = Vlin/Kpd is the linear range in radians of VCO phase. The loop bench prints that
reach as a share of the carrier (capture_reach_ppm) at every point, from the measured Kpd (the rising slope of ph1
over ω), the end-to-end Kcp of the picked code (a ramp of the ring's slope on the sampler's input, which counts
the sampling instant's move with the input level), Kv of the ring's own deck at the preset, and the linear range
from `crobit.gm_bench.linear_range` (the narrower side at 10 % compression) over the sampler's held-value gain g:

reach = fc·(Vlin/(g·Kpd))/f, with fc the crossover of the loop equations (crobit.loopeq) for those numbers.

Every frequency error that the sampling loop is handed must stay under half the least reach over the corners and
channels, so that the proportional path holds it with margin while the integral path takes it over.

## Reach at each point

Each figure is printed by `make loop CORNER=... NDIV=...` (the split run, transistor schematic for the block
runs) on the code of this release.

| corner | N | band | code | g | reach (ppm) | preset error (ppm) |
|---|---|---|---|---|---|---|
| tt | 24 | 29 | 2 | 1.243 | 335 | −90.5 |
| tt | 12 | 6 | 6 | 0.615 | 873 | −81.4 |
| ss_hot | 12 | 12 | 3 | 1.331 | 828 | 8.5 |
| ss_hot | 24 | 30 | | | not reached | −379 after three steps |

At ff_cold the bench stops in the transconductor's Kcp deck before it reaches these figures.

## Preset tolerance

The loop bench presets vtune by secant steps and then measures the ring in lock, as the preset run of the split run
describes. It accepts a preset within PRESET_TOLERANCE of the channel, and takes one more secant step otherwise.
The tolerance is 100 ppm. Half the least reach measured so far is 168 ppm, so a preset inside the tolerance
is held by the proportional path at every point that ran. At ss_hot and N = 24 the preset itself misses: three
secant steps left it 379 ppm from the channel, because the ring's frequency in the 7 ns preset runs is not steady
there (note on the slice). At ff_cold the reach is not known, and the tolerance
is not shown to hold there.

## Quiet count of the handoff

The helper hands over once act has stayed low for Q reference cycles. A phase error that stays inside the act
threshold θ for Q cycles has moved by at most 2θ in Q·Tref, so the frequency error handed over is at most
2θ/(Q·Tref) of the carrier period, that is 2θ·f/(Q·Tref·f) as a share. Holding it under half the least reach R gives

Q ≥ 4θ/(Tref·R).

The act threshold θ is the pump's narrow one (Pump: dead zone and act threshold, section Measured): 80.8 ps at tt,
120.8 ps at ss_hot and 57.5 ps at ff_cold, the larger side. With the least reach measured so far, R = 335 ppm,
and Tref = 4 ns:

| corner | θ (ps) | Q needed |
|---|---|---|
| tt | 80.8 | 241 |
| ss_hot | 120.8 | 361 |
| ff_cold | 57.5 | 172 |

The controller hands over after 64 quiet cycles, far fewer than this bound asks for. The bound is a worst case
(an error that walks the whole threshold in one direction), and the model's lock runs hand over after 64 cycles
and lock, but a count of several hundred cycles would take most of the 3 µs lock-time budget. A narrower act
threshold in the pump or a frequency check by the divider before the handoff would lower it. Until one of them
is built, the handoff's capture stays open in the pending list.
