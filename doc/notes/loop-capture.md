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

## Preset tolerance

The loop bench presets vtune by secant steps and then measures the ring in lock, as the preset run of the split
run describes. It accepts a preset within PRESET_TOLERANCE of the channel and takes one more secant step otherwise.
The tolerance is 90 ppm, under half of the least reach of this release's CI (183 ppm at ff_cold, N = 24; the
README gives every point's reach and preset error). It was 100 ppm, set on the least reach of an earlier release
(335 ppm, tt, N = 24). Every preset of that CI run ended within 27.5 to 71 ppm, so the tighter tolerance takes the
same secant steps on those points.

## Quiet count of the handoff

The helper hands over once act has stayed low for Q reference cycles. A phase error that stays inside the act
threshold θ for Q cycles has moved by at most 2θ in Q·Tref, so the frequency error handed over is at most
2θ/(Q·Tref) as a share of the carrier. Holding it under half the least reach R gives

Q ≥ 4θ/(Tref·R).

The act threshold θ is the pump's narrow one (Pump: dead zone and act threshold, section Measured), the larger
side at each corner. With R = 183 ppm, the least reach of this release's CI, and Tref = 4 ns:

| corner | θ (ps) | Q needed |
|---|---|---|
| tt | 80.8 | 442 |
| ss_hot | 120.8 | 661 |
| ff_cold | 57.5 | 315 |

On the 335 ppm reach of the earlier release the same bound asked for 172 to 361 cycles.

The controller hands over after 64 quiet cycles, far fewer than this bound asks for. The bound is a worst case
(an error that walks the whole threshold in one direction), and the model's lock runs hand over after 64 cycles
and lock, but a count of several hundred cycles would take most of the 3 µs lock-time budget. A narrower act
threshold in the pump or a frequency check by the divider before the handoff would lower it. Until one of them
is built, the handoff's capture stays open in the pending list.
