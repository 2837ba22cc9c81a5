# Bandwidth on the loop's own gain

The model bench gives bandwidth_low, bandwidth_high and peaking from block figures. The in-situ runs of the loop
bench put the transistor loop's own Kpd·Kcp about a quarter under those figures at ss_hot, so `benches.loop_gain`
measures the loop's own gain on the whole transistor deck, and the loop equations turn it into a closed-loop
bandwidth. Its row, bandwidth_low_loop_gain (at least 4 MHz at ss_hot), is in signoff/crobit.toml and is not
locked.

## Bench

- vmid. A 1 ns run of the whole deck reads the bias's vmid, where the preset holds vtune while the controller
  searches: 0.3535 V (tt), 0.3253 V (ss_hot) and 0.3785 V (ff_cold).
- Band search. The controller's successive approximation runs on free runs of the whole deck at vmid (vtune forced
  through 10 Ω, every block as in lock), each band once for all thirteen channels, started from the vmid run's
  operating point.
- Points. N = 12 and, on each run of adjacent bands with one code in the controller's table, the lowest band that
  holds a channel, with its lowest channel (`--channels` measures others).
- Each point. vtune is stepped on the whole deck from the band's search run, the loop bench's preset samples the
  ring with vtune forced until it runs within 90 ppm of the channel, and then insitu_gain (−3, −3, +3 and +3 ps
  about the ring's crossing) and the two Kv runs at ±5 mV run side by side, as in the note on the loop gain in
  situ. Kpd·Kcp is the steady window charge per radian over the reference period.
- Figures. crobit.loopeq with R, C1 and C2 at the corner's scale and a 1 ns charge delay.

At ss_hot the search reads 21 bands (733 ngspice CPU s) and a point costs 510 to 1190 s.

## Results

Every channel, transistor schematic, standalone runs of `python3 -m benches.loop_gain --corner C --channels 12 13
… 24`, on the table before this change (code 5 on bands 0 to 15, 4 on 16 to 23, 3 on 24 to 31). The model's
figures are those of `python3 -m benches.model --corner C` on the same cells and table.

| corner | least bandwidth (MHz) | largest (MHz) | largest peaking (dB) | Kpd·Kcp, loop over model | Kv, loop over model | CPU a point (s) |
|---|---|---|---|---|---|---|
| tt | 7.40 (N = 19, band 24) | 9.62 (N = 14, band 15) | 0.95 | 0.76 to 1.19 | 0.95 to 1.02 | 623 to 842 |
| ss_hot | 3.54 (N = 14, band 17) | 4.77 (N = 24, band 30) | 1.23 | 0.72 to 0.85 | 0.87 to 1.10 | 514 to 1192 |
| ff_cold | 12.02 (N = 18, band 20) | 17.96 (N = 15, band 13) | 0.96 | 0.81 to 1.42 | 0.92 to 0.97 | 883 to 1803 |

The ratios compare each channel with the model's loop at the same channel, whose band can differ (the model's
ring is fitted to the ring's own deck). At ff_cold several points fell back to the 1.5 ps step, and four points
(N = 12, 14, 15 and 21) and two at ss_hot (N = 18 and 20) were rerun after the fixes below.

## Failure: bandwidth under 4 MHz at ss_hot

**Cause.** The table was picked on the model bench's loop, whose Kpd·Kcp (the ring fit's Kpd times the
transconductor bench's Kcp) stands 1.18 to 1.39 times above the loop's own at every channel at ss_hot. At tt and
ff_cold the two differ by up to a fifth either way, so a table that fills 4 to 20 MHz on the model leaves ss_hot
under 4 MHz on the loop's own gain.

**Fix tried.** crobit.gm_table scores a table by its worst channel's distance inside 4 to 20 MHz (as a ratio) on
the loop's own gain at the three corners, with Kpd·Kcp scaled by the transconductor's Kcp of each code
(crobit.gm_bench.kcp_table, codes 2 to 10), and bars any code that takes a channel of the model outside the rows,
because bandwidth_low, bandwidth_high and peaking hold there now (`python3 -m crobit.gm_table --loop … --model …
--kcp …`).

Each table below was scored on those runs, with each channel's Kpd·Kcp scaled to the other codes. The scaling is
good to about a quarter: at ff_cold a run of N = 21 at code 4 read 15.69 MHz where code 3's run scaled to 20.79 MHz,
and N = 16 at code 5 read 18.67 MHz against 18.15 MHz. So the last score takes the runs at the codes of the table
where they were made (N = 16, 21 and 22 at ff_cold at the kept table's codes).

| table | least, loop (MHz) | largest, loop (MHz) | largest, model (MHz) | result |
|---|---|---|---|---|
| 5 on bands 0–15, 4 on 16–23, 3 on 24–31 (before) | 3.54 (ss_hot, N = 14) | 17.96 (ff_cold, N = 15) | 18.13 | |
| 5 on 0–21, 4 on 22–26, 3 on 27–31 | 3.78 (ss_hot, N = 12) | 18.67 | 21.53 (ff_cold, N = 19) | the model past 20 MHz |
| 5 on 0–17, 4 on 18–24, 3 on 25–31 | 3.69 (ss_hot, N = 15) | 18.67 (ff_cold, N = 16) | 19.31 | six channels under 4 MHz at ss_hot |
| 5 on 0–17, 4 on 18–26, 3 on 27–31 | 3.69 (ss_hot, N = 15) | 18.67 (ff_cold, N = 16) | 19.31 (ff_cold, N = 17) | kept, five under 4 MHz at ss_hot |

The third table was the pick while N = 21 at ff_cold was scaled from code 3, which put the kept table's loop at
20.79 MHz there. The model's largest bandwidths are those of `python3 -m benches.model --corner ff_cold` where it ran
on the table (18.13 and 19.31 MHz) and of the loop equations otherwise (21.53 MHz). A table free to rise and fall from band to band, under
the same bounds, does no better than 3.78 MHz, and only with codes fitted to where each corner's channels happen to
land, so it was not taken.

On the kept table the bench reads 3.74 (N = 12, band 13), 3.74 (N = 15, band 19) and 3.72 MHz (N = 21, band 28) at
ss_hot (`python3 -m benches.loop_gain --corner ss_hot`, standalone), and the model bench gives 8.14 to 10.20 MHz
(tt), 5.12 to 6.73 MHz (ss_hot) and 12.19 to 19.31 MHz (ff_cold), with peaking at most 0.95 dB and its lock time and
jitter as on the table before.

## Why the table cannot reach 4 MHz

A band holds a slower channel at ss_hot than at ff_cold, and at one code the loop's own bandwidth on one band
spreads by up to 4.5 times between the two corners: band 29 holds N = 22 at ss_hot (3.95 MHz at code 3) and N = 24
at ff_cold (17.90 MHz). The code steps from code 3 to 6 are 16 to 21 % at ss_hot and 22 to 35 % at ff_cold, because
Kcp per code has an offset that grows at ff_cold, so one code up moves the ff_cold channel further than the ss_hot
one. With the model's rows held and the loop under 20 MHz, no table that never rises towards the faster bands does
better than the one kept.

## Failure: the first version searched on the ring's own deck

**Cause.** The bench first picked bands as the loop bench does, on the ring's own deck at the middle of the vtune
limits. That deck places other draws than the whole deck (each device's draw is keyed by its flattened name) and
an inverter where the divider loads the ring, and its ring ran 3 to 6 % faster than the whole deck's at the same
vtune (tt: 2.999 against 2.827 GHz on band 6 at 0.366 V). Its picks locked 20 to 170 mV above vmid, where the
tuning curve flattens: at ff_cold N = 18 took band 17 and locked at 0.545 V with Kv 0.095 GHz/V, a bandwidth of
0.77 MHz and 9.2 dB of peaking, where the whole deck's search gives band 20 at 0.381 V and 5.13 GHz/V.

**Fix.** The search runs on the whole deck at vmid, as the controller's does. The loop bench still searches on
the ring's own deck (pending `loop_band_search`).

## Other failures met

- A free run of 2.5 ns left two crossings of band 8 at ss_hot (2.7 GHz) at its mean level. The search runs 3 ns.
- The first operating point of a whole-deck run failed from most starts at ss_hot, so 21 search runs took 30 tries.
  Each search run now starts from the vmid run's operating point, and 21 runs took 21.
- At ss_hot on band 24 (N = 18) the sampled ring ran about 2000 ppm slower than its own lead-in, beyond the
  preset's coarse tolerance of 2000 ppm, so the preset stepped back and forth until it ran out of runs. The
  tolerance is now 3000 ppm, under the 3500 ppm at which a preset run's sampling error moves by a quarter of a
  6.0 GHz period over its three cycles.
- At ff_cold the ring deck's curve of band 25 falls again at the top limit (5.890 GHz at 0.486 V, 5.879 GHz at
  0.6025 V). Stepped from a whole-deck run, vtune needs only the curve's slope at each step, so the bench no
  longer asks the whole curve to rise.
